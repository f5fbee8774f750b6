# ------------------------------------------------------------------------------
# caps.py: integrating capacitors from the fit and the OTA's gm
# ------------------------------------------------------------------------------
import argparse
import json
import math
from pathlib import Path

CAP_AREA_F_PER_UM2 = 1.5e-15
CAP_EDGE_F_PER_UM = 40e-18


def side_for(capacitance):
    """Side (um) of a square cap_cmim of the given typical capacitance."""
    a, b, c = CAP_AREA_F_PER_UM2, 4.0 * CAP_EDGE_F_PER_UM, -capacitance
    return (-b + math.sqrt(b * b - 4.0 * a * c)) / (2.0 * a)


def capacitors(coefficients_path, gm_s, fc_hz):
    base = json.loads(Path(coefficients_path).read_text())
    time_scale = base["fc_normalised"] / fc_hz
    rows = []
    for index, tau in enumerate(base["taus"], 1):
        capacitance = gm_s * tau * time_scale
        rows.append((index, tau * time_scale, capacitance, side_for(capacitance)))
    return rows


def main():
    parser = argparse.ArgumentParser(description="integrating capacitors of the Golif filter")
    parser.add_argument("--gm-ns", type=float, required=True, help="integrator gm at typical, nS")
    parser.add_argument("--fc-hz", type=float, default=19.8)
    parser.add_argument("--coefficients", default="golif/coefficients.json")
    arguments = parser.parse_args()
    rows = capacitors(arguments.coefficients, arguments.gm_ns * 1e-9, arguments.fc_hz)
    print(f"{'cell':>4} {'tau_ms':>9} {'C_pF':>9} {'side_um':>9}")
    for index, tau, capacitance, side in rows:
        print(f"{index:>4} {tau * 1e3:9.3f} {capacitance * 1e12:9.2f} {side:9.2f}")
    total = sum(row[2] for row in rows)
    print(f"total {total * 1e12:.1f} pF, {total / CAP_AREA_F_PER_UM2 * 1e-6:.3f} mm2")


if __name__ == "__main__":
    main()
