# ------------------------------------------------------------------------------
# tester.py: production test, centre frequency from a test-mode step
# ------------------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, signal, special

from golif import wavelet

# Test-mode over normal-mode Marr centre frequency, taken once at the typical
# corner from the transistors: tm_predict bench, typ, schematic OTA, switch array
# and buffer with the extracted bias array, 310.16 Hz over 19.497 Hz
# (signoff sim signoff/golif.toml tm_predict --corner typ --samples 0).
RATIO = 15.908

NOMINAL_HZ = 19.8
SEARCH_BAND = (0.3, 3.0)
PASS_LOW_HZ = 17.71
PASS_HIGH_HZ = 22.08
LEAST_ROWS = 200
SLOWEST_STEP_S = 50e-6 * 1.005
FINEST_STEP_S = 10e-6
COARSEST_STEP_V = 1.2 / 2 ** 12 * 1.001
SHAPE_LIMIT_PCT = 25.0
TAU_PRIOR = 0.1
DEVIATION_LIMIT = 0.3
SIGMA_LIMIT_PCT = 1.75
GUARD_SIGMAS = 3.0
SETTLED_ENERGY = 1e-5
BASELINE_ORDER = 2
LEAST_SNR = 3.0
NOISE_FLOOR_V = 1e-6
COEFFICIENTS = Path(__file__).with_name("coefficients.json")

EXIT_PASS, EXIT_FAIL, EXIT_UNREADABLE = 0, 1, 2

CAPTURE = """\
The capture is VOUT of the filter in Marr mode with TM = 1 after a 10 mV step
on VIN, as a CSV of time (s) and VOUT (V). One header line, and '#' lines above
it, are allowed. The tester is specified for a capture sampled at 20 kHz or
faster for 20 ms after the step, with up to 200 uV rms of noise, 12-bit
quantisation over 1.2 V and up to 1 mV of baseline drift. The figure is the
spectral peak of a reconstruction whose seven time constants are free, so it
follows the part's own shape. At those limits its one sigma is about 1%
(printed as sigma_pct). A capture whose sigma exceeds 1.75% is refused unless
the pass window lies more than three sigmas from its prediction.

Exit status: 0 for PASS (17.71 to 22.08 Hz), 1 for a readable part outside
that window, 2 for a trace that can't be read (garbled, too short, sampled
too slowly, quantised coarser than 12 bits, too noisy, inverted or of another
shape)."""


class Unreadable(Exception):
    """The trace can't give a centre frequency."""


# ------------------------------------------------------------------------------
# capture file
# ------------------------------------------------------------------------------
def read_trace(path):
    """Two columns, time in s and VOUT in V; '#' lines and one header line are skipped."""
    try:
        text = Path(path).read_text(encoding="utf-8-sig")
    except (OSError, UnicodeDecodeError) as error:
        raise Unreadable(f"can't read {path}: {error}") from None
    times, values = [], []
    header = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = [field.strip('"') for field in re.split(r"[,;\s]+", line) if field]
        try:
            if len(fields) != 2:
                raise ValueError
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            if not times and not header and re.search(r"[A-Za-z]", line) and not re.search(r"\d[.,]\d", line):
                header = True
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


def even(time, vout):
    """The trace on an even grid at its median step, refused if sampled slower than 20 kHz.

    Captures sampled faster than 100 kHz are averaged in blocks down to about
    100 kHz, which moves no figure by more than 1e-4 and keeps the spectra small."""
    step = float(np.median(np.diff(time)))
    if step > SLOWEST_STEP_S:
        raise Unreadable(f"the trace is sampled at {1e-3 / step:.1f} kHz, slower than 20 kHz")
    if np.max(np.diff(time)) > 4.0 * step:
        raise Unreadable("the trace has a gap of more than four sample steps")
    if not np.allclose(np.diff(time), step, rtol=1e-3, atol=0.0):
        grid = time[0] + step * np.arange(int(math.floor((time[-1] - time[0]) / step + 1e-9)) + 1)
        time, vout = grid, np.interp(grid, time, vout)
    factor = max(1, int(FINEST_STEP_S / step * (1 + 1e-9)))
    if factor > 1:
        count = len(time) // factor
        time = time[:count * factor].reshape(count, factor).mean(axis=1)
        vout = vout[:count * factor].reshape(count, factor).mean(axis=1)
    return time, vout


