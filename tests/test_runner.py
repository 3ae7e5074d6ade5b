# ----------------------------------------------------------------------------
# test_runner.py        parallel ngspice runs: reruns and failures
# ----------------------------------------------------------------------------

import pytest

from kutsize import runner
from kutsize.kit import Kit

DECK = """runner check
V1 a 0 1
R1 a 0 1k
.control
op
let va = v(a)
print va
.endc
.end
"""


def jobs(tmp_path, count=3):
    return [runner.Job(("case", index), DECK, tmp_path / f"run{index}", expect=("va",))
            for index in range(count)]


def test_every_job_returns_its_figures(tmp_path):
    results = runner.run_all(jobs(tmp_path), Kit("ihp-sg13g2"), count=2)
    assert sorted(results) == [("case", 0), ("case", 1), ("case", 2)]
    assert all(figures["va"] == pytest.approx(1.0) for figures in results.values())


def test_one_crash_is_run_again(tmp_path, stand_in):
    marker = tmp_path / "crashed"
    stand_in(f'if [ ! -e {marker} ]; then touch {marker}; kill -9 $$; fi\n'
             'exec REAL "$@"\n')
    results = runner.run_all(jobs(tmp_path, 1), Kit("ihp-sg13g2"), count=1)
    assert marker.exists() and results[("case", 0)]["va"] == pytest.approx(1.0)


def test_reruns_stop_at_their_count(tmp_path, stand_in):
    stand_in(f'echo x >> {tmp_path}/tries; kill -9 $$\n')
    with pytest.raises(runner.RunError, match=f"after {runner.RETRIES} reruns"):
        runner.run_all(jobs(tmp_path, 1), Kit("ihp-sg13g2"), count=1)
    assert len((tmp_path / "tries").read_text().split()) == runner.RETRIES + 1


def test_error_is_never_run_again(tmp_path, stand_in):
    stand_in(f'echo x >> {tmp_path}/tries; echo "Error: broken deck"; exit 1\n')
    with pytest.raises(runner.RunError, match="case 0"):
        runner.run_all(jobs(tmp_path, 1), Kit("ihp-sg13g2"), count=1)
    assert len((tmp_path / "tries").read_text().split()) == 1
