import argparse
import copy
import json
import math
import os
import re
import shlex
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import date
from decimal import Decimal
from pathlib import Path

import yaml

from .cells import retarget
from .config import ConfigError, default_cell_file, read_config, timing_items
from .kit import Kit, KitError
from .leakage import model_lines
from .pending import PendingError, read_pending
from .spice import RunError, Runner, children_cpu_s
from .timing import GATE_FLOOR, GATE_RELATIVE, Point, Table, Thresholds, TimingError, all_arcs, run_arc

START_POINTS = 8
MOST_POINTS = 20             # an axis stops growing here
SMALLEST_TRANSITION = 5e-12  # s
SMALLEST_LOAD = 0.5e-15      # F
THIRD_RELATIVE = GATE_RELATIVE / 2
THIRD_FLOOR = GATE_FLOOR / 2  # s
INDEX_DIGITS = 4             # significant digits of a committed index value
POINT_DIGITS = 6             # the decks print points with six significant digits
POINTS_PER_RUN = 32          # one ngspice process runs at most this many points of one arc

# the search for the largest load
LOAD_TOLERANCE = 0.02        # share of default_max_transition
# The load doubles until the output transition passes the limit. A larger step can overshoot to
# transitions that end after the timing deck's coarse window, and that run then fails.
LOAD_GROWTH = 2
GROWTH_STEPS = 16
SEARCH_STEPS = 10

AXES = ("transition", "load")


class RefineError(Exception):
    pass


# COMMAND LINE

def read_cells(path):
    try:
        return read_config(path)
    except ConfigError as error:
        raise RefineError(str(error)) from None


def parse_timing(items, flavours):
    """{flavour: {base cell: [Corner, ...]}} from FLAVOUR:TEMP:VDD[:CELL,...] items, cells in the cell file's order."""
    try:
        items = timing_items(flavours, items)
    except ConfigError as error:
        raise RefineError(str(error)) from None
    chosen = {}
    for name, corner, bases in items:
        for base in bases:
            chosen.setdefault(name, {}).setdefault(base, []).append(corner)
    return {name: {b: chosen[name][b] for b in flavours[name]["cells"] if b in chosen[name]} for name in chosen}


# AXES

def round_to(value, digits):
    return float(f"{value:.{digits - 1}e}")


def rising(axis):
    return all(b > a for a, b in zip(axis, axis[1:]))


def geometric(first, last, count=START_POINTS):
    """count points from first to last with a fixed ratio, each to INDEX_DIGITS significant digits."""
    ratio = (last / first) ** (1 / (count - 1))
    axis = [round_to(first * ratio ** k, INDEX_DIGITS) for k in range(count - 1)] + [round_to(last, INDEX_DIGITS)]
    if not rising(axis):
        raise RefineError(f"the starting axis {axis} is not rising once rounded")
    return axis


@dataclass(frozen=True)
class ThirdPoint:
    axis: str                    # the axis that the point is moved along
    interval: int                # the interval of that axis that it lies in
    transition: float            # header time unit
    load: float                  # header capacitance unit


def third_points(index_1, index_2):
    """The one-third and two-thirds point of every interval, along the transitions at every load of the
    grid and along the loads at every transition of the grid, so that a miss names its axis."""
    points = []
    for i, (low, high) in enumerate(zip(index_1, index_1[1:])):
        for share in (1 / 3, 2 / 3):
            transition = round_to(low + share * (high - low), POINT_DIGITS)
            points += [ThirdPoint("transition", i, transition, load) for load in index_2]
    for j, (low, high) in enumerate(zip(index_2, index_2[1:])):
        for share in (1 / 3, 2 / 3):
            load = round_to(low + share * (high - low), POINT_DIGITS)
            points += [ThirdPoint("load", j, transition, load) for transition in index_1]
    return points


def over_bound(value, direct):
    """The error of a table value over its bound, 2.5% or 1 ps of the direct figure, whichever is larger."""
    return abs(value - direct) / max(THIRD_RELATIVE * abs(direct), THIRD_FLOOR)


@dataclass
class ThirdError:
    ratio: float                 # error over its bound
    point: ThirdPoint
    kind: str
    source: str                  # corner and arc
    table: float                 # s
    direct: float                # s

    @property
    def misses(self):
        return self.ratio > 1.0

    def describe(self):
        return (f"{self.kind} {self.source} at {self.point.transition:.4g} ns and {self.point.load:.4g} pF "
                f"({self.point.axis} axis): {self.table * 1e12:.4g} ps in the table against "
                f"{self.direct * 1e12:.4g} ps run directly")


