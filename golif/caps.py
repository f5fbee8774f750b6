# ------------------------------------------------------------------------------
# caps.py: integrating capacitor arrays from the fit and gm
# ------------------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
from pathlib import Path

from golif import spice

ROOT = Path(__file__).resolve().parent.parent
COEFFICIENTS = Path(__file__).with_name("coefficients.json")
FILTER = ROOT / "netlist" / "golif_filter.spice"

# The kit's rule MIM.g allows 5625 um2 a device, and MIM.gR recommends at most
# 174800 um2 of MIM a chip.
LARGEST_SIDE_UM = 75.0
RECOMMENDED_CHIP_UM2 = 174800.0
GRID_UM = 0.005

# The unit is 70 um, under the 75 um limit, so that a remainder too small for a
# well-drawn partial unit can be folded into one full unit. A 75 um partial holds
# 1.09 pF more than a 70 um unit, so every partial is then 27 to 75 um a side.
UNIT_SIDE_UM = 70.0

# Lead resistors. Each C_j has R_j = tau_z / C_j in series, so that every
# integrator gets the same zero at ZERO_HZ. In test mode the OTA's excess phase
# at 16 f_c is three times its phase at f_c in normal mode (7.26 against 2.32
# degrees at typ, ota bench), and without the zero the test-mode filter rings
# at 525 Hz. ZERO_HZ = 15 f / (tan 7.26 - tan 2.32) with f = 20 Hz leaves the
# same net excess phase, 2.0 degrees, in both modes at typ. The resistors are
# rppd, whose sheet spreads 10% over the corners and drifts 170 ppm/K, where
# rhigh spreads 25% and drifts -2300 ppm/K. R = 507.81 Ohm/um l + 140 Ohm for
# w = 0.5 um, from an operating point of the kit's rppd at typ (l = 100 um to
# 5 mm). bench/lead.spice measures the zero's phase advance at each corner.
ZERO_HZ = 3450.0
LEAD_WIDTH_UM = 0.5
LEAD_OHM_PER_UM = 507.81
LEAD_END_OHM = 140.0

# The kit's rppd puts ca a + cp p of capacitance on each end, with ca = 90
# aF/um2, cp = 25 aF/um, a = (l + 0.86 um) w / 2 and p = l + 0.86 um + w. That
# is 0.50 pF for the 5.2 mm resistor of C7, 2.8% of it, and with it left out
# the Marr L2 error at typ read 17.1% against 12.8% with ideal resistors
# (impulse_marr, typ). Each array is drawn that much smaller.
LEAD_AREA_F_PER_UM2 = 90e-18
LEAD_EDGE_F_PER_UM = 25e-18
LEAD_HEAD_UM = 0.86

BEGIN = "* begin golif.caps arrays"
END = "* end golif.caps arrays"
INSTANCE = re.compile(r"^xc(\d)_(\d+|p)\s+(\S+)\s+VSS\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s*$")
LEAD = re.compile(r"^xr(\d)\s+X(\d)\s+CT(\d)\s+VSS\s+rppd\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s*$")


class Refused(ValueError):
    """A netlist value that the size check can't read."""


# ------------------------------------------------------------------------------
# kit capacitance
# ------------------------------------------------------------------------------
def kit_terms(models=None):
    """Area (F/um2) and edge (F/um) terms of cap_cmim at the typical corner, read from the kit."""
    models = Path(models) if models else spice.kit_root() / "models"
    corner = (models / "cornerCAP.lib").read_text()
    section = re.search(r"^\.LIB\s+cap_typ\s*$(.*?)^\.ENDL", corner, re.M | re.S | re.I)
    area = section and re.search(r"^\.param\s+cap_carea\s*=\s*([0-9.eE+-]+)\s*$", section.group(1), re.M | re.I)
    core = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", (models / "capacitors_mod.lib").read_text(),
                     re.M | re.I)
    edge = core and re.search(r"\bCJSW\s*=\s*([0-9.eE+-]+)", core.group(1), re.I)
    if not (area and core and edge and re.search(r"\bCJ\s*=\s*cap_carea\b", core.group(1), re.I)):
        raise RuntimeError(f"can't read the cap_cmim area and edge terms in {models}")
    return float(area.group(1)), float(edge.group(1))


