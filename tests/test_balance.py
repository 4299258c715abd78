"""Known answers for the branch-capacitance bench (model.balance)."""

from pathlib import Path

import pytest

from model import balance
from model.netlist import NetlistError

CASES = Path(__file__).parent / "cases"
TYPICAL = str(CASES / "header_typ.spice")
MIM_3X3_FF = 1.5 * 9 + 0.040 * 12         # 13.98 fF
MIM_5X5_FF = 1.5 * 25 + 0.040 * 20        # 38.30 fF


def comp(body):
    return f".subckt sar_comp INP INN CK CMP VDD VSS\n{body}\n.ends\n"


def test_hierarchy_sums_mim_wire_and_coupling():
    c_xp, c_xn = balance.branch_capacitance(CASES / "comp_hierarchy.sp")
    assert c_xp * 1e15 == pytest.approx(MIM_3X3_FF + 1.0 + 0.25, abs=1e-9)
    assert c_xn * 1e15 == pytest.approx(MIM_3X3_FF + 1.5 + 0.25, abs=1e-9)


def test_extraction_sums_parasitics_in_either_node_order():
    c_xp, c_xn = balance.branch_capacitance(CASES / "comp_extracted.sp")
    assert c_xp * 1e15 == pytest.approx(MIM_5X5_FF + 1.2 + 0.1, abs=1e-9)
    assert c_xn * 1e15 == pytest.approx(MIM_5X5_FF + 0.75 + 0.1 + 0.2, abs=1e-9)


def test_the_difference_keeps_its_sign_both_ways(tmp_path, capsys):
    cases = {"xp_more": comp("c0 x1_xp VSS 3f\nc1 VSS x1_xn 1f"), "xn_more": comp("c0 VSS x1_xp 1f\nc1 x1_xn VSS 3f")}
    printed = {}
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        assert balance.main([str(tmp_path / name), "--header", TYPICAL]) == 0
        printed[name] = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["xp_more"]["c_xp_minus_xn_ff"]) == pytest.approx(2.0)
    assert float(printed["xn_more"]["c_xp_minus_xn_ff"]) == pytest.approx(-2.0)
    assert float(printed["xp_more"]["c_xp_ff"]) == pytest.approx(3.0)


def test_coupling_counts_once_on_each_node_and_a_self_loop_not_at_all(tmp_path):
    (tmp_path / "n").write_text(comp("c0 x1_xp x1_xn 0.4f\nc1 x1_xp x1_xp 5f\nc2 x1_xn VSS 1f\nc3 x1_xp x1_s 0.3f"))
    c_xp, c_xn = balance.branch_capacitance(tmp_path / "n")
    assert c_xp * 1e15 == pytest.approx(0.7) and c_xn * 1e15 == pytest.approx(1.4)


def test_mim_multiplier_and_parameter_capacitor(tmp_path):
    (tmp_path / "n").write_text(comp("x0 x1_xp VSS cap_cmim w=3u l=3u m=2\nc1 x1_xn VSS c=2f"))
    c_xp, c_xn = balance.branch_capacitance(tmp_path / "n")
    assert c_xp * 1e15 == pytest.approx(2 * MIM_3X3_FF) and c_xn * 1e15 == pytest.approx(2.0)


@pytest.mark.parametrize("body", [
    "c0 x1_xp VSS {cw}\nc1 x1_xn VSS 1f",                    # a value that can't be read
    "x0 x1_xp VSS cap_cmim w=3u\nc1 x1_xn VSS 1f",           # a MIM without its length
    "x0 x1_xp VSS cap_cmim w=3 l=3\nc1 x1_xn VSS 1f",          # a MIM in scaled units
    "x0 x1_xp VSS VSS cap_rfcmim w=9u l=9u\nc1 x1_xn VSS 1f",  # a capacitor this reading can't size
    "c0 x1_xp VSS 1f",                                      # no XN
])
def test_unreadable_or_missing_branches_fail(tmp_path, body):
    (tmp_path / "n").write_text(comp(body))
    with pytest.raises(NetlistError):
        balance.branch_capacitance(tmp_path / "n")
    assert balance.main([str(tmp_path / "n"), "--header", TYPICAL]) != 0


def test_missing_netlist_cell_or_text_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", TYPICAL)
    assert balance.main([]) != 0
    assert balance.main([str(tmp_path / "none.spice")]) != 0
    (tmp_path / "other").write_text(".subckt sar_sw A\nc0 A 0 1f\n.ends\n")
    assert balance.main([str(tmp_path / "other")]) != 0
    assert balance.main([str(CASES / "comp_garbled.sp")]) != 0
    assert balance.main([str(CASES / "comp_missing.sp")]) != 0
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "comp_extracted.sp"))
    assert balance.main([]) == 0


def test_mim_takes_the_corner_that_the_header_loads(capsys):
    assert balance.mim_area_capacitance(CASES / "header_wcs.spice") == pytest.approx(1.65e-15)
    assert balance.mim_area_capacitance(TYPICAL) == pytest.approx(1.5e-15)
    assert balance.main([str(CASES / "comp_extracted.sp"), "--header", str(CASES / "header_wcs.spice")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    mim_wcs_ff = 1.1 * 1.5 * 25 + 0.040 * 20          # the perimeter term has no corner
    assert float(printed["c_xp_ff"]) == pytest.approx(mim_wcs_ff + 1.2 + 0.1, abs=1e-4)
    assert float(printed["c_xn_ff"]) == pytest.approx(mim_wcs_ff + 0.75 + 0.1 + 0.2, abs=1e-4)


@pytest.mark.parametrize("header", [
    "* no capacitor corner\n.lib cornerMOSlv.lib mos_tt\n",
    ".lib cornerCAP.lib cap_bcs\n",                        # no such section
    ".lib cornerCAP.lib cap_stat\n",                       # a value that is no number
    ".lib missing/cornerCAP.lib cap_typ\n",
])
def test_a_header_without_a_readable_capacitor_corner_fails(tmp_path, monkeypatch, header):
    (tmp_path / "cornerCAP.lib").write_text((CASES / "cornerCAP.lib").read_text())
    (tmp_path / "header.spice").write_text(header)
    with pytest.raises(NetlistError):
        balance.mim_area_capacitance(tmp_path / "header.spice")
    assert balance.main([str(CASES / "comp_extracted.sp"), "--header", str(tmp_path / "header.spice")]) != 0
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert balance.main([str(CASES / "comp_extracted.sp")]) != 0
    assert balance.main([str(CASES / "comp_extracted.sp"), "--header", str(tmp_path / "none.spice")]) != 0
