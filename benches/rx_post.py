# ----------------------------------------------------------------------------
# rx_post.py            missed flips of the receiver bench
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

RAW        = "rx.raw"
NODES      = ("time", "a", "y", "dvdd", "avdd")
MIN_EDGES  = 16             # the bench gives 20 input edges
MAX_SPREAD = 0.01           # largest spread of the input's half periods, as a share


class PostError(Exception):
    pass


# ============================================================================
# Waveforms
# ============================================================================

def read_raw(path):
    """A binary ngspice raw file of one real transient plot, by lower-case node name."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} does not exist")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise PostError(f"{path} is not a binary raw file")
    header = blob[:marker].decode(errors="replace")
    if re.search(r"(?m)^Flags:.*complex", header):
        raise PostError(f"{path} holds a complex plot, not a transient")
    sizes = [re.search(rf"No\. {word}:\s*(\d+)", header) for word in ("Variables", "Points")]
    if None in sizes:
        raise PostError(f"{path} gives no count of variables and points")
    count, points = (int(size.group(1)) for size in sizes)
    listed = header.split("Variables:")[-1].strip().splitlines()
    if len(listed) < count:
        raise PostError(f"{path} lists {len(listed)} of its {count} variables")
    names = [re.sub(r"^v\((.*)\)$", r"\1", line.split()[1].lower()) for line in listed[:count]]
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise PostError(f"{path} holds {len(body)} bytes of values, not 8 x {count} x {points}")
    data = np.frombuffer(body, dtype="<f8")
    vectors = {name: data[index::count] for index, name in enumerate(names)}
    for node in NODES:
        if node not in vectors:
            raise PostError(f"{path} holds no node {node}")
        if not np.all(np.isfinite(vectors[node])):
            raise PostError(f"node {node} of {path} is not a number throughout")
    if points < 2 or not np.all(np.diff(vectors["time"]) >= 0):
        raise PostError(f"the time of {path} does not run forward")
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


def supply(vectors, node):
    wave = vectors[node]
    if not np.ptp(wave) <= 1e-3 * abs(np.mean(wave)):
        raise PostError(f"supply {node} is not constant over the run")
    if not np.mean(wave) > 0:
        raise PostError(f"supply {node} sits at {np.mean(wave):.4g} V")
    return float(np.mean(wave))


# ============================================================================
# Edges
# ============================================================================

def edges(vectors):
    """Each input edge in the window, its sense, and the delay to its output edge or None where it was missed.

    An edge is in the window when a half period after it lies within the run.
    Its flip is made when the output crosses AVDD/2 in the same sense within
    that half period and stands on the new side at its end."""
    time = vectors["time"]
    inputs = crossings(time, vectors["a"], supply(vectors, "dvdd") / 2)
    half_y = supply(vectors, "avdd") / 2
    outputs = crossings(time, vectors["y"], half_y)
    if len(inputs) < 3:
        raise PostError(f"the input crosses DVDD/2 {len(inputs)} times")
    gaps = np.diff([t for t, _ in inputs])
    half = float(np.median(gaps))
    if not np.ptp(gaps) <= MAX_SPREAD * half:
        raise PostError(f"the input's half periods spread from {gaps.min() * 1e9:.4g} to {gaps.max() * 1e9:.4g} ns")
    senses = [sense for _, sense in inputs]
    if any(one == two for one, two in zip(senses, senses[1:])):
        raise PostError("the input crosses DVDD/2 twice in one sense in a row")

    found = []
    for t_in, sense in inputs:
        end = t_in + half
        if end > time[-1]:
            break
        made = [t for t, s in outputs if t_in < t <= end and s == sense]
        settled = (np.interp(end, time, vectors["y"]) > half_y) == (sense > 0)
        found.append((t_in, sense, made[0] - t_in if made and settled else None))
    if len(found) < MIN_EDGES:
        raise PostError(f"{len(found)} input edges lie in the window, fewer than {MIN_EDGES}")
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    found = edges(read_raw(Path(folder) / RAW))
    missed = sum(1 for *_, delay in found if delay is None)
    print(f"edges = {len(found)}")
    print(f"missed = {missed}")


if __name__ == "__main__":
    try:
        main()
    except (PostError, OSError) as error:
        sys.exit(f"rx_post: {error}")
