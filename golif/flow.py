# ------------------------------------------------------------------------------
# flow.py: control logic through the OpenROAD flow on IHP SG13G2
# ------------------------------------------------------------------------------
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "golif_ctrl"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FUNCTION = "sg13g2_stdcell_typ_1p20V_25C.lib"
FINAL = ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds", "6_final.v")
TIMEOUT_S = 1800


# ------------------------------------------------------------------------------
# reports
# ------------------------------------------------------------------------------
def figure(text, name):
    """The one value printed as 'name = value'."""
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
    if len(found) != 1:
        raise ValueError(f"'{name} = ...' appears {len(found)} times")
    try:
        value = float(found[0])
    except ValueError as error:
        raise ValueError(f"'{name} = {found[0]}' is not a number") from error
    if not math.isfinite(value):
        raise ValueError(f"'{name} = {found[0]}' is not a finite number")
    return value


def count(text, name):
    value = figure(text, name)
    if value < 0 or value != int(value):
        raise ValueError(f"{name} = {value} is not a count")
    return int(value)


def worst_slack(outputs):
    """Worst setup and hold slack over the corners' timing outputs, in ns."""
    if not outputs:
        raise ValueError("no corner was timed")
    setup = min(figure(text, "setup_slack_ns") for text in outputs.values())
    hold = min(figure(text, "hold_slack_ns") for text in outputs.values())
    return setup, hold


def route_violations(path):
    """Markers in a detailed-route DRC report, which is empty when clean."""
    text = Path(path).read_text()
    markers = len(re.findall(r"(?m)^\s*violation type:", text))
    if text.strip() and markers == 0:
        raise ValueError(f"{path} holds no marker that can be read")
    return markers


def klayout_violations(path):
    """Markers in a KLayout report database, each item counted by its multiplicity."""
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ValueError(f"{path} can't be read: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ValueError(f"{path} is not a KLayout report database")
    return sum(int(item.findtext("multiplicity") or 1) for item in items.findall("item"))


def proven_points(text):
    """Equivalence points of a proof that closed, from Yosys's equiv_status."""
    found = re.findall(r"(?m)^\s*Of those cells (\d+) are proven and (\d+) are unproven\.$", text)
    if len(found) != 1 or "Equivalence successfully proven!" not in text:
        raise ValueError("the routed netlist was not proven equal to the RTL")
    proven, unproven = (int(value) for value in found[0])
    if unproven or not proven:
        raise ValueError(f"{unproven} of {proven + unproven} equivalence points are unproven")
    return proven


# ------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------
def named_registers(text):
    """The routed netlist with the RTL name put back on every inverted register.

    Yosys maps a register that resets to 1 onto a reset-to-0 cell that holds the
    inverse, so no net carries the RTL value. A kept inverter names it again and
    gives the induction that register's state to match.
    """
    added = []
    for match in re.finditer(r"\\(\S+?)\$_DFF_PN1_\s*\((.*?)\);", text, re.S):
        name = match.group(1)
        output = re.search(r"\.Q\(([^()]*)\)", match.group(2))
        if not output or not output.group(1).strip():
            raise ValueError(f"register {name} has no Q net in the routed netlist")
        if re.search(rf"\swire\s+\\{re.escape(name)}\s", text):
            raise ValueError(f"the routed netlist already names {name}")
        added.append(f" (* keep *) wire \\{name} ;\n assign \\{name} = ~{output.group(1).strip()} ;\n")
    end = text.rfind("endmodule")
    if end < 0:
        raise ValueError("the routed netlist has no module end")
    return text[:end] + "".join(added) + text[end:]


# ------------------------------------------------------------------------------
# tools
# ------------------------------------------------------------------------------
def environment():
    names = ("FLOW_HOME", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not set")
    return dict(os.environ)


def clear(folder):
    """Removes a previous run's layout and reports, so that none is read twice."""
    for name in ("orfs", "klayout"):
        shutil.rmtree(folder / name, ignore_errors=True)
    for name in ("drc.rpt", "antennas.rpt", "golif_ctrl_routed.v"):
        (folder / name).unlink(missing_ok=True)


def run(command, folder, log, settings, extra=None):
    started = time.monotonic()
    try:
        with open(folder / log, "w") as handle:
            done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, text=True,
                                  timeout=TIMEOUT_S, env=dict(settings, **(extra or {})))
    except FileNotFoundError as error:
        raise RuntimeError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"{command[0]} did not finish in {TIMEOUT_S} s; see {folder / log}") from error
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(command[:2])} exited with {done.returncode}; see {folder / log}")
    print(f"{log}: {time.monotonic() - started:.0f} s")
    return (folder / log).read_text()


