comp_offset: input offset of one mismatch sample of sar_comp, by bisection to 0.05 mV
* The deck sets no seed: the sign-off run draws each sample. sar_comp is the first instance (the
* test-mode bench relies on the same draw order). One evaluation a step: the hold latch starts at 0,
* CK rises once (2 ns edges behind 1 kOhm), and CMP is read 150 ns after the edge. The inputs are
* top plates on the DAC's 1.2 pF, as in comp_decide; each step changes the differential input dv
* by alterparam and reset, which keeps the sample's mismatch.
* Search: CMP must be 0 at dv = -25 mV and 1 at +25 mV (else the run fails), then 10 halvings
* give 50 mV / 1024 = 0.049 mV; offset_mv is the middle of the last interval: the differential
* input at which the decision turns from 0 to 1. offset_abs_mv is its magnitude. Steps of at most 0.2 ns
* suffice: the decision's edges set smaller ones.
.param dv = 0
.csparam vddc = {vdd}
xdut inp inn ck cmp vdda 0 sar_comp
vdd vdda 0 {vdd}
vddl vddl 0 {vdd}
vsp sp 0 {vcm+dv/2}
vsn sn 0 {vcm-dv/2}
rbp sp bp 1k
rbn sn bn 1k
cdacp bp inp 1.2p
cdacn bn inn 1.2p
rlkp sp inp 10G
rlkn sn inn 10G
vck ck0 0 pulse(0 {vdd} 20n 2n 2n 206n 416.67n)
rck ck0 ck 1k
xckf ckf ck vddl 0 sg13g2_inv_1
xff fq fqn ckf cmp vddl vddl 0 sg13g2_dfrbp_1
.ic v(xdut.x2.ql)=0 v(xdut.x2.qlb)={vdd}

.control
* vectors live in the plot of the analysis that made them, so the search keeps its state in
* shell variables across the resets; -99 V marks a measure that found nothing (a settled CMP
* may sit a few uV below 0 V)
save v(cmp)
let vh = 0.5*vddc
set failed = 0
* the ends of the search
alterparam dv = -25m
reset
tran 0.2n 172n
let c = -99
meas tran c find v(cmp) at=171n
if c < -9 or c > vh
  echo comp_offset: CMP is not 0 at -25 mV (or its measure failed), no figure
  set failed = 1
end
alterparam dv = 25m
reset
tran 0.2n 172n
let c = -99
meas tran c find v(cmp) at=171n
if c < vh
  echo comp_offset: CMP is not 1 at +25 mV (or its measure failed), no figure
  set failed = 1
end
set lo = -25e-3
set hi = 25e-3
repeat 10
  if $failed = 0
    let mid = ($lo + $hi)/2
    set mids = "$&mid"
    alterparam dv = $mids
    reset
    tran 0.2n 172n
    let c = -99
    meas tran c find v(cmp) at=171n
    if c < -9
      echo comp_offset: a CMP measure failed at $mids V
      set failed = 1
    end
    if c > vh
      set hi = "$mids"
    else
      set lo = "$mids"
    end
  end
end
if $failed = 0
  let off = ($lo + $hi)/2*1e3
  let off_abs = abs(off)
  echo "offset_mv = $&off"
  echo "offset_abs_mv = $&off_abs"
end
.endc
.end
