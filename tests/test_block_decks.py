"""Known answers for the measurements inside the hold and dac_bitstep decks.

Each deck runs in ngspice as it is, with its cells replaced by stand-ins of known behaviour."""

import re

import decks
import numpy as np
import pytest
from decks import figures

from model.codes import ideal_code

HOLD_INPUTS = [-0.9, -0.6, -0.3, -0.16, -0.1, -0.05, 0, 0.05, 0.1, 0.16, 0.3, 0.6, 0.9]
HOLD_GAIN = 1.01           # stand-in: held / applied, after SMP falls
TRACK_GAIN = 1.0           # stand-in: while SMP is high
DAC_SCALE = 0.96           # stand-in: DAC steps against the ideal 1/512 of VREF a unit
UNIT_F = 2.35e-15


def run_deck(tmp_path, deck, replace, cells):
    return decks.run_deck(tmp_path, deck, cells, replace, timeout=120)


# hold: a stand-in core whose top plates follow the input and the DAC inputs without delay

def core_stub(top_n="TOPN"):
    bits = " + ".join(f"{2 ** j}*(v(UP{j}) - v(DN{j}))" for j in range(9))
    swing = f"(v(SMP) > 0.6 ? {TRACK_GAIN} : {HOLD_GAIN})*(v(VINP) - v(VINN)) + {DAC_SCALE}*v(VREF)*({bits})/(512*1.2)"
    ports = " ".join([f"UP{j}" for j in range(8, -1, -1)] + [f"DN{j}" for j in range(8, -1, -1)])
    return (f".subckt sar_core VINP VINN VREF VCM RST SMP CKC {ports} CMP VDDA VSSA\n"
            f"btopp TOPP VSSA v = v(VCM) + 0.5*({swing})\n"
            f"btopn {top_n} VSSA v = v(VCM) - 0.5*({swing})\n"
            "rcmp CMP VSSA 1meg\n.ends\n"
            ".subckt sg13g2_buf_1 X A VDD VSS\ncin A VSS 2f\nrx X VSS 1meg\n.ends\n")


def run_hold(tmp_path, gain_error=None, top_n="TOPN"):
    replace = {".include ../circuits/sar_core.sp": ""}
    if gain_error is not None:
        replace[".param g = 0.037"] = f".param g = {gain_error}"
    return run_deck(tmp_path, "hold.sp", replace, core_stub(top_n))


def expected_hold(gain_error):
    vin = np.array(HOLD_INPUTS)
    codes = np.array([ideal_code(v * (1 + gain_error)) for v in vin])
    # decision of bit k sets cap k - 1 downward (DN) when 1, upward (UP) when 0; the LSB decision sets none
    steps = np.array([sum((1 - 2 * ((code >> (j + 1)) & 1)) * 2 ** j for j in range(9)) for code in codes])
    held = HOLD_GAIN * vin
    return vin, held, codes, held + DAC_SCALE * steps / 512


@pytest.mark.parametrize("gain_error", [None, 0.1])
def test_hold_reads_each_point_after_smp_falls_and_balances_it(tmp_path, gain_error):
    code, output = run_hold(tmp_path, gain_error)
    assert code == 0, output[-2000:]
    found = figures(output)
    vin, held, codes, residue = expected_hold(0.037 if gain_error is None else gain_error)
    for k in range(13):
        assert found[f"vin_{k}"] == pytest.approx(vin[k], abs=1e-6)
        assert found[f"held_{k}"] == pytest.approx(held[k], abs=2e-6)
        assert found[f"code_{k}"] == codes[k]
        assert found[f"residue_{k}"] == pytest.approx(residue[k], abs=2e-6)


def test_hold_codes_are_the_ideal_sar_result_of_the_scaled_input():
    _, _, codes, residue = expected_hold(0.037)
    assert list(codes[:3]) == [34, 193, 352] and codes[6] == 512 and codes[-1] == 989
    # with the stand-in's exact DAC the residue is within one LSB of (1.01 - 0.96 x 1.037) vin
    vin = np.array(HOLD_INPUTS)
    assert np.all(np.abs(residue - (HOLD_GAIN - DAC_SCALE * 1.037) * vin) < 2 * 2.0 / 1024)


