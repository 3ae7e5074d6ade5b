# ----------------------------------------------------------------------------
# test_rules.py         LU.b and wide-metal spacing on small drawn cases
# ----------------------------------------------------------------------------

import json
import math
import re
import subprocess
import sys
from dataclasses import replace

import klayout.db as db
import pytest

from kutsize import rules
from kutsize.rules import LAYERS, RULES, RuleError, least, main, measure
from conftest import CELLS, ROOT

DBU = 0.001
GARBLED = b"\x00\x06\x00\x02\x02\x58not a stream at all"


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


def refuse(constant):
    raise ValueError(f"{constant} is not strict JSON")


def strict(path):
    """A report read as a strict reader would, refusing NaN and Infinity."""
    return json.loads(path.read_text(), parse_constant=refuse)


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
    assert result.applies and result.fails and result.untied
    assert result.figure is None and result.margin is None
    assert result.reason == "N+ Activ and no substrate tie"
    assert result.at == pytest.approx((0.5, 0.5), abs=DBU)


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
    garbled.write_bytes(GARBLED)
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

    content = strict(report)
    assert content["failures"] == 0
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
    content = strict(report)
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
                           "tie":   ("LU.b", None, "no tie !")}[fault]
    printed = capsys.readouterr().out
    rows = table_rows(printed)
    assert rows["bad"][rule] == shown
    assert rows["all cells"][rule] == shown
    assert "!" not in "".join(rows["good"].values())
    assert f"FAIL {rule} in {tmp_path / 'bad.gds'}: " in printed
    assert "um in bad" in printed.split(f"FAIL {rule}")[1]

    content = strict(report)
    assert content["failures"] == 1
    found = content["cells"]["bad"]["rules"][rule]
    assert found["applies"] and found["fails"]
    if margin is None:
        assert found["figure"] is None and found["margin"] is None
        assert found["reason"] == "N+ Activ and no substrate tie"
    else:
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

    smallest = strict(report)["smallest"]
    assert (smallest["M1.e"]["cell"], smallest["LU.b"]["cell"]) == ("near", "far")
    assert smallest["M1.e"]["margin"] == pytest.approx(0.01, abs=DBU / 2)
    assert smallest["LU.b"]["margin"] == pytest.approx(11.0, abs=DBU)


@pytest.mark.parametrize("fault", ["missing", "garbled"])
def test_bad_gds_fails_and_leaves_no_report(tmp_path, capsys, fault):
    good = write(tmp_path, both_rules("good", 0.23, 5.0), "good.gds")
    bad = tmp_path / f"{fault}.gds"
    if fault == "garbled":
        bad.write_bytes(GARBLED)
    report = tmp_path / "rules.json"
    report.write_text("{}\n")

    assert main(["--table", "--json", str(report), str(good), str(bad)]) == 2
    captured = capsys.readouterr()
    assert f"GDS {bad} " in captured.err
    assert "Cell" not in captured.out
    assert not report.exists()


# ============================================================================
# Strict report
# ============================================================================

def test_strict_reader_refuses_infinity(tmp_path):
    path = tmp_path / "loose.json"
    path.write_text('{"margin": -Infinity}\n')
    with pytest.raises(ValueError, match="-Infinity is not strict JSON"):
        strict(path)


def test_untied_cell_writes_null_and_reason(tmp_path, capsys):
    good = write(tmp_path, both_rules("good", 0.23, 5.0), "good.gds")
    untied = new_layout("untied")
    nplus(untied, 0, 0, 1, 1)
    tie(untied, 2, 0, 3, 1, contacted=False)
    report = tmp_path / "rules.json"
    assert main(["--json", str(report), str(good), str(write(tmp_path, untied, "untied.gds"))]) == 1

    printed = capsys.readouterr().out
    assert f"FAIL LU.b in {tmp_path / 'untied.gds'}: N+ Activ and no substrate tie" in printed
    assert "rules: 1 failing rule," in printed

    content = strict(report)
    found = content["cells"]["untied"]["rules"]["LU.b"]
    assert (found["figure"], found["margin"]) == (None, None)
    assert found["reason"] == "N+ Activ and no substrate tie"
    assert found["applies"] and found["fails"]
    assert found["at"] == pytest.approx([0.5, 0.5], abs=DBU)
    assert content["smallest"]["LU.b"]["cell"] == "untied"
    assert content["smallest"]["LU.b"]["margin"] is None
    assert content["cells"]["good"]["rules"]["LU.b"]["margin"] == pytest.approx(15.0, abs=DBU)


