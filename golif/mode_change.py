# ------------------------------------------------------------------------------
# mode_change.py: output settling and valid_o at mode changes
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from golif import bench_tm, measure, spice, wavelet

ROOT = Path(__file__).resolve().parent.parent
TOLERANCE_V = 1e-3
SETTLED_WINDOW_S = 0.2
DRIVERS = ("bselg", "bselm", "btm")

# ------------------------------------------------------------------------------
# settle bench timing
# ------------------------------------------------------------------------------
POWERUP_S = 1.5
CHANGE_S = 20e-3
CHANGE_RECORD_S = 1.0
GAP_S = 100e-6
EDGE_S = 10e-9
SETTLE_STEP = "0.5m"

# The three changes of the settle bench: the state before and after (sel_g, sel_m, tm)
CHANGES = {
    "gauss_to_marr": ((1, 0, 0), (0, 1, 0)),
    "marr_to_gauss": ((0, 1, 0), (1, 0, 0)),
    "test_exit":     ((0, 1, 1), (0, 1, 0)),
}


# ------------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------------
def settled_level(time, vout, window=SETTLED_WINDOW_S, tolerance=TOLERANCE_V):
    """Mean of VOUT over the last `window` of the record, which must hold still.

    The means of the window's two halves may differ by a quarter of the tolerance."""
    time, vout = wavelet.checked_trace(time, vout, 3)
    end = time[-1]
    early = measure.settled_mean(time, vout, end - window, end - window / 2)
    late = measure.settled_mean(time, vout, end - window / 2, end)
    if abs(late - early) > tolerance / 4:
        raise ValueError(f"VOUT still drifts by {1e3 * (late - early):.3g} mV over the last {window} s")
    return measure.settled_mean(time, vout, end - window, end)


def settle_time(time, vout, change, tolerance=TOLERANCE_V, window=SETTLED_WINDOW_S):
    """Time from `change` until VOUT stays within `tolerance` of its settled level.

    The settled level is the mean over the last `window` of the record, so the
    output must be back in the band before that window starts."""
    time, vout = wavelet.checked_trace(time, vout, 3)
    if not time[0] <= change < time[-1] - 2 * window:
        raise ValueError(f"the record from {time[0]} to {time[-1]} s is too short for a change at {change} s")
    level = settled_level(time, vout, window, tolerance)
    error = np.abs(vout - level)
    outside = np.flatnonzero((error > tolerance) & (time >= change))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= time[-1] - window:
        raise ValueError(f"VOUT is still {1e3 * error[last]:.3g} mV from its settled level at {time[last]:.4g} s")
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - change)


def step(time, vout, change, until):
    """Largest excursion of VOUT from its level at `change`, up to `until`."""
    time, vout = wavelet.checked_trace(time, vout, 3)
    if not time[0] < change < until <= time[-1]:
        raise ValueError(f"the record from {time[0]} to {time[-1]} s does not hold {change} to {until} s")
    before = np.interp(change, time, vout)
    keep = (time >= change) & (time <= until)
    return float(np.max(np.abs(vout[keep] - before)))


