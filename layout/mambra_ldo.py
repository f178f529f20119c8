#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mambra_ldo.py  pre-regulator layout from the SG13G2 KLayout PCells
# ------------------------------------------------------------------------------
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Drawing, output_path, series_nodes, um  # noqa: E402

OUTPUT = output_path(globals(), "build/layout/mambra_ldo.gds")
PORTS = ["vdd", "vss", "vref_ldo", "vbp", "bias_ok", "vreg"]

# ------------------------------------------------------------------------------
# Resistor units (length in um, count) and MIM sides, as in the schematic
# ------------------------------------------------------------------------------
R_WIDTH     = 0.5
RFL_UNIT    = (64.1, 30)
RS_UNIT     = (61.0, 10)
RZ_UNIT     = (59.0, 20)
RL_UNIT     = (60.0, 8)
RD_LENGTH   = 20.0
RD_UNITS    = [12, 1, 11, 12, 12, 12]
DUMMY_R     = 60.0

CO_SIDE     = 75.0
CO_UNITS    = 8
CC_SIDE     = 73.0
CFL_SIDE    = 40.8

# ------------------------------------------------------------------------------
# Drawing rules, um
# ------------------------------------------------------------------------------
PART_GAP     = 0.5
WELL_GAP     = 2.0
PLATE_GAP    = 2.0
TRACK_PITCH  = 0.6
TRUNK_PITCH  = 0.6
WIRE         = 0.3
VIA          = 0.19
CHANNEL_GAP  = 1.0
TIE_GAP      = 1.0
TRUNK_MARGIN = 4.0
WELL_MARGIN  = 0.62

drawing = Drawing("mambra_ldo")
box, square, strap, pcell = drawing.box, drawing.square, drawing.strap, drawing.pcell


# ------------------------------------------------------------------------------
# Parts: a PCell with its pins
# ------------------------------------------------------------------------------
# A pin is (x, y, net, side). Side "up" is wired to the channel above the row,
# "down" to the channel below. Pins sit on Metal1 and get a Via1, except those
# whose side ends in "m2".
class Part:
    def __init__(self, cell, pins, draw=None, gap=PART_GAP):
        self.cell = cell
        self.pins = pins
        self.draw = draw
        self.gap = gap
        bbox = cell.dbbox()
        self.left, self.right = bbox.left, bbox.right
        self.bottom, self.top = bbox.bottom, bbox.top
        for x, y, *_ in pins:
            self.bottom = min(self.bottom, y - 0.2)
            self.top = max(self.top, y + 0.2)


def mos(kind, finger, length, fingers, nets, gate):
    """nets: one per source/drain strip, left to right"""
    assert len(nets) == fingers + 1
    cell = pcell(f"{kind}mosHV", {"w": um(finger * fingers), "l": um(length), "ng": fingers})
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
    part = Part(cell, pins, draw)
    part.bottom = min(part.bottom, -0.7)
    return part


def strips(source, drain, fingers):
    return [source if i % 2 == 0 else drain for i in range(fingers + 1)]


def nmos(finger, length, fingers, drain, gate, source="vss"):
    return mos("n", finger, length, fingers, strips(source, drain, fingers), gate)


def pmos(finger, length, fingers, drain, gate, source="vdd"):
    return mos("p", finger, length, fingers, strips(source, drain, fingers), gate)


def well_pmos(finger, length, fingers, drain, gate, source):
    """PMOS in a well of its own, tied to its source by an ntap beside it"""
    part = pmos(finger, length, fingers, drain, gate, source)
    tap = pcell("ntap1", {"w": um(1.0), "l": um(finger)})
    tap_x = part.cell.dbbox().right + 0.4
    device_draw = part.draw

    def draw(x, y):
        device_draw(x, y)
        drawing.place(tap, x + tap_x, y)
        box("NWell", x - WELL_MARGIN, y - WELL_MARGIN, x + tap_x + 1.0 + WELL_MARGIN, y + finger + WELL_MARGIN)
        box("ThickGateOx", x - WELL_MARGIN, y - 0.75, x + tap_x - 0.4, y + finger + WELL_MARGIN)
    part.draw = draw
    part.pins.append((tap_x + 0.5, finger - 0.5, source, "up"))
    part.right = tap_x + 1.0 + WELL_MARGIN
    part.gap = WELL_GAP
    return part


