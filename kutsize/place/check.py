# ----------------------------------------------------------------------------
# check.py              guard ring, dummies and centroids of dac6_array
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from kutsize import files

from kutsize.layout.draw import LAYERS
from kutsize.place import table as placement
from kutsize.place.table import (COLUMNS, DUMMY, PROPERTY_CELL, PROPERTY_POSITION, ROWS, UNARY,
                                 TableError)

TOP = "dac6_array"
UNIT_TILE = "dac6_unit"
DUMMY_TILE = "dac6_dummy"

CENTROID_TOLERANCE = 0      # database units, so every unary centroid sits exactly on the centre
GRID_SLACK = 1e-6           # database units of rounding allowed on the table's pitch and origin


class CheckError(Exception):
    pass


# ============================================================================
# Inputs
# ============================================================================

@dataclass(frozen=True)
class Tile:
    child: str
    position: str | None
    cell: str | None
    x: int
    y: int
    plain: bool             # single instance, unrotated, unmirrored, unscaled
    box: db.Box


@dataclass(frozen=True)
class Grid:
    origin: tuple
    pitch: tuple
    dbu: float

    def corner(self, position):
        return (self.origin[0] + position.column * self.pitch[0],
                self.origin[1] + position.row * self.pitch[1])

    def at(self, x, y):
        return f"({x * self.dbu:.3f}, {y * self.dbu:.3f}) um"

    def size(self, box):
        return f"{box.width() * self.dbu:.3f} x {box.height() * self.dbu:.3f} um"


def read_gds(path):
    return files.read_gds(path, CheckError)


def read_table(path):
    try:
        return placement.load(path)
    except TableError as error:
        message = str(error)
        if str(path) not in message:
            message = f"placement table {path}: {message}"
        raise CheckError(message) from None


def grid_of(table, dbu):
    """The table's origin and pitch in database units, or None when off the grid."""
    values = [value / dbu for value in table.origin + table.pitch]
    if any(abs(value - round(value)) > GRID_SLACK for value in values):
        return None
    steps = [round(value) for value in values]
    return Grid(tuple(steps[:2]), tuple(steps[2:]), dbu)


def tiles_of(top):
    tiles = []
    for instance in top.each_inst():
        child = instance.cell.name
        position = instance.property(PROPERTY_POSITION)
        cell = instance.property(PROPERTY_CELL)
        if child not in (UNIT_TILE, DUMMY_TILE) and position is None and cell is None:
            continue

        trans = instance.cplx_trans
        plain = not instance.is_regular_array() and trans.angle == 0 \
            and not trans.is_mirror() and trans.mag == 1
        tiles.append(Tile(child, None if position is None else str(position),
                          None if cell is None else str(cell),
                          trans.disp.x, trans.disp.y, plain, instance.bbox()))
    return tiles


# ============================================================================
# Checks
# ============================================================================

def check_ring(layout, top, tiles, grid):
    """The Activ and pSD overlap must have one hole that holds every tile."""
    if not tiles:
        print("guard ring: not measured, no tiles")
        return [f"guard ring: {TOP} has no tile instances to enclose"]
    indices = {}
    for name in ("Activ", "pSD"):
        number, datatype = LAYERS[name]
        indices[name] = layout.find_layer(number, datatype)
        if indices[name] is None:
            print(f"guard ring: not measured, no {name} layer")
            return [f"guard ring: the GDS has no {name} layer {number}/{datatype}"]

    tile_box = db.Box()
    for tile in tiles:
        tile_box += tile.box

    # The tiles carry P+ shapes of their own, some of them rings, so only a hole
    # that holds every tile is taken for the guard ring.
    overlap = db.Region(top.begin_shapes_rec(indices["Activ"])) \
        & db.Region(top.begin_shapes_rec(indices["pSD"]))
    holes = [db.Polygon(list(polygon.each_point_hole(n)))
             for polygon in overlap.merged().each() for n in range(polygon.holes())]
    around = [hole for hole in holes if (db.Region(tile_box) - db.Region(hole)).is_empty()]

    if around:
        hole = min(around, key=lambda h: h.area())
        print(f"guard ring: closed, hole {grid.size(hole.bbox())} "
              f"around tiles {grid.size(tile_box)}")
        return []
    if not holes:
        print(f"guard ring: open, no Activ and pSD hole, tiles {grid.size(tile_box)}")
        return [f"guard ring: no Activ and pSD shape has a hole around the tiles "
                f"{grid.size(tile_box)}"]
    hole = max(holes, key=lambda h: h.area()).bbox()
    print(f"guard ring: open, largest hole {grid.size(hole)}, tiles {grid.size(tile_box)}")
    return [f"guard ring: the largest Activ and pSD hole, {grid.size(hole)} at "
            f"{grid.at(hole.left, hole.bottom)}, does not hold the tiles {grid.size(tile_box)} at "
            f"{grid.at(tile_box.left, tile_box.bottom)}"]


