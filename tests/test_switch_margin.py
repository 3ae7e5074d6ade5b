# ----------------------------------------------------------------------------
# test_switch_margin.py dac6_switch VDS margins at every corner
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from kutsize import spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cell" / "switch_margin.sp"
CELLS = ROOT / "cells"
RUNS = ROOT / "build" / "tests" / "switch_margin"

SIZES = (1, 2, 4, 8)
CORNERS = ("typ", "slow", "fast", "hot", "slow_cold")
STATES = ("dp", "dn")
PORTS = "C VCAS DP DN IOUTP IOUTN VSS"

VDSSAT_SLOW = 0.2
SWITCH_PER_UNIT = 8e-6
FINGER_MIN = 0.3e-6
GRID = 10e-9
CURRENTS = ".param iref = 20u\n.param isink = 20u\n"

DEVICE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)((?:\s+\w+=\S+)+)\s*$")
SCALE = {"u": 1e-6, "n": 1e-9}


# ============================================================================
# Cells
# ============================================================================

def cell_text(units):
    return (CELLS / f"dac6_switch_{units}.spice").read_text()


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+)([un]?)", text)
    if not match:
        raise ValueError(f"cannot read '{text}' as a length")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def devices(text):
    """Instances of a cell as name, nodes, model and parameters."""
    found = {}
    for line in text.splitlines():
        match = DEVICE.match(line.strip())
        if match:
            name, *nodes, model, rest = match.groups()
            params = dict(item.split("=") for item in rest.split())
            found[name] = (nodes, model, params)
    return found


def geometry(params):
    width, length, fingers = value(params["w"]), value(params["l"]), int(params["ng"])
    return width, length, fingers, width / fingers


# ============================================================================
# Bench
# ============================================================================

def simulate(kit, corner_name, folder, cells=None):
    corner = kit.corner(corner_name)
    files = {"models.inc": "\n".join(kit.model_lines(corner)) + "\n",
             "corner.inc": f".temp {corner.temp}\n.param avdd = {corner.avdd}\n" + CURRENTS}
    for units in SIZES:
        files[f"dac6_switch_{units}.spice"] = (cells or {}).get(units, cell_text(units))
    files["dac6_unit.spice"] = (CELLS / "dac6_unit.spice").read_text()
    return spice.run(BENCH.read_text(), folder, kit, files=files)


def violations(figures, corner_name):
    """Every figure that is missing or past its limit, as readable lines."""
    found = []
    for units in SIZES:
        for state in STATES:
            for device in ("cascode", "switch"):
                name = f"n{units}.{state}.{device}"
                if name not in figures:
                    found.append(f"{name} missing")
                elif figures[name] <= 0:
                    found.append(f"{name} = {figures[name]:.3f} V, not positive")
            name = f"n{units}.{state}.cascode_vdss"
            if name not in figures:
                found.append(f"{name} missing")
            elif corner_name == "slow" and figures[name] > VDSSAT_SLOW:
                found.append(f"{name} = {figures[name]:.3f} V, above {VDSSAT_SLOW} V")
    return found


def table(figures, corner_name):
    def figure(name):
        return figures.get(name, float("nan"))

    lines = [f"\n{corner_name}: VB {figure('vb'):.3f} V, "
             f"AVDD - VCAS {figure('vcas_headroom'):.3f} V",
             "  n  state  cascode  switch  cascode VDSsat  C - VB"]
    for units in SIZES:
        for state in STATES:
            prefix = f"n{units}.{state}"
            lines.append(f"  {units}  {state:5}  {figure(prefix + '.cascode'):7.3f}"
                         f"  {figure(prefix + '.switch'):6.3f}"
                         f"  {figure(prefix + '.cascode_vdss'):14.3f}"
                         f"  {figure(prefix + '.collector'):6.3f}")
    return "\n".join(lines)


# ============================================================================
# Tests
# ============================================================================

@pytest.fixture(scope="module")
def results():
    return {}


def figures_at(kit, results, corner_name):
    if corner_name not in results:
        results[corner_name] = simulate(kit, corner_name, RUNS / corner_name)
    return results[corner_name]


@pytest.mark.parametrize("units", SIZES)
def test_cell_is_built_from_whole_fingers(units):
    text = cell_text(units)
    assert re.search(rf"^\.subckt dac6_switch_{units} {PORTS}\s*$", text, re.M)
    assert not re.search(r"\bm\s*=", text)
    body = text[text.index(".subckt"):text.index(".ends")].splitlines()[1:]
    elements = [line for line in body if line.strip() and not line.startswith("*")]
    found = devices(text)
    assert len(elements) == len(found)
    assert set(found) == {"XMcascode", "XMswitchP", "XMswitchN"}
    expected = {"XMcascode": ["S", "VCAS", "C", "VSS"],
                "XMswitchP": ["IOUTP", "DP", "S", "VSS"],
                "XMswitchN": ["IOUTN", "DN", "S", "VSS"]}
    for name, (nodes, model, params) in found.items():
        assert model == "sg13_hv_nmos"
        assert nodes == expected[name]
        width, length, fingers, finger = geometry(params)
        assert finger >= FINGER_MIN
        assert abs(finger / GRID - round(finger / GRID)) < 1e-6
        assert length >= 0.45e-6 - 1e-12
    for name in ("XMswitchP", "XMswitchN"):
        width = geometry(found[name][2])[0]
        assert width == pytest.approx(units * SWITCH_PER_UNIT)


