comp_noise: input-referred noise of sar_comp at its mid-discharge point, a .noise estimate
* ngspice has no periodic noise analysis and its devices are silent in transient: noise_mv is the .noise
* density from INP to the differential branch voltage of a held sar_comp, integrated to 1/(2 t_int), the noise
* bandwidth of an integration of length t_int. The output inverters and the arbiter are left out of the output:
* their noise reaches the input divided by the integration gain, more than ten.
vdd vdd 0 {vdd}
.csparam vddc = {vdd}

* transient instance: t_int from CKI to the first VCDC output, 0 V input at VCM
vtp tp0 0 {vcm}
vtn tn0 0 {vcm}
rtp tp0 tp 10k
rtn tn0 tn 10k
ctp tp 0 1.2p
ctn tn 0 1.2p
vck ck0 0 pulse(0 {vdd} 100n 2n 2n 206n 416.67n)
rck ck0 ck 1k
xtr tp tn ck cmp vdd 0 sar_comp
cload cmp 0 2f

* noise instance: CK held high through its own input inverters
* Noiseless source resistors onto the DAC's 1.2 pF: the DAC's kT/C is budgeted apart and not counted twice.
vinp inp0 0 dc {vcm} ac 1
vinn inn0 0 dc {vcm}
rinp inp0 inp 1k noisy=0
rinn inn0 inn 1k noisy=0
cinp inp 0 1.2p
cinn inn 0 1.2p
rckh vdd ckh 1k noisy=0
xdut inp inn ckh q vdd 0 sar_comp
cq q 0 2f

* branch nodes held at VDD/2
* The inductors reach the VCDC branch nodes by net name and hold them at the output inverters' threshold: a DC
* short that sets the operating point, open and silent at every analysed frequency. A name that missed its net
* would hold nothing, so the operating point is checked through the branch nodes' probes before .noise.
vmid mid 0 {vdd/2}
lhp mid xdut.x1.xp 1e9
lhn mid xdut.x1.xn 1e9
* With CK held high the arbiter's done latch has two states: the operating point is steered to the
* evaluating one (DONE low, CKI high) and checked before .noise.
.nodeset v(xdut.done)=0

.control
let vh = 0.5*vddc

* transient first, with the hold inductors small
alter lhp 1e-9
alter lhn 1e-9
save v(xtr.cki) v(xtr.ap) v(xtr.an)
tran 0.02n 200n
let tck = -1
let tap = -1
let tan = -1
meas tran tck when v(xtr.cki)=vh rise=1
meas tran tap when v(xtr.ap)=vh rise=1
meas tran tan when v(xtr.an)=vh rise=1
if tck < 0 or tap < 0 or tan < 0
  echo comp_noise: a transient measure failed, no noise figure
  quit 1
end
let tint = tap - tck
if tan < tap
  let tint = tan - tck
end
if tint <= 0
  echo comp_noise: no discharge time, no noise figure
  quit 1
end
let tint_ns = tint*1e9
let fbw = 1/(2*tint)
let fbw_mhz = fbw/1e6
print tint_ns fbw_mhz
set fbwv = "$&fbw"

* held operating point
alter lhp 1e9
alter lhn 1e9
save v(xdut.x1.xp) v(xdut.x1.xn) v(xdut.x1.s) v(xdut.cki)
op
let vxp = v(xdut.x1.xp)
let vxn = v(xdut.x1.xn)
let vs = v(xdut.x1.s)
let vcki = v(xdut.cki)
print vxp vxn vs vcki
if abs(vxp - vh) > 5e-3 or abs(vxn - vh) > 5e-3
  echo comp_noise: a branch node is not held at VDD/2, no noise figure
  quit 1
end
if vcki < 0.9*vddc
  echo comp_noise: CKI of the noise instance is low, no noise figure
  quit 1
end

save all
noise v(xdut.x1.xp, xdut.x1.xn) vinp dec 20 1k $fbwv
setplot noise2
let noise_mv = inoise_total*1e3
if noise_mv <= 0
  echo comp_noise: no input-referred noise, no figure
  quit 1
end
echo "note: noise_mv is an estimate from .noise at a held operating point, not a periodic noise analysis"
print noise_mv

* density at 1 kHz and at the band's top
setplot noise1
let nd_first_nv = inoise_spectrum[0]*1e9
let nd_last_nv = inoise_spectrum[length(inoise_spectrum)-1]*1e9
print nd_first_nv nd_last_nv
.endc
.end
