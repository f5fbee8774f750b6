# ------------------------------------------------------------------------------
# guesses.py: operating-point guesses of the filter fixture
# ------------------------------------------------------------------------------
import argparse
import concurrent.futures
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from golif import spice

ROOT = spice.ROOT
CONFIG = ROOT / "signoff" / "golif.toml"
FIXTURE = ROOT / "bench" / "filter_fixture.spice"
FILTER = ROOT / "netlist" / "golif_filter.spice"
COMMAND = "make guesses (python3 -m golif.guesses --write bench/filter_fixture.spice)"

BEGIN = "* begin golif.guesses nodesets"
END = "* end golif.guesses nodesets"

TEMPERATURES = (0, 27, 70)
SUPPLIES = (1.08, 1.2, 1.32)
BENCH = "powerup"

# Power-up length and largest step of each mode, as op_check's: the slowest
# corner settles within them.
MODES = {0: ("normal", 2.0, 2e-3), 1: ("test", 0.3, 2e-4)}

# Integration of each mode's power-up, and of the retry at a point where one
# failed. At 0 C the power-up stopped with a time step too small on VCM or
# IPTAT under either method somewhere on the grid (gear in test mode at typ
# 1.08 V and ss 1.2 and 1.32 V, trapezoidal in test mode at ss 1.08 V), and the
# trapezoidal rule with 20 us steps settled every such point. Only the end
# state is kept, so the method does not enter the guesses.
FIRST = {0: ("gear", None), 1: ("trap", None)}
CAREFUL = {0: ("trap", 20e-6), 1: ("trap", 20e-6)}

# The process is read from a parameter that each of the kit's MOS corner
# sections sets to its own value, because a deck is given no corner name and
# the temperature is known only once the circuit runs.
PROCESS_PARAMETER = "sg13g2_lv_nmos_dphibo"

# Nodes left to Newton: the fixture's sources, and the select inverters of the
# switch array, whose state follows the mode of each bench.
SKIPPED = re.compile(r"^(vdd|vcm_ref|vcm|vin_source|vin|sel_g_drive|sel_g|sel_m_drive|sel_m|tm_drive|tm"
                     r"|xdut\.xswitch\.not_gauss|xdut\.xswitch\.not_marr)$")


# ------------------------------------------------------------------------------
# fixture block
# ------------------------------------------------------------------------------
def without_block(text):
    """The fixture with its generated block, if any, left out."""
    begin, end = text.count(BEGIN), text.count(END)
    if begin == end == 0:
        return text
    if begin != 1 or end != 1 or text.index(BEGIN) > text.index(END):
        raise ValueError("the fixture must hold exactly one pair of guess markers, in order")
    return text[:text.index(BEGIN)] + text[text.index(END) + len(END):].lstrip("\n")


def replaced(text, block):
    return spice.swap_block(text, BEGIN, END, block, "the fixture's guess block")


