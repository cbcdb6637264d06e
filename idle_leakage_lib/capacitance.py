import math
from dataclasses import dataclass
from importlib import resources
from string import Template

from .cells import minterm
from .leakage import pin_voltage, State
from .spice import ITERATION_LIMITS, TIME_POINT_LIMIT, counted_transient, time_point_limit

RAMP = 100e-12          # s, full swing
START = 50e-12          # s, before the rising ramp
SETTLE = 1.5e-9         # s, from a ramp's start to the end of its charge window


class CapacitanceError(Exception):
    pass


@dataclass
class PinCapacitance:
    cell: str
    pin: str
    rise: float          # F
    fall: float          # F
    side: dict           # the other inputs of an input; every input of a three-state output
    run_id: str

    @property
    def mean(self):
        return (self.rise + self.fall) / 2

    @property
    def state(self):
        return minterm(list(self.side), self.side)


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


def floating_vectors(cell, output):
    """Every input vector that leaves the output floating, in minterm order."""
    return [vector for vector in cell.states() if cell.evaluate(vector)[output] == "z"]


def measured_pins(cell):
    """Each input with its side vector, then each three-state output once for every vector that floats it."""
    pins = [(pin, side_vector(cell, pin)) for pin in cell.inputs]
    for output in cell.outputs:
        if cell.three_state(output) is not None:
            pins += [(output, vector) for vector in floating_vectors(cell, output)]
    return pins


# DECK

def build_capacitance_deck(cell, corner, models, limit=TIME_POINT_LIMIT):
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
                               limit=time_point_limit(limit),
                               transient="\n".join(counted_transient("charge", "1p", f"{stop:.4g}", None,
                                                                      "the charge transient", limit)),
                               measures="\n".join(measures))
    return deck, expected


def pin_capacitances(runner, cell, corner, models, model_files):
    """One figure for each input and for each disabled state of a three-state output, or None on a failed run."""
    deck, expected = build_capacitance_deck(cell, corner, models)
    result = runner.run(f"cap_{cell.flavour}_{corner.name}_{cell.name}", deck, model_files, expected)
    if result.failures:
        return None, result
    figures = []
    for index, (pin, side) in enumerate(measured_pins(cell)):
        charges = [result.measures.get(f"q{index}_{edge}") for edge in ("rise", "fall")]
        if None in charges:
            result.failures.append(f"{pin} at {minterm(list(side), side)}: no charge measured")
            continue
        # the source's current runs from its + node through it: negative while it charges the pin
        figure = PinCapacitance(cell.name, pin, -charges[0] / corner.vdd, charges[1] / corner.vdd, side,
                                result.run_id)
        if not usable(figure):
            result.failures.append(unusable(figure))
        figures.append(figure)
    if result.failures:
        return None, result
    return figures, result


# WRITTEN FIGURE

def usable(figure):
    return all(math.isfinite(value) and value > 0 for value in (figure.rise, figure.fall))


def unusable(figure):
    return (f"{figure.cell} {figure.pin} at {figure.state}: {figure.rise:.4g} F rising and {figure.fall:.4g} F "
            f"falling; both must be positive and finite")


def written_capacitances(cell, figures):
    """Pin -> the figure its library holds: an input's only one, a three-state output's largest disabled state.

    The disabled states are compared by their mean of rise and fall, and the first in minterm order wins a tie.
    """
    bad = [unusable(f) for f in figures if not usable(f)]
    if bad:
        raise CapacitanceError("; ".join(bad))
    wanted = {}
    for pin, side in measured_pins(cell):
        wanted.setdefault(pin, []).append(side)
    strays = sorted({f.pin for f in figures} - set(wanted))
    if strays:
        raise CapacitanceError(f"{cell.name}: figures of pins that are not measured: {', '.join(strays)}")

    written = {}
    for pin, sides in wanted.items():
        found = [f for f in figures if f.pin == pin]
        if len(found) != len(sides):
            raise CapacitanceError(f"{cell.name} {pin}: {len(found)} figures for {len(sides)} states")
        ordered = []
        for side in sides:
            matches = [f for f in found if f.side == side]
            if len(matches) != 1:
                raise CapacitanceError(f"{cell.name} {pin} at {minterm(list(side), side)}: {len(matches)} "
                                       f"figures, one expected")
            ordered += matches
        written[pin] = max(ordered, key=lambda figure: figure.mean)
    return written


def capacitance_comment(cell, figures):
    """A library comment line for each three-state output, naming its written state and the others."""
    written = written_capacitances(cell, figures)
    lines = []
    for output in cell.outputs:
        if cell.three_state(output) is None:
            continue
        chosen = written[output]
        others = ", ".join(f"{f.mean * 1e15:.4g} fF at {f.state}" for f in figures
                           if f.pin == output and f is not chosen)
        lines.append(f"{cell.name} {output} capacitance, driver off: largest of its disabled states, "
                     f"{chosen.mean * 1e15:.4g} fF at {chosen.state}" + (f" ({others})" if others else ""))
    return lines


def capacitance_report(cell, figures):
    """Every measured figure as a report row, with the one each pin's library holds marked."""
    written = written_capacitances(cell, figures)
    return [{"pin": f.pin, "state": f.state, "rise_f": f.rise, "fall_f": f.fall, "mean_f": f.mean,
             "written": written[f.pin] is f, "run": f.run_id} for f in figures]
