import json
import re
import shutil
from argparse import Namespace
from pathlib import Path

import pytest

from idle_leakage_lib.cells import retarget
from idle_leakage_lib.compare import (Compare, CompareError, extremes, histogram, kit_gate, kit_leakage, leakiest_corners,
                                      median, ratio_bin, sibling_leakage, state_errors, vector_key)
from idle_leakage_lib.leakage import Corner, characterise, written_states
from idle_leakage_lib.liberty import CellView, write_library
from idle_leakage_lib.library import read_library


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


# COMPARE COMMAND

PROJECT = Path(__file__).resolve().parent.parent
SAMPLE = PROJECT / "build" / "lib"
PG = {"VGND": {"pg_type": "primary_ground", "voltage_name": "VGND"},
      "VNB": {"pg_type": "pwell", "voltage_name": "VNB"},
      "VPB": {"pg_type": "nwell", "voltage_name": "VPB"},
      "VPWR": {"pg_type": "primary_power", "voltage_name": "VPWR"}}


@pytest.mark.parametrize("ratio, bin_", [(0.9999, -1), (1.0001, 0), (1.9999, 0), (2.0001, 1), (0.4999, -2),
                                         (0.5001, -1)])
def test_a_ratio_falls_in_its_bin_of_a_factor_of_two(ratio, bin_):
    assert ratio_bin(ratio) == bin_


def test_the_histogram_counts_each_state_once():
    lines = histogram([0.3, 0.6, 0.7, 1.5, 5.0])
    assert [line.split()[-1] for line in lines] == ["1", "2", "1", "0", "1"]
    assert lines[0].split()[0] == "[0.25," and lines[-1].split()[0] == "[4,"


@pytest.mark.parametrize("states, most, least", [({"A": 3.0, "B": 1.0, "C": 2.0}, "A", "B"),
                                                 ({"A": 1.0, "B": 3.0, "C": 2.0}, "B", "A")])
def test_the_most_and_least_leaky_state_are_named(states, most, least):
    assert [label for label, _ in extremes(states)] == [most, least]


def sibling_folder(folder, kit, values):
    """lvt libraries at three corners, each cell's cell_leakage_power given by values[corner][cell]."""
    folder.mkdir(parents=True, exist_ok=True)
    for corner, cells in values.items():
        views = [CellView(name, name, ["A"], ["Y"], {"Y": function}, {"Y": None}, 1.0, PG,
                          {"!A": power, "A": power}, {"A": (2e-15, 2e-15)})
                 for name, function, power in [("inv", "!A", cells["inv"]), ("buf", "A", cells["buf"])]]
        views.append(CellView("nand2", "nand2", ["A", "B"], ["Y"], {"Y": "!(A&B)"}, {"Y": None}, 1.0, PG,
                              {w: 1e-12 for w in ("!A&!B", "!A&B", "A&!B", "A&B")},
                              {"A": (2e-15, 2e-15), "B": (2e-15, 2e-15)}))
        write_library(folder / f"lvt_{corner}.lib", f"lvt_{corner}", kit.header("tt_025C_1v80"),
                      Corner(25, 1.8), views, ["test library"])
    return folder


@pytest.mark.parametrize("swap", [False, True])
def test_the_highest_and_lowest_corner_of_each_cell(kit, tmp_path, swap):
    values = {"n40C_1v62": {"inv": 1e-12, "buf": 9e-12}, "025C_1v80": {"inv": 4e-12, "buf": 5e-12},
              "125C_1v95": {"inv": 8e-12, "buf": 2e-12}}
    if swap:
        values = {corner: {"inv": cells["buf"], "buf": cells["inv"]} for corner, cells in values.items()}
    corners = leakiest_corners(sibling_leakage(sibling_folder(tmp_path, kit, values), "lvt"))
    hot, cold = ("n40C_1v62", "125C_1v95") if swap else ("125C_1v95", "n40C_1v62")
    assert (corners["inv"][0][0], corners["inv"][1][0]) == (hot, cold)
    assert (corners["buf"][0][0], corners["buf"][1][0]) == (cold, hot)
    assert corners["inv"][0][1] == pytest.approx(9e-12 if swap else 8e-12)


