# ----------------------------------------------------------------------------
# logic.py              dac6 logic cells: circuits, schematics and layouts
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from kutsize.layout.draw import box, label, place, rect

NHV, PHV, NLV, PLV = "nhv", "phv", "nlv", "plv"
MODELS = {NHV: "sg13_hv_nmos", PHV: "sg13_hv_pmos", NLV: "sg13_lv_nmos", PLV: "sg13_lv_pmos"}
PCELLS = {NHV: "nmosHV", PHV: "pmosHV", NLV: "nmos", PLV: "pmos"}
RAILS = ("AVDD", "VSS")


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    w: float
    l: float = 0.45
    ng: int = 1

    @property
    def body(self):
        if self.kind == PLV:
            return "DVDD"
        return "AVDD" if self.kind == PHV else "VSS"

    @property
    def finger(self):
        return self.w / self.ng


def inverter(name, output, gate, wn=1.0, wp=2.0, ngn=1, ngp=1):
    return [Mos(f"{name}n", NHV, output, gate, "VSS", wn, ng=ngn),
            Mos(f"{name}p", PHV, output, gate, "AVDD", wp, ng=ngp)]


def nand2(name, output, a, b, wn=2.0, wp=2.0):
    inner = f"{name}_N"
    return [Mos(f"{name}n1", NHV, output, a, inner, wn),
            Mos(f"{name}n2", NHV, inner, b, "VSS", wn),
            Mos(f"{name}p1", PHV, output, a, "AVDD", wp),
            Mos(f"{name}p2", PHV, output, b, "AVDD", wp)]


def nor2(name, output, a, b, wn=1.0, wp=4.0, ngp=2):
    inner = f"{name}_P"
    return [Mos(f"{name}n1", NHV, output, a, "VSS", wn),
            Mos(f"{name}n2", NHV, output, b, "VSS", wn),
            Mos(f"{name}p1", PHV, inner, a, "AVDD", wp, ng=ngp),
            Mos(f"{name}p2", PHV, output, b, inner, wp, ng=ngp)]


def gate_pass(name, a, b, on, off, wn=1.0, wp=2.0):
    """Transmission gate between a and b, conducting while on is high."""
    return [Mos(f"{name}n", NHV, a, on, b, wn), Mos(f"{name}p", PHV, a, off, b, wp)]


# ============================================================================
# Circuits
# ============================================================================

@dataclass(frozen=True)
class Cell:
    name: str
    about: str
    ports: tuple
    devices: tuple


def flip_flop():
    """Master-slave flip-flop on the rising CLK edge, transmission gates and keepers."""
    return (inverter("XIc1", "CKB", "CLK") + inverter("XIc2", "CK", "CKB")
            + gate_pass("XTm", "MA", "D", "CKB", "CK")
            + inverter("XIm1", "MB", "MA") + inverter("XIm2", "MF", "MB")
            + gate_pass("XTmk", "MA", "MF", "CK", "CKB")
            + gate_pass("XTs", "SA", "MB", "CK", "CKB")
            + inverter("XIs1", "SB", "SA") + inverter("XIs2", "SF", "SB")
            + gate_pass("XTsk", "SA", "SF", "CKB", "CK")
            + inverter("XIq", "Q", "SA") + inverter("XIqb", "QB", "SB"))


def driver():
    """Cross-coupled NAND pair fed back from the outputs, so that DP and DN are
    never low together, and a NOR on each output that holds it low in power-down."""
    return (inverter("XIa", "AB", "A")
            + nand2("XNp", "X", "AB", "DN") + nand2("XNn", "Y", "A", "DP")
            + inverter("XIp", "XB", "X") + inverter("XIn", "YB", "Y")
            + nor2("XOp", "DP", "XB", "PD", wn=2.0, wp=6.0)
            + nor2("XOn", "DN", "YB", "PD", wn=2.0, wp=6.0))


