import pytest

from idle_leakage_lib.capacitance import build_capacitance_deck, pin_capacitances
from idle_leakage_lib.cells import retarget
from idle_leakage_lib.leakage import Corner, State, pin_voltage
from idle_leakage_lib.spice import ITERATION_LIMITS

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
def ebufn_2_output(kit, flavours, cdl, runner, subset_models):
    """Z of hvt ebufn_2 at 25 C 1.80 V by charge over swing, and its small-signal curve, driver off."""
    cell = retarget(kit, cdl[kit.cell_name("ebufn_2")], flavours["hvt"])
    corner = Corner(25, 1.8)
    figures, result = pin_capacitances(runner, cell, corner, *subset_models)
    assert result.failures == []
    output = {figure.pin: figure for figure in figures}["Z"]
    assert output.side == {"A": 0, "TE_B": 1}
    biases, values = ac_capacitances(runner, cell, corner, *subset_models, "Z", output.side)
    assert biases[AC_STEPS // 2] == pytest.approx(corner.vdd / 2)
    assert all(value > 0 for value in values)
    print(f"\nhvt {corner.name} ebufn_2 Z, A=0 TE_B=1: charge over swing rise {output.rise * 1e15:.4f} fF, "
          f"fall {output.fall * 1e15:.4f} fF")
    print("ac capacitance against bias: " +
          ", ".join(f"{bias:.1f} V {value * 1e15:.3f}" for bias, value in zip(biases, values)) + " fF")
    return output, biases, values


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
    swing_mean = (sum(values) - (values[0] + values[-1]) / 2) / AC_STEPS
    print(f"\nac at {AC_FREQUENCY / 1e6:g} MHz, mean over 0 to {biases[-1]:g} V: {swing_mean * 1e15:.4f} fF")
    assert output.rise == pytest.approx(swing_mean, rel=0.15, abs=0)
    assert output.fall == pytest.approx(swing_mean, rel=0.15, abs=0)


def test_ebufn_2_output_is_measured_with_the_driver_off(kit, flavours, cdl):
    cell = retarget(kit, cdl[kit.cell_name("ebufn_2")], flavours["hvt"])
    corner = Corner(25, 1.8)
    deck, expected = build_capacitance_deck(cell, corner, "* models")
    sources = {}
    for line in deck.splitlines():
        if line.startswith("v"):
            name, node, ground, value = line.split(" ", 3)
            sources[node] = value
    ramped = [node for node, value in sources.items() if node.endswith("_z") and value.startswith("pwl(")]
    assert len(ramped) == 1
    instance = ramped[0].removesuffix("_z")
    assert float(sources[f"{instance}_te_b"]) == corner.vdd
    assert float(sources[f"{instance}_a"]) == 0.0
    index = instance.removeprefix("p")
    assert [f"q{index}_rise", f"q{index}_fall"] == expected[-2:]
    assert len(expected) == 2 * (len(cell.inputs) + 1)
    assert f"integ i(v{index}_z)" in deck
