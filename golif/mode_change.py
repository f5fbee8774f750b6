# ------------------------------------------------------------------------------
# mode_change.py: output settling and valid_o at mode changes
# ------------------------------------------------------------------------------
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from golif import measure, post, spice, wavelet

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

# ------------------------------------------------------------------------------
# change bench timing
# ------------------------------------------------------------------------------
# The beat repeats from 0.9 s of ecg_beat.csv with its own RR of 1.0 s, so its
# P wave peaks near 0.15 s and its T wave near 0.6 s. Gaussian to Marr falls on
# the P wave and Marr to Gaussian on the T wave.
RTL = ROOT / "rtl" / "golif_ctrl.sv"
WRAPPER = ROOT / "bench" / "golif_ctrl_cosim.sv"
BEAT_FROM_S = 0.9
BEAT_PERIOD_S = 1.0
FIRST_REQUEST_S = 0.15
AFTER_VALID_S = 0.1
RESET_S = 50e-6
HANDOFF_S = 2e-3
LOGIC_EDGE_S = 20e-9
CHANGE_STEP = "0.5m"
COSIM_DELAY = "0.5m"
SETTLED_HOLD_S = 0.05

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
    parts = [title, *spice.filter_levels(header, netlist),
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
# control logic
# ------------------------------------------------------------------------------
def rtl_parameter(name, text=None):
    """A whole-number parameter of the control logic, as its source states it."""
    text = RTL.read_text() if text is None else text
    found = re.findall(rf"(?m)^\s*parameter\s+int\s+{name}\s*=\s*([\d_]+)\s*[,)]?", text)
    if len(found) != 1:
        raise ValueError(f"the control logic states {name} {len(found)} times, not once")
    return int(found[0].replace("_", ""))


def compile_logic(folder, clock_hz):
    command = ["iverilog", "-g2012", "-s", "golif_ctrl_cosim", f"-Pgolif_ctrl_cosim.CLOCK_HZ={clock_hz}",
               "-o", "golif_ctrl.vvp", str(WRAPPER), str(RTL)]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    except FileNotFoundError as error:
        raise RuntimeError("iverilog is not installed") from error
    (Path(folder) / "iverilog.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog exited with {done.returncode}; see iverilog.log")


def timeline(settle_ms):
    """Times of the two mode requests and the end of the record.

    Each request waits for valid_o and then AFTER_VALID_S more. The times are rounded to 1 us, because
    the deck prints them that way and a record must not end a rounding error short of its window."""
    wait = settle_ms * 1e-3 + AFTER_VALID_S
    requests = {"gauss_to_marr": FIRST_REQUEST_S, "marr_to_gauss": round(FIRST_REQUEST_S + wait, 6)}
    return requests, round(requests["marr_to_gauss"] + wait, 6)


def beat_source(end, cases=post.CASES):
    """The ECG beat from BEAT_FROM_S of ecg_beat.csv, repeated every BEAT_PERIOD_S, as a PWL source on VCM."""
    data = np.loadtxt(cases / "ecg_beat.csv")
    step = float(np.median(np.diff(data[:, 0])))
    time = np.arange(0.0, end + step / 2, step)
    values = np.interp(BEAT_FROM_S + np.mod(time, BEAT_PERIOD_S), data[:, 0], data[:, 1])
    lines = ["vecg vin_source vcm_ref dc 0 pwl("]
    lines += [f"+ {point:.4f} {value:.6e}" for point, value in zip(time, values)]
    lines.append("+ )")
    return "\n".join(lines)


def logic_drivers():
    """Selects and tm from the bridges, after the fixture's own drivers have held the starting state.

    The operating point is taken while the logic is still in reset with both selects low, so the fixture's
    drivers hold the starting mode until HANDOFF_S, by when the logic has raised the same select."""
    drivers = {}
    for name, node, parameter in zip(DRIVERS, ("sel_g_drive", "sel_m_drive", "tm_drive"), ("sel_g", "sel_m", "tm")):
        drivers[name] = f"{name} {node} 0 v = time < {HANDOFF_S:g} ? {{{parameter}}}*v(vdd) : v({parameter}_logic)"
    return drivers


def held_drivers():
    """Selects and tm as constant sources at VDD.

    With the fixture's own B-source drivers, Newton failed on the Marr operating point at fast_hot and the
    pseudo-transient that followed took ten minutes; constant sources converge at once."""
    drivers = {}
    for name, node, parameter in zip(DRIVERS, ("sel_g_drive", "sel_m_drive", "tm_drive"), ("sel_g", "sel_m", "tm")):
        drivers[name] = f"v{name[1:]} {node} 0 {{{parameter}*vdd}}"
    return drivers


def logic_lines(requests):
    first, second = requests["gauss_to_marr"], requests["marr_to_gauss"]
    edge = LOGIC_EDGE_S
    return [
        "* control logic",
        f"vreset reset_n 0 pwl(0 0 {RESET_S:.9g} 0 {RESET_S + edge:.9g} {{vdd}})",
        f"vmode  mode    0 pwl(0 0 {first:.9g} 0 {first + edge:.9g} {{vdd}} {second:.9g} {{vdd}} {second + edge:.9g} 0)",
        "vtest  test    0 0",
        "ainputs [reset_n mode test] [reset_d mode_d test_d] logic_inputs",
        "alogic  [reset_d mode_d test_d] [sel_g_d sel_m_d tm_d valid_d] golif_ctrl",
        "aoutputs [sel_g_d sel_m_d tm_d valid_d] [sel_g_logic sel_m_logic tm_logic valid] logic_outputs",
        "",
        f"* The logic's outputs reach the bridges {COSIM_DELAY}s after its clock edge, as long as the longest time",
        "* step, so that d_cosim never cuts a step short. A cut step made ngspice step back past Icarus' time.",
        ".model logic_inputs  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)",
        f".model golif_ctrl    d_cosim(simulation=\"ivlng\" sim_args=[\"golif_ctrl.vvp\"] delay={COSIM_DELAY})",
        f".model logic_outputs dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={edge:g} t_fall={edge:g})",
    ]


def change_decks(header, netlist, settle_ms):
    """The deck with the logic, and the deck of the beat held in Marr and in Gaussian mode.

    The held runs need a deck of their own, because ngspice hangs when a circuit that holds d_cosim is
    reset for a second analysis."""
    requests, end = timeline(settle_ms)
    tran = f"tran {CHANGE_STEP} {{}} 0 {CHANGE_STEP}"
    source = beat_source(end)
    logic = deck("Golif mode_change: tap changes under the control logic, with an ECG beat", header, netlist,
                 fixture(logic_drivers()),
                 [".param sel_g=1 sel_m=0 tm=0 vdd_start={vdd}", source, *logic_lines(requests)],
                 ["* XSPICE drops trtol to 1 when the deck holds an A device, which multiplies the filter's",
                  "* time points. The default of 7, which every other bench uses, is put back.",
                  "set xtrtol=7",
                  "save v(vout) v(sel_g) v(sel_m) v(tm) v(valid)", tran.format(f"{end:g}"),
                  "wrdata change.txt v(vout) v(sel_g) v(sel_m) v(tm) v(valid)"])

    marr_end = requests["marr_to_gauss"]
    reference = deck("Golif mode_change: the same beat held in Marr and in Gaussian mode", header, netlist,
                     fixture(held_drivers()),
                     [".param sel_g=0 sel_m=1 tm=0 vdd_start={vdd}", source],
                     ["save v(vout)", tran.format(f"{marr_end:g}"), "wrdata held_marr.txt v(vout)",
                      "alterparam sel_g=1", "alterparam sel_m=0", "reset", tran.format(f"{end:g}"),
                      "wrdata held_gauss.txt v(vout)"])
    return logic, reference, requests, end


def settle_against(time, vout, held, change, until, tolerance=TOLERANCE_V, hold=SETTLED_HOLD_S):
    """Time from `change` until VOUT stays within `tolerance` of the held run, up to `until`.

    The band must hold for at least `hold` before `until`, or the settling is not shown."""
    time, vout = wavelet.checked_trace(time, vout, 3)
    if not time[0] <= change < until - hold <= time[-1]:
        raise ValueError(f"the record from {time[0]} to {time[-1]} s does not hold {change} to {until} s")
    error = np.abs(vout - held)
    keep = (time >= change) & (time <= until)
    outside = np.flatnonzero(keep & (error > tolerance))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if time[last] > until - hold:
        raise ValueError(f"VOUT is still {1e3 * error[last]:.3g} mV from the held run at {time[last]:.4g} s")
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - change)


