# ----------------------------------------------------------------------------
# test_channel.py       channel router of the logic rows
# ----------------------------------------------------------------------------

import pytest

from kutsize.layout.draw import box
from kutsize.place import channel
from kutsize.place.router import RouteError

HEIGHT = 21.4


def port(net, row, x, name="A", instance=None, stubs=None, metal4=()):
    """A port whose track runs 2 um either side of x, with one stub at x unless told."""
    track = box(x - 2.0, 10.0 - 0.15, x + 2.0, 10.0 + 0.15)
    return channel.Port(instance or f"X{net}{row}{x}", name, net, row, track,
                        tuple([x] if stubs is None else stubs), tuple(metal4), ())


def test_nets_take_the_channel_between_their_rows():
    ports = [port("a", 0, 5.0), port("a", 1, 9.0), port("b", 2, 5.0), port("b", 2, 9.0),
             port("c", 3, 5.0), port("c", 3, 9.0), port("d", 0, 20.0), port("d", 2, 30.0)]
    wanted = {(p.net, p.row): (side, target) for p, side, target in channel.sides(ports, 4, {})}
    assert wanted[("a", 0)] == (1, 0) and wanted[("a", 1)] == (-1, 0)
    assert wanted[("b", 2)] == (1, 2)
    assert wanted[("c", 3)] == (-1, 2)
    assert wanted[("d", 0)] == (1, 0) and wanted[("d", 2)] == (-1, 1)


def test_a_block_port_leaves_at_its_edge():
    ports = [port("IN", 3, 5.0), port("OUT", 0, 9.0), port("DVDD", 3, 1.0), port("DVDD", 3, 40.0)]
    edges = {"IN": channel.TOP, "OUT": channel.BOTTOM, "DVDD": channel.TOP}
    wanted = [(p.net, side, target) for p, side, target in channel.sides(ports, 4, edges)]
    assert ("IN", 1, channel.TOP) in wanted and ("OUT", -1, channel.BOTTOM) in wanted
    assert wanted.count(("DVDD", -1, 2)) == 2 and ("DVDD", 1, channel.TOP) in wanted


def test_two_nets_with_one_place_each_too_close_are_refused():
    first = port("a", 2, 10.0, stubs=[10.0], metal4=[box(7.5, 9.5, 12.5, 10.5)])
    second = port("b", 3, 10.3, stubs=[10.3], metal4=[box(7.5, 9.5, 12.8, 10.5)])
    wanted = [(first, 1, 2), (second, -1, 2)]
    with pytest.raises(RouteError, match="no access place"):
        channel.choose(wanted, HEIGHT, 4)


def test_lines_of_one_net_may_meet_and_lines_apart_pass():
    first = port("a", 2, 10.0, stubs=[10.0], metal4=[box(7.5, 9.5, 12.5, 10.5)])
    second = port("b", 3, 10.5, stubs=[10.5], metal4=[box(8.0, 9.5, 13.0, 10.5)])
    same = port("a", 3, 10.0, stubs=[10.0], metal4=[box(7.5, 9.5, 12.5, 10.5)])
    accesses = channel.choose([(first, 1, 2), (second, -1, 2), (same, -1, 2)], HEIGHT, 4)
    assert sorted(a.x for a in accesses) == [10.0, 10.0, 10.5]


def test_a_stacked_place_keeps_clear_of_the_cells_metal4():
    free = port("a", 0, 10.0, stubs=[])
    blocked = port("a", 0, 10.0, stubs=[], metal4=[box(8.0, 0.0, 12.0, 20.0)])
    assert channel.candidates(free) and all(stacked for *_, stacked in channel.candidates(free))
    assert channel.candidates(blocked) == []


def test_left_edge_tracks_share_where_nets_do_not_overlap():
    def access(net, x, target=1):
        return channel.Access(port(net, 1, x), x, 10.0, 1, target, False)

    accesses = [access("a", 1.0), access("a", 5.0), access("b", 4.0), access("b", 9.0),
                access("c", 7.0), access("c", 12.0), access("d", 10.0), access("d", 11.0)]
    tracks, counts, spine = channel.assign(accesses, 20.0)
    assert tracks[(1, "a")] != tracks[(1, "b")]
    assert tracks[(1, "a")] == tracks[(1, "c")]
    assert tracks[(1, "d")] == tracks[(1, "b")]
    assert counts[1] == 2 and counts[0] == 0 and spine == {}


def test_a_net_in_two_channels_meets_at_the_spine():
    accesses = [channel.Access(port("p", 0, 3.0), 3.0, 10.0, 1, 0, False),
                channel.Access(port("p", 2, 8.0), 8.0, 10.0, -1, 1, False)]
    tracks, counts, spine = channel.assign(accesses, 30.0)
    assert spine == {"p": 30.0 + channel.SPINE_GAP}
    routed = channel.Routed(accesses, tracks, counts, spine)
    row_y = [0.0, 30.0, 60.0]
    shapes = channel.shapes(routed, row_y, [21.4, 51.4], 81.4)
    assert any(s.layer == "Metal5" and s.box.left < spine["p"] < s.box.right for s in shapes)


def test_shapes_of_two_nets_too_close_are_refused():
    accesses = [channel.Access(port("a", 0, 3.0), 3.0, 10.0, 1, 0, False),
                channel.Access(port("a", 1, 3.0), 3.0, 10.0, -1, 0, False),
                channel.Access(port("b", 0, 3.3), 3.3, 12.0, 1, 0, False),
                channel.Access(port("b", 1, 9.0), 9.0, 10.0, -1, 0, False)]
    tracks, counts, spine = channel.assign(accesses, 20.0)
    with pytest.raises(RouteError, match="come within"):
        channel.shapes(channel.Routed(accesses, tracks, counts, spine), [0.0, 30.0], [21.4], 51.4)
