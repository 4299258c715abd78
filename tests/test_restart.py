"""Known answers for the convert bench's restart part (model.convert): its deck, its figures and its failures."""

import re
from pathlib import Path

import numpy as np
import pytest

from model import convert
from model.codes import AnalysisError, ideal_code
from model.spice import BenchError

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "comp_extracted.sp"
LOG = (CASES / "convert" / "restart.log").read_text()
TCLK = 1 / 2.4e6
TSTOP = 240 * TCLK


def seconds(expression, **names):
    """A time of the deck, {27.5*tclk+tstop+3n}, in seconds."""
    names = {"tclk": TCLK, "tstop": TSTOP, "ts0": 5 * TCLK, "tconv": 12 * TCLK, "tchg": 11 * TCLK, **names}
    text = re.sub(r"(\d)n\b", r"\1e-9", expression.strip("{}"))
    return eval(text, {"__builtins__": {}}, names)


def source(deck, name):
    """(time, value) points of a PWL source, the values as written."""
    body = re.search(rf"(?ims)^{name}\s+\S+\s+\S+\s+pwl\((.*?)\)", deck)[1].replace("\n+", " ").split()
    return [(seconds(t), v) for t, v in zip(body[0::2], body[1::2])]


@pytest.fixture(scope="module")
def deck():
    return convert.restart_deck("/h/header.spice", NETLIST)


def test_the_clock_stops_low_at_the_end_of_conversion_0_for_240_periods(deck):
    points = source(deck, "vclk")
    times = np.array([t for t, _ in points])
    assert np.all(np.diff(times) > 0)
    rising = [t for (t, v), (_, w) in zip(points, points[1:]) if v == "0" and w == "{vdd}"]
    assert rising[:15] == pytest.approx([(n + 0.5) * TCLK for n in range(15)])
    assert rising[15:] == pytest.approx([(n + 0.5) * TCLK + 100e-6 for n in range(15, 28)])
    stop = [(t, v) for t, v in points if 15 * TCLK < t < 15.5 * TCLK + 100e-6]
    assert stop == [(pytest.approx(15 * TCLK + 5e-9), "0")]
    assert re.search(r"(?m)^vclk clk_src 0 pwl\(", deck) and not re.search(r"(?m)^vclk .*pulse", deck)


def test_the_step_control_edges_follow_every_clock_rise_and_none_fall_in_the_stop(deck):
    points = source(deck, "vstep")
    assert not re.search(r"(?m)^\+? ?.*\) r=0", deck)
    rises = [(n + 0.5) * TCLK for n in range(15)] + [(n + 0.5) * TCLK + 100e-6 for n in range(15, 28)]
    expected = [(0.0, "0")]
    for t in rises:
        expected += [(t, "0")] + [(t + k * 1e-9, str(k % 2)) for k in range(1, 41)]
    assert [v for _, v in points] == [v for _, v in expected]
    assert [t for t, _ in points] == pytest.approx([t for t, _ in expected], abs=1e-15)
    assert not [t for t, _ in points if 15 * TCLK < t < 15.5 * TCLK + 100e-6]


def test_the_inputs_and_the_end_move_with_the_stop(deck):
    assert re.search(r"(?m)^\.param tstop = \{240\*tclk\}", deck)
    assert re.search(r"(?m)^\.param tsine = \{tchg \+ \(ndc-1-sine_first\)\*tconv \+ tstop\}", deck)
    assert re.search(r"(?m)^\.tran 5n \{ts0 \+ \(nconv-1\)\*tconv \+ 11\*tclk \+ tstop\} 0 50n$", deck)
    p = source(deck, "vdcp")
    n = source(deck, "vdcn")
    assert [float(v) for _, v in p] == [-0.46405, -0.46405, 0.2571, 0.2571, 0]
    assert [float(v) for _, v in n] == [0.46405, 0.46405, -0.2571, -0.2571, 0]
    # each step 6 periods after a sampling instant: 5, then 17 + 240 periods
    assert [t / TCLK for t, _ in p[1::2]] == pytest.approx([11, 23 + 240])
    assert [t for t, _ in n] == pytest.approx([t for t, _ in p])


