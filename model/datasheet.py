"""Datasheet of the sar_adc IP, written from the last sign-off runs of its configurations.

Inputs are the folders that `signoff run` leaves in build/signoff/ for signoff/sar_adc.toml and for the configuration
of each drawn block (sar_comp, sar_cdac, sar_sw): report.json, spec/values.csv and each bench's run folder. The
output is doc/datasheet.md and its plots in doc/. A required input that is missing or garbled stops the generator.
A section whose input is absent (the model's files, the controller's power, a bench or a block's run that did not
run) is stated as missing in the datasheet, and the generator then exits non-zero unless it is allowed to
(--allow-missing), so no section is dropped unseen.

Where a figure comes from is read from the run: a bench's cells.spice names each cell it simulated and marks
those extracted from the layout, and every sentence that names a netlist is written from it. The figures of the bench
model come from the model, and code_diff_lsb of the bench convert compares the model with the transistors.
Wall times are read from the run folders' file times: a run starts when signoff writes its command file
(run.log.cmd or command.log.cmd) and ends with the last file written in its folder.
"""

import argparse
import csv
import dataclasses
import datetime
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import CODES, LSB_V, MIDSCALE
from .codes import ideal_code, read_values
from .convert import CSV_HEADER as CONVERSIONS_HEADER, SWEEP_SPAN_V
from .delay import DelayError, read_sweep

GENERATOR = "model/datasheet.py"
COMMAND = "make datasheet"
PNG_LIMIT_BYTES = 100_000
IP_POWER_UW = 4.0
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SPECTRUM_HEADER = ["bin", "freq_hz", "power_dbfs"]
LINEARITY_HEADER = ["code", "dnl_lsb", "inl_lsb"]
MODEL_BENCHES = {"model": "model"}
# rows of a transistor bench whose figure compares the model with the transistors
MODEL_FIGURES = {"convert.code_diff_lsb": "model against the transistors"}
LOGIC_BENCHES = {"logic_bench": "RTL", "logic_reset": "RTL", "flow": "controller through the OpenROAD flow"}
DEFAULT_BLOCKS = (("signoff/sar_comp.toml", "build/signoff/sar_comp"),
                  ("signoff/sar_cdac.toml", "build/signoff/sar_cdac"),
                  ("signoff/sar_sw.toml", "build/signoff/sar_sw"))
BLOCK_CHECKS = ("drc", "lvs", "pex", "spec")
TOP_PLATE_BUDGET_PCT = 6.0
PLOTS = {
    "dc": "datasheet_dc_error.png",
    "delay": "datasheet_delay.png",
    "spectrum": "datasheet_spectrum.png",
    "linearity": "datasheet_linearity.png",
}


class DatasheetError(ValueError):
    """An input is garbled, or a required one is missing: no datasheet is written."""


class MissingInput(DatasheetError):
    """A section's input is absent: the datasheet says so, and the run fails unless allowed."""


# configurations

@dataclasses.dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    min: float = None
    max: float = None
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def limit(self):
        parts = []
        if self.min is not None:
            parts.append(f"at least {self.min:g}")
        if self.max is not None:
            parts.append(f"at most {self.max:g}")
        text = " and ".join(parts) if parts else "reported"
        if parts and self.unit:
            text += f" {self.unit}"
        return text + (" (stretch)" if self.stretch else "")


@dataclasses.dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


@dataclasses.dataclass
class Config:
    path: Path
    cells: list
    corners: list
    rows: list


def read_config(path, root="."):
    """A signoff configuration with its included files: cells, corners and rows in file order."""
    root = Path(root)
    tables = []

    def load(name):
        file = root / name
        try:
            with open(file, "rb") as handle:
                table = tomllib.load(handle)
        except FileNotFoundError:
            raise DatasheetError(f"{file} is missing") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{file} can't be read: {error}") from None
        includes = table.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            load(included)
        tables.append(table)

    load(path)
    cells, corners, rows = [], [], []
    for table in tables:
        cells += table.get("library", {}).get("cells", [])
        for corner in table.get("corner", []):
            try:
                corners.append(Corner(corner["name"], corner["process"], float(corner["vdd"]),
                                      float(corner["temp"]), corner.get("res", "typical")))
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"a corner of {path} lacks its name, process, vdd or temp") from None
        for spec in table.get("spec", []):
            try:
                rows.append(Row(spec["name"], spec["figure"], spec.get("about", ""), spec.get("unit", ""),
                                spec.get("min"), spec.get("max"), bool(spec.get("stretch", False))))
            except KeyError as missing:
                raise DatasheetError(f"a row of {path} lacks {missing.args[0]}") from None
    if not corners or not rows:
        raise DatasheetError(f"{path} holds no corner or no row")
    return Config(Path(path), cells, corners, rows)


# run records

@dataclasses.dataclass
class Report:
    verdict: str
    date: datetime.datetime
    items: dict
    checks: dict
    figures: dict
    not_run: list = dataclasses.field(default_factory=list)


def read_report(run):
    """report.json of a run; its date is the file's modification time, since the report holds none."""
    path = Path(run) / "report.json"
    try:
        text = path.read_text()
        date = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    except FileNotFoundError:
        raise MissingInput(f"{path} is missing") from None
    try:
        data = json.loads(text)
        checks = data["checks"]
        if any(not isinstance(check, dict) or not isinstance(check["status"], str) for check in checks.values()):
            raise TypeError("a check without its status")
        items = {item["name"]: item for item in checks.get("spec", {}).get("items", [])}
        not_run = data.get("not_run", [])
        if not isinstance(not_run, list):
            raise TypeError("not_run is no list")
        return Report(str(data["verdict"]), date, items, checks, dict(data.get("figures", {})), not_run)
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise DatasheetError(f"{path} is garbled: {error!r}") from None


@dataclasses.dataclass
class Block:
    config: Config
    cell: str
    run: Path
    report: Report
    values: list
    area_um2: float
    wiring_ff: float


def block_cell(config):
    """The one cell that a drawn block's configuration lists."""
    if len(config.cells) != 1:
        raise DatasheetError(f"{config.path} lists {len(config.cells)} cells, not one drawn block")
    return config.cells[0]


def read_block(config, run):
    """The run of a drawn block's configuration: its report, which must hold the checks of a drawn block and its
    area and wiring, and its values."""
    cell = block_cell(config)
    report = read_report(run)
    path = Path(run) / "report.json"
    absent = [name for name in BLOCK_CHECKS if name not in report.checks]
    unsaid = [name for name in absent if name not in report.not_run]
    if unsaid:
        raise DatasheetError(f"{path} is garbled: it holds no check {', '.join(unsaid)} and does not list it as "
                             "not run")
    if absent:
        raise MissingInput(f"the run left out {', '.join(absent)}")

    def figure(name):
        if name not in report.figures:
            raise MissingInput(f"{path} gives no figure {name}")
        value = report.figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise DatasheetError(f"{path} is garbled: {name} is {value!r}")
        return float(value)

    area, wiring = figure(f"{cell}.area_um2"), figure(f"{cell}.wiring_fF")
    if area == 0:
        raise DatasheetError(f"{path} is garbled: {cell}.area_um2 is 0")
    return Block(config, cell, Path(run), report, read_values_csv(run), area, wiring)


@dataclasses.dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str


def read_values_csv(run):
    """spec/values.csv of a run: one value a row and place."""
    path = Path(run) / "spec" / "values.csv"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MissingInput(f"{path} is missing") from None
    records = list(csv.reader(lines))
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not begin with {','.join(VALUES_HEADER)}")
    values = []
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number} has {len(record)} fields")
        try:
            value = float(record[2])
        except ValueError:
            raise DatasheetError(f"{path} line {number}: {record[2]!r} is no number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: the value is not finite")
        values.append(Value(record[0], record[1], value, record[3]))
    return values


def corner_of(where, corners):
    """The corner that a values.csv place names: 'tt', 'tt sample 2', 'tt, sigma of 30 samples'."""
    for corner in sorted(corners, key=len, reverse=True):
        if where == corner or where.startswith(corner + " ") or where.startswith(corner + ","):
            return corner, where[len(corner):].lstrip(" ,")
    raise DatasheetError(f"the place {where!r} names no corner of the configuration")


def run_folders(run, bench):
    folder = Path(run) / "spec" / bench
    return sorted(p for p in folder.iterdir() if p.is_dir()) if folder.is_dir() else []


