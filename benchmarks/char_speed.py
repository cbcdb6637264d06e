import argparse
import json
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import date
from functools import partial
from pathlib import Path

from idle_leakage_lib.cells import retarget
from idle_leakage_lib.spice import children_cpu_s
from idle_leakage_lib.kit import Kit, KitError
from idle_leakage_lib.leakage import GMIN_LADDER, Corner, cell_states, characterise, model_lines
from idle_leakage_lib.spice import ITERATION_LIMITS, Runner, RunError
from idle_leakage_lib.spice import counted_transient, time_point_limit
from idle_leakage_lib.config import ConfigError, read_config
from idle_leakage_lib.timed import committed_indices
from idle_leakage_lib.timing import (COARSE_SETTLE, COARSE_STEPS, KINDS, SETTLE_MARGIN, SETTLE_TRANSITIONS, START,
                                     STEP_FRACTION, Point, Thresholds, TimingError, all_arcs, arc_points,
                                     delay_and_slew, grid_points, read_points, run_arc, timing_arcs, timing_deck,
                                     window_counts)
from idle_leakage_lib.timing import number as deck_number

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "benchmark"
DEFAULT_REPORT = ROOT / "build" / "lib" / "report.json"
HEADER = "tt_025C_1v80"

MODEL_LOADS = 10             # runs of the model-only deck
REPEATS = 3                  # runs of each leakage and timing measurement
LEAKAGE_CASE = ("hvt", "nand3_1", Corner(25, 1.80))
TIMING_CASES = [("hvt", "inv_1", Corner(25, 1.80)), ("std", "xor2_1", Corner(25, 1.80)),
                ("hvt", "nor2_4", Corner(125, 1.95))]
TRANSITIONS = (5e-12, 0.1e-9, 1.5e-9)    # s
LOADS = (0.5e-15, 5e-15, 50e-15)         # F
CORES = 2                    # the CI machine
# A step tied to a 5 ps ramp is 0.17 ps, so that form takes far more time points than char's count allows.
TIED_LIMIT = 200000


class BenchmarkError(Exception):
    pass


def measured(jobs, calls):
    """Runs the calls on a pool of workers; returns their results, the ngspice CPU-s and the wall s.

    The CPU is that of the child processes reaped meanwhile, so nothing else may start
    processes while a measurement runs.
    """
    started, before = time.monotonic(), children_cpu_s()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda call: call(), calls))
    return results, children_cpu_s() - before, time.monotonic() - started


# MODEL LOAD

def model_load_deck(models):
    # ngspice fails a batch deck that runs no analysis, so one resistor is solved
    return "\n".join(["* idle-leakage-lib model load only, section tt subset", ITERATION_LIMITS, models,
                      "vhold hold 0 0", "rhold hold 0 1k", "", ".control", "op", "echo ngspice-done", ".endc",
                      ".end", ""])


def model_load(runner, jobs, models, model_files):
    deck = model_load_deck(models)
    calls = [partial(runner.run, f"model_load_{index}", deck, model_files) for index in range(MODEL_LOADS)]
    results, cpu, wall = measured(jobs, calls)
    for result in results:
        if result.failures:
            raise BenchmarkError(f"model load run {result.run_id} failed: {'; '.join(result.failures)}")
    return {"runs": MODEL_LOADS, "cpu_s": cpu, "wall_s": wall, "cpu_s_per_load": cpu / MODEL_LOADS,
            "files": [str(path) for path in model_files]}


# OPERATING POINT

