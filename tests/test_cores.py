# ----------------------------------------------------------------------------
# test_cores.py         the pool of cores that ngspice runs share
# ----------------------------------------------------------------------------

import fcntl
import threading

import pytest

from kutsize import cores, spice
from kutsize.kit import Kit

SETTLE = 0.3     # s that a waiting run is given to take a core it must not get
PATIENCE = 30    # s that a run is given to take a core that is free


@pytest.fixture()
def pool(tmp_path, monkeypatch):
    def make(count):
        folder = cores.make_pool(tmp_path / "cores", count)
        monkeypatch.setenv(cores.POOL, str(folder))
        return folder
    return make


def hold(path):
    handle = open(path, "a")
    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    return handle


def waiting(body):
    """Start body in a thread; the event is set once it is done."""
    done = threading.Event()

    def run():
        body()
        done.set()

    threading.Thread(target=run, daemon=True).start()
    return done


# ============================================================================
# Pool
# ============================================================================

def test_no_pool_runs_at_once(monkeypatch):
    monkeypatch.delenv(cores.POOL, raising=False)
    with cores.core() as held:
        assert held is None


def test_two_runs_take_two_cores(pool):
    folder = pool(2)
    with cores.core() as first, cores.core() as second:
        assert {first, second} == {folder / "core0", folder / "core1"}


def test_a_run_waits_for_a_free_core(pool):
    folder = pool(2)
    handles = [hold(folder / "core0"), hold(folder / "core1")]
    done = waiting(lambda: cores.core().__enter__())
    assert not done.wait(SETTLE)
    handles.pop().close()
    assert done.wait(PATIENCE)


def test_a_released_core_is_taken_again(pool):
    pool(1)
    for _ in range(3):
        with cores.core() as held:
            assert held.name == "core0"


def test_a_failing_run_releases_its_core(pool):
    folder = pool(1)
    with pytest.raises(RuntimeError):
        with cores.core():
            raise RuntimeError("deliberate")
    hold(folder / "core0").close()


def test_a_smaller_pool_drops_the_old_cores(tmp_path):
    cores.make_pool(tmp_path, 4)
    cores.make_pool(tmp_path, 2)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["core0", "core1"]


def test_an_empty_pool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv(cores.POOL, str(tmp_path))
    with pytest.raises(cores.PoolError, match="holds no core files"):
        with cores.core():
            pass


def test_a_pool_of_no_cores_fails(tmp_path):
    with pytest.raises(cores.PoolError, match="holds nothing"):
        cores.make_pool(tmp_path, 0)


# ============================================================================
# ngspice in the pool
# ============================================================================

DECK = "pool\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet va = v(a)\nprint va\n.endc\n.end\n"


def test_ngspice_waits_for_a_core(pool, tmp_path):
    folder = pool(1)
    kit = Kit("ihp-sg13g2")
    handle = hold(folder / "core0")
    found = {}
    done = waiting(lambda: found.update(spice.run(DECK, tmp_path / "run", kit)))
    assert not done.wait(SETTLE)
    assert not (tmp_path / "run" / "ngspice.out").exists()
    handle.close()
    assert done.wait(PATIENCE)
    assert found["va"] == pytest.approx(1.0)
