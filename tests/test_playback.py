import math

import pytest

from idle_leakage_lib.cells import retarget
from idle_leakage_lib.leakage import Corner
from idle_leakage_lib.liberty import CellView, write_library
from idle_leakage_lib.playback import (PlaybackError, PlayedState, WrittenCell, biases, build_playback_deck,
                                       cell_faults, play_cell, rail_failures, read_written, within_bound, worst)

PG = {"VGND": {"pg_type": "primary_ground", "voltage_name": "VGND"},
      "VNB": {"pg_type": "pwell", "voltage_name": "VNB"},
      "VPB": {"pg_type": "nwell", "voltage_name": "VPB"},
      "VPWR": {"pg_type": "primary_power", "voltage_name": "VPWR"}}
CORNER = Corner(25, 1.8)


# BOUND

@pytest.mark.parametrize("written, measured, passes", [
    (106e-12, 100e-12, False), (94e-12, 100e-12, False),
    (104e-12, 100e-12, True), (96e-12, 100e-12, True),
    (105.1e-12, 100e-12, False), (104.9e-12, 100e-12, True),
    (1.4e-12, 1e-12, True), (0.6e-12, 1e-12, True),
    (1.6e-12, 1e-12, False), (0.4e-12, 1e-12, False),
    (math.nan, 1e-12, False), (1e-12, math.nan, False),
])
def test_bound_is_five_percent_or_half_a_picowatt(written, measured, passes):
    assert within_bound(written, measured) is passes


def played(written, measured, when="A"):
    state = PlayedState("hvt", CORNER, "inv", when, written)
    state.runs.append(({}, measured, "run"))
    return state


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_state_furthest_from_its_bound(order):
    near = played(102e-12, 100e-12, "!A")
    far = played(1.3e-12, 1e-12, "A")       # 0.3 pW off, 60% of its 0.5 pW bound
    assert worst([near, far][::order]) is far


def test_worst_of_no_state_is_none():
    assert worst([]) is None


# WRITTEN LIBRARY

def inv_cell(states, cell_leakage=None):
    values = [v for _, v in states]
    mean = sum(values) / len(values) if cell_leakage is None else cell_leakage
    return WrittenCell("inv", ["A"], {"Y": "!A"}, {"Y": None}, states, mean)


def test_a_clean_cell_has_no_faults():
    assert cell_faults(inv_cell([("!A", 1e-12), ("A", 3e-12)])) == []


@pytest.mark.parametrize("states, fault", [
    ([("!A", 1e-12), ("!A", 3e-12)], "A is covered by 0"),
    ([("!A", 1e-12), ("A", 3e-12), ("A", 3e-12)], "A is covered by 2"),
    ([("!A", 1e-12), ("1", 3e-12)], "covers 2 input vectors"),
    ([("!A", 1e-12), ("A &", 3e-12)], "lacks an operand"),
    ([("!A", 1e-12), ("B", 3e-12)], "names B"),
])
def test_groups_must_be_minterms_that_partition_the_inputs(states, fault):
    assert any(fault in f for f in cell_faults(inv_cell(states))), cell_faults(inv_cell(states))


@pytest.mark.parametrize("cell_leakage, passes", [(2e-12 * (1 + 2e-6), False), (2e-12 * (1 - 2e-6), False),
                                                   (2e-12 * (1 + 5e-7), True)])
def test_cell_leakage_must_be_the_mean_of_the_states(cell_leakage, passes):
    faults = cell_faults(inv_cell([("!A", 1e-12), ("A", 3e-12)], cell_leakage))
    assert (faults == []) is passes


def view(name, inputs, function, leakage):
    return CellView(name, name, inputs, ["Y"], {"Y": function}, {"Y": None}, 3.75, PG, leakage,
                    {p: (2e-15, 2e-15) for p in inputs})


def write_probe(kit, path, inv_leakage):
    cells = [view("inv", ["A"], "!A", inv_leakage), view("buf", ["A"], "A", {"!A": 2e-12, "A": 2e-12}),
             view("nand2", ["A", "B"], "!(A&B)", {"!A&!B": 1e-12, "!A&B": 1e-12, "A&!B": 1e-12, "A&B": 5e-12})]
    write_library(path, "probe", kit.header("tt_025C_1v80"), CORNER, cells, ["test library"])
    return path


