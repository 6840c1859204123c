#!/usr/bin/env python3
"""Bias noise at the LNA base

Reads the per-device output noise densities that bench/noise.spice writes
for codes 0 and 63, sums the bias devices of the IP in power, and prints the
figures. The LNA units, the source and the load are left out of the sum. The
LNA units are found by their collector on LNA_C in the core's netlist, because
an extracted core numbers its devices afresh.
"""
import math
import os
import re
import sys
from pathlib import Path

CODES = (0, 63)
LINE = re.compile(r"^\s*(\S.*?)\s*=\s*([-+0-9.eE]+)\s*$")


def parse_densities(text):
    """Return {vector: value} from ngspice 'print all' output of a noise plot."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"line {number} is not 'name = value': {line!r}")
        value = float(match.group(2))
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"line {number} has no valid density: {line!r}")
        values[match.group(1)] = value
    if "onoise_spectrum" not in values:
        raise ValueError("no onoise_spectrum in the noise output")
    return values


def device_totals(values):
    """Keep one density per device, dropping its separate noise sources."""
    names = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = {}
    for name in names:
        if any(name.startswith(other + "_") for other in names if other != name):
            continue
        devices[name[len("onoise_"):]] = values[name]
    if not devices:
        raise ValueError("no per-device noise in the output")
    return devices


def lna_units(cells_text):
    """Names of the core's npn13G2 instances whose collector is LNA_C."""
    units = set()
    inside = False
    for line in cells_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "core"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and any(field.lower() == "npn13g2" for field in fields):
            if len(fields) < 5:
                raise ValueError(f"npn13G2 instance with too few nodes: {line!r}")
            if fields[1].lower() == "lna_c":
                units.add(keyword)
    if not units:
        raise ValueError("no npn13G2 with its collector on LNA_C in the core's netlist")
    return units


def is_bias_device(device, lna):
    """Devices inside the IP, except the LNA units of the core."""
    path = device.split(".")
    if len(path) < 3 or path[1] != "xservo":
        return False
    return not (path[2] == "xcore" and len(path) > 3 and path[3] in lna)


def summarise(values, lna):
    devices = device_totals(values)
    bias = {name: density for name, density in devices.items() if is_bias_device(name, lna)}
    excluded = {name: density for name, density in devices.items() if name not in bias}
    if not bias:
        raise ValueError("no bias devices found under xservo")
    bias_power = sum(density ** 2 for density in bias.values())
    excluded_power = sum(density ** 2 for density in excluded.values())
    total_power = values["onoise_spectrum"] ** 2
    check_pct = 100 * abs(bias_power - (total_power - excluded_power)) / bias_power
    return {
        "bias": math.sqrt(bias_power),
        "total": math.sqrt(total_power),
        "check_pct": check_pct,
        "devices": bias,
    }


def block_counts(devices):
    counts = {}
    for name in devices:
        block = ".".join(name.split(".")[1:3])
        counts[block] = counts.get(block, 0) + 1
    return counts


def main(folder):
    cells = Path(folder) / "cells.spice"
    print(f"reading {cells}")
    lna = lna_units(cells.read_text())
    print(f"LNA units left out: {len(lna)}")
    results = {}
    for code in CODES:
        path = Path(folder) / f"noise_code{code}.txt"
        print(f"reading {path}")
        results[code] = summarise(parse_densities(path.read_text()), lna)

    for code in CODES:
        result = results[code]
        counts = ", ".join(f"{block} {count}" for block, count in sorted(block_counts(result["devices"]).items()))
        print(f"code {code} bias devices summed: {len(result['devices'])} ({counts})")
        top = sorted(result["devices"].items(), key=lambda item: -item[1])[:5]
        for name, density in top:
            print(f"code {code} contributor {name}: {density * 1e9:.4f} nV/rtHz")
        print(f"vn_code{code}_nv = {result['bias'] * 1e9:.5g}")
        print(f"total_code{code}_nv = {result['total'] * 1e9:.5g}")

    worst = max(results.values(), key=lambda result: result["bias"])
    check = max(result["check_pct"] for result in results.values())
    print(f"vn_max_nv = {worst['bias'] * 1e9:.5g}")
    print(f"sum_check_pct = {check:.3g}")


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("usage: noise_sum.py FOLDER (or set SIGNOFF_DIR)")
    main(folder)
