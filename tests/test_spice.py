# ----------------------------------------------------------------------------
# test_spice.py         ngspice runner: figures and failed runs
# ----------------------------------------------------------------------------

import pytest

from conftest import ABORTED_RUN
from kutsize import spice
from kutsize.kit import Kit

DIVIDER = """divider
V1 a 0 1.0
R1 a b 1k
R2 b 0 3k
.control
op
let half = v(b)
echo "tap = $&half"
{extra}
.endc
.end
"""


def test_figures_are_read_from_name_equals_number_lines():
    log = "tap = 7.5e-01\nnoise line\nbad = 1.2.3\n  gain_db = -3\nx = \n"
    assert spice.parse(log) == {"tap": 0.75, "gain_db": -3.0}


def test_divider_gives_its_hand_value(tmp_path):
    figures = spice.run(DIVIDER.format(extra=""), tmp_path / "ok", Kit("ihp-sg13g2"))
    assert figures["tap"] == pytest.approx(0.75, rel=1e-9)


def test_failed_measure_fails_the_run(tmp_path):
    deck = DIVIDER.format(extra="meas op never find v(nonode) at=0")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / "measure", Kit("ihp-sg13g2"))


def test_unknown_vector_fails_the_run(tmp_path):
    deck = DIVIDER.format(extra='echo "gone = $&nothing"')
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / "vector", Kit("ihp-sg13g2"))


def test_truncated_deck_fails_the_run(tmp_path):
    deck = DIVIDER.format(extra="")[:40]
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / "truncated", Kit("ihp-sg13g2"))


# the abort line alone, so that its own pattern is what fails the run
@pytest.mark.parametrize("lines", [ABORTED_RUN, 'echo "tran simulation(s) aborted"\n'], ids=["step", "abort"])
@pytest.mark.parametrize("code", [0, 1])
def test_a_run_that_ngspice_aborts_fails_with_its_log(tmp_path, stand_in, code, lines):
    stand_in(lines + 'echo "tap = 0.75"\n' + f"exit {code}\n")
    with pytest.raises(spice.SpiceError, match=str(tmp_path / "aborted" / "ngspice.out")):
        spice.run(DIVIDER.format(extra=""), tmp_path / "aborted", Kit("ihp-sg13g2"))
    assert "simulation(s) aborted" in (tmp_path / "aborted" / "ngspice.out").read_text()
