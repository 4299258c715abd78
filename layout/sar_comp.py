#!/usr/bin/env python3
"""sar_comp on the kit's PCells with klayout.db; run from the project's root by make gds."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (begin, box, fmt, gate_gap, hwire, label, pcell, picture, place, via, vwire, write)  # noqa: E402

GDS = "build/gds/sar_comp.gds"
PNG = "doc/sar_comp_layout.png"

begin("sar_comp")


# ---- devices ----
def pitch(w, l):
    return 0.16 + 2 * gate_gap(w) + l


def strip(kind, w, lengths, x0, y0):
    """Devices of one width in a row sharing source/drain regions; returns terminal and gate x."""
    terminals = [x0]
    gates = []
    for l in lengths:
        place(pcell(kind, w=fmt(w), l=fmt(l), ng=1), terminals[-1] - 0.15, y0)
        gates.append(terminals[-1] + pitch(w, l) / 2)
        terminals.append(terminals[-1] + pitch(w, l))
    return terminals, gates


def mirrored(kind, w, lengths, x_outer, y0):
    """The mirror image about x = 0 of strip(kind, w, lengths, -x_outer ...) read from the left."""
    span = sum(pitch(w, l) for l in lengths)
    return strip(kind, w, list(reversed(lengths)), x_outer - span, y0)


def poly(x1, y1, x2, y2):
    box("GatPoly", x1, y1, x2, y2)


def polycon(x, y, up_to="Metal1", size=(0.44, 0.21), pad=None):
    """Gate contact: poly pad, contact and a Metal1 pad of at least the minimum area."""
    place(pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1), x, y)
    box("Metal1", x - size[0] / 2, y - size[1] / 2, x + size[0] / 2, y + size[1] / 2)
    if up_to != "Metal1":
        via(x, y, "Metal1", up_to, pad)


def stub(x, y):
    """Widens a 0.3 um source/drain contact's Metal1 to the minimum area."""
    box("Metal1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)


SQUARE = (0.38, 0.38)


FLAT = (0.6, 0.24)


X_LEFT, X_RIGHT = -6.8, 7.2
YB_PADB_LEVEL = 19.3
# row C (done gate and clock NOR): P row, pad levels A and B between the rows, N row, pad levels C and D above it
YC_P, YC_N = 24.0, 25.45
YC_LOW, YC_A, YC_B, YC_C, YC_D = 23.7, 24.65, 25.1, 26.05, 26.5
Y_JOG = 22.9
Y_VSS2 = (26.9, 27.5)

# ---- substrate rail, bottom ----
Y_RAIL0 = 0.0
box("Metal1", X_LEFT, 0.09, X_RIGHT, 0.69)
for x in (-6.0, -3.9, -1.2, 1.2, 3.9, 6.0):
    place(pcell("ptap1"), x - 0.39, Y_RAIL0)

# ---- tails: MTC (w 0.15, l 8) and MT (w 0.3, l 4), centred, gates joined by a poly bridge on the axis ----
# The clock reaches both tails and both precharge gates through mirror-image wiring, so the clock edge
# couples equally into XP and XN.
strip("nmos", 0.15, [8.0], -4.22, 1.3)
strip("nmos", 0.3, [4.0], -2.19, 2.5)
poly(-0.15, 1.70, 0.15, 2.33)
polycon(0.0, 2.01, "Metal2")
X_CKI = 5.3
hwire("Metal2", -X_CKI, X_CKI, 2.01)
box("Metal1", 2.11, 0.69, 2.27, 2.8)

box("Metal1", 4.14, 0.69, 4.30, 1.58)
# common source: MT's drain at -2.19 up to the pair's source at x = 0; a mirror stub keeps XP and XN
# equally near it
box("Metal1", -2.27, 2.8, -2.11, 3.18)
box("Metal1", -2.27, 3.02, 2.27, 3.18)
vwire("Metal1", 0.0, 3.1, 3.4, 0.16)
via(-4.22, 1.45, "Metal1", "Metal2")
stub(-4.22, 1.45)
hwire("Metal2", -4.22, 0.0, 1.45)
via(0.0, 1.45, "Metal2", "Metal3")

# ---- input pair: cross-quad AB over BA with dummies ----
Y_Q2, Y_Q1, WQ = 3.4, 7.26, 2.5
strip("nmos", WQ, [1.0], -1.38, Y_Q2)
strip("nmos", WQ, [1.0], 0.0, Y_Q2)
strip("nmos", WQ, [1.0], -1.38, Y_Q1)
strip("nmos", WQ, [1.0], 0.0, Y_Q1)
for y in (Y_Q2, Y_Q1):
    strip("nmos", WQ, [0.5], -2.77, y)
    strip("nmos", WQ, [0.5], 1.89, y)

Y_CBOT, Y_CMID, Y_CTOP = 6.14, 6.58, 7.02
for x in (-0.69, 0.69):
    poly(x - 0.5, Y_Q2 + WQ, x + 0.5, Y_CBOT + 0.15)
    polycon(x, Y_CBOT)
    poly(x - 0.5, Y_CTOP - 0.15, x + 0.5, Y_Q1)
    polycon(x, Y_CTOP)

# dummies: gate, source and drain on the VSS spines at x = -2.77 and +2.77
for side in (-1, 1):
    xs = side * 2.77
    vwire("Metal1", xs, 0.69, 12.6, 0.16)
    for y, yc in ((Y_Q2, Y_CBOT), (Y_Q1, Y_CTOP)):
        xg = side * 2.33
        if y == Y_Q2:
            poly(xg - 0.25, y + WQ, xg + 0.25, yc + 0.15)
        else:
            poly(xg - 0.25, yc - 0.15, xg + 0.25, y)
        polycon(xg, yc)
        box("Metal1", min(xs, xg), yc - 0.105, max(xs, xg), yc + 0.105)
        box("Metal1", min(xs, side * 1.89) - 0.08, y + 1.17, max(xs, side * 1.89) + 0.08, y + 1.33)

# common source: x = 0 from the tail up through both rows
vwire("Metal1", 0.0, Y_Q2 + WQ, Y_Q1, 0.16)

# inputs: INP reaches row 1 left (A) and row 2 right (A); INN the other two
via(0.69, Y_CBOT, "Metal1", "Metal2")
via(-0.69, Y_CTOP, "Metal1", "Metal2")
hwire("Metal2", 0.69, -3.0, Y_CBOT)
hwire("Metal2", -0.69, X_LEFT + 0.145, Y_CTOP)
vwire("Metal2", -3.0, Y_CBOT, Y_CTOP)
vwire("Metal1", -0.69, Y_CBOT, Y_CMID, 0.16)
via(-0.69, Y_CMID, "Metal1", "Metal2")
via(0.69, Y_CTOP, "Metal1", "Metal2")
hwire("Metal2", -0.69, 3.0, Y_CMID)
hwire("Metal2", 0.69, X_RIGHT - 0.145, Y_CTOP)
vwire("Metal2", 3.0, Y_CMID, Y_CTOP)
label("Metal2", "INP", X_LEFT + 0.2, Y_CTOP, X_LEFT, Y_CTOP - 0.1, X_LEFT + 0.4, Y_CTOP + 0.1)
label("Metal2", "INN", X_RIGHT - 0.2, Y_CTOP, X_RIGHT - 0.4, Y_CTOP - 0.1, X_RIGHT, Y_CTOP + 0.1)

# ---- cross-coupled pair MCP/MCN (w 1, l 0.5), shared source SC at x = 0 ----
Y_MC = 10.3
_, mc_g = strip("nmos", 1.0, [0.5, 0.5], -0.88, Y_MC)
Y_MCG1, Y_MCG2 = 11.54, 11.95
for x in mc_g:
    poly(x - 0.25, Y_MC + 1.0, x + 0.25, Y_MCG1 + 0.15)
    polycon(x, Y_MCG1)
via(0.0, 10.55, "Metal1", "Metal3", {"Metal2": SQUARE})
vwire("Metal3", 0.0, 1.45, 10.55)
# grounded Metal2 shields below and above the cross-coupled gates' crossing lines
for y in (11.13, 12.36):
    box("Metal2", -2.96, y - 0.1, 2.96, y + 0.1)
    for side in (-1, 1):
        via(side * 2.77, y, "Metal1", "Metal2")

# ---- VCDC output inverters and precharge, mirrored ----
Y_VN, Y_VP = 12.4, 13.75
Y_VG_XP, Y_VG_CK = 13.02, 13.45
XT = 3.4
for side in (-1, 1):
    # branch node trunk, Metal3 at x = side * XT
    xt = side * XT
    if side < 0:
        strip("nmos", 0.3, [0.5], -2.77, Y_VN)
        strip("pmos", 0.3, [0.13, 0.5], -3.28, Y_VP)
    else:
        mirrored("nmos", 0.3, [0.5], 2.77, Y_VN)
        mirrored("pmos", 0.3, [0.13, 0.5], 3.28, Y_VP)
    xg_inv = side * 2.33
    xg_pre = side * 3.025
    poly(xg_inv - 0.25, Y_VN + 0.3, xg_inv + 0.25, Y_VP)
    polycon(xg_inv, Y_VG_XP, "Metal2", size=(0.29, 0.32))
    poly(xg_pre - 0.15, Y_VG_CK - 0.15, xg_pre + 0.15, Y_VP - 0.18)
    polycon(xg_pre, Y_VG_CK, "Metal2")
    # output node: inverter drains joined straight through the gap
    vwire("Metal1", side * 1.89, Y_VN + 0.15, Y_VP + 0.15, 0.16)
    stub(side * 3.28, 13.9)
    box("Metal2", side * 3.34 - 0.3, 13.78, side * 3.34 + 0.3, 14.02)
    # supply: Metal1 up to the VDD rail
    box("Metal1", side * 2.77 - 0.08, Y_VP, side * 2.77 + 0.08, 14.35)

    # branch node: drains of the pair, the cross-coupled pair, the precharge device, inverter gate
    xd = side * 1.38
    for x, y in ((xd, Y_Q1 + 1.25), (-xd, Y_Q2 + 0.8 if side < 0 else Y_Q2 + 1.7),
                 (side * 0.88, 10.55), (side * 3.28, 13.9)):
        via(x, y, "Metal1", "Metal2")
        hwire("Metal2", x, xt, y)
        via(xt, y, "Metal2", "Metal3")
    hwire("Metal2", xg_inv, xt, Y_VG_XP)
    via(xt, Y_VG_XP, "Metal2", "Metal3")
    vwire("Metal3", xt, Y_Q2 + 0.8, 13.9)

# cross-coupled gates: XN reaches MCP's gate on Metal2 at Y_MCG1; XP reaches MCN's gate at Y_MCG2
via(-0.44, Y_MCG1, "Metal1", "Metal2")
hwire("Metal2", -0.44, XT, Y_MCG1)
via(XT, Y_MCG1, "Metal2", "Metal3")
vwire("Metal1", 0.44, Y_MCG1, Y_MCG2, 0.16)
via(0.44, Y_MCG2, "Metal1", "Metal2")
hwire("Metal2", 0.44, -XT, Y_MCG2)
via(-XT, Y_MCG2, "Metal2", "Metal3")

# precharge clock across both sides, fed from clock trunks at x = -5.3 and +5.3
hwire("Metal2", -X_CKI, X_CKI, Y_VG_CK)
for side in (-1, 1):
    via(side * X_CKI, Y_VG_CK, "Metal2", "Metal3")
    via(side * X_CKI, 2.01, "Metal2", "Metal3")
vwire("Metal3", -X_CKI, 2.01, YB_PADB_LEVEL)

# ---- branch capacitors: MIM 5 x 5 um, plates on Metal5 (VSS), tops to the trunks on TopMetal1 ----
# grounded Metal2 shields above and below the branch nodes' crossing lines over row 2, so each line
# sees the same surroundings (the tails' clock below, the inputs above) at mirror distances
box("Metal2", -2.96, 3.5, 2.96, 3.7)
box("Metal2", -2.96, 5.6, 2.96, 5.8)
for side in (-1, 1):
    via(side * 2.77, 5.7, "Metal1", "Metal2")

Y_MIM = 3.6
for side in (-1, 1):
    xc = side * XT
    place(pcell("cmim", w="5u", l="5u"), xc - 2.5, Y_MIM)
    box("TopMetal1", xc - 0.82, Y_MIM + 4.9, xc + 0.82, 11.12)
    place(pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1), xc, 9.95)
    via(xc, 9.95, "Metal3", "Metal5", {"Metal4": SQUARE})
    via(side * 2.77, 3.6, "Metal1", "Metal5", {"Metal2": SQUARE, "Metal3": SQUARE, "Metal4": SQUARE})
