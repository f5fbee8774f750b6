# ------------------------------------------------------------------------------
# bench_tm.py: test-mode prediction against the measured centre frequency
# ------------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np

from golif import measure, post, spice, tester

ROOT = Path(__file__).resolve().parent.parent
STEP_S = 40e-3
CAPTURE_FROM_S = STEP_S - 2e-3
CAPTURE_TO_S = STEP_S + 20e-3

# the capture that the tester is specified for
CAPTURE_RATE_HZ = 20e3
CAPTURE_BITS = 12
FULL_SCALE_V = 1.2
NOISE_V = 200e-6
NOISE_STREAM = 2817
SPECTRUM_LEAD_S = 0.5e-3


def deck(title, header, netlist, mode_lines, control):
    """Header and cells from sign-off, the filter levels above them, the bench fixture."""
    parts = [title, *spice.filter_levels(header, netlist),
             *mode_lines,
             (ROOT / "bench" / "filter_fixture.spice").read_text(),
             ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(parts) + "\n"


def specified_capture(time, vout, seed):
    """VOUT resampled at 20 kHz, with seeded white noise of 200 uV rms, quantised to 12 bits over 1.2 V."""
    grid = time[0] + np.arange(int(np.floor((time[-1] - time[0]) * CAPTURE_RATE_HZ + 1e-9)) + 1) / CAPTURE_RATE_HZ
    noise = np.random.default_rng([NOISE_STREAM, seed]).normal(0.0, NOISE_V, len(grid))
    step = FULL_SCALE_V / 2 ** CAPTURE_BITS
    codes = np.clip(np.round((np.interp(grid, time, vout) + noise) / step), 0, 2 ** CAPTURE_BITS - 1)
    return grid, codes * step


def sample_seed():
    """Sign-off's mismatch sample number, or 0 for a run without mismatch."""
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    if not text:
        return 0
    if not text.isdigit():
        raise ValueError(f"SIGNOFF_SEED is not a sample number: {text!r}")
    return int(text)


def write_trace(path, time, vout):
    np.savetxt(path, np.column_stack([time, vout]), fmt="%.9g", delimiter=",", header="time_s,vout_v", comments="")


def main():
    folder, header, netlist = spice.command_bench()

    # normal mode, centre frequency from AC
    normal = deck("Golif tm_predict: normal-mode centre frequency", header, netlist,
                  [".param sel_g=0 sel_m=1 tm=0 vdd_start={vdd}", "vsignal vin_source vcm_ref dc 0 ac 1"],
                  ["save v(vout)", "ac dec 200 1 1k", "let magnitude = vm(vout)", "wrdata ac_marr.txt magnitude"])
    spice.run(normal, folder, "normal", own_init=False)
    fc = post.centre_frequency(folder)

    # test mode, 10 mV step captured as a tester would
    step = f"pwl(0 0 {STEP_S} 0 {STEP_S + 10e-6} 10m)"
    test = deck("Golif tm_predict: test-mode step", header, netlist,
                [".param sel_g=0 sel_m=1 tm=1 vdd_start={vdd}", f"vsignal vin_source vcm_ref dc 0 {step}"],
                ["save v(vout)", f"tran 10u {CAPTURE_TO_S} {CAPTURE_FROM_S} 10u", "wrdata step.txt v(vout)"])
    spice.run(test, folder, "test", own_init=False)
    time, (vout,) = measure.read_columns(folder / "step.txt", 1)
    write_trace(folder / "tm_trace.csv", time, vout)

    # Spectral peak of the simulated trace from just ahead of the step. The
    # solver's wiggles of some 50 nV before it move the peak by 0.05%.
    after = time >= STEP_S - SPECTRUM_LEAD_S
    band = [factor * tester.RATIO * tester.NOMINAL_HZ for factor in tester.SEARCH_BAND]
    try:
        clean = tester.spectral_peak(time[after], vout[after], *band)
    except tester.Unreadable as error:
        raise RuntimeError(f"the simulated trace gives no spectral peak: {error}") from None

    # the tester reads the specified capture; the simulated trace is kept beside it
    write_trace(folder / "tm_capture.csv", *specified_capture(time, vout, sample_seed()))
    _, lines, predicted = tester.predict(folder / "tm_capture.csv")
    print("\n".join(lines))
    print(f"fc_hz = {fc:.6g}")
    print(f"clean_peak_hz = {clean:.6g}")
    if predicted is None:
        print("error: the tester could not read the specified capture of the simulated trace")
        return 1
    test_fc = predicted * tester.RATIO
    print(f"capture_fc_hz = {test_fc:.6g}")
    print(f"estimator_pct = {100.0 * (test_fc - clean) / clean:.6g}")
    print(f"ratio = {test_fc / fc:.6g}")
    print(f"clean_ratio = {clean / fc:.6g}")
    print(f"error_pct = {100.0 * abs(predicted - fc) / fc:.6g}")
    print(f"signed_error_pct = {100.0 * (predicted - fc) / fc:.6g}")
    return 0


if __name__ == "__main__":
    spice.exit_with(main)