def test_the_standby_window_leaves_out_the_first_96_periods_and_ends_before_the_next_rise(deck):
    csparams = dict(re.findall(r"(?m)^\.csparam (standby_\w+) = (\{.*?\})$", deck))
    assert seconds(csparams["standby_from"]) == pytest.approx(111 * TCLK)
    assert seconds(csparams["standby_to"]) == pytest.approx(15 * TCLK + 100e-6)
    assert seconds(csparams["standby_mid"]) == pytest.approx((111 + 255) / 2 * TCLK)
    control = deck.split(".control", 1)[1]
    assert "meas tran standby_start when v(eoc)=$&half rise=1" in control
    for name, signal in (("standby_idda", "i(vdda)"), ("standby_iref", "i(vvref)"), ("standby_icm", "icm_abs")):
        assert f"meas tran {name} avg {signal} from=$&standby_from to=$&standby_to" in control
    assert control.index("let icm_abs") < control.index("standby_icm")


def test_the_other_parts_keep_their_deck():
    deck = convert.part_deck("/h/header.spice", NETLIST, [0.5, -0.25, 0.125])
    assert not re.search(r"\btstop\b|\bstandby_", deck)
    assert re.search(r"(?m)^vclk clk_src 0 pulse\(0 \{vdd\} \{tclk/2\} 5n 5n \{tclk/2-5n\} \{tclk\}\)$", deck)
    assert re.search(r"(?m)^\+ \{tclk\} 0\) r=0$", deck)


@pytest.mark.parametrize("before, settle, complaint", [(0, 48, "stop after 0"), (2, 48, "stop after 2"),
                                                       (1, 240, "no window"), (1, 0, "no window")])
def test_restart_deck_refuses_a_stop_it_cannot_place(before, settle, complaint):
    with pytest.raises(BenchError, match=complaint):
        convert.restart_deck("h", NETLIST, before=before, settle_periods=settle)


@pytest.mark.parametrize("old, new, complaint", [
    ("vclk clk_src 0 pulse(", "vclk clk_src 0 sin(", "clock source"),
    (") r=0", ")", "step-control"),
    (".endc", ".end", ".endc"),
    (".param ts0 = {5*tclk}", ".param ts0 = {2.083u}", "whole periods"),
])
def test_restart_deck_needs_the_sources_it_moves(monkeypatch, old, new, complaint):
    text = convert.plain_deck(convert.DECK, "h", NETLIST)
    assert old in text
    monkeypatch.setattr(convert, "plain_deck", lambda *a, **k: text.replace(old, new))
    with pytest.raises(BenchError, match=complaint):
        convert.restart_deck("h", NETLIST)


def test_the_figures_of_a_known_log():
    restart = convert.read_restart(LOG)
    assert (restart.vin_before, restart.code_before, restart.vin, restart.code) == (-0.9281, 24, 0.5142, 788)
    assert restart.window_s == pytest.approx((111 * TCLK, 255 * TCLK + 31e-9))
    assert restart.current_na == pytest.approx({"vdda": 2.0, "vref": 0.5, "vcm": 0.25})
    assert restart.power_uw == pytest.approx((1.2 * 2.0 + 1.0 * 0.5 + 0.5 * 0.25) * 1e-3)
    assert restart.halves_na["vdda"] == pytest.approx((2.1, 1.9))
    assert restart.halves_na["vcm"] == pytest.approx((0.24, 0.26))
    text = convert.restart_report(restart, 0.25, 787)
    assert "restart_code_before = 24\nrestart_code_after = 788\nrestart_err_lsb = 0.25\n" in text
    assert "standby_vdda_na = 2\nstandby_vref_na = 0.5\nstandby_vcm_na = 0.25\n" in text
    assert "standby_current_na = 2.75\nstandby_uw = 0.003025" in text
    assert "code 788, model 787" in text and "from 39.99 to 100.02 us into the stop" in text
    assert "VDDA 2.1 and 1.9 nA, VCM 0.24 and 0.26 nA" in text
    assert all("=" not in line for line in text.splitlines() if line.startswith("#"))


