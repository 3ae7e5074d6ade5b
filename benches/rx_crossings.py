#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rx_crossings.py       receiver bench at the MOS crossing corners
# ----------------------------------------------------------------------------

import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from kutsize.kit import Corner, Kit  # noqa: E402
from crossings import (BUILD, CONFIG, ROOT, RunFailure, deck,  # noqa: E402
                       extracted_cells as extract_cells, limits as shared_limits, misses,
                       post_script as run_post, printed, simulate)

RUNS     = BUILD / "rx_crossings"
REPORT   = BUILD / "reports" / "rx_crossings.json"
CELLS    = ("dac6_rx", "dac6_buf")
WORKERS  = 2
TIMEOUT  = 1800             # s, a run normally takes under a minute

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"could not find|unknown (model|subckt)|measure.*failed", re.I)

# every figure that the deck prints, by meas or echo
DECK_FIGURES = ("delay_rise_s", "delay_fall_s", "high_s", "period_s",
                "delay_rise_ns", "delay_fall_ns", "duty_pct")

# ============================================================================
# Crossings
# ============================================================================

# Every MOS corner at both temperature ends, each with the widest supply
# split either way; passives typical. These stay out of kutsize.kit's
# CROSSINGS, which other scripts read.
SUPPLIES = {"hl": (3.6, 1.08), "lh": (3.0, 1.32)}
TEMPS    = {"cold": -40, "hot": 125}

CROSSINGS = {
    f"{mos}_{temp}_{split}": Corner(f"{mos}_{temp}_{split}", mos, "typ", avdd, dvdd, TEMPS[temp])
    for mos in ("ss", "ff", "sf", "fs") for temp in TEMPS for split, (avdd, dvdd) in SUPPLIES.items()
}

# ============================================================================
# Table and limits
# ============================================================================

# column, source figure, scale, format
COLUMNS = (
    ("delay_rise_ns", "delay_rise_ns", 1.0, "{:.3f}"),
    ("delay_fall_ns", "delay_fall_ns", 1.0, "{:.3f}"),
    ("duty_pct",      "duty_pct",      1.0, "{:.2f}"),
    ("missed",        "missed",        1.0, "{:.0f}"),
    ("edges",         "edges",         1.0, "{:.0f}"),
)


def limits(config=ROOT / CONFIG):
    return shared_limits(config, "dac6_rx", "rx")


def worst(results):
    """The longest delay of either edge and the duty cycles furthest below and above 50%, each with its case."""
    delay, low, high = None, None, None
    for name, result in results.items():
        row = result.get("row")
        if not row:
            continue
        for edge in ("rise", "fall"):
            value = row[f"delay_{edge}_ns"]
            if delay is None or value > delay[0]:
                delay = (value, name, edge)
        duty = row["duty_pct"]
        if low is None or duty < low[0]:
            low = (duty, name)
        if high is None or duty > high[0]:
            high = (duty, name)
    return delay, low, high


# ============================================================================
# Runs
# ============================================================================

def extracted_cells():
    return extract_cells(CELLS, RUNS, "rx")


def post_script(folder):
    return run_post(folder, "rx_post.py")


def read_run(folder):
    """The figures of a finished run in its folder, from its log and the post script, and what went wrong."""
    problems = []
    path = folder / "run.log"
    if not path.is_file():
        problems.append(f"{path} does not exist")
        log = ""
    else:
        log = path.read_text(errors="replace")
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        problems.append(f"ngspice reported {len(errors)} errors, the first '{errors[0]}'")
    figures, absent = printed(log, DECK_FIGURES)
    if absent:
        problems.append(f"the log does not print exactly once {', '.join(absent)}")

    # post script, run after a failed simulation too, for whatever it can still tell
    try:
        post = post_script(folder)
        clash = sorted(set(post) & set(figures))
        if clash:
            problems.append(f"the deck and rx_post.py both print {', '.join(clash)}")
        figures.update(post)
    except (RunFailure, OSError) as error:
        problems.append(str(error))
    return figures, problems


def run(kit, corner, bench, cells):
    """One crossing in its own folder: its figures, what went wrong, and the seconds ngspice took."""
    folder = RUNS / corner.name
    problems, seconds = simulate(kit, folder, deck(kit, corner, bench), cells, "rx.raw", TIMEOUT)
    figures, found = read_run(folder)
    return figures, problems + found, seconds


