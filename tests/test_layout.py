# ----------------------------------------------------------------------------
# test_layout.py        outlines and ports of the drawn cells
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import klayout.db as db
import pytest

from kutsize.layout.draw import Drawing, LAYERS, PIN, TEXT
from kutsize.layout.switch import draw_switch
from kutsize.layout import unit
from kutsize.layout.unit import draw_unit

PORTS_UNIT = {"C": "Metal3", "B": "Metal2", "VSS": "Metal1"}
SHAPES = ((4, 19.39, 2), (2, 9.55, 4))
PORTS_SWITCH = {"C": "Metal2", "VCAS": "Metal1", "DP": "Metal1", "DN": "Metal1",
                "IOUTP": "Metal2", "IOUTN": "Metal2", "VSS": "Metal1"}


@pytest.fixture(scope="module")
def drawing():
    return Drawing()


def labels(drawing, cell):
    """Port name to (layer, inside its own pin shape) for every top-cell text."""
    found = {}
    for name, (number, _) in LAYERS.items():
        texts = cell.shapes(drawing.layout.layer(number, TEXT))
        pins = db.Region(cell.shapes(drawing.layout.layer(number, PIN)))
        for shape in texts.each():
            point = shape.text.trans.disp
            inside = pins.interacting(db.Region(db.Box(point, point).enlarged(1))).count() > 0
            found[shape.text.string] = (name, inside)
    return found


def outline(drawing, cell):
    number, purpose = LAYERS["prBoundary"]
    return db.Region(cell.shapes(drawing.layout.layer(number, purpose))).bbox().to_dtype(drawing.layout.dbu)


@pytest.mark.parametrize("emitters, length, segments", SHAPES)
def test_unit_tile_steps_at_its_pitch(drawing, emitters, length, segments):
    cell = draw_unit(drawing, emitters, length, segments, name=f"unit_pitch_{emitters}")
    frame = outline(drawing, cell)
    assert (frame.left, frame.bottom) == (0, 0)
    assert frame.width() == pytest.approx(2 * emitters * 3.35 + (emitters - 1) * 0.4)
    assert frame.height() == pytest.approx(8.2 + (segments + 1) * 1.4 + 1.3)
    assert cell.dbbox() == frame


def test_chosen_tile_is_28_by_13_7(drawing):
    frame = outline(drawing, draw_unit(drawing, 4, 19.39, 2, name="unit_chosen"))
    assert (frame.width(), frame.height()) == pytest.approx((28.0, 13.7))


def test_unit_ports_are_labelled_on_their_metal(drawing):
    found = labels(drawing, draw_unit(drawing, 4, 19.39, 2, name="unit_ports"))
    assert found == {name: (layer, True) for name, layer in PORTS_UNIT.items()}


def test_dummy_has_only_vss(drawing):
    found = labels(drawing, draw_unit(drawing, 4, 19.39, 2, name="dummy_ports", dummy=True))
    assert found == {"VSS": ("Metal1", True)}


def test_dummy_base_rail_keeps_off_its_neighbours(drawing):
    cell = draw_unit(drawing, 4, 19.39, 2, name="dummy_rail", dummy=True)
    rail = db.Region(cell.shapes(drawing.layer("Metal2"))).merged()
    frame = outline(drawing, cell)
    left = min(p.bbox().left for p in rail.each()) * drawing.layout.dbu
    right = max(p.bbox().right for p in rail.each()) * drawing.layout.dbu
    assert left >= frame.left + 0.21 and right <= frame.right - 0.21


def test_segment_longer_than_the_tile_fails(drawing):
    with pytest.raises(ValueError, match="does not fit"):
        draw_unit(drawing, 2, unit.segment_max(2) + 0.01, 2, name="unit_too_long")


@pytest.mark.parametrize("units", (1, 8))
def test_switch_ports_are_labelled_on_their_metal(drawing, units):
    found = labels(drawing, draw_switch(drawing, units, name=f"switch_ports_{units}"))
    assert found == {name: (layer, True) for name, layer in PORTS_SWITCH.items()}


def test_switch_outline_holds_every_shape(drawing):
    cell = draw_switch(drawing, 4, name="switch_outline")
    assert cell.dbbox() == outline(drawing, cell)


def test_pcells_load_beside_another_drawing(tmp_path):
    # a folder under the kit's fixed file name stands for another drawing's
    # file, which a shared temporary folder would let the two loads fight over
    (tmp_path / "bondpad_code_pre.py").mkdir()
    result = subprocess.run([sys.executable, "-c", "from kutsize.layout.draw import Drawing; Drawing()"],
                            env=os.environ | {"TMPDIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert [path.name for path in tmp_path.iterdir()] == ["bondpad_code_pre.py"]
