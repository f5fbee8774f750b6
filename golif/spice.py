# ------------------------------------------------------------------------------
# spice.py: ngspice runs outside sign-off, at the locked corners
# ------------------------------------------------------------------------------
import os
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "golif.limits.toml"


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


def run(deck, folder, timeout=1800):
    """Runs one deck in its own folder and returns ngspice's output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.spice").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                          timeout=timeout, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    failed = done.returncode != 0 or any(word in done.stdout + done.stderr
                                         for word in ("Error", "error:", "Timestep too small", "aborted"))
    if failed:
        raise RuntimeError(f"ngspice failed in {folder}; see run.log")
    return done.stdout
