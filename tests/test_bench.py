# ----------------------------------------------------------------------------
# test_bench.py         shared bench runs, limits and log readers
# ----------------------------------------------------------------------------

import math

import pytest

from conftest import ABORTED_RUN
from kutsize import bench
from kutsize.kit import CORNERS

ROWS = [("full_scale", "full_scale_ma", 1.134, 1.386, False),
        ("wake",       "wake_ns",       None,  200.0, False),
        ("prediction", "ratio",         0.75,  1.25,  True)]
GOOD = {"full_scale_ma": 1.26, "wake_ns": 70.0, "ratio": 1.0}

DECK = """stand-in bench
V1 a 0 1
R1 a 0 1k
.control
op
let va = v(a)
echo "va = $&va"
.endc
.end
"""


def missed(**change):
    return [(miss["row"], miss["limit"]) for miss in bench.misses(GOOD | change, ROWS)]


# ============================================================================
# Limits and misses
# ============================================================================

def test_rows_of_one_bench_come_from_the_configuration():
    rows = {name: (figure, low, high) for name, figure, low, high, _ in
            bench.limits(bench.ROOT / bench.CONFIG, "dac6_array", "array_dc")}
    assert rows == {"array_inl_nominal": ("inl_lsb", None, 0.5),
                    "array_dnl_nominal": ("dnl_lsb", None, 0.3)}


def test_a_bench_without_rows_fails(tmp_path):
    config = tmp_path / "none.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 50\n')
    with pytest.raises(bench.RunFailure, match="holds no row on the ac bench"):
        bench.limits(config, "dac6_bias", "ac")


@pytest.mark.parametrize("value, misses", [(1.1339, [("full_scale", ">= 1.134")]), (1.134, []),
                                           (1.386, []), (1.3861, [("full_scale", "<= 1.386")])])
def test_just_past_each_bound(value, misses):
    assert missed(full_scale_ma=value) == misses


def test_a_missed_stretch_row_is_marked():
    found = bench.misses(GOOD | {"ratio": 2.43}, ROWS)
    assert [(miss["row"], miss["stretch"]) for miss in found] == [("prediction", True)]
    assert found[0]["by"] == pytest.approx(1.18)


@pytest.mark.parametrize("value", [None, math.nan])
def test_a_figure_not_printed_is_a_miss(value):
    figures = dict(GOOD)
    if value is None:
        del figures["wake_ns"]
    else:
        figures["wake_ns"] = value
    found = bench.misses(figures, ROWS)
    assert [(miss["row"], miss["limit"]) for miss in found] == [("wake", "printed")]
    assert math.isnan(found[0]["value"])


# ============================================================================
# Printed figures
# ============================================================================

def test_figures_printed_once_are_read():
    found, absent = bench.printed("vb_v = 1.0\ndelay = 2.5e-10 targ= 3e-9 trig= 2.7e-9\n", ("vb_v", "delay"))
    assert found == {"vb_v": 1.0, "delay": 2.5e-10}
    assert absent == []


def test_a_value_on_the_next_line_is_not_read():
    found, absent = bench.printed("ipd_na =\n1.5\nvb_v = 1.0\n", ("ipd_na", "vb_v"))
    assert found == {"vb_v": 1.0}
    assert absent == ["ipd_na (0 times)"]


def test_a_figure_printed_twice_is_absent():
    found, absent = bench.printed("vb_v = 1.0\nvb_v = 1.1\n", ("vb_v",))
    assert found == {}
    assert absent == ["vb_v (2 times)"]


def test_a_garbled_value_is_absent():
    assert bench.printed("vb_v = 1.0.0\n", ("vb_v",)) == ({}, ["vb_v (0 times)"])


# ============================================================================
# Runs
# ============================================================================

def run(kit, tmp_path):
    folder = tmp_path / "run"
    problems, _ = bench.simulate(kit, folder, DECK, "* no cells\n", "run.raw")
    return folder, problems


def test_a_run_that_ngspice_completes_has_no_problem(kit, tmp_path):
    folder, problems = run(kit, tmp_path)
    assert problems == []
    assert bench.printed((folder / "run.log").read_text(), ("va",))[0] == {"va": 1.0}


@pytest.mark.parametrize("code", [0, 1])
def test_a_run_that_ngspice_aborts_fails_with_its_log(kit, tmp_path, stand_in, code):
    stand_in(ABORTED_RUN + 'echo "va = 1"\n' + f"exit {code}\n")
    folder, problems = run(kit, tmp_path)
    log = folder / "run.log"
    assert "tran simulation(s) aborted" in log.read_text()
    assert any("ngspice aborted the run at 'doAnalyses: TRAN:  Timestep too small" in problem
               and str(log) in problem for problem in problems), problems
    assert any(f"ngspice exited with {code}" in problem for problem in problems) is bool(code)


def test_a_run_that_exits_with_an_error_fails_with_its_log(kit, tmp_path, stand_in):
    stand_in('echo "Error: broken deck"\nexit 1\n')
    folder, problems = run(kit, tmp_path)
    assert problems == [f"ngspice exited with 1, see {folder / 'run.log'}"]


@pytest.mark.parametrize("log, line", [("a\nb\n", None),
                                       ("a\ndoAnalyses: TRAN:  Timestep too small\nc\n",
                                        "doAnalyses: TRAN:  Timestep too small"),
                                       ("  tran simulation(s) aborted  \n", "tran simulation(s) aborted")])
def test_the_first_aborting_line_is_named(log, line):
    assert bench.aborted(log) == line


def test_the_header_names_every_corner_section(kit):
    lines = bench.header(kit, CORNERS["slow"])
    assert lines[0] == "* run at slow: mos ss, passives wcs, AVDD 3.0 V, DVDD 1.08 V, 125 C"
    text = "\n".join(lines)
    for section in ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"):
        assert f" {section}" in text
    assert lines[-1] == ".include cells.spice"


def test_the_deck_takes_the_header_in_place_of_its_title(kit):
    text = bench.deck(kit, CORNERS["typ"], "title\nsetcs project = \"$ROOT\"\n.end\n")
    assert "title" not in text
    assert f'setcs project = "{bench.ROOT}"' in text


# ============================================================================
# Post scripts
# ============================================================================

def test_a_failing_post_script_fails_with_its_message(tmp_path):
    with pytest.raises(bench.RunFailure, match="rx.raw does not exist"):
        bench.post_script(tmp_path, "benches.rx.post")
    assert "rx post: " in (tmp_path / "post.log").read_text()


def test_a_post_script_that_prints_no_figure_fails(tmp_path):
    with pytest.raises(bench.RunFailure, match="printed no figure"):
        bench.post_script(tmp_path, "kutsize.bench")
