#!/usr/bin/env python3
"""Servo control logic benches"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "servo_ctrl.sv"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
TOOLS = ("yosys", "iverilog", "vvp")
BENCHES = {
    "servo_ctrl_tb": ("failures",),
    "servo_ctrl_reset_tb": ("unknowns", "failures"),
}
RESULT = re.compile(r"^RESULT (\w+)((?: [a-z_]+ \d+)+)$")


class BenchError(Exception):
    pass


def parse_result(output, bench):
    """Return the counts on the bench's final RESULT line."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{bench} printed nothing")
    match = RESULT.match(lines[-1])
    if not match:
        raise BenchError(f"{bench} did not end with its result line: {lines[-1]!r}")
    if match.group(1) != bench:
        raise BenchError(f"result line of {match.group(1)} where {bench} was run")
    words = match.group(2).split()
    counts = {}
    for name, value in zip(words[::2], words[1::2]):
        if name in counts:
            raise BenchError(f"{bench} gave {name} twice")
        counts[name] = int(value)
    missing = [name for name in BENCHES[bench] + ("checks",) if name not in counts]
    if missing:
        raise BenchError(f"{bench} result line lacks {', '.join(missing)}")
    if counts["checks"] == 0:
        raise BenchError(f"{bench} checked nothing")
    return counts


def run(command, log):
    """Run a tool, keep its output in the log, and stop on failure."""
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True,
                            cwd=ROOT, env={**os.environ, "TMPDIR": "/tmp"})
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed with code {result.returncode}, see {log}")
    return result.stdout


def synthesise(work, liberty):
    """Map the RTL onto the kit's cells as make logic does and write the gate netlist."""
    mapped = work / "servo_ctrl_mapped.v"
    gates = work / "servo_ctrl_gates.v"
    cosim = work / "servo_ctrl_cosim.v"
    run(["yosys", "-q", "-l", work / "yosys.log", "-p",
         f"read_liberty -lib {liberty}; read_slang {RTL}; synth -top servo_ctrl -flatten; "
         f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; "
         f"tee -o {work / 'stat.txt'} stat -liberty {liberty}; write_verilog -noattr {mapped}"],
        work / "yosys_map.out")
    run(["yosys", "-q", "-p",
         f"read_liberty -ignore_miss_func {liberty}; read_verilog {mapped}; "
         f"hierarchy -top servo_ctrl; flatten; opt_clean; write_verilog -noattr {gates}"],
        work / "yosys_gates.out")
    cosim.write_text("`timescale 1ns / 1ps\n" + gates.read_text())
    return cosim


def simulate(work, bench, model, design):
    """Compile and run one bench on one model of the design."""
    image = work / f"{bench}_{model}.vvp"
    run(["iverilog", "-g2012", "-s", bench, "-o", image, ROOT / "rtl" / f"{bench}.sv", design],
        work / f"{bench}_{model}_compile.log")
    output = run(["vvp", "-n", image], work / f"{bench}_{model}.log")
    return parse_result(output, bench)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    work.mkdir(parents=True, exist_ok=True)
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tool: {', '.join(missing)}")
    if not liberty.is_file():
        raise BenchError(f"missing Liberty: {liberty}")

    # build the gate netlist from the current RTL
    print(f"Synthesising {RTL.relative_to(ROOT)} onto the typical cells in {work}", flush=True)
    models = {"rtl": RTL, "gates": synthesise(work, liberty)}

    # run each bench on both models
    failures = 0
    unknowns = 0
    for model, design in models.items():
        for bench in BENCHES:
            print(f"Running {bench} on the {model}", flush=True)
            counts = simulate(work, bench, model, design)
            failures += counts["failures"]
            unknowns += counts.get("unknowns", 0)
            extra = f", {counts['unknowns']} unknown output bits" if "unknowns" in counts else ""
            print(f"  {counts['failures']} failures{extra} in {counts['checks']} checks",
                  flush=True)

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"run_logic: {error}", file=sys.stderr)
        sys.exit(1)
