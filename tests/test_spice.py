from pathlib import Path

import pytest

from model import spice
from model.netlist import flatten, read
from model.spice import BenchError

CASES = Path(__file__).parent / "cases"


def test_inner_nets_take_the_netlist_form():
    deck = ".ic v(xdut.x1.xp)=0 v(XDUT.x1.s)=1\nsave v(xdut.ap) v(xother.x1.xp)\n"
    extracted = flatten(read(CASES / "comp_extracted.sp"), "sar_comp")
    hierarchy = flatten(read(CASES / "comp_hierarchy.sp"), "sar_comp")
    assert spice.inner_nets(deck, "xdut", extracted) == ".ic v(xdut.x1_xp)=0 v(xdut.x1_s)=1\nsave v(xdut.ap) v(xother.x1.xp)\n"
    assert spice.inner_nets(deck, "xdut", hierarchy) == ".ic v(xdut.x1.xp)=0 v(xdut.x1.s)=1\nsave v(xdut.ap) v(xother.x1.xp)\n"
    assert spice.inner_nets(".ic v(xdut.x2.ql)=0\n", "xdut", extracted) == ".ic v(xdut.x2_ql)=0\n"
    with pytest.raises(BenchError, match="x2.qm"):
        spice.inner_nets(".ic v(xdut.x2.qm)=0\n", "xdut", extracted)


def test_inner_nets_reach_element_nodes_and_pairs():
    extracted = flatten(read(CASES / "comp_extracted.sp"), "sar_comp")
    deck = "lhp mid xdut.x1.xp 1e9\nnoise v(xdut.x1.xp, xdut.x1.xn) vinp dec 20 1k 1g\n"
    assert spice.inner_nets(deck, "xdut", extracted) == (
        "lhp mid xdut.x1_xp 1e9\nnoise v(xdut.x1_xp, xdut.x1_xn) vinp dec 20 1k 1g\n")


def test_plain_deck_includes_header_and_cells(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("bench: a test\nxdut a b ck q vdd 0 sar_comp\n.ic v(xdut.x1.xp)=0\n.include $ROOT/x.inc\n.end\n")
    deck = spice.plain_deck(bench, "/h/header.spice", CASES / "comp_extracted.sp")
    lines = deck.splitlines()
    assert lines[0] == "* bench: a test"
    assert lines[1] == '.include "/h/header.spice"'
    assert ".ic v(xdut.x1_xp)=0" in deck
    assert f".include {spice.ROOT}/x.inc" in deck
    with pytest.raises(BenchError, match="missing"):
        spice.plain_deck(tmp_path / "none.sp", "h", CASES / "comp_extracted.sp")


def test_values_take_the_last_and_skip_words():
    log = "c0_ff = 2.35\nratio1 = 2.0001\nc0_ff = 2.36\nnote = estimate\n"
    found = spice.values(log)
    assert found == {"c0_ff": 2.36, "ratio1": 2.0001}
    with pytest.raises(BenchError, match="ratio2"):
        spice.figure(found, "ratio2", "dac_bitstep")


def test_run_deck_fails_on_an_error_line(tmp_path):
    good = spice.run_deck("* ok\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet va = v(a)\nprint va\n.endc\n.end\n", "good", tmp_path)
    assert spice.values(good)["va"] == pytest.approx(1.0)
    with pytest.raises(BenchError):
        spice.run_deck("* bad\nv1 a 0 1\nxbad a 0 nosuchcell\n.control\nop\n.endc\n.end\n", "bad", tmp_path)


def test_a_deck_runs_beside_others_and_can_be_stopped(tmp_path):
    slow = spice.Deck("* slow\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1n\n.control\ntran 1n 2m\n.endc\n.end\n", "slow", tmp_path)
    quick = spice.run_deck("* quick\nv1 a 0 2\nr1 a 0 1k\n.control\nop\nlet va = v(a)\nprint va\n.endc\n.end\n",
                           "quick", tmp_path)
    assert spice.values(quick)["va"] == pytest.approx(2.0)
    slow.stop()
    with pytest.raises(BenchError):
        slow.result()


def test_a_deck_beside_another_runs_at_a_lower_priority(tmp_path):
    text = "* op\nv1 a 0 3\nr1 a 0 1k\n.control\nop\nlet va = v(a)\nprint va\n.endc\n.end\n"
    first = spice.Deck(text, "first", tmp_path)
    beside = spice.Deck(text, "beside", tmp_path, beside=True)
    assert first.process.args[0] == "ngspice"
    assert beside.process.args[:3] == ["nice", "-n", str(spice.BESIDE_NICE)]
    assert spice.BESIDE_NICE > 0
    for deck in (first, beside):
        assert spice.values(deck.result())["va"] == pytest.approx(3.0)


RECOVERED = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
             "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
             "Note: Starting source stepping\nWarning: source stepping failed\n"
             "Note: Transient op started\n")


class Finished:
    def wait(self):
        return 0


def finished_deck(tmp_path, log):
    deck = spice.Deck.__new__(spice.Deck)
    deck.name, deck.log, deck.process = "part", tmp_path / "part.log", Finished()
    deck.log.write_text(log)
    return deck


def test_a_recovered_operating_point_is_no_failure(tmp_path):
    log = RECOVERED + "Note: Transient op finished successfully\n\ncode_0 = 479\n"
    assert finished_deck(tmp_path, log).result() == log


@pytest.mark.parametrize("log", [
    RECOVERED + "Error: Transient op failed, timestep too small\n",
    RECOVERED + "Note: Transient op finished successfully\nWarning: Dynamic gmin stepping failed\n",
    RECOVERED.replace("Note: Starting source stepping\nWarning: source stepping failed\n", "")
    + "Note: Transient op finished successfully\nerror: a measure failed\n",
    "Warning: Dynamic gmin stepping failed\ncode_0 = 479\n",
])
def test_a_failed_or_partly_recovered_operating_point_fails(tmp_path, log):
    with pytest.raises(BenchError):
        finished_deck(tmp_path, log).result()
