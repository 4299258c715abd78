// behavioural analog core of the controller's benches: the held input, the Vcm-based DAC and the comparator,
// which evaluates on the rising edge of ckc and holds its decision; needs LSB and T_CMP, rst, smp, ckc, up, dn, cmp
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
