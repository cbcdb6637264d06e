import json
import re
from argparse import Namespace
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from idle_leakage_lib.capacitance import pin_capacitances, written_capacitances
from idle_leakage_lib.cells import retarget
from idle_leakage_lib.cli import main
from idle_leakage_lib.design import CheckError, chain_target, listed_reason, read_design, zero_three_state_capacitance
from idle_leakage_lib.expressions import sdf_condition
from idle_leakage_lib.kit import pg_pins, read_kit_cells
from idle_leakage_lib.leakage import Corner
from idle_leakage_lib.liberty import CellView, write_library
from idle_leakage_lib.library import cell_group_text, read_library
from idle_leakage_lib.mapping import MappingError, netlist_json, resolve_cells
from idle_leakage_lib.paths import (LISTED_MOVE, LOAD, PATH_RELATIVE, TRANSITION, PathRow, chain_stages,
                                    check_paths, largest_stage_change, library_units, listed_verdicts,
                                    net_edges, parse_chain_report, paths_key, sdf_tolerance, time_chain, verdicts)
from idle_leakage_lib.timing import Thresholds

CORNER = Corner(25, 1.8)
INDEX_1 = [0.01e-9, 0.1e-9, 0.5e-9]      # s
INDEX_2 = [1e-15, 5e-15, 20e-15]         # F
BASES = ["inv_1", "xor2_1", "buf_1", "nor2_4", "ebufn_2"]
TIMED = ["inv_1", "xor2_1", "buf_1", "ebufn_2"]
CASES = Path(__file__).parent / "cases"
CHAIN = """// A chain through xor2_1 with B tied {level}.
module chain (a, y);
  input a;
  output y;
  wire n1, n2;

  inv_1 u1 (.A(a), .Y(n1));
  xor2_1 u2 (.A(n1), .B(1'b{level}), .X(n2));
  inv_1 u3 (.A(n2), .Y(y));
endmodule
"""


# SDF CONDITIONS

@pytest.mark.parametrize("when, condition", [
    ("!B", "!B"),
    ("!A1&!A2", "!A1 && !A2"),
    ("A0&S | A1&!S", "A0 && S || A1 && !S"),
    ("!(A|B)&C", "!(A || B) && C"),
    ("(A|B)&C", "(A || B) && C"),
])
def test_a_when_is_written_as_its_sdf_condition(when, condition):
    assert sdf_condition(when) == condition


# A STD LIBRARY OF TWO TIMED CELLS

@pytest.fixture(scope="module")
def folder(kit, flavours, runner, subset_models, time_cell, tmp_path_factory):
    """std inv_1, xor2_1, buf_1 and ebufn_2 (its data arc alone) timed on a 3 by 3 grid with their measured pin
    capacitance, written as char writes a library beside its report.json and netlists; nor2_4 makes it mappable."""
    header = kit.header("tt_025C_1v80")
    thresholds = Thresholds.from_header(header)
    names = [kit.cell_name(b) for b in BASES]
    cdl = kit.cdl_cells(names)
    kit_cells = read_kit_cells(kit.liberty_path("tt_025C_1v80"), names)
    folder = tmp_path_factory.mktemp("paths")
    (folder / "netlists" / "std").mkdir(parents=True)
    views = []
    for base in BASES:
        cell = retarget(kit, cdl[kit.cell_name(base)], flavours["std"])
        (folder / "netlists" / "std" / f"{cell.name}.sp").write_text(cell.netlist_file())
        figures, result = pin_capacitances(runner, cell, CORNER, *subset_models)
        assert figures, result.failures
        capacitance = {pin: (f.rise, f.fall) for pin, f in written_capacitances(cell, figures).items()}
        leakage = {"&".join(p if v[p] else "!" + p for p in cell.inputs): 1e-12 for v in cell.states()}
        view = CellView(cell.name, base, cell.inputs, cell.outputs, {o: cell.function(o) for o in cell.outputs},
                        {o: cell.three_state(o) for o in cell.outputs}, 1.0, pg_pins(kit_cells[kit.cell_name(base)]),
                        leakage, capacitance)
        if base in TIMED:
            view.timing = time_cell(cell, CORNER, thresholds, INDEX_1, INDEX_2)
            view.max_capacitance = {o: INDEX_2[-1] for o in cell.outputs}
        views.append(view)
    write_library(folder / "std_025C_1v80.lib", "std_025C_1v80", header, CORNER, views, ["chain test library"])
    (folder / "report.json").write_text(json.dumps({"written": ["std_025C_1v80"], "kit": "sky130A"}))
    for level in (0, 1):
        (folder / f"chain_b{level}.v").write_text(CHAIN.format(level=level))
    return folder


