"""Known answers for the offset extractor (model.offset)."""

import numpy as np
import pytest

from model.offset import ExtractError, read_stream, transition


def sweep(offset, start=-20.0, stop=20.0, step=1.0):
    vin = np.arange(start, stop + step / 2, step)
    return vin, (vin > offset).astype(int)


@pytest.mark.parametrize("offset", [1.23, -1.23, 7.6, -13.05])
def test_sweep_finds_the_transition_within_half_a_step(offset):
    found = transition(*sweep(offset))
    assert abs(found.offset - offset) <= 0.5
    assert found.below < offset < found.above


def test_fine_steps_resolve_to_a_twentieth_of_a_millivolt():
    found = transition(*sweep(2.337, 2.0, 3.0, 0.05))
    assert abs(found.offset - 2.337) <= 0.025 + 1e-12


def test_order_of_the_stream_does_not_matter():
    vin, dec = sweep(4.4)
    rng = np.random.default_rng(7)
    order = rng.permutation(len(vin))
    assert transition(vin[order], dec[order]).offset == transition(vin, dec).offset
    assert transition(vin[::-1], dec[::-1]).offset == transition(vin, dec).offset


def test_a_bisection_stream_gives_its_last_bracket():
    vin = [0.0, 10.0, 5.0, 2.5, 3.75, 3.125]
    dec = [0, 1, 1, 0, 1, 1]
    found = transition(vin, dec)
    assert (found.below, found.above) == (2.5, 3.125)


def test_a_noisy_decision_is_outvoted():
    vin, dec = sweep(0.4)
    dec[18] = 1                           # one stray 1 at -2 mV
    assert abs(transition(vin, dec).offset - 0.4) <= 0.5


@pytest.mark.parametrize("vin,dec", [
    ([], []),                             # empty
    ([1, 2, 3], [0, 1]),                  # lengths differ
    ([1, 2, 3], [0, 2, 1]),               # not a decision
    ([1, float("nan"), 3], [0, 0, 1]),    # garbled input
    ([1, 2, 3], [0, 0, 0]),               # transition above the range
    ([1, 2, 3], [1, 1, 1]),               # transition below the range
    ([1, 2, 3, 4], [1, 1, 0, 0]),         # inverted polarity (swapped edge)
    ([2, 2, 2], [0, 1, 1]),               # no span
])
def test_bad_streams_fail(vin, dec):
    with pytest.raises(ExtractError):
        transition(vin, dec)


def test_reads_a_stream_and_rejects_garbage():
    assert read_stream("# comment\n-1.0 0\n1.0 1  # fine\n\n") == ([-1.0, 1.0], [0.0, 1.0])
    for bad in ("1.0\n", "1.0 0 7\n", "one 0\n"):
        with pytest.raises(ExtractError):
            read_stream(bad)
