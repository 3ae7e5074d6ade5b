# ----------------------------------------------------------------------------
# test_place_check.py   layout check on small drawn arrays
# ----------------------------------------------------------------------------

import json

import klayout.db as db
import pytest

from kutsize.layout.draw import LAYERS
from kutsize.place import table as placement
from kutsize.place.check import CheckError, check, main
from kutsize.place.table import (COLUMNS, DUMMY, PROPERTY_CELL, PROPERTY_POSITION, ROWS, UNARY,
                                 Position, Table)

DBU = 0.001
PITCH = (2.0, 1.0)
ORIGIN = (5.0, 3.0)
CLEARANCE = 1.0
RING_WIDTH = 0.5
CENTRE = {(4, 4): "C1", (5, 5): "C1", (4, 5): "C0", (5, 4): "CREF"}


# ============================================================================
# Drawn cases
# ============================================================================

def assignment():
    """Point-symmetric pairs on the core, C1, C0 and CREF on the four central tiles."""
    core = [(row, column) for row in range(1, 9) for column in range(1, 9)]
    pairs = [(row, column) for row, column in core
             if (row, column) not in CENTRE and (row, column) < (9 - row, 9 - column)]
    names = ["C2"] * 2 + [cell for cell in UNARY for _ in range(4)]
    cells = dict(CENTRE)
    for (row, column), cell in zip(pairs, names, strict=True):
        cells[(row, column)] = cells[(9 - row, 9 - column)] = cell
    positions = [Position(row, column, cells.get((row, column), DUMMY))
                 for row in range(ROWS) for column in range(COLUMNS)]
    return placement.check(Table(PITCH, ORIGIN, positions))


def exchange(table, first, second):
    cells = {position.key: position.cell for position in table.positions}
    cells[first], cells[second] = cells[second], cells[first]
    table.positions = [Position(p.row, p.column, cells[p.key]) for p in table.positions]
    return placement.check(table)


def region(box):
    return db.Region(box.to_itype(DBU))


def tiles(table):
    x, y = table.origin
    return db.DBox(x, y, x + COLUMNS * table.pitch[0], y + ROWS * table.pitch[1])


def stand_in(layout, name, pplus):
    cell = layout.create_cell(name)
    for layer in ("Activ", "pSD"):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(pplus)
    cell.shapes(layout.layer(*LAYERS["prBoundary"])).insert(db.DBox(0, 0, *PITCH))
    return cell


def draw(table, ring=True, hole=None, gap=None):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("dac6_array")

    # the unit's small P+ frame has a hole of its own
    outer = region(db.DBox(0.2, 0.2, 1.8, 0.8))
    unit = stand_in(layout, "dac6_unit", outer - region(db.DBox(0.4, 0.4, 1.6, 0.6)))
    dummy = stand_in(layout, "dac6_dummy", outer)

    for position in table.positions:
        child = dummy if position.cell == DUMMY else unit
        corner = db.DTrans(*table.corner(position))
        instance = top.insert(db.DCellInstArray(child.cell_index(), corner))
        instance.set_property(PROPERTY_POSITION, position.key)
        instance.set_property(PROPERTY_CELL, position.cell)

    if ring:
        if hole is None:
            hole = tiles(table).enlarged(CLEARANCE, CLEARANCE)
        shape = region(hole.enlarged(RING_WIDTH, RING_WIDTH)) - region(hole)
        if gap is not None:
            shape -= region(gap)
        for layer in ("Activ", "pSD"):
            top.shapes(layout.layer(*LAYERS[layer])).insert(shape)
    return layout


def tile(layout, key):
    found = [instance for instance in layout.cell("dac6_array").each_inst()
             if instance.property(PROPERTY_POSITION) == key]
    assert len(found) == 1
    return found[0]


def write(tmp_path, layout, table):
    gds = tmp_path / "dac6_array.gds"
    layout.write(str(gds))
    table.write(tmp_path / "dac6_array.json")
    return gds, tmp_path / "dac6_array.json"


def run(tmp_path, layout, table):
    return check(*write(tmp_path, layout, table))


def kinds(failures):
    return {failure.split(":")[0] for failure in failures}


# ============================================================================
# Clean array
# ============================================================================

