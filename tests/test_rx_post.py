# ----------------------------------------------------------------------------
# test_rx_post.py       missed flips of the receiver bench
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import rawfiles
from benches.rx import post as rx_post

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "tests" / "rx_post"

AVDD       = 3.0
DVDD       = 1.08
PERIOD     = 10e-9
EDGE       = 100e-12
START      = 1e-9
END        = 102e-9
STEP       = 5e-12
OUTPUT     = 150e-12        # output edge time, 10 to 90%
RISE_DELAY = 0.40e-9
FALL_DELAY = 0.45e-9


# ============================================================================
# Made-up runs
# ============================================================================

def square(time, high, starts, edge):
    """A wave at 0 V that steps to high at each start, and back at each next one, with linear edges."""
    wave = np.zeros_like(time)
    level = 0.0
    for start in starts:
        target = high - level
        ramp = np.clip((time - start) / edge, 0.0, 1.0)
        wave = np.where(time >= start, level + (target - level) * ramp, wave)
        level = target
    return wave


def input_edges():
    """Start of every edge of the bench's input, rises at 1 ns + k x 10 ns and falls 5 ns later."""
    edges = []
    for period in range(10):
        edges += [START + period * PERIOD, START + period * PERIOD + PERIOD / 2]
    return edges


def waves(rise=RISE_DELAY, fall=FALL_DELAY, skip=(), delays=None):
    """Input and output of a receiver with the given delays, mid-swing to mid-swing.

    skip holds indices of input edges that the output does not follow; delays
    overrides the delay of single edges by index."""
    time = np.arange(0.0, END + STEP / 2, STEP)
    starts = input_edges()
    steps = []
    for index, start in enumerate(starts):
        if index in skip:
            continue
        delay = (delays or {}).get(index, rise if index % 2 == 0 else fall)
        steps.append((start + EDGE / 2 + delay - OUTPUT / 2, AVDD if index % 2 == 0 else 0.0))
    return {"time": time,
            "a": square(time, DVDD, starts, EDGE),
            "y": level_steps(time, steps),
            "dvdd": np.full_like(time, DVDD),
            "avdd": np.full_like(time, AVDD)}


def level_steps(time, steps):
    """The output, ramping from its last level to each step's level at the step's time."""
    wave = np.zeros_like(time)
    level = 0.0
    for begin, target in sorted(steps):
        ramp = np.clip((time - begin) / OUTPUT, 0.0, 1.0)
        wave = np.where(time >= begin, level + (target - level) * ramp, wave)
        level = target
    return wave


def raw(found, binary=True):
    return rawfiles.raw(found, "dac6_rx at 100 MHz from DVDD into the clock tree's first buffer", binary)


def post(case, content, signoff=True):
    folder = RUNS / case
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rx.raw").unlink(missing_ok=True)
    if content is not None:
        (folder / "rx.raw").write_bytes(content)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "benches.rx.post"], cwd=ROOT, capture_output=True, text=True,
                          env=environment)


def counted(result):
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(lines) == {"edges", "missed"}, result.stdout
    return int(lines["edges"]), int(lines["missed"])


def refused(result, words):
    assert result.returncode != 0, result.stdout
    assert "missed =" not in result.stdout, result.stdout
    assert "rx post: " in result.stderr and words in result.stderr, result.stderr


# ============================================================================
# Counting
# ============================================================================

def test_every_edge_followed():
    assert counted(post("every_edge", raw(waves()))) == (20, 0)


# Skipping the fall at edge 7 leaves the output high, so the rise at edge 8
# finds it there and makes no edge either; both count.
def test_a_skipped_flip_and_the_next_both_count():
    assert counted(post("skipped", raw(waves(skip=(7, 8))))) == (20, 2)


# A runt: the output follows the rise at edge 8 but drops back 2 ns later,
# so it stands low when the half period ends, and the fall at edge 9 then
# finds it low already.
def test_a_runt_counts_as_missed():
    found = waves()
    rise = START + 4 * PERIOD + EDGE / 2 + RISE_DELAY - OUTPUT / 2
    steps = [(begin, target) for begin, target in
             [(START + (index // 2) * PERIOD + (index % 2) * PERIOD / 2 + EDGE / 2
               + (RISE_DELAY if index % 2 == 0 else FALL_DELAY) - OUTPUT / 2, AVDD if index % 2 == 0 else 0.0)
              for index in range(20) if index != 9]]
    found["y"] = level_steps(found["time"], steps + [(rise + 2e-9, 0.0)])
    assert counted(post("runt", raw(found))) == (20, 2)


# Each input edge has half a period, 5 ns, for its output edge.
@pytest.mark.parametrize("delay, missed", [(4.9e-9, 0), (5.02e-9, 1)])
def test_output_edge_just_within_and_past_the_half_period(delay, missed):
    found = waves(delays={11: delay})
    assert counted(post(f"late_{delay:.3g}", raw(found))) == (20, missed)


def test_delays_read_back_per_edge():
    found = rx_post.edges(waves())
    assert len(found) == 20
    for index, (_, sense, delay) in enumerate(found):
        assert sense == (1 if index % 2 == 0 else -1)
        assert delay == pytest.approx(RISE_DELAY if sense > 0 else FALL_DELAY, abs=1e-13)


# An output held high is on the right side after every rise, but it makes no
# edge, so every input edge counts.
def test_output_stuck_misses_every_edge():
    found = waves()
    found["y"] = np.full_like(found["time"], AVDD)
    assert counted(post("stuck_high", raw(found))) == (20, 20)


# ============================================================================
# Missing and garbled inputs
# ============================================================================

def test_missing_raw():
    refused(post("missing", None), "rx.raw does not exist")


def test_signoff_dir_unset():
    refused(post("unset", raw(waves()), signoff=False), "SIGNOFF_DIR is not set")


def without(name):
    found = waves()
    del found[name]
    return raw(found)


def short_run():
    found = waves()
    keep = found["time"] <= 40e-9
    return raw({name: wave[keep] for name, wave in found.items()})


def uneven_input():
    found = waves()
    found["a"] = square(found["time"], DVDD, [start + (0.3e-9 if index == 5 else 0.0)
                                               for index, start in enumerate(input_edges())], EDGE)
    return raw(found)


def drooping_supply():
    found = waves()
    found["avdd"] = np.linspace(AVDD, AVDD - 0.1, len(found["time"]))
    return raw(found)


def nan_in_output():
    found = waves()
    found["y"][100] = np.nan
    return raw(found)


GARBLED = {
    "cut_in_values":  (lambda: raw(waves())[:-5],          "bytes of values"),
    "cut_in_header":  (lambda: raw(waves())[:60],          "is not a binary raw file"),
    "ascii":          (lambda: raw(waves(), binary=False), "is not a binary raw file"),
    "no_output":      (lambda: without("y"),               "holds no node y"),
    "no_supply":      (lambda: without("dvdd"),            "holds no node dvdd"),
    "output_nan":     (nan_in_output,                      "node y of"),
    "short_run":      (short_run,                          "fewer than 16"),
    "uneven_input":   (uneven_input,                       "half periods spread"),
    "supply_droops":  (drooping_supply,                    "supply avdd is not constant"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_raw(case):
    build, words = GARBLED[case]
    refused(post(f"garbled_{case}", build()), words)