def table_errors(table, points, direct, kind, source):
    """One ThirdError a point, where direct(point) is the figure run at it."""
    errors = []
    for point in points:
        value, measured = table.at(point.transition, point.load), direct(point)
        errors.append(ThirdError(over_bound(value, measured), point, kind, source, value, measured))
    return errors


@dataclass
class Growth:
    index_1: list
    index_2: list
    full: list = field(default_factory=list)      # axes whose misses remain with MOST_POINTS points
    narrow: list = field(default_factory=list)    # (axis, interval) too narrow to split at INDEX_DIGITS
    added: list = field(default_factory=list)     # (axis, value)

    @property
    def grew(self):
        return bool(self.added)


def grow_axes(index_1, index_2, errors, most=MOST_POINTS):
    """Adds a point at the worst third point of every interval that misses, worst interval first,
    until its axis holds `most` points. The worst third point is where the table bends most."""
    growth = Growth(list(index_1), list(index_2))
    for axis_name, axis in zip(AXES, (growth.index_1, growth.index_2)):
        worst = {}
        for error in errors:
            if error.misses and error.point.axis == axis_name:
                if error.point.interval not in worst or error.ratio > worst[error.point.interval].ratio:
                    worst[error.point.interval] = error
        added = []
        for interval in sorted(worst, key=lambda i: (-worst[i].ratio, i)):
            low, high = axis[interval], axis[interval + 1]
            place = worst[interval].point.transition if axis_name == "transition" else worst[interval].point.load
            value = round_to(place, INDEX_DIGITS)
            if not low < value < high:
                growth.narrow.append((axis_name, interval))
                continue
            if len(axis) + len(added) >= most:
                growth.full.append(axis_name)
                break
            added.append(value)
        growth.added += [(axis_name, value) for value in added]
        axis.extend(added)
        axis.sort()
    return growth


def find_load(largest_transition, target, smallest, tolerance=LOAD_TOLERANCE, growth=LOAD_GROWTH,
              growth_steps=GROWTH_STEPS, steps=SEARCH_STEPS, digits=INDEX_DIGITS):
    """The load at which largest_transition, rising with load, is within tolerance of target: the load
    grows by `growth` until the transition passes target, then the bracket is halved in log(load)."""

    def near(value):
        return abs(value / target - 1) <= tolerance

    low = round_to(smallest, digits)
    value = largest_transition(low)
    if near(value):
        return low, value
    if value > target:
        raise RefineError(f"the output transition is {value:.4g} at the smallest load {low:.4g}, "
                          f"already over {target:.4g}")
    high = None
    for _ in range(growth_steps):
        trial = round_to(low * growth, digits)
        value = largest_transition(trial)
        if near(value):
            return trial, value
        if value > target:
            high = trial
            break
        low = trial
    if high is None:
        raise RefineError(f"the output transition is still under {target:.4g} at {low:.4g} after "
                          f"{growth_steps} steps of {growth} times the load")
    for _ in range(steps):
        trial = round_to(math.sqrt(low * high), digits)
        if not low < trial < high:
            break
        value = largest_transition(trial)
        if near(value):
            return trial, value
        if value > target:
            high = trial
        else:
            low = trial
    raise RefineError(f"no load between {low:.4g} and {high:.4g} gives an output transition within "
                      f"{tolerance:.0%} of {target:.4g} after {steps} halvings")


# RUNS

@dataclass
class Refined:
    flavour: str
    base: str
    name: str
    index_1: list                # header time unit
    index_2: list                # header capacitance unit
    worst: ThirdError
    full: list                   # axes that reached MOST_POINTS
    narrow: list
    slowest: str                 # the corner that set the largest load
    largest_transition: float    # header time unit, at the largest load
    rounds: int
    misses: list = field(default_factory=list)    # third points of the last round over their bound


def worst_error(errors):
    return max(errors, key=lambda e: e.ratio)