def arguments(folder, chain, out, listed=None, zero=False):
    return Namespace(library=str(folder / "std_025C_1v80.lib"), chain=str(chain), out=str(out), jobs=2,
                     no_cache=False, json=str(out / "paths.json"), listed=listed, three_state_capacitance_zero=zero)


def chain_design(library, chain, folder):
    names = set(read_library(library))
    netlist = folder / "chain_resolved.v"
    netlist.write_text(resolve_cells(Path(chain).read_text(), names))
    module = netlist_json(netlist, "chain", library, folder)
    cells = read_library(library, sorted({c["type"] for c in module["cells"].values()}))
    return netlist, read_design(module, "chain", cells), cells


def test_the_written_groups_carry_their_sdf_condition(folder):
    text = cell_group_text((folder / "std_025C_1v80.lib").read_text(), "ill_std__xor2_1")
    pairs = re.findall(r'when : "([^"]*)";\n\s*sdf_cond : "([^"]*)";', text)
    timing_whens = text.count("when :") - text.count("leakage_power ()")
    assert len(pairs) == timing_whens == 4
    assert all(condition == sdf_condition(when) for when, condition in pairs)


def test_a_stage_delay_is_the_hand_interpolation_of_its_table(folder, tmp_path):
    library = folder / "std_025C_1v80.lib"
    netlist, design, cells = chain_design(library, folder / "chain_b0.v", tmp_path)
    sta = time_chain(library, netlist, design, TRANSITION, LOAD, tmp_path)
    delay, slew_in, _, load = sta.library["rise"].stages["u1"]

    # u1 sees the chain's input at 50 ps and xor2_1 A's written capacitance, both off the grid
    assert INDEX_1[0] < slew_in < INDEX_1[1] and INDEX_2[0] < load < INDEX_2[1]
    group = parse_liberty("library (cut) {\n" + cell_group_text(library.read_text(), "ill_std__inv_1") + "\n}\n")
    (pin,) = [p for p in group.get_groups("cell")[0].get_groups("pin") if str(p.args[0]).strip('"') == "Y"]
    timing = pin.get_groups("timing")[0]

    def hand(kind):
        table = timing.get_groups(kind)[0]
        index_1 = [float(v) * 1e-9 for v in table.get_array("index_1").flatten()]
        index_2 = [float(v) * 1e-12 for v in table.get_array("index_2").flatten()]
        rows = [[float(v) * 1e-9 for v in row] for row in table.get_array("values")]
        assert len({rows[0][0], rows[0][1], rows[1][0], rows[1][1]}) == 4
        u = (slew_in - index_1[0]) / (index_1[1] - index_1[0])
        v = (load - index_2[0]) / (index_2[1] - index_2[0])
        return ((1 - u) * (1 - v) * rows[0][0] + (1 - u) * v * rows[0][1] + u * (1 - v) * rows[1][0]
                + u * v * rows[1][1])

    # the report's slew and load carry six digits, so the hand figure lies within 0.1%; the other edge does not
    assert delay == pytest.approx(hand("cell_fall"), rel=1e-3)
    assert delay != pytest.approx(hand("cell_rise"), rel=1e-2)


def test_sdf_without_its_conditions_moves_the_path_and_fails(folder, tmp_path):
    library = folder / "std_025C_1v80.lib"
    netlist, design, cells = chain_design(library, folder / "chain_b1.v", tmp_path)
    stages = chain_stages(design, cells)
    sta = time_chain(library, netlist, design, TRANSITION, LOAD, tmp_path / "with")
    bare = tmp_path / "bare.lib"
    bare.write_text(re.sub(r"\n\s*sdf_cond : \"[^\"]*\";", "", library.read_text()))
    stripped = time_chain(bare, netlist, design, TRANSITION, LOAD, tmp_path / "without")

    def rows(found):
        return [PathRow("case", "chain_b1.v", edge, found.library[edge].delay, found.library[edge].delay, 0.0,
                        found.sdf[edge].delay, sdf_tolerance(stages, library_units(library)[0]))
                for edge in ("rise", "fall")]

    assert verdicts(rows(sta)) == []
    failures = verdicts(rows(stripped))
    assert failures and all("the SDF read back moves" in f for f in failures)


