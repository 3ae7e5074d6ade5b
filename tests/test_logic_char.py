# ----------------------------------------------------------------------------
# test_logic_char.py    logic characterisation: decks, logs and report
# ----------------------------------------------------------------------------

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benches.logic import char as logic_char
from conftest import ABORTED_RUN
from kutsize.kit import CORNERS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "tests" / "logic_char"
LOG = (CASES / "logic_inv_run.txt").read_text()    # run.log of inv.sp at typ
INV = next(deck for deck in logic_char.DECKS if deck.name == "inv")
TYP = {"typ": CORNERS["typ"]}
NONE = "* no cells\n"


def problems(text, names=INV.names()):
    return logic_char.read_log(text, names)[1]


def case(name, figures, least=()):
    return logic_char.Deck(name, CASES / f"logic_{name}.sp", {"dac6_inv": figures}, frozenset(least))


# ============================================================================
# Decks
# ============================================================================

def printed_names(text):
    """Names that a deck's control block prints, by print or by echo "name = ..."."""
    names = re.findall(r'^\s*echo\s+"(\w+)\s*=', text, re.M | re.I)
    for line in re.findall(r"^\s*print\s+(.*)$", text, re.M | re.I):
        names += line.split()
    return names


@pytest.mark.parametrize("deck", logic_char.DECKS, ids=lambda deck: deck.name)
def test_each_deck_prints_exactly_its_listed_figures(deck):
    names = printed_names(deck.path.read_text())
    assert sorted(names) == sorted(deck.names())


def test_the_flip_flop_deck_is_listed_at_its_own_path():
    deck = next(deck for deck in logic_char.DECKS if deck.name == "dff")
    assert deck.path == ROOT / "benches" / "logic" / "cells" / "dff.sp"
    for name in ("clk_q_rise_ns", "clk_q_fall_ns", "setup_ns", "hold_ns"):
        assert name in deck.names()


def test_a_missing_deck_fails_before_any_run(tmp_path):
    gone = logic_char.Deck("dff", tmp_path / "dff.sp", {"dac6_dff": ("clk_q_rise_ns",)})
    with pytest.raises(logic_char.RunFailure, match="missing deck .*dff.sp"):
        logic_char.characterise(decks=[INV, gone], corners=TYP, cells=NONE, runs=tmp_path, jobs=1)
    assert not (tmp_path / "inv").exists()


def test_the_script_exits_non_zero_on_a_missing_deck(tmp_path, monkeypatch, capsys):
    gone = logic_char.Deck("dff", tmp_path / "dff.sp", {"dac6_dff": ("clk_q_rise_ns",)})
    monkeypatch.setattr(logic_char, "DECKS", (INV, gone))
    assert logic_char.main(["--jobs", "1"]) == 1
    assert "missing deck" in capsys.readouterr().err


