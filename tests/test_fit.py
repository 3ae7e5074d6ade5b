# ----------------------------------------------------------------------------
# test_fit.py           kutsize fit on the command line
# ----------------------------------------------------------------------------

import json
import math
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

import pytest

from kutsize.__main__ import main
from kutsize.fit import laws

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "tests" / "cases" / "fit_sg13g2.json"
MAKE_FIT = ["--pdk", "ihp-sg13g2", "--device", "npn13G2", "--res", "rppd",
            "--device", "sg13_lv_nmos", "--device", "sg13_hv_nmos", "--runs", "40", "--seed", "7"]


@dataclass
class Result:
    returncode: int
    stdout: str
    stderr: str


@pytest.fixture()
def kutsize(capsys, monkeypatch):
    def call(*args, path=None):
        if path:
            monkeypatch.setenv("PATH", f"{path}{os.pathsep}{os.environ['PATH']}")
        capsys.readouterr()
        code = main([str(arg) for arg in args])
        captured = capsys.readouterr()
        return Result(code, captured.out, captured.err)
    return call


@pytest.fixture()
def fit(kutsize, tmp_path):
    def call(*args, out=None, path=None):
        out = out or tmp_path / "fit.json"
        return kutsize("fit", *args, "--out", out, "--work", tmp_path / "work", path=path), out
    return call


# ============================================================================
# Arguments
# ============================================================================

def test_unknown_kit_fails(fit):
    result, out = fit("--pdk", "nokit", "--device", "npn13G2", "--runs", "2", "--seed", "7")
    assert result.returncode == 2
    assert "unknown process kit 'nokit'" in result.stderr
    assert not out.exists()


def test_unknown_kit_is_named_before_the_counts_are_checked(fit):
    result, out = fit("--pdk", "nokit")
    assert result.returncode == 2
    assert "unknown process kit 'nokit'" in result.stderr
    assert "--runs" not in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("args, message", [
    (["--device", "npn13G2", "--runs", "0", "--seed", "7"], "--runs must be 1 or more"),
    (["--device", "npn13G2", "--runs", "-3", "--seed", "7"], "--runs must be 1 or more"),
    (["--device", "npn99", "--runs", "2", "--seed", "7"], "unknown device 'npn99'"),
    (["--res", "rhigh_nokit", "--runs", "2", "--seed", "7"], "unknown resistor 'rhigh_nokit'"),
    (["--device", "rppd", "--runs", "2", "--seed", "7"], "give it with --res"),
    (["--runs", "2", "--seed", "7"], "at least one --device or --res"),
    (["--device", "npn13G2", "--runs", "2", "--seed", "0"], "--seed must be 1 or more"),
    (["--device", "npn13G2", "--runs", "2", "--seed", "-7"], "--seed must be 1 or more"),
    (["--device", "npn13G2", "--runs", "2", "--seed", "7", "--jobs", "0"], "--jobs must be 1 or more"),
    (["--device", "npn13G2", "--runs", "2", "--seed", "7", "--jobs", "-2"], "--jobs must be 1 or more"),
    (["--device", "npn13G2", "--seed", "7"], "--runs is required for a fit"),
    (["--device", "npn13G2", "--runs", "2"], "--seed is required for a fit"),
    (["--device", "npn13G2"], "--runs and --seed are required for a fit"),
])
def test_bad_arguments_fail_and_write_nothing(fit, args, message):
    result, out = fit(*args)
    assert result.returncode == 2
    assert message in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("args, message", [
    (["--show", "npn99"], "device 'npn99' is not in"),
    (["--show", "rppd", "--w", "0", "--l", "10"], "--w must be positive"),
    (["--show", "rppd", "--w", "0.5", "--l", "-1"], "--l must be positive"),
    (["--show", "rppd", "--w", "-0.5e0", "--l", "10"], "--w must be positive"),
    (["--show", "rppd", "--w", "0.5"], "--l is required for rppd"),
    (["--show", "rppd"], "--w and --l are required for rppd"),
    (["--show", "npn13G2", "--nx", "0"], "--nx must be 1 or more"),
    (["--show", "npn13G2", "--nx", "-1"], "--nx must be 1 or more"),
    (["--show", "npn13G2", "--count", "0"], "--count must be 1 or more"),
    (["--show", "npn13G2", "--pdk", "nokit"], "unknown process kit 'nokit'"),
])
def test_bad_queries_fail(kutsize, args, message):
    result = kutsize("fit", *args, "--fit", COMMITTED)
    assert result.returncode == 2
    assert message in result.stderr