def operating_point(runner, cell, corner, models, model_files, load_cpu):
    """One state at one gmin stage of the leakage deck, with the deck's model load taken off."""
    states = len(cell_states(cell))
    runs = points = 0
    cpu_total = wall_total = 0.0
    for _ in range(REPEATS):
        (figures,), cpu, wall = measured(1, [partial(characterise, runner, cell, corner, models, model_files)])
        failed = [f"{f.state.label}: {'; '.join(f.failures)}" for f in figures if f.failures]
        if failed:
            raise BenchmarkError(f"leakage of {cell.name} at {corner.name} failed: {failed[0]}")
        alone = sum(f.alone for f in figures)
        runs += 1 + alone
        points += (states + alone) * len(GMIN_LADDER)
        cpu_total += cpu
        wall_total += wall
    return {"cell": cell.name, "corner": corner.name, "states": states, "gmin_stages": len(GMIN_LADDER),
            "runs": runs, "operating_points": points, "cpu_s": cpu_total, "wall_s": wall_total,
            "cpu_s_per_deck": cpu_total / runs,
            "cpu_s_per_operating_point": (cpu_total - runs * load_cpu) / points}


# TRANSIENT POINT

def two_edge_deck(cell, arc, corner, thresholds, points, models):
    """The deck form that char used before every edge started from DC, kept here to price the change: one
    transient a pass with a rising and then a falling input edge, the second edge starting from the
    state that the first left, and the step 1/50 of the faster coarse output transition."""
    vdd, pin = corner.vdd, arc.pin.lower()
    first, second = ("rise", "fall") if arc.positive else ("fall", "rise")

    def measures(prefix):
        return (delay_and_slew(prefix, "1", arc, vdd, thresholds, True, first)
                + delay_and_slew(prefix, "2", arc, vdd, thresholds, False, second))

    lines, expected = [time_point_limit()], []
    for index, point in enumerate(points):
        k = f"k{index}_"
        ramp = thresholds.ramp(point.transition)
        coarse_end = START + ramp + COARSE_SETTLE
        coarse_step = max(ramp / 4, COARSE_SETTLE / COARSE_STEPS)
        lines += [f"alter cload = {deck_number(point.load)}",
                  f"alter @vin[pwl] = [ 0 0 {deck_number(START)} 0 {deck_number(START + ramp)} {vdd:g} "
                  f"{deck_number(coarse_end)} {vdd:g} {deck_number(coarse_end + ramp)} 0 ]"]
        lines += counted_transient(f"{k}coarse", deck_number(2 * coarse_step),
                                   deck_number(coarse_end + ramp + COARSE_SETTLE),
                                   deck_number(coarse_step), f"point {index}, coarse pass")
        lines += measures(f"{k}c")
        lines += [f"let {k}step = {k}ct1 * {deck_number(STEP_FRACTION)}",
                  f"if {k}ct2 < {k}ct1",
                  f"  let {k}step = {k}ct2 * {deck_number(STEP_FRACTION)}",
                  "end",
                  f"let {k}e1 = {deck_number(START + ramp)}",
                  f"let {k}e2 = {deck_number(START + ramp + SETTLE_MARGIN)} + {k}cd1 + "
                  f"{SETTLE_TRANSITIONS} * {k}ct1",
                  f"let {k}e3 = {k}e2 + {deck_number(ramp)}",
                  f"alter @vin[pwl] = [ 0 0 {deck_number(START)} 0 $&{k}e1 {vdd:g} $&{k}e2 {vdd:g} $&{k}e3 0 ]",
                  f"let {k}print = 2 * {k}step"]
        lines += counted_transient(f"{k}fine", f"$&{k}print", f"{k}e3 + {deck_number(SETTLE_MARGIN)} + {k}cd2 + "
                                   f"{SETTLE_TRANSITIONS} * {k}ct2", f"$&{k}step", f"point {index}")
        lines += measures(k)
        lines += [f"meas tran {k}tin trig v({pin}) val={deck_number(vdd * thresholds.slew_lower_rise)} rise=1 "
                  f"targ v({pin}) val={deck_number(vdd * thresholds.slew_upper_rise)} rise=1", "destroy all", ""]
        expected += [f"{k}d1", f"{k}t1", f"{k}d2", f"{k}t2", f"{k}tin"]
    return timing_deck(cell, arc, corner, len(points), models, lines), expected


