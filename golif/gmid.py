# ------------------------------------------------------------------------------
# gmid.py: gm/ID tables of sg13_lv MOS from ngspice sweeps
# ------------------------------------------------------------------------------
import argparse
import math
from pathlib import Path

import numpy as np

from golif import spice

BOLTZMANN_Q = 8.617333262e-5
WIDTH_UM = 10.0
LENGTHS_UM = (0.5, 1.0, 2.0, 5.0, 10.0)
VDS = 0.3
COLUMNS = "length_um vgs_v id_per_square_a gm_id_per_v va_v ic"


def deck(device, corner):
    lines = [f"gm/ID sweep of sg13_{device}", *spice.model_lines(corner)]
    for index, length in enumerate(LENGTHS_UM):
        if device == "lv_nmos":
            lines.append(f"vd{index} d{index} 0 {VDS}")
            lines.append(f"xm{index} d{index} g 0 0 sg13_lv_nmos w={WIDTH_UM}u l={length}u")
        else:
            lines.append(f"vd{index} d{index} 0 {-VDS}")
            lines.append(f"xm{index} d{index} g 0 0 sg13_lv_pmos w={WIDTH_UM}u l={length}u")
    sweep = "0 0.9 0.005" if device == "lv_nmos" else "0 -0.9 -0.005"
    lines.append("vg g 0 0")
    probes = " ".join(f"abs(i(vd{index}))" for index in range(len(LENGTHS_UM)))
    lines += [".control", f"dc vg {sweep}", f"wrdata sweep.txt {probes}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def table(device, corner_name, folder):
    corner = spice.corners()[corner_name]
    spice.run(deck(device, corner), folder)
    data = np.loadtxt(Path(folder) / "sweep.txt")
    thermal = BOLTZMANN_Q * (corner["temp"] + 273.15)
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        vgs = np.abs(data[:, 2 * index])
        current = data[:, 2 * index + 1]
        gm = np.gradient(current, vgs)
        gm_id = gm / current
        slope = 1.0 / (thermal * gm_id.max())

        # EKV: gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)), so gm/ID falls to half its peak at IC = 2
        density = current * length / WIDTH_UM
        half = np.argmax((gm_id < 0.5 * gm_id.max()) & (np.arange(len(gm_id)) > np.argmax(gm_id)))
        ic = density / (density[half] / 2.0)
        early = _early_voltage(device, corner, length, folder, index)
        for point in range(len(vgs)):
            rows.append((length, vgs[point], current[point] * length / WIDTH_UM, gm_id[point], early, ic[point]))
    return np.array(rows)


def _early_voltage(device, corner, length, folder, index):
    """Early voltage at 1 nA per square, from two drain voltages."""
    sign = 1 if device == "lv_nmos" else -1
    width = WIDTH_UM
    lines = [f"Early voltage of sg13_{device}", *spice.model_lines(corner)]
    lines += [f"vd d 0 {sign * VDS}", f"vg g 0 {sign * 0.2}",
              f"xm d g 0 0 sg13_{device} w={width}u l={length}u",
              ".control", f"dc vd {sign * 0.3} {sign * 0.6} {sign * 0.3}",
              "wrdata early.txt abs(i(vd))", "quit", ".endc", ".end"]
    path = Path(folder) / f"early{index}"
    spice.run("\n".join(lines) + "\n", path)
    data = np.loadtxt(path / "early.txt")
    low, high = data[0, 1], data[-1, 1]
    return low * 0.3 / max(high - low, 1e-30)


def interpolate(rows, length_um, column, gm_id):
    """A column of the table at the given gm/ID on the weak-inversion side of the peak."""
    chosen = rows[np.isclose(rows[:, 0], length_um)]
    peak = np.argmax(chosen[:, 3])
    strong = chosen[peak:]
    order = np.argsort(strong[:, 3])
    return float(np.interp(gm_id, strong[order, 3], strong[order, COLUMNS.split().index(column)]))


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of sg13_lv MOS")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", default="typ,slow_cold,fast_hot")
    arguments = parser.parse_args()
    for corner in arguments.corners.split(","):
        for device in ("lv_nmos", "lv_pmos"):
            folder = Path(arguments.out) / corner / device
            rows = table(device, corner, folder)
            out = Path(arguments.out) / f"{corner}_{device}.csv"
            np.savetxt(out, rows, fmt="%.6g", header=COLUMNS, comments="")
            best = rows[:, 3].max()
            print(f"{corner:10s} {device}: peak gm/ID {best:.1f} /V, n {1 / (best * BOLTZMANN_Q * (spice.corners()[corner]['temp'] + 273.15)):.2f}, "
                  f"table {out}")


if __name__ == "__main__":
    main()
