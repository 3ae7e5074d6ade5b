# ----------------------------------------------------------------------------
# channel.py            channel router of the logic rows
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from kutsize.layout.draw import box
from kutsize.place.router import RouteError, Shape, check_connected, check_spacing

LINE_W       = 0.29     # Metal5 lines and Metal4 tracks, each enclosing a 0.19 um cut by 0.05 um
LINE_PITCH   = 0.50     # least centre distance of two Metal5 lines of different nets
TRACK_PITCH  = 0.60     # Metal4 tracks of a channel
TRACK_END    = 0.30     # track beyond its outermost line
MARGIN       = 0.60     # channel edge to its outermost track
SPINE_GAP    = 1.50     # right end of the widest row to the first spine line
SPINE_PITCH  = 0.80
CUT          = 0.19
PAD_TALL     = 0.50     # Metal4 pad of a stacked access, M4.d
SPACING      = {"Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "Via3": 0.22, "Via4": 0.22}
GRID         = 0.05
TOP, BOTTOM  = "top", "bottom"


# ============================================================================
# Pins and accesses
# ============================================================================

@dataclass(frozen=True)
class Port:
    """A port of a placed cell: its Metal3 track and the PMOS stubs on it, in the row's frame."""
    instance: str
    name: str
    net: str
    row: int
    track: db.DBox
    stubs: tuple                # x of each Metal4 stub that meets the track
    metal4: tuple               # the cell's Metal4 and Via3, which a stacked access must clear
    via3: tuple


@dataclass(frozen=True)
class Access:
    port: Port
    x: float
    y: float                    # in the row's frame
    side: int                   # +1 up, -1 down
    target: object              # channel index, TOP or BOTTOM
    stacked: bool               # Via3 and Metal4 pad on the track, else Via4 on a stub

    @property
    def net(self):
        return self.port.net


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    x: float
    y: float

    def area(self):
        return box(self.x - 1e-3, self.y - 1e-3, self.x + 1e-3, self.y + 1e-3)


def stacked_fits(port, x):
    y = port.track.center().y
    pad = box(x - LINE_W / 2, y - PAD_TALL / 2, x + LINE_W / 2, y + PAD_TALL / 2)
    cut = box(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    if x - CUT / 2 - 0.05 < port.track.left or x + CUT / 2 + 0.05 > port.track.right:
        return False
    if any(pad.enlarged(SPACING["Metal4"] - 1e-6, SPACING["Metal4"] - 1e-6).overlaps(shape)
           for shape in port.metal4):
        return False
    return not any(cut.enlarged(SPACING["Via3"] - 1e-6, SPACING["Via3"] - 1e-6).overlaps(shape)
                   for shape in port.via3)


def candidates(port):
    """Access places on a port, its own stubs first, then free places on its track."""
    y = port.track.center().y
    found = [(x, y, False) for x in port.stubs]
    steps = int((port.track.right - port.track.left) / GRID)
    for step in range(steps + 1):
        x = round(port.track.left + step * GRID, 3)
        if stacked_fits(port, x):
            found.append((x, y, True))
    return found


class Span:
    """Where a vertical Metal5 line runs, by region: ('row', r) with its y range, or ('channel', c)."""

    def __init__(self, net, x, regions):
        self.net = net
        self.x = x
        self.regions = regions

    def meets(self, other):
        if self.net == other.net or abs(self.x - other.x) >= LINE_PITCH - 1e-6:
            return False
        for region, (low, high) in self.regions.items():
            if region in other.regions:
                other_low, other_high = other.regions[region]
                if low < other_high + SPACING["Metal5"] and other_low < high + SPACING["Metal5"]:
                    return True
        return False


def span_of(port, x, y, side, target, height, rows):
    regions = {}
    if side > 0:
        regions[("row", port.row)] = (y, height)
        if target == TOP:
            for row in range(port.row + 1, rows):
                regions[("row", row)] = (0.0, height)
    else:
        regions[("row", port.row)] = (0.0, y)
        if target == BOTTOM:
            for row in range(port.row):
                regions[("row", row)] = (0.0, height)
    if target not in (TOP, BOTTOM):
        regions[("channel", target)] = (0.0, float("inf"))
    return Span(port.net, x, regions)


# ============================================================================
# Router
# ============================================================================

@dataclass
class Routed:
    accesses: list
    tracks: dict                # (channel, net): track index
    counts: list                # tracks of each channel
    spine: dict                 # net: spine x


def sides(ports, rows, edges):
    """Side and target of each port's access: a net within one row takes the channel
    above it, a net across two rows the channel between, a longer one a channel at
    each end joined by the spine. edges maps a block port to TOP or BOTTOM."""
    by_net = {}
    for port in ports:
        by_net.setdefault(port.net, []).append(port)
    wanted = []
    for net, group in by_net.items():
        used = sorted({port.row for port in group})
        if net in edges:
            edge = edges[net]
            exit_port = group[0]
            wanted.append((exit_port, 1 if edge == TOP else -1, edge))
            if len(group) == 1:
                continue
        elif len(group) == 1:
            continue
        low, high = used[0], used[-1]
        for port in group:
            if high == low:
                channel = low if low < rows - 1 else low - 1
            elif port.row == low:
                channel = low
            else:
                channel = port.row - 1
            wanted.append((port, 1 if channel == port.row else -1, channel))
    return wanted


def choose(wanted, height, rows, prefer=None):
    """An access for every wanted (port, side, target), no two lines of different nets meeting."""
    spans = []
    accesses = []
    prefer = prefer or {}
    listed = []
    for port, side, target in wanted:
        options = candidates(port)
        if prefer.get(port.name) == "right":
            options = sorted(options, key=lambda option: (option[2], -option[0]))
        listed.append((port, side, target, options))

    # the ports with the fewest places choose first
    listed.sort(key=lambda entry: len(entry[3]))
    for port, side, target, options in listed:
        for x, y, stacked in options:
            span = span_of(port, x, y, side, target, height, rows)
            if not any(span.meets(other) for other in spans):
                spans.append(span)
                accesses.append(Access(port, x, y, side, target, stacked))
                break
        else:
            raise RouteError(f"{port.instance}.{port.name} ({port.net}) has no access place clear of "
                             "the lines already placed")
    return accesses


def assign(accesses, right):
    """Tracks of every channel by the left-edge rule; nets over several channels meet at the spine."""
    channels = {}
    for access in accesses:
        if access.target not in (TOP, BOTTOM):
            channels.setdefault(access.target, {}).setdefault(access.net, []).append(access.x)
    spanned = sorted({net for nets in channels.values() for net in nets
                      if sum(net in others for others in channels.values()) > 1})
    spine = {net: right + SPINE_GAP + index * SPINE_PITCH for index, net in enumerate(spanned)}

    tracks, counts = {}, []
    for channel in range(max(channels, default=-1) + 1):
        nets = channels.get(channel, {})
        spans = []
        for net, xs in nets.items():
            xs = xs + ([spine[net]] if net in spine else [])
            spans.append((min(xs) - TRACK_END, max(xs) + TRACK_END, net))
        ends = []
        for left, right_end, net in sorted(spans):
            for index, end in enumerate(ends):
                if end + SPACING["Metal4"] < left:
                    ends[index] = right_end
                    tracks[(channel, net)] = index
                    break
            else:
                tracks[(channel, net)] = len(ends)
                ends.append(right_end)
        counts.append(len(ends))
    return tracks, counts, spine


def channel_height(count):
    return 2 * MARGIN + max(count - 1, 0) * TRACK_PITCH + LINE_W


def route(ports, rows, height, edges, right, prefer=None):
    wanted = sides(ports, rows, edges)
    accesses = choose(wanted, height, rows, prefer)
    tracks, counts, spine = assign(accesses, right)
    while len(counts) < rows - 1:
        counts.append(0)
    return Routed(accesses, tracks, counts, spine)


# ============================================================================
# Shapes
# ============================================================================

def shapes(routed, row_y, channel_y, top, bottom=0.0):
    """The router's shapes in the block's frame: row_y[r] is row r's bottom, channel_y[c]
    channel c's bottom; lines that leave the block end at top or bottom."""
    found = []
    pins = []

    def add(net, layer, shape):
        found.append(Shape(net, layer, shape))

    def track_y(channel, net):
        return channel_y[channel] + MARGIN + LINE_W / 2 + routed.tracks[(channel, net)] * TRACK_PITCH

    reach = {}
    for access in routed.accesses:
        net = access.net
        x, y = access.x, row_y[access.port.row] + access.y
        cut = box(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        if access.stacked:
            add(net, "Via3", cut)
            add(net, "Metal4", box(x - LINE_W / 2, y - PAD_TALL / 2, x + LINE_W / 2, y + PAD_TALL / 2))
        else:
            add(net, "Metal4", box(x - LINE_W / 2, y - LINE_W / 2, x + LINE_W / 2, y + LINE_W / 2))
        add(net, "Via4", cut)
        pins.append(Pin(net, "Metal4", x, y))

        if access.target == TOP:
            end = top
        elif access.target == BOTTOM:
            end = bottom
        else:
            end = track_y(access.target, net)
            add(net, "Via4", box(x - CUT / 2, end - CUT / 2, x + CUT / 2, end + CUT / 2))
            reach.setdefault((access.target, net), []).append(x)
        low, high = sorted((y, end))
        grow_low = 0 if low == bottom and access.target == BOTTOM else LINE_W / 2
        grow_high = 0 if high == top and access.target == TOP else LINE_W / 2
        add(net, "Metal5", box(x - LINE_W / 2, low - grow_low, x + LINE_W / 2, high + grow_high))

    for (channel, net), xs in reach.items():
        xs = xs + ([routed.spine[net]] if net in routed.spine else [])
        y = track_y(channel, net)
        add(net, "Metal4", box(min(xs) - TRACK_END, y - LINE_W / 2, max(xs) + TRACK_END, y + LINE_W / 2))

    for net, x in routed.spine.items():
        ys = [track_y(channel, net) for (channel, name) in reach if name == net]
        for y in ys:
            add(net, "Via4", box(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2))
        add(net, "Metal5", box(x - LINE_W / 2, min(ys) - LINE_W / 2, x + LINE_W / 2, max(ys) + LINE_W / 2))

    check_spacing(found, SPACING)
    for net in sorted({shape.net for shape in found}):
        check_connected(net, [shape for shape in found if shape.net == net],
                        [pin for pin in pins if pin.net == net])
    return found
