import csv
import json
import math
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .capacitance import (CapacitanceError, capacitance_comment, capacitance_report, pin_capacitances,
                          written_capacitances)
from .cells import device_sizes, retarget
from .compare import KIT_MEDIAN_BOUND, CompareError, kit_gate, kit_leakage
from .config import DEFAULT_TEMPS, ConfigError, corners_for, default_cell_file, listed_corners, read_config
from .kit import Kit, pg_pins, read_kit_cells
from .grid import MOST_SUPPLIES, MOST_TEMPS, Probe, lines_to_add, predicted_along, probe_line, refinement_points
from .leakage import (CURRENT_FLOOR, GMIN_LADDER, Corner, characterise, check_size, current_noise, model_lines,
                      written_states)
from .liberty import CellView, LibertyError, check_mappable, write_library, write_reference_library
from .library import REFERENCE_MARK
from .playback import BOUND_FLOOR, BOUND_RELATIVE, bound, play_cell, read_written, worst
from .spice import TIME_POINT_LIMIT, Runner, children_cpu_s
from .timed import committed_indices, judge_cell, max_capacitance, pull_comment, run_job, timing_jobs, timing_view
from .timing import Thresholds

PINS = ["VPWR", "VPB", "VGND", "VNB"]


class Log:
    """The run's printed lines, its failures and the outcomes it lists by name."""

    def __init__(self):
        self.messages, self.failed, self.listed = [], [], []

    def __call__(self, line):
        print(line, flush=True)
        self.messages.append(line)

    def fail(self, flavour_name, corner, cell, reasons):
        self.failed.append((flavour_name, corner, cell, reasons))


@dataclass
class Simulator:
    """What every step that runs ngspice needs."""
    runner: Runner
    models: str
    model_files: list
    jobs: int

    def map(self, work, items, done_line):
        """work(item) for every item on the workers, in order; prints a count as each ends."""
        done, lock = [0], threading.Lock()

        def counted(item):
            value = work(item)
            with lock:
                done[0] += 1
                print(done_line(item, done[0], len(items)), flush=True)
            return value

        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(counted, items))


@dataclass
class Plan:
    """The cells of each flavour and the corners of one run."""
    header: dict
    thresholds: Thresholds
    areas: dict
    kit_groups: dict             # kit cell name -> its group in the kit's Liberty
    discovered: dict             # flavour -> its devices
    cells: dict                  # flavour -> [Cell]
    kit_devices: dict            # flavour -> True where every cell keeps the kit's name
    kit_corners: list            # names of the corners the kit ships a tt Liberty for
    tasks: list                  # (flavour, Corner, Cell)
    timed: dict                  # (flavour, Corner) -> base cells timed there: every cell of every library

    @property
    def libraries(self):
        return sorted({(f, c) for f, c, _ in self.tasks}, key=lambda fc: (fc[0], fc[1].name))


def library_name(flavour_name, corner):
    return f"{flavour_name}_{corner.name}"


# FLAVOURS AND CELLS

def plan_run(args, config, kit, log):
    if args.corners and (args.temps or args.vdd):
        raise ConfigError("give either --corners or --temps and --vdd, not both")
    listed = listed_corners(config["flavours"], args.corners) if args.corners else None
    flavours = {name: flavour for name, flavour in config["flavours"].items() if listed is None or name in listed}
    discovered, cells = flavour_cells(kit, flavours, log)
    header = kit.header(config["header"])
    names = [kit.cell_name(b) for b in sorted({b for f in flavours.values() for b in f["cells"]})]
    temps = args.temps or DEFAULT_TEMPS
    tasks = []
    for flavour_name, flavour in flavours.items():
        corners = corners_for(flavour, temps, args.vdd, listed and listed[flavour_name])
        if not corners:
            supplies = [float(v) for v in flavour["supplies"]]
            log(f"flavour {flavour_name} not characterised: no supply of --vdd lies inside its grid, "
                f"{min(supplies):g} to {max(supplies):g} V")
        tasks += [(flavour_name, corner, cell) for corner in corners for cell in cells[flavour_name]]
    if not tasks:
        raise ConfigError("no flavour has a supply inside the requested --vdd")
    return Plan(header=header, thresholds=Thresholds.from_header(header), areas=kit.areas(),
                kit_groups=read_kit_cells(kit.liberty_path(config["header"]), names), discovered=discovered,
                cells=cells,
                kit_devices={name: all(c.name == kit.cell_name(c.base) for c in group) for name, group in cells.items()},
                kit_corners=list(config["kit_corners"]),
                tasks=tasks,
                timed={} if args.no_libraries else {(f, c): {cell.base for cell in cells[f]} for f, c, _ in tasks})


def flavour_cells(kit, flavours, log):
    """The devices of each flavour found in the kit's model library, and its cells retargeted onto them."""
    discovered = kit.discover_flavours(report=log)
    if "g5v0" in flavours:
        discovered["g5v0"] = kit.thick_oxide()
    names = [kit.cell_name(b) for b in sorted({b for f in flavours.values() for b in f["cells"]})]
    cdl = kit.cdl_cells(names)
    cells = {}
    for flavour_name, flavour in flavours.items():
        if flavour_name not in discovered:
            raise ConfigError(f"flavour {flavour_name} is not offered by section tt of {kit.model_library}")
        cells[flavour_name] = [retarget(kit, cdl[kit.cell_name(b)], discovered[flavour_name]) for b in flavour["cells"]]
    return discovered, cells


