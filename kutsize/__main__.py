# ----------------------------------------------------------------------------
# __main__.py           kutsize command line
# ----------------------------------------------------------------------------

import argparse
import sys

from kutsize.cell import command as cell_command
from kutsize.cell.proof import ProofError
from kutsize.cell.sizing import SizingError
from kutsize.fit import fitfile
from kutsize.fit import command as fit_command
from kutsize.kit import KitError
from kutsize.place import command as place_command
from kutsize.place.core import CoreError
from kutsize.place.router import RouteError
from kutsize.place.table import TableError
from kutsize.runner import RunError


def parser():
    top = argparse.ArgumentParser(prog="kutsize")
    commands = top.add_subparsers(dest="command", required=True)

    fit = commands.add_parser("fit", help="mismatch Monte Carlo and fitted laws")
    fit.add_argument("--pdk", default="ihp-sg13g2")
    fit.add_argument("--device", action="append")
    fit.add_argument("--res", action="append")
    fit.add_argument("--runs", type=int)
    fit.add_argument("--seed", type=int)
    fit.add_argument("--out", default=str(fitfile.DEFAULT))
    fit.add_argument("--work", default=str(fit_command.WORK))
    fit.add_argument("--jobs", type=int)
    fit.add_argument("--show", metavar="DEVICE")
    fit.add_argument("--fit", default=str(fitfile.DEFAULT))
    fit.add_argument("--w", type=float)
    fit.add_argument("--l", type=float)
    fit.add_argument("--nx", type=int, default=1)
    fit.add_argument("--count", type=int, default=1)

    cell = commands.add_parser("cell", help="unit sizing, predictions and agreement proof")
    cell_command.add_arguments(cell)

    place = commands.add_parser("place", help="tiles, array, routing, schematics and placement table")
    place_command.add_arguments(place)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if args.command == "cell":
            return cell_command.run(args)
        if args.command == "place":
            return place_command.run(args)
        if args.show:
            fit_command.show(args)
        else:
            fit_command.run(args)
    except (fit_command.UsageError, cell_command.UsageError, place_command.UsageError,
            fitfile.FitFileError, KitError, RunError, SizingError, ProofError, RouteError,
            TableError, CoreError) as error:
        print(f"kutsize {args.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