# ------------------------------------------------------------------------------
# nominal shape
# ------------------------------------------------------------------------------
class Shape:
    """The fitted base's Marr step response at a = 1, peak magnitude 1."""

    def __init__(self, coefficients_path=COEFFICIENTS):
        base = json.loads(Path(coefficients_path).read_text())
        coefficients = np.array(base["coefficients"], dtype=float)
        # the peak of this shape's own (ideal) response, not the model's with excess phase
        self.fc_unit = float(base["fc_ideal_normalised"])
        self.taus = np.array(base["taus"], dtype=float)
        self.numerator = wavelet.numerator("marr", coefficients)[:-1]
        self.denominator = wavelet.denominator(coefficients)
        grid = np.linspace(0.0, 60.0 / self.fc_unit, 60001)
        values = wavelet.impulse(self.numerator, self.denominator, grid)
        self.gain = float(np.max(np.abs(values)))
        energy = np.cumsum(values ** 2)
        self.length = float(grid[np.searchsorted(energy, (1.0 - SETTLED_ENERGY) * energy[-1])])
        keep = grid <= 1.5 * self.length
        self.grid, self.table = grid[keep], values[keep] / self.gain

    def __call__(self, unit_time):
        """Step response at unit time; zero before the step and past the table."""
        return np.interp(unit_time, self.grid, self.table, left=0.0, right=0.0)

    def exact(self, unit_time):
        unit_time = np.asarray(unit_time, dtype=float)
        values = wavelet.impulse(self.numerator, self.denominator, np.clip(unit_time, 0.0, None)) / self.gain
        return values * (unit_time >= 0.0)


_SHAPES = {}


def nominal_shape():
    key = (str(COEFFICIENTS), COEFFICIENTS.stat().st_mtime_ns)
    if key not in _SHAPES:
        _SHAPES.clear()
        _SHAPES[key] = Shape(COEFFICIENTS)
    return _SHAPES[key]


# ------------------------------------------------------------------------------
# fit of the nominal shape
# ------------------------------------------------------------------------------
def baseline_columns(time, order=None):
    middle, half = (time[0] + time[-1]) / 2.0, (time[-1] - time[0]) / 2.0
    return np.vander((time - middle) / half, (BASELINE_ORDER if order is None else order) + 1, increasing=True)


def solve(time, vout, template):
    """Least squares of vout on the template and a polynomial baseline: (coefficients, residual)."""
    columns = np.column_stack([template, baseline_columns(time)])
    coefficients, *_ = np.linalg.lstsq(columns, vout, rcond=None)
    return coefficients, vout - columns @ coefficients


def coarse(time, vout, shape, scales):
    """Best scale and delay on a grid, with the baseline projected out.

    Every delay on the decimated grid is tried at once by correlation, and the
    template's own share of the baseline is taken from its norm the same way."""
    step = time[1] - time[0]
    factor = max(1, int(25e-6 / step))
    count = len(time) // factor
    time_c = time[:count * factor].reshape(count, factor).mean(axis=1)
    vout_c = vout[:count * factor].reshape(count, factor).mean(axis=1)
    step_c = time_c[1] - time_c[0]
    basis, _ = np.linalg.qr(baseline_columns(time_c))
    data = vout_c - basis @ (basis.T @ vout_c)
    best = (-1.0, None, None)
    for scale in scales:
        template = shape(np.arange(int(shape.grid[-1] * scale / step_c) + 1) * step_c / scale)
        points = len(template)
        first = -int(0.5 * scale / step_c)
        last = count - 1 - int(2.0 * scale / step_c)
        if last < first:
            continue
        shifts = np.arange(first, last + 1)
        index = shifts + points - 1
        if np.any(index < 0):
            raise Unreadable("the trace is too short for the slowest part in the search band")
        product = signal.correlate(data, template, mode="full")[index]
        energy = np.concatenate([[0.0], np.cumsum(template ** 2)])
        norms = energy[np.minimum(points, count - shifts)] - energy[np.maximum(0, -shifts)]
        for column in basis.T:
            norms = norms - signal.correlate(column, template, mode="full")[index] ** 2
        with np.errstate(divide="ignore", invalid="ignore"):
            explained = np.where(norms > 1e-12 * energy[-1], product ** 2 / norms, 0.0)
        found = int(np.argmax(explained))
        if explained[found] > best[0]:
            best = (explained[found], scale, time_c[0] + shifts[found] * step_c)
    if best[1] is None:
        raise Unreadable("the trace is too short for the slowest part in the search band")
    return best[1], best[2]


