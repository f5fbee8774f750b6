# ------------------------------------------------------------------------------
# blocks.py: block simulations that set the model's parameters
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np

from golif import caps, measure, model, post, spice

ROOT = Path(__file__).resolve().parent.parent
FILTER = ROOT / "netlist" / "golif_filter.spice"
CELLS = tuple(f"{index}" for index in range(1, model.ORDER + 1)) + ("a",)
NORMAL_HZ = 20.0
TEST_HZ = 320.0
SWEEP_MV = 90
NOISE_BAND_HZ = (0.1, 1e4)
LEAD_HZ = (1.0, 3450.0)


def control(lines):
    return [".control", "set num_threads=1", *lines, ".endc", ".end"]


# ------------------------------------------------------------------------------
# OTAs on the bias array
# ------------------------------------------------------------------------------
# The seven integrator OTAs and g_a sit on their own tails of the bias array,
# as in the filter, with an ammeter in each tail line. Every output is held at
# VCM through an ammeter, and a current-controlled source turns each output
# current into a voltage for .noise. The buffer's OTA loads its tail as in the
# filter.
OTA_FIXTURE = """
vdd    vdd   0    {vdd}
vcm    vcm   0    0.40
vhold  hold  0    dc 0.40 ac 0
vinput inp   vcm  dc 0 ac 1
biptat iptat 0    i = 8n*(temper+273.15)/300.15
rptat  iptat 0    10G
cptat  iptat 0    1p
vtm    tm    0    {tm*vdd}
xbias  vdd 0 iptat tm t1 t2 t3 t4 t5 t6 t7 ta tb golif_bias
xbuf   vdd 0 vcm vcm ob tb golif_buf_ota
vob    ob    hold 0
"""

def guesses():
    """The filter fixture's operating-point guesses for the nodes that this deck shares with the filter.

    They are the generated guesses of each process and supply (make guesses),
    where those of bench/ota_match.spice hold typical values alone. The deck's
    supply is live from the first point, so vdd_start is the supply itself, and
    the guesses' own parameters come along."""
    text = (ROOT / "bench" / "filter_fixture.spice").read_text()
    entries = re.findall(r"v\(xdut\.([^)]+)\)=(\{[^}]*\}|\S+)", text)
    kept = [".param vdd_start={vdd}"] + re.findall(r"^\.param guess_\w+=.*$", text, flags=re.M)
    for node, value in entries:
        node = node.replace("xbuffer.xota.", "xbuf.")
        if re.fullmatch(r"(xbias|xint\d|xga|xbuf)\..+|t[1-7ab]", node):
            kept.append(f".nodeset v({node})={value}")
    kept += [f".nodeset v(iptat)={value}" for value in re.findall(r"v\(iptat\)=(\{[^}]*\})", text)]
    if len(kept) < 52:
        raise ValueError("bench/filter_fixture.spice holds too few operating-point guesses for the OTAs")
    return "\n".join(kept)


def ota_cell_lines(cell):
    """One OTA with its tail ammeter, output ammeter, sense source and wire load."""
    name = "xga" if cell == "a" else f"xint{cell}"
    return [f"vs{cell} t{cell} p{cell} 0",
            f"cw_t{cell} t{cell} 0 10f",
            f"{name} vdd 0 inp vcm o{cell} p{cell} golif_ota",
            f"vo{cell} o{cell} hold 0",
            f"hs{cell} s{cell} 0 vo{cell} 1"]


def ota_deck(header, netlist, test):
    frequency = TEST_HZ if test else NORMAL_HZ
    outputs = " ".join(f"i(vo{cell})" for cell in CELLS)
    lines = ["Golif model: OTAs on the bias array", f".include {header}", f".include {netlist}",
             spice.without_includes(ROOT / "netlist" / "golif_buf.spice"),
             f".param tm={1 if test else 0}", OTA_FIXTURE, guesses()]
    for cell in CELLS:
        lines += ota_cell_lines(cell)
    body = [f"save i(vinput) {' '.join(f'i(vo{cell}) i(vs{cell}) v(s{cell})' for cell in CELLS)}", "op"]

    # tail currents
    for cell in CELLS:
        body += [f"let tail_{cell} = i(vs{cell})*1e9", f'echo "tail_{cell}_na = $&tail_{cell}"']

    # large-signal curves
    body += [f"dc vinput -{SWEEP_MV}m {SWEEP_MV}m 1m", f"wrdata large.txt {outputs}"]

    # small-signal gm and excess phase
    # The DC sweep's steps are near the simulator's current tolerance at
    # these currents, so gm is taken from AC at 1 Hz instead.
    body += ["ac lin 1 1 1"]
    for cell in CELLS:
        body += [f"let gm_{cell} = real(i(vo{cell}))*1e9", f'echo "gm_{cell}_ns = $&gm_{cell}"']

    # Gate leakage through the input pair joins the two inputs. It is read
    # from the real part of the current that vinput drives into all eight OTAs.
    body += [f"let link = -real(i(vinput))/{len(CELLS)}*1e12", 'echo "link_ps = $&link"']
    body += [f"ac lin 1 {frequency} {frequency}"]
    for cell in CELLS:
        body += [f"let phase_{cell} = -cph(i(vo{cell}))*180/pi", f'echo "phase_{cell}_deg = $&phase_{cell}"']

    # output conductance, the output driven with the input at rest
    body += ["alter vinput acmag=0", "alter vhold acmag=1", "ac lin 1 1 1"]
    for cell in CELLS:
        body += [f"let output_{cell} = -real(i(vo{cell}))*1e12", f'echo "output_{cell}_ps = $&output_{cell}"']
    body += ["alter vhold acmag=0", "alter vinput acmag=1"]

    # input-referred noise, one analysis a cell
    body += ["save all"]
    for cell in CELLS:
        body += [f"noise v(s{cell}) vinput dec 10 {NOISE_BAND_HZ[0]:g} {NOISE_BAND_HZ[1]:g}",
                 "setplot previous", f"wrdata noise_{cell}.txt inoise_spectrum"]
    return "\n".join(lines + control(body)) + "\n"


