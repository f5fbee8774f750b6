# ------------------------------------------------------------------------------
# spice.py: ngspice runs outside sign-off, at the locked corners
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "golif.limits.toml"
NETLISTS = ROOT / "netlist"


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise RuntimeError(f"no IHP SG13G2 ngspice models under {path}")
    return path


def model_lines(corner):
    folder = kit_root() / "models"
    process = corner["process"]
    sections = {
        "MOSlv": f"mos_{process}",
        "RES": f"res_{corner.get('res', 'typ')}",
        "CAP": f"cap_{corner.get('cap', 'typ')}",
    }
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return lines


def spiceinit():
    osdi = kit_root() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="deck", own_init=True, timeout=1800):
    """Runs one deck in its folder and returns ngspice's output.

    With own_init False the start-up file comes from the caller's SPICE_USERINIT_DIR,
    as it does inside a sign-off command bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    if own_init:
        (folder / ".spiceinit").write_text(spiceinit())
        environment["SPICE_USERINIT_DIR"] = str(folder)
    (folder / f"{name}.spice").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, capture_output=True, text=True,
                          timeout=timeout, env=environment)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or any(word in log for word in ("Error", "error:", "Timestep too small", "aborted")):
        raise RuntimeError(f"ngspice failed in {folder / name}.spice; see {name}.log")
    return done.stdout


# ------------------------------------------------------------------------------
# command benches
# ------------------------------------------------------------------------------
def command_bench():
    """The run folder, header and cell netlist that sign-off gives a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not set; this runs as a sign-off command bench")
    return [Path(os.environ[name]) for name in names]


def without_includes(path):
    return re.sub(r"(?im)^\.include\s+\S+\s*$", "", Path(path).read_text())


def filter_levels(header, netlist):
    """Sign-off's header and leaf cells, then the buffer and filter levels above them."""
    return [f".include {header}", f".include {netlist}",
            without_includes(NETLISTS / "golif_buf.spice"),
            without_includes(NETLISTS / "golif_filter.spice")]


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def exit_with(main):
    """Runs a bench's main, and turns its errors into one line and exit status 1."""
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"error: {error}")
        sys.exit(1)


def swap_block(text, begin, end, block, what):
    """text with its one generated block, from the begin marker to the end marker, swapped for block."""
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ValueError(f"{what} must hold exactly one pair of markers, in order")
    return text[:text.index(begin)] + block + text[text.index(end) + len(end):].lstrip("\n")