def receiver():
    """DVDD inverter, cross-coupled level shifter on AVDD, and two output inverters.

    Each pull-up of the shifter runs through an enable PMOS that a side chain
    (E, EB) off the first output inverter opens before its node must rise and
    shuts once the node has risen. The pull-downs, driven from DVDD, then meet
    only the 0.3/1 um keepers that hold the nodes, so the pull-ups can be
    strong. The order within each row sets the placement, which keeps O and OI
    short. The DVDD PMOS is 8 um wide, so that its off current at hot stays
    under 12.5 nA, the share of one receiver in the 100 nA of the DVDD inverters."""
    return (Mos("XIdn", NLV, "AB", "A", "VSS", 1.2, 0.13),
            Mos("XIdp", PLV, "AB", "A", "DVDD", 8.0, 0.5, ng=4),
            Mos("XMn1", NHV, "OB", "A", "VSS", 14.0, ng=7),
            Mos("XMn2", NHV, "O", "AB", "VSS", 16.0, ng=8),
            Mos("XMk1", PHV, "OB", "O", "AVDD", 0.3, 1.0),
            Mos("XMk2", PHV, "O", "OB", "AVDD", 0.3, 1.0),
            Mos("XMp2", PHV, "O", "OB", "P", 5.0, ng=2),
            Mos("XMp1", PHV, "OB", "O", "PB", 1.5),
            Mos("XMe2", PHV, "P", "E", "AVDD", 6.0, ng=2),
            Mos("XMe1", PHV, "PB", "EB", "AVDD", 3.0),
            *inverter("XIo1", "OI", "O", wn=1.0, wp=2.8),
            *inverter("XIo2", "Y", "OI", wn=1.5, wp=4.0, ngp=2),
            *inverter("XIe", "E", "OI", wn=0.3, wp=0.6),
            *inverter("XIf", "EB", "E", wn=0.3, wp=0.6))


CELLS = {cell.name: cell for cell in (
    Cell("dac6_inv", "inverter", ("A", "Y", "AVDD", "VSS"), tuple(inverter("XI", "Y", "A"))),
    Cell("dac6_buf", "buffer, two inverters", ("A", "Y", "AVDD", "VSS"),
         tuple(inverter("XI1", "X", "A") + inverter("XI2", "Y", "X", 4.0, 8.0, 2, 4))),
    Cell("dac6_nand2", "two-input NAND", ("A", "B", "Y", "AVDD", "VSS"), tuple(nand2("XN", "Y", "A", "B"))),
    Cell("dac6_nor2", "two-input NOR", ("A", "B", "Y", "AVDD", "VSS"), tuple(nor2("XO", "Y", "A", "B"))),
    Cell("dac6_dff", "master-slave flip-flop", ("D", "CLK", "Q", "QB", "AVDD", "VSS"), tuple(flip_flop())),
    Cell("dac6_driver", "switch-pair driver with power-down", ("A", "PD", "DP", "DN", "AVDD", "VSS"),
         tuple(driver())),
    Cell("dac6_rx", "DVDD to AVDD input receiver", ("A", "Y", "DVDD", "AVDD", "VSS"), receiver()),
)}


# ============================================================================
# Schematic
# ============================================================================

BANNER = "* " + "-" * 76


def schematic_line(device):
    return (f"{device.name:7s} {device.drain:5s} {device.gate:5s} {device.source:5s} {device.body:5s} "
            f"{MODELS[device.kind]}  w={device.w:g}u  l={device.l:g}u  ng={device.ng}")