box("Metal5", -0.4, Y_MIM - 0.6, 0.4, Y_MIM + 5.6)

# ---- middle VDD rail with well ties ----
Y_VDD0 = (14.35, 14.95)
box("Metal1", X_LEFT, Y_VDD0[0], X_RIGHT, Y_VDD0[1])
for x in (-5.5, 0.0, 5.0):
    place(pcell("ntap1", w="1u", l="0.78u"), x - 0.5, 14.26)

# ---- arbiter row A: mutex NANDs at the axis, metastability filters outside ----
YA_P, YA_N = 15.55, 17.3
YA_PADB, YA_J, YA_N1, YA_N2, YA_PADT = 15.25, 16.15, 16.6, 17.01, 17.9
_, nand_g = strip("pmos", 0.3, [0.13] * 4, -1.02, YA_P)
strip("nmos", 0.3, [0.13] * 4, -1.02, YA_N)
for x in nand_g:
    poly(x - 0.065, YA_P + 0.3, x + 0.065, YA_N)
for side in (-1, 1):
    xg = side * 1.975
    if side < 0:
        strip("pmos", 0.3, [0.13], -2.23, YA_P)
        strip("nmos", 0.15, [0.13], xg - 0.285, YA_N)
    else:
        strip("pmos", 0.3, [0.13], 1.72, YA_P)
        strip("nmos", 0.15, [0.13], xg - 0.285, YA_N)
    poly(xg - 0.065, YA_PADB, xg + 0.065, YA_N)
    polycon(xg, YA_PADB, "Metal3", pad={"Metal2": FLAT})

