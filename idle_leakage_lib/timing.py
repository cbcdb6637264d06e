import bisect
import math
import re
from dataclasses import dataclass, field
from functools import partial
from importlib import resources
from string import Template

from .cells import SUPPLY_PINS, minterm
from .leakage import PG_VOLTAGE
from .spice import END_SHARE, ITERATION_LIMITS, TIME_POINT_LIMIT, TIME_POINTS, counted_transient, time_point_limit

# The largest time step is this share of its edge's output transition, as its neighbours or a coarse pass
# estimate it (edge_transients), chosen so that halving it moves no delay or slew by more than 0.5% at the
# corners of a table. Tying it to the input ramp as well moved no figure by more than 0.04% with edges
# started from DC and cost 1.7 times the CPU (design review R15).
STEP_FRACTION = 1 / 50
RELTOL = 1e-4
# A g5v0 transient at 5 V can still stall just past a corner of the input, where Newton fails on a
# branch current of an ideal source and the step swings below 1e-17 s; whether it does comes and goes
# with small changes of the step and of the points run before it in the deck. The same failure can end
# a transient with "Timestep too small" instead (lvt nor2_4 B to Y at -40 C 1.62 V, on VPWR's branch). A
# deck in which one stalls either way is run again whole with the largest step at these shares of
# STEP_FRACTION in turn. Each is finer, so a transient that needs more time points than the count fails
# at every share.
STEP_RETRIES = (1.0, 0.8, 0.9, 0.7)
# The charge tolerance is ngspice's default. With 1e-16 C, once every edge started from DC, g5v0
# transients at 5 V stalled just past the input's corner (30 of 218 nor2_4 points at 5 to 11 ps); with
# 1e-14 C every point of a dense g5v0 grid at 25 C 5.0 V ends, and no corner of one table per other
# flavour moves by more than 0.2% (doc/g5v0_timing.md).
CHGTOL = 1e-14
START = 20e-12               # s, from the operating point to the input edge
COARSE_SETTLE = 8e-9         # s, the coarse pass's window after the input edge
COARSE_STEPS = 400           # steps at least across that window
# Output transitions after the delay before the fine pass ends. At 4 until 2026-12-21; at 3 a table point of the
# CI sample took 998 time points against 1089, and no table value of it moved by more than 0.72 of 0.1% or
# 0.1 ps, whichever is larger (benchmarks/table_moves.py on two make sample runs). An exponential tail is
# then within 0.8% of the supply from its rail, inside RAIL_SHARE.
SETTLE_TRANSITIONS = 3
SETTLE_MARGIN = 20e-12       # s
# A point whose table already holds neighbours takes its fine pass's window and step from their figures
# instead of a coarse pass (design review R25). The window held the edge where the output ended within
# RAIL_SHARE of the supply from its final level and the estimated output transition is no more than
# STEP_SLACK over the measured one, so that the largest step is at most 1.1/50 of the measured transition;
# otherwise the coarse and the fine pass run again.
RAIL_SHARE = 0.02
STEP_SLACK = 0.1
# An output's delay and transition are measured at its last crossing of each level. At the input edge the
# output can dip past a slew threshold and come back before its own edge (lvt xor2_1 B to X with A low at
# 125 C 1.62 V dips under 80% of the supply), and its first crossing would measure the dip.
OUTPUT_CROSSING = "last"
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

    def __post_init__(self):
        derate = self.derate
        if isinstance(derate, bool) or not isinstance(derate, (int, float)) or not 0 < derate < math.inf:
            raise TimingError(f"slew_derate_from_library {derate!r} is not a positive number")
        for edge in ("rise", "fall"):
            lower, upper = getattr(self, f"slew_lower_{edge}"), getattr(self, f"slew_upper_{edge}")
            if not 0 <= lower < upper <= 1:
                raise TimingError(f"slew thresholds of the {edge} edge, {lower:g} and {upper:g} of the supply, "
                                  f"do not rise within the supply")

    def span(self, edge):
        """The share of the supply between the slew thresholds of one edge."""
        return getattr(self, f"slew_upper_{edge}") - getattr(self, f"slew_lower_{edge}")

    def ramp(self, transition):
        """The full-swing time of a straight input ramp whose Liberty transition is the given one."""
        return transition * self.derate / self.span("rise")

    def table_transition(self, measured):
        """The Liberty transition of a time measured between the slew thresholds. A reader of the library
        multiplies a table transition by slew_derate_from_library to get that time back."""
        return measured / self.derate


@dataclass(frozen=True)
class Arc:
    """One input to one output in one state of the other inputs.

    A combinational arc has both output edges. A three-state arc has one: the edge to the driven
    level for three_state_enable (Z1 is rise, Z0 fall) and the edge from it for three_state_disable
    (0Z is rise, 1Z fall), as OpenSTA reads them. positive: the output follows the input, or for a
    three-state arc, the input's rising edge is the one that enables or disables."""
    pin: str
    output: str
    side: tuple                  # ((input, 0 or 1), ...) of the other inputs
    positive: bool
    timing_type: str = "combinational"
    edge: str = None             # three-state arcs: rise or fall

    @property
    def sense(self):
        return "positive_unate" if self.positive else "negative_unate"

    @property
    def side_vector(self):
        return dict(self.side)

    @property
    def kinds(self):
        if self.timing_type == "combinational":
            return KINDS
        return (f"cell_{self.edge}", f"{self.edge}_transition")

    @property
    def one_dimensional(self):
        """A disable table is indexed by input transition alone: its deck has no load (see build_disable_deck)."""
        return self.timing_type == "three_state_disable"

    @property
    def label(self):
        side = "".join(f"{p}{v}" for p, v in self.side)
        prefix = {"combinational": "", "three_state_enable": "en_", "three_state_disable": "dis_"}[self.timing_type]
        return prefix + f"{self.pin}_{self.output}" + (f"_{side}" if side else "")


