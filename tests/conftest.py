# ----------------------------------------------------------------------------
# conftest.py           shared fixtures: layouts and extracted netlists
# ----------------------------------------------------------------------------

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from kutsize.fit import fitfile
from kutsize.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
PENDING = ROOT / "signoff" / "pending"
FIT = ROOT / "tests" / "cases" / "fit_sg13g2.json"
CELLS = tomllib.loads((ROOT / "signoff" / "dac6.toml").read_text())["library"]["cells"]


class Extracted(dict):
    """Netlists that signoff extracts from the freshly drawn layouts, each on first use."""

    def __missing__(self, cell):
        if cell not in CELLS:
            raise KeyError(f"{cell} is not a cell of signoff/dac6.toml")
        (EXTRACTED / f"{cell}.spice").unlink(missing_ok=True)
        result = subprocess.run(["signoff", "extract", "signoff/dac6.toml", cell],
                                cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        text = (EXTRACTED / f"{cell}.spice").read_text()
        assert f".subckt {cell} " in text
        self[cell] = text
        return text


@pytest.fixture(scope="session")
def extracted():
    for command in (["cell", "--bits", "6", "--split", "3u3b", "--lsb", "20u", "--inl", "0.5",
                     "--yield", "0.95"], ["place", "--out", "build/dac6.gds"]):
        subprocess.run([sys.executable, "-m", "kutsize", *command], cwd=ROOT, check=True,
                       capture_output=True)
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


@pytest.fixture(scope="session")
def kit():
    return Kit("ihp-sg13g2")


@pytest.fixture(scope="session")
def content(kit):
    """The committed fit file, read against the installed kit."""
    return fitfile.load(FIT, kit)