def unit_capacitance(width_um, length_um, terms):
    """The kit scales w and l to um (sf = 1e-6), so CJ is per um2 and CJSW per um."""
    area, edge = terms
    return area * width_um * length_um + 2.0 * edge * (width_um + length_um)


def square_side(capacitance, terms):
    area, edge = terms
    return (-4.0 * edge + math.sqrt(16.0 * edge * edge + 4.0 * area * capacitance)) / (2.0 * area)


def on_grid(side_um):
    return round(round(side_um / GRID_UM) * GRID_UM, 3)


# ------------------------------------------------------------------------------
# arrays
# ------------------------------------------------------------------------------
def array(capacitance, terms, unit_um=UNIT_SIDE_UM):
    """Full units and the side of at most one partial square unit (None if there is none)."""
    unit = unit_capacitance(unit_um, unit_um, terms)
    largest = unit_capacitance(LARGEST_SIDE_UM, LARGEST_SIDE_UM, terms)
    count = round(capacitance / unit)
    if count >= 1 and abs(count * unit - capacitance) <= 1e-5 * capacitance:
        return count, None
    full = int(capacitance // unit)
    remainder = capacitance - full * unit
    if full >= 1 and remainder + unit <= largest:
        full -= 1
        remainder += unit
    return full, on_grid(square_side(remainder, terms))


def array_capacitance(full, partial_um, terms, unit_um=UNIT_SIDE_UM):
    total = full * unit_capacitance(unit_um, unit_um, terms)
    if partial_um is not None:
        total += unit_capacitance(partial_um, partial_um, terms)
    return total


def lead_length_um(capacitance, zero_hz=ZERO_HZ):
    """Length of the rppd lead resistor that puts C's zero at zero_hz."""
    resistance = 1.0 / (2.0 * math.pi * zero_hz * capacitance)
    return round((resistance - LEAD_END_OHM) / LEAD_OHM_PER_UM, 2)


def lead_capacitance(length_um, width_um=LEAD_WIDTH_UM):
    """Both ends' capacitance of the kit's rppd to its body: ca a + cp p on each end."""
    area = 0.5 * (length_um + LEAD_HEAD_UM) * width_um
    perimeter = length_um + LEAD_HEAD_UM + width_um
    return 2.0 * (LEAD_AREA_F_PER_UM2 * area + LEAD_EDGE_F_PER_UM * perimeter)


def design(gm_s, fc_hz, coefficients=COEFFICIENTS, terms=None):
    """One row a capacitor: cell, tau (s), target C (F), full units, partial side (um), drawn C (F)."""
    if not (gm_s > 0 and fc_hz > 0):
        raise ValueError("gm and the centre frequency must be positive")
    terms = terms or kit_terms()
    try:
        base = json.loads(Path(coefficients).read_text())
        taus = [float(tau) for tau in base["taus"]]
        time_scale = float(base["fc_normalised"]) / fc_hz
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"can't read the time constants in {coefficients}: {error}") from None
    if len(taus) != 7 or not all(tau > 0 and math.isfinite(tau) for tau in taus):
        raise ValueError(f"{coefficients} must hold seven positive time constants")
    rows = []
    for cell, tau in enumerate(taus, 1):
        target = gm_s * tau * time_scale
        full, partial = array(target - lead_capacitance(lead_length_um(target)), terms)
        rows.append((cell, tau * time_scale, target, full, partial, array_capacitance(full, partial, terms)))
    return rows