def input_edges(cell):
    """(pin, output, side, output with the pin low, output with it high) for every input, output and
    vector of the other inputs."""
    for output in cell.outputs:
        for pin in cell.inputs:
            others = [p for p in cell.inputs if p != pin]
            for vector in cell.states():
                if not vector[pin]:
                    yield (pin, output, tuple((p, vector[p]) for p in others), cell.evaluate(vector)[output],
                           cell.evaluate({**vector, pin: 1})[output])


def timing_arcs(cell):
    """Every input, output and side vector under which the output follows or inverts the input."""
    return [Arc(pin, output, side, high == 1) for pin, output, side, low, high in input_edges(cell)
            if "z" not in (low, high) and low != high]


def three_state_arcs(cell):
    """Every input, output and side vector under which the input's edge enables or disables the output:
    an enable and a disable arc each, with the output's driven level giving the edge."""
    arcs = []
    for pin, output, side, low, high in input_edges(cell):
        if (low == "z") == (high == "z"):
            continue
        enabling = 1 if low == "z" else 0
        driven = high if enabling else low
        arcs.append(Arc(pin, output, side, enabling == 1, "three_state_enable", "rise" if driven == 1 else "fall"))
        arcs.append(Arc(pin, output, side, enabling == 0, "three_state_disable", "fall" if driven == 1 else "rise"))
    return arcs


def all_arcs(cell):
    return timing_arcs(cell) + three_state_arcs(cell)


@dataclass(frozen=True)
class Point:
    transition: float            # s, the Liberty input transition
    load: float                  # F; None where the table has no load axis


def point_text(point):
    text = f"{point.transition * 1e12:.4g} ps"
    return text if point.load is None else f"{text} and {point.load * 1e15:.4g} fF"


@dataclass
class Measured:
    """One point of one arc, in seconds; a three-state arc leaves the other edge's figures None."""
    cell_rise: float
    cell_fall: float
    rise_transition: float
    fall_transition: float
    input_transition: float

    def get(self, kind):
        return getattr(self, kind)


# DECK

# Each point's vectors go into a plot of its own, which `destroy all` ends with the point. A vector made
# with no plot open goes into ngspice's const plot, which nothing empties, and each later `let` searched it:
# 1,000 loops of two lets and a destroy took 0.59 CPU-s and 4,000 took 13.95 (2026-12-21).
POINT_PLOT = "setplot new"


def number(value):
    return f"{value:.6g}"


# NEIGHBOURS

def neighbour_guesses(points):
    """For each point of a deck, the earlier points whose figures estimate its delay and output transition,
    as (weight, index) pairs of a linear estimate, or None where no earlier point serves, as for the first
    point of a table. In order of preference: the corners of the grid cell that holds the point (a centre),
    bilinear, between the nearest smaller and greater transitions that hold such a cell; the two nearest
    smaller loads at its transition, extrapolated linearly in load; the one nearest smaller load, plus the
    step between the same two loads at the nearest smaller transition that has both; that load alone; the
    two nearest smaller transitions at its load, extrapolated linearly in transition; the one."""
    earlier = Earlier()
    guesses = []
    for index, point in enumerate(points):
        guesses.append(earlier.guess(point))
        earlier.add(index, point)
    return guesses


class Earlier:
    """The points of a deck run so far, by transition and load."""

    def __init__(self):
        self.at = {}             # (transition, load) -> the first index run there
        self.loads = {}          # transition -> its loads, sorted; none for a table without loads
        self.transitions = []    # sorted

    def add(self, index, point):
        key = (point.transition, point.load)
        if key in self.at:
            return
        self.at[key] = index
        if point.transition not in self.loads:
            bisect.insort(self.transitions, point.transition)
            self.loads[point.transition] = []
        if point.load is not None:
            bisect.insort(self.loads[point.transition], point.load)

    def guess(self, point):
        t, c, at = point.transition, point.load, self.at
        split = bisect.bisect_left(self.transitions, t)
        below = self.transitions[:split]
        above = [x for x in self.transitions[split:] if x > t]
        corners = self.cell_corners(below, above, point)
        if corners:
            return corners
        if c is not None and t in self.loads:
            loads = self.loads[t][:bisect.bisect_left(self.loads[t], c)]
            if len(loads) >= 2:
                a, b = loads[-2], loads[-1]
                r = (c - b) / (b - a)
                return ((1 + r, at[(t, b)]), (-r, at[(t, a)]))
            if loads:
                b = loads[-1]
                rows = [x for x in below if (x, b) in at and (x, c) in at]
                if rows:
                    return ((1.0, at[(t, b)]), (1.0, at[(rows[-1], c)]), (-1.0, at[(rows[-1], b)]))
                return ((1.0, at[(t, b)]),)
        rows = [x for x in below if (x, c) in at]
        if len(rows) >= 2:
            a, b = rows[-2], rows[-1]
            r = (t - b) / (b - a)
            return ((1 + r, at[(b, c)]), (-r, at[(a, c)]))
        return ((1.0, at[(rows[-1], c)]),) if rows else None

    def cell_corners(self, below, above, point):
        """Bilinear weights of the corners of the grid cell that holds the point, between the nearest smaller
        and greater transitions whose loads bracket it at the same two loads (or, where there is no load, of
        the nearest two transitions), or None where no such cell was run."""
        t, c, at = point.transition, point.load, self.at
        if c is None:
            lower = [x for x in below if (x, None) in at]
            upper = [x for x in above if (x, None) in at]
            if not lower or not upper:
                return None
            t0, t1 = lower[-1], upper[0]
            u = (t - t0) / (t1 - t0)
            return ((1 - u, at[(t0, None)]), (u, at[(t1, None)]))

        def bracket(x):
            loads = self.loads[x]
            split = bisect.bisect_right(loads, c)
            return (loads[split - 1], loads[split]) if 0 < split < len(loads) else None

        lower = next(((x, bracket(x)) for x in reversed(below) if bracket(x)), None)
        upper = next(((x, bracket(x)) for x in above if bracket(x)), None)
        if lower is None or upper is None or lower[1] != upper[1]:
            return None
        (t0, (c0, c1)), t1 = lower, upper[0]
        u, v = (t - t0) / (t1 - t0), (c - c0) / (c1 - c0)
        weights = (((1 - u) * (1 - v), at[(t0, c0)]), ((1 - u) * v, at[(t0, c1)]),
                   (u * (1 - v), at[(t1, c0)]), (u * v, at[(t1, c1)]))
        return tuple((w, i) for w, i in weights if w != 0)


