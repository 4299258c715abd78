// sar_ctrl_cosim: sar_ctrl with vector ports, for ngspice's d_cosim code model running Icarus
// (ivlng). d_cosim maps the nodes of its input list and of its output list to the top module's
// ports in declaration order, each vector MSB first, so the deck's node lists read
// [clk rst_n test cmp] and [rst smp ckc up8..up0 dn8..dn0 eoc tout dout9..dout0].
// The outputs are two vectors because the Icarus shim of ngspice 45 handles a port of at most
// 32 bits: a 33-bit output port leaves it in an endless loop at the first output change.
// The timescale sets the Verilog time unit against ngspice's seconds. Its precision, 100 ps, is the
// co-simulation's tick: ngspice cannot take back the Verilog's time, so where it rejects a step after a
// truncation to the controller's output time, the Verilog stays ahead by the step it took back, and
// the Icarus shim reports a time reversal if that exceeds one tick. At 1 ps a back-step of 27 ps at
// ff_hot was reported; the controller's timing, in ns, needs no finer tick than 100 ps.

`timescale 1ns / 100ps

module sar_ctrl_cosim (
    input  wire [3:0]  din,  // {clk, rst_n, test, cmp}
    output wire [22:0] dq,   // {rst, smp, ckc, up[8:0], dn[8:0], eoc, tout}
    output wire [9:0]  dres  // dout[9:0]
);

  wire       rst, smp, ckc, eoc, tout;
  wire [8:0] up, dn;
  wire [9:0] dout;

  sar_ctrl u_ctrl (
      .clk  (din[3]),
      .rst_n(din[2]),
      .test (din[1]),
      .cmp  (din[0]),
      .rst  (rst),
      .smp  (smp),
      .ckc  (ckc),
      .up   (up),
      .dn   (dn),
      .dout (dout),
      .eoc  (eoc),
      .tout (tout)
  );

  assign dq   = {rst, smp, ckc, up, dn, eoc, tout};
  assign dres = dout;

endmodule
