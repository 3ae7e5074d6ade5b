# ----------------------------------------------------------------------------
# pattern.py            common-centroid and row-by-row array assignments
# ----------------------------------------------------------------------------

from functools import lru_cache

import numpy as np

from kutsize.cell import linearity
from kutsize.place.table import (BINARY, COLUMNS, DUMMY, RING, ROWS, UNARY, UNITS,
                                 Position, Table, check)

UNARY_BITS = 3
BINARY_BITS = 3
ORDER = UNARY + BINARY              # cells in the column order of linearity.transfer
REFERENCE = "CREF"
CORE = ROWS - 2 * RING              # tiles along one side of the core
CORNER = (CORE - 1) / (2 * CORE)    # corner tile centre from the centre, in core sides
GROUPS = UNARY + ("C2",)            # cells made of point-symmetric pairs

# C1 on the rising diagonal of the four central positions, C0 below right of
# the centre, CREF above left. Mirroring about a centre line or turning by
# 180 degrees maps every other choice onto this one and keeps each worst INL,
# because the gradients are taken over all angles.
CENTRE = {(ROWS // 2 - 1, COLUMNS // 2 - 1): "C1", (ROWS // 2, COLUMNS // 2): "C1",
          (ROWS // 2 - 1, COLUMNS // 2): "C0", (ROWS // 2, COLUMNS // 2 - 1): REFERENCE}

LINEAR = 0.01                       # across one side of the core
BOWL = 0.01                         # at the core's corner tiles against the centre
SADDLE = 0.01                       # at the core's corner tiles, breaks ties only
LINEAR_STEP = 1                      # degrees
SADDLE_STEP = 5                     # degrees

SEED = 7
MOVES = 20000
REORDER = 0.2                       # share of moves that swap two unary cells
TEMPERATURE = 1e-3                  # LSB of saddle INL at the first move
DECIMALS = 12                       # LSB digits that the search compares


# ============================================================================
# Gradients and their INL
# ============================================================================

def linear(angle):
    """Tile error of a linear gradient rising towards angle (degrees, scalar or array)."""
    radians = np.radians(np.atleast_1d(np.asarray(angle, dtype=float)))[:, None]
    return lambda u, v: LINEAR * (u * np.cos(radians) + v * np.sin(radians))


def bowl(u, v):
    """Tile error of a quadratic bowl, zero at the centre."""
    return np.atleast_2d(BOWL * (u ** 2 + v ** 2) / (2 * CORNER ** 2))


def saddle(angle):
    """Tile error of a quadratic saddle whose rising axis lies at angle (degrees)."""
    doubled = np.radians(2 * np.atleast_1d(np.asarray(angle, dtype=float)))[:, None]
    return lambda u, v: SADDLE * ((u ** 2 - v ** 2) * np.cos(doubled)
                                  + 2 * u * v * np.sin(doubled)) / (2 * CORNER ** 2)


def _offsets(rows, columns):
    # The gradients are scaled to the core's sides, so pitch and origin drop out.
    u = (np.asarray(columns, dtype=float) + 0.5 - COLUMNS / 2) / CORE
    v = (np.asarray(rows, dtype=float) + 0.5 - ROWS / 2) / CORE
    return u, v


def _currents(errors, cells):
    """Cell currents in units for every row of tile errors, cells as indices into ORDER."""
    membership = np.asarray(cells) == np.arange(len(ORDER))[:, None]
    return (1 + errors) @ membership.T.astype(float)


def _inl(errors, cells):
    outputs = linearity.transfer(_currents(errors, cells), UNARY_BITS, BINARY_BITS)
    return linearity.inl_dnl(outputs)[0]


def _switched(table):
    # The reference unit's error moves every unit alike, so only the switched
    # cells enter the INL and CREF is left out with the dummies.
    tiles = [p for p in table.positions if p.cell in ORDER]
    u, v = _offsets([p.row for p in tiles], [p.column for p in tiles])
    return u, v, [ORDER.index(p.cell) for p in tiles]


def cell_currents(table, error):
    """Current of every switched cell in ORDER, in units, one row per gradient."""
    u, v, cells = _switched(table)
    return _currents(error(u, v), cells)


def inl(table, error):
    """Endpoint INL in LSB, one value per gradient."""
    u, v, cells = _switched(table)
    return _inl(error(u, v), cells)


def _worst(values, angles):
    index = int(np.argmax(values))
    return float(values[index]), int(angles[index])


def gradient_inl(table):
    """Worst INL of the table under a linear gradient, a bowl and a saddle, in LSB."""
    linear_angles = np.arange(0, 360, LINEAR_STEP)
    saddle_angles = np.arange(0, 180, SADDLE_STEP)
    linear_lsb, linear_angle = _worst(inl(table, linear(linear_angles)), linear_angles)
    saddle_lsb, saddle_angle = _worst(inl(table, saddle(saddle_angles)), saddle_angles)
    return {"linear_lsb": linear_lsb, "linear_angle_deg": linear_angle,
            "bowl_lsb": float(inl(table, bowl)[0]),
            "saddle_lsb": saddle_lsb, "saddle_angle_deg": saddle_angle}


def _conditions():
    return {"linear_percent_per_core_side": 100 * LINEAR,
            "bowl_percent_at_core_corners": 100 * BOWL,
            "saddle_percent_at_core_corners": 100 * SADDLE,
            "linear_step_deg": LINEAR_STEP, "saddle_step_deg": SADDLE_STEP}


# ============================================================================
# Assignments
# ============================================================================

def _table(pitch, origin, cells):
    positions = [Position(r, c, cells.get((r, c), DUMMY))
                 for r in range(ROWS) for c in range(COLUMNS)]
    return check(Table(tuple(float(v) for v in pitch), tuple(float(v) for v in origin),
                       positions))


def _core():
    return [(r, c) for r in range(RING, ROWS - RING) for c in range(RING, COLUMNS - RING)]


def row_by_row(pitch, origin=(0.0, 0.0)):
    """Core positions in reading order from row 1, filled C3 to C9, C2, C1, C0, CREF."""
    names = [cell for cell in UNARY + BINARY + (REFERENCE,) for _ in range(UNITS[cell])]
    table = _table(pitch, origin, dict(zip(_core(), names)))
    table.figures = {"pattern": "row_by_row", "gradients": _conditions(),
                     "gradient_inl": {"row_by_row": gradient_inl(table)}}
    return table


def _pairs():
    """Point-symmetric pairs of the core outside its four central positions."""
    return [((r, c), (ROWS - 1 - r, COLUMNS - 1 - c)) for r, c in _core()
            if r < ROWS // 2 and (r, c) not in CENTRE]


def search(seed=SEED, moves=MOVES):
    """Cell of every core position of the best symmetric assignment found, and its key.

    The key is the larger of the worst linear and bowl INL, then the smaller
    of the two, then the worst saddle INL. A walk from a random deal swaps
    two pairs or the pair sets of two unary cells at each move. It keeps a
    move that leaves the first two keys no worse and the saddle no worse, or
    worse by a chance that shrinks as the temperature falls to zero.
    """
    # tile errors
    pairs = _pairs()
    tiles = list(CENTRE) + [tile for pair in pairs for tile in pair]
    u, v = _offsets(*zip(*tiles))
    linear_errors = linear(np.arange(0, 360, LINEAR_STEP))(u, v)
    errors = np.vstack([bowl(u, v), saddle(np.arange(0, 180, SADDLE_STEP))(u, v)])

    # central cells and pair slots
    centre = [ORDER.index(cell) if cell in ORDER else -1 for cell in CENTRE.values()]
    slots = np.repeat([ORDER.index(g) for g in GROUPS], [UNITS[g] // 2 for g in GROUPS])

    # Point-symmetric pairs carry no linear error, so the linear INL follows
    # from the central positions and is the same for every candidate.
    linear_lsb = _inl(linear_errors, centre + list(np.repeat(slots, 2))).max()

    def key(owners):
        values = _inl(errors, centre + list(np.repeat(owners, 2)))
        bowl_lsb, saddle_lsb = values[0], values[1:].max()
        return tuple(round(float(value), DECIMALS) for value in
                     (max(linear_lsb, bowl_lsb), min(linear_lsb, bowl_lsb), saddle_lsb))

    # moves drawn ahead
    rng = np.random.default_rng(seed)
    owners = rng.permutation(slots)
    reorders = rng.random(moves) < REORDER
    pair_draws = rng.integers(0, len(pairs), size=(moves, 2))
    unary_draws = rng.integers(0, len(UNARY), size=(moves, 2))

    # walk
    current = key(owners)
    best = (owners.copy(), current)
    for move in range(moves):
        previous = owners.copy()
        if reorders[move]:
            a, b = unary_draws[move]
            owners[previous == a], owners[previous == b] = b, a
        else:
            i, j = pair_draws[move]
            owners[i], owners[j] = previous[j], previous[i]
        if np.array_equal(owners, previous):
            continue

        candidate = key(owners)
        temperature = TEMPERATURE * (1 - move / moves)
        if candidate[:2] < current[:2] or candidate[:2] == current[:2] and (
                candidate[2] <= current[2]
                or rng.random() < np.exp((current[2] - candidate[2]) / temperature)):
            current = candidate
            if current < best[1]:
                best = (owners.copy(), current)
        else:
            owners = previous

    # best deal by position
    cells = dict(CENTRE)
    for (first, second), owner in zip(pairs, best[0]):
        cells[first] = cells[second] = ORDER[owner]
    return cells, best[1]


@lru_cache(maxsize=1)
def _chosen():
    return search()


def cc2d(pitch, origin=(0.0, 0.0)):
    """Common-centroid assignment: unary cells and C2 in point-symmetric pairs."""
    cells, key = _chosen()
    table = _table(pitch, origin, cells)
    table.figures = {"pattern": "cc2d", "gradients": _conditions(),
                     "gradient_inl": {"cc2d": gradient_inl(table),
                                      "row_by_row": gradient_inl(row_by_row(pitch, origin))},
                     "search": {"seed": SEED, "moves": MOVES, "key_lsb": list(key),
                                "key_terms": ["larger of linear and bowl", "smaller of linear and bowl",
                                              "saddle"]}}
    return table


# ============================================================================
# Map
# ============================================================================

def table_map(table):
    """The array as text, row 9 on top, dummies as '..'."""
    names = {(p.row, p.column): ".." if p.cell == DUMMY else p.cell for p in table.positions}
    lines = [f"{r:>2} " + "".join(f"{names.get((r, c), ''):>5}" for c in range(COLUMNS))
             for r in reversed(range(ROWS))]
    lines.append("   " + "".join(f"{c:>5}" for c in range(COLUMNS)))
    return "\n".join(lines)
