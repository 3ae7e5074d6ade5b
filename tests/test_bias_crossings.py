# ----------------------------------------------------------------------------
# test_bias_crossings.py  limits that the crossings script judges
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bias_crossings  # noqa: E402

ROWS = [("bias_full_scale",      "full_scale_ma",         1.134, 1.386, False),
        ("bias_wakeup",          "wake_ns",               None,  200.0, False),
        ("bias_wake_prediction", "wake_prediction_ratio", 0.75,  1.25,  True)]
GOOD = {"full_scale_ma": 1.26, "wake_ns": 70.0, "wake_prediction_ratio": 1.0}


def missed(**change):
    return {(miss["figure"], miss["limit"]) for miss in bias_crossings.misses(GOOD | change, ROWS)}


def test_rows_come_from_the_configuration():
    rows = {figure: (low, high, stretch) for _, figure, low, high, stretch in bias_crossings.limits()}
    assert rows["full_scale_ma"] == (1.134, 1.386, False)
    assert rows["wake_ns"] == (None, 200, False)
    assert rows["wake_prediction_ratio"] == (0.75, 1.25, True)


def test_a_configuration_without_bias_rows_fails(tmp_path):
    config = tmp_path / "none.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 50\n')
    with pytest.raises(bias_crossings.RunFailure, match="holds no row on the bias bench"):
        bias_crossings.limits(config)


def test_figures_within_their_rows_miss_nothing():
    assert missed() == set()


@pytest.mark.parametrize("value, misses", [(1.1339, True), (1.134, False), (1.386, False), (1.3861, True)])
def test_full_scale_just_past_each_bound(value, misses):
    assert bool(missed(full_scale_ma=value)) is misses


@pytest.mark.parametrize("value, misses", [(200.0, False), (200.01, True)])
def test_wake_up_just_past_its_limit(value, misses):
    assert bool(missed(wake_ns=value)) is misses


def test_a_missed_stretch_row_is_marked():
    found = bias_crossings.misses(GOOD | {"wake_prediction_ratio": 2.43}, ROWS)
    assert [(miss["figure"], miss["stretch"]) for miss in found] == [("wake_prediction_ratio", True)]
    assert found[0]["by"] == pytest.approx(1.18)


def test_a_figure_not_printed_is_a_miss():
    figures = dict(GOOD)
    del figures["wake_ns"]
    found = bias_crossings.misses(figures, ROWS)
    assert [(miss["figure"], miss["limit"]) for miss in found] == [("wake_ns", "printed")]
    assert math.isnan(found[0]["value"])


def test_a_value_on_the_next_line_is_not_read():
    found, absent = bias_crossings.printed("ipd_na =\n1.5\nvb_v = 1.0\n", ("ipd_na", "vb_v"))
    assert found == {"vb_v": 1.0}
    assert absent == ["ipd_na (0 times)"]