# mutex outputs: N1 = P(-0.51) + N(-1.02), N2 mirrored
for side in (-1, 1):
    vwire("Metal1", side * 0.51, YA_P + 0.15, YA_J, 0.16)
    hwire("Metal1", side * 0.51, side * 1.02, YA_J, 0.16)
    vwire("Metal1", side * 1.02, YA_J, YA_N + 0.15, 0.16)
    # filter source from the other side's node
    vwire("Metal1", side * 1.72, YA_P + 0.15, YA_N1 if side > 0 else YA_N2, 0.16)
# N1 on Metal2 at YA_N1, N2 on Metal2 at YA_N2
via(-1.02, YA_N1, "Metal1", "Metal2")
polycon(0.255, YA_N1, "Metal2")
via(1.72, YA_N1, "Metal1", "Metal2")
hwire("Metal2", -1.975, 1.72, YA_N1)
via(-1.975, YA_N1, "Metal2", "Metal3")
vwire("Metal3", -1.975, YA_PADB, YA_N1)
via(1.02, YA_N2, "Metal1", "Metal2")
polycon(-0.255, YA_N2, "Metal2")
via(-1.72, YA_N2, "Metal1", "Metal2")
hwire("Metal2", -1.72, 1.975, YA_N2)
via(1.975, YA_N2, "Metal2", "Metal3")
vwire("Metal3", 1.975, YA_PADB, YA_N2)
for x in (-0.255, 0.255):
    poly(x - 0.065, YA_P + 0.3, x + 0.065, YA_N)

