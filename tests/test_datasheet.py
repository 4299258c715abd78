"""Known answers for the datasheet's readers (model.datasheet), on the small runs in tests/cases/datasheet."""

import json
import os
import re
import shutil
from pathlib import Path

import pytest

from model import datasheet
from model.datasheet import DatasheetError, MissingInput

CASE = Path(__file__).parent / "cases" / "datasheet"
LAYOUT = Path(__file__).parent.parent / "doc" / "sar_comp_layout.png"
T0 = 1_800_000_000.0
BLOCKS = (("signoff/sar_comp.toml", "runs/sar_comp", "sar_comp", 1400),
          ("signoff/sar_cdac.toml", "runs/sar_cdac", "sar_cdac", 1500),
          ("signoff/sar_sw.toml", "runs/sar_sw", "sar_sw", 1600))
CONVERT_NETLISTS = "extracted sar_cdac and sar_comp with schematic sar_sw"


@pytest.fixture
def case(tmp_path):
    """A copy of the case, its run folders given known file times and each drawn block its layout picture and an
    empty layout script."""
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    adc = root / "runs" / "sar_adc"
    for folder in sorted((adc / "spec").glob("*/*")):
        for path in folder.iterdir():
            os.utime(path, (T0, T0))
    for name, log, start, end in (("convert/tt", "command.log", 0, 600), ("convert/ss_cold", "command.log", 10, 1210),
                                  ("comp_delay/tt", "run.log", 5, 65), ("comp_delay/ss_cold", "run.log", 5, 95)):
        folder = adc / "spec" / name
        os.utime(folder / f"{log}.cmd", (T0 + start, T0 + start))
        os.utime(folder / log, (T0 + end, T0 + end))
    os.utime(adc / "report.json", (T0 + 1300, T0 + 1300))
    (root / "doc").mkdir()
    (root / "layout").mkdir()
    for _, run, name, written in BLOCKS:
        os.utime(root / run / "report.json", (T0 + written, T0 + written))
        shutil.copy(LAYOUT, root / "doc" / f"{name}_layout.png")
        (root / "layout" / f"{name}.py").touch()
    return root


def generate(root, **options):
    options = {"sweep_run": root / "sweep", "transitions_run": root / "transitions", "ci_record": root / "ci_record",
               "readme": root / "README.md"} | options
    blocks = [(config, root / run) for config, run, _, _ in BLOCKS]
    return datasheet.generate(root / "runs/sar_adc", "signoff/adc.toml", blocks, root / "doc/datasheet.md",
                              root / "doc", root=root, **options)


# readers

def test_config_reads_included_rows_in_order():
    config = datasheet.read_config("signoff/adc.toml", CASE)
    assert [row.name for row in config.rows] == ["dc_codes", "power", "model_sndr", "comp_delay", "comp_delay_gain",
                                                  "restart_code", "sample_droop"]
    assert [c.name for c in config.corners] == ["tt", "ss_cold"]
    assert config.rows[0].limit() == "at most 3 LSB"
    assert config.rows[2].limit() == "at least 56 dB"
    assert config.rows[4].limit() == "reported (stretch)"
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_config("signoff/absent.toml", CASE)


def test_convert_error_and_power_split(case):
    convert = datasheet.read_convert(case / "runs/sar_adc", "tt")
    assert len(convert.dc_vin) == 12
    assert convert.dc_err_lsb[5] == pytest.approx(1.0, abs=1e-6)
    others = [e for k, e in enumerate(convert.dc_err_lsb) if k != 5]
    assert max(abs(e) for e in others) < 1e-6
    assert convert.model_code[3] == convert.dc_code[3] + 1
    assert convert.power_uw == {"power_vdda_uw": 0.8, "power_vref_uw": 0.1, "power_vcm_uw": 0.04, "power_uw": 0.94}
    assert convert.gain_err_pct == 3.7


def test_usable_range_from_the_gain_and_offset():
    convert = datasheet.Convert(None, None, None, None, {}, 4.0, 0.0)
    low, high = convert.usable_range()
    assert high == pytest.approx(1.0 / 1.04) and low == pytest.approx(-1.0 / 1.04)
    convert.offset_lsb = 10.0
    low, high = convert.usable_range()
    assert high == pytest.approx((1024 - 522) * datasheet.LSB_V / 1.04)
    assert low == pytest.approx(-522 * datasheet.LSB_V / 1.04)


