import csv
import math
import re
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path
from string import Template

from .cells import SUPPLY_PINS, minterm, size_text
from .spice import ITERATION_LIMITS

# gmin steps down to where it no longer adds to the smallest states; the figure is the last stage's
GMIN_LADDER = (1e-12, 1e-14, 1e-16, 1e-18, 1e-20)
ABSTOL_PER_GMIN = 1e-2
# A branch current that is all rounding noise (a few 1e-16 A) can move by more than a tighter abstol
# between Newton iterations, and the state then never converges (note: Pin-current noise).
ABSTOL_FLOOR = 1e-16         # A
# Pin currents below this are rounding noise of the models' body resistor network, reported as zero,
# and the floor of the current-sum rule; over twice the largest noise measured on the default grid of every flavour.
CURRENT_FLOOR = 4e-15        # A
NOISE_STATES_BELOW = 1e-11   # A; states whose pin currents all lie below this show the noise alone
SUM_RELATIVE = 0.01
STAGE_RELATIVE = 0.01
STAGE_FLOOR = 0.005e-12      # W; 1% of the 0.5 pW accuracy floor
LEVEL_RELATIVE = 0.01
PG_VOLTAGE = {"VPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"}


class LeakageError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    temp: float
    vdd: float
    process: str = "tt"

    @property
    def name(self):
        temp = f"n{abs(self.temp):02g}C" if self.temp < 0 else f"{self.temp:03g}C"
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"{temp}_{volts}"

    def named_exactly(self):
        """True where the name reads back to this corner's own temperature and supply."""
        temp, volts = self.name.split("_")
        temp = -float(temp[1:-1]) if temp.startswith("n") else float(temp[:-1])
        return temp == self.temp and float(volts.replace("v", ".")) == self.vdd

    @property
    def kit_name(self):
        return f"{self.process}_{self.name}"


LIBRARY_NAME = re.compile(r"^(?P<flavour>[a-z0-9]+)_(?P<temp>n?\d+)C_(?P<volts>\d+)v(?P<cents>\d\d)$")


def library_name_corner(stem):
    """(flavour, Corner) of a library named FLAVOUR_TTTC_VvVV, as Corner.name writes it; None for another name."""
    match = LIBRARY_NAME.match(stem)
    if not match:
        return None
    temp = match["temp"]
    temp = -float(temp[1:]) if temp.startswith("n") else float(temp)
    return match["flavour"], Corner(temp, int(match["volts"]) + int(match["cents"]) / 100)


@dataclass
class State:
    vector: dict                 # input -> 0 or 1
    held: dict = field(default_factory=dict)      # three-state output -> level its source holds
    expected: dict = field(default_factory=dict)  # driven output -> 0 or 1
    guesses: dict = field(default_factory=dict)   # internal node -> 0 or 1

    @property
    def when(self):
        return minterm(list(self.vector), self.vector)

    @property
    def label(self):
        held = "".join(f" {pin}={level}" for pin, level in self.held.items())
        return self.when + held


@dataclass
class StateFigure:
    cell: str
    flavour: str
    corner: Corner
    state: State
    currents: dict               # pin -> current into the pin at the last stage, A, as measured
    stage_powers: list           # W, one per gmin stage, from the measured currents
    levels: dict                 # output -> volts at the last stage
    run_id: str
    failures: list = field(default_factory=list)
    alone: bool = False

    @property
    def power(self):
        """The written figure: the last stage, with pin currents under the noise floor taken as zero."""
        return sum(self.pin_power(p) for p in power_pins(self.state))

    @property
    def current_sum(self):
        return sum(self.currents.values())

    def reported_current(self, pin):
        return zero_noise(self.currents[pin])

    def pin_power(self, pin):
        return pin_voltage(pin, self.state, self.corner.vdd) * self.reported_current(pin)


def cell_states(cell):
    """Every input vector; an output that a vector leaves floating is held at each rail in turn."""
    states = []
    for vector in cell.states():
        values = cell.evaluate(vector)
        floating = [o for o in cell.outputs if values[o] == "z"]
        driven = {o: values[o] for o in cell.outputs if o not in floating}
        internal = {n: v for n, v in values.items()
                    if n not in cell.ports and v in (0, 1)}
        if not floating:
            states.append(State(dict(vector), {}, driven, internal))
            continue
        for level in (0, 1):
            held = {o: level for o in floating}
            states.append(State(dict(vector), held, driven, internal))
    return states


def pin_voltage(pin, state, vdd):
    if pin in PG_VOLTAGE:
        return vdd if PG_VOLTAGE[pin] == "vdd" else 0.0
    if pin in state.vector:
        return vdd * state.vector[pin]
    if pin in state.held:
        return vdd * state.held[pin]
    raise LeakageError(f"pin {pin} has no source")