def cells_simulated(cells_spice, project_cells):
    """Project cells in a run's cells.spice, each marked True when extracted from the layout."""
    try:
        text = Path(cells_spice).read_text()
    except FileNotFoundError:
        raise MissingInput(f"{cells_spice} is missing") from None
    found = {}
    for match in re.finditer(r"(?m)^\*\s+(\S+?)(,\s*(.*))?$", text):
        name, note = match[1], match[3] or ""
        if name in project_cells:
            found[name] = "extracted" in note
    return found


def bench_cells(run, bench, project_cells):
    """The project cells that a bench simulated, each True when extracted, alike in each of its run folders."""
    folders = run_folders(run, bench)
    if not folders:
        raise MissingInput(f"the run {run} holds no folder of bench {bench}")
    kinds = {tuple(sorted(cells_simulated(folder / "cells.spice", project_cells).items())) for folder in folders}
    if len(kinds) != 1:
        raise DatasheetError(f"the runs of bench {bench} simulated different netlists")
    return dict(kinds.pop())


def bench_source(run, bench, project_cells):
    """Where a bench's figures come from, read from its run folders' cells.spice."""
    if bench in MODEL_BENCHES:
        return MODEL_BENCHES[bench]
    cells = bench_cells(run, bench, project_cells)
    if not cells:
        return LOGIC_BENCHES.get(bench, "no cell of the IP")
    extracted = [name for name in project_cells if cells.get(name) is True]
    schematic = [name for name in project_cells if cells.get(name) is False]
    if not schematic:
        return "extracted " + ", ".join(extracted)
    if not extracted:
        return "schematic " + ", ".join(schematic)
    return f"extracted {', '.join(extracted)}; schematic {', '.join(schematic)}"


def series(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def netlists(run, bench, project_cells):
    """The netlists of a transistor bench for a sentence, from its run folders' cells.spice: 'extracted sar_comp
    with schematic sar_sw and sar_cdac'."""
    cells = bench_cells(run, bench, project_cells)
    if not cells:
        raise DatasheetError(f"bench {bench} of the run {run} simulated no cell of the IP")
    extracted = [name for name in project_cells if cells.get(name) is True]
    schematic = [name for name in project_cells if cells.get(name) is False]
    return " with ".join(f"{kind} {series(names)}" for kind, names in (("extracted", extracted),
                                                                       ("schematic", schematic)) if names)


def cell_uses(run, cell, project_cells):
    """The benches of a run that simulated a cell: those that took it extracted, and those that took its
    schematic."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise MissingInput(f"{spec} is missing")
    extracted, schematic = [], []
    for bench in sorted(p.name for p in spec.iterdir() if p.is_dir()):
        cells = bench_cells(run, bench, list(dict.fromkeys([*project_cells, cell])))
        if cell in cells:
            (extracted if cells[cell] else schematic).append(bench)
    return extracted, schematic


@dataclasses.dataclass
class WallTime:
    bench: str
    runs: int
    start: float
    end: float
    longest: float
    longest_run: str
    total: float = 0.0


def wall_times(run):
    """Each bench's runs: the span from the first start to the last end, and the longest run."""
    times = []
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise MissingInput(f"{spec} is missing")
    for bench in sorted(p.name for p in spec.iterdir() if p.is_dir()):
        spans = []
        for folder in run_folders(run, bench):
            files = [p for p in folder.iterdir() if p.is_file() or p.is_symlink()]
            starts = [p.lstat().st_mtime for p in files if p.name.endswith(".log.cmd")]
            if not starts:
                raise MissingInput(f"{folder} holds no command file, so its run time is not recorded")
            spans.append((min(starts), max(p.lstat().st_mtime for p in files), folder.name))
        if spans:
            longest = max(spans, key=lambda span: span[1] - span[0])
            times.append(WallTime(bench, len(spans), min(s[0] for s in spans), max(s[1] for s in spans),
                                  longest[1] - longest[0], longest[2], sum(s[1] - s[0] for s in spans)))
    if not times:
        raise MissingInput(f"{spec} holds no bench run")
    # A copy that drops the file times leaves each run a few microseconds long, not exactly none.
    if max(t.longest for t in times) < 1.0:
        raise DatasheetError(f"every run in {spec} ends within a second of its start: the run folders were copied "
                             "without their file times (cp -a keeps them)")
    return times


# bench logs

def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise MissingInput(f"{path} is missing") from None


@dataclasses.dataclass
class Convert:
    dc_vin: np.ndarray
    dc_code: np.ndarray
    dc_err_lsb: np.ndarray
    model_code: np.ndarray
    power_uw: dict
    gain_err_pct: float
    offset_lsb: float

    def usable_range(self):
        """The inputs (V) whose position on the endpoint-fit line lies within the 1024 codes."""
        per_volt = (1 + self.gain_err_pct / 100) / LSB_V
        centre = MIDSCALE + self.offset_lsb
        return (0 - centre) / per_volt, (CODES - centre) / per_volt


POWER_NAMES = ("power_vdda_uw", "power_vref_uw", "power_vcm_uw", "power_uw")
CONVERT_FIGURES = POWER_NAMES + ("gain_err_pct", "offset_lsb")


def read_convert(run, corner):
    """The DC inputs, codes, errors against their endpoint-fit line and the model's codes (conversions.csv of the
    convert bench), its power split, gain and offset (command.log) at one corner."""
    folder = Path(run) / "spec" / "convert" / corner
    path = folder / "conversions.csv"
    lines = read_text(path).splitlines()
    records = list(csv.reader(lines))
    if not records or records[0] != CONVERSIONS_HEADER:
        raise DatasheetError(f"{path} does not begin with {','.join(CONVERSIONS_HEADER)}")
    dc = [r for r in records[1:] if r and r[0] == "dc"]
    if len(dc) < 2 or any(len(r) != len(CONVERSIONS_HEADER) for r in records[1:] if r):
        raise DatasheetError(f"{path} holds fewer than two DC conversions or a line of other fields")
    try:
        vin, code, err, model = (np.array([float(r[k]) for r in dc]) for k in (1, 2, 4, 5))
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not all(np.all(np.isfinite(a)) for a in (vin, code, err, model)):
        raise DatasheetError(f"{path} holds a value that is not finite")
    log = folder / "command.log"
    values = read_values(read_text(log))
    missing = [name for name in CONVERT_FIGURES if name not in values]
    if missing:
        raise DatasheetError(f"{log} lacks {', '.join(missing)}")
    if not all(math.isfinite(values[name]) for name in CONVERT_FIGURES):
        raise DatasheetError(f"{log} holds a figure that is not finite")
    power = {name: values[name] for name in POWER_NAMES}
    return Convert(vin, code.astype(int), err, model.astype(int), power, values["gain_err_pct"],
                   values["offset_lsb"])


@dataclasses.dataclass
class Delay:
    vin_mv: np.ndarray
    tdiff_ps: np.ndarray
    gain_ps_per_mv: float


def read_delay(run, corner):
    """The comp_delay sweep of one corner and the gain that its post script printed."""
    folder = Path(run) / "spec" / "comp_delay" / corner
    try:
        sweep = read_sweep(read_text(folder / "run.log"))
    except DelayError as error:
        raise DatasheetError(f"{folder / 'run.log'}: {error}") from None
    printed = read_values(read_text(folder / "post.log")).get("delay_gain_ps_per_mv")
    if printed is None or not math.isfinite(printed):
        raise DatasheetError(f"{folder / 'post.log'} gives no delay_gain_ps_per_mv")
    return Delay(sweep.vin_mv, sweep.tdiff_ps, printed)


def read_table(path, header, kinds):
    """A csv file with exactly this header, every field a finite number; at least two lines of data."""
    lines = read_text(path).splitlines()
    records = list(csv.reader(lines))
    if not records or [field.strip() for field in records[0]] != header:
        raise DatasheetError(f"{path} does not begin with {','.join(header)}")
    columns = [[] for _ in header]
    for number, record in enumerate(records[1:], start=2):
        if not record:
            continue
        if len(record) != len(header):
            raise DatasheetError(f"{path} line {number} has {len(record)} fields, not {len(header)}")
        for column, field, kind in zip(columns, record, kinds):
            try:
                value = kind(field.strip())
            except ValueError:
                raise DatasheetError(f"{path} line {number}: {field!r} is no {kind.__name__}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {number}: a value is not finite")
            column.append(value)
    if len(columns[0]) < 2:
        raise DatasheetError(f"{path} holds fewer than two lines of data")
    return [np.asarray(column) for column in columns]


def read_spectrum(path):
    bins, freq, power = read_table(path, SPECTRUM_HEADER, (int, float, float))
    if np.any(np.diff(freq) <= 0):
        raise DatasheetError(f"{path}: the frequencies do not rise")
    return bins, freq, power


def read_linearity(path):
    code, dnl, inl = read_table(path, LINEARITY_HEADER, (int, float, float))
    if np.any(np.diff(code) <= 0):
        raise DatasheetError(f"{path}: the codes do not rise")
    return code, dnl, inl


def read_flow(run):
    """Every 'name = number' figure that the flow bench printed, and its run folder's name; ctrl_power_uw must be
    among them."""
    folders = run_folders(run, "flow")
    if not folders:
        raise MissingInput("the run holds no folder of bench flow, so the controller's power is absent")
    for folder in folders:
        for log in sorted(folder.glob("*.log")):
            lines = read_text(log).splitlines()
            if not any(re.match(r"^\s*ctrl_power_uw\s*=", line) for line in lines):
                continue
            found = {}
            for line in lines:
                match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
                if not match:
                    continue
                try:
                    value = float(match[2])
                except ValueError:
                    raise DatasheetError(f"{log}: {match[1]} is no number: {match[2]!r}") from None
                if not math.isfinite(value):
                    raise DatasheetError(f"{log}: {match[1]} is {value}")
                found[match[1]] = value
            if "ctrl_power_uw" not in found:
                raise DatasheetError(f"{log}: ctrl_power_uw is no number")
            if found["ctrl_power_uw"] < 0:
                raise DatasheetError(f"{log}: ctrl_power_uw is {found['ctrl_power_uw']}")
            return found, folder.name
    raise MissingInput("the flow bench's logs print no ctrl_power_uw")


def read_ctrl_power(run):
    """ctrl_power_uw as the flow bench printed it in one of its logs."""
    found, where = read_flow(run)
    return found["ctrl_power_uw"], where


# plots

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.linewidth": 0.4, "lines.linewidth": 1.0})
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    _pyplot().close(figure)
    size = Path(path).stat().st_size
    if size >= PNG_LIMIT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, not well under 100 kB")


def plot_dc(converts, path):
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(6, 2.8))
    for corner, convert in converts.items():
        order = np.argsort(convert.dc_vin)
        axes.plot(convert.dc_vin[order], convert.dc_err_lsb[order], marker="o", markersize=3, label=corner)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("error against endpoint fit (LSB)")
    axes.set_ylim(-1, 1)
    axes.legend(loc="upper right")
    save(figure, path)


