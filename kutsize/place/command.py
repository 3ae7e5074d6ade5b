# ----------------------------------------------------------------------------
# command.py            kutsize place: tiles, array, schematics and table
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from kutsize.files import read_json
from kutsize.fit.fitfile import write as fitfile_write
from kutsize.layout import bias, logic, schematics
from kutsize.layout.draw import Drawing
from kutsize.layout.switch import draw_cascode, draw_switch
from kutsize.layout.unit import draw_unit, draw_unit_block
from kutsize.cell.relation import thermal_voltage
from kutsize.kit import Kit
from kutsize.options import whole
from kutsize.place import array, core, irdrop, logic_block, pattern
from kutsize.place.table import RING, UNARY

REPORT = Path("build/reports/dac6_unit.json")
TABLE = Path("build/reports/dac6_placement.json")
DROP = Path("build/reports/dac6_irdrop.json")
SWITCH_UNITS = (1, 2, 4, 8)
PATTERNS = {"cc2d": pattern.cc2d, "rows": pattern.row_by_row}


class UsageError(Exception):
    pass


def unit_figures(path):
    """M and the rppd chain of the unit that kutsize cell chose."""
    path = Path(path)
    content = read_json(path, UsageError, "cell report", "; run make cell")
    try:
        figures = content["figures"]
        found = {"emitters": int(figures["emitters"]["value"]),
                 "width": float(figures["rppd_w"]["value"]),
                 "length": float(figures["rppd_l"]["value"]),
                 "segments": int(figures["rppd_segments"]["value"]),
                 "current": float(content["inputs"]["lsb"]) / float(figures["alpha"]["value"]),
                 "drop": float(figures["ir_drop"]["value"])}
    except (KeyError, TypeError, ValueError) as error:
        raise UsageError(f"cell report {path} lacks or garbles {error}") from None
    if found["emitters"] < 1 or found["segments"] < 1 or found["length"] <= 0:
        raise UsageError(f"cell report {path} gives no drawable unit: {found}")
    return found


def validate(args):
    match = re.fullmatch(r"(\d+)u\+(\d+)b", args.cells or "")
    if match is None:
        raise UsageError(f"--cells '{args.cells}' is not of the form Nu+Mb, as in 7u+3b")
    if (int(match.group(1)), int(match.group(2))) != (len(UNARY), 3):
        raise UsageError(f"--cells {args.cells}: the dac6 array is drawn for 7u+3b only")
    if args.pattern not in PATTERNS:
        raise UsageError(f"--pattern {args.pattern}: known patterns are {', '.join(PATTERNS)}")
    if args.dummies < 0:
        raise UsageError("--dummies must be 0 or more")
    if args.dummies != RING:
        raise UsageError(f"--dummies {args.dummies}: the dac6 array has one ring of dummies")


# ============================================================================
# Command
# ============================================================================

