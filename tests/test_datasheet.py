"""Known answers for the datasheet's readers (model.datasheet), on the small runs in tests/cases/datasheet."""

import os
import shutil
from pathlib import Path

import pytest

from model import datasheet
from model.datasheet import DatasheetError, MissingInput

CASE = Path(__file__).parent / "cases" / "datasheet"
LAYOUT = Path(__file__).parent.parent / "doc" / "sar_comp_layout.png"
T0 = 1_800_000_000.0


@pytest.fixture
def case(tmp_path):
    """A copy of the case, its run folders given known file times."""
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
    shutil.copy(LAYOUT, root / "doc")
    return root


def generate(root, **options):
    options = {"sweep_run": root / "sweep", "transitions_run": root / "transitions", "ci_record": root / "ci_record",
               "readme": root / "README.md"} | options
    return datasheet.generate(root / "runs/sar_adc", root / "runs/sar_comp", "signoff/adc.toml", "signoff/comp.toml",
                              root / "doc/datasheet.md", root / "doc", root=root, **options)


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
    run, cells = case / "runs/sar_adc", ["sar_sw", "sar_comp"]
    assert datasheet.bench_source(run, "convert", cells) == "extracted sar_comp; schematic sar_sw"
    assert datasheet.bench_source(run, "comp_delay", cells) == "extracted sar_comp"
    assert datasheet.bench_source(run, "model", cells) == "model"
    assert datasheet.bench_source(run, "flow", cells) == "controller through the OpenROAD flow"
    cells_spice = run / "spec/comp_delay/ss_cold/cells.spice"
    cells_spice.write_text(cells_spice.read_text().replace(", extracted by Magic", ""))
    with pytest.raises(DatasheetError, match="different netlists"):
        datasheet.bench_source(run, "comp_delay", cells)
    with pytest.raises(MissingInput):
        datasheet.bench_source(run, "sample", cells)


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
           "| extracted sar_comp; schematic sar_sw |" in text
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
    assert "Missing" not in text
    for name in datasheet.PLOTS.values():
        assert 0 < (case / "doc" / name).stat().st_size < datasheet.PNG_LIMIT_BYTES
    readme = (case / "README.md").read_text()
    assert "stale" not in readme and readme.endswith("<!-- end of results -->\n\n## After\n")
    assert "| dc_codes | at most 3 LSB | 1 LSB | 1 LSB | met | extracted sar_comp; schematic sar_sw |" in readme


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
    arguments = ["--run", "runs/sar_adc", "--comp-run", "runs/sar_comp", "--config", "signoff/adc.toml",
                 "--comp-config", "signoff/comp.toml", "--out", "doc/datasheet.md", "--plots", "doc",
                 "--sweep-run", "sweep", "--transitions-run", "transitions", "--ci-record", "ci_record",
                 "--readme", "README.md"]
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