def plot_delay(delays, path):
    plt = _pyplot()
    figure, (full, near) = plt.subplots(1, 2, figsize=(6.5, 2.8))
    for corner, delay in delays.items():
        full.plot(delay.vin_mv, delay.tdiff_ps / 1e3, marker="o", markersize=3, label=corner)
        inside = np.abs(delay.vin_mv) <= 2 + 1e-9
        line, = near.plot(delay.vin_mv[inside], delay.tdiff_ps[inside] / 1e3, marker="o", markersize=3,
                          linestyle="none", label=f"{corner}: {delay.gain_ps_per_mv:.4g} ps/mV")
        centre_v, centre_t = delay.vin_mv[inside].mean(), delay.tdiff_ps[inside].mean()
        span = np.array([-2.0, 2.0])
        near.plot(span, (centre_t + delay.gain_ps_per_mv * (span - centre_v)) / 1e3, color=line.get_color(),
                  linewidth=0.8)
    for axes in (full, near):
        axes.set_xlabel("differential input (mV)")
    full.set_ylabel("AN rise minus AP rise (ns)")
    near.set_ylabel("within +-2 mV (ns)")
    full.legend(loc="upper left")
    near.legend(loc="upper left")
    save(figure, path)


def plot_spectrum(freq, power, path):
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(6, 2.8))
    above_dc = freq > 0
    axes.semilogx(freq[above_dc] / 1e3, power[above_dc], linewidth=0.5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_xlim(freq[above_dc][0] / 1e3, freq[-1] / 1e3)
    save(figure, path)


def plot_linearity(code, dnl, inl, path):
    plt = _pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 3.4), sharex=True)
    top.plot(code, dnl, linewidth=0.5)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(code, inl, linewidth=0.5)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(code[0], code[-1])
    save(figure, path)


# the document

DESCRIPTION = """\
sar_adc is a 10-bit, 200 kS/s successive-approximation ADC, hard IP on IHP SG13G2 for a multichannel EEG and MEG
recording chip. The input is fully differential and sampled on the top plates of a Vcm-based binary capacitor DAC
of 512 units a side through CMOS transmission gates. The comparator works in the time domain: a voltage-controlled
delay converter (VCDC), whose precharged branches discharge at rates set by the two top plates, feeds an arbiter
latch that decides which branch output rose first and holds that decision. A SystemVerilog controller on
sg13g2_stdcell runs the 12-clock conversion and has a comparator test mode for the production tester.

| Parameter | Value |
|---|---|
| Resolution | 10 bits, offset binary |
| Conversion rate | 200 kS/s, 12 periods of a 2.4 MHz clock |
| Full scale | 2.0 Vpp differential, 1 LSB = 1.953 mV, input common mode 0.5 V |
| References | VREF = 1.0 V and VCM = 0.5 V, supplied from outside |
| Supply, temperature | 1.08 to 1.32 V, 0 to 70 C |
| Analog and reference power | at most 4 uW at 200 kS/s |
| Comparator | VCDC and arbiter latch; the technique follows "A 1 V 200-kS/s 10-bit Successive Approximation ADC" (Kumoh National Institute of Technology, in Korean, title in translation), which reports 69.3 ps of delay difference per mV at its typical corner |
"""

PINS = """\
| Block | Pin | Direction | Function |
|---|---|---|---|
| sar_core | VINP, VINN | input | differential analog input, each 0 to 1.0 V, driven through 10 kOhm |
| sar_core | VREF | input | DAC reference, 1.0 V |
| sar_core | VCM | input | common mode, 0.5 V: top-plate reset and the bottom plates of bits at midscale |
| sar_core | RST | input | reset switches: top and bottom plates to VCM (period R) |
| sar_core | SMP | input | sampling switches: the top plates track the input (period S, and test mode) |
| sar_core | CKC | input | comparator clock: evaluates while high |
| sar_core | UP[8:0] | input | DAC bit i: P bottom plate to VREF, N bottom plate to VSS |
| sar_core | DN[8:0] | input | DAC bit i: P bottom plate to VSS, N bottom plate to VREF |
| sar_core | CMP | output | comparator decision, 1 when TOPP > TOPN, held until the next evaluation |
| sar_core | VDDA, VSSA | supply | analog supply (1.08 to 1.32 V) and ground |
| sar_ctrl | clk | input | 2.4 MHz conversion clock |
| sar_ctrl | rst_n | input | asynchronous reset, active low, released on a falling edge of clk |
| sar_ctrl | test | input | comparator test mode, synchronised, taking effect at the start of R |
| sar_ctrl | cmp | input | comparator decision, from CMP |
| sar_ctrl | rst, smp, ckc | output | to RST, SMP and CKC of sar_core |
| sar_ctrl | up[8:0], dn[8:0] | output | to UP[8:0] and DN[8:0] of sar_core |
| sar_ctrl | dout[9:0] | output | last conversion result, offset binary |
| sar_ctrl | eoc | output | high for the one period after a conversion's last decision |
| sar_ctrl | tout | output | test mode: one comparator decision a period |
"""

