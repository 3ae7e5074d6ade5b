# ----------------------------------------------------------------------------
# unit.py               dac6 unit and dummy tiles, npn13G2 on rppd
# ----------------------------------------------------------------------------

import klayout.db as db

from kutsize.layout.draw import LAYERS, PIN, box, label, pins_of, place, rect, via

# ============================================================================
# Tile geometry, um
# ============================================================================

GAP           = 0.40    # between the npn13G2 outlines, which abut across tiles
NPN_HALF_X    = 3.35    # npn13G2 PCell outline about its emitter
NPN_BELOW     = 3.33
NPN_ABOVE     = 3.78
NPN_Y         = 4.00    # emitter centre above the tile bottom
RAIL          = (0.00, 0.50)
TAP           = 0.05    # ptap1 strip bottom
SEGMENT_W     = 0.50
SEGMENT_PITCH = 1.40
SEGMENT_Y     = NPN_Y + NPN_ABOVE + 0.42  # EXTB.c keeps 0.31 um to the npn13G2 pSD
HEAD          = 0.61    # rppd outline beyond the body at each end
STRAP         = (0.25, 0.55)              # VSS strap from each side edge
BASE_RAIL     = (NPN_Y - 1.26, NPN_Y - 1.03)   # under the npn13G2 base strips
RAIL_INSET    = 0.22    # a dummy's base rail from the edges, M2.b to its neighbours
COLLECTOR_Y   = (NPN_Y + 1.01, NPN_Y + 1.25)
STRAP_CLEARANCE = 1.30  # rppd outline to the tile's edges, room for both VSS straps


def tile_width(emitters):
    """Outline width of a tile whose npn13G2 stand side by side."""
    return 2 * emitters * NPN_HALF_X + (emitters - 1) * GAP


def segment_max(emitters):
    """Longest rppd body that lies across the tile between its VSS straps."""
    return tile_width(emitters) - 2 * HEAD - STRAP_CLEARANCE


def tile_height(segments):
    """One row for each active segment and a dummy segment above and below them."""
    return SEGMENT_Y + (segments + 1) * SEGMENT_PITCH + 0.90 + 0.40


def centres(emitters):
    return [NPN_HALF_X + index * (2 * NPN_HALF_X + GAP) for index in range(emitters)]


# ============================================================================
# Tiles
# ============================================================================