def fit(time, vout, shape, band_hz):
    """Scale (s), delay (s), amplitude, baseline and residual of the nominal shape fitted to the trace."""
    scales = shape.fc_unit / np.geomspace(band_hz[1], band_hz[0], 60)
    scale, delay = coarse(time, vout, shape, scales)

    def residual(parameters):
        return solve(time, vout, shape.exact((time - parameters[1]) / math.exp(parameters[0])))[1]

    found = optimize.least_squares(residual, [math.log(scale), delay], x_scale=[0.01, 0.01 * scale],
                                   method="lm", xtol=1e-12, ftol=1e-12, max_nfev=400)
    scale, delay = math.exp(found.x[0]), float(found.x[1])
    template = shape.exact((time - delay) / scale)
    coefficients, rest = solve(time, vout, template)
    return scale, delay, coefficients, template, rest


def quantum(vout):
    """The capture's quantisation step, or zero when its values are not on a coarse grid."""
    steps = np.abs(np.diff(vout))
    steps = steps[steps > 1e-7 * np.abs(vout).max()]
    return float(steps.min()) if len(steps) and len(np.unique(vout)) < len(vout) / 4 else 0.0


def white_rms(residual):
    """White-noise rms from the second difference of a fit residual."""
    return math.sqrt(float(np.mean(np.diff(residual, 2) ** 2)) / 6.0)


def noise_rms(residual, step_v):
    """White-noise rms of the fit residual, and at least the quantisation's."""
    return max(white_rms(residual), step_v / math.sqrt(12.0))


def on_grid(vout, step_v):
    """Whether every value still lies on the quantisation grid (no block average or interpolation)."""
    if step_v <= 0:
        return False
    codes = (vout - vout[0]) / step_v
    return bool(np.all(np.abs(codes - np.round(codes)) < 1e-3))


# ------------------------------------------------------------------------------
# reconstruction with the time constants freed
# ------------------------------------------------------------------------------
def step_response(taus, unit_time):
    """Marr step response (-B_2 s / D) of a base with these time constants, zero before the step."""
    coefficients = np.concatenate([[1.0], np.cumprod(taus)])
    numerator = wavelet.numerator("marr", coefficients)[:-1]
    values = wavelet.impulse(numerator, wavelet.denominator(coefficients), np.clip(unit_time, 0.0, None))
    return values * (unit_time >= 0.0)


def base_peak(taus):
    """Spectral peak of the derivative of step_response, in cycles per unit time."""
    coefficients = np.concatenate([[1.0], np.cumprod(taus)])
    return wavelet.peak_frequency(wavelet.numerator("marr", coefficients), wavelet.denominator(coefficients),
                                  0.02, 2.0)


def reconstruct(time, vout, shape, scale, delay, white, step_v):
    """Fit of the trace on a base whose seven time constants are free under a prior.

    Returns the reconstruction's spectral peak (Hz), its one sigma (%), the
    time-constant deviations and the rms of the residual. The time scale,
    delay, amplitude and baseline are free, so the prior holds only the shape.
    A capture on a quantisation grid is fitted by the likelihood of each value's
    own quantisation interval, because on a quiet capture the staircase is far
    from white and pulled a least-squares fit by up to 1% (12 bits, no noise)."""
    taus = shape.taus
    columns = baseline_columns(time)
    spread = max(white, NOISE_FLOOR_V, step_v / 10.0)
    noise = math.sqrt(spread ** 2 + step_v ** 2 / 12.0)

    # Scaling every time constant alike is a change of time scale, so the
    # deviations keep a zero mean and the time scale alone moves them together.
    basis = np.linalg.svd(np.eye(len(taus)) - 1.0 / len(taus))[0][:, :len(taus) - 1]
    shapes = slice(2, 1 + len(taus))

    def unpack(parameters):
        return math.exp(parameters[0]), parameters[1], taus * np.exp(basis @ parameters[shapes])

    def model(parameters):
        unit, start, free = unpack(parameters)
        linear = parameters[shapes.stop:]
        return linear[0] * step_response(free, (time - start) / unit) + columns @ linear[1:]

    def residual(parameters):
        try:
            difference = model(parameters) - vout
        except ValueError:
            return np.full(len(time) + len(taus) - 1, 1e6)
        if step_v > 0:
            data = np.sign(difference) * np.sqrt(np.maximum(2.0 * (centre - held_log(np.abs(difference))), 0.0))
        else:
            data = difference / noise
        return np.concatenate([data, parameters[shapes] / TAU_PRIOR])

    def figure(parameters):
        unit, _, free = unpack(parameters)
        return base_peak(free) / unit

    def held_log(distance):
        """Log of the chance that noise keeps a value this far from the model inside its interval."""
        upper = special.log_ndtr((step_v / 2.0 - distance) / spread)
        lower = special.log_ndtr((-step_v / 2.0 - distance) / spread)
        return upper + np.log1p(-np.exp(lower - upper))

    centre = held_log(0.0) if step_v > 0 else 0.0
    linear, _ = solve(time, vout, step_response(taus, (time - delay) / scale))
    start = np.concatenate([[math.log(scale), delay], np.zeros(len(taus) - 1), linear])
    sizes = np.concatenate([[0.01, 0.01 * scale], np.full(len(taus) - 1, 0.01), np.abs(linear) * 0.01 + 1e-6])
    found = optimize.least_squares(residual, start, x_scale=sizes, method="trf", xtol=1e-10, ftol=1e-10,
                                   max_nfev=100 * len(start))
    if found.status <= 0 or np.any(np.abs(found.fun[:len(time)]) >= 1e6):
        raise Unreadable("the reconstruction of the response did not converge")
    fc = figure(found.x)
    rest = float(np.sqrt(np.mean((model(found.x) - vout) ** 2)))

    # one sigma from the Fisher information at the capture's whole noise
    steps = 1e-4 * sizes
    jacobian = np.zeros((len(time) + len(taus) - 1, len(start)))
    gradient = np.zeros(len(start))
    for index, delta in enumerate(steps):
        move = np.zeros(len(start))
        move[index] = delta
        jacobian[:len(time), index] = (model(found.x + move) - model(found.x - move)) / (2.0 * delta * noise)
        gradient[index] = (figure(found.x + move) - figure(found.x - move)) / (2.0 * delta)
    jacobian[len(time):, shapes] = np.eye(len(taus) - 1) / TAU_PRIOR
    try:
        covariance = np.linalg.inv(jacobian.T @ jacobian)
    except np.linalg.LinAlgError:
        return fc, math.inf, basis @ found.x[shapes], rest

    # a residual above the noise is shape or drift the base can't follow, so it widens the sigma
    sigma = 100.0 * math.sqrt(max(float(gradient @ covariance @ gradient), 0.0)) / fc * max(1.0, rest / noise)
    return fc, sigma, basis @ found.x[shapes], rest