def test_convert_garbled_or_missing_fails(case):
    folder = case / "runs/sar_adc/spec/convert/tt"
    log, table = folder / "command.log", folder / "conversions.csv"
    text, rows = log.read_text(), table.read_text()
    log.write_text(text.replace("power_vref_uw", "power_vrf_uw"))
    with pytest.raises(DatasheetError, match="power_vref_uw"):
        datasheet.read_convert(case / "runs/sar_adc", "tt")
    log.write_text(text.replace("gain_err_pct = 3.7", "gain_err_pct = nan"))
    with pytest.raises(DatasheetError, match="not finite"):
        datasheet.read_convert(case / "runs/sar_adc", "tt")
    log.write_text(text)
    table.write_text(rows.replace(",150,", ",x,"))
    with pytest.raises(DatasheetError, match="conversions.csv"):
        datasheet.read_convert(case / "runs/sar_adc", "tt")
    table.write_text(rows.replace("kind,", "sort,"))
    with pytest.raises(DatasheetError, match="begin"):
        datasheet.read_convert(case / "runs/sar_adc", "tt")
    table.unlink()
    with pytest.raises(MissingInput):
        datasheet.read_convert(case / "runs/sar_adc", "tt")


def test_delay_sweep_and_printed_gain(case):
    delay = datasheet.read_delay(case / "runs/sar_adc", "ss_cold")
    assert delay.gain_ps_per_mv == 1500.0
    assert list(delay.vin_mv[:2]) == [-20, -10]
    index = list(delay.vin_mv).index(-1)
    assert delay.tdiff_ps[index] == pytest.approx(-1460.0)
    (case / "runs/sar_adc/spec/comp_delay/ss_cold/post.log").write_text("delay_gain = 1500\n")
    with pytest.raises(DatasheetError, match="delay_gain_ps_per_mv"):
        datasheet.read_delay(case / "runs/sar_adc", "ss_cold")


def test_model_tables(case):
    folder = case / "runs/sar_adc/spec/model/tt"
    bins, freq, power = datasheet.read_spectrum(folder / "spectrum.csv")
    assert list(bins[:2]) == [0, 1] and freq[1] == 1100.0 and power[1] == -1.0
    code, dnl, inl = datasheet.read_linearity(folder / "linearity.csv")
    assert list(code) == [1, 2, 3, 4, 5, 6] and dnl[3] == 0.30 and inl[1] == -0.10


@pytest.mark.parametrize("name, reader", [("spectrum.csv", datasheet.read_spectrum),
                                          ("linearity.csv", datasheet.read_linearity)])
def test_model_tables_garbled_or_missing_fail(case, name, reader):
    path = case / "runs/sar_adc/spec/model/tt" / name
    lines = path.read_text().splitlines()
    for garbled in (["bin,freq,power"] + lines[1:],
                    lines[:2] + ["3,x,1"] + lines[3:],
                    lines[:2] + ["3,1"] + lines[3:],
                    lines[:2],
                    [lines[0], lines[2], lines[1]] + lines[3:]):
        path.write_text("\n".join(garbled) + "\n")
        with pytest.raises(DatasheetError):
            reader(path)
    path.unlink()
    with pytest.raises(MissingInput):
        reader(path)


def test_controller_power(case):
    run = case / "runs/sar_adc"
    assert datasheet.read_ctrl_power(run) == (0.25, "tt")
    log = run / "spec/flow/tt/command.log"
    log.write_text("ctrl_power_uw = 0.25 uW\n")
    with pytest.raises(DatasheetError):
        datasheet.read_ctrl_power(run)
    log.write_text("ctrl_power_uw = many\n")
    with pytest.raises(DatasheetError, match="no number"):
        datasheet.read_ctrl_power(run)
    log.write_text("violations = 0\n")
    with pytest.raises(MissingInput):
        datasheet.read_ctrl_power(run)
    shutil.rmtree(run / "spec/flow")
    with pytest.raises(MissingInput):
        datasheet.read_ctrl_power(run)


def test_source_from_the_runs_cell_list(case):
    run, cells = case / "runs/sar_adc", ["sar_sw", "sar_cdac", "sar_comp"]
    assert datasheet.bench_source(run, "convert", cells) == "extracted sar_cdac, sar_comp; schematic sar_sw"
    assert datasheet.bench_source(run, "comp_delay", cells) == "extracted sar_comp"
    assert datasheet.bench_source(run, "model", cells) == "model"
    assert datasheet.bench_source(run, "flow", cells) == "controller through the OpenROAD flow"
    cells_spice = run / "spec/comp_delay/ss_cold/cells.spice"
    cells_spice.write_text(cells_spice.read_text().replace(", extracted by Magic", ""))
    with pytest.raises(DatasheetError, match="different netlists"):
        datasheet.bench_source(run, "comp_delay", cells)
    with pytest.raises(MissingInput):
        datasheet.bench_source(run, "sw_settle", cells)
    (run / "spec/sample/tt_part_1/cells.spice").unlink()
    with pytest.raises(MissingInput):
        datasheet.bench_source(run, "sample", cells)


