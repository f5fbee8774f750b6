# ------------------------------------------------------------------------------
# model_report.py: make model's table and make sweeps' figures
# ------------------------------------------------------------------------------
import argparse
import csv
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from golif import blocks, measure, model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typ", "slow_cold", "fast_hot")
FIGURES = ("model_fc_hz", "filter_fc_hz", "signed_fc_error_pct", "model_l2_marr_pct", "model_l2_gauss_pct",
           "model_tm_ratio", "model_vin_max_mv_marr", "model_vin_max_mv_gauss", "model_noise_uv_rms_marr",
           "model_noise_uv_rms_gauss", "model_dr_db")
HEADINGS = ("corner", "f_c model", "f_c transistors", "signed error %", "Marr L2 %", "Gauss L2 %", "TM ratio",
            "1% THD Marr mV", "1% THD Gauss mV", "noise Marr uV", "noise Gauss uV", "DR dB")
MONTE_CARLO_SEED = 7
MONTE_CARLO_SAMPLES = 2000


def figures_of(folder, names=FIGURES):
    """The named figures of one model bench run, from its command log."""
    found = measure.printed_figures(Path(folder) / "command.log", r"\w+")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{folder} holds no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise ValueError(f"{folder}: {', '.join(bad)} is not a finite number")
    return found


def corner_rows(runs):
    return [(corner, figures_of(Path(runs) / "spec" / "model" / corner)) for corner in CORNERS]


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown commit"


# ------------------------------------------------------------------------------
# make model
# ------------------------------------------------------------------------------
def show_corners(runs):
    rows = corner_rows(runs)
    print(f"State-space model at the locked corners ({runs}, {commit()})")
    print(" | ".join(HEADINGS))
    for corner, found in rows:
        print(" | ".join([corner] + [f"{found[name]:.4g}" for name in FIGURES]))


# ------------------------------------------------------------------------------
# make sweeps
# ------------------------------------------------------------------------------
def supply_and_temperature(folder):
    """VDD and temperature of a run, from the header that sign-off gave it."""
    header = (Path(folder) / "header.spice").read_text()
    vdd = re.search(r"(?m)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header)
    temperature = re.search(r"(?m)^\.temp\s+([0-9.eE+-]+)", header)
    if not (vdd and temperature):
        raise ValueError(f"{folder}/header.spice gives no supply or temperature")
    return float(vdd.group(1)), float(temperature.group(1))


def grid_points(runs):
    points = []
    for folder in sorted((Path(runs) / "spec" / "model").iterdir()):
        if folder.is_dir():
            vdd, temperature = supply_and_temperature(folder)
            points.append((vdd, temperature, figures_of(folder, FIGURES[:4]), folder))
    if len(points) < 4:
        raise ValueError(f"{runs} holds {len(points)} sweep points, too few for a figure")
    return points


def plot_grid(points, out, label):
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=100)
    for vdd in sorted({point[0] for point in points}):
        row = sorted((point for point in points if point[0] == vdd), key=lambda point: point[1])
        temperature = [point[1] for point in row]
        line, = axes[0].plot(temperature, [point[2]["model_fc_hz"] for point in row], "o-", label=f"model {vdd:g} V")
        axes[0].plot(temperature, [point[2]["filter_fc_hz"] for point in row], "x--", color=line.get_color(),
                     label=f"transistors {vdd:g} V")
        axes[1].plot(temperature, [point[2]["model_l2_marr_pct"] for point in row], "o-", label=f"{vdd:g} V")
    axes[0].set_ylabel("Marr f_c (Hz)")
    axes[1].set_ylabel("Marr L2 error, model (%)")
    for axis in axes:
        axis.set_xlabel("temperature (C)")
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=6)
    axes[1].legend(fontsize=7)
    figure.suptitle(label, fontsize=7)
    save(figure, out / "model_sweep.png")


