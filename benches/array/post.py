# ----------------------------------------------------------------------------
# post.py               INL and DNL of dac6_array from its cell currents
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

from kutsize.cell.linearity import inl_dnl, transfer

UNARY_BITS = 3
BINARY_BITS = 3
CELLS = [f"i_c{index}" for index in range(10)]

# unary cells in decoder order, then the binary cells from the largest
ORDER = ["i_c3", "i_c4", "i_c5", "i_c6", "i_c7", "i_c8", "i_c9", "i_c2", "i_c1", "i_c0"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(r"^\s*(i_c\d+)\s*=\s*(.*?)\s*$", re.M | re.I)


class LogError(Exception):
    pass


# ============================================================================
# Log
# ============================================================================

def currents(text):
    """Collector current of each cell C0 to C9, from the bench's log."""
    printed = {}
    for name, value in LINE.findall(text):
        printed.setdefault(name.lower(), []).append(value)

    found = {}
    for name in CELLS:
        values = printed.get(name, [])
        if not values:
            raise LogError(f"{name} is not in the log")
        if len(values) > 1:
            raise LogError(f"{name} is printed {len(values)} times, not once")
        if not re.fullmatch(NUMBER, values[0]):
            raise LogError(f"{name} = {values[0]!r} is not a number")
        found[name] = float(values[0])
    return found


# ============================================================================
# Linearity
# ============================================================================

def linearity(found):
    """Largest absolute INL and DNL in LSB over all 64 codes, against the endpoint line."""
    outputs = transfer([found[name] for name in ORDER], UNARY_BITS, BINARY_BITS)
    return inl_dnl(outputs)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogError("SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise LogError(f"{log} does not exist")

    try:
        inl, dnl = linearity(currents(log.read_text(errors="replace")))
    except ValueError as error:
        raise LogError(str(error)) from None
    print(f"inl_lsb = {inl:.6g}")
    print(f"dnl_lsb = {dnl:.6g}")


if __name__ == "__main__":
    try:
        main()
    except LogError as error:
        sys.exit(f"array post: {error}")
