comp_decide: sar_comp decisions at -1, +1, -1 mV, each after the opposite one, with and without precharge skew
* Inputs: each side is a top plate, the DAC's 1.2 pF coupled from a bottom-plate source through
* 1 kOhm of switch resistance, so the top plates float as in the converter (a comparator's kickback
* stays on them); a 10 GOhm bleed to the same source sets only their DC level.
* CK: 2 ns edges behind 1 kOhm, 2.4 MHz, evaluation in the high half (208 ns).
* Load: one kit flop input (sg13g2_dfrbp_1 D), clocked on CK's falling edge as the controller's is.
* The hold latch starts at the opposite of the first decision (Q = 1).
* correct: for every evaluation, CMP is right at CK fall + the flop's hold time and still right
*   1 ns before the next CK rise (a 1 is above 0.8 VDD, a 0 below 0.2 VDD).
* t_valid_ns: CK 50% to CMP's last 50% crossing before CK fall + hold, worst of the evaluations.
* correct_half: the same check at -0.5, +0.5, -0.5 mV, each after the opposite decision.
* correct_skew: the same check with a deliberate precharge skew of either sign: a bench current
*   pulse (iskp or iskn, 200 uA for 5 ns from the start of each precharge) holds one VCDC output high,
*   so in every other evaluation the winning branch's output falls before the losing one's.
* The flop's hold time is taken as 0.5 ns: the kit's slow Liberty gives at most 0.31 ns for D.
.param tper = 416.67n
.param tck0 = 100n
.param thold = 0.5n
.param dv0 = -1m
.param dv1 = 1m
.param dv2 = -1m
.param iskp = 0
.param iskn = 0
.csparam vddc = {vdd}
.csparam tperc = {tper}
.csparam tholdc = {thold}

vdd vdda 0 {vdd}
vddl vddl 0 {vdd}
* inputs: bottom-plate sources step 20 ns after each CK fall, 5 ns edges
.param ts1 = {tck0 + 0.5*tper + 20n}
.param ts2 = {ts1 + tper}
vsp sp 0 pwl(0 {vcm+dv0/2} {ts1} {vcm+dv0/2} {ts1+5n} {vcm+dv1/2} {ts2} {vcm+dv1/2} {ts2+5n} {vcm+dv2/2})
vsn sn 0 pwl(0 {vcm-dv0/2} {ts1} {vcm-dv0/2} {ts1+5n} {vcm-dv1/2} {ts2} {vcm-dv1/2} {ts2+5n} {vcm-dv2/2})
rbp sp bp 1k
rbn sn bn 1k
cdacp bp inp 1.2p
cdacn bn inn 1.2p
* the bottom plates' own capacitance to the substrate; without it the series 1 kOhm and 1.2 pF left
* the solver a floating node and runs stopped on 'timestep too small' at the crossings
cbp bp 0 100f
cbn bn 0 100f
rlkp sp inp 10G
rlkn sn inn 10G
* clock: the controller's gated clock, real edges and source impedance
vck ck0 0 pulse(0 {vdd} {tck0} 2n 2n {0.5*tper-2n} {tper})
rck ck0 ck 1k
* device under test and its load
xdut inp inn ck cmp vdda 0 sar_comp
xckf ckf ck vddl 0 sg13g2_inv_1
xff fq fqn ckf cmp vddl vddl 0 sg13g2_dfrbp_1
* bench-only precharge skew (zero unless alterparam sets it)
* Each pulse starts with a precharge: when the comparator's buffered clock CKI falls, which the arbiter's
* done gate makes happen soon after each decision, while CK is still high. ckd is CKI delayed by an RC
* (7.2 ns, so it crosses VDD/2 5 ns later); a pulse flows while CKI is low and ckd still high.
ecd ckd0 0 xdut.cki 0 1
rcd ckd0 ckd 1k
ccd ckd 0 7.2p
bskp 0 xdut.ap i = {iskp}*(1 + tanh(({vdd/2} - v(xdut.cki))/0.02))*(1 + tanh((v(ckd) - {vdd/2})/0.02))/4
bskn 0 xdut.an i = {iskn}*(1 + tanh(({vdd/2} - v(xdut.cki))/0.02))*(1 + tanh((v(ckd) - {vdd/2})/0.02))/4
.ic v(xdut.x2.ql)={vdd} v(xdut.x2.qlb)=0

