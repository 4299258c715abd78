* sar_cdac: one side's Vcm-based binary capacitor DAC, 512 units plus a dummy on VCM

* unit capacitor and the binary tree
* Each bit is 2^i separate units (bit i = two of bit i-1): one plate of 2^i areas would carry only
* 2^(i/2) times the unit's perimeter, and the kit's 40 aF/um perimeter term would make the MSB 8% light.
* Unit 1.2 x 1.2 um: 1.5 fF/um^2 x 1.44 + 40 aF/um x 4.8 = 2.35 fF, 1.21 pF a side. Matching 1%/sqrt(1.44)
* = 0.83% a unit (DNL sigma at the MSB about 0.13 LSB); kT/C 83 uV differential; a 2 fF unit would leave
* too little of the 6% top-plate budget for the comparator's gate, a larger one costs charge and area.
.subckt sar_cdac_c1 T B
xu T B cap_cmim w=1.2u l=1.2u    $ unit: 2.35 fF, 0.83% sigma
.ends sar_cdac_c1
.subckt sar_cdac_c2 T B
xa T B sar_cdac_c1
xb T B sar_cdac_c1
.ends sar_cdac_c2
.subckt sar_cdac_c4 T B
xa T B sar_cdac_c2
xb T B sar_cdac_c2
.ends sar_cdac_c4
.subckt sar_cdac_c8 T B
xa T B sar_cdac_c4
xb T B sar_cdac_c4
.ends sar_cdac_c8
.subckt sar_cdac_c16 T B
xa T B sar_cdac_c8
xb T B sar_cdac_c8
.ends sar_cdac_c16
.subckt sar_cdac_c32 T B
xa T B sar_cdac_c16
xb T B sar_cdac_c16
.ends sar_cdac_c32
.subckt sar_cdac_c64 T B
xa T B sar_cdac_c32
xb T B sar_cdac_c32
.ends sar_cdac_c64
.subckt sar_cdac_c128 T B
xa T B sar_cdac_c64
xb T B sar_cdac_c64
.ends sar_cdac_c128
.subckt sar_cdac_c256 T B
xa T B sar_cdac_c128
xb T B sar_cdac_c128
.ends sar_cdac_c256