def run_two_edge(runner, cell, arc, corner, thresholds, points, models, model_files):
    deck, expected = two_edge_deck(cell, arc, corner, thresholds, points, models)
    result = runner.run(f"two_edge_{cell.flavour}_{corner.name}_{cell.name}_{arc.label}", deck, model_files, expected)
    return read_points(arc, points, result, thresholds), result


def largest_difference(first, second):
    return max(abs(b.get(kind) - a.get(kind)) / abs(a.get(kind))
               for a, b in zip(first, second) for kind in KINDS)


def agreement(difference):
    return "same figures both ways" if difference == 0 else f"figures differ by up to {difference:.2g}"


def transient_point(runner, jobs, cell, corner, thresholds, models, model_files):
    """The same points of one arc: stepped in one process with each edge from DC and a coarse pass at every
    point (char's form before windows came from neighbours), the same in one process a point, the same with
    the step tied to the ramp as well, and stepped in one process with two edges a transient (the form
    before that)."""
    arc = timing_arcs(cell)[0]
    points = grid_points(TRANSITIONS, LOADS)
    forms = {"loop": partial(run_arc, runner, cell, arc, corner, thresholds, points, models, model_files,
                             neighbours=False),
             "tied": partial(run_arc, runner, cell, arc, corner, thresholds, points, models, model_files,
                             tie_to_ramp=True, limit=TIED_LIMIT, neighbours=False),
             "two_edge": partial(run_two_edge, runner, cell, arc, corner, thresholds, points, models, model_files)}
    cpu = dict.fromkeys(["process", *forms], 0.0)
    wall = dict.fromkeys(cpu, 0.0)
    difference = dict.fromkeys(cpu, 0.0)
    for _ in range(REPEATS):
        figures = {}
        for form, call in forms.items():
            ((figures[form], _),), spent, took = measured(1, [call])
            cpu[form] += spent
            wall[form] += took
        alone, spent, took = measured(jobs, [partial(run_arc, runner, cell, arc, corner, thresholds, [point],
                                                     models, model_files, neighbours=False) for point in points])
        cpu["process"] += spent
        wall["process"] += took
        figures["process"] = [found[0] for found, _ in alone]
        for form in ("process", "tied", "two_edge"):
            difference[form] = max(difference[form], largest_difference(figures["loop"], figures[form]))
    count = REPEATS * len(points)
    return {"cell": cell.name, "flavour": cell.flavour, "corner": corner.name, "arc": arc.label,
            "points": len(points), "repeats": REPEATS, "workers": jobs,
            "transitions_s": list(TRANSITIONS), "loads_f": list(LOADS),
            "loop_cpu_s_per_point": cpu["loop"] / count, "process_cpu_s_per_point": cpu["process"] / count,
            "tied_cpu_s_per_point": cpu["tied"] / count, "two_edge_cpu_s_per_point": cpu["two_edge"] / count,
            "ratio": cpu["process"] / cpu["loop"], "tied_over_loop": cpu["tied"] / cpu["loop"],
            "one_edge_over_two_edge": cpu["loop"] / cpu["two_edge"],
            "loop_wall_s": wall["loop"], "process_wall_s": wall["process"], "tied_wall_s": wall["tied"],
            "two_edge_wall_s": wall["two_edge"], "largest_relative_difference": difference["process"],
            "tied_largest_relative_difference": difference["tied"],
            "two_edge_largest_relative_difference": difference["two_edge"]}


# WINDOW FORMS
# Every point of one arc at its committed indices (grid and centres, as char runs them), in the coarse-pass
# form, where every point takes a coarse pass (char's form until 2026-12-21), and in char's form, where a point
# takes its window from its neighbours; one case per timing type and per flavour of the CI sample.
WINDOW_CASES = [("hvt", "inv_1", Corner(25, 1.80), "A_Y"), ("std", "xor2_1", Corner(25, 1.80), "A_X_B1"),
                ("hvt", "nor2_4", Corner(125, 1.95), "A_Y_B0"), ("g5v0", "nand3_1", Corner(25, 5.0), "A_Y_B1C1"),
                ("lvt", "ebufn_2", Corner(-40, 1.62), "en_TE_B_Z_A0"),
                ("lvt", "ebufn_2", Corner(-40, 1.62), "dis_TE_B_Z_A0")]
