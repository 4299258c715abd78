sample_settle: one side's sampling network on its array with the comparator as load; settling at the end of S
* The network of benches/sample.sp (sar_sw, sar_cdac with every bottom plate on VCM, sar_comp on TOP against a
* reference top plate that a second sar_sw samples at VCM, the input through 10 kOhm with 5 ns edges, RST and SMP
* from logic-level sources through 1 kOhm), without the clocked holds: CKC stays low, so the comparator is a
* precharged load. Each single-ended level v = VCM + u is one transient:
*   k0  v after power-up under reset (TOP at VCM, as after a previous sample at VCM): R, then S of one period
*   k5  v with a long S (5 periods) after a hold and another R: the value that TOP settles to
* Held values are read 10 ns after the sampling instant (SMP's 50% fall), so the channel charge of the opening
* gates is in both alike: settle = held(k0) - held(k5). Differential, for d = 2u: the P side at VCM + d/2 and
* the N side at VCM - d/2, so an error is e(+u) - e(-u), over the differential LSB 2.0 V / 1024;
* settle_err_lsb is the worst |e(+u) - e(-u)|, printed with the d of that level (settle_worst_d_v).
* The transients run at a relative tolerance of 1e-7: at 5e-5 the same figure read far low at ss_cold
* (doc/design-notes.md). Any failed measure, or a held value more than 20 mV from v, voids the run.

.param tper = {1/2.4e6}
.param u = 0
.param vlev = {vcm+u}
.param tup = 100n
.param tr0 = 500n                   $ end of the first R (supplies ramp over its first 100 ns)
.param ts0 = {tr0 + tper}           $ sampling instants
.param ts5 = {ts0 + 9*tper}         $ two periods of hold, R, then the long S
.param tend = {ts5 + 30n}
.csparam lsbv = {2.0/1024}
.csparam vcmc = {vcm}
.csparam ts0c = {ts0}
.csparam ts5c = {ts5}
.csparam tstopc = {tend}

* supplies and references, ramped from 0 under reset
vvdd vdd 0 pwl(0 0 {tup} {vdd})
vvref vref 0 pwl(0 0 {tup} {vref})
vvcm vcm 0 pwl(0 0 {tup} {vcm})

* input through 10 kOhm, at its level from the ramp on
vsrc src 0 pwl(0 0 {tup} {vlev})
rin src vin 10k
cw_vin vin 0 5f                $ input pin and route

* sequence: R, S, two periods of hold, R, long S; each driven net carries a wire estimate of 5 fF
vrst rsts 0 pwl(0 0 {tup} {vdd} {tr0} {vdd} {tr0+2n} 0
+ {ts5-6*tper} 0 {ts5-6*tper+2n} {vdd} {ts5-5*tper} {vdd} {ts5-5*tper+2n} 0)
rrst rsts rst 1k
cw_rst rst 0 5f
vsmp smps 0 pwl(0 0 {tr0} 0 {tr0+2n} {vdd} {ts0} {vdd} {ts0+2n} 0
+ {ts5-5*tper} 0 {ts5-5*tper+2n} {vdd} {ts5} {vdd} {ts5+2n} 0)
rsmp smps smp 1k
cw_smp smp 0 5f
vckc ckc 0 0

* side under test
xsw vin top vcm smp rst vdd 0 sar_sw
rlow lo 0 1k
xdac top lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo vref vcm vdd 0 sar_cdac
cw_top top 0 4f              $ array edge to the comparator, about 40 um of Metal3

* comparator and its load: the controller's input buffer on CMP
xcomp top topr ckc cmp vdd 0 sar_comp
xload cmpb cmp vdd 0 sg13g2_buf_1

* reference input: 513 unit areas in one plate (1.206 pF), the array's wire estimate, sampling VCM
xcref topr vcm cap_cmim w=28.3u l=28.3u
cw_topr topr 0 22f
rinr vcm vinr 10k
cw_vinr vinr 0 5f
xswr vinr topr vcm smp rst vdd 0 sar_sw

.control
save v(top)
echo "one side, each level's settling error (mV)"
set levels = ( 0.025 -0.025 0.05 -0.05 0.065 -0.065 0.08 -0.08 0.3 -0.3 0.45 -0.45 )
set settle = ( )
set failed = 0
foreach level $levels
  alterparam u = $level
  reset
  option trtol=1 reltol=1e-7
  tran 1n $&tstopc 0 20n
  let vexp = vcmc + $level
  let h0 = -99
  let h5 = -99
  let t = ts0c + 11n
  meas tran h0 find v(top) at=$&t
  let t = ts5c + 11n
  meas tran h5 find v(top) at=$&t
  if abs(h0 - vexp) > 20m or abs(h5 - vexp) > 20m
    echo sample_settle: a held value is missing or more than 20 mV from $level V about VCM
    set failed = 1
  end
  let e_settle = h0 - h5
  let mv_settle = e_settle*1e3
  echo "  $level V from VCM: $&mv_settle"
  set settle = ( $settle "$&e_settle" )
  destroy all
end
if $failed = 1
  echo sample_settle: a measurement failed, no figure
  quit 1
end

* differential pairs: +u at index k and -u at k + 1
echo "differential error (LSB of 2.0 V / 1024) for d = 2u"
let worst = -1
let worst_d = 0
let nlev = $#levels
let k = 1
while k < nlev
  let kn = k + 1
  let d = 2*$levels[$&k]
  let s = abs($settle[$&k] - $settle[$&kn])/lsbv
  echo "  +-$&d V:  $&s"
  if s > worst
    let worst = s
    let worst_d = d
  end
  let k = k + 2
end
let settle_err_lsb = worst
let settle_worst_d_v = worst_d
print settle_err_lsb settle_worst_d_v
.endc
.end
