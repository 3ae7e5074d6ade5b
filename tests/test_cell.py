# ----------------------------------------------------------------------------
# test_cell.py          kutsize cell: sizing, report and agreement proof
# ----------------------------------------------------------------------------

import argparse
import json
from pathlib import Path

import pytest

from kutsize.__main__ import main
from kutsize.cell import command as cell_command
from kutsize.cell import proof, relation, sizing
from kutsize.fit import fitfile
from kutsize.kit import CORNERS, CROSSINGS, Kit

ROOT = Path(__file__).resolve().parents[1]
FIT = ROOT / "tests" / "cases" / "fit_sg13g2.json"
GOAL = ["--bits", "6", "--split", "3u3b", "--lsb", "20u", "--inl", "0.5", "--yield", "0.95"]


@pytest.fixture()
def cell(capsys, tmp_path):
    def call(*args, fit=FIT):
        capsys.readouterr()
        code = main(["cell", *map(str, args), "--fit", str(fit), "--work", str(tmp_path / "work"),
                     "--report", str(tmp_path / "unit.json"), "--bias-report", str(tmp_path / "bias.json"),
                     "--agreement", str(tmp_path / "agreement.json")])
        captured = capsys.readouterr()
        return code, captured.out, captured.err
    return call


# ============================================================================
# Relation and decision
# ============================================================================

def test_relation_matches_a_hand_calculation():
    gm_r, alpha = 15.5, 0.9987
    loop = 15.5 / 0.9987
    hand = 0.05 / (1 + loop) + loop / (1 + loop) * (0.001 - 0.01)
    assert relation.predict(gm_r, alpha, 0.05, 0.001, 0.01) == pytest.approx(hand, rel=1e-12)
    assert hand == pytest.approx(-0.0054286, abs=1e-7)
    total = relation.terms(gm_r, alpha, 0.05, 0.0, 0.0047)
    assert total["is"] == pytest.approx(0.05 / 16.5204, rel=1e-4)
    assert total["resistor"] == pytest.approx(0.0047 * 15.5204 / 16.5204, rel=1e-4)


@pytest.mark.parametrize("printed, passes", [(1.2499, True), (1.2501, False), (0.7501, True),
                                             (0.7499, False)])
def test_sigma_decision_just_past_the_limit(printed, passes):
    assert proof.decide(printed, 1.0, 0.1)["sigma_passes"] is passes


@pytest.mark.parametrize("residual, passes", [(0.2499, True), (0.2501, False)])
def test_residual_decision_just_past_the_limit(residual, passes):
    assert proof.decide(1.0, 1.0, residual)["residual_passes"] is passes


@pytest.mark.parametrize("simulated", [0.0, float("nan"), -1.0])
def test_missing_simulated_sigma_fails(simulated):
    with pytest.raises(proof.ProofError):
        proof.decide(1.0, simulated, 0.1)


# ============================================================================
# Arguments and fit file
# ============================================================================

@pytest.mark.parametrize("change, message", [
    ({"--bits": "0"}, "--bits must be 1 or more"),
    ({"--bits": "1", "--split": "1b"}, "--bits 1 gives no INL or DNL"),
    ({"--split": "3u2b"}, "--split"),
    ({"--split": "3x3b"}, "--split"),
    ({"--yield": "0"}, "--yield must lie between 0 and 1"),
    ({"--yield": "1"}, "--yield must lie between 0 and 1"),
    ({"--yield": "1.5"}, "--yield must lie between 0 and 1"),
    ({"--lsb": "0"}, "--lsb must be positive"),
    ({"--lsb": "-0.00002"}, "--lsb must be positive"),
    ({"--lsb": "20x"}, "cannot read '20x'"),
    ({"--emitters": "3"}, "--emitters must be even"),
    ({"--emitters": "0"}, "--emitters must be even"),
])
def test_bad_arguments_fail_and_write_nothing(cell, tmp_path, change, message):
    args = list(GOAL) + ["--emitters", "4"]
    for key, text in change.items():
        args[args.index(key) + 1] = text
    code, out, err = cell(*args)
    assert code == 2 and message in err
    assert not (tmp_path / "unit.json").exists()


