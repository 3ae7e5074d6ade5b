# ----------------------------------------------------------------------------
# raster.py             ground rise solved on the drawn VSS shapes
# ----------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass

import klayout.db as db
import numpy as np
from scipy import ndimage
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

from kutsize.files import read_gds, read_json
from kutsize.kit import Kit, KitError
from kutsize.layout.draw import LAYERS, PIN, TEXT
from kutsize.options import Parser, number
from kutsize.place.irdrop import DropError, cut_resistance, sheet_resistance
from kutsize.place.table import DUMMY, TableError, UNITS, load

STEP      = 0.25        # largest grid step, um
TOLERANCE = 0.10        # a cell's Metal1 rise against the report, relative
TOP       = "dac6_array"


class RasterError(Exception):
    pass


# ============================================================================
# Drawn shapes
# ============================================================================

def layer_of(layout, name):
    """Index of a drawn layer; a missing layer fails."""
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        raise RasterError(f"layer {name} ({number}/{datatype}) is not in the layout")
    return index


def region(layout, top, name):
    """Every shape of one layer under the top cell, merged; a missing or empty layer fails."""
    found = db.Region(top.begin_shapes_rec(layer_of(layout, name))).merged()
    if found.is_empty():
        raise RasterError(f"layer {name} has no shapes under {top.name}")
    return found


def pin_box(layout, top, net):
    """The Metal1 pin shape of the top cell that holds the net's label."""
    number, _ = LAYERS["Metal1"]
    labels = layout.find_layer(number, TEXT)
    pins = layout.find_layer(number, PIN)
    if labels is None or pins is None:
        raise RasterError("the layout has no Metal1 pin or label layer")
    points = [shape.text.trans.disp for shape in top.shapes(labels).each()
              if shape.is_text() and shape.text.string == net]
    boxes = [shape.box for shape in top.shapes(pins).each() if shape.is_box()]
    for point in points:
        for box in boxes:
            if box.contains(point):
                return box
    raise RasterError(f"no Metal1 pin of {net} in {top.name}")


def net_of(metal, pin):
    """The merged Metal1 polygons that touch the pin."""
    found = metal.interacting(db.Region(pin))
    if found.is_empty():
        raise RasterError("no Metal1 reaches the VSS pin")
    return found


@dataclass(frozen=True)
class End:
    key: str            # placement position, as r1c1
    contact: db.Box     # the poly contact where the chain meets VSS Metal1


def chain_ends(layout, top, vss, table):
    """The contact of every active tile where its rppd chain ends on VSS Metal1.

    A segment whose head pads are both on VSS is a dummy, and a head off VSS
    leads on along the chain, so the end is the one segment with exactly one
    head on VSS.
    """
    metal, contact = layer_of(layout, "Metal1"), layer_of(layout, "Cont")
    width, height = table.pitch
    x0, y0 = table.origin
    cells = {p.key: p.cell for p in table.positions}
    found = {}
    walk = top.begin_instances_rec()
    while not walk.at_end():
        instance = walk.current_inst_element().inst()
        child = layout.cell(instance.cell_index)
        if child.name.startswith("rppd"):
            transform = walk.trans() * instance.cplx_trans
            heads = [db.Region(shape.polygon).transformed(transform)
                     for shape in child.shapes(metal).each() if shape.is_box() or shape.is_polygon()]
            on_vss = [head for head in heads if not head.interacting(vss).is_empty()]
            if len(heads) == 2 and len(on_vss) == 1:
                cuts = db.Region(child.begin_shapes_rec(contact)).transformed(transform) & on_vss[0]
                if cuts.count() != 1:
                    raise RasterError(f"a chain end has {cuts.count()} contacts, one expected")
                cut = cuts.bbox()
                centre = cut.center()
                column = math.floor((centre.x * layout.dbu - x0) / width)
                row = math.floor((centre.y * layout.dbu - y0) / height)
                key = f"r{row}c{column}"
                if cells.get(key, DUMMY) != DUMMY:
                    if key in found:
                        raise RasterError(f"tile {key} has more than one chain end")
                    found[key] = End(key, cut)
        walk.next()
    missing = sorted(key for key, cell in cells.items() if cell != DUMMY and key not in found)
    if missing:
        raise RasterError(f"no chain end on VSS in tiles {', '.join(missing)}")
    return found


