// ctrl_activity: the routed controller in normal conversion, for its switching activity. Around it
// the behavioural sample-and-hold, DAC and comparator of logic_bench, random inputs from a fixed seed,
// test low. The VCD holds every pin of every cell over whole conversions. Each code is checked
// against the ideal one, so a netlist that does not convert gives no activity. With +standby_ns=N
// the clock stops low after the conversions, at the falling edge that starts R (eoc rising), and
// the VCD holds N ns of that stopped state alone.

`timescale 1ns / 1ps

module ctrl_activity;

  localparam real T_CLK = 1000.0 / 2.4;
  localparam real T_CMP = 140.0;
  localparam real LSB   = 2.0 / 1024.0;

  int unsigned conversions = 200;
  int unsigned seed = 32'h1F0A_5C3D;
  string       vcd = "ctrl_activity.vcd";
  string       stimulus = "";
  int unsigned standby_ns = 0;

  logic       clk, rst_n, test, cmp;
  logic       rst, smp, ckc, eoc, tout;
  logic [8:0] up, dn;
  logic [9:0] dout;

  sar_ctrl dut (
      .clk(clk), .rst_n(rst_n), .test(test), .cmp(cmp),
      .rst(rst), .smp(smp), .ckc(ckc), .up(up), .dn(dn), .dout(dout), .eoc(eoc), .tout(tout)
  );

  // clock, generator, ideal code and behavioural analog core
  `include "bench_common.svh"

  // a new input each time sampling starts, uniform over the 2 V of full scale on a grid of LSB/1024
  always @(posedge smp) begin
    #10;
    vin = -1.0 + real'(rnd() % (1024 * 1024)) * (LSB / 1024.0);
  end

  // the inputs' changes from time 0, for a transistor-level run of the same stimulus
  int stimulus_file = 0;
  initial if ($value$plusargs("stimulus=%s", stimulus)) stimulus_file = $fopen(stimulus, "w");
  always @(clk or rst_n or test or cmp)
    if (stimulus_file != 0) $fdisplay(stimulus_file, "%0.3f %b %b %b %b", $realtime, clk, rst_n, test, cmp);

  // code check at the end of each conversion
  int  held_code = 0;
  int  checked = 0;
  int  failures = 0;
  bit  print_codes = 1'b0;
  bit  recording = 1'b0;
  always @(negedge smp) held_code = ideal_code(vheld);
  always @(posedge eoc) begin
    #(T_CLK / 4.0);
    if (dout !== 10'(held_code)) begin
      failures++;
      if (failures <= 10) $display("FAIL t=%0.1f ns: dout=%0d, expected %0d", $realtime, dout, held_code);
    end
    checked++;
    if (print_codes && recording) $display("code_%0d = %0d", checked, dout);
  end

  initial begin
    void'($value$plusargs("conversions=%d", conversions));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("vcd=%s", vcd));
    print_codes = $test$plusargs("codes");
    void'($value$plusargs("standby_ns=%d", standby_ns));

    // For the stopped state the clock also rests low under reset, so that a transistor run of this stimulus
    // opens the clock gate's latch under reset and spends no time on edges that change nothing.
    rst_n = 1'b0;
    test  = 1'b0;
    clock_stopped = (standby_ns > 0);
    #(3.3 * T_CLK);
    rst_n = 1'b1;
    clock_stopped = 1'b0;

    if (standby_ns > 0) begin
      // the record starts where the next rising edge would have been
      repeat (conversions) @(posedge eoc);
      clock_stopped = 1'b1;
      #(T_CLK / 2.0);
      $dumpfile(vcd);
      $dumpvars(2, dut);
      #(standby_ns * 1.0);
      $dumpflush;
      $display("standby_start_ns = %0.3f", $realtime - standby_ns);
      $display("standby_end_ns = %0.3f", $realtime);
      $display("standby_code = %0d", dout);
      $display("level_rst = %0d", rst);
      $display("level_smp = %0d", smp);
      $display("level_ckc = %0d", ckc);
      $display("level_eoc = %0d", eoc);
      $display("level_tout = %0d", tout);
      for (int i = 0; i < 10; i++) $display("level_dout_%0d = %0d", i, dout[i]);
      for (int i = 0; i < 9; i++) $display("level_up_%0d = %0d", i, up[i]);
      for (int i = 0; i < 9; i++) $display("level_dn_%0d = %0d", i, dn[i]);
      $display("conversions = %0d", checked);
      $display("failures = %0d", failures);
      $finish;
    end

    // The record starts in the high half of the S period after the first conversion, where nothing
    // switches, and holds whole periods, so that each edge is counted once.
    @(posedge eoc);
    #(0.75 * T_CLK);
    checked = 0;
    recording = 1'b1;
    $dumpfile(vcd);
    $dumpvars(2, dut);
    #(12 * conversions * T_CLK);
    $dumpflush;
    $display("record_start_ns = %0.3f", $realtime - 12 * conversions * T_CLK);
    $display("record_end_ns = %0.3f", $realtime);
    $display("conversions = %0d", checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
