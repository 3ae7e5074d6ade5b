# ----------------------------------------------------------------------------
# rules.py              LU.b and wide-metal spacing measured on layouts
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from kutsize.files import read_gds
import numpy as np

from kutsize.layout import draw

LAYERS = draw.LAYERS | {
    "nSD.block":   (7, 21),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "TopMetal2":   (134, 0),
}

LATCHUP_DISTANCE = 20.0     # LU.b
UNTIED = "N+ Activ and no substrate tie"
SIDES = 256                 # of the polygon that stands for a circle
CHUNK = 1_000_000           # point and edge pairs per distance evaluation
REACH = 2                   # spaces are searched up to this many times the limit


@dataclass(frozen=True)
class WideRule:
    name: str
    layers: tuple
    width: float            # beside a line wider than this
    run: float              # over a parallel run longer than this
    space: float


METALS = ("Metal2", "Metal3", "Metal4", "Metal5")

WIDE_RULES = (
    WideRule("M1.e", ("Metal1",), 0.3, 1.0, 0.22),
    WideRule("Mn.e", METALS, 0.39, 1.0, 0.24),
    WideRule("Mn.f", METALS, 10.0, 10.0, 0.6),
    WideRule("TM2.bR", ("TopMetal2",), 5.0, 50.0, 5.0),
)

RULES = ("LU.b",) + tuple(rule.name for rule in WIDE_RULES)


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Result:
    """One rule on one layout; margin is None where the rule does not apply or no tie is found."""
    rule: str
    layout: str
    cell: str
    limit: float
    figure: float | None = None
    margin: float | None = None
    at: tuple | None = None
    layer: str = ""
    at_least: bool = False      # nothing within reach, the margin is a lower bound
    untied: bool = False        # N+ Activ and no substrate tie, no distance at all
    reason: str = ""

    @property
    def applies(self):
        return self.untied or self.margin is not None

    @property
    def fails(self):
        return self.untied or (self.margin is not None and self.margin < 0)


# ============================================================================
# Layouts
# ============================================================================

def load(gds_path):
    """The layout and its one top cell."""
    path = Path(gds_path)
    layout = read_gds(path, RuleError)

    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"GDS {path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RuleError(f"GDS {path} has {len(tops)} top cells ({names}), not one")
    return layout, tops[0]


