import csv
import json
import math
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .capacitance import pin_capacitances
from .cells import device_sizes, retarget
from .kit import Kit, pg_pins, read_kit_cells
from .leakage import (characterise, check_size, current_noise, model_lines, written_states,
                      CURRENT_FLOOR, GMIN_LADDER)
from .compare import KIT_MEDIAN_BOUND, kit_gate, kit_leakage
from .config import DEFAULT_TEMPS, ConfigError, corners_for, default_cell_file, listed_corners, read_config, timed_corners
from .liberty import CellView, LibertyError, TimingView, check_mappable, write_library
from .playback import BOUND_FLOOR, BOUND_RELATIVE, bound, play_cell, read_written, worst
from .spice import Runner, children_cpu_s
from .timing import (GATE_FLOOR, GATE_RELATIVE, MOVE_DELAY, MOVE_SLEW, Thresholds, all_arcs, arc_points,
                     group_states, point_text, run_arc, side_state, unseen_point_gate)

PINS = ["VPWR", "VPB", "VGND", "VNB"]


class Char:
    """One char run: kit cells retargeted onto each flavour, measured at each corner, written as Liberty."""

    def __init__(self, args):
        self.args = args
        self.config = read_config(args.cells)
        self.out = Path(args.out)
        self.kit = Kit(args.kit or self.config["kit"], library=self.config["library"])
        self.messages = []
        self.failed = []
        self.written = []
        self.kit_gates, self.before_gate = {}, {}
        self.timing_report, self.timing_points, self.timing_cost = [], [], None
        self.unwritten = set()
        self.listed = []

    def report(self, line):
        print(line, flush=True)
        self.messages.append(line)

    def run(self):
        self.out.mkdir(parents=True, exist_ok=True)
        started, cpu_before = time.monotonic(), children_cpu_s()
        self.tasks = self.plan()
        self.remove_planned_libraries()
        params, _ = self.kit.section("tt")
        self.model_files = self.kit.subset_includes()
        self.models = model_lines(params, self.model_files)
        self.played = []
        with Runner(self.out.parent, jobs=self.args.jobs, use_cache=not self.args.no_cache) as runner:
            self.runner = runner
            if not self.check_sizes():
                self.write_report(time.monotonic() - started, children_cpu_s() - cpu_before, [])
                return 1
            results = self.measure()
            libraries = self.assemble(results)
            self.gate_against_kit(libraries)
            timing_started, timing_cpu_before = time.monotonic(), children_cpu_s()
            self.time_libraries(libraries)
            self.timing_cost = {"wall_s": round(time.monotonic() - timing_started, 1),
                                "ngspice_cpu_s": round(children_cpu_s() - timing_cpu_before, 1),
                                "points": sum(len(points) for points in self.timing_points)}
            for (flavour_name, corner), views in libraries.items():
                if (flavour_name, corner) not in self.unwritten:
                    self.write(flavour_name, corner, views)
            if self.args.playback:
                self.play_back(libraries)
        figures = [f for state_figures, _, _ in results for f in state_figures]
        write_csv(self.out / "leakage.csv", figures, self.written_values(libraries))
        if self.args.playback:
            write_playback_csv(self.out / "playback.csv", self.played)
        wall, cpu = time.monotonic() - started, children_cpu_s() - cpu_before
        self.report(f"{len(self.tasks)} cell-corners in {wall:.1f} s wall with {self.args.jobs} workers, "
                    f"{cpu:.1f} s ngspice CPU")
        self.write_report(wall, cpu, figures)
        return 1 if self.failed else 0

    # FLAVOURS AND CELLS

    def plan(self):
        config, kit, args = self.config, self.kit, self.args
        if args.corners and (args.temps or args.vdd):
            raise ConfigError("give either --corners or --temps and --vdd, not both")
        listed = listed_corners(config["flavours"], args.corners) if args.corners else None
        flavours = {name: flavour for name, flavour in config["flavours"].items()
                    if listed is None or name in listed}
        self.discovered = kit.discover_flavours(report=self.report)
        if "g5v0" in flavours:
            self.discovered["g5v0"] = kit.thick_oxide()
        self.header = kit.header(config["header"])
        self.thresholds = Thresholds.from_header(self.header)
        self.areas = kit.areas()
        bases = sorted({b for f in flavours.values() for b in f["cells"]})
        names = [kit.cell_name(b) for b in bases]
        cdl = kit.cdl_cells(names)
        self.kit_groups = read_kit_cells(kit.liberty_path(config["header"]), names)
        self.cells, self.netlists = {}, {}
        for flavour_name, flavour in flavours.items():
            if flavour_name not in self.discovered:
                raise ConfigError(f"flavour {flavour_name} is not offered by section tt of {kit.model_library}")
            self.cells[flavour_name] = [retarget(kit, cdl[kit.cell_name(b)], self.discovered[flavour_name])
                                        for b in flavour["cells"]]
            folder = self.out / "netlists" / flavour_name
            folder.mkdir(parents=True, exist_ok=True)
            for cell in self.cells[flavour_name]:
                path = folder / f"{cell.name}.sp"
                path.write_text(f"* {cell.name}, written by idle-leakage-lib char\n" + cell.netlist())
                self.netlists[(flavour_name, cell.name)] = path
                for snap in cell.snaps:
                    self.report(f"{flavour_name} {cell.name}: snapped {snap}")
        self.kit_devices = {name: all(c.name == kit.cell_name(c.base) for c in group)
                            for name, group in self.cells.items()}
        temps = args.temps or DEFAULT_TEMPS
        tasks = [(flavour_name, corner, cell)
                 for flavour_name, flavour in flavours.items()
                 for corner in corners_for(flavour, temps, args.vdd, listed and listed[flavour_name])
                 for cell in self.cells[flavour_name]]
        if not tasks:
            raise ConfigError("no flavour has a supply inside the requested --vdd")
        self.timed = timed_corners(config["flavours"], args.timing or [], {(f, c) for f, c, _ in tasks})
        return tasks

    def planned_libraries(self):
        return sorted({(f, c) for f, c, _ in self.tasks}, key=lambda fc: (fc[0], fc[1].name))

    def remove_planned_libraries(self):
        """A library of this run's grid that an earlier run wrote must not outlive a failure here."""
        for flavour_name, corner in self.planned_libraries():
            (self.out / f"{flavour_name}_{corner.name}.lib").unlink(missing_ok=True)

    # DEVICE SIZES

    def check_sizes(self):
        sizes = device_sizes([c for group in self.cells.values() for c in group])
        self.sizes = sizes
        with ThreadPoolExecutor(max_workers=self.args.jobs) as pool:
            checks = list(pool.map(lambda size: check_size(self.runner, *size, self.models, self.model_files),
                                   sizes))
        bad = [(size, failures) for size, (failures, _) in zip(sizes, checks) if failures]
        for (model, w, l), failures in bad:
            self.report(f"size check failed: {model} W = {w} um L = {l} um: {'; '.join(failures)}")
        self.report(f"{len(sizes) - len(bad)} of {len(sizes)} device sizes pass a one-device operating point")
        return not bad

    # LEAKAGE AND PIN CAPACITANCE

    def measure(self):
        done, lock = [0], threading.Lock()

        def work(task):
            flavour_name, corner, cell = task
            figures = characterise(self.runner, cell, corner, self.models, self.model_files)
            capacitance, cap_run = pin_capacitances(self.runner, cell, corner, self.models, self.model_files)
            with lock:
                done[0] += 1
                print(f"decks done {done[0]} of {len(self.tasks)}: {flavour_name} {corner.name} {cell.name}",
                      flush=True)
            return figures, capacitance, cap_run

        with ThreadPoolExecutor(max_workers=self.args.jobs) as pool:
            return list(pool.map(work, self.tasks))

    # LIBRARIES

    def assemble(self, results):
        """The cells of each library of the grid, leaving out every cell with a failed state or run."""
        kit = self.kit
        libraries = {key: [] for key in self.planned_libraries()}
        for (flavour_name, corner, cell), (figures, capacitance, cap_run) in zip(self.tasks, results):
            failures = [f"{f.state.label}: {'; '.join(f.failures)}" for f in figures if f.failures]
            if capacitance is None:
                failures.append(f"pin capacitance run {cap_run.run_id}: {'; '.join(cap_run.failures)}")
            if failures:
                self.failed.append((flavour_name, corner, cell.name, failures))
                for line in failures:
                    self.report(f"FAILED {flavour_name} {corner.name} {cell.name}: {line}")
                continue
            view = CellView(
                name=cell.name, base=cell.base, inputs=cell.inputs, outputs=cell.outputs,
                functions={o: cell.function(o) for o in cell.outputs},
                three_states={o: cell.three_state(o) for o in cell.outputs},
                area=self.areas[kit.cell_name(cell.base)], pg_pins=pg_pins(self.kit_groups[kit.cell_name(cell.base)]),
                leakage=written_states(figures),
                capacitance={c.pin: (c.rise, c.fall) for c in capacitance})
            libraries[(flavour_name, corner)].append(view)
        return libraries

    def write(self, flavour_name, corner, views):
        """Writes one library; a refused one is listed as failed and leaves nothing at its path."""
        kit, name = self.kit, f"{flavour_name}_{corner.name}"
        timed = any(v.timing for v in views)
        comment = [f"{name}: leakage, pin capacitance{' and NLDM timing' if timed else ''} from ngspice runs of "
                   f"idle-leakage-lib char,",
                   f"process tt, {corner.temp:g} C, {corner.vdd:g} V; header conventions read from "
                   f"{kit.liberty_path(self.config['header']).name}."
                   + ("" if timed else " This corner is characterised for leakage only.")] + pull_comment(views)
        if name in self.written:
            self.written.remove(name)
        try:
            write_library(self.library_path(flavour_name, corner), name, self.header, corner, views, comment)
        except LibertyError as error:
            gate = self.kit_gates.get((flavour_name, corner))
            if gate and gate.left_out and mappable(self.before_gate[(flavour_name, corner)]):
                row = f"{flavour_name}:liberty:{corner.kit_name}/present"
                reason = str(error).removesuffix("; it is not written").removeprefix("the library ")
                self.report(f"not written: {name}: once the kit median left out {', '.join(gate.left_out)}, "
                            f"the library {reason}; listed as {row}")
                self.listed.append((row, f"not written: the kit median left out {', '.join(gate.left_out)}"))
                return False
            self.report(f"not written: {name}: {error}")
            self.failed.append((flavour_name, corner, "library", [str(error)]))
            return False
        self.written.append(name)
        self.report(f"wrote {self.library_path(flavour_name, corner)} with {len(views)} cells")
        return True

    def library_path(self, flavour_name, corner):
        return self.out / f"{flavour_name}_{corner.name}.lib"

    def written_values(self, libraries):
        """(flavour, corner name, cell, when) -> the value each written library holds, W."""
        values = {}
        for (flavour_name, corner), views in libraries.items():
            if f"{flavour_name}_{corner.name}" not in self.written:
                continue
            for view in views:
                for when, power in view.leakage.items():
                    values[(flavour_name, corner.name, view.name, when)] = power
        return values

    # TIMING

    def time_libraries(self, libraries):
        """NLDM tables of every arc of the timed cells, at the committed indices; a group that misses
        the unseen-point gate is left out and named, and char fails."""
        jobs = []
        for (flavour_name, corner), bases in sorted(self.timed.items(), key=lambda item: (item[0][0], item[0][1].name)):
            views = libraries.get((flavour_name, corner), [])
            if (flavour_name, corner) in self.unwritten or not mappable(views):
                self.report(f"timing skipped: {flavour_name}_{corner.name} is not written")
                continue
            cells = {c.name: c for c in self.cells[flavour_name]}
            for view in views:
                if view.base not in bases:
                    continue
                cell = cells[view.name]
                index_1, index_2 = self.indices(flavour_name, cell.base)
                for arc in all_arcs(cell):
                    jobs.append((flavour_name, corner, view, cell, arc, index_1, index_2,
                                 arc_points(arc, index_1, index_2)))
        done, lock = [0], threading.Lock()

        def work(job):
            flavour_name, corner, view, cell, arc, index_1, index_2, points = job
            measured, result = run_arc(self.runner, cell, arc, corner, self.thresholds, points, self.models,
                                       self.model_files)
            with lock:
                done[0] += 1
                print(f"timing done {done[0]} of {len(jobs)}: {flavour_name} {corner.name} {cell.name} "
                      f"{arc.label}", flush=True)
            return side_state(arc, index_1, index_2, measured, result.run_id, result.measures.get("pull"))

        self.timing_points = [job[-1] for job in jobs]
        with ThreadPoolExecutor(max_workers=self.args.jobs) as pool:
            states = list(pool.map(work, jobs))
        by_cell = {}
        for job, state in zip(jobs, states):
            flavour_name, corner, view, cell = job[:4]
            by_cell.setdefault((flavour_name, corner, view.name), (view, cell, []))[2].append(state)
        for (flavour_name, corner, name), (view, cell, cell_states) in by_cell.items():
            groups = group_states(cell, cell_states)
            kept, worst, group_gates = [], None, []
            for group in groups:
                gate = unseen_point_gate(group)
                runs = [s.run_id for s in group.states]
                if worst is None or gate.worst > worst[0].worst:
                    worst = (gate, group, runs)
                group_gates.append({"group": group.label, "timing_type": group.timing_type,
                                    "worst_over_bound": gate.worst, "worst_kind": gate.kind,
                                    "worst_point": [gate.point.transition, gate.point.load],
                                    "table_s": gate.table_value, "direct_s": gate.direct_value, "runs": runs,
                                    "pull_ohm": group.states[0].pull})
                if not gate.passes:
                    line = (f"{group.label}: {gate.kind} at {point_text(gate.point)} "
                            f"is {gate.table_value * 1e12:.4g} ps in the table "
                            f"against {gate.direct_value * 1e12:.4g} ps run directly, {gate.worst:.2f} times "
                            f"the bound of {GATE_RELATIVE:.0%} or {GATE_FLOOR * 1e12:g} ps ({', '.join(runs)})")
                    self.report(f"UNSEEN POINT MISSED {flavour_name} {corner.name} {name} {line}; left out")
                    self.failed.append((flavour_name, corner, name, ["unseen-point gate: " + line]))
                    continue
                kept.append(group)
            view.timing = [timing_view(g) for g in kept]
            view.max_capacitance = {o: s.tables["cell_rise"].index_2[-1] for s in cell_states
                                    if s.arc.timing_type == "combinational" for o in [s.arc.output]}
            gate, group, runs = worst
            self.timing_report.append({
                "flavour": flavour_name, "corner": corner.name, "cell": name,
                "arcs": len(cell_states), "groups": len(groups), "written_groups": len(kept),
                "worst_over_bound": gate.worst, "worst_group": group.label, "worst_kind": gate.kind,
                "worst_point": [gate.point.transition, gate.point.load],
                "table_s": gate.table_value, "direct_s": gate.direct_value, "runs": runs, "group_gates": group_gates})
            self.report(f"timed {flavour_name} {corner.name} {name}: {len(cell_states)} arcs in {len(groups)} groups, "
                        f"worst unseen point {gate.worst:.2f} of the bound ({group.label}, {gate.kind})")

    def indices(self, flavour_name, base):
        entry = self.config["flavours"][flavour_name].get("timing", {}).get(base)
        if not entry:
            raise ConfigError(f"{flavour_name} {base} has no committed timing indices in {self.args.cells or default_cell_file()}; "
                              f"run python -m idle_leakage_lib.refine for it")
        try:
            index_1 = [float(t) * self.header["time_scale"] for t in entry["index_1"]]
            index_2 = [float(c) * self.header["capacitance_scale"] for c in entry["index_2"]]
        except (KeyError, TypeError, ValueError) as error:
            raise ConfigError(f"{flavour_name} {base}: timing indices not understood: {error}") from None
        for axis in (index_1, index_2):
            if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
                raise ConfigError(f"{flavour_name} {base}: a timing index is not rising: {axis}")
        return index_1, index_2

    # KIT MEDIAN

    def gate_against_kit(self, libraries):
        """Leaves out each cell of the kit-device flavour whose median per-state error against the kit's
        shipped Liberty of the same corner misses the bound; other flavours and corners pass untouched."""
        for (flavour_name, corner), views in libraries.items():
            path = self.kit.liberty_path(corner.kit_name)
            if not (self.kit_devices[flavour_name] and path.is_file() and views):
                continue
            name = f"{flavour_name}_{corner.name}"
            gate = kit_gate([(v.name, v.inputs, v.leakage) for v in views], kit_leakage(path, [v.name for v in views]))
            self.kit_gates[(flavour_name, corner)] = gate
            self.before_gate[(flavour_name, corner)] = list(views)
            for cell in gate.left_out:
                row = f"{flavour_name}:liberty:{cell}/{corner.kit_name}/present"
                self.report(f"KIT MEDIAN {name} {cell}: median per-state error {gate.medians[cell]:.1%} against "
                            f"{path.name}, over {KIT_MEDIAN_BOUND:.0%}; left out, listed as {row}")
                self.listed.append((row, f"kit median {gate.medians[cell]:.1%} at {corner.kit_name}"))
            libraries[(flavour_name, corner)] = [v for v in views if v.name in gate.kept]
            after = gate.library_median
            self.report(f"kit median {name}: {gate.median_before:.1%} over all {len(views)} cells, "
                        + (f"{after:.1%} over the {len(gate.kept)} kept" if after is not None else "no cell kept"))
            if after is not None and after > KIT_MEDIAN_BOUND:
                self.report(f"FAILED {name}: the kit median of the kept cells is {after:.1%}, over "
                            f"{KIT_MEDIAN_BOUND:.0%}; not written")
                self.failed.append((flavour_name, corner, "library", [f"kit median {after:.1%}"]))
                self.unwritten.add((flavour_name, corner))

    # PLAYBACK

    def play_back(self, libraries):
        """Re-runs every state of every written library alone; a cell that misses is left out."""
        cells = {(f, c.name): c for f, group in self.cells.items() for c in group}
        jobs = []
        for (flavour_name, corner), views in libraries.items():
            if f"{flavour_name}_{corner.name}" not in self.written:
                continue
            written = read_written(self.library_path(flavour_name, corner))
            for name in sorted(written):
                jobs.append((flavour_name, corner, written[name], cells[(flavour_name, name)]))
        done, lock = [0], threading.Lock()

        def work(job):
            flavour_name, corner, written, cell = job
            played = play_cell(self.runner, written, cell, self.netlists[(flavour_name, cell.name)], corner,
                               self.models, self.model_files)
            with lock:
                done[0] += 1
                print(f"playback done {done[0]} of {len(jobs)}: {flavour_name} {corner.name} {cell.name}",
                      flush=True)
            return played

        with ThreadPoolExecutor(max_workers=self.args.jobs) as pool:
            results = list(pool.map(work, jobs))
        missed = {}
        for (flavour_name, corner, written, cell), played in zip(jobs, results):
            self.played += played
            misses = [s for s in played if not s.passes]
            if not misses:
                continue
            state = worst(misses)
            line = (f"{state.when}: written {state.written * 1e12:.5g} pW, played back {state.measured * 1e12:.5g} pW"
                    f" ({state.error:+.2%}, bound {BOUND_RELATIVE:.0%} or {BOUND_FLOOR * 1e12:g} pW)")
            reasons = [line] + sorted({f for s in misses for f in s.failures})
            self.report(f"PLAYBACK MISSED {flavour_name} {corner.name} {cell.name}: {'; '.join(reasons)}; "
                        f"left out of the library")
            self.failed.append((flavour_name, corner, cell.name, ["playback: " + r for r in reasons]))
            missed.setdefault((flavour_name, corner), set()).add(cell.name)
        for (flavour_name, corner), names in missed.items():
            kept = [v for v in libraries[(flavour_name, corner)] if v.name not in names]
            libraries[(flavour_name, corner)] = kept
            self.write(flavour_name, corner, kept)
        for flavour_name in sorted({s.flavour for s in self.played}):
            state = worst([s for s in self.played if s.flavour == flavour_name])
            self.report(f"playback {flavour_name}: {sum(s.flavour == flavour_name for s in self.played)} states, "
                        f"worst against its bound {state.error:+.3%} at {state.corner.name} {state.cell} {state.when} "
                        f"({state.written * 1e12:.5g} pW written, {state.measured * 1e12:.5g} pW played back)")

    # REPORT

    def write_report(self, wall, cpu, figures):
        flavours = {}
        for name, group in self.cells.items():
            flavours[name] = {
                "nfet": self.discovered[name].nfet,
                "pfet": self.discovered[name].pfet,
                "kit_devices": self.kit_devices[name],
                "cells": {c.name: [str(s) for s in c.snaps] for c in group},
            }
        measured = [f for f in figures if all(map(math.isfinite, f.currents.values()))]
        groups = {}
        for figure in measured:
            groups.setdefault((figure.flavour, figure.corner.vdd), []).append(figure)
        noise = []
        for (flavour, vdd), group in sorted(groups.items()):
            worst = current_noise(group)
            if worst is None:
                continue
            total, figure = worst
            noise.append({"flavour": flavour, "vdd_v": vdd, "largest_sum_a": total, "corner": figure.corner.name,
                          "cell": figure.cell, "state": figure.state.label, "run": figure.run_id})
            self.report(f"current-sum noise {flavour} {vdd:g} V: {total:.3g} A at {figure.corner.name} "
                        f"{figure.cell} {figure.state.label}, floor {CURRENT_FLOOR:.3g} A")
        data = {
            "kit": self.kit.name,
            "flavours": flavours,
            "device_sizes": [{"model": m, "w_um": w, "l_um": l} for m, w, l in self.sizes],
            "written": self.written,
            "failed": [{"flavour": f, "corner": c.name, "cell": n, "reasons": r} for f, c, n, r in self.failed],
            "current_floor_a": CURRENT_FLOOR,
            "playback": self.playback_summary(),
            "kit_median": self.kit_median_summary(),
            "timing": self.timing_report,
            "timing_cost": self.timing_cost,
            "listed": [{"row": row, "reason": reason} for row, reason in self.listed],
            "current_noise": noise,
            "workers": self.args.jobs,
            "wall_s": round(wall, 1),
            "ngspice_cpu_s": round(cpu, 1),
            "messages": self.messages,
        }
        (self.out / "report.json").write_text(json.dumps(data, indent=1) + "\n")

    def kit_median_summary(self):
        summary = []
        for (flavour_name, corner), gate in sorted(self.kit_gates.items(), key=lambda item: item[0][1].name):
            summary.append({
                "flavour": flavour_name, "corner": corner.name,
                "kit_liberty": self.kit.liberty_path(corner.kit_name).name,
                "median_all_cells": gate.median_before, "median_kept_cells": gate.library_median,
                "cells": gate.medians, "left_out": gate.left_out,
                "written": f"{flavour_name}_{corner.name}" in self.written})
        return summary

    def playback_summary(self):
        """The worst played-back state of each flavour, or None where char ran without --playback."""
        if not self.args.playback:
            return None
        summary = {}
        for flavour_name in sorted({s.flavour for s in self.played}):
            group = [s for s in self.played if s.flavour == flavour_name]
            state = worst(group)
            summary[flavour_name] = {
                "states": len(group), "missed": sum(not s.passes for s in group),
                "worst_error": finite_or_none(state.error), "corner": state.corner.name, "cell": state.cell,
                "state": state.when, "written_w": state.written, "played_back_w": finite_or_none(state.measured),
                "runs": [run for _, _, run in state.runs]}
        return summary


