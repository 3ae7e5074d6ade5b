# ----------------------------------------------------------------------------
# test_fit_laws.py      fitted laws on synthetic samples, and the fit file
# ----------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from kutsize.fit import fitfile, laws
from kutsize.fit.benches import DEVICES
from kutsize.kit import Kit

SAMPLES = 640

# known coefficients near the kit's, as squares of the law's terms
CASES = {
    "instance_area": ("npn13G2", {"A": 0.02, "B": 0.1}),
    "pelgrom": ("sg13_lv_nmos", {"A": 0.0039, "B": 0.0002}),
    "r3_cmc": ("rppd", {"Arsh": 0.015, "Aw": 0.01, "Al": 0.01}),
}


def synthetic(law_name, seed=11):
    device, truth = CASES[law_name]
    law = laws.LAWS[law_name]
    geometries = [g.record() for g in DEVICES[device].geometries if g.count == 1]
    rng = np.random.default_rng(seed)
    sigmas = []
    for geometry in geometries:
        variance = sum(truth[name] ** 2 * term(geometry)
                       for name, term in zip(law.coefficients, law.terms))
        sigmas.append(rng.normal(0, math.sqrt(variance), SAMPLES).std(ddof=1))
    return law, truth, geometries, sigmas


@pytest.mark.parametrize("law_name", CASES)
def test_fitter_recovers_known_coefficients(law_name):
    law, truth, geometries, sigmas = synthetic(law_name)
    record = laws.fit(law, geometries, sigmas, [SAMPLES] * len(sigmas))
    for name, value in truth.items():
        entry = record["coefficients"][name]
        print(f"\n{law_name} {name}: true {value:.4g}, fitted {entry['value']:.4g} {entry['interval']}")
        assert laws.covers(entry, value)
    assert record["law_fits"]


@pytest.mark.parametrize("law_name", CASES)
def test_value_just_past_the_interval_is_not_covered(law_name):
    law, truth, geometries, sigmas = synthetic(law_name)
    record = laws.fit(law, geometries, sigmas, [SAMPLES] * len(sigmas))
    for entry in record["coefficients"].values():
        low, high = entry["interval"]
        assert not laws.covers(entry, high * 1.001 + 1e-12)
        if low > 0:
            assert not laws.covers(entry, low * 0.999)


def test_wrong_law_is_rejected_on_synthetic_samples():
    law, truth, geometries, sigmas = synthetic("pelgrom")
    inverse = laws.Law("inverse_area", ("A", "B"), (lambda g: 1 / g["area_um2"] ** 2, lambda g: 1.0),
                       False)
    record = laws.fit_variance(inverse.design(geometries), np.square(sigmas), [SAMPLES] * 4)
    chi2, dof = record[2], record[3]
    assert chi2 / dof > 10


def test_prediction_interval_holds_the_fitted_points():
    law, truth, geometries, sigmas = synthetic("r3_cmc")
    record = laws.fit(law, geometries, sigmas, [SAMPLES] * len(sigmas))
    for geometry in geometries:
        value, (low, high) = laws.sigma(record, geometry)
        exact = math.sqrt(sum(truth[name] ** 2 * term(geometry)
                              for name, term in zip(law.coefficients, law.terms)))
        assert low < value < high
        assert low <= exact <= high


def test_group_sigma_falls_by_root_of_count():
    law, truth, geometries, sigmas = synthetic("instance_area")
    record = laws.fit(law, geometries, sigmas, [SAMPLES] * len(sigmas))
    single, _ = laws.sigma(record, geometries[0])
    group, _ = laws.sigma(record, geometries[0], count=4)
    assert group == pytest.approx(single / 2, rel=1e-12)


def test_too_few_geometries_fail():
    with pytest.raises(laws.FitError, match="cannot fit"):
        laws.fit_variance([[1.0, 1.0], [0.5, 1.0]], [1e-4, 2e-4], [640, 640])


@pytest.mark.parametrize("variances", ([1e-4, 0.0, 2e-4], [1e-4, float("nan"), 2e-4]))
def test_zero_or_missing_variance_fails(variances):
    with pytest.raises(laws.FitError, match="positive, finite"):
        laws.fit_variance([[1.0, 1.0], [0.5, 1.0], [0.25, 1.0]], variances, [640] * 3)


