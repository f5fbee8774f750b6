# ------------------------------------------------------------------------------
# fit.py: seventh-order base and delay for the measured integrators
# ------------------------------------------------------------------------------
import argparse
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from golif import wavelet

ORDER = 7
WINDOW = 40.0
POINTS = 2000
SEED = 20
GENERATIONS = 180
POPULATION = 12


@dataclass(frozen=True)
class Corner:
    """One corner's integrator OTA as the ota bench measures it."""
    excess_phase_deg: float
    ga_excess_phase_deg: float
    gain_db: float
    ga_gain_db: float
    link_ps: float
    gm_ns: float
    test_phase_deg: float
    lead_deg: float = 0.0
    test_lead_deg: float = 0.0
    test_gm_ratio: float = 16.0
    test_bias_ratio: float = 1.0

    def pole_ratio(self, test=False):
        """f_p / f_c of the single pole that gives the measured excess phase at f_c (16 f_c in test mode)."""
        return 1.0 / math.tan(math.radians(self.test_phase_deg if test else self.excess_phase_deg))

    def zero_ratio(self, test=False):
        """f_z / f_c of the capacitors' series-resistor zero, from its lead at f_c (16 f_c in test mode)."""
        lead = self.test_lead_deg if test else self.lead_deg
        return math.inf if lead <= 0.0 else 1.0 / math.tan(math.radians(lead))

    def ga_pole_scale(self):
        """g_a's pole over the integrators' pole."""
        return math.tan(math.radians(self.excess_phase_deg)) / math.tan(math.radians(self.ga_excess_phase_deg))

    def link(self):
        return self.link_ps * 1e-12 / (self.gm_ns * 1e-9)


# ------------------------------------------------------------------------------
# integrators as measured
# ------------------------------------------------------------------------------
# signoff sim signoff/golif.toml ota --corner CORNER, schematic netlists:
# phase_inp_deg_normal at 20 Hz, phase_inp_deg_2 (g_a on two units),
# gain_db_normal, gain_db_2, gin_ps, gm_ns_normal and phase_inp_deg_test at
# 320 Hz. gin_ps is gate tunnelling through the input pair's gate-source
# overlap, which joins each integrator's inputs X_(j-1) and X7. The leads are
# those of the capacitors' series resistors at 20 and 320 Hz (signoff sim
# signoff/golif.toml lead --corner CORNER). gm_ratio is the ota bench's
# test-mode over normal-mode gm, bias_ratio the bias array's test-mode over
# normal-mode current over sixteen (bias_mirror, extracted array, worst output).
CORNERS = {
    #                      phase  phase_ga  gain   gain_ga  gin_ps  gm_ns  phase_test  lead     lead_test  gm_ratio  bias_ratio
    "typ":       Corner(2.32,  3.41,     50.5,  46.6,    2.75,   6.47,  7.26,       0.33209, 5.2992,    16.067,   0.99578),
    "slow_cold": Corner(3.16,  6.34,     49.6,  48.6,    0.67,   6.91,  7.49,       0.40002, 6.3747,    15.490,   0.99602),
    "fast_hot":  Corner(0.96,  1.04,     41.6,  34.4,    13.29,  5.86,  6.87,       0.27124, 4.3325,    16.733,   0.99535),
}
NOMINAL = "typ"
GA_RATIO = 0.4

# ------------------------------------------------------------------------------
# search targets
# ------------------------------------------------------------------------------
# The base is held at 12% Marr at typ, near what the circuit can reach, and
# trades the rest for a low RSS of the sensitivities. The other corners get one
# point more, because their poles and losses move away from the typical ones
# that the base is fitted to.
MARR_CAP_PCT = 12.0
GAUSS_CAP_PCT = 9.5
CORNER_MARGIN_PCT = 1.0
CAP_WEIGHT = 4.0
PEAK_MARGIN_DB = 1.5
MARGIN_WEIGHT = 2.0
ROBUST_STEP = 0.01

# The test-mode filter must settle within the tester's 20 ms capture (6.2
# periods of its f_c) and keep the Marr shape that the tester checks.
TEST_PERIODS = 0.020 * 15.66 * 19.8
TEST_TAIL_SHARE = 0.003
TEST_SHAPE_PCT = 35.0
TEST_WEIGHT = 2.0

