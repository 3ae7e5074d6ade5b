# ----------------------------------------------------------------------------
# test_fit_crosscheck.py fitted mismatch against the kit's model cards
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from kutsize import spice
from kutsize.fit import benches, laws

from conftest import passes_or_listed

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "tests" / "fit_crosscheck"


def card_value(path, pattern):
    match = re.search(pattern, Path(path).read_text(errors="replace"))
    if match is None:
        raise ValueError(f"'{pattern}' is not in {path}")
    return float(match.group(1))


def parameter(content, device, name):
    return content["devices"][device]["parameters"][name]


def singles(content, device):
    return [g for g in content["devices"][device]["geometries"] if g.get("count", 1) == 1]


# ============================================================================
# npn13G2: agauss(1, 0.1) on the instance area
# ============================================================================

def test_npn_is_sigma_matches_the_area_draw(kit, content):
    draw = card_value(kit.models / "sg13g2_hbt_mod_mismatch.lib", r"qarea='agauss\(1,\s*([\d.]+)")
    record = parameter(content, "npn13G2", "IS")
    assert laws.covers(record["coefficients"]["B"], draw)
    for geometry in singles(content, "npn13G2"):
        value, (low, high) = laws.sigma(record, geometry)
        print(f"\nNx = {geometry['nx']}: sigma(dIS/IS) {value:.4f} [{low:.4f}, {high:.4f}], card {draw}")
        assert low <= draw <= high
        assert not low <= 2 * draw <= high
        assert not low <= draw / 2 <= high


def test_npn_groups_fall_by_root_of_count(content):
    groups = parameter(content, "npn13G2", "IS")["groups"]
    assert sorted(g["count"] for g in groups) == [2, 4]
    for group in groups:
        assert group["agrees"], group


def test_npn_area_law_cannot_be_told_apart(content):
    record = parameter(content, "npn13G2", "IS")
    assert record["area_term"] == "not resolved"
    used = singles(content, "npn13G2")
    inverse = inverse_law(laws.LAWS["instance_area"])
    alternative = laws.fit(inverse, used, [g["IS"]["sigma"] for g in used],
                           [g["IS"]["samples"] for g in used])
    assert record["law_fits"] and alternative["law_fits"]


def inverse_law(law):
    """The same law with every term's sigma going as 1/x instead of 1/sqrt(x)."""
    terms = tuple((lambda g, term=term: term(g) ** 2) for term in law.terms)
    return laws.Law(law.name, law.coefficients, terms, law.per_instance)


# ============================================================================
# rppd: smm_rsh, smm_w, smm_l and the gauss(1, 1) shift
# ============================================================================

def rppd_card(kit):
    path = kit.models / "resistors_mod_mismatch.lib"
    block = re.search(r"\.subckt rppd\b.*?\.ends", path.read_text(errors="replace"), re.S).group(0)
    values = {name: card_value_in(block, rf"\b{name}\s*=\s*([\d.eE+-]+)")
              for name in ("smm_rsh", "smm_w", "smm_l", "xw")}
    values["dw"] = card_value_in(block, r"weff\s*=\s*w\s*\+\s*([\d.eE+-]+)") * 1e6
    return values


def card_value_in(text, pattern):
    match = re.search(pattern, text)
    if match is None:
        raise ValueError(f"'{pattern}' is not in the rppd subcircuit")
    return float(match.group(1))


def rppd_hand(card, w, l, scale=None):
    """Mean and sigma of dR/R of the body, from the card, with nsmm = gauss(1, 1)."""
    scale = scale or {}
    width = w + card["dw"]
    effective = width + card["xw"]
    sheet = 0.01 * card["smm_rsh"] * scale.get("smm_rsh", 1) / math.sqrt(width * l)
    across = card["smm_w"] * scale.get("smm_w", 1) / math.sqrt(l) / effective
    along = card["smm_l"] * scale.get("smm_l", 1) / math.sqrt(width) / l
    mean = math.exp(sheet + sheet ** 2 / 2) * (1 + along) * (1 - across + 2 * across ** 2) - 1
    return mean, math.sqrt(sheet ** 2 + across ** 2 + along ** 2)


def mean_shift_chi2(content, card, scale=None):
    total = 0.0
    for geometry in singles(content, "rppd"):
        mean, _ = rppd_hand(card, geometry["w_um"], geometry["l_um"], scale)
        raw = geometry["R"]
        total += ((raw["mean"] - mean) / (raw["sigma"] / math.sqrt(raw["samples"]))) ** 2
    return total


def test_rppd_coefficients_hold_the_card(kit, content):
    card = rppd_card(kit)
    coefficients = parameter(content, "rppd", "R")["coefficients"]
    expected = {"Arsh": 0.01 * card["smm_rsh"], "Aw": card["smm_w"], "Al": card["smm_l"]}
    for name, value in expected.items():
        print(f"\n{name}: fitted {coefficients[name]['value']:.4g} {coefficients[name]['interval']}, "
              f"card {value:.4g}")
        assert laws.covers(coefficients[name], value)
    for name in ("Arsh", "Aw"):
        assert not laws.covers(coefficients[name], 2 * expected[name])
        assert not laws.covers(coefficients[name], expected[name] / 2)


def test_rppd_sigma_at_every_geometry_holds_the_card(kit, content):
    card = rppd_card(kit)
    record = parameter(content, "rppd", "R")
    for geometry in singles(content, "rppd"):
        _, hand = rppd_hand(card, geometry["w_um"], geometry["l_um"])
        value, (low, high) = laws.sigma(record, geometry)
        assert low <= hand <= high, (geometry["name"], hand, low, high)


