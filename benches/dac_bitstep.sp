dac_bitstep: sar_cdac bit weights C_i/C_0 from the top plate's AC admittance, and the unit's mismatch sigma
* Method: one bit at a time is switched to VREF (its HI input high, every other bit at VCM); VREF carries
* a 1 V AC signal at 100 kHz, so only that bit's bottom plate moves, and the AC current that the top
* plate returns to its bias source is 2 pi f C_i. The bottom plate follows VREF through its PMOS switch
* (wR C = 2e-6 at 100 kHz), the other bottom plates stay on VCM through their gates, and the top plate
* is held through 100 Ohm, so every bit sees the same network and the ratio C_i/C_0 is that of the
* capacitors as the switches present them. The off VREF switches of the other bits leak a little of
* VREF's AC signal into their bottom plates (about 1e-5 of it each at ff, 70 C, 1.08 V, where their
* gate sits only 0.08 V above VREF), which a converter's DC VREF never sees; so the current with no bit
* selected is measured too and subtracted as a phasor from each bit's.
* Last, with every bottom plate on VCM, the AC signal moves from VREF to the top plate's bias source: the
* current is the top plate's whole capacitance to the AC grounds, c_top_ff (the array and its parasitics).
* Prints c0_ff, ratio1 .. ratio8 (C_i/C_0) and ratio_err_pct = max over i = 1..8 of |C_i/C_0 - 2^i|/2^i
* in percent, and unit_sigma_pct, the unit capacitor's sigma that one mismatch sample shows: with
* u = sum(C_i)/511, s^2 = sum over i = 0..8 of (C_i - 2^i u)^2 / (2^i u^2) / 8, a weighted least-squares
* estimate with 8 degrees of freedom (each unit is its own draw, so C_i varies as 2^i units). Its mean over
* samples is about 3% below the unit's sigma, as the mean of a chi estimate is for 8 degrees of freedom.
* Without mismatch it is near zero. A failed or missing measurement prints no figure.

.param sel=0
vdd  vdd  0 {vdd}
vref vref 0 dc {vref} ac 1
vcm  vcm  0 {vcm}

* logic-level inputs through 1 kOhm (a controller output's impedance); LO all low
vh8 h8s 0 {(sel==8)?vdd:0}
vh7 h7s 0 {(sel==7)?vdd:0}
vh6 h6s 0 {(sel==6)?vdd:0}
vh5 h5s 0 {(sel==5)?vdd:0}
vh4 h4s 0 {(sel==4)?vdd:0}
vh3 h3s 0 {(sel==3)?vdd:0}
vh2 h2s 0 {(sel==2)?vdd:0}
vh1 h1s 0 {(sel==1)?vdd:0}
vh0 h0s 0 {(sel==0)?vdd:0}
rh8 h8s hi8 1k
rh7 h7s hi7 1k
rh6 h6s hi6 1k
rh5 h5s hi5 1k
rh4 h4s hi4 1k
rh3 h3s hi3 1k
rh2 h2s hi2 1k
rh1 h1s hi1 1k
rh0 h0s hi0 1k
rlo lo 0 1k

xdac top hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo lo lo lo lo lo lo lo lo vref vcm vdd 0 sar_cdac

* top plate held at VCM through 100 Ohm; the AC current in vtop is the bit's charge step per volt
rtop top tm 100
vtop tm 0 {vcm}

.control
set wr_singlescale
let cap = vector(9)
let base_re = vector(2)
let base_im = vector(2)
* no bit selected: the leak of every off VREF switch alone
alterparam sel = -1
reset
ac lin 1 100k 100k
let base_re[0] = real(i(vtop))
let base_im[0] = imag(i(vtop))
destroy all
let k = 0
while k < 9
  alterparam sel = $&k
  reset
  ac lin 1 100k 100k
  let step_re = real(i(vtop)) - base_re[0]
  let step_im = imag(i(vtop)) - base_im[0]
  let cap[k] = sqrt(step_re^2 + step_im^2)/(2*3.14159265358979*1e5)
  destroy all
  let k = k + 1
end
let ok = 1
let k = 0
while k < 9
  if cap[k] <= 0
    let ok = 0
  end
  let k = k + 1
end
if ok = 0
  echo dac_bitstep: a bit's admittance could not be measured
  quit 1
end
let c0_ff = cap[0]*1e15
print c0_ff
let worst = 0
let k = 1
while k < 9
  let r = cap[k]/cap[0]
  let e = abs(r/(2^k) - 1)*100
  if e > worst
    let worst = e
  end
  echo ratio$&k = $&r
  let k = k + 1
end
let ratio_err_pct = worst
print ratio_err_pct

* unit sigma, weighted least squares
let units = 0
let k = 0
while k < 9
  let units = units + cap[k]
  let k = k + 1
end
let unit = units/511
let sumsq = 0
let k = 0
while k < 9
  let sumsq = sumsq + (cap[k] - 2^k*unit)^2/(2^k*unit^2)
  let k = k + 1
end
let unit_sigma_pct = 100*sqrt(sumsq/8)
print unit_sigma_pct

* the top plate's whole capacitance
alterparam sel = -1
reset
alter vref acmag = 0
alter vtop acmag = 1
ac lin 1 100k 100k
let c_top = mag(i(vtop))/(2*3.14159265358979*1e5)
if c_top <= units
  echo dac_bitstep: the top plate's capacitance is no more than its bits'
  quit 1
end
let c_top_ff = c_top*1e15
print c_top_ff
.endc
.end
