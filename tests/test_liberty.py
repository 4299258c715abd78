"""Known answers for the Liberty reader (model.liberty) on a small library of test cells."""

from pathlib import Path

import pytest

from model import liberty
from model.liberty import LibertyError

TEXT = (Path(__file__).parent / "cases" / "liberty" / "flop.lib").read_text()


def test_groups_of_an_input_pin_in_order():
    library = liberty.parse(TEXT)
    groups = liberty.input_internal_power(library, "test_dff", "CLK")
    assert [group.when for group in groups] == ["(D * Q)", "(!D * !Q)", ""]


def test_energy_is_the_mean_of_rise_and_fall_interpolated_in_the_slew():
    groups = liberty.input_internal_power(liberty.parse(TEXT), "test_dff", "CLK")
    assert groups[0].rise.at(0.3) == pytest.approx(0.014)
    assert groups[0].fall.at(0.3) == pytest.approx(0.024)
    assert groups[0].energy(0.3) == pytest.approx(0.019)
    assert groups[1].energy(0.1) == pytest.approx(0.015)     # a scalar fall of 0 beside a table
    assert groups[2].energy(0.4) == pytest.approx(0.021)


@pytest.mark.parametrize("slew", [0.05, 0.5])
def test_a_slew_outside_the_table_fails(slew):
    groups = liberty.input_internal_power(liberty.parse(TEXT), "test_dff", "CLK")
    with pytest.raises(LibertyError):
        groups[0].rise.at(slew)


def test_defaults_hold_only_where_no_condition_does():
    text, changed = liberty.input_defaults_restricted(TEXT)
    assert changed == [("test_dff", "CLK", "!(((D * Q)) + ((!D * !Q)))"), ("test_mux", "S", "!((A))")]
    library = liberty.parse(text)
    clock = liberty.input_internal_power(library, "test_dff", "CLK")
    assert [group.when for group in clock] == ["(D * Q)", "(!D * !Q)", "!(((D * Q)) + ((!D * !Q)))"]
    assert clock[2].energy(0.1) == pytest.approx(0.015)                             # its tables unchanged
    assert [group.when for group in liberty.input_internal_power(library, "test_mux", "S")] == ["A", "!((A))"]
    assert liberty.input_internal_power(library, "test_dff", "D")[0].when == ""     # a default alone stays
    output = liberty.pin(liberty.cell(library, "test_mux"), "X")
    assert [power.attributes.get("when") for power in output.find("internal_power")] == ["!S", None]
    assert text.count("\n") == TEXT.count("\n") + 2


def test_a_restricted_library_is_left_as_it_is():
    once = liberty.input_defaults_restricted(TEXT)[0]
    assert liberty.input_defaults_restricted(once) == (once, [])


def test_an_unread_condition_fails():
    with pytest.raises(LibertyError):
        liberty.input_defaults_restricted(TEXT.replace('when : "A";', 'when : "A ? B";'))


def test_the_command_writes_the_copy_and_fails_on_a_missing_file(tmp_path, capsys):
    source, copy = tmp_path / "in.lib", tmp_path / "out.lib"
    source.write_text(TEXT)
    assert liberty.main(["liberty", str(source), str(copy)]) == 0
    assert copy.read_text() == liberty.input_defaults_restricted(TEXT)[0]
    assert "2 input pins" in capsys.readouterr().out
    assert liberty.main(["liberty", str(tmp_path / "none.lib"), str(copy)]) == 1


@pytest.mark.parametrize("cell, pin", [("test_dff", "Q"), ("test_dff", "E"), ("test_latch", "CLK")])
def test_an_output_or_a_missing_pin_or_cell_fails(cell, pin):
    with pytest.raises(LibertyError):
        liberty.input_internal_power(liberty.parse(TEXT), cell, pin)


@pytest.mark.parametrize("text", [
    TEXT[:-3],                                              # the library is not closed
    TEXT.replace('time_unit : "1ns";', 'time_unit "1ns";'), # a statement that is neither attribute nor group
    TEXT + "}\n",                                           # a brace that closes nothing
    "cell (a) { area : 1; }\n",                             # no library group
    "",
])
def test_garbled_text_fails(text):
    with pytest.raises(LibertyError):
        liberty.parse(text)


def test_a_table_of_the_wrong_shape_fails():
    text = TEXT.replace('"0.010, 0.012, 0.016" \\', '"0.010, 0.012" \\', 1)
    with pytest.raises(LibertyError):
        liberty.input_internal_power(liberty.parse(text), "test_dff", "CLK")
