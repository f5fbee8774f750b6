# ------------------------------------------------------------------------------
# bench_tm.py: test-mode prediction against the measured centre frequency
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from golif import measure, post, spice, tester

ROOT = Path(__file__).resolve().parent.parent
STEP_S = 40e-3
CAPTURE_FROM_S = STEP_S - 2e-3
CAPTURE_TO_S = STEP_S + 20e-3


def deck(title, header, netlist, mode_lines, control):
    """Header and cells from sign-off, the filter levels above them, the bench fixture."""
    parts = [title, *spice.filter_levels(header, netlist),
             *mode_lines,
             (ROOT / "bench" / "filter_fixture.spice").read_text(),
             ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(parts) + "\n"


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
    np.savetxt(folder / "tm_trace.csv", np.column_stack([time, vout]), fmt="%.9g", delimiter=",",
               header="time_s,vout_v", comments="")

    status, lines, predicted = tester.predict(folder / "tm_trace.csv")
    print("\n".join(lines))
    print(f"fc_hz = {fc:.6g}")
    if predicted is None:
        print("error: the tester could not read the simulated trace")
        return 1
    print(f"ratio = {predicted * tester.RATIO / fc:.6g}")
    print(f"error_pct = {100.0 * abs(predicted - fc) / fc:.6g}")
    print(f"signed_error_pct = {100.0 * (predicted - fc) / fc:.6g}")
    return 0


if __name__ == "__main__":
    spice.exit_with(main)
