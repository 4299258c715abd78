"""Known answers for the behavioural model (model.sar, model.blocks, model.bench)."""

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from model import LSB_V, bench, blocks, sar
from model.spice import BenchError

CASES = Path(__file__).parent / "cases"
UNIT = 2.35e-15
RECORD = sar.Record.near(1.1e3)


def with_bit(converter, bit, extra_units):
    bits = UNIT * 2.0 ** np.arange(sar.DAC_BITS)
    bits[bit] += extra_units * UNIT
    side = sar.Side(bits, UNIT)
    return dataclasses.replace(converter, p=side, n=side)


def bowed(peak_lsb):
    """k (u - u^3), u = vin / 0.9 V: zero at -0.9, 0 and +0.9 V, largest (0.385 k) at u = 1/sqrt(3)."""
    k = peak_lsb * LSB_V / (2 / (3 * np.sqrt(3)))
    return np.polynomial.Polynomial([0.0, 1 + k / 0.9, 0.0, -k / 0.9 ** 3]), k


def test_ideal_converter_follows_the_ideal_rule():
    vin = np.linspace(-0.999, 0.999, 20001)
    expected = np.clip(np.floor((vin + 1.0) / LSB_V), 0, 1023).astype(int)
    assert np.array_equal(sar.ideal().convert(vin, noisy=False), expected)
    assert sar.ideal().convert(np.array([0.0, -1e-6]), noisy=False).tolist() == [512, 511]


def test_ideal_converter_gives_the_textbook_sndr_and_zero_dnl():
    model = sar.ideal()
    codes = model.convert(RECORD.vin(), noisy=False)
    assert sar.spectrum(codes, RECORD.cycles).sndr_db == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.15)
    linearity = sar.linearity(model)
    assert linearity.dnl_lsb < 0.01 and linearity.inl_lsb < 0.01 and linearity.missing == 0


@pytest.mark.parametrize("extra", [0.5, -0.5, 0.25])
def test_a_known_msb_error_gives_its_dnl_at_midscale(extra):
    linearity = sar.linearity(with_bit(sar.ideal(), 8, extra))
    # codes 511 and 512 span the MSB's step less the rest of the array: (1 + extra) units wide
    assert linearity.dnl[511 - 1] == pytest.approx(extra, abs=0.01)
    assert linearity.dnl[512 - 1] == pytest.approx(extra, abs=0.01)
    assert linearity.dnl_lsb == pytest.approx(abs(extra), abs=0.01)


def test_a_bit_built_from_too_few_units_loses_codes():
    half = with_bit(sar.ideal(), 7, -64)      # bit 7 as two bit-5 cells: 64 units, not 128
    assert sar.linearity(half).missing > 100
    codes = half.convert(RECORD.vin(), noisy=False)
    assert sar.spectrum(codes, RECORD.cycles).sndr_db < 45


def test_an_odd_bow_costs_its_third_harmonic_and_a_straight_line_misses_it():
    transfer, k = bowed(2.0)
    model = dataclasses.replace(sar.ideal(), transfer=transfer)
    sndr = sar.spectrum(model.convert(RECORD.vin(), noisy=False), RECORD.cycles).sndr_db
    u = RECORD.amplitude / 0.9
    signal = (RECORD.amplitude + k * (u - 0.75 * u ** 3)) ** 2 / 2
    third = (k * u ** 3 / 4) ** 2 / 2
    expected = 10 * np.log10(signal / (LSB_V ** 2 / 12 + third))
    assert sndr == pytest.approx(expected, abs=0.3)
    assert sndr < 60.96 - 3
    # a gain and an offset through -0.9, 0 and +0.9 V see no bow at all
    ends = np.array([-0.9, 0.0, 0.9])
    line = np.polynomial.Polynomial.fit(ends, transfer(ends), 1).convert()
    assert line.coef[1] == pytest.approx(1.0, abs=1e-9)
    straight = dataclasses.replace(model, transfer=line)
    assert sar.spectrum(straight.convert(RECORD.vin(), noisy=False), RECORD.cycles).sndr_db > 60.8
    # the fit of the hold deck's thirteen points recovers it
    points = np.array([0, 0.05, -0.05, 0.1, -0.1, 0.16, -0.16, 0.3, -0.3, 0.6, -0.6, 0.9, -0.9])
    fitted = sar.fit_transfer(points, transfer(points), 3)
    assert np.allclose(fitted.coef, transfer.coef, atol=1e-9)


