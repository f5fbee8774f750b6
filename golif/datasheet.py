# ------------------------------------------------------------------------------
# datasheet.py: datasheet curves from a whole sign-off run
# ------------------------------------------------------------------------------
import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from scipy import signal  # noqa: E402

from golif import ecg, measure, post, wavelet  # noqa: E402

CORNERS = ("typ", "slow_cold", "fast_hot")
COEFFICIENTS = Path(__file__).with_name("coefficients.json")
TARGET_FC_HZ = 19.8
TITLES = {"marr": "Marr mode", "gauss": "Gaussian mode"}
SOURCE = "schematic cells, extracted bias array"


def run_folder(runs, bench, corner, name):
    folder = Path(runs) / bench / corner
    if not (folder / name).is_file():
        raise ValueError(f"no {name} in {folder}; the datasheet needs a whole signoff run")
    return folder


def samples(runs, bench, name):
    folders = sorted((Path(runs) / bench).glob("typ_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    found = [folder for folder in folders if (folder / name).is_file()]
    if len(found) < 2:
        raise ValueError(f"fewer than two mismatch samples of {bench} under {runs}")
    return found


def save(figure, out, name):
    out.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(out / name)
    plt.close(figure)
    print(f"wrote {out / name}")


# ------------------------------------------------------------------------------
# curves
# ------------------------------------------------------------------------------
def impulse(runs, out, label):
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.0), dpi=100)
    for axis, mode in zip(axes, wavelet.MODES):
        for corner in CORNERS:
            folder = run_folder(runs, "impulse_gauss", corner, f"response_{mode}.txt")
            fc = post.centre_frequency(folder, "response_marr.txt")
            frequency, values = measure.read_complex(folder / f"response_{mode}.txt")
            time, response = measure.impulse_from_ac(frequency, values)
            keep = time <= post.IMPULSE_WINDOW_S
            error, _ = wavelet.l2_error(time[keep], response[keep], mode, fc)
            axis.plot(1e3 * time[keep], response[keep] / np.linalg.norm(response[keep]),
                      label=f"{corner}, {error:.1f} %")
        axis.set_xlim(0, 200)
        axis.set_xlabel("time (ms)")
        axis.set_title(TITLES[mode], fontsize=10)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, title="corner, L2 error", title_fontsize=7)
    axes[0].set_ylabel("normalised impulse response")
    figure.suptitle(f"impulse_gauss, {label}, {SOURCE}", fontsize=8)
    save(figure, out, "impulse_corners.png")


def magnitude(runs, out, label):
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.0), dpi=100)
    for corner in CORNERS:
        folder = run_folder(runs, "ac_marr", corner, "ac_marr.txt")
        frequency, (values,) = measure.read_columns(folder / "ac_marr.txt", 1)
        fc = measure.peak_of_magnitude(frequency, values)
        axes[0].semilogx(frequency, 20 * np.log10(values), label=f"{corner}, f_c {fc:.2f} Hz")
        folder = run_folder(runs, "impulse_gauss", corner, "response_gauss.txt")
        frequency, response = measure.read_complex(folder / "response_gauss.txt")
        axes[1].semilogx(frequency, 20 * np.log10(np.abs(response)), label=corner)
    for axis, mode, bench in zip(axes, wavelet.MODES, ("ac_marr", "impulse_gauss")):
        axis.set_xlim(1, 250)
        axis.set_ylim(-60, 10)
        axis.set_xlabel("frequency (Hz)")
        axis.set_title(f"{TITLES[mode]} ({bench})", fontsize=10)
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=7)
    axes[0].set_ylabel("|H| (dB)")
    figure.suptitle(f"{label}, {SOURCE}", fontsize=8)
    save(figure, out, "magnitude_corners.png")


def fc_histogram(runs, out, label):
    centres = [post.centre_frequency(folder) for folder in samples(runs, "ac_marr", "ac_marr.txt")]
    mean, sigma = float(np.mean(centres)), float(np.std(centres, ddof=1))
    figure, axis = plt.subplots(figsize=(4.5, 3.0), dpi=100)
    axis.hist(centres, bins=12, color="tab:blue", alpha=0.8)
    axis.set_xlabel("Marr f_c (Hz)")
    axis.set_ylabel("samples")
    axis.set_title(f"ac_marr, {len(centres)} typical mismatch samples\n"
                   f"mean {mean:.2f} Hz, sigma/mean {100 * sigma / mean:.2f} %", fontsize=9)
    axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"{label}, {SOURCE}", fontsize=6)
    save(figure, out, "fc_mismatch.png")


