#!/usr/bin/env python3
"""sar_cdac, one side of the DAC, on the kit's PCells with klayout.db, and its picture doc/sar_cdac_layout.png;
run from the project's root by make gds."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (begin, box, fmt, gate_gap, hwire, label, pcell, picture, place, via, vwire, write)  # noqa: E402

GDS = "build/gds/sar_cdac.gds"
PNG = "doc/sar_cdac_layout.png"

begin("sar_cdac")


SQUARE = (0.4, 0.4)


# ---- array: 32 x 16 units of 1.2 um MIM on a 3.28 um pitch, a ring of dummies around it ----
# The pitch is TopMetal1's minimum width plus space (1.64 + 1.64 um) across the top-plate strips; the
# MIM spacing and the Metal5 plates (2.4 um, 0.88 um apart) fit inside it.
PITCH = 3.28
COLUMNS, ROWS = 32, 16
HALF = [8, 7, 8, 6, 8, 7, 8, 5, 8, 7, 8, 6, 8, 7, 8]
COLUMN_BIT = HALF[::-1] + [4, None] + HALF
SMALL_COLUMN = 16
SMALL_ROWS = [3, 3, 3, 3, 2, 2, 1, 0, "D", 1, 2, 2, 3, 3, 3, 3]
Y_RING = 25.8


def mim_x(column):
    return (column - 15.5) * PITCH - 0.6


def mim_y(row):
    return Y_RING + (row + 1) * PITCH


def net_of(column, row):
    if column == SMALL_COLUMN:
        unit = SMALL_ROWS[row]
        return "VCM" if unit == "D" else "B%d" % unit
    return "B%d" % COLUMN_BIT[column]


# bottom-plate taps and buses
# A bus crosses the gap between two plates once a unit in a bit column, but up to eight times a unit for
# the small bits, and the TopMetal1 strips couple into it there. The buses therefore run on Metal2, two
# levels under the plates, each tapped by a via stack in its plate's margin beside the MIM: a bit
# column's under the plates' left margins, the small-bit column's five under its plates, b0 and b1 in the
# margins outside the strip, and the middle three tapped in the margin below the MIM.
BUS = -0.45
SMALL_TRACKS = {"B1": -0.45, "B3": 0.05, "VCM": 0.6, "B2": 1.15, "B0": 1.65}
TAP_PADS = {"Metal3": SQUARE, "Metal4": SQUARE}


def tap_offset(dx):
    return (dx, 0.6) if dx < 0 or dx > 1.2 else (dx, -0.3)


cmim = pcell("cmim", w="1.2u", l="1.2u")
units = {(c, r): net_of(c, r) for c in range(COLUMNS) for r in range(ROWS)}
ring = [(c, r) for c in range(-1, COLUMNS + 1) for r in range(-1, ROWS + 1) if (c, r) not in units]
# The top-plate trunk leaves the array where the ring unit beside the top row's last column would be.
TRUNK_GAP = (COLUMNS, ROWS - 1)
ring.remove(TRUNK_GAP)

# A plate takes fringe from its neighbours' top-plate strips as well as from its own, and the ring's strips
# are on VSS: the outer columns' units lost 0.014 fF each in the extraction. Their strips are widened
# outwards by EDGE, as far as the ring's strips (moved out by RING_SHIFT) allow, and their plates by
# PLATE_EXT.
EDGE = 0.19
RING_SHIFT = 0.19
PLATE_EXT = 0.06

taps = {}
for (c, r), net in units.items():
    x, y = mim_x(c), mim_y(r)
    place(cmim, x, y)
    if c in (0, COLUMNS - 1):
        xe = x - 0.6 - PLATE_EXT if c == 0 else x + 1.8
        box("Metal5", xe, y - 0.6, xe + PLATE_EXT, y + 1.8)
    dx, dy = tap_offset(SMALL_TRACKS[net] if c == SMALL_COLUMN else BUS)
    via(x + dx, y + dy, "Metal2", "Metal5", TAP_PADS)
    taps.setdefault((net, round(x + dx, 3)), []).append(y + dy)
for c, r in ring:
    place(cmim, mim_x(c), mim_y(r))

# top plate: a TopMetal1 strip along each column, a bar over the top row, a trunk to the right edge
for c in range(COLUMNS):
    left = EDGE if c == 0 else 0.0
    right = EDGE if c == COLUMNS - 1 else 0.0
    box("TopMetal1", mim_x(c) - 0.22 - left, mim_y(0) - 0.22, mim_x(c) + 1.42 + right, mim_y(ROWS - 1) + 1.42)
Y_BAR = mim_y(ROWS - 1)
X_RIGHT = mim_x(COLUMNS) + 1.8
box("TopMetal1", mim_x(0) - 0.22 - EDGE, Y_BAR - 0.22, X_RIGHT, Y_BAR + 1.42)
label("TopMetal1", "TOP", X_RIGHT - 0.5, Y_BAR + 0.6, X_RIGHT - 1.0, Y_BAR - 0.2, X_RIGHT, Y_BAR + 1.4)

# ring: plates joined by Metal5 bridges, top plates by TopMetal1 strips, both on VSS through TopVia1s
for r in (-1, ROWS):
    y = mim_y(r)
    box("TopMetal1", mim_x(-1) - 0.22, y - 0.22, mim_x(COLUMNS) + 1.42, y + 1.42)
    for c in range(-1, COLUMNS):
        x = mim_x(c) + 1.8
        box("Metal5", x, y + 0.2, x + 0.88, y + 1.0)
        place(pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1), x + 0.44, y + 0.6)
# The ring's column strips lie 0.19 um outwards of their units, over the units' pads still.
for c, r_top, shift in ((-1, ROWS, -RING_SHIFT), (COLUMNS, ROWS - 2, RING_SHIFT)):
    x = mim_x(c) + shift
    box("TopMetal1", x - 0.22, mim_y(-1) - 0.22, x + 1.42, mim_y(r_top) + 1.42)
    for r in range(-1, r_top):
        y = mim_y(r) + 1.8
        box("Metal5", mim_x(c) + 0.1, y, mim_x(c) + 1.1, y + 0.88)
        place(pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1), x + 0.6, y + 0.44)

# ---- bit switches and drivers: one cell a bit, in two tiers about a shared VDD rail ----
# (wr, wn, wc, ngc, wdn, wdp) as in circuits/sar_cdac.sp
SIZES = {8: (1.6, 0.6, 4.0, 2, 0.3, 0.6), 7: (0.8, 0.3, 2.0, 1, 0.3, 0.6), 6: (0.4, 0.15, 1.0, 1, 0.15, 0.3),
         5: (0.2, 0.15, 0.5, 1, 0.15, 0.3), 4: (0.15, 0.15, 0.25, 1, 0.15, 0.3)}
for bit in range(4):
    SIZES[bit] = (0.15, 0.15, 0.15, 1, 0.15, 0.3)



def device(w, ng):
    """x of the gates, the source contacts and the drain contacts, and the width, of one PCell device of
    total width w in ng fingers."""
    step = 0.16 + 2 * gate_gap(w / ng) + 0.13
    contacts = [0.15 + i * step for i in range(ng + 1)]
    gates = [c + step / 2 for c in contacts[:-1]]
    return gates, contacts[0::2], contacts[1::2], 0.3 + ng * step


# tier 1: HI inverter, NOR of HI and LO (two columns, the PMOS in series through MX), LO inverter
# tier 2: LO's second inverter, MID's inverter, the VREF/VSS switches, the VCM gate
# Each column is an NMOS and a PMOS: (total width, fingers, gate, source, drain).
def columns(bit):
    wr, wn, wc, ngc, wdn, wdp = SIZES[bit]
    tier1 = [((wdn, 1, "HI", "VSS", "HIB"), (wdp, 1, "HI", "VDD", "HIB")),
             ((wdn, 1, "HI", "VSS", "MID"), (2 * wdp, 1, "HI", "VDD", "MX")),
             ((wdn, 1, "LO", "VSS", "MID"), (2 * wdp, 1, "LO", "MX", "MID")),
             ((wdn, 1, "LO", "VSS", "LOB"), (wdp, 1, "LO", "VDD", "LOB"))]
    tier2 = [((wdn, 1, "LOB", "VSS", "LOD"), (wdp, 1, "LOB", "VDD", "LOD")),
             ((wdn, 1, "MID", "VSS", "MIDB"), (wdp, 1, "MID", "VDD", "MIDB")),
             ((wn, 1, "LOD", "VSS", "B"), (wr, 1, "HIB", "VREF", "B")),
             ((wc, ngc, "MID", "VCM", "B"), (wc, ngc, "MIDB", "VCM", "B"))]
    return tier1, tier2


# Tracks between the rows, from the NMOS side. Tier 2 takes the nets that rise from tier 1 nearest its
# PMOS side, and B, which leaves it for the channel, nearest its NMOS side.
TRACKS = (["HI", "LO", "HIB", "MID", "LOB"], ["B", "MID", "LOD", "MIDB", "HIB", "LOB"])
TRACK_PITCH = 0.46


class Tier:
    """Local frame: VSS rail at 0 to 0.6, NMOS row, tracks, PMOS row, VDD rail on top. A flipped tier
    is the mirror image about the horizontal through y0."""

    def __init__(self, y0, flip, tracks, height_n, height_p, supplies):
        self.y0, self.flip = y0, flip
        self.y_vcm_n = 1.0
        self.y_n = 1.5
        self.track = {net: self.y_n + height_n + 0.5 + i * TRACK_PITCH for i, net in enumerate(tracks)}
        self.y_p = max(self.track.values()) + 0.5
        self.p_top = self.y_p + height_p
        self.y_vcm_p = self.p_top + 0.45
        self.y_vref = self.y_vcm_p + TRACK_PITCH
        self.rail = (self.y_vref + 0.45) if supplies else (self.p_top + 0.7)
        self.top = self.rail + 0.6

    def y(self, local):
        return self.y0 - local if self.flip else self.y0 + local

    def box(self, name, x1, y1, x2, y2):
        box(name, x1, self.y(y1), x2, self.y(y2))

    def device(self, kind, w, ng, x, y):
        cell = pcell(kind, w=fmt(w), l="0.13u", ng=ng)
        place(cell, x, self.y(y), self.flip)

    def source_rail(self, kind, net):
        if net == "VSS":
            return 0.3
        if net == "VDD":
            return self.rail + 0.3
        if net == "VREF":
            return self.y_vref
        return self.y_vcm_n if kind == "nmos" else self.y_vcm_p


def draw_tier(tier, x0, cols, vias):
    """Draws a tier's columns from x0; records each track via in vias[net]; returns the right end."""
    x = x0
    previous_drain = None
    for n_dev, p_dev in cols:
        shapes = {"nmos": device(n_dev[0], n_dev[1]), "pmos": device(p_dev[0], p_dev[1])}
        width = max(shapes["nmos"][3], shapes["pmos"][3])
        drains = {}
        contacts = set()
        for kind, (w, ng, gate, source, drain) in (("nmos", n_dev), ("pmos", p_dev)):
            gates, sources, drain_x, _ = shapes[kind]
            row = tier.y_n if kind == "nmos" else tier.y_p
            height = max(w / ng, 0.3)
            edge = row + height if kind == "nmos" else row
            tier.device(kind, w, ng, x, row)
            # gate: poly out of the row to its track, jogged over the source side to a contact there
            t = tier.track[gate]
            tier.box("GatPoly", x + gates[0] - 0.065, edge, x + gates[0] + 0.065, t)
            if ng > 1:
                bridge = (edge + 0.1, edge + 0.28) if kind == "nmos" else (edge - 0.1, edge - 0.28)
                tier.box("GatPoly", x + gates[0] - 0.065, bridge[0], x + gates[-1] + 0.065, bridge[1])
            tier.box("GatPoly", x, t - 0.15, x + gates[0] + 0.065, t + 0.15)
            if gate not in contacts:
                contacts.add(gate)
                place(pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1), x + 0.15, tier.y(t))
                tier.box("Metal1", x + 0.15 - 0.22, t - 0.105, x + 0.15 + 0.22, t + 0.105)
                via(x + 0.15, tier.y(t), "Metal1", "Metal2")
                vias.setdefault(gate, []).append((x + 0.15, tier.y(t)))
            # sources: to a rail or a supply track, or MX across to the previous column's drain
            for s in sources:
                if source == "MX":
                    tier.box("Metal1", previous_drain - 0.08, row, x + s + 0.08, row + 0.3)
                    continue
                target = tier.source_rail(kind, source)
                tier.box("Metal1", x + s - 0.08, row + height / 2, x + s + 0.08, target)
                if source in ("VREF", "VCM"):
                    via(x + s, tier.y(target), "Metal1", "Metal2")
            drains[kind] = (drain, [x + d for d in drain_x], row + height / 2)
        # drains: into the gap to the drain net's track
        n_drain, n_xs, n_mid = drains["nmos"]
        p_drain, p_xs, p_mid = drains["pmos"]
        if p_drain == "MX":
            previous_drain = p_xs[0]
        for net, xs, mid in ((n_drain, n_xs, n_mid), (p_drain, p_xs, p_mid)):
            if net not in tier.track:
                continue
            t = tier.track[net]
            for xd in xs:
                tier.box("Metal1", xd - 0.08, mid, xd + 0.08, t)
        if n_drain in tier.track:
            t = tier.track[n_drain]
            xs = n_xs + (p_xs if p_drain == n_drain else [])
            tier.box("Metal1", min(xs) - 0.08, t - 0.105, max(xs) + 0.08, t + 0.105)
            via(n_xs[0], tier.y(t), "Metal1", "Metal2")
            vias.setdefault(n_drain, []).append((n_xs[0], tier.y(t)))
        x += width + 0.3
    return x


