// sar_ctrl: sequencer, successive-approximation register and test mode of the 10-bit SAR ADC.
//
// One conversion is 12 periods of clk (2.4 MHz, 5.0 us). A period runs from one falling edge of
// clk to the next; every output except ckc is a flop output that changes only on the falling edge.
// Period by period (architecture, section "Sequence"):
//
//   R      rst = 1, smp = 0, up = dn = 0, no ckc pulse     (top and bottom plates to VCM)
//   S      rst = 0, smp = 1, up = dn = 0, no ckc pulse     (smp falls at its end: sampling instant)
//   B9..B0 rst = 0, smp = 0, one ckc pulse in the high half, up/dn held
//
// cmp is captured on the falling edge that ends each Bk: the decision d. For k >= 1 it sets
// capacitor k-1 at once (dn[k-1] = d, up[k-1] = !d), so the DAC has the low half of the next
// period to settle. After B0, dout <= d9..d0 (d9 the MSB, offset binary) and eoc is high for one
// period (the next R); conversions run back to back.
//
// ckc is clk gated by the kit's clock-gate cell, whose enable (ckc_en_q) is a flop output: it
// changes only while clk is low, so ckc never carries a runt pulse.
//
// Test mode: test passes a two-flop synchroniser (test sampled at the edges that end B2 and B1)
// and is taken into tmode_q only on the edge that starts R, so every conversion after a change
// starts with R and S. With tmode_q = 1 every period has rst = 0, smp = 1 (the top plates track
// the input), up = dn = 0 (DAC at midscale) and one ckc pulse; tout is cmp captured on each
// falling edge; eoc = 0 and dout holds; a counter keeps the 12-period frame, so that test mode
// ends at the start of an R as it began. Outside test mode tout is 0, except in the R period
// right after test mode ends, where it shows the last decision.
//
// Reset: rst_n asserts asynchronously; a two-flop synchroniser releases it on a falling edge of
// clk. Under reset the outputs are those of R (rst = 1, all else 0); ckc is 0 once clk has been
// low under reset (the clock-gate latch then holds a 0 enable). The first conversion after reset
// is in normal mode; a test level held through reset takes effect at the second R.
//
// Power: clock only what changes. The flops' clock pins, not their outputs, took most of the
// controller's power while every flop was clocked in every period, so each register group has
// its own branch: the kit's clock-gate cell on clk, whose enable, computed in the period, lets
// the high half of clk through, and one inverter behind it, so that the group's rising-edge
// flops take the falling edge of clk. No register holds what another does: the decisions d9..d1
// are dn[8:0] (no separate SAR register), and in a normal conversion the period is read from the
// flops themselves (smp, ckc_en and the capacitors already set), with no phase counter; only
// test mode, which sets no capacitor, counts its periods.
//
// Synthesis: rising-edge flops with asynchronous reset behind explicit clock-gate and inverter
// cells (and rst's flop, a kit cell too), no latch but the clock-gate cells, no initial block.

