# ------------------------------------------------------------------------------
# post.py: figures of the filter benches from their waveform files
# ------------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from golif import measure, wavelet

IMPULSE_WINDOW_S = 1.0
BEAT_WINDOW_S = (1.0, 1.9)
RECORD_WINDOW_S = (1.0, 3.5)
BASELINE_S = (0.85, 0.98)
CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"


def folder():
    place = os.environ.get("SIGNOFF_DIR")
    if not place:
        raise ValueError("SIGNOFF_DIR is not set; this runs as a bench's post step")
    return Path(place)


def centre_frequency(run, name="ac_marr.txt"):
    if name.startswith("response_"):
        frequency, response = measure.read_complex(run / name)
        return measure.peak_of_magnitude(frequency, np.abs(response))
    frequency, (magnitude,) = measure.read_columns(run / name, 1)
    return measure.peak_of_magnitude(frequency, magnitude)


def ac(run):
    # A filter with no band-pass peak in 1 Hz to 1 kHz (a broken integrator
    # turns it low-pass) gets the sweep's end as its f_c, which no window holds,
    # so the row fails on a figure in place of giving none.
    frequency, (magnitude,) = measure.read_columns(run / "ac_marr.txt", 1)
    fc = measure.peak_of_magnitude(frequency, magnitude, edge=True)
    if fc in (frequency[0], frequency[-1]):
        print(f"note: |H| has no peak inside the sweep and is largest at its end, {fc:g} Hz")
    return {"fc_hz": fc}


def impulse(run, mode):
    fc = centre_frequency(run, "response_marr.txt")
    frequency, values = measure.read_complex(run / f"response_{mode}.txt")
    time, response = measure.impulse_from_ac(frequency, values)
    keep = time <= IMPULSE_WINDOW_S
    error, delay = wavelet.l2_error(time[keep], response[keep], mode, fc)
    return {"fc_hz": fc, "l2_pct": error, "delay_ms": 1e3 * delay}


def ecg(run, case, window):
    fc = centre_frequency(run)
    data = np.loadtxt(CASES / f"{case}.csv")
    figures = {"fc_hz": fc}
    for mode in wavelet.MODES:
        time, (vout,) = measure.read_columns(run / f"{case}_{mode}.txt", 1)
        signal = np.interp(time, data[:, 0], data[:, 1])
        figures[f"error_{mode}_pct"] = measure.transform_error(time, vout, signal, mode, fc, window, BASELINE_S)
    figures["error_pct"] = wavelet.worst({mode: figures[f"error_{mode}_pct"] for mode in wavelet.MODES})[1]
    return figures


def tails(run):
    figures = measure.printed_figures(run / "run.log", r"tail\d_na")
    if len(figures) != 7:
        raise ValueError(f"the run log holds {len(figures)} integrator tails, not 7")
    return {"min_tail_na": measure.smallest(figures)[1]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a Golif bench run")
    parser.add_argument("bench", choices=["ac_marr", "impulse_marr", "impulse_gauss", "ecg_beat", "ecg_record", "tails"])
    arguments = parser.parse_args(argv)
    try:
        run = folder()
        if arguments.bench == "ac_marr":
            figures = ac(run)
        elif arguments.bench.startswith("impulse_"):
            figures = impulse(run, arguments.bench.split("_")[1])
        elif arguments.bench == "tails":
            figures = tails(run)
        elif arguments.bench == "ecg_beat":
            figures = ecg(run, "ecg_beat", BEAT_WINDOW_S)
        else:
            figures = ecg(run, "ecg_record", RECORD_WINDOW_S)
    except ValueError as error:
        print(f"error: {arguments.bench}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