def tier_heights(index):
    heights_n, heights_p = [], []
    for bit in SIZES:
        for n_dev, p_dev in columns(bit)[index]:
            heights_n.append(max(n_dev[0] / n_dev[1], 0.3))
            heights_p.append(max(p_dev[0] / p_dev[1], 0.3))
    return max(heights_n), max(heights_p)


X_ROW = -0.8
tier1 = Tier(0.0, False, TRACKS[0], *tier_heights(0), supplies=False)
T1 = tier1.top
tier2 = Tier(0.0, True, TRACKS[1], *tier_heights(1), supplies=True)
tier2.y0 = T1 - 0.6 + tier2.top
Y_SW_TOP = tier2.y(0.0)

def bit_cell(bit, x):
    """Draws one bit's switches and drivers from x in both tiers; returns the cell's right end and the x of
    its output's riser."""
    tier1_cols, tier2_cols = columns(bit)
    vias1, vias2 = {}, {}
    x1 = draw_tier(tier1, x, tier1_cols, vias1)
    x2 = draw_tier(tier2, x, tier2_cols, vias2)
    # nets from tier 1 to tier 2 rise on Metal3 from their tier-1 drain via
    for net in ("HIB", "MID", "LOB"):
        xr, yr = max(vias1[net])
        y_land = tier2.y(tier2.track[net])
        via(xr, yr, "Metal2", "Metal3")
        via(xr, y_land, "Metal2", "Metal3")
        vwire("Metal3", xr, yr, y_land)
        vias2[net].append((xr, y_land))
    # inputs rise on Metal3 from the cell's foot
    for net in ("HI", "LO"):
        xr, yr = min(vias1[net]) if net == "HI" else max(vias1[net])
        via(xr, yr, "Metal2", "Metal3")
        vwire("Metal3", xr, -1.0, yr)
        label("Metal3", "%s%d" % (net, bit), xr, -0.9, xr - 0.1, -1.1, xr + 0.1, -0.7)
    # tracks: one Metal2 line a net, at least 1 um long
    for vias in (vias1, vias2):
        for net, points in vias.items():
            xs = [p[0] for p in points]
            xa, xb = min(xs), max(xs)
            if xb - xa < 1.0:
                xa, xb = (xa + xb) / 2 - 0.5, (xa + xb) / 2 + 0.5
            hwire("Metal2", xa, xb, points[0][1])
    # the bit's output: Metal3 out of tier 2 past the VSS rail, then Metal4 up into the channel
    xb_out, yb_out = vias2["B"][-1]
    via(xb_out, yb_out, "Metal2", "Metal3")
    vwire("Metal3", xb_out, yb_out, Y_SW_TOP + 0.5)
    via(xb_out, Y_SW_TOP + 0.5, "Metal3", "Metal4")
    return max(x1, x2), xb_out


