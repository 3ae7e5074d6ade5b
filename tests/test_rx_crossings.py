# ----------------------------------------------------------------------------
# test_rx_crossings.py  receiver crossings: limits, worst cases, run reading
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches.rx import crossings as rx_crossings
from benches.rx import post as rx_post
from kutsize import bench, cores, crossing
from kutsize.kit import Corner
from test_rx_post import raw, waves

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "tests" / "rx_crossings"

ROWS = [("rx_delay_rise", "delay_rise_ns", None, 0.5, False),
        ("rx_delay_fall", "delay_fall_ns", None, 0.5, False),
        ("rx_duty",       "duty_pct",      40,   60,  False),
        ("rx_missed",     "missed",        None, 0,   False)]
GOOD = {"delay_rise_ns": 0.42, "delay_fall_ns": 0.45, "duty_pct": 50.3, "missed": 0.0}


def broken(**change):
    return {(miss["row"], miss["limit"]) for miss in bench.misses(GOOD | change, ROWS)}


# ============================================================================
# Limits
# ============================================================================

def test_rows_come_from_the_configuration():
    rows = {name: (figure, low, high) for name, figure, low, high, _ in crossing.limits(rx_crossings.BENCH)}
    assert rows == {"rx_delay_rise": ("delay_rise_ns", None, 0.5),
                    "rx_delay_fall": ("delay_fall_ns", None, 0.5),
                    "rx_duty":       ("duty_pct", 40, 60),
                    "rx_missed":     ("missed", None, 0)}


def test_figures_within_their_rows_break_nothing():
    assert broken() == set()


@pytest.mark.parametrize("figure", ["delay_rise_ns", "delay_fall_ns"])
@pytest.mark.parametrize("value, breaks", [(0.5, False), (0.5001, True)])
def test_delay_just_past_its_limit(figure, value, breaks):
    assert bool(broken(**{figure: value})) is breaks


@pytest.mark.parametrize("value, breaks", [(39.99, True), (40.0, False), (60.0, False), (60.01, True)])
def test_duty_cycle_just_past_each_bound(value, breaks):
    assert bool(broken(duty_pct=value)) is breaks


@pytest.mark.parametrize("value, breaks", [(0.0, False), (1.0, True)])
def test_one_missed_flip_breaks_its_row(value, breaks):
    assert broken(missed=value) == ({("rx_missed", "<= 0")} if breaks else set())


# ============================================================================
# Worst cases, in either order
# ============================================================================

def result(rise, fall, duty):
    return {"status": "ok", "row": {"delay_rise_ns": rise, "delay_fall_ns": fall, "duty_pct": duty}}


@pytest.mark.parametrize("order", ["first", "second"])
def test_worst_picked_in_either_order(order):
    slow = ("ss_hot_lh", result(0.31, 0.47, 41.5))
    fast = ("ff_cold_hl", result(0.44, 0.21, 58.2))
    pair = [slow, fast] if order == "first" else [fast, slow]
    delay, low, high = rx_crossings.worst(dict(pair))
    assert delay == (0.47, "ss_hot_lh", "fall")
    assert low == (41.5, "ss_hot_lh")
    assert high == (58.2, "ff_cold_hl")


@pytest.mark.parametrize("order", ["rise_longer", "fall_longer"])
def test_worst_edge_in_either_order(order):
    rise, fall = (0.48, 0.46) if order == "rise_longer" else (0.46, 0.48)
    delay, _, _ = rx_crossings.worst({"sf_cold_hl": result(rise, fall, 50.0)})
    assert delay == (0.48, "sf_cold_hl", "rise" if order == "rise_longer" else "fall")


def test_a_failed_run_is_left_out_of_the_worst():
    delay, _, _ = rx_crossings.worst({"ss_hot_lh": {"status": "failed", "message": "x"},
                                      "ff_hot_hl": result(0.2, 0.25, 50.0)})
    assert delay == (0.25, "ff_hot_hl", "fall")


def test_sixteen_crossings_of_their_own():
    assert len(rx_crossings.CROSSINGS) == 16
    seen = {(c.mos, c.temp, c.avdd, c.dvdd, c.passive) for c in rx_crossings.CROSSINGS.values()}
    assert seen == {(mos, temp, avdd, dvdd, "typ") for mos in ("ss", "ff", "sf", "fs")
                    for temp in (-40, 125) for avdd, dvdd in ((3.6, 1.08), (3.0, 1.32))}
    from kutsize.kit import CROSSINGS
    assert not set(rx_crossings.CROSSINGS) & set(CROSSINGS)


# ============================================================================
# Reading a run
# ============================================================================

# a log of the bench at ff_cold_lh as the crossings script ran it, kept as .txt because git ignores *.log
LOG = (CASES / "rx_run.txt").read_text()


def folder(case, log=LOG, content=None):
    """A run folder holding a log and a made-up raw file."""
    path = RUNS / case
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    if log is not None:
        (path / "run.log").write_text(log)
    (path / "rx.raw").write_bytes(raw(waves()) if content is None else content)
    return path


def test_a_good_run_is_read():
    figures, problems = crossing.read_run(rx_crossings.BENCH, folder("good"))
    assert problems == []
    entry = crossing.judge(rx_crossings.BENCH, figures, problems, ROWS)
    assert entry["status"] == "ok"
    assert entry["row"]["missed"] == 0 and entry["row"]["edges"] == 20


