"""Servo model records"""
import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import servo_model  # noqa: E402

SAMPLES = 200
SEED = 1
FREQUENCIES = np.logspace(np.log10(100e6), np.log10(6e9), 121)


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"records: wrote {path}", flush=True)


def corner_records(model, name, folder):
    """Nominal errors and linearity, mismatch samples and the noise spectrum of one corner."""
    codes = np.arange(servo_model.CODE_COUNT)
    ideal = servo_model.ideal_lna_current(codes)

    # Nominal current, error and linearity
    print(f"records: {name}: nominal errors over {servo_model.CODE_COUNT} codes", flush=True)
    summary = model.summary()
    dnl = np.concatenate([[np.nan], summary["dnl"]])
    write_csv(folder / f"errors_{name}.csv", ["code", "ideal_ma", "model_ma", "error_pct", "inl_lsb", "dnl_lsb"],
              [[code, f"{ideal[code] * 1e3:.6f}", f"{summary['currents'][code] * 1e3:.6f}",
                f"{summary['errors'][code]:.5f}", f"{summary['inl'][code]:.5f}",
                "" if code == 0 else f"{dnl[code]:.5f}"] for code in codes])

    # Mismatch samples
    print(f"records: {name}: {SAMPLES} mismatch samples, seed {SEED}", flush=True)
    samples = model.mismatch_errors(SAMPLES, SEED)
    write_csv(folder / f"mismatch_{name}.csv", ["sample"] + [f"code{code}_pct" for code in codes],
              [[sample] + [f"{value:.5f}" for value in row] for sample, row in enumerate(samples, 1)])
    spread = servo_model.mismatch_statistics(samples)
    statistics = {
        "corner": name,
        "error_max_pct": summary["error_max_pct"],
        "step_min_lsb": summary["step_min_lsb"],
        "mismatch_error_max_mean_pct": spread["error_max_mean_pct"],
        "mismatch_error_max_sigma_pct": spread["error_max_sigma_pct"],
        "mismatch_error_max_3sigma_pct": spread["error_max_3sigma_pct"],
        "mismatch_error_code32_sigma_pct": float(np.std(samples[:, 32], ddof=1)),
        "mismatch_step_min_lsb": spread["step_min_lsb"],
        "mismatch_nonmonotonic_samples": spread["nonmonotonic_samples"],
    }

    # Bias noise spectrum
    print(f"records: {name}: bias noise from 100 MHz to 6 GHz", flush=True)
    spectra = {code: model.bias_noise(code, FREQUENCIES) for code in model.parameters["base_node"]["codes"]}
    rows = []
    for code, shares in spectra.items():
        for index, frequency in enumerate(FREQUENCIES):
            rows.append([code, f"{frequency:.6g}"] + [f"{shares[key][index] * 1e9:.6f}"
                                                       for key in ("r_bl", "r_f", "ota", "total")])
    write_csv(folder / f"noise_{name}.csv", ["code", "frequency_hz", "r_bl_nv", "r_f_nv", "ota_nv", "total_nv"], rows)
    at_600 = max(float(model.bias_noise(code, servo_model.NOISE_FREQUENCY)["total"][0])
                 for code in spectra)
    statistics["noise_600mhz_max_nv"] = at_600 * 1e9
    return statistics, summary, samples, spectra


def plot(results, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.arange(servo_model.CODE_COUNT)

    # Error against code, nominal and with the mismatch spread
    figure, (nominal, spread) = plt.subplots(1, 2, figsize=(8, 3.5))
    for name, (_, summary, samples, _) in results.items():
        line, = nominal.plot(codes, summary["errors"], label=name)
        mean = np.mean(samples, axis=0)
        band = 3 * np.std(samples, axis=0, ddof=1)
        spread.fill_between(codes, mean - band, mean + band, color=line.get_color(), alpha=0.2, label=name)
    nominal.set_title("nominal", fontsize=9)
    spread.set_title(f"mean \u00b1 3 sigma of {SAMPLES} mismatch samples", fontsize=9)
    for axes in (nominal, spread):
        axes.set_xlabel("code")
        axes.set_ylabel("LNA current error (%)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "errors.png", dpi=100)
    plt.close(figure)
    print(f"records: wrote {folder / 'errors.png'}", flush=True)

    # Bias noise spectrum
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for name, (_, _, _, spectra) in results.items():
        for code, shares in spectra.items():
            axes.loglog(FREQUENCIES, shares["total"] * 1e9, label=f"{name} code {code}")
    axes.axvline(servo_model.NOISE_FREQUENCY, color="grey", linestyle=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("bias noise at LNA base (nV/rtHz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(folder / "noise.png", dpi=100)
    plt.close(figure)
    print(f"records: wrote {folder / 'noise.png'}", flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the model's long records from run_model parameter files.")
    parser.add_argument("parameters", nargs="+", help="servo_parameters.json of a run_model run, one a corner")
    parser.add_argument("--out", default="build/model", help="folder for the CSV files and plots")
    options = parser.parse_args(arguments)
    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)

    results = {}
    for path in options.parameters:
        print(f"records: reading {path}", flush=True)
        parameters = servo_model.load_parameters(path)
        name = parameters["corner"]["name"]
        if name in results:
            raise servo_model.ParameterError(f"corner {name} given twice")
        results[name] = corner_records(servo_model.ServoModel(parameters), name, folder)

    statistics = [result[0] for result in results.values()]
    header = list(statistics[0])
    write_csv(folder / "summary.csv", header, [[row[key] for key in header] for row in statistics])
    for row in statistics:
        print(f"records: {row['corner']}: error_max {row['error_max_pct']:.3f} %, mismatch mean + 3 sigma "
              f"{row['mismatch_error_max_3sigma_pct']:.2f} %, smallest step {row['mismatch_step_min_lsb']:.3f} LSB, "
              f"noise {row['noise_600mhz_max_nv']:.4f} nV/rtHz")
    plot(results, folder)


if __name__ == "__main__":
    try:
        main()
    except (servo_model.ParameterError, ValueError, ImportError) as error:
        print(f"records: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
