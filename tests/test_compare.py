import pytest

from idle_leakage_lib.cells import retarget
from idle_leakage_lib.compare import CompareError, kit_gate, kit_leakage, median, state_errors, vector_key
from idle_leakage_lib.leakage import Corner, characterise, written_states


# MINTERMS

def test_a_minterm_matches_however_it_is_written():
    assert vector_key("A&!B&C", ["A", "B", "C"]) == vector_key("!B & C & A", ["A", "B", "C"])
    assert vector_key("A&!B&C", ["A", "B", "C"]) != vector_key("A&B&C", ["A", "B", "C"])


@pytest.mark.parametrize("when, message", [("A&!B&", "lacks an operand"), ("A&!B", "covers 2"), ("A&D&C", "names D")])
def test_a_garbled_or_partial_when_fails(when, message):
    with pytest.raises(CompareError, match=message):
        vector_key(when, ["A", "B", "C"])


def test_states_are_paired_by_minterm_not_by_text():
    ours = {"!A&!B": 1.1e-12, "!A&B": 2e-12, "A&!B": 3e-12, "A&B": 4e-12}
    kit = {"!B&!A": 1e-12, "B & !A": 2e-12, "A&!B": 3e-12, "B&A": 5e-12}
    errors = {e.when: e.error for e in state_errors("nor2", ["A", "B"], ours, ["A", "B"], kit)}
    assert errors == {"!A&!B": pytest.approx(0.1), "!A&B": 0.0, "A&!B": 0.0, "A&B": pytest.approx(0.2)}


@pytest.mark.parametrize("kit, message", [
    ({"!A": 1e-12}, "2 states against the kit's 1|no state A"),
    ({"!A": 1e-12, "A": 2e-12, "A ": 2e-12}, "one vector"),
    ({"!A": 1e-12, "A": 0.0}, "is 0.0"),
])
def test_a_kit_cell_that_does_not_pair_fails(kit, message):
    with pytest.raises(CompareError, match=message):
        state_errors("inv", ["A"], {"!A": 1e-12, "A": 2e-12}, ["A"], kit)


def test_median_of_even_and_odd_counts():
    assert median([3.0, 1.0, 2.0]) == 2.0
    assert median([4.0, 1.0, 3.0, 2.0]) == 2.5
    with pytest.raises(CompareError):
        median([])


# GATE

def cell(name, error):
    """A two-state cell whose states both miss the kit's by the given share."""
    return (name, ["A"], {"!A": 1e-12 * (1 + error), "A": 2e-12 * (1 + error)})


KIT = {"near": (["A"], {"!A": 1e-12, "A": 2e-12}), "far": (["A"], {"!A": 1e-12, "A": 2e-12})}


@pytest.mark.parametrize("order", [1, -1])
def test_a_cell_at_24_9_percent_is_kept_and_one_at_25_1_percent_left_out(order):
    gate = kit_gate([cell("near", 0.249), cell("far", -0.251)][::order], KIT)
    assert gate.kept == ["near"] and gate.left_out == ["far"]
    assert gate.medians["near"] == pytest.approx(0.249) and gate.medians["far"] == pytest.approx(0.251)
    assert gate.library_median == pytest.approx(0.249)
    assert gate.median_before == pytest.approx(0.25)


def test_a_gate_that_keeps_no_cell_has_no_library_median():
    gate = kit_gate([cell("near", 0.3), cell("far", 0.4)], KIT)
    assert gate.kept == [] and gate.library_median is None


def test_a_cell_the_kit_lacks_fails():
    with pytest.raises(CompareError, match="no cell other"):
        kit_gate([cell("other", 0.0)], KIT)


# KIT LIBERTY

def test_the_kit_liberty_is_read_in_watts(kit):
    cells = kit_leakage(kit.liberty_path("tt_025C_1v80"), ["sky130_fd_sc_hd__inv_1"])
    inputs, states = cells["sky130_fd_sc_hd__inv_1"]
    assert inputs == ["A"]
    assert states == {"A": pytest.approx(10.4575e-12), "!A": pytest.approx(0.1958e-12)}


def test_a_missing_kit_liberty_fails(kit, tmp_path):
    with pytest.raises(CompareError, match="missing"):
        kit_leakage(tmp_path / "none.lib", ["sky130_fd_sc_hd__inv_1"])


# the kit's tt_025C_1v80 inv_1 in the kit's own layout, trimmed to its leakage and pins
KIT_LIBERTY = """library ("sky130_fd_sc_hd__tt_025C_1v80") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 0.0104575000;
            when : "A";
        }
        leakage_power () {
            value : 0.0001958000;
            when : "!A";
        }
        cell_leakage_power : 0.0053266500;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
"""


@pytest.mark.parametrize("damage, message", [
    (lambda text: text[: len(text) // 2], "not closed"),
    (lambda text: text.replace("value : 0.0104575000;", "value : high;"), "gives value as 'high', not a number"),
    (lambda text: text.replace('    leakage_power_unit : "1nW";\n', ""), "no leakage_power_unit"),
    (lambda text: text.replace('when : "A";', ""), "has a leakage_power group without when"),
    (lambda text: text.replace('when : "!A";', 'when : "A";'), "gives one when in two leakage_power groups"),
    (lambda text: text.replace("inv_1", "inv_2"), "cell sky130_fd_sc_hd__inv_1 is not in"),
])
def test_a_garbled_kit_liberty_fails(tmp_path, damage, message):
    path = tmp_path / "kit.lib"
    path.write_text(KIT_LIBERTY)
    assert kit_leakage(path, ["sky130_fd_sc_hd__inv_1"]) == {
        "sky130_fd_sc_hd__inv_1": (["A"], {"A": pytest.approx(10.4575e-12), "!A": pytest.approx(0.1958e-12)})}
    path.write_text(damage(KIT_LIBERTY))
    with pytest.raises(CompareError, match=message):
        kit_leakage(path, ["sky130_fd_sc_hd__inv_1"])


def test_hand_check_of_inv_1_with_a_high_at_25_c(kit, flavours, cdl, runner, subset_models):
    # the kit's tt_025C_1v80 Liberty gives inv_1's when "A" the value 0.0104575 in its 1nW unit
    kit_value = 0.0104575e-9
    inverter = retarget(kit, cdl[kit.cell_name("inv_1")], flavours["hvt"])
    ours = written_states(characterise(runner, inverter, Corner(25, 1.8), *subset_models))
    assert ours["A"] == pytest.approx(2.7245e-12, rel=0.002)
    by_hand = abs(ours["A"] - kit_value) / kit_value
    assert by_hand == pytest.approx(0.7395, abs=0.001)
    inputs, states = kit_leakage(kit.liberty_path("tt_025C_1v80"), [inverter.name])[inverter.name]
    error = next(e for e in state_errors(inverter.name, inverter.inputs, ours, inputs, states) if e.when == "A")
    assert error.error == pytest.approx(by_hand, rel=1e-9)
