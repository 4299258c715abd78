"""Capacitance of sar_comp's two VCDC branch nodes in the netlist simulated, and their difference.

    C(node) = sum of the capacitor elements with one end on the node
    c_xp_minus_xn_ff = C(XP) - C(XN)

Capacitor elements are C elements (an extraction's parasitic and coupling capacitors) and the kit's cap_cmim.
A coupling capacitor counts in full on each node that it touches, so one across XP and XN counts on both; one
with both ends on the same node counts nothing. A cap_cmim is 1.5 fF/um^2 of area plus 40 aF/um of perimeter,
the kit's typical figures. Device capacitances (gates, junctions) live in the models and are not counted.
"""

import argparse
import os
import sys

from . import BRANCH_NETS, COMPARATOR
from .netlist import NetlistError, find_net, flatten, number, read

MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 40e-18
# kit capacitors that this reading can't size: one on a branch node fails the bench
UNSIZED_CAPACITORS = frozenset({"cap_rfcmim", "cparasitic", "sg13_hv_svaricap"})


def mim_farad(element):
    width, length = element.param("w"), element.param("l")
    if width is None or length is None:
        raise NetlistError(f"{element.name}: a cap_cmim needs w and l")
    width_um, length_um = number(width) * 1e6, number(length) * 1e6
    if width_um <= 0 or length_um <= 0:
        raise NetlistError(f"{element.name}: a cap_cmim of {width} by {length}")
    multiplier = number(element.param("m", "1"))
    return multiplier * (MIM_AREA_F_PER_UM2 * width_um * length_um + MIM_PERIMETER_F_PER_UM * 2 * (width_um + length_um))


def capacitor_farad(leaf):
    """The capacitance of a capacitor element, or None for any other element."""
    element = leaf.element
    if element.kind == "c":
        text = element.value or element.param("c") or element.param("capacitance")
        if not text or element.model:
            raise NetlistError(f"{leaf.path}: a capacitor without a plain value")
        return number(text.split()[0])
    if element.kind == "x" and element.model == "cap_cmim":
        return mim_farad(element)
    if element.kind == "x" and element.model in UNSIZED_CAPACITORS:
        raise NetlistError(f"{leaf.path}: a {element.model} can't be sized here")
    return None


def node_capacitance(leaves, net):
    total = 0.0
    for leaf in leaves:
        if net not in leaf.nodes[:2]:
            continue
        farad = capacitor_farad(leaf)
        if farad is not None and leaf.nodes[0] != leaf.nodes[1]:
            total += farad
    return total


def branch_capacitance(path):
    """(C(XP), C(XN)) in F of sar_comp in the netlist at path."""
    leaves = flatten(read(path), COMPARATOR)
    found = []
    for branch in BRANCH_NETS:
        net = find_net(leaves, branch)
        if net is None:
            raise NetlistError(f"{COMPARATOR} has no branch node {branch}")
        found.append(node_capacitance(leaves, net))
    return tuple(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", nargs="?", help="default: $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)
    path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("error: balance: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        c_xp, c_xn = branch_capacitance(path)
    except NetlistError as error:
        print(f"error: balance: {error}", file=sys.stderr)
        return 2
    print(f"c_xp_ff = {c_xp * 1e15:.4f}")
    print(f"c_xn_ff = {c_xn * 1e15:.4f}")
    print(f"c_xp_minus_xn_ff = {(c_xp - c_xn) * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