@pytest.mark.parametrize("error, passes", [(0.0999, True), (0.1001, False), (-0.0999, True), (-0.1001, False)])
def test_a_path_within_ten_percent_passes(error, passes):
    row = PathRow("case", "chain.v", "rise", 100e-12 * (1 + error), 100e-12, error, 100e-12 * (1 + error), 1e-18)
    assert PATH_RELATIVE == 0.10
    assert row.passes is passes
    assert (verdicts([row]) == []) is passes


# three stages in a library timed in ns give half of 1e-6 ns each, 1.5 fs in all
@pytest.mark.parametrize("moved, equal", [(1.49e-15, True), (1.51e-15, False), (-1.49e-15, True), (-1.51e-15, False)])
def test_the_sdf_read_back_holds_half_its_last_digit_a_stage(moved, equal):
    tolerance = sdf_tolerance(["u1", "u2", "u3"], 1e-9)
    row = PathRow("case", "chain.v", "fall", 300e-12, 300e-12, 0.0, 300e-12 + moved, tolerance)
    assert row.sdf_equal is equal and row.passes is equal
    assert (verdicts([row]) == []) is equal


@pytest.mark.parametrize("first, second, moved", [(5.0, 1.0, "u1"), (1.0, 5.0, "u2")])
def test_the_stage_that_moved_most_is_named(first, second, moved):
    assert largest_stage_change({"u1": 10.0, "u2": 10.0}, {"u1": 10.0 + first, "u2": 10.0 - second}) == moved


def test_xor2_1_b_tied_the_other_way_moves_the_path_as_measured(folder, tmp_path):
    found = {}
    for level in (0, 1):
        out = tmp_path / f"b{level}"
        assert check_paths(arguments(folder, folder / f"chain_b{level}.v", out), log=lambda line: None) == 0
        found[level] = {row["edge"]: row for row in json.loads((out / "paths.json").read_text())}
    for edge in ("rise", "fall"):
        moved_sta = found[1][edge]["opensta_s"] - found[0][edge]["opensta_s"]
        moved_spice = found[1][edge]["ngspice_s"] - found[0][edge]["ngspice_s"]
        # both move by over 5 ps, and alike within half the path bound of ngspice's path
        assert abs(moved_spice) > 5e-12 and moved_sta * moved_spice > 0
        assert abs(moved_sta - moved_spice) <= PATH_RELATIVE / 2 * found[0][edge]["ngspice_s"]
        before, after = ({s["instance"]: s["ngspice_s"] for s in found[level][edge]["stages"]} for level in (0, 1))
        assert largest_stage_change(before, after) == "u2"


def test_each_input_edge_is_held_against_its_own_edge(folder, tmp_path):
    assert check_paths(arguments(folder, CASES / "chain_skewed.v", tmp_path), log=lambda line: None) == 0
    found = {row["edge"]: row for row in json.loads((tmp_path / "paths.json").read_text())}

    # xor2_1 with B high falls in about half the time it rises, so the other edge's figure misses by far
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        assert abs(found[edge]["opensta_s"] / found[edge]["ngspice_s"] - 1) <= PATH_RELATIVE
        assert abs(found[edge]["opensta_s"] / found[other]["ngspice_s"] - 1) > 3 * PATH_RELATIVE


# LISTED MISSES

KEY = "ill:paths:chain_ebufn/std_025C_1v80"
REASON = "tool: OpenSTA adds Z's own capacitance to its load, rising input +20.00% and falling input +30.00%"


def edge_rows(rise, fall, moved=0.0):
    return [PathRow("std_025C_1v80", "chain_ebufn.v", edge, 100e-12 * (1 + error), 100e-12, error,
                    100e-12 * (1 + error) + moved, 1.5e-15) for edge, error in (("rise", rise), ("fall", fall))]


