* sar_comp whose VCDC subcircuit is not in the file
.subckt sar_arbiter A B CK Q VDD VSS
XQ Q A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends sar_arbiter

.subckt sar_comp INP INN CK CMP VDD VSS
x1 INP INN CK AP AN VDD VSS sar_vcdc
x2 AP AN CK CMP VDD VSS sar_arbiter
.ends sar_comp
