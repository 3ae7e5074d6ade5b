# ----------------------------------------------------------------------------
# checks.py             second measurements of the dac6_logic figures
# ----------------------------------------------------------------------------

"""Two checks of the dac6_logic benches at one corner, outside CI:

1. The longest CLK-to-gate delay of the code bench against the sum of the
   characterised delays along its path: receiver, clock buffer, flip-flop and
   driver, each with the edge that the path takes.
2. One setup time of the bisection against a sweep of that search's D edge.

It reads build/reports/dac6_cells.json (make characterise) and writes
build/reports/dac6_logic_checks.json."""

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from benches.logic import codes_post, timing
from kutsize import bench
from kutsize.bench import BUILD, ROOT
from kutsize.kit import Kit

RUNS       = BUILD / "logic_checks"
CELLS      = BUILD / "reports" / "dac6_cells.json"
REPORT     = BUILD / "reports" / "dac6_logic_checks.json"
SUM_SHARE  = 0.15       # the sum of cell delays must lie within this share of the bench's
SWEEP      = 9          # offsets of the sweep, one resolution apart


class CheckError(Exception):
    pass


def cell_delay(cells, corner, cell, name):
    try:
        return cells["cells"][cell]["corners"][corner][name]["value"]
    except KeyError:
        raise CheckError(f"{CELLS} holds no {name} of {cell} at {corner}; run make characterise") from None


def path_sum(cells, corner, rx_rise_ns, gate, sense):
    """Characterised delays from the CLK pin to a gate: receiver rising, clock buffer
    rising into four loads, flip-flop Q, driver into four loads."""
    turned_on = (gate.startswith("dp") and sense > 0) or (gate.startswith("dn") and sense < 0)
    clock_to_q = cell_delay(cells, corner, "dac6_dff", "clk_q_rise_ns" if turned_on else "clk_q_fall_ns")
    edge = "rise" if sense > 0 else "fall"
    driver = cell_delay(cells, corner, "dac6_driver", f"a_{gate[:2]}_{edge}_4load_ns")
    buffer = cell_delay(cells, corner, "dac6_buf", "a_y_rise_4load_ns")
    parts = {"dac6_rx A to Y rising": rx_rise_ns, "dac6_buf A to Y rising, 4 loads": buffer,
             f"dac6_dff CLK to Q {'rising' if turned_on else 'falling'}": clock_to_q,
             f"dac6_driver A to {gate[:2].upper()} {'rising' if sense > 0 else 'falling'}, 4 loads": driver}
    return parts, sum(parts.values())


def run_deck(kit, corner, folder, deck, cells_text, raw):
    text = bench.deck(kit, corner, deck.read_text())
    problems, seconds = bench.simulate(kit, folder, text, cells_text, raw)
    if problems:
        raise CheckError(f"{deck.relative_to(ROOT)} at {corner.name}: {'; '.join(problems)}")
    return (folder / "run.log").read_text(), seconds


