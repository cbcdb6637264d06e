"""How far one set of timing tables moved against another: for each library present in both folders, the
largest relative change of any delay or slew value, with where it is.

    python studies/edge_from_dc/table_moves.py OLD_FOLDER NEW_FOLDER

Used to compare the libraries of make sample written with two input edges a transient against those
written with each edge started from DC. Both sets must hold the same groups at the same indices.
"""
import argparse
import sys
from pathlib import Path

from liberty.parser import parse_liberty

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class MoveError(Exception):
    pass


def numbers(value):
    return [float(v) for v in str(value).strip('"').replace("\\", "").split(",") if v.strip()]


def tables(path):
    """{(cell, pin, related pin, timing_type, when, kind): [values]} of one library."""
    found = {}
    library = parse_liberty(Path(path).read_text())
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                key = (cell.args[0], pin.args[0], timing["related_pin"], timing["timing_type"] or "combinational",
                       timing["when"])
                for kind in KINDS:
                    for table in timing.get_groups(kind):
                        values = [x for row in table["values"] for x in numbers(row)]
                        found[tuple(str(k).strip('"') if k is not None else "" for k in key) + (kind,)] = values
    return found


def largest_move(old, new):
    """(relative change, key, index, old value, new value) of the largest move, or None with no table."""
    worst = None
    shared = sorted(set(old) & set(new))
    if set(old) != set(new):
        raise MoveError(f"the libraries hold different tables: {sorted(set(old) ^ set(new))[:3]}")
    for key in shared:
        if len(old[key]) != len(new[key]):
            raise MoveError(f"{key}: {len(old[key])} values against {len(new[key])}")
        for index, (a, b) in enumerate(zip(old[key], new[key])):
            change = abs(b - a) / abs(a)
            if worst is None or change > worst[0]:
                worst = (change, key, index, a, b)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("old")
    parser.add_argument("new")
    args = parser.parse_args(argv)
    status = 0
    for path in sorted(Path(args.new).glob("*.lib")):
        before = Path(args.old) / path.name
        if not before.is_file():
            continue
        try:
            worst = largest_move(tables(before), tables(path))
        except MoveError as error:
            print(f"{path.name}: {error}")
            status = 1
            continue
        if worst is None:
            print(f"{path.name}: no timing table")
            continue
        change, key, index, a, b = worst
        cell, pin, related, kind_of, when, kind = key
        print(f"{path.name}: largest move {change:.2%}, {cell} {related}->{pin} {kind_of}"
              f"{' when ' + when if when else ''} {kind} value {index}: {a:.6g} to {b:.6g} ns")
    return status


if __name__ == "__main__":
    sys.exit(main())