class Engine:
    """Runs points of arcs on a pool, remembering every figure so that each point runs once."""

    def __init__(self, runner, pool, thresholds, models, model_files, header, report=print):
        self.runner, self.pool = runner, pool
        self.thresholds, self.models, self.model_files = thresholds, models, model_files
        self.time_scale = header["time_scale"]
        self.capacitance_scale = header["capacitance_scale"]
        self.report = report
        self.figures = {}
        self.lock = threading.Lock()
        self.runs = 0
        self.points = 0

    @staticmethod
    def place(arc, point):
        """An arc whose table has no load axis is run once at each transition."""
        return (point[0], None) if arc.one_dimensional else point

    def measure(self, cell, sources, points):
        """Runs every point not yet run at each (corner, arc) of sources; points are in header units."""
        tasks = []
        for corner, arc in sources:
            placed = [self.place(arc, p) for p in points]
            new = list(dict.fromkeys(p for p in placed
                                     if (cell.flavour, cell.name, corner, arc, p) not in self.figures))
            tasks += [(corner, arc, new[k:k + POINTS_PER_RUN]) for k in range(0, len(new), POINTS_PER_RUN)]

        def work(task):
            corner, arc, chunk = task
            spice_points = [Point(t * self.time_scale, None if c is None else c * self.capacitance_scale)
                            for t, c in chunk]
            measured, result = run_arc(self.runner, cell, arc, corner, self.thresholds, spice_points, self.models,
                                       self.model_files)
            with self.lock:
                for point, figures in zip(chunk, measured):
                    self.figures[(cell.flavour, cell.name, corner, arc, point)] = figures
                self.runs += 1
                self.points += len(chunk)
                self.report(f"runs done {self.runs}: {cell.flavour} {corner.name} {cell.name} {arc.label}, "
                            f"{len(chunk)} points{' (cached)' if result.cached else ''}")
                for line in result.stalls:
                    self.report(f"stalled and run again at a finer step: {line}")

        for future in [self.pool.submit(work, task) for task in tasks]:
            future.result()

    def figure(self, cell, corner, arc, transition, load):
        return self.figures[(cell.flavour, cell.name, corner, arc, self.place(arc, (transition, load)))]


def largest_load(engine, header, cell, load_sources):
    """(load, output transition, corner name): the load at which the slowest output transition of
    load_sources at the largest input transition reaches default_max_transition, in header units."""
    time_scale = header["time_scale"]
    limit = header["default_max_transition"]
    largest_input = round_to(limit, INDEX_DIGITS)
    slowest = {}

    def largest_transition(load):
        engine.measure(cell, load_sources, [(largest_input, load)])
        found = []
        for corner, arc in load_sources:
            figures = engine.figure(cell, corner, arc, largest_input, load)
            found.append((max(figures.rise_transition, figures.fall_transition) / time_scale, corner.name))
        value, corner_name = max(found)
        slowest[load] = corner_name
        return value

    load, reached = find_load(largest_transition, limit, SMALLEST_LOAD / header["capacitance_scale"])
    return load, reached, slowest[load]


def third_round(engine, cell, sources, index_1, index_2):
    """Runs the grid and its third points at every (corner, arc) of sources, and gives the error of
    every table kind at every third point that its table is judged at."""
    thirds = third_points(index_1, index_2)
    grid = [(t, c) for t in index_1 for c in index_2]
    engine.measure(cell, sources, grid + [(p.transition, p.load) for p in thirds])
    errors = []
    for corner, arc in sources:
        for kind in arc.kinds:
            if arc.one_dimensional:
                table = Table(index_1, None, [[engine.figure(cell, corner, arc, t, None).get(kind)] for t in index_1])
                judged = [p for p in thirds if p.axis == "transition" and p.load == index_2[0]]
            else:
                table = Table(index_1, index_2, [[engine.figure(cell, corner, arc, t, c).get(kind) for c in index_2]
                                                 for t in index_1])
                judged = thirds
            errors += table_errors(
                table, judged,
                lambda point: engine.figure(cell, corner, arc, point.transition, point.load).get(kind),
                kind, f"{corner.name} {arc.label}")
    return errors


@dataclass
class Grid:
    index_1: list
    index_2: list
    errors: list                 # of the last round, on these indices
    narrow: list
    rounds: int

    @property
    def misses(self):
        return [e for e in self.errors if e.misses]


def refine_grid(engine, cell, sources, index_1, index_2, label, most=MOST_POINTS):
    """Rounds of third points from the given indices until no axis grows."""
    rounds = 0
    while True:
        rounds += 1
        errors = third_round(engine, cell, sources, index_1, index_2)
        worst = worst_error(errors)
        missed = {axis: sorted({e.point.interval for e in errors if e.misses and e.point.axis == axis})
                  for axis in AXES}
        engine.report(f"{label} round {rounds}: {len(index_1)} x {len(index_2)}, worst third point "
                      f"{worst.ratio:.2f} of its bound, missed intervals: transition {missed['transition'] or 'none'}, "
                      f"load {missed['load'] or 'none'}")
        growth = grow_axes(index_1, index_2, errors, most)
        if not growth.grew:
            return Grid(index_1, index_2, errors, growth.narrow, rounds)
        index_1, index_2 = growth.index_1, growth.index_2