FORMS = {"coarse": False, "neighbours": True}
# the move that a change of the deck other than its window may make (issue "Timing at lower cost a table
# point", Other levers)
MOVE_RELATIVE, MOVE_FLOOR = 0.001, 0.1e-12


def largest_move(arc, points, first, second):
    """The largest move of any figure between two runs of the same points, over the larger of 0.1% of itself
    and 0.1 ps, with the figure, point and both values."""
    worst = None
    for point, a, b in zip(points, first, second):
        for kind in arc.kinds:
            over = abs(b.get(kind) - a.get(kind)) / max(MOVE_RELATIVE * abs(a.get(kind)), MOVE_FLOOR)
            if worst is None or over > worst["over_limit"]:
                worst = {"over_limit": over, "kind": kind, "transition_s": point.transition,
                         "load_f": point.load, "coarse_s": a.get(kind), "neighbours_s": b.get(kind)}
    return worst


def quarter_rule(runner, cell, arc, corner, thresholds, move, models, model_files):
    """The moved figure run alone with its largest step at a quarter of the step rule, set from that point's
    own measured output transitions, as the figure that both forms come near."""
    point = Point(move["transition_s"], move["load_f"])
    _, alone = run_arc(runner, cell, arc, corner, thresholds, [point], models, model_files, neighbours=False)
    spreads = [name[len("k0_c"):] for name in alone.measures if name.startswith("k0_c") and name[4] in "tm"]
    share = min(alone.measures[f"k0_{name}"] / alone.measures[f"k0_c{name}"] for name in spreads)
    (figures,), run = run_arc(runner, cell, arc, corner, thresholds, [point], models, model_files,
                              fraction=STEP_FRACTION * share / 4, limit=TIED_LIMIT, neighbours=False)
    if run.failures:
        raise BenchmarkError(f"the quarter-rule run {run.run_id} failed: {'; '.join(run.failures)}")
    return figures.get(move["kind"])


def window_forms(runner, jobs, cases, thresholds, models, model_files, header):
    """Both forms on the same arcs, each form's runs measured apart: CPU-s and time points a table point."""
    config = read_config()
    runs = []
    for flavour, cell, corner, label in cases:
        index_1, index_2 = committed_indices(config["flavours"], flavour, cell.base, header, "the cell file")
        (arc,) = [a for a in all_arcs(cell) if a.label == label]
        runs.append((flavour, cell, corner, arc, arc_points(arc, index_1, index_2)))
    forms = {}
    for form, neighbours in FORMS.items():
        calls = [partial(run_arc, runner, cell, arc, corner, thresholds, points, models, model_files,
                         neighbours=neighbours) for _, cell, corner, arc, points in runs]
        results, cpu, wall = measured(jobs, calls)
        points = sum(len(points) for *_, points in runs)
        counts = [window_counts(result.measures) for _, result in results]
        forms[form] = {"figures": [figures for figures, _ in results], "cpu_s": cpu, "wall_s": wall,
                       "points": points, "time_points": sum(c["time_points"] for c in counts),
                       "counts": counts, "stalls": [line for _, result in results for line in result.stalls]}
    arcs = []
    for index, (flavour, cell, corner, arc, points) in enumerate(runs):
        old, new = forms["coarse"], forms["neighbours"]
        move = largest_move(arc, points, old["figures"][index], new["figures"][index])
        move["quarter_rule_s"] = quarter_rule(runner, cell, arc, corner, thresholds, move, models, model_files)
        arcs.append({"flavour": flavour, "cell": cell.name, "corner": corner.name, "arc": arc.label,
                     "points": len(points),
                     "time_points": {form: forms[form]["counts"][index]["time_points"] for form in FORMS},
                     "neighbours_edges": new["counts"][index]["neighbours"],
                     "missed_edges": new["counts"][index]["missed"], "largest_move": move})
    summary = {form: {"cpu_s": forms[form]["cpu_s"], "wall_s": forms[form]["wall_s"],
                      "cpu_s_per_point": forms[form]["cpu_s"] / forms[form]["points"],
                      "time_points_per_point": forms[form]["time_points"] / forms[form]["points"],
                      "stalls": forms[form]["stalls"]} for form in FORMS}
    return {"workers": jobs, "points": forms["coarse"]["points"], "forms": summary, "arcs": arcs}