* one bit's bottom-plate switches and drivers
* wr: PMOS to VREF, wn: NMOS to VSS, wc: each device of the VCM gate, ngc: its fingers,
* wdn/wdp: driver inverter and NOR widths (the MSB's VCM gate is about 10 fF of gate a device).
* Junctions as drawn, each device on its own diffusion: 0.34 um of source or drain
* beside a gate, or under 0.3 um of width the PCell's 0.3 um square contact pad and 0.07 um of neck;
* perimeters count the gate edge, as the extraction does. Two fingers share their drain.
.func cdac_sd_area(w) {w < 0.3u ? 0.09p + 0.07u*w : 0.34u*w}
.func cdac_sd_perim(w) {w < 0.3u ? 1.34u : 0.68u + 2*w}
.subckt sar_cdac_bsw B HI LO VREF VCM VDD VSS wr=0.15u wn=0.15u wc=0.15u ngc=1 wdn=0.15u wdp=0.3u
.param an={cdac_sd_area(wdn)} pn={cdac_sd_perim(wdn)} ap={cdac_sd_area(wdp)} pp={cdac_sd_perim(wdp)}
.param ap2={cdac_sd_area(2*wdp)} pp2={cdac_sd_perim(2*wdp)}
.param ar={cdac_sd_area(wr)} pr={cdac_sd_perim(wr)} aw={cdac_sd_area(wn)} pw={cdac_sd_perim(wn)}
.param acd={ngc > 1 ? 0.38u*wc/ngc : cdac_sd_area(wc)} pcd={ngc > 1 ? 0.76u + 2*wc/ngc : cdac_sd_perim(wc)}
.param acs={ngc > 1 ? 0.34u*wc : cdac_sd_area(wc)} pcs={ngc > 1 ? 1.36u + 2*wc : cdac_sd_perim(wc)}
* drivers: HIB = !HI, LOB = !LO, LOD = LO, MID = !(HI | LO) (the VCM state), MIDB = HI | LO
xhin  HIB HI  VSS VSS sg13_lv_nmos w={wdn} l=0.13u ng=1 ad={an} as={an} pd={pn} ps={pn}       $ HI inverter, drives the VREF PMOS gate
xhip  HIB HI  VDD VDD sg13_lv_pmos w={wdp} l=0.13u ng=1 ad={ap} as={ap} pd={pp} ps={pp}
xlin  LOB LO  VSS VSS sg13_lv_nmos w={wdn} l=0.13u ng=1 ad={an} as={an} pd={pn} ps={pn}       $ LO inverter
xlip  LOB LO  VDD VDD sg13_lv_pmos w={wdp} l=0.13u ng=1 ad={ap} as={ap} pd={pp} ps={pp}
xldn  LOD LOB VSS VSS sg13_lv_nmos w={wdn} l=0.13u ng=1 ad={an} as={an} pd={pn} ps={pn}       $ second LO inverter, drives the VSS NMOS gate
xldp  LOD LOB VDD VDD sg13_lv_pmos w={wdp} l=0.13u ng=1 ad={ap} as={ap} pd={pp} ps={pp}
xmn1  MID HI  VSS VSS sg13_lv_nmos w={wdn} l=0.13u ng=1 ad={an} as={an} pd={pn} ps={pn}       $ NOR pull-downs, one a input
xmn2  MID LO  VSS VSS sg13_lv_nmos w={wdn} l=0.13u ng=1 ad={an} as={an} pd={pn} ps={pn}
xmp1  MX  HI  VDD VDD sg13_lv_pmos w={2*wdp} l=0.13u ng=1 ad={ap2} as={ap2} pd={pp2} ps={pp2} $ NOR series pull-ups, 2x for the stack
xmp2  MID LO  MX  VDD sg13_lv_pmos w={2*wdp} l=0.13u ng=1 ad={ap2} as={ap2} pd={pp2} ps={pp2}
xmbn  MIDB MID VSS VSS sg13_lv_nmos w={wdn} l=0.13u ng=1 ad={an} as={an} pd={pn} ps={pn}      $ drives the VCM gate's PMOS
xmbp  MIDB MID VDD VDD sg13_lv_pmos w={wdp} l=0.13u ng=1 ad={ap} as={ap} pd={pp} ps={pp}
* switches, sized by bit weight in sar_cdac
xsr   B HIB  VREF VDD sg13_lv_pmos w={wr} l=0.13u ng=1 ad={ar} as={ar} pd={pr} ps={pr}        $ to VREF: Vsg = VREF, strong
xsn   B LOD  VSS  VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={aw} as={aw} pd={pw} ps={pw}        $ to VSS: Vgs = VDD, strongest
xscn  B MID  VCM  VSS sg13_lv_nmos w={wc} l=0.13u ng={ngc} ad={acd} as={acs} pd={pcd} ps={pcs} $ to VCM: only 0.58 V of drive at 1.08 V
xscp  B MIDB VCM  VDD sg13_lv_pmos w={wc} l=0.13u ng={ngc} ad={acd} as={acs} pd={pcd} ps={pcs} $ to VCM: 0.5 V of drive, helps at tt and ff
.ends sar_cdac_bsw

.subckt sar_cdac TOP HI8 HI7 HI6 HI5 HI4 HI3 HI2 HI1 HI0 LO8 LO7 LO6 LO5 LO4 LO3 LO2 LO1 LO0 VREF VCM VDD VSS
* array
xc8 TOP B8 sar_cdac_c256
xc7 TOP B7 sar_cdac_c128
xc6 TOP B6 sar_cdac_c64
xc5 TOP B5 sar_cdac_c32
xc4 TOP B4 sar_cdac_c16
xc3 TOP B3 sar_cdac_c8
xc2 TOP B2 sar_cdac_c4
xc1 TOP B1 sar_cdac_c2
xc0 TOP B0 sar_cdac_c1
xcd TOP VCM sar_cdac_c1      $ dummy unit, bottom plate on VCM
* switches: widths follow the bit weight from the MSB down, floored at the kit's 0.15 um. MSB step at
* ss, 1.08 V, 0 C: R_sw8 = 3.0 kOhm um / 1.6 um = 1.9 kOhm, the VCM gates of bits 0..7 in parallel
* 44 kOhm um / 4.35 um = 10 kOhm, tau = 12 kOhm x 0.30 pF = 3.6 ns against the 26 ns budget. The same
* VCM gates (8.35 um of NMOS, about 5 kOhm) carry the array's current during sampling.
xs8 B8 HI8 LO8 VREF VCM VDD VSS sar_cdac_bsw wr=1.6u wn=0.6u wc=4u ngc=2 wdn=0.3u wdp=0.6u
xs7 B7 HI7 LO7 VREF VCM VDD VSS sar_cdac_bsw wr=0.8u wn=0.3u wc=2u wdn=0.3u wdp=0.6u
xs6 B6 HI6 LO6 VREF VCM VDD VSS sar_cdac_bsw wr=0.4u wn=0.15u wc=1u
xs5 B5 HI5 LO5 VREF VCM VDD VSS sar_cdac_bsw wr=0.2u wn=0.15u wc=0.5u
xs4 B4 HI4 LO4 VREF VCM VDD VSS sar_cdac_bsw wr=0.15u wn=0.15u wc=0.25u
xs3 B3 HI3 LO3 VREF VCM VDD VSS sar_cdac_bsw
xs2 B2 HI2 LO2 VREF VCM VDD VSS sar_cdac_bsw
xs1 B1 HI1 LO1 VREF VCM VDD VSS sar_cdac_bsw
xs0 B0 HI0 LO0 VREF VCM VDD VSS sar_cdac_bsw
* ring of dummy units around the array, plates on VSS: 34 x 18 less the array and the unit whose
* place the top-plate trunk takes
xr64 VSS VSS sar_cdac_c64
xr32 VSS VSS sar_cdac_c32
xr2  VSS VSS sar_cdac_c2
xr1  VSS VSS sar_cdac_c1
.ends sar_cdac