def refine_cell(engine, header, flavour_name, base, cell, corners):
    """Index vectors of one cell over every arc at every listed corner."""
    arcs = all_arcs(cell)
    if not arcs:
        raise RefineError(f"{flavour_name} {base} has no timing arc")
    sources = [(corner, arc) for corner in corners for arc in arcs]
    # the largest load follows the arcs whose output transition grows with it
    load_sources = [(corner, arc) for corner, arc in sources if arc.timing_type == "combinational"]

    load, reached, slowest = largest_load(engine, header, cell, load_sources)
    largest_input = round_to(header["default_max_transition"], INDEX_DIGITS)
    index_1 = geometric(SMALLEST_TRANSITION / header["time_scale"], largest_input)
    index_2 = geometric(SMALLEST_LOAD / header["capacitance_scale"], load)
    engine.report(f"{flavour_name} {base}: largest load {load:.4g} pF, where the output transition is "
                  f"{reached:.4g} ns at {slowest}")

    grid = refine_grid(engine, cell, sources, index_1, index_2, f"{flavour_name} {base}")
    full = [axis for axis, values in zip(AXES, (grid.index_1, grid.index_2)) if len(values) >= MOST_POINTS]
    return Refined(flavour_name, base, cell.name, grid.index_1, grid.index_2, worst_error(grid.errors), full,
                   grid.narrow, slowest, reached, grid.rounds, grid.misses)


# CELL FILE

def scalar(value):
    text = format(Decimal(repr(float(value))), "f")
    return text if "." in text else text + ".0"


def timing_entry(refined, run):
    index_1 = [round_to(v, INDEX_DIGITS) for v in refined.index_1]
    index_2 = [round_to(v, INDEX_DIGITS) for v in refined.index_2]
    if not (rising(index_1) and rising(index_2)):
        raise RefineError(f"{refined.flavour} {refined.base}: an index is not rising once rounded")
    return {"index_1": index_1, "index_2": index_2, "run": run}


def indentation(line):
    return len(line) - len(line.lstrip(" "))


def content(line):
    stripped = line.strip()
    return bool(stripped) and not stripped.startswith("#")


def block_end(lines, start):
    """The index after the last content line of the block whose key is at lines[start]."""
    end = start + 1
    for number in range(start + 1, len(lines)):
        if not content(lines[number]):
            continue
        if indentation(lines[number]) <= indentation(lines[start]):
            break
        end = number + 1
    return end


def find_key(lines, key, start, end, indent):
    pattern = re.compile(rf"^ {{{indent}}}{re.escape(key)}:\s*(#.*)?$")
    for number in range(start, end):
        if pattern.match(lines[number]):
            return number
    return None


def child_indent(lines, start, end):
    for number in range(start + 1, end):
        if content(lines[number]):
            return indentation(lines[number])
    return None


def timing_lines(entries, indent, step):
    lines = [" " * indent + "timing:"]
    for base, entry in entries.items():
        lines.append(" " * (indent + step) + f"{base}:")
        inner = " " * (indent + 2 * step)
        for key in ("index_1", "index_2"):
            lines.append(inner + f"{key}: [{', '.join(scalar(v) for v in entry[key])}]")
        lines.append(inner + f"run: {json.dumps(entry['run'])}")
        if entry.get("misses"):
            lines.append(inner + "misses:")
            lines += [inner + " " * step + f"- {json.dumps(line)}" for line in entry["misses"]]
    return lines


