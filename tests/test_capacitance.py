import math

import pytest

from idle_leakage_lib.capacitance import (CapacitanceError, PinCapacitance, build_capacitance_deck,
                                          capacitance_comment, capacitance_report, measured_pins,
                                          pin_capacitances, side_vector, written_capacitances)
from idle_leakage_lib.cells import retarget
from idle_leakage_lib.leakage import Corner, State, pin_voltage
from idle_leakage_lib.spice import ITERATION_LIMITS, Runner, RunResult, most_time_points

EPSILON_0 = 8.8541878e-12      # F/m
OXIDE_PERMITTIVITY = 3.9       # epsrox of every FET card in the model library


def gate_capacitance(kit, cell, pin):
    """Gate area times Cox at each device's own toxe, F."""
    total = 0.0
    for device in cell.devices:
        if device.gate == pin:
            toxe = kit.parameter(device.model, device.l, device.w, "toxe")
            total += device.m * device.w * device.l * 1e-12 * OXIDE_PERMITTIVITY * EPSILON_0 / toxe
    return total


def test_inv_1_input_against_gate_area_times_cox(kit, flavours, cdl, runner, subset_models):
    cell = retarget(kit, cdl[kit.cell_name("inv_1")], flavours["hvt"])
    hand = gate_capacitance(kit, cell, "A")
    assert hand == pytest.approx(2.036e-15, rel=0.005, abs=0)
    figures, result = pin_capacitances(runner, cell, Corner(25, 1.8), *subset_models)
    assert result.failures == []
    (pin,) = figures
    assert pin.rise == pytest.approx(hand, rel=0.10, abs=0)
    assert pin.fall == pytest.approx(hand, rel=0.10, abs=0)


def test_capacitance_deck_bounds_its_iterations(kit, flavours, cdl):
    cell = retarget(kit, cdl[kit.cell_name("nand3_1")], flavours["lvt"])
    deck, expected = build_capacitance_deck(cell, Corner(25, 1.8), "* models")
    assert ITERATION_LIMITS in deck.splitlines()
    assert len(expected) == 2 * len(cell.inputs)


def test_capacitance_transient_that_needs_more_time_points_than_its_count_fails(kit, flavours, cdl, subset_models,
                                                                               tmp_path):
    cell = retarget(kit, cdl[kit.cell_name("inv_1")], flavours["hvt"])
    corner = Corner(25, 1.8)
    models, model_files = subset_models
    with Runner(tmp_path, jobs=1, use_cache=False) as runner:
        deck, expected = build_capacitance_deck(cell, corner, models)
        whole = runner.run("cap_counted", deck, model_files, expected)
        assert whole.failures == []
        most = most_time_points(whole.measures)
        for limit, passes in ((most + 1, True), (most - 1, False)):
            deck, expected = build_capacitance_deck(cell, corner, models, limit)
            assert f"stop after {limit}" in deck.splitlines()
            result = runner.run("cap_counted", deck, model_files, expected)
            if passes:
                assert result.failures == []
            else:
                assert any("transient ended short: the charge transient" in f for f in result.failures), \
                    result.failures


# EBUFN_2 OUTPUT WITH THE DRIVER OFF

AC_FREQUENCY = 1e6      # Hz, low enough that junction and overlap capacitance dominate
AC_STEPS = 18           # bias steps across the swing


def ac_capacitances(runner, cell, corner, models, model_files, pin, vector):
    """Small-signal capacitance of one pin at each bias from 0 to the supply, the inputs held at the vector, F."""
    lines = [f"* idle-leakage-lib test, ac capacitance of {cell.name} pin {pin} at {corner.name}",
             ITERATION_LIMITS, models, f".temp {corner.temp:g}", cell.netlist(),
             f"x1 {' '.join(f'n_{port.lower()}' for port in cell.ports)} {cell.name}"]
    state = State(vector)
    source = f"v_{pin.lower()}"
    for port in cell.ports:
        if port == pin:
            lines.append(f"{source} n_{port.lower()} 0 dc 0 ac 1")
        elif port not in cell.outputs:
            lines.append(f"v_{port.lower()} n_{port.lower()} 0 {pin_voltage(port, state, corner.vdd):g}")
    lines.append(".control")
    biases = [corner.vdd * step / AC_STEPS for step in range(AC_STEPS + 1)]
    for step, bias in enumerate(biases):
        # the branch current runs from the + node through the source, so it is -jwC
        lines += [f"alter {source} dc = {bias:.6g}",
                  f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                  f"let c_{step} = -imag(i({source})) / (2 * pi * {AC_FREQUENCY:g})",
                  f"print c_{step}"]
    lines += ["echo ngspice-done", ".endc", ".end"]
    names = [f"c_{step}" for step in range(AC_STEPS + 1)]
    result = runner.run(f"ac_{cell.flavour}_{corner.name}_{cell.name}_{pin}", "\n".join(lines) + "\n",
                        model_files, names)
    assert result.failures == []
    return biases, [result.measures[name] for name in names]


