"""Known answers for the test-mode bench's own parts (model.testmode): ranges, staircases, the input pair, log reading."""

from pathlib import Path

import pytest

from model import testmode
from model.netlist import NetlistError
from model.testmode import BenchError, decisions, draws, parse_range, staircase, stimulus_pwl

CASES = Path(__file__).parent / "cases"


def test_parse_range_reads_spice_suffixes_and_signs():
    assert parse_range("-20m:20m:1m") == pytest.approx((-20.0, 20.0, 1.0))
    assert parse_range("0.5m:2.5m:100u") == pytest.approx((0.5, 2.5, 0.1))


@pytest.mark.parametrize("bad", ["-20m:20m", "20m:-20m:1m", "-20m:20m:0", "a:b:c", "-20m:20m:-1m"])
def test_parse_range_rejects_garbage(bad):
    with pytest.raises(ValueError):
        parse_range(bad)


def test_staircase_counts_both_ends():
    steps = staircase(-20, 20, 1)
    assert len(steps) == 41 and steps[0] == -20 and steps[-1] == 20
    assert len(staircase(2.0, 3.0, 0.05)) == 21


def test_stimulus_splits_the_level_with_opposite_signs():
    p, n = stimulus_pwl([-2.0, 4.0], +1), stimulus_pwl([-2.0, 4.0], -1)
    assert p.startswith("0 {vcm-0.00100000}") and n.startswith("0 {vcm+0.00100000}")
    assert p.endswith("{vcm+0.00200000}") and n.endswith("{vcm-0.00200000}")


def test_steps_change_after_the_lead_in_and_are_read_a_period_later():
    t_change = float(stimulus_pwl([0.0, 1.0], +1).split()[2])
    t_read = testmode.read_times([0.0, 1.0])
    assert t_change == pytest.approx((testmode.LEAD_PERIODS + 1) * testmode.PERIOD_S + 10e-9)
    assert t_read[1] - t_change == pytest.approx(1.5 * testmode.PERIOD_S - 10e-9)


def test_a_deck_longer_than_the_period_budget_is_refused(monkeypatch):
    monkeypatch.setattr(testmode, "controller", lambda: "* controller")
    with pytest.raises(ValueError):
        testmode.core_deck([0.0] * 90, "h", "n", ["x1.xmip"])
    # 15 lead-in + 83 steps + 2 closing periods is exactly 100; one step more is refused
    assert ".tran 5n" in testmode.core_deck([0.0] * 83, "h", "n", ["x1.xmip"])
    with pytest.raises(ValueError):
        testmode.core_deck([0.0] * 84, "h", "n", ["x1.xmip"])


def test_the_full_sweep_may_run_past_the_search_budget(monkeypatch):
    monkeypatch.setattr(testmode, "controller", lambda: "* controller")
    deck = testmode.core_deck(list(testmode.staircase(-20.0, 20.0, 0.1)), "h", "n", ["x1.xmip"], max_periods=None)
    assert "decision_400 = " in deck


def test_input_pair_of_a_hierarchy_is_found_at_depth():
    assert testmode.input_pair(CASES / "comp_hierarchy.sp") == ["x1.xpair.xa", "x1.xpair.xb"]


def test_input_pair_of_an_extraction_is_every_device_of_the_quad():
    # dummies (gate on VSS) and the cross-coupled pair are left out; x7 and x9 list their source first
    assert testmode.input_pair(CASES / "comp_extracted.sp") == ["x3", "x7", "x1", "x9"]


@pytest.mark.parametrize("case", ["comp_missing.sp", "comp_garbled.sp", "comp_no_pair.sp"])
def test_input_pair_fails_without_a_readable_pair(case):
    with pytest.raises(NetlistError):
        testmode.input_pair(CASES / case)


def test_input_pair_needs_both_sides(tmp_path):
    text = (CASES / "comp_extracted.sp").read_text()
    one_sided = "\n".join(line for line in text.splitlines() if not (line.startswith("X") and " INN " in line))
    (tmp_path / "n").write_text(one_sided)
    with pytest.raises(NetlistError, match="inn"):
        testmode.input_pair(tmp_path / "n")