def with_timing(text, refined_entries):
    """The cell file's text with each flavour's timing mapping merged with refined_entries
    ({flavour: {base: entry}}); every other line is kept as it is."""
    before = yaml.safe_load(text)
    expected = copy.deepcopy(before)
    lines = text.splitlines()
    top = find_key(lines, "flavours", 0, len(lines), 0)
    if top is None:
        raise RefineError("the cell file has no block mapping 'flavours:' at the top level")
    for flavour_name, entries in refined_entries.items():
        end = block_end(lines, top)
        indent = child_indent(lines, top, end)
        start = find_key(lines, flavour_name, top + 1, end, indent) if indent is not None else None
        if start is None:
            raise RefineError(f"flavour {flavour_name} is not a block mapping under 'flavours:'")
        stop = block_end(lines, start)
        inner = child_indent(lines, start, stop)
        if inner is None or inner <= indent:
            raise RefineError(f"flavour {flavour_name} has no keys of its own in the cell file")
        flavour = expected["flavours"][flavour_name]
        merged = dict(flavour.get("timing") or {})
        merged.update(entries)
        order = [b for b in flavour["cells"] if b in merged] + sorted(b for b in merged if b not in flavour["cells"])
        merged = {b: merged[b] for b in order}
        flavour["timing"] = merged
        block = timing_lines(merged, inner, inner - indent)
        old = find_key(lines, "timing", start + 1, stop, inner)
        if old is None:
            lines[stop:stop] = block
        else:
            lines[old:block_end(lines, old)] = block
    written = "\n".join(lines) + "\n"
    if yaml.safe_load(written) != expected:
        raise RefineError("the cell file would not read back as the merged timing indices; it is left unchanged")
    return written


def write_timing(path, refined_entries):
    # cells/flavours.yaml is a link to the package's file, and a rename onto the link would replace it
    path = Path(path).resolve()
    text = with_timing(path.read_text(), refined_entries)
    temporary = path.with_name(path.name + ".new")
    temporary.write_text(text)
    os.replace(temporary, path)


# COMMAND

def read_request(cells, items, workers):
    """The cell file's path and contents, and the chosen cells ({flavour: {base: [Corner, ...]}})."""
    path = Path(cells) if cells else default_cell_file()
    config = read_cells(path)
    chosen = parse_timing(items, config["flavours"])
    if workers < 1:
        raise RefineError("-j needs one worker or more")
    return path, config, chosen


@dataclass
class Setup:
    kit: Kit
    header: dict
    thresholds: Thresholds
    flavours: dict               # the kit's device flavours by name
    cdl: dict
    models: list
    model_files: list


def read_kit(config, chosen):
    kit = Kit(config["kit"], library=config["library"])
    header = kit.header(config["header"])
    thresholds = Thresholds.from_header(header)
    discovered = kit.discover_flavours(report=lambda line: None)
    if "g5v0" in chosen:
        discovered["g5v0"] = kit.thick_oxide()
    bases = sorted({b for cells in chosen.values() for b in cells})
    cdl = kit.cdl_cells([kit.cell_name(b) for b in bases])
    params, _ = kit.section("tt")
    model_files = kit.subset_includes()
    return Setup(kit, header, thresholds, discovered, cdl, model_lines(params, model_files), model_files)


@dataclass
class Job:
    flavour: str
    base: str
    cell: object                 # the retargeted cell
    corners: list


def build_jobs(setup, chosen):
    kit, jobs = setup.kit, []
    for flavour_name, cells in chosen.items():
        if flavour_name not in setup.flavours:
            raise RefineError(f"flavour {flavour_name} is not offered by section tt of {kit.model_library}")
        for base, corners in cells.items():
            cell = retarget(kit, setup.cdl[kit.cell_name(base)], setup.flavours[flavour_name])
            jobs.append(Job(flavour_name, base, cell, corners))
    return jobs


@dataclass
class Outcome:
    job: Job
    refined: Refined = None
    error: Exception = None


def run_cells(jobs, setup, build, workers):
    """An Outcome for every job, and the engine that ran them."""
    lock = threading.Lock()

    def report(line):
        with lock:
            print(line, flush=True)

    # cells run side by side, and their ngspice processes share one pool of `workers`
    outcomes = []
    with Runner(Path(build), jobs=workers) as runner, ThreadPoolExecutor(max_workers=workers) as pool:
        engine = Engine(runner, pool, setup.thresholds, setup.models, setup.model_files, setup.header, report)
        with ThreadPoolExecutor(max_workers=len(jobs)) as cells_pool:
            futures = [cells_pool.submit(refine_cell, engine, setup.header, job.flavour, job.base, job.cell,
                                         job.corners) for job in jobs]
            for job, future in zip(jobs, futures):
                try:
                    outcomes.append(Outcome(job, future.result()))
                except (RefineError, RunError, TimingError, KitError) as error:
                    outcomes.append(Outcome(job, error=error))
    return outcomes, engine


@dataclass
class Judgement:
    entries: dict                # {flavour: {base: entry}} to write
    failed: int                  # cells that failed or still miss


def pending_row(flavour_name, base):
    return f"ill:refine:{flavour_name}/{base}"


