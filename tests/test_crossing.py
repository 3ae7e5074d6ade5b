# ----------------------------------------------------------------------------
# test_crossing.py      table and verdict of the crossing runs
# ----------------------------------------------------------------------------

import pytest

from benches.rx import crossings as rx_crossings
from kutsize import crossing

OK = {"status": "ok", "row": {"delay_rise_ns": 0.42, "delay_fall_ns": 0.45, "duty_pct": 50.3,
                              "missed": 0.0, "edges": 20.0}, "misses": []}
FAILED = {"status": "failed", "message": "ngspice exited with 1"}


def missing(row, stretch):
    return {**OK, "misses": [{"row": row, "figure": "x", "value": 1.0, "limit": "<= 0.5", "by": 0.5,
                              "stretch": stretch}]}


@pytest.mark.parametrize("results, code", [
    ({"ss_hot_lh": OK, "ff_cold_hl": OK}, 0),
    ({"ss_hot_lh": missing("rx_delay_rise", True), "ff_cold_hl": OK}, 0),
    ({"ss_hot_lh": OK, "ff_cold_hl": missing("rx_duty", False)}, 1),
    ({"ss_hot_lh": missing("rx_duty", False), "ff_cold_hl": OK}, 1),
    ({"ss_hot_lh": FAILED, "ff_cold_hl": OK}, 1),
    ({"ss_hot_lh": OK, "ff_cold_hl": FAILED}, 1),
])
def test_a_failed_run_or_a_binding_miss_fails(results, code):
    assert crossing.verdict(results) == code


def test_the_table_names_each_crossing_and_what_it_breaks():
    lines = crossing.table(rx_crossings.BENCH, {"ss_hot_lh": missing("rx_duty", False),
                                                "ff_cold_hl": FAILED}).splitlines()
    assert lines[0].split() == ["crossing", "mos", "passives", "temp_c", "avdd_v", "dvdd_v", "delay_rise_ns",
                                "delay_fall_ns", "duty_pct", "missed", "edges", "breaks"]
    assert lines[1].split() == ["ss_hot_lh", "ss", "typ", "125", "3", "1.32", "0.420", "0.450", "50.30",
                                "0", "20", "rx_duty"]
    assert lines[2].split()[:6] == ["ff_cold_hl", "ff", "typ", "-40", "3.6", "1.08"]
    assert lines[2].split()[6:] == ["-", "-", "-", "-", "-", "run", "failed"]
