dac_settle: sar_cdac MSB step with the top plate floating, settling error 180 ns after the edge
* As in a conversion: the top plate is reset to VCM by sar_sw and then left floating (sampling switch
* open), loaded by the comparator's input gate; bits 0..7 stay on their VCM gates, and bit 8 is switched
* from logic-level sources through 1 kOhm with 2 ns edges:
*   A  VCM -> VREF (HI8 rises)     B  VREF -> VCM (HI8 falls)
*   C  VCM -> VSS  (LO8 rises)     D  VSS -> VCM  (LO8 falls)
* Each case: top-plate voltage 180 ns after the input's 50% crossing, against its final value taken
* 990 ns after the edge, just before the next case starts. err_lsb is the worst |difference| over the
* four cases in LSB. A failed measurement prints no figure.

.csparam vhalf = {vdd/2}
* One side's top plate moves half of each differential step: its LSB is 1.0 V / 1024, not 2.0 V / 1024.
.csparam lsbv = {1.0/1024}
vdd  vdd  0 {vdd}
vref vref 0 {vref}
vcm  vcm  0 {vcm}

* bit 8 inputs: controller outputs, 2 ns edges through 1 kOhm
vh8 h8s 0 pwl(0 0 400n 0 402n {vdd} 1400n {vdd} 1402n 0)
vl8 l8s 0 pwl(0 0 2400n 0 2402n {vdd} 3400n {vdd} 3402n 0)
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

* comparator input gate: one input device of the comparator's pair, 3.4 um^2 (the offset budget's
* area), in inversion with its source and drain on the discharge node, plus the route to it
xgate 0 top 0 0 sg13_lv_nmos w=2u l=1.7u ng=1
cw_topc top 0 4f        $ array edge to the comparator, about 40 um of Metal3

.save v(top) v(hi8) v(lo8)
.control
tran 0.1n 4450n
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
    let tf = te + 990n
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
