#!/usr/bin/env python3
"""sar_sw on the kit's PCells with klayout.db; run from the project's root by make gds."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (begin, box, fmt, gate_gap, hwire, label, pcell, picture, place, via, vwire, write)  # noqa: E402

GDS = "build/gds/sar_sw.gds"
PNG = "doc/sar_sw_layout.png"

begin("sar_sw")


def polycon(x, y, size=(0.36, 0.26)):
    """Gate contact: poly pad, contact and a Metal1 pad of at least the minimum area."""
    place(pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1), x, y)
    box("Metal1", x - size[0] / 2, y - size[1] / 2, x + size[0] / 2, y + size[1] / 2)


SQUARE = (0.38, 0.38)


# ---- devices ----
def reach(w, l):
    """Gate centre to the centre of either contact column."""
    return l / 2 + gate_gap(w) + 0.08


def height(w):
    """Drawn height of the active area; fingers under 0.3 um get a 0.3 um dogbone at the contacts."""
    return max(w, 0.3)


def device(kind, w, l, xg, y0):
    """One finger whose gate is centred at xg, active area from y0; returns its two contact columns."""
    place(pcell(kind, w=fmt(w), l=fmt(l), ng=1), xg - reach(w, l) - 0.15, y0)
    return xg - reach(w, l), xg + reach(w, l)


def strip(kind, w, l, x0, y0, fingers):
    """Fingers of one size in a row sharing their diffusions; returns contact columns and gates."""
    pitch = 2 * reach(w, l)
    for i in range(fingers):
        place(pcell(kind, w=fmt(w), l=fmt(l), ng=1), x0 + i * pitch - 0.15, y0)
    return [x0 + i * pitch for i in range(fingers + 1)], [x0 + (i + 0.5) * pitch for i in range(fingers)]


def poly(x1, y1, x2, y2):
    box("GatPoly", x1, y1, x2, y2)


# ---- floor plan ----
# From the bottom: VSS rail with substrate ties, NMOS row (logic at its top edge), the gate channel with the
# four gate-drive tracks on Metal2, PMOS row (logic at its bottom edge), VDD rail with well ties. Logic on the
# left, the switches on the right with TOP at the right edge.
Y_VSS = (0.09, 0.69)
Y_NT = 3.5                      # top of the NMOS row
Y_NC = 3.82                     # gate contacts above the NMOS row
T_ID, T_SD2, T_HB2, T_IB = 4.26, 4.70, 5.14, 5.58
Y_PC = 6.02                     # gate contacts below the PMOS row
Y_PB = 6.34                     # bottom of the PMOS row
Y_VDD = (8.8, 9.4)
X_LEFT = -0.6

# ---- NOR: IB = NOR(SMP, RST) ----
# N: VSS [SMP] IB [RST] VSS; P: VDD [SMP] IX [RST] IB. IB leaves the NMOS row on Metal2 and rises on Metal3.
cols, gates = strip("nmos", 0.3, 0.13, 0.0, Y_NT - 0.3, 2)
strip("pmos", 1.2, 0.13, 0.0, Y_PB, 2)
for x in gates:
    poly(x - 0.065, Y_NT, x + 0.065, Y_PB)
Y_NOR = 3.9
for x, track in zip(gates, (T_SD2, T_HB2)):
    polycon(x, Y_NOR, (0.29, 0.32))
    vwire("Metal1", x, Y_NOR, track, 0.16)
    via(x, track, "Metal1", "Metal2")
hwire("Metal2", X_LEFT + 0.1, gates[0], T_SD2)
hwire("Metal2", X_LEFT + 0.1, gates[1], T_HB2)
label("Metal2", "SMP", X_LEFT + 0.1, T_SD2, X_LEFT, T_SD2 - 0.1, X_LEFT + 0.3, T_SD2 + 0.1)
label("Metal2", "RST", X_LEFT + 0.1, T_HB2, X_LEFT, T_HB2 - 0.1, X_LEFT + 0.3, T_HB2 + 0.1)
X_IB = cols[2]
via(cols[1], Y_NT - 0.15, "Metal1", "Metal2")
box("Metal1", cols[1] - 0.15, Y_NT - 0.32, cols[1] + 0.15, Y_NT)
hwire("Metal2", cols[1], X_IB, Y_NT - 0.15)
via(X_IB, Y_NT - 0.15, "Metal2", "Metal3")
via(X_IB, Y_PB + 0.36, "Metal1", "Metal3", {"Metal2": SQUARE})
vwire("Metal3", X_IB, Y_NT - 0.15, Y_PB + 0.36)
via(X_IB, T_IB, "Metal2", "Metal3")
supplies_n = [cols[0], cols[2]]
supplies_p = [cols[0]]


# ---- inverters: N at the top of the NMOS row, P at the bottom of the PMOS row ----
def inverter(x_left, wn, wp, l):
    """Source column left, output column right, gate contact over the source column; returns positions."""
    xg = x_left + 0.15 + max(reach(wn, l), reach(wp, l))
    sn, dn = device("nmos", wn, l, xg, Y_NT - height(wn))
    sp, dp = device("pmos", wp, l, xg, Y_PB)
    poly(xg - l / 2, Y_NT, xg + l / 2, Y_PB)
    poly(sn - 0.15, Y_NC - 0.15, xg, Y_NC + 0.15)
    polycon(sn, Y_NC)
    box("Metal1", min(dn, dp) - 0.08, Y_NT - 0.15, max(dn, dp) + 0.08, Y_PB + 0.15)
    supplies_n.append(sn)
    supplies_p.append(sp)
    right = xg + max(reach(wn, l), reach(wp, l)) + 0.15
    return {"in": sn, "out": max(dn, dp), "right": right}


def chain(previous, current):
    """Output of one inverter to the gate contact of the next, along the gate contacts' level."""
    box("Metal1", previous["out"] - 0.08, Y_NC - 0.105, current["in"], Y_NC + 0.105)


