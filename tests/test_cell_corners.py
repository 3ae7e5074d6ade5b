# ----------------------------------------------------------------------------
# test_cell_corners.py  VCE, headroom, base node and wake-up of the unit
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from kutsize import spice
from kutsize.cell import basecap, corners, relation, sizing, wakeup
from kutsize.kit import CROSSINGS, KitError
from kutsize.runner import RunError

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "tests" / "cell_corners"
TILE = (ROOT / "cells" / "dac6_unit.spice").read_text()
TILE_EMITTERS = len(re.findall(r"^XQ\d+ ", TILE, re.M))
UNIT = sizing.Resistor(0.5, 9.55, 4, 507.8 * 9.55, 140.0)
TOLERANCE = 0.20


# ============================================================================
# Worst picks
# ============================================================================

def vce_row(corner, vce):
    return {"corner": corner, "spec": True, "device": "unit", "vce": vce, "ib": 1e-9}


@pytest.mark.parametrize("order", (0, 1))
def test_worst_vce_is_the_greatest_in_either_order(order):
    rows = [vce_row("typ", 0.95), vce_row("fast", 1.05)]
    rows = rows if order == 0 else rows[::-1]
    assert corners.worst(rows, "vce", largest=True)["corner"] == "fast"


def headroom_row(corner, cascode, vcas):
    return {"corner": corner, "spec": True, "cascode": cascode, "switch_p": 0.6, "switch_n": 0.6,
            "ref_cascode": 0.5, "follower": 2.0, "vcas": vcas}


@pytest.mark.parametrize("order", (0, 1))
def test_smallest_headroom_in_either_order(order):
    rows = [headroom_row("slow", 0.45, 0.77), headroom_row("slow_cold", 0.30, 0.50)]
    rows = rows if order == 0 else rows[::-1]
    least = corners.smallest_headroom(rows)
    assert (least["device"], least["corner"], least["value"]) == ("cascode", "slow_cold", 0.30)


def test_no_rows_fail():
    with pytest.raises(corners.CornerError):
        corners.worst([], "vce", largest=True)


@pytest.mark.parametrize("vce, spec, failing", [(1.4999, True, 0), (1.5, True, 1), (1.5, False, 1)])
def test_vce_limit_just_past_the_row(vce, spec, failing):
    row = dict(vce_row("fast" if spec else "ff_wcs_cold", vce), spec=spec)
    found = corners.failures([row], [])
    assert len(found) == failing
    assert all(kind is spec for kind, _ in found)


def test_headroom_at_zero_fails():
    assert corners.failures([], [headroom_row("slow", 0.0, 0.7)]) != []
    assert corners.failures([], [headroom_row("slow", 0.001, 0.7)]) == []


# ============================================================================
# Bench runs
# ============================================================================

def test_every_corner_and_crossing_holds(kit):
    results = corners.run(kit, corners.unit_netlist(4, UNIT), 20e-6, 20e-6, RUNS / "every")
    vce = corners.vce_rows(results, 4)
    headroom = corners.headroom_rows(results)
    top = corners.worst(vce, "vce", largest=True)
    least = corners.smallest_headroom(headroom)
    print(f"\nworst VCE {top['vce']:.3f} V ({top['device']}, {top['corner']}), least headroom "
          f"{least['value']:.3f} V ({least['device']}, {least['corner']})")
    assert set(results) == {"typ", "slow", "fast", "hot", *CROSSINGS}
    assert corners.failures(vce, headroom) == []


def test_bench_that_fails_to_converge_fails(kit):
    # a node whose current 1 + V^2 has no real root; ngspice gives up after its
    # gmin, source and transient stepping, about 40 s on one core
    broken = corners.unit_netlist(4, UNIT).replace(
        ".ends dac6_unit", "Bnone NX VSS I=1+v(NX)*v(NX)\n.ends dac6_unit")
    with pytest.raises(RunError, match="corner typ"):
        corners.run(kit, broken, 20e-6, 20e-6, RUNS / "broken", names=["typ"])


def test_missing_figure_fails(kit, monkeypatch, tmp_path):
    bench = tmp_path / "switch_margin.sp"
    bench.write_text(re.sub(r'^echo "ref\.vce = .*\n', "", corners.BENCH.read_text(), flags=re.M))
    monkeypatch.setattr(corners, "BENCH", bench)
    with pytest.raises(RunError, match="no value for ref.vce"):
        corners.run(kit, corners.unit_netlist(4, UNIT), 20e-6, 20e-6, RUNS / "missing",
                    names=["typ"])


def test_unknown_corner_fails(kit):
    with pytest.raises(KitError, match="unknown corner 'tepid'"):
        corners.run(kit, corners.unit_netlist(4, UNIT), 20e-6, 20e-6, RUNS / "tepid",
                    names=["tepid"])


# ============================================================================
# Base-node capacitance
# ============================================================================

