# ----------------------------------------------------------------------------
# post.py               VCE, cascode margins and wake-up of the bias bench
# ----------------------------------------------------------------------------

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from kutsize import rawfile

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a value ends its own line: an empty one must not take the next line's number
FIGURE = re.compile(rf"^[ \t]*([a-z_][\w]*)[ \t]*=[ \t]*({NUMBER})[ \t]*$", re.M | re.I)
BAND_LSB = 0.5
UNITS = 63                  # cells on at full scale, in LSB
FINAL_AFTER = 1e-6          # the settled value is taken 1 us after PD falls
LOAD = 250.0
BIAS, CORE = "xbias", "xcore"
MAX_VECTORS = 2000          # the probes are a few hundred; all nodes would be thousands
CELL_REPORT = Path("build/reports/dac6_unit.json")
HOLD_NA     = 100.0         # VCAS's hold current, 0.5% of the VCAS replica's 20 uA
CASCODE_GROUPS = {*(f"c{index}" for index in range(10)), "cr", "bias_vcas"}


class PostError(Exception):
    pass


# ============================================================================
# Log
# ============================================================================

def figure(text, name):
    """A value printed once as 'name = number'."""
    found = [value for key, value in FIGURE.findall(text) if key.lower() == name]
    if len(found) != 1:
        raise PostError(f"{name} is printed {len(found)} times in the log, not once")
    return float(found[0])


def section(text, start, stop=None):
    begin = text.find(start)
    if begin < 0:
        raise PostError(f"the log has no '{start}' section")
    end = text.find(stop, begin) if stop else -1
    return text[begin:end] if end > 0 else text[begin:]


def show_tables(text, kind):
    """Parameters of every device of one kind from ngspice's show tables, by instance path.

    ngspice cuts each device name to 21 characters, so a device is known by its
    first three parts (q.xcore.x908); a value it cannot give prints as question
    marks and is kept as None, to fail only where it is used."""
    devices = {}
    for block in re.split(r"\n\s*\n", text):
        rows = [line.split() for line in block.splitlines() if line.strip()]
        heads = [row for row in rows if row[0] == "device"]
        if not heads:
            continue
        names = heads[0][1:]
        if not all(name.startswith(kind + ".") for name in names):
            continue
        paths = []
        for name in names:
            parts = name.split(".")
            if len(parts) < 4:
                raise PostError(f"the device name {name} is cut inside its instance path")
            paths.append(".".join(parts[:3]))
        for row in rows:
            if row[0] in ("device", "model") or len(row) != len(names) + 1:
                continue
            for path, value in zip(paths, row[1:]):
                if re.fullmatch(r"\?+", value):
                    number = None
                elif re.fullmatch(NUMBER, value):
                    number = float(value)
                else:
                    raise PostError(f"{row[0]} of {path} reads '{value}'")
                devices.setdefault(path, {})[row[0]] = number
    if not devices:
        raise PostError(f"the log shows no device of kind {kind}")
    return devices


def parameter(table, path, name):
    """One parameter of one device from a show table; a missing or unknown one fails."""
    value = table.get(path, {}).get(name)
    if value is None:
        raise PostError(f"the static table gives no {name} for {path}")
    return value


# ============================================================================
# Netlists
# ============================================================================

def subcircuits(text):
    """Each subcircuit's ports and device lines, by lower-case name."""
    found, current = {}, None
    for line in text.splitlines():
        parts = line.split()
        if not parts:
            continue
        head = parts[0].lower()
        if head == ".subckt":
            current = parts[1].lower()
            found[current] = {"ports": [p.lower() for p in parts[2:]], "devices": {}}
        elif head == ".ends":
            current = None
        elif current and head.startswith("x"):
            nets = [p.lower() for p in parts[1:] if "=" not in p]
            found[current]["devices"][head] = (nets[-1], nets[:-1])
    return found


def instances(deck):
    """Top-level instances of the deck, as {name: (cell, nets)}."""
    found = {}
    for line in deck.splitlines():
        parts = line.split()
        if parts and parts[0].lower().startswith("x"):
            found[parts[0].lower()] = (parts[-1].lower(), [p.lower() for p in parts[1:-1]])
    return found