TIMING = """\
A conversion takes 12 periods of CLK (416.7 ns each, 5.0 us in all). Every controller output changes on the
falling edge of CLK, and a period runs from one falling edge to the next. CKC is CLK gated by the kit's clock-gate
cell, so in each bit period the DAC settles during the low half (208 ns) and the comparator evaluates during the
high half (208 ns). CMP must be valid 150 ns after CKC rises, which leaves 58 ns for the capturing flop.

| Period | RST | SMP | CKC | UP, DN | At the period's last falling edge |
|---|---|---|---|---|---|
| R | 1 | 0 | low | all 0 | top and bottom plates settled at VCM |
| S | 0 | 1 | low | all 0 | SMP falls: the sampling instant |
| B9 | 0 | 0 | one pulse, high half | all 0 | CMP captured as d9; DN[8] = d9, UP[8] = not d9 |
| B8 .. B1 | 0 | 0 | one pulse, high half | held | CMP captured as dk; DN[k-1] = dk, UP[k-1] = not dk |
| B0 | 0 | 0 | one pulse, high half | held | CMP captured as d0; DOUT = d9..d0, EOC high for the next period |

With TEST high, RST = 0, SMP = 1, UP = DN = 0 (midscale), CKC pulses in every period and TOUT carries CMP captured
at each falling edge; EOC stays 0 and DOUT holds. A change of TEST takes effect at the start of R.
"""


def fmt(value):
    return f"{value:.4g}"


def cell(text):
    return str(text).replace("|", "\\|")


def utc(seconds):
    return datetime.datetime.fromtimestamp(seconds, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")


def duration(seconds):
    minutes, seconds = divmod(round(seconds), 60)
    return f"{minutes} min {seconds:02d} s" if minutes else f"{seconds} s"


def verdict(row, item, has_values):
    if row.stretch:
        return "reported, gates nothing" if has_values else "not measured (stretch)"
    if item is None:
        return "not judged in this run"
    if item.get("status") == "pass":
        return "met"
    state = "missed" if has_values else "not measured"
    return f"{state}, open" if "pending" in item else state


def results_table(config, report, values, run, corners, brief=False):
    """One line a row: its limit, the value at each corner, signoff's verdict and where the figures come from
    (brief: without the row's text)."""
    names = [c.name for c in corners]
    lines = ["| Row | " + ("" if brief else "What | ") + "Limit | " + " | ".join(names) + " | Verdict | Source |",
             "|---|" + ("" if brief else "---|") + "---|" + "---|" * len(names) + "---|---|"]
    missing = []
    for row in config.rows:
        cells = {name: [] for name in names}
        for value in values:
            if value.row == row.name:
                corner, rest = corner_of(value.where, names)
                cells[corner].append(fmt(value.value) + (f" ({rest})" if rest else ""))
        has_values = any(cells.values())
        try:
            source = bench_source(run, row.bench, config.cells)
            if row.figure in MODEL_FIGURES:
                source = f"{MODEL_FIGURES[row.figure]} ({source})"
        except MissingInput as error:
            source = "no run of bench " + row.bench
            if has_values:
                missing.append(str(error))
        unit = f" {row.unit}" if row.unit and has_values else ""
        shown = ["; ".join(cells[name]) + (unit if cells[name] else "") for name in names]
        lines.append(f"| {row.name} | " + ("" if brief else f"{cell(row.about)} | ") + f"{row.limit()} | "
                     + " | ".join(shown)
                     + f" | {verdict(row, report.items.get(row.name), has_values)} | {source} |")
    return lines, missing


class Writer:
    """The document's lines and its plots, kept until the end so that a failed run writes nothing."""

    def __init__(self, out, plots):
        self.out, self.plots = Path(out), Path(plots)
        self.lines, self.missing, self.drawings = [], [], []
        self.readme = None

    def add(self, *lines):
        self.lines.extend(lines)

    def absent(self, what, error, consequence=""):
        self.missing.append(f"{what}: {error}")
        self.add(f"**Missing from this run:** {what} ({error}). {consequence}".rstrip(), "")

    def plot(self, key, draw, caption):
        path = self.plots / PLOTS[key]
        self.drawings.append((path, draw))
        self.add(f"![{caption}]({os.path.relpath(path, self.out.parent)})", "")

    def drop_plot(self, key):
        self.drawings.append((self.plots / PLOTS[key], None))

    def write(self):
        for path, draw in self.drawings:
            if draw is None:
                path.unlink(missing_ok=True)
            else:
                draw(path)
        self.out.write_text("\n".join(self.lines).rstrip("\n") + "\n")
        if self.readme is not None:
            write_readme(*self.readme)


def input_range(writer, converts, run, config):
    """The nominal full scale beside the usable range and the effective LSB of each corner, the codes of the end
    inputs, and the top-plate parasitic against its budget."""
    add = writer.add
    add("### Input range", "")
    if converts is None:
        writer.absent("the input range", "there is no convert run")
    else:
        ranges = {name: c.usable_range() for name, c in converts.items()}
        worst = min(ranges, key=lambda name: min(-ranges[name][0], ranges[name][1]))
        half = min(-ranges[worst][0], ranges[worst][1])
        effective = LSB_V / (1 + converts[worst].gain_err_pct / 100)
        add(f"The nominal full scale is 2.0 Vpp differential (1 LSB = {LSB_V * 1e3:.3f} mV). The top plates' "
            "parasitic capacitance gives the converter a gain above one (row gain_error), so its 1024 codes span a "
            f"smaller input: the usable range, where the endpoint-fit line stays within the codes, is +-{half:.3f} V "
            f"at the worst corner, {worst}, where one code is {effective * 1e3:.3f} mV of input (the effective LSB). "
            f"From the convert bench at each corner ({netlists(run, 'convert', config.cells)}):", "")
        add("| Corner | Gain error (%) | Offset (LSB) | Usable range (V) | Effective LSB (mV) | Lowest and highest DC "
            "input: codes |", "|---|---|---|---|---|---|")
        for name, convert in converts.items():
            low, high = ranges[name]
            ends = [int(np.argmin(convert.dc_vin)), int(np.argmax(convert.dc_vin))]
            codes = ", ".join(f"{convert.dc_vin[k]:+.4f} V: {convert.dc_code[k]}" for k in ends)
            add(f"| {name} | {convert.gain_err_pct:+.2f} | {convert.offset_lsb:+.3f} | {low:+.4f} to {high:+.4f} | "
                f"{LSB_V / (1 + convert.gain_err_pct / 100) * 1e3:.4f} | {codes} |")
        clipped = [name for name, c in converts.items() if np.any((c.dc_code <= 0) | (c.dc_code >= CODES - 1))]
        add("", ("No DC code clips at any corner." if not clipped else
                 f"A DC code clips at {', '.join(clipped)}."), "")
    top_plate(writer, run, config)


def read_gain(run, corner):
    """gain_err_pct that the convert bench printed at one corner."""
    return command_figures(Path(run) / "spec" / "convert" / corner, ("gain_err_pct",))[0]["gain_err_pct"]


def read_top_parasitic(run, corner):
    """c_top_par_pct that the dac_bitstep bench's post script printed at one corner: the array's own top-plate
    capacitance beside its units, in % of the array."""
    log = Path(run) / "spec" / "dac_bitstep" / corner / "post.log"
    printed = re.findall(r"(?m)^\s*c_top_par_pct\s*=(.*)$", read_text(log))
    try:
        value = float(printed[-1])
    except (IndexError, ValueError):
        raise DatasheetError(f"{log} gives no c_top_par_pct as a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{log} gives no c_top_par_pct as a number")
    return value


def top_plate(writer, run, config):
    """The whole top plate (the convert bench's gain error) and the array's own share (the dac_bitstep bench) at
    each corner, against the budget."""
    add = writer.add
    sources = {}
    for bench in ("convert", "dac_bitstep"):
        try:
            sources[bench] = f"bench {bench}, {netlists(run, bench, config.cells)}"
        except MissingInput:
            sources[bench] = f"bench {bench}, which has no run"
    add(f"The top plates' parasitic capacitance has a budget of {TOP_PLATE_BUDGET_PCT:g} % of the array "
        "(architecture, Budgets). The converter's gain error, (C_array + C_top) / C_array - 1, is the whole top "
        "plate's parasitic in % of the array: the array's own, the switches', the comparator's and the core's wiring "
        f"({sources['convert']}). The array's own part, its top plate's capacitance to the AC grounds beside its "
        f"units, is c_top_par_pct ({sources['dac_bitstep']}), in % of the same array.", "")
    add(f"| Corner | Whole top plate: gain error (% of the array) | The array's own (% of the array) | Whole against "
        f"{TOP_PLATE_BUDGET_PCT:g} % |", "|---|---|---|---|")
    over, judged_at, missing = [], [], []
    for corner in (c.name for c in config.corners):
        shown, errors = [], []
        for read in (read_gain, read_top_parasitic):
            try:
                shown.append(read(run, corner))
            except MissingInput as error:
                shown.append(None)
                errors.append(str(error))
        whole = shown[0]
        if errors:
            missing.append((corner, "; ".join(errors)))
        if whole is None:
            judged = "missing"
        elif whole <= TOP_PLATE_BUDGET_PCT:
            judged = f"within, {TOP_PLATE_BUDGET_PCT - whole:.2f} % to spare"
        else:
            judged = f"over by {whole - TOP_PLATE_BUDGET_PCT:.2f} %"
            over.append(corner)
        if whole is not None:
            judged_at.append(corner)
        add(f"| {corner} | " + " | ".join("missing" if v is None else f"{v:.2f}" for v in shown) + f" | {judged} |")
    add("")
    for corner, error in missing:
        writer.absent(f"the top-plate parasitic at {corner}", error)
    if over:
        add(f"The whole top plate exceeds the budget at {', '.join(over)}.", "")
    elif judged_at:
        add("The whole top plate is within the budget at "
            + ("every corner." if len(judged_at) == len(config.corners) else f"{series(judged_at)}."), "")


def command_figures(folder, names):
    """name = number lines of a command bench's log, for each figure of names; a missing one fails."""
    log = Path(folder) / "command.log"
    values = read_values(read_text(log))
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise DatasheetError(f"{log} gives no {', '.join(missing)}")
    return values, datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc)


