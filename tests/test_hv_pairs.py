"""Tests of the hv stress include writer"""
import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("hv_pairs", ROOT / "tools" / "hv_pairs.py")
hv_pairs = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(hv_pairs)


def run_case(folder, netlist_text):
    """Write the includes for the stand-in deck and run it in ngspice."""
    netlist = folder / "hv_netlist.spice"
    netlist.write_text(netlist_text)
    deck = folder / "hv_deck.spice"
    shutil.copy(CASES / "hv_deck.spice", deck)
    hv_pairs.write_includes(deck, [netlist], folder / "hv_save.inc", folder / "hv_pairs.inc")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(hv_\w+?)(?: = |: )(.+)$", result.stdout, re.MULTILINE))
    return figures


def test_known_answer_finds_the_later_peak(tmp_path):
    print("running the stand-in deck with its devices in the netlist order")
    figures = run_case(tmp_path, (CASES / "hv_netlist.spice").read_text())
    # C at 3.1 V against A at -0.5 V, across the inner device's drain and gate
    assert float(figures["hv_max_v"]) == pytest.approx(3.6, abs=0.01)
    assert figures["hv_max_pair"] == "xservo.xstage.xm2 drain-gate"
    assert float(figures["hv_gate_max_v"]) == pytest.approx(3.6, abs=0.01)


def test_both_orders_pick_the_same_worst(tmp_path):
    print("running the stand-in deck with its devices in the other order")
    text = (CASES / "hv_netlist.spice").read_text()
    swapped = text.replace("XM1 A B B B sg13_hv_nmos w=1u l=1u\nXSTAGE C A B inner",
                           "XSTAGE C A B inner\nXM1 A B B B sg13_hv_nmos w=1u l=1u")
    assert swapped != text
    figures = run_case(tmp_path, swapped)
    assert float(figures["hv_max_v"]) == pytest.approx(3.6, abs=0.01)
    assert figures["hv_max_pair"] == "xservo.xstage.xm2 drain-gate"


def test_pairs_resolve_ports_to_top_nets():
    cells = hv_pairs.read_subcircuits([CASES / "hv_netlist.spice"])
    devices = []
    hv_pairs.flatten(cells, "xservo", "servo_analog", ["a", "0", "c"], devices)
    assert dict(devices) == {
        "xservo.xm1": {"drain": "a", "gate": "0", "source": "0", "bulk": "0"},
        "xservo.xstage.xm2": {"drain": "c", "gate": "a", "source": "0", "bulk": "0"},
    }
    assert sorted(hv_pairs.unique_pairs(devices)) == [("0", "a"), ("0", "c"), ("a", "c")]
    assert sorted(hv_pairs.unique_pairs(devices, gate_only=True)) == [("0", "a"), ("a", "c")]


def test_deck_without_servo_instance_fails(tmp_path):
    deck = tmp_path / "empty.spice"
    deck.write_text("No servo here\nR1 a 0 1k\n.end\n")
    with pytest.raises(ValueError, match="instantiates no servo cell"):
        hv_pairs.write_includes(deck, [CASES / "hv_netlist.spice"], tmp_path / "s.inc",
                                tmp_path / "p.inc")


def test_wrong_port_count_fails(tmp_path):
    deck = tmp_path / "short.spice"
    deck.write_text("Too few nodes\nXSERVO a 0 servo_analog\n.end\n")
    with pytest.raises(ValueError, match="ports of servo_analog"):
        hv_pairs.write_includes(deck, [CASES / "hv_netlist.spice"], tmp_path / "s.inc",
                                tmp_path / "p.inc")


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text("+ a continuation with nothing before it\n")
    with pytest.raises(ValueError, match="nothing to continue"):
        hv_pairs.read_subcircuits([netlist])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        hv_pairs.read_subcircuits([tmp_path / "absent.spice"])