def largest_difference(time, vout, held, start, stop):
    keep = (time >= start) & (time <= stop)
    if not np.any(keep):
        raise ValueError(f"no time point between {start} and {stop} s")
    return float(np.max(np.abs(vout[keep] - held[keep])))


def edge_time(time, signal, after, threshold, rising=True):
    """Time of the last point before `signal` first crosses `threshold` after `after`, or None.

    A bridge's 20 ns ramp starts on a time point, so that point marks the edge more closely than a
    line drawn to the next point, which can lie tens of us later."""
    high = signal > threshold if rising else signal < threshold
    crossing = np.flatnonzero(~high[:-1] & high[1:] & (time[:-1] >= after))
    return None if len(crossing) == 0 else float(time[crossing[0]])


def select_gap(time, falling, rising, change, until, threshold):
    """Time from the edge of the falling select to that of the rising one, both after `change`."""
    fall = edge_time(time, falling, change, threshold, rising=False)
    rise = edge_time(time, rising, change, threshold)
    if fall is None or rise is None or max(fall, rise) > until:
        raise ValueError(f"the selects did not swap between {change} and {until} s")
    return rise - fall


def held_on(time, name, folder):
    """The held run's VOUT on the logic run's time points."""
    held_time, (held,) = measure.read_columns(folder / name, 1)
    held_time, held = wavelet.checked_trace(held_time, held, 3)
    if held_time[0] > time[0] or held_time[-1] < time[-1]:
        raise ValueError(f"{name} runs from {held_time[0]} to {held_time[-1]} s, short of {time[0]} to {time[-1]} s")
    return np.interp(time, held_time, held)


