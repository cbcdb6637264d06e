import argparse
import math
import os
import re
import sys

from .char import Char
from .check import NETLIST_DRAW, Check, CheckError
from .paths import CHAIN, check_paths
from .config import DEFAULT_TEMPS, ConfigError
from .compare import Compare, CompareError
from .grid import GridError
from .interpolate import InterpolationError
from .kit import KitError
from .leakage import LeakageError
from .liberty import LibertyError
from .playback import PlaybackError
from .predict import Predict, PredictError, PredictPoint
from .spice import RunError
from .timing import TimingError


def numbers(text):
    """A comma list of numbers, such as -40,25,100."""
    try:
        values = [float(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number or a comma list of numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise argparse.ArgumentTypeError(f"{text!r} holds a value that is not finite")
    return values


class NumberList(argparse.Action):
    """Numbers given with spaces, commas or both between them, each once."""

    def __call__(self, parser, namespace, values, option_string=None):
        flat = [value for group in values for value in group]
        twice = sorted({f"{value:g}" for value in flat if flat.count(value) > 1})
        if twice:
            parser.error(f"{option_string} names {', '.join(twice)} twice")
        setattr(namespace, self.dest, flat)


class Parser(argparse.ArgumentParser):
    """argparse takes a token that begins with a minus sign for an option unless it is a single number. No
    option here begins with a minus sign and a digit, so such a token (-40,25,100) is a value, and its type
    names it where it is garbled."""

    def _parse_optional(self, arg_string):
        if re.match(r"-\.?\d", arg_string):
            return None
        return super()._parse_optional(arg_string)


def build_parser():
    parser = Parser(prog="idle-leakage-lib", description="State-dependent leakage of sky130 cells, as Liberty.")
    commands = parser.add_subparsers(dest="command", required=True)
    char = commands.add_parser("char", help="characterise the cells and write one Liberty per flavour and corner")
    char.add_argument("--cells", help="cell list, flavours, supply grids and timing indices (default: the one shipped "
                      "with the package, which is cells/flavours.yaml in the checkout)")
    char.add_argument("--temps", type=numbers, nargs="+", action=NumberList,
                      help=f"temperatures, C, with spaces or commas between them (default: "
                           f"{','.join(f'{t:g}' for t in DEFAULT_TEMPS)})")
    char.add_argument("--vdd", type=numbers, nargs="+", action=NumberList,
                      help="supplies, V, with spaces or commas between them; each flavour takes those inside its "
                           "own grid (default: its grid)")
    char.add_argument("--corners", nargs="+", metavar="FLAVOUR:TEMP:VDD",
                      help="only these corners, for example hvt:25:1.8 lvt:-40:1.62, in place of --temps and --vdd")
    char.add_argument("--playback", action="store_true",
                      help="re-run every written leakage state alone and leave out cells that disagree")
    char.add_argument("--refine", choices=["all", "nominal"], default="all",
                      help="a grid's third points: all, or the fixed subset of CI, along temperature at each flavour's "
                           "nominal supply and along supply at the coldest and hottest temperature")
    char.add_argument("--no-libraries", action="store_true",
                      help="leakage alone, for predict: no pin capacitance, no timing and no library is written")
    char.add_argument("--out", default="build/lib", help="output folder")
    char.add_argument("--reference", help="folder of the timing-only reference libraries of the kit's corners, "
                      "which hold no leakage (default: reference beside the output folder)")
    char.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="ngspice workers")
    char.add_argument("--kit", help="kit name under $PDK_ROOT (default: the cell file's)")
    char.add_argument("--no-cache", action="store_true", help="run every deck again")
    predict = commands.add_parser("predict", help="interpolate a char grid's leakage, report its doubling "
                                  "temperature, and hold the interpolant to direct runs at the grid's midpoints")
    predict.add_argument("folder", help="a char output folder of a grid run (report.json and leakage.csv)")
    predict.add_argument("--against-runs", action="store_true",
                         help="run every state at the midpoints of the grid, or with --temp and --vdd at that point, "
                              "and judge the interpolant there")
    predict.add_argument("--temp", type=float, help="write a library at this temperature, C, which the grid lacks")
    predict.add_argument("--vdd", type=float, help="and this supply, V")
    predict.add_argument("--playback", action="store_true",
                         help="with --temp and --vdd: play back every written state as char --playback does")
    predict.add_argument("--out", default="build/predicted", help="with --temp and --vdd: output folder")
    predict.add_argument("--midpoints", choices=["all", "nominal"], default="all",
                         help="all: every temperature midpoint at every supply, every supply midpoint at every "
                              "temperature and every centre; nominal: the temperature midpoints at the nominal "
                              "supply and the supply midpoints at the coldest and hottest temperature")
    predict.add_argument("--flavour", help="one flavour of the folder")
    predict.add_argument("--listed", metavar="PENDING",
                         help="a cell that misses a midpoint is left out and must stand on this pending list as "
                              "ill:predict:FLAVOUR/BASE; without it every miss fails")
    predict.add_argument("--cells", help="cell file (default: the one char ran with)")
    predict.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="ngspice workers")
    predict.add_argument("--no-cache", action="store_true", help="run every deck again")
    check = commands.add_parser("check", help="hold report_power's leakage of a mapped design against whole-netlist "
                                "ngspice runs")
    check.add_argument("library", help="a library that char or predict wrote")
    check.add_argument("--design", help="Verilog design, or a structural netlist of library cells by full or base "
                       "name")
    check.add_argument("--duty", help="one PIN DUTY line for each primary input, bus bits as a[3]")
    check.add_argument("--paths", action="store_true",
                       help="time a fixed chain of the library's cells in OpenSTA against an ngspice transient of the "
                            "transistor chain, and again from its SDF; takes a timing-only reference library too")
    check.add_argument("--chain", default=str(CHAIN),
                       help="with --paths: the chain, a structural netlist of cells by base name (default: %(default)s)")
    check.add_argument("--three-state-capacitance-zero", action="store_true",
                       help="with --paths: time the chain on a copy of the library, written in the work folder, whose "
                            "pins with a three_state attribute have capacitance, rise_capacitance and "
                            "fall_capacitance 0, as OpenSTA otherwise adds a three-state output's own capacitance to "
                            "its load; the copy must meet the gate, so it takes no --listed")
    check.add_argument("--top", help="top module (default: the design's one module)")
    check.add_argument("--vectors", type=int, default=NETLIST_DRAW,
                       help=f"vectors run in ngspice, a fixed-seed draw, or every vector where the design has no "
                            f"more (default: {NETLIST_DRAW})")
    check.add_argument("--listed", metavar="PENDING",
                       help="a case that misses the gate passes where this pending list holds its row, "
                            "ill:check:TOP/LIBRARY/DUTY or with --paths ill:paths:CHAIN/LIBRARY (its reason beginning "
                            "with tool:), and its error stays within a tenth of the bound of the row's figure; the row "
                            "must go once the case passes")
    check.add_argument("--json", help="write the report row here")
    check.add_argument("--out", default="build/check", help="work folder")
    check.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="ngspice workers")
    check.add_argument("--no-cache", action="store_true", help="run every deck again")
    compare = commands.add_parser("compare", help="per-state leakage against the kit's tt Liberty, the extreme states, "
                                  "and the corner of the folder that leaks most")
    compare.add_argument("library", help="a library of a char folder, FLAVOUR_TTTC_VvVV.lib, written or not")
    compare.add_argument("--kit", default="sky130_fd_sc_hd", help="the kit's cell library (default: %(default)s)")
    compare.add_argument("--json", help="write the figures here")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        if args.command == "predict":
            if (args.temp is None) != (args.vdd is None):
                raise PredictError("a predicted library needs both --temp and --vdd")
            if args.temp is None:
                if args.playback:
                    raise PredictError("--playback goes with a library at --temp and --vdd")
                return Predict(args).run()
            if args.midpoints != "all" or args.listed:
                raise PredictError("--midpoints and --listed belong to the midpoint gate, not to a library at a point")
            return PredictPoint(args).run()
        if args.command == "compare":
            return Compare(args).run()
        if args.command == "check":
            if args.paths:
                if args.design or args.duty:
                    raise CheckError("--paths times its chain, and takes neither --design nor --duty")
                return check_paths(args)
            if args.three_state_capacitance_zero:
                raise CheckError("--three-state-capacitance-zero goes with --paths")
            if not (args.design and args.duty):
                raise CheckError("check needs --design and --duty, or --paths")
            if args.vectors < 3:
                raise CheckError(f"--vectors {args.vectors}: the reference needs three vectors or more")
            return Check(args).run()
        return Char(args).run()
    except (CheckError, CompareError, ConfigError, GridError, InterpolationError, KitError, LeakageError, LibertyError,
            PlaybackError, PredictError, RunError, TimingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
