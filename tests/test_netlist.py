"""Known answers for the SPICE reader (model.netlist) on hierarchical and flat netlists."""

from pathlib import Path

import pytest

from model.netlist import NetlistError, find_net, flatten, number, parse, read

CASES = Path(__file__).parent / "cases"


def test_numbers_take_spice_scales_and_ignore_units():
    assert number("1.5f") == pytest.approx(1.5e-15)
    assert number("0.35fF") == pytest.approx(0.35e-15)
    assert number("10Meg") == pytest.approx(1e7)
    assert number("2e-15") == pytest.approx(2e-15)
    assert number("3m") == pytest.approx(3e-3)
    with pytest.raises(NetlistError):
        number("{cw}")


def test_hierarchy_is_flattened_with_ngspice_paths_and_nets():
    leaves = {leaf.path: leaf for leaf in flatten(read(CASES / "comp_hierarchy.sp"), "sar_comp")}
    pair = leaves["x1.xpair.xa"]
    assert pair.model == "sg13_lv_nmos"
    assert pair.nodes == ("x1.xp", "inp", "x1.s", "vss")
    assert pair.element.param("ng") == "2"          # from its continuation line
    assert leaves["x1.xpair.xb"].nodes[:2] == ("x1.xn", "inn")
    assert leaves["x2.xq"].nodes == ("cmp", "x2.qlb", "vss", "vss")
    assert leaves["x1.cw_xn"].nodes == ("vss", "x1.xn")
    assert leaves["x1.cw_xn"].element.value == "1.5f"
    assert "xck" in leaves and "x1" not in leaves


def test_flat_extraction_keeps_its_names():
    library = read(CASES / "comp_extracted.sp")
    assert library["sar_comp"].ports == ("inp", "inn", "ck", "cmp", "vdd", "vss")
    leaves = {leaf.path: leaf for leaf in flatten(library, "sar_comp")}
    assert leaves["x7"].nodes == ("x1_s", "inp", "x1_xp", "vss")
    assert leaves["x7"].element.param("w") == "2.5u"
    assert len(flatten(library, "sg13g2_inv_1")) == 2


def test_a_branch_node_is_found_in_either_form():
    hierarchy = flatten(read(CASES / "comp_hierarchy.sp"), "sar_comp")
    extracted = flatten(read(CASES / "comp_extracted.sp"), "sar_comp")
    assert find_net(hierarchy, "x1.xp") == "x1.xp"
    assert find_net(extracted, "x1.XP") == "x1_xp"
    assert find_net(extracted, "x1.xq") is None


def test_both_forms_of_one_net_are_refused():
    library = parse(".subckt c A\nc1 x1_xp A 1f\nx1 A q\n.ends\n.subckt q N\nc1 N xp 1f\n.ends\n")
    with pytest.raises(NetlistError):
        find_net(flatten(library, "c"), "x1.xp")


def test_a_missing_subcircuit_fails():
    with pytest.raises(NetlistError, match="sar_vcdc"):
        flatten(read(CASES / "comp_missing.sp"), "sar_comp")


def test_a_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(NetlistError):
        flatten(read(CASES / "comp_extracted.sp"), "sar_vcdc")
    with pytest.raises(NetlistError):
        read(tmp_path / "none.spice")


def test_a_garbled_parameter_fails():
    with pytest.raises(NetlistError, match="comp_garbled.sp 4"):
        read(CASES / "comp_garbled.sp")


@pytest.mark.parametrize("text", [
    "+ w=1u\n.subckt c A\n.ends\n",                           # a continuation with nothing before it
    ".subckt c A\nc1 A 0 {cw\n.ends\n",                      # an open brace
    ".subckt c A\nc1 A 0 1f\n",                              # no .ends
    ".ends c\n",                                             # no .subckt
    ".subckt c A\n.subckt d B\n.ends\n.ends\n",              # nested
    ".subckt c A\n.ends d\n",                                # closes another
    ".subckt c A\nm1 A A 0 nch w=1u\n.ends\n",               # a MOS with three nodes
    ".subckt c A\n5 A 0 1f\n.ends\n",                        # no element name
    ".subckt c A\nx1 A 0 w=1u inv\n.ends\n",                 # a node after the parameters
    ".subckt c A\n.ends\n.subckt c B\n.ends\n",              # defined twice
])
def test_garbled_text_fails(text):
    with pytest.raises(NetlistError):
        parse(text)


def test_port_count_and_recursion_are_checked():
    with pytest.raises(NetlistError, match="ports"):
        flatten(parse(".subckt c A\nx1 A 0 d\n.ends\n.subckt d P\n.ends\n"), "c")
    with pytest.raises(NetlistError, match="itself"):
        flatten(parse(".subckt c A\nx1 A c\n.ends\n"), "c")


def test_comments_and_control_blocks_are_skipped():
    library = parse("* title\n.subckt c A B\nr1 A B 1k $ a load\n* note\n+ \n.ends\n.control\nlet x = 1\n.endc\n")
    (leaf,) = flatten(library, "c")
    assert leaf.nodes == ("a", "b") and leaf.element.value == "1k"


def test_an_include_is_read_from_the_including_file_folder(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "top.spice").write_text('* cells\n.include "../extracted/sar_comp.spice"\n')
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "sar_comp.spice").write_text((CASES / "comp_extracted.sp").read_text())
    library = read(tmp_path / "cells" / "top.spice")
    assert len(flatten(library, "sar_comp")) == 22


def test_an_include_that_cant_be_followed_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".include missing.spice\n")
    with pytest.raises(NetlistError, match="missing.spice"):
        read(tmp_path / "top.spice")
    with pytest.raises(NetlistError):
        parse(".include cells.spice\n")
    (tmp_path / "loop.spice").write_text(".include loop.spice\n")
    with pytest.raises(NetlistError, match="itself"):
        read(tmp_path / "loop.spice")
