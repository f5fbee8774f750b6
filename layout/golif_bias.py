# ------------------------------------------------------------------------------
# golif_bias.py: drawn bias mirror array of the Golif filter
# ------------------------------------------------------------------------------
import argparse
import math
import random
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# unit counts
# ------------------------------------------------------------------------------
# RT is the test-mode reference unit (ref0), RR the fifteen switched reference
# units, PU the follower's pull-up. Every other code is a tail of the filter.
# Two pull-up units keep the follower's VSG, and so the TM switch's gate drive,
# at fast_hot, where the tails' gate-drain tunnelling is largest. A tail's
# units drain into its cascode, which stands beside the array.
COUNTS = {
    "RT": 1, "RR": 15, "PU": 2,
    "T1": 5, "T2": 5, "T3": 5, "T4": 5, "T5": 5, "T6": 5, "T7": 5,
    "TA": 2, "TB": 20,
}
NET = {"RT": "IPTAT", "RR": "ref_switched", "PU": "gate",
       **{code: code.lower() + "_drain" for code in ("T1", "T2", "T3", "T4", "T5", "T6", "T7", "TA", "TB")}}
CASCODES = ["T1", "T2", "T3", "T4", "T5", "T6", "T7", "TA", "TB"]
GRID_ROWS = 5
SEED = 7

# ------------------------------------------------------------------------------
# layers (GDS layer, datatype)
# ------------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
MIM       = (36, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
VMIM      = (129, 0)
TEXT      = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}
PIN       = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}

# ------------------------------------------------------------------------------
# unit geometry, um
# ------------------------------------------------------------------------------
UNIT_W       = 11.55
UNIT_L       = 26.2
SD           = 0.34           # source or drain length, gives as = w * 0.34
PITCH_X      = 27.3
PITCH_Y      = 20.0
TRACK_Y0     = 12.8           # first channel track above a unit's origin
TRACK_PITCH  = 0.5
RISER_PITCH  = 0.6
PERIPHERY_X0 = 110.0          # follower, TM switch and inverter below the array
CAP_X0       = 170.0          # compensation capacitors beside them
CASCODE_W    = 0.5            # cascode width a unit
CASCODE_L    = 1.0

