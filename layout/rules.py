"""Our own measurement of two of the kit's layout rules on a GDS file.

lub:        every part of an N+ Activ area in the p-well lies within 20 um of a
            substrate tie (P+ Activ in the p-well), rule LU.b.
widespace:  the space beside a wide line, rules M1.e/f, Mn.e/f and TM2.bR.

usage: rules.py lub|widespace FILE.gds
Prints one line a violation and a count line. Exit 0 when clean, 1 on violations,
2 when the file can't be read or has no single top cell.
"""

import math
import sys

import pya

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LUB_DISTANCE = 20.0

# layer, wider than (um), parallel run above (um), least space (um)
WIDE_RULES = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path):
    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"{path}: can't read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index)).merged()


def disc(radius, dbu, points=64):
    # inscribed polygon, so the grown region never reaches further than the radius
    steps = [2 * math.pi * k / points for k in range(points)]
    return pya.Polygon([pya.Point(round(radius / dbu * math.cos(a)), round(radius / dbu * math.sin(a))) for a in steps])


def lub(layout, top):
    dbu = layout.dbu
    extent = pya.Region(top.bbox().enlarged(1, 1))
    pwell = extent - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    if ties.is_empty():
        reach = pya.Region()
    else:
        reach = ties.minkowski_sum(disc(LUB_DISTANCE, dbu)).merged()
    far = (nplus - reach).merged()
    return [("LU.b", polygon.bbox(), f"N+ Activ more than {LUB_DISTANCE:g} um from a substrate tie") for polygon in far.each()]


def widespace(layout, top):
    dbu = layout.dbu
    found = []
    for name, spec, width, run, space in WIDE_RULES:
        metal = region(layout, top, spec)
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        # Unshielded, because the wide part's edges lie on the metal's own edges, and a
        # shielded check then hides the space between two wide lines.
        pairs = metal.separation_check(
            wide, round(space / dbu), False, pya.Region.Projection, None, round(run / dbu) + 1, None, False
        )
        for pair in pairs.each():
            found.append((name, pair.bbox(), f"space {pair.distance() * dbu:.3f} um beside a line wider than {width:g} um, under {space:g} um"))
    return found


CHECKS = {"lub": lub, "widespace": widespace}


def main(argv):
    if len(argv) != 2 or argv[0] not in CHECKS:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    check, path = argv
    try:
        layout, top = load(path)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2
    dbu = layout.dbu
    found = CHECKS[check](layout, top)
    for rule, box, text in found:
        print(f"{rule} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}): {text}")
    print(f"{check}: {len(found)} violations in {top.name}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