def resistor(length, top_net, bottom_net, well=None):
    cell = pcell("rppd", {"w": um(R_WIDTH), "l": um(length), "b": 0, "ps": "0.18u"})
    draw = None
    if well:
        # overlapping boxes merge the well of a whole group
        def draw(x, y):
            box("NWell", x - 0.9, y - 1.5, x + R_WIDTH + 0.9, y + length + 1.5)
    return Part(cell, [(R_WIDTH / 2, length + 0.28, top_net, "up"),
                       (R_WIDTH / 2, -0.28, bottom_net, "down")], draw)


def well_tap(net, height):
    cell = pcell("ntap1", {"w": um(1.0), "l": um(height)})

    def draw(x, y):
        box("NWell", x - 1.5, y - 1.5, x + 2.5, y + height + 1.5)
    return Part(cell, [(0.5, height - 0.5, net, "up")], draw, gap=1.0)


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
    part = Part(cell, [(middle, side + 2.2, top_net, "up m2"), (middle, -2.4, bottom_net, "down m2")], draw,
                gap=PLATE_GAP)
    part.top, part.bottom = side + 3.2, -3.4
    return part


# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------
def chain(first, last, prefix, unit, well=None):
    length, count = unit
    return [resistor(length, *nets, well) for nets in series_nodes(first, last, prefix, count)]


def dummy_r(well=None, length=DUMMY_R):
    net = well or "vss"
    return resistor(length, net, net, well)


# RS1 and RS2 in ABBA order, so both centroids fall on the group's centre
rs1 = chain("tail", "s1", "rs1", RS_UNIT)
rs2 = chain("tail", "s2", "rs2", RS_UNIT)
source_group = [dummy_r()]
for k in range(0, RS_UNIT[1], 2):
    source_group += [rs1[k], rs2[k], rs2[k + 1], rs1[k + 1]]
source_group.append(dummy_r())

# Every divider section is a whole number of 20 um units, so the tap ratios
# hold whatever the resistance of the unit ends. The sections are placed in
# the mirrored order 1 2 3 4 5 5 4 3 2 1, six times, so every centroid falls
# in the middle of the group. Position 2 takes the units of XRD2A and XRD2B,
# XRD2A next to the centre.
divider_nets = ["vreg", "fb", "ntap", "nd2", "nd3", "nd4", "vss"]
divider_names = ["rd1", "rd2a", "rd2b", "rd3", "rd4", "rd5"]
divider = []
for k, (name, count) in enumerate(zip(divider_names, RD_UNITS)):
    ends = divider_nets[k], divider_nets[k + 1]
    # XRD2B has an odd unit count, so it is chained from nd2 upwards to keep
    # nd2 on the lower side, where XRD3 meets it. nd2 has no trunk to join sides.
    if name == "rd2b":
        ends = ends[::-1]
    divider.append(chain(*ends, name, (RD_LENGTH, count)))
second = divider[2][:5] + divider[1] + divider[2][5:]
sections = [divider[0], second] + divider[3:]
divider_group = [dummy_r(length=RD_LENGTH)]
taken = [0] * 5
for k in [0, 1, 2, 3, 4, 4, 3, 2, 1, 0] * 6:
    divider_group.append(sections[k][taken[k]])
    taken[k] += 1
divider_group.append(dummy_r(length=RD_LENGTH))

filter_group = [dummy_r()] + chain("vref_ldo", "vrf", "rfl", RFL_UNIT) + [dummy_r()]
replica_group = [dummy_r()] + chain("rp", "rq", "rl", RL_UNIT) + [dummy_r()]
replica_group[-1].gap = 3.0

# RZ rides on o1, so its body sits in a well on vdd
zero_group = [well_tap("vdd", RZ_UNIT[0]), dummy_r("vdd")]
zero_group += chain("o1", "nz", "rz", RZ_UNIT, "vdd")
zero_group += [dummy_r("vdd"), well_tap("vdd", RZ_UNIT[0])]
zero_group[-2].gap = 1.0

# the source resistors stand below the input pair
resistor_row = filter_group + source_group + divider_group + replica_group + zero_group