# ============================================================================
# Grid
# ============================================================================

def lines(edges, step):
    """Grid lines through every edge, no two farther apart than step (all in dbu)."""
    edges = np.unique(np.asarray(edges, dtype=np.int64))
    found = [edges[:1]]
    for low, high in zip(edges[:-1], edges[1:]):
        parts = max(1, math.ceil((high - low) / step))
        found.append(np.round(np.linspace(low, high, parts + 1)[1:]).astype(np.int64))
    return np.concatenate(found)


def boxes(shapes):
    """A Manhattan region as boxes."""
    found = []
    for polygon in shapes.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise RasterError(f"a shape at {box} is not Manhattan")
        found.append(box)
    return found


def mask(pieces, xs, ys):
    """Cells of the grid that lie inside the boxes."""
    inside = np.zeros((len(xs) - 1, len(ys) - 1), dtype=bool)
    for box in pieces:
        left, right = np.searchsorted(xs, [box.left, box.right])
        bottom, top = np.searchsorted(ys, [box.bottom, box.top])
        inside[left:right, bottom:top] = True
    return inside


def covering(box, xs, ys):
    """Index ranges of the cells inside a box whose edges are grid lines."""
    left, right = np.searchsorted(xs, [box.left, box.right])
    bottom, top = np.searchsorted(ys, [box.bottom, box.top])
    if right <= left or top <= bottom:
        raise RasterError(f"box {box} covers no cell of the grid")
    return slice(left, right), slice(bottom, top)


def cell_at(point, xs, ys):
    return (int(np.searchsorted(xs, point.x, side="right")) - 1,
            int(np.searchsorted(ys, point.y, side="right")) - 1)


# ============================================================================
# Solution
# ============================================================================

@dataclass
class Taps:
    """p+ tap diffusion under the VSS Metal1, joined to it by its contacts."""
    shapes: db.Region
    contacts: list      # cut boxes, each one link
    sheet: float        # ohm per square; 0 joins each connected tap into one node
    cut: float          # ohm a contact


def conductances(inside, dx, dy, sheet):
    """Links between neighbouring cells of one sheet: first cells, second cells, siemens."""
    first, second, value = [], [], []
    for axis in (0, 1):
        low = [slice(None), slice(None)]
        high = [slice(None), slice(None)]
        low[axis], high[axis] = slice(None, -1), slice(1, None)
        both = inside[tuple(low)] & inside[tuple(high)]
        a = np.argwhere(both)
        b = a.copy()
        b[:, axis] += 1
        if axis == 0:
            across, along = dy[a[:, 1]], (dx[a[:, 0]] + dx[b[:, 0]]) / 2
        else:
            across, along = dx[a[:, 0]], (dy[a[:, 1]] + dy[b[:, 1]]) / 2
        first.append(a)
        second.append(b)
        value.append(across / along / sheet)
    return np.concatenate(first), np.concatenate(second), np.concatenate(value)