risers = {}
x = 0.3
for bit in range(8, -1, -1):
    x, risers["B%d" % bit] = bit_cell(bit, x)
X_CELLS = x

# rails and supply tracks along the row, with substrate and well ties
X_ROW_END = X_RIGHT
box("Metal1", X_ROW, 0.0, X_ROW_END, 0.6)
box("Metal1", X_ROW, T1 - 0.6, X_ROW_END, T1)
box("Metal1", X_ROW, Y_SW_TOP - 0.6, X_ROW_END, Y_SW_TOP)
for local in (tier2.y_vcm_n, tier2.y_vcm_p, tier2.y_vref):
    tier2.box("Metal2", X_ROW, local - 0.1, X_ROW_END, local + 0.1)
xt = X_ROW + 0.4
while xt < X_ROW_END - 1.0:
    for y in (0.3, Y_SW_TOP - 0.3):
        place(pcell("ptap1"), xt - 0.39, y - 0.39)
    place(pcell("ntap1", w="1u", l="0.78u"), xt - 0.5, T1 - 0.69)
    xt += 3.0
y_nwell = (tier1.y_p - 0.4, tier2.y(tier2.y_p) + 0.4)
box("NWell", X_ROW, y_nwell[0], X_ROW_END, y_nwell[1])
for tier in (tier1, tier2):
    tier.box("pSD", X_ROW, tier.y_p - 0.3, X_CELLS, tier.p_top + 0.3)

