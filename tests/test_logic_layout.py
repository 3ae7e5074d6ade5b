# ----------------------------------------------------------------------------
# test_logic_layout.py  row, rails, ports and limits of the logic cells
# ----------------------------------------------------------------------------

from dataclasses import replace

import klayout.db as db
import pytest

from kutsize.layout import logic
from kutsize.layout.draw import Drawing, LAYERS, PIN, TEXT


@pytest.fixture(scope="module")
def drawing():
    return Drawing()


@pytest.fixture(scope="module")
def drawn(drawing):
    return {name: logic.draw_logic(drawing, name) for name in logic.CELLS}


def texts(drawing, cell):
    """Top-cell port texts by name, with their layer and whether a pin shape holds them."""
    found = {}
    for layer, (number, _) in LAYERS.items():
        pins = db.Region(cell.shapes(drawing.layout.layer(number, PIN)))
        for shape in cell.shapes(drawing.layout.layer(number, TEXT)).each():
            point = shape.text.trans.disp
            held = pins.interacting(db.Region(db.Box(point, point).enlarged(1))).count() > 0
            found.setdefault(shape.text.string, []).append((layer, held))
    return found


# ============================================================================
# Row
# ============================================================================

def test_every_cell_has_the_row_height(drawn):
    for name, cell in drawn.items():
        assert cell.dbbox().height() == pytest.approx(logic.HEIGHT, abs=1e-3), name
        assert cell.dbbox().bottom == pytest.approx(0.0, abs=1e-3), name


def test_rails_run_side_to_side_at_the_same_height(drawing, drawn):
    metal1 = drawing.layer("Metal1")
    for name, cell in drawn.items():
        width = cell.dbbox().width()
        shapes = [shape.dbbox() for shape in cell.shapes(metal1).each()]
        vss = [s for s in shapes if s.bottom == pytest.approx(logic.VSS_RAIL[0]) and
               s.top == pytest.approx(logic.VSS_RAIL[1])]
        avdd = [s for s in shapes if s.top == pytest.approx(logic.HEIGHT) and
                s.bottom == pytest.approx(logic.HEIGHT - logic.AVDD_RAIL)]
        for rails in (vss, avdd):
            assert rails, name
            assert rails[0].left == pytest.approx(0.0) and rails[0].right == pytest.approx(width), name


def test_outline_holds_every_shape(drawing, drawn):
    boundary = drawing.layer("prBoundary")
    for name, cell in drawn.items():
        outline = cell.dbbox_per_layer(boundary)
        assert outline.contains(cell.dbbox().p1) and outline.contains(cell.dbbox().p2), name


def test_every_port_is_labelled_on_a_pin(drawing, drawn):
    for name, cell in drawn.items():
        found = texts(drawing, cell)
        for port in logic.CELLS[name].ports:
            assert port in found, (name, port)
            layers = {layer for layer, _ in found[port]}
            assert layers == ({"Metal1"} if port in logic.RAILS else {"Metal3"}), (name, port)
            assert all(held for _, held in found[port]), (name, port)


def test_row_flips_the_upper_cells_onto_the_shared_rail(drawing, drawn):
    row = logic.draw_row(drawing, drawn)
    lower, upper = logic.row_order()
    assert sorted(lower) == sorted(upper) == sorted(logic.CELLS)
    assert lower != upper
    assert row.dbbox().height() == pytest.approx(2 * logic.HEIGHT, abs=1e-3)
    flipped = [instance for instance in row.each_inst() if instance.dcplx_trans.is_mirror()]
    assert len(flipped) == len(upper)


def test_row_schematic_names_every_instance_once():
    text = logic.row_schematic()
    instances = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert len(instances) == 2 * len(logic.CELLS) == len(set(instances))


# ============================================================================
# Schematics
# ============================================================================

def test_schematic_ports_follow_the_cell():
    for name, cell in logic.CELLS.items():
        text = logic.schematic(cell)
        assert f".subckt {name} {' '.join(cell.ports)}\n" in text
        assert text.rstrip().endswith(f".ends {name}")


def test_thin_pmos_body_is_dvdd_and_thick_pmos_body_is_avdd():
    thin = logic.Mos("XP", logic.PLV, "Y", "A", "DVDD", 0.15, 0.5)
    thick = logic.Mos("XQ", logic.PHV, "Y", "A", "AVDD", 2.0)
    assert logic.schematic_line(thin).split()[4] == "DVDD"
    assert logic.schematic_line(thin).split()[5] == "sg13_lv_pmos"
    assert logic.schematic_line(thick).split()[4:6] == ["AVDD", "sg13_hv_pmos"]


# ============================================================================
# What the generator refuses
# ============================================================================

def edited(name, devices=None, ports=None):
    cell = logic.CELLS[name]
    return replace(cell, name=f"{name}_edited", devices=tuple(devices or cell.devices),
                   ports=tuple(ports or cell.ports))


def draw(drawing, cell):
    return logic.LogicLayout(drawing, cell).draw()


def test_finger_just_over_the_row_fails(drawing):
    devices = [logic.Mos("XN", logic.NHV, "Y", "A", "VSS", logic.FINGER_N + 0.01),
               logic.Mos("XP", logic.PHV, "Y", "A", "AVDD", 2.0)]
    with pytest.raises(ValueError, match="finger"):
        draw(drawing, edited("dac6_inv", devices))


def test_finger_at_the_row_draws(drawing):
    devices = [logic.Mos("XN", logic.NHV, "Y", "A", "VSS", logic.FINGER_N),
               logic.Mos("XP", logic.PHV, "Y", "A", "AVDD", logic.FINGER_P)]
    cell = draw(drawing, edited("dac6_inv", devices))
    assert cell.dbbox().height() == pytest.approx(logic.HEIGHT, abs=1e-3)


def test_gate_on_a_rail_fails(drawing):
    devices = [logic.Mos("XN", logic.NHV, "Y", "VSS", "VSS", 1.0),
               logic.Mos("XP", logic.PHV, "Y", "A", "AVDD", 2.0)]
    with pytest.raises(ValueError, match="rail"):
        draw(drawing, edited("dac6_inv", devices))


def chain(nets):
    names = [f"N{k}" for k in range(nets)]
    devices = [logic.Mos(f"XN{k}", logic.NHV, names[k + 1], names[k], "VSS", 0.5) for k in range(nets - 1)]
    return edited("dac6_inv", devices, ports=(names[0], names[-1], "AVDD", "VSS"))


def test_one_net_over_the_tracks_fails(drawing):
    with pytest.raises(ValueError, match="tracks"):
        draw(drawing, chain(logic.TRACKS + 1))


def test_nets_filling_the_tracks_draw(drawing):
    cell = draw(drawing, chain(logic.TRACKS))
    assert cell.dbbox().height() == pytest.approx(logic.HEIGHT, abs=1e-3)


def test_port_that_reaches_no_device_fails(drawing):
    with pytest.raises(ValueError, match="reaches no device"):
        draw(drawing, edited("dac6_inv", ports=("A", "Y", "EN", "AVDD", "VSS")))