# requests: AP and AN from the VCDC outputs to the NAND inputs below the P row
for side in (-1, 1):
    xg = side * 0.765
    poly(xg - 0.065, YA_PADB, xg + 0.065, YA_P)
    polycon(xg, YA_PADB, "Metal2")
    via(side * 1.89, 13.9, "Metal1", "Metal2")
    hwire("Metal2", side * 1.89, side * 1.3, 13.9)
    vwire("Metal2", side * 1.3, 13.9, YA_PADB)
    hwire("Metal2", side * 1.3, xg, YA_PADB)
    # filter outputs: G1 and G2 up to the top region of row A, then Metal3 to row B
    vwire("Metal1", side * 2.245, YA_P + 0.1, YA_PADT, 0.19)
    via(side * 2.245, YA_PADT, "Metal1", "Metal3", {"Metal2": FLAT})

# supplies of row A: Metal2 rails over the device rows
# VDD on a Metal2 rail over the P row; VSS on Metal1 straight up to the middle rail, which keeps
# supply metal away from the mutex nodes' tracks in the gap
box("Metal2", -2.6, YA_P + 0.05, 2.6, YA_P + 0.25)
for x in (-1.02, 0.0, 1.02):
    via(x, YA_P + 0.15, "Metal1", "Metal2")
    stub(x, YA_P + 0.15)
for x in (-0.51, 0.51):
    stub(x, YA_N + 0.16)
for x in (-1.69, 0.0, 1.69):
    box("Metal1", x - 0.08, YA_N, x + 0.08, 18.3)
