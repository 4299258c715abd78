* sar_arbiter: binary phase detector as an arbiter latch
*
* Ports: A B CK Q VDD VSS. CK is added to the plan's A B Q VDD VSS ports: it gates the mutex's
* grants into the hold latch (see below).
*
* Mutex: NAND pair N1 = NAND(A, N2), N2 = NAND(B, N1). Idle (A = B = 0): N1 = N2 = 1. The request
*   that rises first pulls its NAND low and locks the other out while it stays high.
* Metastability filter: G1 is an inverter of N1 whose PMOS source is N2 (not VDD), so G1 goes high
*   only when N1 is low and N2 high by more than a threshold; in metastability (N1 = N2) both
*   grants stay low.
* Hold latch: NAND set-reset latch, SB = NAND(G1, CK), RB = NAND(G2, CK); Q = NAND(SB, QB),
*   QB = NAND(RB, Q). Q = 1 when A rose before B; Q holds through precharge until the next grant.
* CK gating, the chosen fix of the precharge hazard: in precharge the two requests fall in an
*   order set by device mismatch; if the winner's falls first, the bare mutex grants the loser for
*   a moment. CK reaches the gating NANDs one gate after it starts the precharge in sar_vcdc, and
*   a request can only fall after the branch node has risen and its output inverter switched,
*   so SB and RB are high before any late grant can appear. Gating by CK (rather than, say, a
*   delayed compare) costs two NAND inputs and works at any corner, since the race it wins is
*   one gate against at least three in series.
*
.subckt sar_arbiter A B CK Q VDD VSS
* -- mutex NAND1: N1 = NAND(A, N2); minimum devices, the load is only the other NAND and a filter
XM1A N1 A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1B N1 N2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM1C N1 A M1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1D M1 N2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* -- mutex NAND2: N2 = NAND(B, N1), the mirror image
XM2A N2 B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM2B N2 N1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM2C N2 B M2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2D M2 N1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* -- metastability filter: G1 high only if N2 - N1 > |Vtp|; G2 the mirror image. Minimum size:
*    each drives one NAND input
XF1P G1 N1 N2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XF1N G1 N1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XF2P G2 N2 N1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XF2N G2 N2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* -- grant gates: SB = NAND(G1, CK), RB = NAND(G2, CK); minimum devices
XS1A SB G1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XS1B SB CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XS1C SB G1 MS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS1D MS CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XR1A RB G2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XR1B RB CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XR1C RB G2 MR VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XR1D MR CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* -- hold latch: QL = NAND(SB, QLB), QLB = NAND(RB, QL); minimum devices, static, holds for ever
XL1A QL SB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XL1B QL QLB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XL1C QL SB ML1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XL1D ML1 QLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XL2A QLB RB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XL2B QLB QL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XL2C QLB RB ML2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XL2D ML2 QL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* -- output buffer: Q = NOT(QLB), so the load (a flop input and its wire) hangs on neither latch node
XQP Q QLB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XQN Q QLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* -- estimated wire loads
cw_n1 N1 VSS 0.3f
cw_n2 N2 VSS 0.3f
cw_g1 G1 VSS 0.2f
cw_g2 G2 VSS 0.2f
cw_ql QL VSS 0.3f
cw_qlb QLB VSS 0.3f
.ends sar_arbiter