def run(args):
    validate(args)
    unit = unit_figures(args.report)
    shape = (unit["emitters"], unit["width"], unit["length"], unit["segments"])

    drawing = Drawing()
    cells = {"dac6_unit": draw_unit(drawing, unit["emitters"], unit["length"], unit["segments"]),
             "dac6_dummy": draw_unit(drawing, unit["emitters"], unit["length"], unit["segments"],
                                     name="dac6_dummy", dummy=True)}
    cells["dac6_unit_abut"] = draw_unit_block(drawing, cells["dac6_unit"])
    for units in SWITCH_UNITS:
        cells[f"dac6_switch_{units}"] = draw_switch(drawing, units)
    cells["dac6_cascode_1"] = draw_cascode(drawing, 1)

    pitch = (cells["dac6_unit"].dbbox().width(), cells["dac6_unit"].dbbox().height())
    table = PATTERNS[args.pattern](pitch, array.ORIGIN)
    cells["dac6_array"], shapes = array.draw_array(drawing, cells["dac6_unit"], cells["dac6_dummy"], table)
    cells["dac6_core"], _ = core.draw_core(drawing, cells, cells["dac6_array"], table, shapes)
    cells["dac6_bias"] = bias.draw_bias(drawing, cells["dac6_unit"])
    layouts = {name: logic.LogicLayout(drawing, cell) for name, cell in logic.CELLS.items()}
    for name, layout in layouts.items():
        cells[name] = layout.draw()
    cells[logic.ROW_NAME] = logic.draw_row(drawing, cells)
    cells[logic_block.NAME] = logic_block.draw_block(drawing, layouts)

    texts = {"dac6_unit": schematics.unit(*shape), "dac6_dummy": schematics.dummy(*shape),
             "dac6_unit_abut": schematics.unit_block(), "dac6_array": schematics.array(table)}
    for units in SWITCH_UNITS:
        texts[f"dac6_switch_{units}"] = schematics.switch_cell(units)
    texts["dac6_cascode_1"] = schematics.cascode_cell(1)
    texts["dac6_core"] = schematics.core(core.ROW)
    texts["dac6_bias"] = bias.schematic()
    for name, cell in logic.CELLS.items():
        texts[name] = logic.schematic(cell)
    texts[logic.ROW_NAME] = logic.row_schematic()
    texts[logic_block.NAME] = logic_block.schematic()

    gds, folder = Path(args.gds), Path(args.schematics)
    gds.mkdir(parents=True, exist_ok=True)
    folder.mkdir(parents=True, exist_ok=True)
    for name, cell in cells.items():
        drawing.write(cell, gds / f"{name}.gds")
        print(f"{name:16s} {cell.dbbox().width():7.2f} x {cell.dbbox().height():6.2f} um  {gds / name}.gds")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    drawing.write(cells["dac6_array"], args.out)
    for name, text in texts.items():
        (folder / f"{name}.spice").write_text(text)

    table.figures["routing_shapes"] = {"value": len(shapes), "unit": ""}
    table.write(args.table)
    print()
    print(pattern.table_map(table))

    # ground rise of every cell at full scale
    kit = Kit("ihp-sg13g2")
    drop = irdrop.report(table, unit["segments"], unit["length"], unit["current"],
                         unit["drop"] + thermal_voltage(), irdrop.sheet_resistance(kit),
                         irdrop.cut_resistance(kit))
    print()
    print(irdrop.lines(drop))
    fitfile_write(args.drop, drop)
    print(f"\nwrote {args.out}, {args.table}, {args.drop} and the schematics in {folder}")
    failing = [cell for cell, found in drop["cells"].items() if not found["passes"]]
    for cell in failing:
        print(f"FAIL ir_drop: cell {cell} is {drop['cells'][cell]['difference_lsb']:+.4f} LSB off the "
              f"array mean, over {irdrop.BUDGET_LSB} LSB")
    return 1 if failing else 0


def add_arguments(parser):
    parser.add_argument("--cells", default="7u+3b",
                        help="unary and binary cells, Nu+Mb; dac6 takes 7u+3b only (default %(default)s)")
    parser.add_argument("--pattern", default="cc2d",
                        help="unit placement pattern, cc2d or rows (default %(default)s)")
    parser.add_argument("--dummies", type=whole, default=1,
                        help="rings of dummy tiles; dac6 takes 1 only (default %(default)s)")
    parser.add_argument("--out", default="build/dac6.gds",
                        help="GDS of dac6_array (default %(default)s)")
    parser.add_argument("--report", default=str(REPORT),
                        help="unit report of kutsize cell to draw from (default %(default)s)")
    parser.add_argument("--table", default=str(TABLE),
                        help="placement table written, JSON (default %(default)s)")
    parser.add_argument("--drop", default=str(DROP),
                        help="ground IR-drop report written, JSON (default %(default)s)")
    parser.add_argument("--gds", default="build/gds",
                        help="folder for the GDS of every cell (default %(default)s)")
    parser.add_argument("--schematics", default="build/cells",
                        help="folder for the SPICE schematic of every cell (default %(default)s)")
