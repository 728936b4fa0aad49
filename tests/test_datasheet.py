import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import datasheet  # noqa: E402

CASES = ROOT / "tests/cases/datasheet"


def config():
    with open(CASES / "gurnard.toml", "rb") as handle:
        return tomllib.load(handle)


def built():
    return datasheet.table(config(), datasheet.read_values(CASES / "values.csv"),
                           datasheet.verdicts(CASES / "report.json"),
                           datasheet.stretch_verdicts(CASES / "table.md"), "run x")


def line(text, name):
    return next(row for row in text.splitlines() if row.startswith(f"| {name} |"))


def test_corners_go_in_their_columns():
    cells = [cell.strip() for cell in line(built(), "alpha").split("|")]
    assert cells[4:7] == ["1.5", "2.5", "0.5"]


def test_two_temperatures_read_cold_then_hot_whatever_the_file_order():
    cells = [cell.strip() for cell in line(built(), "beta").split("|")]
    # tt has 125 C first in the file and ss has -40 C first
    assert cells[4] == "8.5 / 7.25"
    assert cells[5] == "6 / 5"
    assert cells[6] == ""


def test_verdicts_come_from_the_report_and_the_stretch_table():
    text = built()
    assert line(text, "alpha").endswith("estimate, budget bench; **missed**, pending |")
    assert line(text, "beta").endswith("schematic, osc bench; met |")
    assert "missed on the schematic (stretch)" in line(text, "gamma")
    assert "at most 3 ps (stretch)" in line(text, "gamma")


def test_limits_read_as_written():
    assert datasheet.limit_text({"name": "x", "min": -1, "max": 1, "unit": "%"}) == "at least -1 % and at most 1 %"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.limit_text({"name": "x"})


def test_garbled_values_fail():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / "values_garbled.csv")


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.verdicts(tmp_path / "report.json")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.stretch_verdicts(tmp_path / "table.md")


def test_row_without_verdict_fails():
    values = datasheet.read_values(CASES / "values.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table(config(), values, {}, datasheet.stretch_verdicts(CASES / "table.md"), "run x")