def test_fit_needs_third_order_and_enough_points():
    with pytest.raises(sar.ModelError):
        sar.fit_transfer([0, 1, 2, 3, 4], [0, 1, 2, 3, 4], 1)
    with pytest.raises(sar.ModelError):
        sar.fit_transfer([0, 1, 2, 3], [0, 1, 2, 3], 3)


def test_mismatch_draws_scale_with_the_units():
    rng = np.random.default_rng(7)
    base = sar.ideal()
    drawn = np.array([sar.draw_mismatch(base, 0.01, rng).p.bits for _ in range(4000)]) / base.p.bits - 1
    spread = drawn.std(axis=0)
    assert spread[0] == pytest.approx(0.01, rel=0.08)
    assert spread[8] == pytest.approx(0.01 / 16, rel=0.08)


def test_noise_terms_have_their_textbook_values():
    model = sar.ideal(unit=1.2e-12 / 512, temperature=300.0)
    assert model.ktc_rms == pytest.approx(np.sqrt(2 * 1.380649e-23 * 300 / 1.2e-12), rel=1e-6)
    # comparator noise adds to quantisation as input-referred white noise
    for noise in (0.5e-3, 1.0e-3):
        noisy = dataclasses.replace(model, noise=noise)
        codes = noisy.convert(RECORD.vin(), np.random.default_rng(3))
        total = LSB_V ** 2 / 12 + noise ** 2 + model.ktc_rms ** 2
        expected = 10 * np.log10(RECORD.amplitude ** 2 / 2 / total)
        assert sar.spectrum(codes, RECORD.cycles).sndr_db == pytest.approx(expected, abs=0.4)


def test_attenuation_and_offset_act_at_the_top_plate():
    model = dataclasses.replace(sar.ideal(), attenuation=0.5, offset=2 * LSB_V)
    # an offset of 2 LSB at the top plates is 4 LSB at the input where the plates see half the DAC
    assert model.convert(np.array([-3.5 * LSB_V]), noisy=False)[0] == 512


def with_memory(bit, down=0.0, up=0.0):
    memory_down, memory_up = np.zeros(sar.DAC_BITS), np.zeros(sar.DAC_BITS)
    memory_down[bit], memory_up[bit] = down, up
    return dataclasses.replace(sar.ideal(), memory_down=memory_down, memory_up=memory_up)


def test_the_ideal_transitions_lie_on_their_codes_edges():
    model = sar.ideal()
    for code, edge in ((512, 0.0), (768, 0.5), (256, -0.5), (513, LSB_V), (1, -1.0 + LSB_V)):
        assert sar.transition(model, code) == pytest.approx(edge, abs=1e-8)
    with pytest.raises(sar.ModelError):
        sar.transition(model, 0)
    with pytest.raises(sar.ModelError):
        sar.transition(model, 768, span=0.4)


@pytest.mark.parametrize("memory", [0.25 * LSB_V, -0.4 * LSB_V])
def test_a_memory_after_topp_stepped_down_moves_the_transitions_above_midscale(memory):
    model = with_memory(8, down=memory)
    # B8 decides 767|768 right after bit 8 stepped TOPP down, on x - D + m
    assert sar.transition(model, 768) == pytest.approx(0.5 - memory, abs=1e-8)
    # and the plates keep it: B0 decides 512|513 after the same step
    assert sar.transition(model, 513) == pytest.approx(LSB_V - memory, abs=1e-8)
    # B9 decides before any step, and below midscale TOPP stepped up
    assert sar.transition(model, 512) == pytest.approx(0.0, abs=1e-8)
    assert sar.transition(model, 256) == pytest.approx(-0.5, abs=1e-8)
    assert sar.transition(model, 511) == pytest.approx(-LSB_V, abs=1e-8)


