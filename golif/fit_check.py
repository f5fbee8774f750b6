# ------------------------------------------------------------------------------
# fit_check.py: a fresh fit against the committed coefficients
# ------------------------------------------------------------------------------
import json
import sys

import numpy as np

from golif import fit

TOLERANCE_PCT = 0.3


def main(committed_path, fresh_path):
    committed = json.loads(open(committed_path).read())
    fresh = json.loads(open(fresh_path).read())
    parameters = [value for pole in committed["poles"][:3] for value in pole] + [committed["poles"][3][0]]
    again = fit.report(np.array(parameters))
    problems = []
    for key in ("l2_marr_pct", "l2_gauss_pct", "sensitivity_rss"):
        if abs(again[key] - committed[key]) > 1e-6 * max(1.0, abs(committed[key])):
            problems.append(f"{key}: the committed poles give {again[key]:.6f}, the file says {committed[key]:.6f}")
    worst_committed = max(committed["l2_marr_pct"], committed["l2_gauss_pct"])
    worst_fresh = max(fresh["l2_marr_pct"], fresh["l2_gauss_pct"])
    print(f"committed fit: worse mode {worst_committed:.3f}%, fresh fit: {worst_fresh:.3f}%")
    if worst_fresh > worst_committed + TOLERANCE_PCT:
        problems.append(f"the fresh fit reaches {worst_fresh:.3f}%, worse than the committed {worst_committed:.3f}%")
    for problem in problems:
        print(f"fit check: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m golif.fit_check COMMITTED FRESH")
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
