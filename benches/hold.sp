hold: sar_core sample-and-hold at thirteen inputs, the held TOPP - TOPN and its residue on the balancing code
* Each input starts from power-up. The comparator's clock stays low, so the comparator loads the top
* plates and does nothing else.

.include ../circuits/sar_core.sp

.param tper = {1/2.4e6}
.param tup = 100n                   $ supplies ramp under reset
.param tsmp = {tup + 2*tper}        $ SMP starts to fall: the sampling instant
.param tdac = {tsmp + 110n}         $ the code's edges start after the held read
.param tend = {tdac + 310n}
.param vin = 0

* balancing code: the ideal SAR result for vin x (1 + g)
* g is the converter's gain error, from the convert bench at tt.
.param g = 0.037
.param code = {max(0, min(1023, floor((vin*(1 + g) + vref)*512/vref)))}

* decisions d9..d1; the decision of bit k sets cap k-1: DN[k-1] = d, UP[k-1] = !d
.param d9 = {floor(code/512) - 2*floor(code/1024)}
.param d8 = {floor(code/256) - 2*floor(code/512)}
.param d7 = {floor(code/128) - 2*floor(code/256)}
.param d6 = {floor(code/64) - 2*floor(code/128)}
.param d5 = {floor(code/32) - 2*floor(code/64)}
.param d4 = {floor(code/16) - 2*floor(code/32)}
.param d3 = {floor(code/8) - 2*floor(code/16)}
.param d2 = {floor(code/4) - 2*floor(code/8)}
.param d1 = {floor(code/2) - 2*floor(code/4)}

.csparam codec = {code}
.csparam vhalf = {vdd/2}
.csparam tendc = {tend + 2n}
.csparam tdacc = {tdac}

* supplies and references
vvdd vdd 0 pwl(0 0 {tup} {vdd})
vvref vref 0 pwl(0 0 {tup} {vref})
vvcm vcm 0 pwl(0 0 {tup} {vcm})

* inputs: VCM +- vin/2 through 10 kOhm
vinp inp_src 0 pwl(0 0 {tup} {vcm + vin/2})
vinn inn_src 0 pwl(0 0 {tup} {vcm - vin/2})
rinp inp_src vinp 10k
rinn inn_src vinn 10k
cw_vinp vinp 0 5f              $ input pin and route
cw_vinn vinn 0 5f

* controller outputs: logic levels through 1 kOhm, 5 ns edges, 5 fF of wire each
vrst rsts 0 pwl(0 0 {tup} {vdd} {tup+tper} {vdd} {tup+tper+5n} 0)
vsmp smps 0 pwl(0 0 {tup+tper} 0 {tup+tper+5n} {vdd} {tsmp} {vdd} {tsmp+5n} 0)
vckc ckcs 0 0
rrst rsts rst 1k
rsmp smps smp 1k
rckc ckcs ckc 1k
cw_rst rst 0 5f
cw_smp smp 0 5f
cw_ckc ckc 0 5f

