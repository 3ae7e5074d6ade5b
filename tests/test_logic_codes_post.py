# ----------------------------------------------------------------------------
# test_logic_codes_post.py  pattern check and delays of the dac6_logic bench
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import rawfiles
from benches.logic import codes as schedule
from benches.logic import codes_post as post

ROOT = Path(__file__).resolve().parents[1]

AVDD  = 3.0
DVDD  = 1.2
STEP  = 20e-12
RISE  = 2.0e-9          # CLK pin to a rising gate
FALL  = 2.5e-9


def points_wave(time, points, high):
    times, values = zip(*points)
    return high * np.interp(time, times, values)


def waves(delays=None, wrong=None, level=None):
    """The bench's waveforms for a block that works: each gate moves RISE or FALL after
    its CLK pin edge, or as delays[(gate, sense)] gives. wrong=(index, gate) holds one
    gate at its old level through that period; level=(index, gate, share) parks one gate
    at that share of AVDD at the end of that period."""
    delays = delays or {}
    time = np.arange(0.0, schedule.STOP + 2 * STEP, STEP)
    found = {"time": time, "avdd": np.full_like(time, AVDD), "dvdd": np.full_like(time, DVDD),
             "clk": points_wave(time, schedule.clock_points(), DVDD)}
    pd = [(0.0, 0), (schedule.PD_RISE, 0), (schedule.PD_RISE + schedule.EDGE, 1),
          (schedule.PD_RISE + schedule.PD_HIGH, 1), (schedule.PD_RISE + schedule.PD_HIGH + schedule.EDGE, 0)]
    found["pd"] = points_wave(time, pd, DVDD)
    edges = [edge + schedule.EDGE / 2 for edge in schedule.clock_edges()]
    down = schedule.PD_RISE + schedule.EDGE / 2 + 0.5e-9
    back = schedule.PD_RISE + schedule.PD_HIGH + schedule.EDGE / 2 + 1e-9
    for cell in range(10):
        for gate in (f"dp{cell}", f"dn{cell}"):
            wave = np.zeros_like(time)
            level_now = None
            for index, (edge, code) in enumerate(zip(edges, schedule.CODES)):
                on = schedule.thermometer(code)[cell]
                target = on if gate.startswith("dp") else 1 - on
                if level_now is None:
                    wave[:] = target
                elif target != level_now:
                    sense = "rise" if target else "fall"
                    at = edge + delays.get((gate, sense), RISE if target else FALL)
                    if wrong != (index, gate):
                        wave = np.where(time >= at, target, wave)
                        # a 100 ps linear edge centred on the crossing
                        ramp = (time > at - 50e-12) & (time < at + 50e-12)
                        wave[ramp] = level_now + (target - level_now) * (time[ramp] - at + 50e-12) / 100e-12
                    else:
                        target = level_now
                level_now = target
            wave = np.where((time >= down) & (time < back), 0.0, wave)
            found[gate] = AVDD * wave
    if level:
        index, gate, share = level
        end = schedule.clock_edges()[index] + schedule.PERIOD - post.LATE
        near = np.abs(time - end) < 3 * STEP
        found[gate][near] = share * AVDD
    return found


def figures(found):
    return post.figures(found)


# ============================================================================
# Pattern
# ============================================================================

def test_a_working_block_gives_no_wrong_code():
    found, wrong, errors, _ = figures(waves())
    assert found["codes"] == len(schedule.CODES) and found["wrong_codes"] == 0
    assert found["pd_errors"] == 0 and found["missed_edges"] == 0 and not wrong and not errors
    assert found["clk_gate_ns"] == pytest.approx(FALL * 1e9, abs=0.02)
    assert found["clk_gate_least_ns"] == pytest.approx(RISE * 1e9, abs=0.02)


def test_one_wrong_gate_in_one_code_counts():
    found, wrong, *_ = figures(waves(wrong=(40, "dp7")))
    assert found["wrong_codes"] == 1 and wrong[0][:2] == (40, 40) and wrong[0][2] == ["dp7"]


@pytest.mark.parametrize("share, counted", [(0.899, 1), (0.901, 0)])
def test_a_high_gate_just_under_its_level_is_wrong(share, counted):
    code = schedule.CODES[20]
    cell = schedule.thermometer(code).index(1)
    found, *_ = figures(waves(level=(20, f"dp{cell}", share)))
    assert found["wrong_codes"] == counted


def test_a_gate_left_high_in_power_down_counts():
    found = waves()
    stuck = (found["time"] > schedule.PD_RISE) & (found["time"] < schedule.PD_RISE + schedule.PD_HIGH)
    found["dp9"][stuck] = AVDD
    assert figures(found)[0]["pd_errors"] == 1


# ============================================================================
# Delays and skew
# ============================================================================

@pytest.mark.parametrize("slow, fast", [("dp3", "dn7"), ("dn7", "dp3")])
def test_skew_and_the_worst_delay_take_either_order(slow, fast):
    delays = {(slow, "rise"): 2.8e-9, (fast, "rise"): 1.7e-9}
    found, _, _, worst = figures(waves(delays))
    assert found["skew_rise_ns"] == pytest.approx(1.1, abs=0.02)
    assert found["clk_gate_rise_ns"] == pytest.approx(2.8, abs=0.02)
    assert found["clk_gate_ns"] == pytest.approx(2.8, abs=0.02)
    assert worst[1] == slow and worst[2] == 1
    assert found["skew_fall_ns"] == pytest.approx(0.0, abs=0.02)


def test_the_delays_agree_with_the_waveform_by_hand():
    delays = {("dn9", "fall"): 2.9e-9}
    found, *_ = figures(waves(delays))
    assert found["clk_gate_fall_ns"] == pytest.approx(2.9, abs=0.005)
    assert found["skew_fall_ns"] == pytest.approx(0.4, abs=0.005)


# ============================================================================
# Broken runs
# ============================================================================

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "benches.logic.codes_post"], cwd=ROOT, env=environment, capture_output=True,
                          text=True)


def test_a_missing_garbled_or_short_run_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0
    (tmp_path / post.RAW).write_bytes(b"Title: nothing\nBinary:\n")
    assert run_post(tmp_path).returncode != 0
    found = waves()
    short = {name: wave[: len(wave) * 3 // 4] for name, wave in found.items()}
    (tmp_path / post.RAW).write_bytes(rawfiles.raw(short, "short"))
    result = run_post(tmp_path)
    assert result.returncode != 0 and "stops at" in result.stderr
    del found["dn4"]
    (tmp_path / post.RAW).write_bytes(rawfiles.raw(found, "no dn4"))
    result = run_post(tmp_path)
    assert result.returncode != 0 and "dn4" in result.stderr


def test_a_whole_run_prints_its_figures(tmp_path):
    (tmp_path / post.RAW).write_bytes(rawfiles.raw(waves(), "made-up"))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "wrong_codes = 0" in result.stdout and "skew_fall_ns = " in result.stdout