def klayout_drc(gds, folder, settings):
    """The kit's KLayout DRC and antenna decks on one thread."""
    deck = Path(settings["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    python = settings.get("PYTHON_EXE", "python3")
    # density_thr sets the thread count of every deck, not only the density one.
    # Density is left to the chip, whose fill covers this block.
    command = [python, str(deck), f"--path={gds}", f"--run_dir={folder / 'klayout'}", "--topcell=golif_ctrl",
               "--mp=1", "--density_thr=1", "--antenna", "--no_density"]
    log = open(folder / "klayout_drc.log", "w")
    return subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=settings), log


def klayout_result(process, log, folder):
    try:
        returncode = process.wait(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        process.kill()
        raise RuntimeError("KLayout's DRC did not finish") from error
    finally:
        log.close()
    text = (folder / "klayout_drc.log").read_text()
    reports = sorted((folder / "klayout").glob("*_full.lyrdb"))
    if "Total DRC Run time" not in text or len(reports) != 1:
        raise RuntimeError(f"KLayout's DRC did not complete; see {folder / 'klayout_drc.log'}")
    violations = klayout_violations(reports[0])
    if returncode not in (0, 1) or (returncode == 1) != (violations > 0):
        raise RuntimeError(f"KLayout's DRC exited with {returncode} and {violations} violations; "
                           f"see {folder / 'klayout_drc.log'}")
    return violations


# ------------------------------------------------------------------------------
# flow
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the control logic through the OpenROAD flow.")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    folder = options.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("give --out or run as a sign-off command bench")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    settings = environment()
    flow_home = Path(settings["FLOW_HOME"])
    clear(folder)

    # synthesis to final layout
    work = folder / "orfs"
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={work}"],
        folder, "orfs.log", settings)
    results = work / "results" / "ihp-sg13g2" / "golif_ctrl" / "base"
    missing = [name for name in FINAL if not (results / name).is_file()]
    if missing:
        raise RuntimeError(f"the flow left no {', '.join(missing)} in {results}")

    # KLayout's DRC runs beside the OpenROAD checks and the proof
    drc, drc_log = klayout_drc(results / "6_final.gds", folder, settings)
    try:
        platform = flow_home / "platforms" / "ihp-sg13g2" / "lib"
        netlist = folder / "golif_ctrl_routed.v"
        netlist.write_text(named_registers((results / "6_final.v").read_text()))
        proof = run(["yosys", "-c", str(DESIGN / "equiv.tcl")], folder, "equiv.log", settings,
                    {"GOLIF_RTL": str(ROOT / "rtl" / "golif_ctrl.sv"), "GOLIF_NETLIST": str(netlist),
                     "GOLIF_LIBERTY": str(platform / FUNCTION)})
        timing = {}
        for corner, liberty in LIBERTY.items():
            timing[corner] = run(["openroad", "-no_init", "-exit", str(DESIGN / "timing.tcl")], folder,
                                 f"timing_{corner}.log", settings,
                                 {"GOLIF_RESULTS": str(results), "GOLIF_LIBERTY": str(platform / liberty)})
        checks = run(["openroad", "-no_init", "-exit", str(DESIGN / "checks.tcl")], folder, "checks.log",
                     settings, {"GOLIF_RESULTS": str(results), "GOLIF_REPORTS": str(folder)})
    except BaseException:
        drc.kill()
        drc_log.close()
        raise
    klayout = klayout_result(drc, drc_log, folder)

    # figures
    setup, hold = worst_slack(timing)
    route = route_violations(folder / "drc.rpt")
    antenna = count(checks, "antenna_violations")
    for corner, text in timing.items():
        print(f"setup_slack_{corner}_ns = {figure(text, 'setup_slack_ns'):.4f}")
        print(f"hold_slack_{corner}_ns = {figure(text, 'hold_slack_ns'):.4f}")
    print(f"cells = {count(checks, 'cells')}")
    print(f"equivalence_points = {proven_points(proof)}")
    print(f"route_violations = {route}")
    print(f"antenna_violations = {antenna}")
    print(f"klayout_violations = {klayout}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {route + antenna + klayout}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: {error}")
        sys.exit(1)
