# ----------------------------------------------------------------------------
# timing.py             setup and hold at the D pins of dac6_logic
# ----------------------------------------------------------------------------

"""Finds setup and hold at each D pin of the extracted dac6_logic by a bisection
of the D edge against CLK, every search of a step in one transient run.

signoff runs it once a corner with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR
set; it prints the figures as "name = number" and exits non-zero when a run fails."""

import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.logic.codes import thermometer
from kutsize import rawfile
from kutsize.bench import aborted

PERIOD    = 3e-9         # CLK period of the run at the window's high end
SHORTEST  = 2e-9         # least CLK period of the bisection steps
SPARE     = 0.3e-9       # a step's period over the pushed-out delay, and its window's ends inside half of it
SLOPE     = 0.1e-9       # D and CLK ramps at the pins
LEAD      = 4e-9         # start of the run to the first edge
HIGH_END  = 1.2e-9       # offset of the first run, which must pass and gives the settled delays
STEPS     = 6            # bisection steps after the run at the window's high end
PUSHOUT   = 1.1          # a captured Q may switch this much later than with D settled
CHECK     = 0.1e-9       # Q is judged this long before the next edge
HIGH, LOW = 0.9, 0.1     # shares of AVDD that a settled Q must pass
TSTEP     = "100p"       # largest time step of a run
PINS      = tuple(range(6))
MSB       = (3, 4, 5)
KINDS     = ("setup", "hold")
EDGES     = ("rise", "fall")
RAW       = "timing.raw"


class TimingError(Exception):
    pass


# ============================================================================
# Plan of a run
# ============================================================================

@dataclass(frozen=True)
class Search:
    kind: str
    edge: str
    pin: int

    @property
    def name(self):
        return f"{self.kind}_d{self.pin}_{self.edge}"


SEARCHES = tuple(Search(kind, edge, pin) for kind in KINDS for edge in EDGES for pin in PINS)


@dataclass(frozen=True)
class Edge:
    """One CLK edge of a run. Every D pin stands at before half a period ahead of it,
    except the pins moved by a setup edge, which go from before to after at their
    searches' offsets ahead of it; a hold edge moves them to after at the offsets
    behind it. The flip-flops must then hold the code expected."""
    kind: str           # preset, setup or hold
    before: int
    after: int
    msb: int = 0

    def moved(self):
        return tuple(pin for pin in PINS if ((self.before ^ self.after) >> pin) & 1)

    def expected(self):
        return thermometer(self.after if self.kind == "setup" else self.before)

    def sense(self, pin):
        return "rise" if (self.after >> pin) & 1 else "fall"

    def judged(self, search):
        """Flip-flops whose capture decides the search, or none if it plays no part here."""
        if search.kind != self.kind or search.pin not in self.moved() or search.edge != self.sense(search.pin):
            return ()
        return (search.pin,) if search.pin < 3 else tuple(range(3, 10))


def group(msb, background, rising):
    """Codes of a test of one top bit over the other two at background: the three
    bottom bits and the top bit low (rising) or high, and the same bits flipped."""
    start = 0 if rising else 1
    low = sum(start << bit for bit in (0, 1, 2, msb)) | sum(background << bit for bit in MSB if bit != msb)
    return low, low ^ sum(1 << bit for bit in (0, 1, 2, msb))


