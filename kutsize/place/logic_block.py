# ----------------------------------------------------------------------------
# logic_block.py        dac6_logic: structure table and schematic
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from kutsize.layout import logic
from kutsize.layout.draw import box, label, place, rect, via
from kutsize.place import channel

NAME = "dac6_logic"
CELLS = 10              # C0 to C9, the order of dac6_core's switch row
ROWS = ("drivers", "flip-flops", "decoder", "receivers")

INPUTS = ("D0", "D1", "D2", "D3", "D4", "D5", "CLK", "PD")
GATES = tuple(f"{gate}{k}" for k in range(CELLS) for gate in ("DP", "DN"))
PORTS = (*INPUTS, *GATES, "DVDD", "AVDD", "VSS")


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    row: int
    nets: tuple         # (port, net) in the cell's port order, rails left out

    def net(self, port):
        return dict(self.nets)[port]


# ============================================================================
# Structure
# ============================================================================

# The thermometer code of D5 to D3 (b2 b1 b0) switches C3 first and C9 last:
# C3 = b2 | b1 | b0, C4 = b2 | b1, C5 = b2 | b1 b0, C6 = b2, C7 = b2 (b1 | b0),
# C8 = b2 b1 and C9 = b2 b1 b0. Every path from a D pin to its flip-flop starts
# with a dac6_buf, which delays it past the CLK tree's buffer so that hold at
# the D pins is not positive. The binary bits then pass a second dac6_buf and
# two inverters, which match them to the decoder's two loaded gates.
TABLE = (
    # receivers, left to right
    ("XR0",  "dac6_rx",     3, "A=D0 Y=rx0 DVDD=DVDD"),
    ("XR1",  "dac6_rx",     3, "A=D1 Y=rx1 DVDD=DVDD"),
    ("XR2",  "dac6_rx",     3, "A=D2 Y=rx2 DVDD=DVDD"),
    ("XRC",  "dac6_rx",     3, "A=CLK Y=rxclk DVDD=DVDD"),
    ("XR3",  "dac6_rx",     3, "A=D3 Y=rx3 DVDD=DVDD"),
    ("XR4",  "dac6_rx",     3, "A=D4 Y=rx4 DVDD=DVDD"),
    ("XR5",  "dac6_rx",     3, "A=D5 Y=rx5 DVDD=DVDD"),
    ("XRP",  "dac6_rx",     3, "A=PD Y=rxpd DVDD=DVDD"),

    # binary bits: hold delay, a second buffer that matches them to the decoder, two inverters
    ("XH0",  "dac6_buf",    2, "A=rx0 Y=g0"),
    ("XM0",  "dac6_buf",    2, "A=g0 Y=h0"),
    ("XL0a", "dac6_inv",    2, "A=h0 Y=l0"),
    ("XL0b", "dac6_inv",    2, "A=l0 Y=t0"),
    ("XH1",  "dac6_buf",    2, "A=rx1 Y=g1"),
    ("XM1",  "dac6_buf",    2, "A=g1 Y=h1"),
    ("XL1a", "dac6_inv",    2, "A=h1 Y=l1"),
    ("XL1b", "dac6_inv",    2, "A=l1 Y=t1"),
    ("XH2",  "dac6_buf",    2, "A=rx2 Y=g2"),
    ("XM2",  "dac6_buf",    2, "A=g2 Y=h2"),
    ("XL2a", "dac6_inv",    2, "A=h2 Y=l2"),
    ("XL2b", "dac6_inv",    2, "A=l2 Y=t2"),

    # clock tree: one buffer for the ten flip-flops
    ("XCK",  "dac6_buf",    2, "A=rxclk Y=ck"),

    # thermometer decoder: hold delay, first and second level
    ("XH3",  "dac6_buf",    2, "A=rx3 Y=b0"),
    ("XH4",  "dac6_buf",    2, "A=rx4 Y=b1"),
    ("XH5",  "dac6_inv",    2, "A=rx5 Y=d5b"),
    ("XG5",  "dac6_buf",    2, "A=d5b Y=b2b"),
    ("XB1",  "dac6_inv",    2, "A=b1 Y=b1b"),
    ("XOB",  "dac6_nor2",   2, "A=b1 B=b0 Y=ob"),
    ("XAB",  "dac6_nand2",  2, "A=b1 B=b0 Y=ab"),
    ("XT3",  "dac6_nand2",  2, "A=b2b B=ob Y=t3"),
    ("XT4",  "dac6_nand2",  2, "A=b2b B=b1b Y=t4"),
    ("XT5",  "dac6_nand2",  2, "A=b2b B=ab Y=t5"),
    ("XT6",  "dac6_inv",    2, "A=b2b Y=t6"),
    ("XT7",  "dac6_nor2",   2, "A=b2b B=ob Y=t7"),
    ("XT8",  "dac6_nor2",   2, "A=b2b B=b1b Y=t8"),
    ("XT9",  "dac6_nor2",   2, "A=b2b B=ab Y=t9"),

    # power-down to the ten drivers
    ("XPD",  "dac6_buf",    2, "A=rxpd Y=pdh"),

    # retiming flip-flops and switch drivers, C0 to C9
    *((f"XF{k}", "dac6_dff", 1, f"D=t{k} CLK=ck Q=q{k} QB=qb{k}") for k in range(CELLS)),
    *((f"XD{k}", "dac6_driver", 0, f"A=q{k} PD=pdh DP=DP{k} DN=DN{k}") for k in range(CELLS)),
)