def test_a_listed_chain_takes_its_row_by_chain_and_library(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"# PATHS\n{KEY}  {REASON}\nill:paths:chain/std_025C_1v80  tool: another chain\n")
    assert paths_key("tests/cases/chain_ebufn.v", "std_025C_1v80") == KEY
    assert listed_reason(Namespace(listed=str(pending)), KEY) == REASON
    assert listed_reason(Namespace(listed=str(pending)), "ill:paths:chain_ebufn/hvt_125C_1v95") is None
    assert listed_reason(Namespace(listed=None), KEY) is None
    with pytest.raises(CheckError, match="none is missing"):
        listed_reason(Namespace(listed=str(tmp_path / "none")), KEY)


@pytest.mark.parametrize("rise, fall, passes", [
    (0.2099, 0.30, True), (0.2101, 0.30, False), (0.1901, 0.30, True), (0.1899, 0.30, False),
    (0.20, 0.3099, True), (0.20, 0.3101, False), (0.20, 0.2901, True), (0.20, 0.2899, False),
])
def test_a_listed_miss_holds_within_a_point_of_its_recorded_figures(rise, fall, passes):
    assert LISTED_MOVE == PATH_RELATIVE / 10
    failures = listed_verdicts(edge_rows(rise, fall), KEY, REASON)
    assert (failures == []) is passes
    assert all("points from the" in f and "past 1 point" in f for f in failures)


@pytest.mark.parametrize("rise, fall, passes", [(0.05, 0.1001, True), (0.05, 0.0999, False),
                                                (-0.1001, 0.05, True), (-0.0999, 0.05, False)])
def test_a_listed_chain_that_meets_the_gate_fails_so_its_row_goes(rise, fall, passes):
    reason = f"tool: rising input {rise:+.2%} and falling input {fall:+.2%}"
    failures = listed_verdicts(edge_rows(rise, fall), KEY, reason)
    assert (failures == []) is passes
    assert passes or failures == [f"chain_ebufn.v on std_025C_1v80 meets the 10% gate on both input edges, so its "
                                  f"row {KEY} must leave the pending list"]


@pytest.mark.parametrize("reason, message", [
    ("tool: OpenSTA reads Z's load twice, rising input +20.00%", "'falling input \\+N.NN%' 0 times"),
    ("tool: falling input +30.00%, rising input +20.00%, falling input +30.00%", "'falling input \\+N.NN%' 2 times"),
    ("tool: rising input +20.00% and falling input about 30%", "'falling input \\+N.NN%' 0 times"),
    ("OpenSTA reads Z's load twice, rising input +20.00% and falling input +30.00%", "does not begin with 'tool:'"),
])
def test_a_listed_row_without_its_figures_or_tool_fails(reason, message):
    failures = listed_verdicts(edge_rows(0.20, 0.30), KEY, reason)
    assert len(failures) == 1 and re.search(message, failures[0])


@pytest.mark.parametrize("moved", [1.51e-15, -1.51e-15])
def test_a_listed_miss_whose_sdf_read_back_moves_fails(moved):
    assert listed_verdicts(edge_rows(0.20, 0.30, moved=1.49e-15), KEY, REASON) == []
    failures = listed_verdicts(edge_rows(0.20, 0.30, moved=moved), KEY, REASON)
    assert len(failures) == 2 and all("the SDF read back moves" in f for f in failures)


# THREE-STATE OUTPUTS AT CAPACITANCE 0

def test_the_copy_differs_in_the_three_state_capacitances_alone(folder, tmp_path):
    library = folder / "std_025C_1v80.lib"
    before = library.read_bytes()
    zeroed = zero_three_state_capacitance(library, tmp_path / "copy.lib")
    assert library.read_bytes() == before
    written = library.read_text().splitlines()
    copy = (tmp_path / "copy.lib").read_text().splitlines()
    assert len(copy) == len(written)
    changed = [(a.strip(), b.strip()) for a, b in zip(written, copy) if a != b]
    assert [b for _, b in changed] == ["capacitance : 0;", "rise_capacitance : 0;", "fall_capacitance : 0;"]

    # the lines changed are Z's own, with the figures the copy reports
    (pin,) = zeroed
    z = re.search(r'pin \("Z"\) \{[^{]*', cell_group_text(library.read_text(), "ill_std__ebufn_2"))[0]
    assert (pin.cell, pin.pin) == ("ill_std__ebufn_2", "Z")
    assert [a for a, _ in changed] == [f"{name} : {value:.7g};" for name, value in pin.written.items()]
    assert all(line in z for line, _ in changed)
    assert set(read_library(tmp_path / "copy.lib")) == set(read_library(library))


