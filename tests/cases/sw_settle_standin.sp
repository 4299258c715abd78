* stand-ins for sw_settle: sar_sw as an ideal sampling switch (rsample, VIN to TOP while SMP is high) and an ideal
* reset switch (rreset, TOP to VCM while RST is high); cap_cmim as its area at 1.5 fF/um^2
.subckt sar_sw VIN TOP VCM SMP RST VDD VSS
ssample VIN TOP SMP VSS sample
sreset TOP VCM RST VSS reset
.model sample sw(vt=0.6 vh=0 ron={rsample} roff=1e12)
.model reset sw(vt=0.6 vh=0 ron={rreset} roff=1e12)
.ends
.subckt cap_cmim a b w=1u l=1u
c1 a b {1.5e-3*w*l}
.ends
