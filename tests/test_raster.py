# ----------------------------------------------------------------------------
# test_raster.py        ground rise solved on the drawn VSS Metal1
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import klayout.db as db
import pytest

from kutsize.layout.draw import LAYERS, PIN, TEXT
from kutsize.place import raster
from kutsize.place.table import UNITS, Table

from conftest import passes_or_listed

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "dac6_array.gds"
TABLE = ROOT / "build" / "reports" / "dac6_placement.json"
REPORT = ROOT / "build" / "reports" / "dac6_irdrop.json"
DBU = 0.001
SHEET = 0.11
CURRENT = 20e-6


def box(left, bottom, right, top):
    return db.DBox(left, bottom, right, top).to_itype(DBU)


# ============================================================================
# Solution against hand figures
# ============================================================================

def strip(length=20.0, width=0.5):
    """A Metal1 strip held at its left end and fed over the width of its right end."""
    vss = db.Region(box(0, 0, length, width))
    pin = box(0, 0, 1, width)
    ends = {"r1c1": raster.End("r1c1", box(length - 0.16, 0, length, width))}
    return vss, pin, ends


def test_strip_against_its_squares():
    vss, pin, ends = strip()
    rises, _ = raster.solve(vss, SHEET, pin, ends, CURRENT, DBU)
    # held cells sit at 0 V at their middles, so the length runs from 0.875 um, the
    # middle of the pin's last 0.25 um cell, to 19.92 um, the middle of the fed end
    assert rises["r1c1"] == pytest.approx(CURRENT * SHEET * (19.92 - 0.875) / 0.5, rel=0.002)


def test_strip_with_a_finer_grid_holds():
    vss, pin, ends = strip()
    coarse, _ = raster.solve(vss, SHEET, pin, ends, CURRENT, DBU, step=0.25)
    fine, _ = raster.solve(vss, SHEET, pin, ends, CURRENT, DBU, step=0.05)
    # the held plane moves by half the difference of the steps, 0.1 um of 19 um
    assert coarse["r1c1"] == pytest.approx(fine["r1c1"], rel=0.01)


def test_tap_without_resistance_joins_its_contacts():
    vss, pin, ends = strip()
    cut = 2.0
    taps = raster.Taps(db.Region(box(0, 0, 20, 0.5)), [box(0.42, 0.17, 0.58, 0.33), box(19.42, 0.17, 19.58, 0.33)],
                       0.0, cut)
    rises, _ = raster.solve(vss, SHEET, pin, ends, CURRENT, DBU, taps=taps)
    # metal from the pin to the far contact, 18.625 um, beside two cuts in series
    metal = SHEET * 18.625 / 0.5
    beside = metal * 2 * cut / (metal + 2 * cut)
    expected = CURRENT * (beside + SHEET * 0.42 / 0.5)
    assert rises["r1c1"] == pytest.approx(expected, rel=0.02)


def test_a_floating_contact_fails():
    vss, pin, _ = strip()
    ends = {"r1c1": raster.End("r1c1", box(21, 0, 21.16, 0.5))}
    with pytest.raises(raster.RasterError, match="not on the VSS Metal1"):
        raster.solve(vss, SHEET, pin, ends, CURRENT, DBU)


# ============================================================================
# Comparison with the report
# ============================================================================

def rises(value):
    return {cell: value for cell in UNITS}


