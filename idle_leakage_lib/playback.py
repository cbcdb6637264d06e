import math
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path
from string import Template

from .cells import SUPPLY_PINS
from .expressions import Expression, ExpressionError, true_vectors, vectors
from .leakage import ABSTOL_FLOOR, GMIN_LADDER, LEVEL_RELATIVE, minterm
from .library import LibraryError, read_library
from .spice import ITERATION_LIMITS

BOUND_RELATIVE = 0.05
BOUND_FLOOR = 0.5e-12       # W
MEAN_RELATIVE = 1e-6        # cell_leakage_power against the mean of the written states, 7 digits written
SUPPLY_LEVEL = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}


class PlaybackError(Exception):
    pass


@dataclass
class WrittenCell:
    name: str
    inputs: list
    functions: dict              # output -> Liberty function
    three_states: dict           # output -> three_state expression or None
    states: list                 # (when, W) in the order written
    cell_leakage: float          # W


@dataclass
class PlayedState:
    flavour: str
    corner: object
    cell: str
    when: str
    written: float               # W, as the library gives it
    runs: list = field(default_factory=list)     # (held, W, run id), one per held level
    failures: list = field(default_factory=list)

    @property
    def measured(self):
        if not self.runs or any(not math.isfinite(power) for _, power, _ in self.runs):
            return math.nan
        return sum(power for _, power, _ in self.runs) / len(self.runs)

    @property
    def error(self):
        """Written less played back, relative to the played-back figure."""
        return (self.written - self.measured) / self.measured if self.measured else math.inf

    @property
    def passes(self):
        return not self.failures and within_bound(self.written, self.measured)


def within_bound(written, measured):
    if not (math.isfinite(written) and math.isfinite(measured)):
        return False
    return abs(written - measured) <= max(BOUND_RELATIVE * abs(measured), BOUND_FLOOR)


def bound(measured):
    return max(BOUND_RELATIVE * abs(measured), BOUND_FLOOR)


# WRITTEN LIBRARY

def read_written(path):
    """The leakage states, functions and three-state conditions of every cell in a written library."""
    try:
        library = read_library(path)
    except LibraryError as error:
        raise PlaybackError(str(error)) from None
    cells = {}
    for name, cell in library.items():
        for pin, direction in cell.pins.items():
            if direction not in ("input", "output"):
                raise PlaybackError(f"{name} pin {pin} has direction {direction or ''!r}")
            if direction == "output" and cell.functions[pin] is None:
                raise PlaybackError(f"{name} output {pin} has no function")
        if any(group.when is None for group in cell.leakage):
            raise PlaybackError(f"{name} has a leakage_power group without when")
        if cell.cell_leakage is None:
            raise PlaybackError(f"{name} has no cell_leakage_power")
        cells[name] = WrittenCell(name, cell.inputs, dict(cell.functions), dict(cell.three_states),
                                  [(group.when, group.value) for group in cell.leakage], cell.cell_leakage)
    if not cells:
        raise PlaybackError(f"{Path(path).name} holds no cell")
    return cells


def cell_faults(written):
    """What makes a cell's leakage groups unfit to play back: a when that is no minterm,
    input vectors covered twice or never, or a cell_leakage_power that is not their mean."""
    faults, covered = [], {}
    for when, _ in written.states:
        try:
            hits = true_vectors(when, written.inputs)
        except ExpressionError as error:
            faults.append(f"when {when!r}: {error}")
            continue
        if len(hits) != 1:
            faults.append(f"when {when!r} covers {len(hits)} input vectors, not one")
        for vector in hits:
            covered.setdefault(minterm(written.inputs, vector), []).append(when)
    for vector in vectors(written.inputs):
        label = minterm(written.inputs, vector)
        count = len(covered.get(label, []))
        if count != 1:
            faults.append(f"input vector {label} is covered by {count} leakage groups")
    values = [value for _, value in written.states]
    if values:
        mean = sum(values) / len(values)
        if abs(written.cell_leakage - mean) > MEAN_RELATIVE * abs(mean):
            faults.append(f"cell_leakage_power {written.cell_leakage * 1e12:.7g} pW is not the mean "
                          f"{mean * 1e12:.7g} pW of its states")
    return faults


# DECK

@dataclass
class Bias:
    """One playback operating point: input levels, held outputs and the levels driven outputs must reach."""
    vector: dict
    held: dict
    expected: dict


def biases(written, vector):
    """The operating points of one state: an output that three_state floats is held at each rail in turn."""
    floating, expected = [], {}
    for output, function in written.functions.items():
        condition = written.three_states.get(output)
        if condition and Expression(condition)(vector):
            floating.append(output)
        else:
            expected[output] = int(Expression(function)(vector))
    if not floating:
        return [Bias(vector, {}, expected)]
    return [Bias(vector, {o: level for o in floating}, expected) for level in (0, 1)]


