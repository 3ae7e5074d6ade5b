# ----------------------------------------------------------------------------
# table.py              placement table of the dac6 array
# ----------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from kutsize.files import read_json

# binary cells C0 to C2 carry bits 0 to 2, unary cells C3 to C9 follow the
# decoder's order, CREF is the reference unit and DUMMY a ring tile
UNITS = {"C0": 1, "C1": 2, "C2": 4, **{f"C{k}": 8 for k in range(3, 10)}, "CREF": 1}
UNARY = tuple(f"C{k}" for k in range(3, 10))
BINARY = ("C2", "C1", "C0")
DUMMY = "DUMMY"
ROWS = COLUMNS = 10
RING = 1

# GDS property keys on every tile instance of the array's top cell
PROPERTY_POSITION = 1
PROPERTY_CELL = 2


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Position:
    row: int
    column: int
    cell: str

    @property
    def in_ring(self):
        return self.row < RING or self.column < RING or self.row >= ROWS - RING \
            or self.column >= COLUMNS - RING

    @property
    def key(self):
        return f"r{self.row}c{self.column}"


@dataclass
class Table:
    pitch: tuple                        # tile width and height, um
    origin: tuple = (0.0, 0.0)          # lower-left corner of position (0, 0), um
    positions: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)

    @property
    def centre(self):
        return (self.origin[0] + COLUMNS * self.pitch[0] / 2,
                self.origin[1] + ROWS * self.pitch[1] / 2)

    def corner(self, position):
        return (self.origin[0] + position.column * self.pitch[0],
                self.origin[1] + position.row * self.pitch[1])

    def tile_centre(self, position):
        x, y = self.corner(position)
        return x + self.pitch[0] / 2, y + self.pitch[1] / 2

    def cell_positions(self, cell):
        return [p for p in self.positions if p.cell == cell]

    def record(self):
        return {"rows": ROWS, "columns": COLUMNS, "pitch_um": list(self.pitch),
                "origin_um": list(self.origin), "centre_um": list(self.centre),
                "positions": [{"row": p.row, "column": p.column, "cell": p.cell}
                              for p in self.positions],
                "figures": self.figures}

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.record(), indent=1) + "\n")


def check(table):
    """Every position once, every ring position a dummy, every cell its unit count."""
    seen = {}
    for position in table.positions:
        if not (0 <= position.row < ROWS and 0 <= position.column < COLUMNS):
            raise TableError(f"position {position.key} lies outside the {ROWS} x {COLUMNS} array")
        if position.key in seen:
            raise TableError(f"position {position.key} is given twice")
        seen[position.key] = position
        if position.cell not in UNITS and position.cell != DUMMY:
            raise TableError(f"position {position.key} holds unknown cell '{position.cell}'")
        if position.in_ring != (position.cell == DUMMY):
            raise TableError(f"position {position.key} holds {position.cell}, but the ring holds "
                             "dummies and the core holds none")
    if len(seen) != ROWS * COLUMNS:
        raise TableError(f"the table gives {len(seen)} of {ROWS * COLUMNS} positions")
    for cell, units in UNITS.items():
        count = len(table.cell_positions(cell))
        if count != units:
            raise TableError(f"cell {cell} has {count} tiles, not {units}")
    return table


def load(path):
    path = Path(path)
    content = read_json(path, TableError, "placement table")
    try:
        if (content["rows"], content["columns"]) != (ROWS, COLUMNS):
            raise TableError(f"placement table {path} is not {ROWS} x {COLUMNS}")
        pitch, origin = content["pitch_um"], content["origin_um"]
        if not all(isinstance(pair, list) and all(isinstance(v, (int, float)) and not isinstance(v, bool)
                                                  for v in pair) for pair in (pitch, origin)):
            raise TableError(f"placement table {path} gives pitch and origin that are not lists of numbers")
        pitch, origin = tuple(float(v) for v in pitch), tuple(float(v) for v in origin)
        positions = [Position(int(p["row"]), int(p["column"]), str(p["cell"]))
                     for p in content["positions"]]
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"placement table {path} lacks or garbles {error}") from None
    if len(pitch) != 2 or len(origin) != 2 or not all(math.isfinite(v) for v in pitch + origin) \
            or min(pitch) <= 0:
        raise TableError(f"placement table {path} has no usable pitch and origin")
    return check(Table(pitch, origin, positions, content.get("figures", {})))
