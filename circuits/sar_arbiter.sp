* sar_arbiter: binary phase detector as an arbiter latch, Q = 1 when A rose before B
* Devices and junctions (ad, as, pd, ps) as layout/sar_comp.py draws them: the two halves are mirror
* images, except that the grant gate RB shares its supply diffusion with the output buffer.
.subckt sar_arbiter A B CK CKB Q DONE VDD VSS
* mutex NAND1: N1 = NAND(A, N2); minimum devices, loaded only by the other NAND and a filter
XM1A N1 A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=0.102p ps=1.28u
XM1B N1 N2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=57f ps=0.68u
XM1C N1 A M1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=57f ps=0.68u
XM1D M1 N2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=57f ps=0.68u
* mutex NAND2: N2 = NAND(B, N1), the mirror image
XM2A N2 B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=0.102p ps=1.28u
XM2B N2 N1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=57f ps=0.68u
XM2C N2 B M2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=57f ps=0.68u
XM2D M2 N1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=57f ps=0.68u
* metastability filter: the PMOS source is the other mutex node, so G1 rises only once N2 - N1
* exceeds |Vtp|, and neither grant rises while the mutex is metastable
XF1P G1 N1 N2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
XF1N G1 N1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.1005p pd=1.34u as=0.1005p ps=1.34u
XF2P G2 N2 N1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
XF2N G2 N2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.1005p pd=1.34u as=0.1005p ps=1.34u
* grant gates: SB = NAND(G1, CK), RB = NAND(G2, CK). In precharge the requests fall in an order set
* by mismatch and the mutex may grant the loser for a moment; CK closes these gates one gate after it
* starts the precharge, at least three gates before a request can fall.
XS1A SB G1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=0.102p ps=1.28u
XS1B SB CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=0.102p ps=1.28u
XS1C SB G1 MS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=57f ps=0.68u
XS1D MS CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=0.102p ps=1.28u
XR1A RB G2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=0.102p ps=1.28u
XR1B RB CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=57f ps=0.68u
XR1C RB G2 MR VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=57f ps=0.68u
XR1D MR CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=57f ps=0.68u
* hold latch: QL = NAND(SB, QLB), QLB = NAND(RB, QL); holds Q through precharge
XL1A QL SB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=0.102p ps=1.28u
XL1B QL QLB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=57f ps=0.68u
XL1C QL SB ML1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=57f ps=0.68u
XL1D ML1 QLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=57f ps=0.68u
XL2A QLB RB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=0.102p ps=1.28u
XL2B QLB QL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=57f ps=0.68u
XL2C QLB RB ML2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=57f ps=0.68u
XL2D ML2 QL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=57f ps=0.68u
* output buffer Q = NOT(QLB), PMOS as two 0.3 um fingers; the load (a flop input and its wire)
* hangs on neither latch node
XQP1 Q QLB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=57f ps=0.68u
XQP2 Q QLB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=0.102p ps=1.28u
XQN Q QLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=57f ps=0.68u
* decision done: DONE = NOT(!SB & !QLB | !RB & !QL | !CKB & !DONEB). A grant sets DONE only once the hold latch
* has turned over, and DONE holds until CKB rises. DONE ends the evaluation (sar_comp), which closes the
* grant gates: the set or reset pulse outlasts the latch's turn-over by two gates. Minimum devices, drawn
* in row C as one strip of four columns and one of three.
XDP1 DONE SB MD1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=57f ps=0.68u
XDP2 MD1 QLB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=57f ps=0.68u
XDP3 DONE RB MD2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=57f ps=0.68u
XDP4 MD2 QL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=57f ps=0.68u
XDP5 DONE CKB MD3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=57f ps=0.68u
XDP6 MD3 DONEB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=57f ps=0.68u
XDN1 DONE SB MD4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=0.102p ps=1.28u
XDN2 DONE QLB MD4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=57f ps=0.68u
XDN3 MD4 RB MD5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=57f ps=0.68u
XDN4 MD4 QL MD5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=57f ps=0.68u
XDN5 MD5 CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=0.102p ps=1.28u
XDN6 MD5 DONEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=57f pd=0.68u as=57f ps=0.68u
XDIP DONEB DONE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=57f ps=0.68u
XDIN DONEB DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=57f ps=0.68u
.ends sar_arbiter