# supply links at the row's right end, and the ports
X_LINK = X_ROW_END - 0.5
for y in (0.3, Y_SW_TOP - 0.3):
    via(X_LINK, y, "Metal1", "Metal3", {"Metal2": SQUARE})
vwire("Metal3", X_LINK, 0.3, Y_SW_TOP - 0.3)
X_VCM_LINK = X_ROW_END - 1.3
for y in (tier2.y(tier2.y_vcm_n), tier2.y(tier2.y_vcm_p)):
    via(X_VCM_LINK, y, "Metal2", "Metal3")
vwire("Metal3", X_VCM_LINK, tier2.y(tier2.y_vcm_n), tier2.y(tier2.y_vcm_p))
label("Metal1", "VSS", X_ROW_END - 0.3, Y_SW_TOP - 0.3, X_ROW_END - 0.6, Y_SW_TOP - 0.6, X_ROW_END, Y_SW_TOP)
label("Metal1", "VDD", X_ROW_END - 0.3, T1 - 0.3, X_ROW_END - 0.6, T1 - 0.6, X_ROW_END, T1)
for name, y in (("VREF", tier2.y(tier2.y_vref)), ("VCM", tier2.y(tier2.y_vcm_n))):
    label("Metal2", name, X_ROW_END - 0.3, y, X_ROW_END - 0.6, y - 0.1, X_ROW_END, y + 0.1)

