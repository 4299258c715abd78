"""Known answers for the comp_delay analysis (model.delay)."""

import pytest

from model.delay import DelayError, delay_gain, main, read_sweep

STEPS_MV = [-20, -10, -5, -2, -1, -0.5, 0, 0.5, 1, 2, 5, 10, 20]


def log(tdiff, steps=STEPS_MV, count=None):
    lines = ["Circuit: comp_delay", "tck = 2.1e-08"]
    for k, v in enumerate(steps):
        lines += [f"vin_mv_{k} = {v}", f"tdiff_ps_{k} = {tdiff(v)}"]
    lines.append(f"n_points = {len(steps) if count is None else count}")
    return "\n".join(lines) + "\n"


def compressive(gain, offset_ps=0.0):
    """Linear within +-2 mV, flatter outside, so a fit that reaches beyond 2 mV reads low."""
    return lambda v: offset_ps + (gain * v if abs(v) <= 2 else gain * (2 + 0.1 * (abs(v) - 2)) * (1 if v > 0 else -1))


def test_slope_over_two_millivolts_only():
    sweep = read_sweep(log(compressive(1135.0, offset_ps=-80)))
    assert delay_gain(sweep) == pytest.approx(1135.0, rel=1e-9)
    assert delay_gain(sweep, span_mv=20) < 0.5 * 1135.0


def test_sign_follows_the_delay_difference():
    assert delay_gain(read_sweep(log(compressive(-600.0)))) == pytest.approx(-600.0, rel=1e-9)


def test_steps_in_either_order_give_one_sweep():
    forward = read_sweep(log(compressive(500.0)))
    backward = read_sweep(log(compressive(500.0), steps=list(reversed(STEPS_MV))))
    assert list(forward.vin_mv) == list(backward.vin_mv) == sorted(STEPS_MV)
    assert list(forward.tdiff_ps) == list(backward.tdiff_ps)
    assert delay_gain(backward) == pytest.approx(500.0, rel=1e-9)


def test_missing_step_or_count_fails():
    text = log(compressive(1000.0))
    with pytest.raises(DelayError, match="tdiff_ps_4"):
        read_sweep(text.replace("tdiff_ps_4 = ", "tdiff_4 = "))
    with pytest.raises(DelayError, match="n_points"):
        read_sweep(text.replace("n_points = 13", ""))
    with pytest.raises(DelayError, match="lacks"):
        read_sweep(log(compressive(1000.0), count=14))


def test_garbled_or_failed_run_fails():
    text = log(compressive(1000.0))
    with pytest.raises(DelayError, match="no number"):
        read_sweep(text.replace("tdiff_ps_7 = ", "tdiff_ps_7 = x"))
    with pytest.raises(DelayError, match="not finite"):
        read_sweep(text.replace("tdiff_ps_7 = 500.0", "tdiff_ps_7 = nan"))
    with pytest.raises(DelayError, match="failed measure"):
        read_sweep("comp_delay: an output did not rise after CK at dv = 0 V\n" + text)


def test_fit_needs_both_sides_of_zero():
    with pytest.raises(DelayError, match="both sides"):
        delay_gain(read_sweep(log(compressive(1000.0), steps=[0, 0.5, 1, 2, 5])))


def test_command_prints_the_gain_and_fails_without_a_log(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log(compressive(750.0)))
    assert main([str(path)]) == 0
    assert capsys.readouterr().out.strip() == "delay_gain_ps_per_mv = 750"
    assert main([str(tmp_path / "absent.log")]) == 2
