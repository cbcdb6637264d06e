"""The largest move of any NLDM table value between two folders of written libraries, by flavour.

    python benchmarks/table_moves.py BEFORE AFTER

BEFORE and AFTER are folders of Liberty files that char or predict wrote (build/lib, build/reference,
build/predicted); every library of BEFORE must be in AFTER with the same cells, timing groups and indices.
A move is judged against 0.1% of the value or 0.1 ps, whichever is larger, the limit that the issue on
cheaper timing sets for a change of the deck other than its window. Exits 1 where the folders do not hold
the same tables, never on the size of a move.
"""
import argparse
import json
import sys
from pathlib import Path

from liberty.parser import parse_liberty

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RELATIVE, FLOOR_NS = 0.001, 0.1e-3   # the library's time unit is 1 ns


class MoveError(Exception):
    pass


def text(value):
    return str(value).strip('"')


def numbers(value):
    return [float(x) for x in text(value).replace("\\", " ").replace('"', " ").replace(",", " ").split()]


def tables(path):
    """{(cell, pin, related_pin, timing_type, when, kind): (index_1, index_2, [values])} of one library."""
    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:
        raise MoveError(f"{path} does not parse: {error}") from None
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                keys = {a.name: text(a.value) for a in timing.attributes}
                for kind in KINDS:
                    for table in timing.get_groups(kind):
                        values = {a.name: a.value for a in table.attributes}
                        rows = [numbers(v) for v in values["values"]] if isinstance(values.get("values"), list) \
                            else [numbers(values["values"])]
                        key = (text(cell.args[0]), text(pin.args[0]), keys.get("related_pin"),
                               keys.get("timing_type", "combinational"), keys.get("when"), kind)
                        found[key] = (text(values.get("index_1")), text(values.get("index_2")),
                                      [x for row in rows for x in row])
    return found


def flavour_of(path):
    return Path(path).name.split("_")[0]


def compare(before, after):
    """Per flavour: the values compared, the count over the limit and the largest move."""
    result = {}
    for old_path in sorted(Path(before).glob("*.lib")):
        new_path = Path(after) / old_path.name
        if not new_path.is_file():
            raise MoveError(f"{old_path.name} is in {before} but not in {after}")
        old, new = tables(old_path), tables(new_path)
        if set(old) != set(new):
            raise MoveError(f"{old_path.name}: the timing tables differ, {len(set(old) ^ set(new))} of them "
                            f"only one side, first {sorted(set(old) ^ set(new))[0]}")
        entry = result.setdefault(flavour_of(old_path), {"values": 0, "over_limit": 0, "largest": None})
        for key in sorted(old):
            (i1, i2, a), (j1, j2, b) = old[key], new[key]
            if (i1, i2) != (j1, j2) or len(a) != len(b):
                raise MoveError(f"{old_path.name} {key}: the indices differ")
            for position, (x, y) in enumerate(zip(a, b)):
                ratio = abs(y - x) / max(RELATIVE * abs(x), FLOOR_NS)
                entry["values"] += 1
                entry["over_limit"] += ratio > 1
                if entry["largest"] is None or ratio > entry["largest"]["over_limit"]:
                    entry["largest"] = {"over_limit": ratio, "library": old_path.name, "table": list(key),
                                        "position": position, "before_ns": x, "after_ns": y,
                                        "relative": abs(y - x) / abs(x) if x else None}
    if not result:
        raise MoveError(f"{before} holds no library")
    if all(entry["values"] == 0 for entry in result.values()):
        raise MoveError(f"{before} holds no timing table")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("before")
    parser.add_argument("after")
    parser.add_argument("--json", help="write the figures here too")
    args = parser.parse_args(argv)
    try:
        result = compare(args.before, args.after)
    except (MoveError, OSError) as error:
        print(f"table_moves: {error}", file=sys.stderr)
        return 1
    for flavour, entry in result.items():
        worst = entry["largest"]
        if worst is None:
            print(f"{flavour}: no timing tables")
            continue
        cell, pin, related, timing_type, when, kind = worst["table"]
        print(f"{flavour}: {entry['values']} values, {entry['over_limit']} moved past 0.1% or 0.1 ps; largest "
              f"{worst['over_limit']:.2f} times it, {worst['library']} {cell} {related}->{pin} {timing_type}"
              f"{' when ' + when if when else ''} {kind} value {worst['position']}: {worst['before_ns'] * 1e3:.4f} "
              f"to {worst['after_ns'] * 1e3:.4f} ps")
    if args.json:
        Path(args.json).write_text(json.dumps(result, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
