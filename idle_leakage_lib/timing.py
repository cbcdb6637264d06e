import bisect
import math
from dataclasses import dataclass, field
from importlib import resources
from string import Template

from .cells import SUPPLY_PINS, minterm
from .leakage import PG_VOLTAGE
from .spice import ITERATION_LIMITS

# The largest time step is this share of the output transition of the coarse pass, chosen so that
# halving it moves no delay or slew by more than 0.5% at the corners of a table. Tying it to the
# input ramp as well changed no figure by more than 0.07% and cost up to 3.6 times the CPU.
STEP_FRACTION = 1 / 50
RELTOL = 1e-4
# With the default charge tolerance (1e-14 C) a g5v0 transient at 5 V can shrink its step for good
# just past a source corner; 1e-16 C ends it and moves no figure by more than 0.07%.
CHGTOL = 1e-16
START = 20e-12               # s, before the rising input edge
COARSE_SETTLE = 8e-9         # s, the coarse pass's window after each input edge
COARSE_STEPS = 400           # steps at least across that window
SETTLE_TRANSITIONS = 4       # output transitions after the delay before the next edge
SETTLE_MARGIN = 20e-12       # s
# A g5v0 nor2_4 deck at 5 V crawled for good with the print step of tran equal to its largest
# step and ended with the two apart, so the print step is twice the largest step.

# the unseen-point gate and the merging of side states
GATE_RELATIVE = 0.05
GATE_FLOOR = 2e-12           # s
MERGE_RELATIVE = 0.025
MERGE_FLOOR = 1e-12          # s
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class TimingError(Exception):
    pass


