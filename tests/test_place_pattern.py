# ----------------------------------------------------------------------------
# test_place_pattern.py cc2d and row-by-row assignments, gradient INL
# ----------------------------------------------------------------------------

import json
import math
import time

import numpy as np
import pytest

from kutsize.place import pattern
from kutsize.place.table import DUMMY, UNARY, UNITS, Position, Table, TableError, check

PITCH = (13.8, 13.7)
ORIGIN = (4.0, -2.5)
CENTRAL = {(4, 4), (4, 5), (5, 4), (5, 5)}

# C0 alone on a corner tile: 3.5 tiles from the centre along x and y, or
# 0.4375 of a core side, so a 1% gradient gives it at most this error
CORNER_ERROR = 0.01 * 0.4375 * math.sqrt(2)


@pytest.fixture(scope="module")
def chosen():
    started = time.perf_counter()
    table = pattern.cc2d(PITCH, ORIGIN)
    print(f"\ncc2d with its search: {time.perf_counter() - started:.1f} s")
    print(pattern.table_map(table))
    return table


@pytest.fixture(scope="module")
def plain():
    return pattern.row_by_row(PITCH, ORIGIN)


def cells_of(table):
    return {(p.row, p.column): p.cell for p in table.positions}


def table_of(cells, pitch=PITCH, origin=ORIGIN):
    return Table(pitch, origin, [Position(r, c, cells.get((r, c), DUMMY))
                                 for r in range(10) for c in range(10)])


def changed(table, changes):
    return table_of(cells_of(table) | changes, table.pitch, table.origin)