@pytest.mark.parametrize("factor, holds", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_tolerance_just_past_the_limit(factor, holds):
    raster_rises = rises(3e-3)
    raster_rises["C5"] = 3e-3 * factor
    differences, worst, verdict = raster.compare(raster_rises, rises(3e-3))
    assert worst == "C5"
    assert verdict is holds


def test_a_factor_of_two_fails():
    assert not raster.compare(rises(6e-3), rises(3e-3))[2]
    assert not raster.compare(rises(1.5e-3), rises(3e-3))[2]


@pytest.mark.parametrize("order", (0, 1))
def test_two_unequal_cells_in_either_order(order):
    first, second = ("C2", "C8") if order == 0 else ("C8", "C2")
    raster_rises = rises(3e-3)
    raster_rises[first] = 3.6e-3
    raster_rises[second] = 3.3e-3
    _, worst, verdict = raster.compare(raster_rises, rises(3e-3))
    assert worst == first
    assert not verdict


def test_a_raster_rise_that_is_not_a_number_fails():
    raster_rises = rises(3e-3)
    raster_rises["C4"] = float("nan")
    with pytest.raises(raster.RasterError, match="C4 has a raster rise of nan"):
        raster.compare(raster_rises, rises(3e-3))


def test_a_cell_missing_from_the_raster_fails():
    raster_rises = rises(3e-3)
    del raster_rises["C7"]
    with pytest.raises(raster.RasterError, match="C7 has no raster figure"):
        raster.compare(raster_rises, rises(3e-3))


# ============================================================================
# Inputs
# ============================================================================

def test_missing_gds_fails(tmp_path):
    with pytest.raises(raster.RasterError, match="does not exist"):
        raster.run(tmp_path / "none.gds", TABLE, REPORT, SHEET)


def test_layout_without_metal1_fails(extracted, tmp_path):
    # the drawn placement table, so that the missing Metal1 is what fails
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("dac6_array")
    top.shapes(layout.layer(*LAYERS["Metal2"])).insert(box(0, 0, 10, 10))
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    with pytest.raises(raster.RasterError, match="layer Metal1"):
        raster.run(path, TABLE, REPORT, SHEET)


def test_layout_without_contacts_fails():
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("dac6_array")
    top.shapes(layout.layer(*LAYERS["Metal1"])).insert(box(0, 0, 10, 10))
    vss = raster.region(layout, top, "Metal1")
    with pytest.raises(raster.RasterError, match="layer Cont"):
        raster.chain_ends(layout, top, vss, Table(pitch=(28.0, 13.7)))


def test_layout_without_a_vss_pin_fails():
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("dac6_array")
    number, _ = LAYERS["Metal1"]
    top.shapes(layout.layer(number, PIN)).insert(box(0, 0, 2, 0.5))
    top.shapes(layout.layer(number, TEXT)).insert(db.Text("VDD", db.Trans(500, 200)))
    with pytest.raises(raster.RasterError, match="no Metal1 pin of VSS"):
        raster.pin_box(layout, top, "VSS")


@pytest.mark.parametrize("content", ["", "{}", '{"current_a": 2e-5, "cells": {"C0": {}}}'])
def test_missing_or_garbled_report_fails(tmp_path, content):
    path = tmp_path / "drop.json"
    if content:
        path.write_text(content)
    with pytest.raises(raster.RasterError, match="IR-drop report"):
        raster.reported_metal(path)


# ============================================================================
# The drawn array against the report
# ============================================================================

def test_drawn_metal_agrees_with_the_report(extracted, kit):
    from kutsize.place.irdrop import sheet_resistance

    raster_rises, reported, _, size = raster.run(GDS, TABLE, REPORT, sheet_resistance(kit))
    differences, worst, holds = raster.compare(raster_rises, reported)
    print(f"\n{size['columns']} x {size['rows']} grid, {size['cells']} Metal1 cells")
    for cell, difference in differences.items():
        print(f"{cell}: raster {raster_rises[cell] * 1e3:.3f} mV, report {reported[cell] * 1e3:.3f} mV, "
              f"{difference * 100:+.2f}%")
    passes_or_listed("raster_crosscheck", holds, f"worst {worst} {differences[worst] * 100:+.2f}%")


def test_command_line_prints_the_verdict(extracted, capsys):
    assert raster.main(["--gds", str(GDS), "--table", str(TABLE), "--report", str(REPORT)]) == 0
    assert "holds" in capsys.readouterr().out


def test_command_line_fails_on_a_halved_report(extracted, tmp_path, capsys):
    content = json.loads(REPORT.read_text())
    for entry in content["cells"].values():
        entry["metal_v"] /= 2
    halved = tmp_path / "halved.json"
    halved.write_text(json.dumps(content))
    assert raster.main(["--gds", str(GDS), "--table", str(TABLE), "--report", str(halved)]) == 1
    assert "FAIL raster" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["-0.1", "0"])
def test_negative_or_zero_tolerance_is_refused_by_name(capsys, text):
    assert raster.main(["--tolerance", text]) == 2
    err = capsys.readouterr().err
    assert "--tolerance must be positive" in err and "expected one argument" not in err