def refused(path, words):
    figures, problems = crossing.read_run(rx_crossings.BENCH, path)
    entry = crossing.judge(rx_crossings.BENCH, figures, problems, ROWS)
    assert entry["status"] == "failed"
    assert words in entry["message"], entry["message"]


def test_missing_log():
    refused(folder("no_log", log=None), "run.log does not exist")


def test_missing_raw():
    path = folder("no_raw")
    (path / "rx.raw").unlink()
    refused(path, "rx.raw does not exist")


def edited(pattern, replacement):
    text, count = re.subn(pattern, replacement, LOG, flags=re.M)
    assert count == 1
    return text


GARBLED = {
    "figure_missing":  (edited(r"^delay_fall_ns = .*\n", ""),               "delay_fall_ns (0 times)"),
    "figure_garbled":  (edited(r"^duty_pct = .*$", "duty_pct = 5O.3"),       "duty_pct (0 times)"),
    "figure_twice":    (edited(r"^(delay_rise_ns = .*)$", r"\1\n\1"),        "delay_rise_ns (2 times)"),
    "figure_nan":      (edited(r"^delay_rise_ns = .*$", "delay_rise_ns = nan"), "delay_rise_ns (0 times)"),
    "empty_log":       ("",                                                    "delay_rise_ns (0 times)"),
    "value_next_line": (edited(r"^duty_pct = (.*)$", r"duty_pct =\n\1"),     "duty_pct (0 times)"),
    "measure_failed":  (edited(r"^(delay_fall_s\s*=.*)$", r"\1\nError: measure  delay_fall_s  (TRIG) : "
                                                          r"out of interval"), "ngspice reported 1 errors"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_log(case):
    text, words = GARBLED[case]
    refused(folder(f"garbled_{case}", log=text), words)


def test_garbled_raw():
    refused(folder("garbled_raw", content=raw(waves())[:-8]), "bytes of values")


# ============================================================================
# The delay checked against the waveform of the same run
# ============================================================================

# One run of the bench on the extracted receiver at typ. The deck's meas
# takes the eighth period; the edges read here from rx.raw must give the same
# delays there, and the ninth period the same again, to show it settled.
# The two readings agreed within 1 fs at typ, where rise and fall differ by
# 8 ps, so the bound is kept well under a quarter of that difference.
SAME = 1e-13               # s, two readings of one interpolated crossing


def extracted_pair(folder):
    """dac6_rx and its load, drawn from the project's table and extracted by signoff."""
    from kutsize.layout import logic
    from kutsize.layout.draw import Drawing

    for sub in ("gds", "cells"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    drawing = Drawing()
    for name in rx_crossings.BENCH.cells:
        drawing.write(logic.draw_logic(drawing, name), folder / "gds" / f"{name}.gds")
        (folder / "cells" / f"{name}.spice").write_text(logic.schematic(logic.CELLS[name]))
    where = folder.relative_to(ROOT)
    ports = "".join(f'[[cell]]\nname = "{name}"\nports = "{" ".join(logic.CELLS[name].ports)}"\n'
                    for name in rx_crossings.BENCH.cells)
    (folder / "rx.toml").write_text(
        f'include = "signoff/dac6.limits.toml"\n[library]\ncells = {list(rx_crossings.BENCH.cells)}\n'
        f'layout = "{where}/gds/{{cell}}.gds"\nschematic = "{where}/cells/{{cell}}.spice"\n' + ports)
    with cores.core():
        result = subprocess.run(["signoff", "extract", str(folder / "rx.toml"), *rx_crossings.BENCH.cells, "-j", "1",
                                 "--to", str(folder / "extracted"), "--out", str(folder / "extract")],
                                cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return "\n".join((folder / "extracted" / f"{name}.spice").read_text() for name in rx_crossings.BENCH.cells)


@pytest.fixture(scope="module")
def run_at_typ(kit):
    path = RUNS / "typ"
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    cells = extracted_pair(RUNS / "cells")
    corner = Corner("typ", "tt", "typ", 3.3, 1.2, 27)
    (path / ".spiceinit").write_text(kit.spiceinit())
    (path / "cells.spice").write_text(cells)
    (path / "run.sp").write_text(bench.deck(kit, corner, rx_crossings.BENCH.deck.read_text()))
    with cores.core(), open(path / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=path, stdout=log, stderr=subprocess.STDOUT,
                       env=dict(os.environ, OMP_NUM_THREADS="1"), check=True)
    return path


def test_delays_agree_with_the_waveform(run_at_typ):
    figures, problems = crossing.read_run(rx_crossings.BENCH, run_at_typ)
    assert problems == []
    edges = rx_post.edges(rx_post.read_raw(run_at_typ / "rx.raw"))
    eighth = {sense: delay for start, sense, delay in edges if 70.5e-9 < start < 80.5e-9}
    ninth = {sense: delay for start, sense, delay in edges if 80.5e-9 < start < 90.5e-9}
    rise, fall = figures["delay_rise_ns"] * 1e-9, figures["delay_fall_ns"] * 1e-9

    # rise and fall differ by more than the tolerance, so a swap shows
    assert abs(rise - fall) > 4 * SAME
    assert eighth[1] == pytest.approx(rise, abs=SAME)
    assert eighth[-1] == pytest.approx(fall, abs=SAME)
    assert ninth[1] == pytest.approx(rise, abs=SAME)
    assert ninth[-1] == pytest.approx(fall, abs=SAME)
    assert figures["missed"] == 0 and figures["edges"] == 20
