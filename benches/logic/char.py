# ----------------------------------------------------------------------------
# char.py               delays and leakage of the logic cells
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from kutsize import cores
from kutsize.bench import BUILD, CONFIG, ROOT, deck as corner_deck, simulate
from kutsize.kit import CORNERS, Kit, KitError

RUNS    = BUILD / "logic_char"
REPORT  = BUILD / "reports" / "dac6_cells.json"
BENCHES = ROOT / "benches" / "logic" / "cells"
CELLS   = ("dac6_inv", "dac6_buf", "dac6_nand2", "dac6_nor2", "dac6_dff", "dac6_driver", "dac6_rx")

UNITS = (("_converged", "flag"), ("_steps", "steps"), ("_errors", "errors"),
         ("_ns", "ns"), ("_ps", "ps"), ("_ff", "fF"), ("_na", "nA"), ("_ua", "uA"),
         ("_pct", "%"), ("_v", "V"))

# a value ends its own line: an empty one must not take the next line's text
ASSIGNED = re.compile(r"^[ \t]*([a-z_]\w*)[ \t]*=[ \t]*(\S*)", re.M | re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b|singular matrix|could not find|"
                   r"unknown (model|subckt)|unable to find definition|no such vector|"
                   r"measure .*failed|out of interval|is not valid", re.I)


class RunFailure(Exception):
    pass


# ============================================================================
# Decks and their figures
# ============================================================================

@dataclass(frozen=True)
class Deck:
    name: str
    path: Path
    figures: dict                       # cell: names the deck prints for it
    least: frozenset = field(default_factory=frozenset)    # worst is the least value

    def names(self):
        return [name for names in self.figures.values() for name in names]


LOADS = (1, 4)


def delays(arcs):
    return tuple(f"{source}_{target}_{edge}_{load}load_ns"
                 for source, target in arcs for load in LOADS for edge in ("rise", "fall"))


DRIVER_OVERLAP = tuple(f"dpdn_least_a_{edge}_{load}load_v" for load in LOADS for edge in ("rise", "fall"))
DRIVER_FIGURES = (*delays([("a", "dp"), ("a", "dn")]),
                  *DRIVER_OVERLAP,
                  *(f"pd_{step}_a_{level}_{load}load_ns"
                    for load in LOADS for step in ("off", "on") for level in ("low", "high")),
                  *(f"dpdn_greatest_pd_{load}load_v" for load in LOADS))

DFF_SEARCHES = ("setup", "hold", "setup_rise", "setup_fall", "hold_rise", "hold_fall")
DFF_FIGURES = ("clk_q_rise_ns", "clk_q_fall_ns", "qb_rise_ns", "qb_fall_ns", "dff_function_errors",
               *(f"{search}_{part}" for search in DFF_SEARCHES for part in ("ns", "steps", "converged")))


def leakage(short, supplies=("",)):
    return tuple(f"{short}_{level}{supply}_na" for level in ("low", "high") for supply in supplies)


LEAK = {"dac6_inv":    leakage("inv"),
        "dac6_buf":    leakage("buf"),
        "dac6_nand2":  leakage("nand2"),
        "dac6_nor2":   leakage("nor2"),
        "dac6_dff":    (*leakage("dff"), "dff_low_q_v", "dff_high_q_v"),
        "dac6_driver": (*leakage("driver"), "driver_pd_a_low_na"),
        "dac6_rx":     leakage("rx", ("_avdd", "_dvdd"))}

CAP = {"dac6_inv":    ("cin_inv_a_ff",),
       "dac6_buf":    ("cin_buf_a_ff",),
       "dac6_nand2":  ("cin_nand2_a_ff", "cin_nand2_b_ff"),
       "dac6_nor2":   ("cin_nor2_a_ff", "cin_nor2_b_ff"),
       "dac6_dff":    ("cin_dff_d_ff", "cin_dff_clk_ff"),
       "dac6_driver": ("cin_driver_a_ff", "cin_driver_pd_ff"),
       "dac6_rx":     ("cin_rx_a_ff",)}