vup8 up8s 0 pwl(0 0 {tdac} 0 {tdac+5n} {vdd*(1-d9)})
vup7 up7s 0 pwl(0 0 {tdac} 0 {tdac+5n} {vdd*(1-d8)})
vup6 up6s 0 pwl(0 0 {tdac} 0 {tdac+5n} {vdd*(1-d7)})
vup5 up5s 0 pwl(0 0 {tdac} 0 {tdac+5n} {vdd*(1-d6)})
vup4 up4s 0 pwl(0 0 {tdac} 0 {tdac+5n} {vdd*(1-d5)})
vup3 up3s 0 pwl(0 0 {tdac} 0 {tdac+5n} {vdd*(1-d4)})
vup2 up2s 0 pwl(0 0 {tdac} 0 {tdac+5n} {vdd*(1-d3)})
vup1 up1s 0 pwl(0 0 {tdac} 0 {tdac+5n} {vdd*(1-d2)})
vup0 up0s 0 pwl(0 0 {tdac} 0 {tdac+5n} {vdd*(1-d1)})
vdn8 dn8s 0 pwl(0 0 {tdac} 0 {tdac+5n} {vdd*d9})
vdn7 dn7s 0 pwl(0 0 {tdac} 0 {tdac+5n} {vdd*d8})
vdn6 dn6s 0 pwl(0 0 {tdac} 0 {tdac+5n} {vdd*d7})
vdn5 dn5s 0 pwl(0 0 {tdac} 0 {tdac+5n} {vdd*d6})
vdn4 dn4s 0 pwl(0 0 {tdac} 0 {tdac+5n} {vdd*d5})
vdn3 dn3s 0 pwl(0 0 {tdac} 0 {tdac+5n} {vdd*d4})
vdn2 dn2s 0 pwl(0 0 {tdac} 0 {tdac+5n} {vdd*d3})
vdn1 dn1s 0 pwl(0 0 {tdac} 0 {tdac+5n} {vdd*d2})
vdn0 dn0s 0 pwl(0 0 {tdac} 0 {tdac+5n} {vdd*d1})
rup8 up8s up8 1k
rup7 up7s up7 1k
rup6 up6s up6 1k
rup5 up5s up5 1k
rup4 up4s up4 1k
rup3 up3s up3 1k
rup2 up2s up2 1k
rup1 up1s up1 1k
rup0 up0s up0 1k
rdn8 dn8s dn8 1k
rdn7 dn7s dn7 1k
rdn6 dn6s dn6 1k
rdn5 dn5s dn5 1k
rdn4 dn4s dn4 1k
rdn3 dn3s dn3 1k
rdn2 dn2s dn2 1k
rdn1 dn1s dn1 1k
rdn0 dn0s dn0 1k
cw_up8 up8 0 5f
cw_up7 up7 0 5f
cw_up6 up6 0 5f
cw_up5 up5 0 5f
cw_up4 up4 0 5f
cw_up3 up3 0 5f
cw_up2 up2 0 5f
cw_up1 up1 0 5f
cw_up0 up0 0 5f
cw_dn8 dn8 0 5f
cw_dn7 dn7 0 5f
cw_dn6 dn6 0 5f
cw_dn5 dn5 0 5f
cw_dn4 dn4 0 5f
cw_dn3 dn3 0 5f
cw_dn2 dn2 0 5f
cw_dn1 dn1 0 5f
cw_dn0 dn0 0 5f

* step control: a source on a resistor alone, with an edge every nanosecond through the supplies' ramp, so
* that no step there exceeds 1 ns. With longer steps in the ramp the deck stopped at ss_cold on 'timestep too
* small' about 30 ns in, at one input or another as the step control changed.
vstep stepmark 0 pulse(0 1 0 1n 1n 0 2n 50)      $ fifty periods: the ramp, tup = 100 ns
rstep stepmark 0 1k

* the core, and the controller's input buffer on CMP
xcore vinp vinn vref vcm rst smp ckc up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ cmp vdd 0 sar_core
xload cmpb cmp vdd 0 sg13g2_buf_1

.control
set inputs = ( -0.9 -0.6 -0.3 -0.16 -0.1 -0.05 0 0.05 0.1 0.16 0.3 0.6 0.9 )
let vin_all = vector(13)
let held_all = vector(13)
let code_all = vector(13)
let residue_all = vector(13)
let failed = 0
let k = 0
foreach level $inputs
  alterparam vin = $level
  reset
  save v(xcore.topp) v(xcore.topn) v(smp) v(inp_src) v(inn_src)
  tran 1n $&tendc 0 20n

  * reads, each marked -99 until its measure finds it
  let tfall = -99
  let vin_read = -99
  let held_read = -99
  let residue_read = -99
  meas tran tfall when v(smp)=$&vhalf fall=1
  let vdiff = v(inp_src) - v(inn_src)
  let top = v(xcore.topp) - v(xcore.topn)
  if tfall > 0
    let tread = tfall + 100n
    meas tran vin_read find vdiff at=$&tread
    meas tran held_read find top at=$&tread
  end
  let tread = tdacc + 300n
  meas tran residue_read find top at=$&tread
  if tfall <= 0 or vin_read = -99 or held_read = -99 or residue_read = -99
    echo "error: hold: a read at $level V found nothing"
    let failed = 1
  end
  let vin_all[k] = vin_read
  let held_all[k] = held_read
  let code_all[k] = codec
  let residue_all[k] = residue_read
  destroy all
  let k = k + 1
end
if failed = 1
  echo hold: a measurement failed, no figure
  quit 1
end

let k = 0
while k < 13
  let vin_k = vin_all[k]
  let held_k = held_all[k]
  let code_k = code_all[k]
  let residue_k = residue_all[k]
  echo "vin_$&k = $&vin_k"
  echo "held_$&k = $&held_k"
  echo "code_$&k = $&code_k"
  echo "residue_$&k = $&residue_k"
  let k = k + 1
end
.endc
.end
