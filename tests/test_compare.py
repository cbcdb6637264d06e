import csv
import json
import re
import shutil
from argparse import Namespace
from pathlib import Path

import pytest

from idle_leakage_lib.cells import minterm, retarget
from idle_leakage_lib.compare import (Compare, CompareError, extremes, histogram, kit_gate, kit_leakage, leakiest_corners,
                                      median, ratio_bin, sibling_leakage, state_errors, vector_key)
from idle_leakage_lib.config import default_cell_file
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
    assert lines[0].split()[0] == "[2^-2," and lines[-1].split()[0] == "[2^2,"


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


# HISTOGRAM LABELS

@pytest.mark.parametrize("ratios", [[0.0009, 0.3, 0.3, 5.0], [5.0, 0.3, 0.0009, 0.3]])
def test_histogram_bins_are_powers_of_two_and_every_bar_starts_in_one_column(ratios):
    lines = histogram(ratios)
    assert [line.split(")")[0].strip() + ")" for line in lines] == [f"[2^{k}, 2^{k + 1})" for k in range(-11, 3)]
    bars = {line.index("#") for line in lines if "#" in line}
    counts = {line.rindex(" ") for line in lines}
    assert len(bars) == 1 and len(counts) == 1, "\n".join(lines)
    assert [line.split()[-1] for line in lines] == ["1"] + ["0"] * 8 + ["2", "0", "0", "0", "1"]


# STATE PAIRING

@pytest.mark.parametrize("order", [1, -1])
def test_one_of_our_states_spelled_twice_fails_in_either_order(order):
    twice = [("A&!B", 1e-12), ("!B&A", 3e-12)][::order]
    ours = dict([("!A&!B", 1e-12), ("!A&B", 2e-12)] + twice)
    kit = {"!A&!B": 1e-12, "!A&B": 2e-12, "A&!B": 3e-12, "A&B": 4e-12}
    with pytest.raises(CompareError, match="one vector"):
        state_errors("nor2", ["A", "B"], ours, ["A", "B"], kit)


@pytest.mark.parametrize("order", [1, -1])
def test_a_kit_state_that_none_of_ours_pairs_fails(order):
    ours = dict([("!A&!B", 1e-12), ("!A&B", 2e-12), ("A&!B", 3e-12)][::order])
    kit = {"!A&!B": 1e-12, "!A&B": 2e-12, "A&!B": 3e-12, "B&A": 4e-12}
    with pytest.raises(CompareError, match="the kit's state B&A has no state of ours"):
        state_errors("nor2", ["A", "B"], ours, ["A", "B"], kit)


# KIT CORNERS

def cell_file(tmp_path, old, new):
    """The packaged cell file with one line changed."""
    text = default_cell_file().read_text()
    assert old in text
    path = tmp_path / "cells.yaml"
    path.write_text(text.replace(old, new, 1))
    return path


def name_cell_file(folder, cells):
    report = json.loads((folder / "report.json").read_text())
    report["cell_file"] = None if cells is None else str(cells)
    (folder / "report.json").write_text(json.dumps(report))


def kit_without(kit, tmp_path, corner):
    """The kit under a root of its own, every file linked, less the cell library's Liberty of one corner."""
    real = kit.root
    root = tmp_path / "pdk" / real.name
    cells = root / "libs.ref" / "sky130_fd_sc_hd"
    (cells / "lib").mkdir(parents=True)
    (root / "libs.tech").symlink_to(real / "libs.tech")
    for entry in (real / "libs.ref" / "sky130_fd_sc_hd").iterdir():
        if entry.name != "lib":
            (cells / entry.name).symlink_to(entry)
    for entry in (real / "libs.ref" / "sky130_fd_sc_hd" / "lib").iterdir():
        if entry.name != f"sky130_fd_sc_hd__{corner}.lib":
            (cells / "lib" / entry.name).symlink_to(entry)
    return root.parent