def write_netlists(cells, out, log):
    """The retargeted netlist of every cell, as signoff and playback read it."""
    netlists = {}
    for flavour_name, group in cells.items():
        folder = out / "netlists" / flavour_name
        folder.mkdir(parents=True, exist_ok=True)
        for cell in group:
            path = folder / f"{cell.name}.sp"
            path.write_text(cell.netlist_file())
            netlists[(flavour_name, cell.name)] = path
            for snap in cell.snaps:
                log(f"{flavour_name} {cell.name}: snapped {snap}")
    return netlists


def remove_libraries(out, libraries):
    """A library of this run's grid that an earlier run wrote must not outlive a failure here."""
    for flavour_name, corner in libraries:
        (out / f"{library_name(flavour_name, corner)}.lib").unlink(missing_ok=True)


# DEVICE SIZES

def check_sizes(sim, cells, log):
    """Every distinct device size at a one-device operating point; returns the sizes and whether all pass."""
    sizes = device_sizes([c for group in cells.values() for c in group])
    with ThreadPoolExecutor(max_workers=sim.jobs) as pool:
        checks = list(pool.map(lambda size: check_size(sim.runner, *size, sim.models, sim.model_files), sizes))
    bad = [(size, failures) for size, (failures, _) in zip(sizes, checks) if failures]
    for (model, w, l), failures in bad:
        log(f"size check failed: {model} W = {w} um L = {l} um: {'; '.join(failures)}")
    log(f"{len(sizes) - len(bad)} of {len(sizes)} device sizes pass a one-device operating point")
    return sizes, not bad


# LEAKAGE AND PIN CAPACITANCE

def measure(sim, tasks):
    """(leakage figures, pin capacitances, capacitance run) of every task."""

    def work(task):
        _, corner, cell = task
        figures = characterise(sim.runner, cell, corner, sim.models, sim.model_files)
        capacitance, run = pin_capacitances(sim.runner, cell, corner, sim.models, sim.model_files)
        return figures, capacitance, run

    return sim.map(work, tasks, lambda task, done, count: f"decks done {done} of {count}: {task[0]} "
                                                          f"{task[1].name} {task[2].name}")


def leakage_only(sim, tasks):
    """(leakage figures, None, None) of every task, in the form of measure's results, with no pin capacitance."""
    return [(figures, None, None) for figures in probe(sim, tasks, "leakage decks")]


def probe(sim, tasks, what="third points"):
    """Leakage figures alone, no pin capacitance, of every (flavour, Corner, Cell) task."""
    return sim.map(lambda task: characterise(sim.runner, task[2], task[1], sim.models, sim.model_files), tasks,
                   lambda task, done, count: f"{what} done {done} of {count}: {task[0]} {task[1].name} "
                                             f"{task[2].name}")


# GRID REFINEMENT

def grid_values(flavour_name, tasks, results):
    """{(temp, vdd, cell, when): W} of one flavour's grid corners, from states that passed."""
    values = {}
    for (name, corner, cell), (figures, _, _) in zip(tasks, results):
        if name != flavour_name or any(f.failures for f in figures):
            continue
        for when, power in written_states(figures).items():
            values[(corner.temp, corner.vdd, cell.name, when)] = power
    return values


def judge_points(points, cells, measured, grid, temps, vdds):
    """Each state at each third point against the grid's interpolant; cells with a failed state are left
    to the failure they raised."""
    probes = []
    for axis, interval, corner in points:
        for cell in cells:
            found = measured[(corner, cell.name)]
            if any(f.failures for f in found):
                continue
            for when, power in written_states(found).items():
                predicted = predicted_along(axis, grid, temps, vdds, corner.temp, corner.vdd, cell.name, when)
                probes.append(Probe(axis, interval, corner.temp, corner.vdd, cell.name, when, power, predicted,
                                    found[0].run_id))
    return probes


