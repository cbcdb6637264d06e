"""Deck forms for the g5v0 transients that stall: which ends every point, and what each moves.

    python studies/g5v0_timing/forms.py cases  BUILD FORM...      the g5v0 points that stalled
    python studies/g5v0_timing/forms.py survey BUILD TEMP VDD FRACTION FORM...
                                                                   every arc of the g5v0 cells on a dense grid
    python studies/g5v0_timing/forms.py moves  BUILD FORM...      the four corners of one table per other flavour,
                                                                   each form against char's own deck

A form is char's timing deck changed as its name says, and forms join with '+':

    char            the deck as char writes it
    chgtol=X        the charge tolerance X (char's was 1e-16 before g5v0 was timed)
    reltol=X        the relative tolerance X
    gear2           gear integration with maxord 2
    xmu=X           trapezoidal integration with xmu X
    round=S/N       each input corner replaced by a parabola over S of the ramp on each side, in N segments
    series=input    1 ohm in series with the input source; series=held with the supplies and side inputs;
                    series=all with both

The survey grid is 8 geometric transitions from 5 ps to 1.5 ns by 8 (NLOADS) geometric loads from
0.5 to 300 fF, with the centres, for every arc; BASES and I1 (transitions in s) narrow it. A point
fails where its transient ends short or reaches the count. 300 fF is beyond the loads of nand3_1 at
100 and 125 C, whose coarse pass then makes no output edge; the survey does not count that.
"""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import yaml

from idle_leakage_lib.cells import retarget
from idle_leakage_lib.config import default_cell_file
from idle_leakage_lib.kit import Kit
from idle_leakage_lib.leakage import Corner, model_lines
from idle_leakage_lib.spice import Runner, most_time_points
from idle_leakage_lib.timing import (KINDS, Point, Thresholds, TimingError, all_arcs, arc_deck, arc_points,
                                     point_text, read_points)

WORKERS = 6
G5V0_CORNER = Corner(25, 5.0)
STALLED = [("buf_1", "A_X", Point(130.2e-12, 4.034e-15)), ("nor2_4", "A_Y_B0", Point(5e-12, 267e-15))] + \
          [("nor2_4", "B_Y_A0", Point(5e-12, c * 1e-15)) for c in (0.5, 3.0, 109, 267)] + \
          [("nor2_4", "A_Y_B0", Point(29.0767e-12, 26.88e-15)), ("nor2_4", "B_Y_A0", Point(998.1e-12, 0.5e-15))]
OTHER_TABLES = [("hvt", "nor2_4", "A_Y_B0", Corner(125, 1.95)), ("lvt", "inv_1", "A_Y", Corner(-40, 1.62)),
                ("std", "xor2_1", "A_X_B0", Corner(25, 1.8)), ("std", "mux2i_1", "A0_Y_A10S0", Corner(25, 1.8))]
HELD = {"v_vpwr", "v_vpb", "v_vgnd", "v_vnb", "v_a", "v_b", "v_c", "v_te_b"}


# FORMS

def in_series(deck, names):
    lines = []
    for line in deck.splitlines():
        match = re.match(r"^(v_?\w+) (\w+) 0 (.*)$", line)
        if match and match.group(1) in names:
            name, node, value = match.groups()
            lines += [f"{name} {node}_src 0 {value}", f"r_{name} {node}_src {node} 1"]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def rounded(line, share, segments):
    """A straight PWL edge [ 0 a t0 a t1 b ] with each corner a parabola over share of the ramp each side."""
    head, body = line.split("= [")
    values = [float(x) for x in body.split("]")[0].split()]
    if len(values) != 6:
        return line             # the disable deck's level before its operating point
    _, a, t0, _, t1, b = values
    width, slope = share * (t1 - t0), (b - a) / (t1 - t0)
    points = [(0, a)]
    points += [(t, a + slope * (t - t0 + width) ** 2 / (4 * width))
               for t in (t0 - width + 2 * width * k / segments for k in range(segments + 1))]
    points += [(t, b - slope * (t1 + width - t) ** 2 / (4 * width))
               for t in (t1 - width + 2 * width * k / segments for k in range(segments + 1))]
    return head + "= [ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + " ]"


def formed(deck, form):
    for part in form.split("+"):
        name, _, value = part.partition("=")
        if name == "char":
            continue
        elif name in ("chgtol", "reltol"):
            deck = re.sub(rf"{name}=\S+", f"{name}={value}", deck)
        elif name == "gear2":
            deck = deck.replace(".option reltol", ".option method=gear maxord=2\n.option reltol")
        elif name == "xmu":
            deck = deck.replace(".option reltol", f".option xmu={value}\n.option reltol")
        elif name == "round":
            share, segments = value.split("/")
            deck = "\n".join(rounded(line, float(share), int(segments)) if line.startswith("alter @vin[pwl]")
                             else line for line in deck.splitlines()) + "\n"
        elif name == "series":
            deck = in_series(deck, {"input": {"vin"}, "held": HELD, "all": HELD | {"vin"}}[value])
        else:
            raise SystemExit(f"form {part!r} not understood")
    return deck


def run_name(form, *parts):
    return "_".join([re.sub(r"[^a-z0-9]+", "", form.replace(".", "p").replace("+", "_"))] + list(parts))


# SET-UP