# ============================================================================
# Fit file
# ============================================================================

@pytest.fixture()
def good(tmp_path):
    law, truth, geometries, sigmas = synthetic("pelgrom")
    record = laws.fit(law, geometries, sigmas, [SAMPLES] * len(sigmas), unit="V")
    for geometry, value in zip(geometries, sigmas):
        geometry["Vt"] = {"nominal": 0.3, "mean": 0.0, "sigma": value, "samples": SAMPLES}
    content = {"kit": "ihp-sg13g2", "kit_version": Kit("ihp-sg13g2").version(),
               "command": "kutsize fit --device sg13_lv_nmos --runs 40 --seed 7", "seed": 7,
               "runs": 40, "devices": {"sg13_lv_nmos": {"kind": "mos", "parameters": {"Vt": record},
                                                        "geometries": geometries}}}
    path = tmp_path / "fit.json"
    fitfile.write(path, content)
    return path


def test_written_file_reads_back(good):
    content = fitfile.load(good, Kit("ihp-sg13g2"))
    assert content["devices"]["sg13_lv_nmos"]["parameters"]["Vt"]["law"] == "pelgrom"


def test_truncated_file_fails(good):
    good.write_text(good.read_text()[:200])
    with pytest.raises(fitfile.FitFileError, match="not readable JSON"):
        fitfile.load(good)


def test_missing_file_fails(tmp_path):
    with pytest.raises(fitfile.FitFileError, match="does not exist"):
        fitfile.load(tmp_path / "none.json")


def edited(path, change):
    content = json.loads(path.read_text())
    change(content)
    path.write_text(json.dumps(content))


def test_unknown_law_fails(good):
    edited(good, lambda c: c["devices"]["sg13_lv_nmos"]["parameters"]["Vt"].update(law="cubic"))
    with pytest.raises(fitfile.FitFileError, match="unknown law 'cubic'"):
        fitfile.load(good)


def test_missing_coefficient_fails(good):
    edited(good, lambda c: c["devices"]["sg13_lv_nmos"]["parameters"]["Vt"]["coefficients"].pop("B"))
    with pytest.raises(fitfile.FitFileError, match="lacks coefficient B"):
        fitfile.load(good)


def test_reversed_interval_fails(good):
    def reverse(content):
        entry = content["devices"]["sg13_lv_nmos"]["parameters"]["Vt"]["coefficients"]["A"]
        entry["interval"] = entry["interval"][::-1]
    edited(good, reverse)
    with pytest.raises(fitfile.FitFileError, match="ordered interval"):
        fitfile.load(good)


def test_missing_raw_figures_fail(good):
    edited(good, lambda c: c["devices"]["sg13_lv_nmos"]["geometries"][2]["Vt"].pop("sigma"))
    with pytest.raises(fitfile.FitFileError, match="raw figures of Vt"):
        fitfile.load(good)


def test_coefficient_without_its_square_fails(good):
    edited(good, lambda c: c["devices"]["sg13_lv_nmos"]["parameters"]["Vt"]["coefficients"]["A"]
           .update(value=0.0078))
    with pytest.raises(fitfile.FitFileError, match="disagrees with its squared coefficient"):
        fitfile.load(good)


def test_garbled_number_fails(good):
    edited(good, lambda c: c["devices"]["sg13_lv_nmos"]["parameters"]["Vt"]["squares"].__setitem__(0, "x"))
    with pytest.raises(fitfile.FitFileError, match="squared coefficients"):
        fitfile.load(good)


def test_other_kit_version_stops_the_reader(good):
    edited(good, lambda c: c.update(kit_version="sha256:0000000000000000"))
    with pytest.raises(fitfile.FitFileError, match="run make fit again"):
        fitfile.load(good, Kit("ihp-sg13g2"))


def test_other_kit_name_stops_the_reader(good):
    edited(good, lambda c: c.update(kit="nokit"))
    with pytest.raises(fitfile.FitFileError, match="for kit nokit"):
        fitfile.load(good, Kit("ihp-sg13g2"))


def test_failed_write_leaves_the_old_file(good):
    before = good.read_bytes()
    with pytest.raises(TypeError):
        fitfile.write(good, {"devices": {1, 2}})
    assert good.read_bytes() == before
    assert [p.name for p in good.parent.iterdir()] == [good.name]