def naive():
    """Lower-half pairs in reading order dealt to C3 to C9, then C2, centre as cc2d."""
    lower = [(r, c) for r in range(1, 5) for c in range(1, 9) if (r, c) not in CENTRAL]
    names = [cell for cell in UNARY + ("C2",) for _ in range(UNITS[cell] // 2)]
    cells = dict(pattern.CENTRE)
    for (r, c), cell in zip(lower, names):
        cells[(r, c)] = cells[(9 - r, 9 - c)] = cell
    return check(table_of(cells))


def corner_c0(table, corner):
    """C0 and CREF moved onto the pair at corner, that pair's cell onto theirs."""
    r, c = corner
    mirror = (9 - r, 9 - c)
    owner = cells_of(table)[corner]
    freed = {place: owner for place, cell in pattern.CENTRE.items() if cell != "C1"}
    return check(changed(table, {corner: "C0", mirror: "CREF", **freed}))


# ============================================================================
# Shape of cc2d
# ============================================================================

def test_cc2d_passes_the_table_check(chosen):
    assert check(chosen) is chosen
    assert all(p.cell == DUMMY for p in chosen.positions if p.in_ring)
    assert sum(p.in_ring for p in chosen.positions) == 36


def test_cc2d_centroids_lie_on_the_centre(chosen):
    for cell in UNARY + ("C2",):
        centres = [chosen.tile_centre(p) for p in chosen.cell_positions(cell)]
        assert np.mean(centres, axis=0) == pytest.approx(chosen.centre, abs=1e-9), cell


def test_cc2d_puts_c1_c0_and_cref_on_the_central_positions(chosen):
    places = {cell: {(p.row, p.column) for p in chosen.cell_positions(cell)}
              for cell in ("C1", "C0", "CREF")}
    assert set().union(*places.values()) == CENTRAL

    (r1, c1), (r2, c2) = places["C1"]
    assert r1 != r2 and c1 != c2


# ============================================================================
# Linear gradient
# ============================================================================

def test_linear_gradient_cancels_in_a_symmetric_cell(chosen):
    tiles = [(p.row, p.column) for p in chosen.cell_positions("C2")]
    assert sorted(tiles) == sorted((9 - r, 9 - c) for r, c in tiles)

    # by hand at 37 degrees, offsets in tiles from the centre at (5, 5)
    angle = math.radians(37)
    errors = [0.01 * ((c + 0.5 - 5) * math.cos(angle) + (r + 0.5 - 5) * math.sin(angle)) / 8
              for r, c in tiles]
    assert sum(1 + e for e in errors) == pytest.approx(4, abs=1e-12)
    assert pattern.cell_currents(chosen, pattern.linear(37))[0, pattern.ORDER.index("C2")] \
        == pytest.approx(4, abs=1e-12)

    currents = pattern.cell_currents(chosen, pattern.linear(np.arange(0, 360, 5)))
    for cell in UNARY + ("C2", "C1"):
        assert np.allclose(currents[:, pattern.ORDER.index(cell)], UNITS[cell], rtol=0, atol=1e-12)


def test_cc2d_linear_inl_comes_from_c0_alone(chosen, plain):
    # C1 on a diagonal is point-symmetric too, so only C0 at (4, 5) is left.
    # Its error e is worst at 135 degrees and the INL is 62 |e| / (63 + e).
    error = -0.01 * math.sqrt(2) / 16
    ours = pattern.gradient_inl(chosen)
    theirs = pattern.gradient_inl(plain)
    print(f"\nlinear INL: cc2d {ours['linear_lsb']:.5f} LSB at {ours['linear_angle_deg']} deg, "
          f"row_by_row {theirs['linear_lsb']:.5f} LSB at {theirs['linear_angle_deg']} deg")

    assert ours["linear_lsb"] == pytest.approx(-62 * error / (63 + error), rel=1e-9)
    assert ours["linear_angle_deg"] == 135
    assert ours["linear_lsb"] < theirs["linear_lsb"] / 50


# ============================================================================
# Bowl
# ============================================================================

def test_cc2d_bowl_inl_is_no_worse_than_the_plain_patterns(chosen, plain):
    bowls = {"cc2d": pattern.gradient_inl(chosen)["bowl_lsb"],
             "row_by_row": pattern.gradient_inl(plain)["bowl_lsb"],
             "naive symmetric": pattern.gradient_inl(naive())["bowl_lsb"]}
    print("\nbowl INL: " + ", ".join(f"{name} {value:.5f} LSB" for name, value in bowls.items()))

    assert bowls["cc2d"] <= bowls["row_by_row"]
    assert bowls["cc2d"] <= bowls["naive symmetric"]


def test_cc2d_bowl_inl_sits_at_the_floor_of_code_3(chosen):
    # The core's 64 tiles sum to 672 tile^2 of squared distance, CREF takes
    # 0.5 of it, and the bowl is 0.01 / 24.5 per tile^2. Code 3 switches C0
    # and C1, which sit at the centre, so no assignment can do better there.
    per_tile = 0.01 * 0.5 / 24.5
    lsb = (63 + 0.01 * (672 - 0.5) / 24.5) / 63
    floor = 3 - 3 * (1 + per_tile) / lsb
    assert pattern.gradient_inl(chosen)["bowl_lsb"] == pytest.approx(floor, rel=1e-9)


# ============================================================================
# Gradient INL against hand sums
# ============================================================================

def test_gradient_inl_of_c0_on_a_corner(chosen):
    moved = corner_c0(chosen, (1, 1))
    assert pattern.cell_currents(moved, pattern.bowl)[0, pattern.ORDER.index("C0")] \
        == pytest.approx(1.01, abs=1e-12)

    error = -0.01 * 0.4375
    assert pattern.inl(moved, pattern.linear(0))[0] == pytest.approx(-62 * error / (63 + error),
                                                                      rel=1e-9)


@pytest.mark.parametrize("corner, worst, other", [((1, 1), 45, 225), ((8, 8), 225, 45)])
def test_gradient_inl_picks_the_worst_angle(chosen, corner, worst, other):
    moved = corner_c0(chosen, corner)
    low, high = pattern.inl(moved, pattern.linear([other, worst]))
    assert low == pytest.approx(62 * CORNER_ERROR / (63 + CORNER_ERROR), rel=1e-9)
    assert high == pytest.approx(62 * CORNER_ERROR / (63 - CORNER_ERROR), rel=1e-9)

    figures = pattern.gradient_inl(moved)
    assert figures["linear_angle_deg"] == worst
    assert figures["linear_lsb"] == pytest.approx(high, rel=1e-12)


# ============================================================================
# Search, figures and map
# ============================================================================

def test_search_repeats(chosen):
    started = time.perf_counter()
    cells, key = pattern.search()
    print(f"\nsearch: {time.perf_counter() - started:.1f} s, key {key} LSB")

    assert cells == {place: cell for place, cell in cells_of(chosen).items() if cell != DUMMY}
    assert pattern.cc2d(PITCH, ORIGIN) == chosen


def test_figures_carry_both_patterns(chosen, plain):
    figures = json.loads(json.dumps(chosen.record()))["figures"]
    assert figures["gradient_inl"]["cc2d"] == pattern.gradient_inl(chosen)
    assert figures["gradient_inl"]["row_by_row"] == pattern.gradient_inl(plain)
    assert set(figures["gradient_inl"]["cc2d"]) == {"linear_lsb", "linear_angle_deg", "bowl_lsb",
                                                    "saddle_lsb", "saddle_angle_deg"}


def test_map_puts_row_9_on_top(plain):
    lines = pattern.table_map(plain).splitlines()
    print("\n" + "\n".join(lines))

    assert len(lines) == 11
    assert lines[0].split() == ["9"] + [".."] * 10
    assert lines[8].split() == ["1", ".."] + ["C3"] * 8 + [".."]
    assert lines[1].split() == ["8", ".."] + ["C2"] * 4 + ["C1"] * 2 + ["C0", "CREF", ".."]


# ============================================================================
# Table check
# ============================================================================

def test_check_rejects_a_live_ring_position(plain):
    with pytest.raises(TableError, match="r0c0 holds C3"):
        check(changed(plain, {(0, 0): "C3"}))


def test_check_rejects_a_wrong_unit_count(plain):
    with pytest.raises(TableError, match="C3 has 7 tiles"):
        check(changed(plain, {(1, 1): "C4"}))


def test_check_rejects_a_duplicated_position(plain):
    duplicate = Table(plain.pitch, plain.origin, plain.positions + [Position(1, 1, "C3")])
    with pytest.raises(TableError, match="r1c1 is given twice"):
        check(duplicate)
