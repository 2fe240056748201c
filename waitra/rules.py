# ------------------------------------------------------------------------------------------------
# rules.py: latch-up and wide-metal spacing rules on a GDS
# ------------------------------------------------------------------------------------------------
"""Measures the kit rules LU.b and the wide-metal spacing of Metal1 to Metal5 and TopMetal2 on
the top cell of each GDS given, and exits non-zero on any violation or unreadable layout."""
import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

# ------------------------------------------------------------------------------------------------
# Layers of the kit (GDS layer, datatype)
# ------------------------------------------------------------------------------------------------
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METALS      = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
               "Metal5": (67, 0), "TopMetal2": (134, 0)}

# ------------------------------------------------------------------------------------------------
# Limits, um
# ------------------------------------------------------------------------------------------------
TIE_REACH   = 20.0          # LU.b, N+ in the p-well to a substrate tie
CIRCLE      = 256           # sides of the polygon inscribed in the reach circle


@dataclass(frozen=True)
class Spacing:
    rule: str
    layer: str
    wider: float            # a line counts as wide above this width
    space: float            # least space beside a wide line
    run: float              # over a parallel run above this length


SPACINGS = [Spacing("M1.e", "Metal1", 0.30, 0.22, 1.0), Spacing("M1.f", "Metal1", 10.0, 0.60, 10.0)]
for _name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    SPACINGS += [Spacing(f"{_name}.e", _name, 0.39, 0.24, 1.0), Spacing(f"{_name}.f", _name, 10.0, 0.60, 10.0)]
SPACINGS.append(Spacing("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


class LayoutError(RuntimeError):
    """The GDS is missing, unreadable or has no single top cell."""


@dataclass
class Finding:
    rule: str
    count: int
    where: list             # (x, y) in um of up to five places


# ------------------------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------------------------
def read(path):
    """The layout and its one top cell."""
    if not os.path.isfile(path):
        raise LayoutError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path} is not a readable layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


def places(layout, shapes, limit=5):
    """Centres in um of the first few shapes or edge pairs."""
    found = []
    for item in shapes.each():
        box = item.bbox()
        found.append((round(box.center().x * layout.dbu, 3), round(box.center().y * layout.dbu, 3)))
        if len(found) == limit:
            break
    return found


# ------------------------------------------------------------------------------------------------
# LU.b: every part of an N+ area in the p-well within 20 um of a substrate tie
# ------------------------------------------------------------------------------------------------
def reach(distance):
    """A polygon inscribed in a circle of the given radius in database units, so a part it does
    not cover lies further than the radius from the centre."""
    points = [db.Point(round(distance * math.cos(2 * math.pi * k / CIRCLE)),
                       round(distance * math.sin(2 * math.pi * k / CIRCLE))) for k in range(CIRCLE)]
    return db.Polygon(points)


def latchup(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    well = region(layout, top, NWELL)
    blocked = region(layout, top, PWELL_BLOCK)
    nplus = activ - psd - region(layout, top, NSD_BLOCK)
    pwell_nplus = nplus - well - blocked
    ties = (activ & psd) - well - blocked
    covered = ties.minkowski_sum(reach(TIE_REACH / layout.dbu)) if not ties.is_empty() else db.Region()
    far = pwell_nplus - covered
    return Finding("LU.b", far.count(), places(layout, far))


# ------------------------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------------------------
def spacing(layout, top, rule):
    metal = region(layout, top, METALS[rule.layer])
    dbu = layout.dbu

    # Opening by just over half the width keeps the parts strictly wider than the limit
    half = math.floor(rule.wider / 2 / dbu) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return Finding(rule.rule, 0, [])
    pairs = metal.separation_check(wide, round(rule.space / dbu), False, db.Metrics.Euclidian, None,
                                   round(rule.run / dbu) + 1, None)
    return Finding(rule.rule, pairs.count(), places(layout, pairs))


def check(path):
    """Every finding of the rules on the GDS's top cell."""
    layout, top = read(path)
    return [latchup(layout, top)] + [spacing(layout, top, rule) for rule in SPACINGS]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            findings = check(path)
        except LayoutError as error:
            print(f"rules: {error}", file=sys.stderr)
            failed = True
            continue
        for finding in findings:
            where = "".join(f" ({x}, {y})" for x, y in finding.where)
            print(f"{os.path.basename(path)} {finding.rule:<10} {finding.count} violations{where}")
            failed |= finding.count > 0
    print("rules: " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