def schematic(cell):
    lines = [BANNER, f"* {cell.name + '.spice':21s} {cell.about}", BANNER, "",
             "* generated by kutsize place from the table that draws the layout; do not edit", "",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += [schematic_line(device) for device in cell.devices]
    lines += [f".ends {cell.name}"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Layout geometry, um
# ============================================================================

# every cell has one height, set by the widest fingers and the most tracks
FINGER_N     = 2.0      # widest NMOS finger
FINGER_P     = 3.0      # widest PMOS finger
TRACKS       = 13       # most channel tracks of any cell
TRACK_PITCH  = 0.70
TRACK_W      = 0.30
STUB_W       = 0.29
VIA          = 0.19
PAD_LONG     = 0.50     # Metal2 and Metal3 pads of a stacked via, M2.d and M3.d
VSS_RAIL     = (0.00, 0.60)
PTAP         = (0.10, 0.50)
AVDD_RAIL    = 1.40     # depth of the AVDD rail from the cell's top
NTAP         = (0.24, 1.24)     # ntap1 from the top, 1 um tall (NBL.a)
TAP_SIDE     = 0.24     # the ntap1's NWell and nBuLay reach the cell's sides (NBL.b)
TAP_GAP      = 1.20     # tap diffusion to device diffusion
OXIDE        = 0.87     # device diffusion to the ThickGateOx edge across the tap side
LEFT         = 0.90     # cell edge to the first diffusion
DEVICE_GAP   = 1.10     # last diffusion to the next device's diffusion
GATE_X       = 0.45     # diffusion edge to the gate contact
ISLAND_GAP   = 1.50     # thick-oxide edge to a thin-oxide device
CHANNEL_GAP  = 0.60     # gate via pads to the nearest track
GATE_REACH   = 1.00     # poly end to the far edge of the gate's via pad


def channel_bottom():
    return PTAP[1] + TAP_GAP + FINGER_N + 0.18 + GATE_REACH + CHANNEL_GAP


def height():
    top = channel_bottom() + (TRACKS - 1) * TRACK_PITCH + TRACK_W + CHANNEL_GAP
    return round(top + GATE_REACH + 0.18 + FINGER_P + TAP_GAP + NTAP[1], 2)


HEIGHT = height()


@dataclass
class Terminal:
    net: str
    x: float
    y: float
    metal: str          # Metal2 for the NMOS row, Metal4 for the PMOS row


# ============================================================================
# Drawing
# ============================================================================

class LogicLayout:
    def __init__(self, drawing, cell):
        self.drawing = drawing
        self.spec = cell
        self.cell = drawing.cell(cell.name)
        self.terminals = []
        self.tracks = {}

    def add(self, layer, shape):
        rect(self.drawing, self.cell, layer, shape)

    def draw(self):
        bottom = [d for d in self.spec.devices if d.kind == NHV]
        thin = [d for d in self.spec.devices if d.kind in (NLV, PLV)]
        top = [d for d in self.spec.devices if d.kind == PHV]
        for device in self.spec.devices:
            if device.finger > (FINGER_P if device.kind == PHV else FINGER_N) + 1e-9:
                raise ValueError(f"{self.spec.name} {device.name}: finger {device.finger:g} um over the row's")
            if device.gate in RAILS:
                raise ValueError(f"{self.spec.name} {device.name}: a gate on a rail is not drawn")

        y_n = PTAP[1] + TAP_GAP
        y_p = HEIGHT - NTAP[1] - TAP_GAP
        right_n = self.row(bottom, y_n, +1)
        oxide_n = right_n + 0.27 + 0.40
        if thin:
            right_n = self.thin_island(thin, right_n, y_n) + ISLAND_GAP - LEFT
        right_p = self.row(top, y_p, -1)
        width = round(max(right_n, right_p) + LEFT, 2)

        # Oxide and well reach the cell's sides, so that they merge with the
        # neighbours' (TGO.e, NW.b); a thin-oxide island keeps its oxide gap.
        self.add("ThickGateOx", box(0, y_n - OXIDE, oxide_n if thin else width,
                                    y_n + FINGER_N + GATE_REACH + 0.30))
        self.add("ThickGateOx", box(0, y_p + OXIDE, width, y_p - FINGER_P - GATE_REACH - 0.30))
        self.add("NWell", box(0, y_p - FINGER_P - GATE_REACH - 0.60, width, HEIGHT))

        self.rails(width)
        self.route(width)
        self.add("prBoundary", box(0, 0, width, HEIGHT))
        return self.cell

    # --------------------------------------------------------------- devices
    def row(self, devices, y_edge, direction, x=LEFT):
        for device in devices:
            x = self.device(device, x, y_edge, direction) + DEVICE_GAP
        return x - DEVICE_GAP

    def device(self, device, x, y_edge, direction):
        """One PCell with its gate bar and contact; returns its diffusion's right edge."""
        pcell = self.drawing.pcell(PCELLS[device.kind], w=f"{device.w:g}u", l=f"{device.l:g}u",
                                   ng=str(device.ng))
        trans = db.DCplxTrans(1.0, 0, direction < 0, x, y_edge)
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
        active = pcell.dbbox_per_layer(self.drawing.layer("Activ"))
        poly = pcell.dbbox_per_layer(self.drawing.layer("GatPoly"))

        def at(lx, ly):
            return db.DPoint(x + lx, y_edge + direction * ly)

        def area(x1, y1, x2, y2):
            one, two = at(x1, y1), at(x2, y2)
            return box(one.x, one.y, two.x, two.y)

        # gate bar over the far poly ends, out to a contact beside the diffusion
        far = poly.top
        contact_x = active.right + GATE_X
        contact_y = far + 0.11
        self.add("GatPoly", area(poly.left, max(far - 0.04, active.top + 0.08), contact_x, far + 0.26))
        self.add("GatPoly", area(contact_x - 0.20, contact_y - 0.20, contact_x + 0.20, contact_y + 0.20))
        self.add("Cont", area(contact_x - 0.08, contact_y - 0.08, contact_x + 0.08, contact_y + 0.08))
        self.add("Metal1", area(contact_x - 0.15, contact_y - 0.15, contact_x + 0.15, contact_y + 0.55))
        self.terminal(device.gate, at(contact_x, contact_y + 0.40), direction)

        # contact columns alternate source and drain from the left
        step = self.column_pitch(pcell)
        for index in range(device.ng + 1):
            column = 0.15 + index * step
            net = device.source if index % 2 == 0 else device.drain
            if net in RAILS:
                rail_y = VSS_RAIL[1] - 0.1 if direction > 0 else HEIGHT - AVDD_RAIL + 0.1
                low = at(column, 0.10)
                self.add("Metal1", box(x + column - 0.08, rail_y, x + column + 0.08, low.y))
                continue
            centre = at(column, active.top - 0.145)
            self.add("Metal1", box(centre.x - 0.15, centre.y - 0.16, centre.x + 0.15, centre.y + 0.16))
            self.terminal(net, centre, direction)
        return x + active.right

    def column_pitch(self, pcell):
        xs = sorted({round(shape.dbbox().center().x, 3)
                     for shape in pcell.shapes(self.drawing.layer("Cont")).each()})
        return xs[1] - xs[0] if len(xs) > 1 else 0.0

    def terminal(self, net, point, direction):
        if direction > 0:
            self.add("Via1", box(point.x - VIA / 2, point.y - VIA / 2, point.x + VIA / 2, point.y + VIA / 2))
            self.terminals.append(Terminal(net, point.x, point.y, "Metal2"))
            return
        for cut, pad in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", None)):
            self.add(cut, box(point.x - VIA / 2, point.y - VIA / 2, point.x + VIA / 2, point.y + VIA / 2))
            if pad:
                self.add(pad, box(point.x - STUB_W / 2, point.y - PAD_LONG / 2,
                                  point.x + STUB_W / 2, point.y + PAD_LONG / 2))
        self.terminals.append(Terminal(net, point.x, point.y, "Metal4"))

    def thin_island(self, devices, x, y_edge):
        """Thin-oxide devices beyond the thick oxide, the PMOS in a well of its own on DVDD."""
        x += 0.40 + 0.27 + ISLAND_GAP
        island = None
        for device in devices:
            if device.kind == PLV:
                island = x - 0.60
            x = self.device(device, x, y_edge, +1) + DEVICE_GAP
        tap = self.drawing.pcell("ntap1", w="1u", l="1u")
        place(self.cell, tap, x, y_edge)
        centre = db.DPoint(x + 0.5, y_edge + 0.5)
        self.add("Via1", box(centre.x - VIA / 2, centre.y - VIA / 2, centre.x + VIA / 2, centre.y + VIA / 2))
        self.terminals.append(Terminal("DVDD", centre.x, centre.y, "Metal2"))
        x += 1.0
        # under 3 um tall, so that the deck generates no buried layer in the island
        # and the tap's own nBuLay stands alone (NBL.a)
        self.add("NWell", box(island, y_edge - 0.45, x + 0.45, y_edge + 2.40))
        return x

    # --------------------------------------------------------------- routing
    def rails(self, width):
        tap = self.drawing.pcell("ptap1", w=f"{width - 0.60:.2f}u", l=f"{PTAP[1] - PTAP[0]:.2f}u")
        place(self.cell, tap, 0.30, PTAP[0])
        tap = self.drawing.pcell("ntap1", w=f"{width - 2 * TAP_SIDE:.2f}u", l=f"{NTAP[1] - NTAP[0]:.2f}u")
        place(self.cell, tap, TAP_SIDE, HEIGHT - NTAP[1])
        vss = box(0, VSS_RAIL[0], width, VSS_RAIL[1])
        avdd = box(0, HEIGHT - AVDD_RAIL, width, HEIGHT)
        self.add("Metal1", vss)
        self.add("Metal1", avdd)
        label(self.drawing, self.cell, "Metal1", vss, "VSS")
        label(self.drawing, self.cell, "Metal1", avdd, "AVDD")

    def route(self, width):
        nets = []
        for port in self.spec.ports:
            if port not in RAILS and port not in nets:
                nets.append(port)
        for terminal in self.terminals:
            if terminal.net not in nets:
                nets.append(terminal.net)
        if len(nets) > TRACKS:
            raise ValueError(f"{self.spec.name}: {len(nets)} nets need tracks, the row has {TRACKS}")
        base = channel_bottom() + TRACK_W / 2
        for index, net in enumerate(nets):
            track_y = base + index * TRACK_PITCH
            xs = [t.x for t in self.terminals if t.net == net]
            if not xs:
                raise ValueError(f"{self.spec.name}: port {net} reaches no device")
            left, right = min(xs) - 0.30, max(xs) + 0.30
            if right - left < 1.2:
                grow = (1.2 - (right - left)) / 2
                left, right = left - grow, right + grow
                shift = max(0.30 - left, 0.0) - max(right - (width - 0.30), 0.0)
                left, right = left + shift, right + shift
            track = box(left, track_y - TRACK_W / 2, right, track_y + TRACK_W / 2)
            self.tracks[net] = track
            self.add("Metal3", track)
            if net in self.spec.ports:
                label(self.drawing, self.cell, "Metal3", track, net)
            for terminal in (t for t in self.terminals if t.net == net):
                self.stub(terminal, track_y)

    def stub(self, terminal, track_y):
        low, high = sorted((terminal.y, track_y))
        self.add(terminal.metal, box(terminal.x - STUB_W / 2, low - STUB_W / 2,
                                     terminal.x + STUB_W / 2, high + STUB_W / 2))
        cut = "Via2" if terminal.metal == "Metal2" else "Via3"
        self.add(cut, box(terminal.x - VIA / 2, track_y - VIA / 2, terminal.x + VIA / 2, track_y + VIA / 2))


    def stubs(self, net):
        """Where the net's PMOS stubs meet its track: Metal4 that a Via4 can land on."""
        track = self.tracks[net]
        return sorted(terminal.x for terminal in self.terminals
                      if terminal.net == net and terminal.metal == "Metal4"
                      and terminal.y > track.center().y)

    def obstacles(self, layer):
        return [shape.dbox for shape in self.cell.shapes(self.drawing.layer(layer)).each()]


def draw_logic(drawing, name):
    return LogicLayout(drawing, CELLS[name]).draw()


# ============================================================================
# Abutment row
# ============================================================================

ROW_NAME = "dac6_logic_row"


def row_order():
    """Every cell once in each row, the upper row reversed, so that each cell
    meets two different neighbours and both its own sides at a flipped rail."""
    names = list(CELLS)
    return names, names[::-1]


def draw_row(drawing, drawn):
    """The cells abutted in a row and in a second row flipped onto the shared AVDD rail."""
    cell = drawing.cell(ROW_NAME)
    lower, upper = row_order()
    for names, flipped in ((lower, False), (upper, True)):
        x = 0.0
        for name in names:
            child = drawn[name]
            y = 2 * HEIGHT if flipped else 0.0
            place(cell, child, x, y, mirror=flipped)
            x += child.dbbox().width()
        width = x
    rect(drawing, cell, "prBoundary", box(0, 0, width, 2 * HEIGHT))
    label(drawing, cell, "Metal1", box(0, VSS_RAIL[0], width, VSS_RAIL[1]), "VSS")
    label(drawing, cell, "Metal1", box(0, 2 * HEIGHT - VSS_RAIL[1], width, 2 * HEIGHT - VSS_RAIL[0]), "VSS")
    label(drawing, cell, "Metal1", box(0, HEIGHT - AVDD_RAIL, width, HEIGHT), "AVDD")
    return cell


def row_schematic():
    lower, upper = row_order()
    lines = [BANNER, f"* {ROW_NAME + '.spice':21s} logic cells abutted in two rows", BANNER, "",
             "* generated by kutsize place from the table that draws the layout; do not edit", "",
             f".subckt {ROW_NAME} AVDD VSS"]
    for row, names in (("L", lower), ("U", upper)):
        for name in names:
            ports = [port if port in RAILS else f"{row}_{name[5:]}_{port}" for port in CELLS[name].ports]
            lines.append(f"X{row}_{name[5:]} {' '.join(ports)} {name}")
    lines += [f".ends {ROW_NAME}"]
    return "\n".join(lines) + "\n"
