* sar_comp whose branch devices take their gates from inner nets, not from INP and INN
.subckt sar_comp INP INN CK CMP VDD VSS
X0 X1_XP X1_GP X1_S VSS sg13_lv_nmos w=5u l=1u
X1 X1_XN X1_GN X1_S VSS sg13_lv_nmos w=5u l=1u
X2 X1_GP INP VSS VSS sg13_lv_nmos w=1u l=1u
X3 X1_GN INN VSS VSS sg13_lv_nmos w=1u l=1u
C0 X1_XP VSS 1f
C1 X1_XN VSS 1f
.ends