def fitted_tanh(voltage, current, gm):
    """V_lin, input offset v_0 and output offset current I_0 of I = I_0 + gm V_lin tanh((v - v_0) / V_lin).

    The worst misfit is returned too, as a share of gm V_lin."""
    from scipy import optimize

    middle = int(np.argmin(np.abs(voltage)))
    guess = (float(current[middle]), max(abs(0.5 * (current[-1] - current[0]) / gm), 1e-3), 0.0)

    def law(v, offset, limit, shift):
        return offset + gm * limit * np.tanh((v - shift) / limit)

    found, _ = optimize.curve_fit(law, voltage, current, p0=guess, maxfev=4000)
    offset, limit, shift = (float(value) for value in found)
    residual = float(np.max(np.abs(law(voltage, *found) - current)) / abs(gm * limit))
    return abs(limit), shift, offset, residual


def fitted_noise(frequency, density):
    """White density (V^2/Hz) and flicker corner (Hz) of S(f) = S_w (1 + f_k / f)."""
    power = np.asarray(density) ** 2
    basis = np.column_stack([np.ones_like(frequency), 1.0 / frequency]) / power[:, None]
    white, flicker = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)[0]
    if white <= 0:
        raise ValueError("the OTA noise spectrum gives no white floor")
    return float(white), max(float(flicker / white), 0.0)


def otas(folder, header, netlist, test=False):
    """Each OTA's parameters at this corner: tail, gm, output conductance, pole, V_lin, offset and noise."""
    name = "ota_test" if test else "ota"
    spice.run(ota_deck(header, netlist, test), folder / name, name, own_init=False)
    place = folder / name
    printed = measure.printed_figures(place / f"{name}.log", r"(?:tail|phase|gm|output|link)\w*")
    voltage, currents = measure.read_columns(place / "large.txt", len(CELLS))
    frequency = TEST_HZ if test else NORMAL_HZ
    if "link_ps" not in printed or not printed["link_ps"] >= 0:
        raise ValueError(f"{name}: the run printed no input link, or a negative one")
    found = {}
    for index, cell in enumerate(CELLS):
        keys = (f"tail_{cell}_na", f"gm_{cell}_ns", f"phase_{cell}_deg", f"output_{cell}_ps")
        for key in keys:
            if key not in printed:
                raise ValueError(f"{name}: the run printed no {key}")
        tail, gm, phase, conductance = (printed[key] for key in keys)
        if not (tail > 0 and gm > 0 and conductance > 0):
            raise ValueError(f"{name}: OTA {cell} has a tail, gm or output conductance that is not positive")
        if not 0.0 < phase < 45.0:
            raise ValueError(f"{name}: OTA {cell} excess phase {phase:.3g} deg at {frequency:g} Hz is out of range")
        v_lin, shift, offset_current, residual = fitted_tanh(voltage, currents[index], 1e-9 * gm)
        noise_frequency, (density,) = measure.read_columns(place / f"noise_{cell}.txt", 1)
        white, corner = fitted_noise(noise_frequency, density)
        found[cell] = {"tail_a": 1e-9 * tail, "gm_s": 1e-9 * gm, "output_s": 1e-12 * conductance,
                       "link_s": 1e-12 * printed["link_ps"],
                       "pole_hz": frequency / math.tan(math.radians(phase)), "phase_deg": phase,
                       "v_lin_v": v_lin, "offset_v": -shift, "offset_current_a": offset_current,
                       "tanh_residual": residual,
                       "white_v2_hz": white, "flicker_corner_hz": corner}
    return found


# ------------------------------------------------------------------------------
# capacitor arrays with their lead resistors
# ------------------------------------------------------------------------------
def array_lines(text=None):
    """The generated capacitor block of the filter, each lead's X_j end on its own driven node.

    The filter's estimated wire loads on X_j (30 to 60 fF) are left out."""
    text = text if text is not None else FILTER.read_text()
    if text.count(caps.BEGIN) != 1 or text.count(caps.END) != 1:
        raise ValueError("the filter netlist must hold exactly one capacitor block")
    block = text[text.index(caps.BEGIN):text.index(caps.END)]
    lines, leads = [], 0
    for line in block.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        lead = caps.LEAD.match(line)
        if lead:
            cell = lead.group(1)
            line = re.sub(rf"^xr{cell}\s+X{cell}\s", f"xr{cell} n{cell} ", line)
            leads += 1
        lines.append(line.replace(" VSS ", " 0 "))
    if leads != model.ORDER:
        raise ValueError(f"the capacitor block holds {leads} lead resistors, not {model.ORDER}")
    return lines