def test_rppd_mean_shift_follows_the_card(kit, content):
    card = rppd_card(kit)
    limit = stats.chi2.ppf(0.999, len(singles(content, "rppd")))
    nominal = mean_shift_chi2(content, card)
    print(f"\nrppd mean shift: chi2 {nominal:.1f} on {len(singles(content, 'rppd'))}, limit {limit:.1f}")
    assert nominal < limit


@pytest.mark.parametrize("name", ("smm_rsh", "smm_w", "smm_l"))
@pytest.mark.parametrize("factor", (2.0, 0.5))
def test_rppd_mean_shift_sees_a_factor_of_two(kit, content, name, factor):
    card = rppd_card(kit)
    limit = stats.chi2.ppf(0.999, len(singles(content, "rppd")))
    assert mean_shift_chi2(content, card, {name: factor}) > limit


# ============================================================================
# MOS: delvto_mm / sqrt(W L), read through a diode
# ============================================================================

MOS_CARDS = {"sg13_lv_nmos": ("sg13g2_moslv_mismatch.lib", "sg13g2_lv_nmos_delvto_mm"),
             "sg13_hv_nmos": ("sg13g2_moshv_mismatch.lib", "sg13g2_hv_nmos_delvto_mm")}


def diode_sensitivity(kit, name):
    """gm / (gm + gds) of the nominal device at both diode points, by a second simulation."""
    device = benches.DEVICES[name]
    lines = [f"{name} diode gm and gds", kit.section(device.library, device.section),
             f".temp {benches.TEMP}"]
    probes = []
    for index, geometry in enumerate(device.geometries):
        low = device.current * geometry.w / geometry.l
        for point, current in (("low", low), ("high", low * benches.MOS_STEP)):
            node = f"g{index}{point}"
            lines += [f"I{node} 0 {node} {current:.6e}",
                      f"X{node} {node} {node} 0 0 {name} w={geometry.w}u l={geometry.l}u"]
            probes.append((geometry.name, point, f"@n.x{node}.n{name}"))
    lines += [".control", "set numdgt=10", "op"]
    for index, (_, _, probe) in enumerate(probes):
        lines += [f"let gm{index} = {probe}[gm]", f"let gds{index} = {probe}[gds]",
                  f"print gm{index} gds{index}"]
    lines += [".endc", ".end"]
    figures = spice.run("\n".join(lines) + "\n", RUNS / name, kit)
    found = {}
    for index, (geometry, point, _) in enumerate(probes):
        gm, gds = figures[f"gm{index}"], figures[f"gds{index}"]
        found.setdefault(geometry, {})[point] = gm / (gm + gds)
    # the two-point threshold is 2 VGS(I) - VGS(4 I)
    return {geometry: 2 * s["low"] - s["high"] for geometry, s in found.items()}


@pytest.mark.parametrize("name", MOS_CARDS)
def test_mos_vt_matches_delvto_through_the_diode(kit, content, name):
    library, key = MOS_CARDS[name]
    delvto = card_value(kit.models / library, rf"{key}\s*=\s*([\d.eE+-]+)")
    sensitivity = diode_sensitivity(kit, name)
    record = parameter(content, name, "Vt")
    for geometry in singles(content, name):
        hand = sensitivity[geometry["name"]] * delvto / math.sqrt(geometry["w_um"] * geometry["l_um"])
        value, (low, high) = laws.sigma(record, geometry)
        print(f"\n{name} {geometry['name']}: sigma(Vt) {value * 1e3:.3f} mV "
              f"[{low * 1e3:.3f}, {high * 1e3:.3f}], card {hand * 1e3:.3f} mV "
              f"(read at {sensitivity[geometry['name']]:.3f} of delvto)")
        assert low <= hand <= high
        assert not low <= 2 * hand <= high
        assert not low <= hand / 2 <= high
    mean = float(np.mean(list(sensitivity.values())))
    assert laws.covers(record["coefficients"]["A"], mean * delvto)


# ============================================================================
# Laws against the data
# ============================================================================

@pytest.mark.parametrize("device, name", (("rppd", "R"), ("sg13_lv_nmos", "Vt"), ("sg13_hv_nmos", "Vt")))
def test_inverse_area_law_is_rejected_where_the_area_term_is_resolved(content, device, name):
    record = parameter(content, device, name)
    first = next(iter(record["coefficients"].values()))
    assert first["resolved"] and record["law_fits"]
    used = singles(content, device)
    alternative = laws.fit(inverse_law(laws.LAWS[record["law"]]), used,
                           [g[name]["sigma"] for g in used], [g[name]["samples"] for g in used],
                           unit=record["unit"] if record["unit"] == "V" else "relative")
    print(f"\n{device} {name}: chi2 {record['chi2']:.1f} against 1/area {alternative['chi2']:.1f}")
    assert not alternative["law_fits"]


CASES = [(device, name) for device in ("npn13G2", "rppd", "sg13_lv_nmos", "sg13_hv_nmos")
         for name in benches.DEVICES[device].parameters]


@pytest.mark.parametrize("device, name", CASES)
def test_every_law_fits_its_data(content, device, name):
    record = parameter(content, device, name)
    passes_or_listed(f"fit_law_{device}_{name}", record["law_fits"],
                     f"chi2 {record['chi2']:.1f} on {record['dof']}")