def plan():
    """The two runs of a step, three groups each. A group tests one top bit over the
    other two top bits at 0 or at 1, because the worst path of a search may run
    through the decoder's NAND or NOR gates. Each setup edge follows a preset edge
    that loads its old code, and a hold edge that moves the pins back follows it:
    D has then stood at the hold edge's old code since the setup edge's move."""
    groups = [(msb, background) for msb in MSB for background in (0, 1)]
    runs = ([], [])
    for index, (msb, background) in enumerate(groups):
        edges = runs[index * len(runs) // len(groups)]
        for rising in (True, False):
            old, new = group(msb, background, rising)
            edges += [Edge("preset", old, old, msb), Edge("setup", old, new, msb), Edge("hold", new, old, msb)]
    return runs


def edge_times(count, period=PERIOD):
    """Times at which each edge's CLK ramp starts."""
    return [LEAD + index * period for index in range(count)]


def waveforms(edges, offsets, period=PERIOD):
    """Level changes of each D pin as (start of ramp, new level), from the offsets of a step."""
    levels = {pin: (edges[0].before >> pin) & 1 for pin in PINS}
    initial = dict(levels)
    changes = {pin: [] for pin in PINS}
    for edge, at in zip(edges, edge_times(len(edges), period)):
        for pin in PINS:
            level = (edge.before >> pin) & 1
            if level != levels[pin]:
                changes[pin].append((at - period / 2, level))
                levels[pin] = level
        if edge.kind == "preset":
            continue
        for pin in edge.moved():
            offset = offsets[Search(edge.kind, edge.sense(pin), pin)]
            level = (edge.after >> pin) & 1
            changes[pin].append((at - offset if edge.kind == "setup" else at + offset, level))
            levels[pin] = level
    for pin in PINS:
        times = [at for at, _ in changes[pin]]
        if any(later - earlier < 2 * SLOPE for earlier, later in zip(times, times[1:])):
            raise TimingError(f"D{pin} moves twice within {2 * SLOPE * 1e9:.2g} ns; the offsets leave the window")
    return initial, changes


def deck(header, netlist, edges, offsets, period=PERIOD):
    initial, changes = waveforms(edges, offsets, period)
    stop = edge_times(len(edges), period)[-1] + period
    lines = ["dac6_logic setup and hold search, one step",
             f".include {header}", f".include {netlist}", ".options klu rshunt=1e12",
             "Vavdd  avdd  0  {vdd}", "Vdvdd  dvdd  0  {dvdd}",
             f"Vclk   clk  0  PULSE(0 {{dvdd}} {LEAD - period:.6g} {SLOPE:.6g} {SLOPE:.6g} "
             f"{period / 2 - SLOPE:.6g} {period:.6g})",
             "Vpd    pd   0  0",
             # The D pins are ramps in B sources, which set no breakpoints, so that an
             # offset that falls just past a time point does not stop the run.
             f".func ramp(start) {{min(max((time - start) / {SLOPE:.6g}, 0), 1)}}"]
    for pin in PINS:
        terms = [f"{initial[pin]}"]
        level = initial[pin]
        for at, new in changes[pin]:
            terms.append(f"{'+' if new > level else '-'} ramp({at:.6g})")
            level = new
        lines.append(f"Bd{pin}  d{pin}  0  V = {{dvdd}} * ({' '.join(terms)})")
    gates = " ".join(f"dp{k} dn{k}" for k in range(10))
    lines += [f"Xdut  d0 d1 d2 d3 d4 d5 clk pd {gates} dvdd avdd 0  dac6_logic",
              ".control", "set filetype=binary",
              "save clk avdd dvdd " + " ".join(f"xdut.q{k}" for k in range(10)),
              f"tran {TSTEP} {stop:.6g}", f"write {RAW}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Judging a run
# ============================================================================

crossings = rawfile.crossings


def read_run(path, count, period=PERIOD):
    try:
        vectors = rawfile.read_nodes(path, ["time", "clk", "avdd", "dvdd", *(f"xdut.q{k}" for k in range(10))])
    except rawfile.RawError as error:
        raise TimingError(str(error)) from None
    if vectors["time"][-1] < edge_times(count, period)[-1] + period - 1e-12:
        raise TimingError(f"the run in {path.parent} stops at {vectors['time'][-1] * 1e9:.3f} ns")
    return vectors


def captures(vectors, edges, period=PERIOD):
    """For each judged edge and flip-flop: (held the expected value, delay of its switch or None).
    A flip-flop that already holds the expected value must not move; one that does not
    must cross AVDD/2 once, toward it."""
    time = vectors["time"]
    avdd = float(np.mean(vectors["avdd"]))
    clock = [t for t, sense in crossings(time, vectors["clk"], float(np.mean(vectors["dvdd"])) / 2)
             if sense > 0]
    found = {}
    for index, (edge, start) in enumerate(zip(edges, edge_times(len(edges), period))):
        pins = [t for t in clock if abs(t - (start + SLOPE / 2)) < SLOPE]
        if len(pins) != 1:
            raise TimingError(f"edge {index}: the CLK pin rises {len(pins)} times where once is planned")
        at = pins[0]
        end = start + period - CHECK
        for flop, bit in enumerate(edge.expected()):
            wave = vectors[f"xdut.q{flop}"]
            level = float(np.interp(end, time, wave)) / avdd
            held = level > HIGH if bit else level < LOW
            moves = [(t, sense) for t, sense in crossings(time, wave, avdd / 2) if at < t <= end]
            was = float(np.interp(at, time, wave)) > avdd / 2
            if edge.kind == "preset":
                # a test edge just before may still resolve into this period
                if not held:
                    raise TimingError(f"edge {index}: flip-flop {flop} misses its preset value")
                continue
            if was == bool(bit):
                found[(index, flop)] = (held and not moves, None)
            else:
                toward = [t for t, sense in moves if sense == (1 if bit else -1)]
                delay = toward[0] - at if toward else None
                found[(index, flop)] = (held and len(moves) == 1 and delay is not None, delay)
    return found


def passes(runs, found, reference):
    """Whether each search passes: every flip-flop it decides holds its value, and one
    that switches does so within PUSHOUT of its delay with D settled (reference).
    runs holds the edges of each run of a step, and found is keyed (run, edge, flop)."""
    result = {}
    for search in SEARCHES:
        verdict = True
        for part, edges in enumerate(runs):
            for index, edge in enumerate(edges):
                for flop in edge.judged(search):
                    held, delay = found[(part, index, flop)]
                    if not held:
                        verdict = False
                    elif delay is not None and search.kind == "setup":
                        settled = reference[(part, index, flop)][1]
                        if settled is None:
                            raise TimingError(f"edge {index}: flip-flop {flop} has no settled delay")
                        verdict = verdict and delay <= PUSHOUT * settled
        result[search] = verdict
    return result


# ============================================================================
# Search
# ============================================================================

def simulate(folders, texts):
    """The runs of a step side by side, one ngspice thread each; the raw file of each."""
    started = []
    for folder, text in zip(folders, texts):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / RAW).unlink(missing_ok=True)
        (folder / "run.sp").write_text(text)
        log = open(folder / "run.log", "w")
        started.append((folder, log, subprocess.Popen(
            ["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
            env=dict(os.environ, OMP_NUM_THREADS="1"))))
    problems = []
    for folder, log, process in started:
        code = process.wait()
        log.close()
        if code != 0:
            problems.append(f"ngspice ended with {code}, see {folder / 'run.log'}")
        line = aborted((folder / "run.log").read_text(errors="replace"))
        if line:
            problems.append(f"ngspice aborted the run at '{line}', see {folder / 'run.log'}")
    if problems:
        raise TimingError("; ".join(problems))
    return [folder / RAW for folder in folders]


def run_step(step, header, netlist, runs, offsets, period):
    """One step: the runs side by side in step/run0, step/run1, and their captures keyed (run, edge, flop)."""
    raws = simulate([step / f"run{part}" for part in range(len(runs))],
                    [deck(header, netlist, edges, offsets, period) for edges in runs])
    found = {}
    for part, (raw, edges) in enumerate(zip(raws, runs)):
        found.update({(part, index, flop): value for (index, flop), value in
                      captures(read_run(raw, len(edges), period), edges, period).items()})
    return found


def step_period(reference):
    """The bisection's CLK period: the longest settled delay pushed out, plus SPARE, on a 0.1 ns grid."""
    delays = [delay for _, delay in reference.values() if delay is not None]
    if not delays:
        raise TimingError("the run at the window's high end switched no flip-flop")
    needed = PUSHOUT * max(delays) + SPARE
    return min(max(SHORTEST, math.ceil(round(needed / 1e-10, 6)) * 1e-10), PERIOD)


def search(run, runs):
    """Brackets of every search after STEPS bisections, the steps' period and the
    settled captures. run(offsets, period) gives the captures of one step. The first step runs at HIGH_END with the longest
    period; it must pass and gives the settled delays, which set a shorter period
    for the steps and a window that fits it. Every search must pass and fail at
    some step, so that its bracket is a real one."""
    reference = run({s: HIGH_END for s in SEARCHES}, PERIOD)
    ends = passes(runs, reference, reference)
    if not all(ends.values()):
        failing = [s.name for s, ok in ends.items() if not ok]
        raise TimingError(f"the window's high end fails for {', '.join(failing)}")

    period = step_period(reference)
    edge = min(HIGH_END, period / 2 - SPARE)
    low = {s: -edge for s in SEARCHES}
    high = {s: edge for s in SEARCHES}
    failed, passed = set(), set()
    for _ in range(STEPS):
        middle = {s: (low[s] + high[s]) / 2 for s in SEARCHES}
        verdicts = passes(runs, run(middle, period), reference)
        for s, ok in verdicts.items():
            if ok:
                high[s] = middle[s]
                passed.add(s)
            else:
                low[s] = middle[s]
                failed.add(s)
    never = [s.name for s in SEARCHES if s not in failed]
    if never:
        raise TimingError(f"the window's low end is not a failing one for {', '.join(never)}")
    never = [s.name for s in SEARCHES if s not in passed]
    if never:
        raise TimingError(f"no step passes for {', '.join(never)}, whose time lies beyond the window")

    # A hold edge's old code has stood since the setup edge's move, at least half a
    # period plus SPARE; a setup time as long would make the hold edge fail on setup.
    longest = max(high[s] for s in SEARCHES if s.kind == "setup")
    if longest >= period / 2 + SPARE - 2 * (high[SEARCHES[0]] - low[SEARCHES[0]]):
        raise TimingError(f"setup {longest * 1e9:.3f} ns comes too near the {period * 1e9:.1f} ns period "
                          "for the hold edges that follow the setup edges")
    return low, high, period, reference


def figures(low, high, period):
    """The least passing offset of every search, and the worst setup and hold of the block."""
    found = {s.name + "_ns": high[s] * 1e9 for s in SEARCHES}
    found["period_ns"] = period * 1e9
    found["setup_ns"] = max(high[s] for s in SEARCHES if s.kind == "setup") * 1e9
    found["hold_ns"] = max(high[s] for s in SEARCHES if s.kind == "hold") * 1e9
    found["resolution_ps"] = max(high[s] - low[s] for s in SEARCHES) * 1e12
    return found


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        raise TimingError(f"{error.args[0]} is not set") from None
    runs = plan()
    count = [0]

    def run(offsets, period):
        count[0] += 1
        return run_step(Path(folder) / f"step{count[0] - 1:02d}", header, netlist, runs, offsets, period)

    low, high, period, _ = search(run, runs)
    for name, value in figures(low, high, period).items():
        print(f"{name} = {value:.6g}")
    print(f"runs = {count[0]}")


if __name__ == "__main__":
    try:
        main()
    except (TimingError, OSError) as error:
        sys.exit(f"logic timing: {error}")