def section(rows, command, terms):
    unit = unit_capacitance(UNIT_SIDE_UM, UNIT_SIDE_UM, terms)
    lines = [BEGIN,
             f"* Generated by {command}; do not edit by hand.",
             "* g is the integrator's gm at typ (ota bench) and f_c the typical Marr target.",
             f"* Each C_j = tau_j g is an array of {UNIT_SIDE_UM:g} um cap_cmim units ({unit * 1e12:.4f} pF at typ)",
             "* and at most one partial square unit, every device within the kit's 75 um side limit (MIM.g).",
             f"* Each array hangs from X_j through an rppd lead resistor R_j that puts its zero at {ZERO_HZ:g} Hz",
             "* (golif/caps.py gives the reason).",
             "* C_pF is the array's capacitance to VSS, and lead_pF that of its series resistor R_j.",
             "*  cell  units  partial_um  C_pF       tau_ms   R_kOhm   lead_um   lead_pF"]
    for cell, tau, target, full, partial, drawn in rows:
        shown = f"{partial:.3f}" if partial is not None else "none"
        length = lead_length_um(target)
        resistance = (LEAD_OHM_PER_UM * length + LEAD_END_OHM) * 1e-3
        lines.append(f"*  C{cell}    {full:>5}  {shown:>10}  {drawn * 1e12:9.3f}  {tau * 1e3:7.3f}  "
                     f"{resistance:7.1f}  {length:8.2f}  {lead_capacitance(length) * 1e12:7.3f}")
    for cell, _, target, full, partial, _ in rows:
        lines.append(f"xr{cell} X{cell} CT{cell} VSS rppd w={LEAD_WIDTH_UM:g}u l={lead_length_um(target):.2f}u")
        for index in range(1, full + 1):
            lines.append(f"xc{cell}_{index} CT{cell} VSS cap_cmim w={UNIT_SIDE_UM:g}u l={UNIT_SIDE_UM:g}u")
        if partial is not None:
            lines.append(f"xc{cell}_p CT{cell} VSS cap_cmim w={partial:.3f}u l={partial:.3f}u")
    lines.append(END)
    return "\n".join(lines) + "\n"


def replaced(text, block):
    """The netlist with its generated block swapped for a new one."""
    return spice.swap_block(text, BEGIN, END, block, "the netlist's capacitor block")


def drawn(text, terms):
    """Cell, full units and partial side of each array in a netlist's generated block."""
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ValueError("the netlist must hold exactly one pair of capacitor markers")
    block = text[text.index(BEGIN):text.index(END)]
    arrays, leads = {}, set()
    for line in block.splitlines()[1:]:
        if line.startswith("*") or not line.strip():
            continue
        lead = LEAD.match(line)
        if lead:
            if len(set(lead.groups()[:3])) != 1:
                raise ValueError(f"lead resistor between the wrong nodes: {line!r}")
            leads.add(int(lead.group(1)))
            continue
        found = INSTANCE.match(line)
        if not found:
            raise ValueError(f"not a capacitor unit of the generated block: {line!r}")
        cell, index, node, width, length = found.groups()
        if node != f"CT{cell}" or width != length:
            raise ValueError(f"unit on the wrong node or not square: {line!r}")
        full, partial = arrays.get(int(cell), (0, None))
        if index == "p":
            partial = float(width)
        elif float(width) == UNIT_SIDE_UM and int(index) == full + 1:
            full += 1
        else:
            raise ValueError(f"full unit out of order or of another size: {line!r}")
        arrays[int(cell)] = (full, partial)
    if sorted(arrays) != list(range(1, 8)):
        raise ValueError(f"the generated block holds cells {sorted(arrays)}, not 1 to 7")
    if sorted(leads) != list(range(1, 8)):
        raise ValueError(f"the generated block holds lead resistors {sorted(leads)}, not 1 to 7")
    return {cell: (full, partial, array_capacitance(full, partial, terms)) for cell, (full, partial) in arrays.items()}


# ------------------------------------------------------------------------------
# size check of every MIM device
# ------------------------------------------------------------------------------
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.I)
MIM_MODELS = ("cap_cmim", "cap_rfcmim")


