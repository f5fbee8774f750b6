# ------------------------------------------------------------------------------
# fit_check.py: a fresh fit against the committed coefficients
# ------------------------------------------------------------------------------
import json
import sys

import numpy as np

from golif import fit

TOLERANCE = 0.05
KEYS = ("l2_marr_pct", "l2_gauss_pct", "sensitivity_rss", "fc_normalised", "cost")


def load(path):
    try:
        data = json.loads(open(path).read())
        poles = data["poles"]
        parameters = [value for pole in poles[:3] for value in pole] + [poles[3][0]]
        if len(parameters) != 7 or not all(isinstance(value, (int, float)) for value in parameters):
            raise ValueError("the poles are not three pairs and one real pole")
        for key in KEYS:
            float(data[key])
    except (OSError, ValueError, KeyError, IndexError, TypeError) as error:
        raise ValueError(f"{path} is not a fit result: {error}") from None
    return data, np.array(parameters, dtype=float)


def main(committed_path, fresh_path):
    try:
        committed, parameters = load(committed_path)
        fresh, _ = load(fresh_path)
    except ValueError as error:
        print(f"fit check: {error}")
        return 1
    problems = []

    # the committed file must be what its own poles give with today's corner table
    again = fit.report(parameters)
    for key in KEYS:
        if abs(again[key] - committed[key]) > 1e-6 * max(1.0, abs(committed[key])):
            problems.append(f"{key}: the committed poles give {again[key]:.6f}, the file says {committed[key]:.6f}")

    # a fresh search must not find a clearly better base
    print(f"committed fit: cost {committed['cost']:.4f} (RSS {committed['sensitivity_rss']:.3f}), "
          f"fresh fit: cost {fresh['cost']:.4f} (RSS {fresh['sensitivity_rss']:.3f})")
    if fresh["cost"] < committed["cost"] - TOLERANCE:
        problems.append(f"the fresh fit reaches cost {fresh['cost']:.4f}, better than the committed {committed['cost']:.4f}")
    if fresh["cost"] > committed["cost"] + TOLERANCE:
        problems.append(f"the fresh fit reaches cost {fresh['cost']:.4f}, worse than the committed {committed['cost']:.4f}")
    for problem in problems:
        print(f"fit check: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m golif.fit_check COMMITTED FRESH")
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
