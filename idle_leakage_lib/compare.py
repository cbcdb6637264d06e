import csv
import json
import math
from dataclasses import dataclass
from pathlib import Path

from .expressions import ExpressionError, true_vectors
from .kit import Kit, KitError
from .leakage import library_name_corner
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


def state_errors(cell, inputs, ours, kit_inputs, kit):
    """Each of our states against the kit's state of the same minterm."""
    if sorted(inputs) != sorted(kit_inputs):
        raise CompareError(f"{cell}: inputs {inputs} differ from the kit's {kit_inputs}")
    by_vector = {}
    for when, value in kit.items():
        key = vector_key(when, kit_inputs)
        if key in by_vector:
            raise CompareError(f"{cell}: the kit gives {by_vector[key][0]!r} and {when!r} for one vector")
        by_vector[key] = (when, value)
    errors = []
    for when, value in ours.items():
        key = vector_key(when, inputs)
        if key not in by_vector:
            raise CompareError(f"{cell}: the kit has no state {when}")
        kit_when, kit_value = by_vector[key]
        if not (math.isfinite(kit_value) and kit_value > 0):
            raise CompareError(f"{cell}: the kit's state {kit_when} is {kit_value!r}")
        errors.append(StateError(cell, when, kit_when, value, kit_value))
    if len(errors) != len(by_vector):
        raise CompareError(f"{cell}: {len(errors)} states against the kit's {len(by_vector)}")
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
    """Text lines of the ratios ours / kit, one bin of a factor of 2 a line, with a mark a state."""
    counts = {}
    for ratio in ratios:
        counts[ratio_bin(ratio)] = counts.get(ratio_bin(ratio), 0) + 1
    return [f"    {f'[{BIN_FACTOR ** k:g}, {BIN_FACTOR ** (k + 1):g})':16s} {'#' * counts.get(k, 0):24s} {counts.get(k, 0)}"
            for k in range(min(counts), max(counts) + 1)] if counts else []


@dataclass
class MeasuredCell:
    name: str
    states: dict             # when -> W measured, held levels averaged as the writer does
    written: dict            # when -> W as leakage.csv's written column gives it, None where not written


def measured_states(path, flavour, corner):
    """{cell: MeasuredCell} of one flavour and corner, from leakage.csv."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    groups, written = {}, {}
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), 2):
            try:
                if (row["flavour"], row["corner"]) != (flavour, corner.name) or row["role"] != "grid":
                    continue
                groups.setdefault(row["cell"], {}).setdefault(row["state"], []).append(float(row["power_w"]))
                value = row["written_w"].strip()
                written.setdefault(row["cell"], {})[row["state"]] = float(value) if value else None
            except (KeyError, ValueError, AttributeError) as error:
                raise CompareError(f"{path.name} line {number} not understood: {error}") from None
    if not groups:
        raise CompareError(f"{path} holds no state of {flavour} at {corner.name}")
    return {name: MeasuredCell(name, {when: sum(v) / len(v) for when, v in states.items()}, written[name])
            for name, states in groups.items()}


def check_written(library, cells):
    """Each value of the written library against leakage.csv's written column; the first that differs fails."""
    for name, cell in library.items():
        if name not in cells:
            raise CompareError(f"{name} is written but leakage.csv has no state of it")
        for group in cell.leakage:
            listed = cells[name].written.get(group.when)
            if listed is None or abs(group.value - listed) > WRITTEN_RELATIVE * abs(listed):
                raise CompareError(f"{name} {group.when}: the library gives {group.value:.7g} W and leakage.csv's "
                                   f"written column {listed!r}")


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
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise CompareError(f"no report.json of char beside {path.name} that gives its kit and flavour "
                               f"{flavour}: {error}") from None
        try:
            kit = Kit(kit_name, library=args.kit)
        except KitError as error:
            raise CompareError(f"kit library {args.kit}: {error}") from None
        cells = measured_states(folder / "leakage.csv", flavour, corner)
        written = path.is_file()
        if written:
            try:
                check_written(read_library(path), cells)
            except LibraryError as error:
                raise CompareError(str(error)) from None
        log(f"compare {flavour} at {corner.name} ({len(cells)} cells, "
            f"{'written as ' + path.name if written else 'not written, from leakage.csv alone'})")
        result = {"library": path.stem, "flavour": flavour, "corner": corner.name, "written": written,
                  "kit": args.kit, "kit_devices": kit_devices, "cells": {}}

        # AGAINST THE KIT
        kit_path = kit.liberty_path(corner.kit_name)
        if kit_path.is_file():
            names = {name: kit.cell_name(base_name(name)) for name in cells}
            shipped = kit_leakage(kit_path, sorted(set(names.values())))
            gate = kit_gate([(name, shipped[names[name]][0], cells[name].states) for name in sorted(cells)],
                            {name: shipped[names[name]] for name in cells})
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
                result["left_out"], result["median_kept_cells"] = gate.left_out, gate.library_median
                log(f"  kit median gate ({KIT_MEDIAN_BOUND:.0%}), the devices being the kit's: "
                    f"{len(gate.kept)} of {len(cells)} cells within it"
                    + (f", {', '.join(base_name(n) for n in gate.left_out)} left out" if gate.left_out else ""))
            else:
                log(f"  {flavour}'s devices differ from the kit's, so no median gate applies")
        else:
            log(f"  no kit comparison was made at {corner.name}: the kit ships no {corner.kit_name} Liberty")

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
        if args.json:
            Path(args.json).parent.mkdir(parents=True, exist_ok=True)
            Path(args.json).write_text(json.dumps(result, indent=1) + "\n")
        return 0
