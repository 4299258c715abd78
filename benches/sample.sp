sample: one side's sampling network on its array with the comparator as load; memory and droop
* One side: sar_sw, sar_cdac with every bottom plate on VCM (all HI and LO low, so the array stays put
* through the hold) and sar_comp on TOP. The comparator's other input is a top plate of equal capacitance
* that a second sar_sw resets and samples at VCM. The input comes through 10 kOhm with 5 ns edges; RST, SMP
* and CKC come from logic-level sources through 1 kOhm with 2 ns edges, in the 2.4 MHz sequence.
*
* Each single-ended level v = VCM + u is one transient of six conversions (R, S, ten bit periods):
*   k0  v after power-up under reset, which leaves TOP at VCM as a previous sample at VCM would
*   k1  0.95 V, k2  v: v after a previous sample at the top extreme
*   k3  0.05 V, k4  v: v after one at the bottom extreme
*   k5  v with a long S (5 periods): the value that TOP settles to; CKC runs in its hold as in a
*       conversion, and the run stops 20 ns after its B0 with RST low and the comparator in precharge
* The input steps to the next level five periods into each hold. Held values are read 10 ns after the
* sampling instant (SMP's 50% fall), so the channel charge of the opening gates is in every one alike.
* Per level (volts): memory_hi = held(k2) - held(k0), memory_lo = held(k4)
* - held(k0); droop = TOP at the end of k5's B0 + 20 ns - held(k5). droop_idle, printed beside the
* figures, is the same change over k4's hold with the comparator idle: the switches' leakage and the
* slow recharge of the comparator's tail node, without its evaluations.
* Differential, for d = 2u: the P side sits at VCM + d/2 and the N side at VCM - d/2, so an error is
* e(+u) - e(-u), over the differential LSB 2.0 V / 1024 (one side alone moves half that per LSB).
* droop_lsb is the worst |e(+u) - e(-u)|. The settling error, held(k0) - held(k5), is benches/sample_settle.sp's:
* at this deck's tolerance it reads low. For memory, the previous differential
* sample is at either extreme, P at 0.95 V with N at 0.05 V or the reverse: memory_lsb is the worst of
* |memory_hi(+u) - memory_lo(-u)| and |memory_lo(+u) - memory_hi(-u)|. Any failed measure or held value
* more than 20 mV from v voids the run.

.param tper = {1/2.4e6}
.param u = 0
.param part = 0                     $ which levels: 0 all; 1, 2, 3 a third each (the rows run the three at once)
.param rtol = 5e-5                  $ relative tolerance of each transient (make sample_fine: 1e-7)
.param vlev = {vcm+u}
.param vhi = {vcm+0.45}
.param vlo = {vcm-0.45}
.param tup = 100n
.param tr0 = 500n                   $ end of the first R (supplies ramp over its first 100 ns)
.param ts0 = {tr0 + tper}           $ sampling instants
.param ts1 = {ts0 + 12*tper}
.param ts2 = {ts1 + 12*tper}
.param ts3 = {ts2 + 12*tper}
.param ts4 = {ts3 + 12*tper}
.param ts5 = {ts4 + 16*tper}        $ after the long S
.param tend = {ts5 + 10*tper + 20n}
.csparam lsbv = {2.0/1024}
.csparam partc = {part}
.csparam rtolc = {rtol}
.csparam vcmc = {vcm}
.csparam tperc = {tper}
.csparam tendc = {tend}
.csparam tstopc = {tend + 2n}
.csparam ts0c = {ts0}
.csparam ts2c = {ts2}
.csparam ts4c = {ts4}
.csparam ts5c = {ts5}
.csparam ti4c = {ts4 + 10*tper - 1n}

* supplies and references, ramped from 0 under reset
vvdd vdd 0 pwl(0 0 {tup} {vdd})
vvref vref 0 pwl(0 0 {tup} {vref})
vvcm vcm 0 pwl(0 0 {tup} {vcm})

* input through 10 kOhm
vsrc src 0 pwl(0 0 {tup} {vlev}
+ {ts0+5*tper} {vlev} {ts0+5*tper+5n} {vhi}   {ts1+5*tper} {vhi} {ts1+5*tper+5n} {vlev}
+ {ts2+5*tper} {vlev} {ts2+5*tper+5n} {vlo}   {ts3+5*tper} {vlo} {ts3+5*tper+5n} {vlev})
rin src vin 10k
cw_vin vin 0 5f                $ input pin and route

* sequence: R then S then ten bit periods, each conversion starting 12 periods after the last
* Each driven net carries a wire estimate of 5 fF.
vrst rsts 0 pwl(0 0 {tup} {vdd} {tr0} {vdd} {tr0+2n} 0
+ {ts1-2*tper} 0 {ts1-2*tper+2n} {vdd} {ts1-tper} {vdd} {ts1-tper+2n} 0
+ {ts2-2*tper} 0 {ts2-2*tper+2n} {vdd} {ts2-tper} {vdd} {ts2-tper+2n} 0
+ {ts3-2*tper} 0 {ts3-2*tper+2n} {vdd} {ts3-tper} {vdd} {ts3-tper+2n} 0
+ {ts4-2*tper} 0 {ts4-2*tper+2n} {vdd} {ts4-tper} {vdd} {ts4-tper+2n} 0
+ {ts5-6*tper} 0 {ts5-6*tper+2n} {vdd} {ts5-5*tper} {vdd} {ts5-5*tper+2n} 0)
rrst rsts rst 1k
cw_rst rst 0 5f
vsmp smps 0 pwl(0 0 {tr0} 0 {tr0+2n} {vdd} {ts0} {vdd} {ts0+2n} 0
+ {ts1-tper} 0 {ts1-tper+2n} {vdd} {ts1} {vdd} {ts1+2n} 0
+ {ts2-tper} 0 {ts2-tper+2n} {vdd} {ts2} {vdd} {ts2+2n} 0
+ {ts3-tper} 0 {ts3-tper+2n} {vdd} {ts3} {vdd} {ts3+2n} 0
+ {ts4-tper} 0 {ts4-tper+2n} {vdd} {ts4} {vdd} {ts4+2n} 0
+ {ts5-5*tper} 0 {ts5-5*tper+2n} {vdd} {ts5} {vdd} {ts5+2n} 0)
rsmp smps smp 1k
cw_smp smp 0 5f
* The comparator evaluates in the high half of each of k5's bit periods; no figure comes from the
* earlier holds, which stay unclocked.
vckc ckcs 0 pulse(0 {vdd} {ts5+0.5*tper} 2n 2n {0.5*tper-2n} {tper})
rckc ckcs ckc 1k
cw_ckc ckc 0 5f
* step control: a source on a resistor alone, whose edges land 5 ns before each CKC edge. Met after a
* long quiet step, a clock edge stalled the solver in the comparator at ss, 0 C ('timestep too small').
vstep stepmark 0 pulse(0 1 {ts5+0.5*tper-5n} 1n 1n 1n {0.5*tper})
rstep stepmark 0 1k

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
echo "one side, each level's errors (mV): memory after 0.95 V and after 0.05 V, droop, idle droop"
* the levels, each +u beside its -u; VCM (0) first where it is run
set levels = ( 0 0.025 -0.025 0.05 -0.05 0.08 -0.08 0.3 -0.3 0.45 -0.45 )
if partc = 1
  set levels = ( 0 0.45 -0.45 )
end
if partc = 2
  set levels = ( 0.025 -0.025 0.3 -0.3 )
end
if partc = 3
  set levels = ( 0.05 -0.05 0.08 -0.08 )
end
if partc < 0 or partc > 3 or partc <> floor(partc)
  echo sample: part must be 0, 1, 2 or 3, no figure
  quit 1
end
set memory_hi = ( )
set memory_lo = ( )
set droop = ( )
set droop_idle = ( )
set failed = 0
foreach level $levels
  alterparam u = $level
  reset
  * a tighter truncation-error bound than the default 7 and a relative tolerance of rtol, 5e-5 (the
  * configuration's is 1e-4), set after each reset, which restores the deck's options: with the
  * extracted comparator the level at 0.05 V stopped on 'timestep too small' in the clocked hold at
  * ss_cold, and with the self-timed precharge levels stopped at tt on a NaN from the solver at a
  * clock edge. The tolerance also bounds the charge the integration loses on the floating top plate
  * in each evaluation to well below the droop being measured. It does not bound the settling error,
  * which benches/sample_settle.sp measures at 1e-7.
  let rtolv = rtolc
  set rtols = "$&rtolv"
  option trtol=1 reltol=$rtols
  tran 1n $&tstopc 0 50n
  let vexp = vcmc + $level
  let h0 = -99
  let h2 = -99
  let h4 = -99
  let h5 = -99
  let he = -99
  let hi4 = -99
  let t = ts0c + 11n
  meas tran h0 find v(top) at=$&t
  let t = ts2c + 11n
  meas tran h2 find v(top) at=$&t
  let t = ts4c + 11n
  meas tran h4 find v(top) at=$&t
  let t = ts5c + 11n
  meas tran h5 find v(top) at=$&t
  let t = tendc
  meas tran he find v(top) at=$&t
  let t = ti4c
  meas tran hi4 find v(top) at=$&t
  if abs(h0 - vexp) > 20m or abs(h2 - vexp) > 20m or abs(h4 - vexp) > 20m or abs(h5 - vexp) > 20m or abs(he - vexp) > 20m or abs(hi4 - vexp) > 20m
    echo sample: a held value is missing or more than 20 mV from $level V about VCM
    set failed = 1
  end
  let e_hi = h2 - h0
  let e_lo = h4 - h0
  let e_droop = he - h5
  let e_idle = hi4 - h4
  let mv_hi = e_hi*1e3
  let mv_lo = e_lo*1e3
  let mv_droop = e_droop*1e3
  let mv_idle = e_idle*1e3
  echo "  $level V from VCM: $&mv_hi  $&mv_lo  $&mv_droop  $&mv_idle"
  set memory_hi = ( $memory_hi "$&e_hi" )
  set memory_lo = ( $memory_lo "$&e_lo" )
  set droop = ( $droop "$&e_droop" )
  set droop_idle = ( $droop_idle "$&e_idle" )
  destroy all
end
if $failed = 1
  echo sample: a measurement failed, no figure
  quit 1
end

* differential pairs: +u at index k and -u at k + 1, after VCM at index 1 where it was run
echo "differential error (LSB of 2.0 V / 1024) for d = 2u:  memory  droop  idle droop"
let worst_memory = 0
let worst_droop = 0
let worst_idle = 0
let nlev = $#levels
let k = 1
if $levels[1] = 0
  let m0 = abs($memory_hi[1] - $memory_lo[1])/lsbv
  let worst_memory = m0
  echo "  0 V:  $&m0  0  0"
  let k = 2
end
while k < nlev
  let kn = k + 1
  let d = 2*$levels[$&k]
  let m1 = abs($memory_hi[$&k] - $memory_lo[$&kn])/lsbv
  let m2 = abs($memory_lo[$&k] - $memory_hi[$&kn])/lsbv
  let m = m1
  if m2 > m1
    let m = m2
  end
  let r = ($droop[$&k] - $droop[$&kn])/lsbv
  let q = ($droop_idle[$&k] - $droop_idle[$&kn])/lsbv
  echo "  +-$&d V:  $&m  $&r  $&q"
  if m > worst_memory
    let worst_memory = m
  end
  if abs(r) > worst_droop
    let worst_droop = abs(r)
  end
  if abs(q) > worst_idle
    let worst_idle = abs(q)
  end
  let k = k + 2
end
let memory_lsb = worst_memory
let droop_lsb = worst_droop
let droop_idle_lsb = worst_idle
print memory_lsb droop_lsb droop_idle_lsb
.endc
.end
