"""The crossings' results table: known values, the worst of a row's places, missing and garbled runs."""

import pytest

from model import crossings
from model.datasheet import DatasheetError, MissingInput

CONFIG = """kind = "models"
kit = "ihp-sg13g2"
[models]
no_liberty = "x"
[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = 0
[[corner]]
name = "hot"
process = "ff"
vdd = 1.08
temp = 70
[[spec]]
name = "settle"
figure = "b.settle_lsb"
max = 0.25
unit = "LSB"
[[spec]]
name = "correct"
figure = "c.correct"
min = 1
unit = ""
"""
DOC = "# Crossings\n\nText before.\n\n" + crossings.BEGIN + "\nold table\n" + crossings.END + "\n\nText after.\n"


def setup(tmp_path, rows):
    (tmp_path / "c.toml").write_text(CONFIG)
    (tmp_path / "doc.md").write_text(DOC)
    run = tmp_path / "run" / "spec"
    run.mkdir(parents=True)
    (run / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(r + "\n" for r in rows))
    return tmp_path


ROWS = ["settle,cold part=1,0.1,LSB,configured", "settle,cold part=2,0.3,LSB,configured",
        "settle,hot part=1,0.02,LSB,configured", "settle,hot part=2,0.01,LSB,configured",
        "correct,cold,1,,configured", "correct,hot,0,,schematic"]


def test_the_table_takes_each_rows_worst_by_its_limit(tmp_path):
    base = setup(tmp_path, ROWS)
    assert crossings.main(["--config", str(base / "c.toml"), "--doc", str(base / "doc.md"),
                           "--run", str(base / "run"), "signoff sim c.toml"]) == 0
    text = (base / "doc.md").read_text()
    assert "| settle | at most 0.25 LSB | 0.3 (missed) | 0.02 |" in text
    assert "| correct | at least 1 | 1 | 0 (missed) |" in text
    assert "old table" not in text and "Text before." in text and "Text after." in text
    assert "`signoff sim c.toml`" in text


@pytest.mark.parametrize("rows, error", [
    (ROWS[:-1], MissingInput),                                           # a crossing without a value
    (ROWS[:2] + ["settle,hot,fast,LSB,configured"] + ROWS[4:], DatasheetError),   # a garbled value
])
def test_a_missing_or_garbled_value_fails(tmp_path, rows, error):
    base = setup(tmp_path, rows)
    config = crossings.read_config(base / "c.toml")
    with pytest.raises(error):
        crossings.table(config, [base / "run"])
    assert crossings.main(["--config", str(base / "c.toml"), "--doc", str(base / "doc.md"),
                           "--run", str(base / "run"), "x"]) == 1
    assert "old table" in (base / "doc.md").read_text()


def test_a_missing_run_or_marker_fails(tmp_path):
    base = setup(tmp_path, ROWS)
    assert crossings.main(["--config", str(base / "c.toml"), "--doc", str(base / "doc.md"),
                           "--run", str(base / "absent"), "x"]) == 1
    (base / "doc.md").write_text("# Crossings without markers\n")
    assert crossings.main(["--config", str(base / "c.toml"), "--doc", str(base / "doc.md"),
                           "--run", str(base / "run"), "x"]) == 1
