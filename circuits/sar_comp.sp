* sar_comp: time-domain comparator, sar_vcdc + sar_arbiter, CMP = 1 when INP > INN
* Drawn by layout/sar_comp.py. The VCDC stays the first instance: the test-mode bench relies on the
* same mismatch draw order.
.include sar_vcdc.sp
.include sar_arbiter.sp
.subckt sar_comp INP INN CK CMP VDD VSS
x1 INP INN CKI AP AN VDD VSS sar_vcdc
* clock input: the first inverter is small, a light load on the controller's clock. CKI = NOR(CKB, DONE)
* ends each evaluation once the arbiter's hold latch has taken the decision: the branches return to
* precharge while CK is still high, and the input pair's gates stop drawing tunnelling current from the
* top plates. CKI drives four tail and precharge gates and two grant gates (about 5 fF); each PMOS of its
* stack is two 0.4 um fingers, drawn in row C as CKI [CKB] MCK [DONE] VDD [DONE] MCK [CKB] CKI.
XCK1P CKB CK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p pd=1.48u as=0.136p ps=1.48u
XCK1N CKB CK VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.104p pd=1.34u as=0.104p ps=1.34u
XCK2P1 MCK DONE VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=76f pd=0.78u as=76f ps=0.78u
XCK2P2 MCK DONE VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=76f pd=0.78u as=76f ps=0.78u
XCK2P3 CKI CKB MCK VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p pd=1.48u as=76f ps=0.78u
XCK2P4 CKI CKB MCK VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p pd=1.48u as=76f ps=0.78u
XCK2N1 CKI CKB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p pd=1.48u as=76f ps=0.78u
XCK2N2 CKI DONE VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p pd=1.48u as=76f ps=0.78u
x2 AP AN CKI CKB CMP DONE VDD VSS sar_arbiter
.ends sar_comp