def test_cells_scale_with_their_units():
    unit = {name: geometry(params) for name, (_, _, params) in devices(cell_text(1)).items()}
    for units in SIZES:
        for name, (_, _, params) in devices(cell_text(units)).items():
            width, length, fingers, finger = geometry(params)
            assert fingers == units * unit[name][2]
            assert finger == pytest.approx(unit[name][3])
            assert length == pytest.approx(unit[name][1])


def test_replica_copies_the_unit_cascode():
    replica = devices(BENCH.read_text())["XMreplica"][2]
    cascode = devices(cell_text(1))["XMcascode"][2]
    assert geometry(replica) == pytest.approx(geometry(cascode))


@pytest.mark.parametrize("corner_name", CORNERS)
def test_every_device_keeps_vds_margin(kit, results, corner_name):
    figures = figures_at(kit, results, corner_name)
    print(table(figures, corner_name))
    assert violations(figures, corner_name) == []


def test_cascode_vdssat_at_slow(kit, results):
    figures = figures_at(kit, results, "slow")
    worst = max(figures[f"n{units}.{state}.cascode_vdss"]
                for units in SIZES for state in STATES)
    print(f"\nslow: largest cascode VDSsat {worst:.3f} V")
    assert worst <= VDSSAT_SLOW


def test_limits_are_judged_just_past_each_edge():
    good = {f"n{units}.{state}.{figure}": 0.1
            for units in SIZES for state in STATES
            for figure in ("cascode", "switch", "cascode_vdss")}
    assert violations(good, "slow") == []
    assert violations({**good, "n8.dn.switch": -0.001}, "typ") == [
        "n8.dn.switch = -0.001 V, not positive"]
    assert violations({**good, "n1.dp.cascode": 0.0}, "typ") != []
    assert violations({**good, "n4.dn.cascode_vdss": VDSSAT_SLOW}, "slow") == []
    assert violations({**good, "n4.dn.cascode_vdss": VDSSAT_SLOW + 0.001}, "slow") != []
    assert violations({**good, "n4.dn.cascode_vdss": VDSSAT_SLOW + 0.001}, "slow_cold") == []
    missing = dict(good)
    del missing["n2.dp.cascode"]
    assert violations(missing, "typ") == ["n2.dp.cascode missing"]


def test_garbled_model_fails_the_run(kit):
    garbled = cell_text(1).replace("sg13_hv_nmos", "sg13_hv_nmos_nokit")
    with pytest.raises(spice.SpiceError):
        simulate(kit, "typ", RUNS / "garbled", cells={1: garbled})


def test_missing_ngspice_fails_the_run(kit, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        simulate(kit, "typ", RUNS / "no_ngspice")


def node_bench(text):
    """The bench without its device probes, which name schematic devices."""
    probed = {"cascode", "switch", "vdss", "refcas", "follower"}
    kept = []
    for line in text.splitlines():
        if "@n." in line:
            continue
        if line.startswith("echo") and any(f"$&{name}\"" in line for name in probed):
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


@pytest.mark.parametrize("corner_name", ("slow", "slow_cold"))
def test_extracted_cells_hold_the_schematic_bias(kit, results, extracted, corner_name):
    schematic = figures_at(kit, results, corner_name)
    corner = kit.corner(corner_name)
    files = {"models.inc": "\n".join(kit.model_lines(corner)) + "\n",
             "corner.inc": f".temp {corner.temp}\n.param avdd = {corner.avdd}\n" + CURRENTS,
             "dac6_unit.spice": (CELLS / "dac6_unit.spice").read_text()}
    for units in SIZES:
        files[f"dac6_switch_{units}.spice"] = extracted[f"dac6_switch_{units}"]
    after = spice.run(node_bench(BENCH.read_text()), RUNS / f"extracted_{corner_name}", kit,
                      files=files)
    print(f"\n{corner_name}, extracted against schematic, mV")
    for units in SIZES:
        for state in STATES:
            for node in ("shared", "collector"):
                name = f"n{units}.{state}.{node}"
                shift = after[name] - schematic[name]
                print(f"  {name:18s} {1e3 * shift:+.2f}")
                assert abs(shift) < 0.005
