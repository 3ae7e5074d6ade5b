# ----------------------------------------------------------------------------
# post.py               missed flips of the receiver bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from kutsize import rawfile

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
    """The receiver's waveforms, every node the edges need present and finite throughout."""
    try:
        return rawfile.read_nodes(path, NODES)
    except rawfile.RawError as error:
        raise PostError(str(error)) from None


crossings = rawfile.crossings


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
        sys.exit(f"rx post: {error}")