@pytest.fixture(scope="module")
def ebufn_2_figures(kit, flavours, cdl, runner, subset_models):
    """Every figure of hvt ebufn_2 at 25 C 1.80 V by charge over swing."""
    cell = retarget(kit, cdl[kit.cell_name("ebufn_2")], flavours["hvt"])
    corner = Corner(25, 1.8)
    figures, result = pin_capacitances(runner, cell, corner, *subset_models)
    assert result.failures == []
    for figure in figures:
        print(f"\nhvt {corner.name} ebufn_2 {figure.pin} at {figure.state}: charge over swing rise "
              f"{figure.rise * 1e15:.4f} fF, fall {figure.fall * 1e15:.4f} fF")
    return cell, corner, figures


def disabled_state(ebufn_2_figures, runner, subset_models, level):
    """Z with the driver off and A at the level: its charge over swing and its small-signal curve."""
    cell, corner, figures = ebufn_2_figures
    (output,) = [f for f in figures if f.pin == "Z" and f.side["A"] == level]
    assert output.side == {"A": level, "TE_B": 1}
    biases, values = ac_capacitances(runner, cell, corner, *subset_models, "Z", output.side)
    assert biases[AC_STEPS // 2] == pytest.approx(corner.vdd / 2)
    assert all(value > 0 for value in values)
    print(f"\nac capacitance of Z at {output.state} against bias: " +
          ", ".join(f"{bias:.1f} V {value * 1e15:.3f}" for bias, value in zip(biases, values)) + " fF")
    return output, biases, values


@pytest.fixture(scope="module")
def ebufn_2_output(ebufn_2_figures, runner, subset_models):
    """Z of hvt ebufn_2 at 25 C 1.80 V with A low, by charge over swing and small-signal."""
    return disabled_state(ebufn_2_figures, runner, subset_models, 0)


@pytest.fixture(scope="module")
def ebufn_2_written_output(ebufn_2_figures, runner, subset_models):
    """Z of hvt ebufn_2 at 25 C 1.80 V in the disabled state that its library holds, A high."""
    cell, _, figures = ebufn_2_figures
    written = written_capacitances(cell, figures)["Z"]
    assert written.side == {"A": 1, "TE_B": 1}
    return disabled_state(ebufn_2_figures, runner, subset_models, 1)


def swing_mean(values):
    return (sum(values) - (values[0] + values[-1]) / 2) / AC_STEPS


# Z's small-signal capacitance falls from 3.8 fF at 0 V to 1.0 fF above 1.3 V, because the internal
# node next to Z follows it through the on NMOS only up to about vdd - Vt; mid-rail sits on that knee.
@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending ill:tests:ebufn_2-z-ac-mid-rail): "
                   "2.555 fF by charge over swing against 3.114 fF at 0.9 V, 17.9% apart")
