# ----------------------------------------------------------------------------
# core.py               dac6_core: the array under its row of switches
# ----------------------------------------------------------------------------

import klayout.db as db

from kutsize.layout.draw import LAYERS, PIN, TEXT, box, label, place, rect, via_shapes
from kutsize.place import array, router

# cells of the switch row from left to right; the binary and reference cells sit
# first, because their collector buses end over the array's middle
ROW = (("C0", "dac6_switch_1"), ("C1", "dac6_switch_2"), ("CREF", "dac6_cascode_1"),
       ("C2", "dac6_switch_4"), *((f"C{k}", "dac6_switch_8") for k in range(3, 10)))
CELL_GAP  = 1.0         # between the cells of the switch row
ROW_GAP   = 2.5         # array outline to the switch row
DROP_W    = 0.40        # Metal4 from a cell's C bar down to its bus
KEEP_OUT  = 0.90        # a drop beside the array's track group of a column
LINK_W    = 1.0         # Metal1 from the switch row's ring down to the array's
OUTPUTS   = ("IOUTP", "IOUTN")


class CoreError(Exception):
    pass


def ports_of(drawing, cell):
    """Pin boxes of a cell by port name, with their metal."""
    found = {}
    for name, (number, _) in LAYERS.items():
        texts = cell.shapes(drawing.layout.layer(number, TEXT))
        pins = [shape.dbox for shape in cell.shapes(drawing.layout.layer(number, PIN)).each()]
        for text in texts.each():
            point = text.dtext.trans.disp
            inside = [pin for pin in pins if pin.contains(db.DPoint(point.x, point.y))]
            if inside:
                found[text.dtext.string] = (name, inside[0])
    return found


def drop_x(bar, columns, offsets, end):
    """A place on the C bar for the drop, clear of every column's tracks and within its bus."""
    blocked = [(left + offsets[0] - KEEP_OUT, left + offsets[-1] + KEEP_OUT) for left in columns]
    centre = bar.center().x
    candidates = []
    x = bar.left + 0.4
    while x <= bar.right - 0.4:
        if x <= end - 0.5 and all(not low <= x <= high for low, high in blocked):
            candidates.append(x)
        x += 0.05
    if not candidates:
        return None
    return min(candidates, key=lambda value: abs(value - centre))