@dataclass(frozen=True)
class Settled:
    """Where the output must be at the end of a window that held its edge: within `share` (V) of `level`,
    or, where level is None, moved from its starting level by `distance` (V) or more, up where rising."""
    node: str
    level: float = None
    share: float = None
    rising: bool = None
    distance: float = None

    def condition(self, k, tag):
        """The control expression that is true where the window missed."""
        end, begin = f"{k}vend{tag}", f"{k}vbegin{tag}"
        if self.level is not None:
            return f"abs({end} - {number(self.level)}) > {number(self.share)}"
        moved = f"{end} - {begin}" if self.rising else f"{begin} - {end}"
        return f"{moved} < {number(self.distance)}"


def at_rail(node, edge, vdd):
    return Settled(node, level=vdd if edge == "rise" else 0.0, share=RAIL_SHARE * vdd)


def fixed_sources(cell, arc, vdd):
    """Sources of the supplies and of the side inputs, which hold still."""
    side = arc.side_vector
    sources = []
    for port in cell.ports:
        node = port.lower()
        if port in SUPPLY_PINS:
            sources.append(f"v_{node} {node} 0 {vdd if PG_VOLTAGE[port] == 'vdd' else 0:g}")
        elif port in side:
            sources.append(f"v_{node} {node} 0 {vdd * side[port]:g}")
    return sources


def edge_transients(k, tag, where, pin, rising, vdd, ramp, measures, spread, fraction, limit, tie_to_ramp=False,
                    guess=None, missed=None):
    """Control lines of one input edge, started from the operating point of its initial level.

    With no guess, a coarse transient, then a fine one whose largest step is `fraction` of the coarse figure
    named `spread` (and of the ramp where tie_to_ramp) and whose window follows the coarse delay. With a
    guess (see neighbour_guesses), the fine pass takes its window and step from earlier points' figures and
    is kept where its window held the edge (see neighbour_pass); the coarse and the fine pass run where it did
    not, and where the same edge of the point before missed. measures(prefix) gives the meas lines of the
    delay d{tag} and of `spread`; every name of this edge carries k and tag. The edge's two figures are kept in
    the variables {k}vd{tag} and {k}v{spread}, from which later points take their estimates."""
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    edge = "rising" if rising else "falling"
    lines = [f"alter @vin[pwl] = [ 0 {start:g} {number(START)} {start:g} {number(START + ramp)} {end:g} ]"]
    coarse = coarse_and_fine(k, tag, where, edge, ramp, measures, spread, fraction, limit, tie_to_ramp)
    if guess is None:
        lines += [f"set ill_held{tag} = 1"] + coarse
    else:
        lines += neighbour_pass(k, tag, where, edge, ramp, measures, spread, fraction, limit, tie_to_ramp, guess,
                                missed)
        lines += ["else"] + [f"  {line}" for line in coarse] + ["end"]
    return lines + [f'set {k}vd{tag} = "$&{k}d{tag}"', f'set {k}v{spread} = "$&{k}{spread}"']


def coarse_and_fine(k, tag, where, edge, ramp, measures, spread, fraction, limit, tie_to_ramp):
    """The coarse pass over a fixed window, then the fine pass whose step and window follow its figures."""
    coarse_stop = START + ramp + COARSE_SETTLE
    coarse_step = max(ramp / 4, COARSE_SETTLE / COARSE_STEPS)
    lines = counted_transient(f"{k}coarse{tag}", number(2 * coarse_step), number(coarse_stop), number(coarse_step),
                              f"{where}, {edge} input, coarse pass", limit)
    lines += measures(f"{k}c")
    lines += largest_step(f"{k}step{tag}", f"{k}c{spread}", ramp, fraction, tie_to_ramp)
    lines += [f"let {k}print{tag} = 2 * {k}step{tag}"]
    lines += counted_transient(f"{k}fine{tag}", f"$&{k}print{tag}",
                               fine_window(ramp, f"abs({k}cd{tag})", f"{k}c{spread}"), f"$&{k}step{tag}",
                               f"{where}, {edge} input", limit)
    return lines + measures(k)


def largest_step(name, transition, ramp, fraction, tie_to_ramp):
    """Control lines of the fine pass's largest step: `fraction` of the output transition, and of the ramp
    where tie_to_ramp. Both forms of the fine pass set it here."""
    lines = [f"let {name} = {transition} * {number(fraction)}"]
    if tie_to_ramp:
        lines += [f"if {number(ramp * fraction)} < {name}",
                  f"  let {name} = {number(ramp * fraction)}",
                  "end"]
    return lines


