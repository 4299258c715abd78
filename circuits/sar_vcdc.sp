* sar_vcdc: fully differential voltage-controlled delay converter
* Devices are split as layout/sar_comp.py draws them, with its junctions (ad, as, pd, ps); the
* extraction brings the wiring.
.subckt sar_vcdc INP INN CK OUTP OUTN VDD VSS
* input pair: cross-quad, A (INP) over B (INN) in one row and B over A in the other, shared source,
* every drain an outer diffusion of the same size. W*L = 5 um^2 a side: sigma(dVth) = 3.9 mV um *
* sqrt(2/5) = 2.5 mV. About 2 uA a side keeps the pair in weak inversion.
XMIP1 XP INP S VSS sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p pd=5.68u as=0.475p ps=2.88u
XMIP2 XP INP S VSS sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p pd=5.68u as=0.475p ps=2.88u
XMIN1 XN INN S VSS sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p pd=5.68u as=0.475p ps=2.88u
XMIN2 XN INN S VSS sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p pd=5.68u as=0.475p ps=2.88u
* pair dummies at the row ends, all terminals on VSS
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p pd=5.68u as=0.85p ps=5.68u
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p pd=5.68u as=0.85p ps=5.68u
XMD3 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p pd=5.68u as=0.85p ps=5.68u
XMD4 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p pd=5.68u as=0.85p ps=5.68u
* clocked tail: long and narrow, a few uA, so the branches integrate over several ns
XMT S CK VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
* cross-coupled pair on its own tail at about 1/6 of the pair's current, so its 7.8 mV mismatch
* refers to the input divided by that ratio
XMCP XP XN SC VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p pd=2.68u as=0.19p ps=1.38u
XMCN XN XP SC VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p pd=2.68u as=0.19p ps=1.38u
XMTC SC CK VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.1005p pd=1.34u as=0.1005p ps=1.34u
* precharge: minimum length restores VDD well inside the low half
XMPP XP CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=57f ps=0.68u
XMPN XN CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=57f ps=0.68u
* branch capacitors: MIM 5 um x 5 um, 38 fF. Uneven branch load moves the offset by 2.7 mV/fF (tt)
* and 4.1 mV/fF (ff_hot) at 3 x 3 um, 1.4 and 2.1 mV/fF at 5 x 5 um, against the 0.5 mV systematic
* budget of the extracted comparator
XCP XP VSS cap_cmim w=5u l=5u
XCN XN VSS cap_cmim w=5u l=5u
* output inverters: NMOS L = 0.5 um, threshold sigma about 7.8 mV, divided by the integration gain
XMOPN OUTP XP VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
XMOPP OUTP XP VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p pd=1.28u as=57f ps=0.68u
XMONN OUTN XN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
XMONP OUTN XN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p pd=1.28u as=57f ps=0.68u
.ends sar_vcdc