def test_a_kit_corner_whose_kit_liberty_is_missing_fails(kit, tmp_path, monkeypatch):
    folder = copy_folder(tmp_path, ["report.json", "leakage.csv"])
    monkeypatch.setenv("PDK_ROOT", str(kit_without(kit, tmp_path, "tt_025C_1v80")))
    with pytest.raises(CompareError, match="tt_025C_1v80.* is missing"):
        Compare(compare_args(folder / "hvt_025C_1v80.lib")).run(log=lambda line: None)
    lines = []
    assert Compare(compare_args(folder / "hvt_100C_1v80.lib")).run(log=lines.append) == 0
    assert "  hvt: median over every state 95.9%" in lines


def test_a_corner_the_cell_file_does_not_list_makes_no_kit_comparison(tmp_path):
    folder = copy_folder(tmp_path, ["report.json", "leakage.csv"])
    name_cell_file(folder, cell_file(tmp_path, "kit_corners: [tt_025C_1v80, tt_100C_1v80]",
                                   "kit_corners: [tt_100C_1v80]"))
    lines = []
    assert Compare(compare_args(folder / "hvt_025C_1v80.lib", tmp_path / "hvt.json")).run(log=lines.append) == 0
    assert any(line.startswith("  no kit comparison was made at 025C_1v80") for line in lines), "\n".join(lines)
    assert not any("median" in line for line in lines)
    assert "median_all_cells" not in json.loads((tmp_path / "hvt.json").read_text())


@pytest.mark.parametrize("change, message", [
    (("library: sky130_fd_sc_hd", "library: nokit"), "--kit sky130_fd_sc_hd .* nokit"),
    (None, "cells.yaml not found"),
])
def test_a_cell_file_of_another_cell_library_or_none_fails(tmp_path, change, message):
    folder = copy_folder(tmp_path, ["report.json", "leakage.csv"])
    name_cell_file(folder, cell_file(tmp_path, *change) if change else tmp_path / "cells.yaml")
    with pytest.raises(CompareError, match=message):
        Compare(compare_args(folder / "hvt_025C_1v80.lib")).run(log=lambda line: None)


# KIT MEDIAN OF A WRITTEN LIBRARY

OUTPUTS = {"inv_1": ("Y", "!A"), "buf_1": ("X", "A"), "nor2_4": ("Y", "!(A|B)"), "nand3_1": ("Y", "!(A&B&C)")}
CSV_COLUMNS = ["flavour", "corner", "role", "temp_c", "vdd_v", "cell", "state", "power_w", "written_w", "run",
               "failures"]


def kit_corner_folder(folder, kit, factors, written=("inv_1", "buf_1", "nor2_4")):
    """An hvt folder at 25 C 1.80 V whose states are the kit's times factors[base]; the written cells are
    in the library and in leakage.csv's written column."""
    folder.mkdir(parents=True, exist_ok=True)
    shipped = kit_leakage(kit.liberty_path("tt_025C_1v80"), [kit.cell_name(base) for base in factors])
    rows, views = [], []
    for base, factor in factors.items():
        name = kit.cell_name(base)
        inputs, states = shipped[name]
        ours = {minterm(inputs, dict(vector_key(when, inputs))): value * factor for when, value in states.items()}
        for when, value in sorted(ours.items()):
            rows.append(["hvt", "025C_1v80", "grid", "25", "1.8", name, when, f"{value:.6g}",
                         f"{value:.7g}" if base in written else "", "leak_test", ""])
        if base in written:
            output, function = OUTPUTS[base]
            views.append(CellView(name, base, inputs, [output], {output: function}, {output: None}, 1.0, PG, ours,
                                  {pin: (2e-15, 2e-15) for pin in inputs}))
    with open(folder / "leakage.csv", "w", newline="") as handle:
        csv.writer(handle).writerows([CSV_COLUMNS] + rows)
    (folder / "report.json").write_text(json.dumps({"kit": kit.name, "cell_file": None,
                                                    "flavours": {"hvt": {"kit_devices": True}}}))
    if views:
        write_library(folder / "hvt_025C_1v80.lib", "hvt_025C_1v80", kit.header("tt_025C_1v80"), Corner(25, 1.8),
                      views, ["test library"])
    return folder


