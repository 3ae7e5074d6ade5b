# ----------------------------------------------------------------------------
# test_irdrop.py        ground rise of the array against other figures
# ----------------------------------------------------------------------------

import re
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from kutsize import spice
from kutsize.layout.draw import LAYERS
from kutsize.place import irdrop, raster
from kutsize.place.table import UNITS, load

from conftest import passes_or_listed

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "tests" / "irdrop"
SWING = 0.4259
CURRENT = 20.03e-6
SEGMENTS = 2
LENGTH = 19.39


@pytest.fixture(scope="module")
def table(extracted):
    return load(ROOT / "build" / "reports" / "dac6_placement.json")


@pytest.fixture(scope="module")
def sheet(kit):
    return irdrop.sheet_resistance(kit)


# ============================================================================
# Budget decision
# ============================================================================

def flat(table, value):
    return {p.key: value for p in table.positions if p.cell != "DUMMY"}


@pytest.mark.parametrize("lsb, passes", [(0.0499, True), (0.0501, False), (-0.0501, False)])
def test_budget_just_past_the_limit(table, lsb, passes):
    tiles = flat(table, 1e-3)
    # C3 moves by lsb: 8 units times its rise over the swing
    shift = lsb * SWING / 8
    for position in table.cell_positions("C3"):
        tiles[position.key] += shift * 63 / 55
    found = irdrop.summarize(table, tiles, SWING)
    assert found["cells"]["C3"]["difference_lsb"] == pytest.approx(lsb, rel=1e-9)
    assert found["cells"]["C3"]["passes"] is passes


@pytest.mark.parametrize("order", (0, 1))
def test_two_unequal_cells_in_either_order(table, order):
    tiles = flat(table, 1e-3)
    first, second = ("C4", "C9") if order == 0 else ("C9", "C4")
    for position in table.cell_positions(first):
        tiles[position.key] += 5e-3
    for position in table.cell_positions(second):
        tiles[position.key] += 1e-3
    found = irdrop.summarize(table, tiles, SWING)
    assert not found["cells"][first]["passes"]
    assert found["cells"][first]["difference_lsb"] > found["cells"][second]["difference_lsb"]


def test_missing_kit_table_fails(kit, monkeypatch, tmp_path):
    (tmp_path / "magic").mkdir()
    (tmp_path / "magic" / "ihp-sg13g2-extract.tech").write_text("extract\n")
    monkeypatch.setattr(kit, "tech", tmp_path)
    with pytest.raises(irdrop.DropError, match="no Metal1 resistance"):
        irdrop.sheet_resistance(kit)
    with pytest.raises(irdrop.DropError, match="no pc contact resistance"):
        irdrop.cut_resistance(kit)


def test_table_values_come_from_the_default_variant(kit, monkeypatch, tmp_path):
    (tmp_path / "magic").mkdir()
    (tmp_path / "magic" / "ihp-sg13g2-extract.tech").write_text(
        "variants (),(lvs)\n resist (allm1)/metal1 110\n contact pc 15000\n"
        "variants (hrhc),(hrlc)\n resist (allm1)/metal1 135\n contact pc 20000\n")
    monkeypatch.setattr(kit, "tech", tmp_path)
    assert irdrop.sheet_resistance(kit) == pytest.approx(0.110)
    assert irdrop.cut_resistance(kit) == pytest.approx(15.0)


def test_bar_against_a_hand_figure():
    # 28 um tile, 19.39 um body: contact at 23.975 um, strap middle at 27.6 um, 0.46 um of head Metal1
    assert irdrop.bar_resistance(28.0, 2, 19.39, 0.11) == pytest.approx(0.11 * 3.625 / 0.46, rel=1e-9)
    assert irdrop.bar_resistance(28.0, 3, 19.39, 0.11) == pytest.approx(0.11 * 3.625 / 0.46, rel=1e-9)


# ============================================================================
# The same network in ngspice
# ============================================================================

def test_network_solves_alike_in_ngspice(kit, table, sheet):
    edges, count, entries, reference = irdrop.network(table, SEGMENTS, LENGTH, sheet)
    tiles, _ = irdrop.rises(table, SEGMENTS, LENGTH, CURRENT, sheet)
    lines = ["Metal1 ground network of dac6_array"]
    lines += [f"R{k} n{a} n{b} {r:.9e}" for k, (a, b, r) in enumerate(edges)]
    lines += [f"I{k} 0 n{index} {CURRENT:.9e}" for k, index in enumerate(entries.values())]
    lines += [f"V0 n{reference} 0 0", ".control", "set numdgt=12", "op"]
    names = []
    for key, index in entries.items():
        lines.append(f"let {key} = v(n{index})")
        names.append(key)
    lines += [f"print {' '.join(names[i:i + 8])}" for i in range(0, len(names), 8)]
    lines += [".endc", ".end"]
    figures = spice.run("\n".join(lines) + "\n", RUNS / "network", kit)
    for key, value in tiles.items():
        assert figures[key] == pytest.approx(value, rel=1e-6)
    doubled, _ = irdrop.rises(table, SEGMENTS, LENGTH, CURRENT, 2 * sheet)
    assert all(doubled[key] == pytest.approx(2 * value, rel=1e-9) for key, value in tiles.items())


# ============================================================================
# The network against the drawn metal
# ============================================================================

def test_every_wire_of_the_network_is_drawn(table):
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / "dac6_array.gds"))
    top = layout.cell("dac6_array")
    number, datatype = LAYERS["Metal1"]
    metal = db.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()
    missing = []
    for wire in irdrop.wires(table):
        half = wire.width / 2
        shape = (db.DBox(wire.at - half, wire.start, wire.at + half, wire.stop) if wire.vertical
                 else db.DBox(wire.start, wire.at - half, wire.stop, wire.at + half))
        if not (db.Region(shape.to_itype(layout.dbu)) - metal).is_empty():
            missing.append(shape)
    assert missing == []