def fine_window(ramp, delay, transition):
    """The control expression of the fine pass's stop time: the input ramp, the delay and SETTLE_TRANSITIONS
    output transitions. Both forms of the fine pass set it here."""
    return f"{number(START + ramp + SETTLE_MARGIN)} + {delay} + {SETTLE_TRANSITIONS} * {transition}"


def estimate(k, guess, name):
    """The control expression of a linear estimate from the kept figures of earlier points."""
    return " + ".join(f"{number(weight)} * (${k_of(index)}v{name})" for weight, index in guess)


def k_of(index):
    return f"k{index}_"


def neighbour_pass(k, tag, where, edge, ramp, measures, spread, fraction, limit, tie_to_ramp, guess, missed):
    """Control lines of the fine pass set by a guess, up to the `else` that leads to the coarse pass.

    The pass is tried only where the same edge of the point before held, the estimated transition is
    positive, and the window needs fewer time points than the count at the largest step. It is a counted
    transient like any other: one that ends short or reaches the count fails the run. Its window held the
    edge where the output is at its final level at the last time point (missed, a Settled) and the estimated
    `spread` is no more than STEP_SLACK over the measured one, so that the largest step keeps to the step
    rule. Its figures, measured under the prefix {k}n, then become the edge's own; otherwise the log says why
    and the coarse pass follows."""
    name = f"{k}near{tag}"
    try_flag, held = f"{k}try{tag}", f"ill_held{tag}"
    gone = [f"  set {try_flag} = 0", f"  set {held} = 0"]
    lines = [f"set {try_flag} = ${held}",
             f"set {held} = 1",
             f"let {k}gd{tag} = abs({estimate(k, guess, 'd' + tag)})",
             f"let {k}g{spread} = {estimate(k, guess, spread)}",
             # a vector of this plot is out of reach once the transient makes its own
             f'set {k}gv{spread} = "$&{k}g{spread}"']
    lines += largest_step(f"{k}nstep{tag}", f"{k}g{spread}", ramp, fraction, tie_to_ramp)
    lines += [f"let {k}nwin{tag} = {fine_window(ramp, f'{k}gd{tag}', f'{k}g{spread}')}",
              f"if {k}g{spread} <= 0",
              f"  set {try_flag} = 0",
              "else",
              f"  if {k}nwin{tag} > {limit} * {k}nstep{tag}",
              f"    set {try_flag} = 0",
              "  end",
              "end",
              f"if ${try_flag} = 1",
              f"  let {k}nprint{tag} = 2 * {k}nstep{tag}"]
    lines += [f"  {line}" for line in counted_transient(
        name, f"$&{k}nprint{tag}", f"{k}nwin{tag}", f"$&{k}nstep{tag}",
        f"{where}, {edge} input, window from its neighbours", limit)]
    lines += ["end",
              f"if ${try_flag} = 1",
              f"  let {k}vend{tag} = v({missed.node})[{name}{TIME_POINTS} - 1]",
              f"  let {k}vbegin{tag} = v({missed.node})[0]",
              f"  if {missed.condition(k, tag)}",
              f"    echo window missed: {where}, {edge} input, the output ended at $&{k}vend{tag} V, short of its "
              "final level; the coarse pass follows",
              "  " + gone[0], "  " + gone[1],
              "  end",
              "end",
              f"if ${try_flag} = 1"]
    lines += [f"  {line}" for line in measures(f"{k}n")]
    lines += [f"  if ${k}gv{spread} > {number(1 + STEP_SLACK)} * {k}n{spread}",
              f"    echo window missed: {where}, {edge} input, the estimated transition ${k}gv{spread} s is over "
              f"{number(1 + STEP_SLACK)} times the measured $&{k}n{spread} s; the coarse pass follows",
              "  " + gone[0], "  " + gone[1],
              "  end",
              "end",
              f"if ${try_flag} = 1",
              f"  let {k}d{tag} = {k}nd{tag}",
              f"  let {k}{spread} = {k}n{spread}",
              f"  print {k}d{tag}",
              f"  print {k}{spread}"]
    return lines


def delay_and_slew(prefix, tag, arc, vdd, thresholds, rising, edge):
    """meas lines of the delay d{tag} from the input's rising or falling edge to the output's `edge`,
    and of that output edge's transition t{tag}."""
    pin, out = arc.pin.lower(), arc.output.lower()
    input_edge, input_level = ("rise", thresholds.input_rise) if rising else ("fall", thresholds.input_fall)
    if edge == "rise":
        delay_level, from_level, to_level = (thresholds.output_rise, thresholds.slew_lower_rise,
                                             thresholds.slew_upper_rise)
    else:
        delay_level, from_level, to_level = (thresholds.output_fall, thresholds.slew_upper_fall,
                                             thresholds.slew_lower_fall)
    last = OUTPUT_CROSSING
    return [f"meas tran {prefix}d{tag} trig v({pin}) val={number(vdd * input_level)} {input_edge}=1 "
            f"targ v({out}) val={number(vdd * delay_level)} {edge}={last}",
            f"meas tran {prefix}t{tag} trig v({out}) val={number(vdd * from_level)} {edge}={last} "
            f"targ v({out}) val={number(vdd * to_level)} {edge}={last}"]


def input_slew(k, pin, rising, vdd, thresholds):
    """The meas line of the input's own transition, between the slew thresholds of its edge."""
    if rising:
        edge, low, high = "rise", thresholds.slew_lower_rise, thresholds.slew_upper_rise
    else:
        edge, low, high = "fall", thresholds.slew_upper_fall, thresholds.slew_lower_fall
    return f"meas tran {k}tin trig v({pin}) val={number(vdd * low)} {edge}=1 targ v({pin}) val={number(vdd * high)} {edge}=1"


