# ----------------------------------------------------------------------------
# __main__.py           kutsize command line
# ----------------------------------------------------------------------------

import sys

from kutsize.cell import command as cell_command
from kutsize.cell.biasblock import BiasError
from kutsize.cell.corners import CornerError
from kutsize.cell.proof import ProofError
from kutsize.cell.sizing import SizingError
from kutsize.fit import fitfile
from kutsize.fit import command as fit_command
from kutsize.fit.benches import INSTANCES
from kutsize.kit import KitError
from kutsize.options import Parser, number, whole
from kutsize.place import command as place_command
from kutsize.place.core import CoreError
from kutsize.place.irdrop import DropError
from kutsize.place.router import RouteError
from kutsize.place.table import TableError
from kutsize.runner import RunError


def parser():
    top = Parser(prog="kutsize",
                 description="Sizing and layout of current-source arrays on IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True)

    fit = commands.add_parser("fit", help="mismatch Monte Carlo and fitted laws",
                              description="Fit the mismatch laws of kit devices by Monte Carlo, "
                                          "or show a fitted sigma with --show")
    fit.add_argument("--pdk", default="ihp-sg13g2",
                     help="process kit under PDK_ROOT (default %(default)s)")
    fit.add_argument("--device", action="append",
                     help="device to fit, as in npn13G2, repeatable; name at least one --device or --res")
    fit.add_argument("--res", action="append",
                     help="resistor to fit, as in rppd; repeatable")
    fit.add_argument("--runs", type=whole,
                     help=f"Monte Carlo seeds per geometry, 1 or more, {INSTANCES} instances each; "
                          "required for a fit")
    fit.add_argument("--seed", type=whole,
                     help="first Monte Carlo seed, 1 or more; required for a fit")
    fit.add_argument("--out", default=str(fitfile.DEFAULT),
                     help="fit file written; its other devices are kept (default %(default)s)")
    fit.add_argument("--work", default=str(fit_command.WORK),
                     help="folder of the ngspice runs (default %(default)s)")
    fit.add_argument("--jobs", type=whole,
                     help="ngspice runs at once, 1 or more; one per available CPU when left out")
    fit.add_argument("--show", metavar="DEVICE",
                     help="print the fitted sigma of DEVICE from --fit instead of fitting")
    fit.add_argument("--fit", default=str(fitfile.DEFAULT),
                     help="fit file that --show reads (default %(default)s)")
    fit.add_argument("--w", type=number,
                     help="width for --show of rppd or a MOS, um; required there")
    fit.add_argument("--l", type=number,
                     help="length for --show of rppd or a MOS, um; required there")
    fit.add_argument("--nx", type=whole, default=1,
                     help="emitter Nx for --show of npn13G2, 1 or more (default %(default)s)")
    fit.add_argument("--count", type=whole, default=1,
                     help="separate instances in the group for --show, 1 or more (default %(default)s)")

    cell = commands.add_parser("cell", help="unit sizing, predictions and agreement proof",
                               description="Size the unit current source from the fitted laws, "
                                           "check it at every corner and report")
    cell_command.add_arguments(cell)

    place = commands.add_parser("place", help="tiles, array, routing, schematics and placement table",
                                description="Draw the dac6 cells and array from the chosen unit, "
                                            "with schematics, placement table and IR-drop report")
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
            TableError, CoreError, DropError, BiasError, CornerError) as error:
        print(f"kutsize {args.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
