# ----------------------------------------------------------------------------
# switch.py             dac6_switch, cascode under a switch pair
# ----------------------------------------------------------------------------

import klayout.db as db

from kutsize.layout.draw import box, label, place, rect, via

# ============================================================================
# Geometry, um
# ============================================================================

FINGER_W     = 4.0      # every finger of every device
FINGER_L     = 0.45
PITCH        = 0.83     # the PCell's contact-column pitch at L = 0.45 um
STRIPE       = (0.07, 0.23)
POLY         = (0.34, 0.79)
LEFT         = 0.90     # cell edge to the first column's diffusion
STRAP        = (0.05, 0.35)
RAIL_LOW     = (0.05, 0.55)
CASCODE_Y    = 1.80     # cascode diffusion bottom
GATE_BAR     = 0.50     # poly bar height beyond the fingers
SWITCH_GAP   = 2.45     # cascode diffusion top to switch diffusion bottom
OXIDE_MARGIN = 0.27


def unit_fingers(units):
    """Fingers of the cascode and of each switch for a cell of this many units."""
    return 4 * units, 2 * units


def gate_bar(drawing, cell, x0, fingers, y_edge, above):
    """Poly bar over the finger ends, contacted, with its Metal1 bar."""
    first = x0 + POLY[0]
    last = x0 + (fingers - 1) * PITCH + POLY[1]
    if above:
        poly = box(first, y_edge + 0.10, last, y_edge + 0.10 + GATE_BAR)
        metal = box(first, y_edge + 0.22, last, y_edge + 0.48)
    else:
        poly = box(first, y_edge - 0.10 - GATE_BAR, last, y_edge - 0.10)
        metal = box(first, y_edge - 0.48, last, y_edge - 0.22)
    rect(drawing, cell, "GatPoly", poly)
    rect(drawing, cell, "Metal1", metal)
    centre_y = metal.center().y
    for finger in range(fingers):
        x = x0 + finger * PITCH + (POLY[0] + POLY[1]) / 2
        rect(drawing, cell, "Cont", box(x - 0.08, centre_y - 0.08, x + 0.08, centre_y + 0.08))
    return metal


def substrate_ties(drawing, cell, width, height):
    """ptap1 strips under Metal1 rails along the bottom and top edges, and a strap joining them."""
    tap = drawing.pcell("ptap1", w=f"{width - 0.60:.2f}u", l="0.4u")
    place(cell, tap, 0.30, RAIL_LOW[0] + 0.05)
    place(cell, tap, 0.30, height - 0.50)
    low = box(0, RAIL_LOW[0], width, RAIL_LOW[1])
    rect(drawing, cell, "Metal1", low)
    rect(drawing, cell, "Metal1", box(0, height - RAIL_LOW[1], width, height - RAIL_LOW[0]))
    rect(drawing, cell, "Metal1", box(STRAP[0], RAIL_LOW[0], STRAP[1], height - RAIL_LOW[0]))
    return low


def column_x(x0, index):
    return x0 + index * PITCH + (STRIPE[0] + STRIPE[1]) / 2


def columns(drawing, cell, start, count, edge, even, odd):
    """Contact columns run from the diffusion edge to a via at their bar's level."""
    half = (STRIPE[1] - STRIPE[0]) / 2
    placed = ([], [])
    for index in range(count):
        x = column_x(start, index)
        level, metal = odd if index % 2 else even
        rect(drawing, cell, "Metal1", box(x - half, edge, x + half, level))
        via(drawing, cell, "Metal1", metal, db.DPoint(x, level))
        placed[index % 2].append(x)
    return placed


