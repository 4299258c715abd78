* sar_sw: sampling and reset switch network of one side of the sar_adc IP (top-plate sampling)

.subckt sar_sw VIN TOP VCM SMP RST VDD VSS

* inner gate drive: on while SMP or RST
* The inner gate opens first when SMP falls and so sets the sampling instant; the outer gate and the
* clamp follow a few stages later.
xg1n IB  SMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   $ NOR pull-downs
xg2n IB  RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xg1p IX  SMP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ series pull-ups, 2x for the stack; drive the
xg2p IB  RST IX  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ inner PMOS gate (about 12 fF)
xidn ID  IB  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   $ inner NMOS gate: fast, so that it opens well
xidp ID  IB  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   $ before the outer NMOS

* outer gate and clamp drive: delay chain from SMP
* Six stages to SD2, four of them long and slow: with four short stages the outer NMOS opened before
* the inner NMOS at tt and at ss, 0 C.
xdelay1n DELAY1 SMP    VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
xdelay1p DELAY1 SMP    VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
xdelay2n DELAY2 DELAY1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
xdelay2p DELAY2 DELAY1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
xdelay3n DELAY3 DELAY2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
xdelay3p DELAY3 DELAY2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
xdelay4n DELAY4 DELAY3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
xdelay4p DELAY4 DELAY3 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
xdelay5n HB     DELAY4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdelay5p HB     DELAY4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xsd2n    SD2    HB     VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   $ outer NMOS gate (about 15 fF)
xsd2p    SD2    HB     VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb2n    HB2    SD2    VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1   $ outer PMOS and clamp gates (about 30 fF)
xhb2p    HB2    SD2    VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1

* outer gate, VIN to MID, on in S
* Its charge and leakage go to VIN and to the clamped MID, never to TOP, so it is wide. Both devices
* are longer than minimum: at ss, 0 C the minimum-length devices have the highest threshold of all
* lengths (halo implants) and conduct 4x less per um near VCM.
xon  MID SD2 VIN VSS sg13_lv_nmos w=4u l=0.35u ng=2     $ 2.3 kOhm at 0.5 V, ss, 1.08 V, 0 C
xop  MID HB2 VIN VDD sg13_lv_pmos w=8u l=0.25u ng=2     $ 3 kOhm with the NMOS at 0.55 V there

* inner gate, MID to TOP, on in R and S
* Every device on TOP leaks into it through the hold when TOP sits near 0 V: at ff, 1.32 V, 70 C the NMOS
* (gate 0 V, source TOP) and the PMOS (gate-induced drain leakage, 8 pA/um) together draw about 0.1 nA,
* 0.35 mV over B9..B0. So the NMOS is narrow and held to the droop budget, and the PMOS carries the
* gate above VCM, where the NMOS fades. A narrow NMOS leaks at its edges as much as one twice as wide,
* and a longer one leaks more, so 0.4/0.13 um is the best conductance for its leakage. The gate is weakest at
* 0.48 V, 54 kOhm at ss, 1.08 V, 0 C, where the step from VCM is only 20 mV. There is no
* separate reset gate on TOP: in R this gate and the clamp reset TOP to VCM through MID.
xnn  TOP ID  MID VSS sg13_lv_nmos w=0.4u l=0.13u ng=1   $ 58 kOhm at 0.46 V (ss, 1.08 V, 0 C), 52 pA off (ff, 70 C)
xnp  TOP IB  MID VDD sg13_lv_pmos w=4u l=0.25u ng=2     $ 32 kOhm at 0.53 V (ss, 1.08 V, 0 C); TOP on the shared drain

* clamp and reset path, MID to VCM, on in R and in the hold
* Its source is VCM or below, so its NMOS alone always has 0.58 V of drive or more.
xcl  MID HB2 VCM VSS sg13_lv_nmos w=2u l=0.35u ng=1     $ 4.5 kOhm at ss, in series with the inner gate in R

* estimated wire loads
cw_mid MID VSS 2f    $ MID between the gates and the clamp, about 20 um of Metal1/Metal2
cw_top TOP VSS 2f    $ switch to the array's top-plate trunk, about 20 um of Metal3
cw_ib  IB  VSS 1f    $ gate-drive lines, about 10 um each
cw_id  ID  VSS 1f
cw_sd2 SD2 VSS 1f
cw_hb2 HB2 VSS 1f
.ends sar_sw