def test_sentences_name_the_netlists_from_the_runs_cell_list(case):
    run, cells = case / "runs/sar_adc", ["sar_sw", "sar_cdac", "sar_comp"]
    assert datasheet.netlists(run, "convert", cells) == "extracted sar_cdac and sar_comp with schematic sar_sw"
    assert datasheet.netlists(run, "dac_bitstep", cells) == "extracted sar_cdac"
    for corner in ("tt", "ss_cold"):
        path = run / "spec/convert" / corner / "cells.spice"
        path.write_text(path.read_text().replace("* sar_sw\n", "* sar_sw, extracted by Magic\n"))
    assert datasheet.netlists(run, "convert", cells) == "extracted sar_sw, sar_cdac and sar_comp"
    for corner in ("tt", "ss_cold"):
        path = run / "spec/convert" / corner / "cells.spice"
        path.write_text(path.read_text().replace(", extracted by Magic", ""))
    assert datasheet.netlists(run, "convert", cells) == "schematic sar_sw, sar_cdac and sar_comp"
    with pytest.raises(DatasheetError, match="no cell of the IP"):
        datasheet.netlists(run, "flow", cells)
    with pytest.raises(MissingInput):
        datasheet.netlists(run, "sw_settle", cells)


def test_the_benches_that_simulate_a_cell(case):
    run, cells = case / "runs/sar_adc", ["sar_sw", "sar_cdac", "sar_comp"]
    assert datasheet.cell_uses(run, "sar_cdac", cells) == (["convert", "dac_bitstep", "sample"], [])
    assert datasheet.cell_uses(run, "sar_sw", cells) == ([], ["convert", "model", "sample"])
    assert datasheet.cell_uses(run, "sar_comp", cells) == (["comp_decide", "comp_delay", "convert", "model",
                                                           "sample"], [])
    assert datasheet.cell_uses(run, "sar_other", cells) == ([], [])
    (run / "spec/flow/tt/cells.spice").unlink()
    with pytest.raises(MissingInput):
        datasheet.cell_uses(run, "sar_cdac", cells)


def test_the_agreement_row_names_the_model_and_the_transistors(case):
    run = case / "runs/sar_adc"
    config = datasheet.Config(Path("c.toml"), ["sar_sw", "sar_comp"], [], [
        datasheet.Row("model_agreement", "convert.code_diff_lsb", "", "LSB", max=1)])
    corners = [datasheet.Corner("tt", "tt", 1.2, 27, "typical")]
    report = datasheet.read_report(run)
    lines, _ = datasheet.results_table(config, report, [], run, corners)
    assert lines[2].endswith("| model against the transistors (extracted sar_comp; schematic sar_sw) |")


def test_wall_times_pick_the_longest_run_in_either_order(case):
    times = {t.bench: t for t in datasheet.wall_times(case / "runs/sar_adc")}
    assert times["convert"].runs == 2
    assert times["convert"].end - times["convert"].start == pytest.approx(1210)
    assert (times["convert"].longest, times["convert"].longest_run) == (pytest.approx(1200), "ss_cold")
    assert (times["comp_delay"].longest, times["comp_delay"].longest_run) == (pytest.approx(90), "ss_cold")
    folder = case / "runs/sar_adc/spec/convert/tt"
    os.utime(folder / "command.log", (T0 + 2000, T0 + 2000))
    times = {t.bench: t for t in datasheet.wall_times(case / "runs/sar_adc")}
    assert (times["convert"].longest, times["convert"].longest_run) == (pytest.approx(2000), "tt")
    assert times["convert"].total == pytest.approx(2000 + 1200)
    (folder / "command.log.cmd").unlink()
    with pytest.raises(MissingInput, match="command file"):
        datasheet.wall_times(case / "runs/sar_adc")


def test_wall_times_fail_on_runs_copied_without_their_times(case):
    for path in (case / "runs/sar_adc/spec").rglob("*"):
        os.utime(path, (T0, T0))
    with pytest.raises(datasheet.DatasheetError, match="without their file times"):
        datasheet.wall_times(case / "runs/sar_adc")
    for number, path in enumerate(sorted((case / "runs/sar_adc/spec").rglob("*"))):
        os.utime(path, (T0 + number * 3e-5, T0 + number * 3e-5))
    with pytest.raises(datasheet.DatasheetError, match="without their file times"):
        datasheet.wall_times(case / "runs/sar_adc")


