#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rules.py  latch-up tie reach and wide-metal spacing
# ------------------------------------------------------------------------------
import argparse
import math
import sys
from collections import Counter, namedtuple
from pathlib import Path

import klayout.db as db

DEFAULT_GDS = "build/layout/mambra_core.gds"

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype) from the SG13G2 KLayout layer properties
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# ------------------------------------------------------------------------------
# Rules, distances in um
# ------------------------------------------------------------------------------
TIE_REACH = 20.0

# Width and run are exclusive bounds ("wider than", "run above"), the space is
# the smallest legal value.
SpacingRule = namedtuple("SpacingRule", "name layer space width run")
SPACING_RULES = [
    SpacingRule("M1.e",   "Metal1",    0.22,  0.30,  1.0),
    SpacingRule("M1.f",   "Metal1",    0.60, 10.00, 10.0),
    SpacingRule("Mn.e",   "Metal2",    0.24,  0.39,  1.0),
    SpacingRule("Mn.f",   "Metal2",    0.60, 10.00, 10.0),
    SpacingRule("Mn.e",   "Metal3",    0.24,  0.39,  1.0),
    SpacingRule("Mn.f",   "Metal3",    0.60, 10.00, 10.0),
    SpacingRule("Mn.e",   "Metal4",    0.24,  0.39,  1.0),
    SpacingRule("Mn.f",   "Metal4",    0.60, 10.00, 10.0),
    SpacingRule("Mn.e",   "Metal5",    0.24,  0.39,  1.0),
    SpacingRule("Mn.f",   "Metal5",    0.60, 10.00, 10.0),
    SpacingRule("TM2.bR", "TopMetal2", 5.00,  5.00, 50.0),
]

# Circle for the tie reach. Its vertices sit on the 20 um radius, so the reach
# is between 20 cos(pi/64) = 19.976 um and 20 um and errs on the strict side.
CIRCLE_POINTS = 64

Violation = namedtuple("Violation", "rule layer box detail")


class RuleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Layout access
# ------------------------------------------------------------------------------
def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error

    if top_name is not None:
        if not layout.has_cell(top_name):
            raise RuleError(f"{path} has no cell named {top_name}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"{path} needs --top, its top cells are: {names}")
        top = tops[0]

    if top.bbox().empty():
        raise RuleError(f"top cell {top.name} in {path} holds no shapes")
    return layout, top


def shapes(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


def circle(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])


# ------------------------------------------------------------------------------
# LU.b  N+ Activ outside NWell within reach of a contacted substrate tie
# ------------------------------------------------------------------------------
def tie_reach_violations(layout, top):
    activ = shapes(layout, top, "Activ")
    psd = shapes(layout, top, "pSD")
    nwell = shapes(layout, top, "NWell")

    # N+ as the kit deck derives it, Activ that is neither pSD nor under
    # nSD.block. The gate area stays in, as it does in the deck. This takes in
    # the npn13G2 collector strip, while its emitter is drawn on Activ.mask.
    nplus = activ - psd - shapes(layout, top, "nSD.block") - nwell

    # A tie needs a Cont under Metal1 inside it. The npn13G2 pSD ring has
    # none and is left out, although the kit deck counts it.
    tie_area = (activ & psd) - nwell - shapes(layout, top, "PWell.block")
    contacts = shapes(layout, top, "Cont") & shapes(layout, top, "Metal1") & tie_area
    ties = tie_area.interacting(contacts)

    reach = ties.minkowski_sum(circle(to_dbu(layout, TIE_REACH)))
    far = nplus - reach

    violations = []
    for polygon in far.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        detail = f"N+ {box.width():.3f} x {box.height():.3f} um beyond {TIE_REACH:g} um of a contacted tie"
        violations.append(Violation("LU.b", "Activ", box, detail))
    return violations


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def spacing_violations(layout, top, rule):
    metal = shapes(layout, top, rule.layer)

    # Parts wider than the limit survive shrinking by half of it and growing back.
    half = to_dbu(layout, rule.width / 2)
    wide = metal.sized(-half).sized(half)

    # One database unit above the run makes min_projection an exclusive bound.
    pairs = metal.separation_check(
        wide, to_dbu(layout, rule.space),
        metrics=db.Region.Projection,
        min_projection=to_dbu(layout, rule.run) + 1,
    )

    violations = []
    for pair in pairs.each():
        box = pair.bbox().to_dtype(layout.dbu)
        space = pair.distance() * layout.dbu
        detail = f"space {space:.3f} um < {rule.space:.3f} um beside a line wider than {rule.width:g} um"
        violations.append(Violation(rule.name, rule.layer, box, detail))
    return violations


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def check(layout, top):
    violations = tie_reach_violations(layout, top)
    for rule in SPACING_RULES:
        violations += spacing_violations(layout, top, rule)
    return violations


def report(violations):
    for violation in violations:
        centre = violation.box.center()
        print(f"{violation.rule:<7} {violation.layer:<10} at ({centre.x:10.3f}, {centre.y:10.3f}) um  "
              f"{violation.detail}")

    counts = Counter(violation.rule for violation in violations)
    names = ["LU.b"] + list(dict.fromkeys(rule.name for rule in SPACING_RULES))
    for name in names:
        print(f"{name:<7} {counts[name]:5d} violations")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds", nargs="?", default=DEFAULT_GDS)
    parser.add_argument("--top", help="top cell, needed when the GDS has several")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    print(f"rules: {args.gds} top cell {top.name}")
    violations = check(layout, top)
    report(violations)
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
