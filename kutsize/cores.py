# ----------------------------------------------------------------------------
# cores.py              cores shared by simulator runs of several processes
# ----------------------------------------------------------------------------

import fcntl
import os
import time
from contextlib import contextmanager
from pathlib import Path

POOL = "KUTSIZE_CORES"
WAIT = 0.02


class PoolError(Exception):
    pass


def available():
    return max(1, len(os.sched_getaffinity(0)))


def make_pool(folder, count):
    """A pool of count cores, one lock file each, for every process that names it in POOL."""
    if count < 1:
        raise PoolError(f"a pool of {count} cores holds nothing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("core*"):
        old.unlink()
    for index in range(count):
        (folder / f"core{index}").touch()
    return folder


def slots():
    folder = os.environ.get(POOL)
    if not folder:
        return None
    files = sorted(Path(folder).glob("core*"))
    if not files:
        raise PoolError(f"{POOL} names {folder}, which holds no core files")
    return files


@contextmanager
def core():
    """Hold one core of the pool named in POOL while the block runs; no pool, no wait."""
    files = slots()
    if files is None:
        yield None
        return

    # Polling keeps every core of the pool in use: a blocking lock on one file
    # would queue a run behind a busy core while another core stands idle.
    while True:
        for path in files:
            handle = open(path, "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield path
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(WAIT)
