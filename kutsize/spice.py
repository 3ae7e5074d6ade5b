# ----------------------------------------------------------------------------
# spice.py              batch ngspice runs and their printed figures
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from kutsize import cores

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|could not find|no such|unknown (model|subckt)|"
                   r"unable to find definition|"
                   r"singular matrix|timestep too small|simulation\(s\) aborted|measure .* failed|"
                   r"failed to|not found|is not valid",
                   re.I)


class SpiceError(Exception):
    pass


class SpiceCrash(SpiceError):
    """ngspice was killed by a signal, so a rerun of the same deck may pass."""


def run(deck_text, folder, kit, files=None):
    """Run one deck in its own folder and return the figures it printed."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit())
    (folder / "deck.sp").write_text(deck_text)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    with cores.core():
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    if result.returncode < 0:
        raise SpiceCrash(f"ngspice was killed by signal {-result.returncode}, see {folder / 'ngspice.out'}")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode}, see {folder / 'ngspice.out'}")
    for line in log.splitlines():
        if ERROR.search(line):
            raise SpiceError(f"ngspice reported '{line.strip()}', see {folder / 'ngspice.out'}")
    return parse(log)


def parse(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures
