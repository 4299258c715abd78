* sar_comp with a device line cut short after a parameter's name
.subckt sar_comp INP INN CK CMP VDD VSS
X0 X1_XP INP X1_S VSS sg13_lv_nmos w=5u l=1u
X1 X1_XN INN X1_S VSS sg13_lv_nmos w=5u l=
C0 X1_XP VSS 1f
C1 X1_XN VSS 1f
.ends