def build_timing_deck(cell, arc, corner, thresholds, points, models, fraction=STEP_FRACTION, tie_to_ramp=False,
                      limit=TIME_POINT_LIMIT, chgtol=CHGTOL, neighbours=True):
    """One process for every point of one combinational arc. Each output edge is its own transient from the
    operating point of its initial input vector, as a table assumes: the rising input edge (1) and then the
    falling one (2), each a fine pass set by its neighbours' figures or a coarse pass and a fine one (see
    edge_transients). tie_to_ramp also bounds the step by the input ramp; limit is the count of time points of
    each transient, chgtol the charge tolerance; neighbours False gives every point its coarse pass."""
    vdd, pin, out = corner.vdd, arc.pin.lower(), arc.output.lower()

    # the output edge that follows the rising input for a positive arc
    first, second = ("rise", "fall") if arc.positive else ("fall", "rise")
    guesses = neighbour_guesses(points) if neighbours else [None] * len(points)

    lines, expected = [time_point_limit(limit)], []
    for index, point in enumerate(points):
        k = f"k{index}_"
        where = f"point {index} ({point_text(point)})"
        ramp = thresholds.ramp(point.transition)
        lines += [f"* point {index}: transition {point.transition:.6g} s, load {point.load:.6g} F", POINT_PLOT,
                  f"alter cload = {number(point.load)}"]
        lines += edge_transients(k, "1", where, pin, True, vdd, ramp,
                                 partial(delay_and_slew, tag="1", arc=arc, vdd=vdd, thresholds=thresholds,
                                         rising=True, edge=first), "t1", fraction, limit, tie_to_ramp,
                                 guesses[index], at_rail(out, first, vdd))
        lines += [input_slew(k, pin, True, vdd, thresholds)]
        lines += edge_transients(k, "2", where, pin, False, vdd, ramp,
                                 partial(delay_and_slew, tag="2", arc=arc, vdd=vdd, thresholds=thresholds,
                                         rising=False, edge=second), "t2", fraction, limit, tie_to_ramp,
                                 guesses[index], at_rail(out, second, vdd))
        lines += ["destroy all", ""]
        expected += [f"{k}d1", f"{k}t1", f"{k}d2", f"{k}t2", f"{k}tin"]
    return timing_deck(cell, arc, corner, len(points), models, lines, chgtol), expected


def timing_deck(cell, arc, corner, count, models, lines, chgtol=CHGTOL):
    """The combinational deck around its control lines."""
    template = Template(resources.files("idle_leakage_lib.decks").joinpath("timing.sp").read_text())
    return template.substitute(
        cell=cell.name, pin=arc.pin, output=arc.output, side=" ".join(f"{p}={v}" for p, v in arc.side) or
        "no side input", corner=corner.name, count=count, limits=ITERATION_LIMITS, models=models,
        temp=f"{corner.temp:g}", reltol=f"{RELTOL:g}", chgtol=f"{chgtol:g}", subckt=cell.netlist(),
        ports=" ".join(p.lower() for p in cell.ports), sources="\n".join(fixed_sources(cell, arc, corner.vdd)),
        pin_node=arc.pin.lower(), output_node=arc.output.lower(), points="\n".join(lines))


def read_points(arc, points, result, thresholds):
    """Measured figures of every point, or raises where the run failed."""
    if result.failures:
        raise TimingError(f"run {result.run_id}: {'; '.join(result.failures)}")
    found = []
    for index, _ in enumerate(points):
        value = checked(result, index, ("d1", "t1", "d2", "t2", "tin"))
        first, second, input_transition = (thresholds.table_transition(value[n]) for n in ("t1", "t2", "tin"))
        if arc.positive:
            figures = Measured(value["d1"], value["d2"], first, second, input_transition)
        else:
            figures = Measured(value["d2"], value["d1"], second, first, input_transition)
        found.append(figures)
    return found


STALLS = ("transient ended short", "transient reached its limit", "timestep too small")


def stalled(result):
    """The failure lines of a run in which a transient ended short, reached its count or stopped on a time step too
    small, if any."""
    return [f for f in result.failures if any(stall in f.lower() for stall in STALLS)]


def arc_deck(cell, arc, corner, thresholds, points, models, fraction=STEP_FRACTION, tie_to_ramp=False,
             pull_scale=1.0, limit=TIME_POINT_LIMIT, chgtol=CHGTOL, neighbours=True):
    """The deck of one arc in the form of its timing type, its expected measures and the reader of its
    figures."""
    if arc.timing_type == "combinational":
        return (*build_timing_deck(cell, arc, corner, thresholds, points, models, fraction, tie_to_ramp, limit,
                                   chgtol, neighbours), read_points)
    if arc.timing_type == "three_state_enable":
        return (*build_enable_deck(cell, arc, corner, thresholds, points, models, fraction, limit, chgtol,
                                   neighbours), read_enable_points)
    return (*build_disable_deck(cell, arc, corner, thresholds, points, models, fraction, pull_scale, limit, chgtol,
                                neighbours), read_disable_points)


