* sar_adc convert: the whole converter on transistors with its controller acting through d_cosim
* Twelve DC inputs, then eight samples of a -1 dBFS sine at fs/8. The inputs come through 10 kOhm with 5 ns
* edges; CLK is 2.4 MHz with 5 ns edges. Each conversion prints its sampling instant and code, each DC one its
* input; power is VDDA, VREF and VCM over the whole conversions after the first, VCM as VCM x mean |I|. The bench
* convert (model.convert) runs this deck in parts at once, each from power-up with its share of the inputs.
.include ../circuits/sar_core.sp
.include ctrl_cosim.inc

.param nconv = 20                  $ conversions: the DC ones, then the sine's
.param ndc = 12                    $ DC conversions before the sine
.param sine_first = 0              $ the sine sample that the first sine conversion takes
.param tclk = {1/2.4e6}
.param tconv = {12*tclk}
.param ts0 = {5*tclk}              $ first sampling instant: reset releases at 3 periods, then R and S
.param tchg = {ts0 + 6*tclk}       $ each DC step lands 6 periods after a sampling instant, far from the next
* DC inputs: code centres, both ends near the usable range, and three beside the transitions that
* `make transitions` found on the transistors (the input less the transition, at tt, ss_cold and ff_hot)
.param vd0 = -0.940429688          $ code 30, near the lower end of the usable range
+ vd1 = 0.940429688                $ code 993, near the upper end
+ vd2 = -0.733398438               $ code 136
+ vd3 = 0.750976562                $ code 896
+ vd4 = -0.4786                    $ 255|256: -0.29, +0.59, -1.43 LSB
+ vd5 = 0.4787                     $ 767|768: +0.27, -0.56, +1.41 LSB
+ vd6 = -0.397460938               $ code 308
+ vd7 = 0.415039062                $ code 724
+ vd8 = -0.231445312               $ code 393
+ vd9 = 0.249023438                $ code 639
+ vd10 = -0.0005                   $ 511|512: -0.27, -0.30, -0.32 LSB
+ vd11 = 0.081054688               $ code 553
.param samp = 0.891251             $ -1 dBFS of the 1.0 V differential peak
.param fsin = 25k                  $ fs / 8
.param tsine = {tchg + (ndc-1-sine_first)*tconv}   $ the sine's phase 0, 0.39 rad before sine sample 0
.csparam sine_amp = {samp}
.csparam sine_freq = {fsin}
.csparam sine_t0 = {tsine}
.csparam tclk_s = {tclk}
.csparam n_conv = {nconv}
.csparam n_dc_conv = {ndc}

xcore vinp vinn vref vcm rst smp ckc up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp vdda 0 sar_core
* The comparator's load is the controller's CMP pin: the input buffer that the place-and-route flow puts on
* each port (a kit buf_1, 2.3 fF of gate, more than the 1.5 fF of a flop's D). The d_cosim bridge itself draws
* nothing.
xload cmpb cmp vddd 0 sg13g2_buf_1

* Supplies: analog (counted), digital (the controller and its flop, not counted), references from the bench.
* All rise from 0 over the first 100 ns (power-up under reset), so the operating point is the trivial one and
* every latch starts from a defined state; the first conversion starts 2 us later.
.param tup = 100n
vdda vdda 0 pwl(0 0 {tup} {vdd})
vddd vddd 0 pwl(0 0 {tup} {vdd})
vvref vref 0 pwl(0 0 {tup} {vref})
vvcm vcm 0 pwl(0 0 {tup} {vcm})

* Inputs: VCM +- (DC staircase + sine) / 2 through 10 kOhm each.
vinb inb 0 pwl(0 0 {tup} {vcm})
vdcp dcp inb pwl(0 {vd0/2}
+ {tchg} {vd0/2} {tchg+5n} {vd1/2}   {tchg+tconv} {vd1/2} {tchg+tconv+5n} {vd2/2}
+ {tchg+2*tconv} {vd2/2} {tchg+2*tconv+5n} {vd3/2}   {tchg+3*tconv} {vd3/2} {tchg+3*tconv+5n} {vd4/2}
+ {tchg+4*tconv} {vd4/2} {tchg+4*tconv+5n} {vd5/2}   {tchg+5*tconv} {vd5/2} {tchg+5*tconv+5n} {vd6/2}
+ {tchg+6*tconv} {vd6/2} {tchg+6*tconv+5n} {vd7/2}   {tchg+7*tconv} {vd7/2} {tchg+7*tconv+5n} {vd8/2}
+ {tchg+8*tconv} {vd8/2} {tchg+8*tconv+5n} {vd9/2}   {tchg+9*tconv} {vd9/2} {tchg+9*tconv+5n} {vd10/2}
+ {tchg+10*tconv} {vd10/2} {tchg+10*tconv+5n} {vd11/2} {tsine} {vd11/2} {tsine+5n} 0)
vdcn dcn inb pwl(0 {-vd0/2}
+ {tchg} {-vd0/2} {tchg+5n} {-vd1/2}   {tchg+tconv} {-vd1/2} {tchg+tconv+5n} {-vd2/2}
+ {tchg+2*tconv} {-vd2/2} {tchg+2*tconv+5n} {-vd3/2}   {tchg+3*tconv} {-vd3/2} {tchg+3*tconv+5n} {-vd4/2}
+ {tchg+4*tconv} {-vd4/2} {tchg+4*tconv+5n} {-vd5/2}   {tchg+5*tconv} {-vd5/2} {tchg+5*tconv+5n} {-vd6/2}
+ {tchg+6*tconv} {-vd6/2} {tchg+6*tconv+5n} {-vd7/2}   {tchg+7*tconv} {-vd7/2} {tchg+7*tconv+5n} {-vd8/2}
+ {tchg+8*tconv} {-vd8/2} {tchg+8*tconv+5n} {-vd9/2}   {tchg+9*tconv} {-vd9/2} {tchg+9*tconv+5n} {-vd10/2}
+ {tchg+10*tconv} {-vd10/2} {tchg+10*tconv+5n} {-vd11/2} {tsine} {-vd11/2} {tsine+5n} 0)
vsinp inp_src dcp sin(0 {samp/2} {fsin} {tsine})
vsinn inn_src dcn sin(0 {-samp/2} {fsin} {tsine})
rinp inp_src vinp 10k
rinn inn_src vinn 10k

* Clock and reset from the bench, through 50 Ohm with 5 ns edges; TEST low.
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 5n 5n {tclk/2-5n} {tclk})
rclk clk_src clk 50
vrstn rstn_src 0 pwl(0 0 {1.25*tclk} 0 {1.25*tclk+5n} {vdd})
rrstn rstn_src rst_n 50
vtest test_src 0 0
rtest test_src test 50