def build_playback_deck(cell, netlist, corner, bias, models):
    """One state of one cell, instantiated once, solved by op at the last gmin of char's ladder.

    The power is formed inside ngspice from the solved pin voltages, and every figure is printed
    rather than measured, so the path from solution to number shares no step with the leakage deck.
    """
    levels = {**{p: SUPPLY_LEVEL[p] for p in SUPPLY_PINS}, **bias.vector, **bias.held}
    sources, power_terms, prints = [], [], []
    for port in cell.ports:
        if port in levels:
            sources.append(f"vsrc_{port.lower()} {port.lower()} 0 {corner.vdd * levels[port]:.6g}")
    for port in list(SUPPLY_PINS) + list(bias.held):
        source = f"vsrc_{port.lower()}"
        prints += [f"let i_{port.lower()} = -i({source})", f"print i_{port.lower()}"]
        power_terms.append(f"v({port.lower()}) * i_{port.lower()}")
    prints += [f"let power = {' + '.join(power_terms)}", "print power"]
    for output in bias.expected:
        prints += [f"let level_{output.lower()} = v({output.lower()})", f"print level_{output.lower()}"]
    values = cell.evaluate(bias.vector)
    guesses = [f"v({o.lower()})={corner.vdd * level:.6g}" for o, level in bias.expected.items()]
    guesses += [f"v(xcell.{n.lower()})={corner.vdd * v:.6g}" for n, v in sorted(values.items())
                if n not in cell.ports and v in (0, 1)]
    gmin = GMIN_LADDER[-1]
    template = Template(resources.files("idle_leakage_lib.decks").joinpath("playback.sp").read_text())
    deck = template.substitute(
        cell=cell.name, state=minterm(cell.inputs, bias.vector) + "".join(f" {o}={v}" for o, v in bias.held.items()),
        corner=corner.name, limits=ITERATION_LIMITS, models=models, netlist=Path(netlist).resolve(),
        temp=f"{corner.temp:g}", options=f".option gmin={gmin:.0e} abstol={ABSTOL_FLOOR:.0e}",
        instance=f"xcell {' '.join(p.lower() for p in cell.ports)} {cell.name}",
        sources="\n".join(sources), nodeset=(".nodeset " + " ".join(guesses)) if guesses else "",
        prints="\n".join(prints))
    expected = [f"i_{p.lower()}" for p in list(SUPPLY_PINS) + list(bias.held)] + ["power"]
    expected += [f"level_{o.lower()}" for o in bias.expected]
    return deck, expected


def rail_failures(levels, expected, vdd):
    """Each driven output that has no solved level or settles more than LEVEL_RELATIVE of the supply
    from the rail that its function gives; levels and expected are keyed by output."""
    failures = []
    for output, level in expected.items():
        value, rail = levels.get(output), vdd * level
        if value is None or not math.isfinite(value):
            failures.append(f"{output} has no solved level")
        elif abs(value - rail) > LEVEL_RELATIVE * vdd:
            failures.append(f"{output} settles at {value:.4g} V, {abs(value - rail) / vdd:.2%} of the supply "
                            f"from the {rail:g} V rail that its function gives")
    return failures


def play_bias(runner, cell, netlist, corner, bias, models, model_files):
    """The power of one operating point, in W, with the run and the reasons it can't be used."""
    deck, expected = build_playback_deck(cell, netlist, corner, bias, models)
    label = "".join(str(v) for v in bias.vector.values()) + "".join(f"_{o}{v}" for o, v in bias.held.items())
    result = runner.run(f"play_{cell.flavour}_{corner.name}_{cell.name}_{label}", deck,
                        list(model_files) + [Path(netlist)], expected)
    levels = {output: result.measures.get(f"level_{output.lower()}") for output in bias.expected}
    failures = list(result.failures) + rail_failures(levels, bias.expected, corner.vdd)
    power = result.measures.get("power", math.nan)
    return power, result.run_id, failures


def play_cell(runner, written, cell, netlist, corner, models, model_files):
    """Every leakage state of one written cell, each re-run alone; returns a PlayedState per group."""
    faults = cell_faults(written)
    played = []
    for when, value in written.states:
        state = PlayedState(cell.flavour, corner, written.name, when, value)
        played.append(state)
        try:
            hits = true_vectors(when, written.inputs)
        except ExpressionError as error:
            state.failures.append(str(error))
            continue
        if len(hits) != 1:
            state.failures.append(f"when covers {len(hits)} input vectors")
            continue
        for bias in biases(written, hits[0]):
            power, run, failures = play_bias(runner, cell, netlist, corner, bias, models, model_files)
            state.runs.append((bias.held, power, run))
            state.failures += failures
    for state in played:
        state.failures += faults
    return played


def worst(states):
    """The played state furthest from its bound, measured as error over bound; None for no state."""
    chosen, ratio = None, -1.0
    for state in states:
        if not math.isfinite(state.measured):
            return state
        here = abs(state.written - state.measured) / bound(state.measured)
        if here > ratio:
            chosen, ratio = state, here
    return chosen
