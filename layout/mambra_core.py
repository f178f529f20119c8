#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mambra_core.py  core layout from the SG13G2 KLayout PCells
# ------------------------------------------------------------------------------
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Drawing, output_path, series_nodes, um  # noqa: E402

OUTPUT = output_path(globals(), "build/layout/mambra_core.gds")
PORTS = ["vreg", "vss", "iota", "trim0", "trim1", "trim2", "trim3", "trim4",
         "slope0", "slope1", "slope2", "vref"]

# ------------------------------------------------------------------------------
# Device sizes, um (finger width, length, fingers), as in the schematic
# ------------------------------------------------------------------------------
PTAT_L      = 6.0
M1_FINGER   = 0.5
M1_FINGERS  = 600
UNIT_FINGER = 0.5
M2_FINGERS  = 75
M4_FINGERS  = 59
DAC_FINGERS = [1, 2, 4, 8, 16]
M6_FINGERS  = 38
MS1_FINGERS = 19
MT1C_FINGERS = 20
MT2S_FINGERS = 1

CTAT_L      = 12.0
CTAT_FINGER = 2.0
M3_FINGERS  = 40
M5_FINGERS  = 40
M9_FINGERS  = 20
MT2C_FINGERS = 4

PWL_L       = 8.0
PWL_FINGER  = 1.0
M7_FINGERS  = 23
M8_FINGERS  = 50

R_WIDTH     = 1.0
R_LENGTH    = 10.5
R1_UNITS    = 21
R2_UNITS    = 59
R3_UNITS    = 39
R4_UNITS    = 3
R5_WIDTH    = 0.5
R5_LENGTH   = 60.5
R5_UNITS    = 16

C5_SIDE     = 57.7
C5_UNITS    = 2
C2_SIDE     = 63.2
C2_UNITS    = 2

Q2_UNITS    = 8

# finger width and length of the single-finger units
OTA_PAIR    = (8.0, 16.0)
OTA_LOAD    = (10.0, 10.0)
TAIL        = (2.0, 12.0)
TAIL_DIODE  = (1.0, 12.0)
M7C         = (2.0, 2.0)
M8C         = (4.0, 2.0)
M10         = (2.0, 8.0)
SLOPE_UNITS = [1, 2, 4]
PULL        = (0.5, 40.0)
BUFFER      = (0.5, 1.0)
INVERTER    = (0.5, 0.5)
SWITCH      = (1.0, 0.5)

# ------------------------------------------------------------------------------
# Drawing rules, um
# ------------------------------------------------------------------------------
ROW_LENGTH   = 360.0
UNIT_FINGERS = 2
UNIT_GAP     = 0.5
PLATE_GAP    = 2.0
TRACK_PITCH  = 0.6
TRUNK_PITCH  = 0.6
WIRE         = 0.3
VIA          = 0.19
CHANNEL_GAP  = 1.0
TIE_GAP      = 1.0
TRUNK_MARGIN = 4.0

drawing = Drawing("mambra_core")
box, square, strap, pcell = drawing.box, drawing.square, drawing.strap, drawing.pcell

# ------------------------------------------------------------------------------
# Units: a PCell with its pins
# ------------------------------------------------------------------------------
# A pin is (x, y, net, side). Side "up" is routed to the channel above the
# row, "down" to the channel below it. Every pin sits on Metal1 and gets a
# Via1, except those marked "m2" that already are on Metal2.
class Unit:
    def __init__(self, cell, pins, draw=None):
        self.cell = cell
        self.pins = pins
        self.draw = draw
        self.gap = UNIT_GAP
        bbox = cell.dbbox()
        self.left, self.right = bbox.left, bbox.right
        self.bottom, self.top = bbox.bottom, bbox.top
        for x, y, *_ in pins:
            self.bottom = min(self.bottom, y - 0.2)
            self.top = max(self.top, y + 0.2)