@pytest.mark.parametrize("args, geometry, count", [
    (["rppd", "--w", "0.5", "--l", "9.42"], {"w_um": 0.5, "l_um": 9.42}, 1),
    (["npn13G2", "--nx", "2", "--count", "4"], {"nx": 2, "area_um2": 2 * 0.063}, 4),
    (["sg13_hv_nmos", "--w", "8", "--l", "0.45"], {"w_um": 8, "l_um": 0.45, "area_um2": 3.6}, 1),
])
def test_query_prints_the_law_at_a_size(kutsize, args, geometry, count):
    result = kutsize("fit", "--show", *args, "--fit", COMMITTED)
    assert result.returncode == 0, result.stderr
    print(f"\n{result.stdout}")
    content = json.loads(COMMITTED.read_text())
    rows = {line.split()[0]: line.split()[1:4] for line in result.stdout.splitlines()[2:]}
    parameters = content["devices"][args[0]]["parameters"]
    assert sorted(rows) == sorted(parameters)
    for name, record in parameters.items():
        value, (low, high) = laws.sigma(record, geometry, count)
        scale = 1e3 if record["unit"] == "V" else 100
        printed = [float(text) / scale for text in rows[name]]
        assert printed == pytest.approx([value, low, high], rel=1e-3)


# ============================================================================
# Failed runs
# ============================================================================

def stand_in(tmp_path, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/usr/bin/env bash\nset -o pipefail\n"
                    + script.replace("REAL", shutil.which("ngspice")))
    path.chmod(0o755)
    return folder


@pytest.fixture()
def old_file(tmp_path):
    out = tmp_path / "fit.json"
    shutil.copy(COMMITTED, out)
    return out, out.read_bytes()


def test_failed_run_stops_fit_and_keeps_the_old_file(fit, tmp_path, old_file):
    out, before = old_file
    # only npn13G2's seed 9 breaks, so that the run named does not hang on
    # which of the parallel runs fails first
    folder = stand_in(tmp_path, 'if grep -q "^.option seed=9$" deck.sp && grep -q npn13G2 deck.sp; then\n'
                                '  echo "Error: no such vector in a deliberately broken run"; exit 1\nfi\n'
                                'exec REAL "$@"\n')
    result, _ = fit(*MAKE_FIT[:6], "--runs", "2", "--seed", "8", out=tmp_path / "new.json",
                    path=folder)
    assert result.returncode == 2
    assert "npn13G2 nx1 seed 9" in result.stderr and "ngspice.out" in result.stderr
    assert not (tmp_path / "new.json").exists()
    result, _ = fit(*MAKE_FIT, out=out, path=folder)
    assert result.returncode == 2
    assert out.read_bytes() == before


def test_missing_value_stops_fit(fit, tmp_path):
    folder = stand_in(tmp_path, 'REAL "$@" | grep -v "^ib3 ="\n')
    result, out = fit("--device", "npn13G2", "--runs", "1", "--seed", "7", path=folder)
    assert result.returncode == 2
    assert "no value for ib3" in result.stderr
    assert not out.exists()


# ============================================================================
# Reproduction
# ============================================================================

def test_same_seed_gives_the_same_file(fit, tmp_path):
    first, one = fit("--device", "npn13G2", "--res", "rppd", "--runs", "2", "--seed", "7",
                     out=tmp_path / "one.json")
    second, two = fit("--device", "npn13G2", "--res", "rppd", "--runs", "2", "--seed", "7",
                      out=tmp_path / "two.json")
    assert first.returncode == 0 and second.returncode == 0, first.stderr + second.stderr
    assert one.read_bytes() == two.read_bytes()


def test_other_devices_are_kept_in_the_file(fit, tmp_path):
    out = tmp_path / "fit.json"
    for device in ("npn13G2", "sg13_hv_nmos"):
        result, _ = fit("--device", device, "--runs", "1", "--seed", "7", out=out)
        assert result.returncode == 0, result.stderr
    assert sorted(json.loads(out.read_text())["devices"]) == ["npn13G2", "sg13_hv_nmos"]
    result, _ = fit("--device", "npn13G2", "--runs", "2", "--seed", "7", out=out)
    assert result.returncode == 2 and "another kit version, seed or run count" in result.stderr


def same(made, committed, where="file"):
    """Equal trees, with numbers equal to the six digits that the file keeps."""
    if isinstance(committed, dict):
        assert isinstance(made, dict) and sorted(made) == sorted(committed), where
        for key in committed:
            same(made[key], committed[key], f"{where}.{key}")
    elif isinstance(committed, list):
        assert isinstance(made, list) and len(made) == len(committed), where
        for index, (left, right) in enumerate(zip(made, committed)):
            same(left, right, f"{where}[{index}]")
    elif isinstance(committed, float) and not isinstance(made, bool):
        assert math.isclose(made, committed, rel_tol=2e-5, abs_tol=1e-300), (where, made, committed)
    else:
        assert made == committed, (where, made, committed)


def test_fit_reproduces_the_committed_file(fit):
    result, out = fit(*MAKE_FIT)
    assert result.returncode == 0, result.stderr
    same(json.loads(out.read_text()), json.loads(COMMITTED.read_text()))


def test_comparison_sees_a_changed_figure():
    committed = json.loads(COMMITTED.read_text())
    changed = json.loads(COMMITTED.read_text())
    changed["devices"]["rppd"]["geometries"][0]["R"]["sigma"] *= 1.0001
    with pytest.raises(AssertionError):
        same(changed, committed)