def draw_switch(drawing, units, name=None):
    name = name or f"dac6_switch_{units}"
    cell = drawing.cell(name)
    cascode_fingers, switch_fingers = unit_fingers(units)
    cascode = drawing.pcell("nmosHV", w=f"{FINGER_W * cascode_fingers:g}u",
                            l=f"{FINGER_L}u", ng=str(cascode_fingers))
    switch = drawing.pcell("nmosHV", w=f"{FINGER_W * switch_fingers:g}u",
                           l=f"{FINGER_L}u", ng=str(switch_fingers))

    grid = 4 * units + 2
    width = LEFT + (grid - 1) * PITCH + 0.30 + LEFT
    top = CASCODE_Y + FINGER_W
    switch_y = top + SWITCH_GAP
    switch_top = switch_y + FINGER_W
    height = switch_top + 0.60 + OXIDE_MARGIN + 0.90

    # devices on one column grid
    x0 = LEFT
    place(cell, cascode, x0, CASCODE_Y)
    place(cell, switch, x0, switch_y)
    x_negative = x0 + (switch_fingers + 1) * PITCH
    place(cell, switch, x_negative, switch_y)
    oxide = box(x0 - OXIDE_MARGIN, CASCODE_Y - 0.60 - OXIDE_MARGIN,
                x0 + (grid - 1) * PITCH + 0.30 + OXIDE_MARGIN,
                switch_top + 0.60 + OXIDE_MARGIN)
    rect(drawing, cell, "ThickGateOx", oxide)

    # gates
    vcas = gate_bar(drawing, cell, x0, cascode_fingers, CASCODE_Y, above=False)
    dp = gate_bar(drawing, cell, x0, switch_fingers, switch_top, above=True)
    dn = gate_bar(drawing, cell, x_negative, switch_fingers, switch_top, above=True)

    # levels of the bars between the rows
    y_collector = top + 0.50
    y_shared = top + 1.15
    y_output = top + 1.80

    # cascode: even columns are C, odd columns are S
    sources, _ = columns(drawing, cell, x0, cascode_fingers + 1, top,
                         (y_collector, "Metal2"), (y_shared, "Metal3"))
    collector = box(sources[0] - 0.25, y_collector - 0.15, sources[-1] + 0.25, y_collector + 0.15)
    rect(drawing, cell, "Metal2", collector)

    # switches: even local columns are S, odd local columns are the outputs
    outputs = []
    for start in (x0, x_negative):
        _, drains = columns(drawing, cell, start, switch_fingers + 1, switch_y,
                            (y_shared, "Metal3"), (y_output, "Metal2"))
        output = box(drains[0] - 0.25, y_output - 0.15, drains[-1] + 0.25, y_output + 0.15)
        rect(drawing, cell, "Metal2", output)
        outputs.append(output)
    shared = box(column_x(x0, 0) - 0.25, y_shared - 0.15,
                 column_x(x0, grid - 1) + 0.25, y_shared + 0.15)
    rect(drawing, cell, "Metal3", shared)

    # substrate ties top and bottom, joined at the left edge
    low = substrate_ties(drawing, cell, width, height)

    # outline and ports
    rect(drawing, cell, "prBoundary", box(0, 0, width, height))
    label(drawing, cell, "Metal1", low, "VSS")
    label(drawing, cell, "Metal2", collector, "C")
    label(drawing, cell, "Metal1", vcas, "VCAS")
    label(drawing, cell, "Metal1", dp, "DP")
    label(drawing, cell, "Metal1", dn, "DN")
    label(drawing, cell, "Metal2", outputs[0], "IOUTP")
    label(drawing, cell, "Metal2", outputs[1], "IOUTN")
    return cell


def draw_cascode(drawing, units=1, name=None):
    """The cascode of a cell alone, its drain brought out as D, for the reference unit."""
    name = name or f"dac6_cascode_{units}"
    cell = drawing.cell(name)
    cascode_fingers, _ = unit_fingers(units)
    cascode = drawing.pcell("nmosHV", w=f"{FINGER_W * cascode_fingers:g}u",
                            l=f"{FINGER_L}u", ng=str(cascode_fingers))

    grid = cascode_fingers + 1
    width = LEFT + (grid - 1) * PITCH + 0.30 + LEFT
    top = CASCODE_Y + FINGER_W
    height = top + 1.15 + 0.60 + OXIDE_MARGIN + 0.90

    x0 = LEFT
    place(cell, cascode, x0, CASCODE_Y)
    rect(drawing, cell, "ThickGateOx", box(x0 - OXIDE_MARGIN, CASCODE_Y - 0.60 - OXIDE_MARGIN,
                                           x0 + (grid - 1) * PITCH + 0.30 + OXIDE_MARGIN,
                                           top + 0.30 + OXIDE_MARGIN))
    vcas = gate_bar(drawing, cell, x0, cascode_fingers, CASCODE_Y, above=False)

    # even columns are C, odd columns the drain D
    y_collector = top + 0.50
    y_drain = top + 1.15
    sources, drains = columns(drawing, cell, x0, grid, top, (y_collector, "Metal2"), (y_drain, "Metal3"))
    collector = box(sources[0] - 0.25, y_collector - 0.15, sources[-1] + 0.25, y_collector + 0.15)
    drain = box(drains[0] - 0.25, y_drain - 0.15, drains[-1] + 0.25, y_drain + 0.15)
    rect(drawing, cell, "Metal2", collector)
    rect(drawing, cell, "Metal3", drain)

    # substrate ties top and bottom, joined at the left edge
    low = substrate_ties(drawing, cell, width, height)

    rect(drawing, cell, "prBoundary", box(0, 0, width, height))
    label(drawing, cell, "Metal1", low, "VSS")
    label(drawing, cell, "Metal2", collector, "C")
    label(drawing, cell, "Metal1", vcas, "VCAS")
    label(drawing, cell, "Metal3", drain, "D")
    return cell
