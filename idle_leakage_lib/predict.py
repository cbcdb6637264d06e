import argparse
import csv
import hashlib
import json
import math
import statistics
import time
from dataclasses import dataclass
from pathlib import Path

from .char import Char, Log, Simulator, flavour_cells, library_name
from .config import read_config
from .grid import midpoints
from .interpolate import CANDIDATES, CHOSEN, interpolate
from .kit import Kit
from .leakage import Corner, characterise, model_lines, table_rows, written_states
from .library import LibraryError, ReferenceLibraryError, read_library
from .pending import PendingError, read_pending
from .playback import BOUND_FLOOR, BOUND_RELATIVE, bound
from .spice import Runner, children_cpu_s
from .timed import pull_comment

COLUMNS = ("flavour", "corner", "role", "temp_c", "vdd_v", "cell", "state", "power_w", "run", "failures")
DOUBLING_FROM, DOUBLING_TO = 25.0, 125.0     # C, the span of the doubling temperature


class PredictError(Exception):
    pass


# THE GRID

@dataclass
class Grid:
    """One flavour's characterised grid: its temperatures, supplies and every state's leakage."""
    flavour: str
    temps: list
    vdds: list
    nominal: float               # V, None where the cell file names none
    states: dict                 # cell -> [when]
    values: dict                 # (temp, vdd, cell, when) -> W

    def table(self, cell, when):
        return {(t, v): self.values[(t, v, cell, when)] for t in self.temps for v in self.vdds}

    def digest(self):
        """SHA-256 of the grid's lines and of every state's value, so that a gate can be matched to its grid."""
        text = json.dumps([self.temps, self.vdds, sorted([*key, f"{value:.7g}"] for key, value in self.values.items())])
        return hashlib.sha256(text.encode()).hexdigest()