def test_complete_array_passes(tmp_path, capsys):
    table = assignment()
    gds, path = write(tmp_path, draw(table), table)

    assert check(gds, path) == []
    printed = capsys.readouterr().out
    assert "guard ring: closed, hole 22.000 x 12.000 um around tiles 20.000 x 10.000 um" in printed
    assert "dummies: 36 of 36" in printed
    assert "centroids: worst C3 off by 0.000 um" in printed
    assert "table: 100 of 100 positions match the GDS" in printed
    assert main(["--gds", str(gds), "--table", str(path)]) == 0


# ============================================================================
# Guard ring
# ============================================================================

def test_missing_ring_fails(tmp_path):
    table = assignment()
    gds, path = write(tmp_path, draw(table, ring=False), table)

    failures = check(gds, path)
    assert kinds(failures) == {"guard ring"}
    assert "largest Activ and pSD hole, 1.200 x 0.200 um" in failures[0]
    assert main(["--gds", str(gds), "--table", str(path)]) == 1


def test_ring_with_gap_fails(tmp_path):
    table = assignment()
    gap = db.DBox(14.0, 13.0, 14.2, 15.0)
    failures = run(tmp_path, draw(table, gap=gap), table)

    assert kinds(failures) == {"guard ring"}


def test_missing_activ_layer_fails(tmp_path):
    table = assignment()
    layout = draw(table)
    layout.delete_layer(layout.find_layer(*LAYERS["Activ"]))

    failures = run(tmp_path, layout, table)
    assert failures == ["guard ring: the GDS has no Activ layer 1/0"]


@pytest.mark.parametrize("shift, closed", ((0.0, True), (DBU, False)))
def test_ring_hole_must_hold_the_tile_box(tmp_path, shift, closed):
    table = assignment()
    box = tiles(table)
    hole = db.DBox(box.left + shift, box.bottom, box.right, box.top)

    failures = run(tmp_path, draw(table, hole=hole), table)
    assert (failures == []) == closed
    if not closed:
        assert kinds(failures) == {"guard ring"}
        assert "hole, 19.999 x 10.000 um at (5.001, 3.000) um" in failures[0]


# ============================================================================
# Dummies
# ============================================================================

def test_missing_dummy_fails(tmp_path, capsys):
    table = assignment()
    layout = draw(table)
    tile(layout, "r0c3").delete()

    failures = run(tmp_path, layout, table)
    assert "dummies: 35 of 36" in capsys.readouterr().out
    assert "dummies: ring position r0c3 has no dac6_dummy tile at (11.000, 3.000) um" in failures
    assert kinds(failures) == {"dummies", "table"}


def test_dummy_moved_one_pitch_fails(tmp_path):
    table = assignment()
    layout = draw(table)
    tile(layout, "r0c3").transform(db.DTrans(PITCH[0], 0))

    failures = run(tmp_path, layout, table)
    assert "dummies: ring position r0c3 has no dac6_dummy tile at (11.000, 3.000) um" in failures
    assert "table: r0c3 is at (13.000, 3.000) um, its corner is (11.000, 3.000) um" in failures
    assert kinds(failures) == {"dummies", "table"}


# ============================================================================
# Centroids
# ============================================================================

def test_swapped_unary_tiles_move_centroids(tmp_path):
    table = exchange(assignment(), "r1c3", "r2c3")
    failures = run(tmp_path, draw(table), table)

    assert kinds(failures) == {"centroids"}
    assert [failure.split()[1] for failure in failures] == ["C3", "C5"]
    assert all("0.125 um" in failure for failure in failures)


@pytest.mark.parametrize("first, second, worst, offset", (
    ("r8c3", "r2c2", "C3", "0.707"),
    ("r1c5", "r1c8", "C4", "1.118"),
))
def test_worst_centroid_is_the_larger_offset(tmp_path, capsys, first, second, worst, offset):
    table = assignment()
    exchange(table, first, "r4c5")
    exchange(table, second, "r5c4")

    failures = run(tmp_path, draw(table), table)
    assert f"centroids: worst {worst} off by {offset} um" in capsys.readouterr().out
    assert [failure.split()[1] for failure in failures] == ["C3", "C4"]


