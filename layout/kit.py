# ------------------------------------------------------------------------------
# kit.py  SG13G2 PCell parts, rows and channel routing
# ------------------------------------------------------------------------------
import os
import sys
from collections import defaultdict
from pathlib import Path

KIT = Path(os.environ.get("KLAYOUT_PATH",
                          os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")))
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

try:
    import klayout.db as db
except ImportError:
    import pya as db
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1":      (8, 0),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "TopMetal1":   (126, 0),
    "Metal5":      (67, 0),
    "Metal1.text": (8, 25),
    "Metal2.text": (10, 25),
    "Metal3.text": (30, 25),
}


def um(value):
    return f"{value:g}u"


def output_path(scope, default):
    """GDS path from klayout's -rd gds=PATH, the command line, or the default"""
    if "gds" in scope:
        return Path(scope["gds"])
    if len(sys.argv) > 1 and sys.argv[1].endswith(".gds"):
        return Path(sys.argv[1])
    return Path(default)


def series_nodes(first, last, prefix, count):
    """(top, bottom) nets of each unit of a series chain; neighbours share an end"""
    nodes = [first] + [f"{prefix}_{k}" for k in range(1, count)] + [last]
    return [(nodes[k + 1], nodes[k]) if k % 2 == 0 else (nodes[k], nodes[k + 1])
            for k in range(count)]


# ------------------------------------------------------------------------------
# Drawing in one top cell
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer[name]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def strap(self, name, x1, y1, x2, y2, width):
        """straight line between two points, ends extended by half its width"""
        half = width / 2
        if y1 == y2:
            self.box(name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        elif x1 == x2:
            self.box(name, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        else:
            raise ValueError(f"{name} strap from ({x1}, {y1}) to ({x2}, {y2}) is not straight")

    def label(self, name, text, x, y):
        self.top.shapes(self.layer[name]).insert(db.DText(text, db.DTrans(x, y)))

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
        return cell

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def write(self, path):
        """static copies of every PCell, so that tools without the library see the shapes"""
        for instance in list(self.top.each_inst()):
            instance.convert_to_static()
        self.layout.cleanup()
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return self.top.dbbox()


# ------------------------------------------------------------------------------
# Parts: a PCell with its pins
# ------------------------------------------------------------------------------
# A pin is (x, y, net, side). Side "up" is wired to the channel above the row,
# "down" to the channel below. Pins sit on Metal1 and get a Via1, except those
# whose side ends in "m2". An "emitter" pin is on Metal2 and gets a Via2 to
# the Metal3 line of its row.
PART_GAP  = 0.5
PLATE_GAP = 2.0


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


def strips(source, drain, fingers):
    return [source if i % 2 == 0 else drain for i in range(fingers + 1)]


def transistor(drawing, device, finger, length, fingers, nets, gate, **params):
    """nets: one per source/drain strip, left to right; params go to the PCell"""
    assert len(nets) == fingers + 1
    cell = drawing.pcell(device, {**params, "w": um(finger * fingers), "l": um(length), "ng": fingers})
    pitch = length + 0.38
    pins = [(0.15 + i * pitch, finger - 0.145, net, "up") for i, net in enumerate(nets)]
    gate_x = 0.34 + (fingers * pitch - 0.38) / 2
    pins.append((gate_x, -0.37, gate, "down"))

    def draw(x, y):
        for i in range(fingers + 1):
            strip = x + 0.15 + i * pitch
            drawing.box("Metal1", strip - 0.145, y + finger - 0.29, strip + 0.145, y + finger)
        drawing.box("GatPoly", x + 0.34, y - 0.62, x + 0.34 + fingers * pitch - 0.38, y - 0.12)
        drawing.square("Cont", x + gate_x, y - 0.37, 0.16)
        drawing.square("Metal1", x + gate_x, y - 0.37, 0.36)
    part = Part(cell, pins, draw)
    part.bottom = min(part.bottom, -0.7)
    return part


def resistor(drawing, width, length, top_net, bottom_net, well=None):
    cell = drawing.pcell("rppd", {"w": um(width), "l": um(length), "b": 0, "ps": "0.18u"})
    draw = None
    if well:
        # overlapping boxes merge the well of a whole group
        def draw(x, y):
            drawing.box("NWell", x - 0.9, y - 1.5, x + width + 0.9, y + length + 1.5)
    return Part(cell, [(width / 2, length + 0.28, top_net, "up"),
                       (width / 2, -0.28, bottom_net, "down")], draw)


def cap(drawing, side, top_net, bottom_net):
    cell = drawing.pcell("cmim", {"w": um(side), "l": um(side)})
    top_stack = drawing.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1"})
    bottom_stack = drawing.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5"})
    middle = side / 2

    def draw(x, y):
        drawing.box("TopMetal1", x + middle - 1.0, y + side - 1.0, x + middle + 1.0, y + side + 3.0)
        drawing.place(top_stack, x + middle, y + side + 2.2)
        drawing.box("Metal5", x + middle - 1.0, y - 0.5, x + middle + 1.0, y - 3.0)
        drawing.place(bottom_stack, x + middle, y - 2.4)
    # wide plates need 0.6 um beside them
    part = Part(cell, [(middle, side + 2.2, top_net, "up m2"), (middle, -2.4, bottom_net, "down m2")], draw,
                gap=PLATE_GAP)
    part.top, part.bottom = side + 3.2, -3.4
    return part


# ------------------------------------------------------------------------------
# Rows, channels and trunks
# ------------------------------------------------------------------------------
# Every row gets a channel below and one above, with Metal3 tracks reached by
# Metal2 from each pin. A net seen in more than one row, and every port, also
# gets a Metal2 trunk at the left, which each of its tracks reaches.
TRACK_PITCH  = 0.6
TRUNK_PITCH  = 0.6
WIRE         = 0.3
VIA          = 0.19
CHANNEL_GAP  = 1.0
TIE_GAP      = 1.0
TRUNK_MARGIN = 4.0


class Floorplan:
    def __init__(self, drawing, rows):
        """rows, bottom to top: (parts, body, tie net or None)"""
        self.drawing = drawing
        self.rows = []
        self.channels = []
        for parts, body, tie in rows:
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
            self.rows.append(dict(parts=parts, positions=positions, body=body, tie=tie, tie_box=tie_box,
                                  length=length, bottom=bottom, device_top=device_top, height=height))
            up, down = defaultdict(list), defaultdict(list)
            for part, part_x in zip(parts, positions):
                for x_pin, _, net, side in part.pins:
                    if side.startswith("up"):
                        up[net].append(part_x + x_pin)
                    elif side.startswith("down"):
                        down[net].append(part_x + x_pin)
            if tie:
                up[tie].append(-1.5)
            self.channels.append((down, up))

        self.seen = defaultdict(int)
        for down, up in self.channels:
            for net in set(down) | set(up):
                self.seen[net] += 1
        self.trunk_span = defaultdict(list)

    def order_trunks(self, ports, first, last=(), extra=()):
        """trunk nets from the left: first, the rest by name, then last"""
        nets = set(ports) | set(extra) | {net for net, count in self.seen.items() if count > 1}
        self.trunk_nets = ([net for net in first if net in nets]
                           + sorted(nets - set(first) - set(last))
                           + [net for net in last if net in nets])
        self.trunk_x = {net: i * TRUNK_PITCH for i, net in enumerate(self.trunk_nets)}
        self.origin_x = len(self.trunk_nets) * TRUNK_PITCH + TRUNK_MARGIN

    def assign_tracks(self, nets):
        """left-edge track assignment; nets maps a net to its pin x list"""
        spans = sorted((self.trunk_x[net] - self.origin_x if net in self.trunk_x else min(xs), max(xs), net)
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

    def draw_channel(self, tracks, nets, base, direction, pin_y, x0):
        """tracks grow away from the row: direction +1 above, -1 below"""
        side = "up" if direction > 0 else "do"
        for net, (track, left, right) in tracks.items():
            track_y = base + direction * track * TRACK_PITCH
            self.drawing.strap("Metal3", x0 + left, track_y, x0 + right, track_y, WIRE)
            for x in nets[net]:
                self.drawing.square("Via2", x0 + x, track_y, VIA)
                self.drawing.strap("Metal2", x0 + x, pin_y[(x, net, side)], x0 + x, track_y, WIRE)
            if net in self.trunk_x:
                self.drawing.square("Via2", self.trunk_x[net], track_y, VIA)
                self.trunk_span[net].append(track_y)

    def draw(self, row_hook=None, same_pitch=()):
        """row_hook(row, row_y, x0) draws what a script adds to a placed row;
        rows whose body is in same_pitch get channels above of one height"""
        drawing = self.drawing
        pitch_count = max([self.assign_tracks(up)[1] for (_, up), row in zip(self.channels, self.rows)
                           if row["body"] in same_pitch], default=0)
        y = 0.0
        for row, (down, up) in zip(self.rows, self.channels):
            down_tracks, down_count = self.assign_tracks(down)
            up_tracks, up_count = self.assign_tracks(up)
            if row["body"] in same_pitch:
                up_count = pitch_count

            y += CHANNEL_GAP
            down_base = y + (down_count - 1) * TRACK_PITCH
            row_y = down_base + CHANNEL_GAP - row["bottom"]
            up_base = row_y + row["height"] + CHANNEL_GAP
            y = up_base + (up_count - 1) * TRACK_PITCH + CHANNEL_GAP

            x0 = self.origin_x
            pin_y = {}
            for part, part_x in zip(row["parts"], row["positions"]):
                drawing.place(part.cell, x0 + part_x, row_y)
                if part.draw:
                    part.draw(x0 + part_x, row_y)
                for x_pin, y_pin, net, side in part.pins:
                    pin_y[(part_x + x_pin, net, side[:2])] = row_y + y_pin
                    if side in ("up", "down"):
                        drawing.square("Via1", x0 + part_x + x_pin, row_y + y_pin, VIA)
                    if side == "emitter":
                        drawing.square("Via2", x0 + part_x + x_pin, row_y + y_pin, VIA)

            if row["tie"]:
                left, bottom, right, upper = row["tie_box"]
                tap = "ntap1" if row["body"] == "pmos" else "ptap1"
                drawing.place(drawing.pcell(tap, {"w": um(right - left), "l": um(upper - bottom)}),
                              x0 + left, row_y + bottom)
                pin_y[(-1.5, row["tie"], "up")] = row_y + bottom + 0.5
                drawing.square("Via1", x0 - 1.5, row_y + bottom + 0.5, VIA)

            if row_hook:
                row_hook(row, row_y, x0)

            self.draw_channel(down_tracks, down, down_base, -1, pin_y, x0)
            self.draw_channel(up_tracks, up, up_base, 1, pin_y, x0)

    def finish(self, ports, path):
        """trunks, port labels on them, and the GDS"""
        # a trunk of one track still needs the Metal2 minimum area
        for net, ys in self.trunk_span.items():
            x = self.trunk_x[net]
            self.drawing.strap("Metal2", x, min(ys), x, max(max(ys), min(ys) + 0.3), WIRE)

        for net in ports:
            ys = self.trunk_span[net]
            self.drawing.label("Metal2.text", net, self.trunk_x[net], (min(ys) + max(ys)) / 2)

        bbox = self.drawing.write(path)
        print(f"{path}: {bbox.width():.1f} x {bbox.height():.1f} um, "
              f"{len(self.trunk_nets)} trunks, {len(self.rows)} rows")