def test_hold_fails_without_a_top_plate(tmp_path):
    code, output = run_hold(tmp_path, top_n="TOPX")
    assert code != 0
    assert not re.search(r"(?m)^(held|residue)_\d+ = ", output)


# dac_bitstep: a stand-in array whose bit i is one capacitor C_i that its HI input switches to VREF

TOP_PARASITIC_F = 40e-15


def cdac_stub(caps, top_extra=None):
    """Bit capacitors C_i on TOP, and top_extra from TOP to VSS (default: a dummy unit of C_0 and 40 fF)."""
    lines = [".subckt sar_cdac TOP " + " ".join(f"HI{j}" for j in range(8, -1, -1)) + " "
             + " ".join(f"LO{j}" for j in range(8, -1, -1)) + " VREF VCM VDD VSS"]
    if top_extra is None:
        top_extra = caps[0] + TOP_PARASITIC_F
    if top_extra:
        lines.append(f"cx TOP VSS {top_extra:.6e}")
    for j, cap in enumerate(caps):
        if cap:
            lines.append(f"c{j} TOP B{j} {cap:.6e}")
        lines.append(f"b{j} B{j} VSS v = v(VCM) + (v(VREF) - v(VCM))*v(HI{j})/1.2")
        lines.append(f"rb{j} B{j} VSS 1meg")
    return "\n".join(lines + [".ends"]) + "\n"


def unit_sigma_pct(caps):
    caps = np.asarray(caps)
    weights = 2.0 ** np.arange(9)
    unit = caps.sum() / 511
    return 100 * np.sqrt(np.sum((caps - weights * unit) ** 2 / (weights * unit ** 2)) / 8)


def bit_caps(errors):
    return UNIT_F * 2.0 ** np.arange(9) * (1 + np.asarray(errors))


# one unit's draws, fixed: deviations of a sample with a unit sigma near 0.83 %
DRAW = np.array([0.9, -1.3, 0.4, 1.7, -0.6, -1.1, 0.2, 1.0, -0.5]) * 0.00833 / np.sqrt(2.0 ** np.arange(9))


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_unit_sigma_known_answer(tmp_path, scale):
    caps = bit_caps(scale * DRAW)
    code, output = run_deck(tmp_path, "dac_bitstep.sp", {}, cdac_stub(caps))
    assert code == 0, output[-2000:]
    found = figures(output)
    assert found["unit_sigma_pct"] == pytest.approx(unit_sigma_pct(caps), rel=1e-4)
    assert 0.4 * scale < found["unit_sigma_pct"] < 1.5 * scale
    assert found["c0_ff"] == pytest.approx(caps[0] * 1e15, rel=1e-4)


def test_unit_sigma_is_zero_on_binary_caps(tmp_path):
    code, output = run_deck(tmp_path, "dac_bitstep.sp", {}, cdac_stub(bit_caps(np.zeros(9))))
    assert code == 0, output[-2000:]
    found = figures(output)
    assert abs(found["unit_sigma_pct"]) < 1e-4 and abs(found["ratio_err_pct"]) < 1e-4


@pytest.mark.parametrize("errors, worst", [
    ([0, 0, 0, 0, 0, 0, 0, 0.004, -0.001], 0.4),       # the worst at a high bit, positive
    ([0, -0.003, 0.001, 0, 0, 0, 0, 0, 0], 0.3),        # the worst at a low bit, negative
])
def test_ratio_error_takes_the_worst_bit_in_either_order(tmp_path, errors, worst):
    code, output = run_deck(tmp_path, "dac_bitstep.sp", {}, cdac_stub(bit_caps(errors)))
    assert code == 0, output[-2000:]
    assert figures(output)["ratio_err_pct"] == pytest.approx(worst, rel=1e-3)


@pytest.mark.parametrize("extra", [10e-15, 80e-15])
def test_top_plate_capacitance_known_answer(tmp_path, extra):
    caps = bit_caps(DRAW)
    code, output = run_deck(tmp_path, "dac_bitstep.sp", {}, cdac_stub(caps, caps[0] + extra))
    assert code == 0, output[-2000:]
    assert figures(output)["c_top_ff"] == pytest.approx((caps.sum() + caps[0] + extra) * 1e15, rel=1e-4)


