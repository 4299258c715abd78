// logic_bench: self-checking bench of sar_ctrl around a behavioural sample-and-hold, capacitor DAC
// and comparator.
//
// The bench model of the analog core (offset binary, 1 LSB = 2.0 V / 1024):
//   sample-and-hold  vheld follows vin while smp = 1, is 0 (top plates at VCM) while rst = 1,
//                    and holds otherwise;
//   DAC              vtop = vheld - sum_i (dn[i] - up[i]) * 2^i LSB (Vcm-based, 9 capacitors);
//   comparator       evaluates on the rising edge of ckc, cmp = (vtop >= 0) after T_CMP, and holds
//                    that decision until the next evaluation (the arbiter's hold latch).
//
// An independent reference predicts every period from the clock, rst_n and test alone: its phase
// (R, S, B9..B0), its mode (test taken through two flops, only at the edge that starts R), and
// from the input held at the end of S the ideal code floor((vin + 1.0) / LSB), clipped to
// 0..1023. Each period it checks, in the low half: rst, smp, up/dn (each capacitor set by the
// ideal code's bits from its decision on, none set in R, S and test mode, never both), eoc (one
// period after B0), dout (the ideal code when eoc is high, held otherwise), tout (the decision of
// the last test-mode period, else 0), and ckc (one pulse in the high half of each bit period and
// of each test-mode period, none otherwise, never while clk is low). Any output that changes at a
// time other than a falling edge of clk or the assertion of rst_n, and any unknown value, counts
// as a failure.
//
// Stimulus: every code at its lower edge, its middle and just below its upper edge, the ends of
// the range and beyond, random inputs; the input moves after the sampling instant. Test is
// toggled at each of the 12 phases, at four offsets in the period, in both directions, and in
// short pulses; rst_n is asserted at each phase with test low and high.
//
// Prints 'failures = N' and 'codes_checked = N' (distinct ideal codes whose dout was compared).

