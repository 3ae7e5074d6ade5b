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
        # takes -20u, -1e-5 or -inf for an unknown option. Every word that starts
        # with a minus and a digit, or is a negative infinity or nan, is read as
        # a value instead, so that the option's own check can refuse it by name.
        # Subparsers inherit this class.
        self._negative_number_matcher = re.compile(r"-(\.?\d|(inf|infinity|nan)$)", re.IGNORECASE)


def number(text):
    """A finite float; argparse names the option when this refuses a value."""
    try:
        found = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(found):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
    return found


def whole(text):
    """An integer; argparse names the option when this refuses a value."""
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None


def required(names):
    """Message for the options in names that were left out."""
    listed = ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]
    return f"{listed} {'are' if len(names) > 1 else 'is'} required"