@pytest.mark.parametrize("error, status", [(0.249, 0), (0.251, 1)])
def test_a_written_cell_past_the_kit_median_fails_and_a_cell_left_out_is_listed(kit, tmp_path, error, status):
    folder = kit_corner_folder(tmp_path / "lib", kit, {"inv_1": 1.0, "buf_1": 1 + error, "nor2_4": 0.9,
                                                       "nand3_1": 1.4})
    lines = []
    assert Compare(compare_args(folder / "hvt_025C_1v80.lib", tmp_path / "hvt.json")).run(log=lines.append) == status
    found = json.loads((tmp_path / "hvt.json").read_text())
    assert found["written"]
    assert found["cells_written"] == [kit.cell_name(base) for base in ("buf_1", "inv_1", "nor2_4")]
    assert found["left_out"] == {kit.cell_name("nand3_1"): pytest.approx(0.4)}
    assert "  left out by the kit median: nand3_1 40.0%" in lines
    failed = [line for line in lines if "FAILED" in line]
    assert failed == ([] if status == 0 else
                      ["  KIT MEDIAN FAILED sky130_fd_sc_hd__buf_1: hvt_025C_1v80.lib holds it with a median per-state "
                       "error of 25.1% against sky130_fd_sc_hd__tt_025C_1v80.lib, over 25%"])


def test_the_unwritten_hvt_library_holds_no_cell_and_lists_the_cells_left_out(tmp_path):
    listed = {entry["corner"]: entry for entry in json.loads(sample("report.json").read_text())["kit_median"]}
    lines = []
    assert Compare(compare_args(sample("hvt_025C_1v80.lib"), tmp_path / "hvt.json")).run(log=lines.append) == 0
    found = json.loads((tmp_path / "hvt.json").read_text())
    assert not found["written"] and found["cells_written"] == []
    assert found["left_out"] == {name: pytest.approx(listed["025C_1v80"]["cells"][name], rel=1e-5)
                                 for name in listed["025C_1v80"]["left_out"]}
    assert "  hvt_025C_1v80.lib is not written, so it holds no cell" in lines


# LIBRARY AGAINST LEAKAGE.CSV

def edit_rows(path, change):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(row for row in map(change, rows) if row is not None)


def drop_group(path, when):
    text = path.read_text()
    group = re.search(r"\n *leakage_power \(\) \{\s*when : \"" + re.escape(when) + r"\";[^}]*\}", text)
    path.write_text(text[:group.start()] + text[group.end():])


@pytest.mark.parametrize("damage, message", [
    ("state group dropped", "leakage.csv gives sky130_fd_sc_hd__nor2_4 A&B as written and the library has no "
                            "group of that state"),
    ("cell dropped", "leakage.csv gives sky130_fd_sc_hd__nand3_1 as written and the library has no cell of it"),
    ("written state dropped", "the library gives sky130_fd_sc_hd__nor2_4 A&B, and leakage.csv gives no written "
                              "value of that state"),
    ("cell not measured", "sky130_fd_sc_hd__nor2_4 is written but leakage.csv has no state of it"),
    ("library missing", "hvt_025C_1v80.lib is missing, and leakage.csv gives 3 cells as written in it"),
    ("written value blank", "leakage.csv gives sky130_fd_sc_hd__nor2_4 as written with no written_w for A&B"),
    ("written values differ", "written_w 1e-11 differs from"),
])
def test_a_library_that_differs_from_leakage_csv_either_way_fails(kit, tmp_path, damage, message):
    folder = kit_corner_folder(tmp_path / "lib", kit, {"inv_1": 1.0, "buf_1": 1.1, "nor2_4": 0.9, "nand3_1": 1.4})
    library, table = folder / "hvt_025C_1v80.lib", folder / "leakage.csv"
    if damage == "state group dropped":
        drop_group(library, "A&B")
    elif damage == "cell dropped":
        edit_rows(table, lambda row: {**row, "written_w": row["power_w"]} if row["cell"].endswith("nand3_1") else row)
    elif damage == "written state dropped":
        edit_rows(table, lambda row: None if (row["cell"].endswith("nor2_4") and row["state"] == "A&B") else row)
    elif damage == "cell not measured":
        edit_rows(table, lambda row: None if row["cell"].endswith("nor2_4") else row)
    elif damage == "library missing":
        library.unlink()
    elif damage == "written value blank":
        edit_rows(table, lambda row: {**row, "written_w": ""} if (row["cell"].endswith("nor2_4")
                                                                  and row["state"] == "A&B") else row)
    elif damage == "written values differ":
        with open(table, "a", newline="") as handle:
            csv.writer(handle).writerow(["hvt", "025C_1v80", "grid", "25", "1.8", "sky130_fd_sc_hd__inv_1", "A",
                                         "1e-11", "1e-11", "leak_test", ""])
    with pytest.raises(CompareError, match=re.escape(message)):
        Compare(compare_args(library)).run(log=lambda line: None)