def sourced_pins(cell, state):
    return [p for p in cell.ports if p in SUPPLY_PINS or p in state.vector or p in state.held]


def power_pins(state):
    """Pins whose voltage times current is the state's power: the supplies and any held output.

    A held three-state output carries the leakage of the disabled stage into whatever holds
    the net, and the driver of that net draws it from its own supply.
    """
    return list(SUPPLY_PINS) + list(state.held)


# DECK

def model_lines(params, includes):
    return "\n".join(list(params) + [f'.include "{path}"' for path in includes])


def build_deck(cell, corner, states, models):
    instances, nodesets, expected = [], [], []
    for index, state in enumerate(states):
        nodes = [f"s{index}_{port.lower()}" for port in cell.ports]
        instances.append(f"xs{index} {' '.join(nodes)} {cell.name}")
        for port in sourced_pins(cell, state):
            volts = pin_voltage(port, state, corner.vdd)
            instances.append(f"v{index}_{port.lower()} s{index}_{port.lower()} 0 {volts:.6g}")
        for output, level in state.expected.items():
            nodesets.append(f"v(s{index}_{output.lower()})={corner.vdd * level:.6g}")
        for node, level in state.guesses.items():
            nodesets.append(f"v(xs{index}.{node.lower()})={corner.vdd * level:.6g}")
        instances.append("")
    ladder = []
    for stage, gmin in enumerate(GMIN_LADDER):
        ladder.append(f"option gmin={gmin:.0e} abstol={max(gmin * ABSTOL_PER_GMIN, ABSTOL_FLOOR):.0e}")
        ladder.append("dc vsweep 0 1e-3 1e-3")
        for index, state in enumerate(states):
            for port in sourced_pins(cell, state):
                name = f"g{stage}s{index}_{port.lower()}"
                ladder.append(f"meas dc {name} find i(v{index}_{port.lower()}) at=0")
                expected.append(name)
            if stage == len(GMIN_LADDER) - 1:
                for output in state.expected:
                    name = f"s{index}_level_{output.lower()}"
                    ladder.append(f"meas dc {name} find v(s{index}_{output.lower()}) at=0")
                    expected.append(name)
    template = Template(resources.files("idle_leakage_lib.decks").joinpath("leakage.sp").read_text())
    deck = template.substitute(
        cell=cell.name, corner=corner.name, count=len(states), limits=ITERATION_LIMITS, models=models,
        temp=f"{corner.temp:g}", subckt=cell.netlist(), instances="\n".join(instances),
        nodesets=(".nodeset " + " ".join(nodesets)) if nodesets else "", ladder="\n".join(ladder))
    return deck, expected


# FIGURES AND VALIDATION

def read_states(cell, corner, states, result):
    figures = []
    for index, state in enumerate(states):
        stage_powers, currents = [], {}
        for stage in range(len(GMIN_LADDER)):
            stage_currents = {}
            for port in sourced_pins(cell, state):
                value = result.measures.get(f"g{stage}s{index}_{port.lower()}")
                # a source's current flows from its + node through it, so the cell takes the negative
                stage_currents[port] = -value if value is not None else math.nan
            stage_powers.append(sum(pin_voltage(p, state, corner.vdd) * stage_currents[p]
                                    for p in power_pins(state)))
            currents = stage_currents
        levels = {o: result.measures.get(f"s{index}_level_{o.lower()}", math.nan) for o in state.expected}
        figure = StateFigure(cell.name, cell.flavour, corner, state, currents, stage_powers, levels,
                             result.run_id, list(result.failures))
        figure.failures += validate(figure)
        figures.append(figure)
    return figures


def zero_noise(current):
    return 0.0 if abs(current) < CURRENT_FLOOR else current


def validate(figure):
    """The reasons a state's figures can't be used; an empty list passes."""
    failures = []
    vdd = figure.corner.vdd
    values = list(figure.currents.values()) + list(figure.stage_powers) + list(figure.levels.values())
    if any(not math.isfinite(v) for v in values):
        return ["a figure is missing or not a number"]
    for output, level in figure.state.expected.items():
        error = abs(figure.levels[output] - vdd * level)
        if error > LEVEL_RELATIVE * vdd:
            failures.append(f"{output} is {figure.levels[output]:.4g} V, {error / vdd:.2%} of the supply "
                            f"from the rail at {vdd * level:g} V")
    return failures + balance_failures(list(figure.currents.values()), figure.stage_powers, figure.power, "pin")