DECKS = (
    Deck("inv",    BENCHES / "inv.sp",    {"dac6_inv":    delays([("a", "y")])}),
    Deck("buf",    BENCHES / "buf.sp",    {"dac6_buf":    delays([("a", "y")])}),
    Deck("nand2",  BENCHES / "nand2.sp",  {"dac6_nand2":  delays([("a", "y"), ("b", "y")])}),
    Deck("nor2",   BENCHES / "nor2.sp",   {"dac6_nor2":   delays([("a", "y"), ("b", "y")])}),
    Deck("driver", BENCHES / "driver.sp", {"dac6_driver": DRIVER_FIGURES}, frozenset(DRIVER_OVERLAP)),
    Deck("dff",    BENCHES / "dff.sp",    {"dac6_dff":    DFF_FIGURES},
         frozenset(f"{search}_converged" for search in DFF_SEARCHES)),
    Deck("leak",   BENCHES / "leak.sp",   LEAK, frozenset({"dff_high_q_v"})),
    Deck("cap",    BENCHES / "cap.sp",    CAP),
)


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)


def unit(name):
    for suffix, text in UNITS:
        if name.endswith(suffix):
            return text
    raise RunFailure(f"figure {name} ends in no unit suffix")


def check_decks(decks):
    """Every deck on disk and every figure with a unit, before anything runs."""
    missing = [shown(deck.path) for deck in decks if not deck.path.is_file()]
    if missing:
        raise RunFailure(f"missing deck {', '.join(missing)}")
    for deck in decks:
        names = deck.names()
        doubled = sorted({name for name in names if names.count(name) > 1})
        if doubled:
            raise RunFailure(f"deck {deck.name} lists {', '.join(doubled)} twice")
        for name in names:
            unit(name)


# ============================================================================
# Cells
# ============================================================================