def arrays_deck(header):
    lines = ["Golif model: capacitor arrays and lead resistors", f".include {header}"]
    for cell in range(1, model.ORDER + 1):
        lines.append(f"vc{cell} n{cell} 0 dc 0 ac 1")
    lines += array_lines()
    low, high = LEAD_HZ

    # capacitance from the reactance at low frequency
    body = [f"ac lin 1 {low:g} {low:g}"]
    for cell in range(1, model.ORDER + 1):
        body += [f"let c{cell} = -1/(2*pi*{low:g}*imag(-1/i(vc{cell})))*1e12", f'echo "c{cell}_pf = $&c{cell}"']

    # lead resistance from the real part of the impedance at its zero
    body += [f"ac lin 1 {high:g} {high:g}"]
    for cell in range(1, model.ORDER + 1):
        body += [f"let r{cell} = real(-1/i(vc{cell}))*1e-3", f'echo "r{cell}_kohm = $&r{cell}"']
    return "\n".join(lines + control(body)) + "\n"


def arrays(folder, header):
    """C_j (F) seen at node X_j at low frequency and the series lead resistance R_j (Ohm)."""
    spice.run(arrays_deck(header), folder / "arrays", "arrays", own_init=False)
    printed = measure.printed_figures(folder / "arrays" / "arrays.log", r"[cr]\d_(?:pf|kohm)")
    capacitance, lead = [], []
    for cell in range(1, model.ORDER + 1):
        if f"c{cell}_pf" not in printed or f"r{cell}_kohm" not in printed:
            raise ValueError(f"arrays: the run printed no C{cell} or R{cell}")
        capacitance.append(1e-12 * printed[f"c{cell}_pf"])
        lead.append(1e3 * printed[f"r{cell}_kohm"])
    if not all(value > 0 for value in capacitance + lead):
        raise ValueError("arrays: a capacitance or lead resistance is not positive")
    return capacitance, lead


# ------------------------------------------------------------------------------
# whole filter on transistors
# ------------------------------------------------------------------------------
def filter_deck(title, header, netlist, mode, control_lines, test=False, signal="dc 0 ac 1"):
    select = "sel_g=1 sel_m=0" if mode == "gauss" else "sel_g=0 sel_m=1"
    parts = [title, *spice.filter_levels(header, netlist),
             f".param {select} tm={1 if test else 0} vdd_start={{vdd}}",
             f"vsignal vin_source vcm_ref {signal}",
             (ROOT / "bench" / "filter_fixture.spice").read_text()]
    return "\n".join(parts + control(control_lines)) + "\n"


def filter_centre(folder, header, netlist):
    """The transistor filter's Marr centre frequency from AC, as the ac_marr bench takes it."""
    deck = filter_deck("Golif model: whole filter, Marr AC", header, netlist, "marr",
                       ["save v(vout)", "ac dec 200 1 1k", "let magnitude = vm(vout)", "wrdata ac_marr.txt magnitude"])
    spice.run(deck, folder / "filter", "filter", own_init=False)
    return post.centre_frequency(folder / "filter")


# ------------------------------------------------------------------------------
# model from the blocks
# ------------------------------------------------------------------------------
def from_parameters(parameters):
    """The model from the block figures that build() records."""
    found = parameters["otas"]
    cells = []
    for index in range(model.ORDER):
        ota = found[str(index + 1)]
        cells.append(model.Cell(gm=ota["gm_s"], capacitance=parameters["capacitance_f"][index],
                                lead=parameters["lead_ohm"][index], output=ota["output_s"], link=ota["link_s"],
                                pole=2.0 * math.pi * ota["pole_hz"], v_lin=ota["v_lin_v"], offset=ota["offset_v"],
                                offset_current=ota["offset_current_a"], white=ota["white_v2_hz"], flicker_corner=ota["flicker_corner_hz"]))
    ota = found["a"]
    drive = model.Drive(gm=ota["gm_s"], output=ota["output_s"], pole=2.0 * math.pi * ota["pole_hz"],
                        v_lin=ota["v_lin_v"], offset=ota["offset_v"], offset_current=ota["offset_current_a"],
                        white=ota["white_v2_hz"],
                        flicker_corner=ota["flicker_corner_hz"])
    return model.Filter(cells, drive)


def build(folder, header, netlist, test=False):
    """The model at this corner from fresh block simulations, and the figures it was built from."""
    capacitance, lead = arrays(folder, header)
    parameters = {"otas": otas(folder, header, netlist, test=test), "capacitance_f": capacitance, "lead_ohm": lead}
    return from_parameters(parameters), parameters