@dataclass(frozen=True)
class Thresholds:
    """Shares of the supply at which delays and slews are measured, as the Liberty header gives them."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate: float

    @classmethod
    def from_header(cls, header):
        share = {k: header[k] / 100 for k in header if k.endswith("_pct_rise") or k.endswith("_pct_fall")}
        return cls(share["input_threshold_pct_rise"], share["input_threshold_pct_fall"],
                   share["output_threshold_pct_rise"], share["output_threshold_pct_fall"],
                   share["slew_lower_threshold_pct_rise"], share["slew_upper_threshold_pct_rise"],
                   share["slew_lower_threshold_pct_fall"], share["slew_upper_threshold_pct_fall"],
                   header["slew_derate_from_library"])

    def ramp(self, transition):
        """The full-swing time of a straight input ramp whose Liberty transition is the given one."""
        return transition * self.derate / (self.slew_upper_rise - self.slew_lower_rise)


@dataclass(frozen=True)
class Arc:
    """One input to one output in one state of the other inputs."""
    pin: str
    output: str
    side: tuple                  # ((input, 0 or 1), ...) of the other inputs
    positive: bool               # the output follows the input

    @property
    def sense(self):
        return "positive_unate" if self.positive else "negative_unate"

    @property
    def side_vector(self):
        return dict(self.side)

    @property
    def label(self):
        side = "".join(f"{p}{v}" for p, v in self.side)
        return f"{self.pin}_{self.output}" + (f"_{side}" if side else "")


def timing_arcs(cell):
    """Every input, output and side vector under which the output follows or inverts the input."""
    arcs = []
    for output in cell.outputs:
        for pin in cell.inputs:
            others = [p for p in cell.inputs if p != pin]
            for vector in cell.states():
                if vector[pin]:
                    continue
                low = cell.evaluate(vector)[output]
                high = cell.evaluate({**vector, pin: 1})[output]
                if "z" in (low, high) or low == high:
                    continue
                arcs.append(Arc(pin, output, tuple((p, vector[p]) for p in others), high == 1))
    return arcs


@dataclass(frozen=True)
class Point:
    transition: float            # s, the Liberty input transition
    load: float                  # F


@dataclass
class Measured:
    """One point of one arc, in seconds."""
    cell_rise: float
    cell_fall: float
    rise_transition: float
    fall_transition: float
    input_transition: float

    def get(self, kind):
        return getattr(self, kind)


# DECK

def number(value):
    return f"{value:.6g}"


def build_timing_deck(cell, arc, corner, thresholds, points, models, fraction=STEP_FRACTION, tie_to_ramp=False):
    """One process for every point of one arc: a coarse transient, then a fine one whose step and
    window follow the coarse pass's output transitions and delays. Each transient has a rising and
    then a falling input edge. tie_to_ramp also bounds the step by the input ramp."""
    vdd = corner.vdd
    side = arc.side_vector
    sources = []
    for port in cell.ports:
        node = port.lower()
        if port in SUPPLY_PINS:
            sources.append(f"v_{node} {node} 0 {vdd if PG_VOLTAGE[port] == 'vdd' else 0:g}")
        elif port in side:
            sources.append(f"v_{node} {node} 0 {vdd * side[port]:g}")
    out, pin = arc.output.lower(), arc.pin.lower()

    # first output edge follows the rising input for a positive arc
    first, second = ("rise", "fall") if arc.positive else ("fall", "rise")
    levels = {"rise": (thresholds.output_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise),
              "fall": (thresholds.output_fall, thresholds.slew_upper_fall, thresholds.slew_lower_fall)}

    def measures(prefix, number_of_edge, edge):
        """Delay from the input edge and the output transition, one output edge."""
        input_edge, input_level = (("rise", thresholds.input_rise) if number_of_edge == 1
                                   else ("fall", thresholds.input_fall))
        delay_level, from_level, to_level = levels[edge]
        return [f"meas tran {prefix}d{number_of_edge} trig v({pin}) val={number(vdd * input_level)} "
                f"{input_edge}=1 targ v({out}) val={number(vdd * delay_level)} {edge}=1",
                f"meas tran {prefix}t{number_of_edge} trig v({out}) val={number(vdd * from_level)} {edge}=1 "
                f"targ v({out}) val={number(vdd * to_level)} {edge}=1"]

    lines, expected = [], []
    for index, point in enumerate(points):
        k = f"k{index}_"
        ramp = thresholds.ramp(point.transition)
        coarse_end = START + ramp + COARSE_SETTLE
        coarse_stop = coarse_end + ramp + COARSE_SETTLE
        coarse_step = max(ramp / 4, COARSE_SETTLE / COARSE_STEPS)
        lines += [f"* point {index}: transition {point.transition:.6g} s, load {point.load:.6g} F",
                  f"alter cload = {number(point.load)}",
                  f"alter @vin[pwl] = [ 0 0 {number(START)} 0 {number(START + ramp)} {vdd:g} "
                  f"{number(coarse_end)} {vdd:g} {number(coarse_end + ramp)} 0 ]",
                  f"tran {number(2 * coarse_step)} {number(coarse_stop)} 0 {number(coarse_step)}"]
        lines += measures(f"{k}c", 1, first) + measures(f"{k}c", 2, second)
        lines += [f"let {k}step = {number(ramp * fraction if tie_to_ramp else 1.0)}",
                  f"if {k}ct1 * {number(fraction)} < {k}step",
                  f"  let {k}step = {k}ct1 * {number(fraction)}",
                  "end",
                  f"if {k}ct2 * {number(fraction)} < {k}step",
                  f"  let {k}step = {k}ct2 * {number(fraction)}",
                  "end",
                  f"let {k}e1 = {number(START + ramp)}",
                  f"let {k}e2 = {number(START + ramp + SETTLE_MARGIN)} + {k}cd1 + {SETTLE_TRANSITIONS} * {k}ct1",
                  f"let {k}e3 = {k}e2 + {number(ramp)}",
                  f"let {k}stop = {k}e3 + {number(SETTLE_MARGIN)} + {k}cd2 + {SETTLE_TRANSITIONS} * {k}ct2",
                  f"alter @vin[pwl] = [ 0 0 {number(START)} 0 $&{k}e1 {vdd:g} $&{k}e2 {vdd:g} $&{k}e3 0 ]",
                  f"let {k}print = 2 * {k}step",
                  f"tran $&{k}print $&{k}stop 0 $&{k}step"]
        lines += measures(k, 1, first) + measures(k, 2, second)
        lines += [f"meas tran {k}tin trig v({pin}) val={number(vdd * thresholds.slew_lower_rise)} rise=1 "
                  f"targ v({pin}) val={number(vdd * thresholds.slew_upper_rise)} rise=1",
                  "destroy all", ""]
        expected += [f"{k}d1", f"{k}t1", f"{k}d2", f"{k}t2", f"{k}tin"]
    template = Template(resources.files("idle_leakage_lib.decks").joinpath("timing.sp").read_text())
    side_text = " ".join(f"{p}={v}" for p, v in arc.side) or "no side input"
    deck = template.substitute(
        cell=cell.name, pin=arc.pin, output=arc.output, side=side_text, corner=corner.name, count=len(points),
        limits=ITERATION_LIMITS, models=models, temp=f"{corner.temp:g}", reltol=f"{RELTOL:g}",
        chgtol=f"{CHGTOL:g}",
        subckt=cell.netlist(), ports=" ".join(p.lower() for p in cell.ports), sources="\n".join(sources),
        pin_node=pin, output_node=out, points="\n".join(lines))
    return deck, expected


def read_points(arc, points, result):
    """Measured figures of every point, or raises where the run failed."""
    if result.failures:
        raise TimingError(f"run {result.run_id}: {'; '.join(result.failures)}")
    found = []
    for index, _ in enumerate(points):
        value = {name: result.measures[f"k{index}_{name}"] for name in ("d1", "t1", "d2", "t2", "tin")}
        # a slow input can cross its threshold after the output does, so a delay may be negative
        if not all(math.isfinite(v) for v in value.values()) or min(value["t1"], value["t2"], value["tin"]) <= 0:
            raise TimingError(f"run {result.run_id}: point {index} has a transition that is not positive "
                              f"or a figure that is not a number: {value}")
        if arc.positive:
            figures = Measured(value["d1"], value["d2"], value["t1"], value["t2"], value["tin"])
        else:
            figures = Measured(value["d2"], value["d1"], value["t2"], value["t1"], value["tin"])
        found.append(figures)
    return found


def run_arc(runner, cell, arc, corner, thresholds, points, models, model_files, fraction=STEP_FRACTION,
            tie_to_ramp=False):
    deck, expected = build_timing_deck(cell, arc, corner, thresholds, points, models, fraction, tie_to_ramp)
    name = f"time_{cell.flavour}_{corner.name}_{cell.name}_{arc.label}"
    result = runner.run(name, deck, model_files, expected)
    return read_points(arc, points, result), result


# TABLES

@dataclass
class Table:
    index_1: list                # s, input transition
    index_2: list                # F, output load
    values: list                 # [i][j], s

    def at(self, transition, load):
        """Bilinear interpolation in the grid cell holding the point, extrapolating from the end cells."""
        i = interval(self.index_1, transition)
        j = interval(self.index_2, load)
        x1, x2 = self.index_1[i], self.index_1[i + 1]
        y1, y2 = self.index_2[j], self.index_2[j + 1]
        u, v = (transition - x1) / (x2 - x1), (load - y1) / (y2 - y1)
        q11, q12 = self.values[i][j], self.values[i][j + 1]
        q21, q22 = self.values[i + 1][j], self.values[i + 1][j + 1]
        return (1 - u) * (1 - v) * q11 + (1 - u) * v * q12 + u * (1 - v) * q21 + u * v * q22


def interval(axis, value):
    if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
        raise TimingError(f"index {axis} needs two or more rising values")
    return min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)


def grid_points(index_1, index_2):
    return [Point(t, c) for t in index_1 for c in index_2]


def centre_points(index_1, index_2):
    """The arithmetic centre of every grid cell, as the unseen points of the gate."""
    return [Point((a + b) / 2, (c + d) / 2) for a, b in zip(index_1, index_1[1:])
            for c, d in zip(index_2, index_2[1:])]


def within(value, reference, relative, floor):
    return abs(value - reference) <= max(relative * abs(reference), floor)


@dataclass
class SideState:
    """The tables of one arc from its grid run, and its direct runs at the centres."""
    arc: Arc
    tables: dict                 # kind -> Table
    centres: list                # [(Point, Measured)]
    run_id: str


def side_state(arc, index_1, index_2, measured, run_id):
    """Splits one run's figures, grid points first and then centres, into tables and unseen points."""
    grid = len(index_1) * len(index_2)
    tables = {}
    for kind in KINDS:
        values = [[measured[i * len(index_2) + j].get(kind) for j in range(len(index_2))]
                  for i in range(len(index_1))]
        tables[kind] = Table(list(index_1), list(index_2), values)
    return SideState(arc, tables, list(zip(centre_points(index_1, index_2), measured[grid:])), run_id)