vwire("Metal2", 0.0, Y_VDD0[1] - 0.3, YA_P + 0.15)
via(0.0, Y_VDD0[1] - 0.3, "Metal1", "Metal2")

# ---- middle VSS rail with substrate ties ----
Y_VSS1 = (18.3, 18.9)
box("Metal1", X_LEFT, Y_VSS1[0], X_RIGHT, Y_VSS1[1])
for x in (-6.0, -3.5, 0.0, 3.5):
    place(pcell("ptap1"), x - 0.39, 18.21)

# ---- arbiter row B: hold latch at the axis, grant gates outside, buffer and clock inverters right ----
YB_N, YB_P = 19.6, 21.35
YB_PADB, YB_J, YB_T1, YB_T2 = 19.3, 20.6, 21.96, 22.42
_, latch_g = strip("nmos", 0.3, [0.13] * 4, -1.02, YB_N)
strip("pmos", 0.3, [0.13] * 4, -1.02, YB_P)
_, grant_l_g = strip("nmos", 0.3, [0.13] * 2, -2.74, YB_N)
strip("pmos", 0.3, [0.13] * 2, -2.74, YB_P)
_, grant_r_g = strip("nmos", 0.3, [0.13] * 3, 1.72, YB_N)
strip("pmos", 0.3, [0.13] * 4, 1.72, YB_P)
for x in latch_g + grant_l_g + grant_r_g:
    poly(x - 0.065, YB_N + 0.3, x + 0.065, YB_P)

# hold latch outputs: QL = N(-1.02) + P(-0.51); QLB mirrored
for side in (-1, 1):
    vwire("Metal1", side * 1.02, YB_N + 0.15, YB_J, 0.16)
    hwire("Metal1", side * 1.02, side * 0.51, YB_J, 0.16)
    vwire("Metal1", side * 0.51, YB_J, YB_P + 0.15, 0.16)
    via(side * 1.02, YB_J, "Metal1", "Metal3", {"Metal2": SQUARE})
    vwire("Metal3", side * 1.02, YB_J, YB_T1 if side < 0 else YB_T2)
# QL on Metal2 at YB_T1 to the gate at +0.255; QLB at YB_T2 to the gate at -0.255 and the buffer
via(-1.02, YB_T1, "Metal2", "Metal3")
hwire("Metal2", -1.02, 0.255, YB_T1)
poly(0.19, YB_P + 0.3, 0.32, YB_T1)
polycon(0.255, YB_T1, "Metal2")
via(1.02, YB_T2, "Metal2", "Metal3")
hwire("Metal2", -1.275, 3.25, YB_T2)
# QL and QLB rise on Metal3 to the done gate in row C
hwire("Metal3", -1.02, -0.765, YB_T1)
vwire("Metal3", -0.765, YB_T1, YC_C)
via(-1.275, YB_T2, "Metal2", "Metal3")
vwire("Metal3", -1.275, YB_T2, YC_D)
poly(-0.32, YB_P + 0.3, -0.19, YB_T2)
polycon(-0.255, YB_T2, "Metal2")

# set/reset: SB = P(-2.23) + N(-1.72) to the latch gate at -0.765 below the N row; RB mirrored
for side in (-1, 1):
    vwire("Metal1", side * 1.72, YB_PADB, YB_J, 0.16)
    hwire("Metal1", side * 1.72, side * 2.23, YB_J, 0.16)
    vwire("Metal1", side * 2.23, YB_J, YB_P + 0.15, 0.16)
    hwire("Metal1", side * 1.72, side * 0.765, YB_PADB, 0.16)
    poly(side * 0.765 - 0.065, YB_PADB, side * 0.765 + 0.065, YB_N)
    polycon(side * 0.765, YB_PADB)
    # SB and RB rise on Metal3 to the done gate in row C
    via(side * 1.785, YB_J, "Metal1", "Metal3", {"Metal2": FLAT})
    # grants G1/G2 from row A on Metal3, gate pads above the P row
    vwire("Metal3", side * 2.245, YA_PADT, YB_T1)
    via(side * 2.245, YB_T1, "Metal1", "Metal3", {"Metal2": FLAT})
    hwire("Metal1", side * 2.245, side * 1.975, YB_T1, 0.16)
    poly(side * 1.975 - 0.065, YB_P + 0.3, side * 1.975 + 0.065, YB_T1)
    polycon(side * 1.975, YB_T1)
    # clock gates below the N row, on the CKI line
    poly(side * 2.485 - 0.065, YB_PADB, side * 2.485 + 0.065, YB_N)
    polycon(side * 2.485, YB_PADB, "Metal2")

