"""The results table of doc/crossings.md, written from the crossings' runs (make crossings).

Each row of crossings/sar_adc_crossings.toml gets one line: its limit and, at each crossing, the value that the
runs' spec/values.csv give for it (the worst where a row has several places at one crossing, by the row's limit),
and whether it is within the row's limit. A row or crossing that no run gives fails, and so does a garbled value.
"""

import argparse
import datetime
import sys
from pathlib import Path

from .datasheet import DatasheetError, MissingInput, corner_of, fmt, read_config, read_values_csv

BEGIN = "<!-- crossings: written by model/crossings.py (make crossings) from the runs that it names -->"
END = "<!-- end of crossings -->"


def worst(row, values):
    """The value that judges the row: the largest under a maximum, the smallest over a minimum."""
    if row.max is not None:
        return max(values)
    if row.min is not None:
        return min(values)
    return max(values, key=abs)


def limit(row):
    if row.max is not None and row.min is not None:
        return f"{fmt(row.min)} to {fmt(row.max)}"
    if row.max is not None:
        return f"at most {fmt(row.max)}"
    if row.min is not None:
        return f"at least {fmt(row.min)}"
    return "reported"


def met(row, value):
    return (row.max is None or value <= row.max) and (row.min is None or value >= row.min)


def table(config, runs):
    """The lines of the results table; every row must have a value at every crossing."""
    names = [c.name for c in config.corners]
    found = {}
    for run in runs:
        for value in read_values_csv(run):
            corner, _ = corner_of(value.where, names)
            found.setdefault((value.row, corner), []).append(value.value)
    lines = ["| Row | Limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for row in config.rows:
        cells = []
        for name in names:
            if (row.name, name) not in found:
                raise MissingInput(f"no run gives row {row.name} at {name}")
            value = worst(row, found[(row.name, name)])
            cells.append(fmt(value) + ("" if met(row, value) else " (missed)"))
        unit = f" {row.unit}" if row.unit else ""
        lines.append(f"| {row.name} | {limit(row)}{unit} | " + " | ".join(cells) + " |")
    return lines


def write(doc, config, runs, commands):
    text = Path(doc).read_text()
    begin, end = text.find(BEGIN), text.find(END)
    if begin < 0 or end < begin:
        raise DatasheetError(f"{doc} lacks the marked lines of its results")
    dates = []
    for run in runs:
        path = Path(run) / "spec" / "values.csv"
        dates.append(datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc))
    lines = [BEGIN, "", "From " + "; ".join(f"`{c}`" for c in commands) + f", the last ended "
             f"{max(dates).strftime('%Y-%m-%d %H:%M UTC')}. A value is the worst of the row's places at that "
             "crossing; (missed) marks one outside the row's limit.", ""]
    lines += table(config, runs) + ["", END]
    Path(doc).write_text(text[:begin] + "\n".join(lines) + text[end + len(END):])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the results table of doc/crossings.md from the crossings' runs.")
    parser.add_argument("--config", default="crossings/sar_adc_crossings.toml")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--run", action="append", nargs=2, metavar=("FOLDER", "COMMAND"),
                        help="a run folder of the crossings and the command that made it (repeatable)")
    args = parser.parse_args(argv)
    runs = args.run or [("build/signoff/sar_adc_crossings",
                         "signoff sim crossings/sar_adc_crossings.toml (make crossings)")]
    try:
        write(args.doc, read_config(args.config), [r for r, _ in runs], [c for _, c in runs])
    except (DatasheetError, MissingInput, OSError) as error:
        print(f"error: crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