def timing_view(group):
    first = group.tables[group.kinds[0]]
    return TimingView(group.pin, group.output, group.sense, group.when, first.index_1, first.index_2,
                      {kind: group.tables[kind].values for kind in group.kinds}, group.timing_type,
                      group.states[0].pull if group.timing_type == "three_state_disable" else None)


def pull_comment(views):
    """The library comment's statement of each disable group's pull."""
    lines = []
    for view in views:
        for timing in view.timing:
            if timing.timing_type != "three_state_disable":
                continue
            edge = "rise" if "cell_rise" in timing.tables else "fall"
            rail = "VPWR" if edge == "rise" else "VGND"
            lines.append(f"{view.name} {timing.pin} to {timing.output} three_state_disable when {timing.when or '1'}: "
                         f"pull {timing.pull:.4g} ohm to {rail}")
    if not lines:
        return []
    return ([f"three_state_disable: the time from the input threshold to the output moving {MOVE_DELAY:.0%} of the "
             f"supply towards a resistive pull to the opposite rail, with no load but the output's own; the pull "
             f"is the resistance that holds the output at mid-supply against the enabled driver. Its transition "
             f"is the output's move from {MOVE_DELAY:.0%} to {MOVE_SLEW:.0%} of the supply, as the time the "
             f"slew thresholds span at that rate."] + lines)


def mappable(views):
    try:
        check_mappable(views)
    except LibertyError:
        return False
    return True


def finite_or_none(value):
    return value if math.isfinite(value) else None


def write_csv(path, figures, written):
    """Every measured state; written_w is the value its library holds, blank where the cell was not written."""
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["flavour", "corner", "temp_c", "vdd_v", "cell", "state", "held"]
                        + [f"i_{p}_a" for p in PINS] + ["i_other_a", "i_sum_a", "p_VPWR_w", "p_VPB_w", "p_held_w",
                                                        "power_w", "written_w", "gmin_s", "run", "alone",
                                                        "failures"])
        for f in figures:
            value = written.get((f.flavour, f.corner.name, f.cell, f.state.when))
            others = ";".join(f"{p}={f.reported_current(p):.6g}" for p in f.currents if p not in PINS)
            held = sum(f.pin_power(p) for p in f.state.held)
            writer.writerow([f.flavour, f.corner.name, f"{f.corner.temp:g}", f"{f.corner.vdd:g}", f.cell,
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