# ------------------------------------------------------------------------------
# spectral peak of a clean trace
# ------------------------------------------------------------------------------
def spectral_peak(time, vout, low_hz, high_hz, points=200):
    """Frequency of the largest |spectrum| of dv/dt between two bounds, for a trace that holds no noise.

    The derivative is taken on a 2 us grid over the whole trace, so the trace
    must start before the step and end after the response has settled."""
    grid = np.arange(time[0], time[-1], 2e-6)
    slope = np.gradient(np.interp(grid, time, vout), grid)

    def power(frequency):
        return np.abs(np.exp(-2j * math.pi * np.outer(frequency, grid)) @ slope) ** 2

    frequency = np.geomspace(low_hz, high_hz, points)
    index = int(np.argmax(power(frequency)))
    if index in (0, points - 1):
        raise Unreadable("the spectral peak lies at the edge of the search range")
    low, high = math.log(frequency[index - 1]), math.log(frequency[index + 1])
    while high - low > 1e-9:
        logs = np.linspace(low, high, 9)
        index = int(np.argmax(power(np.exp(logs))))
        low, high = logs[max(index - 1, 0)], logs[min(index + 1, 8)]
    return math.exp((low + high) / 2.0)


# ------------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------------
def measure(time, vout):
    """Test-mode Marr centre frequency from a step response, with the figures behind it."""
    step_v = quantum(np.asarray(vout, dtype=float))
    if step_v > COARSEST_STEP_V:
        raise Unreadable(f"the trace is quantised in steps of {1e6 * step_v:.0f} uV, coarser than 12 bits over 1.2 V")
    time, vout = even(time, vout)
    if not np.ptp(vout) > 0:
        raise Unreadable("the trace holds no step")
    shape = nominal_shape()
    band = [factor * RATIO * NOMINAL_HZ for factor in SEARCH_BAND]
    scale, delay, coefficients, template, residual = fit(time, vout, shape, band)
    fc_fit = shape.fc_unit / scale
    pulse = coefficients[0] * template
    noise = noise_rms(residual, step_v)

    # a response well above the noise, inside the search band and the record
    end = delay + shape.length * scale
    window = (time >= delay) & (time <= end)
    _, flat = solve(time, vout, np.zeros_like(time))
    if np.linalg.norm(flat[window]) < LEAST_SNR * noise * math.sqrt(np.count_nonzero(window)):
        raise Unreadable("the trace holds no step response above its noise")
    if not band[0] < fc_fit < band[1]:
        raise Unreadable(f"the response's time scale lies outside the search range ({fc_fit:.0f} Hz)")
    if end > time[-1]:
        raise Unreadable(f"the response has not settled at the end of the trace ({1e3 * (end - time[-1]):.2f} ms "
                         "short); the trace is too short")
    if delay + 0.5 * shape.length * scale < time[0]:
        raise Unreadable("the trace starts after most of the response")

    # shape and polarity, with the noise's own share taken out
    excess = max(float(np.sum(residual[window] ** 2)) - np.count_nonzero(window) * noise ** 2, 0.0)
    error = 100.0 * math.sqrt(excess) / float(np.linalg.norm(pulse[window]))
    if coefficients[0] < 0 and error <= SHAPE_LIMIT_PCT:
        raise Unreadable(f"the trace is inverted (shape error {error:.0f}% with its sign reversed)")
    if error > SHAPE_LIMIT_PCT or coefficients[0] <= 0:
        raise Unreadable(f"the trace is not a Marr step response (shape error {error:.0f}%)")

    # The figure is the spectral peak of the reconstruction, which follows the
    # part's own shape. The nominal shape's time scale can read several percent
    # off a real part (tm_predict bench, every corner).
    if on_grid(vout, step_v):
        white = math.sqrt(max(white_rms(residual) ** 2 - step_v ** 2 / 12.0, 0.0))
        fc_test, sigma, deviations, rest = reconstruct(time, vout, shape, scale, delay, white, step_v)
    else:
        fc_test, sigma, deviations, rest = reconstruct(time, vout, shape, scale, delay, noise, 0.0)
    if np.max(np.abs(deviations)) > DEVIATION_LIMIT:
        raise Unreadable(f"the reconstruction moved a time constant by {100 * np.max(np.abs(deviations)):.0f}%, "
                         "more than the shapes the tester can follow")
    return {"fc_test_hz": fc_test, "fc_fit_hz": fc_fit, "shape_error_pct": error, "noise_uv": 1e6 * noise,
            "amplitude_mv": 1e3 * coefficients[0], "sigma_pct": sigma, "rest_uv": 1e6 * rest,
            "largest_deviation_pct": 100.0 * float(np.max(np.abs(deviations)))}