SWEEP_FIGURES = ("conversions", "conversions_run", "dc_err_lsb", "code_diff_lsb", "gain_err_pct")


def sweep_section(writer, sweep_run, corners, project_cells):
    add = writer.add
    add("### Robustness sweep", "")
    if sweep_run is None:
        writer.absent("the robustness sweep", "no run of `make sweep` was given")
        return
    try:
        found = {name: command_figures(Path(sweep_run) / "spec" / "sweep" / name, SWEEP_FIGURES)
                 for name in corners}
        source = netlists(sweep_run, "sweep", project_cells)
    except MissingInput as error:
        writer.absent("the robustness sweep", error, "Run `make sweep`.")
        return
    dates = sorted(date for _, date in found.values())
    add(f"`make sweep` converts 64 DC inputs drawn from a fixed seed, uniform over +-{SWEEP_SPAN_V} V, through the "
        f"same whole-converter run as the convert bench ({source}, the controller's RTL), in parts of eight at once, "
        "each from power-up; the model of the same corner converts the same inputs. Its last run, whose corners "
        f"ended by {dates[-1].strftime('%Y-%m-%d %H:%M UTC')}:", "")
    add("| Corner | Conversions run through | Worst distance from the endpoint-fit line (LSB) | Worst model against "
        "transistors (LSB) | Gain error (%) |", "|---|---|---|---|---|")
    for name, (values, _) in found.items():
        add(f"| {name} | {int(values['conversions_run'])} of {int(values['conversions'])} | "
            f"{fmt(values['dc_err_lsb'])} | {int(values['code_diff_lsb'])} | {values['gain_err_pct']:+.2f} |")
    stopped = [name for name, (v, _) in found.items() if v["conversions_run"] < v["conversions"]]
    add("", ("Every conversion ran through at every corner." if not stopped
             else f"Conversions stopped at {', '.join(stopped)}; see signoff/pending."), "")


TRANSITION_NAMES = ("511_512", "767_768", "255_256")


def transitions_section(writer, transitions_run, corners, project_cells):
    add = writer.add
    add("### Code transitions at 0 V and +-0.5 V", "")
    if transitions_run is None:
        writer.absent("the code transitions", "no run of `make transitions` was given")
        return
    names = [f"transition_{t}_{kind}" for t in TRANSITION_NAMES for kind in ("transistors_v", "model_v", "diff_lsb")]
    try:
        found = {c: command_figures(Path(transitions_run) / "spec" / "transitions" / c, names) for c in corners}
        source = netlists(transitions_run, "transitions", project_cells)
    except MissingInput as error:
        writer.absent("the code transitions", error, "Run `make transitions`.")
        return
    dates = sorted(date for _, date in found.values())
    add("`make transitions` finds the input of each code transition at 0 V and +-0.5 V on the transistors "
        f"({source}, the controller's RTL) to 0.05 LSB by whole-converter conversions, and the model's input for the "
        "same transition (its block decks at the corner, no noise, no mismatch, the comparator's offset and memory "
        f"included). Its last run, whose corners ended by {dates[-1].strftime('%Y-%m-%d %H:%M UTC')}:", "")
    add("| Corner | Transition | Transistors (V) | Model (V) | Model less transistors (LSB) |", "|---|---|---|---|---|")
    missed = []
    for corner, (values, _) in found.items():
        for t in TRANSITION_NAMES:
            diff = values[f"transition_{t}_diff_lsb"]
            if abs(diff) > TRANSITION_AGREE_LSB:
                missed.append(f"{t.replace('_', '|')} at {corner}")
            add(f"| {corner} | {cell(t.replace('_', '|'))} | {values[f'transition_{t}_transistors_v']:+.6f} | "
                f"{values[f'transition_{t}_model_v']:+.6f} | {diff:+.3f} |")
    add("", (f"The model lies within {TRANSITION_AGREE_LSB} LSB of the transistors at every transition and corner."
             if not missed else f"The model lies more than {TRANSITION_AGREE_LSB} LSB from the transistors at "
             f"{', '.join(missed)}; signoff/pending lists it."), "")


TRANSITION_AGREE_LSB = 0.1


# The controller before its clock gating: the flow bench of the clean-clone CI run on commit f3f24b3 (rtl/sar_ctrl.sv
# as at commit 3192a96, 52 flops on one clock), read as the flow bench reads it now.
CTRL_BEFORE = {"ctrl_power_clock_uw": 3.393, "ctrl_power_sequential_uw": 3.719,
               "ctrl_power_combinational_uw": 1.495, "ctrl_power_leakage_uw": 0.061, "ctrl_power_uw": 8.67}
CTRL_BEFORE_RUN = "the flow bench of CI on commit f3f24b3, before the clock gating"
CTRL_SPLIT = (("ctrl_power_clock_uw", "Clock (clock gates, their inverters, any clock buffer)"),
              ("ctrl_power_sequential_uw", "Sequential (flops)"),
              ("ctrl_power_combinational_uw", "Combinational"),
              ("ctrl_power_leakage_uw", "Leakage"),
              ("ctrl_power_uw", "Total"))
CTRL_ROW_UW = 3.0