def listed_cells(path):
    """The rows of a pending list that name a cell kept with its third-point misses."""
    try:
        rows = read_pending(path)
    except PendingError as error:
        raise RefineError(str(error)) from None
    return {key for key, _ in rows if key.startswith("ill:refine:")}


def miss_line(error):
    return f"{error.ratio:.2f} of its bound: {error.describe()}"


def judge(outcomes, run, report, listed=None):
    """The cell-file entries of the cells whose last round has no third point over its bound. A cell
    that failed or still misses is counted and named, with every third point that misses. Where listed
    (the rows of a pending list) names a cell that still misses, its indices are kept, with the misses
    written beside them."""
    judgement = Judgement({}, 0)
    for outcome in outcomes:
        label = f"{outcome.job.flavour} {outcome.job.base}"
        if outcome.error is not None:
            judgement.failed += 1
            report(f"FAILED {label}: {outcome.error}")
            continue
        refined = outcome.refined
        worst = refined.worst
        report(f"{label}: {len(refined.index_1)} transitions x {len(refined.index_2)} loads after "
               f"{refined.rounds} rounds, largest load {refined.index_2[-1]:.4g} pF at {refined.slowest}; "
               f"worst third point {worst.ratio:.2f} of its bound, {worst.describe()}; axes at {MOST_POINTS} "
               f"points: {', '.join(refined.full) or 'none'}")
        for axis, interval in refined.narrow:
            report(f"{label}: interval {interval} of the {axis} axis misses but is too narrow to split at "
                   f"{INDEX_DIGITS} digits")
        entry = timing_entry(refined, run)
        if refined.misses:
            for error in refined.misses:
                report(f"MISSED {label}: third point {error.ratio:.2f} of its bound, {error.describe()}")
            row = pending_row(outcome.job.flavour, outcome.job.base)
            if listed is None or row not in listed:
                judgement.failed += 1
                where = "" if listed is None else f", and the pending list has no row {row}"
                report(f"FAILED {label}: {len(refined.misses)} third points still miss{where}, so its indices are "
                       f"not written")
                continue
            entry["misses"] = [miss_line(error) for error in refined.misses]
            report(f"KEPT {label}: written with its {len(refined.misses)} misses beside its indices, listed as {row}")
        judgement.entries.setdefault(outcome.job.flavour, {})[outcome.job.base] = entry
    return judgement


def commit(path, outcomes, run, listed=None):
    """Writes the indices of the cells that passed, and gives the exit status."""

    def report(line):
        print(line, flush=True)

    judgement = judge(outcomes, run, report, listed)
    if judgement.entries:
        write_timing(path, judgement.entries)
        report(f"wrote the timing indices of {sum(len(e) for e in judgement.entries.values())} cells to {path}")
    return 1 if judgement.failed else 0


def summary(cells, wall, workers, runs, points, cpu):
    return (f"{cells} cells in {wall:.1f} s wall with {workers} workers, {runs} runs of {points} points, "
            f"{cpu:.1f} s ngspice CPU")


def refine(args, command):
    started, cpu_before = time.monotonic(), children_cpu_s()
    path, config, chosen = read_request(args.cells, args.timing, args.jobs)
    listed = listed_cells(args.listed) if args.listed else None
    setup = read_kit(config, chosen)
    jobs = build_jobs(setup, chosen)
    outcomes, engine = run_cells(jobs, setup, args.build, args.jobs)
    status = commit(path, outcomes, f"{command}, run on {date.today().isoformat()}", listed)
    print(summary(len(jobs), time.monotonic() - started, args.jobs, engine.runs, engine.points,
                  children_cpu_s() - cpu_before), flush=True)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m idle_leakage_lib.refine",
        description="Choose each cell's timing index vectors and commit them to the cell file.")
    parser.add_argument("--cells", help="cell file, written back with the indices (default: the package's own)")
    parser.add_argument("--timing", nargs="+", required=True, metavar="FLAVOUR:TEMP:VDD[:CELL,...]",
                        help="timed corners, each with all its flavour's cells or those listed by base name")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="ngspice workers")
    parser.add_argument("--build", default="build/refine", help="run folder")
    parser.add_argument("--listed", metavar="PENDING",
                        help="commit a cell whose third points still miss, with the misses beside its indices, "
                             "where this pending list has its row ill:refine:FLAVOUR/BASE")
    args = parser.parse_args(argv)
    command = shlex.join(sys.orig_argv if argv is None else ["python", "-m", "idle_leakage_lib.refine", *argv])
    try:
        return refine(args, command)
    except (KitError, RefineError, RunError, TimingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