def draw_core(drawing, cells, array_cell, table, array_shapes, name="dac6_core"):
    cell = drawing.cell(name)
    place(cell, array_cell, 0, 0)
    plan = array.plan(table)
    bus_y = {net: plan.bus_y + k * plan.bus_pitch for k, net in enumerate(array.NETS)}
    bus_end = {net: max(s.box.right for s in array_shapes if s.net == net and s.layer == "Metal5")
               for net in array.NETS}

    # switch row above the array's buses
    row_y = array_cell.dbbox().top + ROW_GAP
    x = table.origin[0]
    placed = []
    for net, child in ROW:
        place(cell, cells[child], x, row_y)
        ports = {port: (layer, shape.moved(x, row_y)) for port, (layer, shape) in
                 ports_of(drawing, cells[child]).items()}
        placed.append((net, child, cells[child], ports))
        x += cells[child].dbbox().width() + CELL_GAP
    row = box(table.origin[0], row_y, x - CELL_GAP, row_y + max(c[2].dbbox().height() for c in placed))

    def add(layer, shape):
        rect(drawing, cell, layer, shape)

    # collectors down to the array's buses
    for net, child, _, ports in placed:
        bar = ports["C"][1]
        where = drop_x(bar, plan.columns, plan.offsets, bus_end[net])
        if where is None:
            raise CoreError(f"the C bar of {child} for {net} has no place for its drop clear of the "
                            "array's tracks and over its bus")
        top = bar.center().y
        for layer, shape in via_shapes("Metal2", "Metal4", db.DPoint(where, top)):
            add(layer, shape)
        add("Metal4", box(where - DROP_W / 2, bus_y[net] - DROP_W / 2, where + DROP_W / 2, top + 0.15))
        for layer, shape in via_shapes("Metal4", "Metal5", db.DPoint(where, bus_y[net])):
            add(layer, shape)

    # cascode gates on one Metal2 line
    gates = [ports["VCAS"][1] for _, _, _, ports in placed]
    line_y = gates[0].center().y
    if any(abs(gate.center().y - line_y) > 1e-6 for gate in gates):
        raise CoreError("the cascode gates of the switch row do not share one height")
    for gate in gates:
        for layer, shape in via_shapes("Metal1", "Metal2", gate.center()):
            add(layer, shape)
    vcas = box(row.left - 0.5, line_y - 0.15, gates[-1].center().x + 0.3, line_y + 0.15)
    add("Metal2", vcas)

    # outputs up to their buses above the row's ring
    ring_inner = row.enlarged(array.GUARD_GAP, array.GUARD_GAP)
    ring_outer = ring_inner.enlarged(array.GUARD_W, array.GUARD_W)
    output_y = {name: ring_outer.top + array.BUS_GAP + k * array.BUS_PITCH for k, name in enumerate(OUTPUTS)}
    reach = {name: [] for name in OUTPUTS}
    for _, child, _, ports in placed:
        for name in OUTPUTS:
            if name not in ports:
                continue
            bar = ports[name][1]
            point = bar.center()
            for layer, shape in via_shapes("Metal2", "Metal4", point):
                add(layer, shape)
            add("Metal4", box(point.x - DROP_W / 2, point.y - 0.15, point.x + DROP_W / 2,
                              output_y[name] + DROP_W / 2))
            for layer, shape in via_shapes("Metal4", "Metal5", db.DPoint(point.x, output_y[name])):
                add(layer, shape)
            reach[name].append(point.x)
    for name in OUTPUTS:
        bus = box(ring_outer.left, output_y[name] - router.BUS_W / 2, max(reach[name]) + router.BUS_W / 2,
                  output_y[name] + router.BUS_W / 2)
        add("Metal5", bus)
        label(drawing, cell, "Metal5", box(bus.left, bus.bottom, bus.left + 2.0, bus.top), name)

    # guard ring of the row, its rails bridged to it, and Metal1 down to the array's ring
    array.draw_ring_around(drawing, cell, ring_inner)
    middle = ring_inner.enlarged(array.GUARD_W / 2, array.GUARD_W / 2)
    lows = [ports["VSS"][1] for _, _, _, ports in placed]
    rail = lows[0]
    add("Metal1", box(middle.left, rail.bottom, middle.right, rail.top))
    array_ring = array.ring_boxes(table)[0].enlarged(array.GUARD_W / 2, array.GUARD_W / 2)
    for x_link in (middle.left, (middle.left + middle.right) / 2, middle.right):
        add("Metal1", box(x_link - LINK_W / 2, array_ring.top, x_link + LINK_W / 2, middle.bottom))

    # ports
    label(drawing, cell, "Metal2", box(vcas.left, vcas.bottom, vcas.left + 2.0, vcas.top), "VCAS")
    for net, child, _, ports in placed:
        if net == "CREF":
            layer, shape = ports["D"]
            label(drawing, cell, layer, shape, "CREF")
            continue
        index = net[1:]
        for gate in ("DP", "DN"):
            layer, shape = ports[gate]
            label(drawing, cell, layer, shape, f"{gate}{index}")
    vb = next(s.box for s in array_shapes if s.net == "VB" and s.layer == "Metal5" and s.box.width() > 2)
    label(drawing, cell, "Metal5", box(vb.left, vb.bottom, vb.left + 2.0, vb.top), "VB")
    outer = array.ring_boxes(table)[1]
    middle_x = (outer.left + outer.right) / 2
    label(drawing, cell, "Metal1", box(middle_x - array.VSS_PIN / 2, outer.bottom + array.GUARD_M1,
                                       middle_x + array.VSS_PIN / 2,
                                       array.ring_boxes(table)[0].bottom - array.GUARD_M1), "VSS")
    rect(drawing, cell, "prBoundary", cell.dbbox())
    return cell, placed