# GROUPS

@dataclass
class TimingGroup:
    pin: str
    output: str
    positive: bool
    states: list                 # [SideState], all of one sense
    when: str = None             # None where the group holds every side state of its pin
    tables: dict = field(default_factory=dict)

    @property
    def sense(self):
        return "positive_unate" if self.positive else "negative_unate"

    @property
    def label(self):
        return f"{self.pin}->{self.output}" + (f" when {self.when}" if self.when else "")


def tables_agree(first, second, relative=MERGE_RELATIVE, floor=MERGE_FLOOR):
    """Two side states agree where every table value and every centre is within the limit."""
    for kind in KINDS:
        for row_a, row_b in zip(first.tables[kind].values, second.tables[kind].values):
            if not all(within(a, b, relative, floor) and within(b, a, relative, floor) for a, b in zip(row_a, row_b)):
                return False
        for (_, a), (_, b) in zip(first.centres, second.centres):
            if not (within(a.get(kind), b.get(kind), relative, floor)
                    and within(b.get(kind), a.get(kind), relative, floor)):
                return False
    return True


def group_states(cell, states):
    """Side states of one pin, output and sense share a group where their tables agree; a group's
    table is the slowest of its states at every point."""
    groups = []
    for state in states:
        arc = state.arc
        for group in groups:
            if ((group.pin, group.output, group.positive) == (arc.pin, arc.output, arc.positive)
                    and all(tables_agree(state, other) for other in group.states)):
                group.states.append(state)
                break
        else:
            groups.append(TimingGroup(arc.pin, arc.output, arc.positive, [state]))
    for group in groups:
        every = [s for s in states if (s.arc.pin, s.arc.output) == (group.pin, group.output)]
        if len(every) != len(group.states):
            names = [p for p, _ in group.states[0].arc.side]
            group.when = " | ".join(minterm(names, s.arc.side_vector) for s in group.states)
        for kind in KINDS:
            first = group.states[0].tables[kind]
            values = [[max(s.tables[kind].values[i][j] for s in group.states) for j in range(len(first.index_2))]
                      for i in range(len(first.index_1))]
            group.tables[kind] = Table(first.index_1, first.index_2, values)
    return groups


@dataclass
class GateResult:
    worst: float                 # the largest error over its bound
    kind: str
    point: Point
    table_value: float
    direct_value: float

    @property
    def passes(self):
        return self.worst <= 1.0


def unseen_point_gate(group):
    """Each table against the direct runs at the centres; the direct figure of a merged group is
    the slowest of its states."""
    worst = None
    for kind in KINDS:
        for index, (point, _) in enumerate(group.states[0].centres):
            direct = max(s.centres[index][1].get(kind) for s in group.states)
            value = group.tables[kind].at(point.transition, point.load)
            ratio = abs(value - direct) / max(GATE_RELATIVE * abs(direct), GATE_FLOOR)
            if worst is None or ratio > worst.worst:
                worst = GateResult(ratio, kind, point, value, direct)
    if worst is None:
        raise TimingError(f"{group.label} has no unseen point to judge")
    return worst