`timescale 1ns / 1ps

module logic_bench;

  // ---- Constants ----
  localparam real T_CLK  = 1000.0 / 2.4;  // ns, 2.4 MHz
  localparam real T_CMP  = 140.0;         // ns, comparator decision after ckc rises (limit 150)
  localparam real LSB    = 2.0 / 1024.0;  // V
  localparam int  PH_R = 0, PH_S = 1, PH_B9 = 2, PH_B0 = 11;
  localparam int  MAX_PERIODS = 100000;   // guard: the whole schedule takes about 43000 periods
  localparam int  MAX_REPORTS = 30;       // failure messages printed in full

  // ---- DUT ----
  logic       clk, rst_n, test, cmp;
  logic       rst, smp, ckc, eoc, tout;
  logic [8:0] up, dn;
  logic [9:0] dout;

  sar_ctrl dut (
      .clk(clk), .rst_n(rst_n), .test(test), .cmp(cmp),
      .rst(rst), .smp(smp), .ckc(ckc), .up(up), .dn(dn), .dout(dout), .eoc(eoc), .tout(tout)
  );

  // ---- Bookkeeping ----
  int failures = 0;
  int reports = 0;
  int periods = 0;
  int conversions = 0;       // conversions whose code was compared
  int tmode_entries = 0;     // predicted switches into test mode
  int tmode_exits = 0;       // predicted switches out of test mode
  int tout_checked = 0;      // test-mode decisions compared on tout
  int resets_done = 0;
  bit seen_code[0:1023];
  int codes_checked = 0;
  int unsigned seed = 32'h2545_F491;

  task automatic fail(input string msg);
    failures++;
    if (reports < MAX_REPORTS) begin
      $display("FAIL t=%0.3f ns: %s", $realtime, msg);
      reports++;
    end
  endtask

  // ---- Clock (periods run falling edge to falling edge), generator, ideal code, behavioural analog core ----
  `include "bench_common.svh"

  // A random input on a grid of LSB/1024, so that floor() and the comparisons are exact.
  function automatic real rnd_vin(input real lo, input real hi);
    int  n;
    n = int'((hi - lo) / (LSB / 1024.0));
    return lo + real'(rnd() % (n + 1)) * (LSB / 1024.0);
  endfunction

  // ---- Reference model of the sequence ----
  int  exp_phase = PH_R;    // phase of the current period
  bit  exp_tmode = 1'b0;    // mode of the current period
  int  prev_phase = PH_R;   // phase and mode of the period that just ended
  bit  prev_tmode = 1'b0;
  bit  in_reset = 1'b1;     // under reset or in its release window
  int  rel_edges = 0;       // falling edges since rst_n was released
  bit  th0 = 0, th1 = 0, th2 = 0;  // test sampled at the last three falling edges
  real vs = 0.0;            // input held at the end of S
  int  exp_code = 0;        // ideal code of the conversion in progress
  int  done_code = 0;       // ideal code of the conversion that just ended
  logic [9:0] exp_dout = 10'd0;
  bit  dec_last = 0;        // expected decision of the current test-mode period
  bit  dec_prev = 0;        // that of the period that just ended
  realtime t_fall = 0.0;    // last falling edge of clk
  realtime t_rstfall = 0.0; // last assertion of rst_n
  int  ckc_pulses = 0;      // rising edges of ckc since the last check
  bit  skip_ckc = 1'b1;     // the period was cut by a reset: its ckc count is not judged
  event ev_period;          // a period has begun and its expectations are set

  always @(negedge clk) begin
    t_fall = $realtime;
    th2 = th1; th1 = th0; th0 = test;
    prev_phase = exp_phase;
    prev_tmode = exp_tmode;
    dec_prev = dec_last;
    if (rst_n !== 1'b1) begin
      in_reset = 1'b1;
      rel_edges = 0;
      exp_phase = PH_R;
      exp_tmode = 1'b0;
      th0 = 0; th1 = 0; th2 = 0;
    end else if (in_reset) begin
      // Two flops release the reset; the state moves on the third falling edge after release.
      rel_edges++;
      th0 = (rel_edges >= 3) ? test : 1'b0;
      th1 = 0; th2 = 0;
      if (rel_edges == 3) begin
        in_reset = 1'b0;
        exp_phase = PH_S;
      end
    end else begin
      exp_phase = (prev_phase == PH_B0) ? PH_R : prev_phase + 1;
      if (exp_phase == PH_R) begin
        exp_tmode = th2;  // the synchroniser's second flop: test as it was two edges ago
        if (exp_tmode && !prev_tmode) tmode_entries++;
        if (!exp_tmode && prev_tmode) tmode_exits++;
      end
      // The sampling instant is the end of S.
      if (prev_phase == PH_S && !prev_tmode) begin
        vs = vin;
        exp_code = ideal_code(vs);
      end
      if (prev_phase == PH_B0 && !prev_tmode) begin
        done_code = exp_code;
        exp_dout = 10'(exp_code);
      end
    end
    periods++;
    if (periods > MAX_PERIODS) begin
      fail("period guard reached: the schedule did not finish");
      finish_run();
    end
    ->ev_period;
  end

  // Expected test-mode decision: the input (tracked, DAC at midscale) when the comparator fires.
  always @(posedge clk) if (!in_reset && exp_tmode) dec_last = (vin >= 0.0);

  always @(posedge ckc) begin
    ckc_pulses++;
    if (clk !== 1'b1) fail("ckc rose while clk is low");
  end

  always @(negedge rst_n) begin
    t_rstfall = $realtime;
    in_reset = 1'b1;
    rel_edges = 0;
    exp_dout = 10'd0;
    skip_ckc = 1'b1;
    resets_done++;
    #1;
    if ({rst, smp, up, dn, eoc, tout, dout} !== {1'b1, 1'b0, 9'd0, 9'd0, 1'b0, 1'b0, 10'd0})
      fail($sformatf("outputs not at their reset values 1 ns after rst_n fell: rst=%b smp=%b up=%b dn=%b eoc=%b tout=%b dout=%b",
                     rst, smp, up, dn, eoc, tout, dout));
  end

  // Outputs other than ckc change only on a falling edge of clk or on the assertion of rst_n.
  bit started = 1'b0;
  always @(rst or smp or up or dn or dout or eoc or tout) begin
    if (started && $realtime != t_fall && $realtime != t_rstfall)
      fail($sformatf("an output changed %0.3f ns after the falling edge", $realtime - t_fall));
  end

  // ---- Per-period check in the low half ----
  always @(negedge clk) begin : period_check
    int  ph, pp;
    bit  tm, pm, want_rst, want_smp, want_eoc, want_tout;
    logic [8:0] want_up, want_dn;
    int  want_pulses;
    #(T_CLK / 4.0);
    if (t_rstfall > t_fall) begin
      // rst_n fell inside this window: its own check ran at the assertion
    end else begin
      ph = exp_phase; tm = exp_tmode; pp = prev_phase; pm = prev_tmode;
      if (in_reset) begin
        want_rst = 1; want_smp = 0; want_up = '0; want_dn = '0; want_eoc = 0; want_tout = 0;
        want_pulses = 0;
      end else begin
        want_rst  = !tm && ph == PH_R;
        want_smp  = tm || ph == PH_S;
        want_up   = '0;
        want_dn   = '0;
        if (!tm && ph >= PH_B9) begin
          // In Bk, capacitors k..8 are set by the decisions d(k+1)..d9.
          for (int i = 0; i < 9; i++) begin
            if (i >= PH_B0 - ph) begin
              want_dn[i] = exp_code[i+1];
              want_up[i] = !exp_code[i+1];
            end
          end
        end
        want_eoc  = !pm && pp == PH_B0;
        want_tout = pm && dec_prev;
        want_pulses = (pm || pp >= PH_B9) ? 1 : 0;
      end
      if (rst !== want_rst)
        fail($sformatf("phase %0d mode %0d: rst=%b, expected %b", ph, tm, rst, want_rst));
      if (smp !== want_smp)
        fail($sformatf("phase %0d mode %0d: smp=%b, expected %b", ph, tm, smp, want_smp));
      if (up !== want_up || dn !== want_dn)
        fail($sformatf("phase %0d mode %0d code %0d: up=%b dn=%b, expected up=%b dn=%b",
                       ph, tm, exp_code, up, dn, want_up, want_dn));
      if ((up & dn) !== 9'd0)
        fail($sformatf("up and dn both high: up=%b dn=%b", up, dn));
      if (eoc !== want_eoc)
        fail($sformatf("phase %0d mode %0d: eoc=%b, expected %b", ph, tm, eoc, want_eoc));
      if (dout !== exp_dout)
        fail($sformatf("phase %0d mode %0d: dout=%0d, expected %0d (vin held %0.6f V)",
                       ph, tm, dout, exp_dout, vs));
      if (want_eoc) begin
        conversions++;
        if (!seen_code[done_code]) begin
          seen_code[done_code] = 1'b1;
          codes_checked++;
        end
      end
      if (tout !== want_tout)
        fail($sformatf("phase %0d mode %0d: tout=%b, expected %b", ph, tm, tout, want_tout));
      if (pm && !in_reset) tout_checked++;
      if (ckc !== 1'b0)
        fail($sformatf("phase %0d: ckc=%b while clk is low", ph, ckc));
      if (!skip_ckc && ckc_pulses != want_pulses)
        fail($sformatf("period %0d mode %0d had %0d ckc pulses, expected %0d",
                       pp, pm, ckc_pulses, want_pulses));
    end
    ckc_pulses = 0;
    skip_ckc = (rst_n !== 1'b1);
  end

  // ---- Input stimulus, driven from the reference's phase ----
  real plan[$];  // inputs of the code sweep, one a conversion

  always @(negedge clk) begin
    #10;
    if (!in_reset && exp_tmode) begin
      vin = rnd_vin(-0.02, 0.02);                     // test mode: a new sign each period
    end else if (!in_reset && exp_phase == PH_S) begin
      if (plan.size() > 0) vin = plan.pop_front();
      else vin = rnd_vin(-1.05, 1.05);
    end else if (!in_reset && exp_phase == PH_B9) begin
      vin = rnd_vin(-1.0, 1.0);                       // the input moves after the sampling instant
    end
  end

  // ---- Schedule ----
  task automatic wait_phase(input int p);
    do @(ev_period); while (in_reset || exp_phase != p);
  endtask

  task automatic wait_periods(input int n);
    repeat (n) @(ev_period);
  endtask

  // Waits until the predicted mode is m, then for n more periods.
  task automatic wait_mode(input bit m, input int n);
    int guard = 0;
    while (in_reset || exp_tmode != m) begin
      @(ev_period);
      if (++guard > 60) begin
        fail("the reference did not reach the expected mode");
        return;
      end
    end
    wait_periods(n);
  endtask

  // Waits for the end of the next normal conversion and one period beyond.
  task automatic wait_conversion();
    int c;
    c = conversions;
    while (conversions == c) begin
      @(ev_period);
      if (periods > MAX_PERIODS) return;
    end
  endtask

  task automatic finish_run();
    $display("logic_bench: %0d periods, %0d conversions compared, %0d test-mode entries, %0d exits, %0d tout decisions, %0d resets",
             periods, conversions, tmode_entries, tmode_exits, tout_checked, resets_done);
    $display("failures = %0d", failures);
    $display("codes_checked = %0d", codes_checked);
    $finish;
  endtask

  real offsets[4];

  initial begin
    offsets[0] = 1.0;                    // just after the falling edge
    offsets[1] = T_CLK / 4.0;            // middle of the low half
    offsets[2] = T_CLK / 2.0 + 1.0;      // just after the rising edge
    offsets[3] = T_CLK - 1.0;            // just before the next falling edge

    // Code sweep: every code at its lower edge, its middle and just below its upper edge.
    for (int c = 0; c < 1024; c++) begin
      plan.push_back((c - 512) * LSB);
      plan.push_back((c - 512 + 0.5) * LSB);
      plan.push_back((c - 512 + 1) * LSB - LSB / 64.0);
    end
    plan.push_back(-1.0);  plan.push_back(1.0);  plan.push_back(-1.2);  plan.push_back(1.2);
    plan.push_back(0.0);   plan.push_back(-LSB / 1024.0);
    for (int i = 0; i < 50; i++) plan.push_back(rnd_vin(-1.05, 1.05));

    rst_n = 1'b0;
    test  = 1'b0;
    t_rstfall = 0.0;
    #(3.3 * T_CLK);
    started = 1'b1;
    rst_n = 1'b1;                        // released in the low half, away from any edge

    // 1. Code sweep in normal mode.
    while (plan.size() > 0) @(ev_period);
    wait_conversion();
    wait_conversion();

    // 2. Test toggled at each phase and offset, in both directions: after each change the
    //    reference checks every period, the first code after test mode ends, and tout.
    for (int p = 0; p < 12; p++) begin
      for (int o = 0; o < 4; o++) begin
        wait_phase(p);
        #(offsets[o]);
        test = 1'b1;
        wait_mode(1'b1, 4);
        wait_phase(p);
        #(offsets[o]);
        test = 1'b0;
        wait_mode(1'b0, 0);
        wait_conversion();
      end
    end

    // Short pulses on test: inside one period (no edge sees it), across one edge, across two.
    for (int p = 0; p < 12; p++) begin
      wait_phase(p);
      #(T_CLK / 8.0);  test = 1'b1;
      #(T_CLK / 2.0);  test = 1'b0;      // seen by no falling edge: no effect
      wait_phase(p);
      #(T_CLK - 20.0); test = 1'b1;
      #(40.0);         test = 1'b0;      // seen by one edge only
      wait_phase(p);
      #(T_CLK - 20.0); test = 1'b1;
      #(T_CLK + 40.0); test = 1'b0;      // seen by two edges
      wait_periods(14);
      wait_mode(1'b0, 0);
      wait_conversion();
    end

    // 3. rst_n asserted in each phase, with test low and with test high.
    for (int t = 0; t < 2; t++) begin
      for (int p = 0; p < 12; p++) begin
        wait_phase(p);
        #(offsets[(p + t) % 4]);
        test = t[0];
        rst_n = 1'b0;
        #(1.5 * T_CLK + 7.0);
        rst_n = 1'b1;
        if (t == 1) begin
          wait_mode(1'b1, 3);
          test = 1'b0;
          wait_mode(1'b0, 0);
        end
        wait_conversion();
      end
    end

    wait_conversion();
    if (conversions < 3000) fail($sformatf("only %0d conversions compared", conversions));
    if (tmode_entries < 60 || tmode_exits < 60)
      fail($sformatf("test mode entered %0d times and left %0d times", tmode_entries, tmode_exits));
    finish_run();
  end

endmodule