def number(text, where, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PredictError(f"{where}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PredictError(f"{where}: {what} is {value}")
    return value


def refuse_reference_libraries(folder):
    """A folder of char holds product libraries; predict refuses a timing-only reference library in it."""
    for path in sorted(Path(folder).glob("*.lib")):
        try:
            read_library(path, names=[])
        except ReferenceLibraryError as error:
            raise PredictError(str(error)) from None
        except LibraryError:
            pass    # predict reads no library of the folder; only a reference library is refused here


def read_rows(path, failed=None):
    """The grid rows of leakage.csv, each held level of a state averaged as the library writes it. A row of a
    run that failed in char fails the read, or, where failed is a dict, goes into it by (flavour, cell) with
    its line, and its state stands as measured (the cell is left out by the caller)."""
    if not path.is_file():
        raise PredictError(f"{path} is missing; run char first")
    sums = {}
    with path.open(newline="") as handle:
        for where, row in table_rows(handle, path, COLUMNS, PredictError):
            if row["role"] != "grid":
                continue
            if row["failures"]:
                line = (f"{where}: {row['flavour']} {row['corner']} {row['cell']} {row['state']} failed in char "
                        f"({row['failures']})")
                if failed is None:
                    raise PredictError(f"{line}, so the grid can't be fitted")
                failed.setdefault((row["flavour"], row["cell"]), line)
                continue
            power = number(row["power_w"], where, "power_w")
            if power <= 0:
                raise PredictError(f"{where}: power_w {power} W is not positive")
            key = (row["flavour"], number(row["temp_c"], where, "temp_c"), number(row["vdd_v"], where, "vdd_v"),
                   row["cell"], row["state"])
            total, count = sums.get(key, (0.0, 0))
            sums[key] = (total + power, count + 1)
    return {key: total / count for key, (total, count) in sums.items()}


def read_report(folder):
    """report.json of a char folder, which must hold no timing-only reference library."""
    folder = Path(folder)
    refuse_reference_libraries(folder)
    path = folder / "report.json"
    if not path.is_file():
        raise PredictError(f"{path} is missing; run char first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PredictError(f"{path} is not JSON: {error}") from None


def read_grids(folder, config, failed=None):
    """{flavour: Grid} from a char folder; every state of every cell must be at every grid corner. Where
    failed is a dict, a cell with a run that failed in char at a grid corner is left out of its grid and
    named there by (flavour, cell); otherwise such a run fails the read."""
    folder = Path(folder)
    report_path = folder / "report.json"
    report = read_report(folder)
    recorded = report.get("grid")
    if not recorded:
        raise PredictError(f"{report_path} records no grid: char ran with --corners, and predict needs the grid "
                           f"of --temps and --vdd or the default")
    rows = read_rows(folder / "leakage.csv", failed)
    grids = {}
    for flavour_name, entry in sorted(recorded.items()):
        try:
            temps, vdds = [float(t) for t in entry["temps"]], [float(v) for v in entry["supplies"]]
        except (KeyError, TypeError, ValueError):
            raise PredictError(f"{report_path}: the grid of {flavour_name} has no readable temps and supplies") from None
        flavour = config["flavours"].get(flavour_name)
        if flavour is None:
            raise PredictError(f"the cell file has no flavour {flavour_name}, which {report_path} names")
        states = {}
        for (name, _, _, cell, when) in rows:
            if name == flavour_name and (failed is None or (name, cell) not in failed):
                states.setdefault(cell, set()).add(when)
        if not states:
            raise PredictError(f"{folder / 'leakage.csv'} holds no grid row of {flavour_name}")
        values = {}
        for t in temps:
            for v in vdds:
                corner = Corner(t, v).name
                for cell, whens in sorted(states.items()):
                    for when in sorted(whens):
                        key = (flavour_name, t, v, cell, when)
                        if key not in rows:
                            raise PredictError(f"{folder / 'leakage.csv'} lacks {flavour_name} {corner} {cell} "
                                               f"{when}, a state of the grid")
                        values[(t, v, cell, when)] = rows[key]
        nominal = flavour.get("nominal")
        grids[flavour_name] = Grid(flavour_name, temps, vdds, None if nominal is None else float(nominal),
                                   {cell: sorted(whens) for cell, whens in sorted(states.items())}, values)
    return report, grids


# DOUBLING TEMPERATURE

def doubling_lacks(grid):
    """Why the grid can't give the doubling temperature, or None where it can."""
    if grid.nominal is None:
        return f"the cell file names no nominal supply of {grid.flavour}"
    if grid.nominal not in grid.vdds:
        return (f"the nominal supply {grid.nominal:g} V is not a grid supply "
                f"({', '.join(f'{v:g}' for v in grid.vdds)} V)")
    missing = [t for t in (DOUBLING_FROM, DOUBLING_TO) if t not in grid.temps]
    if missing:
        return f"the grid lacks {' and '.join(f'{t:g}' for t in missing)} C"
    return None


def doubling(grid):
    """ln 2 over the slope of ln(P) against T from 25 to 125 C at the nominal supply, for every state:
    (median, lower quartile, upper quartile, least, greatest, states), or None where the grid lacks the span
    (doubling_lacks says why)."""
    if doubling_lacks(grid):
        return None
    values = []
    for cell, whens in grid.states.items():
        for when in whens:
            low = grid.values[(DOUBLING_FROM, grid.nominal, cell, when)]
            high = grid.values[(DOUBLING_TO, grid.nominal, cell, when)]
            slope = (math.log(high) - math.log(low)) / (DOUBLING_TO - DOUBLING_FROM)
            values.append(math.log(2) / slope if slope > 0 else math.inf)
    quartiles = statistics.quantiles(values, n=4, method="inclusive")
    return {"median_c": statistics.median(values), "quartiles_c": [quartiles[0], quartiles[2]],
            "least_c": min(values), "greatest_c": max(values), "states": len(values),
            "supply_v": grid.nominal}


# THE MIDPOINT GATE

@dataclass
class Checked:
    """One state at one midpoint: measured directly and predicted from the grid."""
    flavour: str
    temp: float
    vdd: float
    kind: str
    cell: str
    when: str
    measured: float              # W
    predicted: dict              # interpolant -> W
    run: str

    def error(self, form=CHOSEN):
        return self.predicted[form] - self.measured

    def over(self, form=CHOSEN):
        """The miss as a share of the bound, 5% or 0.5 pW, whichever is larger."""
        return abs(self.error(form)) / bound(self.measured)

    def passes(self, form=CHOSEN):
        return self.over(form) <= 1


def worst(checked, form=CHOSEN):
    """The state furthest over its bound; ties go to the first."""
    found = None
    for item in checked:
        if found is None or item.over(form) > found.over(form):
            found = item
    return found


def checked_line(item, form=CHOSEN):
    return (f"{item.cell} {item.when} at {item.temp:g} C {item.vdd:g} V ({item.kind}): "
            f"{item.measured * 1e12:.5g} pW run, {item.predicted[form] * 1e12:.5g} pW predicted, "
            f"{item.error(form) / item.measured:+.2%}, {item.over(form):.2f} of the bound ({item.run})")


def gate_points(grid, subset):
    if subset:
        if grid.nominal is None:
            raise PredictError(f"the cell file names no nominal supply of {grid.flavour}")
        return midpoints(grid.temps, grid.vdds, (grid.nominal,))
    return midpoints(grid.temps, grid.vdds)


def judge(grid, found, point, cell, when):
    """One Checked from the figures of one cell at one midpoint."""
    temp, vdd, kind = point
    measured = written_states(found)[when]
    predicted = {form: interpolate(grid.table(cell, when), temp, vdd, form) for form in CANDIDATES}
    return Checked(grid.flavour, temp, vdd, kind, cell, when, measured, predicted, found[0].run_id)


def listed_rows(path):
    try:
        return {key for key, _ in read_pending(path)}
    except PendingError as error:
        raise PredictError(str(error)) from None


def pending_row(flavour_name, base):
    return f"ill:predict:{flavour_name}/{base}"


class Predict:
    def __init__(self, args):
        self.args = args
        self.folder = Path(args.folder)
        self.log = Log()

    def run(self):
        args, log = self.args, self.log
        started, cpu_before = time.monotonic(), children_cpu_s()
        report = read_report(self.folder)
        config = read_config(args.cells or report.get("cell_file"))
        report, grids = read_grids(self.folder, config)
        if args.flavour:
            if args.flavour not in grids:
                raise PredictError(f"{self.folder} holds no grid of flavour {args.flavour}")
            grids = {args.flavour: grids[args.flavour]}
        result = {"interpolant": CHOSEN, "flavours": {}}
        for name, grid in grids.items():
            entry = {"temps": grid.temps, "supplies": grid.vdds, "digest": grid.digest(), "doubling": doubling(grid)}
            result["flavours"][name] = entry
            found = entry["doubling"]
            if found is None:
                entry["doubling_lacks"] = doubling_lacks(grid)
                log(f"doubling temperature {name}: not formed, since {entry['doubling_lacks']}")
            else:
                log(f"doubling temperature {name} at {found['supply_v']:g} V, {DOUBLING_FROM:g} to {DOUBLING_TO:g} C: "
                    f"median {found['median_c']:.1f} C over {found['states']} states, quartiles "
                    f"{found['quartiles_c'][0]:.1f} to {found['quartiles_c'][1]:.1f} C, range {found['least_c']:.1f} "
                    f"to {found['greatest_c']:.1f} C")
        if not args.against_runs:
            # predict.json is the gate's record, which a library at a point reads, so the study alone leaves it
            return 0
        status = self.against_runs(config, report, grids, result)
        result.update(passed=status == 0, wall_s=round(time.monotonic() - started, 1),
                      ngspice_cpu_s=round(children_cpu_s() - cpu_before, 1), workers=args.jobs,
                      listed=[{"row": row, "reason": reason} for row, reason in log.listed],
                      messages=log.messages)
        (self.folder / "predict.json").write_text(json.dumps(result, indent=1) + "\n")
        return status

    def against_runs(self, config, report, grids, result):
        """Runs every state at each flavour's midpoints and judges the interpolant against them."""
        args, log = self.args, self.log
        kit = Kit(report.get("kit") or config["kit"], library=config["library"])
        _, cells = flavour_cells(kit, {name: config["flavours"][name] for name in grids}, lambda line: None)
        params, _ = kit.section("tt")
        model_files = kit.subset_includes()
        jobs = []
        for name, grid in grids.items():
            by_name = {c.name: c for c in cells[name]}
            lacking = sorted(set(grid.states) - set(by_name))
            if lacking:
                raise PredictError(f"leakage.csv holds {name} cells that the cell file lacks: {', '.join(lacking)}")
            for point in gate_points(grid, args.midpoints == "nominal"):
                jobs += [(name, point, by_name[cell]) for cell in grid.states]
        with Runner(self.folder.parent, jobs=args.jobs, use_cache=not args.no_cache) as runner:
            sim = Simulator(runner, model_lines(params, model_files), model_files, args.jobs)
            figures = sim.map(lambda job: characterise(runner, job[2], Corner(job[1][0], job[1][1]), sim.models,
                                                       sim.model_files), jobs,
                              lambda job, done, count: f"midpoints done {done} of {count}: {job[0]} "
                                                       f"{job[1][0]:g} C {job[1][1]:g} V {job[2].name}")
        checked, failed = [], {}
        for (name, point, cell), found in zip(jobs, figures):
            bad = [f for f in found if f.failures]
            if bad:
                line = (f"midpoint run {bad[0].run_id} at {point[0]:g} C {point[1]:g} V failed, "
                        f"{bad[0].state.label}: {'; '.join(bad[0].failures)}")
                log(f"FAILED {name} {cell.name}: {line}")
                failed.setdefault((name, cell.name), line)
                continue
            grid = grids[name]
            checked += [judge(grid, found, point, cell.name, when) for when in grid.states[cell.name]]
        write_checked(self.folder / "midpoints.csv", checked)
        listed = listed_rows(args.listed) if args.listed else None
        status = 1 if failed else 0
        result["midpoint_set"] = args.midpoints
        result["whole"] = not failed
        for name, grid in grids.items():
            # a cell with a failed run is left out whole, its other midpoints unjudged
            mine = [c for c in checked if c.flavour == name and (name, c.cell) not in failed]
            entry = result["flavours"][name]
            entry["failed"] = {cell: line for (flavour_name, cell), line in sorted(failed.items())
                               if flavour_name == name}
            entry["midpoints"] = len({(c.temp, c.vdd) for c in mine})
            entry["states_checked"] = len(mine)
            entry["candidates"] = {form: {"misses": sum(not c.passes(form) for c in mine),
                                          "worst": checked_line(worst(mine, form), form) if mine else None}
                                   for form in CANDIDATES}
            entry["left_out"] = dict(entry["failed"])
            if not mine:
                log(f"MIDPOINT GATE {name}: no state was checked")
                result["whole"] = False
                status = 1
                continue
            found = worst(mine)
            entry["worst"] = checked_line(found)
            log(f"midpoint gate {name}: {entry['states_checked']} states at {entry['midpoints']} midpoints, "
                f"{entry['candidates'][CHOSEN]['misses']} over the bound ({BOUND_RELATIVE:.0%} or "
                f"{BOUND_FLOOR * 1e12:g} pW); worst {checked_line(found)}")
            for form in CANDIDATES:
                log(f"  {form}: {entry['candidates'][form]['misses']} misses, worst "
                    f"{entry['candidates'][form]['worst']}")
            left_out = {}
            for item in mine:
                if not item.passes() and (item.cell not in left_out or item.over() > left_out[item.cell].over()):
                    left_out[item.cell] = item
            entry["left_out"].update({cell: checked_line(item) for cell, item in left_out.items()})
            for cell, item in sorted(left_out.items()):
                base = cell.split("__")[-1]
                row = pending_row(name, base)
                reason = f"left out of the predicted libraries of {name}: worst midpoint {checked_line(item)}"
                log(f"MIDPOINT MISSED {name} {cell}: {checked_line(item)}; listed as {row}")
                log.listed.append((row, reason))
                if listed is None or row not in listed:
                    log(f"  the pending list {'is not given' if listed is None else 'has no row ' + row}")
                    status = 1
        return status


def write_checked(path, checked):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["flavour", "temp_c", "vdd_v", "kind", "cell", "state", "measured_w"]
                        + [f"predicted_w {form}" for form in CANDIDATES] + ["error", "bound_w", "passes", "run"])
        for item in checked:
            writer.writerow([item.flavour, f"{item.temp:g}", f"{item.vdd:g}", item.kind, item.cell, item.when,
                             f"{item.measured:.7g}"] + [f"{item.predicted[form]:.7g}" for form in CANDIDATES]
                            + [f"{item.error() / item.measured:.4g}", f"{bound(item.measured):.4g}",
                               int(item.passes()), item.run])



# A LIBRARY AT A POINT THE GRID LACKS

def point_corner(temp, vdd):
    corner = Corner(float(temp), float(vdd))
    if not corner.named_exactly():
        raise PredictError(f"{temp:g} C {vdd:g} V can't be named exactly ({corner.name}); give whole degrees and "
                           f"supplies in steps of 10 mV")
    return corner


def read_gate(folder, grid):
    """The cells that the midpoint gate left out of a flavour, from the folder's predict.json. The gate must
    have run whole and passed, on the grid that the folder holds now."""
    path = Path(folder) / "predict.json"
    again = f"run predict {folder} --against-runs"
    if not path.is_file():
        raise PredictError(f"{path} is missing: {again} first, so that the midpoint gate has judged the grid")
    try:
        gate = json.loads(path.read_text())
        whole, passed = gate["whole"], gate["passed"]
        entry = gate["flavours"][grid.flavour]
        left_out, failed = dict(entry["left_out"]), dict(entry["failed"])
        temps, vdds, digest = entry["temps"], entry["supplies"], entry["digest"]
    except json.JSONDecodeError as error:
        raise PredictError(f"{path} is not JSON: {error}") from None
    except (KeyError, TypeError, ValueError):
        raise PredictError(f"{path} holds no midpoint gate of {grid.flavour}: {again} first") from None
    if failed or whole is not True:
        lines = "; ".join(f"{cell} {line}" for cell, line in failed.items()) or "a flavour had no state checked"
        raise PredictError(f"{path}: the midpoint gate did not run whole ({lines}); {again} again")
    if passed is not True:
        raise PredictError(f"{path}: the midpoint gate failed; mend what it printed and {again} again")
    if [float(t) for t in temps] != grid.temps or [float(v) for v in vdds] != grid.vdds:
        raise PredictError(f"{path} judged another grid of {grid.flavour} ({', '.join(f'{t:g}' for t in temps)} C; "
                           f"{', '.join(f'{v:g}' for v in vdds)} V) than the folder holds now "
                           f"({', '.join(f'{t:g}' for t in grid.temps)} C; {', '.join(f'{v:g}' for v in grid.vdds)} "
                           f"V); {again} again")
    if digest != grid.digest():
        raise PredictError(f"{path} judged other leakage values of {grid.flavour} than the folder's leakage.csv "
                           f"holds now; {again} again")
    return left_out


def state_line(cell, when, direct, interpolated, run):
    return (f"{cell} {when}: {direct * 1e12:.5g} pW run, {interpolated * 1e12:.5g} pW interpolated, "
            f"{(interpolated - direct) / direct:+.2%}, {abs(interpolated - direct) / bound(direct):.2f} of the "
            f"bound ({run})")


class PredictPoint(Char):
    """A library of each flavour at a point the grid lacks: leakage interpolated as the midpoint gate proved
    it, pin capacitance and the timing of every cell run at the point by char's own code and gates."""

    def __init__(self, args):
        self.point_args = args
        folder, out = Path(args.folder), Path(args.out)
        corner = point_corner(args.temp, args.vdd)
        if out.resolve() == folder.resolve():
            raise PredictError(f"--out {out} is the char folder {folder}, whose libraries and tables predict would "
                               f"overwrite; give a folder of its own")
        # no library of an earlier run is left at the point, whatever this run refuses
        for old in out.glob(f"*_{corner.name}.lib"):
            old.unlink()
        report = read_report(folder)
        cell_file = args.cells or report.get("cell_file")
        self.failed = {}
        _, grids = read_grids(folder, read_config(cell_file), self.failed)
        if args.flavour and args.flavour not in grids:
            raise PredictError(f"{folder} holds no grid of flavour {args.flavour}")
        chosen, skipped = {}, []
        for name, grid in grids.items():
            if args.flavour and name != args.flavour:
                continue
            inside = grid.temps[0] <= corner.temp <= grid.temps[-1] and grid.vdds[0] <= corner.vdd <= grid.vdds[-1]
            if not inside:
                line = (f"{corner.temp:g} C {corner.vdd:g} V lies outside the grid of {name}, {grid.temps[0]:g} to "
                        f"{grid.temps[-1]:g} C and {grid.vdds[0]:g} to {grid.vdds[-1]:g} V")
                if args.flavour:
                    raise PredictError(line)
                skipped.append(line)
                continue
            if corner.temp in grid.temps and corner.vdd in grid.vdds:
                raise PredictError(f"{corner.temp:g} C {corner.vdd:g} V is a corner of the grid of {name}; char "
                                   f"characterises it, so use char")
            chosen[name] = grid
        if not chosen:
            raise PredictError(f"no flavour of {folder} has {corner.temp:g} C {corner.vdd:g} V inside its grid: "
                               + "; ".join(skipped))
        self.corner, self.grids, self.folder, self.skipped = corner, chosen, folder, skipped
        self.gate_left_out = {name: read_gate(folder, grid) for name, grid in chosen.items()}
        self.point_report = {}
        super().__init__(argparse.Namespace(
            cells=cell_file, temps=None, vdd=None, corners=[f"{name}:{corner.temp:g}:{corner.vdd:g}" for name in chosen],
            playback=args.playback, out=str(out), reference=str(out / "reference"), jobs=args.jobs,
            kit=report.get("kit"), no_cache=args.no_cache, refine="all", no_libraries=False))

    def run(self):
        for line in self.skipped:
            self.log(f"not predicted: {line}")
        return super().run()

    def adjust(self, plan, libraries, results):
        """Each cell's leakage becomes the interpolant of the grid at the point; with --against-runs each
        state is held to the direct run of that deck within 5% or 0.5 pW. Cells that the midpoint gate left
        out, that the grid lacks or that miss stay out of the library."""
        log, against = self.log, self.point_args.against_runs
        runs = {(f, c.name, cell.name): figures[0].run_id for (f, c, cell), (figures, _, _) in zip(plan.tasks, results)}
        for (flavour_name, corner), views in libraries.items():
            grid, kept = self.grids[flavour_name], []
            entry = self.point_report.setdefault(flavour_name, {"left_out": {}, "worst": None, "states": 0})
            worst_state = None
            for view in views:
                if view.name in self.gate_left_out[flavour_name]:
                    reason = f"the midpoint gate left it out: {self.gate_left_out[flavour_name][view.name]}"
                elif (flavour_name, view.name) in self.failed:
                    reason = f"a grid corner lacks it: {self.failed[(flavour_name, view.name)]}"
                elif view.name not in grid.states:
                    reason = f"the grid of {self.folder} lacks it"
                elif sorted(grid.states[view.name]) != sorted(view.leakage):
                    reason = "its states differ from the grid's"
                else:
                    reason = None
                if reason:
                    log(f"left out of {library_name(flavour_name, corner)}: {view.name}: {reason}")
                    entry["left_out"][view.name] = reason
                    continue
                interpolated = {when: interpolate(grid.table(view.name, when), corner.temp, corner.vdd)
                                for when in view.leakage}
                run = runs[(flavour_name, corner.name, view.name)]
                misses = []
                for when, direct in view.leakage.items():
                    share = abs(interpolated[when] - direct) / bound(direct)
                    entry["states"] += 1
                    if worst_state is None or share > worst_state[0]:
                        worst_state = (share, state_line(view.name, when, direct, interpolated[when], run))
                    if share > 1:
                        misses.append(state_line(view.name, when, direct, interpolated[when], run))
                if against and misses:
                    log(f"AGAINST RUNS MISSED {flavour_name} {corner.name} {view.name}: {misses[0]}; left out")
                    log.fail(flavour_name, corner, view.name, ["against runs: " + line for line in misses])
                    entry["left_out"][view.name] = misses[0]
                    continue
                view.leakage = interpolated
                kept.append(view)
            if against and worst_state:
                entry["worst"] = worst_state[1]
                log(f"against runs {flavour_name} {corner.name}: {entry['states']} states, worst {worst_state[1]}")
            libraries[(flavour_name, corner)] = kept

    def comment(self, name, corner, views):
        timed = [v.base for v in views if v.timing]
        timing = ("" if not timed else " and NLDM timing" if len(timed) == len(views)
                  else f" and NLDM timing of {', '.join(timed)} (the other cells are untimed)")
        return ([f"{name}: leakage interpolated by idle-leakage-lib predict from the grid of {self.folder} "
                 f"(ln(P) a piecewise cubic in 1/T, then linear in V),",
                 f"pin capacitance{timing} from ngspice runs at this point, process tt, "
                 f"{corner.temp:g} C, {corner.vdd:g} V; header conventions read from "
                 f"{self.kit.liberty_path(self.config['header']).name}."]
                + [note for view in views for note in view.notes] + pull_comment(views))

    def extra_report(self):
        return {"predicted": {"folder": str(self.folder), "temp_c": self.corner.temp, "vdd_v": self.corner.vdd,
                              "interpolant": CHOSEN, "against_runs": self.point_args.against_runs,
                              "flavours": self.point_report}}
