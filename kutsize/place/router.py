# ----------------------------------------------------------------------------
# router.py             track router of the array's collector and base nets
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from kutsize.layout.draw import box, via_shapes

TRACK_W   = 0.40        # Metal4 columns
BUS_W     = 0.60        # Metal5 rows
STUB_W    = 0.30        # Metal3 from a collector pad to its track
# Mn.e: beside lines wider than 0.39 um, as the tracks and buses are
SPACING   = {"Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.24,
             "Via1": 0.22, "Via2": 0.22, "Via3": 0.22, "Via4": 0.22}
CONNECTS  = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
             "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}


class RouteError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    net: str
    column: int
    x: float            # on the pin's metal
    y: float
    layer: str          # Metal3 for a collector pad, Metal2 for a base rail
    span: float = 0.0   # half length of a rail along x, met at the track's x

    def area(self):
        return box(self.x - self.span - 1e-3, self.y - 1e-3, self.x + self.span + 1e-3, self.y + 1e-3)


@dataclass(frozen=True)
class Plan:
    columns: tuple      # left edge of every tile column, um
    offsets: tuple      # track x within a column, um
    bus_y: float        # centre of the first Metal5 row, um
    bus_pitch: float
    bus_rows: int
    bus_left: float     # where every bus starts, for its port


@dataclass(frozen=True)
class Shape:
    net: str
    layer: str
    box: db.DBox


def route(plan, pins, order):
    """Shapes of every net in order; a net without a track or a bus row is refused."""
    nets = [net for net in order if any(pin.net == net for pin in pins)]
    unknown = sorted({pin.net for pin in pins} - set(nets))
    if unknown:
        raise RouteError(f"net {unknown[0]} has pins but no place in the routing order")
    shapes = []
    for index, net in enumerate(nets):
        if index >= len(plan.offsets):
            raise RouteError(f"net {net} cannot be routed: {len(plan.offsets)} tracks a column "
                             f"for {len(nets)} nets")
        if index >= plan.bus_rows:
            raise RouteError(f"net {net} cannot be routed: {plan.bus_rows} bus rows "
                             f"for {len(nets)} nets")
        shapes += route_net(plan, [pin for pin in pins if pin.net == net], index)
    check_spacing(shapes)
    for net in nets:
        check_connected(net, [shape for shape in shapes if shape.net == net],
                        [pin for pin in pins if pin.net == net])
    return shapes


def route_net(plan, pins, slot):
    net = pins[0].net
    bus = plan.bus_y + slot * plan.bus_pitch
    found = []

    def add(layer, shape):
        found.append(Shape(net, layer, shape))

    columns = sorted({pin.column for pin in pins})
    tops = []
    for column in columns:
        x = plan.columns[column] + plan.offsets[slot]
        lowest = bus
        for pin in (pin for pin in pins if pin.column == column):
            point = db.DPoint(x, pin.y)
            if pin.span and abs(x - pin.x) > pin.span:
                raise RouteError(f"net {net}: track at x = {x:.3f} um misses its rail in column {column}")
            if not pin.span:
                add("Metal3", box(min(pin.x, x) - STUB_W / 2, pin.y - STUB_W / 2,
                                  max(pin.x, x) + STUB_W / 2, pin.y + STUB_W / 2))
            for layer, shape in via_shapes(pin.layer, "Metal4", point):
                add(layer, shape)
            lowest = min(lowest, pin.y)
        add("Metal4", box(x - TRACK_W / 2, lowest - TRACK_W / 2, x + TRACK_W / 2, bus + BUS_W / 2))
        for layer, shape in via_shapes("Metal4", "Metal5", db.DPoint(x, bus)):
            add(layer, shape)
        tops.append(x)
    add("Metal5", box(plan.bus_left, bus - BUS_W / 2, max(tops) + BUS_W / 2, bus + BUS_W / 2))
    return found


# ============================================================================
# Own checks of the routing
# ============================================================================

def check_spacing(shapes, spacing=SPACING):
    """Shapes of different nets on one layer keep the layer's spacing."""
    by_layer = {}
    for shape in shapes:
        by_layer.setdefault(shape.layer, []).append(shape)
    for layer, group in by_layer.items():
        gap = spacing.get(layer, 0.21)
        group.sort(key=lambda s: s.box.left)
        for index, first in enumerate(group):
            grown = first.box.enlarged(gap - 1e-6, gap - 1e-6)
            for second in group[index + 1:]:
                if second.box.left > grown.right:
                    break
                if second.net != first.net and grown.overlaps(second.box):
                    raise RouteError(f"nets {first.net} and {second.net} come within {gap} um "
                                     f"on {layer} at {first.box.center()}")


def check_connected(net, shapes, pins):
    """Every shape and pin of a net joins one piece, through overlaps and vias."""
    parent = list(range(len(shapes)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def touches(first, second):
        if first.layer == second.layer or second.layer in CONNECTS.get(first.layer, ()) \
                or first.layer in CONNECTS.get(second.layer, ()):
            return first.box.overlaps(second.box) or first.box.touches(second.box)
        return False

    for i, first in enumerate(shapes):
        for j in range(i + 1, len(shapes)):
            if touches(first, shapes[j]):
                parent[find(i)] = find(j)
    pieces = {find(index) for index in range(len(shapes))}
    if len(pieces) != 1:
        raise RouteError(f"net {net} is left in {len(pieces)} pieces")
    for pin in pins:
        reached = any(shape.layer == pin.layer and shape.box.overlaps(pin.area()) for shape in shapes)
        if not reached:
            raise RouteError(f"net {net} does not reach its pin at ({pin.x:.3f}, {pin.y:.3f}) um")