def resolver(cells, deck, instance):
    """A net of the instance's subcircuit as the name ngspice gives it at the top."""
    cell, nets = instances(deck)[instance]
    ports = cells[cell]["ports"]
    if len(ports) != len(nets):
        raise PostError(f"{instance} connects {len(nets)} nets to the {len(ports)} ports of {cell}")
    outside = dict(zip(ports, nets))
    return lambda net: outside.get(net, f"{instance}.{net}")


def npn_devices(cells, deck):
    """Every npn13G2 of the bias and the core, as (instance, device, collector, emitter)."""
    found = []
    for instance in (BIAS, CORE):
        cell, _ = instances(deck)[instance]
        name = resolver(cells, deck, instance)
        for device, (model, nets) in cells[cell]["devices"].items():
            if model == "npn13g2":
                found.append((instance, device, name(nets[0]), name(nets[2])))
    if not found:
        raise PostError("the cells hold no npn13G2")
    return found


def cascodes(cells, deck):
    """Core cascodes (gate on VCAS) by the collector net they hold, and the bias's VCAS replica."""
    groups = {}
    for instance in (CORE, BIAS):
        cell, _ = instances(deck)[instance]
        for device, (model, nets) in cells[cell]["devices"].items():
            if model != "sg13_hv_nmos":
                continue
            drain, gate, source = nets[:3]
            key = f"n.{instance}.{device}"
            # the extraction gives a finger's source and drain either way round, so a
            # cascode is grouped by whichever of the two is a cell's collector
            if instance == CORE and gate == "vcas":
                held = [net for net in (drain, source) if re.fullmatch(r"c\d|cr", net)]
                if len(held) != 1:
                    raise PostError(f"cascode {device} of the core holds {held or 'no'} collector net")
                groups.setdefault(held[0], []).append(key)
            # the pulse's replica cascodes (on vcb and cr2) are off in the static
            # point; diode-connected, they are saturated whenever they conduct
            if instance == BIAS and gate == drain == "vcas":
                groups.setdefault(f"bias_{gate}", []).append(key)
    return groups


def probes(cells_text, deck):
    """The nodes that the wake-up run must save: the output and every npn13G2's collector and emitter."""
    names = {"avdd", "outp"}
    for _, _, collector, emitter in npn_devices(subcircuits(cells_text), deck):
        names.update(net for net in (collector, emitter) if net != "0")
    return sorted(names)


# ============================================================================
# Waveforms
# ============================================================================

def read_raw(path):
    try:
        return rawfile.read_raw(path, most=MAX_VECTORS)
    except rawfile.RawError as error:
        raise PostError(str(error)) from None


def voltage(vectors, net):
    if net in ("0", "gnd"):
        return np.zeros_like(vectors["time"])
    if net not in vectors:
        raise PostError(f"the waveforms hold no node {net}")
    return vectors[net]


def wake_time(time, current, fall):
    """Time from PD falling to the last entry of the current into 0.5 LSB of its value 1 us later."""
    if not time[-1] >= fall + FINAL_AFTER:
        raise PostError(f"the run ends at {time[-1] * 1e9:.1f} ns, before {(fall + FINAL_AFTER) * 1e9:.1f} ns")
    final = float(np.interp(fall + FINAL_AFTER, time, current))
    if not final > 0:
        raise PostError(f"the output carries {final * 1e3:.4g} mA 1 us after PD falls")
    band = BAND_LSB * final / UNITS
    outside = np.abs(current - final) > band
    outside &= time >= fall
    if not outside.any():
        raise PostError("the output never leaves its band after PD falls, so nothing woke up")
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= len(time):
        raise PostError("the output is outside its band at the end of the run")
    # the crossing into the band between the last sample outside and the next
    edge = final + band if current[last] > final else final - band
    t0, t1, i0, i1 = time[last], time[last + 1], current[last], current[last + 1]
    crossing = t0 + (edge - i0) * (t1 - t0) / (i1 - i0) if i1 != i0 else t1
    return crossing - fall, final


def peak_vce(vectors, devices):
    """The highest collector-emitter voltage over the run, and the device that has it."""
    best = None
    for instance, device, collector, emitter in devices:
        value = float(np.max(voltage(vectors, collector) - voltage(vectors, emitter)))
        if best is None or value > best[0]:
            best = (value, f"{instance}.{device}")
    return best


# ============================================================================
# Figures
# ============================================================================