def test_values_and_places(case):
    values = datasheet.read_values_csv(case / "runs/sar_adc")
    assert [(v.row, v.where, v.value) for v in values[:3]] == [("dc_codes", "tt", 1.0), ("dc_codes", "ss_cold", 1.0),
                                                               ("power", "tt", 0.94)]
    corners = ["tt", "ss_cold"]
    assert datasheet.corner_of("tt sample 2", corners) == ("tt", "sample 2")
    assert datasheet.corner_of("tt, sigma of 30 samples", corners) == ("tt", "sigma of 30 samples")
    assert datasheet.corner_of("ss_cold", corners) == ("ss_cold", "")
    with pytest.raises(DatasheetError):
        datasheet.corner_of("ff_hot", corners)
    path = case / "runs/sar_adc/spec/values.csv"
    path.write_text(path.read_text().replace("0.94", "0.94 uW"))
    with pytest.raises(DatasheetError, match="no number"):
        datasheet.read_values_csv(case / "runs/sar_adc")
    path.write_text("row,where,value\n")
    with pytest.raises(DatasheetError, match="begin"):
        datasheet.read_values_csv(case / "runs/sar_adc")


def test_report_date_and_garbled_report(case):
    report = datasheet.read_report(case / "runs/sar_adc")
    assert report.verdict == "PASS"
    assert report.date.timestamp() == T0 + 1300
    assert report.items["power"]["status"] == "pass"
    (case / "runs/sar_adc/report.json").write_text('{"verdict": "PASS", "checks": ')
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.read_report(case / "runs/sar_adc")


# the whole document

def test_complete_run_writes_every_section(case, monkeypatch):
    assert generate(case) == []
    text = (case / "doc/datasheet.md").read_text()
    assert text.startswith("<!-- Generated by model/datasheet.py (`make datasheet`)")
    assert "SIGNOFF PASS" in text and "2027-01-15 08:21 UTC" in text
    assert "| dc_codes | Transistors, every corner: DC codes \\| endpoint fit | at most 3 LSB | 1 LSB | 1 LSB | met " \
           "| extracted sar_cdac, sar_comp; schematic sar_sw |" in text
    assert "| model_sndr | Model, every corner: SNDR estimate | at least 56 dB | 57.5 dB | 56.5 dB | met | model |" in text
    assert "| Controller | 0.25 | typical Liberty (1.2 V, 25 C) |" in text
    assert "| IP total | 1.19 | |" in text and "the IP's total is within it, with its clock input too." in text
    assert "| Clock input, drawn from the clock's driver | 0.2 |" in text
    assert "| IP total with its clock input | 1.39 | |" in text
    assert "| Clock (clock gates, their inverters, any clock buffer) | 0.1 | 3.393 |" in text
    assert "| Total | 0.25 | 8.67 |" in text
    assert "| tt | 3 | 0 | 0.1 | 3.1 | 0.0036 | 30 | 33.1 | 0.0396 |" in text
    assert "| ss_cold | 0.2 | 0 | 0.1 | 0.3 | 0.0003 | not measured | - | - |" in text
    assert "0.25 LSB at tt, 0.5 LSB at ss_cold from the endpoint-fit line" in text
    assert "typical Liberty (1.2 V, 25 C) is 30 nW" in text
    assert "0.08 LSB of droop over B9..B0 (4.167 us) at ss_cold" in text and "0.19 LSB with it idle" in text
    assert "0.0456 LSB/us" in text and "should not exceed about 3.728 us at ss_cold" in text
    assert "is +-0.964 V at the worst corner, tt, where one code is 1.883 mV" in text
    assert "No DC code clips at any corner." in text
    assert "| tt | 64 of 64 | 0.81 | 1 | +3.71 |" in text and "| ss_cold | 60 of 64 | 0.62 | 0 | +3.25 |" in text
    assert "Conversions stopped at ss_cold" in text
    assert "| tt | 511\\|512 | +0.000075 | -0.000072 | -0.075 |" in text
    assert "| ss_cold | 767\\|768 | +0.484100 | +0.483800 | -0.154 |" in text
    assert "more than 0.1 LSB from the transistors at 767|768 at ss_cold;" in text
    assert "printed a wall time of 25 min 00 s and 140.5 processor-minutes" in text
    assert "1000 ps/mV at tt, 1500 ps/mV at ss_cold" in text
    assert "| convert | 2 | 20 min 10 s | 20 min 00 s (ss_cold) |" in text
    assert f"from the convert bench at each corner: {CONVERT_NETLISTS}, the controller's RTL." in text
    assert f"![DC code error against the endpoint-fit line, {CONVERT_NETLISTS}]" in text
    assert f"From the convert bench at each corner ({CONVERT_NETLISTS}):" in text
    assert f"as the convert bench ({CONVERT_NETLISTS}, the controller's RTL)" in text
    assert f"on the transistors ({CONVERT_NETLISTS}, the controller's RTL)" in text
    assert f"a transient of the whole converter ({CONVERT_NETLISTS})" in text
    assert f"| Analog core (VDDA) | 0.8 | tt | convert bench, {CONVERT_NETLISTS} |" in text
    assert f"the sample bench (row sample_droop, {CONVERT_NETLISTS})" in text
    assert "(row comp_delay, extracted sar_comp), the longest at ss_cold" in text
    assert "(bench comp_delay, extracted sar_comp, stretch row comp_delay_gain)" in text
    sentences = "\n".join(line for line in text.splitlines() if not line.startswith("|")).lower()
    for phrase in ("schematic switches", "extracted comparator", "schematic dac", "schematic core", "and array"):
        assert phrase not in sentences
    assert "Missing" not in text
    for name in datasheet.PLOTS.values():
        assert 0 < (case / "doc" / name).stat().st_size < datasheet.PNG_LIMIT_BYTES
    readme = (case / "README.md").read_text()
    assert "stale" not in readme and readme.endswith("<!-- end of results -->\n\n## After\n")
    assert "| dc_codes | at most 3 LSB | 1 LSB | 1 LSB | met | extracted sar_cdac, sar_comp; schematic sar_sw |" \
        in readme