def spice_value(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise Refused(f"{text!r} is not a plain SPICE number")
    return float(found.group(1)) * SCALES[(found.group(2) or "").lower()]


def logical_lines(text):
    """Lines with continuations joined and comments removed, each with its first line number."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return joined


def mim_devices(path):
    """Name, line, w and l (m) of every MIM capacitor instance in a netlist."""
    devices = []
    text = Path(path).read_text()
    for number, line in logical_lines(text):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        if not tokens[0].lower().startswith("x"):
            continue
        plain = [token for token in tokens if "=" not in token]
        if plain[-1].lower() not in MIM_MODELS:
            continue
        values = {}
        for token in tokens:
            if "=" in token:
                key, value = token.split("=", 1)
                values[key.lower()] = value
        sizes = []
        for key in ("w", "l"):
            if key not in values:
                raise Refused(f"{path}:{number}: {tokens[0]} gives no {key}")
            try:
                sizes.append(spice_value(values[key]))
            except Refused as error:
                raise Refused(f"{path}:{number}: {tokens[0]} {key}: {error}") from None
        devices.append((tokens[0], number, *sizes))
    return devices


def oversized(paths):
    """Every MIM device over the kit's per-device limit, as readable lines."""
    faults = []
    for path in paths:
        for name, number, width, length in mim_devices(path):
            largest = LARGEST_SIDE_UM * 1e-6 * (1 + 1e-9)
            if width > largest or length > largest or width * length > largest * largest:
                faults.append(f"{path}:{number}: {name} is {width * 1e6:g} x {length * 1e6:g} um")
    return faults


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="integrating capacitor arrays of the Golif filter")
    parser.add_argument("--gm-ns", type=float, required=True, help="integrator gm at typ, nS")
    parser.add_argument("--fc-hz", type=float, default=19.8, help="Marr centre frequency at typ")
    parser.add_argument("--coefficients", help="fitted base (default golif/coefficients.json)")
    parser.add_argument("--write", metavar="NETLIST", help="replace the generated block of this netlist")
    arguments = parser.parse_args(argv)

    try:
        terms = kit_terms()
        rows = design(arguments.gm_ns * 1e-9, arguments.fc_hz, arguments.coefficients or COEFFICIENTS, terms)
    except (RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"cap_cmim {terms[0] * 1e15:g} fF/um2 and {terms[1] * 1e18:g} aF/um of edge (kit, typ)")
    print(f"{'cell':>4} {'tau_ms':>8} {'units':>6} {'partial_um':>10} {'C_pF':>9} {'error_pct':>9}")
    for cell, tau, target, full, partial, capacitance in rows:
        shown = f"{partial:.3f}" if partial is not None else "none"
        error = 100.0 * (capacitance + lead_capacitance(lead_length_um(target)) - target) / target
        print(f"{cell:>4} {tau * 1e3:8.3f} {full:>6} {shown:>10} {capacitance * 1e12:9.3f} {error:9.4f}")
    total = sum(row[5] for row in rows)
    area = sum(row[3] * UNIT_SIDE_UM ** 2 + (row[4] or 0.0) ** 2 for row in rows)
    others = sum(width * length * 1e12 for path in sorted((ROOT / "netlist").glob("*.spice"))
                 for name, _, width, length in mim_devices(path) if not re.match(r"xc\d_", name))
    print(f"integrating arrays {total * 1e12:.1f} pF, {area * 1e-6:.4f} mm2 of MIM; "
          f"with the other MIM devices in netlist/, {(area + others) * 1e-6:.4f} mm2 "
          f"(the kit recommends at most {RECOMMENDED_CHIP_UM2 * 1e-6:.4f} mm2 a chip, MIM.gR)")

    if arguments.write:
        command = (f"python3 -m golif.caps --gm-ns {arguments.gm_ns:g} --fc-hz {arguments.fc_hz:g}"
                   + (f" --coefficients {arguments.coefficients}" if arguments.coefficients else "")
                   + f" --write {arguments.write}")
        path = Path(arguments.write)
        try:
            path.write_text(replaced(path.read_text(), section(rows, command, terms)))
        except (OSError, ValueError) as error:
            print(f"error: {path}: {error}", file=sys.stderr)
            return 1
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