vwire("Metal3", -1.785, YB_J, YC_C)
vwire("Metal3", 1.785, YB_J, Y_JOG)
via(1.785, Y_JOG, "Metal2", "Metal3")
hwire("Metal2", 1.785, -0.255, Y_JOG)
via(-0.255, Y_JOG, "Metal2", "Metal3")
vwire("Metal3", -0.255, Y_JOG, YC_D)

# output buffer Q = NOT(QLB): P two fingers, N one, sharing the grant gate's supply column at +2.74
buf_g = [2.995, 3.505]
for x in buf_g:
    poly(x - 0.065, YB_P + 0.3, x + 0.065, YB_T2 + 0.15)
poly(2.995 - 0.065, YB_N + 0.3, 2.995 + 0.065, YB_P)
poly(2.93, YB_T2 - 0.15, 3.57, YB_T2 + 0.15)
polycon(3.25, YB_T2, "Metal2")
vwire("Metal1", 3.25, YB_N + 0.15, YB_P + 0.15, 0.16)
via(3.25, YB_J, "Metal1", "Metal2")
hwire("Metal2", 3.25, X_RIGHT - 0.145, YB_J)
label("Metal2", "CMP", X_RIGHT - 0.2, YB_J, X_RIGHT - 0.4, YB_J - 0.1, X_RIGHT, YB_J + 0.1)

# clock input inverter CK -> CKB (XCK1, right); CKI comes down from the NOR in row C on the right trunk
strip("pmos", 0.4, [0.13], 6.18, YB_P + 0.3 - 0.4)
strip("nmos", 0.2, [0.13], 6.435 - 0.285, YB_N)
hwire("Metal2", -X_CKI, X_CKI, YB_PADB)
via(X_CKI, YB_PADB, "Metal2", "Metal3")
via(-X_CKI, YB_PADB, "Metal2", "Metal3")
vwire("Metal3", X_CKI, 2.01, YC_N + 0.2)
# CKB: XCK1's output over the P row, then on Metal3 up to row C
vwire("Metal1", 6.69, YB_N + 0.15, YB_T1, 0.19)
box("Metal1", 6.205, YB_T1 - 0.105, 6.785, YB_T1 + 0.105)
via(6.35, YB_T1, "Metal1", "Metal3")
box("Metal2", 6.205, YB_T1 - 0.1, 6.495, YB_T1 + 0.4)
vwire("Metal3", 6.35, YB_T1, YC_LOW)
poly(6.435 - 0.065, YB_PADB, 6.435 + 0.065, YB_P - 0.1)
polycon(6.435, YB_PADB, "Metal2")
hwire("Metal2", 6.435, X_RIGHT - 0.145, YB_PADB)
label("Metal2", "CK", X_RIGHT - 0.2, YB_PADB, X_RIGHT - 0.4, YB_PADB - 0.1, X_RIGHT, YB_PADB + 0.1)

# supplies of row B
box("Metal2", -5.9, YB_N + 0.05, 6.9, YB_N + 0.25)
box("Metal2", -3.3, YB_P + 0.05, 6.9, YB_P + 0.25)
for x in (0.0, -2.74, 2.74, 6.15):
    via(x, YB_N + 0.15, "Metal1", "Metal2")
for x in (0.0, -2.74, 2.74, 6.15, -2.23, -0.51, 0.51, 2.23):
    stub(x, YB_N + 0.15)
for x in (-1.02, 0.0, 1.02, -1.72, 1.72, -2.74, 2.74, 3.76, 6.18):
    via(x, YB_P + 0.15, "Metal1", "Metal2")
    stub(x, YB_P + 0.15)
for x in (-5.8, 5.8):
    vwire("Metal2", x, 18.6, YB_N + 0.15)
    via(x, 18.6, "Metal1", "Metal2")
for x in (-3.2, 5.8):
    vwire("Metal2", x, YB_P + 0.15, 23.05)
    via(x, 23.05, "Metal1", "Metal2")

# ---- top VDD rail with well ties ----
Y_VDD1 = (22.75, 23.35)
box("Metal1", X_LEFT, Y_VDD1[0], X_RIGHT, Y_VDD1[1])
for x in (-5.5, -2.5, 0.5, 3.5, 6.5):
    place(pcell("ntap1", w="1u", l="0.78u"), x - 0.5, 22.66)