def setup_sweep(kit, corner, folder, cells_text, jobs):
    """The bisection of every search, then a sweep of the worst setup search's D edge."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(line for line in bench.header(kit, corner)
                                if not line.startswith(".include cells")) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text(cells_text)
    (folder / ".spiceinit").write_text(kit.spiceinit())
    os.environ["HOME"] = str(folder)
    runs = timing.plan()
    count = [0]

    def run(offsets, period):
        count[0] += 1
        return timing.run_step(folder / f"step{count[0] - 1:02d}", header, netlist, runs, offsets, period)

    low, high, period, reference = timing.search(run, runs)
    setups = [s for s in timing.SEARCHES if s.kind == "setup"]
    worst = max(setups, key=lambda s: high[s])
    resolution = high[worst] - low[worst]

    # one step a swept offset, every other search at its least passing offset
    offsets = [high[worst] + (index - SWEEP // 2) * resolution for index in range(SWEEP)]

    def one(offset):
        trial = dict(high)
        trial[worst] = offset
        step = folder / f"sweep{offsets.index(offset):02d}"
        found = timing.run_step(step, header, netlist, runs, trial, period)
        return timing.passes(runs, found, reference)[worst]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        verdicts = list(pool.map(one, offsets))
    passing = [offset for offset, ok in zip(offsets, verdicts) if ok]
    if not passing or all(verdicts) or verdicts != sorted(verdicts):
        raise CheckError(f"the sweep of {worst.name} does not change from failing to passing once: "
                         f"{list(zip(offsets, verdicts))}")
    return {"search": worst.name, "period_ns": period * 1e9, "bisection_ns": high[worst] * 1e9,
            "resolution_ps": resolution * 1e12,
            "sweep_ns": min(passing) * 1e9,
            "sweep": [{"offset_ns": offset * 1e9, "passes": ok} for offset, ok in zip(offsets, verdicts)],
            "runs": count[0] + SWEEP}


def main():
    parser = argparse.ArgumentParser(description="second measurements of the dac6_logic figures")
    parser.add_argument("--corner", default="slow", help="corner of the specification (default %(default)s)")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time (default %(default)s)")
    args = parser.parse_args()
    kit = Kit("ihp-sg13g2")
    corner = kit.corner(args.corner)
    if not CELLS.is_file():
        raise CheckError(f"{CELLS} does not exist; run make characterise")
    cells = json.loads(CELLS.read_text())
    RUNS.mkdir(parents=True, exist_ok=True)
    block = bench.extracted_cells(["dac6_logic", "dac6_rx", "dac6_buf", "dac6_switch_1", "dac6_switch_2",
                                       "dac6_switch_4", "dac6_switch_8"], RUNS, "logic_checks")

    with ThreadPoolExecutor(max_workers=3) as pool:
        codes = pool.submit(run_deck, kit, corner, RUNS / "codes", ROOT / "benches" / "logic" / "codes.sp",
                            block, codes_post.RAW)
        rx = pool.submit(run_deck, kit, corner, RUNS / "rx", ROOT / "benches" / "rx" / "bench.sp", block, "rx.raw")
        sweep = pool.submit(setup_sweep, kit, corner, RUNS / "setup", block, max(args.jobs - 2, 1))
        codes.result()
        rx_log, _ = rx.result()
        setup = sweep.result()

    found, wrong, _, worst = codes_post.figures(
        codes_post.read_raw(RUNS / "codes" / codes_post.RAW))
    rx_rise = bench.printed(rx_log, ["delay_rise_ns"])[0].get("delay_rise_ns")
    if rx_rise is None:
        raise CheckError("the receiver bench printed no delay_rise_ns")
    index, gate, sense = worst
    parts, total = path_sum(cells, args.corner, rx_rise, gate, sense)
    ratio = total / found["clk_gate_ns"]
    report = {"corner": args.corner,
              "clk_to_gate": {"gate": gate, "sense": "rise" if sense > 0 else "fall", "edge": index,
                              "bench_ns": found["clk_gate_ns"], "sum_ns": total, "ratio": ratio,
                              "parts_ns": parts, "accepted": [1 - SUM_SHARE, 1 + SUM_SHARE]},
              "setup": setup, "wrong_codes": len(wrong)}
    REPORT.write_text(json.dumps(report, indent=2) + "\n")
    print(json.dumps(report, indent=2))
    failed = []
    if not 1 - SUM_SHARE <= ratio <= 1 + SUM_SHARE:
        failed.append(f"the sum of cell delays is {ratio:.3f} times the bench's CLK-to-gate delay")
    if abs(setup["sweep_ns"] - setup["bisection_ns"]) > setup["resolution_ps"] * 1e-3 + 1e-9:
        failed.append(f"the sweep gives {setup['sweep_ns']:.4f} ns against the bisection's "
                      f"{setup['bisection_ns']:.4f} ns")
    for line in failed:
        print(f"FAIL {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CheckError, bench.RunFailure, timing.TimingError, codes_post.PostError,
            OSError) as error:
        sys.exit(f"logic checks: {error}")
