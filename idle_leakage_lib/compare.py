import json
import math
from dataclasses import dataclass
from pathlib import Path

from .config import ConfigError, read_config
from .expressions import ExpressionError, true_vectors
from .kit import Kit, KitError
from .leakage import library_name_corner, table_rows
from .library import LibraryError, read_library

KIT_MEDIAN_BOUND = 0.25      # median per-state leakage error against the kit's shipped tt Liberty


class CompareError(Exception):
    pass


@dataclass
class StateError:
    cell: str
    when: str                # ours
    kit_when: str
    ours: float              # W
    kit: float               # W

    @property
    def error(self):
        """Ours against the kit's, relative to the kit's."""
        return abs(self.ours - self.kit) / self.kit


def vector_key(when, inputs):
    """The one input vector a minterm names, as a sorted tuple of (pin, bit)."""
    try:
        hits = true_vectors(when, inputs)
    except ExpressionError as error:
        raise CompareError(f"when {when!r}: {error}") from None
    if len(hits) != 1:
        raise CompareError(f"when {when!r} covers {len(hits)} input vectors, not one")
    return tuple(sorted(hits[0].items()))


def kit_leakage(path, cells):
    """{cell: (inputs, {when: W})} of the kit's shipped Liberty, read from its leakage_power groups."""
    try:
        found = read_library(path, cells)
    except LibraryError as error:
        raise CompareError(str(error)) from None
    leakage = {}
    for name, cell in found.items():
        whens = [group.when for group in cell.leakage]
        if None in whens:
            raise CompareError(f"{Path(path).name} {name} has a leakage_power group without when")
        if len(set(whens)) != len(whens):
            raise CompareError(f"{Path(path).name} {name} gives one when in two leakage_power groups")
        leakage[name] = (cell.inputs, {group.when: group.value for group in cell.leakage})
    return leakage


def by_minterm(cell, side, states, inputs):
    """{vector: (when, W)} of (when, W) pairs, where no two name one vector."""
    found = {}
    for when, value in states:
        key = vector_key(when, inputs)
        if key in found:
            raise CompareError(f"{cell}: {side} gives {found[key][0]!r} and {when!r} for one vector")
        found[key] = (when, value)
    return found


def state_errors(cell, inputs, ours, kit_inputs, kit):
    """Each of our states against the kit's state of the same minterm, every minterm paired once on each side."""
    if sorted(inputs) != sorted(kit_inputs):
        raise CompareError(f"{cell}: inputs {inputs} differ from the kit's {kit_inputs}")
    theirs = by_minterm(cell, "the kit", kit.items(), kit_inputs)
    mine = by_minterm(cell, "our leakage", ours.items(), inputs)
    for key, (kit_when, _) in sorted(theirs.items()):
        if key not in mine:
            raise CompareError(f"{cell}: the kit's state {kit_when} has no state of ours")
    errors = []
    for key, (when, value) in mine.items():
        if key not in theirs:
            raise CompareError(f"{cell}: the kit has no state {when}")
        kit_when, kit_value = theirs[key]
        if not (math.isfinite(kit_value) and kit_value > 0):
            raise CompareError(f"{cell}: the kit's state {kit_when} is {kit_value!r}")
        errors.append(StateError(cell, when, kit_when, value, kit_value))
    return errors


def median(values):
    values = sorted(values)
    if not values:
        raise CompareError("no value to take the median of")
    middle = len(values) // 2
    return values[middle] if len(values) % 2 else (values[middle - 1] + values[middle]) / 2


@dataclass
class KitGate:
    """The kit median of one library: each cell's median per-state error, and the cells it leaves out."""
    medians: dict            # cell -> median per-state error
    errors: dict             # cell -> [StateError]
    left_out: list           # cells whose median misses the bound
    kept: list               # cells within it

    @property
    def library_median(self):
        """The median over every state of the kept cells, or None where none is kept."""
        values = [e.error for name in self.kept for e in self.errors[name]]
        return median(values) if values else None

    @property
    def median_before(self):
        return median([e.error for errors in self.errors.values() for e in errors])


def kit_gate(cells, kit_cells, bound=KIT_MEDIAN_BOUND):
    """Judges each (name, inputs, {when: W}) cell against the kit's {name: (inputs, {when: W})}."""
    medians, errors, left_out, kept = {}, {}, [], []
    for name, inputs, states in cells:
        if name not in kit_cells:
            raise CompareError(f"the kit's Liberty has no cell {name}")
        errors[name] = state_errors(name, inputs, states, *kit_cells[name])
        medians[name] = median([e.error for e in errors[name]])
        (left_out if medians[name] > bound else kept).append(name)
    return KitGate(medians, errors, left_out, kept)


# COMPARE COMMAND