def test_a_supply_that_takes_current_counts_negative():
    restart = convert.read_restart(LOG.replace("standby_iref        =  -5.000000e-10",
                                               "standby_iref        =  5.000000e-10"))
    assert restart.current_na["vref"] == pytest.approx(-0.5)
    assert restart.power_uw == pytest.approx((2.4 - 0.5 + 0.125) * 1e-3)


@pytest.mark.parametrize("old, new, complaint", [
    ("from=  4.625000e-05 to=  1.062810e-04\nstandby_iref", "from=  3.125000e-05 to=  1.062810e-04\nstandby_iref",
     "standby_idda from"),
    ("standby_icm         =  2.500000e-10 from=  4.625000e-05 to=  1.062810e-04",
     "standby_icm         =  2.500000e-10 from=  4.625000e-05 to=  1.075000e-04", "standby_icm from"),
    ("standby_idda_late   =  -1.900000e-09 from=  7.625000e-05",
     "standby_idda_late   =  -1.900000e-09 from=  4.625000e-05", "standby_idda_late from"),
    ("standby_icm_early   =  2.400000e-10 from=  4.625000e-05 to=  7.628100e-05",
     "standby_icm_early   =  2.400000e-10 from=  4.625000e-05 to=  1.062810e-04", "standby_icm_early from"),
    ("standby_start       =  6.258000e-06", "standby_start       =  1.125800e-05", "did not start"),
    ("tsmp_1 = 1.070953e-04", "tsmp_1 = 7.095333e-06", "periods after"),
    ("dc_vin_1 = 0.5142", "dc_vin_1 = 0.2571", "not its inputs"),
])
def test_a_wrong_window_stop_or_input_fails(old, new, complaint):
    assert old in LOG
    with pytest.raises(BenchError, match=complaint):
        convert.read_restart(LOG.replace(old, new))


@pytest.mark.parametrize("old, new, error, complaint", [
    ("standby_iref        =  -5.000000e-10 from=  4.625000e-05 to=  1.062810e-04\n", "", BenchError, "standby_iref"),
    ("standby_icm_late    =  2.600000e-10 from=  7.625000e-05 to=  1.062810e-04\n", "", BenchError, "standby_icm_late"),
    ("standby_iref        =  -5.000000e-10", "standby_iref        =  -5.0.0e-10", BenchError, "-5.0.0e-10"),
    ("standby_vcm_v = 0.5\n", "", BenchError, "standby_vcm_v"),
    ("standby_vref_v = 1\n", "standby_vref_v = one\n", BenchError, "standby_vref_v"),
    ("tclk_s = 4.166666667e-07\n", "", BenchError, "tclk_s"),
    ("code_1 = 788\n", "", AnalysisError, "code_1"),
    ("n_dc = 2", "n_dc = 1", BenchError, "printed 1 DC inputs"),
    ("standby_icm         =  2.5", "standby_icm         =  -2.5", BenchError, "VCM below zero"),
    ("standby_icm_early   =  2.4", "standby_icm_early   =  -2.4", BenchError, "VCM below zero"),
])
def test_a_missing_or_garbled_line_fails(old, new, error, complaint):
    assert old in LOG
    with pytest.raises(error, match=complaint):
        convert.read_restart(LOG.replace(old, new))


def test_an_error_line_of_the_deck_fails():
    with pytest.raises(AnalysisError, match="ends 9"):
        convert.read_restart(LOG + "error: conversion 1 ends 9 periods after its sampling instant, not 10\n")


