# ----------------------------------------------------------------------------
# test_cell_mos.py      MOS comparison unit and switch leakage
# ----------------------------------------------------------------------------

import copy
import math
import time
from pathlib import Path

import pytest

from kutsize.cell import mos
from kutsize.fit import laws
from kutsize.fit.fitfile import FitFileError

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "tests" / "cell_mos"

CURRENT = 20e-6
SIGMA = 0.0054
AVDD = 3.0

# squared pelgrom coefficients of the fit file, V^2 um^2 and V^2 for Vt, um^2 and 1 for beta
LV_VT = (1.42937e-05, 1.12853e-08)
LV_BETA = (3.33337e-05, 5.97628e-08)
HV_VT = (4.98312e-05, 1.37254e-08)

# nominal beta of sg13_lv_nmos 16 x 4 um, A/V^2, and the hv beta sigma measured at 2 x 0.5 um
LV_BETA_16X4 = 1.3408e-3
HV_BETA_SIGMA_L05 = 0.00840111

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


@pytest.fixture(scope="module")
def switches(kit, content):
    return {units: mos.switch_check(kit, content, units, AVDD, RUNS / "switch") for units in (1, 8)}


def test_constants_are_the_fit_files(content):
    lv = content["devices"]["sg13_lv_nmos"]
    hv = content["devices"]["sg13_hv_nmos"]
    assert lv["parameters"]["Vt"]["squares"] == pytest.approx(LV_VT)
    assert lv["parameters"]["beta"]["squares"] == pytest.approx(LV_BETA)
    assert hv["parameters"]["Vt"]["squares"] == pytest.approx(HV_VT)
    longest = [g for g in lv["geometries"] if g["w_um"] == 16 and g["l_um"] == 4]
    assert longest[0]["beta"]["nominal"] == pytest.approx(LV_BETA_16X4)
    short = [g for g in hv["geometries"] if g["w_um"] == 2 and g["l_um"] == 0.5]
    assert short[0]["beta"]["sigma"] == pytest.approx(HV_BETA_SIGMA_L05)
    assert not hv["parameters"]["beta"]["law_fits"]


# ============================================================================
# MOS comparison unit
# ============================================================================

def hand_unit(vt_factor=2.0):
    """sigma^2 = sigma_beta^2 + (vt_factor sigma_Vt / Vov)^2 with pelgrom sigmas."""
    overdrive = 0.3
    gain = (vt_factor / overdrive) ** 2
    area = (LV_BETA[0] + gain * LV_VT[0]) / (SIGMA ** 2 - LV_BETA[1] - gain * LV_VT[1])

    # I = beta / 2 (W/L) Vov^2, with beta per square of the 16 x 4 um geometry
    per_square = LV_BETA_16X4 * 4 / 16
    ratio = 2 * CURRENT / (per_square * overdrive ** 2)
    length = round(math.sqrt(area / ratio), 2)
    width = round(ratio * length, 2)

    size = width * length
    beta_term = math.sqrt(LV_BETA[0] / size + LV_BETA[1])
    vt_term = vt_factor * math.sqrt(LV_VT[0] / size + LV_VT[1]) / overdrive
    return {"w_um": width, "l_um": length, "area_um2": size,
            "sigma": math.hypot(beta_term, vt_term), "vt_term": vt_term}


def agrees(unit, hand):
    return all(unit[key] == pytest.approx(hand[key], rel=1e-6) for key in hand)


def test_unit_matches_hand_calculation(content):
    unit = mos.size_mos_unit(content, CURRENT, SIGMA)
    hand = hand_unit()
    print(f"\nsg13_lv_nmos unit for {CURRENT * 1e6:g} uA, sigma {SIGMA:.2%}: "
          f"W {unit['w_um']:.2f} um, L {unit['l_um']:.2f} um, overdrive {unit['overdrive_v']:.2f} V, "
          f"area {unit['area_um2']:.2f} um2, predicted sigma {unit['sigma']:.4%} "
          f"(beta {unit['beta_term']:.4%}, Vt {unit['vt_term']:.4%}); "
          f"hand W {hand['w_um']:.2f} um, L {hand['l_um']:.2f} um")
    assert all(isinstance(value, float) for value in unit.values())
    assert unit["l_um"] == 4.2
    assert agrees(unit, hand)
    assert not agrees(unit, hand_unit(vt_factor=4.0))


def test_monte_carlo_agrees_with_prediction(kit, content):
    unit = mos.size_mos_unit(content, CURRENT, SIGMA)
    start = time.perf_counter()
    simulated = mos.mos_monte_carlo(kit, unit, RUNS / "monte_carlo")
    wall = time.perf_counter() - start
    loose = mos.size_mos_unit(content, CURRENT, 2 * SIGMA)
    print(f"\nsg13_lv_nmos {unit['w_um']:.2f} x {unit['l_um']:.2f} um, drains at "
          f"{simulated['drain_v']} V, gate {simulated['gate_v']:.4f} V "
          f"(overdrive {simulated['gate_v'] - unit['threshold_v']:.3f} V over the fitted Vt): "
          f"predicted sigma {unit['sigma']:.4%}, simulated {simulated['sigma']:.4%} "
          f"from {simulated['samples']} samples, {wall:.1f} s; "
          f"unit sized for {2 * SIGMA:.2%} predicts {loose['sigma']:.4%}")
    assert simulated["samples"] == 400
    assert simulated["mean_current_a"] == pytest.approx(CURRENT, rel=0.01)
    assert mos.prediction_holds(unit["sigma"], simulated["sigma"])
    assert not mos.prediction_holds(loose["sigma"], simulated["sigma"])