def figures(log, deck, cells_text, vectors):
    cells = subcircuits(cells_text)
    for cell in ("dac6_bias", "dac6_core"):
        if cell not in cells:
            raise PostError(f"the cells hold no {cell}")
    npn = npn_devices(cells, deck)
    static = section(log, "static devices", "end of static devices")
    bjt = show_tables(static, "q")
    mosfets = show_tables(static, "n")

    found = {}
    vce = {}
    for instance, device, _, _ in npn:
        key = f"q.{instance}.{device}"
        vce[key] = parameter(bjt, key, "vbe") - parameter(bjt, key, "vbc")
    found["vce_static_v"] = max(vce.values())
    replica = [value for key, value in vce.items() if key.startswith(f"q.{BIAS}.")]
    found["vce_replica_static_v"] = max(replica) if replica else float("nan")

    margins = {}
    for group, keys in cascodes(cells, deck).items():
        margins[group] = min(parameter(mosfets, key, "vds") - parameter(mosfets, key, "vdss")
                             for key in keys)
    if set(margins) != CASCODE_GROUPS:
        raise PostError(f"cascodes found for {sorted(margins)}, not for {sorted(CASCODE_GROUPS)}")
    for group, value in sorted(margins.items()):
        found[f"cascode_{group}_v"] = value
    found["cascode_margin_v"] = min(margins.values())

    follower = []
    name = resolver(cells, deck, BIAS)
    for device, (model, nets) in cells["dac6_bias"]["devices"].items():
        if model == "sg13_hv_nmos" and name(nets[1]) == "bref" and name(nets[2]) == "vb":
            follower.append(parameter(mosfets, f"n.{BIAS}.{device}", "gm"))
    if not follower:
        raise PostError("no follower from CREF onto VB in the bias")
    found["follower_gm_ms"] = sum(follower) * 1e3

    # the static point holds VCAS at the value it settled to; a large current in
    # the hold would mean that the point is forced, not the bias's own
    hold = figure(log, "vcas_hold_na")
    if not abs(hold) <= HOLD_NA:
        raise PostError(f"VCAS's hold carries {hold:.4g} nA, over {HOLD_NA:g} nA")

    fall = figure(log, "pd_fall_s")
    time = vectors["time"]
    current = (voltage(vectors, "avdd") - voltage(vectors, "outp")) / LOAD
    wake, final = wake_time(time, current, fall)
    found["wake_ns"] = wake * 1e9
    found["final_ma"] = final * 1e3
    peak, where = peak_vce(vectors, npn)
    found["vce_wake_v"] = peak
    replica_devices = [entry for entry in npn if entry[0] == BIAS]
    found["vce_replica_wake_v"] = peak_vce(vectors, replica_devices)[0]
    return found, where


def predicted_wake(report, corner):
    """kutsize cell's predicted wake-up at one corner, in s, from its report."""
    try:
        rows = json.loads(Path(report).read_text())["figures"]["wake"]
        found = [float(row["wake_s"]["value"]) for row in rows if row["corner"] == corner]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PostError(f"the cell report {report} gives no predicted wake-up: {error}") from None
    if len(found) != 1 or not found[0] > 0:
        raise PostError(f"the cell report {report} gives {len(found)} wake-up predictions at {corner}")
    return found[0]


def main():
    # the deck asks for its probes from its own run folder, before the wake-up run
    if sys.argv[1:] == ["--probes"]:
        print(" ".join(probes(Path("cells.spice").read_text(), Path("run.sp").read_text())))
        return
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    paths = {name: folder / name for name in ("run.log", "run.sp", "cells.spice", "wake.raw")}
    for name, path in paths.items():
        if not path.is_file():
            raise PostError(f"{path} does not exist")
    found, where = figures(paths["run.log"].read_text(errors="replace"),
                           paths["run.sp"].read_text(errors="replace"),
                           paths["cells.spice"].read_text(errors="replace"), read_raw(paths["wake.raw"]))
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise PostError("SIGNOFF_CORNER is not set")
    found["wake_predicted_ns"] = predicted_wake(CELL_REPORT, corner) * 1e9
    found["wake_prediction_ratio"] = found["wake_ns"] / found["wake_predicted_ns"]
    for name, value in found.items():
        if not np.isfinite(value):
            raise PostError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")
    print(f"* highest VCE during wake-up in {where}")


if __name__ == "__main__":
    try:
        main()
    except (PostError, OSError) as error:
        sys.exit(f"bias post: {error}")
