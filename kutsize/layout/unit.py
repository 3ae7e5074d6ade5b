# ----------------------------------------------------------------------------
# unit.py               dac6_unit tile, two npn13G2 on rppd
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
SEGMENTS      = 4
SEGMENT_L     = 9.42    # rppd body per segment, 4 x 9.42 um gives 19.7 kohm
SEGMENT_W     = 0.50
SEGMENT_PITCH = 1.40
SEGMENT_Y     = NPN_Y + NPN_ABOVE + 0.42  # EXTB.c keeps 0.31 um to the npn13G2 pSD
HEAD          = 0.61    # rppd outline beyond the body at each end
VSS_X         = (13.30, 13.60)
BASE_RAIL     = (NPN_Y - 1.26, NPN_Y - 1.03)   # under the npn13G2 base strips



def tile_width(emitters):
    """Outline width of a tile whose npn13G2 stand side by side."""
    return 2 * emitters * NPN_HALF_X + (emitters - 1) * GAP


WIDTH  = tile_width(2)
HEIGHT = SEGMENT_Y + (SEGMENTS - 1) * SEGMENT_PITCH + 0.90 + 0.40


def draw_unit(drawing, name="dac6_unit"):
    cell = drawing.cell(name)
    npn = drawing.pcell("npn13G2", Nx=1)
    ptap = drawing.pcell("ptap1", w=f"{WIDTH - 0.4:.2f}u", l="0.4u")
    segment = drawing.pcell("rppd", w=f"{SEGMENT_W}u", l=f"{SEGMENT_L}u")

    # substrate ties and VSS rail
    place(cell, ptap, 0.2, TAP)
    rail = box(0, RAIL[0], WIDTH, RAIL[1])
    rect(drawing, cell, "Metal1", rail)
    rect(drawing, cell, "pSD", box(0, TAP - 0.03, WIDTH, NPN_Y - NPN_BELOW + 0.1))

    # npn13G2 pair
    centres = [NPN_HALF_X, 3 * NPN_HALF_X + GAP]
    for x in centres:
        place(cell, npn, x, NPN_Y)

    # bases on a Metal2 rail across the tile
    base_rail = box(0, BASE_RAIL[0], WIDTH, BASE_RAIL[1])
    rect(drawing, cell, "Metal2", base_rail)
    for x in centres:
        for offset in (-0.5, 0.0, 0.5):
            centre = db.DPoint(x + offset, NPN_Y - 1.145)
            cut = box(centre.x - 0.095, centre.y - 0.095, centre.x + 0.095, centre.y + 0.095)
            rect(drawing, cell, "Via1", cut)

    # collectors joined on Metal1, brought up to Metal3
    rect(drawing, cell, "Metal1", box(centres[0], NPN_Y + 1.01, centres[1], NPN_Y + 1.25))
    collector = via(drawing, cell, "Metal1", "Metal3", db.DPoint(WIDTH / 2, NPN_Y + 1.13))

    # rppd segments, turned to run along x
    start = (WIDTH - SEGMENT_L - 2 * HEAD) / 2
    heads = []
    for index in range(SEGMENTS):
        y = SEGMENT_Y + 0.2 + index * SEGMENT_PITCH
        instance = place(cell, segment, start + SEGMENT_L + HEAD, y, rotation=90)
        pads = sorted(pins_of(drawing, instance), key=lambda b: b.center().x)
        heads.append(pads)

    # serpentine straps, left ends then right ends
    for index in range(SEGMENTS - 1):
        side = 0 if index % 2 == 0 else 1
        lower = heads[index][side]
        upper = heads[index + 1][side]
        rect(drawing, cell, "Metal1", box(lower.left, lower.bottom, upper.right, upper.top))

    # emitters on Metal2 to the first segment
    first = heads[0][1]
    for x in centres:
        rect(drawing, cell, "Metal2", box(x - 0.3, NPN_Y, x + 0.3, first.center().y + 0.15))
    rect(drawing, cell, "Metal2", box(centres[0] - 0.3, first.center().y - 0.15,
                                      first.right, first.center().y + 0.15))
    centre = first.center()
    rect(drawing, cell, "Via1", box(centre.x - 0.095, centre.y - 0.095,
                                    centre.x + 0.095, centre.y + 0.095))

    # last segment to VSS, on a strap that meets the rail of the tile above
    last = heads[-1][1 if SEGMENTS % 2 == 0 else 0]
    rect(drawing, cell, "Metal1", box(last.left, last.bottom, VSS_X[1], last.top))
    rect(drawing, cell, "Metal1", box(VSS_X[0], RAIL[0], VSS_X[1], HEIGHT))

    # outline and ports
    rect(drawing, cell, "prBoundary", box(0, 0, WIDTH, HEIGHT))
    label(drawing, cell, "Metal1", rail, "VSS")
    label(drawing, cell, "Metal2", base_rail, "B")
    label(drawing, cell, "Metal3", collector, "C")
    return cell


def draw_unit_block(drawing, unit, rows=3, columns=3, name="dac6_unit_abut"):
    """Tiles stepped at their pitch, each collector and base row its own port."""
    cell = drawing.cell(name)
    pin = drawing.layout.layer(LAYERS["Metal3"][0], PIN)
    pad = next(unit.shapes(pin).each()).dbox
    for row in range(rows):
        for column in range(columns):
            x, y = column * WIDTH, row * HEIGHT
            place(cell, unit, x, y)
            label(drawing, cell, "Metal3", pad.moved(x, y), f"C{row}{column}")
    label(drawing, cell, "Metal1", box(0, RAIL[0], columns * WIDTH, RAIL[1]), "VSS")
    for row in range(rows):
        rail = box(0, BASE_RAIL[0], columns * WIDTH, BASE_RAIL[1]).moved(0, row * HEIGHT)
        label(drawing, cell, "Metal2", rail, f"B{row}")
    return cell