def doubt(figures):
    """Why the figure can't give a verdict, or None.

    A figure whose sigma is over the guard still gives a FAIL when the pass
    window lies more than three sigmas away."""
    predicted = figures["fc_test_hz"] / RATIO
    if figures["sigma_pct"] <= SIGMA_LIMIT_PCT:
        return None
    reach = GUARD_SIGMAS * figures["sigma_pct"] / 100.0
    if predicted * (1.0 + reach) < PASS_LOW_HZ or predicted * (1.0 - reach) > PASS_HIGH_HZ:
        return None
    return (f"the trace is too noisy or too coarse to hold its figure ({figures['noise_uv']:.0f} uV rms, "
            f"one sigma {figures['sigma_pct']:.2f}%, limit {SIGMA_LIMIT_PCT}%)")


def predict(path):
    """Returns (exit status, lines to print, predicted fc or None)."""
    try:
        time, vout = read_trace(path)
        figures = measure(time, vout)
        reason = doubt(figures)
        if reason:
            raise Unreadable(reason)
    except Unreadable as error:
        return EXIT_UNREADABLE, [f"UNREADABLE: {error}"], None
    predicted = figures["fc_test_hz"] / RATIO
    lines = [f"test_fc_hz = {figures['fc_test_hz']:.4f}",
             f"fit_fc_hz = {figures['fc_fit_hz']:.4f}",
             f"sigma_pct = {figures['sigma_pct']:.3f}",
             f"shape_error_pct = {figures['shape_error_pct']:.2f}",
             f"largest_deviation_pct = {figures['largest_deviation_pct']:.2f}",
             f"noise_uv = {figures['noise_uv']:.1f}",
             f"residual_uv = {figures['rest_uv']:.1f}",
             f"step_response_mv = {figures['amplitude_mv']:.3f}",
             f"predicted_fc_hz = {predicted:.4f}"]
    if PASS_LOW_HZ <= predicted <= PASS_HIGH_HZ:
        return EXIT_PASS, lines + ["PASS"], predicted
    return EXIT_FAIL, lines + [f"FAIL: predicted {predicted:.2f} Hz is outside {PASS_LOW_HZ} to {PASS_HIGH_HZ} Hz"], predicted


def main(argv=None):
    parser = argparse.ArgumentParser(description="Predict the Golif normal-mode centre frequency from a test-mode "
                                                 "step response.", epilog=CAPTURE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("trace", help="CSV of time (s) and VOUT (V)")
    arguments = parser.parse_args(argv)
    status, lines, _ = predict(arguments.trace)
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
