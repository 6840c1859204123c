"""Datasheet specification table"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_table  # noqa: E402

CASES = ROOT / "tests" / "cases"


def rows_of(text):
    """Cells of each table row, the header first."""
    rows = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("* - "):
            rows.append([stripped[4:]])
        elif stripped.startswith("- ") and rows:
            rows[-1].append(stripped[2:])
    return rows


def test_margins_for_a_maximum_and_a_minimum():
    assert datasheet_table.margin({"max": 6}, 0.58) == pytest.approx(5.42)
    assert datasheet_table.margin({"min": 50}, 54.6) == pytest.approx(4.6)
    assert datasheet_table.margin({"max": 6}, 7) == pytest.approx(-1)


def test_margin_of_a_range_is_to_the_nearer_end():
    row = {"name": "ramp_clocks_rising", "min": 47.5, "max": 48.5}
    assert datasheet_table.margin(row, 47.75) == pytest.approx(0.25)
    assert datasheet_table.margin(row, 48.25) == pytest.approx(0.25)
    assert datasheet_table.margin(row, 49.5) == pytest.approx(-1)
    assert datasheet_table.margin(row, 46.5) == pytest.approx(-1)
    assert datasheet_table.limit_text(row) == "47.5 to 48.5"


def test_block_bench_names_what_it_simulates():
    drive = {"name": "drive_overlap_min", "figure": "drivers.overlap_min_ns", "min": 0.5}
    limiter = {"name": "limiter_peak", "figure": "limiter_block.vcol_peak_v", "max": 1.5}
    step = {"name": "ramp_glitch_rising", "figure": "step.glitch_up_lsb", "max": 1}
    assert datasheet_table.source(drive, ["schematic"]) == "extracted DAC, drivers schematic"
    assert datasheet_table.source(limiter, ["schematic"]) == "schematic"
    assert datasheet_table.source(step, ["schematic"]) == ("extracted core and DAC, other blocks "
                                                           "schematic")


def test_row_without_a_limit_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.margin({"name": "ramp_clocks_rising"}, 48)


def test_table_picks_the_least_margin_in_either_order():
    text = datasheet_table.table(CASES / "datasheet_limits.toml", CASES / "datasheet_values.csv")
    header, accuracy, phase = rows_of(text)
    assert header[:5] == ["Row", "Limit", "tt", "slow", "fast"]
    assert accuracy[2:6] == ["0.32", "0.58", "0.15", "5.42"]
    assert accuracy[6] == "extracted core and DAC, other blocks schematic"
    assert phase[2:6] == ["58.9", "62.1", "54.6", "4.6"]


def test_statistic_value_nearer_the_limit_counts(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "accuracy,\"tt, 3sigma of 30 samples\",25.0,%,schematic\n"
                      "accuracy,\"tt, 3sigma of 30 samples\",-10.5,%,schematic\n")
    text = datasheet_table.table(CASES / "datasheet_limits.toml", values)
    accuracy = rows_of(text)[1]
    assert accuracy[2] == "25"
    assert accuracy[5] == "-19"


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(CASES / "datasheet_limits.toml", tmp_path / "none.csv")


def test_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\naccuracy,tt,lots,%,schematic\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(CASES / "datasheet_limits.toml", values)
