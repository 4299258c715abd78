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


def test_convert_deck_runs_a_part_of_the_inputs_as_its_first_ones():
    whole = agreement.dc_inputs(agreement.convert_deck("/h/header.spice", CASES / "comp_extracted.sp"))
    assert whole[0] == -0.897460938 and whole[11] == 0.081054688
    deck = agreement.convert_deck("/h/header.spice", CASES / "comp_extracted.sp", first=4, conversions=4)
    assert ".param nconv = 4" in deck
    part = agreement.dc_inputs(deck)
    assert part[:4] == whole[4:8]
    assert part[4:] == whole[4:]
    last = agreement.dc_inputs(agreement.convert_deck("/h/header.spice", CASES / "comp_extracted.sp", 8, 4))
    assert last[:4] == whole[8:12]


@pytest.mark.parametrize("first, conversions", [(-1, 4), (9, 4), (0, 0), (0, 13)])
def test_convert_deck_refuses_inputs_it_does_not_have(first, conversions):
    with pytest.raises(BenchError, match="no DC conversions"):
        agreement.convert_deck("h", CASES / "comp_extracted.sp", first, conversions)


@pytest.mark.parametrize("text, complaint", [
    (".param nconv = 20\n.param vd0 = 0.1\n", "not vd0"),
    (".param nconv = 20\n.param vd0 = 0.1\n" + "".join(f"+ vd{k} = 0.{k}\n" for k in range(1, 12)) + "+ vd3 = 1\n",
     "twice"),
    (".param nconv = 20\n.param vd0 = 0.1.2\n" + "".join(f"+ vd{k} = 0.{k}\n" for k in range(1, 12)), "0.1.2"),
])
def test_dc_inputs_fail_when_missing_doubled_or_garbled(monkeypatch, text, complaint):
    monkeypatch.setattr(agreement, "plain_deck", lambda *a, **k: text)
    with pytest.raises(BenchError, match=complaint):
        agreement.convert_deck("h", "n")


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
