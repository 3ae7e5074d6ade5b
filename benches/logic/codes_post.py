# ----------------------------------------------------------------------------
# codes_post.py         pattern check and CLK-to-gate delays of dac6_logic
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from benches.logic import codes as schedule
from kutsize import rawfile

RAW    = "logic_codes.raw"
GATES  = tuple(f"{gate}{k}" for k in range(10) for gate in ("dp", "dn"))
NODES  = ("time", "clk", "pd", "avdd", "dvdd", *GATES)
HIGH   = 0.9            # share of AVDD a high gate must pass
LOW    = 0.1
LATE   = 0.2e-9         # a period's check, before the next CLK edge
SLACK  = 0.2e-9         # a CLK pin edge may lie this far from its scheduled time


class PostError(Exception):
    pass


# ============================================================================
# Waveforms
# ============================================================================

def read_raw(path):
    try:
        vectors = rawfile.read_nodes(path, NODES)
    except rawfile.RawError as error:
        raise PostError(str(error)) from None
    if vectors["time"][-1] < schedule.STOP - 1e-12:
        raise PostError(f"the run stops at {vectors['time'][-1] * 1e9:.3f} ns, short of {schedule.STOP * 1e9:.3f} ns")
    return vectors


def supply(vectors, node):
    wave = vectors[node]
    if not np.ptp(wave) <= 1e-3 * abs(np.mean(wave)) or not np.mean(wave) > 0:
        raise PostError(f"supply {node} is not a constant positive voltage")
    return float(np.mean(wave))


def crossings(time, wave, level, sense):
    """Times at which the wave crosses the level in the sense given (+1 rising, -1 falling)."""
    return [t for t, found in rawfile.crossings(time, wave, level) if found == sense]


def clock_edges(vectors):
    """The CLK pin's rising crossings of DVDD/2, one at each scheduled edge."""
    found = crossings(vectors["time"], vectors["clk"], supply(vectors, "dvdd") / 2, +1)
    planned = schedule.clock_edges()
    if len(found) != len(planned):
        raise PostError(f"CLK rises {len(found)} times, the schedule {len(planned)} times")
    for got, want in zip(found, planned):
        if abs(got - (want + schedule.EDGE / 2)) > SLACK:
            raise PostError(f"a CLK edge lies at {got * 1e9:.3f} ns, planned at {want * 1e9:.3f} ns")
    return found


# ============================================================================
# Checks
# ============================================================================

def levels(vectors, at, avdd):
    return {gate: float(np.interp(at, vectors["time"], vectors[gate])) / avdd for gate in GATES}


def shows(found, code):
    """Gates that do not show the code's pattern: DP high and DN low for a cell that is on."""
    wrong = []
    for cell, on in enumerate(schedule.thermometer(code)):
        high, low = (f"dp{cell}", f"dn{cell}") if on else (f"dn{cell}", f"dp{cell}")
        if not found[high] > HIGH:
            wrong.append(high)
        if not found[low] < LOW:
            wrong.append(low)
    return wrong


def check_codes(vectors, avdd):
    """Wrong codes, each checked at the end of its period, as (index, code, wrong gates)."""
    wrong = []
    for index, (edge, code) in enumerate(zip(schedule.clock_edges(), schedule.CODES)):
        end = edge + schedule.PERIOD - LATE
        gates = shows(levels(vectors, end, avdd), code)
        if gates:
            wrong.append((index, code, gates))
    return wrong


def check_power_down(vectors, avdd):
    """Gates not low while PD is high, and gates that have lost the last code once PD falls."""
    errors = []
    down = levels(vectors, schedule.PD_RISE + schedule.PD_CHECK, avdd)
    errors += [f"{gate} not low in power-down" for gate in GATES if not down[gate] < LOW]
    back = levels(vectors, schedule.PD_RISE + schedule.PD_HIGH + schedule.WAKE_CHECK, avdd)
    errors += [f"{gate} wrong after power-down" for gate in shows(back, schedule.CODES[-1])]
    return errors


def delays(vectors, edges, avdd):
    """Delay from the CLK pin to every gate that switches on an edge, as {(index, gate, sense): s},
    and the switchings that did not come before the next edge."""
    time = vectors["time"]
    found, missed = {}, []
    for index in range(1, len(edges)):
        old = schedule.thermometer(schedule.CODES[index - 1])
        new = schedule.thermometer(schedule.CODES[index])
        stop = edges[index + 1] if index + 1 < len(edges) else edges[index] + schedule.PERIOD
        for cell in range(10):
            if old[cell] == new[cell]:
                continue
            for gate, sense in ((f"dp{cell}", 1 if new[cell] else -1), (f"dn{cell}", -1 if new[cell] else 1)):
                times = [t for t in crossings(time, vectors[gate], avdd / 2, sense) if edges[index] < t < stop]
                if times:
                    found[(index, gate, sense)] = times[0] - edges[index]
                else:
                    missed.append(f"{gate} does not {'rise' if sense > 0 else 'fall'} after CLK edge "
                                  f"{index} ({schedule.CODES[index - 1]} to {schedule.CODES[index]})")
    return found, missed


def skews(found):
    """Spread of the twenty gates' delays for each sense, on the two steps where all switch."""
    falls = schedule.CODES.index(0, 1)              # 63 to 0
    rises = len(schedule.CODES) - 1                 # 0 to 63
    if schedule.CODES[falls - 1] != 63 or schedule.CODES[rises] != 63 or schedule.CODES[rises - 1] != 0:
        raise PostError("the schedule holds no step from 63 to 0 and back")
    result = {}
    for sense, name in ((1, "rise"), (-1, "fall")):
        values = [found[(index, gate, sense)] for index in (falls, rises) for gate in GATES
                  if (index, gate, sense) in found]
        if len(values) != len(GATES):
            raise PostError(f"{len(values)} of the twenty gates {name} on the full-scale steps")
        result[name] = max(values) - min(values)
    return result


def figures(vectors):
    avdd = supply(vectors, "avdd")
    edges = clock_edges(vectors)
    wrong = check_codes(vectors, avdd)
    power_down = check_power_down(vectors, avdd)
    found, missed = delays(vectors, edges, avdd)
    if not found:
        raise PostError("no gate switched")
    rising = [value for (_, _, sense), value in found.items() if sense > 0]
    falling = [value for (_, _, sense), value in found.items() if sense < 0]
    spread = skews(found)
    worst = max(found, key=found.get)
    return {"codes": len(edges), "wrong_codes": len(wrong), "pd_errors": len(power_down),
            "missed_edges": len(missed),
            "clk_gate_ns": max(found.values()) * 1e9,
            "clk_gate_rise_ns": max(rising) * 1e9, "clk_gate_fall_ns": max(falling) * 1e9,
            "clk_gate_least_ns": min(found.values()) * 1e9,
            "skew_rise_ns": spread["rise"] * 1e9, "skew_fall_ns": spread["fall"] * 1e9}, \
        wrong, power_down + missed, worst


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    found, wrong, power_down, worst = figures(read_raw(Path(folder) / RAW))
    for index, code, gates in wrong:
        print(f"* code {code} at edge {index}: {' '.join(gates)} wrong")
    for line in power_down:
        print(f"* {line}")
    index, gate, sense = worst
    print(f"* longest delay: {gate} {'rising' if sense > 0 else 'falling'} at edge {index}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (PostError, OSError) as error:
        sys.exit(f"logic codes post: {error}")
