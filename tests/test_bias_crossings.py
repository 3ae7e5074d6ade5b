# ----------------------------------------------------------------------------
# test_bias_crossings.py  limits that the crossings script judges
# ----------------------------------------------------------------------------

import pytest

from benches.bias import crossings as bias_crossings
from kutsize import bench, crossing

ROWS = [("bias_full_scale",      "full_scale_ma",         1.134, 1.386, False),
        ("bias_wakeup",          "wake_ns",               None,  200.0, False),
        ("bias_wake_prediction", "wake_prediction_ratio", 0.75,  1.25,  True)]
GOOD = {"full_scale_ma": 1.26, "wake_ns": 70.0, "wake_prediction_ratio": 1.0}


def missed(**change):
    return {(miss["figure"], miss["limit"]) for miss in bench.misses(GOOD | change, ROWS)}


def test_rows_come_from_the_configuration():
    rows = {figure: (low, high, stretch) for _, figure, low, high, stretch in crossing.limits(bias_crossings.BENCH)}
    assert rows["full_scale_ma"] == (1.134, 1.386, False)
    assert rows["wake_ns"] == (None, 200, False)
    assert rows["wake_prediction_ratio"] == (0.75, 1.25, True)


def test_figures_within_their_rows_miss_nothing():
    assert missed() == set()


@pytest.mark.parametrize("value, misses", [(1.1339, True), (1.134, False), (1.386, False), (1.3861, True)])
def test_full_scale_just_past_each_bound(value, misses):
    assert bool(missed(full_scale_ma=value)) is misses


@pytest.mark.parametrize("value, misses", [(200.0, False), (200.01, True)])
def test_wake_up_just_past_its_limit(value, misses):
    assert bool(missed(wake_ns=value)) is misses

