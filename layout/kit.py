# ------------------------------------------------------------------------------
# kit.py  SG13G2 PCell loading and placing helpers
# ------------------------------------------------------------------------------
import os
import sys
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
