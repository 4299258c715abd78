"""Known answers for the agreement bench's own parts (model.agreement)."""

from pathlib import Path

import pytest

from model import agreement
from model.spice import BenchError

CASES = Path(__file__).parent / "cases"


def test_convert_deck_runs_the_dc_conversions_alone():
    deck = agreement.convert_deck("/h/header.spice", CASES / "comp_extracted.sp")
    assert ".param nconv = 12" in deck
    assert ".param nconv = 20" not in deck
    assert '.include "/h/header.spice"' in deck
    assert "$ROOT" not in deck


def test_convert_deck_needs_its_parameter(tmp_path, monkeypatch):
    bench = tmp_path / "benches" / "convert.sp"
    bench.parent.mkdir()
    bench.write_text("convert without a count\n.end\n")
    monkeypatch.setattr(agreement, "plain_deck", lambda *a, **k: bench.read_text())
    with pytest.raises(BenchError, match="nconv"):
        agreement.convert_deck("h", "n")


@pytest.mark.parametrize("model, deck, expected", [
    ([52, 972, 136], [52, 971, 137], 1),
    ([52, 971, 137], [52, 972, 136], 1),
    ([52, 975, 136], [52, 972, 136], 3),
    ([52, 972, 133], [52, 972, 136], 3),
])
def test_code_diff_is_the_largest_magnitude(model, deck, expected):
    assert agreement.code_diff(model, deck) == expected


def test_code_diff_needs_equal_records():
    with pytest.raises(ValueError):
        agreement.code_diff([1, 2], [1])
    with pytest.raises(ValueError):
        agreement.code_diff([], [])
