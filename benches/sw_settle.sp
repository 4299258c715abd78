sw_settle: the switch network alone, a P and an N side each into a 1.2 pF MIM; settling at the end of S
* Each side's input comes through 10 kOhm with 5 ns edges, at VCM + d/2 (P) and VCM - d/2 (N); RST and SMP come
* from logic-level sources through 1 kOhm with 2 ns edges, in the 2.4 MHz sequence (R, S, ten hold periods).
* Each differential input d is one transient of four conversions:
*   c0  d after power-up under reset (TOP reset to VCM, as after a sample at VCM)
*   c1  the opposite extreme, -1.0 V for d > 0 and +1.0 V otherwise
*   c2  d, a step from the opposite extreme
*   c3  d with a long S (5 periods): the value that the plates settle to
* The source steps to each conversion's input as its R begins. Held values are read 10 ns after the sampling
* instant (SMP's 50% fall), so the charge of the opening gates is in every one alike. The errors are
* e0 = h(c0) - h(c3) and e2 = h(c2) - h(c3) of the differential held value h = TOPP - TOPN, in the LSB of
* 2.0 V / 1024; settle_err_lsb is the worst |e| over all inputs, printed with its input and the input of the
* sample before it (0 for VCM). A failed measure or a held side more than 20 mV from its input voids the run.

.param tper = {1/2.4e6}
.param d = 0.1
.param dprev = -1.0
.param tup = 100n
.param tr0 = 500n
.param ts0 = {tr0 + tper}
.param ts1 = {ts0 + 12*tper}
.param ts2 = {ts1 + 12*tper}
.param ts3 = {ts2 + 16*tper}
.csparam lsbv = {2.0/1024}
.csparam vcmc = {vcm}
.csparam tstopc = {ts3 + 20n}
.csparam t0c = {ts0 + 11n}
.csparam t1c = {ts1 + 11n}
.csparam t2c = {ts2 + 11n}
.csparam t3c = {ts3 + 11n}

vvdd vdd 0 pwl(0 0 {tup} {vdd})
vvcm vcm 0 pwl(0 0 {tup} {vcm})

* inputs through 10 kOhm
vsrcp srcp 0 pwl(0 0 {tup} {vcm+d/2} {ts1-2*tper} {vcm+d/2} {ts1-2*tper+5n} {vcm+dprev/2}
+ {ts2-2*tper} {vcm+dprev/2} {ts2-2*tper+5n} {vcm+d/2})
vsrcn srcn 0 pwl(0 0 {tup} {vcm-d/2} {ts1-2*tper} {vcm-d/2} {ts1-2*tper+5n} {vcm-dprev/2}
+ {ts2-2*tper} {vcm-dprev/2} {ts2-2*tper+5n} {vcm-d/2})
rinp srcp vinp 10k
rinn srcn vinn 10k
cw_vinp vinp 0 5f
cw_vinn vinn 0 5f

* sequence
vrst rsts 0 pwl(0 0 {tup} {vdd} {tr0} {vdd} {tr0+2n} 0
+ {ts1-2*tper} 0 {ts1-2*tper+2n} {vdd} {ts1-tper} {vdd} {ts1-tper+2n} 0
+ {ts2-2*tper} 0 {ts2-2*tper+2n} {vdd} {ts2-tper} {vdd} {ts2-tper+2n} 0
+ {ts3-6*tper} 0 {ts3-6*tper+2n} {vdd} {ts3-5*tper} {vdd} {ts3-5*tper+2n} 0)
rrst rsts rst 1k
cw_rst rst 0 5f
vsmp smps 0 pwl(0 0 {tr0} 0 {tr0+2n} {vdd} {ts0} {vdd} {ts0+2n} 0
+ {ts1-tper} 0 {ts1-tper+2n} {vdd} {ts1} {vdd} {ts1+2n} 0
+ {ts2-tper} 0 {ts2-tper+2n} {vdd} {ts2} {vdd} {ts2+2n} 0
+ {ts3-5*tper} 0 {ts3-5*tper+2n} {vdd} {ts3} {vdd} {ts3+2n} 0)
rsmp smps smp 1k
cw_smp smp 0 5f

xswp vinp topp vcm smp rst vdd 0 sar_sw
xswn vinn topn vcm smp rst vdd 0 sar_sw
xcp topp vcm cap_cmim w=28.3u l=28.3u
xcn topn vcm cap_cmim w=28.3u l=28.3u

.control
save v(topp) v(topn)
echo "differential input d (V), previous input, error (LSB of 2.0 V / 1024)"
set levels = ( 0.04 0.06 0.07 0.08 0.1 0.5 1.0 -1.0 )
set after_vcm = ( )
set after_extreme = ( )
set previous = ( )
set failed = 0
foreach level $levels
  let dl = $level
  let dp = 1.0
  if dl > 0
    let dp = -1.0
  end
  alterparam d = $level
  alterparam dprev = $&dp
  reset
  * A relative tolerance of 1e-7, set after each reset, which restores the deck's options. The error is a few
  * hundred uV on a 0.5 V plate: with the switch's first inner NMOS (0.4/0.13 um) it read 0.043 LSB at ss_cold
  * at the configuration's 1e-4, 0.103 at 1e-5, 0.120 at 1e-6, and 0.124 at 1e-7 and 1e-8.
  option reltol=1e-7
  tran 1n $&tstopc 0 50n
  let hp0 = -99
  let hn0 = -99
  let hp1 = -99
  let hn1 = -99
  let hp2 = -99
  let hn2 = -99
  let hp3 = -99
  let hn3 = -99
  meas tran hp0 find v(topp) at=$&t0c
  meas tran hn0 find v(topn) at=$&t0c
  meas tran hp1 find v(topp) at=$&t1c
  meas tran hn1 find v(topn) at=$&t1c
  meas tran hp2 find v(topp) at=$&t2c
  meas tran hn2 find v(topn) at=$&t2c
  meas tran hp3 find v(topp) at=$&t3c
  meas tran hn3 find v(topn) at=$&t3c
  let ep = vcmc + dl/2
  let en = vcmc - dl/2
  let epp = vcmc + dp/2
  let enp = vcmc - dp/2
  if abs(hp0 - ep) > 20m or abs(hn0 - en) > 20m or abs(hp2 - ep) > 20m or abs(hn2 - en) > 20m or abs(hp3 - ep) > 20m or abs(hn3 - en) > 20m or abs(hp1 - epp) > 20m or abs(hn1 - enp) > 20m
    echo sw_settle: a held value is missing or more than 20 mV from its input at d = $level V
    set failed = 1
  end
  let e0 = ((hp0 - hn0) - (hp3 - hn3))/lsbv
  let e2 = ((hp2 - hn2) - (hp3 - hn3))/lsbv
  echo "  $level V  after VCM: $&e0   after $&dp V: $&e2"
  set after_vcm = ( $after_vcm "$&e0" )
  set after_extreme = ( $after_extreme "$&e2" )
  set previous = ( $previous "$&dp" )
  destroy all
end
if $failed = 1
  echo sw_settle: a measurement failed, no figure
  quit 1
end

* worst over the inputs, with the input and the previous sample of the worst case
let worst = 0
let worst_input = 0
let worst_previous = 0
let nlev = $#levels
let k = 1
while k <= nlev
  let a = abs($after_vcm[$&k])
  if a > worst
    let worst = a
    let worst_input = $levels[$&k]
    let worst_previous = 0
  end
  let a = abs($after_extreme[$&k])
  if a > worst
    let worst = a
    let worst_input = $levels[$&k]
    let worst_previous = $previous[$&k]
  end
  let k = k + 1
end
let settle_err_lsb = worst
let settle_worst_input_v = worst_input
let settle_worst_previous_v = worst_previous
print settle_err_lsb settle_worst_input_v settle_worst_previous_v
.endc
.end