def region(layout, top, name):
    """Shapes of one layer from the whole hierarchy under top, merged."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def point_of(x, y, dbu):
    return (x * dbu, y * dbu)


# ============================================================================
# LU.b
# ============================================================================

# N+ Activ and substrate ties follow the kit deck's derivations. The substrate
# is everything outside NWell and PWell:block. N+ Activ is Activ outside pSD
# and nSD:block in the substrate (the deck's nact_fet). A substrate tie is a
# merged piece of Activ inside pSD in the substrate (the deck's ptap) that holds
# at least one Cont, and the whole piece counts. The deck also takes
# uncontacted P+ for a tie, such as the ring that the npn13G2 PCell draws
# around itself; here that ring is no tie. The deck excludes no device from
# LU.b and neither does this: the npn13G2's collector contact strip is N+
# Activ and is measured, while its emitter lies on Activ:mask and under
# nSD:block and so is no N+ Activ. The Substrate marker layer plays no part,
# as in the deck.

def latchup_layers(layout, top):
    activ = region(layout, top, "Activ")
    substrate = activ - region(layout, top, "NWell") - region(layout, top, "PWell.block")
    pplus = region(layout, top, "pSD")
    nplus = (substrate - pplus - region(layout, top, "nSD.block")).merged()
    ties = (substrate & pplus).merged().overlapping(region(layout, top, "Cont"))
    return nplus, ties


def vertices(shapes):
    points = []
    for polygon in shapes.each():
        points += [(point.x, point.y) for point in polygon.each_point_hull()]
        for hole in range(polygon.holes()):
            points += [(point.x, point.y) for point in polygon.each_point_hole(hole)]
    return np.array(points, dtype=float).reshape(-1, 2)


def edges_of(shapes):
    return np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
                     for edge in shapes.edges().each()], dtype=float).reshape(-1, 4)


def distances(points, segments):
    """Distance of every point to the nearest segment, in database units."""
    start, vector = segments[:, :2], segments[:, 2:] - segments[:, :2]
    length = (vector ** 2).sum(axis=1)
    result = np.empty(len(points))
    step = max(1, CHUNK // len(segments))
    for first in range(0, len(points), step):
        chunk = points[first:first + step, None, :]
        along = np.clip(((chunk - start) * vector).sum(axis=2) / length, 0.0, 1.0)
        offset = chunk - start - along[:, :, None] * vector
        result[first:first + step] = np.sqrt((offset ** 2).sum(axis=2)).min(axis=1)
    return result


def reach_of(ties, radius):
    """The ties grown by radius, drawn inside the true circle-grown region.

    Every edge becomes a band of the radius on both sides and every vertex a
    polygon inscribed in the circle, one database unit smaller so that
    rounding keeps it inside.
    """
    grown = ties.dup()
    angles = 2 * math.pi * np.arange(SIDES) / SIDES
    circle = db.Polygon([db.Point(round((radius - 1) * math.cos(angle)),
                                  round((radius - 1) * math.sin(angle))) for angle in angles])
    for edge in ties.edges().each():
        dx, dy = edge.dx(), edge.dy()
        if dx == 0 or dy == 0:
            band = db.Box(edge.p1, edge.p2).enlarged(radius if dy else 0, radius if dx else 0)
            grown.insert(band)
        else:
            scale = (radius - 1) / math.hypot(dx, dy)
            normal = db.Vector(round(-dy * scale), round(dx * scale))
            grown.insert(db.Polygon([edge.p1 + normal, edge.p2 + normal,
                                     edge.p2 - normal, edge.p1 - normal]))
        grown.insert(circle.moved(edge.p1.x, edge.p1.y))
    return grown


def farthest(nplus, ties):
    """Largest distance from any point of nplus to ties, and the farthest point found.

    The distance is the smallest whole number of database units at which the
    grown ties cover nplus, so it errs long by at most the circle's polygon
    error, under 0.008 % of the distance, and two database units.
    """
    segments = edges_of(ties)
    points = vertices(nplus)
    lower = distances(points, segments).max()

    def covered(radius):
        return (nplus - reach_of(ties, radius)).is_empty()

    # bracket, then bisect
    error = 1 / math.cos(math.pi / SIDES)
    anchor = segments[0, :2]
    box = nplus.bbox()
    bound = max(math.hypot(x - anchor[0], y - anchor[1])
                for x in (box.left, box.right) for y in (box.bottom, box.top))
    ceiling = math.ceil((bound + 1) * error) + 2
    step = math.ceil(lower * (error - 1)) + 2
    low, high = math.ceil(lower) - 1, min(math.ceil(lower) + step, ceiling)
    while not covered(high):
        if high == ceiling:
            raise RuleError(f"the ties grown by {ceiling} database units do not cover the N+ Activ")
        step *= 2
        low, high = high, min(high + step, ceiling)
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle

    # farthest point found
    candidates = points
    if high > 1:
        candidates = np.vstack([points, vertices(nplus - reach_of(ties, high - 1))])
    spread = distances(candidates, segments)
    x, y = candidates[int(spread.argmax())]
    return high, (x, y)


def measure_latchup(layout, top, name):
    dbu = layout.dbu
    limit = round(LATCHUP_DISTANCE / dbu)
    nplus, ties = latchup_layers(layout, top)
    if nplus.is_empty():
        return Result("LU.b", name, top.name, LATCHUP_DISTANCE,
                      reason="no N+ Activ outside NWell")
    if ties.is_empty():
        first = next(nplus.each()).bbox().center()
        return Result("LU.b", name, top.name, LATCHUP_DISTANCE, at=point_of(first.x, first.y, dbu),
                      untied=True, reason=UNTIED)

    distance, (x, y) = farthest(nplus, ties)
    return Result("LU.b", name, top.name, LATCHUP_DISTANCE, distance * dbu,
                  (limit - distance) * dbu, point_of(x, y, dbu))


# ============================================================================
# Wide-metal spacing
# ============================================================================

# The wide part of a metal is what survives sizing down by half the width
# and up again, as in the kit deck. Spaces are the metal's separation check
# against its wide part, with the projection of one edge on the other longer
# than the run. Shielding is off: with it, a neighbour that is itself wide is
# hidden behind its own wide part, and the space between two wide lines is
# missed. Without it the smallest space found is still the nearest one.

def measure_wide(layout, top, name, rule):
    dbu = layout.dbu
    half = round(rule.width / 2 / dbu)
    limit = round(rule.space / dbu)
    reach = REACH * limit
    run = round(rule.run / dbu) + 1

    wide_layers = []
    nearest = None
    for layer in rule.layers:
        metal = region(layout, top, layer)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        wide_layers.append(layer)
        pairs = metal.separation_check(wide, reach, min_projection=run, shielded=False)
        for pair in pairs.each():
            if nearest is None or pair.distance() < nearest[0]:
                nearest = (pair.distance(), pair, layer)

    lines = " or ".join(rule.layers) if len(rule.layers) < 3 else \
        f"{rule.layers[0]} to {rule.layers[-1]}"
    if not wide_layers:
        return Result(rule.name, name, top.name, rule.space,
                      reason=f"no {lines} line wider than {rule.width:g} um")
    if nearest is None:
        return Result(rule.name, name, top.name, rule.space, None, (reach - limit) * dbu,
                      layer=", ".join(wide_layers), at_least=True,
                      reason=f"no space under {reach * dbu:g} um beside a wide line")

    space, pair, layer = nearest
    center = pair.bbox().center()
    return Result(rule.name, name, top.name, rule.space, space * dbu, (space - limit) * dbu,
                  point_of(center.x, center.y, dbu), layer)


# ============================================================================
# Measurement
# ============================================================================

def measure_layout(layout, top, name):
    return [measure_latchup(layout, top, name)] + \
        [measure_wide(layout, top, name, rule) for rule in WIDE_RULES]


def measure(gds_path):
    """Every rule on the flattened top cell of one GDS."""
    return measure_layout(*load(gds_path), str(gds_path))


def least(results):
    """The result of smallest margin among those that apply, an untied one first, or None."""
    applying = [result for result in results if result.applies]
    return min(applying, key=lambda result: (not result.untied, result.margin or 0.0), default=None)


def describe(result):
    where = f" in {result.cell}" if result.at is None else \
        f" at ({result.at[0]:.3f}, {result.at[1]:.3f}) um in {result.cell}"
    if not result.applies:
        return f"not applicable: {result.reason}{where}"
    if result.rule == "LU.b":
        if result.untied:
            return f"{UNTIED}, no margin{where}"
        return (f"N+ Activ {result.figure:.3f} um from a substrate tie, limit "
                f"{result.limit:g} um, margin {result.margin:.3f} um{where}")

    rule = next(rule for rule in WIDE_RULES if rule.name == result.rule)
    beside = f"beside a line wider than {rule.width:g} um over a run above {rule.run:g} um"
    if result.at_least:
        return (f"no space under {REACH * rule.space:g} um on {result.layer} {beside}, limit "
                f"{rule.space:g} um, margin at least {result.margin:.3f} um{where}")
    return (f"space {result.figure:.3f} um on {result.layer} {beside}, limit {rule.space:g} um, "
            f"margin {result.margin:.3f} um{where}")


# ============================================================================
# Table and report
# ============================================================================

def names_of(measured):
    """Top cell names, or the GDS paths where two layouts share a top cell."""
    cells = [results[0].cell for _, results in measured]
    if len(set(cells)) == len(cells):
        return cells
    return [str(path) for path, _ in measured]


def shown(result):
    if result is None or not result.applies:
        return "n/a"
    if result.untied:
        return "no tie !"
    if result.at_least:
        return f">={result.margin:.3f}"
    return f"{result.margin:.3f} !" if result.fails else f"{result.margin:.3f}"


def table(measured):
    """Smallest margin of every rule, a row per cell and a last row over all cells."""
    names = names_of(measured) + ["all cells"]
    rows = [{result.rule: result for result in results} for _, results in measured]
    rows.append({rule: least([row[rule] for row in rows]) for rule in RULES})

    width = max(len(name) for name in names)
    text = ["Smallest margin of each rule in um, ! where failing, >= where nothing is within reach",
            f"  {'Cell':{width}s}" + "".join(f" {rule:>10s}" for rule in RULES)]
    for name, row in zip(names, rows):
        text.append(f"  {name:{width}s}" + "".join(f" {shown(row.get(rule)):>10s}" for rule in RULES))
    return "\n".join(text)


def rounded(value):
    return round(value, 4) if isinstance(value, float) else value


def entry(result):
    return {"applies":  result.applies,
            "fails":    result.fails,
            "figure":   rounded(result.figure),
            "limit":    result.limit,
            "margin":   rounded(result.margin),
            "at_least": result.at_least,
            "at":       None if result.at is None else [rounded(value) for value in result.at],
            "layer":    result.layer,
            "reason":   result.reason}


def report(measured):
    """Every rule of every cell, and the smallest margin of each rule over all cells."""
    names = names_of(measured)
    cells = {name: {"gds": str(path), "cell": results[0].cell,
                    "rules": {result.rule: entry(result) for result in results}}
             for name, (path, results) in zip(names, measured)}

    name_of = {str(path): name for name, (path, _) in zip(names, measured)}
    smallest = {}
    for rule in RULES:
        found = [result for _, results in measured for result in results if result.rule == rule]
        worst = least(found)
        if worst is None:
            smallest[rule] = {"cell": None} | entry(Result(rule, "", "", found[0].limit,
                                                          reason="not applicable in any cell"))
        else:
            smallest[rule] = {"cell": name_of[str(worst.layout)]} | entry(worst)

    failing = sum(result.fails for _, results in measured for result in results)
    return {"unit": "um", "failures": failing, "smallest": smallest, "cells": cells}


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kutsize.rules",
                                     description="LU.b and wide-metal spacing of GDS layouts")
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    parser.add_argument("--table", action="store_true",
                        help="print a table of margins, a row per cell, instead of every measurement")
    parser.add_argument("--json", metavar="PATH",
                        help="write every measurement and the smallest margins to PATH")
    args = parser.parse_args(argv)

    # drop the last report first, so that a run stopped by a bad GDS leaves none behind
    if args.json:
        Path(args.json).unlink(missing_ok=True)

    started = time.perf_counter()
    loaded = []
    for path in args.gds:
        try:
            loaded.append((*load(path), path))
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr)
            return 2

    measured = []
    for layout, top, path in loaded:
        try:
            measured.append((path, measure_layout(layout, top, path)))
        except RuleError as error:
            print(f"rules: {path}: {error}", file=sys.stderr)
            return 2

    results = [result for _, found in measured for result in found]
    if args.table:
        print(table(measured))
    else:
        for result in results:
            print(f"{result.layout}  {result.rule:<6}  {describe(result)}")

    print()
    for rule in RULES:
        worst = least([result for result in results if result.rule == rule])
        if worst is None:
            print(f"smallest margin of {rule}: not applicable in any layout")
            continue
        if worst.at_least:
            print(f"smallest margin of {rule}: at least {worst.margin:.3f} um, no space under "
                  f"{REACH * worst.limit:g} um in any layout where it applies")
            continue
        margin = f"none, {UNTIED}," if worst.untied else f"{worst.margin:.3f} um"
        print(f"smallest margin of {rule}: {margin} in {worst.layout} at "
              f"({worst.at[0]:.3f}, {worst.at[1]:.3f}) um in {worst.cell}")

    if args.json:
        path = Path(args.json)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(report(measured), indent=1, allow_nan=False) + "\n")
        print(f"wrote {path}")

    failing = [result for result in results if result.fails]
    for result in failing:
        print(f"FAIL {result.rule} in {result.layout}: {describe(result)}")
    elapsed = f"{len(loaded)} layout{'s' if len(loaded) > 1 else ''} in " \
        f"{time.perf_counter() - started:.1f} s"
    if failing:
        print(f"rules: {len(failing)} failing rule{'s' if len(failing) > 1 else ''}, {elapsed}")
        return 1
    print(f"rules: no failing rule, {elapsed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
