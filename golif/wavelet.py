# ------------------------------------------------------------------------------
# wavelet.py: ideal wavelets, centre frequency and L2 error
# ------------------------------------------------------------------------------
import math

import numpy as np
from scipy import optimize

F_PSI_MARR = math.sqrt(2.0) / (2.0 * math.pi)
MODES = ("marr", "gauss")


def psi(mode, u):
    u = np.asarray(u, dtype=float)
    if mode == "marr":
        return (1.0 - u * u) * np.exp(-u * u / 2.0)
    if mode == "gauss":
        return u * np.exp(-u * u / 2.0)
    raise ValueError(f"unknown mode {mode!r}: expected one of {', '.join(MODES)}")


def reference(mode, time, delay, scale):
    """The time-reversed wavelet psi((t_d - t)/a) that the impulse response approximates."""
    return psi(mode, (delay - np.asarray(time)) / scale)


# ------------------------------------------------------------------------------
# input checks
# ------------------------------------------------------------------------------
def checked_trace(time, values, least=32):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.ndim != 1 or len(time) != len(values):
        raise ValueError("time and response must be one-dimensional and of equal length")
    if len(time) < least:
        raise ValueError(f"the response has {len(time)} points, fewer than {least}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("the response holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    if not np.any(values):
        raise ValueError("the response is zero everywhere")
    return time, values


def uniform(time, values, points=None):
    """Resamples a trace onto an even grid, as the norms below assume."""
    points = points or max(len(time), 2048)
    grid = np.linspace(time[0], time[-1], points)
    return grid, np.interp(grid, time, values)


# ------------------------------------------------------------------------------
# normalised L2 error
# ------------------------------------------------------------------------------
def error_at(time, response, mode, delay, scale):
    ideal = reference(mode, time, delay, scale)
    norm_ideal = np.linalg.norm(ideal)
    if norm_ideal == 0:
        return 200.0
    difference = response / np.linalg.norm(response) - ideal / norm_ideal
    return 100.0 * float(np.linalg.norm(difference))


def l2_error(time, response, mode, fc_hz):
    """Normalised L2 error in percent, with the wavelet scaled to f_c and the delay that minimises it
    about the best alignment.

    Returns (error_pct, delay_s)."""
    if mode not in MODES:
        raise ValueError(f"unknown mode {mode!r}: expected one of {', '.join(MODES)}")
    if not (fc_hz > 0 and math.isfinite(fc_hz)):
        raise ValueError(f"the centre frequency must be a positive number, not {fc_hz!r}")
    time, response = uniform(*checked_trace(time, response))
    scale = F_PSI_MARR / fc_hz
    step = time[1] - time[0]
    if time[-1] - time[0] < 4.0 * scale:
        raise ValueError("the window is shorter than the wavelet")

    # Align on the largest correlation magnitude, then keep the sign: an inverted
    # response must read near 200%, not match a side lobe at another delay.
    half = int(math.ceil(6.0 * scale / step))
    kernel = psi(mode, np.arange(-half, half + 1) * step / scale)
    correlation = np.convolve(response, kernel, mode="same")
    start = np.argmax(np.abs(correlation))

    # refine on the exact error
    low = time[max(start - 3, 0)]
    high = time[min(start + 3, len(time) - 1)]
    found = optimize.minimize_scalar(lambda delay: error_at(time, response, mode, delay, scale),
                                     bounds=(low, high), method="bounded",
                                     options={"xatol": step * 1e-3, "maxiter": 200})
    return float(found.fun), float(found.x)


def checked_figures(figures):
    if not figures:
        raise ValueError("no figure to pick from")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"figure {name} is not a finite number: {value!r}")


def worst(figures):
    """The name and value of the largest figure in a mapping."""
    checked_figures(figures)
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


# ------------------------------------------------------------------------------
# rational transfer functions
# ------------------------------------------------------------------------------
def numerator(mode, coefficients):
    """The tap of each mode: As at X2 for Gaussian, -As^2 at X3 for Marr (A = B_1 or B_2)."""
    if mode == "gauss":
        return np.array([coefficients[1], 0.0])
    if mode == "marr":
        return np.array([-coefficients[2], 0.0, 0.0])
    raise ValueError(f"unknown mode {mode!r}")


def denominator(coefficients):
    """Highest power first, for numpy, from D(s) = 1 + B_1 s + ... + B_7 s^7."""
    return np.asarray(coefficients, dtype=float)[::-1]


def impulse(num, den, time):
    """Impulse response of a strictly proper N/D with distinct poles, by residues."""
    poles = np.roots(den)
    if np.any(poles.real >= 0):
        raise ValueError("the denominator has a pole in the right half-plane")
    slope = np.polyder(den)
    residues = np.polyval(num, poles) / np.polyval(slope, poles)
    time = np.asarray(time, dtype=float)
    return np.real(np.exp(np.outer(time, poles)) @ residues)


def magnitude(num, den, frequency_hz):
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    return np.abs(np.polyval(num, s) / np.polyval(den, s))


def peak_frequency(num, den, low_hz, high_hz, points=400):
    """Frequency of the largest |H(j 2 pi f)| between two bounds, found by zooming on a log grid."""
    grid = np.geomspace(low_hz, high_hz, points)
    index = int(np.argmax(magnitude(num, den, grid)))
    if index in (0, points - 1):
        raise ValueError("the magnitude peak lies at the edge of the frequency range")
    low, high = math.log(grid[index - 1]), math.log(grid[index + 1])
    while high - low > 1e-10:
        logs = np.linspace(low, high, 17)
        index = int(np.argmax(magnitude(num, den, np.exp(logs))))
        low, high = logs[max(index - 1, 0)], logs[min(index + 1, 16)]
    return math.exp((low + high) / 2.0)
