# ------------------------------------------------------------------------------
# tester.py: production test, centre frequency from a test-mode step
# ------------------------------------------------------------------------------
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from golif import wavelet

# Test-mode over normal-mode Marr centre frequency, taken once at the typical
# corner from the transistors: tm_predict bench, typ, schematic netlists,
# 311.22 Hz over 19.875 Hz (signoff sim signoff/golif.toml tm_predict --corner typ).
RATIO = 15.659

NOMINAL_HZ = 19.8
SEARCH_BAND = (0.3, 3.0)
PASS_LOW_HZ = 17.71
PASS_HIGH_HZ = 22.08
LEAST_ROWS = 200
SHAPE_LIMIT_PCT = 50.0
TAIL_SHARE = 0.01
SMOOTHING_S = 25e-6
COEFFICIENTS = Path(__file__).with_name("coefficients.json")

EXIT_PASS, EXIT_FAIL, EXIT_UNREADABLE = 0, 1, 2


class Unreadable(Exception):
    """The trace can't give a centre frequency."""


def read_trace(path):
    """Two columns, time in s and VOUT in V; '#' lines and one header line are skipped."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Unreadable(f"can't read {path}: {error}") from None
    times, values = [], []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.replace(",", " ").split()
        try:
            if len(fields) != 2:
                raise ValueError
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            if not times and number == 1 and not any(character.isdigit() for character in line):
                continue
            raise Unreadable(f"line {number} is not two numbers: {line[:60]!r}") from None
        times.append(time)
        values.append(value)
    if len(times) < LEAST_ROWS:
        raise Unreadable(f"the trace has {len(times)} rows, fewer than {LEAST_ROWS}")
    try:
        return wavelet.checked_trace(times, values, LEAST_ROWS)
    except ValueError as error:
        raise Unreadable(str(error)) from None


def nominal():
    """The fitted base at a = 1: its Marr f_c and a function for its Marr impulse response."""
    base = json.loads(COEFFICIENTS.read_text())
    coefficients = np.array(base["coefficients"])
    den = wavelet.denominator(coefficients)
    num = wavelet.numerator("marr", coefficients)
    return base["fc_normalised"], lambda time: wavelet.impulse(num, den, time)


def spectral_peak(time, response, low_hz, high_hz, points=400):
    frequency = np.geomspace(low_hz, high_hz, points)
    step = time[1] - time[0]
    spectrum = np.abs(np.exp(-2j * math.pi * np.outer(frequency, time)) @ response) * step
    index = int(np.argmax(spectrum))
    if index in (0, points - 1):
        raise Unreadable("the spectral peak lies at the edge of the search range")
    low, high = math.log(frequency[index - 1]), math.log(frequency[index + 1])
    while high - low > 1e-7:
        logs = np.linspace(low, high, 17)
        values = np.abs(np.exp(-2j * math.pi * np.outer(np.exp(logs), time)) @ response)
        index = int(np.argmax(values))
        low, high = logs[max(index - 1, 0)], logs[min(index + 1, 16)]
    return math.exp((low + high) / 2.0)


def shape_error(time, response, fc_hz):
    """Normalised error against the nominal Marr response at the measured scale, with free gain and delay."""
    fc_unit, shape = nominal()
    scale = fc_unit / fc_hz
    best = None
    centre = time[int(np.argmax(np.abs(response)))]
    for delay in np.linspace(-12.0, 0.0, 241) * scale + centre:
        ideal = shape(np.clip((time - delay) / scale, 0.0, None)) * (time >= delay)
        norm = np.linalg.norm(ideal)
        if norm == 0:
            continue
        error = 100.0 * np.linalg.norm(response / np.linalg.norm(response) - ideal / norm)
        best = error if best is None else min(best, error)
    return best


def smoothed(time, vout):
    """Gaussian smoothing ahead of the derivative, so that capture noise does not swamp it."""
    step = time[1] - time[0]
    half = int(4.0 * SMOOTHING_S / step)
    if half < 1:
        return vout
    kernel = np.exp(-(np.arange(-half, half + 1) * step / SMOOTHING_S) ** 2 / 2.0)
    padded = np.concatenate([np.full(half, vout[0]), vout, np.full(half, vout[-1])])
    return np.convolve(padded, kernel / kernel.sum(), mode="valid")


def measure(time, vout):
    """Test-mode Marr centre frequency from a step response. Returns (fc_test_hz, shape_error_pct)."""
    time, vout = wavelet.uniform(time, vout, 4096)
    derivative = np.gradient(smoothed(time, vout), time)
    energy = np.cumsum(derivative ** 2)
    if energy[-1] == 0:
        raise Unreadable("the trace holds no step")
    start = np.searchsorted(energy, 1e-4 * energy[-1])
    tail = 1.0 - energy[int(0.9 * (len(time) - 1))] / energy[-1]
    if tail > TAIL_SHARE:
        raise Unreadable(f"the response has not settled at the end of the trace ({100 * tail:.1f}% of its energy in the last tenth); the trace is too short")
    if time[-1] - time[start] < 8.0 * 0.2251 / (SEARCH_BAND[0] * RATIO * NOMINAL_HZ):
        raise Unreadable("the trace after the step is too short for the slowest part in the search band")
    band = [factor * RATIO * NOMINAL_HZ for factor in SEARCH_BAND]
    fc_test = spectral_peak(time, derivative, *band)
    error = shape_error(time, derivative, fc_test)
    if error > SHAPE_LIMIT_PCT:
        polarity = "inverted" if shape_error(time, -derivative, fc_test) < SHAPE_LIMIT_PCT else "not a Marr step response"
        raise Unreadable(f"the trace is {polarity} (shape error {error:.0f}%)")
    return fc_test, error


def predict(path):
    """Returns (exit status, lines to print, predicted fc or None)."""
    try:
        time, vout = read_trace(path)
        fc_test, error = measure(time, vout)
    except Unreadable as error:
        return EXIT_UNREADABLE, [f"UNREADABLE: {error}"], None
    predicted = fc_test / RATIO
    lines = [f"test_fc_hz = {fc_test:.4f}", f"shape_error_pct = {error:.2f}", f"predicted_fc_hz = {predicted:.4f}"]
    if PASS_LOW_HZ <= predicted <= PASS_HIGH_HZ:
        return EXIT_PASS, lines + ["PASS"], predicted
    return EXIT_FAIL, lines + [f"FAIL: predicted {predicted:.2f} Hz is outside {PASS_LOW_HZ} to {PASS_HIGH_HZ} Hz"], predicted


def main(argv=None):
    parser = argparse.ArgumentParser(description="predict the Golif centre frequency from a test-mode step")
    parser.add_argument("trace", help="CSV of time (s) and VOUT (V)")
    arguments = parser.parse_args(argv)
    status, lines, _ = predict(arguments.trace)
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
