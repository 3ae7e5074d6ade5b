# ----------------------------------------------------------------------------
# test_logic_timing.py  setup and hold search of dac6_logic
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import rawfiles
from benches.logic import timing
from conftest import ABORTED_RUN

ROOT = Path(__file__).resolve().parents[1]


# ============================================================================
# Plan
# ============================================================================

def test_every_search_is_decided_by_some_edge():
    runs = timing.plan()
    for search in timing.SEARCHES:
        flops = [flop for edges in runs for edge in edges for flop in edge.judged(search)]
        assert flops, search.name
        if search.pin < 3:
            assert set(flops) == {search.pin}
        else:
            assert set(flops) == set(range(3, 10))


def test_each_top_bit_moves_over_both_backgrounds():
    runs = timing.plan()
    for msb in timing.MSB:
        others = [bit for bit in timing.MSB if bit != msb]
        found = {tuple((edge.before >> bit) & 1 for bit in others)
                 for edges in runs for edge in edges if edge.kind != "preset" and edge.msb == msb}
        assert found == {(0, 0), (1, 1)}
    for edges in runs:
        assert len(edges) == 18
        for preset, setup, hold in zip(edges[0::3], edges[1::3], edges[2::3]):
            assert (preset.kind, setup.kind, hold.kind) == ("preset", "setup", "hold")
            assert preset.before == setup.before and hold.before == setup.after and hold.after == setup.before


def test_setup_moves_ahead_of_the_edge_and_hold_behind_it():
    edges, _ = timing.plan()
    offsets = {search: 0.4e-9 if search.kind == "setup" else 0.25e-9 for search in timing.SEARCHES}
    times = timing.edge_times(len(edges))
    _, changes = timing.waveforms(edges, offsets)
    assert (times[1] - 0.4e-9, 1) in changes[0] and (times[2] + 0.25e-9, 0) in changes[0]
    assert (times[4] - 0.4e-9, 0) in changes[0] and (times[5] + 0.25e-9, 1) in changes[0]


def test_offsets_past_the_window_are_refused():
    setup, _ = timing.plan()
    offsets = {search: -1.45e-9 for search in timing.SEARCHES}
    with pytest.raises(timing.TimingError, match="moves twice"):
        timing.waveforms(setup, offsets)


# ============================================================================
# Verdicts
# ============================================================================

def test_a_switch_just_past_the_pushout_fails():
    runs = ([timing.Edge("preset", 0, 0, 3), timing.Edge("setup", 0, 15, 3)], [])
    search = timing.Search("setup", "rise", 0)
    reference = {(0, 1, flop): (True, 2.0e-9) for flop in range(10)}

    def verdict(delay):
        found = {(0, 1, flop): (True, 2.0e-9) for flop in range(10)}
        found[(0, 1, 0)] = (True, delay)
        return timing.passes(runs, found, reference)[search]

    assert verdict(2.0e-9 * 1.099)
    assert not verdict(2.0e-9 * 1.101)


def test_a_wrong_capture_fails_its_search_only():
    runs = ([timing.Edge("preset", 0, 0, 3), timing.Edge("setup", 0, 15, 3)], [])
    found = {(0, 1, flop): (True, 2.0e-9) for flop in range(10)}
    found[(0, 1, 2)] = (False, None)
    verdicts = timing.passes(runs, found, found)
    assert not verdicts[timing.Search("setup", "rise", 2)]
    assert verdicts[timing.Search("setup", "rise", 1)] and verdicts[timing.Search("setup", "rise", 3)]


# ============================================================================
# Search
# ============================================================================

def fake_run(thresholds):
    """Captures of a block whose searches pass at offsets of at least their thresholds."""
    runs = timing.plan()

    def run(offsets, period):
        assert period in (timing.PERIOD, timing.SHORTEST)
        found = {}
        for part, edges in enumerate(runs):
            for index, edge in enumerate(edges):
                for flop in range(10):
                    held = all(offsets[search] >= thresholds[search]
                               for search in timing.SEARCHES if flop in edge.judged(search))
                    found[(part, index, flop)] = (held, 1e-9)
        return found
    return run, runs


@pytest.mark.parametrize("first, second", [(0.30e-9, -0.20e-9), (-0.20e-9, 0.30e-9)])
def test_the_search_brackets_each_threshold_and_takes_the_worst(first, second):
    thresholds = {search: -0.5e-9 for search in timing.SEARCHES}
    thresholds[timing.Search("hold", "rise", 1)] = first
    thresholds[timing.Search("hold", "fall", 4)] = second
    thresholds[timing.Search("setup", "rise", 5)] = 0.61e-9
    run, runs = fake_run(thresholds)
    low, high, period, _ = timing.search(run, runs)
    assert period == timing.SHORTEST
    resolution = (period - 2 * timing.SPARE) / 2 ** timing.STEPS
    for search, threshold in thresholds.items():
        assert low[search] < threshold <= high[search]
        assert high[search] - low[search] == pytest.approx(resolution)
    found = timing.figures(low, high, period)
    assert found["hold_ns"] == pytest.approx(high[timing.Search("hold", "rise", 1)] * 1e9 if first > second
                                             else high[timing.Search("hold", "fall", 4)] * 1e9)
    assert found["hold_ns"] == pytest.approx(max(first, second) * 1e9, abs=resolution * 1e9)
    assert found["setup_ns"] == pytest.approx(0.61, abs=resolution * 1e9)