def test_a_library_without_a_three_state_output_is_refused(folder, tmp_path):
    plain = tmp_path / "plain.lib"
    plain.write_text((folder / "std_025C_1v80.lib").read_text().replace('three_state : "TE_B";', ""))
    with pytest.raises(CheckError, match="plain.lib holds no pin with a three_state attribute"):
        zero_three_state_capacitance(plain, tmp_path / "copy.lib")
    assert not (tmp_path / "copy.lib").exists()


@pytest.mark.parametrize("damage, message", [
    (("rise_capacitance : ", "rise_capacitance : x"), "pin Z gives rise_capacitance as 'x"),
    (("direction : output;", "direction : output; } }"), "a closing brace at character .* has no opening one"),
    (("direction : output;", "direction : output; {"), "never closed"),
])
def test_a_garbled_library_is_refused_a_copy(folder, tmp_path, damage, message):
    text = (folder / "std_025C_1v80.lib").read_text()
    z = text.index('pin ("Z")')
    (tmp_path / "bad.lib").write_text(text[:z] + text[z:].replace(*damage, 1))
    with pytest.raises(CheckError, match=message):
        zero_three_state_capacitance(tmp_path / "bad.lib", tmp_path / "copy.lib")


def test_the_copy_never_overwrites_the_library(folder, tmp_path):
    library = tmp_path / "std_025C_1v80.lib"
    library.write_text((folder / "std_025C_1v80.lib").read_text())
    with pytest.raises(CheckError, match="would overwrite it"):
        zero_three_state_capacitance(library, tmp_path / "." / "std_025C_1v80.lib")


@pytest.fixture(scope="module")
def ebufn_runs(folder, tmp_path_factory):
    """chain_ebufn.v on the library as written and on its copy with Z at capacitance 0."""
    out = tmp_path_factory.mktemp("ebufn")
    before = (folder / "std_025C_1v80.lib").read_bytes()
    found = {}
    for zero in (False, True):
        lines = []
        status = check_paths(arguments(folder, CASES / "chain_ebufn.v", out, zero=zero), log=lines.append)
        found[zero] = status, {row["edge"]: row for row in json.loads((out / "paths.json").read_text())}, lines
    assert (folder / "std_025C_1v80.lib").read_bytes() == before
    return out, found


def test_ebufn_2_reads_slow_as_written_and_meets_the_gate_with_z_at_0(ebufn_runs):
    out, found = ebufn_runs
    (written, rows, _), (zeroed, copy_rows, lines) = found[False], found[True]
    assert written == 1 and zeroed == 0
    for edge in ("rise", "fall"):
        stage, copy_stage = rows[edge]["stages"][1], copy_rows[edge]["stages"][1]
        assert stage["cell"] == copy_stage["cell"] == "ill_std__ebufn_2"
        # one ngspice figure, and OpenSTA's load moves by Z's written capacitance
        assert copy_stage["ngspice_s"] == stage["ngspice_s"]
        assert stage["error"] > 0.15 and abs(copy_stage["error"]) <= 0.05
        assert stage["load_f"] - copy_stage["load_f"] == pytest.approx(3.2e-15, rel=0.15)
        assert abs(copy_rows[edge]["error"]) <= PATH_RELATIVE
        assert rows[edge]["copy"] == "" and rows[edge]["timed_library"].endswith("/std_025C_1v80.lib")
        assert "ill_std__ebufn_2 Z (capacitance " in copy_rows[edge]["copy"]
        assert copy_rows[edge]["timed_library"] == str(out / "paths_chain_ebufn_std_025C_1v80_three_state_capacitance_0"
                                                       / "std_025C_1v80_three_state_capacitance_0.lib")
    assert any(line.startswith("timing chain_ebufn.v on a copy of std_025C_1v80") for line in lines)
    assert any("std_025C_1v80's copy, rise input" in line for line in lines)