`timescale 1ns / 100ps

module sar_ctrl (
    input  logic       clk,    // 2.4 MHz conversion clock
    input  logic       rst_n,  // asynchronous reset, active low
    input  logic       test,   // comparator test mode (asynchronous; synchronised here)
    input  logic       cmp,    // comparator decision, valid from 150 ns after ckc rises
    output logic       rst,    // reset switches: top plates to VCM
    output logic       smp,    // sampling switches: top plates track the input
    output logic       ckc,    // comparator clock: evaluates while high
    output logic [8:0] up,     // DAC bit i: P bottom plate to VREF, N bottom plate to VSS
    output logic [8:0] dn,     // DAC bit i: P bottom plate to VSS, N bottom plate to VREF
    output logic [9:0] dout,   // last conversion result, offset binary
    output logic       eoc,    // high for the one period after a conversion's last decision
    output logic       tout    // test mode: one comparator decision a period
);

  localparam logic [3:0] TC_B2 = 4'd9;   // test-mode frame: R = 0, S = 1, B9 = 2 .. B0 = 11
  localparam logic [3:0] TC_B0 = 4'd11;

  logic [1:0] rsync_q;   // reset synchroniser
  logic       arst_n;    // internal reset, active low
  logic [1:0] tsync_q;   // test synchroniser
  logic       smp_q, ckc_en_q, eoc_q, tmode_q;
  logic [8:0] up_q, dn_q;
  logic [9:0] dout_q;
  logic [3:0] tc_q;      // period of the test-mode frame
  logic       tout_q;

  assign arst_n = rsync_q[1];

  // ---- The period, read from the flops ----
  // In a normal conversion exactly one of rst, smp and ckc_en is high; the capacitors set so far
  // are a thermometer from bit 8 down: none in B9, bits 8..k in Bk.
  logic [8:0] set;       // capacitor i driven to VREF or VSS
  logic       in_bits;   // a bit period of a normal conversion
  logic       p_r, p_s;  // R, S of a normal conversion (p_r also for a state with no period)
  logic [9:0] p_b;       // p_b[k]: Bk of a normal conversion
  logic       last;      // the period ends its frame: the next one is R

  assign set     = up_q | dn_q;
  assign in_bits = !tmode_q && ckc_en_q && !smp_q;
  assign p_r     = !tmode_q && !smp_q && !ckc_en_q;
  assign p_s     = !tmode_q && smp_q;
  assign p_b     = {10{in_bits}} & {~set[8], set[8:1] & ~set[7:0], set[0]};
  assign last    = tmode_q ? (tc_q >= TC_B0) : p_b[0];

  // ---- Frame group: rst, smp, ckc_en, eoc and the mode ----
  // Clocked at the edges that end R, S and B0 (test mode: B0 of its frame) and while eoc is high:
  // where one of them changes. Three edges of twelve.
  logic tmode_d;
  logic en_frame, gclk_frame, clk_frame;

  assign tmode_d  = last ? tsync_q[1] : tmode_q;
  assign en_frame = !arst_n || eoc_q || last || p_r || p_s;

  sg13g2_lgcp_1 u_cg_frame (.GCLK(gclk_frame), .CLK(clk), .GATE(en_frame));
  sg13g2_inv_1  u_ci_frame (.Y(clk_frame), .A(gclk_frame));

  // rst is high under reset (the plates at VCM, as in R): the Q_N of a kit flop whose reset clears Q, so that
  // it comes straight from a flop like every other output, not through an inverter behind one.
  sg13g2_dfrbp_1 u_rst (.Q(), .Q_N(rst), .CLK(clk_frame), .D(!(!tmode_d && last)), .RESET_B(arst_n));

  always_ff @(posedge clk_frame or negedge arst_n) begin
    if (!arst_n) begin
      tmode_q  <= 1'b0;
      smp_q    <= 1'b0;
      ckc_en_q <= 1'b0;
      eoc_q    <= 1'b0;
    end else begin
      tmode_q  <= tmode_d;
      smp_q    <= tmode_d || p_r;
      ckc_en_q <= tmode_d || p_s;
      eoc_q    <= p_b[0];
    end
  end

  // ---- Synchroniser group: the reset and test synchronisers ----
  // Clocked while the reset is being released and at the edges that end B2 and B1 (the same
  // periods of the test-mode frame), which sample test for the next R: two edges of twelve.
  logic en_sync, gclk_sync, clk_sync;

  assign en_sync = !arst_n || (tmode_q ? (tc_q >= TC_B2 && tc_q < TC_B0) : (p_b[2] || p_b[1]));

  sg13g2_lgcp_1 u_cg_sync (.GCLK(gclk_sync), .CLK(clk), .GATE(en_sync));
  sg13g2_inv_1  u_ci_sync (.Y(clk_sync), .A(gclk_sync));

  always_ff @(posedge clk_sync or negedge rst_n) begin
    if (!rst_n) rsync_q <= 2'b00;
    else        rsync_q <= {rsync_q[0], 1'b1};
  end

  always_ff @(posedge clk_sync or negedge arst_n) begin
    if (!arst_n) tsync_q <= 2'b00;
    else         tsync_q <= {tsync_q[0], test};
  end

  // ---- Capacitor groups: up and dn of bits 8..6, 5..3 and 2..0 ----
  // Bit i is set at the edge that ends B(i+1) and returned to VCM at the end of B0 (or at any
  // edge outside the bit periods that finds it set, which a normal conversion never does). Each
  // group of three is clocked at its bits' four edges of twelve: a clock gate costs about what
  // a flop clocked every period does, so three gates clocking six flops four times a conversion
  // draw less than nine gates clocking two flops twice.
  logic [8:0] dec, clr;
  logic [2:0] en_cap, gclk_cap, clk_cap;

  assign dec = p_b[9:1] & ~set;
  assign clr = set & {9{p_b[0] || !in_bits}};

  for (genvar g = 0; g < 3; g++) begin : g_cap
    assign en_cap[g] = |(dec[3*g +: 3] | clr[3*g +: 3]);

    sg13g2_lgcp_1 u_cg_cap (.GCLK(gclk_cap[g]), .CLK(clk), .GATE(en_cap[g]));
    sg13g2_inv_1  u_ci_cap (.Y(clk_cap[g]), .A(gclk_cap[g]));

    for (genvar i = 3*g; i < 3*g + 3; i++) begin : g_bit
      always_ff @(posedge clk_cap[g] or negedge arst_n) begin
        if (!arst_n) begin
          up_q[i] <= 1'b0;
          dn_q[i] <= 1'b0;
        end else if (dec[i]) begin
          up_q[i] <= !cmp;
          dn_q[i] <= cmp;
        end else if (clr[i]) begin
          up_q[i] <= 1'b0;
          dn_q[i] <= 1'b0;
        end
      end
    end
  end

  // ---- Result group: dout ----
  // Clocked once a conversion, at the edge that ends B0: d9..d1 are dn[8:0], d0 is cmp. Two
  // inverters share the branch, five flops each, within the kit's fanout limit of eight.
  logic       gclk_dout;
  logic [1:0] clk_dout;

  sg13g2_lgcp_1 u_cg_dout (.GCLK(gclk_dout), .CLK(clk), .GATE(p_b[0]));
  sg13g2_inv_1  u_ci_dout_lo (.Y(clk_dout[0]), .A(gclk_dout));
  sg13g2_inv_1  u_ci_dout_hi (.Y(clk_dout[1]), .A(gclk_dout));

  always_ff @(posedge clk_dout[0] or negedge arst_n) begin
    if (!arst_n) dout_q[4:0] <= 5'd0;
    else         dout_q[4:0] <= {dn_q[3:0], cmp};
  end

  always_ff @(posedge clk_dout[1] or negedge arst_n) begin
    if (!arst_n) dout_q[9:5] <= 5'd0;
    else         dout_q[9:5] <= dn_q[8:4];
  end

  // ---- Test group: the test-mode frame counter and tout ----
  // Clocked only in test mode and on the one edge after it that clears tout: in normal
  // conversions it is never clocked, and the counter rests at 0, the R of the next entry.
  logic en_test, gclk_test, clk_test;

  assign en_test = tmode_q || tout_q;

  sg13g2_lgcp_1 u_cg_test (.GCLK(gclk_test), .CLK(clk), .GATE(en_test));
  sg13g2_inv_1  u_ci_test (.Y(clk_test), .A(gclk_test));

  always_ff @(posedge clk_test or negedge arst_n) begin
    if (!arst_n) begin
      tc_q   <= 4'd0;
      tout_q <= 1'b0;
    end else begin
      tc_q   <= (!tmode_q || tc_q >= TC_B0) ? 4'd0 : tc_q + 4'd1;
      tout_q <= tmode_q && cmp;
    end
  end

  // ---- Comparator clock ----
  sg13g2_lgcp_1 u_ckc_gate (.GCLK(ckc), .CLK(clk), .GATE(ckc_en_q));

  assign smp  = smp_q;
  assign up   = up_q;
  assign dn   = dn_q;
  assign dout = dout_q;
  assign eoc  = eoc_q;
  assign tout = tout_q;

endmodule
