"""Known answers for the readings of the controller's standby bench (model.ctrl_standby)."""

import pytest

from model import ctrl_standby, routed
from model.spice import BenchError

STIMULUS = """0.000 1 0 0 0
208.333 0 0 0 0
1375.000 0 1 0 0
1458.333 1 1 0 0
1666.666 0 1 0 1
"""


def test_the_clock_stops_at_the_stimulus_last_change():
    assert ctrl_standby.clock_stop_ns(STIMULUS) == pytest.approx(1666.666)
    assert ctrl_standby.clock_stop_ns(STIMULUS + "1806.666 0 1 0 0\n") == pytest.approx(1806.666)


@pytest.mark.parametrize("last", ["1875.000 1 1 0 1", "1875.000 0 0 0 1", "1875.000 0 1 1 1"])
def test_a_stimulus_that_ends_outside_the_stopped_state_fails(last):
    with pytest.raises(BenchError, match="stopped state"):
        ctrl_standby.clock_stop_ns(STIMULUS + last + "\n")


@pytest.mark.parametrize("text", ["", "\n", STIMULUS + "1875.000 0 1 0\n", STIMULUS + "later 0 1 0 1\n"])
def test_a_garbled_stimulus_fails(text):
    with pytest.raises(BenchError):
        ctrl_standby.clock_stop_ns(text)


def test_level_names_of_the_gate_level_log():
    assert ctrl_standby.level_name("dout[3]") == "level_dout_3"
    assert ctrl_standby.level_name("up[10]") == "level_up_10"
    assert ctrl_standby.level_name("eoc") == "level_eoc"


DESIGN = routed.Design("sar_ctrl", [("clk", "input"), ("eoc", "output"), ("dout[0]", "output"),
                                    ("dout[1]", "output")], [])
GATE = {"level_eoc": 1.0, "level_dout_0": 0.0, "level_dout_1": 1.0}


def test_the_stopped_state_holds_on_the_transistors():
    ctrl_standby.check_state({"level_eoc": 1.19, "level_dout_0": 0.001, "level_dout_1": 1.2}, GATE, DESIGN, 1.2)


@pytest.mark.parametrize("found", [
    {"level_eoc": 1.19, "level_dout_0": 1.2, "level_dout_1": 1.2},        # a bit the other way
    {"level_eoc": 0.0, "level_dout_0": 0.0, "level_dout_1": 1.2},         # eoc low
    {"level_eoc": 1.19, "level_dout_0": 0.6, "level_dout_1": 1.2},        # between the rails
    {"level_eoc": 1.19, "level_dout_1": 1.2},                             # not measured
])
def test_another_state_on_the_transistors_fails(found):
    with pytest.raises(BenchError):
        ctrl_standby.check_state(found, GATE, DESIGN, 1.2)


def test_an_output_without_its_gate_level_level_fails():
    with pytest.raises(BenchError, match="gate-level"):
        ctrl_standby.check_state({"level_eoc": 1.19, "level_dout_0": 0.0, "level_dout_1": 1.2},
                                 {"level_eoc": 1.0, "level_dout_0": 0.0}, DESIGN, 1.2)


def test_standby_power_from_the_supplies_mean_currents():
    found = {"idd_clock": -7.5e-9, "idd_sequential": -2e-8, "idd_combinational": -2.5e-8}
    assert ctrl_standby.standby_power_nw(found, 1.2) == pytest.approx(
        {"clock": 9.0, "sequential": 24.0, "combinational": 30.0})
    assert sum(ctrl_standby.standby_power_nw(found, 1.32).values()) == pytest.approx(69.3)


def test_standby_power_fails_on_supplies_that_take_current_or_a_missing_one():
    with pytest.raises(BenchError):
        ctrl_standby.standby_power_nw({"idd_clock": 7.5e-9, "idd_sequential": 2e-8, "idd_combinational": 2.5e-8}, 1.2)
    with pytest.raises(BenchError):
        ctrl_standby.standby_power_nw({"idd_clock": -7.5e-9, "idd_sequential": -2e-8}, 1.2)


def test_transistor_deck_holds_the_stopped_state_and_averages_its_second_half():
    design = routed.Design("sar_ctrl", [("clk", "input"), ("rst_n", "input"), ("test", "input"), ("cmp", "input"),
                                        ("eoc", "output"), ("dout[9]", "output")], [])
    ports = [routed.spice_node(bit) for bit, _ in design.ports] + ["vdd_clock", "vdd_sequential",
                                                                    "vdd_combinational", "vss"]
    pwl = {name: "0n 0" for name in ctrl_standby.INPUTS}
    stop = 6874.989
    lines = ctrl_standby.transistor_deck("h.spice", "c.spice", design, ports, pwl, stop, 1.32).splitlines()
    half, end = stop + ctrl_standby.HOLD_NS / 2, stop + ctrl_standby.HOLD_NS
    assert f".meas tran idd_sequential avg i(vsequential) from={half:.3f}n to={end:.3f}n" in lines
    assert f".meas tran level_dout_9 find v(dout_9_) at={end:.3f}n" in lines
    assert f".meas tran level_eoc find v(eoc) at={end:.3f}n" in lines
    assert "vclock vdd_clock 0 1.32" in lines
    assert "xdrive_cmp cmp source_cmp vdd_drive 0 sg13g2_buf_4" in lines
    assert "cload_eoc eoc 0 1e-14" in lines
    assert "xdut clk rst_n test cmp eoc dout_9_ vdd_clock vdd_sequential vdd_combinational 0 sar_ctrl_routed" in lines
    assert lines[-1] == ".end"
