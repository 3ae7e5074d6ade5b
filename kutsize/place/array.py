# ----------------------------------------------------------------------------
# array.py              dac6_array: tiles, guard ring, VSS and routing
# ----------------------------------------------------------------------------

import klayout.db as db

from kutsize.layout import unit as tile
from kutsize.layout.draw import box, label, rect
from kutsize.place import router
from kutsize.place.table import COLUMNS, DUMMY, PROPERTY_CELL, PROPERTY_POSITION, ROWS, UNITS

GUARD_W     = 0.60      # P+ ring, contacted along its middle
GUARD_M1    = 0.07      # Metal1 of the ring inside its Activ edges
VSS_PIN     = 2.0       # width of the VSS pin at the middle of the ring's bottom side
GUARD_GAP   = 1.20      # tile block to the ring's inner edge
PSD_OVER    = 0.03      # pSD beyond the ring's Activ, as the kit's ptap1
CONT        = 0.16
CONT_PITCH  = 0.34
TRACK_PITCH = 0.80
BUS_GAP     = 1.50      # ring's outer edge to the first bus row
BUS_PITCH   = 1.20
ORIGIN      = (2.0, 2.0)  # lower-left corner of position (0, 0)
NETS        = tuple(f"C{k}" for k in range(10)) + ("CREF", "VB")


def block(table):
    x0, y0 = table.origin
    return box(x0, y0, x0 + COLUMNS * table.pitch[0], y0 + ROWS * table.pitch[1])


def ring_boxes(table):
    inner = block(table).enlarged(GUARD_GAP, GUARD_GAP)
    return inner, inner.enlarged(GUARD_W, GUARD_W)


def plan(table):
    width, _ = table.pitch
    _, outer = ring_boxes(table)
    offsets = tuple(width / 2 + (k - (len(NETS) - 1) / 2) * TRACK_PITCH for k in range(len(NETS)))
    return router.Plan(columns=tuple(table.origin[0] + c * width for c in range(COLUMNS)),
                       offsets=offsets, bus_y=outer.top + BUS_GAP, bus_pitch=BUS_PITCH,
                       bus_rows=len(NETS), bus_left=outer.left)


def pins(table):
    width, _ = table.pitch
    found = []
    pad_y = sum(tile.COLLECTOR_Y) / 2
    rail_y = sum(tile.BASE_RAIL) / 2
    for position in table.positions:
        if position.cell == DUMMY:
            continue
        x, y = table.corner(position)
        found.append(router.Pin(position.cell, position.column, x + width / 2, y + pad_y, "Metal3"))
        found.append(router.Pin("VB", position.column, x + width / 2, y + rail_y, "Metal2",
                                span=width / 2 - tile.STRAP[1]))
    return found


# ============================================================================
# Drawing
# ============================================================================

def draw_array(drawing, unit_cell, dummy_cell, table, name="dac6_array"):
    cell = drawing.cell(name)

    # tiles, each marked with its position and cell
    for position in table.positions:
        child = dummy_cell if position.cell == DUMMY else unit_cell
        x, y = table.corner(position)
        instance = cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))
        instance.set_property(PROPERTY_POSITION, position.key)
        instance.set_property(PROPERTY_CELL, position.cell)

    # guard ring and the VSS grid's bridges to it
    draw_ring(drawing, cell, table)
    bridges(drawing, cell, table)

    # collectors, bases and their ports
    shapes = router.route(plan(table), pins(table), NETS)
    for shape in shapes:
        rect(drawing, cell, shape.layer, shape.box)
    for net in NETS:
        bus = [s.box for s in shapes if s.net == net and s.layer == "Metal5" and s.box.width() > 2]
        start = bus[0]
        label(drawing, cell, "Metal5", box(start.left, start.bottom, start.left + 2.0, start.top), net)
    # one short pin, so that the ground reference of the extracted array is one place
    inner, outer = ring_boxes(table)
    middle = (outer.left + outer.right) / 2
    label(drawing, cell, "Metal1", box(middle - VSS_PIN / 2, outer.bottom + GUARD_M1,
                                       middle + VSS_PIN / 2, inner.bottom - GUARD_M1), "VSS")
    rect(drawing, cell, "prBoundary", cell.dbbox())
    return cell, shapes


def draw_ring(drawing, cell, table):
    inner, _ = ring_boxes(table)
    draw_ring_around(drawing, cell, inner)


def draw_ring_around(drawing, cell, inner):
    """A contacted P+ ring whose inner edge is the given box."""
    outer = inner.enlarged(GUARD_W, GUARD_W)
    ring = db.Region(outer.to_itype(drawing.layout.dbu)) - db.Region(inner.to_itype(drawing.layout.dbu))
    for layer in ("Activ", "Substrate"):
        cell.shapes(drawing.layer(layer)).insert(ring)
    grown = ring.sized(round(PSD_OVER / drawing.layout.dbu))
    cell.shapes(drawing.layer("pSD")).insert(grown)
    edge = round(GUARD_M1 / drawing.layout.dbu)
    cell.shapes(drawing.layer("Metal1")).insert(ring.sized(-edge))

    # contacts on the ring's middle line, the sides between the top and bottom rows
    middle = inner.enlarged(GUARD_W / 2, GUARD_W / 2)
    for y in (middle.bottom, middle.top):
        for x in steps(middle.left, middle.right):
            contact(drawing, cell, x, y)
    for x in (middle.left, middle.right):
        for y in steps(middle.bottom + CONT_PITCH, middle.top - CONT_PITCH):
            contact(drawing, cell, x, y)


def steps(start, stop):
    count = int((stop - start) / CONT_PITCH + 1e-9) + 1
    first = start + (stop - start - (count - 1) * CONT_PITCH) / 2
    return [first + k * CONT_PITCH for k in range(count)]


def contact(drawing, cell, x, y):
    half = CONT / 2
    rect(drawing, cell, "Cont", box(x - half, y - half, x + half, y + half))


def bridges(drawing, cell, table):
    """Metal1 from the tiles' VSS rails and straps across the gap, into the ring's Metal1."""
    inner, _ = ring_boxes(table)
    inner = inner.enlarged(GUARD_W / 2, GUARD_W / 2)
    tiles = block(table)
    width, height = table.pitch
    for row in range(ROWS):
        y = table.origin[1] + row * height
        rect(drawing, cell, "Metal1", box(inner.left, y + tile.RAIL[0], tiles.left, y + tile.RAIL[1]))
        rect(drawing, cell, "Metal1", box(tiles.right, y + tile.RAIL[0], inner.right, y + tile.RAIL[1]))
    for column in range(COLUMNS):
        x = table.origin[0] + column * width
        for strap in ((x + tile.STRAP[0], x + tile.STRAP[1]),
                      (x + width - tile.STRAP[1], x + width - tile.STRAP[0])):
            rect(drawing, cell, "Metal1", box(strap[0], inner.bottom, strap[1], tiles.bottom))
            rect(drawing, cell, "Metal1", box(strap[0], tiles.top, strap[1], inner.top))


