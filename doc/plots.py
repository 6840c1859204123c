"""Datasheet plots"""
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "slow", "fast")
EMITTER_LINE = re.compile(r"^emitter ([0-9.]+) ohm: error at code 0 (\S+) %, code 32 (\S+) %, code 63 (\S+) %$")


class RunError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"missing run output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise RunError(f"{path} is empty")
    header, rows = lines[0], lines[1:]
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise RunError(f"{path} holds a line that is not numbers: {error}") from error
    if table.ndim != 2 or len(table) < 2:
        raise RunError(f"{path} holds fewer than two rows")

    # complex vectors take a real and an imaginary column each
    if table.shape[1] == 2 * len(header):
        table = table[:, ::2]
    if table.shape[1] != len(header):
        raise RunError(f"{path} has {table.shape[1]} columns for {len(header)} names")
    columns = dict(zip(header, table.T))
    missing = [name for name in names if name not in columns]
    if missing:
        raise RunError(f"{path} lacks {', '.join(missing)}")
    return [columns[name] for name in names]


def read_csv(path, names):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"missing record {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise RunError(f"{path} holds no rows")
    try:
        return [np.array([float(row[name]) for row in rows]) for name in names]
    except (KeyError, ValueError) as error:
        raise RunError(f"{path}: bad or missing column: {error}") from error


def read_emitter_sweep(path):
    """Error at codes 0, 32 and 63 against emitter-path resistance, R_ER as drawn."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"missing run log {path}")
    points = []
    for line in path.read_text().splitlines():
        match = EMITTER_LINE.match(line.strip())
        if match:
            points.append([float(value) for value in match.groups()])
    if len(points) < 2:
        raise RunError(f"{path} holds fewer than two emitter points")
    return np.array(sorted(points)).T


def run_folder(runs, bench, corner):
    return Path(runs) / bench / "spec" / bench / corner


def plot_current(runs, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        code, current, error = read_wrdata(run_folder(runs, "dc", corner) / "dc_codes.txt",
                                           ("v-sweep", "current", "error"))
        top.plot(code, current * 1e3, label=corner)
        bottom.plot(code, error, label=corner)
    top.set_ylabel("LNA current (mA)")
    bottom.set_ylabel("error (%)")
    bottom.set_xlabel("code")
    top.legend()
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "current_error.png", dpi=90)
    plt.close(figure)


def plot_step(runs, out):
    time, current = read_wrdata(run_folder(runs, "step", "tt") / "step_current.txt",
                                ("time", "i(v.xload.vsense)"))
    window = (time > 18e-6) & (time < 31e-6)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(time[window] * 1e6, current[window] * 1e3)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("LNA current (mA)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "step.png", dpi=90)
    plt.close(figure)


def plot_enable(runs, out):
    time, current, enable = read_wrdata(run_folder(runs, "enable", "tt") / "enable_current.txt",
                                        ("time", "i(v.xload.vsense)", "v(enable)"))
    window = time > 15e-6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True,
                                         gridspec_kw={"height_ratios": (3, 1)})
    top.plot(time[window] * 1e6, current[window] * 1e3)
    bottom.plot(time[window] * 1e6, enable[window])
    top.set_ylabel("LNA current (mA)")
    bottom.set_ylabel("EN (V)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "enable.png", dpi=90)
    plt.close(figure)


def plot_loop(runs, out):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for code in (0, 63):
        frequency, loop_db, loop_phase = read_wrdata(
            run_folder(runs, "loop", "tt") / f"loop_code{code}.txt",
            ("frequency", "loop_db", "loop_phase"))
        gain.semilogx(frequency, loop_db, label=f"code {code}")
        phase.semilogx(frequency, loop_phase, label=f"code {code}")
    gain.axhline(0, color="grey", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend()
    for axis in (gain, phase):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "loop.png", dpi=90)
    plt.close(figure)


def plot_noise(records, out):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        code, frequency, total = read_csv(Path(records) / f"noise_{corner}.csv",
                                          ("code", "frequency_hz", "total_nv"))
        for chosen in (0, 63):
            picked = code == chosen
            if not picked.any():
                raise RunError(f"noise_{corner}.csv has no code {chosen}")
            axis.loglog(frequency[picked], total[picked], label=f"{corner}, code {chosen}")
    axis.axvline(600e6, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("bias noise (nV/rtHz)")
    axis.legend(fontsize=7, ncol=3)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "noise.png", dpi=90)
    plt.close(figure)


def plot_emitter(runs, out):
    ohm, error0, error32, error63 = read_emitter_sweep(run_folder(runs, "emitter_sweep", "tt") / "run.log")
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for error, code in ((error0, 0), (error32, 32), (error63, 63)):
        axis.plot(ohm, error, marker="o", label=f"code {code}")
    axis.set_xlabel("LNA emitter-path resistance (ohm)")
    axis.set_ylabel("error (%)")
    axis.legend()
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "emitter.png", dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/datasheet", help="folder of the signoff sim runs")
    parser.add_argument("--records", default="build/model", help="folder of the model records")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--only", choices=("current", "step", "enable", "loop", "noise", "emitter"),
                        help="draw this plot alone")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # draw each plot from its run
    for key, name, draw, source in (("current", "current and error", plot_current, arguments.runs),
                                    ("step", "step response", plot_step, arguments.runs),
                                    ("enable", "power-down and wake", plot_enable, arguments.runs),
                                    ("loop", "loop gain", plot_loop, arguments.runs),
                                    ("noise", "bias noise", plot_noise, arguments.records),
                                    ("emitter", "emitter path", plot_emitter, arguments.runs)):
        if arguments.only and key != arguments.only:
            continue
        print(f"plots: {name}", flush=True)
        draw(source, out)


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