def window_lines(found):
    old, new = found["forms"]["coarse"], found["forms"]["neighbours"]
    lines = [f"window forms, {found['workers']} worker{'s' if found['workers'] > 1 else ''}, the same "
             f"{found['points']} points of {len(found['arcs'])} arcs at their committed indices:",
             f"  the coarse-pass form: {old['cpu_s_per_point']:.4f} CPU-s and "
             f"{old['time_points_per_point']:.0f} time points a table point",
             f"  windows from neighbours: {new['cpu_s_per_point']:.4f} CPU-s and {new['time_points_per_point']:.0f} "
             f"time points a table point, {new['cpu_s'] / old['cpu_s']:.2f} times the CPU"]
    for arc in found["arcs"]:
        move = arc["largest_move"]
        load = "no load" if move["load_f"] is None else f"{move['load_f'] * 1e15:.4g} fF"
        lines.append(f"  {arc['flavour']} {arc['cell']} {arc['corner']} {arc['arc']}: {arc['points']} points, "
                     f"time points {arc['time_points']['coarse']} and {arc['time_points']['neighbours']}, "
                     f"{arc['neighbours_edges']} edges from neighbours, {arc['missed_edges']} missed; largest move "
                     f"{move['kind']} at {move['transition_s'] * 1e12:.4g} ps and {load}, "
                     f"{move['coarse_s'] * 1e12:.4f} to {move['neighbours_s'] * 1e12:.4f} ps, {move['over_limit']:.2f} "
                     f"times 0.1% or 0.1 ps; {move['quarter_rule_s'] * 1e12:.4f} ps at a quarter of the step rule")
    for form, figures in found["forms"].items():
        lines += [f"  stalled in the {form} form: {line}" for line in figures["stalls"]]
    return lines


def measure_units(jobs):
    """Parts 1 to 3, printed as they finish."""
    try:
        kit = Kit("sky130A")
        flavours = kit.discover_flavours(report=lambda line: None)
        params, _ = kit.section("tt")
        model_files = kit.subset_includes()
        models = model_lines(params, model_files)
        thresholds = Thresholds.from_header(kit.header(HEADER))
        flavours["g5v0"] = kit.thick_oxide()
        bases = sorted({base for _, base, _ in [LEAKAGE_CASE] + TIMING_CASES}
                       | {base for _, base, _, _ in WINDOW_CASES})
        cdl = kit.cdl_cells([kit.cell_name(base) for base in bases])

        def cell(flavour, base):
            return retarget(kit, cdl[kit.cell_name(base)], flavours[flavour])

        results = {}
        with Runner(BUILD, jobs=jobs, use_cache=False) as runner:
            results["ngspice"] = runner.version
            load = model_load(runner, jobs, models, model_files)
            results["model_load"] = load
            print(f"model load: {load['cpu_s_per_load']:.3f} CPU-s a run ({MODEL_LOADS} runs of the section tt "
                  f"subset, {len(model_files)} files)", flush=True)

            flavour, base, corner = LEAKAGE_CASE
            point = operating_point(runner, cell(flavour, base), corner, models, model_files,
                                    load["cpu_s_per_load"])
            results["operating_point"] = point
            print(f"operating point: {point['cpu_s_per_operating_point'] * 1e3:.1f} CPU-ms "
                  f"({flavour} {base} {corner.name}, {point['cpu_s_per_deck']:.3f} CPU-s a deck of "
                  f"{point['states']} states x {point['gmin_stages']} gmin stages, less the model load)",
                  flush=True)

            results["transient"] = []
            print(f"transient point, {jobs} worker{'s' if jobs > 1 else ''}, {len(TRANSITIONS)} transitions x "
                  f"{len(LOADS)} loads, {REPEATS} runs each way:", flush=True)
            for flavour, base, corner in TIMING_CASES:
                cost = transient_point(runner, jobs, cell(flavour, base), corner, thresholds, models, model_files)
                results["transient"].append(cost)
                print(f"  {flavour} {base} {corner.name} {cost['arc']}: each edge from DC "
                      f"{cost['loop_cpu_s_per_point']:.3f}, two edges a transient "
                      f"{cost['two_edge_cpu_s_per_point']:.3f} CPU-s a point, ratio "
                      f"{cost['one_edge_over_two_edge']:.2f} (tables differ by up to "
                      f"{cost['two_edge_largest_relative_difference']:.2%}); step tied to the ramp as well "
                      f"{cost['tied_cpu_s_per_point']:.3f}, ratio {cost['tied_over_loop']:.2f} (tables differ by "
                      f"up to {cost['tied_largest_relative_difference']:.3%}); one process a point "
                      f"{cost['process_cpu_s_per_point']:.3f} CPU-s a point, ratio {cost['ratio']:.2f} "
                      f"({agreement(cost['largest_relative_difference'])})", flush=True)
            cases = [(flavour, cell(flavour, base), corner, label) for flavour, base, corner, label in WINDOW_CASES]
            found = window_forms(runner, jobs, cases, thresholds, models, model_files, kit.header(HEADER))
            results["window_forms"] = found
            for line in window_lines(found):
                print(line, flush=True)
    except (KitError, RunError, TimingError, ConfigError) as error:
        raise BenchmarkError(str(error)) from error
    return results