# ------------------------------------------------------------------------------
# power-up runs
# ------------------------------------------------------------------------------
def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def configuration(deck):
    """A sign-off configuration with golif.toml's cells and options, the locked corners and one bench."""
    with open(CONFIG, "rb") as handle:
        project = tomllib.load(handle)
    lines = ['kind = "models"', 'kit  = "ihp-sg13g2"', "", "[models]",
             'no_liberty = "operating-point guesses only"', "", "[library]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in project["library"].items()]
    for cell in project.get("cell", []):
        lines += ["", "[[cell]]"] + [f"{key} = {toml_value(value)}" for key, value in cell.items()]
    lines += ["", "[spice]"] + [f"{key} = {toml_value(value)}" for key, value in project.get("spice", {}).items()]
    for corner in spice.corners().values():
        lines += ["", "[[corner]]"] + [f"{key} = {toml_value(value)}" for key, value in corner.items()]
    lines += ["", "[[bench]]", f'name = "{BENCH}"', f"deck = {toml_value(str(deck))}"]
    return "\n".join(lines) + "\n"


def powerup_deck(fixture, integration=FIRST):
    lines = ["Golif powerup: settled state after power-up, Marr normal and test mode",
             f".include {FILTER}",
             ".param sel_g=0 sel_m=1 tm=0 vdd_start=0",
             f".include {fixture}",
             "vsignal vin_source vcm_ref dc 0",
             ".control",
             "set num_threads=1",
             "set wr_vecnames"]
    for tm, (mode, length, largest) in MODES.items():
        method, step = integration[tm]
        step = step or largest
        lines += [f"alterparam tm={tm}", "reset", f"option method={method}",
                  f"tran {largest:g} {length:g} {length - largest / 2:g} {step:g}",
                  f"wrdata settled_{mode}.txt all",
                  f"let vout_{mode}_v = v(vout)[length(time) - 1]", f'echo "vout_{mode}_v = $&vout_{mode}_v"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def last_values(path):
    """Node voltages at the last time point of a wrdata file."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise ValueError(f"{path} holds no time points")
    names, values = rows[0], rows[-1]
    if len(names) != len(values):
        raise ValueError(f"{path}: {len(names)} names against {len(values)} values")
    found = {}
    for name, value in zip(names, values):
        if name != "time" and "#" not in name:
            found[name.lower()] = float(value)
    return found


def run_point(folder, corners):
    """Corner, temperature, supply, the settled nodes of each mode and the process, from one run folder."""
    deck = (folder / "run.sp").read_text()
    temperature = float(re.search(r"(?m)^\.temp\s+(\S+)", deck)[1])
    supply = float(re.search(r"(?m)^\.param vdd=(\S+)", deck)[1])
    corner = max((name for name in corners if folder.name.startswith(name + "_")), key=len)
    settled = {tm: last_values(folder / f"settled_{mode}.txt") for tm, (mode, *_) in MODES.items()}
    return corner, temperature, supply, settled, corners[corner]["process"]


def grid_arguments():
    return ["--at", "temp=" + ",".join(f"{value:g}" for value in TEMPERATURES),
            "--at", "vdd=" + ",".join(f"{value:g}" for value in SUPPLIES)]


def signoff_sim(config, corners, at, jobs, folder, log):
    command = ["signoff", "sim", str(config), BENCH, "--corner", ",".join(corners), "--samples", "0",
               *at, "-j", str(jobs), "--out", str(folder)]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}")
    print(f"{' '.join(command)}: {time.monotonic() - start:.0f} s")
    return sorted((Path(folder) / "spec" / BENCH).glob("*"))


def simulate(out, jobs):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    fixture = out / "fixture.spice"
    fixture.write_text(without_block(FIXTURE.read_text()))
    corners = spice.corners()
    configs = {}
    for name, integration in (("first", FIRST), ("careful", CAREFUL)):
        deck = out / f"{BENCH}_{name}.spice"
        deck.write_text(powerup_deck(fixture, integration))
        configs[name] = out / f"{BENCH}_{name}.toml"
        configs[name].write_text(configuration(deck))

    points = []
    retries = []
    with open(out / "signoff.log", "w") as log:
        for folder in signoff_sim(configs["first"], corners, grid_arguments(), jobs, out / "runs", log):
            try:
                points.append(run_point(folder, corners))
            except (OSError, ValueError, TypeError):
                deck = (folder / "run.sp").read_text()
                corner = max((name for name in corners if folder.name.startswith(name + "_")), key=len)
                at = ["--at", "temp=" + re.search(r"(?m)^\.temp\s+(\S+)", deck)[1],
                      "--at", "vdd=" + re.search(r"(?m)^\.param vdd=(\S+)", deck)[1]]
                retries.append((configs["careful"], [corner], at, 1, out / "retry" / folder.name, log))

        failed = []
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            for folders in pool.map(lambda arguments: signoff_sim(*arguments), retries):
                for folder in folders:
                    try:
                        points.append(run_point(folder, corners))
                    except (OSError, ValueError, TypeError) as error:
                        failed.append(f"{folder.name}: {error}")

    expected = len(corners) * len(TEMPERATURES) * len(SUPPLIES)
    if failed or len(points) != expected:
        raise RuntimeError(f"{len(points)} of {expected} power-up runs read; "
                           + ("; ".join(failed) or f"see {out / 'signoff.log'}"))
    return points


# ------------------------------------------------------------------------------
# nodes
# ------------------------------------------------------------------------------
def cells():
    """Ports, nets and subcircuit instances of each cell in netlist/."""
    found = {}
    for path in sorted((ROOT / "netlist").glob("*.spice")):
        current = None
        for line in path.read_text().splitlines():
            words = [word.lower() for word in line.split("$")[0].split()]
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                current = words[1]
                found[current] = {"nets": set(words[2:]), "instances": []}
            elif words[0] == ".ends":
                current = None
            elif current and words[0].startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                found[current]["nets"].update(nodes[:-1])
                found[current]["instances"].append((words[0], nodes[-1]))
            elif current and words[0][0] in "rcvbil":
                found[current]["nets"].update(words[1:3])
    return found


def hierarchy():
    """Each instance of a project cell below the fixture's xdut, with its cell."""
    table = cells()
    found = {}
    pending = [("xdut", "golif_filter")]
    while pending:
        prefix, cell = pending.pop()
        found[prefix] = cell
        for instance, model in table.get(cell, {}).get("instances", []):
            if model in table:
                pending.append((f"{prefix}.{instance}", model))
    return found


def project_instances():
    return {""} | set(hierarchy())


def netlist_nets():
    """Hierarchical names of every net of the project's cells below xdut, and the fixture's own."""
    table = cells()
    nets = {f"{prefix}.{net}" for prefix, cell in hierarchy().items() for net in table[cell]["nets"]}
    fixture = without_block(FIXTURE.read_text())
    for line in fixture.splitlines():
        words = [word.lower() for word in line.split()]
        if words and words[0][0] in "rcvbix" and not words[0].startswith("*"):
            nets.update(word for word in words[1:3] if "=" not in word)
    return nets


def guessed(name, prefixes):
    """Whether a saved node gets a guess: a net of the fixture or of a project cell, not a source or a kit device's own node."""
    parent = name.rsplit(".", 1)[0] if "." in name else ""
    return parent in prefixes and not SKIPPED.match(name)


# ------------------------------------------------------------------------------
# guess form
# ------------------------------------------------------------------------------
def kit_process_values():
    """The process parameter's value in each MOS corner section of the kit."""
    text = (spice.kit_root() / "models" / "cornerMOSlv.lib").read_text()
    values = {}
    for name, body in re.findall(r"(?ims)^\.lib\s+mos_(\w\w)\s*$(.*?)^\.endl", text):
        match = re.search(rf"(?m)^\s*\.param\s+{PROCESS_PARAMETER}\s*=\s*(\S+)", body)
        if match:
            values[name.lower()] = float(match[1])
    return values


def quadratic(points):
    """Coefficients of the parabola through three (x, y) points, in powers of x - 1.2."""
    (x0, y0), (x1, y1), (x2, y2) = [(x - 1.2, y) for x, y in points]
    a2 = ((y2 - y0) / (x2 - x0) - (y1 - y0) / (x1 - x0)) / (x2 - x1)
    a1 = (y1 - y0) / (x1 - x0) - a2 * (x0 + x1)
    a0 = y0 - a1 * x0 - a2 * x0 * x0
    return a0, a1, a2


def polynomial(coefficients):
    a0, a1, a2 = coefficients
    return f"{a0:.4f}{a1:+.4f}*guess_dv{a2:+.4f}*guess_dv*guess_dv"


def targets(points, prefixes):
    """Per mode, process and node: the settled voltage at each supply, averaged over temperature and passives."""
    sums = {}
    for corner, temperature, supply, settled, process in points:
        for tm, nodes in settled.items():
            for name, value in nodes.items():
                if guessed(name, prefixes):
                    sums.setdefault((tm, process, name, supply), []).append(value)
    table = {}
    for (tm, process, name, supply), values in sums.items():
        table.setdefault((tm, process, name), {})[supply] = sum(values) / len(values)
    return table


def block(points, prefixes, process_values, command):
    table = targets(points, prefixes)
    processes = sorted({process for *_, process in points}, key=lambda name: (name != "tt", name))
    names = sorted({name for _, _, name in table}, key=lambda name: (name.count("."), name))
    for tm, process, name in table:
        if sorted(table[tm, process, name]) != sorted(SUPPLIES):
            raise ValueError(f"{name} at {process}, tm = {tm}, lacks a supply of {SUPPLIES}")
    for process in processes:
        if process not in process_values:
            raise ValueError(f"the kit's cornerMOSlv.lib gives no {PROCESS_PARAMETER} for mos_{process}")

    lines = [BEGIN,
             f"* Generated by {command}; do not edit by hand.",
             "* Each node is guessed at its settled power-up voltage, averaged over 0, 27 and 70 C and over the",
             "* passives corners, as a parabola in the supply through 1.08, 1.2 and 1.32 V, for each mode (tm) and",
             "* process. A deck can't read its temperature before it runs, and it reads its process from a",
             f"* parameter of the kit's MOS corner section ({PROCESS_PARAMETER}); any other process takes tt.",
             "* A power-up deck (vdd_start = 0) is guessed at 0 V, because the guesses of a live supply put",
             "* gmin stepping ahead of its first point and stopped the test-mode power-up at ss, 1.32 V and 0 C.",
             ".param guess_dv={vdd-1.2}"]
    choices = [f"abs({PROCESS_PARAMETER}-{process_values[process]:g}) < 1e-3 ? {index}"
               for index, process in enumerate(processes) if process != "tt"]
    lines.append(".param guess_process={" + " : ".join(choices + ["0"]) + "}" if choices
                 else ".param guess_process=0")
    lines.append("* process index: " + ", ".join(f"{index} {name}" for index, name in enumerate(processes)))
    for name in names:
        modes = []
        for tm in sorted(MODES, reverse=True):
            terms = [polynomial(quadratic([(supply, table[tm, process, name][supply]) for supply in SUPPLIES]))
                     if (tm, process, name) in table else None for process in processes]
            if None in terms:
                raise ValueError(f"{name} was not saved in every process at tm = {tm}")
            nested = f"({terms[0]})"
            for index in range(len(terms) - 1, 0, -1):
                nested = f"(guess_process == {index} ? ({terms[index]}) : {nested})"
            modes.append(nested)
        lines.append(f".nodeset v({name})={{vdd_start > 0 ? (tm > 0.5 ? {modes[0]} : {modes[1]}) : 0}}")
    lines.append(END)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="operating-point guesses of the filter fixture from power-up runs")
    parser.add_argument("--out", default="build/guesses", help="folder for the runs")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--write", metavar="FIXTURE", help="replace the generated block of this fixture")
    arguments = parser.parse_args(argv)

    try:
        points = simulate(arguments.out, arguments.jobs)
        command = COMMAND if arguments.write == "bench/filter_fixture.spice" else \
            "python3 -m golif.guesses" + (f" --write {arguments.write}" if arguments.write else "")
        text = block(points, project_instances(), kit_process_values(), command)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    (Path(arguments.out) / "guesses.spice").write_text(text)
    print(f"{len(points)} power-up runs, {text.count('.nodeset')} nodes guessed")
    if arguments.write:
        path = Path(arguments.write)
        try:
            path.write_text(replaced(path.read_text(), text))
        except (OSError, ValueError) as error:
            print(f"error: {path}: {error}", file=sys.stderr)
            return 1
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
