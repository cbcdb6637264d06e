"""How each interpolant along temperature does on the named grid alone, before refinement: every state at
the one-third and two-thirds points in 1/T of each interval of the named temperatures, at each named
supply, against the interpolant of the named temperatures, with the gate's bound (5% or 0.5 pW).

    python studies/predict_interpolant/named_grid.py build/lib

Reads the folder's report.json (the grid and its named temperatures) and leakage.csv (grid rows and the
third points of refinement's first round, which are the named grid's own). It judges nothing: the gate
is predict --against-runs on the refined grid.
"""
import argparse
import csv
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from idle_leakage_lib.grid import third_temperatures  # noqa: E402
from idle_leakage_lib.interpolate import CANDIDATES, along_temperature  # noqa: E402
from idle_leakage_lib.playback import bound  # noqa: E402


class StudyError(Exception):
    pass


def read_values(path):
    """{(flavour, temp, vdd, cell, state): W} over grid and third-point rows, held levels averaged."""
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    sums = {}
    with path.open(newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), 2):
            try:
                key = (row["flavour"], float(row["temp_c"]), float(row["vdd_v"]), row["cell"], row["state"])
                power = float(row["power_w"])
            except (KeyError, TypeError, ValueError):
                raise StudyError(f"{path}:{number}: not a row of char's leakage.csv") from None
            total, count = sums.get(key, (0.0, 0))
            sums[key] = (total + power, count + 1)
    return {key: total / count for key, (total, count) in sums.items()}


def judge(values, flavour, temps, vdds):
    """{form: (points, misses, worst share, worst line)} over the named grid's third points."""
    states = sorted({(cell, state) for (f, _, _, cell, state) in values if f == flavour})
    found = {form: [0, 0, 0.0, ""] for form in CANDIDATES}
    for _, temp in third_temperatures(temps):
        for vdd in vdds:
            for cell, state in states:
                key = (flavour, temp, vdd, cell, state)
                if key not in values:
                    raise StudyError(f"leakage.csv lacks {flavour} {cell} {state} at the third point {temp:g} C "
                                     f"{vdd:g} V")
                grid = [values[(flavour, t, vdd, cell, state)] for t in temps]
                for form in CANDIDATES:
                    predicted = along_temperature(temps, grid, temp, form)
                    share = abs(predicted - values[key]) / bound(values[key])
                    entry = found[form]
                    entry[0] += 1
                    entry[1] += share > 1
                    if share > entry[2]:
                        entry[2] = share
                        entry[3] = (f"{cell} {state} at {temp:g} C {vdd:g} V: {values[key] * 1e12:.4g} pW run, "
                                    f"{predicted * 1e12:.4g} pW, {(predicted - values[key]) / values[key]:+.1%}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="a char folder of a grid run")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        report = json.loads((folder / "report.json").read_text())
        values = read_values(folder / "leakage.csv")
        for flavour, grid in sorted((report.get("grid") or {}).items()):
            temps, vdds = grid["named_temps"], grid["named_supplies"]
            print(f"{flavour}: named temperatures {', '.join(f'{t:g}' for t in temps)} C at "
                  f"{', '.join(f'{v:g}' for v in vdds)} V")
            for form, (points, misses, share, line) in judge(values, flavour, temps, vdds).items():
                print(f"  {form:12s} {misses:4d} of {points} state points over the bound, worst {share:.2f} of it: "
                      f"{line}")
    except (OSError, KeyError, json.JSONDecodeError, StudyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