def card(kit):
    text = (kit.models / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    start = text.index(".model npn13G2_NX_vbic")
    block = text[start:text.index("\n.", start + 1)]
    values = {}
    for name, number, scale in re.findall(r"^\+\s*(\w+)\s*=\s*'?([-+\d.eE]+)(\*\(Nx\*0\.25\)(?:\*\*[\d.]+)?)?",
                                          block, re.M):
        exponent = re.search(r"\*\*([\d.]+)", scale or "")
        values[name.lower()] = float(number) * (0.25 ** float(exponent.group(1)) if exponent
                                                else 0.25 if scale else 1.0)
    return values


def depletion(v, capacitance, potential, grading, fc):
    if v < fc * potential:
        return capacitance * (1 - v / potential) ** -grading
    return capacitance * (1 - fc) ** -(1 + grading) * (1 - fc * (1 + grading) + grading * v / potential)


def test_capacitance_of_one_device_matches_its_card(kit):
    corner = kit.corner("typ")
    single = corners.unit_netlist(1, UNIT)
    bias = spice.run("\n".join([
        "one npn13G2 on its rppd", *kit.model_lines(corner), ".temp 27", single,
        "VB b 0 1.108", "VC c 0 1.358", "XDUT c b 0 dac6_unit", ".option rshunt=1e12",
        ".control", "set numdgt=10", "op", "let ic = -i(vc)", "let ve = v(xdut.e)",
        "print ic ve", ".endc", ".end"]) + "\n", RUNS / "one_bias", kit)
    simulated = basecap.device_share(kit, [corner], single, {"typ": 1.108}, RUNS / "one")["typ"]["cap"]

    values = card(kit)
    vbe, vbc = 1.108 - bias["ve"], -0.25
    gm_r = bias["ic"] / relation.thermal_voltage() * bias["ve"] / bias["ic"]
    emitter = depletion(vbe, values["cje"], values["pe"], values["me"], values["fc"]) + values["cbeo"]
    emitter += values["tf"] * bias["ic"] / (values["nf"] * relation.thermal_voltage())
    collector = depletion(vbc, values["cjc"] + values["cjep"], values["pc"], values["mc"], values["fc"])
    hand = collector + values["cbco"] + emitter / (1 + gm_r)
    print(f"\none npn13G2 at VBE {vbe:.3f} V, {bias['ic'] * 1e6:.2f} uA: simulated "
          f"{simulated * 1e15:.3f} fF, card {hand * 1e15:.3f} fF")
    assert simulated == pytest.approx(hand, rel=0.05, abs=0)
    assert simulated != pytest.approx(2 * hand, rel=0.05, abs=0)


def extracted_block(kit, netlist, corner_name, vbase, folder):
    corner = kit.corner(corner_name)
    text = basecap.deck(kit, corner, netlist, vbase).replace(
        "XDUT c b 0 dac6_unit", "XDUT c c c c c c c c c b b b 0 dac6_unit_abut")
    return basecap.settled(spice.run(text, folder, kit), corner_name)


@pytest.mark.parametrize("corner_name, vbase", (("typ", 1.121), ("slow", 1.057)))
def test_prediction_matches_the_extracted_block(kit, extracted, corner_name, vbase):
    block = extracted_block(kit, extracted["dac6_unit_abut"], corner_name, vbase,
                            RUNS / f"block_{corner_name}")
    device = basecap.device_share(kit, [kit.corner(corner_name)], TILE, {corner_name: vbase},
                                  RUNS / f"tile_{corner_name}")[corner_name]
    predicted = basecap.array(device, basecap.wiring_per_tile(kit, TILE_EMITTERS), vbase, 9)
    print(f"\n{corner_name}, 9 tiles: small-signal {predicted['cap'] * 1e15:.1f} fF predicted, "
          f"{block['cap'] * 1e15:.1f} fF extracted; charge {predicted['charge'] * 1e15:.1f} fC "
          f"predicted, {block['charge'] * 1e15:.1f} fC extracted")
    for name in ("cap", "charge"):
        assert predicted[name] == pytest.approx(block[name], rel=TOLERANCE, abs=0)
        assert 2 * predicted[name] != pytest.approx(block[name], rel=TOLERANCE, abs=0)
        assert predicted[name] / 2 != pytest.approx(block[name], rel=TOLERANCE, abs=0)


def test_wiring_share_needs_the_kit_table(kit, monkeypatch, tmp_path):
    (tmp_path / "magic").mkdir()
    (tmp_path / "magic" / "ihp-sg13g2-extract.tech").write_text("extract\n style ngspice\n")
    monkeypatch.setattr(kit, "tech", tmp_path)
    with pytest.raises(basecap.CapacitanceError, match="no typical variant"):
        basecap.wiring_per_tile(kit, 2)


# ============================================================================
# Wake-up
# ============================================================================

def test_wake_up_matches_a_hand_calculation():
    bias = wakeup.Bias()
    found = wakeup.predict(bias, 20e-6, 0.39966, 20.027e-6, 27, 0.64e-12, 1.1e-12, 1.108, 1.942,
                           64 * 27e-9)
    resistance = 0.39966 / 20.027e-6
    gm = 1 / (resistance + 0.0258520 / 20e-6)
    tau = 0.7e-12 / gm
    band = 0.5 / 63 * 20e-6 / gm
    hand = 40e-9 + tau * math.log(0.020 / band) + 0.3e-9 * math.log(126)
    print(f"\nwake-up at typ: {found['wake_s'] * 1e9:.2f} ns, hand {hand * 1e9:.2f} ns")
    assert found["wake_s"] == pytest.approx(hand, rel=1e-4)
    assert found["wake_s"] == pytest.approx(67.9e-9, abs=0.1e-9)
    charge = 1.1e-12 + 2e-12 * 1.108 + 0.7e-12 * 1.942
    assert found["precharge_s"] == pytest.approx(charge / 200e-6, rel=1e-9)


def test_wake_up_settles_at_once_inside_the_band():
    bias = wakeup.Bias(replica_v=0.001)
    found = wakeup.predict(bias, 20e-6, 0.4, 20e-6, 27, 0.6e-12, 1e-12, 1.1, 1.9, 0.0)
    assert found["settle_s"] == 0.0