def solve(vss, sheet, pin, ends, current, dbu, step=STEP, taps=None):
    """Metal1 potential at every chain end's contact, in V, by position key.

    Each chain end feeds current spread over its contact, and the cells of the
    pin are held at 0 V. The grid runs through every edge of the VSS Metal1,
    the pin and the contacts, with no step above step um, so every cell lies
    wholly inside or outside the metal.
    """
    pieces = boxes(vss)
    xs = lines([e for box in pieces for e in (box.left, box.right)]
               + [pin.left, pin.right] + [e for end in ends.values() for e in (end.contact.left,
                                                                                end.contact.right)],
               step / dbu)
    ys = lines([e for box in pieces for e in (box.bottom, box.top)]
               + [pin.bottom, pin.top] + [e for end in ends.values() for e in (end.contact.bottom,
                                                                                end.contact.top)],
               step / dbu)
    dx, dy = np.diff(xs) * dbu, np.diff(ys) * dbu
    metal = mask(pieces, xs, ys)
    number = np.full(metal.shape, -1, dtype=np.int64)
    number[metal] = np.arange(int(metal.sum()))
    count = int(metal.sum())

    a, b, g = conductances(metal, dx, dy, sheet)
    first, second, value = [number[a[:, 0], a[:, 1]]], [number[b[:, 0], b[:, 1]]], [g]

    # tap diffusion as a second sheet below the metal
    if taps is not None:
        tap = mask(boxes(taps.shapes), xs, ys)
        if taps.sheet == 0:
            labels, pieces_found = ndimage.label(tap)
            below = np.where(tap, count + labels - 1, -1)
            count += pieces_found
        else:
            below = np.full(tap.shape, -1, dtype=np.int64)
            below[tap] = count + np.arange(int(tap.sum()))
            count += int(tap.sum())
            a, b, g = conductances(tap, dx, dy, taps.sheet)
            first.append(below[a[:, 0], a[:, 1]])
            second.append(below[b[:, 0], b[:, 1]])
            value.append(g)
        links = []
        for cut in taps.contacts:
            i, j = cell_at(cut.center(), xs, ys)
            if metal[i, j] and tap[i, j]:
                links.append((number[i, j], below[i, j]))
        if not links:
            raise RasterError("no contact joins the taps to the VSS Metal1")
        links = np.array(links)
        first.append(links[:, 0])
        second.append(links[:, 1])
        value.append(np.full(len(links), 1 / taps.cut))

    first, second, value = np.concatenate(first), np.concatenate(second), np.concatenate(value)
    matrix = coo_matrix((np.concatenate([value, value, -value, -value]),
                         (np.concatenate([first, second, first, second]),
                          np.concatenate([first, second, second, first]))),
                        shape=(count, count)).tocsr()

    # injection at the contacts, the pin as reference
    injection = np.zeros(count)
    weights = {}
    for key, end in ends.items():
        columns, rows = covering(end.contact, xs, ys)
        area = np.outer(dx[columns], dy[rows])
        nodes = number[columns, rows]
        if np.any(nodes < 0):
            raise RasterError(f"the chain end of {key} is not on the VSS Metal1")
        share = area / area.sum()
        np.add.at(injection, nodes.ravel(), current * share.ravel())
        weights[key] = (nodes.ravel(), share.ravel())
    columns, rows = covering(pin, xs, ys)
    held = np.unique(number[columns, rows])
    held = held[held >= 0]
    if held.size == 0:
        raise RasterError("the VSS pin covers no Metal1 cell")
    free = np.setdiff1d(np.arange(count), held)

    reduced = matrix[free][:, free].tocsc()
    potential = np.zeros(count)
    potential[free] = spsolve(reduced, injection[free])
    if not np.all(np.isfinite(potential)):
        raise RasterError("the VSS Metal1 has a part that no path joins to the pin")
    rises = {key: float(potential[nodes] @ share) for key, (nodes, share) in weights.items()}
    return rises, {"cells": int(metal.sum()), "columns": len(xs) - 1, "rows": len(ys) - 1}


# ============================================================================
# Comparison with the report
# ============================================================================

def compare(raster, report, tolerance=TOLERANCE):
    """Each cell's relative difference, the worst cell, and whether all hold tolerance."""
    differences = {}
    for cell, reported in report.items():
        if cell not in raster:
            raise RasterError(f"cell {cell} has no raster figure")
        if not reported > 0:
            raise RasterError(f"cell {cell} has a reported rise of {reported}")
        if not np.isfinite(raster[cell]):
            raise RasterError(f"cell {cell} has a raster rise of {raster[cell]}")
        differences[cell] = (raster[cell] - reported) / reported
    worst = max(differences, key=lambda cell: abs(differences[cell]))
    return differences, worst, abs(differences[worst]) <= tolerance


