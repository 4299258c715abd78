* sar_sw: sampling and reset switch network of one side of the sar_adc IP (top-plate sampling)
* Devices carry the junctions that layout/sar_sw.py draws (ad, as, pd, ps, ng); the extraction brings the wiring.

.subckt sar_sw VIN TOP VCM SMP RST VDD VSS

* inner gate drive: on while SMP or RST
* The inner gate opens first when SMP falls and so sets the sampling instant; the outer gate and the
* clamp follow a few stages later.
xg1n IB  SMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=0.102p ps=1.28u     $ NOR pull-downs
xg2n IB  RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=0.102p ps=1.28u
xg1p IX  SMP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.228p pd=1.58u as=0.408p ps=3.08u  $ series pull-ups, 2x for the stack; drive the
xg2p IB  RST IX  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p pd=3.08u as=0.228p ps=1.58u  $ inner PMOS gate (about 12 fF)
xidn ID  IB  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u  $ inner NMOS gate: fast, so that it opens well
xidp ID  IB  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u  $ before the outer NMOS

* outer gate and clamp drive: delay chain from SMP
* Six stages to SD2, four of them long and slow: with four short stages the outer NMOS opened before
* the inner NMOS at tt and at ss, 0 C.
xdelay1n DELAY1 SMP    VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.1005p pd=1.34u as=0.1005p ps=1.34u  $ narrow and long: slow
xdelay1p DELAY1 SMP    VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u    $ stages on light loads
xdelay2n DELAY2 DELAY1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.1005p pd=1.34u as=0.1005p ps=1.34u
xdelay2p DELAY2 DELAY1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xdelay3n DELAY3 DELAY2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.1005p pd=1.34u as=0.1005p ps=1.34u
xdelay3p DELAY3 DELAY2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xdelay4n DELAY4 DELAY3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.1005p pd=1.34u as=0.1005p ps=1.34u
xdelay4p DELAY4 DELAY3 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xdelay5n HB     DELAY4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.1005p pd=1.34u as=0.1005p ps=1.34u $ sharpens the slow edge
xdelay5p HB     DELAY4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
xsd2n    SD2    HB     VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u  $ outer NMOS gate (about 15 fF)
xsd2p    SD2    HB     VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u
xhb2n    HB2    SD2    VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u  $ outer PMOS and clamp gates (about 30 fF)
xhb2p    HB2    SD2    VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p pd=3.08u as=0.408p ps=3.08u

* outer gate, VIN to MID, on in S
* Its charge and leakage go to VIN and to the clamped MID, never to TOP, so it is wide. Both devices
* are longer than minimum: at ss, 0 C the minimum-length devices have the highest threshold of all
* lengths (halo implants) and conduct 4x less per um near VCM. The PMOS is drawn as four 2 um fingers,
* its last MID diffusion shared with the inner PMOS, and one of the NMOS's two MID diffusions is the clamp's.
xon  MID SD2 VIN VSS sg13_lv_nmos w=4u l=0.35u ng=2 ad=1.06p pd=7.06u as=0.76p ps=4.76u     $ 2.3 kOhm at 0.5 V, ss, 1.08 V, 0 C
xop  MID HB2 VIN VDD sg13_lv_pmos w=8u l=0.25u ng=4 ad=1.82p pd=11.82u as=1.52p ps=9.52u   $ 3 kOhm with the NMOS at 0.55 V there

* inner gate, MID to TOP, on in R and S
* Every device on TOP leaks into it through the hold when TOP sits near 0 V: at ff, 1.32 V, 70 C the NMOS
* (gate 0 V, source TOP) and the PMOS (gate-induced drain leakage, 8 pA/um) together draw about 0.11 nA,
* 0.3 mV over B9..B0. So the NMOS is held to the droop budget, and the PMOS carries the gate above VCM,
* where the NMOS fades. A longer NMOS leaks more for its conductance, and a narrow one conducts less for
* its leakage (its threshold at ss, 0 C is higher), so the NMOS is one 0.13 um finger, as wide as the
* sampling's settling on the drawn array needs. The gate is weakest at 0.49 V, 39 kOhm at ss, 1.08 V,
* 0 C, where the step from VCM is only 10 mV. There is no separate reset gate on TOP: in R this gate and
* the clamp reset TOP to VCM through MID.
xnn  TOP ID  MID VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p pd=1.88u as=0.204p ps=1.88u  $ 34 kOhm at 0.46 V (ss, 1.08 V, 0 C), 77 pA off (ff, 70 C)
xnp  TOP IB  MID VDD sg13_lv_pmos w=4u l=0.25u ng=2 ad=0.76p pd=4.76u as=1.06p ps=7.06u      $ 32 kOhm at 0.53 V (ss, 1.08 V, 0 C); TOP on the shared drain

* clamp and reset path, MID to VCM, on in R and in the hold
* Its source is VCM or below, so its NMOS alone always has 0.58 V of drive or more.
xcl  MID HB2 VCM VSS sg13_lv_nmos w=2u l=0.35u ng=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u      $ 4.5 kOhm at ss, in series with the inner gate in R
.ends sar_sw
