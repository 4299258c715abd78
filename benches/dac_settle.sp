dac_settle: sar_cdac MSB step with the top plate floating, settling error 180 ns after the edge
* As in a conversion: the top plate is reset to VCM by sar_sw and then left floating (sampling switch
* open), loaded by the comparator, which is clocked at 2.4 MHz as in the hold; bits 0..7 stay on their
* VCM gates, and bit 8 is switched from logic-level sources through 1 kOhm with 2 ns edges, 1 ns after a
* falling edge of CKC, as the controller switches it:
*   A  VCM -> VREF (HI8 rises)     B  VREF -> VCM (HI8 falls)
*   C  VCM -> VSS  (LO8 rises)     D  VSS -> VCM  (LO8 falls)
* Each case: top-plate voltage 180 ns after the input's 50% crossing, just before CKC rises, against its
* final value two periods later in the same phase of CKC (the comparator in precharge both times), 1013 ns
* after the edge. err_lsb is the worst |difference| over the four cases in LSB. A failed measurement
* prints no figure.

.param tper = {1/2.4e6}
.param tc0 = 400n                   $ case A's edge; the cases are three periods apart
.param tca = {tc0}
.param tcb = {tc0 + 3*tper}
.param tcc = {tc0 + 6*tper}
.param tcd = {tc0 + 9*tper}
.param tend = {tcd + 1n + 180n + 2*tper + 20n}
.csparam vhalf = {vdd/2}
* One side's top plate moves half of each differential step: its LSB is 1.0 V / 1024, not 2.0 V / 1024.
.csparam lsbv = {1.0/1024}
.csparam tperc = {tper}
.csparam tendc = {tend}
vdd  vdd  0 {vdd}
vref vref 0 {vref}
vcm  vcm  0 {vcm}

* bit 8 inputs: controller outputs, 2 ns edges through 1 kOhm, 1 ns after CKC's falling edge
vh8 h8s 0 pwl(0 0 {tca+1n} 0 {tca+3n} {vdd} {tcb+1n} {vdd} {tcb+3n} 0)
vl8 l8s 0 pwl(0 0 {tcc+1n} 0 {tcc+3n} {vdd} {tcd+1n} {vdd} {tcd+3n} 0)
rh8 h8s hi8 1k
rl8 l8s lo8 1k
* bits 0..7: both inputs low (VCM), through 1 kOhm
rlow lo 0 1k

* sampling and reset network of the same side: reset high until 300 ns, sampling switch open throughout
vrst rsts 0 pwl(0 {vdd} 300n {vdd} 302n 0)
rrst rsts rst 1k
rsmp smp 0 1k
rin vin vcm 10k          $ the input's 10 kOhm source, at VCM
xsw vin top vcm smp rst vdd 0 sar_sw

xdac top hi8 lo lo lo lo lo lo lo lo lo8 lo lo lo lo lo lo lo lo vref vcm vdd 0 sar_cdac
cw_top top 0 4f          $ array edge to the comparator, about 40 um of Metal3

* CKC: 2.4 MHz from case A's edge on, high in the second half of each period; its falling edges
* (50%) fall on tc0 + k tper.
vckc ckcs 0 pulse(0 {vdd} {tc0+0.5*tper-1n} 2n 2n {0.5*tper-2n} {tper})
rckc ckcs ckc 1k
cw_ckc ckc 0 5f
* step control: a source on a resistor alone, whose edges land 5 ns before each CKC edge, so that no
* clock edge is met after a long quiet step (as in the sample bench)
vstep stepmark 0 pulse(0 1 {tc0+0.5*tper-6n} 1n 1n 1n {0.5*tper})
rstep stepmark 0 1k

* comparator and its load: the controller's input buffer on CMP
xcomp top topr ckc cmp vdd 0 sar_comp
xload cmpb cmp vdd 0 sg13g2_buf_1

* reference input: 513 unit areas in one plate (1.206 pF), the array's wire estimate, reset to VCM
* with the side under test
xcref topr vcm cap_cmim w=28.3u l=28.3u
cw_topr topr 0 22f
rinr vcm vinr 10k
xswr vinr topr vcm smp rst vdd 0 sar_sw

.save v(top) v(hi8) v(lo8)
.control
* a truncation-error bound of 1 (default 7) and a relative tolerance of 5e-5, as in the sample bench:
* the clocked comparator's edges, and the charge the integration may lose on the floating plate
option trtol=1 reltol=5e-5
tran 0.1n $&tendc 0 20n
let ok = 1
let worst = 0
let err = vector(4)
let fin = vector(4)
let k = 1
while k <= 4
  let te = -1
  let vs = -10
  let vf = -10
  if k = 1
    meas tran te when v(hi8)=vhalf rise=1
  end
  if k = 2
    meas tran te when v(hi8)=vhalf fall=1
  end
  if k = 3
    meas tran te when v(lo8)=vhalf rise=1
  end
  if k = 4
    meas tran te when v(lo8)=vhalf fall=1
  end
  if te < 0
    let ok = 0
  else
    let ts = te + 180n
    let tf = te + 180n + 2*tperc
    meas tran vs find v(top) at=$&ts
    meas tran vf find v(top) at=$&tf
    if vs < -5
      let ok = 0
    end
    if vf < -5
      let ok = 0
    end
    let e = abs(vs - vf)/lsbv
    let err[k-1] = e
    let fin[k-1] = vf
    if e > worst
      let worst = e
    end
  end
  let k = k + 1
end
if ok = 0
  echo dac_settle: a measurement failed
  quit 1
end
* per case: A VCM->VREF, B VREF->VCM, C VCM->VSS, D VSS->VCM; the top plate's settled level in V
let err_vcm_vref_lsb = err[0]
let err_vref_vcm_lsb = err[1]
let err_vcm_vss_lsb = err[2]
let err_vss_vcm_lsb = err[3]
let top_vref_v = fin[0]
let top_vss_v = fin[2]
print err_vcm_vref_lsb err_vref_vcm_lsb err_vcm_vss_lsb err_vss_vcm_lsb top_vref_v top_vss_v
let err_lsb = worst
print err_lsb
.endc
.end