def judge(figures, problems, rows):
    """A run's entry in the report: its table row and misses, or why it failed."""
    row, absent = {}, []
    for column, source, scale, _ in COLUMNS:
        value = figures.get(source)
        if value is None or not math.isfinite(value):
            absent.append(source)
        else:
            row[column] = value * scale
    if absent and not problems:
        problems = [f"no value for {', '.join(absent)}"]
    if problems:
        return {"status": "failed", "message": "; ".join(problems), "partial_figures": figures}
    return {"status": "ok", "figures": figures, "row": row, "misses": misses(figures, rows)}


def attempt(kit, corner, bench, cells, rows):
    try:
        figures, problems, seconds = run(kit, corner, bench, cells)
    except OSError as error:
        return {"status": "failed", "message": str(error)}
    return {**judge(figures, problems, rows), "seconds": round(seconds, 1)}


# ============================================================================
# Report
# ============================================================================

def table(results):
    heads = ["crossing", "mos", "temp_c", "avdd_v", "dvdd_v"] + [column for column, *_ in COLUMNS] + ["breaks"]
    lines = [heads]
    for name, result in results.items():
        corner = CROSSINGS[name]
        row = result.get("row", {})
        cells = [name, corner.mos, f"{corner.temp:g}", f"{corner.avdd:g}", f"{corner.dvdd:g}"]
        for column, _, _, form in COLUMNS:
            cells.append(form.format(row[column]) if column in row else "-")
        if result["status"] != "ok":
            cells.append("run failed")
        else:
            cells.append(",".join(sorted({miss["row"] for miss in result["misses"]})) or "-")
        lines.append(cells)
    widths = [max(len(line[index]) for line in lines) for index in range(len(heads))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in lines)


def main():
    started = time.monotonic()
    kit = Kit("ihp-sg13g2")
    bench = (ROOT / "benches" / "rx.sp").read_text()
    RUNS.mkdir(parents=True, exist_ok=True)
    try:
        rows = limits()
        cells = extracted_cells()
    except (RunFailure, subprocess.CalledProcessError) as error:
        sys.exit(f"rx_crossings: {error}")

    # two ngspice runs at a time, one thread each
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(attempt, kit, corner, bench, cells, rows)
                   for name, corner in CROSSINGS.items()}
        results = {name: future.result() for name, future in futures.items()}
    wall = time.monotonic() - started

    print(table(results))
    print()
    for name, result in results.items():
        if result["status"] != "ok":
            print(f"{name}: FAILED, {result['message']}")
        for miss in result.get("misses", []):
            print(f"{name}: {miss['row']} {miss['figure']} = {miss['value']:.4g} misses {miss['limit']} "
                  f"by {miss['by']:.4g}{' (stretch row)' if miss['stretch'] else ''}")
    failed = any(result["status"] != "ok" or result["misses"] for result in results.values())
    if not failed:
        print("every figure is within its limit")
    delay, low, high = worst(results)
    if delay:
        print(f"longest delay {delay[0]:.3f} ns, {delay[2]} edge, at {delay[1]}")
        print(f"duty cycle from {low[0]:.2f}% at {low[1]} to {high[0]:.2f}% at {high[1]}")
    print(f"wall time {wall:.0f} s")

    report = {"kit": kit.name, "kit_version": kit.version(), "wall_s": round(wall, 1),
              "columns": {column: source for column, source, *_ in COLUMNS},
              "limits": [{"row": name, "figure": figure, "min": low, "max": high, "stretch": stretch}
                         for name, figure, low, high, stretch in rows],
              "worst": {"delay": delay and {"ns": delay[0], "crossing": delay[1], "edge": delay[2]},
                        "duty_low": low and {"pct": low[0], "crossing": low[1]},
                        "duty_high": high and {"pct": high[0], "crossing": high[1]}},
              "crossings": {name: {"corner": vars(CROSSINGS[name]), **result}
                            for name, result in results.items()}}
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(json.dumps(report, indent=2) + "\n")
    print(f"written {REPORT.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

