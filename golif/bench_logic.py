# ------------------------------------------------------------------------------
# bench_logic.py: control logic testbench in Icarus Verilog
# ------------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
from pathlib import Path

from golif import spice

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/golif_ctrl.sv", "bench/logic/golif_ctrl_model.sv", "bench/logic/golif_ctrl_tb.sv"]
TOP = "golif_ctrl_tb"
FIGURES = ("failures", "unknown_outputs")
TIMEOUT_S = 600


def parse(text):
    """Counts that the testbench prints last, each exactly once as a whole number."""
    counts = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(found) != 1:
            raise ValueError(f"'{name} = N' appears {len(found)} times in the testbench output")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise ValueError(f"'{name} = {found[0]}' is not a count")
        counts[name] = int(found[0])
    return counts


def run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise RuntimeError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"{command[0]} did not finish in {TIMEOUT_S} s") from error
    output = done.stdout + done.stderr
    (folder / log).write_text(output)
    if done.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {done.returncode}; see {folder / log}")
    return done.stdout


def simulate(folder, sources=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = [str(ROOT / name) for name in (sources or SOURCES)]
    run(["iverilog", "-g2012", "-s", TOP, "-o", "golif_ctrl_tb.vvp", *paths], folder, "compile.log")
    output = run(["vvp", "-n", "golif_ctrl_tb.vvp"], folder, "simulation.log")
    if "$finish called" not in output:
        raise RuntimeError("the testbench stopped before its end")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the control logic testbench.")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    folder = options.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("give --out or run as a sign-off command bench")

    output = simulate(folder)
    counts = parse(output)
    for line in output.splitlines():
        if "$finish called" not in line:
            print(line)
    if counts["failures"] or counts["unknown_outputs"]:
        print(f"the testbench found {counts['failures']} failures and {counts['unknown_outputs']} unknown outputs")
    return 0


if __name__ == "__main__":
    spice.exit_with(main)