class FlavourGrid:
    """One flavour's grid while refinement runs: its lines, its third points run so far and its report."""

    def __init__(self, flavour_name, cells, corners, nominal=None):
        self.flavour, self.cells, self.corners, self.nominal = flavour_name, cells, set(corners), nominal
        self.temps = sorted({c.temp for c in corners})
        self.vdds = sorted({c.vdd for c in corners})
        self.measured, self.probes, self.done = {}, [], False
        self.entry = {"named_temps": list(self.temps), "named_supplies": list(self.vdds), "added": [], "rounds": 0,
                      "third_points_run": 0, "refused": [], "worst_third_point": None,
                      "third_points": "every" if nominal is None else f"at {nominal:g} V and at the coldest and "
                                                                          f"hottest temperature"}

    def probe_tasks(self):
        self.points = [(axis, interval, Corner(t, v))
                       for axis, interval, t, v in refinement_points(self.temps, self.vdds, self.nominal)]
        return [(self.flavour, corner, cell) for _, _, corner in self.points for cell in self.cells
                if (corner, cell.name) not in self.measured]

    def judge(self, tasks, results, log):
        """Judges every third point of the current grid, whose corners are tasks with their results; returns the
        grid corners to add."""
        self.entry["rounds"] += 1
        self.entry["third_points_run"] = len({corner for corner, _ in self.measured})
        self.probes = judge_points(self.points, self.cells, self.measured,
                                   grid_values(self.flavour, tasks, results), self.temps, self.vdds)
        new_temps, new_vdds, refused = lines_to_add(self.probes, self.temps, self.vdds)
        self.entry["refused"] = [probe_line(found) for found in refused]
        if not new_temps and not new_vdds:
            self.done = True
            return []
        for axis, values in (("temperature", new_temps), ("supply", new_vdds)):
            for value in values:
                reason = max((p for p in self.probes if p.axis == axis
                              and (p.temp if axis == "temperature" else p.vdd) == value), key=lambda p: p.share)
                log(f"grid {self.flavour}: added {value:g} {'C' if axis == 'temperature' else 'V'}: "
                    f"{probe_line(reason)}")
                self.entry["added"].append({"axis": axis, "value": value, "round": self.entry["rounds"],
                                            "reason": probe_line(reason)})
        self.temps, self.vdds = sorted(self.temps + new_temps), sorted(self.vdds + new_vdds)
        added = [Corner(t, v) for t in self.temps for v in self.vdds if Corner(t, v) not in self.corners]
        self.corners.update(added)
        return added

    def close(self, log):
        entry = self.entry
        entry.update(temps=self.temps, supplies=self.vdds)
        for line in entry["refused"]:
            log(f"grid {self.flavour}: an axis at its limit of {MOST_TEMPS} temperatures or {MOST_SUPPLIES} "
                f"supplies still misses: {line}")
        if self.probes:
            entry["worst_third_point"] = probe_line(max(self.probes, key=lambda p: p.share))
        log(f"grid {self.flavour}: temperatures {', '.join(f'{t:g}' for t in self.temps)} C, supplies "
            f"{', '.join(f'{v:g}' for v in self.vdds)} V after {entry['rounds']} rounds of third points"
            + (f"; worst: {entry['worst_third_point']}" if self.probes else ""))
        return entry


def refine_grid(sim, plan, results, log, nominal=None):
    """Adds temperatures and supplies to each flavour's grid where the interpolant misses a third point of
    an interval by more than half the bound, round by round, up to MOST_TEMPS and MOST_SUPPLIES. Each round
    judges every third point of the current grid, running those that no earlier round ran, and the
    flavours share each round's workers. nominal, where given, maps each flavour to its nominal supply
    and narrows the third points to CI's fixed subset. An added line is grid data for predict: its corners
    are measured for leakage alone and written into no library, so plan.tasks keeps the named corners.
    Returns the report, every probe figure and the leakage figures of the added corners."""
    grids = [FlavourGrid(name, plan.cells[name], [c for f, c, _ in plan.tasks if f == name],
                         None if nominal is None else nominal[name])
             for name in sorted({f for f, _, _ in plan.tasks})]
    grid_tasks, grid_results = list(plan.tasks), list(results)
    probe_figures, added_figures = [], []
    while not all(grid.done for grid in grids):
        active = [grid for grid in grids if not grid.done]
        tasks = [task for grid in active for task in grid.probe_tasks()]
        by_flavour = {grid.flavour: grid for grid in active}
        for (flavour_name, corner, cell), found in zip(tasks, probe(sim, tasks)):
            by_flavour[flavour_name].measured[(corner, cell.name)] = found
            probe_figures += found
        added = [(grid.flavour, corner, cell) for grid in active
                 for corner in grid.judge(grid_tasks, grid_results, log) for cell in grid.cells]
        found = leakage_only(sim, added)
        grid_tasks += added
        grid_results += found
        added_figures += [f for figures, _, _ in found for f in figures]
    return {grid.flavour: grid.close(log) for grid in grids}, probe_figures, added_figures


# LIBRARIES

def assemble(plan, kit, results, log):
    """The cells of each library of the grid, leaving out every cell with a failed state or run, and a
    report row of every pin capacitance figure."""
    libraries, rows = {key: [] for key in plan.libraries}, []
    for (flavour_name, corner, cell), (figures, capacitance, run) in zip(plan.tasks, results):
        failures = [f"{f.state.label}: {'; '.join(f.failures)}" for f in figures if f.failures]
        written = {}
        if capacitance is None:
            failures.append(f"pin capacitance run {run.run_id}: {'; '.join(run.failures)}")
        else:
            try:
                written = written_capacitances(cell, capacitance)
            except CapacitanceError as error:
                failures.append(f"pin capacitance run {run.run_id}: {error}")
        if failures:
            log.fail(flavour_name, corner, cell.name, failures)
            for line in failures:
                log(f"FAILED {flavour_name} {corner.name} {cell.name}: {line}")
            continue
        kit_name = kit.cell_name(cell.base)
        libraries[(flavour_name, corner)].append(CellView(
            name=cell.name, base=cell.base, inputs=cell.inputs, outputs=cell.outputs,
            functions={o: cell.function(o) for o in cell.outputs},
            three_states={o: cell.three_state(o) for o in cell.outputs},
            area=plan.areas[kit_name], pg_pins=pg_pins(plan.kit_groups[kit_name]),
            leakage=written_states(figures),
            capacitance={pin: (f.rise, f.fall) for pin, f in written.items()},
            notes=capacitance_comment(cell, capacitance)))
        rows += [{"flavour": flavour_name, "corner": corner.name, "cell": cell.name, **row}
                 for row in capacitance_report(cell, capacitance)]
    return libraries, rows


