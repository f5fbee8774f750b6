# ------------------------------------------------------------------------------
# test_caps.py: MIM device sizes and the integrating capacitor arrays
# ------------------------------------------------------------------------------
import json
import math
import re
import shlex
from pathlib import Path

import pytest

from golif import caps, spice

NETLISTS = sorted((caps.ROOT / "netlist").glob("*.spice"))
TERMS = (1.5e-15, 40e-18)
UNIT_F = 1.5e-15 * 70.0 ** 2 + 40e-18 * 4 * 70.0


# ------------------------------------------------------------------------------
# device sizes
# ------------------------------------------------------------------------------
def test_every_mim_device_is_within_the_kit_limit():
    assert NETLISTS
    assert caps.oversized(NETLISTS) == []


def test_the_filter_holds_only_arrays():
    devices = caps.mim_devices(caps.FILTER)
    assert len(devices) > 7
    assert all(width <= 75e-6 and length <= 75e-6 for _, _, width, length in devices)


@pytest.mark.parametrize("value, metres", [("70u", 70e-6), ("70e-6", 70e-6), ("70.5U", 70.5e-6),
                                           ("0.07m", 70e-6), ("70000n", 70e-6), ("1meg", 1e6)])
def test_spice_values(value, metres):
    assert caps.spice_value(value) == pytest.approx(metres, rel=1e-12)


@pytest.mark.parametrize("line", ["xc1 a b cap_cmim w=76u l=70u", "xc1 a b cap_cmim w=70u l=75.01u",
                                  "XC1 a b CAP_CMIM W = 80e-6 L = 10u", "xc1 a b cap_cmim w=100u\n+ l=50u",
                                  "xc1 a b cap_rfcmim w=76u l=10u"])
def test_an_oversized_device_is_found(tmp_path, line):
    path = tmp_path / "big.spice"
    path.write_text(f"* title\n{line}  $ note\n")
    assert len(caps.oversized([path])) == 1


def test_devices_at_the_limit_and_comments_pass(tmp_path):
    path = tmp_path / "edge.spice"
    path.write_text("* xc0 a b cap_cmim w=400u l=400u\n"
                    "xc1 a b cap_cmim w=75u l=75u $ xc9 a b cap_cmim w=400u l=400u\n"
                    "xc2 a b cap_cmim w=75e-6 l=7.5e-5\n"
                    "xm1 a b c d sg13_lv_nmos w=400u l=400u\n")
    assert caps.oversized([path]) == []
    assert len(caps.mim_devices(path)) == 2


@pytest.mark.parametrize("line", ["xc1 a b cap_cmim w={side} l=70u", "xc1 a b cap_cmim w='2*35u' l=70u",
                                  "xc1 a b cap_cmim w=70uu l=70u", "xc1 a b cap_cmim l=70u",
                                  "xc1 a b cap_cmim w=seventy l=70u"])
def test_values_it_cannot_read_are_refused(tmp_path, line):
    path = tmp_path / "odd.spice"
    path.write_text(line + "\n")
    with pytest.raises(caps.Refused, match="xc1"):
        caps.oversized([path])


# ------------------------------------------------------------------------------
# kit terms and unit capacitance
# ------------------------------------------------------------------------------
def test_kit_terms_are_read_from_the_models():
    area, edge = caps.kit_terms()
    assert area == pytest.approx(1.5e-15)
    assert edge == pytest.approx(40e-18)


def test_unreadable_kit_models_fail(tmp_path):
    (tmp_path / "cornerCAP.lib").write_text(".LIB cap_typ\n.ENDL cap_typ\n")
    (tmp_path / "capacitors_mod.lib").write_text(".model cmim_core C (CJ=cap_carea)\n")
    with pytest.raises(RuntimeError):
        caps.kit_terms(tmp_path)


def test_unit_capacitance_matches_ngspice(tmp_path):
    models = spice.kit_root() / "models"
    deck = "\n".join([
        "cap_cmim unit and partial at typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        "vunit unit 0 dc 0 ac 1", "xunit unit 0 cap_cmim w=70u l=70u",
        "vpart part 0 dc 0 ac 1", "xpart part 0 cap_cmim w=36.195u l=36.195u",
        ".control", "set num_threads=1", "ac lin 1 1k 1k",
        "let unit = abs(imag(i(vunit))) / (2 * pi * 1k)",
        "let part = abs(imag(i(vpart))) / (2 * pi * 1k)",
        'echo "unit_f = $&unit"', 'echo "part_f = $&part"', ".endc", ".end"])
    log = spice.run(deck, tmp_path, "units")
    found = dict(re.findall(r"^(\w+_f) = (\S+)", log, re.M))
    terms = caps.kit_terms()
    assert float(found["unit_f"]) == pytest.approx(caps.unit_capacitance(70, 70, terms), rel=1e-5)
    assert float(found["part_f"]) == pytest.approx(caps.unit_capacitance(36.195, 36.195, terms), rel=1e-5)


# ------------------------------------------------------------------------------
# arrays of known answer
# ------------------------------------------------------------------------------
def test_whole_units():
    assert caps.array(12 * UNIT_F, TERMS) == (12, None)


def test_partial_unit():
    side = 40.0
    target = 5 * UNIT_F + 1.5e-15 * side ** 2 + 40e-18 * 4 * side
    assert caps.array(target, TERMS) == (5, pytest.approx(side))


def test_small_remainder_folds_into_one_larger_unit():
    full, partial = caps.array(5 * UNIT_F + 0.2e-12, TERMS)
    assert full == 4
    assert 70.0 < partial <= 75.0
    assert caps.array_capacitance(full, partial, TERMS) == pytest.approx(5 * UNIT_F + 0.2e-12, rel=1e-3)


