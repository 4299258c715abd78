"""Known answers for the transitions bench (model.transitions), on stand-in decks that convert ideally about
transitions placed where a test wants them."""

import ast

import numpy as np
import pytest

from model import LSB_V, convert, sar, transitions
from model.spice import BenchError


def part_log(inputs, codes):
    """A convert deck's log, its inputs printed to six digits as ngspice prints them."""
    lines = [f"n_dc = {len(inputs)}", "n_sine = 0", "sine_amp = 0.891251", "sine_freq = 25000", "sine_t0 = 1e-6"]
    lines += [f"dc_vin_{k} = {v:.6g}" for k, v in enumerate(inputs)]
    lines += [f"code_{k} = {c}" for k, c in enumerate(codes)]
    lines += [f"tsmp_{k} = {2e-6 + 5e-6 * k}" for k in range(len(inputs))]
    lines += [f"{name} = 0.5" for name in convert.POWER]
    return "\n".join(lines) + "\n"


class Converter:
    """Decks of a converter whose transition below each code lies at edges[code]; the codes around it are
    code - 1 and code. started lists each deck's inputs; broken names a code whose deck fails."""

    def __init__(self, edges, broken=None, garbled=None, moved=0.0):
        self.edges, self.broken, self.garbled, self.moved, self.started = edges, broken, garbled, moved, []

    def install(self, monkeypatch):
        owner = self

        class FakeDeck:
            def __init__(self, text, name, folder, beside=False):
                self.code, self.inputs = ast.literal_eval(text)
                owner.started.append((self.code, list(self.inputs)))

            def result(self):
                if self.code == owner.broken:
                    raise BenchError("transition deck failed (timestep too small)")
                codes = [self.code if v >= owner.edges[self.code] else self.code - 1 for v in self.inputs]
                log = part_log([v + owner.moved for v in self.inputs], codes)
                if self.code == owner.garbled:
                    log = log.replace("code_1 = ", "code_1 = x")
                return log

            def stop(self):
                pass

        monkeypatch.setattr(transitions, "Deck", FakeDeck)
        monkeypatch.setattr(convert, "part_deck", lambda header, netlist, inputs, title=None:
                            repr((int(title.split("code ")[1].split(",")[0]), [float(v) for v in inputs])))


def run_search(monkeypatch, model, edges, **faults):
    converter = Converter(edges, **faults)
    converter.install(monkeypatch)
    searches = [transitions.Search(code, v) for code, v in model.items()]
    transitions.search(searches, "h", "n", "f")
    return searches, converter


@pytest.mark.parametrize("offset_lsb", [0.0, 0.13, -0.37, 0.49, 0.02, -0.23])
def test_a_transition_inside_the_first_grid_is_found_to_the_fine_step(monkeypatch, offset_lsb):
    model = {512: 0.0, 768: 0.4822, 256: -0.4822}
    edges = {code: v + offset_lsb * LSB_V for code, v in model.items()}
    searches, converter = run_search(monkeypatch, model, edges)
    for s in searches:
        assert s.high - s.low == pytest.approx(transitions.FINE_STEP_LSB * LSB_V, rel=1e-6)
        assert s.low < edges[s.code] <= s.high
        assert abs(s.difference_lsb + offset_lsb) <= transitions.FINE_STEP_LSB / 2 + 1e-6
    # two stages of three decks at once: the coarse grids, then the fine ones
    assert len(converter.started) == 6
    assert [len(inputs) for _, inputs in converter.started] == [5, 5, 5, 4, 4, 4]


@pytest.mark.parametrize("offset_lsb", [0.8, -1.1, 2.3, -2.9])
def test_the_grid_moves_on_until_it_holds_the_transition(monkeypatch, offset_lsb):
    model = {768: 0.4822}
    edges = {768: 0.4822 + offset_lsb * LSB_V}
    searches, converter = run_search(monkeypatch, model, edges)
    s = searches[0]
    assert s.low < edges[768] <= s.high
    assert s.difference_lsb == pytest.approx(-offset_lsb, abs=transitions.FINE_STEP_LSB / 2 + 1e-6)
    coarse = [inputs for _, inputs in converter.started if len(inputs) == transitions.COARSE_POINTS]
    # the first grid spans +-0.5 LSB, each move 1.25 LSB more
    assert len(coarse) == 2 + (abs(offset_lsb) > 1.75)
    assert np.all(np.diff(sorted(sum(coarse, []))) == pytest.approx(transitions.COARSE_STEP_LSB * LSB_V))


