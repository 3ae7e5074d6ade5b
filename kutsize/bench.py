# ----------------------------------------------------------------------------
# bench.py              decks, runs and logs of the project's benches
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import time
import tomllib
from pathlib import Path

from kutsize import cores

ROOT   = Path(__file__).resolve().parents[1]
BUILD  = ROOT / "build"
CONFIG = "signoff/dac6.toml"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ABORTED = re.compile(r"timestep too small|simulation\(s\) aborted", re.I)
# a value ends its own line: an empty one must not take the next line's number
PRINTED = re.compile(rf"^[ \t]*([a-z_]\w*)[ \t]*=[ \t]*({NUMBER})(?:\s|$)", re.M | re.I)


class RunFailure(Exception):
    pass


# ============================================================================
# Limits
# ============================================================================

def limits(config, cell, bench):
    """The project's rows on one bench, as (row, figure, least, greatest, stretch), from the configuration."""
    rows = tomllib.loads(Path(config).read_text()).get("spec", [])
    found = [(row["name"], row["figure"].split(".", 1)[1], row.get("min"), row.get("max"),
              row.get("stretch", False))
             for row in rows if row.get("cell") == cell and row["figure"].startswith(f"{bench}.")]
    if not found:
        raise RunFailure(f"{config} holds no row on the {bench} bench")
    return found


def misses(figures, rows):
    """Each row that a run's figures break, with the amount past its bound, as signoff judges it."""
    found = []
    for name, figure, low, high, stretch in rows:
        value = figures.get(figure)
        if value is None or not math.isfinite(value):
            found.append({"row": name, "figure": figure, "value": float("nan"), "limit": "printed",
                          "by": float("nan"), "stretch": stretch})
            continue
        if low is not None and value < low:
            found.append({"row": name, "figure": figure, "value": value, "limit": f">= {low}",
                          "by": low - value, "stretch": stretch})
        if high is not None and value > high:
            found.append({"row": name, "figure": figure, "value": value, "limit": f"<= {high}",
                          "by": value - high, "stretch": stretch})
    return found


# ============================================================================
# Cells
# ============================================================================

def extracted_cells(cells, runs, bench):
    """The extracted cells of a bench, drawn first if a layout is missing."""
    if not all((BUILD / "gds" / f"{cell}.gds").is_file() for cell in cells):
        subprocess.run(["make", "layout"], cwd=ROOT, check=True)

    # the extraction goes to a folder of its own so that the sign-off's copies stay as they are
    target = runs / "extracted"
    subprocess.run(["signoff", "extract", CONFIG, *cells, "--to", str(target),
                    "--out", str(runs / "extract")], cwd=ROOT, check=True)

    parts = [f"* The cells of bench {bench}"]
    for cell in cells:
        path = target / f"{cell}.spice"
        if not path.is_file():
            raise RunFailure(f"signoff extract wrote no {path}")
        parts.append(path.read_text().rstrip("\n") + "\n")
    return "\n".join(parts) + "\n"


# ============================================================================
# Decks
# ============================================================================

def header(kit, corner):
    diode = {"ss": "dio_ss", "ff": "dio_ff"}.get(corner.mos, "dio_tt")
    sections = [("cornerMOSlv.lib", f"mos_{corner.mos}"),
                ("cornerMOShv.lib", f"mos_{corner.mos}"),
                ("cornerRES.lib",   f"res_{corner.passive}"),
                ("cornerCAP.lib",   f"cap_{corner.passive}"),
                ("cornerHBT.lib",   f"hbt_{corner.passive}"),
                ("cornerDIO.lib",   diode)]
    return [f"* run at {corner.name}: mos {corner.mos}, passives {corner.passive}, "
            f"AVDD {corner.avdd} V, DVDD {corner.dvdd} V, {corner.temp} C",
            *(kit.section(library, name) for library, name in sections),
            f".include {kit.models / 'sg13g2_bondpad.lib'}",
            ".option seed=1",
            f".temp {corner.temp}",
            f".param vdd={corner.avdd}",
            f".param dvdd={corner.dvdd}",
            ".include cells.spice"]


def deck(kit, corner, bench):
    # the title line of the bench gives way to the header's
    body = bench.splitlines()[1:]
    text = "\n".join(header(kit, corner) + body) + "\n"
    return text.replace("$ROOT", str(ROOT))


# ============================================================================
# Runs and logs
# ============================================================================

def simulate(kit, folder, text, cells, raw):
    """One deck in its own folder, one ngspice thread on a free core of the pool: what went wrong,
    and the seconds it took."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("run.log", raw, "post.log"):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit())
    (folder / "run.sp").write_text(text)
    (folder / "cells.spice").write_text(cells)
    problems = []

    # HOME is the folder, so that no .spiceinit of the user's is read
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    with cores.core():
        started = time.monotonic()
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT)
        seconds = time.monotonic() - started
    if result.returncode != 0:
        problems.append(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    line = aborted((folder / "run.log").read_text(errors="replace"))
    if line:
        problems.append(f"ngspice aborted the run at '{line}', see {folder / 'run.log'}")
    return problems, seconds


def aborted(log):
    """The first line of a log at which ngspice gave up an analysis, or None."""
    for line in log.splitlines():
        if ABORTED.search(line):
            return line.strip()
    return None


def printed(text, names):
    """Named figures that a log prints exactly once as 'name = number', and the names it does not."""
    found, absent = {}, []
    for name in names:
        values = [value for key, value in PRINTED.findall(text) if key.lower() == name]
        if len(values) == 1:
            found[name] = float(values[0])
        else:
            absent.append(f"{name} ({len(values)} times)")
    return found, absent


def post_script(folder, script):
    """The figures that a bench's post script (a module such as benches.rx.post) prints for the run in folder."""
    result = subprocess.run(["python3", "-m", script], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=folder.name),
                            capture_output=True, text=True)
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        message = (result.stderr.strip() or result.stdout.strip()).splitlines()
        raise RunFailure(message[-1] if message else f"{script} exited with {result.returncode}")
    found = {key: float(value) for key, value in PRINTED.findall(result.stdout)}
    if not found:
        raise RunFailure(f"{script} printed no figure")
    return found