# ------------------------------------------------------------------------------
# Input pair: ABBA BAAB, each unit in a well on its own source
# ------------------------------------------------------------------------------
# The dummies and their wells sit on vss, so that no vdd track runs beside
# the pair's sources, drains and gates.
def pair_unit(name):
    if name == "XM1":
        return well_pmos(5.0, 4.0, 2, "f1", "vrf", "s1")
    if name == "XM2":
        return well_pmos(5.0, 4.0, 2, "f2", "fb", "s2")
    return well_pmos(5.0, 4.0, 2, "vss", "vss", "vss")


pair_row = [pair_unit(name) for name in
            ["dummy", "XM1", "XM2", "XM2", "XM1", "XM2", "XM1", "XM1", "XM2", "dummy"]]

# overvoltage comparator beside it, ABBA in wells on otail
def comparator_unit(name):
    if name == "XMO1":
        return well_pmos(2.0, 2.0, 1, "od1", "ntap", "otail")
    if name == "XMO2":
        return well_pmos(2.0, 2.0, 1, "ov", "vrf", "otail")
    return well_pmos(2.0, 2.0, 1, "vss", "vss", "vss")


pair_row += [comparator_unit(name) for name in ["dummy", "XMO1", "XMO2", "XMO2", "XMO1", "dummy"]]

# ------------------------------------------------------------------------------
# Matched pairs with dummies, ABBA
# ------------------------------------------------------------------------------
sink_row = [nmos(4.5, 30.0, 1, "vss", "vss"),
            nmos(4.5, 30.0, 1, "f1", "nbn"), nmos(4.5, 30.0, 1, "f2", "nbn"),
            nmos(4.5, 30.0, 1, "f2", "nbn"), nmos(4.5, 30.0, 1, "f1", "nbn"),
            nmos(4.5, 30.0, 1, "vss", "vss")]

load_row = [pmos(1.0, 24.0, 1, "vdd", "vdd"),
            pmos(1.0, 24.0, 1, "d1", "d1"), pmos(1.0, 24.0, 1, "o1", "d1"),
            pmos(1.0, 24.0, 1, "o1", "d1"), pmos(1.0, 24.0, 1, "d1", "d1"),
            pmos(1.0, 24.0, 1, "vdd", "vdd")]

# Overvoltage sink: mirror ABBA, then XMOD between XMU and XMS. XMS is one
# device of four fingers.
sink_mirror_row = [nmos(1.0, 2.0, 1, "vss", "vss"),
                   nmos(1.0, 2.0, 1, "od1", "od1"), nmos(1.0, 2.0, 1, "ov", "od1"),
                   nmos(1.0, 2.0, 1, "ov", "od1"), nmos(1.0, 2.0, 1, "od1", "od1"),
                   nmos(1.0, 2.0, 1, "vss", "vss"),
                   nmos(0.5, 2.5, 1, "o1", "ov"),                   # XMU
                   nmos(0.5, 5.0, 1, "ov", "ov"),                   # XMOD
                   nmos(2.0, 0.5, 4, "vreg", "ov")]                 # XMS

# ------------------------------------------------------------------------------
# Bias, second stage, hold and pre-bias
# ------------------------------------------------------------------------------
long_nmos = [nmos(6.0, 30.0, 1, "nbn", "nbn"),                      # XMB2
             nmos(6.0, 30.0, 4, "pgate", "nbn"),                    # XM10
             nmos(6.0, 30.0, 2, "r9", "nbn", "k9"),                 # XMK9
             nmos(1.0, 24.0, 1, "ncn", "ncn"),                      # XMB4
             nmos(4.8, 6.0, 1, "nbn", "nbn", "nb7"),                # XMB7
             nmos(1.0, 5.0, 1, "rq", "nbn", "kp")]                  # XMKP

small_nmos = [mos("n", 2.0, 2.0, 1, ["f1", "d1"], "ncn"),           # XM5
              mos("n", 2.0, 2.0, 1, ["f2", "o1"], "ncn"),           # XM6
              nmos(1.0, 0.5, 1, "nb7", "hold"),                     # XMB8
              nmos(1.0, 1.0, 1, "k9", "hold"),                      # XMG9
              nmos(1.0, 1.0, 1, "kp", "hold"),                      # XMGP
              nmos(1.0, 1.0, 1, "hold", "bias_ok"),                 # XMI2
              nmos(4.0, 1.0, 1, "vreg", "hold"),                    # XMV1
              mos("n", 1.0, 0.5, 1, ["r9", "o1"], "hold"),          # XMH2
              mos("n", 1.0, 0.5, 1, ["r9", "nz"], "hold"),          # XMH4
              mos("n", 1.0, 0.5, 1, ["rp", "pgate"], "hold")]       # XMH6