# CI TIMING TOTAL

@dataclass
class CiTiming:
    path: str
    workers: int
    wall_s: float                # the whole char run
    cpu_s: float
    timing_wall_s: float
    timing_cpu_s: float
    points: int
    cells: int
    arcs: int
    libraries: int = None

    @property
    def cpu_s_per_point(self):
        return self.timing_cpu_s / self.points

    @property
    def timing_on_cores_s(self):
        return self.timing_cpu_s / CORES

    @property
    def rest_cpu_s(self):
        return self.cpu_s - self.timing_cpu_s


def number(table, key, where, whole=False):
    value = table.get(key)
    kinds = (int,) if whole else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds) or value < 0:
        wanted = "a whole number" if whole else "a number"
        raise BenchmarkError(f"{where} {key} is {value!r}, not {wanted} of zero or more")
    return value


def read_report(path):
    """The timing cost of a char run from its report.json."""
    path = Path(path)
    if not path.is_file():
        raise BenchmarkError(f"no char report at {path}; make sample writes one")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise BenchmarkError(f"{path} is not a JSON report: {error}") from None
    if not isinstance(data, dict):
        raise BenchmarkError(f"{path} holds no report, only {type(data).__name__}")
    cost = data.get("timing_cost")
    if cost is None:
        raise BenchmarkError(f"{path} has no timing_cost; it comes from a char run that stopped before timing "
                             f"or from before timing costs were recorded")
    if not isinstance(cost, dict):
        raise BenchmarkError(f"{path} timing_cost is {cost!r}, not a table")
    timing = data.get("timing")
    if not isinstance(timing, list) or not all(isinstance(entry, dict) for entry in timing):
        raise BenchmarkError(f"{path} has no list of timed cells under timing")

    report = CiTiming(
        path=str(path), workers=number(data, "workers", path, whole=True), wall_s=number(data, "wall_s", path),
        cpu_s=number(data, "ngspice_cpu_s", path), timing_wall_s=number(cost, "wall_s", f"{path} timing_cost"),
        timing_cpu_s=number(cost, "ngspice_cpu_s", f"{path} timing_cost"),
        points=number(cost, "points", f"{path} timing_cost", whole=True), cells=len(timing),
        arcs=sum(number(entry, "arcs", f"{path} timing entry", whole=True) for entry in timing),
        libraries=len(data["written"]) if isinstance(data.get("written"), list) else None)
    if report.points == 0:
        raise BenchmarkError(f"{path} timing_cost holds no timed point")
    # a rerun of make sample takes every deck from the cache and reports no CPU
    if report.timing_cpu_s == 0:
        raise BenchmarkError(f"{path} gives 0 CPU-s for {report.points} timed points, so its decks came from "
                             f"the cache; run char again with --no-cache")
    if report.timing_cpu_s > report.cpu_s:
        raise BenchmarkError(f"{path} gives more timing CPU ({report.timing_cpu_s:g} s) than CPU in all "
                             f"({report.cpu_s:g} s)")
    return report


