"""What the layout scripts share: the kit's PCells in klayout.db, the drawing layers, boxes, wires, vias, labels,
the GDS and the picture. A script calls begin(CELL) once, then draws into that cell."""

import os
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK_PYTHON = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import klayout.lay as lay  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
MIM_LAYERS = {36, 129}          # MIM and Vmim, which the cmim PCell draws

layout = None
top = None
PCELLS = {}


def begin(cell):
    """A new layout in um at a 1 nm grid whose top cell is `cell`; returns (layout, top)."""
    global layout, top
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    PCELLS.clear()
    return layout, top


def layer(name, datatype=None):
    number, kind = LAYERS[name]
    return layout.layer(number, kind if datatype is None else datatype)


def um(value):
    return int(round(value * 1000))


def fmt(value):
    """A length in um as the kit's PCells take it: '0.6u'."""
    return ("%.3f" % value).rstrip("0").rstrip(".") + "u"


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def hwire(name, x1, x2, y, width=0.2):
    """Horizontal wire whose ends cover a via pad at each end."""
    box(name, min(x1, x2) - 0.145, y - width / 2, max(x1, x2) + 0.145, y + width / 2)


def vwire(name, x, y1, y2, width=0.2):
    box(name, x - width / 2, min(y1, y2) - 0.1, x + width / 2, max(y1, y2) + 0.1)


def pcell(name, **params):
    """One cell of the kit's PCell `name` for each set of parameters (the kit's PCells are made one at a time)."""
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = layout.create_cell(name, "SG13_dev", params)
    return PCELLS[key]


def place(cell, x, y, mirror=False):
    trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, um(x), um(y))
    top.insert(db.CellInstArray(cell.cell_index(), trans))


def via(x, y, low, high, pad=None):
    """Via stack from low to high metal; pad maps a layer that needs a minimum-area island to its size."""
    place(pcell("via_stack", b_layer=low, t_layer=high, vn_columns=1, vn_rows=1), x, y)
    for name, (w, h) in (pad or {}).items():
        box(name, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def label(name, text, x, y, x1, y1, x2, y2):
    """A port: its pin box and its text on the metal's pin and text datatypes."""
    number, _ = LAYERS[name]
    top.shapes(layout.layer(number, 2)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    top.shapes(layout.layer(number, 25)).insert(db.Text(text, db.Trans(um(x), um(y))))


def gate_gap(w):
    """Space from a contact to the gate; the kit's PCell widens it for fingers under 0.3 um."""
    return 0.11 if w >= 0.3 - 1e-9 else 0.14


def write(gds):
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    layout.write(gds)
    print("wrote %s: %.2f x %.2f um" % (gds, top.dbbox().width(), top.dbbox().height()))


def picture(gds, png, width, height):
    """The drawing layers of the written GDS in the kit's colours, on white."""
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    shown = {number for number, _ in LAYERS.values()} | MIM_LAYERS
    for props in view.each_layer():
        props.visible = props.source_layer in shown and props.source_datatype == 0
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)
    print("wrote %s" % png)