def test_each_drawn_block_has_its_section_in_order(case):
    assert generate(case) == []
    text = (case / "doc/datasheet.md").read_text()
    starts = [text.index(f"### Sign-off of the drawn {name}") for name in ("sar_comp", "sar_cdac", "sar_sw")]
    assert starts == sorted(starts) and starts[0] > text.index("| model_sndr |") and starts[2] < text.index("## Curves")
    comp, cdac, sw = (text[start:end] for start, end in zip(starts, starts[1:] + [text.index("## Curves")]))
    assert "`signoff run signoff/sar_comp.toml`, dated 2027-01-15 08:23 UTC, verdict SIGNOFF PASS." in comp
    assert "`signoff run signoff/sar_cdac.toml`, dated 2027-01-15 08:25 UTC, verdict SIGNOFF OPEN." in cdac
    assert "`signoff run signoff/sar_sw.toml`, dated 2027-01-15 08:26 UTC, verdict SIGNOFF PASS." in sw
    assert "Its drawn area is 333 um^2, and the extraction gives 44.5 fF of wiring capacitance" in comp
    assert "Its drawn area is 5400 um^2, and the extraction gives 120.5 fF of wiring capacitance" in cdac
    assert "Its drawn area is 150 um^2, and the extraction gives 12.25 fF of wiring capacitance" in sw
    assert "| spec | open | 0.12 LSB (at most 0.1) at ss_cold |" in cdac and "| lef |" not in cdac
    assert "| pex | pass | 12.25 fF and 0 resistors of wiring |" in sw
    assert "| cdac_dnl | Extracted array, every corner: worst DNL of its bit weights | at most 0.1 LSB | 0.04 LSB | " \
           "0.12 LSB | missed, open | extracted sar_cdac |" in cdac
    assert "- cdac_dnl: the MSB bus's coupling to bit 7, being redrawn" in cdac
    assert "| sw_settling | Extracted switches, every corner: settling error at the end of S | at most 0.25 LSB | " \
           "0.01 LSB | 0.2 LSB | met | extracted sar_sw |" in sw
    for name, section in (("sar_comp", comp), ("sar_cdac", cdac), ("sar_sw", sw)):
        assert f"![{name} layout, drawn by layout/{name}.py]({name}_layout.png)" in section
    assert "simulates sar_comp extracted in comp_decide, comp_delay, convert, model and sample." in comp
    assert "simulates sar_cdac extracted in convert, dac_bitstep and sample." in cdac
    assert "simulates sar_sw as its schematic in convert, model and sample." in sw


def test_block_runs_are_read_with_their_areas_and_verdicts(case):
    found = {}
    for config, run, name, written in BLOCKS:
        block = datasheet.read_block(datasheet.read_config(config, case), case / run)
        found[name] = (block.cell, block.report.verdict, block.area_um2, block.wiring_ff,
                       block.report.date.timestamp() - T0, [v.row for v in block.values])
    assert found == {"sar_comp": ("sar_comp", "PASS", 333.0, 44.5, 1400, ["comp_decision"]),
                     "sar_cdac": ("sar_cdac", "OPEN", 5400.0, 120.5, 1500, ["cdac_dnl"] * 2 + ["cdac_inl"] * 2
                                  + ["cdac_top_parasitic"] * 2),
                     "sar_sw": ("sar_sw", "PASS", 150.0, 12.25, 1600, ["sw_settling"] * 2)}


