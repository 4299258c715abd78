"""Known answers for the convert bench's own parts (model.convert)."""

import re
from pathlib import Path

import numpy as np
import pytest

from model import convert
from model.codes import AnalysisError
from model.spice import BenchError

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "comp_extracted.sp"


def parameter(deck, name):
    return int(re.search(rf"(?m)^\.param {name} = (\d+)\b", deck)[1])


def test_the_deck_has_twelve_dc_inputs_with_both_ends_near_the_usable_range():
    inputs = convert.dc_inputs(convert.plain_deck(convert.DECK, "/h/header.spice", NETLIST))
    assert len(inputs) == 12
    assert min(inputs) == pytest.approx(-0.940429688) and max(inputs) == pytest.approx(0.940429688)


def test_part_deck_sets_its_counts_and_staircases():
    deck = convert.part_deck("/h/header.spice", NETLIST, [0.5, -0.25, 0.125])
    assert (parameter(deck, "nconv"), parameter(deck, "ndc"), parameter(deck, "sine_first")) == (3, 3, 0)
    assert '.include "/h/header.spice"' in deck and "$ROOT" not in deck
    p = re.search(r"(?ms)^vdcp .*?\)$", deck)[0]
    n = re.search(r"(?ms)^vdcn .*?\)$", deck)[0]
    assert "pwl(0 0.25\n" in p and "pwl(0 -0.25\n" in n
    assert "{tchg+0*tconv} 0.25 {tchg+0*tconv+5n} -0.125" in p
    assert "{tchg+1*tconv} -0.125 {tchg+1*tconv+5n} 0.0625" in p
    assert "{tchg+2*tconv} 0.0625 {tchg+2*tconv+5n} 0)" in p
    assert "{tchg+1*tconv} 0.125 {tchg+1*tconv+5n} -0.0625" in n
    assert "vd0" not in p


def test_a_sine_part_has_no_dc_and_its_first_sample():
    deck = convert.part_deck("/h/header.spice", NETLIST, [], sine_first=4, sine_count=4)
    assert (parameter(deck, "nconv"), parameter(deck, "ndc"), parameter(deck, "sine_first")) == (4, 0, 4)
    assert re.search(r"(?m)^vdcp \S+ \S+ pwl\(0 0 1 0\)$", deck)


@pytest.mark.parametrize("dc, first, count, complaint", [
    ([0.1], 0, 0, "two or more"),
    ([], 6, 4, "no sine samples"),
    ([], -1, 2, "no sine samples"),
    ([0.1, 0.2], 4, 2, "first sample"),
])
def test_part_deck_refuses_parts_that_the_deck_does_not_hold(dc, first, count, complaint):
    with pytest.raises(BenchError, match=complaint):
        convert.part_deck("h", NETLIST, dc, first, count)


def test_part_deck_needs_the_deck_parameters_and_sources(monkeypatch):
    deck = ".param nconv = 20\n.param ndc = 12\n.param sine_first = 0\nvdcp dcp inb pwl(0 0 1 0)\n"
    monkeypatch.setattr(convert, "plain_deck", lambda *a, **k: deck)
    with pytest.raises(BenchError, match="vdcp and vdcn"):
        convert.part_deck("h", "n", [0.1, 0.2])
    monkeypatch.setattr(convert, "plain_deck", lambda *a, **k: deck.replace(".param ndc = 12\n", ""))
    with pytest.raises(BenchError, match="ndc"):
        convert.part_deck("h", "n", [0.1, 0.2])


@pytest.mark.parametrize("text, complaint", [
    (".param vd0 = 0.1\n", "not vd0"),
    (".param vd0 = 0.1\n" + "".join(f"+ vd{k} = 0.{k}\n" for k in range(1, 12)) + "+ vd3 = 1\n", "twice"),
    (".param vd0 = 0.1.2\n" + "".join(f"+ vd{k} = 0.{k}\n" for k in range(1, 12)), "0.1.2"),
])
def test_dc_inputs_fail_when_missing_doubled_or_garbled(text, complaint):
    with pytest.raises(BenchError, match=complaint):
        convert.dc_inputs(text)


def test_deck_parts_split_the_dc_inputs_then_the_sine():
    parts = convert.deck_parts(list(range(12)))
    assert [p.dc for p in parts[:3]] == [[0, 1, 2, 3], [4, 5, 6, 7], [8, 9, 10, 11]]
    assert [(p.dc, p.sine_first, p.sine_count) for p in parts[3:]] == [([], 0, 4), ([], 4, 4)]
    assert [p.dc for p in convert.deck_parts([1, 2, 3, 4, 5], 3, sine=False)] == [[1, 2, 3], [4, 5]]
    with pytest.raises(BenchError, match="fewer than two"):
        convert.deck_parts([1, 2, 3, 4, 5], 4, sine=False)