def test_make_characterise_runs_the_script(tmp_path):
    # under make test, make -n would print its directory lines around the recipe
    printed = subprocess.run(["make", "-n", "--no-print-directory", "characterise", f"BUILD={tmp_path}",
                              f"PYTHON={sys.executable}"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout.splitlines()
    assert printed[-1] == f"{sys.executable} -m benches.logic.char"


def test_zero_jobs_is_refused():
    with pytest.raises(SystemExit):
        logic_char.main(["--jobs", "0"])


def test_a_figure_without_a_unit_suffix_is_refused():
    with pytest.raises(logic_char.RunFailure, match="no unit suffix"):
        logic_char.check_decks([case("search", ("probe",))])


def test_a_figure_listed_twice_is_refused():
    with pytest.raises(logic_char.RunFailure, match="twice"):
        logic_char.check_decks([case("search", ("probe_ns", "probe_ns"))])


def test_units_follow_the_suffix():
    assert [logic_char.unit(name) for name in ("a_y_rise_1load_ns", "inv_low_na", "dpdn_greatest_pd_1load_v",
                                               "setup_converged", "hold_steps", "dff_function_errors")] \
        == ["ns", "nA", "V", "flag", "steps", "errors"]


# ============================================================================
# Logs
# ============================================================================

def test_the_committed_log_reads_whole():
    figures, found = logic_char.read_log(LOG, INV.names())
    assert found == []
    assert figures["a_y_fall_4load_ns"] == pytest.approx(0.1723436)
    assert figures["a_y_rise_1load_ns"] == pytest.approx(0.09760907)


FALL = "a_y_fall_4load_ns = 1.723436e-01\n"


@pytest.mark.parametrize("text, words", [
    (LOG.replace(FALL, ""),                                    "a_y_fall_4load_ns printed 0 times"),
    (LOG.replace(FALL, FALL + FALL),                           "a_y_fall_4load_ns printed 2 times"),
    (LOG.replace(FALL, "a_y_fall_4load_ns = 1.72.3e-01\n"),    "'1.72.3e-01' is not a finite number"),
    (LOG.replace(FALL, "a_y_fall_4load_ns = nan\n"),           "'nan' is not a finite number"),
    (LOG.replace(FALL, "a_y_fall_4load_ns = inf\n"),           "'inf' is not a finite number"),
    (LOG.replace(FALL, "Error: measure  t_fall_4  when(WHEN) : out of interval\n"), "ngspice reported"),
    (LOG[:LOG.index("a_y_fall_1load_ns")],                     "printed 0 times"),
    ("",                                                       "printed 0 times"),
    (LOG + "setup_converged = 0.000000e+00\n",                 "search setup did not converge"),
    (LOG + "setup_converged = yes\n",                          "search setup did not converge"),
    (LOG + "setup_converged = 1\nsetup_converged = 0\n",       "search setup did not converge"),
    (LOG.replace(FALL, "a_y_fall_4load_ns =\n1.723436e-01\n"),  "'' is not a finite number"),
], ids=["missing", "twice", "garbled", "nan", "infinite", "error", "cut", "empty", "unconverged",
        "unreadable_flag", "one_of_two_unconverged", "value_on_the_next_line"])
def test_a_bad_log_fails(text, words):
    found = problems(text)
    assert any(words in problem for problem in found), found


def test_a_converged_search_passes():
    assert problems(LOG + "setup_converged = 1.000000e+00\nhold_converged = 1\n") == []


# ============================================================================
# Worst corner
# ============================================================================

@pytest.mark.parametrize("values", [{"typ": 0.17, "slow": 0.31}, {"slow": 0.31, "typ": 0.17}])
def test_the_greatest_delay_is_the_worst_in_either_order(values):
    assert logic_char.worst(values) == ("slow", 0.31)


@pytest.mark.parametrize("values", [{"typ": 3.1, "slow": 2.6}, {"slow": 2.6, "typ": 3.1}])
def test_the_least_overlap_is_the_worst_in_either_order(values):
    assert logic_char.worst(values, least=True) == ("slow", 2.6)


def results(values, status="ok"):
    return {("inv", corner): {"status": status if corner == "slow" else "ok",
                              "figures": {name: value for name in INV.names()}}
            for corner, value in values.items()}


def test_the_report_names_the_worst_corner_of_each_figure():
    found = logic_char.collect([INV], ["typ", "slow"], results({"typ": 0.2, "slow": 0.5}))
    worst = found["dac6_inv"]["worst"]["a_y_fall_4load_ns"]
    assert (worst["corner"], worst["value"], worst["unit"], worst["sense"]) == ("slow", 0.5, "ns", "greatest")
    assert found["dac6_inv"]["corners"]["typ"]["a_y_fall_4load_ns"] == {"value": 0.2, "unit": "ns",
                                                                        "deck": "inv"}


def test_no_worst_is_named_when_a_corner_failed():
    found = logic_char.collect([INV], ["typ", "slow"], results({"typ": 0.2, "slow": 0.5}, status="failed"))
    assert found["dac6_inv"]["worst"] == {}
    assert found["dac6_inv"]["corners"]["slow"] == {}
    assert "| a_y_fall_4load_ns | ns | 0.2 | - | - |" in logic_char.tables([INV], ["typ", "slow"], found)


# ============================================================================
# Runs through ngspice
# ============================================================================

def characterise(tmp_path, decks, cells=NONE, corners=TYP, **options):
    report = tmp_path / "cells.json"
    code = logic_char.characterise(decks=decks, corners=corners, jobs=2, runs=RUNS / tmp_path.name,
                                   report=report, cells=cells, command="test", **options)
    return code, json.loads(report.read_text())


def test_the_inverter_deck_at_two_corners(tmp_path, extracted):
    corners = {name: CORNERS[name] for name in ("typ", "slow")}
    code, report = characterise(tmp_path, [INV], extracted["dac6_inv"], corners)
    assert code == 0 and report["status"] == "ok"
    assert report["corners"]["slow"] == {"name": "slow", "mos": "ss", "passive": "wcs", "avdd": 3.0,
                                         "dvdd": 1.08, "temp": 125}
    cell = report["cells"]["dac6_inv"]
    typ, slow = (cell["corners"][name]["a_y_fall_4load_ns"]["value"] for name in ("typ", "slow"))
    assert 0.05 < typ < slow < 1.0
    assert cell["worst"]["a_y_fall_4load_ns"]["corner"] == "slow"
    assert set(cell["corners"]["typ"]) == set(INV.names())


def test_a_search_that_did_not_converge_fails_the_run(tmp_path):
    deck = case("search", ("probe_ns", "probe_steps", "probe_converged"), least=("probe_converged",))
    code, report = characterise(tmp_path, [deck])
    assert code == 1 and report["status"] == "failed"
    assert "search probe did not converge" in report["runs"]["search"]["typ"]["message"]


def test_a_figure_printed_twice_fails_the_run(tmp_path):
    code, report = characterise(tmp_path, [case("twice", ("supply_ua",))])
    assert code == 1
    assert "supply_ua printed 2 times" in report["runs"]["twice"]["typ"]["message"]


def test_a_failed_measure_fails_the_run(tmp_path):
    code, report = characterise(tmp_path, [case("measure", ("crossing_ns",))])
    assert code == 1
    message = report["runs"]["measure"]["typ"]["message"]
    assert "ngspice reported" in message and "crossing_ns printed 0 times" in message


def test_a_figure_the_deck_does_not_print_fails_the_run(tmp_path):
    code, report = characterise(tmp_path, [case("twice", ("supply_ua", "supply_v"))])
    assert code == 1
    assert "supply_v printed 0 times" in report["runs"]["twice"]["typ"]["message"]


@pytest.mark.parametrize("code", [0, 1])
def test_a_run_that_ngspice_aborts_fails(tmp_path, stand_in, code):
    stand_in(ABORTED_RUN + "".join(f'echo "{name} = 0.1"\n' for name in INV.names()) + f"exit {code}\n")
    result, report = characterise(tmp_path, [INV])
    assert result == 1 and report["status"] == "failed"
    message = report["runs"]["inv"]["typ"]["message"]
    assert "ngspice aborted the run at 'doAnalyses: TRAN:  Timestep too small" in message
    assert str(RUNS / tmp_path.name / "inv" / "typ" / "run.log") in message
    assert "dac6_inv" not in report["cells"] or not report["cells"]["dac6_inv"]["worst"]