def change_figures(folder, requests, end):
    time, (vout, sel_g, sel_m, tm, valid) = measure.read_columns(folder / "change.txt", 5)
    time, vout = wavelet.checked_trace(time, vout, 3)
    threshold = max(np.max(sel_g), np.max(sel_m)) / 2
    if threshold < 0.4:
        raise ValueError("neither select rose during the run")
    if np.max(tm) > threshold:
        raise ValueError("tm rose during the run")

    first, second = requests["gauss_to_marr"], requests["marr_to_gauss"]
    marr = time <= second
    held = {"gauss_to_marr": (time[marr], vout[marr], held_on(time[marr], "held_marr.txt", folder)),
            "marr_to_gauss": (time, vout, held_on(time, "held_gauss.txt", folder))}
    start = largest_difference(time, vout, held["marr_to_gauss"][2], HANDOFF_S, first)
    if start > TOLERANCE_V / 2:
        raise ValueError(f"VOUT leaves the held Gaussian run by {1e3 * start:.3g} mV before the first change")
    figures = {"start_error_mv": 1e3 * start}

    windows = {"gauss_to_marr": (first, second, sel_g, sel_m), "marr_to_gauss": (second, end, sel_m, sel_g)}
    settle, valid_s = {}, {}
    for name, (change, until, falling, rising) in windows.items():
        run_time, run_vout, run_held = held[name]
        settle[name] = settle_against(run_time, run_vout, run_held, change, until)
        valid_s[name] = valid_delay(time, valid, change, until, threshold)
        figures[f"{name}_step_mv"] = 1e3 * largest_difference(run_time, run_vout, run_held, change, until)
        figures[f"{name}_settle_ms"] = 1e3 * settle[name]
        figures[f"{name}_valid_ms"] = 1e3 * valid_s[name]
        figures[f"{name}_margin_ms"] = 1e3 * (valid_s[name] - settle[name])
        figures[f"{name}_gap_us"] = 1e6 * select_gap(time, falling, rising, change, until, threshold)
    figures["margin_ms"] = 1e3 * worst_margin(valid_s, settle)[1]
    return figures


# ------------------------------------------------------------------------------
# benches
# ------------------------------------------------------------------------------
def settle_bench():
    folder, header, netlist = spice.command_bench()
    powerup, changes = settle_decks(header, netlist)
    spice.run(powerup, folder, "powerup", own_init=False)
    spice.run(changes, folder, "changes", own_init=False)
    return settle_figures(folder)


def change_bench():
    folder, header, netlist = spice.command_bench()
    clock_hz = rtl_parameter("CLOCK_MAX_HZ")
    settle_ms = rtl_parameter("SETTLE_MS")
    logic, reference, requests, end = change_decks(header, netlist, settle_ms)
    compile_logic(folder, clock_hz)
    spice.run(logic, folder, "change", own_init=False)
    spice.run(reference, folder, "held", own_init=False)
    figures = change_figures(folder, requests, end)
    figures["clock_hz"] = clock_hz
    figures["settle_count_ms"] = settle_ms
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the Golif mode-change benches")
    parser.add_argument("bench", choices=["settle", "change"])
    arguments = parser.parse_args(argv)
    try:
        figures = settle_bench() if arguments.bench == "settle" else change_bench()
    except (RuntimeError, ValueError) as error:
        print(f"error: {arguments.bench}: {error}")
        return 1
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
