#!/usr/bin/env python3
"""High-voltage device stress include writer

Reads a bench deck and the netlists it uses, finds every sg13_hv device below the
servo instances of the deck, and writes two ngspice control includes: one that
saves the nodes of those devices, and one that finds the largest voltage across
any pair of their terminals over the transient, and across their gate oxide alone.
"""
import argparse
import re
import sys
from pathlib import Path

HV_CELLS = ("sg13_hv_nmos", "sg13_hv_pmos")
ROOT_CELLS = ("servo_bias", "servo_analog")
TERMINALS = ("drain", "gate", "source", "bulk")
RATED_V = 3.3


def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def instance_fields(line):
    """Return (name, nodes, cell) of an X line."""
    fields = [field for field in re.split(r"\s+", line) if field]
    positional = []
    for field in fields:
        if "=" in field:
            break
        positional.append(field)
    if len(positional) < 2:
        raise ValueError(f"instance with no cell: {line!r}")
    return positional[0], positional[1:-1], positional[-1]


def read_subcircuits(paths):
    """Return {cell: (ports, [(name, nodes, cell), ...])} from netlist files."""
    cells = {}
    current = None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                ports = [word for word in words[2:] if "=" not in word]
                cells[current] = (ports, [])
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                cells[current][1].append(instance_fields(line))
    return cells


def top_instances(deck_path):
    """Return the deck's own X lines that instantiate a servo cell."""
    found = []
    inside_subcircuit = False
    for line in logical_lines(Path(deck_path).read_text()):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            inside_subcircuit = True
        elif keyword == ".ends":
            inside_subcircuit = False
        elif keyword == ".control":
            break
        elif not inside_subcircuit and keyword.startswith("x"):
            name, nodes, cell = instance_fields(line)
            if cell.lower() in ROOT_CELLS:
                found.append((name, nodes, cell.lower()))
    if not found:
        raise ValueError(f"{deck_path} instantiates no servo cell")
    return found


def node_name(node):
    return "0" if node.lower() in ("0", "gnd!") else node.lower()


def flatten(cells, path, cell, nets, devices):
    """Collect (device path, {terminal: top net}) for every hv device below cell."""
    if cell not in cells:
        raise ValueError(f"no subcircuit {cell}")
    ports, instances = cells[cell]
    if len(ports) != len(nets):
        raise ValueError(f"{path} has {len(nets)} nodes for the {len(ports)} ports of {cell}")
    port_map = {port.lower(): net for port, net in zip(ports, nets)}

    def resolve(node):
        node = node.lower()
        if node in port_map:
            return port_map[node]
        if node == "0":
            return "0"
        return f"{path}.{node}"

    for name, nodes, child in instances:
        child = child.lower()
        child_path = f"{path}.{name.lower()}"
        resolved = [resolve(node) for node in nodes]
        if child in HV_CELLS:
            devices.append((child_path, dict(zip(TERMINALS, resolved))))
        elif child in cells:
            flatten(cells, child_path, child, resolved, devices)


def unique_pairs(devices, gate_only=False):
    """Every pair of distinct nets across an hv device, once, with the first device that has it."""
    pairs = {}
    for device, terminals in devices:
        names = list(TERMINALS)
        for first in range(len(names)):
            for second in range(first + 1, len(names)):
                if gate_only and "gate" not in (names[first], names[second]):
                    continue
                one, other = terminals[names[first]], terminals[names[second]]
                if one == other:
                    continue
                key = tuple(sorted((one, other)))
                if key not in pairs:
                    pairs[key] = f"{device} {names[first]}-{names[second]}"
    return pairs


def measure_block(pairs, figure, report=False):
    """Control lines that keep the largest voltage over the pairs in figure."""
    lines = [f"let {figure} = 0\n", f"set {figure}_pair = \"none\"\n"]
    for (one, other), label in sorted(pairs.items()):
        lines.append(f"let hv_pair = vecmax(abs({voltage(one)} - {voltage(other)}))\n")
        if report:
            lines.append(f"if hv_pair > {RATED_V}\n")
            lines.append(f"  echo \"above {RATED_V} V: {label} at $&hv_pair V\"\n")
            lines.append("end\n")
        lines.append(f"if hv_pair > {figure}\n")
        lines.append(f"  let {figure} = hv_pair\n")
        lines.append(f"  set {figure}_pair = \"{label}\"\n")
        lines.append("end\n")
    return lines


def voltage(net):
    return "0" if net == "0" else f"v({net})"


def write_includes(deck, netlists, save_path, measure_path):
    cells = read_subcircuits(netlists)
    devices = []
    for name, nodes, cell in top_instances(deck):
        flatten(cells, name.lower(), cell, [node_name(node) for node in nodes], devices)
    if not devices:
        raise ValueError(f"no sg13_hv devices below the servo instances of {deck}")
    pairs = unique_pairs(devices)
    nets = sorted({net for pair in pairs for net in pair if net != "0"})
    header = f"* Generated by tools/hv_pairs.py from {deck} and the netlists. Do not edit.\n"

    save_lines = [header, f"* nodes of {len(devices)} hv devices\n"]
    for start in range(0, len(nets), 8):
        save_lines.append("save " + " ".join(voltage(net) for net in nets[start:start + 8]) + "\n")
    Path(save_path).write_text("".join(save_lines))

    gate_pairs = unique_pairs(devices, gate_only=True)
    measure_lines = [header, f"* largest voltage over {len(pairs)} terminal pairs\n"]
    measure_lines += measure_block(pairs, "hv_max", report=True)
    measure_lines.append(f"* largest voltage over the {len(gate_pairs)} pairs across gate oxide\n")
    measure_lines += measure_block(gate_pairs, "hv_gate_max")
    Path(measure_path).write_text("".join(measure_lines))
    print(f"{deck}: {len(devices)} hv devices, {len(pairs)} pairs, {len(gate_pairs)} across gates, "
          f"{len(nets)} nodes saved")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("save")
    parser.add_argument("measure")
    parser.add_argument("netlists", nargs="+")
    arguments = parser.parse_args()
    try:
        write_includes(arguments.deck, arguments.netlists, arguments.save, arguments.measure)
    except (OSError, ValueError) as error:
        sys.exit(f"hv_pairs: {error}")


if __name__ == "__main__":
    main()