@pytest.mark.parametrize("shift, status", [(0.0099, 0), (0.0101, 1), (-0.0099, 0), (-0.0101, 1)])
def test_the_chain_through_ebufn_2_passes_only_as_its_listed_miss(folder, ebufn_runs, tmp_path, shift, status):
    out, found = ebufn_runs
    rows = found[False][1]
    pending = tmp_path / "pending"
    pending.write_text(f"{KEY}  tool: OpenSTA adds Z's own capacitance to its driver's load, rising input "
                       f"{rows['rise']['error'] * 100 + shift * 100:+.4f}% and falling input "
                       f"{rows['fall']['error'] * 100:+.4f}%\n")
    lines = []
    assert check_paths(arguments(folder, CASES / "chain_ebufn.v", out, listed=pending), log=lines.append) == status
    assert any(line.startswith("LISTED MISS" if status == 0 else "FAILED the rise path") for line in lines)
    assert all(row["listed"] == KEY for row in json.loads((out / "paths.json").read_text()))


def test_an_unlisted_miss_names_the_row_it_lacks(folder, ebufn_runs, tmp_path):
    out, _ = ebufn_runs
    pending = tmp_path / "pending"
    pending.write_text("ill:paths:chain/std_025C_1v80  tool: rising input +1.00% and falling input +1.00%\n")
    lines = []
    assert check_paths(arguments(folder, CASES / "chain_ebufn.v", out, listed=pending), log=lines.append) == 1
    assert f"  the pending list has no row {KEY}" in lines


def test_the_copy_takes_no_listed_row_and_needs_a_three_state_stage(folder, tmp_path):
    with pytest.raises(CheckError, match="takes no --listed"):
        check_paths(arguments(folder, CASES / "chain_ebufn.v", tmp_path, listed="signoff/pending", zero=True))
    with pytest.raises(CheckError, match="chain_b0.v uses no cell with a three-state output"):
        check_paths(arguments(folder, folder / "chain_b0.v", tmp_path, zero=True), log=lambda line: None)
    assert main(["check", str(folder / "std_025C_1v80.lib"), "--design", "x.v", "--duty", "x.txt",
                 "--three-state-capacitance-zero"]) == 1


# BAD CHAINS

def test_a_missing_chain_fails(folder, tmp_path):
    with pytest.raises(CheckError, match="chain .*none.v is missing"):
        check_paths(arguments(folder, tmp_path / "none.v", tmp_path), log=lambda line: None)


def test_a_library_that_lacks_a_chain_cell_fails(folder, tmp_path):
    chain = tmp_path / "chain.v"
    chain.write_text(CHAIN.format(level=0).replace("inv_1 u3", "a21oi_1 u3"))
    with pytest.raises(CheckError, match="instantiates a21oi_1, which the library lacks"):
        check_paths(arguments(folder, chain, tmp_path), log=lambda line: None)


@pytest.mark.parametrize("edits, message", [
    ([("inv_1 u3 (.A(n2), .Y(y));", "inv_1 u3 (.A(n1), .Y(y));")], "feeds u2 and u3"),
    ([("xor2_1 u2 (.A(n1), .B(1'b0), .X(n2));", "xor2_1 u2 (.A(n1), .B(a), .X(n2));")],
     "stage u2 has 2 inputs on nets"),
    ([("module chain (a, y)", "module chain (a, b, y)"), ("input a;", "input a, b;")], "has 2 inputs and 1 outputs"),
])
def test_a_garbled_chain_fails(folder, tmp_path, edits, message):
    text = CHAIN.format(level=0)
    for edit in edits:
        text = text.replace(*edit)
    chain = tmp_path / "chain.v"
    chain.write_text(text)
    with pytest.raises(CheckError, match=message):
        check_paths(arguments(folder, chain, tmp_path), log=lambda line: None)


def test_a_chain_yosys_cannot_read_fails(folder, tmp_path):
    chain = tmp_path / "chain.v"
    chain.write_text(CHAIN.format(level=0).replace("wire n1, n2;", "wire n1 n2;"))
    with pytest.raises(CheckError, match="yosys failed reading"):
        check_paths(arguments(folder, chain, tmp_path), log=lambda line: None)