class Setup:
    def __init__(self, build):
        self.kit = Kit("sky130A")
        self.flavours = self.kit.discover_flavours(report=lambda line: None)
        self.flavours["g5v0"] = self.kit.thick_oxide()
        params, _ = self.kit.section("tt")
        self.files = self.kit.subset_includes()
        self.models = model_lines(params, self.files)
        self.thresholds = Thresholds.from_header(self.kit.header("tt_025C_1v80"))
        bases = ["inv_1", "buf_1", "nand3_1", "nor2_4", "xor2_1", "mux2i_1", "ebufn_2"]
        self.cdl = self.kit.cdl_cells([self.kit.cell_name(b) for b in bases])
        self.runner = Runner(build, jobs=WORKERS, use_cache=True)

    def cell(self, flavour, base):
        return retarget(self.kit, self.cdl[self.kit.cell_name(base)], self.flavours[flavour])

    def run(self, form, cell, arc, corner, points, fraction=None):
        options = {} if fraction is None else {"fraction": fraction}
        deck, expected, _ = arc_deck(cell, arc, corner, self.thresholds, points, self.models, **options)
        step = [] if fraction is None else [f"step{round(1 / fraction)}"]
        return self.runner.run(run_name(form, cell.name, arc.label, corner.name, *step), formed(deck, form),
                               self.files, expected)


def arc_named(cell, label):
    (arc,) = [a for a in all_arcs(cell) if a.label == label]
    return arc


def figures_text(figures):
    return " ".join(f"{kind} {figures.get(kind) * 1e12:.3f}" for kind in KINDS)


# COMMANDS

def cases(setup, forms):
    def one(job):
        form, (base, label, point) = job
        cell = setup.cell("g5v0", base)
        arc = arc_named(cell, label)
        result = setup.run(form, cell, arc, G5V0_CORNER, [point])
        try:
            (figures,) = read_points(arc, [point], result, setup.thresholds)
        except TimingError as error:
            return f"{form} {base} {label} {point_text(point)}: fails: {str(error)[:200]}"
        return (f"{form} {base} {label} {point_text(point)}: ends, {most_time_points(result.measures)} time points, "
                f"{figures_text(figures)} ps")
    with ThreadPoolExecutor(WORKERS) as pool:
        for line in pool.map(one, [(form, case) for form in forms for case in STALLED]):
            print(line, flush=True)


def geometric(first, last, count):
    return [first * (last / first) ** (k / (count - 1)) for k in range(count)]


def survey(setup, corner, fraction, forms):
    bases = os.environ.get("BASES", "inv_1 buf_1 nand3_1 nor2_4 ebufn_2").split()
    index_1 = ([float(x) for x in os.environ["I1"].split()] if "I1" in os.environ
               else geometric(5e-12, 1.5e-9, 8))
    index_2 = geometric(0.5e-15, 300e-15, int(os.environ.get("NLOADS", 8)))
    jobs = [(form, setup.cell("g5v0", base), arc) for base in bases for arc in all_arcs(setup.cell("g5v0", base))
            for form in forms]

    def one(job):
        form, cell, arc = job
        points = arc_points(arc, index_1, index_2)
        result = setup.run(form, cell, arc, corner, points, fraction)
        stopped = sorted({int(m.group(1)) for f in result.failures
                          for m in [re.search(r"transient (?:ended short|reached its limit): point (\d+) \(", f)] if m})
        return form, cell.name, arc.label, points, stopped

    totals = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for form, name, label, points, stopped in pool.map(one, jobs):
            total = totals.setdefault(form, [0, 0])
            total[0] += len(points)
            total[1] += len(stopped)
            for index in stopped:
                print(f"{form} {corner.name} step fraction {fraction:g}: {name} {label} point {index} "
                      f"({point_text(points[index])}) does not end", flush=True)
    for form, (count, stopped) in totals.items():
        print(f"{form} {corner.name} step fraction {fraction:g}: {stopped} of {count} points do not end")


def moves(setup, forms):
    entries = yaml.safe_load(default_cell_file().read_text())["flavours"]
    jobs = []
    for flavour, base, label, corner in OTHER_TABLES:
        entry = entries[flavour]["timing"][base]
        points = [Point(t * 1e-9, c * 1e-12) for t in (entry["index_1"][0], entry["index_1"][-1])
                  for c in (entry["index_2"][0], entry["index_2"][-1])]
        jobs += [(form, flavour, base, label, corner, points) for form in ["char"] + forms]

    def one(job):
        form, flavour, base, label, corner, points = job
        cell = setup.cell(flavour, base)
        arc = arc_named(cell, label)
        return read_points(arc, points, setup.run(form, cell, arc, corner, points), setup.thresholds)

    with ThreadPoolExecutor(WORKERS) as pool:
        found = dict(zip([(j[0], j[1], j[2]) for j in jobs], pool.map(one, jobs)))
    for flavour, base, label, corner in OTHER_TABLES:
        points = jobs[[(j[1], j[2]) for j in jobs].index((flavour, base))][5]
        for form in forms:
            worst = max((abs(o.get(k) - c.get(k)) / abs(c.get(k)), k, p)
                        for c, o, p in zip(found[("char", flavour, base)], found[(form, flavour, base)], points)
                        for k in KINDS)
            print(f"{form} {flavour} {base} {label} {corner.name}: largest move {worst[0]:.3%} "
                  f"({worst[1]} at {point_text(worst[2])})")


def main(argv):
    if len(argv) < 3 or argv[0] not in ("cases", "survey", "moves"):
        raise SystemExit(__doc__)
    command, setup = argv[0], Setup(argv[1])
    if command == "cases":
        cases(setup, argv[2:])
    elif command == "moves":
        moves(setup, argv[2:])
    else:
        survey(setup, Corner(float(argv[2]), float(argv[3])), float(argv[4]), argv[5:])


if __name__ == "__main__":
    main(sys.argv[1:])
