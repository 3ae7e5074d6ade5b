# ----------------------------------------------------------------------------
# test_layout.py        outlines and ports of the drawn cells
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from kutsize.layout.draw import Drawing, LAYERS, PIN, TEXT
from kutsize.layout.switch import draw_switch
from kutsize.layout.unit import HEIGHT, WIDTH, draw_unit

PORTS_UNIT = {"C": "Metal3", "B": "Metal2", "VSS": "Metal1"}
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


def test_unit_tile_steps_at_its_pitch(drawing):
    cell = draw_unit(drawing, name="unit_pitch")
    frame = outline(drawing, cell)
    assert (frame.left, frame.bottom) == (0, 0)
    assert frame.width() == pytest.approx(13.8)
    assert frame.height() == pytest.approx(13.7)
    assert (WIDTH, HEIGHT) == pytest.approx((13.8, 13.7))
    assert cell.dbbox() == frame


def test_unit_ports_are_labelled_on_their_metal(drawing):
    found = labels(drawing, draw_unit(drawing, name="unit_ports"))
    assert found == {name: (layer, True) for name, layer in PORTS_UNIT.items()}


@pytest.mark.parametrize("units", (1, 8))
def test_switch_ports_are_labelled_on_their_metal(drawing, units):
    found = labels(drawing, draw_switch(drawing, units, name=f"switch_ports_{units}"))
    assert found == {name: (layer, True) for name, layer in PORTS_SWITCH.items()}


def test_switch_outline_holds_every_shape(drawing):
    cell = draw_switch(drawing, 4, name="switch_outline")
    assert cell.dbbox() == outline(drawing, cell)
