"""Datasheet plot readers"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import plots  # noqa: E402


def test_wrdata_real_columns(tmp_path):
    path = tmp_path / "dc_codes.txt"
    path.write_text(" v-sweep current error\n 0 2.5e-4 -0.1\n 1 3.2e-4 0.2\n")
    code, error = plots.read_wrdata(path, ("v-sweep", "error"))
    assert list(code) == [0, 1]
    assert list(error) == [-0.1, 0.2]


def test_wrdata_complex_columns_take_the_real_part(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency loop_db\n 1e3 0 40 0\n 1e4 0 20 0\n")
    frequency, gain = plots.read_wrdata(path, ("frequency", "loop_db"))
    assert list(frequency) == [1e3, 1e4]
    assert list(gain) == [40, 20]


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(plots.RunError):
        plots.read_wrdata(tmp_path / "none.txt", ("time",))


def test_wrdata_garbled_line_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text(" time current\n 0 1e-3\n 1e-9 nan?\n")
    with pytest.raises(plots.RunError):
        plots.read_wrdata(path, ("time", "current"))


def test_wrdata_missing_vector_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text(" time current\n 0 1e-3\n 1e-9 2e-3\n")
    with pytest.raises(plots.RunError):
        plots.read_wrdata(path, ("time", "voltage"))


def test_emitter_sweep_sorted_by_resistance(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("emitter 0.5 ohm: error at code 0 -1.0 %, code 32 -2.0 %, code 63 -3.0 %\n"
                    "noise line\n"
                    "emitter 0.15 ohm: error at code 0 0.1 %, code 32 0.2 %, code 63 0.3 %\n")
    ohm, error0, error32, error63 = plots.read_emitter_sweep(path)
    assert list(ohm) == [0.15, 0.5]
    assert list(error63) == [0.3, -3.0]


def test_emitter_sweep_without_points_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("emitter 0.5 ohm: error at code 0 -1.0 %, code 32 -2.0 %, code 63 -3.0 %\n")
    with pytest.raises(plots.RunError):
        plots.read_emitter_sweep(path)
