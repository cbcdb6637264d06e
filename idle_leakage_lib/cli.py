import argparse
import os
import sys

from .char import Char
from .config import DEFAULT_TEMPS, ConfigError
from .compare import CompareError
from .kit import KitError
from .leakage import LeakageError
from .liberty import LibertyError
from .playback import PlaybackError
from .spice import RunError
from .timing import TimingError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="idle-leakage-lib",
                                     description="State-dependent leakage of sky130 cells, as Liberty.")
    commands = parser.add_subparsers(dest="command", required=True)
    char = commands.add_parser("char", help="characterise the cells and write one Liberty per flavour and corner")
    char.add_argument("--cells", help="cell list, flavours, supply grids and timing indices (default: the one shipped "
                      "with the package)")
    char.add_argument("--temps", type=float, nargs="+",
                      help=f"temperatures, C (default: {' '.join(f'{t:g}' for t in DEFAULT_TEMPS)})")
    char.add_argument("--vdd", type=float, nargs="+",
                      help="supplies, V; each flavour takes those inside its own grid (default: its grid)")
    char.add_argument("--corners", nargs="+", metavar="FLAVOUR:TEMP:VDD",
                      help="only these corners, for example hvt:25:1.8 lvt:-40:1.62, in place of --temps and --vdd")
    char.add_argument("--timing", nargs="+", metavar="FLAVOUR:TEMP:VDD[:CELL,...]",
                      help="corners of this run to time, each with all its cells or those listed by base name")
    char.add_argument("--playback", action="store_true",
                      help="re-run every written leakage state alone and leave out cells that disagree")
    char.add_argument("--out", default="build/lib", help="output folder")
    char.add_argument("--reference", help="folder of the timing-only reference libraries of the kit's corners, "
                      "which hold no leakage (default: reference beside the output folder)")
    char.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="ngspice workers")
    char.add_argument("--kit", help="kit name under $PDK_ROOT (default: the cell file's)")
    char.add_argument("--no-cache", action="store_true", help="run every deck again")
    args = parser.parse_args(argv)
    try:
        return Char(args).run()
    except (CompareError, ConfigError, KitError, LeakageError, LibertyError, PlaybackError, RunError,
            TimingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
