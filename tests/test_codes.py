"""Known answers for the convert analysis (model.codes)."""

import numpy as np
import pytest

from model import LSB_V
from model.codes import AnalysisError, Record, Sine, analyse, ideal_code, record_from_log, worst

# Twelve DC inputs at code centres, as the convert bench uses them: an ideal converter's positions lie on the line.
DC_VIN = (np.array([-461, -377, -290, -205, -120, -33, 40, 126, 211, 298, 383, 460]) + 0.5) * LSB_V
FS, FIN, AMP = 200e3, 25e3, 0.8913        # sine at fs/8 and -1 dBFS
T_SAMPLE = 5e-6 * (12 + np.arange(8)) + 0.8333e-6
SINE = Sine(AMP, FIN, t0=60e-6)


def converter(vin, gain=1.0, offset_lsb=0.0):
    return ideal_code(np.asarray(vin) * gain + offset_lsb * LSB_V)


def rc_sampled(sine, times, tau):
    """A sine through a first-order RC of time constant tau, sampled at times (steady state)."""
    w = 2 * np.pi * sine.freq
    return sine.amp / np.hypot(1, w * tau) * np.sin(w * (np.asarray(times) - sine.t0) - np.arctan(w * tau))


def record(tau=35e-9, gain=1.0, offset_lsb=0.0):
    return Record(DC_VIN, converter(DC_VIN, gain, offset_lsb), SINE, T_SAMPLE,
                  converter(rc_sampled(SINE, T_SAMPLE, tau), gain, offset_lsb))


def test_ideal_code_edges():
    assert ideal_code(0.0) == 512 and ideal_code(-1e-9) == 511
    assert ideal_code(-1.5) == 0 and ideal_code(1.5) == 1023
    assert ideal_code(0.3) == 665   # the review's worked example


def test_ideal_behind_35ns_rc_is_within_half_lsb():
    figures = analyse(record())
    assert figures.code_err_lsb < 0.5
    assert figures.dc_err_lsb < 1e-9
    assert abs(figures.aperture_ns - 35) < 10     # 8 quantised samples: +-0.5 LSB is about +-7 ns at the crossings


def test_doubled_or_swapped_delay_fails():
    rec = record()
    assert analyse(rec, aperture_s=70e-9).code_err_lsb > 1.0
    assert analyse(rec, aperture_s=-35e-9).code_err_lsb > 1.0
    # A source that leads instead of lagging can't be fitted inside 0..100 ns.
    assert analyse(record(tau=-35e-9)).code_err_lsb > 1.0


def test_gain_and_offset_known_answers():
    figures = analyse(record(gain=1.02, offset_lsb=3))
    assert figures.gain_err_pct == pytest.approx(2.0, abs=0.15)
    assert figures.offset_lsb == pytest.approx(3.0, abs=0.6)
    figures = analyse(record(gain=0.98, offset_lsb=-3))
    assert figures.gain_err_pct == pytest.approx(-2.0, abs=0.15)
    assert figures.offset_lsb == pytest.approx(-3.0, abs=0.6)


def test_bowed_dc_codes_show_in_dc_error():
    codes = converter(DC_VIN)
    codes[5] += 4                      # one code 4 LSB high in the middle
    rec = Record(DC_VIN, codes)
    assert analyse(rec).dc_err_lsb == pytest.approx(4.0, abs=0.05)


@pytest.mark.parametrize("first,second", [(2.0, -3.0), (-3.0, 2.0)])
def test_worst_keeps_the_largest_magnitude_in_either_order(first, second):
    assert worst([first, second]) == -3.0
    codes = converter(DC_VIN)
    codes[3] += int(first)
    codes[7] += int(second)
    assert analyse(Record(DC_VIN, codes)).dc_err_lsb == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("dc_bad,sine_bad", [(True, False), (False, True)])
def test_code_error_takes_the_worst_of_dc_and_sine(dc_bad, sine_bad):
    rec = record()
    if dc_bad:
        rec.dc_code[6] += 2
    if sine_bad:
        rec.sine_code[2] += 5
    figures = analyse(rec)
    assert figures.code_err_lsb > (4.4 if sine_bad else 1.9)


LOG = """n_dc = 2
n_sine = 0
dc_vin_0 = -0.5
dc_vin_1 = 0.5
code_0 = 256
code_1 = 768
tsmp_0 = 1e-6
tsmp_1 = 6e-6
sine_amp = 0.89
sine_freq = 25000
sine_t0 = 0
"""


def test_reads_the_deck_log():
    rec = record_from_log(LOG)
    assert list(rec.dc_code) == [256, 768]
    assert analyse(rec).gain_err_pct == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("broken", [
    LOG.replace("code_1 = 768\n", ""),                  # a conversion missing
    LOG.replace("code_1 = 768", "code_1 = banana"),     # garbled
    LOG.replace("code_1 = 768", "code_1 = 2000"),       # no code
    LOG.replace("dc_vin_1 = 0.5", "dc_vin_1 = -0.5"),   # no span to fit
    LOG + "error: conversion 1 ends 11 periods after its sampling instant, not 10\n",  # the deck's own check
    "",
])
def test_missing_or_garbled_log_fails(broken):
    with pytest.raises(AnalysisError):
        analyse(record_from_log(broken))


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    from model.codes import main
    assert main([str(tmp_path / "absent.log")]) != 0
    good = tmp_path / "run.log"
    good.write_text(LOG)
    assert main([str(good)]) == 0
    assert "dc_err_lsb = " in capsys.readouterr().out