def test_a_stage_whose_output_never_moves_fails(kit, folder, tmp_path):
    library = folder / "std_025C_1v80.lib"
    chain = tmp_path / "chain.v"
    chain.write_text(CHAIN.format(level=0).replace("inv_1 u3 (.A(n2), .Y(y));",
                                                   "nor2_4 u3 (.A(n2), .B(1'b1), .Y(y));"))
    _, design, cells = chain_design(library, chain, tmp_path)
    with pytest.raises(CheckError, match="stage u3 holds its output at 0"):
        net_edges(design, cells, chain_stages(design, cells))


def test_a_library_without_its_run_report_fails(folder, tmp_path):
    lonely = tmp_path / "lib" / "std_025C_1v80.lib"
    lonely.parent.mkdir()
    lonely.write_text((folder / "std_025C_1v80.lib").read_text())
    with pytest.raises(CheckError, match="no report.json of char or predict lists std_025C_1v80.lib"):
        chain_target(lonely)


REPORT = """paths: library read
paths: design linked
paths: rise from the library
   0.004089    0.050000    0.000000    0.000000 ^ a (in)
               0.050000    0.000000    0.000000 ^ u1/A (ill_std__inv_1)
   0.002170    0.030975    0.049105    0.049105 v u1/Y (ill_std__inv_1)
                                       0.049105   data arrival time
paths: fall from the library
   0.004089    0.050000    0.000000    0.000000 v a (in)
               0.050000    0.000000    0.000000 v u1/A (ill_std__inv_1)
   0.002170    0.030975    0.039105    0.039105 ^ u1/Y (ill_std__inv_1)
                                       0.039105   data arrival time
paths: sdf written
paths: sdf read
paths: rise from the sdf
               0.050000    0.000000    0.000000 ^ u1/A (ill_std__inv_1)
   0.002170    0.030975    0.049105    0.049105 v u1/Y (ill_std__inv_1)
                                       0.049105   data arrival time
paths: fall from the sdf
               0.050000    0.000000    0.000000 v u1/A (ill_std__inv_1)
   0.002170    0.030975    0.039105    0.039105 ^ u1/Y (ill_std__inv_1)
                                       0.039105   data arrival time
paths: done
"""


def one_stage():
    module = {"ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
              "cells": {"u1": {"type": "inv", "connections": {"A": [2], "Y": [3]}}}}
    return read_design(module, "chain", {"inv": None})


def test_a_chain_report_is_read():
    found = parse_chain_report(REPORT, one_stage(), 1e-9, 1e-12)
    assert found.library["fall"].delay == pytest.approx(39.105e-12)
    assert found.library["rise"].stages["u1"] == pytest.approx((49.105e-12, 50e-12, 30.975e-12, 2.17e-15))


@pytest.mark.parametrize("damage, message", [
    (("paths: sdf read\n", ""), "lacks 'paths: sdf read'"),
    (("   0.002170    0.030975    0.039105    0.039105 ^ u1/Y", "   0.002170    0.039105    0.039105 ^ u1/Y"),
     "line not understood"),
    (("paths: done\n", "Warning: sdf annotation\npaths: done\n"), "Warning: sdf annotation"),
    (("0.049105   data arrival time\npaths: fall from the library", "paths: fall from the library"),
     "no whole path"),
])
def test_a_chain_report_that_does_not_parse_fails(damage, message):
    with pytest.raises(CheckError, match=message):
        parse_chain_report(REPORT.replace(*damage, 1), one_stage(), 1e-9, 1e-12)


def test_a_structural_netlist_by_base_name_takes_the_library_names():
    text = CHAIN.format(level=1)
    resolved = resolve_cells(text, {"ill_std__inv_1", "ill_std__xor2_1"})
    assert "ill_std__inv_1 u1" in resolved and "ill_std__xor2_1 u2" in resolved and "ill_std__inv_1 u3" in resolved
    with pytest.raises(MappingError, match="instantiates inv_1, xor2_1, which the library lacks"):
        resolve_cells(text, {"ill_std__nand3_1"})