.control
save v(ck) v(cmp) v(xdut.ap) v(xdut.an) i(vdd) v(fq)
let vh = 0.5*vddc
let vhi = 0.8*vddc
let vlo = 0.2*vddc
* expected CMP of the three evaluations (-1, +1, -1 mV)
let want = vector(3)
let want[0] = 0
let want[1] = 1
let want[2] = 0
let failed = 0
let correct_skew = 1
let tvalid_ok = 1
let correct_half = -1
let run = 0
while run < 4
  if run = 1
    alterparam iskp = 200u
    alterparam iskn = 0
    reset
  end
  if run = 2
    alterparam iskp = 0
    alterparam iskn = 200u
    reset
  end
  if run = 3
    alterparam iskn = 0
    alterparam dv0 = -0.5m
    alterparam dv1 = 0.5m
    alterparam dv2 = -0.5m
    reset
  end
  * steps of at most 1 ns: with longer quiet steps the skewed runs at ss_cold and ff_hot stopped on
  * 'timestep too small' at the final time point, and at ff, 70 C, 1.08 V every run at the first edge.
  * A truncation-error bound of 1 (default 7), set after each reset, which restores the deck's options:
  * with the self-timed precharge a run at ff_hot stopped on 'timestep too small' in a decision.
  option trtol=1
  tran 0.005n 1370n 0 1n
  let ok = 1
  let twc = 0
  let k = 0
  while k < 3
    * CK 50% crossings of this evaluation and the next rise
    let tr = -1
    let tf = -1
    let tn = -1
    meas tran tr when v(ck)=vh rise=$&k+1
    meas tran tf when v(ck)=vh fall=$&k+1
    meas tran tn when v(ck)=vh rise=$&k+2
    if tr < 0 or tf < 0 or tn < 0
      echo comp_decide: a clock measure failed in run $&run evaluation $&k
      let failed = 1
    end
    let tchk = tf + tholdc
    let tend = tn - 1n
    * -99 V marks a measure that found nothing (a settled CMP may sit a few uV below 0 V)
    let v1 = -99
    let v2 = -99
    meas tran v1 find v(cmp) at=$&tchk
    meas tran v2 find v(cmp) at=$&tend
    if v1 < -9 or v2 < -9
      echo comp_decide: a CMP level measure failed in run $&run evaluation $&k
      let failed = 1
    end
    if want[k] = 1
      if v1 < vhi or v2 < vhi
        let ok = 0
      end
    else
      if v1 > vlo or v2 > vlo
        let ok = 0
      end
    end
    echo "run $&run evaluation $&k: CMP $&v1 V at CK fall + hold, $&v2 V before the next rise"
    if run = 0
      * last CMP crossing of 50% inside this evaluation (each one flips CMP)
      let tc = -1
      meas tran tc when v(cmp)=vh cross=LAST from=$&tr to=$&tchk
      * a CMP that never crosses after the opposite decision has decided wrong: that is
      * correct = 0 with no t_valid, not a failed measure
      if tc < 0
        if ok = 1
          echo comp_decide: CMP did not cross 50% in evaluation $&k
          let failed = 1
        else
          echo comp_decide: CMP did not cross 50% in evaluation $&k, a wrong decision, no t_valid
          let tvalid_ok = 0
        end
      else
        let tv = tc - tr
        if tv > twc
          let twc = tv
        end
      end
    end
    let k = k + 1
  end
  if run = 0
    let twcns = twc*1e9
    set correct_s = "$&ok"
    set tvalid_s = "$&twcns"

    * comparator supply power over the second period (one evaluation and one precharge)
    let ta = tperc + 50n
    let tb = 2*tperc + 50n
    let iav = 0
    meas tran iav avg i(vdd) from=$&ta to=$&tb
    let pw = -iav*vddc*1e6
    set power_s = "$&pw"
  end
  if run = 3
    let correct_half = ok
  end
  if run = 1 or run = 2
    * the skew must really invert the fall order: time from AP's fall to AN's, first precharge
    let tfp = -1
    let tfn = -1
    meas tran tfp when v(xdut.ap)=vh fall=1
    meas tran tfn when v(xdut.an)=vh fall=1
    if tfp < 0 or tfn < 0
      echo comp_decide: a skew measure failed in run $&run
      let failed = 1
    end
    let skew_ns = (tfn - tfp)*1e9
    echo "run $&run: AN falls $&skew_ns ns after AP in the first precharge"
    if ok = 0
      let correct_skew = 0
    end
  end
  let run = run + 1
end
if correct_half < 0
  echo comp_decide: the half-millivolt run was not judged
  let failed = 1
end
if failed = 1
  echo comp_decide: a measure failed, no figures
else
  echo "correct = $correct_s"
  if tvalid_ok = 1
    echo "t_valid_ns = $tvalid_s"
  end
  echo "correct_skew = $&correct_skew"
  echo "correct_half = $&correct_half"
  echo "power_uw = $power_s"
end
.endc
.end
