// common parts of the controller's benches: the clock, a xorshift generator, the ideal code and a behavioural
// analog core (the held input, the Vcm-based DAC and a comparator that evaluates on the rising edge of ckc and
// holds its decision); the including module declares T_CLK, LSB, T_CMP, seed, clk, rst, smp, ckc, up, dn and cmp

bit clock_stopped = 1'b0;   // holds clk low from its next edge on
initial begin
  clk = 1'b1;
  forever #(T_CLK / 2.0) clk = clock_stopped ? 1'b0 : ~clk;
end

function automatic int unsigned rnd();
  seed ^= seed << 13;
  seed ^= seed >> 17;
  seed ^= seed << 5;
  return seed;
endfunction

function automatic int ideal_code(input real v);
  real x;
  x = $floor((v + 1.0) / LSB);
  if (x < 0.0) return 0;
  if (x > 1023.0) return 1023;
  return $rtoi(x);
endfunction

real vin = 0.0;      // differential input, V
real vheld = 0.0;    // differential top-plate voltage before the DAC, V
real vdac = 0.0;     // DAC contribution, V

always @(rst or smp or vin) begin
  if (rst === 1'b1) vheld = 0.0;
  else if (smp === 1'b1) vheld = vin;
end

always @(up or dn) begin
  vdac = 0.0;
  for (int i = 0; i < 9; i++) vdac += (real'(dn[i] === 1'b1) - real'(up[i] === 1'b1)) * (2.0 ** i) * LSB;
end

initial cmp = 1'b0;
always @(posedge ckc) begin : comparator
  logic d;
  d = ((vheld - vdac) >= 0.0);
  cmp <= #(T_CMP) d;
end