def test_written_values_are_read_in_watts(kit, tmp_path):
    written = read_written(write_probe(kit, tmp_path / "probe.lib", {"!A": 1.5e-12, "A": 3e-12}))
    assert written["inv"].states == [("!A", pytest.approx(1.5e-12, rel=1e-7)), ("A", pytest.approx(3e-12, rel=1e-7))]
    assert written["inv"].cell_leakage == pytest.approx(2.25e-12, rel=1e-7)
    assert written["inv"].functions == {"Y": "!A"}


def test_a_picowatt_unit_is_read_as_such(kit, tmp_path):
    path = write_probe(kit, tmp_path / "probe.lib", {"!A": 1.5e-12, "A": 3e-12})
    path.write_text(path.read_text().replace('leakage_power_unit : "1nW"', 'leakage_power_unit : "1pW"'))
    assert read_written(path)["inv"].states[0][1] == pytest.approx(1.5e-15, rel=1e-7)


@pytest.mark.parametrize("damage, message", [
    (lambda text: None, "missing"),
    (lambda text: text[: len(text) // 2], "cannot parse"),
    (lambda text: text.replace('  leakage_power_unit : "1nW";\n', ""), "no leakage_power_unit"),
    (lambda text: text.replace("value : 0.0015;", "value : fast;", 1), "not a number"),
    (lambda text: text.replace('when : "!A";', "", 1), "without when"),
    (lambda text: text.replace("cell_leakage_power : 0.00225;", "", 1), "inv has no cell_leakage_power"),
    (lambda text: text.replace('function : "!A";', "", 1), "inv output Y has no function"),
    (lambda text: text.replace("direction : input;", "direction : inout;", 1), "inv pin A has direction 'inout'"),
    (lambda text: text.replace("direction : input;", "", 1), "inv pin A has direction ''"),
])
def test_a_missing_or_garbled_library_fails(kit, tmp_path, damage, message):
    path = write_probe(kit, tmp_path / "probe.lib", {"!A": 1.5e-12, "A": 3e-12})
    text = damage(path.read_text())
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(PlaybackError, match=message):
        read_written(path)


# RAIL CHECK

@pytest.mark.parametrize("level, expected, passes", [
    (1.8 - 0.0179, 1, True), (1.8 - 0.0181, 1, False), (1.8 + 0.0179, 1, True), (1.8 + 0.0181, 1, False),
    (0.0179, 0, True), (0.0181, 0, False), (-0.0179, 0, True), (-0.0181, 0, False),
    (1.8, 0, False), (0.0, 1, False),
])
def test_a_driven_output_must_settle_within_one_percent_of_its_rail(level, expected, passes):
    failures = rail_failures({"Y": level}, {"Y": expected}, 1.8)
    assert (failures == []) is passes, failures
    if not passes:
        assert failures == [f"Y settles at {level:.4g} V, {abs(level - 1.8 * expected) / 1.8:.2%} of the supply "
                            f"from the {1.8 * expected:g} V rail that its function gives"]


@pytest.mark.parametrize("levels", [{}, {"Y": None}, {"Y": math.nan}])
def test_an_output_without_a_solved_level_fails(levels):
    assert rail_failures(levels, {"Y": 1}, 1.8) == ["Y has no solved level"]


@pytest.mark.parametrize("order", [1, -1])
def test_only_the_output_off_its_rail_is_named(order):
    levels = dict([("X", 0.0181), ("Y", 1.79)][::order])
    assert rail_failures(levels, {"X": 0, "Y": 1}, 1.8) == ["X settles at 0.0181 V, 1.01% of the supply from the "
                                                            "0 V rail that its function gives"]


# OPERATING POINTS

def ebufn(three_state="TE_B"):
    return WrittenCell("ebufn", ["A", "TE_B"], {"Z": "A"}, {"Z": three_state}, [], 0.0)


def test_a_disabled_state_is_held_at_each_rail_and_an_enabled_one_is_driven():
    assert [(b.held, b.expected) for b in biases(ebufn(), {"A": 1, "TE_B": 1})] == [({"Z": 0}, {}), ({"Z": 1}, {})]
    assert [(b.held, b.expected) for b in biases(ebufn(), {"A": 1, "TE_B": 0})] == [({}, {"Z": 1})]
    assert [(b.held, b.expected) for b in biases(ebufn("!TE_B"), {"A": 1, "TE_B": 0})] == [({"Z": 0}, {}),
                                                                                         ({"Z": 1}, {})]


def test_deck_holds_each_pin_at_its_level(kit, flavours, cdl):
    cell = retarget(kit, cdl[kit.cell_name("ebufn_2")], flavours["hvt"])
    bias = biases(ebufn(), {"A": 0, "TE_B": 1})[1]
    deck, expected = build_playback_deck(cell, "cell.sp", CORNER, bias, "* models")
    sources = {line.split()[1]: float(line.split()[3]) for line in deck.splitlines() if line.startswith("vsrc_")}
    assert sources == {"a": 0.0, "te_b": 1.8, "z": 1.8, "vgnd": 0.0, "vnb": 0.0, "vpb": 1.8, "vpwr": 1.8}
    assert "power" in expected and "i_z" in expected
    assert "v(z) * i_z" in deck


# AGAINST A RUN

def inverter(kit, flavours, cdl, folder, flavour):
    cell = retarget(kit, cdl[kit.cell_name("inv_1")], flavours[flavour])
    netlist = folder / f"{cell.name}.sp"
    netlist.write_text(cell.netlist())
    return cell, netlist


@pytest.fixture(scope="module")
def inv_1_hvt(kit, flavours, cdl, tmp_path_factory):
    return inverter(kit, flavours, cdl, tmp_path_factory.mktemp("netlist"), "hvt")


@pytest.fixture(scope="module")
def inv_1_lvt(kit, flavours, cdl, tmp_path_factory):
    return inverter(kit, flavours, cdl, tmp_path_factory.mktemp("netlist"), "lvt")


def play_inv(runner, subset_models, inv_1_hvt, values, function="!A"):
    cell, netlist = inv_1_hvt
    written = WrittenCell(cell.name, ["A"], {"Y": function}, {"Y": None}, list(values.items()),
                          sum(values.values()) / len(values))
    return {s.when: s for s in play_cell(runner, written, cell, netlist, CORNER, *subset_models)}


def test_playback_catches_a_state_six_percent_off_and_passes_one_four_percent_off(runner, subset_models, inv_1_lvt):
    truth = play_inv(runner, subset_models, inv_1_lvt, {"!A": 1e-12, "A": 1e-12})
    run = {when: state.measured for when, state in truth.items()}
    assert run["A"] == pytest.approx(4863e-12, rel=0.02)       # lvt inv_1 with A high, 25 C 1.80 V
    for factor, passes in ((1.06, False), (0.94, False), (1.04, True), (0.96, True)):
        states = play_inv(runner, subset_models, inv_1_lvt, {"!A": run["!A"], "A": run["A"] * factor})
        assert states["A"].passes is passes, factor
        assert states["!A"].passes


def test_playback_passes_a_small_state_within_half_a_picowatt(runner, subset_models, inv_1_hvt):
    truth = play_inv(runner, subset_models, inv_1_hvt, {"!A": 1e-12, "A": 1e-12})
    small = truth["!A"].measured
    assert small < 0.3e-12
    states = play_inv(runner, subset_models, inv_1_hvt, {"!A": small + 0.4e-12, "A": truth["A"].measured})
    assert states["!A"].passes
    states = play_inv(runner, subset_models, inv_1_hvt, {"!A": small + 0.6e-12, "A": truth["A"].measured})
    assert not states["!A"].passes


def test_a_state_named_by_an_inverted_literal_fails_by_value(runner, subset_models, inv_1_hvt):
    truth = play_inv(runner, subset_models, inv_1_hvt, {"!A": 1e-12, "A": 1e-12})
    swapped = play_inv(runner, subset_models, inv_1_hvt, {"!A": truth["A"].measured, "A": truth["!A"].measured})
    assert not swapped["!A"].passes and not swapped["A"].passes
    assert swapped["!A"].failures == [] and swapped["A"].failures == []


def test_an_output_away_from_the_rail_that_its_function_gives_fails_and_is_named(runner, subset_models, inv_1_hvt):
    truth = play_inv(runner, subset_models, inv_1_hvt, {"!A": 1e-12, "A": 1e-12})
    values = {when: state.measured for when, state in truth.items()}
    right = play_inv(runner, subset_models, inv_1_hvt, values)
    assert all(state.passes and state.failures == [] for state in right.values())

    inverted = play_inv(runner, subset_models, inv_1_hvt, values, function="A")
    for when, state in inverted.items():
        assert not state.passes, when
        assert len(state.failures) == 1 and state.failures[0].startswith("Y settles at"), state.failures
    assert inverted["!A"].failures[0] == ("Y settles at 1.8 V, 100.00% of the supply from the 0 V rail that its "
                                          "function gives")
    assert inverted["A"].failures[0].endswith("V, 100.00% of the supply from the 1.8 V rail that its function gives")