def prediction(runs, out, label):
    numbers, errors = [], []
    for folder in samples(runs, "tm_predict", "command.log"):
        found = measure.printed_figures(folder / "command.log", r"signed_error_pct")
        if "signed_error_pct" not in found:
            raise ValueError(f"{folder / 'command.log'} holds no signed_error_pct")
        numbers.append(int(folder.name.split("_")[-1]))
        errors.append(found["signed_error_pct"])
    figure, axis = plt.subplots(figsize=(4.5, 3.0), dpi=100)
    axis.bar(numbers, errors, color="tab:blue")
    for limit in (-4, 4):
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axis.set_xlabel("typical mismatch sample")
    axis.set_ylabel("prediction error (%)")
    axis.set_title(f"tm_predict, worst {max(abs(value) for value in errors):.2f} %", fontsize=9)
    axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"{label}, {SOURCE}", fontsize=6)
    save(figure, out, "tm_prediction.png")


def ecg_beat(runs, out, label):
    folder = run_folder(runs, "ecg_beat", "typ", "ecg_beat_marr.txt")
    beat = np.loadtxt(post.CASES / "ecg_beat.csv")
    figure, axes = plt.subplots(3, 1, figsize=(6.0, 5.0), dpi=100, sharex=True)
    keep = beat[:, 0] >= 0.8
    axes[0].plot(beat[keep, 0], 1e3 * beat[keep, 1], color="black")
    axes[0].set_ylabel("VIN - VCM (mV)")
    for axis, mode in zip(axes[1:], wavelet.MODES):
        time, (vout,) = measure.read_columns(folder / f"ecg_beat_{mode}.txt", 1)
        baseline = measure.settled_mean(time, vout, *post.BASELINE_S)
        keep = time >= 0.8
        axis.plot(time[keep], 1e3 * (vout[keep] - baseline))
        axis.set_ylabel(f"{TITLES[mode]}\nVOUT (mV)", fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[-1].set_xlim(0.8, 1.9)
    axes[-1].set_xlabel("time (s)")
    axes[0].set_title(f"ecg_beat at typ, {label}, {SOURCE}", fontsize=8)
    save(figure, out, "ecg_beat.png")


# ------------------------------------------------------------------------------
# wide QRS
# ------------------------------------------------------------------------------
def beat_with_wide_qrs(time, widening):
    """The synthetic beat at 1.0 s with its Q, R and S waves widened and spread apart."""
    total = np.zeros_like(time)
    scale = ecg.BEAT["interval_s"] / (2.0 * math.pi)
    for name, (angle, _, width) in ecg.WAVES.items():
        stretch = widening if name in "QRS" else 1.0
        centre = 1.0 + angle * scale * stretch
        total += ecg.heights()[name] * np.exp(-((time - centre) / (width * scale * stretch)) ** 2 / 2.0)
    return total


def wide_qrs_ratio(widening, fc_hz=TARGET_FC_HZ):
    """Marr peak-to-peak response to the widened beat over the normal beat's, fitted transfer function."""
    fit = json.loads(COEFFICIENTS.read_text())
    unit = fit["fc_ideal_normalised"] / fc_hz
    coefficients = np.asarray(fit["coefficients"]) * unit ** np.arange(len(fit["coefficients"]))
    system = signal.lti(wavelet.numerator("marr", coefficients), wavelet.denominator(coefficients))
    time = np.arange(0.0, 2.0, 1e-4)
    swings = []
    for stretch in (1.0, widening):
        _, response, _ = signal.lsim(system, beat_with_wide_qrs(time, stretch), time)
        swings.append(response.max() - response.min())
    return swings[1] / swings[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from the run folders of signoff run signoff/golif.toml")
    parser.add_argument("--runs", default="build/signoff/golif/spec")
    parser.add_argument("--label", required=True, help="the run that made the folders, printed on each curve")
    parser.add_argument("--out", default="doc/figures")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        for curve in (impulse, magnitude, fc_histogram, prediction, ecg_beat):
            curve(arguments.runs, out, arguments.label)
    except ValueError as error:
        print(f"error: {error}")
        return 1

    # A premature ventricular beat: QRS of 120 ms against a normal 90 ms
    widening = 120.0 / 90.0
    print(f"QRS widened {widening:.3f} times: Marr peak-to-peak {100 * wide_qrs_ratio(widening):.1f}% of the "
          f"normal beat's (fitted transfer function at {TARGET_FC_HZ} Hz)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
