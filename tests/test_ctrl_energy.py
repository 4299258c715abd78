"""Known answers for the readings of the controller's energy bench (model.ctrl_energy)."""

import pytest

from model import ctrl_energy, routed
from model.spice import BenchError

STIMULUS = """0.000 1 0 0 0
208.333 0 0 0 0
400.000 0 1 0 0
416.666 1 1 0 1
"""


def test_waveforms_hold_each_level_and_ramp_each_change():
    pwl = ctrl_energy.waveforms(STIMULUS, 1.2)
    assert pwl["clk"] == "0.0000n 1.2 208.3330n 1.2 208.3830n 0 416.6660n 0 416.7160n 1.2"
    assert pwl["rst_n"] == "0.0000n 0 400.0000n 0 400.0500n 1.2"
    assert pwl["test"] == "0.0000n 0"
    assert pwl["cmp"] == "0.0000n 0 416.6660n 0 416.7160n 1.2"


@pytest.mark.parametrize("text", ["", "0.000 1 0 0\n", "0.000 1 0 0 x\n", "zero 1 0 0 0\n"])
def test_waveforms_fail_on_a_garbled_stimulus(text):
    with pytest.raises(BenchError):
        ctrl_energy.waveforms(text, 1.2)


def readings(code, vdd=1.2, reading=1, low=0.002, high=None):
    high = vdd - 0.003 if high is None else high
    return {f"dout_{reading}_{bit}": high if code >> bit & 1 else low for bit in range(10)}


@pytest.mark.parametrize("value", [0, 1, 512, 682, 1023])
def test_code_from_the_output_levels(value):
    assert ctrl_energy.code(readings(value), 1, 1.2) == value


def test_code_fails_on_a_level_between_the_rails_or_a_missing_bit():
    found = readings(682)
    found["dout_1_3"] = 0.6
    with pytest.raises(BenchError):
        ctrl_energy.code(found, 1, 1.2)
    with pytest.raises(BenchError):
        ctrl_energy.code(readings(682), 2, 1.2)


def test_supply_energy_a_conversion_from_the_delivered_charge():
    found = {"charge_clock": -3e-11, "charge_sequential": -1.5e-11, "charge_combinational": -6e-12}
    energies = ctrl_energy.supply_energies_pj(found, 1.2, 3)
    assert energies == pytest.approx({"clock": 12.0, "sequential": 6.0, "combinational": 2.4})


def test_supply_energy_fails_on_a_supply_that_takes_charge_or_a_missing_one():
    with pytest.raises(BenchError):
        ctrl_energy.supply_energies_pj({"charge_clock": 3e-11, "charge_sequential": -1e-11,
                                        "charge_combinational": -1e-11}, 1.2, 3)
    with pytest.raises(BenchError):
        ctrl_energy.supply_energies_pj({"charge_clock": -3e-11, "charge_sequential": -1e-11}, 1.2, 3)


def test_report_energy_a_conversion_from_the_group_totals():
    groups = {"clock": (0, 0, 0, 3.4e-6), "sequential": (0, 0, 0, 3.7e-6), "combinational": (0, 0, 0, 1.5e-6)}
    energies = ctrl_energy.report_energies_pj(groups, 15e-6, 3)
    assert energies == pytest.approx({"clock": 17.0, "sequential": 18.5, "combinational": 7.5})


def test_edge_energy_takes_off_the_quiet_window():
    found = {"rise_one": -7.2e-15, "quiet_one": -0.2e-15, "fall_one": -10.7e-15}
    assert ctrl_energy.edge_energy_fj(found, "rise", "one", 1.2) == pytest.approx(8.4)
    assert ctrl_energy.edge_energy_fj(found, "fall", "one", 1.2) == pytest.approx(12.6)
    with pytest.raises(BenchError):
        ctrl_energy.edge_energy_fj(found, "rise", "zero", 1.2)


def test_transistor_deck_reads_each_code_a_quarter_period_after_its_conversion_ends():
    design = routed.Design("sar_ctrl", [("clk", "input"), ("rst_n", "input"), ("test", "input"), ("cmp", "input")]
                           + [(f"dout[{bit}]", "output") for bit in range(10)], [])
    ports = [routed.spice_node(bit) for bit, _ in design.ports] + ["vdd_clock", "vdd_sequential",
                                                                    "vdd_combinational", "vss"]
    pwl = {name: "0n 0" for name in ctrl_energy.INPUTS}
    start = 7187.489
    deck = ctrl_energy.transistor_deck("h.spice", "c.spice", design, ports, pwl, start, start + 15000, 1.2)
    lines = deck.splitlines()
    assert f".meas tran charge_clock integ i(vclock) from={start:.3f}n to={start + 15000:.3f}n" in lines
    first = start + 12 * ctrl_energy.T_CLK_NS - ctrl_energy.T_CLK_NS / 2
    assert f".meas tran dout_1_0 find v(dout_0_) at={first:.3f}n" in lines
    assert f".meas tran dout_3_9 find v(dout_9_) at={first + 24 * ctrl_energy.T_CLK_NS:.3f}n" in lines
    assert "cload_dout_0_ dout_0_ 0 1e-14" in lines
    assert "xdrive_clk clk source_clk vdd_drive 0 sg13g2_buf_4" in lines
    assert lines[-2].startswith(".meas") and lines[-1] == ".end"


def test_flop_deck_ramps_the_clock_over_the_slew_from_20_to_80_percent():
    deck = ctrl_energy.flop_deck("h.spice", "c.spice", 1.2)
    clock = next(line for line in deck.splitlines() if line.startswith("vclock"))
    assert "10.0n 0 10.1610n 1.2" in clock and "20.0n 1.2 20.1610n 0" in clock
