* sar_sw: sampling and reset switch network of one side of the sar_adc IP (top-plate sampling).
*
* VIN -[outer TG]- MID -[inner TG]- TOP : the sampling path, on while SMP is high.
*                  MID -[clamp NMOS]- VCM : on while SMP is low, so that in hold MID sits at VCM.
* TOP -[reset TG]- VCM                    : on while RST is high.
*
* Why two transmission gates and a clamp, not one gate: at ss, 1.08 V, 0 C a CMOS gate is weakest near
* VCM (both devices have only 0.5 to 0.6 V of drive), so it must be wide to settle the array through
* 10 kOhm; at ff, 1.32 V, 70 C the NMOS of a wide single gate leaks about 0.56 nA/um with Vgs = 0 when
* VIN sits at 0 V while the top plate converges to VCM over the whole 4.2 us hold (1.9 LSB of droop for
* 2 um). With the clamp, the inner gate sees VCM on one side and the top plate (which converges to VCM)
* on the other, so its NMOS is held at Vgs <= 0 with a shrinking Vds, and leaks only while the top plate is
* still far from VCM at the start of the conversion.
*
* Device ports are the kit's order: drain gate source bulk.
* Gate drives come from this block's own inverter chain from the logic-level SMP and RST:
*   SMP -> i1 -> SB -> i2 -> SD -> i3 -> HB -> i4 -> SD2 -> i5 -> HB2
* Inner gate (SD, SB) opens first and defines the sampling instant; the outer gate (SD2, HB2) opens two
* inverter delays later, so its channel charge goes to VIN and MID, not to TOP; the clamp (HB2) closes only
* after the outer gate is open, so VIN is never shorted to VCM in hold. On SMP rising the clamp opens last,
* while TOP still sits at VCM from the reset, which does no harm.
* All lengths are the kit's minimum 0.13 um: in this kit the off-state leakage at Vgs = 0 is lowest at
* minimum length (0.56 nA/um at 0.13 um against 2.6 nA/um at 0.25 um, ff, 70 C), and minimum length gives
* the least channel charge for a given on-resistance.

.subckt sar_sw VIN TOP VCM SMP RST VDD VSS

* ---- sampling drive chain (loads: inner gate about 8 fF, outer gate about 12 fF) ----
xi1n SB  SMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   $ drives the inner PMOS gate (2 um) and i2
xi1p SB  SMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   $ 2x the NMOS for about equal edges
xi2n SD  SB  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   $ drives the inner NMOS gate (1.5 um) and i3
xi2p SD  SB  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xi3n HB  SD  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ delay stage only, drives i4
xi3p HB  SD  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xi4n SD2 HB  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   $ drives the outer NMOS gate (3 um) and i5
xi4p SD2 HB  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xi5n HB2 SD2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   $ drives the outer PMOS gate (4 um) and the clamp
xi5p HB2 SD2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* ---- sampling path ----
* Outer gate: its charge and its leakage go to VIN and to the clamped MID, never to TOP, so it is made wide
* for low resistance near VCM at ss, 1.08 V, 0 C.
xon  VIN SD2 MID VSS sg13_lv_nmos w=3u l=0.13u ng=2     $ carries VIN below about 0.55 V
xop  VIN HB2 MID VDD sg13_lv_pmos w=4u l=0.13u ng=2     $ carries VIN above about 0.55 V
* Inner gate: its channel charge lands on TOP when it opens (a gain error, dQ/dVin adds for N and P), and
* its NMOS leaks into TOP early in the hold when VIN is near 0 V: sized for the settling budget and no more.
xnn  MID SD  TOP VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xnp  MID SB  TOP VDD sg13_lv_pmos w=2u l=0.13u ng=1
* Clamp: holds MID at VCM against the outer gate's off-state leakage (nA), so a minimum device is enough.
xcl  MID HB2 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---- reset drive chain and reset gate ----
xj1n RB  RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ drives the reset PMOS gate and j2
xj1p RB  RST VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xj2n RD  RB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ drives the reset NMOS gate
xj2p RD  RB  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* Reset gate: only has to bring TOP back to about VCM within the 417 ns of R (sampling then settles from
* there); small, since its NMOS leaks into TOP like the inner gate's early in the hold when VIN is near 0 V.
xrn  TOP RD  VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xrp  TOP RB  VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* ---- estimated wire loads ----
cw_mid MID VSS 2f    $ MID between the two gates and the clamp, about 20 um of Metal1/Metal2
cw_top TOP VSS 2f    $ switch to the array's top-plate trunk, about 20 um of Metal3
cw_sd  SD  VSS 1f    $ gate-drive lines, about 10 um each
cw_sb  SB  VSS 1f
cw_sd2 SD2 VSS 1f
cw_hb2 HB2 VSS 1f
cw_rd  RD  VSS 1f
cw_rb  RB  VSS 1f
.ends sar_sw