def block_report(case, name, change):
    path = case / "runs" / name / "report.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("change, match", [
    (lambda data: data["checks"].pop("lvs"), "no check lvs"),
    (lambda data: data["figures"].update({"sar_cdac.area_um2": "5400"}), "area_um2"),
    (lambda data: data["figures"].update({"sar_cdac.wiring_fF": -1.0}), "wiring_fF"),
    (lambda data: data["figures"].update({"sar_cdac.area_um2": 0}), "area_um2"),
    (lambda data: data["checks"]["drc"].pop("status"), "garbled"),
    (lambda data: data.update({"not_run": "drc"}), "garbled"),
])
def test_a_garbled_block_report_fails(case, change, match):
    block_report(case, "sar_cdac", change)
    with pytest.raises(DatasheetError, match=match) as raised:
        generate(case, allow_missing=True)
    assert not isinstance(raised.value, MissingInput)
    assert not (case / "doc/datasheet.md").exists()


def test_a_block_report_cut_short_fails(case):
    path = case / "runs/sar_sw/report.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(DatasheetError, match="garbled"):
        generate(case, allow_missing=True)


@pytest.mark.parametrize("change, what", [
    (lambda data: (data["checks"].pop("pex"), data.update({"not_run": ["pex"]})), "left out pex"),
    (lambda data: data["figures"].pop("sar_cdac.wiring_fF"), "no figure sar_cdac.wiring_fF"),
])
def test_a_block_run_that_left_something_out_is_missing(case, change, what):
    block_report(case, "sar_cdac", change)
    missing = generate(case)
    assert len(missing) == 1 and what in missing[0] and "signoff/sar_cdac.toml" in missing[0]


def test_a_block_configuration_of_two_cells_fails(case):
    path = case / "signoff/sar_sw.toml"
    path.write_text(path.read_text().replace('cells = ["sar_sw"]', 'cells = ["sar_sw", "sar_cdac"]'))
    with pytest.raises(DatasheetError, match="2 cells"):
        generate(case, allow_missing=True)


def test_a_block_whose_run_is_missing_fails_unless_allowed(case):
    shutil.rmtree(case / "runs/sar_sw")
    missing = generate(case)
    assert len(missing) == 1 and missing[0].startswith("the run of `signoff run signoff/sar_sw.toml`")
    assert not (case / "doc/datasheet.md").exists() and "stale" in (case / "README.md").read_text()
    assert generate(case, allow_missing=True) == missing
    text = (case / "doc/datasheet.md").read_text()
    section = text[text.index("### Sign-off of the drawn sar_sw"):text.index("## Curves")]
    assert "**Missing from this run:** the run of `signoff run signoff/sar_sw.toml`" in section
    assert "![sar_sw layout, drawn by layout/sar_sw.py](sar_sw_layout.png)" in section
    assert "| sw_settling |" not in text and "- the run of `signoff run signoff/sar_sw.toml`" in text
    readme = (case / "README.md").read_text()
    assert readme.count("| Row | Limit |") == 3
    assert "The run of `signoff run signoff/sar_sw.toml` is missing from the datasheet" in readme


def test_a_block_without_its_configuration_or_layout_is_missing(case):
    (case / "signoff/sar_cdac.toml").unlink()
    (case / "layout/sar_sw.py").unlink()
    (case / "doc/sar_comp_layout.png").unlink()
    missing = generate(case, allow_missing=True)
    assert [entry.split(":")[0] for entry in missing] == ["the layout picture of sar_comp",
                                                          "the configuration of the drawn sar_cdac",
                                                          "the layout script of sar_sw"]
    text = (case / "doc/datasheet.md").read_text()
    assert "### Sign-off of the drawn sar_cdac" in text and "| cdac_dnl |" not in text
    assert "![sar_cdac layout" in text and "![sar_comp layout" not in text and "![sar_sw layout" not in text


def test_the_readme_holds_a_table_for_each_configuration(case):
    generate(case)
    readme = (case / "README.md").read_text()
    sentences = ["From the run of `signoff run signoff/adc.toml` dated 2027-01-15 08:21 UTC, SIGNOFF PASS:",
                 "From the run of `signoff run signoff/sar_comp.toml` dated 2027-01-15 08:23 UTC, SIGNOFF PASS, on "
                 "the drawn sar_comp:",
                 "From the run of `signoff run signoff/sar_cdac.toml` dated 2027-01-15 08:25 UTC, SIGNOFF OPEN, on "
                 "the drawn sar_cdac:",
                 "From the run of `signoff run signoff/sar_sw.toml` dated 2027-01-15 08:26 UTC, SIGNOFF PASS, on "
                 "the drawn sar_sw:"]
    places = [readme.index(sentence) for sentence in sentences]
    tables = [readme.index("| Row | Limit |", place) for place in places]
    assert places == sorted(places) and all(a < b for a, b in zip(tables, places[1:]))
    assert readme.count("| Row | Limit |") == 4
    assert "| comp_decision | at least 1 | 1 | met | extracted sar_comp |" in readme
    assert "| cdac_dnl | at most 0.1 LSB | 0.04 LSB | 0.12 LSB | missed, open | extracted sar_cdac |" in readme
    assert "| cdac_top_parasitic | reported (stretch) | 1.5 % | 1.25 % | reported, gates nothing " \
           "| extracted sar_cdac |" in readme
    assert "| sw_settling | at most 0.25 LSB | 0.01 LSB | 0.2 LSB | met | extracted sar_sw |" in readme


