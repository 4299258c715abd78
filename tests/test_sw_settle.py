"""Known answers for the measurement inside the sw_settle deck.

The deck runs in ngspice as it is, with sar_sw and cap_cmim replaced by the ideal switches of
tests/cases/sw_settle_standin.sp, whose settling follows from their resistances alone."""

import math

import decks
import pytest
from decks import figures

PERIOD = 1 / 2.4e6
LOAD = 1.5e-3 * 28.3e-6 ** 2
LSB = 2.0 / 1024
SOURCE = 10e3


def run_settle(tmp_path, rsample, rreset, replace=None):
    """ngspice on benches/sw_settle.sp with the stand-ins; (exit code, output)."""
    cells = (decks.ROOT / "tests" / "cases" / "sw_settle_standin.sp").read_text()
    return decks.run_deck(tmp_path, "sw_settle.sp", f".param rsample={rsample} rreset={rreset}\n" + cells, replace)


def errors(d, previous, rsample, rreset):
    """Differential errors of the sample at d after VCM and after one at previous, against a long S (LSB).

    One side's plate, from VCM: R leaves a fraction m of its distance from VCM, and S a fraction a of its
    distance from the input. The N side is its mirror image."""
    a = math.exp(-PERIOD / ((SOURCE + rsample) * LOAD))
    m = math.exp(-PERIOD / (rreset * LOAD))

    def held(start, target, periods):
        return target + (start - target) * a ** periods

    first = held(0.0, d / 2, 1)
    extreme = held(m * first, previous / 2, 1)
    after = held(m * extreme, d / 2, 1)
    settled = held(m * after, d / 2, 5)
    return 2 * (first - settled) / LSB, 2 * (after - settled) / LSB


def test_settling_known_answer(tmp_path):
    code, output = run_settle(tmp_path, "59k", "1k")
    assert code == 0, output
    got = figures(output)
    after_vcm, _ = errors(1.0, -1.0, 59e3, 1e3)
    assert abs(after_vcm) > 1
    assert got["settle_err_lsb"] == pytest.approx(abs(after_vcm), rel=0.03)
    assert abs(got["settle_worst_input_v"]) == pytest.approx(1.0)


# a reset that leaves a fifth of the previous sample on the plate
MEMORY = PERIOD / (LOAD * math.log(5))


def test_settling_after_the_opposite_extreme_is_the_worst(tmp_path):
    code, output = run_settle(tmp_path, "59k", f"{MEMORY:.0f}")
    assert code == 0, output
    got = figures(output)
    after_vcm, after_extreme = errors(1.0, -1.0, 59e3, MEMORY)
    assert abs(after_extreme) > 1.15 * abs(after_vcm)
    assert got["settle_err_lsb"] == pytest.approx(abs(after_extreme), rel=0.03)
    assert got["settle_worst_input_v"] == pytest.approx(1.0)
    assert got["settle_worst_previous_v"] == pytest.approx(-1.0)


def test_settling_after_vcm_is_the_worst(tmp_path):
    # the sample before is moved to the same extreme, so the plate starts nearer the input after it
    replace = {"    let dp = -1.0": "    let dp = 1.0",
               "set levels = ( 0.04 0.06 0.07 0.08 0.1 0.5 1.0 -1.0 )": "set levels = ( 1.0 )"}
    code, output = run_settle(tmp_path, "59k", f"{MEMORY:.0f}", replace)
    assert code == 0, output
    got = figures(output)
    after_vcm, after_extreme = errors(1.0, 1.0, 59e3, MEMORY)
    assert abs(after_vcm) > 1.15 * abs(after_extreme)
    assert got["settle_err_lsb"] == pytest.approx(abs(after_vcm), rel=0.03)
    assert got["settle_worst_input_v"] == pytest.approx(1.0)
    assert got["settle_worst_previous_v"] == pytest.approx(0.0)


@pytest.mark.parametrize("levels, worst", [("( 0.5 1.0 )", 1.0), ("( 1.0 0.5 )", 1.0), ("( -1.0 -0.5 )", -1.0)])
def test_settling_takes_the_worst_input_in_either_order(tmp_path, levels, worst):
    old = "set levels = ( 0.04 0.06 0.07 0.08 0.1 0.5 1.0 -1.0 )"
    code, output = run_settle(tmp_path, "59k", "1k", {old: f"set levels = {levels}"})
    assert code == 0, output
    got = figures(output)
    assert got["settle_worst_input_v"] == pytest.approx(worst)
    assert got["settle_err_lsb"] == pytest.approx(abs(errors(worst, -worst, 59e3, 1e3)[0]), rel=0.03)


def test_a_plate_that_does_not_follow_its_input_fails(tmp_path):
    code, output = run_settle(tmp_path, "1e9", "1k")
    assert code != 0
    assert "settle_err_lsb" not in figures(output)


def test_a_measure_that_finds_nothing_fails(tmp_path):
    code, output = run_settle(tmp_path, "59k", "1k", {".csparam t3c = {ts3 + 11n}": ".csparam t3c = {ts3 + 1u}"})
    assert code != 0
    assert "settle_err_lsb" not in figures(output)
