#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mambra_core.py  core layout from the SG13G2 KLayout PCells
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (VIA, WIRE, Drawing, Floorplan, Part, cap, output_path, resistor,  # noqa: E402
                 series_nodes, strips, transistor)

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

drawing = Drawing("mambra_core")


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
def pmos(finger, length, fingers, nets, gate):
    return transistor(drawing, "pmos", finger, length, fingers, nets, gate, model="sg13_lv_pmos")


def nmos(finger, length, fingers, nets, gate):
    return transistor(drawing, "nmos", finger, length, fingers, nets, gate, model="sg13_lv_nmos")


def npn(net):
    # Base and collector are joined beside the emitter; the emitter goes to the
    # row's own Metal3 line through a Via2 on its Metal2 plate.
    cell = drawing.pcell("npn13G2", {"Nx": 1})

    def draw(x, y):
        drawing.box("Metal1", x + 0.9, y + 1.01, x + 1.6, y + 1.25)
        drawing.box("Metal1", x + 0.9, y - 1.26, x + 1.6, y - 1.02)
        drawing.box("Metal1", x + 1.3, y - 1.26, x + 1.6, y + 1.25)
    return Part(cell, [(-0.5, 1.13, net, "up"), (0.0, 0.0, "vss", "emitter")], draw)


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
    return lambda k: resistor(drawing, R_WIDTH, R_LENGTH, *nodes[k])


resistor_groups = [
    ("R1", R1_UNITS, chain("nb", "nq2", "nr1", R1_UNITS)),
    ("R2", R2_UNITS, chain("nc", "vss", "nr2", R2_UNITS)),
    ("R3", R3_UNITS, chain("nout", "ntap", "nr3", R3_UNITS)),
    ("R4", R4_UNITS, lambda k: resistor(drawing, R_WIDTH, R_LENGTH, "ntap", "vss")),
]


def r5_unit(k):
    return resistor(drawing, R5_WIDTH, R5_LENGTH, *series_nodes("nout", "vref", "nr5", R5_UNITS)[k])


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

caps = [cap(drawing, C5_SIDE, "vref", "vss") for _ in range(C5_UNITS)]
caps += [cap(drawing, C2_SIDE, "a2out", "nc") for _ in range(C2_UNITS)]

# ------------------------------------------------------------------------------
# Row list, bottom to top: (units, body, tie net)
# ------------------------------------------------------------------------------
ROWS = [(caps, "cap", None)]
# R5 stands beside the R1 to R4 array, in its last row where it fits.
resistor_rows = wrap(interleave(resistor_groups), lambda: resistor(drawing, R_WIDTH, R_LENGTH, "vss", "vss"))
r5_row = [resistor(drawing, R5_WIDTH, R5_LENGTH, "vss", "vss")] + [r5_unit(k) for k in range(R5_UNITS)]
r5_row += [resistor(drawing, R5_WIDTH, R5_LENGTH, "vss", "vss")]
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
# Trunks and drawing
# ------------------------------------------------------------------------------
# Tracks follow the trunk order in every channel. Node B takes the first
# track, next to the devices, with vreg beside it, because it runs through
# every row of the PTAT array and its coupling to node A and to n7c came to
# several hundred fF when the nets were in name order.
SHIELDED = ["nb", "vreg", "na", "vss", "nc", "a1out", "iota", "a2out"]

plan = Floorplan(drawing, ROWS)
npn_present = any(body == "npn" for _, body, _ in ROWS)
plan.order_trunks(PORTS, SHIELDED, extra={"vss"} if npn_present else ())


def draw_body(row, row_y, x0):
    if row["body"] == "npn":
        last = x0 + row["positions"][-1]
        drawing.strap("Metal3", plan.trunk_x["vss"], row_y, last, row_y, WIRE)
        drawing.square("Via2", plan.trunk_x["vss"], row_y, VIA)
        plan.trunk_span["vss"].append(row_y)
    if row["body"] == "pmos":
        drawing.box("NWell", x0 - 3.0, row_y - 0.4, x0 + row["length"] + 0.5, row_y + row["height"] + 0.5)


# equal channels keep the three npn rows on one pitch
plan.draw(draw_body, same_pitch=("npn",))
plan.finish(PORTS, OUTPUT)