def test_one_state_error_against_the_two_libraries_by_hand(kit, tmp_path):
    # our inv_1 with A high at 3.5 pW, against the kit's own figure read from its text, in nW
    text = kit.liberty_path("tt_025C_1v80").read_text()
    group = re.search(r'cell \("sky130_fd_sc_hd__inv_1"\).*?value : ([\d.eE+-]+);\s*when : "A";', text, re.S)
    kit_value = float(group.group(1)) * 1e-9
    ours = {"A": 3.5e-12, "!A": 0.2e-12}
    (error,) = [e for e in state_errors("sky130_fd_sc_hd__inv_1", ["A"], ours,
                                        *kit_leakage(kit.liberty_path("tt_025C_1v80"),
                                                     ["sky130_fd_sc_hd__inv_1"])["sky130_fd_sc_hd__inv_1"])
                if e.when == "A"]
    assert error.kit == pytest.approx(kit_value, rel=1e-9)
    assert error.error == pytest.approx(abs(3.5e-12 - kit_value) / kit_value, rel=1e-9)


def compare_args(library, json_path=None, kit="sky130_fd_sc_hd"):
    return Namespace(library=str(library), kit=kit, json=None if json_path is None else str(json_path))


def sample(name):
    path = SAMPLE / name
    assert path.parent.is_dir(), f"{SAMPLE} is missing: make sample writes the CI sample first"
    return path


def test_the_leakiest_corner_of_the_ci_sample_is_the_corner_that_leaks_more(tmp_path):
    cold, hot = read_library(sample("lvt_n40C_1v62.lib")), read_library(sample("lvt_125C_1v95.lib"))
    assert Compare(compare_args(sample("lvt_n40C_1v62.lib"), tmp_path / "lvt.json")).run(log=lambda line: None) == 0
    corners = json.loads((tmp_path / "lvt.json").read_text())["corners"]
    for name in cold:
        larger = "125C_1v95" if hot[name].cell_leakage > cold[name].cell_leakage else "n40C_1v62"
        named = corners[name]["highest"][0]
        assert named == larger, f"compare names {named} as the leakiest corner of {name}, where {larger} leaks more"
        assert corners[name]["lowest"][0] != larger


@pytest.mark.parametrize("corner", ["025C_1v80", "100C_1v80"])
def test_the_kit_medians_of_hvt_equal_those_char_listed(tmp_path, corner):
    listed = {entry["corner"]: entry for entry in json.loads(sample("report.json").read_text())["kit_median"]}
    assert Compare(compare_args(sample(f"hvt_{corner}.lib"), tmp_path / "hvt.json")).run(log=lambda line: None) == 0
    found = json.loads((tmp_path / "hvt.json").read_text())
    assert found["kit_devices"] and not found["written"]
    for name, value in listed[corner]["cells"].items():
        assert found["cells"][name]["kit_median"] == pytest.approx(value, rel=1e-5), name
    assert found["median_all_cells"] == pytest.approx(listed[corner]["median_all_cells"], rel=1e-5)
    assert sorted(found["left_out"]) == sorted(listed[corner]["left_out"])


def copy_folder(tmp_path, names):
    folder = tmp_path / "lib"
    folder.mkdir()
    for name in names:
        shutil.copy2(sample(name), folder / name)
    return folder


@pytest.mark.parametrize("setup, message", [
    ("nokit", "kit library nokit"),
    ("no leakage.csv", "leakage.csv is missing"),
    ("no report.json", "no report.json of char"),
    ("reference", "timing-only reference library"),
    ("differs", "the library gives .* and leakage.csv's written column"),
    ("misnamed", "is not named FLAVOUR_TTTC_VvVV"),
])
def test_a_bad_input_fails_with_its_message(tmp_path, setup, message):
    folder = copy_folder(tmp_path, ["report.json", "leakage.csv", "std_025C_1v80.lib"])
    library, kit = folder / "std_025C_1v80.lib", "sky130_fd_sc_hd"
    if setup == "nokit":
        kit = "nokit"
    elif setup == "no leakage.csv":
        (folder / "leakage.csv").unlink()
    elif setup == "no report.json":
        (folder / "report.json").unlink()
    elif setup == "reference":
        library.write_text(library.read_text().replace('delay_model : "table_lookup";',
                                                       'delay_model : "table_lookup";\n  comment : '
                                                       '"timing-only reference library";', 1))
    elif setup == "differs":
        text = library.read_text()
        first = re.search(r"(leakage_power \(\) \{\s*when : \"[^\"]*\";\s*value : )([\d.e+-]+)", text)
        library.write_text(text[:first.start(2)] + str(float(first.group(2)) * 1.01) + text[first.end(2):])
    elif setup == "misnamed":
        library = library.rename(folder / "std.lib")
    with pytest.raises(CompareError, match=message):
        Compare(compare_args(library, kit=kit)).run(log=lambda line: None)