* Step control: a source on a resistor alone, with an edge every nanosecond through the first 40 ns after each
* rise of CLK, so that no step of a comparator decision exceeds 1 ns. A Newton step that failed over a longer
* step there left a NaN that every shorter retry started from, and the run stopped on 'timestep too small'.
vstep stepmark 0 pwl(0 0 {tclk/2} 0
+ {tclk/2+1n} 1 {tclk/2+2n} 0 {tclk/2+3n} 1 {tclk/2+4n} 0 {tclk/2+5n} 1 {tclk/2+6n} 0 {tclk/2+7n} 1 {tclk/2+8n} 0
+ {tclk/2+9n} 1 {tclk/2+10n} 0 {tclk/2+11n} 1 {tclk/2+12n} 0 {tclk/2+13n} 1 {tclk/2+14n} 0 {tclk/2+15n} 1 {tclk/2+16n} 0
+ {tclk/2+17n} 1 {tclk/2+18n} 0 {tclk/2+19n} 1 {tclk/2+20n} 0 {tclk/2+21n} 1 {tclk/2+22n} 0 {tclk/2+23n} 1 {tclk/2+24n} 0
+ {tclk/2+25n} 1 {tclk/2+26n} 0 {tclk/2+27n} 1 {tclk/2+28n} 0 {tclk/2+29n} 1 {tclk/2+30n} 0 {tclk/2+31n} 1 {tclk/2+32n} 0
+ {tclk/2+33n} 1 {tclk/2+34n} 0 {tclk/2+35n} 1 {tclk/2+36n} 0 {tclk/2+37n} 1 {tclk/2+38n} 0 {tclk/2+39n} 1 {tclk/2+40n} 0
+ {tclk} 0) r=0
rstep stepmark 0 1k

* Steps of at most 50 ns in the quiet halves; the edges set their own steps.
.tran 5n {ts0 + (nconv-1)*tconv + 11*tclk} 0 50n

.control
save v(smp) v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(inp_src) v(inn_src) v(vdda) v(vref) v(vcm) i(vdda) i(vvref) i(vvcm)
run
let half = vecmax(v(vdda))/2
let vin_diff = v(inp_src) - v(inn_src)
let n_dc = n_dc_conv
echo "n_dc = $&n_dc"
let n_sine = n_conv - n_dc
echo "n_sine = $&n_sine"
echo "sine_amp = $&sine_amp"
echo "sine_freq = $&sine_freq"
echo "sine_t0 = $&sine_t0"
let k = 0
while k < n_conv
  let kk = k + 1
  meas tran tsmp when v(smp)=$&half fall=$&kk
  meas tran teoc when v(eoc)=$&half rise=$&kk
  let lag = (teoc - tsmp)/tclk_s
  if abs(lag - 10) > 0.1
    echo "error: conversion $&k ends $&lag periods after its sampling instant, not 10"
  end
  let tread = teoc + tclk_s/2
  let code = 0
  let bit = 9
  while bit >= 0
    meas tran dbit find v(dout$&bit) at=$&tread
    if dbit > half
      let code = code + 2^bit
    end
    let bit = bit - 1
  end
  meas tran vin_k find vin_diff at=$&tsmp
  echo "tsmp_$&k = $&tsmp"
  echo "code_$&k = $&code"
  if k < n_dc
    echo "dc_vin_$&k = $&vin_k"
  end
  let k = k + 1
end
* Power over whole conversions from the second sampling instant to the last.
meas tran tp0 when v(smp)=$&half fall=2
meas tran tp1 when v(smp)=$&half fall=$&n_conv
meas tran idda avg i(vdda) from=$&tp0 to=$&tp1
meas tran iref avg i(vvref) from=$&tp0 to=$&tp1
let icm_abs = abs(i(vvcm))
meas tran icm avg icm_abs from=$&tp0 to=$&tp1
let vdda_v = vecmax(v(vdda))
let vref_v = vecmax(v(vref))
let vcm_v = vecmax(v(vcm))
let p_vdda = -vdda_v*idda*1e6
let p_vref = -vref_v*iref*1e6
let p_vcm = vcm_v*icm*1e6
echo "power_vdda_uw = $&p_vdda"
echo "power_vref_uw = $&p_vref"
echo "power_vcm_uw = $&p_vcm"
let power = p_vdda + p_vref + p_vcm
echo "power_uw = $&power"
.endc
.end
