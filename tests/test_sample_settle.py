"""Known answers for the measurement inside the sample_settle deck.

The deck runs in ngspice as it is, with its cells replaced by the stand-ins of tests/cases/sample_settle_standin.sp:
an RC network whose settling follows from its resistances, one of them slow near a chosen input."""

import math

import decks
import pytest
from decks import figures

PERIOD = 1 / 2.4e6
CDAC = 1.2e-12
LOAD = CDAC + 4e-15                 # the array and the deck's wire estimate on TOP
SOURCE = 10e3
LSB = 2.0 / 1024
LEVELS = (0.025, 0.05, 0.065, 0.08, 0.3, 0.45)


def run_settle(tmp_path, rsample=20e3, weak=0.0, vweak=0.0, rreset=100.0, replace=None):
    params = f".param rsample={rsample} weak={weak} vweak={vweak} rreset={rreset} cdac={CDAC}\n"
    cells = (decks.ROOT / "tests" / "cases" / "sample_settle_standin.sp").read_text()
    return decks.run_deck(tmp_path, "sample_settle.sp", params + cells, replace)


def error(u, rsample, weak=0.0, vweak=0.0):
    """One side's held(k0) - held(k5) at VCM + u: S of one period from VCM against five periods, after a full reset."""
    r = rsample * (1 + weak * math.exp(-((0.5 + u - vweak) / 0.01) ** 2))
    a = math.exp(-PERIOD / ((SOURCE + r) * LOAD))
    return u * (a ** 5 - a)


def expected(rsample, weak=0.0, vweak=0.0):
    """(worst differential error in LSB, the d = 2u of its pair)."""
    pairs = [(abs(error(u, rsample, weak, vweak) - error(-u, rsample, weak, vweak)) / LSB, 2 * u) for u in LEVELS]
    return max(pairs)


def test_settling_of_an_rc_known_answer(tmp_path):
    code, output = run_settle(tmp_path, rsample=40e3)
    assert code == 0, output[-2000:]
    got = figures(output)
    worst, d = expected(40e3)
    assert worst > 0.05
    assert got["settle_err_lsb"] == pytest.approx(worst, rel=0.05)
    assert got["settle_worst_d_v"] == pytest.approx(d)


@pytest.mark.parametrize("vweak, u", [(0.475, -0.025), (0.95, 0.45), (0.435, -0.065)])
def test_the_worst_pair_is_found_wherever_the_gate_is_slow(tmp_path, vweak, u):
    code, output = run_settle(tmp_path, rsample=5e3, weak=8.0, vweak=vweak)
    assert code == 0, output[-2000:]
    got = figures(output)
    worst, d = expected(5e3, 8.0, vweak)
    assert d == pytest.approx(2 * abs(u))
    assert got["settle_err_lsb"] == pytest.approx(worst, rel=0.05)
    assert got["settle_worst_d_v"] == pytest.approx(d)


def test_a_plate_that_does_not_follow_fails(tmp_path):
    code, output = run_settle(tmp_path, rsample=1e7)
    assert code != 0
    assert "settle_err_lsb" not in figures(output)


def test_a_missing_top_plate_fails(tmp_path):
    code, output = run_settle(tmp_path, replace={"xsw vin top vcm": "xsw vin topx vcm"})
    assert code != 0
    assert "settle_err_lsb" not in figures(output)
