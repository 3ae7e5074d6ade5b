# ----------------------------------------------------------------------------
# __main__.py           writes the GDS of every dac6 cell
# ----------------------------------------------------------------------------

import argparse
from pathlib import Path

from kutsize.layout.draw import Drawing
from kutsize.layout.switch import draw_switch
from kutsize.layout.unit import draw_unit, draw_unit_block

SWITCH_UNITS = (1, 2, 4, 8)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m kutsize.layout")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    cells = {}
    drawing = Drawing()
    cells["dac6_unit"] = draw_unit(drawing)
    cells["dac6_unit_abut"] = draw_unit_block(drawing, cells["dac6_unit"])
    for units in SWITCH_UNITS:
        cells[f"dac6_switch_{units}"] = draw_switch(drawing, units)

    for name, cell in cells.items():
        drawing.write(cell, out / f"{name}.gds")
        print(f"{name:14s} {cell.dbbox().width():7.2f} x {cell.dbbox().height():6.2f} um  {out / name}.gds")


if __name__ == "__main__":
    main()