# ---- row C: done gate (left, 4 + 3 columns with a diffusion break) and the clock NOR (right) ----
# Gate columns of the done gate sit under the Metal3 risers of SB, QLB, QL and RB at -1.785 .. -0.255.
# P: DONE [SB] MD1 [QLB] VDD [QL] MD2 [RB] DONE | DONE [CKB] MD3 [DONEB] VDD [DONE] DONEB
# N: MD4 [SB] DONE [QLB] MD4 [QL] MD5 [RB] MD4 | VSS [CKB] MD5 [DONEB] VSS [DONE] DONEB
done_t = [-2.04, -1.53, -1.02, -0.51, 0.0, 0.70, 1.21, 1.72, 2.23]
_, done_gl = strip("pmos", 0.3, [0.13] * 4, done_t[0], YC_P)
_, done_gr = strip("pmos", 0.3, [0.13] * 3, done_t[5], YC_P)
strip("nmos", 0.3, [0.13] * 4, done_t[0], YC_N)
strip("nmos", 0.3, [0.13] * 3, done_t[5], YC_N)
YC_PC, YC_NC = YC_P + 0.15, YC_N + 0.15
for x in done_gl + done_gr:
    poly(x - 0.065, YC_P + 0.3, x + 0.065, YC_N)
# inputs above the N row, staggered: SB and QL on level C, QLB and RB on level D
for x, y in zip(done_gl, (YC_C, YC_D, YC_C, YC_D)):
    poly(x - 0.065, YC_N + 0.3, x + 0.065, y)
    polycon(x, y, "Metal3")
    box("Metal2", x - 0.145, y - 0.13, x + 0.145, y + 0.37)
# CKB and DONE on level B, DONEB on level A
polycon(done_gr[0], YC_B, "Metal2")
polycon(done_gr[1], YC_A)
polycon(done_gr[2], YC_B, "Metal3")
box("Metal2", done_gr[2] - 0.145, YC_B - 0.25, done_gr[2] + 0.145, YC_B + 0.25)
for x in done_t:
    stub(x, YC_PC)
for x in (done_t[1], done_t[3], done_t[5], done_t[6], done_t[7]):
    stub(x, YC_NC)
box("pSD", done_t[4], YC_P - 0.3, done_t[5], YC_P + 0.6)
# DONE: P drains on a Metal2 track, the right part's drain by Metal1 below the P row, the N drain by Metal2
for x in (done_t[0], done_t[4]):
    via(x, YC_PC, "Metal1", "Metal2")
hwire("Metal2", done_t[0], 0.45, YC_PC)
vwire("Metal1", done_t[4], YC_LOW, YC_PC, 0.16)
hwire("Metal1", done_t[4], done_t[5], YC_LOW, 0.16)
vwire("Metal1", done_t[5], YC_LOW, YC_PC, 0.16)
via(done_t[1], YC_NC, "Metal1", "Metal2")
vwire("Metal2", done_t[1], YC_PC, YC_NC)
via(0.45, YC_PC, "Metal2", "Metal3")
vwire("Metal3", 0.45, YC_PC, YC_B)
hwire("Metal3", 0.45, 4.22, YC_B)
# MD4 joined by Metal1 between the rows, MD5 by Metal2 on the N row
for x in (done_t[0], done_t[2], done_t[4]):
    vwire("Metal1", x, 24.9, YC_NC, 0.16)
hwire("Metal1", done_t[0], done_t[4], 24.9, 0.16)
for x in (done_t[3], done_t[6]):
    via(x, YC_NC, "Metal1", "Metal2")
hwire("Metal2", done_t[3], done_t[6], YC_NC)
# DONEB: P and N drains joined round the strip's end, to its gate on level A
box("Metal1", done_t[8] - 0.145, YC_PC - 0.16, 2.63, YC_PC + 0.16)
vwire("Metal1", 2.55, YC_PC, YC_NC, 0.16)
box("Metal1", done_t[8] - 0.145, YC_NC - 0.16, 2.63, YC_NC + 0.16)
hwire("Metal1", done_gr[1], 2.55, YC_A, 0.16)
# supplies of the done gate
for x in (done_t[2], done_t[7]):
    vwire("Metal1", x, Y_VDD1[1] - 0.1, YC_PC, 0.16)