BIN_FACTOR = 2               # histogram bins of ours / kit
WRITTEN_RELATIVE = 1e-6      # a library value against the written column of leakage.csv, seven digits written
COLUMNS = ("flavour", "corner", "role", "cell", "state", "power_w", "written_w", "failures")


def corner_of(stem):
    """The flavour and corner that a library's name gives, whether or not the file was written."""
    found = library_name_corner(stem)
    if found is None:
        raise CompareError(f"{stem} is not named FLAVOUR_TTTC_VvVV, so its corner is unknown")
    return found


def ratio_bin(ratio):
    """The bin of a ratio: k holds [2^k, 2^(k+1))."""
    if not (math.isfinite(ratio) and ratio > 0):
        raise CompareError(f"a ratio of {ratio!r} has no bin")
    return math.floor(math.log(ratio, BIN_FACTOR))


def histogram(ratios):
    """Text lines of the ratios ours / kit, one bin of a factor of 2 a line labelled by its powers, with a mark a
    state; labels and bars are padded so that every bar and every count starts in one column."""
    counts = {}
    for ratio in ratios:
        counts[ratio_bin(ratio)] = counts.get(ratio_bin(ratio), 0) + 1
    if not counts:
        return []
    bins = range(min(counts), max(counts) + 1)
    labels = {k: f"[{BIN_FACTOR}^{k}, {BIN_FACTOR}^{k + 1})" for k in bins}
    width, longest = max(map(len, labels.values())), max(counts.values())
    return [f"    {labels[k]:{width}s}  {'#' * counts.get(k, 0):{longest}s}  {counts.get(k, 0)}" for k in bins]


@dataclass
class MeasuredCell:
    name: str
    states: dict             # when -> W measured, held levels averaged as the writer does
    written: dict            # when -> W as leakage.csv's written column gives it, None where not written

    @property
    def is_written(self):
        return any(value is not None for value in self.written.values())


