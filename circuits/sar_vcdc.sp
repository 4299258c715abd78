* sar_vcdc: fully differential voltage-controlled delay converter (time-domain comparator, first stage)
*
* CK low: precharge. MPP/MPN hold the branch nodes XP/XN at VDD, the tails are off, OUTP = OUTN = 0.
* CK high: evaluation. The tail MT draws a limited current through the input pair MIP/MIN, which
*   splits it by INP - INN and discharges XP and XN: the branch whose input is higher falls faster.
*   The cross-coupled pair MCP/MCN (own small tail MTC) steers extra current to the branch that is
*   already lower: positive feedback that sharpens the first crossing. It draws from its own
*   tail, so it can only retard the losing branch, never stop it: both branches reach 0 V, and
*   both outputs rise in every evaluation.
* The output inverters turn the falling branch nodes into rising edges: OUTP rises first when
*   INP > INN.
* Input common mode: VCM = 0.5 V (DAC top plates). Supply 1.08 to 1.32 V, 0 to 70 C.
* Noise of an integrating stage: vn^2 ~ 4kT*gamma*(I/gm) / (C_X * dV); with the pair in weak
*   inversion (I/gm ~ 40 mV) the branch capacitance C_X sets the noise, not the current.
*
.subckt sar_vcdc INP INN CK OUTP OUTN VDD VSS
* -- input pair: W*L = 5 um^2 each, Pelgrom 3.9 mV um -> sigma(dVth) = 3.9*sqrt(2)/sqrt(5) = 2.5 mV;
*    at ~2 uA a side it sits in weak inversion (gm/I ~ 25/V), two 2.5 um fingers as drawn
XMIP XP INP S VSS sg13_lv_nmos w=5u l=1u ng=2
XMIN XN INN S VSS sg13_lv_nmos w=5u l=1u ng=2
* -- clocked tail: long narrow device, a few uA when CK is high; current-limits the pair so the
*    branches integrate over several ns instead of dumping C_X in a fraction of a ns
XMT S CK VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1
* -- cross-coupled sharpening pair on the branch nodes, own tail at about 1/6 of the pair's current:
*    small enough that its mismatch (sigma 3.9*sqrt(2)/sqrt(0.5) = 7.8 mV) refers to the input
*    scaled down by the current ratio
XMCP XP XN SC VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMCN XN XP SC VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMTC SC CK VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1
* -- precharge: minimum-length PMOS restore VDD in well under a ns; off during evaluation
XMPP XP CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPN XN CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* -- branch capacitors: MIM, 3 um x 3 um = 1.5 fF/um^2 x 9 + 40 aF/um x 12 = 14 fF, plus the
*    pair's drain, the inverter gate and wiring; they set the integration (noise) and match to
*    1%/3 = 0.33% (an offset of 0.33% of I/gm, about 0.1 mV)
XCP XP VSS cap_cmim w=3u l=3u
XCN XN VSS cap_cmim w=3u l=3u
* -- output inverters: L = 0.5 um NMOS so the switching threshold matches to sigma about
*    3.9/sqrt(0.5*0.5) = 7.8 mV; that threshold error refers to the input reduced by the
*    integration gain (I/gm / dV ~ 0.07)
XMOPN OUTP XP VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XMOPP OUTP XP VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XMONN OUTN XN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XMONP OUTN XN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
* -- estimated wire loads (layout mirrored about one axis: equal on both branches)
cw_xp XP VSS 1f
cw_xn XN VSS 1f
cw_s S VSS 0.5f
cw_op OUTP VSS 0.5f
cw_on OUTN VSS 0.5f
.ends sar_vcdc