for x in (done_t[5], done_t[7]):
    vwire("Metal1", x, YC_NC, Y_VSS2[0] + 0.1, 0.16)

# clock NOR CKI = NOR(CKB, DONE), every device 0.4 um
# P: CKI [CKB] MCK [DONE] VDD [DONE] MCK [CKB] CKI; N under the first two columns: CKI [CKB] VSS [DONE] CKI
nor_t = [3.2, 3.71, 4.22, 4.73, 5.24]
_, nor_g = strip("pmos", 0.4, [0.13] * 4, nor_t[0], YC_P)
strip("nmos", 0.4, [0.13] * 2, nor_t[0], YC_N)
NOR_PC, NOR_NC = YC_P + 0.2, YC_N + 0.2
for x in nor_g[:2]:
    poly(x - 0.065, YC_P + 0.4, x + 0.065, YC_N)
# CKB on the outer columns below the P row; DONE on the inner two, bridged on level B
for x in (nor_g[0], nor_g[3]):
    polycon(x, YC_LOW, "Metal2")
poly(nor_g[2] - 0.065, YC_P + 0.4, nor_g[2] + 0.065, YC_B)
poly(nor_g[1] - 0.065, YC_B - 0.15, nor_g[2] + 0.065, YC_B + 0.15)
polycon(nor_t[2], YC_B, "Metal3")
box("Metal2", nor_t[2] - 0.145, YC_B - 0.3, nor_t[2] + 0.145, YC_B + 0.2)
for x in nor_t:
    stub(x, NOR_PC)
stub(nor_t[1], NOR_NC)
# CKI: outer P drains and both N drains, then the right clock trunk
vwire("Metal1", nor_t[0], NOR_PC, NOR_NC, 0.16)
vwire("Metal1", nor_t[4], NOR_PC, NOR_NC, 0.16)
for x in (nor_t[0], nor_t[2]):
    via(x, NOR_NC, "Metal1", "Metal2")
hwire("Metal2", nor_t[0], X_CKI, NOR_NC)
via(X_CKI, NOR_NC, "Metal1", "Metal3")
# MCK on Metal2 along the P row
for x in (nor_t[1], nor_t[3]):
    via(x, NOR_PC, "Metal1", "Metal2")
hwire("Metal2", nor_t[1], nor_t[3], NOR_PC)
vwire("Metal1", nor_t[2], Y_VDD1[1] - 0.1, NOR_PC, 0.16)
vwire("Metal1", nor_t[1], NOR_NC, Y_VSS2[0] + 0.1, 0.16)
# CKB from its riser along Metal2 below the P rows, up to the done gate's CKB column
via(6.35, YC_LOW, "Metal2", "Metal3")
hwire("Metal2", done_gr[0], 6.35, YC_LOW)
vwire("Metal2", done_gr[0], YC_LOW, YC_B)

# ---- top VSS rail with substrate ties ----
box("Metal1", X_LEFT, Y_VSS2[0], X_RIGHT, Y_VSS2[1])
for x in (-6.0, -3.5, 0.0, 3.5, 6.0):
    place(pcell("ptap1"), x - 0.39, Y_VSS2[0] - 0.09)

# supply links: VSS rails on Metal3 at the left edge, VDD rails at the right edge
for y in (0.39, 18.6, 27.2):
    via(-6.5, y, "Metal1", "Metal3", {"Metal2": SQUARE})
vwire("Metal3", -6.5, 0.39, 27.2)
for y in (14.65, 23.05):
    via(6.9, y, "Metal1", "Metal3", {"Metal2": SQUARE})
vwire("Metal3", 6.9, 14.65, 23.05)
label("Metal1", "VSS", X_LEFT + 0.3, 0.39, X_LEFT, 0.09, X_LEFT + 0.6, 0.69)
label("Metal1", "VDD", X_LEFT + 0.3, 14.65, X_LEFT, Y_VDD0[0], X_LEFT + 0.6, Y_VDD0[1])

# ---- wells and implants ----
box("NWell", X_LEFT, 13.11, X_RIGHT, 16.16)
box("NWell", X_LEFT, 20.9, X_RIGHT, 24.75)
box("pSD", -3.7, 13.45, -1.5, 14.35)
box("pSD", 1.5, 13.45, 3.7, 14.35)
box("pSD", -2.6, 15.25, 2.6, 16.15)
box("pSD", -3.0, 20.95, 6.95, 21.95)

write(GDS)
picture(GDS, PNG, 480, 800)