def draw_unit(drawing, emitters, length, segments, name="dac6_unit", dummy=False):
    """A unit tile; a dummy ties its base, collector, emitter and resistor to VSS."""
    width, height = tile_width(emitters), tile_height(segments)
    if length > segment_max(emitters):
        raise ValueError(f"an rppd of {length} um does not fit a tile of {emitters} npn13G2")
    cell = drawing.cell(name)
    npn = drawing.pcell("npn13G2", Nx=1)
    ptap = drawing.pcell("ptap1", w=f"{width - 0.4:.2f}u", l="0.4u")
    segment = drawing.pcell("rppd", w=f"{SEGMENT_W}u", l=f"{length}u")
    left = box(STRAP[0], RAIL[0], STRAP[1], height)
    right = box(width - STRAP[1], RAIL[0], width - STRAP[0], height)

    # substrate ties, VSS rail and straps
    place(cell, ptap, 0.2, TAP)
    rail = box(0, RAIL[0], width, RAIL[1])
    rect(drawing, cell, "Metal1", rail)
    rect(drawing, cell, "pSD", box(0, TAP - 0.03, width, NPN_Y - NPN_BELOW + 0.1))
    rect(drawing, cell, "Metal1", left)
    rect(drawing, cell, "Metal1", right)

    # npn13G2 row
    xs = centres(emitters)
    for x in xs:
        place(cell, npn, x, NPN_Y)

    # bases on a Metal2 rail; a dummy's stops short of its neighbours and drops to VSS
    if dummy:
        base_rail = box(RAIL_INSET, BASE_RAIL[0], width - RAIL_INSET, BASE_RAIL[1])
        via(drawing, cell, "Metal1", "Metal2", db.DPoint(left.center().x, NPN_Y - 1.145), rows=2)
    else:
        base_rail = box(0, BASE_RAIL[0], width, BASE_RAIL[1])
    rect(drawing, cell, "Metal2", base_rail)
    for x in xs:
        for offset in (-0.5, 0.0, 0.5):
            centre = db.DPoint(x + offset, NPN_Y - 1.145)
            rect(drawing, cell, "Via1", box(centre.x - 0.095, centre.y - 0.095,
                                            centre.x + 0.095, centre.y + 0.095))

    # collectors joined on Metal1, up to Metal3 or over to VSS
    if dummy:
        rect(drawing, cell, "Metal1", box(xs[0], COLLECTOR_Y[0], right.right, COLLECTOR_Y[1]))
        collector = None
    else:
        rect(drawing, cell, "Metal1", box(xs[0], COLLECTOR_Y[0], xs[-1], COLLECTOR_Y[1]))
        collector = via(drawing, cell, "Metal1", "Metal3",
                        db.DPoint(width / 2, sum(COLLECTOR_Y) / 2))

    # rppd rows across the tile, the outer two are dummies
    start = (width - length - 2 * HEAD) / 2
    heads = []
    for row in range(segments + 2):
        y = SEGMENT_Y + 0.2 + row * SEGMENT_PITCH
        instance = place(cell, segment, start + length + HEAD, y, rotation=90)
        heads.append(sorted(pins_of(drawing, instance), key=lambda b: b.center().x))

    def to_strap(pad, side):
        strap = left if side == 0 else right
        rect(drawing, cell, "Metal1", box(min(pad.left, strap.left), pad.bottom,
                                          max(pad.right, strap.right), pad.top))

    for row in (0, segments + 1):
        to_strap(heads[row][0], 0)
        to_strap(heads[row][1], 1)

    # serpentine from the emitter at row 1's right end, alternating sides
    for row in range(1, segments):
        side = 0 if row % 2 == 1 else 1
        lower, upper = heads[row][side], heads[row + 1][side]
        rect(drawing, cell, "Metal1", box(lower.left, lower.bottom, upper.right, upper.top))
    end_side = 1 if segments % 2 == 0 else 0
    to_strap(heads[segments][end_side], end_side)

    # emitters on Metal2 to row 1's right head
    first = heads[1][1]
    for x in xs:
        rect(drawing, cell, "Metal2", box(x - 0.3, NPN_Y, x + 0.3, first.center().y + 0.15))
    rect(drawing, cell, "Metal2", box(xs[0] - 0.3, first.center().y - 0.15,
                                      max(xs[-1] + 0.3, first.right), first.center().y + 0.15))
    centre = first.center()
    rect(drawing, cell, "Via1", box(centre.x - 0.095, centre.y - 0.095,
                                    centre.x + 0.095, centre.y + 0.095))
    if dummy:
        to_strap(first, 1)

    # outline and ports
    rect(drawing, cell, "prBoundary", box(0, 0, width, height))
    label(drawing, cell, "Metal1", rail, "VSS")
    if not dummy:
        label(drawing, cell, "Metal2", base_rail, "B")
        label(drawing, cell, "Metal3", collector, "C")
    return cell


def draw_unit_block(drawing, unit, rows=3, columns=3, name="dac6_unit_abut"):
    """Tiles stepped at their pitch, each collector and base row its own port."""
    cell = drawing.cell(name)
    width, height = unit.dbbox().width(), unit.dbbox().height()
    pin = drawing.layout.layer(LAYERS["Metal3"][0], PIN)
    pad = next(unit.shapes(pin).each()).dbox
    for row in range(rows):
        for column in range(columns):
            x, y = column * width, row * height
            place(cell, unit, x, y)
            label(drawing, cell, "Metal3", pad.moved(x, y), f"C{row}{column}")
    label(drawing, cell, "Metal1", box(0, RAIL[0], columns * width, RAIL[1]), "VSS")
    for row in range(rows):
        rail = box(0, BASE_RAIL[0], columns * width, BASE_RAIL[1]).moved(0, row * height)
        label(drawing, cell, "Metal2", rail, f"B{row}")
    return cell