# The tester takes one test-mode over normal-mode ratio, measured at typ, so
# the ratio's move over the corners is the prediction error there. The search
# can weigh it (--ratio-weight), but the committed base leaves it out, because
# the bases that it finds hold the move near 6% and lift Marr at fast_hot.
RATIO_CAP_PCT = 1.0
RATIO_WEIGHT = 0.0

# pole bounds in the unit of time where a = 1 (three pairs and one real pole)
BOUNDS = [(-1.5, -0.05), (0.05, 4.0)] * 3 + [(-2.0, -0.05)]


# ------------------------------------------------------------------------------
# ideal base
# ------------------------------------------------------------------------------
def coefficients_from_poles(parameters):
    """B_0 = 1 ... B_7 of D(s) = prod(1 - s/p)."""
    poles = []
    for index in range(3):
        sigma, omega = parameters[2 * index], parameters[2 * index + 1]
        poles += [complex(sigma, omega), complex(sigma, -omega)]
    poles.append(complex(parameters[6], 0.0))
    monic = np.real(np.poly(poles))
    return monic[::-1] / monic[-1]


def time_constants(coefficients):
    """tau_j = B_j / B_(j-1), the capacitor of integrator j over its gm."""
    return coefficients[1:] / coefficients[:-1]


def coefficients_from_taus(taus):
    return np.concatenate([[1.0], np.cumprod(taus)])