def library_comment(name, corner, views, header_file):
    timed = any(v.timing for v in views)
    return ([f"{name}: leakage, pin capacitance{' and NLDM timing' if timed else ''} from ngspice runs of "
             f"idle-leakage-lib char,",
             f"process tt, {corner.temp:g} C, {corner.vdd:g} V; header conventions read from {header_file}."
             + ("" if timed else " This corner is characterised for leakage only.")]
            + [note for view in views for note in view.notes] + pull_comment(views))


def written_values(libraries, written):
    """(flavour, corner name, cell, when) -> the value each written library holds, W."""
    values = {}
    for (flavour_name, corner), views in libraries.items():
        if library_name(flavour_name, corner) not in written:
            continue
        for view in views:
            for when, power in view.leakage.items():
                values[(flavour_name, corner.name, view.name, when)] = power
    return values


def unmappable(views):
    """Why Yosys and ABC can't map onto these cells, or None where they can."""
    try:
        check_mappable(views)
    except LibertyError as error:
        return str(error).removeprefix("the library ")
    return None


def mappable(views):
    return unmappable(views) is None


# KIT MEDIAN

def gate_against_kit(libraries, kit, kit_devices, kit_corners, log):
    """Leaves out each cell of the kit-device flavour whose median per-state error against the kit's shipped
    Liberty of the same corner misses the bound; other flavours and corners pass untouched. Returns the gates,
    the libraries that the gate itself leaves unmappable, which are listed and not written, and every cell of
    each judged library before the gate, which goes into its timing-only reference library."""
    gates, unwritten, references = {}, set(), {}
    for (flavour_name, corner), views in libraries.items():
        if not (kit_devices[flavour_name] and corner.kit_name in kit_corners and views):
            continue
        name = library_name(flavour_name, corner)
        path = kit.liberty_path(corner.kit_name)
        if not path.is_file():
            raise CompareError(f"the kit's Liberty of {corner.kit_name}, {path}, is missing, so the kit median "
                               f"can't judge {name}")
        gate = kit_gate([(v.name, v.inputs, v.leakage) for v in views], kit_leakage(path, [v.name for v in views]))
        gates[(flavour_name, corner)] = gate
        references[(flavour_name, corner)] = list(views)
        for cell in gate.left_out:
            log(f"KIT MEDIAN {name} {cell}: median per-state error {gate.medians[cell]:.1%} against {path.name}, "
                f"over {KIT_MEDIAN_BOUND:.0%}; left out of the product library")
        kept = [v for v in views if v.name in gate.kept]
        libraries[(flavour_name, corner)] = kept
        # each kept cell's median is within the bound, so the median over their states is too
        after = gate.library_median
        log(f"kit median {name}: {gate.median_before:.1%} over all {len(views)} cells, "
            + (f"{after:.1%} over the {len(gate.kept)} kept" if after is not None else "no cell kept"))
        reason = unmappable(kept)
        refused = gate.left_out and mappable(views) and reason
        if refused:
            log(f"not written: {name}: once the kit median left out {', '.join(gate.left_out)}, the library "
                f"{reason}")
            unwritten.add((flavour_name, corner))
        if gate.left_out:
            row, text = kit_median_row(flavour_name, corner, gate, views, bool(refused))
            log(f"kit median {name}: listed as {row}")
            log.listed.append((row, text))
    return gates, unwritten, references


def kit_median_row(flavour_name, corner, gate, views, unwritten):
    """The project's own row of what the kit median left out of one library, with each cell's median."""
    base = {v.name: v.base for v in views}
    medians = ", ".join(f"{base[name]} {gate.medians[name]:.1%}" for name in gate.left_out)
    kept = ", ".join(f"{base[name]} ({gate.medians[name]:.1%})" for name in gate.kept)
    text = (f"left out of the product library by the kit median (bound {KIT_MEDIAN_BOUND:.0%}): "
            + (f"every cell, {medians}" if not gate.kept else medians)
            + f"; {gate.median_before:.1%} over every state of the {len(views)} cells")
    if unwritten:
        text += f"; not written, as {kept} alone can't be mapped" if gate.kept else "; not written"
    return f"ill:kit-median:{flavour_name}/{corner.kit_name}", text


# TIMING

