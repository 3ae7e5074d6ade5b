# ----------------------------------------------------------------------------
# conftest.py           shared fixtures: layouts and extracted netlists
# ----------------------------------------------------------------------------

import fcntl
import os
import shutil
import subprocess
import sys
import tomllib
import uuid
from contextlib import contextmanager
from pathlib import Path

import pytest

from kutsize import cores
from kutsize.fit import fitfile
from kutsize.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
SHARED = ROOT / "build" / "tests" / "session"
EXTRACTED = ROOT / "build" / "tests" / "extracted"
PENDING = ROOT / "signoff" / "pending"
FIT = ROOT / "tests" / "cases" / "fit_sg13g2.json"
CELLS = tomllib.loads((ROOT / "signoff" / "dac6.toml").read_text())["library"]["cells"]


# ============================================================================
# Work shared by the xdist workers of one session
# ============================================================================

def pytest_configure(config):
    # The controller makes one pool of cores; its xdist workers inherit the
    # variables, so every ngspice run of the session waits for a free core.
    if "PYTEST_XDIST_WORKER" in os.environ:
        return
    os.environ.setdefault("KUTSIZE_TEST_SESSION", uuid.uuid4().hex)
    if cores.POOL not in os.environ:
        os.environ[cores.POOL] = str(cores.make_pool(SHARED / "cores", cores.available()))


@contextmanager
def locked(name):
    SHARED.mkdir(parents=True, exist_ok=True)
    with open(SHARED / f"{name}.lock", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def once(name, make):
    """Run make once in the session, in whichever worker asks first; the others wait for it."""
    marker = SHARED / f"{name}.done"
    session = os.environ["KUTSIZE_TEST_SESSION"]
    with locked(name):
        if marker.is_file() and marker.read_text() == session:
            return
        marker.unlink(missing_ok=True)
        make()
        marker.write_text(session)


# ============================================================================
# Layouts and extracted netlists
# ============================================================================

def draw():
    for command in (["cell", "--bits", "6", "--split", "3u3b", "--lsb", "20u", "--inl", "0.5",
                     "--yield", "0.95"], ["place", "--out", "build/dac6.gds"]):
        subprocess.run([sys.executable, "-m", "kutsize", *command], cwd=ROOT, check=True,
                       capture_output=True)


def extract(cell):
    # Each cell has its own folders, because signoff empties --out first and
    # two workers may extract at once.
    (EXTRACTED / f"{cell}.spice").unlink(missing_ok=True)
    with cores.core():
        result = subprocess.run(["signoff", "extract", "signoff/dac6.toml", cell, "-j", "1",
                                 "--out", str(SHARED / "extract" / cell), "--to", str(EXTRACTED)],
                                cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


class Extracted(dict):
    """Netlists that signoff extracts from the freshly drawn layouts, each on first use."""

    def __missing__(self, cell):
        if cell not in CELLS:
            raise KeyError(f"{cell} is not a cell of signoff/dac6.toml")
        once(f"extract_{cell}", lambda: extract(cell))
        text = (EXTRACTED / f"{cell}.spice").read_text()
        assert f".subckt {cell} " in text
        self[cell] = text
        return text


@pytest.fixture(scope="session")
def extracted():
    once("draw", draw)
    return Extracted()


def listed_misses():
    rows = set()
    for line in PENDING.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() and not line.startswith("#") else ""
        if key.startswith("kutsize:miss:") and key != "kutsize:miss:*":
            rows.add(key.removeprefix("kutsize:miss:"))
    return rows


def passes_or_listed(case, passed, detail=""):
    """A failing case must stand as a kutsize:miss row, and a passing one must not."""
    listed = case in listed_misses()
    assert not (passed and listed), f"{case} passes now; drop kutsize:miss:{case} from signoff/pending"
    assert passed or listed, f"{case} fails and is not listed as kutsize:miss:{case}: {detail}"


# ============================================================================
# Stand-in simulator
# ============================================================================

ABORTED_RUN = ('echo "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22"\n'
               'echo "tran simulation(s) aborted"\n')


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Puts a bash script named ngspice ahead of the real one on PATH; REAL in it names the real one."""
    def install(script):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        path = folder / "ngspice"
        path.write_text("#!/usr/bin/env bash\n" + script.replace("REAL", shutil.which("ngspice")))
        path.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
        return path
    return install


@pytest.fixture(scope="session")
def kit():
    return Kit("ihp-sg13g2")


@pytest.fixture(scope="session")
def content(kit):
    """The committed fit file, read against the installed kit."""
    return fitfile.load(FIT, kit)
