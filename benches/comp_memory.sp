comp_memory: sar_core clocked as in a conversion, the comparator's memory of the bit step before an evaluation
* Four conversions, each from power-up: R, S, then bit periods with CKC high in their second half, the bits
* stepped one period at a time 3 ns after CKC's falling edge. The input is chosen so that the evaluation after
* the last step is near balance, as at the code transitions that B8 decides at +-0.5 V and B7 at +-0.75 V:
*   8 down   VIN = +0.5 V / (1 + g), d9 = 1: TOPP steps down and TOPN up by bit 8; B8 near balance
*   8 up     VIN = -0.5 V / (1 + g), d9 = 0: TOPP steps up and TOPN down by bit 8
*   7 down   VIN = +0.75 V / (1 + g), d9 = d8 = 1: bit 8, then bit 7 down; B7 near balance
*   7 up     VIN = -0.75 V / (1 + g), d9 = d8 = 0
* The comparator's decisions do not drive the bits. After the last step two evaluations follow with no step
* between them. memory_K_DIR_mv is the change of TOPP - TOPN over the first (from 1 ns before CKC rises to 1 ns
* before it falls, the comparator back in precharge) less the change over the second, in mV: the charge that
* the first evaluation after the step moves onto the floating plates, as the tail pulls down the pair's common
* source left at the plates' earlier level. It moves before the branches race, so that evaluation decides on it,
* and it stays for the later ones. A read that finds nothing fails the run, which then prints no figure.

.include ../circuits/sar_core.sp

.param tper = {1/2.4e6}
.param tup = 100n                   $ supplies ramp under reset
.param tsmp = {tup + 2*tper}        $ SMP starts to fall: the sampling instant, B9 begins
.param dir = 1                      $ 1: TOPP steps down (decisions 1), -1: TOPP steps up (decisions 0)
.param steps = 1                    $ 1: bit 8 alone, 2: bits 8 and 7
.param g = 0.037                    $ the converter's gain error, as in the hold deck
.param vin = {dir*0.25*(steps + 1)/(1 + g)}
.param d = {(dir + 1)/2}
.param tend = {tsmp + (steps + 2)*tper + 5n}

.csparam tsmpc = {tsmp}
.csparam tperc = {tper}
.csparam tendc = {tend}

* supplies and references
vvdd vdd 0 pwl(0 0 {tup} {vdd})
vvref vref 0 pwl(0 0 {tup} {vref})
vvcm vcm 0 pwl(0 0 {tup} {vcm})

* inputs: VCM +- vin/2 through 10 kOhm
vinp inp_src 0 pwl(0 0 {tup} {vcm + vin/2})
vinn inn_src 0 pwl(0 0 {tup} {vcm - vin/2})
rinp inp_src vinp 10k
rinn inn_src vinn 10k
cw_vinp vinp 0 5f
cw_vinn vinn 0 5f

* controller outputs: logic levels through 1 kOhm, 5 fF of wire each; CKC from B9 on
vrst rsts 0 pwl(0 0 {tup} {vdd} {tup+tper} {vdd} {tup+tper+5n} 0)
vsmp smps 0 pwl(0 0 {tup+tper} 0 {tup+tper+5n} {vdd} {tsmp} {vdd} {tsmp+5n} 0)
vckc ckcs 0 pulse(0 {vdd} {tsmp+0.5*tper-1n} 2n 2n {0.5*tper-2n} {tper})
rrst rsts rst 1k
rsmp smps smp 1k
rckc ckcs ckc 1k
cw_rst rst 0 5f
cw_smp smp 0 5f
cw_ckc ckc 0 5f

* bit 8 after B9, bit 7 after B8 where steps = 2; the decision of bit k sets DN[k-1] = d, UP[k-1] = !d
vup8 up8s 0 pwl(0 0 {tsmp+tper+3n} 0 {tsmp+tper+8n} {vdd*(1-d)})
vdn8 dn8s 0 pwl(0 0 {tsmp+tper+3n} 0 {tsmp+tper+8n} {vdd*d})
vup7 up7s 0 pwl(0 0 {tsmp+2*tper+3n} 0 {tsmp+2*tper+8n} {vdd*(1-d)*(steps-1)})
vdn7 dn7s 0 pwl(0 0 {tsmp+2*tper+3n} 0 {tsmp+2*tper+8n} {vdd*d*(steps-1)})
rup8 up8s up8 1k
rdn8 dn8s dn8 1k
rup7 up7s up7 1k
rdn7 dn7s dn7 1k
rlow low 0 1k
cw_up8 up8 0 5f
cw_dn8 dn8 0 5f
cw_up7 up7 0 5f
cw_dn7 dn7 0 5f
cw_low low 0 5f

* step control: sources on resistors alone. The first steps the supplies' ramp by 1 ns, the second puts an
* edge 5 ns before each CKC edge, so that no clock edge or bit step is met after a long quiet step.
vstep stepmark 0 pulse(0 1 0 1n 1n 0 2n 50)
rstep stepmark 0 1k
vstepc stepclk 0 pulse(0 1 {tsmp+0.5*tper-6n} 1n 1n 1n {0.5*tper})
rstepc stepclk 0 1k

* the core, bits 6..0 at VCM, and the controller's input buffer on CMP
xcore vinp vinn vref vcm rst smp ckc up8 up7 low low low low low low low dn8 dn7 low low low low low low low
+ cmp vdd 0 sar_core
xload cmpb cmp vdd 0 sg13g2_buf_1

.control
set names = ( memory_8_down_mv memory_8_up_mv memory_7_down_mv memory_7_up_mv )
let memory = vector(4)
let change = vector(2)
let failed = 0
let k = 0
foreach name $names
  let dirnow = 1
  if k = 1 or k = 3
    let dirnow = -1
  end
  let stepsnow = 1
  if k > 1
    let stepsnow = 2
  end
  alterparam dir = $&dirnow
  alterparam steps = $&stepsnow
  reset
  * a truncation-error bound of 1 and a relative tolerance of 5e-5, as in the sample and dac_settle benches,
  * set after the reset, which restores the header's options
  option trtol=1 reltol=5e-5
  save v(xcore.topp) v(xcore.topn)
  tran 0.1n $&tendc 0 20n

  * the evaluation after the last step has the period index steps (B9 is 0); the next one follows it
  let vd = v(xcore.topp) - v(xcore.topn)
  let j = 0
  while j < 2
    let tpre = tsmpc + (stepsnow + j + 0.5)*tperc - 2n
    let tpost = tsmpc + (stepsnow + j + 1)*tperc - 2n
    let pre = -99
    let post = -99
    meas tran pre find vd at=$&tpre
    meas tran post find vd at=$&tpost
    if pre = -99 or post = -99
      echo "error: comp_memory: a read of $name found nothing"
      let failed = 1
    end
    let change[j] = post - pre
    let j = j + 1
  end
  let memory[k] = (change[0] - change[1])*1e3
  destroy all
  let k = k + 1
end
if failed = 1
  echo comp_memory: a measurement failed, no figure
  quit 1
end

let k = 0
foreach name $names
  let m = memory[k]
  echo "$name = $&m"
  let k = k + 1
end
.endc
.end
