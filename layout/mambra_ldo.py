#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mambra_ldo.py  pre-regulator layout from the SG13G2 KLayout PCells
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (Drawing, Floorplan, Part, cap, output_path, resistor, series_nodes,  # noqa: E402
                 strips, transistor, um)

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
WELL_GAP     = 2.0
WELL_MARGIN  = 0.62

drawing = Drawing("mambra_ldo")
box, pcell = drawing.box, drawing.pcell


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------
def mos(kind, finger, length, fingers, nets, gate):
    return transistor(drawing, f"{kind}mosHV", finger, length, fingers, nets, gate)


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


def well_tap(net, height):
    cell = pcell("ntap1", {"w": um(1.0), "l": um(height)})

    def draw(x, y):
        box("NWell", x - 1.5, y - 1.5, x + 2.5, y + height + 1.5)
    return Part(cell, [(0.5, height - 0.5, net, "up")], draw, gap=1.0)


# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------
def chain(first, last, prefix, unit, well=None):
    length, count = unit
    return [resistor(drawing, R_WIDTH, length, *nets, well)
            for nets in series_nodes(first, last, prefix, count)]


def dummy_r(well=None, length=DUMMY_R):
    net = well or "vss"
    return resistor(drawing, R_WIDTH, length, net, net, well)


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
# Input pair and overvoltage comparator, each unit in a well on its own source
# ------------------------------------------------------------------------------
# The dummies and their wells sit on vss, so that no vdd track runs beside
# the pairs' sources, drains and gates.
def well_pair(finger, length, fingers, devices, order):
    """devices: name to (drain, gate, source); order: names, dummy for a dummy"""
    devices = {**devices, "dummy": ("vss", "vss", "vss")}
    return [well_pmos(finger, length, fingers, *devices[name]) for name in order]


# input pair ABBA BAAB, comparator ABBA on otail beside it
pair_row = well_pair(5.0, 4.0, 2, {"XM1": ("f1", "vrf", "s1"), "XM2": ("f2", "fb", "s2")},
                     ["dummy", "XM1", "XM2", "XM2", "XM1", "XM2", "XM1", "XM1", "XM2", "dummy"])
pair_row += well_pair(4.0, 2.0, 1, {"XMO1": ("od1", "ntap", "otail"), "XMO2": ("ov", "vrf", "otail")},
                      ["dummy", "XMO1", "XMO2", "XMO2", "XMO1", "dummy"])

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

# overvoltage mirror ABBA, then XMOD between XMU and XMS
# XMS, 160 times XMOD, is drawn as one device of four 2 um fingers.
sink_mirror_row = [nmos(2.0, 2.0, 1, "vss", "vss"),
                   nmos(2.0, 2.0, 1, "od1", "od1"), nmos(2.0, 2.0, 1, "ov", "od1"),
                   nmos(2.0, 2.0, 1, "ov", "od1"), nmos(2.0, 2.0, 1, "od1", "od1"),
                   nmos(2.0, 2.0, 1, "vss", "vss"),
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

caps = [cap(drawing, CO_SIDE, "vreg", "vss") for _ in range(CO_UNITS)]
cap_rows = [caps[:5], caps[5:] + [cap(drawing, CC_SIDE, "nz", "pgate"), cap(drawing, CFL_SIDE, "vrf", "vss")]]

# ------------------------------------------------------------------------------
# Row list, bottom to top: (parts, body, tie net)
# ------------------------------------------------------------------------------
ROWS = [(row, "cap", None) for row in cap_rows]
ROWS += [(resistor_row, "res", None), (pair_row, "pair", None),
         (sink_row, "nmos", "vss"), (long_nmos, "nmos", "vss"), (small_nmos, "nmos", "vss"),
         (sink_mirror_row, "nmos", "vss"), (load_row, "pmos", "vdd"), (misc_pmos, "pmos", "vdd")]

# ------------------------------------------------------------------------------
# Trunks and drawing
# ------------------------------------------------------------------------------
# Trunks and the tracks of every channel follow this order: sensitive nets
# first, shielded by vss, and nets that follow vdd last. In port-first order fb
# and f1 lay beside vdd with 21 fF and 18 fF to it, which cost about 5 dB of
# supply rejection near 250 kHz.
FIRST = ["fb", "vss", "vrf", "tail", "s1", "s2", "f1", "f2", "vreg"]
LAST = ["nz", "o1", "d1", "pgate", "vbp", "bias_ok", "vdd"]

plan = Floorplan(drawing, ROWS)
plan.order_trunks(PORTS, FIRST, LAST)


def draw_body(row, row_y, x0):
    # The NMOS PCell's thick-oxide outline ends 0.1 um above the gate strap drawn
    # below it, so one outline covers the devices of the whole row.
    if row["body"] in ("nmos", "pmos"):
        box("ThickGateOx", x0 - 0.3, row_y + row["bottom"] + 0.05,
            x0 + row["length"] + 0.3, row_y + row["device_top"] + 0.3)
    if row["body"] == "pmos":
        box("NWell", x0 - 3.0, row_y - 0.7, x0 + row["length"] + 0.7, row_y + row["height"] + 0.5)


plan.draw(draw_body)
plan.finish(PORTS, OUTPUT)
