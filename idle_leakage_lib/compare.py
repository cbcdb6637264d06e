import math
from dataclasses import dataclass
from pathlib import Path

from .expressions import ExpressionError, true_vectors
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