@pytest.mark.parametrize("vin, code, expected", [(0.25, 640, 1.0), (0.25, 638, 1.0), (0.25, 639, 0.0), (0.25, 641, 2.0),
                                                 (-0.25, 384, 1.0), (-0.25, 382, 1.0), (-0.25, 383, 0.0)])
def test_the_restart_error_is_the_distance_from_the_endpoint_line(vin, code, expected):
    # the line through (-0.5, 255.5) and (+0.5, 767.5): x = 511.5 + 512 vin
    assert convert.restart_error([-0.5, 0.1, 0.5], [255, 563, 767], vin, code) == pytest.approx(expected)
    assert convert.restart_error([0.5, 0.1, -0.5], [767, 563, 255], vin, code) == pytest.approx(expected)


class FakeModel:
    def convert(self, vin, noisy=True):
        return ideal_code(vin)


def part_log(part):
    vin = list(part.dc)
    lines = [f"n_dc = {len(vin)}", f"n_sine = {part.sine_count}", "sine_amp = 0.891251", "sine_freq = 25000",
             "sine_t0 = 0"]
    lines += [f"dc_vin_{k} = {v}" for k, v in enumerate(vin)]
    sines = [0.891251 * np.sin(2 * np.pi * 25e3 * (k + part.sine_first) * 5e-6) for k in range(part.sine_count)]
    for k, v in enumerate(vin + sines):
        lines += [f"code_{k} = {int(ideal_code(v))}", f"tsmp_{k} = {(k + part.sine_first) * 5e-6}"]
    lines += [f"{name} = 0.1" for name in convert.POWER]
    return "\n".join(lines) + "\n"


def run_bench(monkeypatch, tmp_path, capsys, restart_log):
    parts = convert.deck_parts(convert.dc_inputs(convert.plain_deck(convert.DECK, "h", NETLIST)))
    logs = {f"convert_{k}": part_log(part) for k, part in enumerate(parts)}
    logs[f"convert_{len(parts)}"] = restart_log

    class FakeDeck:
        def __init__(self, text, name, folder, beside=False):
            self.name = name

        def result(self):
            return logs[self.name]

        def stop(self):
            pass
    for name, value in (("HEADER", "h"), ("NETLIST", str(NETLIST)), ("DIR", str(tmp_path)), ("VREF", "1.0"),
                        ("VCM", "0.5"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setattr(convert, "Deck", FakeDeck)
    monkeypatch.setattr(convert.blocks, "converter", lambda *a, **k: (FakeModel(), None, None))
    code = convert.main([])
    return code, capsys.readouterr()


def test_the_bench_prints_the_restart_figures_beside_the_old_ones(monkeypatch, tmp_path, capsys):
    code, out = run_bench(monkeypatch, tmp_path, capsys, LOG)
    assert code == 0, out.err
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", out.out))
    assert float(found["dc_err_lsb"]) == pytest.approx(0.5, abs=0.5) and found["power_uw"] == "0.1"
    assert found["restart_code_after"] == "788" and found["standby_current_na"] == "2.75"
    line = convert.endpoint_line([-0.940429688, 0.940429688], [int(ideal_code(-0.940429688)),
                                                                int(ideal_code(0.940429688))])
    assert float(found["restart_err_lsb"]) == pytest.approx(abs(788.5 - float(line(0.5142))), abs=1e-5)
    assert f"model {int(ideal_code(0.5142))}" in out.out


def test_a_failed_restart_part_fails_the_bench(monkeypatch, tmp_path, capsys):
    code, out = run_bench(monkeypatch, tmp_path, capsys, LOG.replace("tclk_s = 4.166666667e-07\n", ""))
    assert code == 2
    assert "# part 5 failed: the restart part" in out.out and "1 of 6 parts failed" in out.err
    assert "dc_err_lsb" not in out.out and "restart_err_lsb" not in out.out