misc_pmos = [pmos(2.0, 4.0, 1, "ncn", "vbp"),                       # XMB3
             pmos(2.0, 4.0, 1, "nbn", "vbp"),                       # XMB1
             pmos(4.0, 4.0, 2, "nb5", "vbp"),                       # XMB5
             pmos(2.0, 4.0, 2, "tail", "vbp"),                      # XM0
             pmos(2.0, 4.0, 1, "otail", "vbp"),                     # XMOT
             pmos(1.0, 0.5, 1, "nbn", "bias_ok", "nb5"),            # XMB6
             pmos(4.0, 4.0, 4, "pgate", "o1"),                      # XM9
             pmos(4.0, 4.0, 2, "r9", "r9"),                         # XMR9
             pmos(4.0, 4.0, 2, "rp", "rq"),                         # XMRP
             pmos(4.0, 4.0, 2, "vreg", "pgate"),                    # XMP
             pmos(1.0, 1.0, 1, "hold", "bias_ok"),                  # XMI1
             mos("p", 1.0, 0.5, 1, ["r9", "o1"], "bias_ok"),        # XMH1
             mos("p", 1.0, 0.5, 1, ["r9", "nz"], "bias_ok"),        # XMH3
             mos("p", 1.0, 0.5, 1, ["rp", "pgate"], "bias_ok")]     # XMH5

caps = [cap(CO_SIDE, "vreg", "vss") for _ in range(CO_UNITS)]
cap_rows = [caps[:5], caps[5:] + [cap(CC_SIDE, "nz", "pgate"), cap(CFL_SIDE, "vrf", "vss")]]

# ------------------------------------------------------------------------------
# Row list, bottom to top: (parts, body, tie net)
# ------------------------------------------------------------------------------
ROWS = [(row, "cap", None) for row in cap_rows]
ROWS += [(resistor_row, "res", None), (pair_row, "pair", None),
         (sink_row, "nmos", "vss"), (long_nmos, "nmos", "vss"), (small_nmos, "nmos", "vss"),
         (sink_mirror_row, "nmos", "vss"), (load_row, "pmos", "vdd"), (misc_pmos, "pmos", "vdd")]

# ------------------------------------------------------------------------------
# Placement in x and channel contents
# ------------------------------------------------------------------------------
# Every row gets a channel below and one above, with Metal3 tracks reached by
# Metal2 from each pin. A net seen in more than one channel, and every port,
# also gets a Metal2 trunk at the left, which each of its tracks reaches.
placed = []
channels = []
for parts, body, tie in ROWS:
    x = 0.0
    positions = []
    for part in parts:
        x -= part.left
        positions.append(x)
        x += part.right + part.gap
    length = x - parts[-1].gap
    bottom = min(part.bottom for part in parts)
    height = max(part.top for part in parts)
    device_top = height
    tie_box = None
    if tie:
        tie_box = (-2.5, height + TIE_GAP, length, height + TIE_GAP + 1.0)
        height = tie_box[3]
    placed.append(dict(parts=parts, positions=positions, body=body, tie=tie, tie_box=tie_box,
                       length=length, bottom=bottom, device_top=device_top, height=height))
    up, down = defaultdict(list), defaultdict(list)
    for part, px in zip(parts, positions):
        for x_pin, _, net, side in part.pins:
            (up if side.startswith("up") else down)[net].append(px + x_pin)
    if tie:
        up[tie].append(-1.5)
    channels.append((down, up))

seen = defaultdict(int)
for down, up in channels:
    for net in set(down) | set(up):
        seen[net] += 1