def report_lines(report):
    return [f"CI timing ({report.path}): {report.timing_cpu_s:.1f} CPU-s over {report.points} points, "
            f"{report.cpu_s_per_point:.3f} CPU-s a point, {report.workers} workers "
            f"({report.timing_wall_s:.1f} s wall), about {report.timing_on_cores_s / 60:.1f} min on {CORES} cores"]


def minutes(seconds):
    return f"{seconds / 60:.1f} min"


def budget_table(report, command, day):
    libraries = f"{report.libraries} libraries" if report.libraries is not None else ""
    return [f"Measured on {day} with `{command}`, from the report of `make sample` "
            f"({report.workers} workers, {report.wall_s:.0f} s wall).",
            "",
            f"| CI part | Count | CPU | Estimate on {CORES} cores |",
            "|---|---|---|---|",
            f"| timing in `make sample` | {report.points} points, {report.arcs} arcs of {report.cells} cells | "
            f"{report.timing_cpu_s:.0f} s | {minutes(report.timing_on_cores_s)} |",
            f"| leakage, pin capacitance, size checks and playback in `make sample` | {libraries} | "
            f"{report.rest_cpu_s:.0f} s | {minutes(report.rest_cpu_s / CORES)} |",
            f"| `make sample` in all | | {report.cpu_s:.0f} s | {minutes(report.cpu_s / CORES)} |"]


# COMMAND

def shown(path):
    path = Path(path)
    return path.relative_to(Path.cwd()) if path.is_relative_to(Path.cwd()) else path


def command_line(argv):
    return shlex.join([str(shown(sys.executable))] + list(argv))


def main(argv=None):
    parser = argparse.ArgumentParser(description="ngspice CPU a model load, operating point and transient point, "
                                                 "and the timing cost of a char report")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="workers for the runs that can share a pool")
    parser.add_argument("--report", help=f"char report.json (default {DEFAULT_REPORT.relative_to(ROOT)})")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if args.jobs < 1:
        parser.error("-j needs one worker or more")
    command = command_line([sys.argv[0]] + (sys.argv[1:] if argv is None else list(argv)))
    day = date.today().isoformat()
    started = time.monotonic()

    results = {"command": command, "date": day, "workers": args.jobs}
    status, message = 0, None
    try:
        results.update(measure_units(args.jobs))
        report = read_report(args.report or shown(DEFAULT_REPORT))
    except BenchmarkError as error:
        status, message = 1, str(error)
    else:
        results["ci_timing"] = {"report": report.path, "workers": report.workers, "points": report.points,
                                "cells": report.cells, "arcs": report.arcs, "cpu_s": report.timing_cpu_s,
                                "cpu_s_per_point": report.cpu_s_per_point,
                                f"estimate_{CORES}_cores_s": report.timing_on_cores_s}
        for line in report_lines(report):
            print(line)
        print()
        for line in budget_table(report, command, day):
            print(line)
    results["wall_s"] = round(time.monotonic() - started, 1)
    if message:
        results["error"] = message

    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "char_speed.json").write_text(json.dumps(results, indent=1) + "\n")
    print(f"\nbenchmark wall time {results['wall_s']:.1f} s; figures in {shown(BUILD / 'char_speed.json')}")
    if message:
        print(f"char_speed: {message}", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