def run_arc(runner, cell, arc, corner, thresholds, points, models, model_files, fraction=STEP_FRACTION,
            tie_to_ramp=False, pull_scale=1.0, limit=TIME_POINT_LIMIT, chgtol=CHGTOL, neighbours=True):
    """Figures of every point of one arc from one ngspice process, and the run they came from. A deck
    in which a transient stalls is run again whole at each share of STEP_RETRIES of the largest step in
    turn, and the run's `stalls` names each deck that stalled. tie_to_ramp applies to combinational arcs,
    pull_scale (the pull over the mid-supply pull) to disable arcs; both, and fraction, limit, chgtol and
    neighbours other than their defaults, are for tests and benchmarks (neighbours False is the form in
    which every point takes a coarse pass)."""
    name = f"time_{cell.flavour}_{corner.name}_{cell.name}_{arc.label}"
    stalls = []
    for share in STEP_RETRIES:
        deck, expected, read = arc_deck(cell, arc, corner, thresholds, points, models, fraction * share,
                                        tie_to_ramp, pull_scale, limit, chgtol, neighbours)
        result = runner.run(name, deck, model_files, expected)
        lines = stalled(result)
        if not lines:
            break
        stalls.append(f"{result.run_id} at {share:g} of the step: {lines[0]}")
    result.stalls = stalls
    return read(arc, points, result, thresholds), result


# THREE-STATE DECKS
# An enable deck holds the output at the rail opposite its driven level by a switched pull, which
# lets go before the input edge, so that each transient makes one output edge from that rail.
# A disable deck measures the time for the output to move MOVE_DELAY of the supply towards a
# resistive pull to the opposite rail. The pull is the resistance that holds the output at mid-supply
# against the enabled driver, found at an operating point of the same deck. Near it the figure
# depends least on the pull: a weaker pull adds its own RC, a stronger one moves the output before
# the driver has weakened. The deck has no load but the output's own capacitance, since a load
# there would give the pull's RC and not the driver turning off, so the table is indexed by input
# transition alone.

RELEASE = 5e-12              # s, the enable deck's pull lets go here, before the input edge at START
SWITCH_ON = 1.0              # ohm, a closed pull switch
MOVE_DELAY = 0.1             # share of the supply that a disabled output moves for its delay
MOVE_SLEW = 0.3              # and by which its transition is measured from MOVE_DELAY
UNCONNECTED = 1e15           # ohm, the disable pull before its value is set


def input_edge(arc, thresholds):
    """(edge, delay level, slew from, slew to) of the input edge that enables or disables, as shares."""
    if arc.positive:
        return "rise", thresholds.input_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise
    return "fall", thresholds.input_fall, thresholds.slew_upper_fall, thresholds.slew_lower_fall


def three_state_deck(cell, arc, corner, points, models, load, pull, lines, chgtol=CHGTOL):
    template = Template(resources.files("idle_leakage_lib.decks").joinpath("three_state.sp").read_text())
    return template.substitute(
        timing_type=arc.timing_type, cell=cell.name, pin=arc.pin, output=arc.output,
        side=" ".join(f"{p}={v}" for p, v in arc.side) or "no side input", corner=corner.name, count=len(points),
        limits=ITERATION_LIMITS, models=models, temp=f"{corner.temp:g}", reltol=f"{RELTOL:g}",
        chgtol=f"{chgtol:g}", switch_on=f"{SWITCH_ON:g}", subckt=cell.netlist(),
        ports=" ".join(p.lower() for p in cell.ports), sources="\n".join(fixed_sources(cell, arc, corner.vdd)),
        pin_node=arc.pin.lower(), load=load, pull="\n".join(pull), points="\n".join(lines))


def one_edge_points(arc, thresholds, points, vdd, measures, spread, fraction, limit, settled, neighbours=True):
    """Control lines of every point with one input edge, the one that enables or disables: see
    edge_transients. measures(prefix) gives the meas lines of the delay d and of `spread`; settled is
    where the output must be at the end of a window that held its edge."""
    pin = arc.pin.lower()
    guesses = neighbour_guesses(points) if neighbours else [None] * len(points)
    lines, expected = [time_point_limit(limit)], []
    for index, point in enumerate(points):
        k = f"k{index}_"
        ramp = thresholds.ramp(point.transition)
        if point.load is None:
            lines += [f"* point {index}: transition {point.transition:.6g} s, no load", POINT_PLOT]
        else:
            lines += [f"* point {index}: transition {point.transition:.6g} s, load {point.load:.6g} F", POINT_PLOT,
                      f"alter cload = {number(point.load)}"]
        lines += edge_transients(k, "", f"point {index} ({point_text(point)})", pin, arc.positive, vdd, ramp,
                                 measures, spread, fraction, limit, guess=guesses[index], missed=settled)
        lines += [input_slew(k, pin, arc.positive, vdd, thresholds), "destroy all", ""]
        expected += [f"{k}d", f"{k}{spread}", f"{k}tin"]
    return lines, expected


def build_enable_deck(cell, arc, corner, thresholds, points, models, fraction=STEP_FRACTION,
                      limit=TIME_POINT_LIMIT, chgtol=CHGTOL, neighbours=True):
    """One process for every point of one enable arc: a fine transient whose step and window follow the
    output transition and delay of its neighbours or of a coarse pass (see edge_transients)."""
    vdd, out, pin = corner.vdd, arc.output.lower(), arc.pin.lower()
    in_edge, in_level, _, _ = input_edge(arc, thresholds)
    if arc.edge == "rise":
        rail, out_level = 0.0, thresholds.output_rise
        out_from, out_to = thresholds.slew_lower_rise, thresholds.slew_upper_rise
    else:
        rail, out_level = vdd, thresholds.output_fall
        out_from, out_to = thresholds.slew_upper_fall, thresholds.slew_lower_fall
    pull = [f"spull {out} pull_rail pull_on 0 pullsw",
            f"v_pull_rail pull_rail 0 {rail:g}",
            f"v_pull_on pull_on 0 pwl(0 1 {number(RELEASE)} 1 {number(RELEASE + 1e-12)} 0)"]

    def measures(prefix):
        last = OUTPUT_CROSSING
        return [f"meas tran {prefix}d trig v({pin}) val={number(vdd * in_level)} {in_edge}=1 "
                f"targ v({out}) val={number(vdd * out_level)} {arc.edge}={last}",
                f"meas tran {prefix}t trig v({out}) val={number(vdd * out_from)} {arc.edge}={last} "
                f"targ v({out}) val={number(vdd * out_to)} {arc.edge}={last}"]

    lines, expected = one_edge_points(arc, thresholds, points, vdd, measures, "t", fraction, limit,
                                      at_rail(out, arc.edge, vdd), neighbours)
    deck = three_state_deck(cell, arc, corner, points, models, f"cload {out} 0 1f", pull, lines, chgtol)
    return deck, expected


