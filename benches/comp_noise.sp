comp_noise: input-referred noise of sar_vcdc at its mid-discharge point, a .noise estimate
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
* estimate from .noise:
* 1. A transient of a whole sar_comp (xtr) gives t_int, the discharge time to the decision: from
*    the VCDC's buffered clock crossing VDD/2 to the first VCDC output crossing VDD/2, with 0 V
*    differential input at VCM.
* 2. A second sar_vcdc (xdut) has CK held high (evaluation) and both branch nodes held at VDD/2,
*    the inverter threshold they cross at the decision, by bench inductors to a VDD/2 source: a DC
*    short that sets the operating point, an open circuit at every analysed frequency, and silent.
* 3. .noise from INP (INN at VCM) to the differential branch voltage gives the input-referred
*    density; integrated from 1 kHz to 1/(2 t_int), the noise bandwidth of an integration of
*    length t_int, it gives noise_mv. The output inverters are left out: their noise reaches the
*    input divided by the integration gain dV/(I/gm), more than ten.
* Source impedances are noiseless bench resistors onto the DAC's 1.2 pF, so that the DAC's own
* kT/C (budgeted apart) is not counted twice.
vdd vdd 0 {vdd}
* ---- transient instance: t_int ----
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
* ---- noise instance: sar_vcdc held at the mid-discharge point ----
vinp inp0 0 dc {vcm} ac 1
vinn inn0 0 dc {vcm}
rinp inp0 inp 1k noisy=0
rinn inn0 inn 1k noisy=0
cinp inp 0 1.2p
cinn inn 0 1.2p
rckh vdd ckh 1k noisy=0
xdut inp inn ckh outp outn vdd 0 sar_vcdc
xarb outp outn ckh q vdd 0 sar_arbiter
vmid mid 0 {vdd/2}
lhp mid xdut.xp 1e9
lhn mid xdut.xn 1e9
.csparam vddc={vdd}
.control
* the transient instance first, with the hold inductors shorted small (they only serve .noise)
alter lhp 1e-9
alter lhn 1e-9
save v(xtr.cki) v(xtr.ap) v(xtr.an)
tran 0.02n 200n
let vh = 0.5*vddc
let tck = -1
let tap = -1
let tan = -1
meas tran tck when v(xtr.cki)=vh rise=1
meas tran tap when v(xtr.ap)=vh rise=1
meas tran tan when v(xtr.an)=vh rise=1
if tck < 0 or tap < 0 or tan < 0
  echo comp_noise: a transient measure failed, no noise figure
  quit
end
let tint = tap - tck
if tan < tap
  let tint = tan - tck
end
let tint_ns = tint*1e9
let fbw = 1/(2*tint)
let fbw_mhz = fbw/1e6
print tint_ns fbw_mhz
set fbwv = "$&fbw"
alter lhp 1e9
alter lhn 1e9
save v(xdut.xp) v(xdut.s)
op
let vxp = v(xdut.xp)
let vs = v(xdut.s)
print vxp vs
save all
noise v(xdut.xp, xdut.xn) vinp dec 20 1k $fbwv
setplot noise2
let noise_mv = inoise_total*1e3
echo "note: noise_mv is an estimate from .noise at a held operating point, not a periodic noise analysis"
print noise_mv
* input-referred density at 1 kHz and at the band's top, for the flicker/white split
setplot noise1
let nd_first_nv = inoise_spectrum[0]*1e9
let nd_last_nv = inoise_spectrum[length(inoise_spectrum)-1]*1e9
print nd_first_nv nd_last_nv
.endc
.end
