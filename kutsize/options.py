# ----------------------------------------------------------------------------
# options.py            command-line parser and option values
# ----------------------------------------------------------------------------

import argparse
import math
import re


class Parser(argparse.ArgumentParser):
    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        # argparse reads only plain negative numbers (-20, -0.5) as values and
        # takes -20u or -1e-5 for an unknown option. Every word that starts with
        # a minus and a digit is read as a value instead, so that the command's
        # own check can refuse it by name. Subparsers inherit this class.
        self._negative_number_matcher = re.compile(r"-\.?\d")


def number(text):
    """A finite float; argparse names the option when this refuses a value."""
    found = float(text)
    if not math.isfinite(found):
        raise ValueError(text)
    return found


def required(names):
    """Message for the options in names that were left out."""
    listed = ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]
    return f"{listed} {'are' if len(names) > 1 else 'is'} required"