def extract(target, log_folder, jobs):
    command = ["signoff", "extract", CONFIG, *CELLS, "-j", str(jobs), "--to", shown(target),
               "--out", shown(log_folder)]
    missing = [cell for cell in CELLS if not (BUILD / "gds" / f"{cell}.gds").is_file()]
    if missing:
        raise RunFailure(f"no layout of {', '.join(missing)} in build/gds; run make layout")
    for cell in CELLS:
        (Path(target) / f"{cell}.spice").unlink(missing_ok=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise RunFailure(f"signoff extract could not start: {error}") from error
    if result.returncode != 0:
        message = (result.stdout + result.stderr).strip().splitlines()
        raise RunFailure(f"signoff extract exited with {result.returncode}: "
                         f"{message[-1] if message else 'no output'}")
    return cells_text({cell: (Path(target) / f"{cell}.spice") for cell in CELLS}), command


def cells_text(paths):
    parts = ["* extracted logic cells"]
    for cell, path in paths.items():
        if not path.is_file():
            raise RunFailure(f"signoff extract wrote no {path}")
        text = path.read_text()
        if f".subckt {cell} " not in text:
            raise RunFailure(f"{path} holds no subcircuit {cell}")
        parts.append(text.rstrip("\n") + "\n")
    return "\n".join(parts) + "\n"


# ============================================================================
# Runs
# ============================================================================

def read_log(text, names):
    """Each named figure printed exactly once as a number, every search converged, no ngspice error."""
    problems = []
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        problems.append(f"ngspice reported {len(errors)} errors, the first '{errors[0]}'")

    printed = {}
    for key, value in ASSIGNED.findall(text):
        printed.setdefault(key.lower(), []).append(value)

    figures = {}
    for name in names:
        values = printed.get(name, [])
        if len(values) != 1:
            problems.append(f"{name} printed {len(values)} times")
            continue
        try:
            value = float(values[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            problems.append(f"{name} = '{values[0]}' is not a finite number")
            continue
        figures[name] = value

    # every search that the log reports, listed in the deck's figures or not
    for key, values in printed.items():
        if key.endswith("_converged"):
            for value in values:
                try:
                    converged = float(value) == 1
                except ValueError:
                    converged = False
                if not converged:
                    problems.append(f"search {key.removesuffix('_converged')} did not converge "
                                    f"({key} = {value})")
    return figures, problems


def run(kit, corner, deck, cells, runs=RUNS):
    """One deck at one corner in its own folder: figures, problems, and the seconds ngspice took."""
    folder = Path(runs) / deck.name / corner.name
    problems, seconds = simulate(kit, folder, corner_deck(kit, corner, deck.path.read_text()), cells,
                                 "run.raw")
    figures, found = read_log((folder / "run.log").read_text(errors="replace"), deck.names())
    return figures, problems + found, seconds


def attempt(kit, corner, deck, cells, runs):
    try:
        figures, problems, seconds = run(kit, corner, deck, cells, runs)
    except OSError as error:
        return {"status": "failed", "message": str(error)}
    if problems:
        return {"status": "failed", "message": "; ".join(problems), "seconds": round(seconds, 1),
                "partial_figures": figures}
    return {"status": "ok", "seconds": round(seconds, 1), "figures": figures}


# ============================================================================
# Report
# ============================================================================

def worst(values, least=False):
    """The corner and value of the worst of a figure's values by corner, the first on a tie."""
    pick = min if least else max
    return pick(values.items(), key=lambda item: item[1])


def collect(decks, corners, results):
    cells = {}
    for deck in decks:
        for cell, names in deck.figures.items():
            entry = cells.setdefault(cell, {"corners": {corner: {} for corner in corners}, "worst": {}})
            done = [corner for corner in corners if results[(deck.name, corner)]["status"] == "ok"]
            for name in names:
                values = {corner: results[(deck.name, corner)]["figures"][name] for corner in done}
                for corner, value in values.items():
                    entry["corners"][corner][name] = {"value": value, "unit": unit(name), "deck": deck.name}

                # a worst over some corners only would pass for the worst of all
                if len(done) == len(corners):
                    corner, value = worst(values, name in deck.least)
                    entry["worst"][name] = {"corner": corner, "value": value, "unit": unit(name),
                                            "sense": "least" if name in deck.least else "greatest"}
    return cells


def tables(decks, corners, cells):
    """One Markdown table a cell, its figures from every deck, a column a corner and the worst."""
    listed = {}
    for deck in decks:
        for cell, names in deck.figures.items():
            listed.setdefault(cell, []).extend(names)

    blocks = []
    for cell, names in listed.items():
        entry = cells[cell]
        lines = [f"#### {cell}", "",
                 "| figure | unit | " + " | ".join(corners) + " | worst |",
                 "|---|---|" + "---:|" * len(corners) + "---|"]
        for name in names:
            row = [name, unit(name)]
            for corner in corners:
                found = entry["corners"][corner].get(name)
                row.append(f"{found['value']:.4g}" if found else "-")
            picked = entry["worst"].get(name)
            row.append(f"{picked['value']:.4g} ({picked['corner']})" if picked else "-")
            lines.append("| " + " | ".join(row) + " |")
        blocks.append("\n".join(lines))
    return "\n\n".join(blocks)


def characterise(decks=None, corners=None, jobs=None, runs=RUNS, report=REPORT, cells=None, command=None):
    """Run every deck at every corner and write the report; 0 when every run gave every figure."""
    started = time.monotonic()
    decks = DECKS if decks is None else decks
    corners = corners or CORNERS
    jobs = jobs or cores.available()
    check_decks(decks)
    kit = Kit("ihp-sg13g2")
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    extraction = None
    if cells is None:
        cells, extraction = extract(runs / "extracted", runs / "extract", jobs)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(deck.name, name): pool.submit(attempt, kit, corner, deck, cells, runs)
                   for deck in decks for name, corner in corners.items()}
        results = {key: future.result() for key, future in futures.items()}
    wall = time.monotonic() - started

    failed = {key: result for key, result in results.items() if result["status"] != "ok"}
    found = collect(decks, list(corners), results)
    print(tables(decks, list(corners), found))
    print()
    for (deck, corner), result in failed.items():
        print(f"{deck} at {corner}: FAILED, {result['message']}")
    print(f"{len(results) - len(failed)} of {len(results)} runs ok, {jobs} at a time, "
          f"wall time {wall:.0f} s")

    # the figures of each run stand once, under its cells
    logged = {deck.name: {} for deck in decks}
    for (deck, corner), result in results.items():
        logged[deck][corner] = {key: value for key, value in result.items() if key != "figures"}

    document = {"status": "failed" if failed else "ok",
                "command": command, "extract_command": extraction and shlex.join(extraction),
                "kit": kit.name, "kit_version": kit.version(), "jobs": jobs, "wall_s": round(wall, 1),
                "corners": {name: vars(corner) for name, corner in corners.items()},
                "decks": {deck.name: {"path": shown(deck.path), "cells": list(deck.figures)} for deck in decks},
                "runs": logged,
                "cells": found}
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(json.dumps(document, indent=2) + "\n")
    print(f"written {shown(report)}")
    return 1 if failed else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="delays and leakage of the dac6 logic cells")
    parser.add_argument("--jobs", type=int, default=None,
                        help="ngspice runs at a time, one thread each (default: nproc)")
    options = parser.parse_args(argv)
    if options.jobs is not None and options.jobs < 1:
        parser.error(f"--jobs {options.jobs}: at least one run at a time")
    command = shlex.join(["python3", "-m", "benches.logic.char", *argv])
    try:
        return characterise(jobs=options.jobs, command=command)
    except (RunFailure, KitError) as error:
        print(f"logic characterisation: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