def part_log(dc_vin, codes, times, power, t0=1e-6, missing=()):
    lines = [f"n_dc = {len(dc_vin)}", f"n_sine = {len(codes) - len(dc_vin)}", "sine_amp = 0.891251",
             "sine_freq = 25000", f"sine_t0 = {t0}"]
    lines += [f"dc_vin_{k} = {v}" for k, v in enumerate(dc_vin)]
    lines += [f"code_{k} = {c}" for k, c in enumerate(codes)]
    lines += [f"tsmp_{k} = {t}" for k, t in enumerate(times)]
    lines += [f"{name} = {value}" for name, value in zip(convert.POWER, power) if name not in missing]
    return "\n".join(lines) + "\n"


def test_a_sine_part_times_its_samples_from_its_phase_zero():
    part = convert.Part([], 4, 2)
    result = convert.read_part(part_log([], [700, 800], [2.0e-6, 7.0e-6], [1, 1, 1, 3], t0=-2.5e-5), part)
    assert result.sine_t == pytest.approx([2.7e-5, 3.2e-5])
    assert result.dc_vin == [] and result.sine_code == [700, 800]


def test_read_part_fails_on_other_counts_or_a_missing_power():
    log = part_log([0.1, 0.2], [563, 614], [1e-6, 6e-6], [0.5, 0.1, 0.05, 0.65])
    with pytest.raises(BenchError, match="printed 2 DC inputs"):
        convert.read_part(log, convert.Part([0.1, 0.2, 0.3]))
    with pytest.raises(BenchError, match="power_vref_uw"):
        convert.read_part(part_log([0.1, 0.2], [563, 614], [1e-6, 6e-6], [0.5, 0.1, 0.05, 0.65],
                                   missing=("power_vref_uw",)), convert.Part([0.1, 0.2]))
    with pytest.raises(AnalysisError, match="code_1"):
        convert.read_part(log.replace("code_1 = 614\n", ""), convert.Part([0.1, 0.2]))


@pytest.mark.parametrize("first, second, expected", [
    ((2, 1.0), (5, 3.0), (1 * 1.0 + 4 * 3.0) / 5),
    ((5, 3.0), (2, 1.0), (4 * 3.0 + 1 * 1.0) / 5),
])
def test_power_is_weighted_by_the_counted_conversions(first, second, expected):
    parts, results = [], []
    for count, power in (first, second):
        parts.append(convert.Part([0.0] * count))
        results.append(convert.Result([0.0] * count, [512] * count, power={n: power for n in convert.POWER}))
    whole = convert.combine(results, parts)
    assert whole.power["power_uw"] == pytest.approx(expected)
    assert len(whole.dc_vin) == first[0] + second[0]


@pytest.mark.parametrize("model, deck, expected", [
    ([52, 972, 136], [52, 971, 137], 1),
    ([52, 971, 137], [52, 972, 136], 1),
    ([52, 975, 136], [52, 972, 136], 3),
    ([52, 972, 133], [52, 972, 136], 3),
])
def test_code_diff_is_the_largest_magnitude(model, deck, expected):
    assert convert.code_diff(model, deck) == expected


def test_code_diff_needs_equal_records():
    with pytest.raises(ValueError):
        convert.code_diff([1, 2], [1])
    with pytest.raises(ValueError):
        convert.code_diff([], [])


def test_the_sweep_draws_fixed_inputs_over_the_span():
    inputs = convert.sweep_inputs(64)
    assert inputs == convert.sweep_inputs(64)
    assert inputs != convert.sweep_inputs(64, seed=convert.SWEEP_SEED + 1)
    assert max(np.abs(inputs)) <= convert.SWEEP_SPAN_V and np.ptp(inputs) > 1.5


def test_the_csv_holds_every_conversion_with_its_fit_error(tmp_path):
    from model.codes import Record, Sine, analyse
    record = Record([-0.5, 0.0, 0.5], [256, 511, 768], Sine(0.5, 25e3, 0.0), [1e-5], [700])
    path = tmp_path / "conversions.csv"
    convert.write_csv(path, record, analyse(record, aperture_s=0.0), [256, 512, 768])
    lines = path.read_text().splitlines()
    assert lines[0] == ",".join(convert.CSV_HEADER)
    assert lines[2] == "dc,0.000000000,511,512,-1.0000,512"
    kind, vin, code, ideal, err, model = lines[4].split(",")
    assert (kind, code, model) == ("sine", "700", "") and float(vin) == pytest.approx(0.5 * np.sin(0.5 * np.pi))
