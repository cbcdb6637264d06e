from dataclasses import dataclass
from importlib import resources
from string import Template

from .leakage import pin_voltage, State
from .spice import ITERATION_LIMITS

RAMP = 100e-12          # s, full swing
START = 50e-12          # s, before the rising ramp
SETTLE = 1.5e-9         # s, from a ramp's start to the end of its charge window


@dataclass
class PinCapacitance:
    cell: str
    pin: str
    rise: float          # F
    fall: float          # F
    side: dict
    run_id: str

    @property
    def mean(self):
        return (self.rise + self.fall) / 2


def side_vector(cell, pin):
    """The first vector of the other inputs under which the pin moves an output, else all low."""
    others = [p for p in cell.inputs if p != pin]
    for vector in cell.states():
        if vector[pin]:
            continue
        low = cell.evaluate(vector)
        high = cell.evaluate({**vector, pin: 1})
        if any(low[o] != high[o] for o in cell.outputs):
            return {p: vector[p] for p in others}
    return {p: 0 for p in others}


def floating_vector(cell, output):
    """The first input vector that leaves the output floating, or None where it is always driven."""
    for vector in cell.states():
        if cell.evaluate(vector)[output] == "z":
            return vector
    return None


def measured_pins(cell):
    """Each input with its side vector, then each three-state output with the inputs that float it."""
    pins = [(pin, side_vector(cell, pin)) for pin in cell.inputs]
    for output in cell.outputs:
        if cell.three_state(output) is not None:
            pins.append((output, floating_vector(cell, output)))
    return pins


def build_capacitance_deck(cell, corner, models):
    instances, measures, expected = [], [], []
    fall_start = START + SETTLE
    stop = fall_start + SETTLE
    for index, (pin, side) in enumerate(measured_pins(cell)):
        state = State({p: side.get(p, 0) for p in cell.inputs})
        nodes = [f"p{index}_{port.lower()}" for port in cell.ports]
        instances.append(f"xp{index} {' '.join(nodes)} {cell.name}")
        for port in cell.ports:
            node = f"p{index}_{port.lower()}"
            if port == pin:
                vdd = corner.vdd
                instances.append(
                    f"v{index}_{port.lower()} {node} 0 pwl(0 0 {START:.4g} 0 {START + RAMP:.4g} {vdd:g} "
                    f"{fall_start:.4g} {vdd:g} {fall_start + RAMP:.4g} 0)")
            elif port not in cell.outputs:
                instances.append(f"v{index}_{port.lower()} {node} 0 {pin_voltage(port, state, corner.vdd):.6g}")
        instances.append("")
        for edge, begin in (("rise", START), ("fall", fall_start)):
            name = f"q{index}_{edge}"
            measures.append(f"meas tran {name} integ i(v{index}_{pin.lower()}) from={begin:.4g} "
                            f"to={begin + SETTLE:.4g}")
            expected.append(name)
    template = Template(resources.files("idle_leakage_lib.decks").joinpath("capacitance.sp").read_text())
    deck = template.substitute(cell=cell.name, corner=corner.name, limits=ITERATION_LIMITS, models=models,
                               temp=f"{corner.temp:g}",
                               subckt=cell.netlist(), instances="\n".join(instances),
                               step="1p", stop=f"{stop:.4g}", measures="\n".join(measures))
    return deck, expected


def pin_capacitances(runner, cell, corner, models, model_files):
    deck, expected = build_capacitance_deck(cell, corner, models)
    result = runner.run(f"cap_{cell.flavour}_{corner.name}_{cell.name}", deck, model_files, expected)
    if result.failures:
        return None, result
    figures = []
    for index, (pin, side) in enumerate(measured_pins(cell)):
        # the source's current runs from its + node through it: negative while it charges the pin
        rise = -result.measures[f"q{index}_rise"] / corner.vdd
        fall = result.measures[f"q{index}_fall"] / corner.vdd
        figures.append(PinCapacitance(cell.name, pin, rise, fall, side, result.run_id))
    return figures, result
