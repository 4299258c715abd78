// sar_ctrl: sequencer, successive-approximation register and test mode of the 10-bit SAR ADC.
//
// One conversion is 12 periods of clk (2.4 MHz, 5.0 us). A period runs from one falling edge of
// clk to the next; every output except ckc is a flop clocked on the falling edge, so the outputs
// change only there. Period by period (architecture, section "Sequence"):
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
// ckc is clk gated by the kit's clock-gate cell, whose enable (ckc_en_q) is a falling-edge flop:
// it changes only while clk is low, so ckc never carries a runt pulse.
//
// Test mode: test passes a two-flop synchroniser and is taken into tmode_q only on the edge that
// starts R, so every conversion after a change starts with R and S. With tmode_q = 1 every period
// has rst = 0, smp = 1 (the top plates track the input), up = dn = 0 (DAC at midscale) and one
// ckc pulse; tout is cmp captured on each falling edge; eoc = 0 and dout holds. Outside test mode
// tout is 0, except in the R period right after test mode ends, where it shows the last decision.
//
// Reset: rst_n asserts asynchronously; a two-flop synchroniser releases it on a falling edge of
// clk. Under reset the outputs are those of R (rst = 1, all else 0); ckc is 0 once clk has been
// low under reset (the clock-gate latch then holds a 0 enable). The first conversion after reset
// is in normal mode; a test level held through reset takes effect at the second R.
//
// Synthesis: falling-edge flops with asynchronous reset, no latch but the clock-gate cell, no
// initial block.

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

  // Phase of the current period: R, S, then B9 (2) .. B0 (11).
  localparam logic [3:0] PH_R  = 4'd0;
  localparam logic [3:0] PH_S  = 4'd1;
  localparam logic [3:0] PH_B9 = 4'd2;
  localparam logic [3:0] PH_B0 = 4'd11;

  // ---- Reset synchroniser: asynchronous assertion, release on a falling edge ----
  logic [1:0] rsync_q;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) rsync_q <= 2'b00;
    else        rsync_q <= {rsync_q[0], 1'b1};
  end
  logic arst_n;  // internal reset, active low
  assign arst_n = rsync_q[1];

  // ---- Test synchroniser: two flops ----
  logic [1:0] tsync_q;
  always_ff @(negedge clk or negedge arst_n) begin
    if (!arst_n) tsync_q <= 2'b00;
    else         tsync_q <= {tsync_q[0], test};
  end

  // ---- Sequencer state ----
  logic [3:0] phase_q;   // phase of the current period
  logic       tmode_q;   // test mode of the current period
  logic [9:0] sar_q;     // decided bits and the trial bit of the current period

  logic [3:0] phase_d;   // phase of the next period
  logic       tmode_d;   // test mode of the next period
  logic       is_bit;    // the current period is a bit period of a normal conversion
  logic [9:0] bit_oh;    // one-hot: the bit decided in the current period (B9 -> bit 9)
  logic [9:0] sar_dec;   // sar_q with the current decision written in

  assign phase_d = (phase_q == PH_B0) ? PH_R : phase_q + 4'd1;
  // The synchronised test level is taken only on the edge that starts R.
  assign tmode_d = (phase_d == PH_R) ? tsync_q[1] : tmode_q;
  assign is_bit  = !tmode_q && (phase_q >= PH_B9);

  always_comb begin
    for (int k = 0; k < 10; k++) bit_oh[k] = is_bit && (phase_q == PH_B0 - 4'(k));
  end

  // Classic SAR register: the trial bit k was set at the start of Bk; a 0 decision clears it.
  assign sar_dec = (sar_q & ~bit_oh) | (cmp ? bit_oh : 10'd0);

  always_ff @(negedge clk or negedge arst_n) begin
    if (!arst_n) begin
      phase_q <= PH_R;
      tmode_q <= 1'b0;
      sar_q   <= 10'd0;
    end else begin
      phase_q <= phase_d;
      tmode_q <= tmode_d;
      if (phase_q == PH_S) sar_q <= 10'b10_0000_0000;        // trial bit 9 for B9
      else if (is_bit)     sar_q <= sar_dec | (bit_oh >> 1);  // decide bit k, try bit k-1
    end
  end

  // ---- Registered outputs (all change on the falling edge) ----
  logic       rst_q, smp_q, ckc_en_q, eoc_q, tout_q;
  logic [8:0] up_q, dn_q;
  logic [9:0] dout_q;

  always_ff @(negedge clk or negedge arst_n) begin
    if (!arst_n) begin
      rst_q    <= 1'b1;    // reset holds the plates at VCM, as in R
      smp_q    <= 1'b0;
      ckc_en_q <= 1'b0;
      up_q     <= 9'd0;
      dn_q     <= 9'd0;
      dout_q   <= 10'd0;
      eoc_q    <= 1'b0;
      tout_q   <= 1'b0;
    end else begin
      rst_q    <= !tmode_d && (phase_d == PH_R);
      smp_q    <= tmode_d || (phase_d == PH_S);
      ckc_en_q <= tmode_d || (phase_d >= PH_B9);
      // A decision in Bk (k >= 1) sets capacitor k-1; R and test mode return every bit to VCM.
      if (tmode_d || phase_d == PH_R) begin
        up_q <= 9'd0;
        dn_q <= 9'd0;
      end else begin
        for (int i = 0; i < 9; i++) begin
          if (bit_oh[i+1]) begin
            dn_q[i] <= cmp;
            up_q[i] <= !cmp;
          end
        end
      end
      if (is_bit && phase_q == PH_B0) dout_q <= sar_dec;
      eoc_q  <= is_bit && (phase_q == PH_B0);
      tout_q <= tmode_q && cmp;
    end
  end

  // ---- Comparator clock: the kit's latch-based clock gate ----
  sg13g2_lgcp_1 u_ckc_gate (
      .GCLK(ckc),
      .CLK (clk),
      .GATE(ckc_en_q)
  );

  assign rst  = rst_q;
  assign smp  = smp_q;
  assign up   = up_q;
  assign dn   = dn_q;
  assign dout = dout_q;
  assign eoc  = eoc_q;
  assign tout = tout_q;

endmodule
