`timescale 1ns / 1ps

module logic_reset;

  localparam real T_CLK   = 1000.0 / 2.4;  // ns, 2.4 MHz
  localparam real T_CMP   = 150.0;         // ns, comparator decision after the rising edge
  localparam int  N_CASES = 4;             // test low and high, reset asserted in either half
  localparam int  N_BITS  = 33;            // rst smp ckc up dn dout eoc tout
  localparam int  PRE     = 5;             // periods from power-up to reset, the clock held
  localparam int  HELD    = 3;             // periods under reset
  localparam int  AFTER   = 40;            // periods judged after release: three conversions and more
  localparam int  STEPS   = 8;             // samples a period

  logic clk = 1'b1;
  logic cmp = 1'b0;
  logic [N_CASES-1:0] rst_n = '1;
  logic [N_CASES-1:0] test;
  logic [N_CASES-1:0] started = '0;

  logic [N_BITS-1:0] outs[N_CASES];
  bit   [N_BITS-1:0] unknown[N_CASES];
  bit   [N_CASES-1:0] judged = '0;
  int   samples[N_CASES];
  int   unknown_before[N_CASES];  // unknown outputs just before reset
  int   test_periods[N_CASES];    // judged periods in test mode

  function automatic logic [N_BITS-1:0] unknown_bits(input logic [N_BITS-1:0] v);
    for (int k = 0; k < N_BITS; k++) unknown_bits[k] = (v[k] !== 1'b0) && (v[k] !== 1'b1);
  endfunction

  // Icarus 13 miscounts $countones of a function's result inside concurrent automatic tasks
  function automatic int count_ones(input logic [N_BITS-1:0] v);
    count_ones = 0;
    for (int k = 0; k < N_BITS; k++) count_ones += (v[k] === 1'b1);
  endfunction

  always #(T_CLK / 2.0) clk = ~clk;

  // comparator hold latch: a defined level from power-up, a new pseudo-random decision each evaluation
  int unsigned seed = 32'h1F35_7A09;
  always @(posedge clk) begin
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    cmp <= #(T_CMP) seed[7];
  end

  // one controller a case, every register unknown at power-up
  for (genvar c = 0; c < N_CASES; c++) begin : g_case
    logic       rst, smp, ckc, eoc, tout;
    logic [8:0] up, dn;
    logic [9:0] dout;

    logic clk_case = (c < 2);  // an initialiser makes no edge at time 0

    assign test[c] = c[0];

    // No clock edge before reset, so that no register leaves X through an X reset before it.
    always @(clk) if (started[c]) clk_case = clk;

    sar_ctrl dut (
        .clk(clk_case), .rst_n(rst_n[c]), .test(test[c]), .cmp(cmp),
        .rst(rst), .smp(smp), .ckc(ckc), .up(up), .dn(dn), .dout(dout), .eoc(eoc), .tout(tout)
    );

    assign outs[c] = {rst, smp, ckc, up, dn, dout, eoc, tout};

    // any unknown output at any moment after release
    always @(outs[c]) if (judged[c]) unknown[c] |= unknown_bits(outs[c]);

    always @(negedge clk_case) if (judged[c] && dut.tmode_q === 1'b1) test_periods[c]++;
  end

  // reset asserted in the high half (cases 0, 1) or the low half (cases 2, 3), released in the other
  task automatic run_case(input int c);
    real offset;
    offset = (c < 2) ? T_CLK / 4.0 : 3.0 * T_CLK / 4.0;
    #(PRE * T_CLK + offset);
    unknown_before[c] = count_ones(unknown_bits(outs[c]));
    started[c] = 1'b1;
    rst_n[c] = 1'b0;
    #(HELD * T_CLK + T_CLK / 2.0);
    rst_n[c] = 1'b1;
    judged[c] = 1'b1;
    unknown[c] |= unknown_bits(outs[c]);
    repeat (AFTER * STEPS) begin
      #(T_CLK / STEPS);
      unknown[c] |= unknown_bits(outs[c]);
      samples[c]++;
    end
    judged[c] = 1'b0;
  endtask

  initial begin
    int total;
    for (int c = 0; c < N_CASES; c++) begin
      unknown[c] = '0;
      samples[c] = 0;
      test_periods[c] = 0;
    end
    fork
      run_case(0);
      run_case(1);
      run_case(2);
      run_case(3);
    join

    total = 0;
    for (int c = 0; c < N_CASES; c++) begin
      if (samples[c] != AFTER * STEPS) $fatal(1, "case %0d took %0d samples", c, samples[c]);
      // a case that did not start unknown, or never reached its mode, proves nothing
      if (unknown_before[c] < N_BITS - 1)
        $fatal(1, "case %0d: only %0d outputs unknown before reset", c, unknown_before[c]);
      if ((test_periods[c] > 0) != test[c])
        $fatal(1, "case %0d: test=%0d but %0d periods in test mode", c, test[c], test_periods[c]);
      $display("case %0d: test=%0d, %0d unknown before reset, %0d samples, %0d periods in test mode, unknown {rst smp ckc up dn dout eoc tout} = %b",
               c, test[c], unknown_before[c], samples[c], test_periods[c], unknown[c]);
      total += count_ones(unknown[c]);
    end
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
