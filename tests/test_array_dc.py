# ----------------------------------------------------------------------------
# test_array_dc.py      array post script against hand calculation
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "tests" / "array_dc"

UNIT = 20e-6
UNITS = {"i_c0": 1, "i_c1": 2, "i_c2": 4, **{f"i_c{index}": 8 for index in range(3, 10)}}
TOLERANCE = 1e-5


# ============================================================================
# Made-up logs
# ============================================================================

def currents(**errors):
    """Cell currents in A, ideal but for the given errors in units."""
    return {name: (units + errors.get(name, 0.0)) * UNIT for name, units in UNITS.items()}


def log(found):
    lines = ["Circuit: * run at tt, 3.3 v, 27 c",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "No. of Data Rows : 1",
             "vb = 1.1096074072e+00"]
    lines += [f"{name} = {value:.10e}" for name, value in found.items()]
    lines += ["i_cref = 1.9994877009e-05", "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


def post(case, text):
    folder = RUNS / case
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").unlink(missing_ok=True)
    if text is not None:
        (folder / "run.log").write_text(text)
    return subprocess.run([sys.executable, "-m", "benches.array.post"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def figures(result):
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"inl_lsb", "dnl_lsb"}, result.stdout
    return float(printed["inl_lsb"]), float(printed["dnl_lsb"])


def refused(result, words):
    assert result.returncode != 0, result.stdout
    assert "inl_lsb" not in result.stdout and "dnl_lsb" not in result.stdout, result.stdout
    assert words in result.stderr, result.stderr


# ============================================================================
# Hand calculation
# ============================================================================

# Errors of +0.84 and -0.21 units make the full scale 63.63 units, an LSB of
# 1.01 units, and the endpoint line k x 1.01 at code k.
#
# C3 +0.84, C9 -0.21: C3 switches at code 8, giving 8.84 against 8.08, so INL
# 0.76 / 1.01; the step into code 8 is 1.84 units, so DNL 0.83 / 1.01.
#
# C3 -0.21, C9 +0.84: code 55 gives 54.79 against 55.55, so INL -0.76 / 1.01;
# the step into code 56 is 1.84 units, so DNL 0.83 / 1.01.
#
# With C4 to C8 equal, swapping C3 and C9 reverses the unary order, which turns
# the INL at code k into minus that at code 63 - k, so both orders give the
# same figures. Errors on C3 and C4 tell the orders apart:
#
# C3 +0.84, C4 -0.21: as in the first case, code 8 gives 8.84 against 8.08,
# so INL 0.76 / 1.01, and the step into code 8 is 1.84 units, so DNL 0.83 / 1.01.
#
# C3 -0.21, C4 +0.84: code 15 gives 14.79 against 15.15 and code 16 gives 16.63
# against 16.16, so INL 0.47 / 1.01; the step into code 16 is 1.84 units, so
# DNL 0.83 / 1.01.
CASES = {
    "c3_high_c9_low": ({"i_c3": 0.84, "i_c9": -0.21}, 0.76 / 1.01, 0.83 / 1.01),
    "c3_low_c9_high": ({"i_c3": -0.21, "i_c9": 0.84}, 0.76 / 1.01, 0.83 / 1.01),
    "c3_high_c4_low": ({"i_c3": 0.84, "i_c4": -0.21}, 0.76 / 1.01, 0.83 / 1.01),
    "c3_low_c4_high": ({"i_c3": -0.21, "i_c4": 0.84}, 0.47 / 1.01, 0.83 / 1.01),
}


# ============================================================================
# Tests
# ============================================================================

@pytest.mark.parametrize("case", CASES)
def test_hand_calculation(case):
    errors, inl, dnl = CASES[case]
    found = figures(post(case, log(currents(**errors))))
    print(f"\n{case}: INL {found[0]:.6f} LSB (hand {inl:.6f}), "
          f"DNL {found[1]:.6f} LSB (hand {dnl:.6f})")
    assert found == pytest.approx((inl, dnl), rel=TOLERANCE)


def test_missing_current():
    found = currents(i_c3=0.84, i_c9=-0.21)
    del found["i_c5"]
    refused(post("missing_current", log(found)), "i_c5 is not in the log")


GARBLED = {
    "cut_by_message": "i_c5 = 1.6000Note: Starting dynamic gmin stepping",
    "not_a_number": "i_c5 = nan",
    "empty": "i_c5 = ",
    "printed_twice": "i_c5 = 1.6000063668e-04\ni_c5 = 1.7000063668e-04",
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_log(case):
    text, count = re.subn(r"(?m)^i_c5 = .*$", GARBLED[case], log(currents(i_c3=0.84, i_c9=-0.21)))
    assert count == 1
    refused(post(f"garbled_{case}", text), "i_c5")


def test_missing_log():
    refused(post("missing_log", None), "run.log does not exist")
