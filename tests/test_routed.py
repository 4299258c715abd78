"""Known answers for the reader of the routed netlist and its SPEF (model.routed) on a small design."""

import importlib.util
from pathlib import Path

import pytest

from model import routed
from model.routed import RoutedError

CASES = Path(__file__).parent / "cases" / "routed"
VERILOG = (CASES / "tiny.v").read_text()
_generator = importlib.util.spec_from_file_location("tiny_spef", CASES / "tiny_spef.py")
tiny_spef = importlib.util.module_from_spec(_generator)
_generator.loader.exec_module(tiny_spef)
SPEF = tiny_spef.text()
CELLS = (CASES / "cells.spice").read_text()


def design():
    return routed.read_verilog(VERILOG)


def test_ports_bit_by_bit_in_their_order_and_escaped_names_bare():
    found = design()
    assert found.name == "tiny"
    assert found.ports == [("clk", "input"), ("q", "output"), ("y", "output"), ("d[1]", "input"), ("d[0]", "input")]
    flop = next(inst for inst in found.instances if inst.cell == "sg13g2_dfrbpq_1")
    assert flop.name == "ff$_DFF_NN0_"
    assert flop.pins == {"RESET_B": "n1", "D": "d[0]", "Q": "ff$q", "CLK": "clkn"}
    assert next(inst for inst in found.instances if inst.name == "clkload0").pins == {"A": "clkb"}


def test_spef_sums_ground_capacitance_and_keeps_each_coupling_once():
    found = routed.read_spef(SPEF, design())
    assert found.ground["clkb"] == pytest.approx(2.5e-15)
    assert found.ground["clkn"] == pytest.approx(2.0e-15)
    assert found.ground["ff$q"] == pytest.approx(2.0e-15)
    assert found.coupling == {("clkb", "clkn"): pytest.approx(0.5e-15)}
    assert found.totals["clkb"] == pytest.approx(3.0e-15)


def test_spef_capacitance_unit_is_applied():
    found = routed.read_spef(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"), design())
    assert found.ground["clkb"] == pytest.approx(2.5e-18)


@pytest.mark.parametrize("old, new", [
    ("*D_NET *1 0.003", "*D_NET *1 0.004"),                   # total and parts disagree
    ("3 *5:A *2:1 0.0005", "3 *5:B *2:1 0.0005"),             # a pin that is not connected
    ("2 *1:1 0.0015", "2 *7:1 0.0015"),                       # an inner node of no net
    ("*C_UNIT 1 PF", "*C_UNIT 1 KF"),                         # unknown unit
    ("3 *2:1 *5:A 0.0005", "3 *2:1 *5:A 0.0007"),             # one coupling, two values
    ("1 *6:Q 0.0008", "1 *6:Q 0.0008 extra"),                 # unread line
    ("*D_NET q 0.0003", "*D_NET r 0.0003"),                   # a net that the Verilog lacks
    ("*D_NET n1 0.0002\n", "*D_NET *2 0.0002\n"),             # n1 left unextracted (and *2 given twice)
])
def test_garbled_spef_fails(old, new):
    assert old in SPEF
    with pytest.raises(RoutedError):
        routed.read_spef(SPEF.replace(old, new), design())


def test_an_unextracted_net_fails():
    text = SPEF.split("*D_NET n1")[0]
    with pytest.raises(RoutedError, match="n1"):
        routed.read_spef(text, design())


@pytest.mark.parametrize("old, new", [
    (" wire n1;\n", ""),                                      # undeclared net
    (" wire n1;\n", " wire n1;\n assign q = y;\n"),           # not a netlist of cells
    (" wire n1;\n", " wire n1;\n wire \\d[0] ;\n"),           # an escaped name that clashes with a bus bit
    ("endmodule", ""),                                        # ends early
    (".A(clk));", ".A(clk);"),                                # unbalanced
])
def test_garbled_verilog_fails(old, new):
    assert old in VERILOG
    with pytest.raises(RoutedError):
        routed.read_verilog(VERILOG.replace(old, new))


def test_power_groups_follow_the_clock_network():
    assert routed.power_groups(design()) == {
        "clkbuf_0": "clock", "clkinv": "clock", "clkload0": "clock", "ff$_DFF_NN0_": "sequential",
        "g1": "combinational", "out": "combinational", "tie": "combinational"}


def test_an_inverter_off_the_clock_network_is_combinational():
    text = VERILOG.replace(" sg13g2_tiehi tie", " sg13g2_inv_1 side (.A(\\ff$q ),\n    .Y(n1));\n sg13g2_tiehi tie")
    text = text.replace("(.L_HI(n1))", "()")
    assert routed.power_groups(routed.read_verilog(text))["side"] == "combinational"


def test_spice_subcircuit_in_the_cells_port_order():
    text, ports = routed.spice_subcircuit(design(), routed.read_spef(SPEF, design()), CELLS, name="tiny")
    lines = text.splitlines()
    assert ports == ["clk", "q", "y", "d_1_", "d_0_", "vdd_clock", "vdd_sequential", "vdd_combinational", "vss"]
    assert lines[0] == ".subckt tiny " + " ".join(ports)
    assert "x3 ff_q clkn d_0_ n1 vdd_sequential vss sg13g2_dfrbpq_1" in lines
    assert "x2 nc_0 clkb vdd_clock vss sg13g2_inv_1" in lines          # the clock load's open output
    assert "x4 y ff_q d_1_ vdd_combinational vss sg13g2_nand2_1" in lines
    assert "cc0 clkb clkn 5e-16" in lines
    ground = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("cg")}
    assert ground["clkb"] == pytest.approx(2.5e-15) and ground["n1"] == pytest.approx(0.2e-15)
    assert lines[-1] == ".ends tiny"


def test_a_cell_without_spice_or_a_pin_that_it_lacks_fails():
    parasitics = routed.read_spef(SPEF, design())
    with pytest.raises(RoutedError, match="sg13g2_tiehi"):
        routed.spice_subcircuit(design(), parasitics, CELLS.replace(".subckt sg13g2_tiehi L_HI VDD VSS\n.ends\n", ""))
    with pytest.raises(RoutedError, match="reset_b"):
        routed.spice_subcircuit(design(), parasitics, CELLS.replace("Q CLK D RESET_B", "Q CLK D RB"))


def test_two_nets_of_one_spice_name_fail():
    text = VERILOG.replace(" wire n1;\n", " wire n1;\n wire ff_q;\n").replace(".B(d[1]));", ".B(ff_q));")
    with pytest.raises(RoutedError, match="SPICE name"):
        routed.spice_subcircuit(routed.read_verilog(text), routed.Parasitics({}, {}, {}), CELLS)
