# ----------------------------------------------------------------------------
# test_place_core.py    dac6_core: drops, ports and schematic
# ----------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kutsize.layout import schematics
from kutsize.layout.draw import box
from kutsize.place import core

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = (2.0, 30.0, 58.0)
OFFSETS = (9.6, 18.4)


def test_drop_keeps_clear_of_every_track_group():
    x = core.drop_x(box(20.0, 6.0, 40.0, 6.3), COLUMNS, OFFSETS, end=200.0)
    assert x is not None
    for left in COLUMNS:
        assert not left + OFFSETS[0] - core.KEEP_OUT <= x <= left + OFFSETS[-1] + core.KEEP_OUT


def test_drop_is_refused_over_a_track_group():
    assert core.drop_x(box(12.0, 6.0, 20.0, 6.3), COLUMNS, OFFSETS, end=200.0) is None


def test_drop_is_refused_past_the_end_of_its_bus():
    assert core.drop_x(box(25.0, 6.0, 39.0, 6.3), COLUMNS, OFFSETS, end=20.0) is None


def test_drop_just_inside_the_end_of_its_bus():
    x = core.drop_x(box(25.0, 6.0, 39.0, 6.3), COLUMNS, OFFSETS, end=26.0)
    assert x is not None and x <= 25.5


def test_schematic_holds_every_cell_of_the_row():
    text = schematics.core(core.ROW)
    assert len(re.findall(r"^XS\d ", text, re.M)) == 10
    assert re.search(r"^XR CR VCAS CREF VSS dac6_cascode_1$", text, re.M)
    assert re.search(r"^XA C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 CR VB VSS dac6_array$", text, re.M)


def test_drawn_ports_are_the_configured_ones(extracted):
    config = tomllib.loads((ROOT / "signoff" / "dac6.toml").read_text())
    wanted = next(c["ports"] for c in config["cell"] if c["name"] == "dac6_core").split()
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / "dac6_core.gds"))
    top = layout.cell("dac6_core")
    found = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 25:
            found |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    assert found == set(wanted)
    schematic_ports = (ROOT / "cells" / "dac6_core.spice").read_text().split(".subckt dac6_core ")[1]
    assert schematic_ports.splitlines()[0].split() == wanted