def test_ebufn_2_output_against_ac_capacitance_at_mid_rail(ebufn_2_output):
    output, biases, values = ebufn_2_output
    mid_rail = values[AC_STEPS // 2]
    print(f"\nac at {AC_FREQUENCY / 1e6:g} MHz and {biases[AC_STEPS // 2]:g} V: {mid_rail * 1e15:.4f} fF")
    assert output.rise == pytest.approx(mid_rail, rel=0.15, abs=0)
    assert output.fall == pytest.approx(mid_rail, rel=0.15, abs=0)


def test_ebufn_2_output_against_ac_capacitance_over_the_swing(ebufn_2_output):
    output, biases, values = ebufn_2_output
    mean = swing_mean(values)
    print(f"\nac at {AC_FREQUENCY / 1e6:g} MHz, mean over 0 to {biases[-1]:g} V: {mean * 1e15:.4f} fF")
    assert output.rise == pytest.approx(mean, rel=0.15, abs=0)
    assert output.fall == pytest.approx(mean, rel=0.15, abs=0)


def test_ebufn_2_written_output_against_ac_capacitance_over_the_swing(ebufn_2_written_output):
    output, biases, values = ebufn_2_written_output
    mean = swing_mean(values)
    print(f"\nwritten Z at {output.state}: {output.mean * 1e15:.4f} fF; ac at {AC_FREQUENCY / 1e6:g} MHz, "
          f"mean over 0 to {biases[-1]:g} V: {mean * 1e15:.4f} fF")
    assert output.rise == pytest.approx(mean, rel=0.15, abs=0)
    assert output.fall == pytest.approx(mean, rel=0.15, abs=0)


def test_ebufn_2_written_output_against_ac_capacitance_at_mid_rail(ebufn_2_written_output):
    output, biases, values = ebufn_2_written_output
    mid_rail = values[AC_STEPS // 2]
    print(f"\nwritten Z at {output.state}: ac at {AC_FREQUENCY / 1e6:g} MHz and {biases[AC_STEPS // 2]:g} V: "
          f"{mid_rail * 1e15:.4f} fF")
    assert output.rise == pytest.approx(mid_rail, rel=0.15, abs=0)
    assert output.fall == pytest.approx(mid_rail, rel=0.15, abs=0)


def test_ebufn_2_output_is_measured_in_every_disabled_state(kit, flavours, cdl):
    cell = retarget(kit, cdl[kit.cell_name("ebufn_2")], flavours["hvt"])
    corner = Corner(25, 1.8)
    deck, expected = build_capacitance_deck(cell, corner, "* models")
    sources = {}
    for line in deck.splitlines():
        if line.startswith("v"):
            name, node, ground, value = line.split(" ", 3)
            sources[node] = value
    ramped = [node for node, value in sources.items() if node.endswith("_z") and value.startswith("pwl(")]
    assert len(ramped) == 2
    levels = []
    for node in ramped:
        instance = node.removesuffix("_z")
        assert float(sources[f"{instance}_te_b"]) == corner.vdd
        levels.append(float(sources[f"{instance}_a"]))
        index = instance.removeprefix("p")
        assert {f"q{index}_rise", f"q{index}_fall"} <= set(expected)
        assert f"integ i(v{index}_z)" in deck
    assert levels == [0.0, corner.vdd]
    assert len(expected) == 2 * (len(cell.inputs) + 2)


# PICK OF THE WRITTEN FIGURE

def ebufn_2_figures_of(cell, high, low):
    """Figures of ebufn_2 with Z at A high and A low given as (rise, fall) in fF."""
    figures = [PinCapacitance(cell.name, pin, 1.4e-15, 1.4e-15, side_vector(cell, pin), "run")
               for pin in cell.inputs]
    for level, (rise, fall) in ((0, low), (1, high)):
        figures.append(PinCapacitance(cell.name, "Z", rise * 1e-15, fall * 1e-15, {"A": level, "TE_B": 1}, "run"))
    return figures


@pytest.fixture
def ebufn_2(kit, flavours, cdl):
    return retarget(kit, cdl[kit.cell_name("ebufn_2")], flavours["lvt"])


@pytest.mark.parametrize("listed", ["in minterm order", "reversed"])
@pytest.mark.parametrize("high, low, state", [
    ((5.14, 5.14), (2.15, 2.15), "A&TE_B"),
    ((2.15, 2.15), (5.14, 5.14), "!A&TE_B"),
    ((3.0, 3.0), (4.0, 1.0), "A&TE_B"),      # the larger rise alone does not win
    ((4.0, 1.0), (3.0, 3.0), "!A&TE_B"),
    ((2.5, 2.5), (3.0, 2.0), "!A&TE_B"),     # a tie goes to the first state in minterm order
])
def test_written_output_is_its_largest_disabled_state(ebufn_2, high, low, state, listed):
    figures = ebufn_2_figures_of(ebufn_2, high, low)
    if listed == "reversed":
        figures.reverse()
    written = written_capacitances(ebufn_2, figures)
    assert written["Z"].state == state
    assert written["Z"].mean == max(f.mean for f in figures if f.pin == "Z")
    assert [written[f.pin] for f in figures if f.pin != "Z"] == [f for f in figures if f.pin != "Z"]


def test_comment_and_report_name_every_disabled_state(ebufn_2):
    figures = ebufn_2_figures_of(ebufn_2, (5.14, 5.14), (2.15, 2.15))
    assert capacitance_comment(ebufn_2, figures) == [
        "ill_lvt__ebufn_2 Z capacitance, driver off: largest of its disabled states, 5.14 fF at A&TE_B "
        "(2.15 fF at !A&TE_B)"]
    rows = [row for row in capacitance_report(ebufn_2, figures) if row["pin"] == "Z"]
    assert [(row["state"], row["written"]) for row in rows] == [("!A&TE_B", False), ("A&TE_B", True)]


@pytest.mark.parametrize("base", ["inv_1", "nand3_1"])
def test_cell_without_three_state_output_is_unchanged(kit, flavours, cdl, base):
    cell = retarget(kit, cdl[kit.cell_name(base)], flavours["lvt"])
    assert measured_pins(cell) == [(pin, side_vector(cell, pin)) for pin in cell.inputs]
    figures = [PinCapacitance(cell.name, pin, 2e-15, 2.1e-15, side, "run") for pin, side in measured_pins(cell)]
    written = written_capacitances(cell, figures)
    assert list(written) == cell.inputs
    assert all(written[f.pin] is f for f in figures)
    assert capacitance_comment(cell, figures) == []


@pytest.mark.parametrize("pin, state", [("Z", "A&TE_B"), ("A", "!TE_B")])
def test_missing_figure_fails(ebufn_2, pin, state):
    figures = ebufn_2_figures_of(ebufn_2, (5.14, 5.14), (2.15, 2.15))
    figures = [f for f in figures if (f.pin, f.state) != (pin, state)]
    assert len(figures) == 3
    with pytest.raises(CapacitanceError):
        written_capacitances(ebufn_2, figures)


def test_repeated_state_fails(ebufn_2):
    figures = ebufn_2_figures_of(ebufn_2, (5.14, 5.14), (2.15, 2.15))
    with pytest.raises(CapacitanceError):
        written_capacitances(ebufn_2, figures + figures[-1:])


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -2.15])
def test_unusable_figure_fails(ebufn_2, value):
    figures = ebufn_2_figures_of(ebufn_2, (5.14, 5.14), (2.15, value))
    with pytest.raises(CapacitanceError):
        written_capacitances(ebufn_2, figures)


