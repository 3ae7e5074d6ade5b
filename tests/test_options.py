# ----------------------------------------------------------------------------
# test_options.py       option values refused by name on every command
# ----------------------------------------------------------------------------

import argparse

import pytest

from kutsize.__main__ import main
from kutsize.options import number, whole

CELL     = ["cell", "--bits", "6", "--split", "3u3b", "--lsb", "20u"]
FIT_SHOW = ["fit", "--show", "rppd", "--w", "0.5", "--l", "5"]
FIT_RUN  = ["fit", "--res", "rppd", "--runs", "2", "--seed", "1"]


def outputs(command, folder):
    """Every file a command writes, kept in folder in case an option slips through."""
    if command == "fit":
        return ["--out", str(folder / "fit.json"), "--work", str(folder / "work")]
    if command == "cell":
        return ["--work", str(folder / "work"), "--report", str(folder / "unit.json"),
                "--bias-report", str(folder / "bias.json"), "--agreement", str(folder / "agreement.json")]
    return ["--out", str(folder / "dac6.gds"), "--table", str(folder / "table.json"),
            "--drop", str(folder / "drop.json"), "--gds", str(folder / "gds"),
            "--schematics", str(folder / "cells"), "--report", str(folder / "unit.json")]


def changed(words, option, text):
    """words with option set to text, in place or added at the end."""
    words = list(words)
    if option in words:
        words[words.index(option) + 1] = text
        return words
    return words + [option, text]


# ============================================================================
# Value types
# ============================================================================

@pytest.mark.parametrize("text, found", [("1e308", 1e308), ("-0.5", -0.5), ("-20", -20.0)])
def test_finite_number_is_read(text, found):
    assert number(text) == found


@pytest.mark.parametrize("text, message", [
    ("1e309", "'1e309' is not a finite number"),
    ("-1e309", "'-1e309' is not a finite number"),
    ("-inf", "'-inf' is not a finite number"),
    ("nan", "'nan' is not a finite number"),
    ("0.5x", "'0.5x' is not a number"),
    ("", "'' is not a number"),
])
def test_non_finite_or_garbled_number_is_refused(text, message):
    with pytest.raises(argparse.ArgumentTypeError, match=message):
        number(text)


@pytest.mark.parametrize("text, found", [("-6", -6), ("16", 16)])
def test_whole_number_is_read(text, found):
    assert whole(text) == found


@pytest.mark.parametrize("text, message", [
    ("6.5", "'6.5' is not a whole number"),
    ("inf", "'inf' is not a whole number"),
    ("", "'' is not a whole number"),
])
def test_fraction_or_garbled_whole_number_is_refused(text, message):
    with pytest.raises(argparse.ArgumentTypeError, match=message):
        whole(text)


# ============================================================================
# Command lines
# ============================================================================

@pytest.mark.parametrize("text", ["-inf", "+inf", "inf", "nan", "-Infinity", "1e309"])
def test_non_finite_lsb_is_refused_by_name(capsys, tmp_path, text):
    code = main([*changed(CELL, "--lsb", text), *outputs("cell", tmp_path)])
    err = capsys.readouterr().err
    assert code == 2 and "kutsize cell: --lsb must be a finite number" in err
    assert not (tmp_path / "work").exists()


def test_non_finite_lsb_after_an_equals_sign_is_refused_by_name(capsys, tmp_path):
    code = main([*CELL[:-2], "--lsb=-inf", *outputs("cell", tmp_path)])
    assert code == 2 and "--lsb must be a finite number" in capsys.readouterr().err


@pytest.mark.parametrize("words, option, text, kind", [
    (CELL,      "--inl",       "-inf", "finite number"),
    (CELL,      "--inl",       "+inf", "finite number"),
    (CELL,      "--dnl",       "-nan", "finite number"),
    (CELL,      "--yield",     "inf",  "finite number"),
    (CELL,      "--margin",    "-inf", "finite number"),
    (CELL,      "--dominance", "0.5x", "number"),
    (CELL,      "--bits",      "-inf", "whole number"),
    (CELL,      "--emitters",  "+inf", "whole number"),
    (FIT_SHOW,  "--w",         "-inf", "finite number"),
    (FIT_SHOW,  "--l",         "+inf", "finite number"),
    (FIT_SHOW,  "--nx",        "-inf", "whole number"),
    (FIT_SHOW,  "--count",     "+inf", "whole number"),
    (FIT_RUN,   "--runs",      "-inf", "whole number"),
    (FIT_RUN,   "--seed",      "+inf", "whole number"),
    (FIT_RUN,   "--jobs",      "-inf", "whole number"),
    (["place"], "--dummies",   "-inf", "whole number"),
    (["place"], "--dummies",   "+inf", "whole number"),
])
def test_non_finite_value_is_refused_by_name(capsys, tmp_path, words, option, text, kind):
    with pytest.raises(SystemExit) as stop:
        main([*changed(words, option, text), *outputs(words[0], tmp_path)])
    err = capsys.readouterr().err
    assert stop.value.code == 2 and f"argument {option}: '{text}' is not a {kind}" in err
    assert "expected one argument" not in err
    assert not any(tmp_path.iterdir())
