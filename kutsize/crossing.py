# ----------------------------------------------------------------------------
# crossing.py           one bench run at every crossing corner
# ----------------------------------------------------------------------------

import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kutsize import bench
from kutsize.bench import ROOT, RunFailure
from kutsize.kit import Kit


@dataclass(frozen=True)
class Crossings:
    """A bench of signoff/dac6.toml, run once at each crossing outside CI and judged by its rows."""
    name: str               # bench name in signoff/dac6.toml, the prefix of its figures
    cell: str               # cell of the bench's rows
    deck: Path
    post: str               # post script, a module such as benches.rx.post
    raw: str                # raw file that the deck writes
    cells: tuple            # extracted cells that the deck simulates
    printed: tuple          # figures that the deck itself prints, by print, echo or meas
    error: re.Pattern       # log lines that void a run
    columns: tuple          # (column, source figure, scale, format) of the table
    corners: dict           # crossing name: Corner
    runs: Path
    report: Path
    workers: int = 0        # ngspice runs at a time, 0 for every crossing at once


def limits(spec, config=ROOT / bench.CONFIG):
    return bench.limits(config, spec.cell, spec.name)


# ============================================================================
# One run
# ============================================================================

def read_run(spec, folder):
    """The figures of a finished run in its folder, from its log and the post script, and what went wrong."""
    problems = []
    path = folder / "run.log"
    if not path.is_file():
        problems.append(f"{path} does not exist")
        log = ""
    else:
        log = path.read_text(errors="replace")
    errors = [line.strip() for line in log.splitlines() if spec.error.search(line)]
    if errors:
        problems.append(f"ngspice reported {len(errors)} errors, the first '{errors[0]}'")
    figures, absent = bench.printed(log, spec.printed)
    if absent:
        problems.append(f"the log does not print exactly once {', '.join(absent)}")

    # post script, run after a failed simulation too, for whatever it can still tell
    try:
        post = bench.post_script(folder, spec.post)
        clash = sorted(set(post) & set(figures))
        if clash:
            problems.append(f"the deck and the post script both print {', '.join(clash)}")
        figures.update(post)
    except (RunFailure, OSError) as error:
        problems.append(str(error))
    return figures, problems


def judge(spec, figures, problems, rows):
    """A run's entry in the report: its table row and misses, or why it failed.

    The figures of a failed run are kept for diagnosis only, because a failed
    step can leave the later analyses at a point that is not the circuit's own."""
    row, absent = {}, []
    for column, source, scale, _ in spec.columns:
        value = figures.get(source)
        if value is None or not math.isfinite(value):
            absent.append(source)
        else:
            row[column] = value * scale
    if absent and not problems:
        problems = [f"no value for {', '.join(absent)}"]
    if problems:
        return {"status": "failed", "message": "; ".join(problems), "partial_figures": figures}
    return {"status": "ok", "figures": figures, "row": row, "misses": bench.misses(figures, rows)}


def attempt(kit, spec, corner, text, cells, rows):
    folder = spec.runs / corner.name
    try:
        problems, seconds = bench.simulate(kit, folder, bench.deck(kit, corner, text), cells, spec.raw)
        figures, found = read_run(spec, folder)
    except OSError as error:
        return {"status": "failed", "message": str(error)}
    return {**judge(spec, figures, problems + found, rows), "seconds": round(seconds, 1)}


# ============================================================================
# Report
# ============================================================================

def table(spec, results):
    heads = (["crossing", "mos", "passives", "temp_c", "avdd_v", "dvdd_v"]
             + [column for column, *_ in spec.columns] + ["breaks"])
    lines = [heads]
    for name, result in results.items():
        corner = spec.corners[name]
        row = result.get("row", {})
        cells = [name, corner.mos, corner.passive, f"{corner.temp:g}", f"{corner.avdd:g}", f"{corner.dvdd:g}"]
        for column, _, _, form in spec.columns:
            cells.append(form.format(row[column]) if column in row else "-")
        if result["status"] != "ok":
            cells.append("run failed")
        else:
            cells.append(",".join(sorted({miss["row"] for miss in result["misses"]})) or "-")
        lines.append(cells)
    widths = [max(len(line[index]) for line in lines) for index in range(len(heads))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in lines)


def verdict(results):
    """1 when a run failed or missed a binding row; a missed stretch row is only printed."""
    failed = any(result["status"] != "ok" for result in results.values())
    binding = any(not miss["stretch"] for result in results.values() for miss in result.get("misses", []))
    return 1 if failed or binding else 0


def main(spec, summary=None):
    """Every crossing of the bench, its table, misses and report, and the verdict.

    summary(results) gives lines to print and entries for the report, for what one bench adds."""
    started = time.monotonic()
    kit = Kit("ihp-sg13g2")
    text = spec.deck.read_text()
    spec.runs.mkdir(parents=True, exist_ok=True)
    try:
        rows = limits(spec)
        cells = bench.extracted_cells(spec.cells, spec.runs, spec.name)
    except (RunFailure, subprocess.CalledProcessError) as error:
        print(f"{spec.name} crossings: {error}", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(max_workers=spec.workers or len(spec.corners)) as pool:
        futures = {name: pool.submit(attempt, kit, spec, corner, text, cells, rows)
                   for name, corner in spec.corners.items()}
        results = {name: future.result() for name, future in futures.items()}
    wall = time.monotonic() - started

    print(table(spec, results))
    print()
    for name, result in results.items():
        if result["status"] != "ok":
            print(f"{name}: FAILED, {result['message']}")
        for miss in result.get("misses", []):
            print(f"{name}: {miss['row']} {miss['figure']} = {miss['value']:.4g} misses {miss['limit']} "
                  f"by {miss['by']:.4g}{' (stretch row)' if miss['stretch'] else ''}")
    if all(result["status"] == "ok" and not result["misses"] for result in results.values()):
        print("every figure is within its limit")
    lines, extra = summary(results) if summary else ([], {})
    for line in lines:
        print(line)
    print(f"wall time {wall:.0f} s")

    report = {"kit": kit.name, "kit_version": kit.version(), "wall_s": round(wall, 1),
              "columns": {column: source for column, source, *_ in spec.columns},
              "limits": [{"row": name, "figure": figure, "min": low, "max": high, "stretch": stretch}
                         for name, figure, low, high, stretch in rows],
              **extra,
              "crossings": {name: {"corner": vars(spec.corners[name]), **result}
                            for name, result in results.items()}}
    spec.report.parent.mkdir(parents=True, exist_ok=True)
    spec.report.write_text(json.dumps(report, indent=2) + "\n")
    print(f"written {spec.report.relative_to(ROOT)}")
    return verdict(results)