SPACE = 0.21
inv_id = inverter(cols[2] + 0.15 + SPACE, 0.3, 0.6, 0.13)       # ID = not IB: the inner NMOS gate
vwire("Metal1", inv_id["in"], Y_NC, T_IB, 0.16)
via(inv_id["in"], T_IB, "Metal1", "Metal2")
via(inv_id["out"], T_ID, "Metal1", "Metal2")

# delay chain from SMP: four long stages, then HB, SD2 and HB2
delay = []
x = inv_id["right"] + SPACE
for i in range(4):
    delay.append(inverter(x, 0.15, 0.3, 0.5))
    x = delay[-1]["right"] + SPACE
vwire("Metal1", delay[0]["in"], Y_NC, T_SD2, 0.16)
via(delay[0]["in"], T_SD2, "Metal1", "Metal2")
hwire("Metal2", gates[0], delay[0]["in"], T_SD2)
inv_hb = inverter(x, 0.15, 0.3, 0.13)
inv_sd2 = inverter(inv_hb["right"] + SPACE, 0.3, 0.6, 0.13)
inv_hb2 = inverter(inv_sd2["right"] + SPACE, 0.6, 1.2, 0.13)
for previous, current in zip(delay + [inv_hb, inv_sd2], delay[1:] + [inv_hb, inv_sd2, inv_hb2]):
    chain(previous, current)
via(inv_sd2["out"], T_SD2, "Metal1", "Metal2")
via(inv_hb2["out"], T_HB2, "Metal1", "Metal2")

# ---- switches ----
# TOP is the drain shared by the two fingers of the inner PMOS, right above the inner NMOS's drain, joined by
# one short Metal1 riser; nothing else on TOP. MID joins its diffusions on Metal2 in each row and by one Metal3
# riser between the rows.
X = inv_hb2["right"] + SPACE + 3.36
# NMOS: VCM [HB2] MID [SD2] VIN [SD2] MID, then the inner NMOS MID [ID] TOP
n_cols, n_gates = strip("nmos", 2.0, 0.35, X - 3.21, Y_NT - 2.0, 3)
n_vcm, n_mid1, n_vin, n_mid2 = n_cols
n_mid3, _ = device("nmos", 0.6, 0.13, X - 0.255, Y_NT - 0.6)
# PMOS: MID [HB2] VIN [HB2] MID [HB2] VIN [HB2] MID [IB] TOP [IB] MID
p_cols, p_gates = strip("pmos", 2.0, 0.25, X - 3.15, Y_PB, 6)

# gates of the NMOS row: clamp, outer NMOS (bridged), inner NMOS (led left of TOP)
xg = n_gates[0]
poly(xg - 0.175, Y_NT, xg + 0.175, Y_NC)
polycon(xg, Y_NC)
vwire("Metal1", xg, Y_NC, T_HB2, 0.16)
via(xg, T_HB2, "Metal1", "Metal2")
poly(n_gates[1] - 0.175, Y_NT + 0.1, n_gates[2] + 0.175, Y_NC + 0.15)
polycon(n_vin, Y_NC)
vwire("Metal1", n_vin, Y_NC, T_SD2, 0.16)
via(n_vin, T_SD2, "Metal1", "Metal2")
X_ID = X - 0.6
poly(X - 0.32, Y_NT, X - 0.19, Y_NC)
poly(X_ID - 0.15, Y_NC - 0.15, X - 0.19, Y_NC + 0.15)
polycon(X_ID, Y_NC)
vwire("Metal1", X_ID, Y_NC, T_ID, 0.16)
via(X_ID, T_ID, "Metal1", "Metal2")

