#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias_crossings.py     bias bench at the kit's crossing corners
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

from kutsize.kit import CROSSINGS, Kit  # noqa: E402
from crossings import (BUILD, CONFIG, ROOT, RunFailure, deck,  # noqa: E402
                       extracted_cells as extract_cells, limits as shared_limits, misses,
                       post_script as run_post, printed, simulate)

RUNS     = BUILD / "crossings"
REPORT   = BUILD / "reports" / "bias_crossings.json"
CELLS    = ("dac6_bias", "dac6_core")
TIMEOUT  = 3600             # s, a run normally takes one to two minutes

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"could not find|unknown (model|subckt)", re.I)

# every figure that the deck prints, by print, echo or meas
DECK_FIGURES = ("pd_fall_s", "full_scale_ma", "vb_v", "cref_v", "vcas_v", "iref_pin_v",
                "iavdd_ua", "vcas_hold_na", "crossover_hz", "phase_at", "phase_margin_deg",
                "vb_pole_hz", "pole_ratio", "c_cref_f", "loop_dc", "follower_gain", "ipd_na")

# ============================================================================
# Table and limits
# ============================================================================

# column, source figure, scale, format
COLUMNS = (
    ("full_scale_ma",        "full_scale_ma",        1.0,   "{:.4f}"),
    ("vce_static_v",         "vce_static_v",         1.0,   "{:.3f}"),
    ("vce_replica_static_v", "vce_replica_static_v", 1.0,   "{:.3f}"),
    ("vce_wake_v",           "vce_wake_v",           1.0,   "{:.3f}"),
    ("vce_replica_wake_v",   "vce_replica_wake_v",   1.0,   "{:.3f}"),
    ("wake_ns",              "wake_ns",              1.0,   "{:.1f}"),
    ("phase_margin_deg",     "phase_margin_deg",     1.0,   "{:.1f}"),
    ("pole_ratio",           "pole_ratio",           1.0,   "{:.2f}"),
    ("crossover_mhz",        "crossover_hz",         1e-6,  "{:.3f}"),
    ("c_cref_ff",            "c_cref_f",             1e15,  "{:.1f}"),
    ("cascode_margin_v",     "cascode_margin_v",     1.0,   "{:.3f}"),
    ("follower_gm_ms",       "follower_gm_ms",       1.0,   "{:.3f}"),
    ("vcas_v",               "vcas_v",               1.0,   "{:.3f}"),
    ("vb_v",                 "vb_v",                 1.0,   "{:.3f}"),
    ("cref_v",               "cref_v",               1.0,   "{:.3f}"),
    ("ipd_na",               "ipd_na",               1.0,   "{:.1f}"),
)

def limits(config=ROOT / CONFIG):
    return shared_limits(config, "dac6_bias", "bias")


# ============================================================================
# Runs
# ============================================================================

def extracted_cells():
    return extract_cells(CELLS, RUNS, "bias")


def post_script(folder):
    return run_post(folder, "bias_post.py")


def run(kit, corner, bench, cells):
    """One crossing in its own folder: its figures, what went wrong, and the seconds ngspice took."""
    folder = RUNS / corner.name
    problems, seconds = simulate(kit, folder, deck(kit, corner, bench), cells, "wake.raw", TIMEOUT)
    log = (folder / "run.log").read_text(errors="replace")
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
            problems.append(f"the deck and bias_post.py both print {', '.join(clash)}")
        figures.update(post)
    except (RunFailure, OSError) as error:
        problems.append(str(error))
    return figures, problems, seconds


def attempt(kit, corner, bench, cells, rows):
    try:
        figures, problems, seconds = run(kit, corner, bench, cells)
    except OSError as error:
        return {"status": "failed", "message": str(error)}

    row, absent = {}, []
    for column, source, scale, _ in COLUMNS:
        value = figures.get(source)
        if value is None or not math.isfinite(value):
            absent.append(source)
        else:
            row[column] = value * scale
    if absent and not problems:
        problems.append(f"no value for {', '.join(absent)}")

    # the figures of a failed run are kept for diagnosis only, because a failed
    # step can leave the later analyses at a point that is not the bias's own
    if problems:
        return {"status": "failed", "message": "; ".join(problems), "seconds": round(seconds, 1),
                "partial_figures": figures}
    return {"status": "ok", "seconds": round(seconds, 1), "figures": figures, "row": row,
            "misses": misses(figures, rows)}


# ============================================================================
# Report
# ============================================================================

def table(results):
    heads = ["crossing"] + [column for column, *_ in COLUMNS]
    lines = [heads]
    for name, result in results.items():
        row = result.get("row", {})
        cells = [name]
        for column, _, _, form in COLUMNS:
            cells.append(form.format(row[column]) if column in row else "-")
        lines.append(cells)
    widths = [max(len(line[index]) for line in lines) for index in range(len(heads))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(line, widths))
                     for line in lines)


def main():
    started = time.monotonic()
    kit = Kit("ihp-sg13g2")
    bench = (ROOT / "benches" / "bias.sp").read_text()
    RUNS.mkdir(parents=True, exist_ok=True)
    try:
        rows = limits()
        cells = extracted_cells()
    except (RunFailure, subprocess.CalledProcessError) as error:
        sys.exit(f"bias_crossings: {error}")

    with ThreadPoolExecutor(max_workers=len(CROSSINGS)) as pool:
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
            print(f"{name}: {miss['figure']} = {miss['value']:.4g} misses {miss['limit']} "
                  f"by {miss['by']:.4g}{' (stretch row)' if miss['stretch'] else ''}")
    if not any(result.get("misses") or result["status"] != "ok" for result in results.values()):
        print("every figure is within its limit")
    print(f"wall time {wall:.0f} s")

    report = {"kit": kit.name, "kit_version": kit.version(), "wall_s": round(wall, 1),
              "columns": {column: source for column, source, *_ in COLUMNS},
              "limits": [{"row": row, "figure": figure, "min": low, "max": high, "stretch": stretch}
                         for row, figure, low, high, stretch in rows],
              "crossings": {name: {"corner": vars(CROSSINGS[name]), **result}
                            for name, result in results.items()}}
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(json.dumps(report, indent=2) + "\n")
    print(f"written {REPORT.relative_to(ROOT)}")
    return 1 if any(result["status"] != "ok" for result in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())