@pytest.mark.parametrize("memory", [0.25 * LSB_V, -0.4 * LSB_V])
def test_a_memory_after_topp_stepped_up_moves_the_transitions_below_midscale(memory):
    model = with_memory(8, up=memory)
    assert sar.transition(model, 256) == pytest.approx(-0.5 - memory, abs=1e-8)
    assert sar.transition(model, 511) == pytest.approx(-LSB_V - memory, abs=1e-8)
    assert sar.transition(model, 768) == pytest.approx(0.5, abs=1e-8)
    assert sar.transition(model, 513) == pytest.approx(LSB_V, abs=1e-8)


def test_memories_of_the_steps_add_up_and_act_at_the_top_plates():
    memory_down, memory_up = np.zeros(sar.DAC_BITS), np.zeros(sar.DAC_BITS)
    memory_down[8], memory_up[7] = 0.1 * LSB_V, 0.05 * LSB_V
    model = dataclasses.replace(sar.ideal(), attenuation=0.5, memory_down=memory_down, memory_up=memory_up)
    # code 512's upper edge: bit 8 stepped TOPP down, bit 7 up; 0.15 LSB at the plates is 0.3 LSB at the input
    assert sar.transition(model, 513) == pytest.approx(0.7 * LSB_V, abs=1e-8)
    # 768|769 follows bit 8 down and bit 7 down: bit 7's up memory is not taken
    assert sar.transition(model, 769) == pytest.approx(0.5 + LSB_V - 0.2 * LSB_V, abs=1e-8)
    with pytest.raises(sar.ModelError, match="memory_up"):
        dataclasses.replace(sar.ideal(), memory_up=np.zeros(8))
    with pytest.raises(sar.ModelError, match="memory_down"):
        dataclasses.replace(sar.ideal(), memory_down=np.full(9, np.nan))


def test_record_is_coherent_and_states_its_bin():
    assert (RECORD.length, RECORD.cycles) == (8192, 45)
    assert RECORD.fin == pytest.approx(1098.63, abs=0.01)
    with pytest.raises(sar.ModelError):
        sar.Record(8192, 44)
    with pytest.raises(sar.ModelError):
        sar.Record(1000, 45)


def test_spectrum_reads_a_full_scale_sine_as_zero_dbfs():
    n = np.arange(4096)
    codes = 512 + 511.5 * np.sin(2 * np.pi * 45 * n / 4096)
    spectrum = sar.spectrum(np.round(codes), 45)
    assert spectrum.power_dbfs[45] == pytest.approx(20 * np.log10(511.5 / 512), abs=0.01)
    with pytest.raises(sar.ModelError):
        sar.spectrum(np.full(4096, 512.0), 45)


@pytest.mark.parametrize("order", [[3.0, 1.0, 2.0], [1.0, 3.0, 2.0], [2.0, 1.0, 3.0]])
def test_worst_picks_the_extreme_in_any_order(order):
    assert bench.worst(order, lambda v: v) == 3.0
    assert bench.worst(order, lambda v: v, highest=False) == 1.0


def test_dac_voltage_follows_the_decisions():
    side = sar.Side.binary(UNIT)
    assert blocks.sar.dac_voltage(1023, side, side, 0.5) == pytest.approx(511 / 512)
    assert blocks.sar.dac_voltage(0, side, side, 0.5) == pytest.approx(-511 / 512)
    assert blocks.sar.dac_voltage(512, side, side, 0.5) == pytest.approx(0.5 - 255 / 512)


def hold_log(attenuation, transfer, offsets_mv=None):
    side = sar.Side.binary(UNIT)
    model = dataclasses.replace(sar.ideal(), transfer=transfer)
    points = [0, 0.05, -0.05, 0.1, -0.1, 0.16, -0.16, 0.3, -0.3, 0.6, -0.6, 0.9, -0.9]
    lines = []
    for j, v in enumerate(points):
        code = int(model.convert(np.array([v]), noisy=False)[0])
        code = min(max(code + (offsets_mv or [0] * 13)[j], 0), 1023)
        x = transfer(v)
        dac = sar.dac_voltage(code, side, side, 0.5)
        residue = attenuation * (x - dac)
        held = residue + attenuation * dac
        lines += [f"vin_{j} = {v}", f"held_{j} = {held:.9f}", f"code_{j} = {code}", f"residue_{j} = {residue:.9f}"]
    return "\n".join(lines) + "\n"