def mos(model, finger, length, fingers, nets, gate):
    """nets: one per source/drain strip, left to right"""
    assert len(nets) == fingers + 1
    cell = pcell("pmos" if "pmos" in model else "nmos",
                 {"model": model, "w": um(finger * fingers), "l": um(length), "ng": fingers})
    pitch = length + 0.38
    pins = [(0.15 + i * pitch, finger - 0.145, net, "up") for i, net in enumerate(nets)]
    gate_x = 0.34 + (fingers * pitch - 0.38) / 2
    pins.append((gate_x, -0.37, gate, "down"))

    def draw(x, y):
        for i in range(fingers + 1):
            strip = x + 0.15 + i * pitch
            box("Metal1", strip - 0.145, y + finger - 0.29, strip + 0.145, y + finger)
        box("GatPoly", x + 0.34, y - 0.62, x + 0.34 + fingers * pitch - 0.38, y - 0.12)
        square("Cont", x + gate_x, y - 0.37, 0.16)
        square("Metal1", x + gate_x, y - 0.37, 0.36)
    unit = Unit(cell, pins, draw)
    unit.bottom = min(unit.bottom, -0.7)
    return unit


def pmos(finger, length, fingers, nets, gate):
    return mos("sg13_lv_pmos", finger, length, fingers, nets, gate)


def nmos(finger, length, fingers, nets, gate):
    return mos("sg13_lv_nmos", finger, length, fingers, nets, gate)


def resistor(width, length, top_net, bottom_net):
    cell = pcell("rppd", {"w": um(width), "l": um(length), "b": 0, "ps": "0.18u"})
    return Unit(cell, [(width / 2, length + 0.28, top_net, "up"),
                       (width / 2, -0.28, bottom_net, "down")])


def npn(net):
    # Base and collector are joined beside the emitter; the emitter goes to the
    # row's own Metal3 line through a Via2 on its Metal2 plate.
    cell = pcell("npn13G2", {"Nx": 1})

    def draw(x, y):
        box("Metal1", x + 0.9, y + 1.01, x + 1.6, y + 1.25)
        box("Metal1", x + 0.9, y - 1.26, x + 1.6, y - 1.02)
        box("Metal1", x + 1.3, y - 1.26, x + 1.6, y + 1.25)
    return Unit(cell, [(-0.5, 1.13, net, "up"), (0.0, 0.0, "vss", "emitter")], draw)


def cap(side, top_net, bottom_net):
    cell = pcell("cmim", {"w": um(side), "l": um(side)})
    top_stack = pcell("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1"})
    bottom_stack = pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5"})
    middle = side / 2

    def draw(x, y):
        box("TopMetal1", x + middle - 1.0, y + side - 1.0, x + middle + 1.0, y + side + 3.0)
        drawing.place(top_stack, x + middle, y + side + 2.2)
        box("Metal5", x + middle - 1.0, y - 0.5, x + middle + 1.0, y - 3.0)
        drawing.place(bottom_stack, x + middle, y - 2.4)
    unit = Unit(cell, [(middle, side + 2.2, top_net, "up m2"), (middle, -2.4, bottom_net, "down m2")], draw)
    unit.top, unit.bottom = side + 3.2, -3.4
    # wide plates need 0.6 um beside them
    unit.gap = PLATE_GAP
    return unit


# ------------------------------------------------------------------------------
# Placement helpers
# ------------------------------------------------------------------------------
def interleave(groups):
    """groups: (name, count, factory); units spread evenly through the sequence"""
    keyed = []
    for order, (name, count, factory) in enumerate(groups):
        for k in range(count):
            keyed.append(((k + 0.5) / count, order, k, factory))
    return [factory(k) for _, _, k, factory in sorted(keyed, key=lambda item: item[:3])]


def row_length(units):
    return sum(unit.right - unit.left + unit.gap for unit in units)


def wrap(units, dummy=None, length=ROW_LENGTH):
    rows, row, used = [], [], 0.0
    for unit in units:
        width = unit.right - unit.left + unit.gap
        if row and used + width > length:
            rows.append(row)
            row, used = [], 0.0
        row.append(unit)
        used += width
    rows.append(row)
    if dummy:
        rows = [[dummy()] + row + [dummy()] for row in rows]
    return rows


