#!/usr/bin/env python3
"""Latch-up tie and wide-line spacing check"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# IHP SG13G2 layers (GDS layer, datatype), from the layer table of the kit's KLayout DRC deck
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b (layout rules, section 7.2 Latch-up), largest distance in um from N+ active in PWell to a substrate tie
TIE_DISTANCE = 20.0

# rule, layer, space, line width exceeded, parallel run exceeded (um), from sections 5.16, 5.17 and 5.25
SPACING_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    SPACING_RULES.append((f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0))
    SPACING_RULES.append((f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0))
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

# The smallest space is looked for out to this multiple of each limit.
SEARCH_FACTOR = 4

CIRCLE_POINTS = 256
GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


def progress(text):
    print(f"layout_rules: {text}", flush=True)


def load(path, top):
    """Read a GDS file and return its layout and the named top cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path}: not a GDS stream (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    cell = layout.cell(top)
    if cell is None:
        tops = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise LayoutError(f"{path}: no cell named {top} (top cells: {tops})")
    return layout, cell


def flat(layout, cell, spec):
    """Merged flat region of one layer below the cell."""
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def circle(radius):
    """Polygon that just contains a circle of the radius (dbu)."""
    # Put side midpoints on the axes and diagonals, so that distances there are exact.
    outer = radius / math.cos(math.pi / CIRCLE_POINTS)
    angles = [math.pi * (2 * k + 1) / CIRCLE_POINTS for k in range(CIRCLE_POINTS)]
    return db.Polygon([db.Point(round(outer * math.cos(a)), round(outer * math.sin(a))) for a in angles])


def grown(pieces, radius):
    """Area within the radius (dbu) of any convex piece."""
    result = db.Region()
    if radius <= 0:
        for piece in pieces:
            result.insert(piece)
        return result
    disc = circle(radius)
    for piece in pieces:
        result.insert(piece.minkowski_sum(disc, False))
    result.merge()
    return result


def check_latchup(layout, cell):
    """LU.b: N+ active in PWell beyond the tie distance of every contacted substrate tie."""
    dbu = layout.dbu
    activ = flat(layout, cell, ACTIV)
    chip = db.Region(cell.bbox())

    # derive PWell, N+ and ties as the kit's deck does
    digisub = flat(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-round(0.001 / dbu))
    pwell = chip - flat(layout, cell, PWELL_BLOCK) - flat(layout, cell, NWELL) - digisub_gap
    psd = flat(layout, cell, PSD)
    nplus = (activ - (psd + flat(layout, cell, NSD_BLOCK))) & pwell
    ptap = (activ & psd) & pwell

    # Count only contacted ties. The kit's deck takes any P+ active in PWell as a tie.
    ties = ptap.overlapping(flat(layout, cell, CONT))
    result = {"rule": "LU.b", "layer": "Activ", "limit": TIE_DISTANCE}
    progress(f"LU.b: {nplus.count()} N+ areas in PWell, {ties.count()} contacted substrate ties")
    if nplus.is_empty():
        result.update(count=0, worst=None, note="no N+ active in PWell")
        return result
    if ties.is_empty():
        result.update(count=nplus.count(), worst=None, note="no contacted substrate tie")
        return result

    # split ties into convex pieces, so that the Minkowski sum needs no holes
    pieces = []
    for polygon in ties.each():
        pieces.extend(db.Polygon(part) for part in polygon.decompose_convex())

    # Flag every N+ area with any part beyond the distance. The kit's deck flags only areas with no part within it.
    limit = round(TIE_DISTANCE / dbu)
    far = nplus - grown(pieces, limit)
    count = nplus.overlapping(far).count()

    # bisect for the largest distance to 1 dbu
    if far.is_empty():
        low, high = 0, limit
    else:
        box = (nplus + ties).bbox()
        low, high = limit, math.ceil(math.hypot(box.width(), box.height()))
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(pieces, middle)).is_empty():
            high = middle
        else:
            low = middle
    spot = (nplus - grown(pieces, low)).bbox().center()
    result.update(count=count, worst=high * dbu, note=f"at ({spot.x * dbu:.3f}, {spot.y * dbu:.3f})")
    return result


def check_spacing(layout, cell, rule, layer, space, width, run):
    """Space below the limit beside a line wider than the width over a parallel run above the run."""
    dbu = layout.dbu
    metal = flat(layout, cell, METALS[layer])
    result = {"rule": rule, "layer": layer, "limit": space}
    if metal.is_empty():
        result.update(count=0, worst=None, note="no shapes")
        return result
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        result.update(count=0, worst=None, note=f"no line wider than {width:g} um")
        return result

    # measure unshielded, because a wide line's own edges shield it from a wide neighbour
    def pairs(distance):
        return metal.separation_check(wide, distance, metrics=db.Region.Euclidian,
                                      min_projection=round(run / dbu) + 1, shielded=False)

    violations = pairs(round(space / dbu))
    count = violations.polygons(1).merged().count()
    search = round(SEARCH_FACTOR * space / dbu)
    found = [pair.distance() for pair in pairs(search).each()]
    if found:
        result.update(count=count, worst=min(found) * dbu, note="")
    else:
        result.update(count=count, worst=None, note=f"none within {search * dbu:g} um")
    return result


def table_line(result):
    worst = "-" if result["worst"] is None else f"{result['worst']:.3f}"
    text = f"{result['rule']:<7} {result['layer']:<10} {result['limit']:>7.3f} {result['count']:>10} {worst:>9}"
    return f"{text}  {result['note']}".rstrip()


def write_report(path, lines):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-line spacing rules of IHP SG13G2 on a GDS.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--top", required=True, help="top cell to flatten and check")
    parser.add_argument("--report", required=True, help="text report to write")
    args = parser.parse_args()

    title = f"Layout rules for {args.top} in {args.gds}"
    try:
        progress(f"reading {args.gds}")
        layout, cell = load(args.gds, args.top)
        progress(f"flattening {args.top} (dbu {layout.dbu:g} um)")
        needed = [ACTIV] + list(METALS.values())
        if all(flat(layout, cell, spec).is_empty() for spec in needed):
            raise LayoutError(f"{args.gds}: {args.top} has no shapes on Activ, Metal1 to Metal5 or TopMetal2")
    except LayoutError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        write_report(args.report, [title, f"error: {error}", "result: fail"])
        return 2

    # check every rule
    progress("checking LU.b")
    results = [check_latchup(layout, cell)]
    for rule in SPACING_RULES:
        progress(f"checking {rule[0]} on {rule[1]}")
        results.append(check_spacing(layout, cell, *rule))

    # print and write the table
    header = f"{'rule':<7} {'layer':<10} {'limit':>7} {'violations':>10} {'worst':>9}"
    lines = [header] + [table_line(result) for result in results]
    total = sum(result["count"] for result in results)
    verdict = "pass" if total == 0 else f"fail ({total} violations)"
    for line in lines:
        print(line)
    print(f"result: {verdict}")
    notes = [
        "Limits and worst figures are in um.",
        "LU.b worst is the largest distance of N+ active in PWell from a contacted P+ substrate tie.",
        "Spacing worst is the smallest space beside a wide line over the rule's parallel run, "
        f"looked for out to {SEARCH_FACTOR} times the limit.",
    ]
    write_report(args.report, [title, ""] + lines + [""] + notes + ["", f"result: {verdict}"])
    return 0 if total == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