def test_untied_cell_is_least_in_both_orders(tmp_path):
    near = new_layout()
    tie(near, 0, 0, 1, 1)
    nplus(near, 20.6, 0, 20.9, 0.3)
    untied = new_layout()
    nplus(untied, 0, 0, 1, 1)
    found = [next(result for result in measure(write(tmp_path, layout, f"{name}.gds"))
                  if result.rule == "LU.b") for name, layout in (("near", near), ("untied", untied))]
    assert least(found).untied and least(found[::-1]).untied


def test_non_finite_value_is_never_written(tmp_path, monkeypatch):
    original = rules.measure_layout

    def stray(layout, top, name):
        return [replace(result, figure=math.nan, margin=math.nan) if result.rule == "M1.e" else result
                for result in original(layout, top, name)]

    path = write(tmp_path, lines("Metal1", 0.4, 0.23, 2.0))
    monkeypatch.setattr(rules, "measure_layout", stray)
    report = tmp_path / "rules.json"
    with pytest.raises(ValueError, match="not JSON compliant"):
        main(["--json", str(report), str(path)])
    assert not report.exists()


# ============================================================================
# Layouts that make layout measures
# ============================================================================

def layout_lines(build):
    """The recipe lines of make layout, as make would run them."""
    return subprocess.run(["make", "-n", "layout", f"BUILD={build}", f"PYTHON={sys.executable}"],
                          cwd=ROOT, capture_output=True, text=True, check=True).stdout.splitlines()


def measuring_lines(build):
    """The lines of make layout that take the drawn GDS."""
    printed = layout_lines(build)
    found = [line for line in printed if f"{build}/gds/*.gds" in line]
    assert found and "kutsize.rules" in found[-1], printed
    return found


def run_lines(lines):
    for line in lines:
        done = subprocess.run(["sh", "-c", line], cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            return done
    return done


def test_make_layout_measures_unlisted_cell(tmp_path):
    assert "dac6_extra" not in CELLS
    gds = tmp_path / "gds"
    gds.mkdir()
    write(gds, both_rules("dac6_unit", 0.23, 5.0), "dac6_unit.gds")
    write(gds, both_rules("dac6_extra", 0.25, 9.0), "dac6_extra.gds")
    write(tmp_path, both_rules("dac6_array", 0.21, 5.0), "dac6.gds")

    lines = measuring_lines(tmp_path)
    assert len(lines) == 2
    done = run_lines(lines)
    assert done.returncode == 0, done.stdout + done.stderr

    content = strict(tmp_path / "reports" / "rules.json")
    assert set(content["cells"]) == {"dac6_unit", "dac6_extra"}
    assert content["cells"]["dac6_extra"]["gds"] == str(gds / "dac6_extra.gds")
    assert content["smallest"]["LU.b"]["cell"] == "dac6_extra"


def test_make_layout_fails_without_gds(tmp_path):
    (tmp_path / "gds").mkdir()
    done = run_lines(measuring_lines(tmp_path))
    assert done.returncode != 0
    assert f"layout: no GDS drawn into {tmp_path}/gds" in done.stderr
    assert not (tmp_path / "reports" / "rules.json").exists()


@pytest.mark.parametrize("fault", ["garbled", "untied"])
def test_make_layout_fails_on_a_bad_cell(tmp_path, fault):
    gds = tmp_path / "gds"
    gds.mkdir()
    write(gds, both_rules("dac6_unit", 0.23, 5.0), "dac6_unit.gds")
    bad = gds / "dac6_extra.gds"
    if fault == "garbled":
        bad.write_bytes(GARBLED)
    else:
        untied = new_layout("dac6_extra")
        nplus(untied, 0, 0, 1, 1)
        write(gds, untied, bad.name)

    done = run_lines(measuring_lines(tmp_path))
    report = tmp_path / "reports" / "rules.json"
    if fault == "garbled":
        assert done.returncode == 2
        assert f"GDS {bad} is not readable" in done.stderr
        assert not report.exists()
    else:
        assert done.returncode == 1
        assert f"FAIL LU.b in {bad}: N+ Activ and no substrate tie" in done.stdout
        assert strict(report)["cells"]["dac6_extra"]["rules"]["LU.b"]["margin"] is None


def test_make_layout_empties_the_gds_folder_before_drawing(tmp_path):
    printed = layout_lines(tmp_path)
    emptied = printed.index(f"rm -rf {tmp_path}/gds")
    drawn = next(number for number, line in enumerate(printed) if "kutsize place" in line)
    assert emptied < drawn
