"""Known answers for the DNL, INL and top-plate parasitic that model.dac_linearity reads from a dac_bitstep log."""

import pytest

from model import dac_linearity
from model.spice import BenchError

BINARY = [2 ** k for k in range(9)]


def log(units, c0_ff=2.35, top_par_ff=60.0):
    """A dac_bitstep log of bits of the given unit counts, the dummy one unit, and top_par_ff beside the array."""
    lines = [f"c0_ff = {c0_ff * units[0]:.6e}"]
    lines += [f"ratio{k} = {units[k] / units[0]:.9g}" for k in range(1, 9)]
    lines.append(f"c_top_ff = {c0_ff * (sum(units) + 1) + top_par_ff:.6e}")
    return "\n".join(lines) + "\n"


def test_binary_weights_are_linear_and_the_parasitic_is_read():
    found = dac_linearity.figures(log(BINARY))
    assert found["dnl_lsb"] < 0.01 and found["inl_lsb"] < 0.01 and found["missing_codes"] == 0
    assert found["c_array_ff"] == pytest.approx(512 * 2.35)
    assert found["c_top_par_ff"] == pytest.approx(60.0, abs=1e-3)
    assert found["c_top_par_pct"] == pytest.approx(100 * 60.0 / (512 * 2.35), rel=1e-4)


@pytest.mark.parametrize("units, dnl, inl", [
    (BINARY[:7] + [129, 255], 1.0, 2.0),     # one unit of bit 8 on bit 7's bus: a code of twice the width
    (BINARY[:7] + [127, 257], 2.0, 2.0),     # the opposite move: the MSB step is two units too large
])
def test_a_unit_moved_between_the_top_bits(units, dnl, inl):
    found = dac_linearity.figures(log(units))
    assert found["dnl_lsb"] == pytest.approx(dnl, abs=0.02)
    assert found["inl_lsb"] == pytest.approx(inl, abs=0.02)
    assert found["missing_codes"] > 0


@pytest.mark.parametrize("bit0", [1.1, 0.9])
def test_a_tenth_of_a_unit_on_bit_0_in_either_direction(bit0):
    found = dac_linearity.figures(log([bit0] + BINARY[1:]))
    assert found["dnl_lsb"] == pytest.approx(0.1, abs=0.01)
    assert found["inl_lsb"] == pytest.approx(0.2, abs=0.01)


@pytest.mark.parametrize("units", [
    [1.3] + BINARY[1:],                        # the worst code near the bottom of the range
    BINARY[:6] + [64.3] + BINARY[7:],          # the worst code at a carry into bit 7
])
def test_the_worst_code_is_taken_wherever_it_lies(units):
    assert dac_linearity.figures(log(units))["dnl_lsb"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("ratio5", "ratio_5"),
    lambda text: text.replace("ratio3 = 8", "ratio3 = eight"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("c_top_ff")),
    lambda text: text.replace("c_top_ff = ", "c_top_ff = garbled"),
    lambda text: "",
])
def test_a_missing_or_garbled_log_fails(change):
    with pytest.raises(BenchError):
        dac_linearity.figures(change(log(BINARY)))


def test_a_top_plate_below_the_array_fails():
    with pytest.raises(BenchError, match="no more than the array"):
        dac_linearity.figures(log(BINARY, top_par_ff=-5.0))


def test_the_command_prints_the_figures_and_fails_on_a_bad_log(tmp_path, capsys):
    good = tmp_path / "run.log"
    good.write_text(log(BINARY))
    assert dac_linearity.main([str(good)]) == 0
    printed = capsys.readouterr().out
    assert "dnl_lsb = " in printed and "c_top_par_pct = " in printed
    bad = tmp_path / "bad.log"
    bad.write_text(log(BINARY).replace("ratio8", "ratioX"))
    assert dac_linearity.main([str(bad)]) == 1
    assert dac_linearity.main([str(tmp_path / "absent.log")]) == 1