def test_a_top_plate_of_its_bits_alone_fails(tmp_path):
    code, output = run_deck(tmp_path, "dac_bitstep.sp", {}, cdac_stub(bit_caps(np.zeros(9)), 0))
    assert code != 0
    assert not re.search(r"(?m)^\s*c_top_ff = ", output)


def test_a_missing_bit_fails(tmp_path):
    caps = bit_caps(np.zeros(9))
    caps[3] = 0
    code, output = run_deck(tmp_path, "dac_bitstep.sp", {}, cdac_stub(caps))
    assert code != 0
    assert not re.search(r"(?m)^\s*(unit_sigma_pct|ratio_err_pct) = ", output)


# comp_memory: a stand-in core whose plates follow the input and the DAC, and whose evaluations move
# TOPP - TOPN by KAPPA for every unit that the DAC level Q has moved since the last evaluation (R follows Q
# while CKC is high), plus a drift of DRIFT_V in every evaluation

KAPPA = 1e-7
DRIFT_V = 3e-6


def memory_stub(kappa=KAPPA, drift=DRIFT_V, top_n="TOPN"):
    level = " + ".join(f"{2 ** j}*(v(UP{j}) - v(DN{j}))" for j in range(9))
    ports = " ".join([f"UP{j}" for j in range(8, -1, -1)] + [f"DN{j}" for j in range(8, -1, -1)])
    swing = (f"(v(SMP) > 0.6 ? {TRACK_GAIN} : {HOLD_GAIN})*(v(VINP) - v(VINN)) + {DAC_SCALE}*v(VREF)*v(Q)/512"
             f" + {kappa}*v(R) + {drift / 206e-9 / 1e6}*v(W)")
    return (f".subckt sar_core VINP VINN VREF VCM RST SMP CKC {ports} CMP VDDA VSSA\n"
            f"bq Q VSSA v = ({level})/1.2\n"
            "cr R VSSA 1p\n"
            "br VSSA R i = (v(CKC) > 0.6 ? 1e-3*(v(Q) - v(R)) : 0)\n"
            "cw W VSSA 1p\n"
            "bw VSSA W i = (v(CKC) > 0.6 ? 1e-6 : 0)\n"
            f"btopp TOPP VSSA v = v(VCM) + 0.5*({swing})\n"
            f"btopn {top_n} VSSA v = v(VCM) - 0.5*({swing})\n"
            "rcmp CMP VSSA 1meg\n.ends\n"
            ".subckt sg13g2_buf_1 X A VDD VSS\ncin A VSS 2f\nrx X VSS 1meg\n.ends\n")


def run_memory(tmp_path, **stub):
    return run_deck(tmp_path, "comp_memory.sp", {".include ../circuits/sar_core.sp": ""}, memory_stub(**stub))


def test_memory_is_what_the_first_evaluation_after_a_step_moves(tmp_path):
    code, output = run_memory(tmp_path)
    assert code == 0, output[-2000:]
    found = figures(output)
    # TOPP down by bit 8 moves Q by -256 units, bit 7 by -128; the drift of every evaluation cancels
    expected = {"memory_8_down_mv": -256, "memory_8_up_mv": 256, "memory_7_down_mv": -128, "memory_7_up_mv": 128}
    for name, units in expected.items():
        assert found[name] == pytest.approx(units * KAPPA * 1e3, abs=2e-5), name


def test_memory_leaves_out_the_drift_of_every_evaluation(tmp_path):
    code, output = run_memory(tmp_path, kappa=0.0, drift=10 * DRIFT_V)
    assert code == 0, output[-2000:]
    found = figures(output)
    # 0.03 mV an evaluation, left in, would read as 0.03 mV
    for name in ("memory_8_down_mv", "memory_8_up_mv", "memory_7_down_mv", "memory_7_up_mv"):
        assert abs(found[name]) < 1e-4, name


def test_memory_fails_without_a_top_plate(tmp_path):
    code, output = run_memory(tmp_path, top_n="TOPX")
    assert code != 0
    assert not re.search(r"(?m)^memory_\w+ = ", output)