def test_sampling_recovers_attenuation_and_transfer():
    transfer, _ = bowed(1.0)
    transfer = transfer + np.polynomial.Polynomial([0.4e-3, 0.01])
    log = hold_log(0.96, transfer, offsets_mv=[3, -2, 0, 1, 0, -4, 2, 0, 0, 5, -1, 0, 0])
    attenuation, fitted, residual = blocks.sampling(blocks.read_hold(log), sar.Side.binary(UNIT), 0.5)
    assert attenuation == pytest.approx(0.96, rel=1e-6)
    assert np.allclose(fitted.coef, transfer.coef, atol=1e-7)
    assert residual < 1e-7


def test_hold_and_bitstep_logs_must_be_whole():
    good = hold_log(0.96, np.polynomial.Polynomial([0, 1]))
    with pytest.raises(BenchError, match="residue_12"):
        blocks.read_hold(good.replace("residue_12", "resid_12"))
    with pytest.raises(BenchError, match="code"):
        blocks.read_hold(good.replace("code_3 = ", "code_3 = 2.5\nx = ").replace("code_3 = 2.5\nx = 512", "code_3 = 2.5"))
    with pytest.raises(BenchError, match="held_0"):
        blocks.read_hold(good.replace("held_0 = ", "held_0 = garbled "))
    bitstep = "c0_ff = 2.35\n" + "".join(f"ratio{k} = {2 ** k}\n" for k in range(1, 9))
    assert blocks.read_bitstep(bitstep).bits[8] == pytest.approx(256 * 2.35e-15)
    with pytest.raises(BenchError, match="ratio8"):
        blocks.read_bitstep(bitstep.replace("ratio8", "ratio_8"))
    with pytest.raises(BenchError):
        blocks.read_bitstep(bitstep.replace("c0_ff = 2.35", "c0_ff = 0"))


def flat_array(units=512, size="1.2u", odd=None):
    """A flat sar_cdac as an extraction writes it: units on TOP, a ring dummy on VSS, one unit of size `odd`."""
    lines = [".subckt sar_cdac TOP B0 VSS"]
    lines += [f"X{k} TOP B0 cap_cmim l={odd if odd and k == 7 else size} w={size}" for k in range(units)]
    lines += ["X9999 VSS VSS cap_cmim l=1.2u w=1.2u", ".ends"]
    return "\n".join(lines) + "\n"


def test_unit_area_comes_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    tree = [".subckt sar_cdac_c1 T B\nxu T B cap_cmim w=1.2u l=1.2u\n.ends"]
    for k in range(1, 10):
        tree.append(f".subckt sar_cdac_c{2 ** k} T B\nxa T B sar_cdac_c{2 ** (k - 1)}\nxb T B sar_cdac_c{2 ** (k - 1)}\n.ends")
    tree.append(".subckt sar_cdac TOP B VSS\nxall TOP B sar_cdac_c512\nxr VSS VSS sar_cdac_c1\n.ends")
    netlist.write_text("\n".join(tree) + "\n")
    assert blocks.unit_area_um2(netlist) == pytest.approx(1.44)
    assert blocks.unit_sigma(netlist) == pytest.approx(0.01 / 1.2)
    netlist.write_text(flat_array(size="2u"))
    assert blocks.unit_area_um2(netlist) == pytest.approx(4.0)