@pytest.mark.parametrize("option, text, message", [
    ("--lsb", "-20u", "--lsb must be positive"),
    ("--lsb", "0u", "--lsb must be positive"),
    ("--bits", "-6", "--bits must be 1 or more"),
    ("--inl", "-0.5", "--inl must be positive"),
    ("--inl", "0", "--inl must be positive"),
    ("--dnl", "-0.3", "--dnl must be positive"),
    ("--dominance", "-1.25", "--dominance must be positive"),
    ("--margin", "-2", "--margin must be 1 or more"),
    ("--yield", "-0.95", "--yield must lie between 0 and 1"),
    ("--emitters", "-4", "--emitters must be even and 2 or more"),
])
def test_negative_or_zero_value_is_refused_by_name(cell, tmp_path, option, text, message):
    args = list(GOAL) + ["--emitters", "4"]
    if option in args:
        args[args.index(option) + 1] = text
    else:
        args += [option, text]
    code, out, err = cell(*args)
    assert code == 2 and message in err
    assert "expected one argument" not in err
    assert not (tmp_path / "unit.json").exists()


@pytest.mark.parametrize("left_out, message", [
    (["--bits"], "--bits is required"),
    (["--split"], "--split is required"),
    (["--lsb"], "--lsb is required"),
    (["--bits", "--lsb"], "--bits and --lsb are required"),
])
def test_missing_required_option_is_named(cell, tmp_path, left_out, message):
    args = list(GOAL)
    for option in left_out:
        where = args.index(option)
        del args[where:where + 2]
    code, out, err = cell(*args)
    assert code == 2 and message in err
    assert "must be 1 or more" not in err
    assert not (tmp_path / "unit.json").exists()


def test_unknown_kit_is_named_before_the_options_are_checked(cell, tmp_path):
    code, out, err = cell("--pdk", "nokit")
    assert code == 2 and "unknown process kit 'nokit'" in err
    assert "required" not in err
    assert not (tmp_path / "unit.json").exists()


def test_missing_bias_schematic_fails_and_names_it(cell, tmp_path):
    code, out, err = cell(*GOAL, "--bias", tmp_path / "gone.spice")
    assert code == 2 and f"bias schematic {tmp_path / 'gone.spice'} does not exist" in err
    assert not (tmp_path / "unit.json").exists() and not (tmp_path / "bias.json").exists()


def test_unknown_kit_fails(cell, tmp_path):
    code, out, err = cell(*GOAL, "--pdk", "nokit")
    assert code == 2 and "unknown process kit 'nokit'" in err
    assert not (tmp_path / "unit.json").exists()


