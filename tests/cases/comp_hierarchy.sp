* sar_comp as a hierarchical schematic: the input pair two levels down, one branch capacitor written
* with its nodes the other way round, a coupling capacitor across the branches, and beside the pair a dummy
* and a PMOS that are not of it
.subckt vcdc_pair D1 D2 G1 G2 S B
xa D1 G1 S B sg13_lv_nmos w=5u l=1u
+ ng=2
xb D2 G2 S B sg13_lv_nmos w=5u l=1u ng=2
.ends vcdc_pair

.subckt sar_vcdc INP INN CK OUTP OUTN VDD VSS
xpair XP XN INP INN S VSS vcdc_pair
xdummy XP VSS S VSS sg13_lv_nmos w=1u l=1u
xprobe XP INP VDD VDD sg13_lv_pmos w=1u l=1u
xmt S CK VSS VSS sg13_lv_nmos w=0.3u l=4u
XCP XP VSS cap_cmim w=3u l=3u
XCN XN VSS cap_cmim w=3u l=3u
cw_xp XP VSS 1f
cw_xn VSS XN 1.5f      $ nodes the other way round
ccouple XP XN 0.25f
XMOPN OUTP XP VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMONN OUTN XN VSS VSS sg13_lv_nmos w=0.3u l=0.5u
.ends sar_vcdc

.subckt sar_arbiter A B CK Q VDD VSS
XL1 QL A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XL2 QLB B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XQ Q QLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
cw_q Q VSS 2f
.ends sar_arbiter

.subckt sar_comp INP INN CK CMP VDD VSS
x1 INP INN CKI AP AN VDD VSS sar_vcdc
XCK CKI CK VSS VSS sg13_lv_nmos w=0.4u l=0.13u
x2 AP AN CKI CMP VDD VSS sar_arbiter
cw_ap AP VSS 0.5f
.ends sar_comp