def fingers_to_units(fingers, per_unit=UNIT_FINGERS):
    sizes = [per_unit] * (fingers // per_unit)
    if fingers % per_unit:
        sizes.append(fingers % per_unit)
    return sizes


def strips(source, drain, fingers):
    return [source if i % 2 == 0 else drain for i in range(fingers + 1)]


# ------------------------------------------------------------------------------
# PTAT array: gate a1out, source vreg
# ------------------------------------------------------------------------------
def ptat_group(name, drain, finger, fingers):
    sizes = fingers_to_units(fingers, UNIT_FINGERS)
    return (name, len(sizes),
            lambda k: pmos(finger, PTAT_L, sizes[k], strips("vreg", drain, sizes[k]), "a1out"))


ptat_groups = [
    ptat_group("XM1", "na", M1_FINGER, M1_FINGERS),
    ptat_group("XM2", "nb", UNIT_FINGER, M2_FINGERS),
    ptat_group("XM4", "nout", UNIT_FINGER, M4_FINGERS),
    ptat_group("XM6", "n7c", UNIT_FINGER, M6_FINGERS),
    ptat_group("XMs1", "nsense", UNIT_FINGER, MS1_FINGERS),
    ptat_group("XMt1c", "ntail1", UNIT_FINGER, MT1C_FINGERS),
    ptat_group("XMt2s", "ntail2", UNIT_FINGER, MT2S_FINGERS),
]
for bit, fingers in enumerate(DAC_FINGERS):
    ptat_groups.append(ptat_group(f"XMdac{bit}", f"ndac{bit}", UNIT_FINGER, fingers))


def ptat_dummy():
    return pmos(UNIT_FINGER, PTAT_L, 2, ["vreg"] * 3, "vreg")


# ------------------------------------------------------------------------------
# CTAT array: gate a2out, source vreg
# ------------------------------------------------------------------------------
def ctat_group(name, drain, fingers):
    sizes = fingers_to_units(fingers)
    return (name, len(sizes),
            lambda k: pmos(CTAT_FINGER, CTAT_L, sizes[k], strips("vreg", drain, sizes[k]), "a2out"))


ctat_groups = [ctat_group("XM3", "nc", M3_FINGERS),
               ctat_group("XM5", "nout", M5_FINGERS),
               ctat_group("XM9", "npwl", M9_FINGERS),
               ctat_group("XMt2c", "ntail2", MT2C_FINGERS)]


def ctat_dummy():
    return pmos(CTAT_FINGER, CTAT_L, 2, ["vreg"] * 3, "vreg")


# ------------------------------------------------------------------------------
# PWL sink: M7 diode and M8 mirror
# ------------------------------------------------------------------------------
def pwl_group(name, drain, fingers):
    sizes = fingers_to_units(fingers)
    return (name, len(sizes),
            lambda k: nmos(PWL_FINGER, PWL_L, sizes[k], strips("vss", drain, sizes[k]), "n7"))


pwl_groups = [pwl_group("XM7", "n7", M7_FINGERS), pwl_group("XM8", "n8", M8_FINGERS)]


def pwl_dummy():
    return nmos(PWL_FINGER, PWL_L, 2, ["vss"] * 3, "vss")


# ------------------------------------------------------------------------------
# Resistor array: R1 to R4 units interleaved, series chains alternate ends
# ------------------------------------------------------------------------------
def chain(first, last, prefix, count):
    nodes = series_nodes(first, last, prefix, count)
    return lambda k: resistor(R_WIDTH, R_LENGTH, *nodes[k])


resistor_groups = [
    ("R1", R1_UNITS, chain("nb", "nq2", "nr1", R1_UNITS)),
    ("R2", R2_UNITS, chain("nc", "vss", "nr2", R2_UNITS)),
    ("R3", R3_UNITS, chain("nout", "ntap", "nr3", R3_UNITS)),
    ("R4", R4_UNITS, lambda k: resistor(R_WIDTH, R_LENGTH, "ntap", "vss")),
]


def r5_unit(k):
    return resistor(R5_WIDTH, R5_LENGTH, *series_nodes("nout", "vref", "nr5", R5_UNITS)[k])


# ------------------------------------------------------------------------------
# OTAs: common-centroid input pairs, mirror loads, tails
# ------------------------------------------------------------------------------
OTAS = {"xa1": ("nb", "na", "a1out"), "xa2": ("nc", "nb", "a2out")}

pair_row, load_row = [], []
for name, (inp, inn, out) in OTAS.items():
    d1, tail = f"{name}_d1", f"{name}_tail"
    pair_a = nmos(*OTA_PAIR, 1, [tail, d1], inp)
    pair_b = nmos(*OTA_PAIR, 1, [tail, out], inn)
    pair_dummy = nmos(*OTA_PAIR, 1, ["vss", "vss"], "vss")
    pair_row += [pair_dummy, pair_a, pair_b, pair_b, pair_a, pair_dummy]
    load_a = pmos(*OTA_LOAD, 1, ["vreg", d1], d1)
    load_b = pmos(*OTA_LOAD, 1, ["vreg", out], d1)
    load_dummy = pmos(*OTA_LOAD, 1, ["vreg", "vreg"], "vreg")
    load_row += [load_dummy, load_a, load_b, load_b, load_a, load_dummy]

# ------------------------------------------------------------------------------
# Small devices
# ------------------------------------------------------------------------------
bias_row = [nmos(*TAIL, 1, ["vss", "vss"], "vss"),
            nmos(*TAIL, 1, ["vss", "iota"], "iota"),
            nmos(*TAIL, 1, ["vss", "xa1_tail"], "ntail1"),
            nmos(*TAIL, 1, ["vss", "xa2_tail"], "ntail2"),
            nmos(*TAIL, 1, ["vss", "iota"], "iota"),
            nmos(*TAIL, 1, ["vss", "vss"], "vss"),
            nmos(*TAIL_DIODE, 1, ["vss", "ntail1"], "ntail1"),
            nmos(*TAIL_DIODE, 1, ["vss", "ntail2"], "ntail2"),
            nmos(*M7C, 1, ["n7", "n7c"], "n7c"),
            nmos(*M8C, 1, ["n8", "npwl"], "n7c")]

long_nmos = [nmos(*PULL, 1, ["vss", "nsense"], "iota")]
long_nmos += [nmos(*PULL, 1, ["vss", f"trim{bit}"], "vreg") for bit in range(4)]
long_nmos.append(nmos(*PULL, 1, ["trim4", "vreg"], "vreg"))
long_nmos += [nmos(*PULL, 1, ["vss", "slope0"], "vreg"),
              nmos(*PULL, 1, ["slope1", "vreg"], "vreg"),
              nmos(*PULL, 1, ["vss", "slope2"], "vreg")]

logic_nmos, logic_pmos, switches = [], [], []
for bit in range(5):
    logic_nmos += [nmos(*INVERTER, 1, ["vss", f"bitn{bit}"], f"trim{bit}"),
                   nmos(*INVERTER, 1, ["vss", f"bit{bit}"], f"bitn{bit}")]
    logic_pmos += [pmos(*BUFFER, 1, ["vreg", f"bitn{bit}"], f"trim{bit}"),
                   pmos(*INVERTER, 1, ["vreg", f"bit{bit}"], f"bitn{bit}")]
    switches += [pmos(*SWITCH, 1, [f"ndac{bit}", "nout"], f"bitn{bit}"),
                 pmos(*SWITCH, 1, [f"ndac{bit}", "vss"], f"bit{bit}")]
for bit in range(len(SLOPE_UNITS)):
    logic_nmos += [nmos(*INVERTER, 1, ["vss", f"sbitn{bit}"], f"slope{bit}"),
                   nmos(*INVERTER, 1, ["vss", f"sbit{bit}"], f"sbitn{bit}")]
    logic_pmos += [pmos(*BUFFER, 1, ["vreg", f"sbitn{bit}"], f"slope{bit}"),
                   pmos(*INVERTER, 1, ["vreg", f"sbit{bit}"], f"sbitn{bit}")]
    switches += [pmos(*SWITCH, 1, ["npwl", f"ng{bit}"], f"sbitn{bit}"),
                 pmos(*SWITCH, 1, ["vreg", f"ng{bit}"], f"sbit{bit}")]

misc_pmos = logic_pmos + switches

# ------------------------------------------------------------------------------
# PWL copy: M10 diode units in the middle of the slope bank, dummies at the ends
# ------------------------------------------------------------------------------
def pwl_copy(gate, drain):
    return pmos(*M10, 1, ["vreg", drain], gate)


assert SLOPE_UNITS == [1, 2, 4]
pwl_copy_row = [pwl_copy("vreg", "vreg")]
pwl_copy_row += [pwl_copy(gate, "ntap") for gate in ("ng2", "ng1", "ng2")]
pwl_copy_row += [pwl_copy("npwl", "npwl"), pwl_copy("ng0", "ntap"), pwl_copy("npwl", "npwl")]
pwl_copy_row += [pwl_copy(gate, "ntap") for gate in ("ng2", "ng1", "ng2")]
pwl_copy_row += [pwl_copy("vreg", "vreg")]

# Ms3 and Ms4 have their bodies on a1out and a2out, so each sits in a well of its own.
startup_row = [pmos(*SWITCH, 1, ["a1out", "vss"], "nsense")]

# Q1 in the centre of a 3 by 3 array, so the schematic must keep eight Q2 devices
assert Q2_UNITS == 8
npn_rows = []
for row in range(3):
    nets = ["na" if (row, column) == (1, 1) else "nq2" for column in range(3)]
    npn_rows.append([npn(net) for net in nets])

caps = [cap(C5_SIDE, "vref", "vss") for _ in range(C5_UNITS)]
caps += [cap(C2_SIDE, "a2out", "nc") for _ in range(C2_UNITS)]

# ------------------------------------------------------------------------------
# Row list, bottom to top: (units, body, tie net)
# ------------------------------------------------------------------------------
ROWS = [(caps, "cap", None)]
# R5 stands beside the R1 to R4 array, in its last row where it fits.
resistor_rows = wrap(interleave(resistor_groups), lambda: resistor(R_WIDTH, R_LENGTH, "vss", "vss"))
r5_row = [resistor(R5_WIDTH, R5_LENGTH, "vss", "vss")] + [r5_unit(k) for k in range(R5_UNITS)]
r5_row += [resistor(R5_WIDTH, R5_LENGTH, "vss", "vss")]
if row_length(resistor_rows[-1]) + row_length(r5_row) <= ROW_LENGTH:
    resistor_rows[-1] += r5_row
else:
    resistor_rows.append(r5_row)
ROWS += [(row, "res", None) for row in resistor_rows]
ROWS += [(row, "npn", "vss") for row in npn_rows]
ROWS += [(pair_row, "nmos", "vss"), (load_row, "pmos", "vreg"), (bias_row, "nmos", "vss"),
         (long_nmos, "nmos", "vss"), (logic_nmos, "nmos", "vss")]
ROWS += [(row, "nmos", "vss") for row in wrap(interleave(pwl_groups), pwl_dummy)]
ROWS += [(row, "pmos", "vreg") for row in wrap(interleave(ptat_groups), ptat_dummy)]
ROWS += [(row, "pmos", "vreg") for row in wrap(interleave(ctat_groups), ctat_dummy)]
ROWS += [(row, "pmos", "vreg") for row in wrap(misc_pmos)]
ROWS.append((pwl_copy_row, "pmos", "vreg"))
ROWS.append((startup_row, "pmos", "a1out"))
ROWS.append(([pmos(*SWITCH, 1, ["a2out", "vss"], "nsense")], "pmos", "a2out"))

# ------------------------------------------------------------------------------
# Placement in x and channel contents
# ------------------------------------------------------------------------------
# Every row gets a channel above and one below. Metal2 runs vertically from a
# pin to its Metal3 track; a net seen in more than one channel, or a port,
# also gets a Metal2 trunk at the left, which each of its tracks reaches.
placed = []
channels = []
for units, body, tie in ROWS:
    x = 0.0
    positions = []
    for unit in units:
        x -= unit.left
        positions.append(x)
        x += unit.right + unit.gap
    length = x - units[-1].gap
    bottom = min(unit.bottom for unit in units)
    height = max(unit.top for unit in units)
    tie_box = None
    if tie:
        tie_box = (-2.5, height + TIE_GAP, length, height + TIE_GAP + 1.0)
        height = tie_box[3]
    placed.append(dict(units=units, positions=positions, body=body, tie=tie, tie_box=tie_box,
                       length=length, bottom=bottom, height=height))
    up = defaultdict(list)
    down = defaultdict(list)
    for unit, ux in zip(units, positions):
        for px, py, net, side in unit.pins:
            if side.startswith("up"):
                up[net].append(ux + px)
            elif side.startswith("down"):
                down[net].append(ux + px)
    if tie:
        up[tie].append(-1.5)
    channels.append((down, up))

seen = defaultdict(int)
for down, up in channels:
    for net in set(down) | set(up):
        seen[net] += 1
npn_present = any(row["body"] == "npn" for row in placed)
globals_ = {net for net, count in seen.items() if count > 1 or net in PORTS}
if npn_present:
    globals_.add("vss")

# Tracks follow the trunk order in every channel. Node B takes the first
# track, next to the devices, with vreg beside it, because it runs through
# every row of the PTAT array and its coupling to node A and to n7c came to
# several hundred fF when the nets were in name order.
SHIELDED = ["nb", "vreg", "na", "vss", "nc", "a1out", "iota", "a2out"]
globals_ = [net for net in SHIELDED if net in globals_] + sorted(globals_ - set(SHIELDED))
trunk_x = {net: i * TRUNK_PITCH for i, net in enumerate(globals_)}
origin_x = len(globals_) * TRUNK_PITCH + TRUNK_MARGIN


def assign_tracks(nets):
    """left-edge track assignment; nets maps net to pin x list"""
    spans = []
    for net, xs in nets.items():
        left = trunk_x[net] - origin_x if net in trunk_x else min(xs)
        spans.append((left, max(xs), net))
    spans.sort()
    track_end = []
    assigned = {}
    for left, right, net in spans:
        for track, end in enumerate(track_end):
            if end + TRACK_PITCH < left:
                track_end[track] = right
                assigned[net] = (track, left, right)
                break
        else:
            track_end.append(right)
            assigned[net] = (len(track_end) - 1, left, right)
    return assigned, len(track_end)


# ------------------------------------------------------------------------------
# Placement in y and drawing
# ------------------------------------------------------------------------------
trunk_span = defaultdict(list)
y = 0.0


def draw_channel(tracks, nets, base, direction, pin_y, x0):
    """tracks grow away from the row: direction +1 above, -1 below"""
    for net, (track, left, right) in tracks.items():
        ty = base + direction * track * TRACK_PITCH
        strap("Metal3", x0 + left, ty, x0 + right, ty, WIRE)
        for px in nets[net]:
            square("Via2", x0 + px, ty, VIA)
        if net in trunk_x:
            square("Via2", trunk_x[net], ty, VIA)
            trunk_span[net].append(ty)
        for px in nets[net]:
            py = pin_y[(px, net, "up" if direction > 0 else "do")]
            strap("Metal2", x0 + px, py, x0 + px, ty, WIRE)


for row, (down, up) in zip(placed, channels):
    down_tracks, down_count = assign_tracks(down)
    up_tracks, up_count = assign_tracks(up)
    if row["body"] == "npn":
        # equal channels keep the three npn rows on one pitch
        up_count = max(assign_tracks(channel[1])[1] for channel, other in zip(channels, placed)
                       if other["body"] == "npn")

    y += CHANNEL_GAP
    down_base = y + (down_count - 1) * TRACK_PITCH
    y = down_base + CHANNEL_GAP - row["bottom"]
    row_y = y
    up_base = row_y + row["height"] + CHANNEL_GAP
    y = up_base + (up_count - 1) * TRACK_PITCH + CHANNEL_GAP

    x0 = origin_x
    pin_y = {}
    for unit, ux in zip(row["units"], row["positions"]):
        drawing.place(unit.cell, x0 + ux, row_y)
        if unit.draw:
            unit.draw(x0 + ux, row_y)
        for px, py, net, side in unit.pins:
            pin_y[(ux + px, net, side[:2])] = row_y + py
            if side in ("up", "down"):
                square("Via1", x0 + ux + px, row_y + py, VIA)
            if side == "emitter":
                square("Via2", x0 + ux + px, row_y + py, VIA)

    if row["body"] == "npn":
        last = x0 + row["positions"][-1]
        strap("Metal3", trunk_x["vss"], row_y, last, row_y, WIRE)
        square("Via2", trunk_x["vss"], row_y, VIA)
        trunk_span["vss"].append(row_y)

    if row["tie"]:
        left, bottom, right, upper = row["tie_box"]
        tap = "ntap1" if row["body"] == "pmos" else "ptap1"
        cell = pcell(tap, {"w": um(right - left), "l": um(upper - bottom)})
        drawing.place(cell, x0 + left, row_y + bottom)
        pin_y[(-1.5, row["tie"], "up")] = row_y + bottom + 0.5
        square("Via1", x0 - 1.5, row_y + bottom + 0.5, VIA)

    if row["body"] == "pmos":
        box("NWell", x0 - 3.0, row_y - 0.4, x0 + row["length"] + 0.5, row_y + row["height"] + 0.5)

    draw_channel(down_tracks, down, down_base, -1, pin_y, x0)
    draw_channel(up_tracks, up, up_base, 1, pin_y, x0)

for net, ys in trunk_span.items():
    x = trunk_x[net]
    strap("Metal2", x, min(ys), x, max(ys), WIRE)

# ------------------------------------------------------------------------------
# Port labels on the trunks
# ------------------------------------------------------------------------------
for net in PORTS:
    ys = trunk_span[net]
    drawing.label("Metal2.text", net, trunk_x[net], (min(ys) + max(ys)) / 2)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
bbox = drawing.write(OUTPUT)
print(f"{OUTPUT}: {bbox.width():.1f} x {bbox.height():.1f} um, {len(globals_)} trunks, {len(ROWS)} rows")