@pytest.mark.parametrize("picofarads", [3.0, 7.0, 7.4, 8.4, 8.5, 20.0, 21.4, 77.0, 240.4, 1000.0])
def test_arrays_hit_their_target(picofarads):
    full, partial = caps.array(picofarads * 1e-12, TERMS)
    assert caps.array_capacitance(full, partial, TERMS) == pytest.approx(picofarads * 1e-12, rel=1e-3)
    assert partial is None or 26.0 <= partial <= 75.0 or full == 0


def test_design_of_the_committed_base():
    base = json.loads(caps.COEFFICIENTS.read_text())
    rows = caps.design(6.73e-9, 19.8, caps.COEFFICIENTS, TERMS)
    assert len(rows) == 7
    for (cell, tau, target, full, partial, drawn), fitted in zip(rows, base["taus"]):
        assert tau == pytest.approx(fitted * base["fc_normalised"] / 19.8)
        assert target == pytest.approx(6.73e-9 * tau)
        assert drawn == pytest.approx(target, rel=1e-3)


@pytest.mark.parametrize("text", ["{", '{"taus": [1, 2, 3], "fc_normalised": 0.3}',
                                  '{"taus": [1, 2, 3, 4, 5, 6, -7], "fc_normalised": 0.3}',
                                  '{"fc_normalised": 0.3}'])
def test_garbled_coefficients_fail(tmp_path, text):
    path = tmp_path / "coefficients.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        caps.design(6.73e-9, 19.8, path, TERMS)


# ------------------------------------------------------------------------------
# generated block
# ------------------------------------------------------------------------------
def committed_command():
    text = caps.FILTER.read_text()
    found = re.search(r"^\* Generated by (python3 -m golif\.caps .*); do not edit by hand\.$", text, re.M)
    assert found, "the filter netlist does not name the command that wrote its capacitors"
    return shlex.split(found.group(1))[3:]


def test_block_round_trips(tmp_path):
    rows = caps.design(6.73e-9, 19.8, caps.COEFFICIENTS, TERMS)
    block = caps.section(rows, "python3 -m golif.caps --gm-ns 6.73", TERMS)
    netlist = f"* head\n{caps.BEGIN}\n* old\n{caps.END}\n* tail\n"
    text = caps.replaced(netlist, block)
    assert text.startswith("* head\n") and text.endswith("* tail\n")
    assert caps.replaced(text, block) == text
    drawn = caps.drawn(text, TERMS)
    for cell, _, _, full, partial, capacitance in rows:
        assert drawn[cell] == (full, partial, pytest.approx(capacitance, rel=1e-6))


def test_committed_block_is_what_its_command_writes(tmp_path, capsys):
    copy = tmp_path / "golif_filter.spice"
    copy.write_text(caps.FILTER.read_text())
    arguments = committed_command()
    place = arguments.index("--write")
    arguments[place + 1] = str(copy)
    assert caps.main(arguments) == 0
    regenerated = copy.read_text().replace(f"--write {copy}", "--write netlist/golif_filter.spice")
    assert regenerated == caps.FILTER.read_text(), "the capacitor block is stale; run make caps"


def test_lead_resistors_put_every_zero_at_the_design_frequency():
    # R_j C_j is the same for every cell, and the rppd length gives R_j
    for picofarads in (17.154, 47.957, 250.08):
        length = caps.lead_length_um(picofarads * 1e-12)
        resistance = caps.LEAD_OHM_PER_UM * length + caps.LEAD_END_OHM
        zero = 1.0 / (2.0 * math.pi * resistance * picofarads * 1e-12)
        assert zero == pytest.approx(caps.ZERO_HZ, rel=1e-4)


def test_lead_capacitance_of_the_kit_rppd():
    # 0.484 pF for the 5235 um resistor of C7, from an AC run of the kit's rppd
    # in series with C7's array against an ideal resistor (2.79% more admittance)
    assert caps.lead_capacitance(5234.99) == pytest.approx(0.484e-12, rel=0.05)


def test_committed_arrays_match_tau_times_gm():
    arguments = committed_command()
    gm = float(arguments[arguments.index("--gm-ns") + 1]) * 1e-9
    fc = float(arguments[arguments.index("--fc-hz") + 1])
    drawn = caps.drawn(caps.FILTER.read_text(), caps.kit_terms())
    for cell, _, target, _, _, _ in caps.design(gm, fc):
        # the array and its series resistor's capacitance to VSS make up tau_j g
        lead = caps.lead_capacitance(caps.lead_length_um(target))
        assert drawn[cell][2] + lead == pytest.approx(target, rel=1e-3)


@pytest.mark.parametrize("damage", ["twice", "missing", "renamed", "resized", "gap", "no lead", "lead astray"])
def test_damaged_block_fails(damage):
    rows = caps.design(6.73e-9, 19.8, caps.COEFFICIENTS, TERMS)
    text = caps.section(rows, "command", TERMS)
    if damage == "twice":
        text += text
    elif damage == "missing":
        text = text.replace(caps.END, "")
    elif damage == "renamed":
        text = text.replace("xc3_1 CT3", "xc3_1 CT4")
    elif damage == "resized":
        text = text.replace("xc2_2 CT2 VSS cap_cmim w=70u l=70u", "xc2_2 CT2 VSS cap_cmim w=60u l=60u")
    elif damage == "no lead":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("xr5 "))
    elif damage == "lead astray":
        text = text.replace("xr6 X6 CT6", "xr6 X6 CT7")
    else:
        text = text.replace("xc1_5 CT1 VSS cap_cmim w=70u l=70u\n", "")
    with pytest.raises(ValueError):
        if damage == "twice":
            caps.replaced(text, "")
        caps.drawn(text, TERMS)