def power_section(writer, converts, run, corner, project_cells):
    add = writer.add
    add("## Power", "")
    if converts is None:
        writer.absent("the power split", "there is no convert run", "No power is given.")
        return
    source = netlists(run, "convert", project_cells)
    add(f"From the convert bench at each corner ({source}), averaged over "
        "the conversions at 200 kS/s after each part's first; VCM counts as VCM times its mean current. The row "
        f"power holds the analog and reference power to 4 uW at {corner}.", "")
    add("| Corner | VDDA (uW) | VREF (uW) | VCM (uW) | Analog and reference (uW) |", "|---|---|---|---|---|")
    for name, convert in converts.items():
        p = convert.power_uw
        add(f"| {name} | {fmt(p['power_vdda_uw'])} | {fmt(p['power_vref_uw'])} | {fmt(p['power_vcm_uw'])} "
            f"| {fmt(p['power_uw'])} |")
    add("")
    try:
        flow, where = read_flow(run)
    except MissingInput as error:
        writer.absent("the controller's power (ctrl_power_uw of the flow bench)", error,
                      "The IP's total is not given.")
        return
    missing = [name for name, _ in CTRL_SPLIT + (("ctrl_clk_input_uw", ""),) if name not in flow]
    if missing:
        raise DatasheetError(f"the flow bench's log ({where}) gives no {', '.join(missing)}")
    ctrl, clock_input = flow["ctrl_power_uw"], flow["ctrl_clk_input_uw"]
    p = converts[corner].power_uw
    total = p["power_uw"] + ctrl
    add(f"The IP at {corner}, 200 kS/s:", "")
    add("| Part | Power (uW) | Corner | Source |", "|---|---|---|---|")
    add(f"| Analog core (VDDA) | {fmt(p['power_vdda_uw'])} | {corner} | convert bench, {source} |",
        f"| References (VREF and VCM) | {fmt(p['power_vref_uw'] + p['power_vcm_uw'])} | {corner} | convert bench, "
        f"{source} |",
        f"| Controller | {fmt(ctrl)} | typical Liberty (1.2 V, 25 C) | flow bench ({where}): the routed netlist "
        "with its parasitics, activity from a gate-level simulation |",
        f"| IP total | {fmt(total)} | | the lines above |",
        f"| Clock input, drawn from the clock's driver | {fmt(clock_input)} | typical Liberty | flow bench: "
        "C V^2 f of the clock net's pins and wiring at 1.2 V, 2.4 MHz |",
        f"| IP total with its clock input | {fmt(total + clock_input)} | | |", "")
    add(f"The specification opens with a draw of at most {IP_POWER_UW:g} uW from the 1.2 V supply; the IP's total "
        + ("is within it" if total <= IP_POWER_UW else f"exceeds it by {fmt(total - IP_POWER_UW)} uW")
        + (", with its clock input too." if total + clock_input <= IP_POWER_UW else
           f", and with its clock input it exceeds it by {fmt(total + clock_input - IP_POWER_UW)} uW.")
        + ("" if total + clock_input <= IP_POWER_UW else " signoff/pending lists it.")
        + f" The project row ctrl_power holds the controller to {CTRL_ROW_UW:g} uW (architecture, Budgets). The "
        "controller's figure is OpenSTA's reading of the kit's typical Liberty, with each input pin's "
        "internal-power group that has no condition applied only in the states that its conditional groups leave; "
        "a transistor-level run of the routed netlist (`make ctrl_energy`, doc/design-notes.md) settled that reading.",
        "")
    add("The controller's power by OpenSTA's groups (internal and switching power; leakage apart), now and before "
        "its registers were clocked by group:", "")
    add(f"| Group | Now (uW, {where}) | Before (uW, {CTRL_BEFORE_RUN}) |", "|---|---|---|")
    for name, text in CTRL_SPLIT:
        add(f"| {text} | {fmt(flow[name])} | {fmt(CTRL_BEFORE[name])} |")
    add("")


STANDBY_FIGURES = ("standby_vdda_na", "standby_vref_na", "standby_vcm_na", "standby_current_na", "standby_uw")
CTRL_STANDBY = {"tt": "ctrl_standby_tt_nw", "ff_hot": "ctrl_standby_ff_hot_nw"}
HOLD_PERIODS = 10           # B9..B0, over which the sample bench measures its droop
T_CLK_US = 1 / 2.4


def read_droop(run, corners):
    """(corner, droop_lsb, droop_idle_lsb) of the sample bench at the corner of the largest idle droop, each the
    worst over that corner's parts."""
    found = {}
    for corner in corners:
        for folder in sorted((Path(run) / "spec" / "sample").glob(f"{corner}_part_*")):
            values = read_values(read_text(folder / "run.log"))
            for name in ("droop_lsb", "droop_idle_lsb"):
                if name not in values or not math.isfinite(values[name]):
                    raise DatasheetError(f"{folder / 'run.log'} gives no {name}")
            droop, idle = found.get(corner, (0.0, 0.0))
            found[corner] = (max(droop, abs(values["droop_lsb"])), max(idle, abs(values["droop_idle_lsb"])))
    if not found:
        raise MissingInput("the run holds no part of bench sample")
    corner = max(found, key=lambda c: found[c][1])
    return (corner, *found[corner])


def standby_section(writer, run, corners, rows, project_cells):
    """The standby current at each corner, the first code after a restart, and how to use the standby."""
    add = writer.add
    add("## Standby", "")
    names = [c.name for c in corners]
    vdd = {c.name: c.vdd for c in corners}
    try:
        analog = {name: command_figures(Path(run) / "spec" / "convert" / name,
                                        STANDBY_FIGURES + ("restart_err_lsb",))[0] for name in names}
        source = netlists(run, "convert", project_cells)
    except MissingInput as error:
        writer.absent("the standby figures of the convert bench", error, "No standby current is given.")
        return
    try:
        flow, where = read_flow(run)
    except MissingInput as error:
        writer.absent("the controller's standby leakage (flow bench)", error)
        flow, where = {}, None
    add("With CLK held low in R the IP draws leakage alone. The analog core's figures come from the restart part of "
        f"the convert bench: a transient of the whole converter ({source}) that holds CLK low for 100 us in R and "
        "averages each supply's current over the last 60 us of the stop (VCM as its mean |I|). The controller's come "
        "from the flow bench: the routed netlist on the kit's cells (transistors, schematic cells) with CLK stopped "
        "in R at the same corner, VDD's mean current; the kit has no Liberty at ff_hot's 70 C.", "")
    add("| Corner | VDDA (nA) | VREF (nA) | VCM (nA) | Analog core (nA) | Analog core (uW) | Controller (nA) "
        "| IP (nA) | IP (uW) |", "|---|---|---|---|---|---|---|---|---|")
    for name in names:
        a = analog[name]
        key = CTRL_STANDBY.get(name)
        if key and key in flow:
            ctrl_nw = flow[key]
            ctrl_na = ctrl_nw / vdd[name]
            ip = f"{fmt(a['standby_current_na'] + ctrl_na)} | {fmt(a['standby_uw'] + ctrl_nw / 1000)}"
            ctrl = fmt(ctrl_na)
        else:
            ctrl, ip = "not measured", "- | -"
        add(f"| {name} | {fmt(a['standby_vdda_na'])} | {fmt(a['standby_vref_na'])} | {fmt(a['standby_vcm_na'])} "
            f"| {fmt(a['standby_current_na'])} | {fmt(a['standby_uw'])} | {ctrl} | {ip} |")
    add("")
    if "ctrl_standby_liberty_nw" in flow:
        add(f"OpenSTA's reading of the controller's leakage in the same state at the typical Liberty (1.2 V, 25 C) is "
            f"{fmt(flow['ctrl_standby_liberty_nw'])} nW ({where}). The rows standby_current, standby_power and the "
            "controller's standby rows report tt and ff_hot; at ss_cold the analog core's leakage depends on what it "
            "converted before the stop, since at 0 C its stacked nodes keep their charge far longer than 100 us "
            "(doc/design-notes.md).", "")
    restart = rows.get("restart_code")
    add("The first conversion after the restart lies "
        + ", ".join(f"{fmt(analog[n]['restart_err_lsb'])} LSB at {n}" for n in names)
        + " from the endpoint-fit line of the DC codes"
        + (f" (row restart_code, {restart.limit()} like row dc_codes)." if restart else
           "; the configuration has no row restart_code to judge it."), "")
    add("How to use it: hold CLK low from the falling edge that starts R, the edge at which EOC rises and DOUT takes "
        "the last code, for as long as the pause lasts; rst_n stays high and TEST low. R then simply lasts until "
        "CLK rises again: its next falling edge ends R, and S samples the input as in any conversion, so the first "
        "code after the pause is valid. In R the top and bottom plates are held at VCM, so nothing waits on a held "
        "charge. Do not stop CLK in S or in B9..B0: the sample then waits on the top plates, which leak.", "")
    droop_row = rows.get("sample_droop")
    try:
        if droop_row is None or droop_row.max is None:
            raise MissingInput("the configuration has no row sample_droop with a limit")
        worst, droop, idle = read_droop(run, names)
        source = netlists(run, "sample", project_cells)
    except MissingInput as error:
        writer.absent("the sample bench's droop", error, "No hold time is given.")
        return
    hold_us = HOLD_PERIODS * T_CLK_US
    rate = idle / hold_us
    add(f"How long a held sample may wait: the sample bench (row sample_droop, {source}) finds "
        f"{fmt(droop)} LSB of droop over B9..B0 ({fmt(hold_us)} us) at {worst}, its worst corner, with the "
        "comparator clocked, and "
        f"{fmt(idle)} LSB with it idle, as when CLK stops low. Taken as leakage at a steady rate, {fmt(rate)} LSB/us, "
        f"a clock stopped in a hold period for t adds about {fmt(rate)} t LSB; to stay within the row's "
        f"{droop_row.max:g} LSB the stop should not exceed about {fmt(max(0.0, droop_row.max - droop) / rate)} us at "
        f"{worst} near full scale. This "
        "is an estimate from those two figures, not a simulation of a stopped clock in a hold period.", "")