def test_both_decks_print_each_device_of_the_pair(monkeypatch):
    monkeypatch.setattr(testmode, "controller", lambda: "* controller")
    netlist = CASES / "comp_extracted.sp"
    pair = testmode.input_pair(netlist)
    core = testmode.core_deck([0.0], "h", netlist, pair)
    direct = testmode.direct_deck("h", netlist, pair)
    for device in pair:
        assert f"print @n.xcore.xcomp.{device}.nsg13_lv_nmos[delvto]" in core
        assert f"print @n.xdut.{device}.nsg13_lv_nmos[delvto]" in direct


def test_decisions_are_read_as_logic_levels(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert decisions("decision_0 = 0.001\ndecision_1 = 1.19\n", 2) == [0, 1]
    with pytest.raises(BenchError):
        decisions("decision_0 = 0.6\n", 1)          # no logic level
    with pytest.raises(BenchError):
        decisions("decision_0 = 0\n", 2)            # one missing


def test_draws_need_every_device():
    log = "@n.xcore.xcomp.x1.xmip.nsg13_lv_nmos[delvto] = -1.5e-03\n@n.xcore.xcomp.x1.xmin.nsg13_lv_nmos[delvto] = 2e-3\n"
    assert draws(log, 2) == [-1.5e-3, 2e-3]
    with pytest.raises(BenchError):
        draws(log.split("\n")[0], 2)
    with pytest.raises(BenchError):
        draws(log, 4)


def test_controller_lines_name_the_built_image_and_fail_without_it(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "ctrl_cosim.inc").write_text('sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]\n')
    monkeypatch.setattr(testmode, "ROOT", tmp_path)
    with pytest.raises(testmode.BenchError):
        testmode.controller()                      # not built: must fail, not run a deck without its controller
    (tmp_path / "build" / "rtl").mkdir(parents=True)
    (tmp_path / "build" / "rtl" / "sar_ctrl.vvp").write_text("image")
    assert testmode.controller() == f'sim_args=["{tmp_path}/build/rtl/sar_ctrl.vvp"]\n'
    (tmp_path / "benches" / "ctrl_cosim.inc").write_text('sim_args=["build/rtl/sar_ctrl.vvp"]\n')
    with pytest.raises(testmode.BenchError):
        testmode.controller()                      # no root to write in: garbled include


def test_search_deck_bisects_in_one_transient_within_budget():
    deck = testmode.search_deck("h", "n", ["x1.xmip"])
    periods = testmode.LEAD_PERIODS + 2 * (2 + testmode.SEARCH_STEPS) + 1
    assert periods <= testmode.MAX_PERIODS
    assert f".tran 5n {periods * testmode.PERIOD_S:.10g} 0 50n" in deck
    assert "alter vinp_src = $&vp" in deck and "alter vinn_src = $&vn" in deck
    assert deck.count("resume") == 1 and "delete all" in deck
    assert "print @n.xcore.xcomp.x1.xmip.nsg13_lv_nmos[delvto]" in deck
    # 50 mV halved ten times: the search's last bracket is under 0.05 mV
    assert 2 * testmode.SEARCH_END_MV / 2 ** testmode.SEARCH_STEPS < 0.05


def test_levels_are_read_in_order_and_must_all_be_there():
    log = "level_0 = -25\ndecision_0 = 0\nlevel_1 = 25\nlevel_2 = 0\n"
    assert testmode.levels(log, 3) == [-25.0, 25.0, 0.0]
    with pytest.raises(BenchError, match="level_3"):
        testmode.levels(log, 4)


def test_search_needs_both_ends(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    count = 2 + testmode.SEARCH_STEPS
    def log(first, second):
        lines = [f"level_{k} = {v}\ndecision_{k} = {d}" for k, (v, d) in enumerate(
            [(-25, first), (25, second)] + [(0.0, 0.0)] * (count - 2))]
        return "\n".join(lines) + "\n@n.xcore.xcomp.x1.nsg13_lv_nmos[delvto] = 1e-3\n"
    monkeypatch.setattr(testmode, "run_deck", lambda *a: log(0.0, 1.2))
    stream, drawn = testmode.search("h", "n", ["x1"], tmp_path)
    assert stream.decisions[:2] == [0, 1] and drawn == [1e-3]
    monkeypatch.setattr(testmode, "run_deck", lambda *a: log(1.2, 1.2))
    with pytest.raises(BenchError, match="outside"):
        testmode.search("h", "n", ["x1"], tmp_path)
