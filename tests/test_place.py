# ----------------------------------------------------------------------------
# test_place.py         kutsize place and the array router
# ----------------------------------------------------------------------------

import pytest

from kutsize.__main__ import main
from kutsize.layout.draw import box
from kutsize.place import array, router
from kutsize.place.pattern import row_by_row

PITCH = (28.0, 13.7)


@pytest.mark.parametrize("args, message", [
    (["--cells", "6u+3b"], "drawn for 7u+3b only"),
    (["--cells", "7x"], "not of the form Nu+Mb"),
    (["--pattern", "spiral"], "known patterns are cc2d, rows"),
    (["--dummies", "2"], "one ring of dummies"),
    (["--dummies", "-1"], "--dummies must be 0 or more"),
])
def test_bad_arguments_fail(capsys, tmp_path, args, message):
    code = main(["place", *args, "--out", str(tmp_path / "a.gds"), "--gds", str(tmp_path / "gds")])
    assert code == 2 and message in capsys.readouterr().err
    assert not (tmp_path / "a.gds").exists()


def test_missing_cell_report_fails(capsys, tmp_path):
    code = main(["place", "--report", str(tmp_path / "none.json"), "--out", str(tmp_path / "a.gds")])
    assert code == 2 and "run make cell" in capsys.readouterr().err


def test_every_net_is_routed_and_joined():
    table = row_by_row(PITCH, array.ORIGIN)
    shapes = router.route(array.plan(table), array.pins(table), array.NETS)
    assert {shape.net for shape in shapes} == set(array.NETS)


def test_a_net_without_a_track_is_refused_by_name():
    table = row_by_row(PITCH, array.ORIGIN)
    plan = array.plan(table)
    narrow = router.Plan(plan.columns, plan.offsets[:-1], plan.bus_y, plan.bus_pitch, plan.bus_rows,
                         plan.bus_left)
    with pytest.raises(router.RouteError, match="net VB cannot be routed: 11 tracks"):
        router.route(narrow, array.pins(table), array.NETS)


def test_a_net_without_a_bus_row_is_refused_by_name():
    table = row_by_row(PITCH, array.ORIGIN)
    plan = array.plan(table)
    short = router.Plan(plan.columns, plan.offsets, plan.bus_y, plan.bus_pitch, 11, plan.bus_left)
    with pytest.raises(router.RouteError, match="net VB cannot be routed: 11 bus rows"):
        router.route(short, array.pins(table), array.NETS)


def test_a_pin_outside_the_order_is_refused():
    pins = [router.Pin("C11", 0, 10.0, 5.0, "Metal3")]
    with pytest.raises(router.RouteError, match="net C11 has pins but no place"):
        router.route(array.plan(row_by_row(PITCH, array.ORIGIN)), pins, array.NETS)


def test_a_net_in_two_pieces_is_found():
    shapes = [router.Shape("C0", "Metal4", box(0, 0, 0.4, 5)), router.Shape("C0", "Metal4", box(0, 6, 0.4, 9))]
    with pytest.raises(router.RouteError, match="net C0 is left in 2 pieces"):
        router.check_connected("C0", shapes, [])


def test_two_nets_too_close_are_found():
    shapes = [router.Shape("C0", "Metal4", box(0, 0, 0.4, 5)), router.Shape("C1", "Metal4", box(0.63, 0, 1.0, 5))]
    with pytest.raises(router.RouteError, match="nets C0 and C1 come within 0.24 um"):
        router.check_spacing(shapes)
    router.check_spacing([shapes[0], router.Shape("C1", "Metal4", box(0.64, 0, 1.0, 5))])


def test_a_pin_that_no_shape_reaches_is_found():
    shapes = [router.Shape("C0", "Metal3", box(0, 0, 1, 0.3))]
    pins = [router.Pin("C0", 0, 5.0, 0.15, "Metal3")]
    with pytest.raises(router.RouteError, match="does not reach its pin"):
        router.check_connected("C0", shapes, pins)