def centre_frequency(coefficients):
    """Peak of |s^2 / D(s)| on the j omega axis, in Hz, from the stationary points of w^4 / |D(jw)|^2."""
    real = np.zeros(ORDER + 1)
    imaginary = np.zeros(ORDER + 1)
    for power, value in enumerate(coefficients):
        sign = (-1) ** (power // 2)
        (real if power % 2 == 0 else imaginary)[power] = sign * value
    square = np.polynomial.polynomial.polyadd(np.polynomial.polynomial.polymul(real, real),
                                              np.polynomial.polynomial.polymul(imaginary, imaginary))
    in_x = square[::2]
    stationary = 2.0 * in_x - np.polynomial.polynomial.polymulx(np.polynomial.polynomial.polyder(in_x))
    roots = np.polynomial.polynomial.polyroots(stationary)
    candidates = [root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0]
    if not candidates:
        raise ValueError("|s^2/D| has no peak")
    best = max(candidates, key=lambda x: x * x / np.polynomial.polynomial.polyval(x, in_x))
    return math.sqrt(best) / (2.0 * math.pi)


def sensitivities(coefficients, step=1e-4):
    """S_j = d ln f_c / d ln g_j of the ideal base, with tau_j = C_j / g_j."""
    taus = time_constants(coefficients)
    result = []
    for index in range(ORDER):
        up, down = taus.copy(), taus.copy()
        up[index] /= 1.0 + step
        down[index] *= 1.0 + step
        high = centre_frequency(coefficients_from_taus(up))
        low = centre_frequency(coefficients_from_taus(down))
        result.append((math.log(high) - math.log(low)) / (2.0 * math.log(1.0 + step)))
    return np.array(result)


def errors_ideal(coefficients):
    """Both modes' L2 errors (percent) of the ideal base, with the wavelet scaled to its own f_c."""
    fc = centre_frequency(coefficients)
    time = np.linspace(0.0, WINDOW, POINTS)
    den = wavelet.denominator(coefficients)
    found = {}
    for mode in wavelet.MODES:
        response = wavelet.impulse(wavelet.numerator(mode, coefficients), den, time)
        found[mode] = wavelet.l2_error(time, response, mode, fc)
    return fc, found


# ------------------------------------------------------------------------------
# filter with measured integrators
# ------------------------------------------------------------------------------
class Filter:
    """State-space IFLF whose OTAs carry one excess pole, a finite DC gain and an input link.

    The states are the seven capacitor voltages and each OTA's filtered input;
    g_a's own pole is applied to the input. gains scales each integrator's gm,
    as mismatch would, and leaves the poles and losses alone. With a zero, each
    capacitor has a series resistor of time constant 1 / zero, so that a node
    is X_j = V_j + R_j I_j, its capacitor's voltage and the resistor's drop."""

    def __init__(self, taus, pole, corner, gains=None, zero=math.inf):
        self.taus = np.asarray(taus, dtype=float)
        self.pole = float(pole)
        self.zero = float(zero)
        self.corner = corner
        self.gains = np.ones(ORDER) if gains is None else np.asarray(gains, dtype=float)
        self.cache = {}

    def nodes(self):
        """X = T s: the node voltages and filtered inputs from the states."""
        transform = np.eye(2 * ORDER)
        if math.isfinite(self.zero):
            for index in range(ORDER):
                transform[index, ORDER + index] = self.gains[index] / (self.taus[index] * self.zero)
        return transform

    def matrix(self):
        """ds/dt = A s, with every node voltage taken through nodes()."""
        return self.node_matrix() @ self.nodes()

    def node_matrix(self):
        """ds/dt as a function of the node voltages and the filtered inputs."""
        loss = 10.0 ** (-self.corner.gain_db / 20.0)
        link = self.corner.link()
        last = ORDER - 1
        matrix = np.zeros((2 * ORDER, 2 * ORDER))
        for index in range(ORDER):
            rate = 1.0 / self.taus[index]
            matrix[index, ORDER + index] = self.gains[index] * rate
            matrix[index, index] -= rate * loss

            # integrator j's input link joins X_(j-1) (VCM for j = 1) to X7
            if index > 0:
                matrix[index - 1, index - 1] -= link / self.taus[index - 1]
                matrix[index - 1, last] += link / self.taus[index - 1]
                matrix[last, index - 1] += link / self.taus[last]
            matrix[last, last] -= link / self.taus[last]

            matrix[ORDER + index, ORDER + index] = -self.pole
            if index > 0:
                matrix[ORDER + index, index - 1] += self.pole
            matrix[ORDER + index, last] -= self.pole
        return matrix

    def expansion(self, mode):
        """Poles and residues of X7 / VIN with g_a = g (the gain cancels in every figure)."""
        if mode in self.cache:
            return self.cache[mode]
        if mode not in wavelet.MODES:
            raise ValueError(f"unknown mode {mode!r}")
        tap = 2 if mode == "marr" else 1
        drive = np.zeros(2 * ORDER)
        drive[tap] = (-1.0 if mode == "marr" else 1.0) / self.taus[tap]

        # g_a's output conductance loads the tap node
        matrix = self.node_matrix()
        matrix[tap, tap] -= GA_RATIO * 10.0 ** (-self.corner.ga_gain_db / 20.0) / self.taus[tap]
        nodes = self.nodes()
        eigenvalues, vectors = np.linalg.eig(matrix @ nodes)
        if np.any(eigenvalues.real >= 0):
            raise ValueError("the filter with its excess poles is unstable")

        # g_a's current also drops across the tap's lead resistor, a direct
        # feed of the input into the tap node that every node's input sees
        if math.isfinite(self.zero):
            feed = np.zeros(2 * ORDER)
            feed[tap] = drive[tap] / self.zero
            drive = drive + matrix @ feed
        core = (nodes[ORDER - 1, :] @ vectors) * np.linalg.solve(vectors, drive)

        # g_a's pole in series: r w / ((s + w)(s - p)) in partial fractions
        input_pole = self.pole * self.corner.ga_pole_scale()
        scaled = core * input_pole / (eigenvalues + input_pole)
        result = (np.append(eigenvalues, -input_pole), np.append(scaled, -np.sum(scaled)))
        self.cache[mode] = result
        return result

    def response(self, mode, omega):
        poles, residues = self.expansion(mode)
        s = 1j * np.atleast_1d(np.asarray(omega, dtype=float))
        return np.sum(residues[None, :] / (s[:, None] - poles[None, :]), axis=1)

    def impulse(self, mode, time):
        poles, residues = self.expansion(mode)
        return np.real(np.exp(np.outer(time, poles)) @ residues)

    def log_magnitude(self, log_omega):
        return float(np.log(np.abs(self.response("marr", math.exp(log_omega))[0])))

    def peaks(self, low=0.01, high=10.0, points=500):
        """Marr centre frequency (Hz) and the margin of its peak over the next local maximum (dB)."""
        frequency = np.geomspace(low, high, points)
        magnitude = np.abs(self.response("marr", 2.0 * math.pi * frequency))
        index = int(np.argmax(magnitude))
        if index in (0, points - 1):
            raise ValueError("the Marr peak lies at the edge of the search range")
        inner = (magnitude[1:-1] > magnitude[:-2]) & (magnitude[1:-1] >= magnitude[2:])
        others = [magnitude[1 + place] for place in np.flatnonzero(inner) if 1 + place != index]
        margin = 20.0 * math.log10(magnitude[index] / max(others)) if others else 60.0
        bracket = (math.log(2.0 * math.pi * frequency[index - 1]), math.log(2.0 * math.pi * frequency[index + 1]))
        found = optimize.minimize_scalar(lambda value: -self.log_magnitude(value), bounds=bracket,
                                         method="bounded", options={"xatol": 1e-10})
        return math.exp(found.x) / (2.0 * math.pi), margin

    def slope(self, log_omega, step=1e-3):
        return (self.log_magnitude(log_omega + step) - self.log_magnitude(log_omega - step)) / (2.0 * step)


def circuit(taus, corner, test=False, gains=None):
    """The filter with its excess pole and lead zero at the measured ratios; returns it, f_c and the peak margin.

    Both are measured near the normal-mode f_c, so in normal mode they are
    placed at their ratios to the model's own f_c. In test mode they are
    measured at 16 times that frequency, so they are placed at their ratios to
    the normal-mode f_c, never to the test-mode peak, which a ringing pole pair
    can take over."""
    fc = centre_frequency(coefficients_from_taus(taus))
    for _ in range(4):
        model = Filter(taus, 2.0 * math.pi * corner.pole_ratio() * fc, corner, gains=gains,
                       zero=2.0 * math.pi * corner.zero_ratio() * fc)
        fc, margin = model.peaks()
    if test:
        model = Filter(taus, 2.0 * math.pi * corner.pole_ratio(test=True) * fc, corner, gains=gains,
                       zero=2.0 * math.pi * corner.zero_ratio(test=True) * fc)
        fc, margin = model.peaks()
    return model, fc, margin


def circuit_sensitivities(model, fc, step=1e-4):
    """S_j of the modelled filter: the shift of its Marr peak, by one Newton step, as g_j moves."""
    centre = math.log(2.0 * math.pi * fc)
    curvature = (model.slope(centre + 1e-3) - model.slope(centre - 1e-3)) / 2e-3
    result = []
    for index in range(ORDER):
        shifts = []
        for sign in (1.0, -1.0):
            gains = np.ones(ORDER)
            gains[index] = 1.0 + sign * step
            moved = Filter(model.taus, model.pole, model.corner, gains=gains, zero=model.zero)
            shifts.append(-moved.slope(centre) / curvature)
        result.append((shifts[0] - shifts[1]) / (2.0 * step))
    return np.array(result)


def jumps(model, fc, step=ROBUST_STEP):
    """Largest relative move of the Marr peak when one cell's gm moves by +-step."""
    largest = 0.0
    for index in range(ORDER):
        for sign in (1.0, -1.0):
            gains = np.ones(ORDER)
            gains[index] = 1.0 + sign * step
            moved, _ = Filter(model.taus, model.pole, model.corner, gains=gains, zero=model.zero).peaks()
            largest = max(largest, abs(moved / fc - 1.0))
    return largest


def errors(coefficients, corner):
    """Both modes' L2 errors (percent) of the modelled filter, its Marr f_c and peak margin."""
    model, fc, margin = circuit(time_constants(coefficients), corner)
    if 12.0 * wavelet.F_PSI_MARR / fc > WINDOW:
        raise ValueError("the wavelet at this centre frequency is longer than the window")
    time = np.linspace(0.0, WINDOW, POINTS)
    found = {mode: wavelet.l2_error(time, model.impulse(mode, time), mode, fc) for mode in wavelet.MODES}
    return model, fc, margin, found


def shape_distance(first, second):
    """Normalised L2 distance between two responses, the second shifted to the best whole-sample delay."""
    correlation = np.correlate(first, second, mode="full")
    shift = int(np.argmax(correlation)) - (len(second) - 1)
    if shift >= 0:
        moved = np.concatenate([np.zeros(shift), second])[:len(first)]
    else:
        moved = np.concatenate([second[-shift:], np.zeros(-shift)])[:len(first)]
    return 100.0 * float(np.linalg.norm(first / np.linalg.norm(first) - moved / np.linalg.norm(moved)))


def test_mode(coefficients, corner):
    """The test-mode filter's energy share in the last tenth of the capture, its shape error and peak margin."""
    model, fc, margin = circuit(time_constants(coefficients), corner, test=True)
    time = np.linspace(0.0, TEST_PERIODS / fc, POINTS)
    response = model.impulse("marr", time)
    energy = np.cumsum(response ** 2)
    tail = 1.0 - energy[int(0.9 * (POINTS - 1))] / energy[-1]
    ideal_time = time * fc / centre_frequency(coefficients)
    ideal = wavelet.impulse(wavelet.numerator("marr", coefficients), wavelet.denominator(coefficients), ideal_time)
    return float(tail), shape_distance(response, ideal), margin


def slowest_test_corner():
    return max(CORNERS, key=lambda name: CORNERS[name].test_phase_deg)


def test_ratio(taus, corner):
    """Test-mode over normal-mode Marr f_c: the filter's own shift between the modes times the OTA's and the bias array's gm ratios."""
    _, normal, _ = circuit(taus, corner)
    _, test, _ = circuit(taus, corner, test=True)
    return test / normal * corner.test_gm_ratio * corner.test_bias_ratio


def ratio_spread(ratios):
    """Largest move of the test-mode ratio from its typical value, in percent."""
    return max(100.0 * abs(value / ratios[NOMINAL] - 1.0) for value in ratios.values())


# ------------------------------------------------------------------------------
# search
# ------------------------------------------------------------------------------
def evaluate(coefficients):
    """Every figure that the search weighs, by corner."""
    nominal = CORNERS[NOMINAL]
    model, fc, margin, found = errors(coefficients, nominal)
    figures = {"model": model, "fc": fc, "margin": margin,
               "l2": {NOMINAL: {mode: value[0] for mode, value in found.items()}},
               "delays": {mode: value[1] for mode, value in found.items()},
               "sensitivities": circuit_sensitivities(model, fc)}
    for name, corner in CORNERS.items():
        if name != NOMINAL:
            figures["l2"][name] = {mode: value[0] for mode, value in errors(coefficients, corner)[3].items()}
    figures["test"] = test_mode(coefficients, CORNERS[slowest_test_corner()])
    taus = time_constants(coefficients)
    figures["ratios"] = {name: test_ratio(taus, corner) for name, corner in CORNERS.items()}
    return figures


def cost(figures):
    spread = float(np.sqrt(np.sum(figures["sensitivities"] ** 2)))
    total = spread + MARGIN_WEIGHT * max(0.0, PEAK_MARGIN_DB - figures["margin"])
    for name, found in figures["l2"].items():
        extra = 0.0 if name == NOMINAL else CORNER_MARGIN_PCT
        total += CAP_WEIGHT * (max(0.0, found["marr"] - MARR_CAP_PCT - extra)
                               + max(0.0, found["gauss"] - GAUSS_CAP_PCT - extra))
    tail, shape, test_margin = figures["test"]
    total += MARGIN_WEIGHT * max(0.0, PEAK_MARGIN_DB - test_margin)
    total += TEST_WEIGHT * (100.0 * max(0.0, tail - TEST_TAIL_SHARE) + max(0.0, shape - TEST_SHAPE_PCT) / 5.0)
    if RATIO_WEIGHT:
        total += RATIO_WEIGHT * max(0.0, ratio_spread(figures["ratios"]) - RATIO_CAP_PCT)
    return total


def objective(parameters):
    try:
        return cost(evaluate(coefficients_from_poles(parameters)))
    except ValueError:
        return 400.0


def search(generations=GENERATIONS, seed=SEED, polish=3000):
    result = optimize.differential_evolution(objective, BOUNDS, seed=seed, maxiter=generations,
                                             popsize=POPULATION, tol=1e-8, polish=False, workers=1,
                                             updating="immediate", init="sobol")
    polished = optimize.minimize(objective, result.x, method="Nelder-Mead",
                                 options={"maxiter": polish, "xatol": 1e-6, "fatol": 1e-6})
    return polished.x if polished.fun <= result.fun else result.x


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------
def report(parameters):
    coefficients = coefficients_from_poles(parameters)
    figures = evaluate(coefficients)
    spread = figures["sensitivities"]
    _, ideal = errors_ideal(coefficients)
    tail, shape, test_margin = figures["test"]
    nominal = figures["l2"][NOMINAL]
    return {
        "generated": "written by make fit (python3 -m golif.fit); do not edit by hand",
        "seed": SEED,
        "generations": GENERATIONS,
        "corners": {name: vars(corner) for name, corner in CORNERS.items()},
        "pole_ratio": CORNERS[NOMINAL].pole_ratio(),
        "poles": [[float(parameters[2 * index]), float(parameters[2 * index + 1])] for index in range(3)]
                 + [[float(parameters[6]), 0.0]],
        "coefficients": [float(value) for value in coefficients],
        "taus": [float(value) for value in time_constants(coefficients)],
        "fc_normalised": figures["fc"],
        "fc_ideal_normalised": centre_frequency(coefficients),
        "delay_marr": figures["delays"]["marr"],
        "delay_gauss": figures["delays"]["gauss"],
        "l2_marr_pct": nominal["marr"],
        "l2_gauss_pct": nominal["gauss"],
        "l2_by_corner_pct": figures["l2"],
        "l2_marr_ideal_pct": ideal["marr"][0],
        "l2_gauss_ideal_pct": ideal["gauss"][0],
        "peak_margin_db": figures["margin"],
        "jump_at_step": jumps(figures["model"], figures["fc"]),
        "sensitivities": [float(value) for value in spread],
        "sensitivity_rss": float(np.sqrt(np.sum(spread ** 2))),
        "test_corner": slowest_test_corner(),
        "test_pole_ratio": CORNERS[slowest_test_corner()].pole_ratio(test=True),
        "test_tail_share": tail,
        "test_shape_pct": shape,
        "test_peak_margin_db": test_margin,
        "test_ratio_by_corner": figures["ratios"],
        "test_ratio_spread_pct": ratio_spread(figures["ratios"]),
        "cost": cost(figures),
    }


def show(result):
    print(f"excess pole        f_p/f_c {result['pole_ratio']:.1f} at {NOMINAL}")
    for name, found in result["l2_by_corner_pct"].items():
        print(f"L2 error {name:<9} Marr {found['marr']:6.2f} %, Gaussian {found['gauss']:6.2f} %")
    print(f"ideal integrators  Marr {result['l2_marr_ideal_pct']:6.2f} %, Gaussian {result['l2_gauss_ideal_pct']:6.2f} %")
    print(f"Marr f_c at a = 1  {result['fc_normalised']:.5f}   delay {result['delay_marr']:.3f}")
    print(f"peak margin        {result['peak_margin_db']:.2f} dB, largest move for one cell at "
          f"+-{100 * ROBUST_STEP:.0f}%: {100 * result['jump_at_step']:.2f} %")
    print("S_j                " + " ".join(f"{value:+.2f}" for value in result["sensitivities"]))
    print(f"RSS of S_j         {result['sensitivity_rss']:.2f}")
    print(f"test mode          {result['test_corner']}, f_p/f_c {result['test_pole_ratio']:.1f}, energy in the "
          f"last tenth {100 * result['test_tail_share']:.2f} %, shape error {result['test_shape_pct']:.1f} %, "
          f"peak margin {result['test_peak_margin_db']:.2f} dB")
    print("test-mode ratio    " + ", ".join(f"{name} {value:.3f}" for name, value in result["test_ratio_by_corner"].items())
          + f", spread {result['test_ratio_spread_pct']:.2f} %")
    print("tau_j              " + " ".join(f"{value:.5g}" for value in result["taus"]))


def main():
    global RATIO_WEIGHT, RATIO_CAP_PCT
    parser = argparse.ArgumentParser(description="fit the Golif wavelet base")
    parser.add_argument("--out", default="golif/coefficients.json")
    parser.add_argument("--generations", type=int, default=GENERATIONS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--ratio-weight", type=float, default=RATIO_WEIGHT)
    parser.add_argument("--ratio-cap", type=float, default=RATIO_CAP_PCT, help="percent")
    arguments = parser.parse_args()
    RATIO_WEIGHT, RATIO_CAP_PCT = arguments.ratio_weight, arguments.ratio_cap
    result = report(search(arguments.generations, seed=arguments.seed))
    result["generations"] = arguments.generations
    result["seed"] = arguments.seed
    result["ratio_weight"] = RATIO_WEIGHT
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(json.dumps(result, indent=2) + "\n")
    show(result)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
