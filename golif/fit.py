# ------------------------------------------------------------------------------
# fit.py: seventh-order denominator and delay by global search
# ------------------------------------------------------------------------------
import argparse
import json
import math
from pathlib import Path

import numpy as np
from scipy import optimize

from golif import wavelet

ORDER = 7
WINDOW = 40.0
POINTS = 2000
SENSITIVITY_WEIGHT = 0.2
SEED = 20
GENERATIONS = 300
POPULATION = 15

# pole bounds in the unit of time where a = 1 (three pairs and one real pole)
BOUNDS = [(-1.5, -0.05), (0.05, 4.0)] * 3 + [(-2.0, -0.05)]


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
    """S_j = d ln f_c / d ln g_j, with tau_j = C_j / g_j."""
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


def errors(coefficients):
    """Both modes' L2 errors (percent) with the wavelet scaled to this base's own Marr f_c."""
    fc = centre_frequency(coefficients)
    time = np.linspace(0.0, WINDOW, POINTS)
    den = wavelet.denominator(coefficients)
    found = {}
    for mode in wavelet.MODES:
        response = wavelet.impulse(wavelet.numerator(mode, coefficients), den, time)
        found[mode] = wavelet.l2_error(time, response, mode, fc)
    return fc, found


def objective(parameters):
    coefficients = coefficients_from_poles(parameters)
    try:
        _, found = errors(coefficients)
        spread = float(np.sqrt(np.sum(sensitivities(coefficients) ** 2)))
    except ValueError:
        return 400.0
    _, largest = wavelet.worst({mode: value[0] for mode, value in found.items()})
    return largest + SENSITIVITY_WEIGHT * spread


def search(generations=GENERATIONS, seed=SEED, polish=4000):
    result = optimize.differential_evolution(objective, BOUNDS, seed=seed, maxiter=generations,
                                             popsize=POPULATION, tol=1e-8, polish=False, workers=1,
                                             updating="immediate", init="sobol")
    polished = optimize.minimize(objective, result.x, method="Nelder-Mead",
                                 options={"maxiter": polish, "xatol": 1e-6, "fatol": 1e-6})
    return polished.x if polished.fun <= result.fun else result.x


def report(parameters):
    coefficients = coefficients_from_poles(parameters)
    fc, found = errors(coefficients)
    spread = sensitivities(coefficients)
    return {
        "generated": "written by make fit (python3 -m golif.fit); do not edit by hand",
        "seed": SEED,
        "generations": GENERATIONS,
        "sensitivity_weight": SENSITIVITY_WEIGHT,
        "poles": [[float(parameters[2 * index]), float(parameters[2 * index + 1])] for index in range(3)]
                 + [[float(parameters[6]), 0.0]],
        "coefficients": [float(value) for value in coefficients],
        "taus": [float(value) for value in time_constants(coefficients)],
        "fc_normalised": fc,
        "delay_marr": found["marr"][1],
        "delay_gauss": found["gauss"][1],
        "l2_marr_pct": found["marr"][0],
        "l2_gauss_pct": found["gauss"][0],
        "sensitivities": [float(value) for value in spread],
        "sensitivity_rss": float(np.sqrt(np.sum(spread ** 2))),
    }


def show(result):
    print(f"Marr L2 error      {result['l2_marr_pct']:6.2f} %")
    print(f"Gaussian L2 error  {result['l2_gauss_pct']:6.2f} %")
    print(f"Marr f_c at a = 1  {result['fc_normalised']:.5f}   delay {result['delay_marr']:.3f}")
    print("S_j                " + " ".join(f"{value:+.2f}" for value in result["sensitivities"]))
    print(f"RSS of S_j         {result['sensitivity_rss']:.2f}")
    print("B_k                " + " ".join(f"{value:.5g}" for value in result["coefficients"][1:]))


def main():
    parser = argparse.ArgumentParser(description="fit the Golif wavelet base")
    parser.add_argument("--out", default="golif/coefficients.json")
    parser.add_argument("--generations", type=int, default=GENERATIONS)
    arguments = parser.parse_args()
    result = report(search(arguments.generations))
    result["generations"] = arguments.generations
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(json.dumps(result, indent=2) + "\n")
    show(result)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
