* stand-ins for sample_settle: sar_sw as a sampling switch from VIN to TOP while SMP is high, whose resistance is
* rsample, raised by the factor weak where the deck's level vlev is near vweak (a slow gate at one input; the
* reference side's switch, at VCM, takes the same resistance, which moves no figure), and an ideal reset switch
* (rreset, TOP to VCM while RST is high); sar_cdac as one capacitor cdac from TOP to VCM; sar_comp and the
* controller's buffer as high-impedance loads; cap_cmim as its area at 1.5 fF/um^2
.subckt sar_sw VIN TOP VCM SMP RST VDD VSS
bsample VIN TOP i = (v(SMP) > 0.6 ? 1 : 0)*(v(VIN) - v(TOP))/({rsample*(1 + weak*exp(-(vcm + u - vweak)*(vcm + u - vweak)*1e4))})
sreset TOP VCM RST VSS reset
.model reset sw(vt=0.6 vh=0 ron={rreset} roff=1e12)
.ends
.subckt sar_cdac TOP HI8 HI7 HI6 HI5 HI4 HI3 HI2 HI1 HI0 LO8 LO7 LO6 LO5 LO4 LO3 LO2 LO1 LO0 VREF VCM VDD VSS
c1 TOP VCM {cdac}
.ends
.subckt sar_comp INP INN CK CMP VDD VSS
rcmp CMP VSS 1meg
.ends
.subckt sg13g2_buf_1 X A VDD VSS
rx X VSS 1meg
.ends
.subckt cap_cmim a b w=1u l=1u
c1 a b {1.5e-3*w*l}
.ends
