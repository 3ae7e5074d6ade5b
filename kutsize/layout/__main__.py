# ----------------------------------------------------------------------------
# __main__.py           writes the GDS of every dac6 cell
# ----------------------------------------------------------------------------

import argparse
from pathlib import Path

from kutsize.layout.draw import Drawing
from kutsize.layout.unit import draw_unit


def main():
    parser = argparse.ArgumentParser(prog="python3 -m kutsize.layout")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    cells = {}
    drawing = Drawing()
    cells["dac6_unit"] = draw_unit(drawing)

    for name, cell in cells.items():
        drawing.write(cell, out / f"{name}.gds")
        print(f"{name:14s} {cell.dbbox().width():7.2f} x {cell.dbbox().height():6.2f} um  {out / name}.gds")


if __name__ == "__main__":
    main()