# gates of the PMOS row: outer PMOS (four fingers bridged), inner PMOS (two fingers bridged)
X_HB2 = X - 2.2
poly(p_gates[0] - 0.125, Y_PC - 0.15, p_gates[3] + 0.125, Y_PB - 0.1)
polycon(X_HB2, Y_PC)
vwire("Metal1", X_HB2, T_HB2, Y_PC, 0.16)
via(X_HB2, T_HB2, "Metal1", "Metal2")
X_IBC = X - 0.47
poly(X_IBC - 0.15, Y_PC - 0.15, p_gates[5] + 0.125, Y_PB - 0.1)
polycon(X_IBC, Y_PC)
vwire("Metal1", X_IBC, T_IB, Y_PC, 0.16)
via(X_IBC, T_IB, "Metal1", "Metal2")

# gate-drive tracks
hwire("Metal2", inv_id["out"], X_ID, T_ID)
hwire("Metal2", inv_sd2["out"], n_vin, T_SD2)
hwire("Metal2", inv_hb2["out"], X_HB2, T_HB2)
hwire("Metal2", X_IB, X_IBC, T_IB)

# TOP
box("Metal1", X - 0.08, Y_NT - 0.2, X + 0.08, Y_PB + 0.2)
X_RIGHT = X + 1.2
box("Metal1", X, 4.82, X_RIGHT, 4.98)
label("Metal1", "TOP", X_RIGHT - 0.1, 4.9, X_RIGHT - 0.3, 4.82, X_RIGHT, 4.98)

# MID: Metal2 along each row, one Metal3 riser
Y_NMID, Y_PMID = Y_NT - 0.2, Y_PB + 0.4
for x in (n_mid1, n_mid2, n_mid3):
    via(x, Y_NMID, "Metal1", "Metal2")
hwire("Metal2", n_mid1, n_mid3, Y_NMID)
for x in p_cols[0::2]:
    via(x, Y_PMID, "Metal1", "Metal2")
hwire("Metal2", p_cols[0], p_cols[6], Y_PMID)
via(n_mid1, Y_NMID, "Metal2", "Metal3")
via(n_mid1, Y_PMID, "Metal2", "Metal3")
vwire("Metal3", n_mid1, Y_NMID, Y_PMID)

# VIN: Metal2 over the PMOS row, Metal3 riser from the NMOS row to the top edge
Y_NVIN, Y_PVIN = Y_NT - 1.5, Y_PB + 1.6
via(n_vin, Y_NVIN, "Metal1", "Metal3", {"Metal2": SQUARE})
for x in (p_cols[1], p_cols[3]):
    via(x, Y_PVIN, "Metal1", "Metal2")
hwire("Metal2", p_cols[1], p_cols[3], Y_PVIN)
via(n_vin, Y_PVIN, "Metal2", "Metal3")
Y_TOP_EDGE = 9.8
box("Metal3", n_vin - 0.1, Y_NVIN - 0.1, n_vin + 0.1, Y_TOP_EDGE)
label("Metal3", "VIN", n_vin, Y_TOP_EDGE - 0.1, n_vin - 0.1, Y_TOP_EDGE - 0.3, n_vin + 0.1, Y_TOP_EDGE)

# VCM: Metal3 from the clamp's source to the bottom edge
via(n_vcm, Y_NVIN, "Metal1", "Metal3", {"Metal2": SQUARE})
box("Metal3", n_vcm - 0.1, 0.0, n_vcm + 0.1, Y_NVIN + 0.1)
label("Metal3", "VCM", n_vcm, 0.1, n_vcm - 0.1, 0.0, n_vcm + 0.1, 0.3)

# ---- supplies ----
box("Metal1", X_LEFT, Y_VSS[0], X_RIGHT, Y_VSS[1])
box("Metal1", X_LEFT, Y_VDD[0], X_RIGHT, Y_VDD[1])
for x in supplies_n:
    box("Metal1", x - 0.08, Y_VSS[1] - 0.1, x + 0.08, Y_NT - 0.15)
for x in supplies_p:
    box("Metal1", x - 0.08, Y_PB + 0.15, x + 0.08, Y_VDD[0] + 0.1)
x = X_LEFT + 0.2
while x + 0.78 < X_RIGHT - 0.1:
    place(pcell("ptap1"), x, Y_VSS[0] - 0.09)
    x += 2.5
# The deck derives a buried layer from the well, 1 um inside its edge, and merges it with the ties' own: ties
# closer to the well's ends leave a notch narrower than NBL.a.
x = X_LEFT + 1.3
while x + 2.24 < X_RIGHT:
    place(pcell("ntap1", w="1u", l="0.78u"), x, Y_VDD[0] - 0.09)
    x += 3.0
box("NWell", X_LEFT, Y_PB - 0.31, X_RIGHT, Y_VDD[1] + 0.33)
label("Metal1", "VSS", X_LEFT + 0.3, 0.39, X_LEFT, Y_VSS[0], X_LEFT + 0.6, Y_VSS[1])
label("Metal1", "VDD", X_LEFT + 0.3, 9.1, X_LEFT, Y_VDD[0], X_LEFT + 0.6, Y_VDD[1])

write(GDS)
picture(GDS, PNG, 640, 384)