def match_sigmas(runs):
    """Each integrator's gm sigma/mean and the sample count, from the ota_gm rows of an ota_match run."""
    table = Path(runs) / "spec" / "values.csv"
    if not table.is_file():
        raise ValueError(f"no {table}; run the ota_match bench first")
    with open(table, newline="") as handle:
        rows = {row["row"]: row for row in csv.DictReader(handle)}
    sigmas, counts = [], set()
    for index in range(1, model.ORDER + 1):
        row = rows.get(f"ota_gm{index}_sigma")
        if row is None:
            raise ValueError(f"{table} holds no row ota_gm{index}_sigma")
        count = re.search(r"sigma/mean of (\d+) samples", row["where"])
        value = float(row["value"])
        if not count or not (0.0 < value < 1.0):
            raise ValueError(f"{table}: ota_gm{index}_sigma is not a sigma/mean over samples: {row}")
        sigmas.append(value)
        counts.add(int(count.group(1)))
    if len(counts) != 1:
        raise ValueError(f"{table}: the gm rows differ in their sample counts")
    return np.array(sigmas), counts.pop()


def plot_monte_carlo(parameters, sigmas, samples, out, label):
    nominal = blocks.from_parameters(parameters)
    generator = np.random.default_rng(MONTE_CARLO_SEED)
    centre = nominal.at_rest("marr").centre_frequency()
    found = []
    for _ in range(MONTE_CARLO_SAMPLES):
        gains = 1.0 + sigmas * generator.standard_normal(model.ORDER)
        found.append(nominal.with_gains(gains).at_rest("marr").centre_frequency())
    found = np.array(found)
    spread = float(np.std(found, ddof=1) / np.mean(found))
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axis.hist(found, bins=40, color="tab:blue", alpha=0.8)
    axis.axvline(centre, color="black", lw=0.8)
    axis.set_xlabel("Marr f_c (Hz)")
    axis.set_ylabel("draws")
    axis.set_title(f"{label}\n{MONTE_CARLO_SAMPLES} draws, seed {MONTE_CARLO_SEED}, each g_j drawn with the gm "
                   f"sigma/mean of\nota_match's {samples} typical samples: f_c sigma/mean {100 * spread:.2f} %",
                   fontsize=7)
    save(figure, out / "model_fc_monte_carlo.png")
    return spread


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def show_sweeps(grid, match, out):
    points = grid_points(grid)
    revision = commit()
    plot_grid(points, out, f"make sweeps at {revision}: model bench at tt, 1.08 to 1.32 V, 0 to 70 C ({grid})\n"
                           "model from block simulations, transistors from the whole filter's AC "
                           "(schematic cells, extracted bias array)")
    typical = [point for point in points if abs(point[0] - 1.2) < 1e-6 and abs(point[1] - 27.0) < 1e-6]
    if not typical:
        raise ValueError(f"{grid} holds no point at 1.2 V and 27 C for the Monte Carlo draw")
    parameters = json.loads((typical[0][3] / "model.json").read_text())["normal"]
    sigmas, samples = match_sigmas(match)
    print("gm sigma/mean " + " ".join(f"{100 * value:.3f}%" for value in sigmas))
    spread = plot_monte_carlo(parameters, sigmas, samples, out,
                              f"make sweeps at {revision}: model f_c at tt, 1.2 V, 27 C")
    print(f"model f_c sigma/mean {100 * spread:.3f} %")
    for vdd, temperature, found, _ in points:
        print(f"{vdd:g} V {temperature:g} C: model {found['model_fc_hz']:.4g} Hz, transistors "
              f"{found['filter_fc_hz']:.4g} Hz, Marr L2 {found['model_l2_marr_pct']:.3g} %")


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the Golif model")
    commands = parser.add_subparsers(dest="command", required=True)
    corners = commands.add_parser("corners")
    corners.add_argument("--runs", default="build/model")
    sweeps = commands.add_parser("sweeps")
    sweeps.add_argument("--grid", default="build/sweeps/grid")
    sweeps.add_argument("--match", default="build/sweeps/match")
    sweeps.add_argument("--out", default="doc/figures")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "corners":
            show_corners(arguments.runs)
        else:
            show_sweeps(Path(arguments.grid), Path(arguments.match), Path(arguments.out))
    except (OSError, ValueError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
