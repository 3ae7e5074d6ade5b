# ----------------------------------------------------------------------------
# irdrop.py             ground rise of every unit from the drawn Metal1
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass

import numpy as np
from scipy.sparse import lil_matrix
from scipy.sparse.linalg import spsolve

from kutsize.layout import unit as tile
from kutsize.place import array
from kutsize.place.table import COLUMNS, DUMMY, ROWS, UNITS

BUDGET_LSB = 0.05       # a cell's rise against the array mean

# the chain's last head, from the kit's rppd PCell at w = 0.5 um
HEAD_PAD   = tile.SEGMENT_W - 0.04     # Metal1 across the segment
CONTACT_X  = 0.28                      # poly contact's centre beyond the body


class DropError(Exception):
    pass


def table_value(kit, pattern, what):
    """The first value of a line of Magic's extraction table of the kit, mohm turned to ohm.

    The first match is the table's default variant, the one that signoff's
    extraction reads.
    """
    path = kit.magic_extract
    match = re.search(rf"^\s*{pattern}\s+([\d.]+)\s*$", path.read_text(errors="replace"), re.M)
    if match is None:
        raise DropError(f"no {what} in {path}")
    return float(match.group(1)) / 1000


def sheet_resistance(kit):
    """Metal1 ohm per square."""
    return table_value(kit, r"resist\s+\(allm1\)/metal1", "Metal1 resistance")


def cut_resistance(kit, kind="pc"):
    """Ohm of one contact cut, poly (pc) or diffusion (alldiffcont)."""
    return table_value(kit, rf"contact\s+{kind}", f"{kind} contact resistance")


# ============================================================================
# Metal1 network
# ============================================================================

@dataclass
class Wire:
    vertical: bool
    at: float           # x of a vertical wire, y of a horizontal one
    start: float
    stop: float
    width: float


def wires(table):
    """Row rails with their bridges, side straps with theirs, and the ring, as centre lines."""
    inner, outer = array.ring_boxes(table)
    ring = inner.enlarged(array.GUARD_W / 2, array.GUARD_W / 2)
    ring_width = array.GUARD_W - 2 * array.GUARD_M1
    width, height = table.pitch
    x0, y0 = table.origin
    found = [Wire(False, ring.bottom, ring.left, ring.right, ring_width),
             Wire(False, ring.top, ring.left, ring.right, ring_width),
             Wire(True, ring.left, ring.bottom, ring.top, ring_width),
             Wire(True, ring.right, ring.bottom, ring.top, ring_width)]
    rail = tile.RAIL[1] - tile.RAIL[0]
    for row in range(ROWS):
        found.append(Wire(False, y0 + row * height + sum(tile.RAIL) / 2, ring.left, ring.right, rail))
    strap = tile.STRAP[1] - tile.STRAP[0]
    for column in range(COLUMNS):
        left = x0 + column * width + sum(tile.STRAP) / 2
        for x in (left, left + width - sum(tile.STRAP)):
            found.append(Wire(True, x, ring.bottom, ring.top, strap))
    return found


def entry_y(segments):
    """Height in the tile where the chain's last segment meets its strap."""
    return tile.SEGMENT_Y + 0.2 + segments * tile.SEGMENT_PITCH + tile.SEGMENT_W / 2


def chain_end(width, segments, length):
    """x in the tile of the strap that the chain ends on, and of the end's poly contact."""
    if segments % 2 == 0:
        return width - sum(tile.STRAP) / 2, (width + length) / 2 + CONTACT_X
    return sum(tile.STRAP) / 2, (width - length) / 2 - CONTACT_X


def bar_resistance(width, segments, length, sheet):
    """Ohm of the head's Metal1 from the chain end's poly contact to the middle of its strap."""
    strap_x, contact_x = chain_end(width, segments, length)
    return sheet * abs(strap_x - contact_x) / HEAD_PAD


def network(table, segments, length, sheet):
    """Edges of the Metal1 network, its node count, each active tile's contact node and the reference.

    Each chain end joins its strap through the head's Metal1 bar, from the
    poly contact to the strap's middle.
    """
    layout = wires(table)
    width, height = table.pitch
    x0, y0 = table.origin
    strap_x, contact_x = chain_end(width, segments, length)
    points = [set() for _ in layout]
    for i, first in enumerate(layout):
        for j, second in enumerate(layout):
            if first.vertical and not second.vertical and second.start <= first.at <= second.stop \
                    and first.start <= second.at <= first.stop:
                points[i].add(second.at)
                points[j].add(first.at)
        points[i].update((first.start, first.stop))

    # the VSS pin at the middle of the ring's bottom side is the reference
    _, outer = array.ring_boxes(table)
    middle = (outer.left + outer.right) / 2
    points[0].add(middle)

    entries = {}
    for position in table.positions:
        if position.cell == DUMMY:
            continue
        x = x0 + position.column * width + strap_x
        y = y0 + position.row * height + entry_y(segments)
        index = next(k for k, wire in enumerate(layout) if wire.vertical and abs(wire.at - x) < 1e-6)
        points[index].add(y)
        entries[position.key] = (index, y, x0 + position.column * width + contact_x)

    nodes = {}

    def node(index, along):
        wire = layout[index]
        key = (round(wire.at, 6), round(along, 6)) if wire.vertical else (round(along, 6), round(wire.at, 6))
        return nodes.setdefault(key, len(nodes))

    edges = []
    for index, wire in enumerate(layout):
        stops = sorted(points[index])
        for low, high in zip(stops, stops[1:]):
            if high - low > 1e-9:
                edges.append((node(index, low), node(index, high), sheet * (high - low) / wire.width))
    reference = node(0, middle)

    contacts = {}
    bar = bar_resistance(width, segments, length, sheet)
    for key, (index, y, x) in entries.items():
        contacts[key] = nodes.setdefault((round(x, 6), round(y, 6)), len(nodes))
        edges.append((node(index, y), contacts[key], bar))

    return edges, len(nodes), contacts, reference


