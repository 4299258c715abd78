* sar_comp: time-domain comparator = sar_vcdc + sar_arbiter. CMP = 1 when INP > INN.
*
* CK is the controller's gated clock (high half = evaluation). It enters through two inverters of
* this block, so no outside driver reaches the branch devices, and both sub-blocks see the same
* buffered edge CKI. CMP drives one flop input (sg13g2_dfrbp_1 D, about 1.5 fF) and its wire.
* The VCDC is the first instance (the test-mode bench relies on the same mismatch draw order).
*
.include sar_vcdc.sp
.include sar_arbiter.sp
.subckt sar_comp INP INN CK CMP VDD VSS
x1 INP INN CKI AP AN VDD VSS sar_vcdc
* -- clock input inverters: the first is small (light load on the controller's clock net), the
*    second drives four tail/precharge gates and two gating NAND inputs (about 5 fF)
XCK1P CKB CK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XCK1N CKB CK VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XCK2P CKI CKB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XCK2N CKI CKB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
x2 AP AN CKI CMP VDD VSS sar_arbiter
* -- estimated wire loads
cw_cki CKI VSS 1f
cw_ap AP VSS 0.5f
cw_an AN VSS 0.5f
cw_cmp CMP VSS 2f
.ends sar_comp