def cell_rises(table, tiles):
    return {cell: float(np.mean([tiles[p.key] for p in table.cell_positions(cell)])) for cell in UNITS}


def reported_metal(path):
    """Each cell's Metal1 rise and the unit current from the IR-drop report."""
    content = read_json(path, RasterError, "IR-drop report")
    try:
        current = float(content["current_a"])
        metal = {cell: float(content["cells"][cell]["metal_v"]) for cell in UNITS}
    except (KeyError, TypeError, ValueError) as error:
        raise RasterError(f"IR-drop report {path} lacks or garbles {error}") from None
    return metal, current


def taps_of(layout, top, vss, sheet, cut):
    """The tap diffusion under the VSS Metal1 (Activ with the Substrate marker) and its contacts."""
    shapes = region(layout, top, "Activ") & region(layout, top, "Substrate")
    cuts = db.Region(top.begin_shapes_rec(layer_of(layout, "Cont")))
    contacts = [polygon.bbox() for polygon in (cuts & shapes & vss).each()]
    return Taps(shapes, contacts, sheet, cut)


def run(gds, table_path, report_path, sheet, taps_sheet=None, kit=None):
    """Raster rises by cell, the report's, and the grid's size."""
    layout = read_gds(gds, RasterError)
    top = layout.cell(TOP)
    if top is None:
        raise RasterError(f"GDS {gds} has no cell {TOP}")
    try:
        table = load(table_path)
    except TableError as error:
        raise RasterError(str(error)) from None
    metal = region(layout, top, "Metal1")
    pin = pin_box(layout, top, "VSS")
    vss = net_of(metal, pin)
    ends = chain_ends(layout, top, vss, table)
    reported, current = reported_metal(report_path)
    taps = None
    if taps_sheet is not None:
        taps = taps_of(layout, top, vss, taps_sheet, cut_resistance(kit or Kit("ihp-sg13g2"), "alldiffcont"))
    tiles, size = solve(vss, sheet, pin, ends, current, layout.dbu, taps=taps)
    return cell_rises(table, tiles), reported, tiles, size


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = Parser(prog="python3 -m kutsize.place.raster",
                    description="ground rise of dac6_array solved on its drawn VSS Metal1")
    parser.add_argument("--gds", default="build/gds/dac6_array.gds", help="layout (default %(default)s)")
    parser.add_argument("--table", default="build/reports/dac6_placement.json",
                        help="placement table (default %(default)s)")
    parser.add_argument("--report", default="build/reports/dac6_irdrop.json",
                        help="IR-drop report to compare with (default %(default)s)")
    parser.add_argument("--tolerance", type=number, default=TOLERANCE,
                        help="largest relative difference of a cell, positive (default %(default)s)")
    args = parser.parse_args(argv)
    if args.tolerance <= 0:
        print("raster: --tolerance must be positive", file=sys.stderr)
        return 2

    try:
        sheet = sheet_resistance(Kit("ihp-sg13g2"))
        raster, reported, _, size = run(args.gds, args.table, args.report, sheet)
        differences, worst, holds = compare(raster, reported, args.tolerance)
    except (RasterError, DropError, KitError) as error:
        print(f"raster: {error}", file=sys.stderr)
        return 2
    print(f"Metal1 rise at each chain end's contact, {size['columns']} x {size['rows']} grid, "
          f"{size['cells']} metal cells, {sheet * 1e3:.0f} mohm/sq")
    print(f"  {'Cell':5s} {'Raster':>9s} {'Report':>9s} {'Apart':>8s}")
    for cell, difference in differences.items():
        print(f"  {cell:5s} {raster[cell] * 1e3:9.3f} {reported[cell] * 1e3:9.3f} {difference * 100:+7.2f}%")
    verdict = "holds" if holds else "FAIL raster"
    print(f"worst {worst}, {differences[worst] * 100:+.2f}% against {args.tolerance * 100:.0f}%: {verdict}")
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