@pytest.mark.parametrize("text, message", [
    (flat_array(units=511), "511 cap_cmim"),
    (flat_array(odd="1.3u"), "differ in size"),
    (".subckt sar_cdac_c2 T B\n.ends\n", "sar_cdac"),
])
def test_unit_area_fails_on_a_wrong_array(tmp_path, text, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(Exception, match=message):
        blocks.unit_area_um2(netlist)


def test_frequency_reads_suffixes_and_rejects_garbage():
    assert bench.frequency("1.1k") == pytest.approx(1100.0)
    assert bench.frequency("2200") == pytest.approx(2200.0)
    for bad in ("", "fast", "-1k", "0"):
        with pytest.raises(ValueError):
            bench.frequency(bad)


def fake_decks(monkeypatch, tmp_path, broken=None):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(flat_array())
    logs = {
        "dac_bitstep": "c0_ff = 2.35\n" + "".join(f"ratio{k} = {2 ** k}\n" for k in range(1, 9)),
        "hold": hold_log(0.96, np.polynomial.Polynomial([0, 1])),
        "comp_offset": "offset_mv = 0.05\n",
        "comp_noise": "noise_mv = 0.15\n",
        "comp_memory": "".join(f"memory_{bit}_{way}_mv = {value}\n"
                               for bit, way, value in ((8, "down", 0.02), (8, "up", -0.01), (7, "down", 0.01),
                                                       (7, "up", 0.0))),
    }
    if broken:
        logs[broken] = "nothing here\n"
    monkeypatch.setattr(blocks, "run_all", lambda names, header, net, folder, beside=False, at_once=None:
                        {name: logs[name] for name in names})
    for key, value in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                       "SIGNOFF_VREF": "1.0", "SIGNOFF_VCM": "0.5", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(key, value)


def test_model_bench_prints_its_figures_and_writes_its_curves(monkeypatch, tmp_path, capsys):
    fake_decks(monkeypatch, tmp_path)
    assert bench.main(["--fin", "1.1k"]) == 0
    out = capsys.readouterr().out
    found = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("#"))
    # quantisation, 0.83 % units, 0.15 mV comparator noise and kT/C on 1.2 pF: about 60 dB
    assert 58.5 < float(found["sndr_db"]) < 61.0
    assert float(found["noise_quantisation_mv"]) == pytest.approx(0.5638, abs=1e-3)
    assert float(found["noise_comparator_mv"]) == pytest.approx(0.15 / 0.96, rel=1e-3)
    assert 0.0 < float(found["dnl_lsb"]) < 0.5
    assert "input bin 45 (1098.63 Hz)" in out
    assert (tmp_path / "spectrum.csv").read_text().startswith("bin,freq_hz,power_dbfs\n0,")
    assert (tmp_path / "linearity.csv").read_text().splitlines()[1].startswith("1,")


@pytest.mark.parametrize("deck", ["dac_bitstep", "hold", "comp_offset", "comp_noise", "comp_memory"])
def test_model_bench_fails_on_a_deck_without_figures(monkeypatch, tmp_path, capsys, deck):
    fake_decks(monkeypatch, tmp_path, broken=deck)
    assert bench.main([]) != 0
    assert "error: model" in capsys.readouterr().err
    assert not (tmp_path / "spectrum.csv").exists()


def test_model_bench_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main([]) != 0


class FakeDeck:
    started, stopped, beside = [], [], []

    def __init__(self, text, name, folder, beside=False):
        self.name = name
        FakeDeck.started.append(name)
        FakeDeck.beside.append(beside)

    def result(self):
        if self.name == "comp_offset":
            raise blocks.BenchError("comp_offset deck failed")
        return f"{self.name} log"

    def stop(self):
        FakeDeck.stopped.append(self.name)


def test_block_decks_start_together_and_a_failure_stops_them_all(monkeypatch):
    monkeypatch.setattr(blocks, "Deck", FakeDeck)
    monkeypatch.setattr(blocks, "plain_deck", lambda path, header, netlist: path)
    FakeDeck.started, FakeDeck.stopped, FakeDeck.beside = [], [], []
    assert blocks.run_all(["hold", "dac_bitstep"], "h", "n", "f") == {"hold": "hold log",
                                                                      "dac_bitstep": "dac_bitstep log"}
    assert FakeDeck.beside == [False, True]
    FakeDeck.beside = []
    blocks.run_all(["hold", "dac_bitstep"], "h", "n", "f", beside=True)
    assert FakeDeck.beside == [True, True]
    FakeDeck.started, FakeDeck.stopped = [], []
    with pytest.raises(blocks.BenchError, match="comp_offset"):
        blocks.run_all(["hold", "comp_offset", "comp_noise"], "h", "n", "f")
    assert FakeDeck.started == ["hold", "comp_offset", "comp_noise"]
    assert sorted(FakeDeck.stopped) == ["comp_noise", "comp_offset", "hold"]