TRACKS = ["gate", "IPTAT", "ref_switched", "t1_drain", "t2_drain", "t3_drain", "t4_drain", "t5_drain",
          "t6_drain", "t7_drain", "ta_drain", "tb_drain", "VDD"]


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        self.cell.add(gdstk.rectangle((snap(min(x1, x2)), snap(min(y1, y2))),
                                      (snap(max(x1, x2)), snap(max(y1, y2))),
                                      layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y, width=0.4):
        self.box(PIN[layer], x - width / 2, y - width / 2, x + width / 2, y + width / 2)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    # contacts and vias
    def contact_column(self, x, y1, y2):
        """Contacts of 0.16 um at 0.34 um pitch centred on x, between y1 and y2."""
        count = int((y2 - y1 - 0.16) / 0.34 + 1e-6) + 1
        start = (y1 + y2) / 2 - ((count - 1) * 0.34 + 0.16) / 2
        for k in range(count):
            y = start + k * 0.34
            self.box(CONT, x - 0.08, y, x + 0.08, y + 0.16)

    def contact_row(self, x1, x2, y, pitch=0.34):
        count = int((x2 - x1 - 0.16) / pitch + 1e-6) + 1
        start = (x1 + x2) / 2 - ((count - 1) * pitch + 0.16) / 2
        for k in range(count):
            x = start + k * pitch
            self.box(CONT, x, y - 0.08, x + 0.16, y + 0.08)

    # Pads of 0.38 um meet the 0.144 um2 least area of Metal2 and Metal3.
    def via1(self, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box(METAL2, x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def via2(self, x, y):
        self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL2, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.box(METAL3, x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def via_stack_m3_m5(self, x, y):
        """Metal3 up to Metal5 with a 2 x 2 array of each via."""
        for layer in (METAL3, METAL4, METAL5):
            self.box(layer, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        for via in (VIA3, VIA4):
            for dx in (-0.205, 0.205):
                for dy in (-0.205, 0.205):
                    self.box(via, x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095)

    # transistor with the channel along x
    def mos(self, x, y, width, length, pmos, gate_contact=True):
        """Active from (x, y); returns source, drain and gate-contact centres."""
        right = x + 2 * SD + length
        self.box(ACTIV, x, y, right, y + width)
        self.box(GATPOLY, x + SD, y - 0.18, x + SD + length, y + width + 0.55 if gate_contact else y + width + 0.18)
        if pmos:
            self.box(PSD, x - 0.3, y - 0.3, right + 0.3, y + width + 0.3)
        self.contact_column(x + 0.15, y + 0.07, y + width - 0.07)
        self.contact_column(right - 0.15, y + 0.07, y + width - 0.07)
        top = y + width
        self.box(METAL1, x + 0.02, y + 0.02, x + 0.28, top - 0.02)
        self.box(METAL1, right - 0.28, y + 0.02, right - 0.02, top - 0.02)
        centre = x + SD + length / 2
        if gate_contact:
            span = min(length - 0.14, 1.2)
            self.contact_row(centre - span / 2, centre + span / 2, top + 0.31)
            self.box(METAL1, centre - span / 2 - 0.05, top + 0.2, centre + span / 2 + 0.05, top + 0.46)
        return (x + 0.15, y), (right - 0.15, y), (centre, top + 0.33)


# ------------------------------------------------------------------------------
# placement
# ------------------------------------------------------------------------------
def placement(counts=COUNTS, rows=GRID_ROWS, seed=SEED):
    """Common-centroid grid: code of every cell, keyed by (column, row) about the centre."""
    total = sum(counts.values())
    columns = math.ceil(total / rows)
    columns += 1 - columns % 2
    rng = random.Random(seed)
    while True:
        grid = try_placement(counts, columns, rows, rng)
        if grid:
            return grid, columns
        columns += 2


def try_placement(counts, columns, rows, rng):
    half_c, half_r = columns // 2, rows // 2
    free = {(c, r) for c in range(-half_c, half_c + 1) for r in range(-half_r, half_r + 1)}
    grid = {(0, 0): "RT"}
    free.discard((0, 0))

    # Odd counts take one zero-sum triple, and triples go in mirrored pairs.
    odd = sorted(code for code, count in counts.items() if count % 2 and count > 1)
    if len(odd) % 2:
        odd.append("DM")
    cells = sorted(free)
    for first, second in zip(odd[0::2], odd[1::2]):
        for _ in range(20000):
            p1, p2 = rng.sample(cells, 2)
            p3 = (-p1[0] - p2[0], -p1[1] - p2[1])
            triple = {p1, p2, p3}
            mirror = {(-c, -r) for c, r in triple}
            if len(triple) == 3 and triple <= free and mirror <= free and not triple & mirror:
                break
        else:
            return None
        for cell in triple:
            grid[cell] = first
        for cell in mirror:
            grid[cell] = second
        free -= triple | mirror

    # the rest in mirrored pairs, dealt round the codes in turn
    pairs = sorted({tuple(sorted([cell, (-cell[0], -cell[1])])) for cell in free})
    rng.shuffle(pairs)
    demand = {code: (count - 3 * (code in odd)) // 2 for code, count in counts.items() if code not in ("RT", "PU")}
    pull_up = counts.get("PU", 0)
    if 2 * sum(demand.values()) + pull_up > 2 * len(pairs):
        return None
    queue = list(pairs)
    while any(demand.values()):
        for code in sorted(demand):
            if demand[code]:
                for cell in queue.pop():
                    grid[cell] = code
                demand[code] -= 1

    # pull-up units, which set no ratio, then inner dummies
    rest = [cell for pair in queue for cell in pair]
    for index, cell in enumerate(rest):
        grid[cell] = "PU" if index < pull_up else "DM"

    # every ratio code centred on RT
    for code in counts:
        if code in ("RT", "PU"):
            continue
        cells_of = [cell for cell, name in grid.items() if name == code]
        assert len(cells_of) == counts[code]
        assert sum(c for c, _ in cells_of) == 0 and sum(r for _, r in cells_of) == 0
    return grid


def placement_map(grid, columns, rows=GRID_ROWS):
    half_c, half_r = columns // 2, rows // 2
    ring = " ".join([".."] * (columns + 2))
    lines = [ring]
    for r in range(half_r, -half_r - 1, -1):
        lines.append(" ".join([".."] + [grid[(c, r)] for c in range(-half_c, half_c + 1)] + [".."]))
    lines.append(ring)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# drawing
# ------------------------------------------------------------------------------
def draw(cell, grid, columns, rows=GRID_ROWS):
    d = Drawing(cell)
    half_c, half_r = columns // 2, rows // 2
    all_columns, all_rows = columns + 2, rows + 2
    track_y = {net: TRACK_Y0 + TRACK_PITCH * k for k, net in enumerate(TRACKS)}
    array_right = all_columns * PITCH_X
    riser_x0 = array_right + 2.0
    riser_x = {net: riser_x0 + RISER_PITCH * k for k, net in enumerate(TRACKS)}
    top = all_rows * PITCH_Y

    # wells and implant
    d.box(NWELL, -1.6, -2.0, array_right + 0.6, top - 0.6)
    for row in range(all_rows):
        y0 = row * PITCH_Y
        d.box(PSD, -0.3, y0 - 0.3, array_right - PITCH_X + 2 * SD + UNIT_L + 0.3, y0 + UNIT_W + 0.3)

        # well tap along the row, joined to the VDD riser
        d.box(ACTIV, -0.8, y0 - 1.2, array_right - 0.6, y0 - 0.8)
        d.contact_row(-0.7, array_right - 0.7, y0 - 1.0, pitch=2.0)
        d.box(METAL1, -0.85, y0 - 1.25, riser_x["VDD"] + 0.145, y0 - 0.75)
        d.via1(riser_x["VDD"], y0 - 1.0)
        d.via2(riser_x["VDD"], y0 - 1.0)

    # units
    start = {}
    for column in range(all_columns):
        for row in range(all_rows):
            x0, y0 = column * PITCH_X, row * PITCH_Y
            inner = (column - 1 - half_c, row - 1 - half_r)
            code = grid.get(inner, "DM")
            source, drain, gate = d.mos(x0, y0, UNIT_W, UNIT_L, pmos=True)

            # source down to the well tap
            d.box(METAL1, source[0] - 0.13, y0 - 1.0, source[0] + 0.13, y0 + 0.1)
            if code == "DM":
                d.box(METAL1, drain[0] - 0.13, y0 - 1.0, drain[0] + 0.13, y0 + 0.1)
                d.box(METAL1, gate[0], gate[1] - 0.13, drain[0] + 0.13, gate[1] + 0.13)
                d.box(METAL1, drain[0] - 0.13, y0 + UNIT_W - 0.1, drain[0] + 0.13, gate[1] + 0.13)
                continue
            net = NET[code]
            d.box(METAL1, drain[0] - 0.13, y0 + UNIT_W - 0.1, drain[0] + 0.13, y0 + track_y[net] + 0.145)
            d.via1(drain[0], y0 + track_y[net])
            d.box(METAL1, gate[0] - 0.13, gate[1], gate[0] + 0.13, y0 + track_y["gate"] + 0.145)
            d.via1(gate[0], y0 + track_y["gate"])
            for used, x in ((net, drain[0]), ("gate", gate[0])):
                start[(row, used)] = min(x, start.get((row, used), x))

    # channel tracks, each from its first via to its riser
    for (row, net), x in start.items():
        y = row * PITCH_Y + track_y[net]
        d.box(METAL2, x - 0.3, y - 0.1, riser_x[net] + 0.19, y + 0.1)
        d.via2(riser_x[net], y)

    # risers, and the staircase of the nets that leave for the periphery
    leaving = ["gate", "ref_switched", "IPTAT", "VDD"]
    stair_y = {net: -4.0 - 1.0 * k for k, net in enumerate(leaving)}
    bottom = {net: stair_y.get(net, -3.0) for net in TRACKS}
    for net, x in riser_x.items():
        d.box(METAL3, x - 0.1, bottom[net] - 0.145, x + 0.1, (all_rows - 1) * PITCH_Y + track_y["tb_drain"] + 0.145)
    for net in leaving:
        d.via2(riser_x[net], stair_y[net])
    return d, stair_y, riser_x


def draw_periphery(d, stair_y, riser_x, x0):
    """Follower, compensation capacitors, TM switch and its inverter."""

    def run(net, x_to):
        d.box(METAL2, riser_x[net] - 0.145, stair_y[net] - 0.1, x_to, stair_y[net] + 0.1)

    # NWell devices: follower and inverter PMOS
    well_y = -24.0
    d.box(NWELL, x0 - 1.5, well_y - 3.6, x0 + 38.5, well_y + 3.0)
    follower = d.mos(x0, well_y, 1.0, 30.0, pmos=True)
    inv_p = d.mos(x0 + 34.0, well_y, 0.5, 2.0, pmos=True)
    tap_y = well_y - 2.4
    d.box(ACTIV, x0 - 0.6, tap_y - 0.2, x0 + 33.4, tap_y + 0.2)
    d.contact_row(x0 - 0.5, x0 + 33.3, tap_y, pitch=2.0)
    d.box(METAL1, x0 - 0.65, tap_y - 0.25, x0 + 33.45, tap_y + 0.25)

    # substrate devices: inverter NMOS and TM switch
    sub_y = -36.0
    inv_n = d.mos(x0 + 34.0, sub_y, 0.5, 2.0, pmos=False)
    switch = d.mos(x0 + 40.0, sub_y, 0.5, 1.0, pmos=False)
    ptap_y = sub_y - 2.4
    d.box(ACTIV, x0 - 0.6, ptap_y - 0.2, x0 + 42.5, ptap_y + 0.2)
    d.box(PSD, x0 - 0.9, ptap_y - 0.5, x0 + 42.8, ptap_y + 0.5)
    d.contact_row(x0 - 0.5, x0 + 42.4, ptap_y, pitch=2.0)
    d.box(METAL1, x0 - 0.65, ptap_y - 0.25, x0 + 42.55, ptap_y + 0.25)
    d.label(METAL1, "VSS", x0 + 10.0, ptap_y, width=0.3)

    # VDD: inverter PMOS source, and a jumper down to the small well's tap
    run("VDD", inv_p[0][0] + 0.145)
    d.via1(inv_p[0][0], stair_y["VDD"])
    d.box(METAL1, inv_p[0][0] - 0.13, stair_y["VDD"], inv_p[0][0] + 0.13, well_y - 1.0)
    d.via1(inv_p[0][0], well_y - 1.0)
    d.box(METAL2, x0 + 33.0 - 0.145, well_y - 1.1, inv_p[0][0], well_y - 0.9)
    d.via1(x0 + 33.0, well_y - 1.0)
    d.box(METAL1, x0 + 32.87, tap_y, x0 + 33.13, well_y - 1.0)

    # VSS: follower drain and inverter NMOS source
    d.box(METAL1, follower[1][0] - 0.13, well_y + 0.1, follower[1][0] + 0.13, well_y - 1.0)
    d.via1(follower[1][0], well_y - 1.0)
    d.box(METAL2, follower[1][0] - 0.1, ptap_y, follower[1][0] + 0.1, well_y - 1.0)
    d.via1(follower[1][0], ptap_y)
    d.box(METAL1, inv_n[0][0] - 0.13, ptap_y, inv_n[0][0] + 0.13, sub_y + 0.1)

    # gate line: follower source, capacitor bottom plate
    run("gate", follower[0][0] + 0.145)
    d.via1(follower[0][0], stair_y["gate"])
    d.box(METAL1, follower[0][0] - 0.13, stair_y["gate"], follower[0][0] + 0.13, well_y + 0.5)

    # ref_switched: down to the switch drain on Metal3
    run("ref_switched", switch[1][0] + 0.145)
    d.via2(switch[1][0], stair_y["ref_switched"])
    d.box(METAL3, switch[1][0] - 0.1, sub_y + 0.25, switch[1][0] + 0.1, stair_y["ref_switched"])
    d.via2(switch[1][0], sub_y + 0.25)
    d.via1(switch[1][0], sub_y + 0.25)

    # IPTAT: follower gate, and the switch source on Metal3
    run("IPTAT", follower[2][0] - 0.19)
    d.via1(follower[2][0], stair_y["IPTAT"])
    d.box(METAL1, follower[2][0] - 0.13, follower[2][1], follower[2][0] + 0.13, stair_y["IPTAT"])
    d.via2(switch[0][0], stair_y["IPTAT"])
    d.box(METAL3, switch[0][0] - 0.1, sub_y + 0.25, switch[0][0] + 0.1, stair_y["IPTAT"])
    d.via2(switch[0][0], sub_y + 0.25)
    d.via1(switch[0][0], sub_y + 0.25)

    # tm_inv: inverter drains to the switch gate
    d.box(METAL1, inv_n[1][0] - 0.13, sub_y + 0.4, inv_n[1][0] + 0.13, well_y + 0.4)
    d.box(METAL1, inv_n[1][0] - 0.13, sub_y + 2.37, switch[2][0] + 0.13, sub_y + 2.63)
    d.box(METAL1, switch[2][0] - 0.13, switch[2][1], switch[2][0] + 0.13, sub_y + 2.63)

    # TM: both inverter gates
    d.box(METAL1, inv_n[2][0] - 0.13, inv_n[2][1], inv_n[2][0] + 0.13, inv_p[2][1])
    d.label(METAL1, "TM", inv_n[2][0], sub_y + 5.0, width=0.2)

    # compensation capacitors below the array, top plates on IPTAT
    side = 74.0
    for index in range(3):
        cx, cy = CAP_X0 + index * (side + 6.0), -12.0 - side
        top_hi = capacitor(d, cx, cy, side)

        # top plate up onto a Metal5 island, then Metal3 to the IPTAT run
        island_x, island_y = cx + side / 2, -9.5
        d.box(TOPMETAL1, island_x - 1.5, cy + top_hi - 2.0, island_x + 1.5, island_y + 1.0)
        d.box(METAL5, island_x - 1.5, island_y - 1.0, island_x + 1.5, island_y + 1.0)
        for dx in (-0.5, 0.5):
            d.box(TOPVIA1, island_x + dx - 0.21, island_y - 0.21, island_x + dx + 0.21, island_y + 0.21)
        d.via_stack_m3_m5(island_x, island_y)
        d.box(METAL3, island_x - 0.1, island_y, island_x + 0.1, stair_y["IPTAT"])
        d.via2(island_x, stair_y["IPTAT"])

        # bottom plate up on Metal3 to the gate run
        plate_x, plate_y = cx + 2.0, cy + side - 1.0
        d.via_stack_m3_m5(plate_x, plate_y)
        d.box(METAL3, plate_x - 0.1, plate_y, plate_x + 0.1, stair_y["gate"])
        d.via2(plate_x, stair_y["gate"])
    d.box(METAL2, CAP_X0 + 1.8, stair_y["gate"] - 0.1, riser_x["gate"], stair_y["gate"] + 0.1)
    d.box(METAL2, CAP_X0 + side / 2 - 0.2, stair_y["IPTAT"] - 0.1, riser_x["IPTAT"], stair_y["IPTAT"] + 0.1)

    # port labels on the runs
    d.label(METAL2, "VDD", riser_x["gate"] - 2.0, stair_y["VDD"], width=0.2)
    d.label(METAL2, "IPTAT", riser_x["gate"] - 2.0, stair_y["IPTAT"], width=0.2)


def draw_cascodes(d, riser_x):
    """Output cascodes in a column right of the risers, gates on IPTAT."""
    tap_x = riser_x["VDD"] + 1.7
    device_x = tap_x + 1.6
    spine_x = device_x + 2 * SD + CASCODE_L + 1.8
    iptat_y = 0.3
    gap = 3.0

    # Metal2 crossing the risers stays clear of each row's channel tracks and well-tap via.
    def clear(y):
        offset = y % PITCH_Y
        return 0.0 <= offset <= TRACK_Y0 - 0.8

    # devices, each source fed from its riser
    gates = []
    cursor = iptat_y + 0.9
    for code in CASCODES:
        width = CASCODE_W * COUNTS[code]
        margin = min(0.5, width / 2)
        feed_y = cursor + margin
        while not clear(feed_y):
            feed_y += 0.1
            if feed_y > cursor + width - margin:
                cursor += 0.5
                feed_y = cursor + margin
        source, drain, gate = d.mos(device_x, cursor, width, CASCODE_L, pmos=True)
        net = NET[code]
        d.via2(riser_x[net], feed_y)
        d.box(METAL2, riser_x[net] - 0.145, feed_y - 0.1, source[0], feed_y + 0.1)
        d.via1(source[0], feed_y)
        d.label(METAL1, code, drain[0], cursor + width / 2, width=0.2)
        d.box(METAL1, gate[0], gate[1] - 0.13, spine_x + 0.145, gate[1] + 0.13)
        d.via1(spine_x, gate[1])
        gates.append(gate[1])
        cursor += width + gap
    top = cursor - gap

    # gates on IPTAT
    d.via2(riser_x["IPTAT"], iptat_y)
    d.box(METAL2, riser_x["IPTAT"] - 0.145, iptat_y - 0.1, spine_x + 0.1, iptat_y + 0.1)
    d.box(METAL2, spine_x - 0.1, iptat_y - 0.1, spine_x + 0.1, max(gates) + 0.1)

    # own well, tapped to the VDD line of the bottom row
    d.box(NWELL, tap_x - 0.7, -1.7, device_x + 2 * SD + CASCODE_L + 1.0, top + 1.2)
    d.box(ACTIV, tap_x - 0.2, -1.2, tap_x + 0.2, top)
    d.contact_column(tap_x, -1.13, top - 0.07)
    d.box(METAL1, tap_x - 0.15, -1.25, tap_x + 0.15, top)
    d.box(METAL1, riser_x["VDD"], -1.25, tap_x + 0.15, -0.75)


def capacitor(d, cx, cy, side):
    """cap_cmim of side x side um at (cx, cy); returns the top plate's upper edge offset."""
    d.box(MIM, cx, cy, cx + side, cy + side)
    d.box(METAL5, cx - 0.6, cy - 0.6, cx + side + 0.6, cy + side + 0.6)
    count = int((side - 0.72 + 0.84) / 1.26 + 1e-6)
    offset = snap((side - (count * 1.26 - 0.84 + 0.72)) / 2)
    for i in range(count):
        for j in range(count):
            x, y = cx + offset + 0.36 + 1.26 * i, cy + offset + 0.36 + 1.26 * j
            d.box(VMIM, x, y, x + 0.42, y + 0.42)
    low = offset - 0.06
    high = offset + 0.36 + 1.26 * (count - 1) + 0.42 + 0.42
    d.box(TOPMETAL1, cx + low, cy + low, cx + high, cy + high)
    return high


def build():
    grid, columns = placement()
    library = gdstk.Library("golif_bias", unit=1e-6, precision=5e-9)
    cell = library.new_cell("golif_bias")
    d, stair_y, riser_x = draw(cell, grid, columns)
    draw_periphery(d, stair_y, riser_x, PERIPHERY_X0)
    draw_cascodes(d, riser_x)
    return library, grid, columns


def figure(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = {ACTIV: "#3a9d23", GATPOLY: "#d62728", METAL1: "#1f77b4", METAL2: "#9467bd",
               METAL3: "#ff7f0e", METAL5: "#8c564b", TOPMETAL1: "#7f7f7f"}
    figure_, axes = plt.subplots(figsize=(9, 4.2), dpi=110)
    for layer, colour in colours.items():
        shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=0.45))
    (x1, y1), (x2, y2) = cell.bounding_box()
    axes.set_xlim(x1, x2)
    axes.set_ylim(y1, y2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    figure_.tight_layout()
    figure_.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="Draw the Golif bias mirror array")
    parser.add_argument("--out", default="build/layout/golif_bias.gds")
    parser.add_argument("--map", action="store_true", help="print the placement map")
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()

    library, grid, columns = build()
    if args.map:
        print(placement_map(grid, columns))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    if args.png:
        figure(library.cells[0], args.png)


if __name__ == "__main__":
    main()
