# ============================================================================
# test_datasheet.py   tests of the datasheet table generator
# ============================================================================
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet  # noqa: E402
from convert_codes import BenchDataError  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| release to code | at most 2 | 1.56 | us | ff_hot | 1.5 | 1.56 | met |
| near Nyquist | at least 56 | 58 | dB | ss_hot sample 2 | 58 | 60 | met |
"""

VALUES = """row,where,value,unit,netlist
wake,tt,1.52,us,schematic
wake,ss_cold,1.50,us,schematic
wake,ff_hot,1.56,us,schematic
wake,ff_hot,1.56,us,schematic
sndr,tt sample 1,59.5,dB,schematic
sndr,tt sample 2,60.0,dB,schematic
sndr,ss_hot sample 1,58.9,dB,schematic
sndr,ss_hot sample 2,58.0,dB,schematic
"""

ROWS = [{"name": "wake", "figure": "wake.first_code_us", "max": 2.0, "unit": "us", "about": "release to code"},
        {"name": "sndr", "figure": "linearity.sndr_db", "min": 56.0, "unit": "dB", "about": "near Nyquist"}]


def write(tmp_path):
    (tmp_path / "table.md").write_text(TABLE)
    (tmp_path / "values.csv").write_text(VALUES)
    return datasheet.read_table(str(tmp_path / "table.md")), datasheet.read_values(str(tmp_path / "values.csv"))


def test_characteristics_give_min_typ_max(tmp_path):
    table, values = write(tmp_path)
    lines = datasheet.characteristics(ROWS, table, values)
    wake = next(line for line in lines if line.startswith("| wake "))
    cells = [cell.strip() for cell in wake.strip("|").split("|")]
    assert cells[2] == "at most 2"
    assert cells[3:6] == ["1.5", "1.52", "1.56"]
    assert cells[8] == "met"
    sndr = next(line for line in lines if line.startswith("| sndr "))
    cells = [cell.strip() for cell in sndr.strip("|").split("|")]
    assert cells[3:6] == ["58", "59.8", "60"]
    assert cells[7] == "model, 4 samples"


def test_per_corner_takes_the_worst_sample_for_each_bound(tmp_path):
    _, values = write(tmp_path)
    lines = datasheet.per_corner(ROWS, values)
    wake = next(line for line in lines if line.startswith("| wake "))
    assert [cell.strip() for cell in wake.strip("|").split("|")][4] == "1.56"
    sndr = next(line for line in lines if line.startswith("| sndr "))
    cells = [cell.strip() for cell in sndr.strip("|").split("|")]
    assert cells[1] == "59.5 (2)"
    assert cells[3] == "58 (2)"
    reversed_values = {"sndr": [(w, v, u, n) for w, v, u, n in reversed(values["sndr"])]}
    lines = datasheet.per_corner(ROWS[1:], reversed_values)
    assert "58 (2)" in lines[-1]


def test_a_row_without_values_is_marked_not_run(tmp_path):
    table, values = write(tmp_path)
    lines = datasheet.characteristics(ROWS + [{"name": "dnl", "figure": "linearity.dnl_lsb", "max": 0.9}],
                                      table, values)
    assert lines[-1].endswith("not run |")


def test_garbled_table_fails(tmp_path):
    (tmp_path / "table.md").write_text("| Row | Limit |\n|---|---|\n| wake | 2 | 3 |\n")
    with pytest.raises(BenchDataError):
        datasheet.read_table(str(tmp_path / "table.md"))


def test_garbled_values_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nwake,tt,fast,us,schematic\n")
    with pytest.raises(BenchDataError):
        datasheet.read_values(str(tmp_path / "values.csv"))


def test_fill_replaces_only_its_block():
    document = "a\n<!-- generated: x -->\nold\n<!-- end: x -->\nb\n"
    assert datasheet.fill(document, "x", ["new"]) == "a\n<!-- generated: x -->\nnew\n<!-- end: x -->\nb\n"
    with pytest.raises(BenchDataError):
        datasheet.fill(document, "y", ["new"])