def positive(text, where, what):
    try:
        value = float(text)
    except ValueError:
        raise CompareError(f"{where}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CompareError(f"{where}: {what} is {value}")
    if value <= 0:
        raise CompareError(f"{where}: {what} {value} W is not positive")
    return value


def measured_states(path, flavour, corner):
    """{cell: MeasuredCell} of one flavour and corner, from leakage.csv. A state of that corner that failed in
    char, or whose power is not a positive number, fails the read with its line."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    groups, written = {}, {}
    with open(path, newline="") as handle:
        for where, row in table_rows(handle, path, COLUMNS, CompareError):
            if (row["flavour"], row["corner"], row["role"]) != (flavour, corner.name, "grid"):
                continue
            where = f"{where}: {flavour} {corner.name} {row['cell']} {row['state']}"
            if row["failures"].strip():
                raise CompareError(f"{where} failed in char ({row['failures']}), so it can't be compared")
            groups.setdefault(row["cell"], {}).setdefault(row["state"], []).append(
                positive(row["power_w"], where, "power_w"))
            value = positive(row["written_w"], where, "written_w") if row["written_w"].strip() else None
            states = written.setdefault(row["cell"], {})
            if states.get(row["state"], value) != value:
                raise CompareError(f"{where}: written_w {value!r} differs from {states[row['state']]!r} in an "
                                   f"earlier row of the state")
            states[row["state"]] = value
    if not groups:
        raise CompareError(f"{path} holds no state of {flavour} at {corner.name}")
    for name, states in written.items():
        blank = sorted(when for when, value in states.items() if value is None)
        if blank and len(blank) < len(states):
            raise CompareError(f"{path.name} gives {name} as written with no written_w for {', '.join(blank)}")
    return {name: MeasuredCell(name, {when: sum(v) / len(v) for when, v in states.items()}, written[name])
            for name, states in groups.items()}


def check_written(library, cells):
    """The written library against leakage.csv's written column both ways, cells by name and states by minterm;
    the first difference fails."""
    listed = {name for name, cell in cells.items() if cell.is_written}
    for name in sorted(set(library) | listed):
        if name not in cells:
            raise CompareError(f"{name} is written but leakage.csv has no state of it")
        if name not in library:
            raise CompareError(f"leakage.csv gives {name} as written and the library has no cell of it")
        if name not in listed:
            raise CompareError(f"{name} is written but leakage.csv's written column is blank for it")
        inputs, groups = library[name].inputs, library[name].leakage
        if any(group.when is None for group in groups):
            raise CompareError(f"{name} has a leakage_power group without when")
        held = by_minterm(name, "the library", [(group.when, group.value) for group in groups], inputs)
        given = by_minterm(name, "leakage.csv", cells[name].written.items(), inputs)
        for key, (when, _) in sorted(given.items()):
            if key not in held:
                raise CompareError(f"leakage.csv gives {name} {when} as written and the library has no group of "
                                   f"that state")
        for key, (when, value) in held.items():
            if key not in given:
                raise CompareError(f"the library gives {name} {when}, and leakage.csv gives no written value of "
                                   f"that state")
            listed_value = given[key][1]
            if abs(value - listed_value) > WRITTEN_RELATIVE * abs(listed_value):
                raise CompareError(f"{name} {when}: the library gives {value:.7g} W and leakage.csv's written "
                                   f"column {listed_value!r}")


def written_library(path, cells):
    """{name: LibraryCell} of the library file, checked against leakage.csv, or None where no file is written.
    A missing file of which leakage.csv gives written values fails, because what the library holds is unknown."""
    if not path.is_file():
        listed = sorted(name for name, cell in cells.items() if cell.is_written)
        if listed:
            raise CompareError(f"{path.name} is missing, and leakage.csv gives {len(listed)} cells as written in it "
                               f"({', '.join(listed)})")
        return None
    try:
        library = read_library(path)
    except LibraryError as error:
        raise CompareError(str(error)) from None
    check_written(library, cells)
    return library


def extremes(states):
    """The most and the least leaky of {label: W}, each (label, W); the first in sorted order wins a tie."""
    ordered = sorted(states.items())
    return max(ordered, key=lambda item: item[1]), min(ordered, key=lambda item: item[1])


def sibling_leakage(folder, flavour):
    """{corner name: {cell: cell_leakage_power W}} of every written library of the flavour in the folder."""
    siblings = {}
    for path in sorted(Path(folder).glob(f"{flavour}_*.lib")):
        try:
            found_flavour, corner = corner_of(path.stem)
        except CompareError:
            continue
        if found_flavour != flavour:
            continue
        try:
            cells = read_library(path)
        except LibraryError as error:
            raise CompareError(str(error)) from None
        siblings[corner.name] = {name: cell.cell_leakage for name, cell in cells.items()
                                 if cell.cell_leakage is not None}
    return siblings


def leakiest_corners(siblings):
    """{cell: ((hottest corner, W), (coolest corner, W))}: the corners where its cell_leakage_power is highest and
    lowest."""
    cells = sorted({name for figures in siblings.values() for name in figures})
    found = {}
    for name in cells:
        figures = {corner: values[name] for corner, values in siblings.items() if name in values}
        found[name] = extremes(figures)
    return found


def base_name(cell):
    return cell.rsplit("__", 1)[-1]


class Compare:
    def __init__(self, args):
        self.args = args

    def run(self, log=print):
        args = self.args
        path = Path(args.library)
        flavour, corner = corner_of(path.stem)
        folder = path.parent
        report_path = folder / "report.json"
        try:
            report = json.loads(report_path.read_text())
            kit_name, kit_devices = report["kit"], bool(report["flavours"][flavour]["kit_devices"])
            cell_file = report.get("cell_file")
        except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
            raise CompareError(f"no report.json of char beside {path.name} that gives its kit and flavour "
                               f"{flavour}: {error}") from None
        try:
            config = read_config(cell_file)
        except ConfigError as error:
            raise CompareError(f"the cell file that {report_path} names: {error}") from None
        try:
            kit = Kit(kit_name, library=args.kit)
        except KitError as error:
            raise CompareError(f"kit library {args.kit}: {error}") from None

        # The kit corners are those of the cell file's own cell library, so another library's corners are unknown.
        if args.kit != config["library"]:
            raise CompareError(f"--kit {args.kit} names another cell library than {config['library']}, whose kit "
                               f"corners the cell file {cell_file or 'packaged with idle-leakage-lib'} lists, so "
                               f"the corners that {args.kit} ships are unknown")
        cells = measured_states(folder / "leakage.csv", flavour, corner)
        library = written_library(path, cells)
        written = library is not None
        held = sorted(library) if written else []
        log(f"compare {flavour} at {corner.name} ({len(cells)} cells, "
            f"{'written as ' + path.name if written else 'not written, from leakage.csv alone'})")
        if written:
            log(f"  {path.name} holds {len(held)} of the {len(cells)} cells: {', '.join(base_name(n) for n in held)}")
        else:
            log(f"  {path.name} is not written, so it holds no cell")
        result = {"library": path.stem, "flavour": flavour, "corner": corner.name, "written": written,
                  "cells_written": held, "not_written": sorted(set(cells) - set(held)), "kit": args.kit,
                  "kit_devices": kit_devices, "cells": {}}
        failures = []

        # AGAINST THE KIT
        kit_path = kit.liberty_path(corner.kit_name)
        if corner.kit_name in config["kit_corners"]:
            if not kit_path.is_file():
                raise CompareError(f"the kit's Liberty of {corner.kit_name}, {kit_path}, is missing, so {path.stem} "
                                   f"can't be compared with the kit")
            names = {name: kit.cell_name(base_name(name)) for name in cells}
            shipped = kit_leakage(kit_path, sorted(set(names.values())))
            kit_cells = {name: shipped[names[name]] for name in cells}
            gate = kit_gate([(name, kit_cells[name][0], cells[name].states) for name in sorted(cells)], kit_cells)
            result["kit_liberty"] = kit_path.name
            for name in sorted(cells):
                errors = gate.errors[name]
                signed = median([(e.ours - e.kit) / e.kit for e in errors])
                log(f"  {name}: median |ours - kit| / kit {gate.medians[name]:.1%}, signed {signed:+.1%}")
                for line in histogram([e.ours / e.kit for e in errors]):
                    log(line)
                result["cells"][name] = {"kit_median": gate.medians[name], "signed_median": signed,
                                         "ratios": {e.when: e.ours / e.kit for e in errors}}
            every = [e for name in cells for e in gate.errors[name]]
            result["median_all_cells"] = median([e.error for e in every])
            log(f"  {flavour}: median over every state {result['median_all_cells']:.1%}")
            for line in histogram([e.ours / e.kit for e in every]):
                log(line)
            if kit_devices:
                failures += self.judge(gate, cells, held, kit_cells, path, kit_path, result, log)
            else:
                log(f"  {flavour}'s devices differ from the kit's, so no median gate applies")
        else:
            log(f"  no kit comparison was made at {corner.name}: {corner.kit_name} is not a kit corner of the cell "
                f"file {cell_file or 'packaged with idle-leakage-lib'}")

        # EXTREMES
        for name in sorted(cells):
            most, least = extremes(cells[name].states)
            result["cells"].setdefault(name, {}).update({"most": most, "least": least})
            log(f"  {name}: most leaky {most[0]} {most[1] * 1e12:.4g} pW, least {least[0]} {least[1] * 1e12:.4g} pW")
        every = {f"{name} {when}": value for name in cells for when, value in cells[name].states.items()}
        result["most"], result["least"] = extremes(every)
        log(f"  {flavour}: most leaky {result['most'][0]} {result['most'][1] * 1e12:.4g} pW, least "
            f"{result['least'][0]} {result['least'][1] * 1e12:.4g} pW")

        # LEAKIEST CORNER
        corners = leakiest_corners(sibling_leakage(folder, flavour))
        result["corners"] = {name: {"highest": high, "lowest": low} for name, (high, low) in corners.items()}
        for name, (high, low) in corners.items():
            log(f"  {name}: cell_leakage_power highest at {high[0]} ({high[1] * 1e12:.4g} pW), lowest at {low[0]} "
                f"({low[1] * 1e12:.4g} pW)")
        result["failures"] = failures
        if failures:
            log(f"compare failed: {'; '.join(failures)}")
        if args.json:
            Path(args.json).parent.mkdir(parents=True, exist_ok=True)
            Path(args.json).write_text(json.dumps(result, indent=1) + "\n")
        return 1 if failures else 0

    def judge(self, gate, cells, held, kit_cells, path, kit_path, result, log):
        """The kit median gate of a kit-device library: a cell that the library holds must be within the bound on
        the values written, and a cell over it that the library lacks is listed as left out. Returns the failures."""
        left_out = {name: gate.medians[name] for name in gate.left_out if name not in held}
        result["left_out"], result["median_kept_cells"] = left_out, gate.library_median
        log(f"  kit median gate ({KIT_MEDIAN_BOUND:.0%}), the devices being the kit's: {len(gate.kept)} of "
            f"{len(cells)} cells within it")
        if left_out:
            log("  left out by the kit median: " + ", ".join(f"{base_name(name)} {value:.1%}"
                                                            for name, value in left_out.items()))
        unwritten = [name for name in gate.kept if name not in held]
        if unwritten:
            log("  within the bound and not written: " + ", ".join(f"{base_name(name)} {gate.medians[name]:.1%}"
                                                                  for name in unwritten))

        # The gate of char and of predict judges the values that the library holds, and predict writes the
        # interpolant there, so a written cell is judged on leakage.csv's written column and not on power_w.
        failures = []
        if held:
            written = kit_gate([(name, kit_cells[name][0], cells[name].written) for name in held], kit_cells)
            for name in held:
                result["cells"][name]["written_median"] = written.medians[name]
            for name in written.left_out:
                line = (f"{name}: {path.name} holds it with a median per-state error of {written.medians[name]:.1%} "
                        f"against {kit_path.name}, over {KIT_MEDIAN_BOUND:.0%}")
                log(f"  KIT MEDIAN FAILED {line}")
                failures.append(line)
        return failures