def test_smallest_positive_figure_is_used(ebufn_2):
    figures = ebufn_2_figures_of(ebufn_2, (5.14, 5.14), (2.15, math.ulp(0.0) * 1e15))
    assert written_capacitances(ebufn_2, figures)["Z"].state == "A&TE_B"


class StubRunner:
    """Answers a capacitance deck with 1 fF on every pin, or the given charge (C, None for none), and no failure."""

    def __init__(self, charges):
        self.charges = charges

    def run(self, name, deck, model_files, expected=()):
        measures = {}
        for measure in expected:
            charge = self.charges.get(measure, -1.62e-15 if measure.endswith("_rise") else 1.62e-15)
            if charge is not None:
                measures[measure] = charge
        return RunResult(name, "0" * 40, measures)


@pytest.mark.parametrize("charge", [None, math.nan, math.inf])
def test_run_with_a_missing_or_non_finite_charge_fails(ebufn_2, charge):
    runner = StubRunner({"q3_fall": charge})
    figures, result = pin_capacitances(runner, ebufn_2, Corner(-40, 1.62), "* models", [])
    assert figures is None
    assert len(result.failures) == 1 and "Z at A&TE_B" in result.failures[0]


def test_run_with_every_charge_gives_every_state(ebufn_2):
    runner = StubRunner({"q3_rise": -1.62 * 5.14e-15, "q3_fall": 1.62 * 5.1e-15})
    figures, result = pin_capacitances(runner, ebufn_2, Corner(-40, 1.62), "* models", [])
    assert result.failures == []
    assert [(f.pin, f.state) for f in figures] == [("A", "!TE_B"), ("TE_B", "!A"), ("Z", "!A&TE_B"),
                                                   ("Z", "A&TE_B")]
    assert written_capacitances(ebufn_2, figures)["Z"].rise == pytest.approx(5.14e-15)