def conductance(edges, count):
    matrix = lil_matrix((count, count))
    for a, b, resistance in edges:
        value = 1 / resistance
        matrix[a, a] += value
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value
    return matrix


def rises(table, segments, length, current, sheet):
    """Metal1 rise at every active tile's chain-end contact, in V, by position key."""
    edges, count, entries, reference = network(table, segments, length, sheet)
    matrix = conductance(edges, count)
    injection = np.zeros(matrix.shape[0])
    for key, index in entries.items():
        injection[index] += current
    keep = [k for k in range(matrix.shape[0]) if k != reference]
    reduced = matrix.tocsr()[keep][:, keep]
    solved = spsolve(reduced.tocsc(), injection[keep])
    voltage = np.zeros(matrix.shape[0])
    voltage[keep] = solved
    if not np.all(np.isfinite(voltage)):
        raise DropError("the Metal1 network has a floating part")
    return {key: float(voltage[index]) for key, index in entries.items()}, len(edges)


# ============================================================================
# Report
# ============================================================================

def report(table, segments, length, current, swing, sheet, contact):
    tiles, resistors = rises(table, segments, length, current, sheet)
    found = summarize(table, tiles, swing, current * contact)
    found.update(resistors=resistors, sheet_ohm=sheet, contact_ohm=contact, current_a=current)
    return found


def summarize(table, tiles, swing, contact_v=0.0):
    """Each cell's mean rise, its difference from the array mean, and that in LSB.

    tiles holds the Metal1 rise at each chain end, and the rise at the
    resistor bottom adds contact_v, the drop across the poly contact, which is
    the same in every tile. A unit's current moves by the rise over
    swing = I R + VT, so a cell of n units moves by n times that relative
    change, in LSB.
    """
    weighted = [table.cell_positions(cell) for cell in UNITS if cell != "CREF"]
    mean = float(np.mean([tiles[p.key] for group in weighted for p in group]))
    cells = {}
    for cell, units in UNITS.items():
        values = [tiles[p.key] for p in table.cell_positions(cell)]
        metal = float(np.mean(values))
        lsb = units * (metal - mean) / swing
        cells[cell] = {"rise_v": metal + contact_v, "metal_v": metal, "difference_v": metal - mean,
                       "difference_lsb": lsb, "passes": cell == "CREF" or abs(lsb) <= BUDGET_LSB}
    return {"mean_v": mean + contact_v, "largest_v": max(tiles.values()) + contact_v, "contact_v": contact_v,
            "swing_v": swing, "budget_lsb": BUDGET_LSB, "cells": cells, "tiles": tiles}


def lines(found):
    """The printed table of the report, a row per cell."""
    text = [f"Ground rise at full scale, {found['current_a'] * 1e6:.2f} uA a unit, Metal1 at "
            f"{found['sheet_ohm'] * 1e3:.0f} mohm/sq, poly contact {found['contact_ohm']:.1f} ohm, "
            f"VSS pin at the ring's bottom middle",
            f"  {'Cell':5s} {'Metal1':>9s} {'Resistor':>9s} {'Off mean':>10s} {'Off mean':>11s}",
            f"  {'':5s} {'mV':>9s} {'mV':>9s} {'mV':>10s} {'LSB':>11s}"]
    for cell, entry in found["cells"].items():
        mark = "" if entry["passes"] else "  over budget"
        text.append(f"  {cell:5s} {entry['metal_v'] * 1e3:9.3f} {entry['rise_v'] * 1e3:9.3f} "
                    f"{entry['difference_v'] * 1e3:+10.4f} {entry['difference_lsb']:+11.5f}{mark}")
    text.append(f"  array mean {found['mean_v'] * 1e3:.3f} mV, largest tile {found['largest_v'] * 1e3:.3f} mV "
                f"at the resistor bottom, {found['contact_v'] * 1e3:.3f} mV of it across the contact, "
                f"budget {found['budget_lsb']} LSB a cell against the mean, {found['resistors']} resistors")
    return "\n".join(text)