def test_a_failing_high_end_is_refused():
    thresholds = {search: 0.0 for search in timing.SEARCHES}
    thresholds[timing.Search("setup", "fall", 2)] = 1.3e-9
    run, runs = fake_run(thresholds)
    with pytest.raises(timing.TimingError, match="high end fails for setup_d2_fall"):
        timing.search(run, runs)


def test_a_time_beyond_the_shorter_window_is_refused():
    thresholds = {search: 0.0 for search in timing.SEARCHES}
    thresholds[timing.Search("setup", "rise", 4)] = 0.9e-9
    run, runs = fake_run(thresholds)
    with pytest.raises(timing.TimingError, match="no step passes for setup_d4_rise"):
        timing.search(run, runs)


@pytest.mark.parametrize("delay, period", [(2.4e-9, 3.0e-9), (1.5e-9, 2.0e-9), (1.7e-9, 2.2e-9),
                                           (2.6e-9, 3.0e-9)])
def test_the_steps_period_covers_the_pushed_out_delay(delay, period):
    reference = {(0, 1, 0): (True, delay), (0, 1, 1): (True, delay * 0.9), (0, 1, 2): (True, None)}
    assert timing.step_period(reference) == pytest.approx(period)


def test_a_search_that_never_fails_is_refused():
    thresholds = {search: 0.0 for search in timing.SEARCHES}
    thresholds[timing.Search("hold", "rise", 0)] = -1.3e-9
    run, runs = fake_run(thresholds)
    with pytest.raises(timing.TimingError, match="not a failing one for hold_d0_rise"):
        timing.search(run, runs)


# ============================================================================
# Runs
# ============================================================================

def q_waves(edges, delay, late=None):
    """Q of every flip-flop switching delay after each CLK pin edge to its expected value."""
    step = 10e-12
    stop = timing.edge_times(len(edges))[-1] + timing.PERIOD
    time = np.arange(0.0, stop + step, step)
    found = {"time": time, "avdd": np.full_like(time, 3.0), "dvdd": np.full_like(time, 1.2)}
    clock = np.zeros_like(time)
    for start in [timing.LEAD - timing.PERIOD] + timing.edge_times(len(edges)):
        clock += 1.2 * (np.clip((time - start) / timing.SLOPE, 0, 1)
                        - np.clip((time - start - timing.PERIOD / 2) / timing.SLOPE, 0, 1))
    found["clk"] = clock
    for flop in range(10):
        wave = np.full_like(time, 3.0 * edges[0].expected()[flop])
        for index, (edge, start) in enumerate(zip(edges, timing.edge_times(len(edges)))):
            switch = start + timing.SLOPE / 2 + delay
            if late and index == late[0] and flop == late[1]:
                switch = start + timing.SLOPE / 2 + late[2]
            wave = np.where(time >= switch, 3.0 * edge.expected()[flop], wave)
        found[f"xdut.q{flop}"] = wave
    return found


def test_captures_read_switches_and_holds(tmp_path):
    setup, _ = timing.plan()
    path = tmp_path / "timing.raw"
    path.write_bytes(rawfiles.raw(q_waves(setup, 2.0e-9), "made-up"))
    found = timing.captures(timing.read_run(path, len(setup)), setup)
    assert found[(1, 0)][0] and found[(1, 0)][1] == pytest.approx(2.0e-9, abs=20e-12)
    assert found[(1, 9)] == (True, None)

    path.write_bytes(rawfiles.raw(q_waves(setup, 2.0e-9, late=(1, 0, 2.95e-9)), "made-up"))
    found = timing.captures(timing.read_run(path, len(setup)), setup)
    assert not found[(1, 0)][0]


def test_a_short_or_garbled_run_is_refused(tmp_path):
    setup, _ = timing.plan()
    waves = q_waves(setup, 2.0e-9)
    short = {name: wave[: len(wave) // 2] for name, wave in waves.items()}
    path = tmp_path / "timing.raw"
    path.write_bytes(rawfiles.raw(short, "made-up"))
    with pytest.raises(timing.TimingError, match="stops at"):
        timing.read_run(path, len(setup))
    path.write_bytes(b"garbage")
    with pytest.raises(timing.TimingError):
        timing.read_run(path, len(setup))
    del waves["xdut.q4"]
    path.write_bytes(rawfiles.raw(waves, "made-up"))
    with pytest.raises(timing.TimingError, match="xdut.q4"):
        timing.read_run(path, len(setup))


def test_without_signoff_it_fails():
    result = subprocess.run([sys.executable, "-m", "benches.logic.timing"], cwd=ROOT,
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0 and "is not set" in result.stderr


@pytest.mark.parametrize("code", [0, 1])
def test_a_run_that_ngspice_aborts_fails_the_step(tmp_path, stand_in, code):
    stand_in(ABORTED_RUN + f"exit {code}\n")
    folders = [tmp_path / "run0", tmp_path / "run1"]
    with pytest.raises(timing.TimingError) as error:
        timing.simulate(folders, ["step deck\n.end\n"] * 2)
    for folder in folders:
        assert "ngspice aborted the run at 'doAnalyses: TRAN:  Timestep too small" in str(error.value)
        assert str(folder / "run.log") in str(error.value)
        assert "simulation(s) aborted" in (folder / "run.log").read_text()
    assert (f"ngspice ended with {code}" in str(error.value)) is bool(code)