class TableError(Exception):
    pass


def instances(table=TABLE):
    """The table's rows as instances, each port of its cell given a net once."""
    found = []
    for name, cell, row, text in table:
        if cell not in logic.CELLS:
            raise TableError(f"{name}: no cell {cell} in the logic cell set")
        given = dict(pair.split("=", 1) for pair in text.split())
        ports = [port for port in logic.CELLS[cell].ports if port not in logic.RAILS]
        if sorted(given) != sorted(ports):
            raise TableError(f"{name}: ports {sorted(given)} against {cell}'s {sorted(ports)}")
        if not 0 <= row < len(ROWS):
            raise TableError(f"{name}: row {row} is not one of the block's {len(ROWS)}")
        found.append(Instance(name, cell, row, tuple((port, given[port]) for port in ports)))
    names = [instance.name for instance in found]
    if len(set(names)) != len(names):
        raise TableError("an instance name is used twice")
    check_drivers(found)
    return found


def check_drivers(found):
    """Every net has one output driving it, and every block input and output is used."""
    names = {net for instance in found for _, net in instance.nets} | set(PORTS)
    folded = {}
    for net in sorted(names):
        if net.lower() in folded:
            raise TableError(f"nets {folded[net.lower()]} and {net} are one net to SPICE, which ignores case")
        folded[net.lower()] = net
    outputs = {"Y", "Q", "QB", "DP", "DN"}
    driven = {}
    for instance in found:
        for port, net in instance.nets:
            if port in outputs:
                if net in driven:
                    raise TableError(f"net {net} is driven by {driven[net]} and {instance.name}")
                driven[net] = instance.name
    for instance in found:
        for port, net in instance.nets:
            if port not in outputs and net not in driven and net not in (*INPUTS, "DVDD"):
                raise TableError(f"{instance.name}.{port}: net {net} has no driver")
    loads = {net for instance in found for port, net in instance.nets if port not in outputs}
    for net in INPUTS:
        if net not in loads:
            raise TableError(f"input {net} drives nothing")
    for net in GATES:
        if net not in driven:
            raise TableError(f"output {net} is driven by nothing")


def rows(found):
    """Instances of each row, left to right as the table gives them."""
    return [[instance for instance in found if instance.row == row] for row in range(len(ROWS))]


# ============================================================================
# Schematic
# ============================================================================

def schematic(found=None):
    found = found or instances()
    lines = [logic.BANNER, f"* {NAME + '.spice':21s} receivers, decoder, flip-flops and drivers", logic.BANNER,
             "", "* generated by kutsize place from the table of kutsize/place/logic_block.py; do not edit", "",
             f".subckt {NAME} {' '.join(PORTS)}"]
    for instance in found:
        nets = dict(instance.nets)
        terminals = [nets.get(port, port) for port in logic.CELLS[instance.cell].ports]
        lines.append(f"{instance.name:5s} {' '.join(terminals)} {instance.cell}")
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"


# ============================================================================
# Layout
# ============================================================================