def test_tile_one_database_unit_off_centre_fails_centroid(tmp_path):
    table = assignment()
    layout = draw(table)
    tile(layout, "r1c3").transform(db.Trans(1, 0))

    failures = run(tmp_path, layout, table)
    assert "centroids: C3 is 0.000 um (0.125 nm) off the array centre, limit 0 database units" \
        in failures


# ============================================================================
# Agreement with the table
# ============================================================================

def test_table_with_exchanged_cells_fails(tmp_path):
    table = assignment()
    gds, path = write(tmp_path, draw(table), table)
    content = json.loads(path.read_text())
    for entry in content["positions"]:
        key = f"r{entry['row']}c{entry['column']}"
        entry["cell"] = {"r1c3": "C5", "r2c3": "C3"}.get(key, entry["cell"])
    path.write_text(json.dumps(content))

    failures = check(gds, path)
    assert failures == ["table: r1c3 holds C3 in the GDS, C5 in the table",
                        "table: r2c3 holds C5 in the GDS, C3 in the table"]


def test_tile_moved_one_database_unit_fails(tmp_path):
    table = assignment()
    layout = draw(table)
    tile(layout, "r5c4").transform(db.Trans(1, 0))

    failures = run(tmp_path, layout, table)
    assert failures == ["table: r5c4 is at (13.001, 8.000) um, its corner is (13.000, 8.000) um"]


@pytest.mark.parametrize("key, expected", (
    (PROPERTY_POSITION, "table: dac6_unit tile at (9.000, 4.000) um has no position property"),
    (PROPERTY_CELL, "table: r1c2 has no cell property"),
))
def test_missing_property_fails(tmp_path, key, expected):
    table = assignment()
    layout = draw(table)
    tile(layout, "r1c2").delete_property(key)

    failures = run(tmp_path, layout, table)
    assert expected in failures
    assert kinds(failures) == {"table"}


def test_table_off_the_database_grid_fails(tmp_path):
    table = assignment()
    gds, path = write(tmp_path, draw(table), table)
    table.pitch = (2.0005, 1.0)
    table.write(path)

    failures = check(gds, path)
    assert failures == ["table: origin (5.0, 3.0) um and pitch (2.0005, 1.0) um are off the "
                        "0.001 um grid of the GDS"]


def test_missing_top_cell_fails(tmp_path):
    table = assignment()
    layout = draw(table)
    layout.cell("dac6_array").name = "dac6_other"

    gds, path = write(tmp_path, layout, table)
    assert check(gds, path) == [f"table: GDS {gds} has no cell dac6_array"]
    assert main(["--gds", str(gds), "--table", str(path)]) == 1


# ============================================================================
# Missing and garbled inputs
# ============================================================================

def test_missing_gds_stops_the_check(tmp_path):
    table = assignment()
    table.write(tmp_path / "dac6_array.json")
    gds = tmp_path / "absent.gds"

    with pytest.raises(CheckError, match="absent.gds does not exist"):
        check(gds, tmp_path / "dac6_array.json")
    assert main(["--gds", str(gds), "--table", str(tmp_path / "dac6_array.json")]) == 2


def test_garbled_gds_stops_the_check(tmp_path):
    table = assignment()
    gds, path = write(tmp_path, draw(table), table)
    gds.write_bytes(gds.read_bytes()[:100])

    with pytest.raises(CheckError, match="is not readable"):
        check(gds, path)
    assert main(["--gds", str(gds), "--table", str(path)]) == 2


@pytest.mark.parametrize("garble, message", (
    (lambda text: text[:len(text) // 2], "is not readable JSON"),
    (lambda text: text.replace('"C9"', '"C8"', 1), "cell C8 has 9 tiles"),
))
def test_garbled_table_stops_the_check(tmp_path, garble, message):
    table = assignment()
    gds, path = write(tmp_path, draw(table), table)
    path.write_text(garble(path.read_text()))

    with pytest.raises(CheckError, match=message):
        check(gds, path)
    assert main(["--gds", str(gds), "--table", str(path)]) == 2


def test_table_with_a_string_pitch_fails(tmp_path):
    content = {"rows": 10, "columns": 10, "pitch_um": "21", "origin_um": [0, 0], "positions": []}
    path = tmp_path / "table.json"
    path.write_text(json.dumps(content))
    with pytest.raises(placement.TableError, match="not lists of numbers"):
        placement.load(path)