def read_ci_record(path):
    """wall_s and cpu_min that .ci/run wrote, or None where no record was given."""
    if path is None:
        return None
    values = read_values(read_text(path))
    if "wall_s" not in values or "cpu_min" not in values:
        raise DatasheetError(f"{path} gives no wall_s or cpu_min")
    return values


README_BEGIN = "<!-- results: written by model/datasheet.py (make datasheet) from the run that the datasheet names -->"
README_END = "<!-- end of results -->"


def dated(report):
    return report.date.strftime("%Y-%m-%d %H:%M UTC")


def readme_results(config, report, values, run, blocks):
    """The README's results: a table for the configuration of the IP, then one for each drawn block's."""
    lines = [README_BEGIN, "", "doc/datasheet.md gives each figure with its row's text, and the curves.", "",
             f"From the run of `signoff run {config.path.as_posix()}` dated {dated(report)}, SIGNOFF {report.verdict}:",
             ""]
    table, _ = results_table(config, report, values, run, config.corners, brief=True)
    lines += table + [""]
    for config_path, block, error in blocks:
        if block is None:
            lines += [f"The run of `signoff run {config_path}` is missing from the datasheet ({error}).", ""]
            continue
        lines += [f"From the run of `signoff run {config_path}` dated {dated(block.report)}, SIGNOFF "
                  f"{block.report.verdict}, on the drawn {block.cell}:", ""]
        table, _ = results_table(block.config, block.report, block.values, block.run, block.config.corners,
                                 brief=True)
        lines += table + [""]
    return lines + [README_END]


def write_readme(path, lines):
    text = read_text(path)
    begin, end = text.find(README_BEGIN), text.find(README_END)
    if begin < 0 or end < begin:
        raise DatasheetError(f"{path} lacks the marked lines of its results")
    Path(path).write_text(text[:begin] + "\n".join(lines) + text[end + len(README_END):])


def open_rows(writer, report):
    rows = [item for item in report.items.values() if "pending" in item]
    if rows:
        writer.add("Open rows, with the reason that the project's list of open items gives:", "")
        writer.add(*[f"- {item['name']}: {item['pending']}" for item in rows], "")


def block_section(writer, config_path, block_run, root, run, config):
    """The sign-off of one drawn block: its run's verdict and date, its checks, its rows, its area and wiring, its
    layout picture and the benches of the IP's run that simulate it. Returns the Block, or None where its run is
    missing, and the reason."""
    add = writer.add
    name, block, reason = Path(config_path).stem, None, None
    block_config = None
    if (Path(root) / config_path).is_file():
        block_config = read_config(config_path, root)
        name = block_cell(block_config)
    add(f"### Sign-off of the drawn {name}", "")
    if block_config is None:
        reason = f"{Path(root) / config_path} is missing"
        writer.absent(f"the configuration of the drawn {name}", reason)
    else:
        try:
            block = read_block(block_config, block_run)
        except MissingInput as error:
            reason = str(error)
            writer.absent(f"the run of `signoff run {config_path}`", error)

    if block is not None:
        add(f"From one run of `signoff run {config_path}`, dated {dated(block.report)}, verdict SIGNOFF "
            f"{block.report.verdict}. It checks the drawn {name} (DRC, LVS and the extraction of its layout) and runs "
            "its rows on the netlists that the column Source names.", "")
        add("| Check | Status | Result |", "|---|---|---|")
        for check_name, check in block.report.checks.items():
            if check["status"] == "n/a":
                continue
            text = "; ".join(item.get("text", "") for item in check.get("items", []))
            add(f"| {check_name} | {check['status']} | {cell(text)} |")
        add("")
        table, missing = results_table(block.config, block.report, block.values, block.run, block.config.corners)
        add(*table, "")
        for error in missing:
            writer.absent(f"a bench's run folder of {config_path}", error)
        open_rows(writer, block.report)
        add(f"Its drawn area is {fmt(block.area_um2)} um^2, and the extraction gives {fmt(block.wiring_ff)} fF of "
            f"wiring capacitance (figures {name}.area_um2 and {name}.wiring_fF of the report).", "")

    picture, script = Path(writer.plots) / f"{name}_layout.png", Path(root) / "layout" / f"{name}.py"
    if not script.is_file():
        writer.absent(f"the layout script of {name}", f"{script} is missing")
    elif not picture.is_file():
        writer.absent(f"the layout picture of {name}", f"{picture} is missing", "Run `make gds` to draw it.")
    else:
        add(f"![{name} layout, drawn by layout/{name}.py]({os.path.relpath(picture, writer.out.parent)})", "",
            f"{name} as drawn by layout/{name}.py (`make gds`).", "")
    try:
        extracted, schematic = cell_uses(run, name, config.cells)
    except MissingInput as error:
        writer.absent(f"the netlists of {name} in the run of `signoff run {config.path.as_posix()}`", error)
    else:
        uses = ([f"extracted in {series(extracted)}"] if extracted else []) + \
               ([f"as its schematic in {series(schematic)}"] if schematic else [])
        add(f"The run of `signoff run {config.path.as_posix()}` simulates {name} "
            + (" and ".join(uses) if uses else "in no bench") + ".", "")
    return block, reason