def time_libraries(sim, plan, libraries, references, unwritten, indices, log):
    """NLDM tables of every arc of the timed cells, at the committed indices; at a corner the kit median
    judged, of every cell before the gate. A group that misses the unseen-point gate is left out and named,
    and char fails. Returns the report, the cells with a miss by library, and the cost: the point count and
    the most time points that one transient took, with its run."""
    timed = {}
    for key, bases in plan.timed.items():
        if key not in references and (key in unwritten or not mappable(libraries.get(key, []))):
            log(f"timing skipped: {library_name(*key)} is not written")
            continue
        timed[key] = bases
    jobs = timing_jobs(timed, {**libraries, **references}, plan.cells, indices)
    states = sim.map(lambda job: run_job(sim.runner, job, plan.thresholds, sim.models, sim.model_files), jobs,
                     lambda job, done, count: f"timing done {done} of {count}: {job.flavour} {job.corner.name} "
                                              f"{job.cell.name} {job.arc.label}")
    by_cell = {}
    for job, state in zip(jobs, states):
        by_cell.setdefault((job.flavour, job.corner, job.view.name), (job.view, job.cell, []))[2].append(state)
    reports, missed = [], {}
    for (flavour_name, corner, name), (view, cell, cell_states) in by_cell.items():
        timing = judge_cell(flavour_name, corner, cell, cell_states)
        for line in timing.misses:
            log(f"UNSEEN POINT MISSED {flavour_name} {corner.name} {name} {line}; left out")
            log.fail(flavour_name, corner, name, ["unseen-point gate: " + line])
            missed.setdefault((flavour_name, corner), {}).setdefault(name, []).append(line)
        view.timing = [timing_view(g) for g in timing.kept]
        view.max_capacitance = max_capacitance(cell_states)
        reports.append(timing.report)
        log(f"timed {flavour_name} {corner.name} {name}: {timing.report['arcs']} arcs in {timing.report['groups']} "
            f"groups, worst unseen point {timing.report['worst_over_bound']:.2f} of the bound "
            f"({timing.report['worst_group']}, {timing.report['worst_kind']})")
    stalls = [line for report in reports for line in report["stalled_runs"]]
    for line in stalls:
        log(f"timing: a transient stalled in {line}; that deck was run again at a finer step")
    cost = {"points": sum(len(job.points) for job in jobs), "time_point_limit": TIME_POINT_LIMIT,
            "stalled_runs": len(stalls)}
    for key in ("neighbours", "missed", "coarse", "time_points"):
        cost[key if key == "time_points" else f"{key}_edges"] = sum(s.windows[key] for s in states)
    if cost["points"]:
        edges = cost["neighbours_edges"] + cost["missed_edges"] + cost["coarse_edges"]
        log(f"timing: {cost['neighbours_edges']} of {edges} edges took their window from their neighbours, "
            f"{cost['missed_edges']} missed it and ran the coarse pass again, {cost['coarse_edges']} had only the "
            f"coarse pass; {cost['time_points']} time points, {cost['time_points'] / cost['points']:.0f} a table "
            f"point")
    if reports:
        longest = max(reports, key=lambda report: report["most_time_points"])
        cost.update(most_time_points=longest["most_time_points"], most_time_points_run=longest["most_time_points_run"])
        log(f"timing: the longest transient took {cost['most_time_points']} time points of "
            f"{TIME_POINT_LIMIT} ({cost['most_time_points_run']})")
    return reports, missed, cost


def reference_comment(name, corner, gate, unwritten, header_file, kit_file):
    kept = "every cell" if not gate.left_out else (
        "no cell" if not gate.kept else f"{len(gate.kept)} of its {len(gate.medians)} cells")
    return [f"{name}: {REFERENCE_MARK}: NLDM timing and pin capacitance from ngspice runs of idle-leakage-lib char,",
            f"process tt, {corner.temp:g} C, {corner.vdd:g} V; header conventions read from {header_file}.",
            f"It holds no leakage. The kit median against {kit_file} kept {kept} of this corner in the product "
            f"library {name}.lib{' (not written)' if unwritten else ''},",
            "and OpenSTA reads a cell without leakage groups as 0 W with no warning, so no cell here carries leakage.",
            "It is the input of signoff's reference check against the kit's tables; the commands of idle-leakage-lib "
            "refuse it."]


# PLAYBACK

def play_back(sim, libraries, paths, cells, netlists, log):
    """Re-runs every state of every written library alone. Returns the played states and, for each
    library, the cells that missed."""
    by_name = {(f, c.name): c for f, group in cells.items() for c in group}
    jobs = []
    for (flavour_name, corner), path in paths.items():
        written = read_written(path)
        jobs += [(flavour_name, corner, written[name], by_name[(flavour_name, name)]) for name in sorted(written)]

    def work(job):
        flavour_name, corner, written, cell = job
        return play_cell(sim.runner, written, cell, netlists[(flavour_name, cell.name)], corner, sim.models,
                         sim.model_files)

    results = sim.map(work, jobs, lambda job, done, count: f"playback done {done} of {count}: {job[0]} "
                                                           f"{job[1].name} {job[3].name}")
    played, missed = [], {}
    for (flavour_name, corner, written, cell), states in zip(jobs, results):
        played += states
        misses = [s for s in states if not s.passes]
        if not misses:
            continue
        state = worst(misses)
        line = (f"{state.when}: written {state.written * 1e12:.5g} pW, played back {state.measured * 1e12:.5g} pW"
                f" ({state.error:+.2%}, bound {BOUND_RELATIVE:.0%} or {BOUND_FLOOR * 1e12:g} pW)")
        reasons = [line] + sorted({f for s in misses for f in s.failures})
        log(f"PLAYBACK MISSED {flavour_name} {corner.name} {cell.name}: {'; '.join(reasons)}; left out of the library")
        log.fail(flavour_name, corner, cell.name, ["playback: " + r for r in reasons])
        missed.setdefault((flavour_name, corner), set()).add(cell.name)
    for flavour_name in sorted({s.flavour for s in played}):
        state = worst([s for s in played if s.flavour == flavour_name])
        log(f"playback {flavour_name}: {sum(s.flavour == flavour_name for s in played)} states, worst against its "
            f"bound {state.error:+.3%} at {state.corner.name} {state.cell} {state.when} "
            f"({state.written * 1e12:.5g} pW written, {state.measured * 1e12:.5g} pW played back)")
    return played, missed


