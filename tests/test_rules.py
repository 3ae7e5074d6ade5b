# ----------------------------------------------------------------------------
# test_rules.py         LU.b and wide-metal spacing on small drawn cases
# ----------------------------------------------------------------------------

import math

import klayout.db as db
import pytest

from kutsize.rules import LAYERS, RuleError, least, main, measure

DBU = 0.001


# ============================================================================
# Drawn cases
# ============================================================================

def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    layout.create_cell("top")
    return layout


def draw(layout, layer, x1, y1, x2, y2):
    layout.top_cell().shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def tie(layout, x1, y1, x2, y2, contacted=True):
    draw(layout, "Activ", x1, y1, x2, y2)
    draw(layout, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    if contacted:
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        draw(layout, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def nplus(layout, x1, y1, x2, y2):
    draw(layout, "Activ", x1, y1, x2, y2)
    draw(layout, "nSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)


def lines(layer, width, space, run, neighbour=0.2):
    """A wide line and a neighbour above it, sharing a run from x = 1."""
    layout = new_layout()
    draw(layout, layer, 0, 0, run + 2, width)
    draw(layout, layer, 1, width + space, 1 + run, width + space + neighbour)
    return layout


def write(tmp_path, layout, name="case.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def measured(tmp_path, layout, rule):
    return {result.rule: result for result in measure(write(tmp_path, layout))}[rule]


# ============================================================================
# LU.b
# ============================================================================

@pytest.mark.parametrize("left, distance", [(20.6, 19.9), (20.8, 20.1)])
def test_nplus_near_the_limit(tmp_path, left, distance):
    layout = new_layout()
    tie(layout, 0, 0, 1, 1)
    nplus(layout, left, 0, left + 0.3, 0.3)

    result = measured(tmp_path, layout, "LU.b")
    assert result.figure == pytest.approx(distance, abs=DBU)
    assert result.at[0] == pytest.approx(left + 0.3, abs=DBU)
    assert result.fails == (distance > 20)


@pytest.mark.parametrize("right, distance", [(40.8, 19.9), (41.2, 20.1)])
def test_nplus_farthest_midway_between_two_ties(tmp_path, right, distance):
    layout = new_layout()
    tie(layout, 0, 0, 1, 1)
    tie(layout, right, 0, right + 1, 1)
    nplus(layout, 1.5, 0, right - 0.5, 0.3)

    result = measured(tmp_path, layout, "LU.b")
    assert result.figure == pytest.approx(distance, abs=0.004)
    assert result.at[0] == pytest.approx((right + 1) / 2, abs=0.01)
    assert result.fails == (distance > 20)


def test_nplus_inside_nwell_is_not_counted(tmp_path):
    layout = new_layout()
    tie(layout, 0, 0, 1, 1)
    nplus(layout, 1.5, 0, 1.8, 0.3)
    nplus(layout, 40, 0, 41, 1)
    draw(layout, "NWell", 39, -1, 42, 2)

    result = measured(tmp_path, layout, "LU.b")
    assert result.figure == pytest.approx(0.8, abs=DBU)
    assert not result.fails


def test_only_nplus_inside_nwell_is_not_applicable(tmp_path):
    layout = new_layout()
    tie(layout, 0, 0, 1, 1)
    nplus(layout, 40, 0, 41, 1)
    draw(layout, "NWell", 39, -1, 42, 2)

    result = measured(tmp_path, layout, "LU.b")
    assert not result.applies
    assert "no N+ Activ" in result.reason


@pytest.mark.parametrize("pplus", ["none", "uncontacted"])
def test_nplus_without_a_tie_fails(tmp_path, pplus):
    layout = new_layout()
    nplus(layout, 0, 0, 1, 1)
    if pplus == "uncontacted":
        tie(layout, 2, 0, 3, 1, contacted=False)

    result = measured(tmp_path, layout, "LU.b")
    assert result.fails
    assert result.margin == -math.inf
    assert result.reason == "no substrate tie"


# ============================================================================
# Wide-metal spacing
# ============================================================================

@pytest.mark.parametrize("rule, layer, width, run, neighbour, space, margin", [
    ("M1.e",   "Metal1",    0.4,  2.0,  0.2, 0.23,  0.01),
    ("M1.e",   "Metal1",    0.4,  2.0,  0.2, 0.21, -0.01),
    ("M1.e",   "Metal1",    0.4,  2.0,  0.4, 0.21, -0.01),
    ("Mn.e",   "Metal3",    0.4,  2.0,  0.2, 0.25,  0.01),
    ("Mn.e",   "Metal5",    0.4,  2.0,  0.2, 0.23, -0.01),
    ("Mn.f",   "Metal2",   10.1, 12.0,  0.2, 0.61,  0.01),
    ("Mn.f",   "Metal2",   10.1, 12.0,  0.2, 0.59, -0.01),
    ("Mn.f",   "Metal4",   10.1, 12.0, 10.1, 0.59, -0.01),
    ("TM2.bR", "TopMetal2", 5.1, 55.0,  2.0, 5.1,   0.1),
    ("TM2.bR", "TopMetal2", 5.1, 55.0,  2.0, 4.9,  -0.1),
])
def test_space_beside_a_wide_line(tmp_path, rule, layer, width, run, neighbour, space, margin):
    result = measured(tmp_path, lines(layer, width, space, run, neighbour), rule)
    assert result.figure == pytest.approx(space, abs=DBU / 2)
    assert result.margin == pytest.approx(margin, abs=DBU / 2)
    assert result.layer == layer
    assert result.at[1] == pytest.approx(width + space / 2, abs=DBU)
    assert result.fails == (margin < 0)


@pytest.mark.parametrize("rule, layer, width, run, neighbour, space", [
    ("M1.e",   "Metal1",    0.4,  0.9, 0.2, 0.21),
    ("Mn.e",   "Metal4",    0.4,  0.9, 0.2, 0.22),
    ("Mn.f",   "Metal2",   10.1,  9.9, 0.2, 0.5),
    ("TM2.bR", "TopMetal2", 5.1, 45.0, 2.0, 4.0),
])
def test_short_run_is_not_checked(tmp_path, rule, layer, width, run, neighbour, space):
    result = measured(tmp_path, lines(layer, width, space, run, neighbour), rule)
    assert result.applies and result.at_least
    assert result.figure is None
    assert result.margin > 0


@pytest.mark.parametrize("rule, layer, width", [
    ("M1.e", "Metal1", 0.3),
    ("Mn.e", "Metal2", 0.39),
    ("Mn.f", "Metal3", 10.0),
    ("TM2.bR", "TopMetal2", 5.0),
])
def test_line_at_the_width_limit_is_not_wide(tmp_path, rule, layer, width):
    result = measured(tmp_path, lines(layer, width, 0.1, 60.0), rule)
    assert not result.applies
    assert "wider than" in result.reason


def test_tie_alone_is_not_applicable_to_any_rule(tmp_path):
    layout = new_layout()
    tie(layout, 0, 0, 1, 1)
    results = measure(write(tmp_path, layout))
    assert [result.applies for result in results] == [False] * len(results)


# ============================================================================
# Least margin over layouts
# ============================================================================

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margin_in_both_orders(tmp_path, capsys, order):
    paths = [write(tmp_path, lines("Metal1", 0.4, space, 2.0), f"space_{space}.gds")
             for space in (0.23, 0.25)]
    chosen = [paths[index] for index in order]

    results = [result for path in chosen for result in measure(path) if result.rule == "M1.e"]
    assert least(results).layout == str(paths[0])

    assert main([str(path) for path in chosen]) == 0
    printed = capsys.readouterr().out
    assert f"smallest margin of M1.e: 0.010 um in {paths[0]}" in printed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_latchup_margin_in_both_orders(tmp_path, order):
    paths = []
    for left in (5.0, 9.0):
        layout = new_layout()
        tie(layout, 0, 0, 1, 1)
        nplus(layout, left, 0, left + 1, 1)
        paths.append(write(tmp_path, layout, f"nplus_{left}.gds"))

    results = [result for index in order for result in measure(paths[index])
               if result.rule == "LU.b"]
    assert least(results).layout == str(paths[1])
    assert least(results).figure == pytest.approx(9.0, abs=DBU)


def test_negative_margin_exits_one(tmp_path, capsys):
    path = write(tmp_path, lines("Metal1", 0.4, 0.21, 2.0))
    assert main([str(path)]) == 1
    assert f"FAIL M1.e in {path}" in capsys.readouterr().out


# ============================================================================
# Unreadable input
# ============================================================================

def test_missing_gds_fails(tmp_path, capsys):
    good = write(tmp_path, lines("Metal1", 0.4, 0.23, 2.0))
    missing = tmp_path / "missing.gds"
    assert main([str(good), str(missing)]) == 2
    captured = capsys.readouterr()
    assert f"GDS {missing} does not exist" in captured.err
    assert "smallest margin" not in captured.out
    with pytest.raises(RuleError, match="does not exist"):
        measure(missing)


def test_garbled_gds_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream at all")
    assert main([str(garbled)]) == 2
    assert f"GDS {garbled} is not readable" in capsys.readouterr().err
    with pytest.raises(RuleError, match="not readable"):
        measure(garbled)


def test_gds_without_cells_fails(tmp_path):
    with pytest.raises(RuleError, match="holds no cell"):
        measure(write(tmp_path, db.Layout()))
