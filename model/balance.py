"""Capacitance of sar_comp's two VCDC branch nodes in the netlist simulated, and their difference.

    C(node) = sum of the capacitor elements with one end on the node
    c_xp_minus_xn_ff = C(XP) - C(XN)

Capacitor elements are C elements (an extraction's parasitic and coupling capacitors) and the kit's cap_cmim.
A coupling capacitor counts in full on each node that it touches, so one across XP and XN counts on both; one
with both ends on the same node counts nothing. A cap_cmim is cap_carea per um^2 of area plus 40 aF/um of
perimeter, as the kit's model has it, with cap_carea of the corner that signoff's header loads (1.5 fF/um^2 at
typical) and no temperature term. Device capacitances (gates, junctions) live in the models and are not counted.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from . import BRANCH_NETS, COMPARATOR
from .netlist import NetlistError, find_net, flatten, number, read

MIM_AREA_TYPICAL_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 40e-18
# kit capacitors that this reading can't size: one on a branch node fails the bench
UNSIZED_CAPACITORS = frozenset({"cap_rfcmim", "cparasitic", "sg13_hv_svaricap"})


def product(text):
    """A product or quotient of plain numbers, as the kit writes its corner factors (1.1*1.5E-15)."""
    parts = re.split(r"\s*([*/])\s*", text.strip())
    try:
        result = float(parts[0])
        for operator, operand in zip(parts[1::2], parts[2::2]):
            result = result * float(operand) if operator == "*" else result / float(operand)
    except (ValueError, ZeroDivisionError):
        raise NetlistError(f"{text!r} is no product of numbers") from None
    return result


def mim_area_capacitance(header):
    """cap_carea in F/um^2 of the cornerCAP.lib section that the header loads."""
    path = Path(header)
    if not path.is_file():
        raise NetlistError(f"no header at {path}")
    line = re.search(r"(?im)^\s*\.lib\s+[\"']?(\S*?cornerCAP\.lib)[\"']?\s+(\w+)\s*$", path.read_text(errors="replace"))
    if not line:
        raise NetlistError(f"{path} loads no section of cornerCAP.lib")
    library = path.parent / line[1]
    if not library.is_file():
        raise NetlistError(f"no file {library}")
    section = re.search(rf"(?ims)^\.lib\s+{re.escape(line[2])}\s*$(.*?)^\.endl", library.read_text(errors="replace"))
    if not section:
        raise NetlistError(f"{library} has no section {line[2]}")
    value = re.search(r"(?im)^\s*\.param\s+cap_carea\s*=\s*(.+?)\s*$", section[1])
    if not value:
        raise NetlistError(f"section {line[2]} of {library} sets no cap_carea")
    farad = product(value[1])
    if not 0 < farad < 1e-13:
        raise NetlistError(f"cap_carea = {value[1]} is no area capacitance in F/um^2")
    return farad


def mim_farad(element, area_farad=MIM_AREA_TYPICAL_F_PER_UM2):
    width, length = element.param("w"), element.param("l")
    if width is None or length is None:
        raise NetlistError(f"{element.name}: a cap_cmim needs w and l")
    width_um, length_um = number(width) * 1e6, number(length) * 1e6
    # a side outside 0.1 um to 1 mm is a unit slip (a scaled netlist's w=5 read as 5 m), not a capacitor
    if not (0.1 <= width_um <= 1000 and 0.1 <= length_um <= 1000):
        raise NetlistError(f"{element.name}: a cap_cmim of {width} by {length}")
    multiplier = number(element.param("m", "1"))
    return multiplier * (area_farad * width_um * length_um + MIM_PERIMETER_F_PER_UM * 2 * (width_um + length_um))


def capacitor_farad(leaf, area_farad=MIM_AREA_TYPICAL_F_PER_UM2):
    """The capacitance of a capacitor element, or None for any other element."""
    element = leaf.element
    if element.kind == "c":
        text = element.value or element.param("c") or element.param("capacitance")
        if not text or element.model:
            raise NetlistError(f"{leaf.path}: a capacitor without a plain value")
        return number(text.split()[0])
    if element.kind == "x" and element.model == "cap_cmim":
        return mim_farad(element, area_farad)
    if element.kind == "x" and element.model in UNSIZED_CAPACITORS:
        raise NetlistError(f"{leaf.path}: a {element.model} can't be sized here")
    return None


def node_capacitance(leaves, net, area_farad=MIM_AREA_TYPICAL_F_PER_UM2):
    total = 0.0
    for leaf in leaves:
        if net not in leaf.nodes[:2]:
            continue
        farad = capacitor_farad(leaf, area_farad)
        if farad is not None and leaf.nodes[0] != leaf.nodes[1]:
            total += farad
    return total


def branch_capacitance(path, area_farad=MIM_AREA_TYPICAL_F_PER_UM2):
    """(C(XP), C(XN)) in F of sar_comp in the netlist at path."""
    leaves = flatten(read(path), COMPARATOR)
    found = []
    for branch in BRANCH_NETS:
        net = find_net(leaves, branch)
        if net is None:
            raise NetlistError(f"{COMPARATOR} has no branch node {branch}")
        found.append(node_capacitance(leaves, net, area_farad))
    return tuple(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", nargs="?", help="default: $SIGNOFF_NETLIST")
    parser.add_argument("--header", help="the corner's model header (default: $SIGNOFF_HEADER)")
    args = parser.parse_args(argv)
    path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    if not path or not header:
        print("error: balance: give a netlist and a header, or run it as a signoff bench", file=sys.stderr)
        return 2
    try:
        c_xp, c_xn = branch_capacitance(path, mim_area_capacitance(header))
    except NetlistError as error:
        print(f"error: balance: {error}", file=sys.stderr)
        return 2
    print(f"c_xp_ff = {c_xp * 1e15:.4f}")
    print(f"c_xn_ff = {c_xn * 1e15:.4f}")
    print(f"c_xp_minus_xn_ff = {(c_xp - c_xn) * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
