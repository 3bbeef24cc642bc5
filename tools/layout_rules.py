#!/usr/bin/env python3
"""Latch-up tie distance and wide-line spacing on a GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# Kit layers from sg13g2.map as GDS layer and datatype
NEEDED = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
OPTIONAL = {
    "nSD:block": (7, 21),
    "PWell:block": (46, 21),
    "IND": (27, 0),
}

TIE_RULE = "LU.b"
TIE_LIMIT = 20.0

# Grow ties by a 256-gon inscribed in the circle, so a covered point is truly in reach and the
# distance found is high by at most 1.5 nm at 20 um.
CIRCLE_SIDES = 256

# Wide-line rules: layer, rule, width above which a line is wide, run above which it is judged, space
WIDE_RULES = [
    ("Metal1", "M1.e", 0.3, 1.0, 0.22),
    ("Metal1", "M1.f", 10.0, 10.0, 0.6),
    ("Metal2", "M2.e", 0.39, 1.0, 0.24),
    ("Metal2", "M2.f", 10.0, 10.0, 0.6),
    ("Metal3", "M3.e", 0.39, 1.0, 0.24),
    ("Metal3", "M3.f", 10.0, 10.0, 0.6),
    ("Metal4", "M4.e", 0.39, 1.0, 0.24),
    ("Metal4", "M4.f", 10.0, 10.0, 0.6),
    ("Metal5", "M5.e", 0.39, 1.0, 0.24),
    ("Metal5", "M5.f", 10.0, 10.0, 0.6),
    ("TopMetal2", "TM2.bR", 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def place(point, dbu):
    return f"({point.x * dbu:.2f}, {point.y * dbu:.2f})"


def say(text):
    print(text, flush=True)


def load(path, cell_name):
    if not path.exists():
        raise LayoutError(f"no such file: {path}")
    if not path.is_file():
        raise LayoutError(f"not a file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {str(error).split(' in Layout.read')[0]}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"no cell named {cell_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"no top cell in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise LayoutError(f"several top cells in {path} ({names}), choose one with --cell")
    return layout, tops[0]


def flatten(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def read_layers(layout, cell):
    shapes = {}
    for name, (number, datatype) in {**NEEDED, **OPTIONAL}.items():
        shapes[name] = flatten(layout, cell, number, datatype)
    missing = [f"{name} ({number}/{datatype})" for name, (number, datatype) in NEEDED.items()
               if shapes[name].is_empty()]
    if missing:
        raise LayoutError("no shapes on " + ", ".join(missing))
    counts = ", ".join(f"{name} {shapes[name].count()}" for name in NEEDED)
    say(f"merged polygons: {counts}")
    return shapes


def circle(reach):
    points = [db.Point(round(reach * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(reach * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def uncovered(n_plus, sides, reach):
    # Grow tie sides rather than whole ties, which is far faster for rings and equal here
    # because N+ never overlaps a tie
    disk = circle(reach)
    grown = db.Region()
    for side in sides:
        grown.insert(disk.minkowski_sum(side, False))
    return n_plus - grown


def farthest_piece(region):
    centres = [polygon.bbox().center() for polygon in region.each()]
    return min(centres, key=lambda point: (point.x, point.y))


def tie_distance(shapes, dbu):
    # N+ area outside a well: Activ without pSD or nSD:block, outside NWell and PWell:block
    wells = shapes["NWell"] + shapes["PWell:block"]
    n_plus = shapes["Activ"] - shapes["pSD"] - shapes["nSD:block"] - wells
    n_plus.merge()

    # Substrate tie: p+ Activ outside NWell and PWell:block that holds at least one Cont
    p_plus = (shapes["Activ"] & shapes["pSD"]) - wells
    p_plus.merge()
    ties = p_plus.overlapping(shapes["Cont"])

    if ties.is_empty():
        raise LayoutError("no substrate tie (p+ Activ with a Cont, outside NWell and PWell:block)")
    if n_plus.is_empty():
        raise LayoutError(f"no N+ Activ outside NWell, so {TIE_RULE} has nothing to measure")
    say(f"{TIE_RULE}: {n_plus.count()} N+ areas, {ties.count()} substrate ties, "
        "ties grown by circles until they cover every N+ point (exact to 2 nm)")

    # Check the limit, then bisect the farthest distance to one database unit
    sides = list(ties.edges().each())
    limit = round(TIE_LIMIT / dbu)
    near, far = 0, limit
    left = uncovered(n_plus, sides, limit)
    passed = left.is_empty()
    if passed:
        left = n_plus
    else:
        near = limit
        while True:
            far *= 2
            beyond = uncovered(n_plus, sides, far)
            if beyond.is_empty():
                break
            near, left = far, beyond
    while far - near > 1:
        middle = (near + far) // 2
        rest = uncovered(n_plus, sides, middle)
        if rest.is_empty():
            far = middle
        else:
            near, left = middle, rest

    distance = far * dbu
    where = place(farthest_piece(left), dbu)
    verdict = "" if passed else ", violated"
    say(f"{TIE_RULE}: farthest N+ point {um(distance)} um from a substrate tie "
        f"(limit {um(TIE_LIMIT)}, margin {um(TIE_LIMIT - distance)}) at {where}{verdict}")
    return passed


def run_length(pair):
    # Overlap of the first edge projected onto the second
    edge = pair.second
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy)
    ends = [((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
            for point in (pair.first.p1, pair.first.p2)]
    return max(0.0, min(max(ends), length) - max(min(ends), 0.0))


def line_width(edge, metal):
    # Probe inward from the middle of the wide side; polygon interiors lie right of their edges
    length = math.hypot(edge.dx(), edge.dy())
    reach = metal.bbox().width() + metal.bbox().height()
    middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
    end = db.Point(round(middle.x + edge.dy() / length * reach),
                   round(middle.y - edge.dx() / length * reach))
    pieces = db.Edges(db.Edge(middle, end)) & metal
    best = min(pieces.each(), key=lambda piece: min(piece.p1.distance(middle), piece.p2.distance(middle)),
               default=None)
    return 0 if best is None else best.length()


def wide_space(shapes, rule, dbu):
    layer, name, width, run, space = rule
    metal = shapes[layer]
    label = f"{layer} wide-line space ({name})"

    # Leave out IND areas as the kit does for TM2.bR
    source = metal - shapes["IND"] if layer == "TopMetal2" else metal

    # Find wide parts by shrinking and regrowing by half the width threshold
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        say(f"{label}: no line wider than {um(width)} um (limit {um(space)})")
        return True

    # Pair the wide sides with every facing metal edge, notches of the same shape included
    sides = wide.edges() & metal.edges()
    search = round(2 * space / dbu)
    pairs = metal.edges().separation_check(sides, search, False, db.Edges.Euclidian, None,
                                           round(run / dbu) + 1, None)
    if pairs.is_empty():
        say(f"{label}: no metal within {um(2 * space)} um of a line wider than {um(width)} um "
            f"over more than {um(run)} um (limit {um(space)})")
        return True

    worst = min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().center().x,
                                                pair.bbox().center().y))
    least = worst.distance() * dbu
    passed = worst.distance() >= round(space / dbu)
    verdict = "" if passed else ", violated"
    say(f"{label}: least {um(least)} um beside a {um(line_width(worst.second, metal) * dbu)} um line "
        f"over {um(run_length(worst) * dbu)} um (limit {um(space)}, margin {um(least - space)}) "
        f"at {place(worst.bbox().center(), dbu)}{verdict}")
    return passed


def main():
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    options = parser.parse_args()

    try:
        say(f"reading {options.gds}")
        layout, cell = load(options.gds, options.cell)
        say(f"cell {cell.name} flattened, database unit {um(layout.dbu * 1000)} nm")
        shapes = read_layers(layout, cell)

        failed = []
        if not tie_distance(shapes, layout.dbu):
            failed.append(TIE_RULE)
        for rule in WIDE_RULES:
            if not wide_space(shapes, rule, layout.dbu):
                failed.append(rule[1])
    except LayoutError as error:
        say(f"error: {error}")
        say("FAIL")
        return 2

    if failed:
        say(f"violated: {', '.join(failed)}")
        say("FAIL")
        return 1
    say("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
