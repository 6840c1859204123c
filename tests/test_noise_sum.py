"""Tests of the bias-noise sum"""
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("noise_sum", ROOT / "bench" / "noise_sum.py")
noise_sum = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise_sum)

CASES = ROOT / "tests" / "cases"
KNOWN = (CASES / "noise_code_known.txt").read_text()
SCHEMATIC_CORE = (CASES / "core_cells_schematic.spice").read_text()
LNA = noise_sum.lna_units(SCHEMATIC_CORE)


def test_known_answer_sums_bias_devices_in_power():
    result = noise_sum.summarise(noise_sum.parse_densities(KNOWN), LNA)
    # R_BL 0.3 nV and one OTA device 0.4 nV make 0.5 nV; the LNA unit and source are left out
    assert result["bias"] == pytest.approx(0.5e-9, rel=1e-6)
    assert result["total"] == pytest.approx(2.291288e-9, rel=1e-6)
    assert result["check_pct"] < 0.01
    assert sorted(result["devices"]) == [
        "n.xservo.xcore.xrbl.nr1",
        "n.xservo.xota.xm1.nsg13_hv_pmos",
        "q.xservo.xcore.xqr.qnpn13g2",
    ]


def test_components_are_not_counted_twice():
    devices = noise_sum.device_totals(noise_sum.parse_densities(KNOWN))
    assert "n.xservo.xcore.xrbl.nr1_body thermal noise" not in devices
    assert "q.xservo.xcore.xql1.qnpn13g2_ib" not in devices


def test_lna_units_and_load_are_excluded():
    assert not noise_sum.is_bias_device("q.xservo.xcore.xql1.qnpn13g2", LNA)
    assert not noise_sum.is_bias_device("r.xload.xcin.r1", LNA)
    assert not noise_sum.is_bias_device("rsource", LNA)
    assert noise_sum.is_bias_device("q.xservo.xcore.xqr.qnpn13g2", LNA)
    assert noise_sum.is_bias_device("n.xservo.xdac.xsrc5.nsg13_hv_pmos", LNA)


def test_lna_units_found_by_collector_in_schematic():
    # the npn in another subcircuit does not count, nor does the replica
    assert LNA == {"xql1"}


def test_lna_units_found_by_collector_after_extraction():
    lna = noise_sum.lna_units((CASES / "core_cells_extracted.spice").read_text())
    assert lna == {"x66", "x67"}
    assert not noise_sum.is_bias_device("q.xservo.xcore.x66.qnpn13g2", lna)
    assert noise_sum.is_bias_device("q.xservo.xcore.xqr.qnpn13g2", lna)
    assert noise_sum.is_bias_device("n.xservo.xcore.x42.nr1", lna)


def test_core_without_lna_units_fails():
    text = SCHEMATIC_CORE.replace("XQL1 LNA_C", "XQL1 OTHER")
    with pytest.raises(ValueError, match="no npn13G2"):
        noise_sum.lna_units(text)


def test_garbled_npn_line_fails():
    with pytest.raises(ValueError, match="too few nodes"):
        noise_sum.lna_units(SCHEMATIC_CORE.replace("XQL1 LNA_C LNA_B LNA_E GND npn13G2", "XQL1 LNA_C npn13G2"))


def test_incomplete_device_list_shows_in_the_check():
    text = KNOWN.replace("onoise_rsource = 2.000000e-09\n", "")
    result = noise_sum.summarise(noise_sum.parse_densities(text), LNA)
    assert result["check_pct"] > 100


def write_codes(folder, code0, code63):
    for code, density in ((0, code0), (63, code63)):
        text = KNOWN.replace("onoise_n.xservo.xcore.xrbl.nr1 = 3.000000e-10",
                             f"onoise_n.xservo.xcore.xrbl.nr1 = {density:e}")
        (folder / f"noise_code{code}.txt").write_text(text)


@pytest.mark.parametrize("code0, code63, worst", [(3e-10, 1.2e-9, 1.2e-9), (1.2e-9, 3e-10, 1.2e-9)])
def test_worst_code_in_either_order(tmp_path, capsys, code0, code63, worst):
    write_codes(tmp_path, code0, code63)
    (tmp_path / "cells.spice").write_text(SCHEMATIC_CORE)
    noise_sum.main(tmp_path)
    output = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    expected = math.hypot(worst, 0.4e-9) * 1e9
    assert float(figures["vn_max_nv"]) == pytest.approx(expected, rel=1e-4)


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        noise_sum.parse_densities(KNOWN + "onoise_n.xservo.xdac.xm2 = nan-ish\n")


def test_missing_total_fails():
    text = "\n".join(line for line in KNOWN.splitlines() if not line.startswith("onoise_spectrum"))
    with pytest.raises(ValueError):
        noise_sum.parse_densities(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise_sum.main(tmp_path)


def test_missing_noise_file_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC_CORE)
    with pytest.raises(FileNotFoundError):
        noise_sum.main(tmp_path)