# REPORT

def noise_summary(figures, log):
    """The largest current sum of the near-zero states of each flavour and supply."""
    measured = [f for f in figures if all(map(math.isfinite, f.currents.values()))]
    groups = {}
    for figure in measured:
        groups.setdefault((figure.flavour, figure.corner.vdd), []).append(figure)
    noise = []
    for (flavour, vdd), group in sorted(groups.items()):
        found = current_noise(group)
        if found is None:
            continue
        total, figure = found
        noise.append({"flavour": flavour, "vdd_v": vdd, "largest_sum_a": total, "corner": figure.corner.name,
                      "cell": figure.cell, "state": figure.state.label, "run": figure.run_id})
        log(f"current-sum noise {flavour} {vdd:g} V: {total:.3g} A at {figure.corner.name} {figure.cell} "
            f"{figure.state.label}, floor {CURRENT_FLOOR:.3g} A")
    return noise


def kit_median_summary(gates, kit, written):
    summary = []
    for (flavour_name, corner), gate in sorted(gates.items(), key=lambda item: item[0][1].name):
        summary.append({
            "flavour": flavour_name, "corner": corner.name,
            "kit_liberty": kit.liberty_path(corner.kit_name).name,
            "median_all_cells": gate.median_before, "median_kept_cells": gate.library_median,
            "cells": gate.medians, "left_out": gate.left_out,
            "written": library_name(flavour_name, corner) in written})
    return summary


def playback_summary(played):
    """The worst played-back state of each flavour."""
    summary = {}
    for flavour_name in sorted({s.flavour for s in played}):
        group = [s for s in played if s.flavour == flavour_name]
        state = worst(group)
        summary[flavour_name] = {
            "states": len(group), "missed": sum(not s.passes for s in group),
            "worst_error": finite_or_none(state.error), "corner": state.corner.name, "cell": state.cell,
            "state": state.when, "written_w": state.written, "played_back_w": finite_or_none(state.measured),
            "runs": [run for _, _, run in state.runs]}
    return summary


def finite_or_none(value):
    return value if math.isfinite(value) else None


# COMMAND