def build_disable_deck(cell, arc, corner, thresholds, points, models, fraction=STEP_FRACTION, pull_scale=1.0,
                       limit=TIME_POINT_LIMIT, chgtol=CHGTOL, neighbours=True):
    """One process for every point of one disable arc: the mid-supply pull at an operating point, then
    for each point a fine transient whose step and window follow the figures of its neighbours or of a
    coarse pass (see edge_transients). A window held the edge where the output moved past the last level
    that it is measured at, by RAIL_SHARE of the supply."""
    vdd, out, pin = corner.vdd, arc.output.lower(), arc.pin.lower()
    start = 0.0 if arc.positive else vdd
    in_edge, in_level, _, _ = input_edge(arc, thresholds)
    # the output leaves its driven level towards the pull: a 1Z edge falls towards a pull to ground
    rail, sign = (0.0, "-") if arc.edge == "fall" else (vdd, "+")
    pull = [f"v_force force 0 {vdd / 2:g}",
            f"sforce {out} force force_on 0 pullsw",
            "v_force_on force_on 0 1",
            f"rpull {out} pull_rail {UNCONNECTED:g}",
            f"v_pull_rail pull_rail 0 {rail:g}"]
    head = [f"alter @vin[pwl] = [ 0 {start:g} 1 {start:g} ]",
            "op",
            f"let pull = {number(vdd / 2)} / abs(i(v_force))",
            "print pull",
            f"let pull_used = pull * {number(pull_scale)}",
            "print pull_used",
            "set pull_value = $&pull_used",
            "alter v_force_on dc = 0",
            "alter rpull = $pull_value",
            "destroy all", ""]

    def measures(prefix):
        return [f"meas tran {prefix}z0 find v({out}) at={number(START)}",
                f"let {prefix}l1 = {prefix}z0 {sign} {number(MOVE_DELAY * vdd)}",
                f"let {prefix}l3 = {prefix}z0 {sign} {number(MOVE_SLEW * vdd)}",
                f"meas tran {prefix}d trig v({pin}) val={number(vdd * in_level)} {in_edge}=1 "
                f"targ v({out}) val=$&{prefix}l1 {arc.edge}=1",
                f"meas tran {prefix}m trig v({out}) val=$&{prefix}l1 {arc.edge}=1 "
                f"targ v({out}) val=$&{prefix}l3 {arc.edge}=1"]

    settled = Settled(out, rising=arc.edge == "rise", distance=(MOVE_SLEW + RAIL_SHARE) * vdd)
    lines, expected = one_edge_points(arc, thresholds, points, vdd, measures, "m", fraction, limit, settled,
                                      neighbours)
    deck = three_state_deck(cell, arc, corner, points, models, "* no load", pull, head + lines, chgtol)
    return deck, ["pull", "pull_used"] + expected


def three_state_figures(arc, delay, transition, input_transition):
    values = {"cell_rise": None, "cell_fall": None, "rise_transition": None, "fall_transition": None}
    values[f"cell_{arc.edge}"] = delay
    values[f"{arc.edge}_transition"] = transition
    return Measured(**values, input_transition=input_transition)


def checked(result, index, names):
    """The named measures of one point. Delays (names starting with d) may be negative, because a slow
    input can cross its threshold after the output does, but every other figure must be positive."""
    missing = [name for name in names if f"k{index}_{name}" not in result.measures]
    if missing:
        raise TimingError(f"run {result.run_id}: point {index} has no {', '.join(missing)}")
    value = {name: result.measures[f"k{index}_{name}"] for name in names}
    if not all(math.isfinite(v) for v in value.values()) or min(v for k, v in value.items() if k[0] != "d") <= 0:
        raise TimingError(f"run {result.run_id}: point {index} has a transition that is not positive "
                          f"or a figure that is not a number: {value}")
    return value


def read_enable_points(arc, points, result, thresholds):
    if result.failures:
        raise TimingError(f"run {result.run_id}: {'; '.join(result.failures)}")
    found = []
    for index, _ in enumerate(points):
        value = checked(result, index, ("d", "t", "tin"))
        found.append(three_state_figures(arc, value["d"], thresholds.table_transition(value["t"]),
                                         thresholds.table_transition(value["tin"])))
    return found


def read_disable_points(arc, points, result, thresholds):
    """The delay to a move of MOVE_DELAY of the supply; the transition is the time from there to
    MOVE_SLEW, as the time that the header's slew thresholds span at that rate."""
    if result.failures:
        raise TimingError(f"run {result.run_id}: {'; '.join(result.failures)}")
    found = []
    for index, _ in enumerate(points):
        value = checked(result, index, ("d", "m", "tin"))
        spanned = value["m"] / (MOVE_SLEW - MOVE_DELAY) * thresholds.span(arc.edge)
        found.append(three_state_figures(arc, value["d"], thresholds.table_transition(spanned),
                                         thresholds.table_transition(value["tin"])))
    return found


# TABLES

