# ----------------------------------------------------------------------------
# test_rawfile.py       reader of binary ngspice raw files
# ----------------------------------------------------------------------------

import numpy as np
import pytest

import rawfiles
from kutsize import rawfile


def waves(count):
    time = np.linspace(0.0, 1e-9, 5)
    return {"time": time, **{f"n{index}": time * index for index in range(1, count)}}


def written(tmp_path, content):
    path = tmp_path / "run.raw"
    path.write_bytes(content)
    return path


def test_every_vector_is_read_back(tmp_path):
    found = rawfile.read_raw(written(tmp_path, rawfiles.raw(waves(3), "three")))
    assert sorted(found) == ["n1", "n2", "time"]
    assert found["n2"] == pytest.approx(waves(3)["n2"])


@pytest.mark.parametrize("count, refused", [(4, False), (5, True)])
def test_vectors_just_past_the_bound(tmp_path, count, refused):
    path = written(tmp_path, rawfiles.raw(waves(count), "many"))
    if refused:
        with pytest.raises(rawfile.RawError, match="holds 5 vectors"):
            rawfile.read_raw(path, most=4)
    else:
        assert len(rawfile.read_raw(path, most=4)) == count


def test_missing_file(tmp_path):
    with pytest.raises(rawfile.RawError, match="does not exist"):
        rawfile.read_raw(tmp_path / "none.raw")


@pytest.mark.parametrize("edit, words", [
    (lambda blob: blob[:-8],                                     "bytes of values"),
    (lambda blob: blob.replace(b"Flags: real", b"Flags: complex"), "complex plot"),
    (lambda blob: blob.replace(b"\t2\tv(n2)\tvoltage\n", b""),   "lists 2 of its 3 variables"),
    (lambda blob: blob.replace(b"No. Points", b"Points"),        "no count of variables and points"),
    (lambda blob: blob.replace(b"Binary:", b"Values:"),          "not a binary raw file"),
], ids=["cut", "complex", "variable_missing", "count_missing", "ascii"])
def test_garbled_file(tmp_path, edit, words):
    path = written(tmp_path, edit(rawfiles.raw(waves(3), "three")))
    with pytest.raises(rawfile.RawError, match=words):
        rawfile.read_raw(path)


@pytest.mark.parametrize("edit, words", [
    (lambda found: found.pop("n2"), "no node n2"),
    (lambda found: found["n1"].__setitem__(2, np.nan), "not a number"),
    (lambda found: found["time"].__setitem__(3, 0.0), "does not run forward"),
])
def test_a_node_missing_or_broken_is_refused(tmp_path, edit, words):
    found = waves(3)
    edit(found)
    with pytest.raises(rawfile.RawError, match=words):
        rawfile.read_nodes(written(tmp_path, rawfiles.raw(found, "broken")), ["time", "n1", "n2"])


def test_crossings_come_in_order_with_their_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert rawfile.crossings(time, wave, 1.0) == [(0.5, 1), (2.5, -1)]
