comp_delay: delay difference of sar_comp's VCDC branch outputs against the differential input
* Inputs: each side is a top plate, the DAC's 1.2 pF coupled from a bottom-plate source through 1 kOhm of
* switch resistance, as in comp_decide; a 10 GOhm bleed to the same source sets their DC level, CM 0.5 V.
* CK: 2 ns edges behind 1 kOhm, one rise at 20 ns. Load: one kit flop input, clocked on CK's fall.
* One evaluation a step: each input is its own run (alterparam and reset), so every evaluation starts
* from precharged branches and the hold latch at 0.
* tdiff_ps_K: AN's 50% rise minus AP's, in ps, positive when INP > INN (AP rises first).
* The comparator returns its VCDC to precharge about 1 ns after the arbiter has decided (its done gate
* takes CKI low), which stops the losing branch before its output rises. A bench source holds the done
* net DONE at 0 V, so CKI follows CK as it did before that change, and both outputs run to the end of
* their discharge; the VCDC and its loads are the comparator's own.
* The slope near zero, delay_gain_ps_per_mv, is fitted over +-2 mV by the post script (model.delay).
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
* the bottom plates' own capacitance to the substrate, as in comp_decide
cbp bp 0 100f
cbn bn 0 100f
rlkp sp inp 10G
rlkn sn inn 10G
vck ck0 0 pulse(0 {vdd} 20n 2n 2n 206n 416.67n)
rck ck0 ck 1k
xckf ckf ck vddl 0 sg13g2_inv_1
xff fq fqn ckf cmp vddl vddl 0 sg13g2_dfrbp_1
.ic v(xdut.x2.ql)=0 v(xdut.x2.qlb)={vdd}
* bench only: the done gate's output held low
vdone xdut.done 0 0

.control
* the step list lives in shell variables, since vectors go with the plot of the analysis that made them
save v(ck) v(xdut.ap) v(xdut.an)
let vh = 0.5*vddc
set steps = ( -20m -10m -5m -2m -1m -0.5m 0 0.5m 1m 2m 5m 10m 20m )
set failed = 0
let k = 0
foreach step $steps
  alterparam dv = $step
  reset
  * steps of at most 50 ps; the later output has risen by 45 ns even at ss_cold
  tran 0.05n 120n
  * -1 marks a measure that found nothing
  let tck = -1
  let tap = -1
  let tan = -1
  meas tran tck when v(ck)=vh rise=1
  meas tran tap when v(xdut.ap)=vh rise=1
  meas tran tan when v(xdut.an)=vh rise=1
  if tck < 0 or tap < tck or tan < tck
    echo comp_delay: an output did not rise after CK at dv = $step V
    set failed = 1
  else
    let vin_mv = $step*1e3
    let tdiff_ps = (tan - tap)*1e12
    echo "vin_mv_$&k = $&vin_mv"
    echo "tdiff_ps_$&k = $&tdiff_ps"
  end
  let k = k + 1
end
if $failed = 1
  echo comp_delay: a measure failed, no figures
  quit 1
end
echo "n_points = $&k"
.endc
.end