class Char:
    """One char run: kit cells retargeted onto each flavour, measured at each corner, written as Liberty."""

    def __init__(self, args):
        self.args = args
        self.config = read_config(args.cells)
        self.out = Path(args.out)
        self.reference = Path(args.reference) if args.reference else self.out.parent / "reference"
        self.kit = Kit(args.kit or self.config["kit"], library=self.config["library"])
        self.log = Log()
        self.written, self.references = [], []

    def write(self, plan, flavour_name, corner, views):
        """Writes one library; a refused one fails the run and leaves nothing at its path."""
        name = library_name(flavour_name, corner)
        if name in self.written:
            self.written.remove(name)
        path = self.out / f"{name}.lib"
        comment = self.comment(name, corner, views)
        try:
            write_library(path, name, plan.header, corner, views, comment)
        except LibertyError as error:
            self.log(f"not written: {name}: {error}")
            self.log.fail(flavour_name, corner, "library", [str(error)])
            return
        self.written.append(name)
        self.log(f"wrote {path} with {len(views)} cells")

    def write_reference(self, plan, flavour_name, corner, views, gate, unwritten, missed):
        """Writes the timed cells of one corner that the kit median judged, with no leakage; a cell whose
        timing missed the unseen-point gate is left out and named, and char has already failed."""
        name = library_name(flavour_name, corner)
        path = self.reference / f"{name}.lib"
        cells = []
        for view in views:
            if view.name in missed:
                self.log(f"left out of the reference library {name}: {view.name}: {'; '.join(missed[view.name])}")
            elif view.timing:
                cells.append(view)
        entry = {"library": name, "path": str(path), "flavour": flavour_name, "corner": corner.name,
                 "kit_liberty": self.kit.liberty_path(corner.kit_name).name, "cells": [v.name for v in cells],
                 "left_out": {cell: lines for cell, lines in missed.items()}, "written": False}
        self.references.append(entry)
        if not cells:
            self.log(f"reference library {name}: no timed cell, not written")
            return
        comment = reference_comment(name, corner, gate, unwritten, self.kit.liberty_path(self.config["header"]).name,
                                    entry["kit_liberty"])
        try:
            write_reference_library(path, name, plan.header, corner, cells, comment + pull_comment(cells))
        except LibertyError as error:
            self.log(f"reference library not written: {name}: {error}")
            self.log.fail(flavour_name, corner, "reference library", [str(error)])
            return
        entry["written"] = True
        self.log(f"wrote the reference library {path} with {len(cells)} cells and no leakage")

    def extra_report(self):
        return {}

    def comment(self, name, corner, views):
        return library_comment(name, corner, views, self.kit.liberty_path(self.config["header"]).name)

    def adjust(self, plan, libraries, results):
        """Where a command built on char changes the measured cells before the kit gate; char keeps them."""

    def indices(self, plan):
        cell_file = self.args.cells or default_cell_file()
        return lambda flavour_name, base: committed_indices(self.config["flavours"], flavour_name, base, plan.header,
                                                            cell_file)

    def nominal(self, plan):
        """Each flavour's nominal supply where --refine nominal narrows refinement to CI's subset."""
        if self.args.refine != "nominal":
            return None
        flavours = self.config["flavours"]
        lacking = [name for name in plan.cells if flavours[name].get("nominal") is None]
        if lacking:
            raise ConfigError(f"--refine nominal needs a nominal supply in the cell file for {', '.join(lacking)}")
        return {name: float(flavours[name]["nominal"]) for name in plan.cells}

    def run(self):
        args, log, out = self.args, self.log, self.out
        if args.no_libraries and args.playback:
            raise ConfigError("--no-libraries measures leakage alone, so it takes no --playback")
        if args.corners and args.refine != "all":
            raise ConfigError("--refine narrows the refinement of a grid, and --corners names corners, not a grid")
        out.mkdir(parents=True, exist_ok=True)
        started, cpu_before = time.monotonic(), children_cpu_s()
        plan = plan_run(args, self.config, self.kit, log)
        nominal = self.nominal(plan)
        netlists = write_netlists(plan.cells, out, log)
        remove_libraries(out, plan.libraries)
        remove_libraries(self.reference, plan.libraries)
        params, _ = self.kit.section("tt")
        model_files = self.kit.subset_includes()
        figures, libraries, gates, played, timing_report, timing_cost, capacitance = [], {}, {}, [], [], None, []
        grid_report, probe_figures, added_figures = None, [], []
        with Runner(out.parent, jobs=args.jobs, use_cache=not args.no_cache) as runner:
            sim = Simulator(runner, model_lines(params, model_files), model_files, args.jobs)
            sizes, sizes_pass = check_sizes(sim, plan.cells, log)
            if not sizes_pass:
                self.write_report(plan, sizes, time.monotonic() - started, children_cpu_s() - cpu_before, [], gates,
                                  played, timing_report, timing_cost, capacitance, grid_report)
                return 1
            measured = leakage_only if args.no_libraries else measure
            results = measured(sim, plan.tasks)
            if not args.corners:
                grid_report, probe_figures, added_figures = refine_grid(sim, plan, results, log, nominal)
                # an added line holds no library, so none that an earlier run wrote there is left
                added_lines = sorted({(f.flavour, f.corner) for f in added_figures}, key=lambda fc: (fc[0], fc[1].name))
                remove_libraries(out, added_lines)
                remove_libraries(self.reference, added_lines)
                for figure in probe_figures:
                    if figure.failures:
                        log(f"FAILED third point {figure.flavour} {figure.corner.name} {figure.cell} "
                            f"{figure.state.label}: {'; '.join(figure.failures)}")
                        log.fail(figure.flavour, figure.corner, figure.cell, figure.failures)
            figures = [f for state_figures, _, _ in results for f in state_figures]
            # the states of the grid that no library holds fail here; a library's own cells fail in assemble
            for figure in (figures if args.no_libraries else []) + added_figures:
                if figure.failures:
                    log(f"FAILED {figure.flavour} {figure.corner.name} {figure.cell} {figure.state.label}: "
                        f"{'; '.join(figure.failures)}")
                    log.fail(figure.flavour, figure.corner, figure.cell, figure.failures)
            figures += added_figures
            libraries, capacitance = ({}, []) if args.no_libraries else assemble(plan, self.kit, results, log)
            self.adjust(plan, libraries, results)
            gates, unwritten, references = gate_against_kit(libraries, self.kit, plan.kit_devices,
                                                            plan.kit_corners, log)
            timing_started, timing_cpu_before = time.monotonic(), children_cpu_s()
            timing_report, missed, cost = time_libraries(sim, plan, libraries, references, unwritten,
                                                         self.indices(plan), log)
            timing_cost = {"wall_s": round(time.monotonic() - timing_started, 1),
                           "ngspice_cpu_s": round(children_cpu_s() - timing_cpu_before, 1), **cost}
            for (flavour_name, corner), views in libraries.items():
                if (flavour_name, corner) not in unwritten:
                    self.write(plan, flavour_name, corner, views)
            for key, views in references.items():
                if key in plan.timed:
                    self.write_reference(plan, *key, views, gates[key], key in unwritten, missed.get(key, {}))
            if args.playback:
                paths = {(f, c): out / f"{library_name(f, c)}.lib" for f, c in libraries
                         if library_name(f, c) in self.written}
                played, missed = play_back(sim, libraries, paths, plan.cells, netlists, log)
                for (flavour_name, corner), names in missed.items():
                    libraries[(flavour_name, corner)] = [v for v in libraries[(flavour_name, corner)]
                                                         if v.name not in names]
                    self.write(plan, flavour_name, corner, libraries[(flavour_name, corner)])
        write_csv(out / "leakage.csv", figures, written_values(libraries, self.written), probe_figures)
        if args.playback:
            write_playback_csv(out / "playback.csv", played)
        wall, cpu = time.monotonic() - started, children_cpu_s() - cpu_before
        log(f"{len(plan.tasks)} cell-corners in {wall:.1f} s wall with {args.jobs} workers, {cpu:.1f} s ngspice CPU")
        self.write_report(plan, sizes, wall, cpu, figures, gates, played, timing_report, timing_cost, capacitance,
                          grid_report)
        return 1 if log.failed else 0

    def write_report(self, plan, sizes, wall, cpu, figures, gates, played, timing_report, timing_cost, capacitance,
                     grid_report):
        log = self.log
        flavours = {name: {"nfet": plan.discovered[name].nfet, "pfet": plan.discovered[name].pfet,
                           "kit_devices": plan.kit_devices[name],
                           "cells": {c.name: [str(s) for s in c.snaps] for c in group}}
                    for name, group in plan.cells.items()}
        noise = noise_summary(figures, log)
        data = {
            "kit": self.kit.name,
            "cell_file": str(Path(self.args.cells).resolve()) if self.args.cells else None,
            "flavours": flavours,
            "device_sizes": [{"model": m, "w_um": w, "l_um": l} for m, w, l in sizes],
            "grid": grid_report,
            "refine": self.args.refine,
            "libraries": not self.args.no_libraries,
            "written": self.written,
            "reference": self.references,
            "failed": [{"flavour": f, "corner": c.name, "cell": n, "reasons": r} for f, c, n, r in log.failed],
            "current_floor_a": CURRENT_FLOOR,
            "capacitance": capacitance,
            "playback": playback_summary(played) if self.args.playback else None,
            "kit_median": kit_median_summary(gates, self.kit, self.written),
            "timing": timing_report,
            "timing_cost": timing_cost,
            "listed": [{"row": row, "reason": reason} for row, reason in log.listed],
            **self.extra_report(),
            "current_noise": noise,
            "workers": self.args.jobs,
            "wall_s": round(wall, 1),
            "ngspice_cpu_s": round(cpu, 1),
            "messages": log.messages,
        }
        (self.out / "report.json").write_text(json.dumps(data, indent=1) + "\n")