def rise_time(time, signal, after, threshold):
    """First time after `after` that `signal` rises through `threshold`, or None if it never does."""
    time, signal = wavelet.checked_trace(time, signal, 3)
    high = signal > threshold
    rising = np.flatnonzero(~high[:-1] & high[1:] & (time[1:] > after))
    if len(rising) == 0:
        return None
    index = rising[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return float(max(time[index] + fraction * (time[index + 1] - time[index]), after))


def valid_delay(time, valid, change, until, threshold):
    """Time from `change` until valid_o rises, zero if valid_o never fell before `until`."""
    time, valid = wavelet.checked_trace(time, valid, 3)
    if not time[0] < change < until <= time[-1]:
        raise ValueError(f"the record from {time[0]} to {time[-1]} s does not hold {change} to {until} s")
    keep = (time >= change) & (time <= until)
    if np.all(valid[keep] > threshold):
        return 0.0
    rise = rise_time(time, valid, change, threshold)
    if rise is None or rise > until:
        raise ValueError(f"valid_o did not rise between {change} and {until} s")
    return rise - change


def worst_margin(valid_s, settle_s):
    """The change with the smallest valid_o time less settling time, and that margin."""
    if set(valid_s) != set(settle_s):
        raise ValueError("valid and settling times must name the same changes")
    margins = {name: valid_s[name] - settle_s[name] for name in valid_s}
    return measure.smallest(margins)


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
def fixture(drivers):
    """The filter fixture with its three logic drivers replaced by `drivers` (name to lines).

    The fixture's 1 kOhm output resistors stay, so the new drivers see the same load."""
    text = (ROOT / "bench" / "filter_fixture.spice").read_text()
    if set(drivers) != set(DRIVERS):
        raise ValueError(f"the drivers must be {', '.join(DRIVERS)}")
    for name, lines in drivers.items():
        text, count = re.subn(rf"(?m)^{name}\s.*$", lambda match: lines, text)
        if count != 1:
            raise ValueError(f"the filter fixture holds {count} lines for {name}, not one")
    return text


def deck(title, header, netlist, fixture_text, lines, control):
    parts = [title, f".include {header}", f".include {netlist}",
             bench_tm.without_includes(ROOT / "netlist" / "golif_buf.spice"),
             bench_tm.without_includes(ROOT / "netlist" / "golif_filter.spice"),
             *lines, fixture_text,
             ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(parts) + "\n"


def pwl_drivers():
    """Selects and tm as PWL sources at the fixture's VDD, from one state to the next.

    A line that falls does so at the change, one that rises after the break-before-make gap."""
    drivers = {}
    for name, node, parameter in zip(DRIVERS, ("sel_g_drive", "sel_m_drive", "tm_drive"), ("sel_g", "sel_m", "tm")):
        edge = f"{{{parameter} > {parameter}_to ? {CHANGE_S} : {CHANGE_S + GAP_S}}}"
        drivers[name] = (f".param {name}_edge={edge}\n"
                         f"v{name[1:]} {node} 0 pwl(0 {{{parameter}*vdd}} {{{name}_edge}} {{{parameter}*vdd}} "
                         f"{{{name}_edge + {EDGE_S}}} {{{parameter}_to*vdd}})")
    return drivers


def state_lines(before, after):
    (sel_g, sel_m, tm), (sel_g_to, sel_m_to, tm_to) = before, after
    return [f"alterparam sel_g={sel_g}", f"alterparam sel_m={sel_m}", f"alterparam tm={tm}",
            f"alterparam sel_g_to={sel_g_to}", f"alterparam sel_m_to={sel_m_to}", f"alterparam tm_to={tm_to}"]


def settle_decks(header, netlist):
    """The power-up deck on the fixture's own drivers, and the deck of the three changes."""
    signal = "vsignal vin_source vcm_ref dc 0"
    tran = f"tran {SETTLE_STEP} {POWERUP_S} 0 {SETTLE_STEP}"
    powerup = deck("Golif mode_settle: output settling after power-up", header, netlist,
                   (ROOT / "bench" / "filter_fixture.spice").read_text(),
                   [".param sel_g=0 sel_m=1 tm=0 vdd_start=0", signal],
                   ["save v(vout)", tran, "wrdata powerup_marr.txt v(vout)",
                    "alterparam sel_g=1", "alterparam sel_m=0", "reset", tran, "wrdata powerup_gauss.txt v(vout)"])

    control = ["save v(vout)"]
    for name, (before, after) in CHANGES.items():
        control += state_lines(before, after) + ["reset", f"tran {SETTLE_STEP} {CHANGE_RECORD_S} 0 {SETTLE_STEP}",
                                                 f"wrdata {name}.txt v(vout)"]
    changes = deck("Golif mode_settle: output settling after tap changes and test-mode exit", header, netlist,
                   fixture(pwl_drivers()),
                   [".param sel_g=1 sel_m=0 tm=0 sel_g_to=0 sel_m_to=1 tm_to=0 vdd_start={vdd}", signal], control)
    return powerup, changes


def settle_figures(folder):
    figures = {}
    levels = {}
    for mode in wavelet.MODES:
        time, (vout,) = measure.read_columns(folder / f"powerup_{mode}.txt", 1)
        figures[f"powerup_{mode}_settle_ms"] = 1e3 * settle_time(time, vout, 0.0)
        levels[mode] = settled_level(time, vout)
    figures["powerup_settle_ms"] = wavelet.worst({mode: figures[f"powerup_{mode}_settle_ms"]
                                                  for mode in wavelet.MODES})[1]

    starts = {}
    for name in CHANGES:
        time, (vout,) = measure.read_columns(folder / f"{name}.txt", 1)
        figures[f"{name}_settle_ms"] = 1e3 * settle_time(time, vout, CHANGE_S)
        figures[f"{name}_step_mv"] = 1e3 * step(time, vout, CHANGE_S, time[-1])
        starts[name] = vout[0]
    events = ["powerup", *CHANGES]
    figures["settle_ms"] = wavelet.worst({name: figures[f"{name}_settle_ms"] for name in events})[1]

    # operating points of the changes against the power-up's settled levels
    figures["op_error_mv"] = 1e3 * max(abs(starts["gauss_to_marr"] - levels["gauss"]),
                                       abs(starts["marr_to_gauss"] - levels["marr"]))
    return figures


# ------------------------------------------------------------------------------
# benches
# ------------------------------------------------------------------------------
def settle_bench():
    folder, header, netlist = bench_tm.environment()
    powerup, changes = settle_decks(header, netlist)
    spice.run(powerup, folder, "powerup", own_init=False)
    spice.run(changes, folder, "changes", own_init=False)
    return settle_figures(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the Golif mode-change benches")
    parser.add_argument("bench", choices=["settle"])
    arguments = parser.parse_args(argv)
    try:
        figures = settle_bench()
    except (RuntimeError, ValueError) as error:
        print(f"error: {arguments.bench}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
