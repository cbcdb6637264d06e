import pytest

from idle_leakage_lib.capacitance import build_capacitance_deck, pin_capacitances
from idle_leakage_lib.cells import retarget
from idle_leakage_lib.leakage import Corner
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
    assert hand == pytest.approx(2.036e-15, rel=0.005)
    figures, result = pin_capacitances(runner, cell, Corner(25, 1.8), *subset_models)
    assert result.failures == []
    (pin,) = figures
    assert pin.rise == pytest.approx(hand, rel=0.10)
    assert pin.fall == pytest.approx(hand, rel=0.10)


def test_capacitance_deck_bounds_its_iterations(kit, flavours, cdl):
    cell = retarget(kit, cdl[kit.cell_name("nand3_1")], flavours["lvt"])
    deck, expected = build_capacitance_deck(cell, Corner(25, 1.8), "* models")
    assert ITERATION_LIMITS in deck.splitlines()
    assert len(expected) == 2 * len(cell.inputs)
