* sar_comp: time-domain comparator, sar_vcdc + sar_arbiter, CMP = 1 when INP > INN
* Drawn by layout/sar_comp.py. The VCDC stays the first instance: the test-mode bench relies on the
* same mismatch draw order.
.include sar_vcdc.sp
.include sar_arbiter.sp
.subckt sar_comp INP INN CK CMP VDD VSS
x1 INP INN CKI AP AN VDD VSS sar_vcdc
* clock input inverters: the first is small, a light load on the controller's clock; the second
* drives four tail and precharge gates and two grant gates (about 5 fF), its PMOS as two fingers
XCK1P CKB CK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p pd=1.48u as=0.136p ps=1.48u
XCK1N CKB CK VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.104p pd=1.34u as=0.104p ps=1.34u
XCK2P1 CKI CKB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=76f pd=0.78u as=0.136p ps=1.48u
XCK2P2 CKI CKB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=76f pd=0.78u as=0.136p ps=1.48u
XCK2N CKI CKB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p pd=1.48u as=0.136p ps=1.48u
x2 AP AN CKI CMP VDD VSS sar_arbiter
.ends sar_comp