def generate(run, config_path, blocks, out, plots, allow_missing=False, note=None, root=".", sweep_run=None,
             transitions_run=None, ci_record=None, readme=None):
    """Write the datasheet and its plots from the run of the IP's configuration and of each drawn block's, blocks
    being (configuration, run folder) pairs; returns what was missing. Raises DatasheetError when it can't."""
    config = read_config(config_path, root)
    report = read_report(run)
    values = read_values_csv(run)
    corners = config.corners
    names = [c.name for c in corners]
    rows = {row.name: row for row in config.rows}
    writer = Writer(out, plots)
    add = writer.add

    command = COMMAND + (" ALLOW_MISSING=1" if allow_missing else "") + (" NOTE=(the note below)" if note else "")
    folders = [str(run)] + [str(block_run) for _, block_run in blocks]
    add(f"<!-- Generated by {GENERATOR} (`{command}`) from the run folders {series(folders)}. -->",
        "<!-- Regenerate it after each sign-off run; edits here are lost. -->",
        "", "# sar_adc: 10-bit 200 kS/s SAR ADC with a time-domain comparator, IHP SG13G2", "")
    if note:
        add(f"*Note on this copy:* {note.strip()}", "")
    add("## Description", "", DESCRIPTION, "## Pins", "", PINS, "## Timing of one conversion", "", TIMING)

    t_valid = [v for v in values if v.row == "comp_delay"]
    if t_valid and "comp_delay" not in rows:
        raise DatasheetError(f"values.csv of {run} holds row comp_delay, which {config.path} lacks")
    if t_valid:
        worst = max(t_valid, key=lambda v: v.value)
        try:
            source = netlists(run, rows["comp_delay"].bench, config.cells)
        except MissingInput as error:
            writer.absent("the netlist of row comp_delay", error)
        else:
            add(f"In the run below, CMP was valid {fmt(min(v.value for v in t_valid))} to {fmt(worst.value)} ns "
                f"after the clock edge (row comp_delay, {source}), the longest at {worst.where}.", "")
    else:
        writer.absent("the comparator's output-valid time (row comp_delay)", "values.csv holds no value of it")

    add("## Results", "",
        f"Every figure in this section's first table comes from one run of `signoff run {config.path.as_posix()}`, "
        f"whose report is dated {dated(report)} (the modification time of its report.json, which records no date) "
        f"and whose verdict is SIGNOFF {report.verdict}; each drawn block's own sign-off follows it. The verdict of "
        "each row is signoff's, for the row as a whole; a stretch row gates nothing. The source names the netlist of "
        "each cell as the run's records list it: extracted from the layout, or the hand-written schematic; model "
        "rows come from the model and the controller's rows from its RTL. The column What is the row's text in the "
        "configuration; where it names a netlist, the source gives the one that the run simulated.", "")
    add("| Corner | Process | Supply | Temperature | Passives |", "|---|---|---|---|---|")
    for c in corners:
        add(f"| {c.name} | {c.process} | {c.vdd:g} V | {c.temp:g} C | {c.passives} |")
    add("")
    table, missing = results_table(config, report, values, run, corners)
    add(*table, "")
    for error in missing:
        writer.absent("a bench's run folder", error)
    open_rows(writer, report)

    drawn = [(block_config, *block_section(writer, block_config, block_run, root, run, config))
             for block_config, block_run in blocks]

    add("## Curves", "", "### DC codes against input", "")
    try:
        converts = {name: read_convert(run, name) for name in names}
        source = netlists(run, "convert", config.cells)
    except MissingInput as error:
        writer.absent("the convert runs", error, "No plot, codes or power split is given.")
        writer.drop_plot("dc")
        converts = None
    else:
        writer.plot("dc", lambda path: plot_dc(converts, path),
                    f"DC code error against the endpoint-fit line, {source}")
        add("Each DC code's distance from the line through the end codes (row dc_codes, limit +-3 LSB), from the "
            f"convert bench at each corner: {source}, the controller's RTL. The codes at {names[0]}:", "")
        add("| Input (V) | Code | Ideal | Error against the fit (LSB) | Model's code |", "|---|---|---|---|---|")
        tt = converts[names[0]]
        for vin, code, err, model in sorted(zip(tt.dc_vin, tt.dc_code, tt.dc_err_lsb, tt.model_code)):
            add(f"| {vin:+.6f} | {code} | {int(ideal_code(vin))} | {err:+.3f} | {model} |")
        add("", "The model's code is that of the model of the same corner (from its block decks, no noise, no "
            "mismatch) for the input that the transistors sampled (row model_agreement).", "")

    input_range(writer, converts, run, config)
    sweep_section(writer, sweep_run, names, config.cells)
    transitions_section(writer, transitions_run, names, config.cells)

    add("### Comparator delay difference against input", "")
    try:
        delays = {name: read_delay(run, name) for name in names}
        source = netlists(run, "comp_delay", config.cells)
    except MissingInput as error:
        writer.absent("the comp_delay runs", error, "No plot and no delay gain is given.")
        writer.drop_plot("delay")
    else:
        writer.plot("delay", lambda path: plot_delay(delays, path),
                    f"VCDC output delay difference against the differential input, {source}")
        add("The time from AP's rise to AN's rise in one evaluation, against the differential input at CM 0.5 V "
            f"(bench comp_delay, {source}, stretch row comp_delay_gain). The slope is a least-squares "
            "fit over +-2 mV: " + ", ".join(f"{fmt(d.gain_ps_per_mv)} ps/mV at {n}" for n, d in delays.items())
            + ". The background paper, \"A 1 V 200-kS/s 10-bit Successive Approximation ADC\" (in Korean, title in "
            "translation), reports 69.3 ps/mV at its typical corner.", "")

    add("### Model: output spectrum at 1.1 kHz", "")
    model_dir = Path(run) / "spec" / "model" / names[0]
    try:
        _, freq, power = read_spectrum(model_dir / "spectrum.csv")
    except MissingInput as error:
        writer.absent("the model's spectrum", error, "No spectrum plot is given.")
        writer.drop_plot("spectrum")
    else:
        writer.plot("spectrum", lambda path: plot_spectrum(freq, power, path),
                    f"Model output spectrum, 1.1 kHz sine at -1 dBFS, {names[0]}")
        sndr = [v for v in values if v.row == "model_sndr"]
        add(f"The model's output spectrum for a 1.1 kHz sine at -1 dBFS at {names[0]} (model bench, an estimate). "
            + ("SNDR, row model_sndr (at least 56 dB): " + ", ".join(f"{fmt(v.value)} dB at {v.where}" for v in sndr)
               + "." if sndr else "values.csv holds no SNDR (row model_sndr)."), "")

    add("### Model: DNL and INL", "")
    try:
        code, dnl, inl = read_linearity(model_dir / "linearity.csv")
    except MissingInput as error:
        writer.absent("the model's DNL and INL", error, "No DNL or INL plot and no figure from it is given.")
        writer.drop_plot("linearity")
    else:
        writer.plot("linearity", lambda path: plot_linearity(code, dnl, inl, path),
                    f"Model DNL and INL, {names[0]}")
        add(f"The model's DNL and INL at {names[0]}: largest magnitudes {fmt(np.max(np.abs(dnl)))} LSB and "
            f"{fmt(np.max(np.abs(inl)))} LSB over codes {code[0]} to {code[-1]}.", "")

    power_section(writer, converts, run, names[0], config.cells)
    standby_section(writer, run, corners, rows, config.cells)

    add("## Run record", "")
    try:
        times = wall_times(run)
    except MissingInput as error:
        writer.absent("the bench wall times", error)
    else:
        add(f"Wall times of the run of `signoff run {config.path.as_posix()}`, read from the run folders' file "
            "times: a run starts when signoff writes its command file (run.log.cmd or command.log.cmd) and ends "
            "with the last file written in its folder. The span runs from a bench's first start to its last end; "
            "runs of one bench overlap, so their sum is no wall time.", "")
        add("| Bench | Runs | Span | Longest run |", "|---|---|---|---|")
        for t in times:
            add(f"| {t.bench} | {t.runs} | {duration(t.end - t.start)} | {duration(t.longest)} ({t.longest_run}) |")
        add("", f"The first bench started at {utc(min(t.start for t in times))} and the last ended at "
            f"{utc(max(t.end for t in times))}.", "")
        total = sum(t.total for t in times)
        add(f"The runs' wall times add up to {duration(total)} ({total / 60:.1f} minutes); a command bench that runs "
            "decks at once uses more than one core a run, so this is no processor time.", "")
        try:
            ci = read_ci_record(ci_record)
        except MissingInput as error:
            writer.absent("CI's record of its wall and processor time", error)
            ci = None
        if ci is not None:
            add(f"CI (`bash .ci/run`, the check of every configuration in signoff/ after pytest) printed a wall time "
                f"of {duration(ci['wall_s'])} and {ci['cpu_min']:.1f} processor-minutes (user and system time of every "
                "process that the check started and waited for).", "")
        spec_seconds = report.checks.get("spec", {}).get("seconds")
        if spec_seconds is not None:
            add(f"The report records {duration(float(spec_seconds))} for its specification check.", "")

    if readme is not None:
        writer.readme = (readme, readme_results(config, report, values, run, drawn))
    if writer.missing:
        add("## Missing from this datasheet", "", *[f"- {entry}" for entry in writer.missing], "")
    if not writer.missing or allow_missing:
        writer.write()
    return writer.missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from the last sign-off runs.")
    parser.add_argument("--run", default="build/signoff/sar_adc", help="run folder of signoff/sar_adc.toml")
    parser.add_argument("--config", default="signoff/sar_adc.toml")
    parser.add_argument("--block", nargs=2, action="append", metavar=("CONFIG", "RUN"),
                        help="a drawn block's configuration and its run folder, once for each block in the order of "
                        "their sections (default: " + "; ".join(" ".join(pair) for pair in DEFAULT_BLOCKS) + ")")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc", help="folder of the plots and of each block's CELL_layout.png")
    parser.add_argument("--allow-missing", action="store_true",
                        help="write the datasheet even where a section's input is absent, and say so in it")
    parser.add_argument("--note", help="a sentence on where this copy's runs came from, printed under the title")
    parser.add_argument("--sweep-run", default="build/signoff/sar_adc.sim.sweep", help="run folder of make sweep")
    parser.add_argument("--transitions-run", default="build/signoff/sar_adc.sim.transitions",
                        help="run folder of make transitions")
    parser.add_argument("--ci-record", default="build/ci_record", help="the wall and processor time that CI wrote")
    parser.add_argument("--readme", default="README.md", help="the README whose marked results it rewrites")
    args = parser.parse_args(argv)
    try:
        missing = generate(args.run, args.config, args.block or DEFAULT_BLOCKS, args.out, args.plots,
                           args.allow_missing, args.note, sweep_run=args.sweep_run,
                           transitions_run=args.transitions_run, ci_record=args.ci_record, readme=args.readme)
    except DatasheetError as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 2
    for entry in missing:
        print(f"missing: {entry}", file=sys.stderr)
    if missing and not args.allow_missing:
        print("error: datasheet: sections are missing, nothing written (ALLOW_MISSING=1 writes it and says so)",
              file=sys.stderr)
        return 1
    print(f"wrote {args.out}" + (f" with {len(missing)} missing sections" if missing else ""))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
