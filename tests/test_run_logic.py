"""Tests of the logic bench runner"""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("run_logic", ROOT / "rtl" / "run_logic.py")
run_logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_logic)

BENCH_OUTPUT = """Servo control bench, seed 20611
Ramp from 8 to 56 took 2400.0 ns
Model mismatches 3, pair faults 1, pairs not complements 0
RESULT servo_ctrl_tb failures 4 checks 30011
"""

RESET_OUTPUT = """Servo control reset test, seed 40213
Unknown output bits 12, wrong values 2

RESULT servo_ctrl_reset_tb unknowns 12 failures 2 checks 128
"""


def test_bench_line_gives_its_counts():
    counts = run_logic.parse_result(BENCH_OUTPUT, "servo_ctrl_tb")
    assert counts == {"failures": 4, "checks": 30011}


def test_reset_line_gives_its_counts():
    counts = run_logic.parse_result(RESET_OUTPUT, "servo_ctrl_reset_tb")
    assert counts == {"unknowns": 12, "failures": 2, "checks": 128}


@pytest.mark.parametrize("output", [
    "",
    "Servo control bench, seed 20611\nRamp from 8 to 56 took 2400.0 ns\n",
    BENCH_OUTPUT + "servo_ctrl_tb.sv:300: $finish called at 3000 (1ps)\n",
    "RESULT servo_ctrl_tb failures four checks 30011\n",
    "RESULT servo_ctrl_tb failures -1 checks 30011\n",
    "RESULT servo_ctrl_tb failures = 0 checks = 30011\n",
    "RESULT servo_ctrl_tb checks 30011\n",
    "RESULT servo_ctrl_tb failures 0 checks 30011 failures 2\n",
    "RESULT servo_ctrl_tb failures 0 checks 0\n",
    "RESULT servo_ctrl_reset_tb unknowns 0 failures 0 checks 128\n",
    "RESULT servo_ctrl_tb failures 0 checks 30011 extra\n",
])
def test_missing_or_garbled_line_raises(output):
    with pytest.raises(run_logic.BenchError):
        run_logic.parse_result(output, "servo_ctrl_tb")


def test_reset_line_without_unknowns_raises():
    with pytest.raises(run_logic.BenchError):
        run_logic.parse_result("RESULT servo_ctrl_reset_tb failures 0 checks 128\n",
                               "servo_ctrl_reset_tb")


def test_missing_kit_stops_before_any_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(run_logic.BenchError):
        run_logic.main()
    assert " = " not in capsys.readouterr().out
