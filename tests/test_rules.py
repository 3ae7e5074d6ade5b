# ----------------------------------------------------------------------------
# test_rules.py         LU.b and wide-metal spacing on small drawn cases
# ----------------------------------------------------------------------------

import json
import math
import re

import klayout.db as db
import pytest

from kutsize.rules import LAYERS, RULES, RuleError, least, main, measure

DBU = 0.001


# ============================================================================
# Drawn cases
# ============================================================================

def new_layout(name="top"):
    layout = db.Layout()
    layout.dbu = DBU
    layout.create_cell(name)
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


# ============================================================================
# Table and report
# ============================================================================

FIELDS = {"applies", "fails", "figure", "limit", "margin", "at_least", "at", "layer", "reason"}


def both_rules(name, space, left):
    """Metal1 at space beside a wide line, and N+ Activ reaching left of a tie."""
    layout = new_layout(name)
    draw(layout, "Metal1", 0, 0, 4, 0.4)
    draw(layout, "Metal1", 1, 0.4 + space, 3, 0.6 + space)
    tie(layout, 0, 10, 1, 11)
    nplus(layout, left, 10, left + 1, 11)
    return layout


def table_rows(printed):
    """The printed table, as the cell of each row against its columns."""
    lines = printed.splitlines()
    first = next(index for index, line in enumerate(lines) if line.split()[:1] == ["Cell"])
    rows = {}
    for line in lines[first + 1:]:
        if not line.strip():
            break
        name, *columns = re.split(r"\s{2,}", line.strip())
        rows[name] = dict(zip(RULES, columns))
    return rows


def test_report_holds_every_cell_and_rule(tmp_path, capsys):
    paths = [write(tmp_path, both_rules(name, 0.23, 5.0), f"{name}.gds") for name in ("alpha", "beta")]
    report = tmp_path / "reports" / "rules.json"
    assert main(["--table", "--json", str(report)] + [str(path) for path in paths]) == 0
    assert f"wrote {report}" in capsys.readouterr().out

    content = json.loads(report.read_text())
    assert content["negative_margins"] == 0
    assert set(content["cells"]) == {"alpha", "beta"}
    for name, path in zip(("alpha", "beta"), paths):
        cell = content["cells"][name]
        assert cell["gds"] == str(path)
        assert set(cell["rules"]) == set(RULES)
        assert all(set(found) == FIELDS for found in cell["rules"].values())

        metal = cell["rules"]["M1.e"]
        assert metal["applies"] and not metal["fails"]
        assert metal["figure"] == pytest.approx(0.23, abs=DBU / 2)
        assert metal["margin"] == pytest.approx(0.01, abs=DBU / 2)
        assert metal["limit"] == 0.22
        assert metal["at"][1] == pytest.approx(0.4 + 0.23 / 2, abs=DBU)
        assert cell["rules"]["LU.b"]["margin"] == pytest.approx(15.0, abs=DBU)

        wide = cell["rules"]["Mn.f"]
        assert not wide["applies"] and wide["margin"] is None
        assert "wider than" in wide["reason"]

    assert set(content["smallest"]) == set(RULES)
    assert content["smallest"]["TM2.bR"]["cell"] is None
    assert content["smallest"]["TM2.bR"]["reason"] == "not applicable in any cell"


def test_report_names_layouts_by_path_where_top_cells_repeat(tmp_path, capsys):
    paths = [write(tmp_path, lines("Metal1", 0.4, space, 2.0), f"space_{space}.gds")
             for space in (0.23, 0.25)]
    report = tmp_path / "rules.json"
    assert main(["--table", "--json", str(report)] + [str(path) for path in paths]) == 0

    assert set(table_rows(capsys.readouterr().out)) == {str(path) for path in paths} | {"all cells"}
    content = json.loads(report.read_text())
    assert set(content["cells"]) == {str(path) for path in paths}
    assert content["smallest"]["M1.e"]["cell"] == str(paths[0])


@pytest.mark.parametrize("fault", ["space", "tie"])
def test_violation_fails_and_is_marked(tmp_path, capsys, fault):
    good = write(tmp_path, both_rules("good", 0.23, 5.0), "good.gds")
    bad = new_layout("bad")
    if fault == "space":
        bad = both_rules("bad", 0.21, 5.0)
    else:
        nplus(bad, 0, 0, 1, 1)
    report = tmp_path / "rules.json"
    assert main(["--table", "--json", str(report), str(good),
                 str(write(tmp_path, bad, "bad.gds"))]) == 1

    rule, margin, shown = {"space": ("M1.e", -0.01, "-0.010 !"),
                           "tie":   ("LU.b", -math.inf, "-inf !")}[fault]
    rows = table_rows(capsys.readouterr().out)
    assert rows["bad"][rule] == shown
    assert rows["all cells"][rule] == shown
    assert "!" not in "".join(rows["good"].values())

    content = json.loads(report.read_text())
    assert content["negative_margins"] == 1
    found = content["cells"]["bad"]["rules"][rule]
    assert found["fails"]
    assert found["margin"] == pytest.approx(margin, abs=DBU / 2)
    assert not content["cells"]["good"]["rules"][rule]["fails"]
    assert content["smallest"][rule]["cell"] == "bad"
    assert content["smallest"][rule]["fails"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_smallest_margin_of_each_rule_in_both_orders(tmp_path, capsys, order):
    # near holds the smaller M1.e margin and far the smaller LU.b margin
    cells = {"near": both_rules("near", 0.23, 5.0), "far": both_rules("far", 0.25, 9.0)}
    paths = [write(tmp_path, layout, f"{name}.gds") for name, layout in cells.items()]
    report = tmp_path / "rules.json"
    assert main(["--table", "--json", str(report)] + [str(paths[index]) for index in order]) == 0

    rows = table_rows(capsys.readouterr().out)
    assert (rows["near"]["M1.e"], rows["far"]["M1.e"], rows["all cells"]["M1.e"]) == \
        ("0.010", "0.030", "0.010")
    assert (rows["near"]["LU.b"], rows["far"]["LU.b"], rows["all cells"]["LU.b"]) == \
        ("15.000", "11.000", "11.000")
    assert rows["all cells"]["Mn.e"] == "n/a"

    smallest = json.loads(report.read_text())["smallest"]
    assert (smallest["M1.e"]["cell"], smallest["LU.b"]["cell"]) == ("near", "far")
    assert smallest["M1.e"]["margin"] == pytest.approx(0.01, abs=DBU / 2)
    assert smallest["LU.b"]["margin"] == pytest.approx(11.0, abs=DBU)


@pytest.mark.parametrize("fault", ["missing", "garbled"])
def test_bad_gds_fails_and_leaves_no_report(tmp_path, capsys, fault):
    good = write(tmp_path, both_rules("good", 0.23, 5.0), "good.gds")
    bad = tmp_path / f"{fault}.gds"
    if fault == "garbled":
        bad.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream at all")
    report = tmp_path / "rules.json"
    report.write_text("{}\n")

    assert main(["--table", "--json", str(report), str(good), str(bad)]) == 2
    captured = capsys.readouterr()
    assert f"GDS {bad} " in captured.err
    assert "Cell" not in captured.out
    assert not report.exists()