# ============================================================================
# Switch leakage
# ============================================================================

def test_switch_matches_hand_calculation(content, switches):
    found = switches[8]

    # one device of 64 x 0.45 um; beta from the 2 x 0.5 um measurement, above the rejected law
    area = 64 * 0.45
    vt_sigma = math.sqrt(HV_VT[0] / area + HV_VT[1])
    beta_record = content["devices"]["sg13_hv_nmos"]["parameters"]["beta"]
    upper = laws.sigma(beta_record, {"w_um": 64, "l_um": 0.45, "area_um2": area})[1][1]
    assert upper < HV_BETA_SIGMA_L05
    beta_sigma = HV_BETA_SIGMA_L05

    # Vos = dVt + (VGS - Vt) / 2 (-dbeta / beta), the pair's difference sqrt(2) times one device
    overdrive = found["overdrive_v"]
    offset = 4 * math.sqrt(2) * math.sqrt(vt_sigma ** 2 + (overdrive / 2 * beta_sigma) ** 2)

    # off switch at VGS - Vt = Vov - (AVDD - Vos), at 125 C
    thermal = BOLTZMANN * (125 + 273.15) / CHARGE
    off = found["threshold_current_a"] * math.exp(
        (overdrive - (AVDD - offset)) / (found["slope_factor"] * thermal))
    fraction = off / (8 * 20e-6)

    print(f"\nswitch of 8 units at AVDD {AVDD} V, {found['corner']} corner: "
          f"offset 4 sigma {found['offset_4sigma_v'] * 1e3:.2f} mV (hand {offset * 1e3:.2f} mV), "
          f"overdrive {overdrive:.3f} V, n {found['slope_factor']:.3f}, "
          f"off fraction {found['off_fraction']:.3g} (hand {fraction:.3g}), "
          f"{found['off_lsb']:.3g} LSB, margin {found['margin_decades']:.1f} decades, "
          f"model floor at the lowest swept gate {found['floor_lsb']:.3g} LSB")
    assert found["beta_sigma"] == pytest.approx(beta_sigma)
    assert found["offset_4sigma_v"] == pytest.approx(offset, rel=1e-9)
    assert found["offset_4sigma_v"] != pytest.approx(offset / math.sqrt(2), rel=0.05)
    assert found["off_fraction"] == pytest.approx(fraction, rel=1e-9)
    assert found["off_lsb"] == pytest.approx(fraction * 8, rel=1e-9)
    assert 1.0 < found["slope_factor"] < 2.0
    assert 0.05 < overdrive < 0.3
    assert found["passes"]
    assert found["margin_decades"] == pytest.approx(math.log10(0.01 / (fraction * 8)), rel=1e-9)


def test_larger_cell_leaks_more_lsb(switches):
    one, eight = switches[1], switches[8]
    print(f"\noff current: 1 unit {one['off_lsb']:.3g} LSB "
          f"(offset {one['offset_4sigma_v'] * 1e3:.2f} mV), 8 units {eight['off_lsb']:.3g} LSB "
          f"(offset {eight['offset_4sigma_v'] * 1e3:.2f} mV)")
    assert eight["off_lsb"] > one["off_lsb"]
    assert eight["offset_4sigma_v"] < one["offset_4sigma_v"]


# ============================================================================
# Bad inputs
# ============================================================================

@pytest.mark.parametrize("current, sigma, overdrive, message", [
    (0.0, SIGMA, 0.3, "current must be positive"),
    (-20e-6, SIGMA, 0.3, "current must be positive"),
    (CURRENT, 0.0, 0.3, "sigma.* must be positive"),
    (CURRENT, -SIGMA, 0.3, "sigma.* must be positive"),
    (CURRENT, SIGMA, 0.0, "overdrive .* must be positive"),
    (CURRENT, SIGMA, -0.3, "overdrive .* must be positive"),
])
def test_bad_unit_inputs_raise(content, current, sigma, overdrive, message):
    with pytest.raises(ValueError, match=message):
        mos.size_mos_unit(content, current, sigma, overdrive)


@pytest.mark.parametrize("units, avdd, message", [
    (3, AVDD, "units must be one of 1, 2, 4, 8"),
    (0, AVDD, "units must be one of 1, 2, 4, 8"),
    (16, AVDD, "units must be one of 1, 2, 4, 8"),
    (1, 0.0, "AVDD must be positive"),
    (1, -3.0, "AVDD must be positive"),
])
def test_bad_switch_inputs_raise(kit, content, units, avdd, message):
    with pytest.raises(ValueError, match=message):
        mos.switch_check(kit, content, units, avdd, RUNS / "bad")


def test_fit_without_lv_nmos_fails(content):
    reduced = copy.deepcopy(content)
    del reduced["devices"]["sg13_lv_nmos"]
    with pytest.raises(FitFileError, match="fit file holds no sg13_lv_nmos .*--device sg13_lv_nmos"):
        mos.size_mos_unit(reduced, CURRENT, SIGMA)