@pytest.mark.parametrize("damage, message", [
    (lambda text: text[:len(text) // 2], "not readable JSON"),
    (lambda text: "garbled\n" + text, "not readable JSON"),
    (lambda text: text.replace('"law": "r3_cmc"', '"law": "quartic"'), "unknown law 'quartic'"),
    (lambda text: text.replace('"kit_version": "sha256:', '"kit_version": "sha256:0'), "run make fit again"),
])
def test_damaged_fit_file_stops_cell(cell, tmp_path, damage, message):
    fit = tmp_path / "fit.json"
    fit.write_text(damage(FIT.read_text()))
    code, out, err = cell(*GOAL, fit=fit)
    assert code == 2 and message in err
    assert not (tmp_path / "unit.json").exists()


def test_fit_file_without_a_device_stops_cell(cell, tmp_path):
    content = json.loads(FIT.read_text())
    del content["devices"]["sg13_hv_nmos"]
    fit = tmp_path / "fit.json"
    fit.write_text(json.dumps(content))
    code, out, err = cell(*GOAL, fit=fit)
    assert code == 2 and "lacks sg13_hv_nmos" in err


# ============================================================================
# LSB within reach of an rppd chain
# ============================================================================

def reach():
    content = fitfile.load(FIT)
    return sizing.current_range(sizing.fitted_line(content), sizing.alpha_nominal(content))


def with_lsb(text):
    args = list(GOAL)
    args[args.index("--lsb") + 1] = text
    return args


@pytest.mark.parametrize("text, message", [
    ("1e9",   "--lsb 1e9 is above 2.754 mA, the largest LSB for which an rppd chain gives I R = 0.4 V"),
    ("2.76m", "--lsb 2.76m is above 2.754 mA, the largest LSB"),
    ("1p",    "--lsb 1p is below 687.6 nA, the least LSB for which an rppd chain gives I R = 0.4 V"),
    ("686n",  "--lsb 686n is below 687.6 nA, the least LSB"),
])
def test_lsb_out_of_reach_is_refused_before_ngspice(cell, tmp_path, text, message):
    code, out, err = cell(*with_lsb(text))
    assert code == 2 and message in err
    assert "so it must lie between 687.6 nA and 2.754 mA" in err
    assert not (tmp_path / "work").exists()


def test_lsb_just_inside_the_largest_passes_the_reach_check(cell, tmp_path):
    # One segment of 0.01 um is too small to meet the sigma, so sizing stops after the rppd line.
    code, out, err = cell(*with_lsb("2.75m"))
    assert "the largest LSB" not in err
    assert code == 2 and "no even emitter count" in err
    assert (tmp_path / "work" / "rppd_line").is_dir()


@pytest.mark.parametrize("end, factor, refusal", [
    (1, 0.999, None), (1, 1.001, "the largest LSB"),
    (0, 1.001, None), (0, 0.999, "the least LSB"),
])
def test_reach_check_just_past_each_limit(end, factor, refusal):
    content = fitfile.load(FIT)
    lsb = factor * reach()[end]
    args = argparse.Namespace(lsb=f"{lsb:g}", emitters=None)
    if refusal is None:
        cell_command.check_reach(content, lsb, args)
    else:
        with pytest.raises(cell_command.UsageError, match=refusal):
            cell_command.check_reach(content, lsb, args)


def chains(line, current, alpha):
    return [sizing.choose_resistor(*line, current / alpha, count) for count in sizing.counts()]


def test_reach_matches_the_sizing_on_the_kit(tmp_path):
    content = fitfile.load(FIT)
    alpha = sizing.alpha_nominal(content)
    line = sizing.resistor_line(Kit("ihp-sg13g2"), tmp_path / "work")
    least, largest = sizing.current_range(line, alpha)
    assert least == pytest.approx(reach()[0], rel=1e-3)
    assert largest == pytest.approx(reach()[1], rel=1e-3)

    for current in (1.001 * least, 0.999 * largest):
        assert len(chains(line, current, alpha)) == len(sizing.counts())
    for current in (0.999 * least, 1.001 * largest):
        with pytest.raises(sizing.SizingError, match="no chain of 1 to 99 rppd segments"):
            chains(line, current, alpha)


@pytest.mark.parametrize("damage", [
    lambda geometry: geometry["R"].pop("nominal"),
    lambda geometry: geometry["R"].update(nominal="garbled"),
    lambda geometry: geometry["R"].update(nominal=-1.0),
])
def test_fit_file_without_the_rppd_line_stops_cell(cell, tmp_path, damage):
    content = json.loads(FIT.read_text())
    damage(next(geometry for geometry in content["devices"]["rppd"]["geometries"]
                if geometry["name"] == "w0.5_l20"))
    fit = tmp_path / "fit.json"
    fit.write_text(json.dumps(content))
    code, out, err = cell(*GOAL, fit=fit)
    assert code == 2 and "no usable nominal rppd R at w = 0.5 um and l = 5 and 20 um" in err
    assert not (tmp_path / "work").exists()


# ============================================================================
# Sizing and report
# ============================================================================

@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cell")
    code = main(["cell", *GOAL, "--fit", str(FIT), "--work", str(folder / "work"),
                 "--report", str(folder / "unit.json"), "--bias-report", str(folder / "bias.json")])
    assert code == 0
    found = json.loads((folder / "unit.json").read_text())
    found["bias_report"] = json.loads((folder / "bias.json").read_text())
    return found


def test_report_holds_inputs_kit_and_figures(sized):
    assert sized["kit_version"] == json.loads(FIT.read_text())["kit_version"]
    assert sized["inputs"]["lsb"] == pytest.approx(20e-6)
    figures = sized["figures"]
    for key in ("emitters", "rppd_w", "rppd_l", "rppd_segments", "r", "gm_r", "is_term",
                "alpha_term", "resistor_term", "sigma", "required", "required_closed_form",
                "mos_w", "mos_l", "mos_area", "switch_margin"):
        assert "value" in figures[key] and "unit" in figures[key], key


def test_report_holds_the_bias_block_and_the_wake_up(sized):
    figures = sized["figures"]
    corners = {entry["corner"] for entry in sized["bias_report"]["corners"]}
    assert corners == set(CORNERS) | set(CROSSINGS)
    assert {entry["corner"] for entry in figures["bias"]} == corners
    assert {entry["corner"] for entry in figures["wake"]} == corners
    for entry in figures["wake"]:
        assert entry["wake_s"]["unit"] == "s" and entry["wake_s"]["value"] > 0, entry["corner"]
    bias = {entry["corner"]: entry for entry in figures["bias"]}
    assert bias["typ"]["sink_a"]["unit"] == "A" and bias["typ"]["c_cref_f"]["unit"] == "F"
    worst = max(figures["wake"], key=lambda entry: entry["wake_s"]["value"])
    assert figures["wake_worst_corner"]["value"] == worst["corner"]
    assert figures["wake_worst"]["value"] == pytest.approx(worst["wake_s"]["value"] * 1e9)
    print("\n" + ", ".join(f"{entry['corner']} {entry['wake_s']['value'] * 1e9:.1f} ns"
                           for entry in figures["wake"]))


def test_choice_follows_the_rules(sized):
    figures = sized["figures"]
    assert figures["emitters"]["value"] % 2 == 0
    assert figures["ir_drop"]["value"] <= 0.4
    assert figures["ratio_bound"]["value"] >= 1.25
    smaller = [row for row in figures["candidates"]
               if row["emitters"]["value"] < figures["emitters"]["value"]]
    assert all(row["ratio_bound"]["value"] < 1.25 for row in smaller)
    print(f"\nM = {figures['emitters']['value']}, R = {figures['r']['value']:.2f} kohm, "
          f"sigma {100 * figures['sigma']['value']:.3f}%")


# ============================================================================
# Agreement proof
# ============================================================================

@pytest.fixture(scope="module")
def proved(tmp_path_factory):
    folder = tmp_path_factory.mktemp("proof")
    code = main(["cell", *GOAL, "--fit", str(FIT), "--work", str(folder / "work"),
                 "--report", str(folder / "unit.json"), "--bias-report", str(folder / "bias.json"),
                 "--agreement", str(folder / "agreement.json"), "--prove"])
    return code, json.loads((folder / "agreement.json").read_text())


def test_agreement_proof_passes(proved):
    code, agreement = proved
    for result in agreement["results"]:
        print(f"\nM = {result['emitters']}: printed {100 * result['printed_sigma']:.3f}%, simulated "
              f"{100 * result['simulated_sigma']:.3f}% over {result['samples']} samples, residual "
              f"{100 * result['residual_rms']:.4f}%")
    assert code == 0
    assert len(agreement["results"]) == 2
    assert all(r["samples"] == proof.UNITS * proof.SEEDS for r in agreement["results"])


def doubled(path, device, parameter, name):
    """A copy of the fit file with one coefficient doubled, its squares and covariance with it."""
    content = json.loads(FIT.read_text())
    record = content["devices"][device]["parameters"][parameter]
    index = list(record["coefficients"]).index(name)
    entry = record["coefficients"][name]
    entry["value"] *= 2
    entry["interval"] = [2 * bound for bound in entry["interval"]]
    record["squares"][index] *= 4
    for row in range(len(record["covariance"])):
        record["covariance"][row][index] *= 4
        record["covariance"][index][row] *= 4
    path.write_text(json.dumps(content))
    return path


@pytest.mark.parametrize("device, parameter, name", [("rppd", "R", "Arsh"), ("rppd", "R", "Aw"),
                                                      ("npn13G2", "IS", "B")])
def test_doubled_coefficient_fails_the_sigma_comparison(proved, tmp_path, device, parameter, name):
    _, agreement = proved
    content = fitfile.load(doubled(tmp_path / "fit.json", device, parameter, name))
    kit = Kit("ihp-sg13g2")
    slope, head = sizing.resistor_line(kit, tmp_path / "work")
    for result in agreement["results"]:
        resistor = sizing.choose_resistor(slope, head, 20e-6 / sizing.alpha_nominal(content),
                                          result["emitters"])
        printed = sizing.candidate(content, resistor, result["emitters"], 20e-6, 0.03, 1.25, 2.0)
        decision = proof.decide(printed["sigma"], result["simulated_sigma"], result["residual_rms"])
        print(f"\n{name} doubled, M = {result['emitters']}: printed {100 * printed['sigma']:.3f}%, "
              f"simulated {100 * result['simulated_sigma']:.3f}%, ratio {decision['sigma_ratio']:.2f}")
        assert not decision["sigma_passes"]