@dataclass
class Table:
    index_1: list                # s, input transition
    index_2: list                # F, output load; None for a table of input transition alone
    values: list                 # [i][j], s; [i][0] for a table of input transition alone

    def at(self, transition, load):
        """Bilinear interpolation in the grid cell holding the point, extrapolating from the end cells;
        linear in input transition where the table has no load axis."""
        i = interval(self.index_1, transition)
        if self.index_2 is None:
            x1, x2 = self.index_1[i], self.index_1[i + 1]
            u = (transition - x1) / (x2 - x1)
            return (1 - u) * self.values[i][0] + u * self.values[i + 1][0]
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


def arc_points(arc, index_1, index_2):
    """The points that an arc is run at: its grid, then the centres of its grid cells. An arc whose
    table has no load axis is run at each transition once, with no load."""
    if arc.one_dimensional:
        return ([Point(t, None) for t in index_1]
                + [Point((a + b) / 2, None) for a, b in zip(index_1, index_1[1:])])
    return grid_points(index_1, index_2) + centre_points(index_1, index_2)


def within(value, reference, relative, floor):
    return abs(value - reference) <= max(relative * abs(reference), floor)


@dataclass
class SideState:
    """The tables of one arc from its grid run, and its direct runs at the centres."""
    arc: Arc
    tables: dict                 # kind -> Table, the kinds of its arc
    centres: list                # [(Point, Measured)]
    run_id: str
    pull: float = None           # ohm, a disable arc's pull
    time_points: int = None      # the most time points that one transient of its run took
    stalls: list = field(default_factory=list)   # runs of the same points that stalled before it
    windows: dict = None         # its run's edges by pass and its time points (window_counts)


def side_state(arc, index_1, index_2, measured, run_id, pull=None, time_points=None, stalls=(), windows=None):
    """Splits one run's figures, grid points first and then centres, into tables and unseen points."""
    points = arc_points(arc, index_1, index_2)
    loads = [None] if arc.one_dimensional else index_2
    grid = len(index_1) * len(loads)
    if len(measured) != len(points):
        raise TimingError(f"{arc.label}: {len(measured)} figures for {len(points)} points")
    tables = {}
    for kind in arc.kinds:
        values = [[measured[i * len(loads) + j].get(kind) for j in range(len(loads))]
                  for i in range(len(index_1))]
        tables[kind] = Table(list(index_1), None if arc.one_dimensional else list(index_2), values)
    return SideState(arc, tables, list(zip(points[grid:], measured[grid:])), run_id, pull, time_points, list(stalls),
                     windows)


PASS_COUNT = re.compile(rf"^(k\d+_)(near|coarse|fine)(\d?){TIME_POINTS}$")


def window_counts(measures):
    """A run's edges by the pass that gave their figures, from the counts of time points that its log prints:
    neighbours (a fine pass set by neighbours, kept), missed (one that missed, then the coarse and fine pass),
    coarse (the coarse and fine pass alone); and the time points of all its transients."""
    passes = {}
    time_points = 0
    for name, value in measures.items():
        found = PASS_COUNT.match(name)
        if found:
            edge, kind, tag = found.groups()
            passes.setdefault(edge + tag, set()).add(kind)
            time_points += int(value)
    counts = {"neighbours": 0, "missed": 0, "coarse": 0, "time_points": time_points}
    for kinds in passes.values():
        if "near" in kinds:
            counts["missed" if "coarse" in kinds else "neighbours"] += 1
        elif "coarse" in kinds:
            counts["coarse"] += 1
    return counts


# GROUPS

@dataclass
class TimingGroup:
    pin: str
    output: str
    positive: bool
    states: list                 # [SideState], all of one sense, timing type and set of tables
    when: str = None             # None where the group holds every side state of its pin and type
    tables: dict = field(default_factory=dict)

    @property
    def sense(self):
        return "positive_unate" if self.positive else "negative_unate"

    @property
    def timing_type(self):
        return self.states[0].arc.timing_type

    @property
    def kinds(self):
        return self.states[0].arc.kinds

    @property
    def label(self):
        kind = "" if self.timing_type == "combinational" else f" {self.timing_type}"
        return f"{self.pin}->{self.output}{kind}" + (f" when {self.when}" if self.when else "")


def group_key(arc):
    return arc.pin, arc.output, arc.timing_type


def tables_agree(first, second, relative=MERGE_RELATIVE, floor=MERGE_FLOOR):
    """Two side states agree where every table value and every centre is within the limit."""
    if first.arc.kinds != second.arc.kinds:
        return False
    for kind in first.arc.kinds:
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
            first = group.states[0].arc
            if ((group_key(first), first.positive) == (group_key(arc), arc.positive)
                    and all(tables_agree(state, other) for other in group.states)):
                group.states.append(state)
                break
        else:
            groups.append(TimingGroup(arc.pin, arc.output, arc.positive, [state]))
    for group in groups:
        every = [s for s in states if group_key(s.arc) == group_key(group.states[0].arc)]
        if len(every) != len(group.states):
            names = [p for p, _ in group.states[0].arc.side]
            group.when = " | ".join(minterm(names, s.arc.side_vector) for s in group.states)
        for kind in group.kinds:
            first = group.states[0].tables[kind]
            values = [[max(s.tables[kind].values[i][j] for s in group.states) for j in range(len(first.values[0]))]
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
    for kind in group.kinds:
        for index, (point, _) in enumerate(group.states[0].centres):
            direct = max(s.centres[index][1].get(kind) for s in group.states)
            value = group.tables[kind].at(point.transition, point.load)
            ratio = abs(value - direct) / max(GATE_RELATIVE * abs(direct), GATE_FLOOR)
            if worst is None or ratio > worst.worst:
                worst = GateResult(ratio, kind, point, value, direct)
    if worst is None:
        raise TimingError(f"{group.label} has no unseen point to judge")
    return worst
