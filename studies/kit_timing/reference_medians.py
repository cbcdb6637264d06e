"""Each cell's median timing error against the kit's tables, and the sign of the bias, from the table that
signoff's reference check leaves for histograms (models/reference.CORNER.csv in its run folder).

    python studies/kit_timing/reference_medians.py build/signoff/hvt/models/reference.tt_025C_1v80.csv ...

The error of an entry is |own - kit| / |kit|, and the bias is the median of (own - kit) / |kit|, so a
negative bias means our delays or slews are short of the kit's (a three-state enable delay can be
negative in both). signoff's own median is over every entry of the
corner; this study splits it by cell and by delay and slew. It judges nothing.
"""
import argparse
import csv
import statistics
import sys
from pathlib import Path

DELAYS = ("cell_rise", "cell_fall")
SLEWS = ("rise_transition", "fall_transition")


class MedianError(Exception):
    pass


def read_entries(path):
    """[(cell, table, own_ps, kit_ps)] of one reference table; an unreadable row fails."""
    path = Path(path)
    if not path.is_file():
        raise MedianError(f"{path} is missing")
    entries = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"cell", "table", "own_ps", "kit_ps"} <= set(reader.fieldnames):
            raise MedianError(f"{path} has no cell, table, own_ps and kit_ps columns")
        for number, row in enumerate(reader, 2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise MedianError(f"{path}:{number}: own_ps or kit_ps is not a number") from None
            if kit == 0:
                raise MedianError(f"{path}:{number}: the kit's figure is 0 ps, so no relative error exists")
            entries.append((row["cell"], row["table"], own, kit))
    if not entries:
        raise MedianError(f"{path} holds no entry")
    return entries


def summary(entries):
    """{name: (count, median error, median signed error)} for each cell, delays, slews and all."""
    groups = {}
    for cell, table, own, kit in entries:
        signed = (own - kit) / abs(kit)
        for name in (cell, "delays" if table in DELAYS else "slews" if table in SLEWS else table, "all"):
            groups.setdefault(name, []).append(signed)
    order = sorted(groups, key=lambda name: (name in ("delays", "slews", "all"), name == "all", name))
    return {name: (len(groups[name]), statistics.median(abs(v) for v in groups[name]), statistics.median(groups[name]))
            for name in order}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("tables", nargs="+", help="models/reference.CORNER.csv of a signoff run")
    args = parser.parse_args(argv)
    try:
        for path in args.tables:
            print(f"{path}")
            print(f"  {'':28s} {'entries':>8s} {'median':>8s} {'bias':>8s}")
            for name, (count, error, bias) in summary(read_entries(path)).items():
                print(f"  {name:28s} {count:8d} {error:8.2%} {bias:+8.2%}")
    except MedianError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