def check_dummies(table, tiles, grid):
    ring = [position for position in table.positions if position.in_ring]
    placed = {(tile.x, tile.y) for tile in tiles if tile.child == DUMMY_TILE and tile.plain}
    missing = [position for position in ring if grid.corner(position) not in placed]
    print(f"dummies: {len(ring) - len(missing)} of {len(ring)}")
    return [f"dummies: ring position {position.key} has no {DUMMY_TILE} tile at "
            f"{grid.at(*grid.corner(position))}" for position in missing]


def check_centroids(tiles, grid):
    failures = []
    offsets = {}
    for cell in UNARY:
        members = [tile for tile in tiles if tile.cell == cell]
        if not members:
            failures.append(f"centroids: {cell} has no tile instances")
            continue

        # doubled tile centres keep the half pitch in whole database units
        count = len(members)
        dx = sum(2 * tile.x + grid.pitch[0] for tile in members) \
            - count * (2 * grid.origin[0] + COLUMNS * grid.pitch[0])
        dy = sum(2 * tile.y + grid.pitch[1] for tile in members) \
            - count * (2 * grid.origin[1] + ROWS * grid.pitch[1])
        offsets[cell] = math.hypot(dx, dy) / (2 * count)

    if offsets:
        worst = max(offsets, key=offsets.get)
        offset = offsets[worst] * grid.dbu
        print(f"centroids: worst {worst} off by {offset:.3f} um ({offset * 1000:.4g} nm)")
    else:
        print("centroids: not measured, no unary tiles")
    for cell, offset in offsets.items():
        if offset > CENTROID_TOLERANCE:
            failures.append(f"centroids: {cell} is {offset * grid.dbu:.3f} um "
                            f"({offset * grid.dbu * 1000:.4g} nm) off the array centre, limit "
                            f"{CENTROID_TOLERANCE} database units")
    return failures


def check_table(table, tiles, grid):
    by_key = {position.key: position for position in table.positions}
    found = {}
    wrong = set()
    failures = []
    for tile in tiles:
        where = f"{tile.child} tile at {grid.at(tile.x, tile.y)}"
        if tile.position is None:
            failures.append(f"table: {where} has no position property")
            continue
        position = by_key.get(tile.position)
        if position is None:
            failures.append(f"table: {where} names position '{tile.position}', "
                            "which the table lacks")
            continue
        found[position.key] = found.get(position.key, 0) + 1

        wanted = DUMMY_TILE if position.cell == DUMMY else UNIT_TILE
        problems = []
        if tile.cell is None:
            problems.append(f"table: {position.key} has no cell property")
        elif tile.cell != position.cell:
            problems.append(f"table: {position.key} holds {tile.cell} in the GDS, "
                            f"{position.cell} in the table")
        if tile.child != wanted:
            problems.append(f"table: {position.key} is a {tile.child} tile, "
                            f"the table wants {wanted}")
        if not tile.plain:
            problems.append(f"table: {position.key} is rotated, mirrored, scaled or arrayed")
        elif (tile.x, tile.y) != grid.corner(position):
            problems.append(f"table: {position.key} is at {grid.at(tile.x, tile.y)}, its corner is "
                            f"{grid.at(*grid.corner(position))}")
        if problems:
            wrong.add(position.key)
            failures += problems

    for position in table.positions:
        count = found.get(position.key, 0)
        if count == 0:
            failures.append(f"table: {position.key} ({position.cell}) has no tile instance")
        elif count > 1:
            failures.append(f"table: {position.key} has {count} tile instances")
    matched = sum(1 for key in by_key if found.get(key) == 1 and key not in wrong)
    print(f"table: {matched} of {len(by_key)} positions match the GDS")
    return failures


def check(gds_path, table_path):
    """Failures of the array GDS against its placement table, empty when clean."""
    layout = read_gds(gds_path)
    table = read_table(table_path)

    top = layout.cell(TOP)
    if top is None:
        print(f"layout: not measured, no cell {TOP}")
        return [f"table: GDS {gds_path} has no cell {TOP}"]
    grid = grid_of(table, layout.dbu)
    if grid is None:
        print(f"layout: not measured, table off the {layout.dbu} um grid")
        return [f"table: origin {table.origin} um and pitch {table.pitch} um are off the "
                f"{layout.dbu} um grid of the GDS"]

    tiles = tiles_of(top)
    return (check_ring(layout, top, tiles, grid) + check_dummies(table, tiles, grid)
            + check_centroids(tiles, grid) + check_table(table, tiles, grid))


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kutsize.place.check")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--table", required=True)
    args = parser.parse_args(argv)

    try:
        failures = check(args.gds, args.table)
    except CheckError as error:
        print(f"layout check: {error}", file=sys.stderr)
        return 2

    for failure in failures:
        print(f"FAIL {failure}")
    if failures:
        print(f"layout check: {len(failures)} failure{'s' if len(failures) > 1 else ''}")
    else:
        print("layout check: clean")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