def top_plate_rows(case):
    text = (case / "doc/datasheet.md").read_text()
    table = text[text.index("| Corner | Whole top plate"):text.index("### Robustness sweep")]
    return [line for line in table.splitlines() if line.startswith(("| tt", "| ss_cold", "The whole"))]


def test_top_plate_parasitic_against_its_budget(case):
    assert generate(case) == []
    assert top_plate_rows(case) == ["| tt | 3.70 | 1.50 | within, 2.30 % to spare |",
                                    "| ss_cold | 0.00 | 1.25 | within, 6.00 % to spare |",
                                    "The whole top plate is within the budget at every corner."]
    text = (case / "doc/datasheet.md").read_text()
    assert f"(bench convert, {CONVERT_NETLISTS})" in text and "c_top_par_pct (bench dac_bitstep, extracted sar_cdac)" \
        in text


@pytest.mark.parametrize("over, within", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_top_plate_over_its_budget_at_one_corner_in_either_order(case, over, within):
    for corner, gain in ((over, "6.5"), (within, "5.9")):
        log = case / "runs/sar_adc/spec/convert" / corner / "command.log"
        log.write_text(re.sub(r"(?m)^gain_err_pct = .*$", f"gain_err_pct = {gain}", log.read_text()))
    generate(case)
    rows = top_plate_rows(case)
    assert f"| {over} | 6.50 |" in rows[["tt", "ss_cold"].index(over)]
    assert rows[["tt", "ss_cold"].index(over)].endswith("| over by 0.50 % |")
    assert rows[["tt", "ss_cold"].index(within)].endswith("| within, 0.10 % to spare |")
    assert rows[2] == f"The whole top plate exceeds the budget at {over}."


def test_top_plate_parasitic_missing_at_a_corner(case):
    post = case / "runs/sar_adc/spec/dac_bitstep/ss_cold/post.log"
    post.unlink()
    missing = generate(case)
    assert len(missing) == 1 and missing[0].startswith("the top-plate parasitic at ss_cold")
    assert "dac_bitstep/ss_cold/post.log" in missing[0]
    assert not (case / "doc/datasheet.md").exists()
    generate(case, allow_missing=True)
    assert top_plate_rows(case)[1] == "| ss_cold | 0.00 | missing | within, 6.00 % to spare |"
    (case / "runs/sar_adc/spec/convert/tt/command.log").unlink()
    generate(case, allow_missing=True)
    assert top_plate_rows(case)[0] == "| tt | missing | 1.50 | missing |"
    assert top_plate_rows(case)[2] == "The whole top plate is within the budget at ss_cold."


@pytest.mark.parametrize("text", ["c_top_par_ff = 18.048\n", "c_top_par_pct = nan\n", "c_top_par_pct = 1.5 %\n"])
def test_a_garbled_top_plate_figure_fails(case, text):
    (case / "runs/sar_adc/spec/dac_bitstep/tt/post.log").write_text(text)
    with pytest.raises(DatasheetError, match="c_top_par_pct"):
        generate(case, allow_missing=True)


def test_worst_range_is_the_narrower_in_either_order(case, monkeypatch):
    log = case / "runs/sar_adc/spec/convert/ss_cold/command.log"
    log.write_text(log.read_text().replace("gain_err_pct = 0", "gain_err_pct = 4.2"))
    generate(case)
    assert "at the worst corner, ss_cold," in (case / "doc/datasheet.md").read_text()
    log.write_text(log.read_text().replace("gain_err_pct = 4.2", "gain_err_pct = 1.0"))
    generate(case)
    assert "at the worst corner, tt," in (case / "doc/datasheet.md").read_text()


def test_readme_without_its_marks_fails(case, monkeypatch):
    (case / "README.md").write_text("# no marks\n")
    with pytest.raises(DatasheetError, match="marked lines"):
        generate(case)


def test_missing_model_files_fail_unless_allowed(case, monkeypatch):
    stale = case / "doc" / datasheet.PLOTS["spectrum"]
    stale.write_bytes(b"stale")
    (case / "runs/sar_adc/spec/model/tt/spectrum.csv").unlink()
    missing = generate(case)
    assert len(missing) == 1 and "spectrum" in missing[0]
    assert not (case / "doc/datasheet.md").exists() and stale.read_bytes() == b"stale"
    assert generate(case, allow_missing=True) == missing
    text = (case / "doc/datasheet.md").read_text()
    assert "**Missing from this run:** the model's spectrum" in text
    assert "`make datasheet ALLOW_MISSING=1`" in text
    assert not stale.exists()


def test_command_exit_codes(case, monkeypatch):
    monkeypatch.chdir(case)
    arguments = ["--run", "runs/sar_adc", "--config", "signoff/adc.toml", "--out", "doc/datasheet.md", "--plots", "doc",
                 "--sweep-run", "sweep", "--transitions-run", "transitions", "--ci-record", "ci_record",
                 "--readme", "README.md"]
    for config, run, _, _ in BLOCKS:
        arguments += ["--block", config, run]
    (case / "runs/sar_adc/spec/flow/tt/command.log").write_text("violations = 0\n")
    assert datasheet.main(arguments) == 1
    assert datasheet.main(arguments + ["--allow-missing"]) == 0
    (case / "runs/sar_adc/spec/values.csv").write_text("garbled\n")
    assert datasheet.main(arguments + ["--allow-missing"]) == 2


def test_an_ip_total_over_the_opening_limit_is_said_so(case, monkeypatch):
    log = case / "runs/sar_adc/spec/flow/tt/command.log"
    log.write_text(log.read_text().replace("ctrl_power_uw = 0.25", "ctrl_power_uw = 8.67"))
    generate(case)
    text = (case / "doc/datasheet.md").read_text()
    assert "| IP total | 9.61 | |" in text and "exceeds it by 5.61 uW" in text
    assert "with its clock input it exceeds it by 5.81 uW" in text


def test_an_ip_total_within_the_limit_alone_but_not_with_its_clock_input(case, monkeypatch):
    log = case / "runs/sar_adc/spec/flow/tt/command.log"
    log.write_text(log.read_text().replace("ctrl_power_uw = 0.25", "ctrl_power_uw = 2.9"))
    generate(case)
    text = (case / "doc/datasheet.md").read_text()
    assert "| IP total | 3.84 | |" in text and "is within it, and with its clock input it exceeds it by 0.04 uW" in text


def test_a_flow_log_without_the_power_split_or_with_a_garbled_figure_fails(case):
    log = case / "runs/sar_adc/spec/flow/tt/command.log"
    text = log.read_text()
    log.write_text(text.replace("ctrl_power_leakage_uw = 0.02\n", ""))
    with pytest.raises(DatasheetError, match="ctrl_power_leakage_uw"):
        generate(case)
    log.write_text(text.replace("ctrl_clk_input_uw = 0.2", "ctrl_clk_input_uw = lots"))
    with pytest.raises(DatasheetError, match="no number"):
        datasheet.read_flow(case / "runs/sar_adc")


def test_droop_takes_the_corner_of_the_largest_idle_droop_in_either_order(case):
    run = case / "runs/sar_adc"
    assert datasheet.read_droop(run, ["tt", "ss_cold"]) == ("ss_cold", 0.08, 0.19)
    assert datasheet.read_droop(run, ["ss_cold", "tt"]) == ("ss_cold", 0.08, 0.19)
    (run / "spec/sample/tt_part_1/run.log").write_text("droop_lsb = 0.01\ndroop_idle_lsb = 0.3\n")
    assert datasheet.read_droop(run, ["tt", "ss_cold"]) == ("tt", 0.01, 0.3)
    (run / "spec/sample/ss_cold_part_2/run.log").write_text("droop_lsb = 0.01\n")
    with pytest.raises(DatasheetError, match="droop_idle_lsb"):
        datasheet.read_droop(run, ["tt", "ss_cold"])
    with pytest.raises(MissingInput):
        datasheet.read_droop(run, ["ff_hot"])


def test_a_convert_log_without_its_standby_figures_fails(case):
    log = case / "runs/sar_adc/spec/convert/ss_cold/command.log"
    log.write_text(log.read_text().replace("standby_vcm_na = 0.1\n", ""))
    with pytest.raises(DatasheetError, match="standby_vcm_na"):
        generate(case)


def test_a_transition_log_without_a_figure_fails_and_a_missing_one_is_missing(case):
    log = case / "transitions/spec/transitions/tt/command.log"
    text = log.read_text()
    log.write_text(text.replace("transition_255_256_model_v", "transition_255_256_modelv"))
    with pytest.raises(DatasheetError, match="transition_255_256_model_v"):
        generate(case)
    log.unlink()
    missing = generate(case)
    assert len(missing) == 1 and "code transitions" in missing[0]