def test_written_states_are_matched_by_minterm_not_by_text(kit, tmp_path):
    folder = kit_corner_folder(tmp_path / "lib", kit, {"inv_1": 1.0, "buf_1": 1.1, "nor2_4": 0.9, "nand3_1": 1.4})
    edit_rows(folder / "leakage.csv", lambda row: {**row, "state": "&".join(reversed(row["state"].split("&")))})
    assert Compare(compare_args(folder / "hvt_025C_1v80.lib")).run(log=lambda line: None) == 0


# MEASURED STATES

def edit_first_row(folder, column, value):
    done = []

    def change(row):
        if not done and (row["flavour"], row["corner"], row["role"]) == ("lvt", "n40C_1v62", "grid"):
            done.append(row)
            return {**row, column: value}
        return row

    edit_rows(folder / "leakage.csv", change)
    return done[0]


@pytest.mark.parametrize("column, value, message", [
    ("failures", "outputs off their rails",
     r"leakage.csv:\d+: lvt n40C_1v62 .* failed in char \(outputs off their rails\)"),
    ("power_w", "nan", r"leakage.csv:\d+: .* power_w is nan"),
    ("power_w", "inf", r"leakage.csv:\d+: .* power_w is inf"),
    ("power_w", "0", r"leakage.csv:\d+: .* power_w 0.0 W is not positive"),
    ("power_w", "-1e-12", r"leakage.csv:\d+: .* power_w -1e-12 W is not positive"),
    ("power_w", "high", r"leakage.csv:\d+: .* power_w 'high' is not a number"),
])
def test_a_failed_or_unmeasured_state_fails_with_its_line(tmp_path, column, value, message):
    folder = copy_folder(tmp_path, ["report.json", "leakage.csv", "lvt_n40C_1v62.lib"])
    edit_first_row(folder, column, value)
    with pytest.raises(CompareError, match=message):
        Compare(compare_args(folder / "lvt_n40C_1v62.lib")).run(log=lambda line: None)


def test_a_state_just_above_zero_is_measured_and_least_leaky(tmp_path):
    folder = copy_folder(tmp_path, ["report.json", "leakage.csv", "lvt_n40C_1v62.lib"])
    row = edit_first_row(folder, "power_w", "1e-30")
    assert Compare(compare_args(folder / "lvt_n40C_1v62.lib", tmp_path / "lvt.json")).run(log=lambda line: None) == 0
    assert json.loads((tmp_path / "lvt.json").read_text())["least"] == [f"{row['cell']} {row['state']}", 1e-30]


@pytest.mark.parametrize("damage, message", [
    ("no failures column", "has no column failures, so it is not char's leakage.csv"),
    ("short row", r"leakage.csv:3: the row's fields don't match the 23 columns of the header"),
])
def test_a_leakage_csv_without_its_columns_fails(tmp_path, damage, message):
    folder = copy_folder(tmp_path, ["report.json", "leakage.csv", "lvt_n40C_1v62.lib"])
    path = folder / "leakage.csv"
    lines = path.read_text().splitlines(keepends=True)
    if damage == "no failures column":
        lines = [line.rsplit(",", 1)[0] + "\n" for line in lines]
    else:
        lines[2] = lines[2].rsplit(",", 1)[0] + "\n"
    path.write_text("".join(lines))
    with pytest.raises(CompareError, match=message):
        Compare(compare_args(folder / "lvt_n40C_1v62.lib")).run(log=lambda line: None)
