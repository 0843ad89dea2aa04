"""Latch-up tie distance (LU.b) and wide-metal spacing, measured on a drawn GDS."""

import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}

TIE_DISTANCE = 20.0     # LU.b, um
CIRCLE_SIDES = 64       # the distance disc is inscribed, so it errs by 0.12 % on the strict side

# name, layers, wider than (um), space (um), run above (um)
SPACING = [
    ("M1.wide", ["Metal1"], 0.30, 0.22, 1.0),
    ("Mx.wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 0.24, 1.0),
    ("Mn.wide10", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 0.60, 10.0),
    ("TM2.wide", ["TopMetal2"], 5.0, 5.0, 50.0),
]


class RuleError(ValueError):
    pass


class Violation:
    def __init__(self, rule, x, y, text):
        self.rule = rule
        self.x = x
        self.y = y
        self.text = text

    def __str__(self):
        return f"{self.rule} at ({self.x:.3f}, {self.y:.3f}): {self.text}"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def latch_up(layout, top):
    """Every part of an N+ diffusion outside a well lies within 20 um of a contacted substrate tie."""
    scale = 1 / layout.dbu
    activ, psd, nwell, cont = (region(layout, top, spec) for spec in (ACTIV, PSD, NWELL, CONT))
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    if nplus.is_empty():
        return []
    if ties.is_empty():
        box = nplus.bbox()
        return [Violation("LU.b", box.left / scale, box.bottom / scale, "no substrate tie in the layout")]

    radius = TIE_DISTANCE * scale
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                       for k in range(CIRCLE_SIDES)])
    reach = db.Region()
    for polygon in ties.each():
        reach.insert(db.Region(polygon).minkowski_sum(disc))
    reach.merge()
    far = nplus - reach
    violations = []
    for polygon in far.each():
        box = polygon.bbox()
        violations.append(Violation("LU.b", box.center().x / scale, box.center().y / scale,
                                    f"{box.width() / scale:.2f} x {box.height() / scale:.2f} um of N+ "
                                    f"more than {TIE_DISTANCE:g} um from a substrate tie"))
    return violations


def wide_spacing(layout, top):
    scale = 1 / layout.dbu
    violations = []
    for rule, names, width, space, run in SPACING:
        for name in names:
            metal = region(layout, top, METAL[name])
            if metal.is_empty():
                continue
            # opening by half the width keeps exactly the parts wider than it
            half = round(width * scale / 2)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            border = wide.sized(1)
            pairs = metal.space_check(round(space * scale), False, db.Region.Projection, None,
                                      round(run * scale) + 1, None)
            for pair in pairs.each():
                touching = []
                for edge in (pair.first, pair.second):
                    middle = db.Box(edge.p1, edge.p2).center()
                    probe = db.Region(db.Box(middle.x - 1, middle.y - 1, middle.x + 1, middle.y + 1))
                    touching.append(not probe.interacting(border).is_empty())
                if any(touching):
                    centre = pair.bbox().center()
                    violations.append(Violation(rule, centre.x / scale, centre.y / scale,
                                                f"{name} {pair.distance() / scale:.3f} um beside a line "
                                                f"wider than {width:g} um, rule {space:g} um"))
    return violations


def check(path):
    layout, top = read(path)
    if region(layout, top, METAL["Metal1"]).is_empty():
        raise RuleError(f"{path}: no Metal1 in {top.name}, so this is not a drawn block")
    return latch_up(layout, top) + wide_spacing(layout, top)


def main(paths):
    if not paths:
        print("Error: rules: no layout given", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            violations = check(path)
        except RuleError as error:
            print(f"Error: {error}", file=sys.stderr)
            failed = True
            continue
        for violation in violations:
            print(f"{path}: {violation}")
        print(f"{path}: {len(violations)} violations of LU.b and the wide-metal spacing rules")
        failed = failed or bool(violations)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
