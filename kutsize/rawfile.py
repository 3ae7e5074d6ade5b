# ----------------------------------------------------------------------------
# rawfile.py            binary ngspice raw files of one transient plot
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


def read_raw(path, most=None):
    """A binary ngspice raw file of one real transient plot, by lower-case node name.

    most bounds the count of vectors, for a deck that must save its probes only.
    """
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path} does not exist")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path} is not a binary raw file")
    header = blob[:marker].decode(errors="replace")
    if re.search(r"(?m)^Flags:.*complex", header):
        raise RawError(f"{path} holds a complex plot, not a transient")
    sizes = [re.search(rf"No\. {word}:\s*(\d+)", header) for word in ("Variables", "Points")]
    if None in sizes:
        raise RawError(f"{path} gives no count of variables and points")
    count, points = (int(size.group(1)) for size in sizes)
    if most is not None and count > most:
        raise RawError(f"{path} holds {count} vectors; the deck saved more than its probes")
    listed = header.split("Variables:")[-1].strip().splitlines()
    if len(listed) < count:
        raise RawError(f"{path} lists {len(listed)} of its {count} variables")
    names = [re.sub(r"^v\((.*)\)$", r"\1", line.split()[1].lower()) for line in listed[:count]]
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise RawError(f"{path} holds {len(body)} bytes of values, not 8 x {count} x {points}")
    data = np.frombuffer(body, dtype="<f8")
    return {name: data[index::count] for index, name in enumerate(names)}


def read_nodes(path, nodes):
    """The raw file's waveforms, each node present and finite throughout and the time running forward."""
    vectors = read_raw(path)
    for node in nodes:
        if node not in vectors:
            raise RawError(f"{path} holds no node {node}")
        if not np.all(np.isfinite(vectors[node])):
            raise RawError(f"node {node} of {path} is not a number throughout")
    time = vectors.get("time")
    if time is None or len(time) < 2 or not np.all(np.diff(time) >= 0):
        raise RawError(f"the time of {path} does not run forward")
    return vectors


def crossings(time, wave, level):
    """Times at which the wave crosses the level, linearly between samples, with +1 rising and -1 falling."""
    above = wave > level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for index in steps:
        t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
        found.append((float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)), 1 if v1 > v0 else -1))
    return found