def write_csv(path, figures, written, probes=()):
    """Every measured state, grid corners and refinement's third points, each with its role; written_w is
    the value its library holds, blank where the cell was not written and at every third point."""
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["flavour", "corner", "role", "temp_c", "vdd_v", "cell", "state", "held"]
                        + [f"i_{p}_a" for p in PINS] + ["i_other_a", "i_sum_a", "p_VPWR_w", "p_VPB_w", "p_held_w",
                                                        "power_w", "written_w", "gmin_s", "run", "alone",
                                                        "failures"])
        for role, f in [("grid", f) for f in figures] + [("third point", f) for f in probes]:
            value = None if role != "grid" else written.get((f.flavour, f.corner.name, f.cell, f.state.when))
            others = ";".join(f"{p}={f.reported_current(p):.6g}" for p in f.currents if p not in PINS)
            held = sum(f.pin_power(p) for p in f.state.held)
            writer.writerow([f.flavour, f.corner.name, role, f"{f.corner.temp:g}", f"{f.corner.vdd:g}", f.cell,
                             f.state.when, " ".join(f"{p}={v}" for p, v in f.state.held.items())]
                            + [f"{f.reported_current(p):.6g}" for p in PINS]
                            + [others, f"{f.current_sum:.6g}", f"{f.pin_power('VPWR'):.6g}",
                               f"{f.pin_power('VPB'):.6g}", f"{held:.6g}", f"{f.power:.6g}",
                               "" if value is None else f"{value:.7g}", f"{GMIN_LADDER[-1]:.0e}", f.run_id, int(f.alone), " | ".join(f.failures)])


def write_playback_csv(path, played):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["flavour", "corner", "cell", "state", "written_w", "played_back_w", "error", "bound_w",
                         "passes", "runs", "failures"])
        for state in played:
            runs = " ".join(f"{''.join(f'{o}={v}' for o, v in held.items()) or '-'}:{power:.7g}:{run}"
                            for held, power, run in state.runs)
            writer.writerow([state.flavour, state.corner.name, state.cell, state.when, f"{state.written:.7g}",
                             f"{state.measured:.7g}", f"{state.error:.4g}", f"{bound(state.measured):.4g}",
                             int(state.passes), runs, " | ".join(state.failures)])
