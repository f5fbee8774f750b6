# ------------------------------------------------------------------------------
# typ.py: typical impulse responses against the ideal wavelets
# ------------------------------------------------------------------------------
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from golif import measure, post, wavelet  # noqa: E402

TITLES = {"marr": "Marr mode", "gauss": "Gaussian mode"}


def run_folder(runs, mode):
    folder = Path(runs) / f"golif.sim.impulse_{mode}" / "spec" / f"impulse_{mode}" / "typ"
    if not (folder / f"response_{mode}.txt").is_file():
        raise SystemExit(f"no typical run of impulse_{mode} in {folder}; run signoff sim first")
    return folder


def main():
    parser = argparse.ArgumentParser(description="plot the typical impulse responses")
    parser.add_argument("--runs", default="build/signoff")
    parser.add_argument("--out", default="doc/figures/impulse_typ.png")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.0), dpi=100)
    for axis, mode in zip(axes, wavelet.MODES):
        folder = run_folder(arguments.runs, mode)
        fc = post.centre_frequency(folder, "response_marr.txt")
        frequency, values = measure.read_complex(folder / f"response_{mode}.txt")
        time, response = measure.impulse_from_ac(frequency, values)
        keep = time <= post.IMPULSE_WINDOW_S
        time, response = time[keep], response[keep]
        error, delay = wavelet.l2_error(time, response, mode, fc)
        ideal = wavelet.reference(mode, time, delay, wavelet.F_PSI_MARR / fc)
        print(f"{mode:5s}  f_c {fc:.3f} Hz  L2 error {error:.2f} %  delay {1e3 * delay:.1f} ms")

        axis.plot(1e3 * time, response / np.linalg.norm(response), label="schematic cells, extracted bias array, typ")
        axis.plot(1e3 * time, ideal / np.linalg.norm(ideal), "--", label="ideal wavelet")
        axis.set_xlim(0, 200)
        axis.set_xlabel("time (ms)")
        axis.set_title(f"{TITLES[mode]}, L2 error {error:.1f} %", fontsize=10)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("normalised impulse response")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