LEFT        = 4.00      # block edge to the rows, room for the supply straps
VSS_STRAP   = (0.40, 1.40)
AVDD_STRAP  = (2.20, 3.60)
EDGES       = {**{net: channel.TOP for net in (*INPUTS, "DVDD")}, **{net: channel.BOTTOM for net in GATES}}


class LayoutError(Exception):
    pass


def placement(found, layouts):
    """x of every instance, each row abutted from LEFT."""
    xs = {}
    rights = []
    for row in rows(found):
        x = LEFT
        for instance in row:
            xs[instance.name] = x
            x += layouts[instance.cell].cell.dbbox().width()
        rights.append(x)
    return xs, rights


def ports(found, layouts, xs):
    moved = []
    for instance in found:
        layout = layouts[instance.cell]
        x = xs[instance.name]
        shift = db.DTrans(x, 0)
        metal4 = tuple(shape.transformed(shift) for shape in layout.obstacles("Metal4"))
        via3 = tuple(shape.transformed(shift) for shape in layout.obstacles("Via3"))
        for port, net in instance.nets:
            moved.append(channel.Port(instance.name, port, net, instance.row,
                                      layout.tracks[port].transformed(shift),
                                      tuple(x + stub for stub in layout.stubs(port)), metal4, via3))
    return moved


def draw_block(drawing, layouts, found=None):
    """dac6_logic: the rows of the table, the router's channels between them, supply straps at
    the left, inputs and DVDD leaving at the top and the twenty gates at the bottom."""
    found = found or instances()
    xs, rights = placement(found, layouts)
    routed = channel.route(ports(found, layouts, xs), len(ROWS), logic.HEIGHT, EDGES, max(rights),
                           prefer={"DN": "right"})

    row_y, channel_y = [0.0], []
    for count in routed.counts:
        channel_y.append(row_y[-1] + logic.HEIGHT)
        row_y.append(round(channel_y[-1] + channel.channel_height(count), 3))
    top = row_y[-1] + logic.HEIGHT
    shapes = channel.shapes(routed, row_y, channel_y, top)

    cell = drawing.cell(NAME)
    for instance in found:
        place(cell, layouts[instance.cell].cell, xs[instance.name], row_y[instance.row])
    for shape in shapes:
        rect(drawing, cell, shape.layer, shape.box)

    # supply rails out to two Metal2 straps at the left
    for y in row_y:
        vss = box(VSS_STRAP[0], y + logic.VSS_RAIL[0], LEFT, y + logic.VSS_RAIL[1])
        avdd = box(AVDD_STRAP[0], y + logic.HEIGHT - logic.AVDD_RAIL, LEFT, y + logic.HEIGHT)
        rect(drawing, cell, "Metal1", vss)
        rect(drawing, cell, "Metal1", avdd)
        via(drawing, cell, "Metal1", "Metal2", db.DPoint(sum(VSS_STRAP) / 2, vss.center().y), 2, 1)
        via(drawing, cell, "Metal1", "Metal2", db.DPoint(sum(AVDD_STRAP) / 2, avdd.center().y), 3, 2)
    straps = {"VSS": box(VSS_STRAP[0], 0, VSS_STRAP[1], row_y[-1] + logic.VSS_RAIL[1]),
              "AVDD": box(AVDD_STRAP[0], logic.HEIGHT - logic.AVDD_RAIL, AVDD_STRAP[1], top)}
    for net, strap in straps.items():
        rect(drawing, cell, "Metal2", strap)
        label(drawing, cell, "Metal2", strap, net)

    # block ports where their lines leave the outline
    exits = {}
    for access in routed.accesses:
        if access.target in (channel.TOP, channel.BOTTOM):
            y = top - 0.5 if access.target == channel.TOP else 0.0
            label(drawing, cell, "Metal5", box(access.x - channel.LINE_W / 2, y,
                                               access.x + channel.LINE_W / 2, y + 0.5), access.net)
            exits[access.net] = access.x
    order = sorted(GATES, key=lambda net: exits[net])
    if order != list(GATES):
        raise LayoutError(f"the gates leave in the order {' '.join(order)}, not that of the switch row")

    right = max([max(rights)] + list(routed.spine.values())) + 1.0
    rect(drawing, cell, "prBoundary", box(0, 0, right, top))
    return cell