MEMORY_LOG = "memory_8_down_mv = 0.02\nmemory_8_up_mv = -0.01\nmemory_7_down_mv = 0.008\nmemory_7_up_mv = 0.004\n"


def test_memory_log_gives_each_bit_and_scales_the_smaller_ones_by_their_steps():
    down, up = blocks.read_memory(MEMORY_LOG)
    assert (down[8], up[8], down[7], up[7]) == pytest.approx((2e-5, -1e-5, 8e-6, 4e-6))
    assert down[6] == pytest.approx(4e-6) and down[0] == pytest.approx(8e-6 / 128)
    assert up[5] == pytest.approx(1e-6) and up[0] == pytest.approx(4e-6 / 128)


@pytest.mark.parametrize("old, new", [
    ("memory_7_up_mv", "memory_7_upp_mv"),
    ("memory_8_down_mv = 0.02", "memory_8_down_mv = garbled"),
    ("memory_8_up_mv = -0.01", "memory_8_up_mv = nan"),
])
def test_memory_log_fails_when_a_figure_is_missing_or_garbled(old, new):
    with pytest.raises(BenchError, match="comp_memory"):
        blocks.read_memory(MEMORY_LOG.replace(old, new))


def test_model_bench_prints_the_memory_term(monkeypatch, tmp_path, capsys):
    fake_decks(monkeypatch, tmp_path)
    assert bench.main(["--fin", "1.1k"]) == 0
    out = capsys.readouterr().out
    found = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("#"))
    assert 0.0 <= float(found["noise_memory_mv"]) < 0.1
    assert "bit 8 +0.02000 / -0.01000 mV, bit 7 +0.01000 / +0.00000 mV" in out


class CountedDeck:
    running, most = 0, 0

    def __init__(self, text, name, folder, beside=False):
        self.name, self.finished = name, False
        CountedDeck.running += 1
        CountedDeck.most = max(CountedDeck.most, CountedDeck.running)

    def done(self):
        return True

    def result(self):
        if not self.finished:
            self.finished = True
            CountedDeck.running -= 1
        return f"{self.name} log"

    def stop(self):
        pass


@pytest.mark.parametrize("at_once, most", [(None, 4), (2, 2), (1, 1)])
def test_block_decks_run_at_most_at_once_at_a_time(monkeypatch, at_once, most):
    monkeypatch.setattr(blocks, "Deck", CountedDeck)
    monkeypatch.setattr(blocks, "plain_deck", lambda path, header, netlist: path)
    CountedDeck.running, CountedDeck.most = 0, 0
    names = ["hold", "comp_memory", "comp_offset", "dac_bitstep"]
    assert blocks.run_all(names, "h", "n", "f", at_once=at_once) == {name: f"{name} log" for name in names}
    assert CountedDeck.most == most


@pytest.mark.parametrize("offset_mv", [0.5, -0.3])
def test_the_deck_offset_is_where_the_model_turns_at_midscale(monkeypatch, tmp_path, offset_mv):
    # comp_offset prints the input at which its decision turns from 0 to 1; the model turns there too, at the top
    # plates, which see the input attenuated
    fake_decks(monkeypatch, tmp_path)
    logs = blocks.run_all(["hold", "comp_memory", "comp_offset", "dac_bitstep"], "h", "n", tmp_path)
    logs["comp_offset"] = f"offset_mv = {offset_mv}\n"
    monkeypatch.setattr(blocks, "run_all", lambda names, *args, **kwargs: {name: logs[name] for name in names})
    model, _, _ = blocks.converter("h", "n", tmp_path, 0.5, 300.0, noise=False)
    assert model.offset == pytest.approx(-offset_mv * 1e-3)
    assert sar.transition(model, 512) == pytest.approx(offset_mv * 1e-3 / 0.96, abs=1e-8)