def balance_failures(currents, stage_powers, power, kind):
    """The current sum, the last two gmin stages and the sign of the power, as every operating point is judged."""
    failures = []
    largest = max(abs(c) for c in currents)
    total = sum(currents)
    if abs(total) > max(SUM_RELATIVE * largest, CURRENT_FLOOR):
        failures.append(f"{kind} currents sum to {total:.3e} A against a largest of {largest:.3e} A")
    last, previous = stage_powers[-1], stage_powers[-2]
    if abs(last - previous) > max(STAGE_RELATIVE * abs(last), STAGE_FLOOR):
        failures.append(f"the last two gmin stages give {previous * 1e12:.5g} and {last * 1e12:.5g} pW")
    if power <= 0:
        failures.append(f"the power is {power * 1e12:.4g} pW, not positive")
    return failures


def current_noise(figures):
    """The largest pin-current sum among states whose pin currents all lie below NOISE_STATES_BELOW.

    A state's currents sum to zero in the circuit, so the sum the solver gives is its rounding.
    At these currents the relative convergence error, under 1e-6 of the largest current on the
    default grid, adds less than 1e-17 A. Returns (sum, figure), or None where no state qualifies.
    """
    worst = None
    for figure in figures:
        currents = list(figure.currents.values())
        if not currents or any(not math.isfinite(c) for c in currents):
            raise LeakageError(f"{figure.cell} {figure.state.label} at {figure.corner.name} has a missing current")
        if max(abs(c) for c in currents) >= NOISE_STATES_BELOW:
            continue
        if worst is None or abs(figure.current_sum) > worst[0]:
            worst = (abs(figure.current_sum), figure)
    return worst


def cell_leakage_power(values):
    """The mean over states, as Liberty's cell_leakage_power gives it."""
    values = list(values)
    if not values:
        raise LeakageError("a cell has no leakage state")
    return sum(values) / len(values)


def written_states(figures):
    """Groups a cell's figures by input vector; held levels of one vector are averaged."""
    groups = {}
    for figure in figures:
        groups.setdefault(figure.state.when, []).append(figure)
    return {when: sum(f.power for f in group) / len(group) for when, group in groups.items()}


def characterise(runner, cell, corner, models, model_files):
    """Runs one deck of every state, re-runs each failed state alone, and returns the figures."""
    states = cell_states(cell)
    deck, expected = build_deck(cell, corner, states, models)
    result = runner.run(f"leak_{cell.flavour}_{corner.name}_{cell.name}", deck, model_files, expected)
    figures = read_states(cell, corner, states, result)
    for position, figure in enumerate(figures):
        if figure.failures:
            figures[position] = run_alone(runner, cell, corner, figure.state, position, models, model_files,
                                          figure.failures)
    return figures


def run_alone(runner, cell, corner, state, position, models, model_files, first_failures):
    deck, expected = build_deck(cell, corner, [state], models)
    result = runner.run(f"leak_{cell.flavour}_{corner.name}_{cell.name}_state{position}", deck,
                        model_files, expected)
    figure = read_states(cell, corner, [state], result)[0]
    figure.alone = True
    if figure.failures:
        figure.failures = [f"in the whole deck: {'; '.join(first_failures)}",
                           f"alone: {'; '.join(figure.failures)}"]
    return figure


# MEASUREMENT TABLE

def table_rows(handle, path, columns, error):
    """(where, row) for each row of char's leakage.csv, which must hold the given columns; a row whose fields don't
    match the header raises error, as does a file without them."""
    reader = csv.DictReader(handle)
    missing = [column for column in columns if column not in (reader.fieldnames or [])]
    if missing:
        raise error(f"{path} has no column {', '.join(missing)}, so it is not char's leakage.csv")
    for number, row in enumerate(reader, 2):
        where = f"{Path(path).name}:{number}"
        if None in row or None in row.values():
            raise error(f"{where}: the row's fields don't match the {len(reader.fieldnames)} columns of the header")
        yield where, row


# DEVICE SIZES

def size_deck(model, w, l, models, vdd=1.8):
    nmos = model.removeprefix("sky130_fd_pr__").startswith("n")
    on = {"vd": vdd, "vg": vdd, "vs": 0.0, "vb": 0.0} if nmos else {"vd": 0.0, "vg": 0.0, "vs": vdd, "vb": vdd}
    template = Template(resources.files("idle_leakage_lib.decks").joinpath("device.sp").read_text())
    return template.substitute(model=model, w=size_text(w), l=size_text(l), limits=ITERATION_LIMITS, models=models,
                               **{k: f"{v:g}" for k, v in on.items()})


def check_size(runner, model, w, l, models, model_files):
    """One device at one size, switched on; an error or no drain current fails the size."""
    name = f"size_{model.removeprefix('sky130_fd_pr__')}_w{w:g}_l{l:g}".replace(".", "p")
    result = runner.run(name, size_deck(model, w, l, models), model_files, ["id"])
    failures = list(result.failures)
    current = result.measures.get("id")
    if current is not None and not (math.isfinite(current) and abs(current) > 1e-9):
        failures.append(f"on-current {current:.3g} A")
    return failures, result