def test_a_transition_beyond_the_moves_fails(monkeypatch):
    with pytest.raises(BenchError, match="no transition"):
        run_search(monkeypatch, {512: 0.0}, {512: 5 * LSB_V})


def test_a_deck_that_stops_fails_the_search_once_the_others_have_ended(monkeypatch, capsys):
    with pytest.raises(BenchError, match="1 of 3 decks failed.*timestep too small"):
        run_search(monkeypatch, {512: 0.0, 768: 0.4822, 256: -0.4822}, {512: 0.0, 768: 0.4822, 256: -0.4822},
                   broken=768)
    out = capsys.readouterr().out
    assert "767|768 failed at stage 0" in out and "255|256" not in out


def test_a_deck_that_converts_other_inputs_fails_the_search(monkeypatch):
    with pytest.raises(BenchError, match="other inputs"):
        run_search(monkeypatch, {512: 0.0}, {512: 0.0}, moved=10e-6)


def test_a_garbled_code_fails_the_search(monkeypatch):
    with pytest.raises(Exception, match="code_1"):
        run_search(monkeypatch, {512: 0.0}, {512: 0.0}, garbled=512)


@pytest.mark.parametrize("inputs, codes, expected", [
    ([0.1, 0.2, 0.3, 0.4], [511, 511, 512, 513], (0.2, 0.3)),
    ([0.4, 0.3, 0.2, 0.1], [513, 512, 511, 511], (0.2, 0.3)),
    ([0.1, 0.2], [510, 511], (0.2, None)),
    ([0.2, 0.1], [512, 514], (None, 0.1)),
])
def test_bracket_takes_the_inputs_on_either_side_in_any_order(inputs, codes, expected):
    assert transitions.bracket(inputs, codes, 512) == expected


def test_bracket_fails_where_the_codes_cross_twice():
    with pytest.raises(BenchError, match="more than once"):
        transitions.bracket([0.1, 0.2, 0.3], [512, 511, 512], 512)


def test_the_report_states_each_figure_and_a_miss():
    within = transitions.Search(512, 0.0, low=-0.03 * LSB_V, high=0.02 * LSB_V)
    miss = transitions.Search(768, 0.5, low=0.5 - 0.2 * LSB_V, high=0.5 - 0.15 * LSB_V)
    text = transitions.report([within, miss])
    found = dict(line.split(" = ") for line in text.splitlines() if not line.startswith("#"))
    assert float(found["transition_511_512_diff_lsb"]) == pytest.approx(0.005, abs=1e-4)
    assert float(found["transition_767_768_diff_lsb"]) == pytest.approx(0.175, abs=1e-4)
    assert float(found["transition_767_768_transistors_v"]) == pytest.approx(0.5 - 0.175 * LSB_V, abs=1e-7)
    assert float(found["transition_diff_lsb"]) == pytest.approx(0.175, abs=1e-4)
    assert found["transitions_agreeing"] == "1"
    assert "767|768" in text and "NOT within 0.1 LSB" in text


def test_the_bench_gives_the_model_its_transitions_and_fails_on_a_stopped_deck(monkeypatch, tmp_path, capsys):
    memory_down = np.zeros(sar.DAC_BITS)
    memory_down[8] = 0.2 * LSB_V
    model = sar.Converter(sar.Side.binary(2.35e-15), sar.Side.binary(2.35e-15), np.polynomial.Polynomial([0, 1]),
                          memory_down=memory_down)
    monkeypatch.setattr(transitions.blocks, "converter", lambda *args, **kwargs: (model, None, None))
    for key, value in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                       "SIGNOFF_VREF": "1.0", "SIGNOFF_VCM": "0.5", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(key, value)
    Converter({512: 0.0, 768: 0.5, 256: -0.5}).install(monkeypatch)
    assert transitions.main([]) == 0
    out = capsys.readouterr().out
    found = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("#"))
    # the model's 767|768 moves down by its memory after TOPP stepped down; the stand-in's does not
    assert float(found["transition_767_768_model_v"]) == pytest.approx(0.5 - 0.2 * LSB_V, abs=1e-7)
    assert float(found["transition_767_768_diff_lsb"]) == pytest.approx(-0.2, abs=transitions.FINE_STEP_LSB / 2 + 1e-6)
    assert float(found["transition_255_256_diff_lsb"]) == pytest.approx(0.0, abs=transitions.FINE_STEP_LSB / 2 + 1e-6)
    Converter({512: 0.0, 768: 0.5, 256: -0.5}, broken=256).install(monkeypatch)
    assert transitions.main([]) != 0
    assert "error: transitions" in capsys.readouterr().err