# ---- channel: one Metal3 line a bit (and VCM) between the switch row and the array ----
# The column buses drop onto the lines from above on Metal2, the switches' outputs rise to them on Metal4.
LINES = ["VCM"] + ["B%d" % bit for bit in range(9)]
Y_LINE = {net: Y_SW_TOP + 1.2 + 0.6 * i for i, net in enumerate(LINES)}
X_VCM_RISER = -0.3
risers["VCM"] = X_VCM_RISER
via(X_VCM_RISER, tier2.y(tier2.y_vcm_n), "Metal2", "Metal4", {"Metal3": SQUARE})
ends = {net: [risers[net]] for net in LINES}
for (net, xb), ys in taps.items():
    vwire("Metal2", xb, max(ys), Y_LINE[net])
    via(xb, Y_LINE[net], "Metal2", "Metal3")
    ends[net].append(xb)
for net in LINES:
    y = Y_LINE[net]
    hwire("Metal3", min(ends[net]), max(ends[net]), y, 0.3)
    via(risers[net], y, "Metal3", "Metal4")
    vwire("Metal4", risers[net], tier2.y(tier2.y_vcm_n) if net == "VCM" else Y_SW_TOP + 0.5, y)

# the ring's VSS down to the switch row's VSS rail on Metal4, from the bottom right ring unit
X_STRAP = mim_x(COLUMNS) + BUS
via(X_STRAP, mim_y(-1) + 0.6, "Metal4", "Metal5")
vwire("Metal4", X_STRAP, Y_SW_TOP - 0.3, mim_y(-1) + 0.6)
via(X_STRAP, Y_SW_TOP - 0.3, "Metal1", "Metal4", {"Metal2": SQUARE, "Metal3": SQUARE})

assert max(Y_LINE.values()) + 0.15 + 0.5 < mim_y(-1) - 0.6, "channel overlaps the ring"
assert X_CELLS < X_ROW_END, "switch row longer than the array"

write(GDS)
picture(GDS, PNG, 800, 700)
