# ------------------------------------------------------------------------------
# measure.py: figures from bench waveforms
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np

from golif import wavelet


def load_table(path):
    """Rows of a whitespace-separated waveform file, all finite."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is garbled: {error}") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    return data


def read_columns(path, count):
    """Values of an ngspice wrdata file holding `count` real vectors (scale and value pairs)."""
    data = load_table(path)
    if data.shape[1] != 2 * count or len(data) < 3:
        raise ValueError(f"{path} holds {data.shape[1]} columns and {len(data)} rows, not {2 * count} columns")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def read_complex(path):
    """Frequency and complex values of an ngspice wrdata file holding one AC vector."""
    data = load_table(path)
    if data.shape[1] != 3 or len(data) < 8:
        raise ValueError(f"{path} is not one complex AC vector")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def impulse_from_ac(frequency, response):
    """Impulse response by inverse transform of an AC sweep on the grid df, 2 df, ... N df.

    The DC bin takes the real part of the lowest point."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) < 16 or len(frequency) != len(response):
        raise ValueError("the sweep is too short or its columns differ in length")
    step = frequency[0]
    if step <= 0 or not np.allclose(frequency, step * np.arange(1, len(frequency) + 1), rtol=1e-6, atol=0):
        raise ValueError("the sweep must be linear from df in steps of df")
    if abs(response[-1]) > 1e-3 * np.abs(response).max():
        raise ValueError("the response has not fallen by 60 dB at the end of the sweep")
    spectrum = np.concatenate([[response[0].real], response])
    points = 2 * (len(spectrum) - 1)
    values = np.fft.irfft(spectrum, n=points) * points * step
    return np.arange(points) / (points * step), values


def peak_of_magnitude(frequency, magnitude, edge=False):
    """Peak of a sampled |H(f)|, by a parabola through the three largest points on log axes.

    With edge set, a largest point at either end of the sweep is returned as it
    is, where the response has no peak inside the sweep.
    """
    frequency, magnitude = wavelet.checked_trace(frequency, magnitude, 8)
    if np.any(frequency <= 0) or np.any(magnitude <= 0):
        raise ValueError("frequency and magnitude must be positive")
    index = int(np.argmax(magnitude))
    if index in (0, len(magnitude) - 1):
        if edge:
            return float(frequency[index])
        raise ValueError("the magnitude peak lies at the edge of the sweep")
    x = np.log(frequency[index - 1:index + 2])
    y = np.log(magnitude[index - 1:index + 2])
    curvature = (y[2] - y[1]) / (x[2] - x[1]) - (y[1] - y[0]) / (x[1] - x[0])
    if curvature >= 0:
        return float(frequency[index])
    slope_left = (y[1] - y[0]) / (x[1] - x[0])
    centre = (x[0] + x[1]) / 2.0 - slope_left * (x[2] - x[0]) / 2.0 / curvature
    return float(math.exp(centre))


def smallest(figures):
    """The name and value of the smallest figure in a mapping."""
    wavelet.checked_figures(figures)
    name = min(figures, key=lambda key: figures[key])
    return name, figures[name]


def printed_figures(path, pattern):
    """Figures printed as 'name = value' in a run log whose names match a pattern."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no run log {path}")
    found = {}
    for match in re.finditer(rf"(?m)^({pattern})\s*=\s*(\S+)\s*$", path.read_text(errors="replace")):
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise ValueError(f"{match[1]} in {path} is not a number: {match[2]!r}") from None
    return found


def settled_mean(time, values, start, stop):
    time, values = wavelet.checked_trace(time, values, 3)
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 3 or time[-1] < stop:
        raise ValueError(f"the trace does not cover {start} to {stop} s")
    return float(np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def ideal_transform(time, signal, mode, fc_hz, delay):
    """Ideal wavelet-transform output: the signal through the impulse response psi((t_d - t)/a)."""
    step = time[1] - time[0]
    scale = wavelet.F_PSI_MARR / fc_hz
    taps = np.arange(0.0, delay + 6.0 * scale, step)
    kernel = wavelet.reference(mode, taps, delay, scale)
    return np.convolve(signal, kernel)[: len(signal)] * step


def transform_error(time, output, signal, mode, fc_hz, window, baseline):
    """Normalised error (percent) of a filter output against the ideal transform of its input.

    The output's settled pre-beat mean over `baseline` is removed, and the delay that
    minimises the error is searched about the wavelet's own delay."""
    time, output = wavelet.checked_trace(time, output)
    signal = np.asarray(signal, dtype=float)
    if len(signal) != len(time) or not np.all(np.isfinite(signal)):
        raise ValueError("signal and output must be finite and of equal length")
    if not (fc_hz > 0 and math.isfinite(fc_hz)):
        raise ValueError(f"the centre frequency must be a positive number, not {fc_hz!r}")
    grid, output = wavelet.uniform(time, output)
    signal = np.interp(grid, time, signal)
    output = output - settled_mean(grid, output, *baseline)
    keep = (grid >= window[0]) & (grid <= window[1])
    if keep.sum() < 32:
        raise ValueError(f"the output does not cover the window {window}")
    scale = wavelet.F_PSI_MARR / fc_hz

    def error(delay):
        ideal = ideal_transform(grid, signal, mode, fc_hz, delay)[keep]
        measured = output[keep]
        if not np.any(ideal) or not np.any(measured):
            return 200.0
        return 100.0 * float(np.linalg.norm(measured / np.linalg.norm(measured) - ideal / np.linalg.norm(ideal)))

    delays = np.linspace(2.0 * scale, 6.0 * scale, 81)
    values = [error(delay) for delay in delays]
    best = int(np.argmin(values))
    fine = np.linspace(delays[max(best - 1, 0)], delays[min(best + 1, len(delays) - 1)], 21)
    return min(min(error(delay) for delay in fine), values[best])
