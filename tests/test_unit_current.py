# ----------------------------------------------------------------------------
# test_unit_current.py  dac6_unit collector current against hand calculation
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from kutsize import spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cell" / "unit_current.sp"
CELL = ROOT / "cells" / "dac6_unit.spice"
RUNS = ROOT / "build" / "tests" / "unit_current"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

VBASE = 1.1
VCOLL = 1.5
TOLERANCE = 0.01


def drawn(text):
    """npn13G2 count, and the active segments with their length and width, of the unit."""
    devices = len(re.findall(r"^XQ\d+ ", text, re.M))
    segments = re.findall(r"^XR\d+ \S+ \S+ \S+ rppd w=([\d.]+)u l=([\d.]+)u", text, re.M)
    widths, lengths = {w for w, _ in segments}, {l for _, l in segments}
    if not devices or not segments or len(widths) != 1 or len(lengths) != 1:
        raise ValueError("the unit schematic has no regular npn13G2 row and rppd chain")
    return devices, len(segments), float(lengths.pop()) * 1e-6, float(widths.pop()) * 1e-6


DEVICES, SEGMENTS, SEGMENT_L, SEGMENT_W = drawn(CELL.read_text())


# ============================================================================
# Model card
# ============================================================================

def card(path, model):
    """Leading numbers of a model card's parameters, scale factors dropped."""
    text = Path(path).read_text(errors="replace")
    start = text.index(f".model {model}")
    end = text.index("\n.", start + 1) if "\n." in text[start + 1:] else len(text)
    values = {}
    for name, value in re.findall(r"^\+\s*(\w+)\s*=\s*'?([-+]?[\d.]+(?:[eE][-+]?\d+)?)",
                                  text[start:end], re.M):
        values[name.lower()] = float(value)
    return values


def depletion(v, p, m, fc):
    """Normalised depletion charge, with SPICE's extension above fc * p."""
    if v < fc * p:
        return p * (1 - (1 - v / p) ** (1 - m)) / (1 - m)
    knee = fc * p
    charge = p * (1 - (1 - fc) ** (1 - m)) / (1 - m)
    slope = (1 - fc * (1 + m)) * (v - knee) + m / (2 * p) * (v * v - knee * knee)
    return charge + slope / (1 - fc) ** (1 + m)


def hand_current(kit, vbase, devices=DEVICES, length_scale=1.0):
    """Collector current from IS, the base charge terms and the rppd sheet."""
    npn = card(kit.models / "sg13g2_hbt_mod.lib", "npn13G2_NX_vbic")
    rppd = card(kit.models / "resistors_mod.lib", "res_rppd")
    area = 0.25                                        # Nx * 0.25 for Nx = 1
    thermal = BOLTZMANN * (27 + 273.15) / CHARGE
    saturation = npn["is"] * area
    emitter_r = npn["re"] * 4                          # re * (4 / Nx)

    # rppd as the kit's subcircuit computes it: weff = w + 6 nm, xw = 6 nm
    sheet = 260.0
    head = 35e-6 / SEGMENT_W
    width = SEGMENT_W + 0.006e-6 + rppd["xw"] * 1e-6
    resistance = SEGMENTS * (sheet * SEGMENT_L * length_scale / width + 2 * head)

    current = 20e-6
    for _ in range(50):
        per_device = current / devices
        vbe = npn["nf"] * thermal * math.log(per_device / saturation)
        charge_e = depletion(vbe, npn["pe"], npn["me"], npn["fc"])
        charge_c = depletion(vbe - VCOLL + vbase - vbe, npn["pc"], npn["mc"], npn["fc"])
        base_charge = 1 / (1 - charge_e / npn["ver"] - charge_c / npn["vef"])
        vbe += npn["nf"] * thermal * math.log(base_charge)
        base = devices * npn["ibei"] * area * math.exp(vbe / (npn["nei"] * thermal))
        vbe += per_device * emitter_r
        current = (vbase - vbe) / resistance - base
    return current


def simulate(kit, folder, cell_text):
    deck = BENCH.read_text()
    models = "\n".join(kit.model_lines(kit.corner("typ"))) + "\n"
    return spice.run(deck, folder, kit, files={"models.inc": models,
                                               "dac6_unit.spice": cell_text})


# ============================================================================
# Tests
# ============================================================================

@pytest.fixture(scope="module")
def figures(kit):
    return simulate(kit, RUNS / "typ", CELL.read_text())


def test_unit_current_matches_hand_calculation(kit, figures):
    expected = hand_current(kit, VBASE)
    simulated = figures["ic_ua"] * 1e-6
    print(f"\ndac6_unit at VB = {VBASE} V, typ: simulated {simulated * 1e6:.3f} uA, "
          f"hand {expected * 1e6:.3f} uA, error {100 * (simulated / expected - 1):+.2f}%")
    assert simulated == pytest.approx(expected, rel=TOLERANCE)


def test_hand_calculation_sees_missing_npn_and_doubled_r(kit):
    nominal = hand_current(kit, VBASE)
    assert abs(hand_current(kit, VBASE, devices=DEVICES - 1) / nominal - 1) > 1.5 * TOLERANCE
    assert abs(hand_current(kit, VBASE, length_scale=2.0) / nominal - 1) > 30 * TOLERANCE


FAULTS = {
    "one_npn":  (lambda text: re.sub(r"^XQ2 .*$", "", text, flags=re.M), {"devices": DEVICES - 1}),
    "double_r": (lambda text: re.sub(r"^(XR\d+ .* l=)([\d.]+)u", lambda m: f"{m.group(1)}{2 * float(m.group(2)):g}u",
                                    text, flags=re.M), {"length_scale": 2.0}),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_faulty_unit_fails_the_comparison(kit, fault):
    edit, hand_case = FAULTS[fault]
    figures = simulate(kit, RUNS / fault, edit(CELL.read_text()))
    simulated = figures["ic_ua"] * 1e-6
    expected = hand_current(kit, VBASE, **hand_case)
    print(f"\n{fault}: simulated {simulated * 1e6:.3f} uA, hand for that case {expected * 1e6:.3f} uA")
    assert simulated == pytest.approx(expected, rel=TOLERANCE)
    assert simulated != pytest.approx(hand_current(kit, VBASE), rel=TOLERANCE)


def test_failed_run_fails(kit):
    broken = CELL.read_text().replace("npn13G2", "npn13G2_nokit")
    with pytest.raises(spice.SpiceError):
        simulate(kit, RUNS / "broken", broken)


def test_garbled_model_card_fails(tmp_path):
    garbled = tmp_path / "hbt.lib"
    garbled.write_text("* no model here\n")
    with pytest.raises(ValueError):
        card(garbled, "npn13G2_NX_vbic")


def test_extracted_unit_matches_its_schematic(kit, figures, extracted):
    after = simulate(kit, RUNS / "extracted", extracted["dac6_unit"])
    print(f"\nextracted dac6_unit: {after['ic_ua']:.3f} uA, schematic {figures['ic_ua']:.3f} uA")
    assert after["ic_ua"] == pytest.approx(figures["ic_ua"], rel=1e-3)