# ============================================================================
# The report against the rc-extracted array
# ============================================================================

def resistor_bottoms(netlist):
    """Each cell's resistor-bottom nodes, found from its collector port through the netlist."""
    npn = re.findall(r"^X\S+ (\S+) (\S+) (\S+) (\S+) npn13g2", netlist, re.M)
    rppd = re.findall(r"^X\S+ (\S+) (\S+) (\S+) rppd", netlist, re.M)
    wires = defaultdict(list)
    for a, b in re.findall(r"^R\S+ (\S+) (\S+) \S+", netlist, re.M):
        wires[a].append(b)
        wires[b].append(a)
    by_node = defaultdict(set)
    for index, (a, b, _) in enumerate(rppd):
        by_node[a].add(index)
        by_node[b].add(index)

    def reached(start, skip):
        seen, todo, found = {start}, [start], set()
        while todo:
            node = todo.pop()
            found |= by_node[node] - skip
            for other in wires[node]:
                if other not in seen and not other.startswith("VSS"):
                    seen.add(other)
                    todo.append(other)
        return found

    bottoms = defaultdict(list)
    for collector, emitter in sorted({(c, e) for c, _, e, _ in npn if c != "VSS"}):
        first = reached(emitter, set())
        assert len(first) == 1, f"{emitter} reaches {len(first)} resistors"
        top = first.pop()
        second = reached(rppd[top][0], {top}) | reached(rppd[top][1], {top})
        assert len(second) == 1, f"{emitter} chain has no single second segment"
        a, b, _ = rppd[second.pop()]
        bottoms[collector].append(a if a.startswith("VSS") else b)
    return bottoms


@pytest.fixture(scope="module")
def extracted_rises(kit, extracted):
    """Each cell's rise at its resistor bottoms in the rc-extracted array at typ, and the unit current."""
    netlist = extracted["dac6_array"]
    bottoms = resistor_bottoms(netlist)
    assert {cell: len(nodes) for cell, nodes in bottoms.items()} == UNITS
    lines = ["dac6_array ground rise", *kit.model_lines(kit.corner("typ")), ".temp 27", netlist,
             "VB vb 0 1.108", "VC c vb 0.25", "XA c c c c c c c c c c c vb 0 dac6_array",
             ".option rshunt=1e12", ".control", "set numdgt=10", "op"]
    names = []
    for cell, nodes in bottoms.items():
        for k, node in enumerate(nodes):
            names.append(f"v_{cell.lower()}_{k}")
            lines.append(f"let {names[-1]} = v(xa.{node})")
    lines += [f"print {' '.join(names[i:i + 8])}" for i in range(0, len(names), 8)]
    lines += ["let total = -i(vc)", "print total", ".endc", ".end"]
    figures = spice.run("\n".join(lines) + "\n", RUNS / "extracted", kit)

    current = figures["total"] / sum(UNITS.values()) / 0.99869
    rises = {cell: sum(figures[f"v_{cell.lower()}_{k}"] for k in range(len(nodes))) / len(nodes)
             for cell, nodes in bottoms.items()}
    return rises, current


def test_report_matches_the_extracted_array(kit, extracted_rises, table, sheet):
    simulated, current = extracted_rises
    model = irdrop.report(table, SEGMENTS, LENGTH, current, SWING, sheet, irdrop.cut_resistance(kit))
    tolerance = 0.2 * model["largest_v"]
    worst = 0.0
    for cell, value in simulated.items():
        predicted = model["cells"][cell]["rise_v"]
        print(f"\n{cell}: report {predicted * 1e3:.3f} mV, extracted {value * 1e3:.3f} mV")
        worst = max(worst, abs(predicted - value))
    print(f"worst {worst * 1e3:.3f} mV apart, tolerance {tolerance * 1e3:.3f} mV")
    passes_or_listed("irdrop_crosscheck", worst <= tolerance,
                     f"worst cell {worst * 1e3:.3f} mV apart, tolerance {tolerance * 1e3:.3f} mV")


def test_taps_without_resistance_reproduce_the_extraction(kit, extracted_rises, table, sheet):
    """The drawn Metal1 with the tap diffusion at 0 ohm/sq gives the extraction's rise.

    Magic's table has no resistance class for p+ diffusion, so the guard ring
    and every tile's tap strip extract as ideal conductors under the Metal1.
    """
    simulated, current = extracted_rises
    report = ROOT / "build" / "reports" / "dac6_irdrop.json"
    raster_rises, _, _, _ = raster.run(ROOT / "build" / "gds" / "dac6_array.gds",
                                       ROOT / "build" / "reports" / "dac6_placement.json", report, sheet,
                                       taps_sheet=0.0, kit=kit)
    # the raster feeds the report's unit current, so its rise is scaled to the extraction's
    scale = current / raster.reported_metal(report)[1]
    contact = current * irdrop.cut_resistance(kit)
    worst = 0.0
    for cell, value in simulated.items():
        predicted = raster_rises[cell] * scale + contact
        print(f"\n{cell}: taps at 0 ohm/sq {predicted * 1e3:.3f} mV, extracted {value * 1e3:.3f} mV")
        worst = max(worst, abs(predicted - value) / value)
    print(f"worst {worst * 100:.1f}% apart")
    assert worst <= 0.10, f"worst cell {worst * 100:.1f}% apart"
