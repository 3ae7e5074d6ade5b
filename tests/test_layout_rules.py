# ----------------------------------------------------------------------------
# test_layout_rules.py  LU.b and wide-metal spacing on every drawn layout
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from kutsize import rules
from conftest import CELLS

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("cell", CELLS)
def test_every_layout_keeps_the_rules(extracted, cell):
    results = rules.measure(ROOT / "build" / "gds" / f"{cell}.gds")
    for result in results:
        print(f"\n{rules.describe(result)}")
    assert not any(result.fails for result in results)

    # every cell holds N+ diffusion, so LU.b must find some, or its layers are wrong
    latchup = next(result for result in results if result.rule == "LU.b")
    assert latchup.applies, latchup.reason