# Trunks and the tracks of every channel follow this order: sensitive nets
# first, shielded by vss, and nets that follow vdd last. In port-first order fb
# and f1 lay beside vdd with 21 fF and 18 fF to it, which cost about 5 dB of
# supply rejection near 250 kHz.
FIRST = ["fb", "vss", "vrf", "tail", "s1", "s2", "f1", "f2", "vreg"]
LAST = ["nz", "o1", "d1", "pgate", "vbp", "bias_ok", "vdd"]
trunk_nets = sorted(set(PORTS) | {net for net, count in seen.items() if count > 1})
trunk_nets = ([net for net in FIRST if net in trunk_nets]
              + [net for net in trunk_nets if net not in FIRST + LAST]
              + [net for net in LAST if net in trunk_nets])
trunk_x = {net: i * TRUNK_PITCH for i, net in enumerate(trunk_nets)}
origin_x = len(trunk_nets) * TRUNK_PITCH + TRUNK_MARGIN


def assign_tracks(nets):
    """left-edge track assignment; nets maps a net to its pin x list"""
    spans = sorted((trunk_x[net] - origin_x if net in trunk_x else min(xs), max(xs), net)
                   for net, xs in nets.items())
    track_end, assigned = [], {}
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


def draw_channel(tracks, nets, base, direction, pin_y, x0):
    """tracks grow away from the row: direction +1 above, -1 below"""
    for net, (track, left, right) in tracks.items():
        track_y = base + direction * track * TRACK_PITCH
        strap("Metal3", x0 + left, track_y, x0 + right, track_y, WIRE)
        for x in nets[net]:
            square("Via2", x0 + x, track_y, VIA)
            strap("Metal2", x0 + x, pin_y[(x, net)], x0 + x, track_y, WIRE)
        if net in trunk_x:
            square("Via2", trunk_x[net], track_y, VIA)
            trunk_span[net].append(track_y)


y = 0.0
for row, (down, up) in zip(placed, channels):
    down_tracks, down_count = assign_tracks(down)
    up_tracks, up_count = assign_tracks(up)

    y += CHANNEL_GAP
    down_base = y + (down_count - 1) * TRACK_PITCH
    row_y = down_base + CHANNEL_GAP - row["bottom"]
    up_base = row_y + row["height"] + CHANNEL_GAP
    y = up_base + (up_count - 1) * TRACK_PITCH + CHANNEL_GAP

    x0 = origin_x
    pin_y = {}
    for part, px in zip(row["parts"], row["positions"]):
        drawing.place(part.cell, x0 + px, row_y)
        if part.draw:
            part.draw(x0 + px, row_y)
        for x_pin, y_pin, net, side in part.pins:
            pin_y[(px + x_pin, net)] = row_y + y_pin
            if not side.endswith("m2"):
                square("Via1", x0 + px + x_pin, row_y + y_pin, VIA)

    if row["tie"]:
        left, bottom, right, upper = row["tie_box"]
        tap = "ntap1" if row["body"] == "pmos" else "ptap1"
        drawing.place(pcell(tap, {"w": um(right - left), "l": um(upper - bottom)}), x0 + left, row_y + bottom)
        pin_y[(-1.5, row["tie"])] = row_y + bottom + 0.5
        square("Via1", x0 - 1.5, row_y + bottom + 0.5, VIA)

    # The NMOS PCell's thick-oxide outline ends 0.1 um above the gate strap drawn
    # below it, so one outline covers the devices of the whole row.
    if row["body"] in ("nmos", "pmos"):
        box("ThickGateOx", x0 - 0.3, row_y + row["bottom"] + 0.05,
            x0 + row["length"] + 0.3, row_y + row["device_top"] + 0.3)
    if row["body"] == "pmos":
        box("NWell", x0 - 3.0, row_y - 0.7, x0 + row["length"] + 0.7, row_y + row["height"] + 0.5)

    draw_channel(down_tracks, down, down_base, -1, pin_y, x0)
    draw_channel(up_tracks, up, up_base, 1, pin_y, x0)

# a trunk of one track still needs the Metal2 minimum area
for net, ys in trunk_span.items():
    strap("Metal2", trunk_x[net], min(ys), trunk_x[net], max(max(ys), min(ys) + 0.3), WIRE)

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
print(f"{OUTPUT}: {bbox.width():.1f} x {bbox.height():.1f} um, {len(trunk_nets)} trunks, {len(ROWS)} rows")
