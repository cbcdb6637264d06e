import itertools
import json
import math
from argparse import Namespace
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from idle_leakage_lib.cells import retarget
from idle_leakage_lib.check import (INTERVAL_RELATIVE, Check, LibraryPart, Reference, Row, control_variate,
                                    held_level_part, held_levels, judge, largest_difference, leakage_tables,
                                    library_part, library_powers, listed_row, outcome, parse_power_report,
                                    read_duties, report_power, run_netlist)
from idle_leakage_lib.design import (CheckError, Design, Instance, cell_netlists, read_design, simulate,
                                     target_library)
from idle_leakage_lib.leakage import Corner, characterise, written_states
from idle_leakage_lib.liberty import CellView, write_library
from idle_leakage_lib.library import read_library
from idle_leakage_lib.mapping import map_design, netlist_json

CASES = Path(__file__).parent / "cases"
PW = 1e-12
CORNER = Corner(25, 1.8)
PG = {"VGND": {"pg_type": "primary_ground", "voltage_name": "VGND"},
      "VNB": {"pg_type": "pwell", "voltage_name": "VNB"},
      "VPB": {"pg_type": "nwell", "voltage_name": "VPB"},
      "VPWR": {"pg_type": "primary_power", "voltage_name": "VPWR"}}
STD_CELLS = ["inv_1", "buf_1", "nand3_1", "nor2_4", "a21oi_1", "mux2i_1", "xor2_1", "ebufn_2"]


def view(name, inputs, function, leakage, outputs=("Y",)):
    return CellView(name, name, list(inputs), list(outputs), {o: function for o in outputs},
                    {o: None for o in outputs}, 3.75, PG, leakage, {p: (2e-15, 2e-15) for p in inputs})


def minterms(inputs):
    """Every minterm of the inputs, the first input as the most significant bit."""
    return ["&".join(p if bit else f"!{p}" for p, bit in zip(inputs, bits))
            for bits in itertools.product((0, 1), repeat=len(inputs))]


def timed(path):
    """The library with a scalar timing arc on inv, along which OpenSTA propagates a duty."""
    text = path.read_text()
    arc = ('      function : "!A";\n'
           '      timing () {\n        related_pin : "A";\n        timing_sense : negative_unate;\n'
           + "".join(f'        {table} (scalar) {{ values ("0.05"); }}\n'
                     for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
           + "      }\n")
    assert text.count('      function : "!A";\n') == 1
    path.write_text(text.replace('      function : "!A";\n', arc))
    return path


def small_library(kit, path, nand3="nand3", inv=(45.8, 19.4), nand3_values=None):
    """inv, buf, a two-input NAND, which a library must hold to be written, and a three-input NAND."""
    nand3_values = nand3_values or [3.0 + 1.7 * k for k in range(8)]
    cells = [view("inv", ["A"], "!A", {"!A": inv[0] * PW, "A": inv[1] * PW}),
             view("buf", ["A"], "A", {"!A": 2 * PW, "A": 2.5 * PW}),
             view("nand2", ["A", "B"], "!(A&B)", {when: (4 + k) * PW for k, when in enumerate(minterms("AB"))}),
             view(nand3, ["A", "B", "C"], "!(A&B&C)",
                  {when: value * PW for when, value in zip(minterms("ABC"), nand3_values)})]
    write_library(path, "small", kit.header("tt_025C_1v80"), CORNER, cells, ["test library"])
    return path


# POWER ANALYSIS IN VLSI

def test_a_lone_inverter_gives_the_textbook_weighting(kit, tmp_path):
    # "Power Analysis in VLSI", section Leakage power: 0.9 x 45.8 + 0.1 x 19.4 = 43.2 pW
    library = small_library(kit, tmp_path / "small.lib")
    netlist = tmp_path / "lone.v"
    netlist.write_text("module lone (a, y);\n  input a;\n  output y;\n  inv u0 (.A(a), .Y(y));\nendmodule\n")
    report = report_power(library, netlist, "lone", {"a": 0.1}, tmp_path / "sta")
    assert report.total == pytest.approx(43.2 * PW, rel=1e-6)
    assert report.instances == {"u0": pytest.approx(43.2 * PW, rel=1e-6)}


def test_a_kit_named_nand3_reports_the_hand_weighted_sum(kit, tmp_path):
    values = [1.1, 2.3, 3.7, 5.2, 7.9, 11.3, 13.1, 170.0]
    library = small_library(kit, tmp_path / "small.lib", "sky130_fd_sc_hd__nand3_1", nand3_values=values)
    netlist = tmp_path / "lone.v"
    netlist.write_text("module lone (a, b, c, y);\n  input a, b, c;\n  output y;\n"
                       "  sky130_fd_sc_hd__nand3_1 u0 (.A(a), .B(b), .C(c), .Y(y));\nendmodule\n")
    duties = {"a": 0.9, "b": 0.8, "c": 0.3}
    hand = sum(value * math.prod(d if bit else 1 - d for d, bit in zip(duties.values(), bits))
               for value, bits in zip(values, itertools.product((0, 1), repeat=3)))
    report = report_power(library, netlist, "lone", duties, tmp_path / "sta")
    assert report.total == pytest.approx(hand * PW, rel=1e-6)

    # the library part weights the same states exactly
    cells = read_library(library)
    design = read_design(netlist_json(netlist, "lone", library, tmp_path), "lone", cells)
    part = library_part(design, cells, leakage_tables(cells, ["sky130_fd_sc_hd__nand3_1"]), duties)
    assert part.value == pytest.approx(hand * PW, rel=1e-6)


# RECONVERGENCE

def test_reconvergence_moves_report_power_by_the_independence_assumption(kit, tmp_path):
    values = [2.0, 3.0, 5.0, 7.0, 11.0, 13.0, 17.0, 400.0]
    library = timed(small_library(kit, tmp_path / "small.lib", nand3_values=values))
    netlist = tmp_path / "fold.v"
    netlist.write_text("module fold (a, b, y);\n  input a, b;\n  output y;\n  wire n;\n"
                       "  inv u0 (.A(a), .Y(n));\n  nand3 u1 (.A(a), .B(n), .C(b), .Y(y));\nendmodule\n")
    duties = {"a": 0.3, "b": 0.6}
    report = report_power(library, netlist, "fold", duties, tmp_path / "sta")
    cells = read_library(library)
    design = read_design(netlist_json(netlist, "fold", library, tmp_path), "fold", cells)
    part = library_part(design, cells, leakage_tables(cells, ["inv", "nand3"]), duties)

    # OpenSTA propagates B's duty of 0.7 through inv's timing arc and takes B as independent of A
    a, b = duties["a"], duties["b"]
    independent = {"A": a, "B": 1 - a, "C": b}
    believed = sum(value * math.prod(independent[p] if bit else 1 - independent[p] for p, bit in zip("ABC", bits))
                   for value, bits in zip(values, itertools.product((0, 1), repeat=3)))
    true = sum(value * (a if bits[0] else 1 - a) * (b if bits[2] else 1 - b)
               for value, bits in zip(values, itertools.product((0, 1), repeat=3)) if bits[1] != bits[0])
    shift = (believed - true) * PW
    assert report.total - part.value == pytest.approx(shift, rel=1e-5)
    assert abs(shift) > 0.05 * part.value


@pytest.mark.parametrize("arcs", [False, True])
def test_opensta_propagates_a_duty_only_along_timing_arcs(kit, tmp_path, arcs):
    # u1's input is !a, high 0.7 of the time; without a timing arc on u0 OpenSTA weights u1's states at 0.5
    library = small_library(kit, tmp_path / "small.lib")
    if arcs:
        timed(library)
    netlist = tmp_path / "chain.v"
    netlist.write_text("module chain (a, y);\n  input a;\n  output y;\n  wire n;\n"
                       "  inv u0 (.A(a), .Y(n));\n  inv u1 (.A(n), .Y(y));\nendmodule\n")
    report = report_power(library, netlist, "chain", {"a": 0.3}, tmp_path / "sta")
    duty = 0.7 if arcs else 0.5
    assert report.instances["u0"] == pytest.approx((0.7 * 45.8 + 0.3 * 19.4) * PW, rel=1e-6)
    assert report.instances["u1"] == pytest.approx(((1 - duty) * 45.8 + duty * 19.4) * PW, rel=1e-6)
    cells = read_library(library)
    assert (cells["inv"].timed, cells["buf"].timed) == (arcs, False)


# GATES

def reference(value, interval):
    return Reference(value, interval, 1.0, 0.0, 256, False)


@pytest.mark.parametrize("power, passes", [(109.99, True), (110.01, False), (90.01, True), (89.99, False)])
def test_report_power_within_ten_percent_of_the_reference(power, passes):
    assert judge(power, reference(100.0, 1.0)) == (True, passes)


@pytest.mark.parametrize("interval, decided", [(1.99, True), (2.01, False)])
def test_the_reference_interval_within_two_percent_decides(interval, decided):
    assert judge(100.0, reference(100.0, interval)) == (decided, decided)


def test_a_missing_figure_never_passes():
    assert judge(math.nan, reference(100.0, 1.0)) == (False, False)
    assert judge(100.0, reference(math.nan, 1.0)) == (False, False)


def drawn_population(seed=3, count=2048, draw=256):
    """A population like alu4's: library powers near 9 nW with a small netlist residual, and a draw of it."""
    generator = np.random.default_rng(seed)
    library = 8800 * PW + 1230 * PW * generator.standard_normal(count)
    netlist = library + 0.1 * PW + 0.01 * PW * generator.standard_normal(count)
    chosen = generator.choice(count, draw, replace=False)
    return library, netlist, chosen


def test_a_library_scaled_by_three_fails_by_value_not_as_undecided():
    # R24: with b fixed at 1 the interval would be about the library's own spread
    library, netlist, chosen = drawn_population()
    weight = np.full(len(chosen), 1 / len(chosen))
    for scale in (1, 3):
        part = LibraryPart(scale * library.mean(), 0.0, len(library), True, {})
        found = control_variate(netlist[chosen], scale * library[chosen], weight, part, False)
        assert found.value == pytest.approx(netlist.mean(), rel=1e-4)
        assert found.coefficient == pytest.approx(1 / scale, rel=1e-3)
        assert found.interval < INTERVAL_RELATIVE * found.value
        assert judge(scale * library.mean(), found) == (True, scale == 1)
    fixed = (netlist[chosen] - 3 * library[chosen]).std(ddof=1) * 1.97 / math.sqrt(len(chosen))
    assert fixed > INTERVAL_RELATIVE * netlist.mean()


def test_every_vector_enumerated_gives_the_weighted_mean_exactly():
    netlist, library = np.array([1.0, 2.0, 4.0, 8.0]), np.array([1.5, 2.0, 3.0, 9.0])
    weight = np.array([0.1, 0.2, 0.3, 0.4])
    found = control_variate(netlist, library, weight, LibraryPart(weight @ library, 0.0, 4, True, {}), True)
    assert found.value == pytest.approx(weight @ netlist)
    assert found.interval == 0
    assert found.residual == pytest.approx(weight @ (netlist - library))


def test_a_reference_of_too_few_vectors_fails():
    with pytest.raises(CheckError, match="three vectors"):
        control_variate([1.0, 2.0], [1.0, 2.0], [0.5, 0.5], LibraryPart(1.5, 0, 2, True, {}), True)


# DUTY FILE

INPUTS = {"a[0]": 2, "a[1]": 3, "cin": 4}


@pytest.mark.parametrize("text, message", [
    ("a[0] 0.5\na[1] 0.5\ncin 0.5\na[0] 0.2\n", "line 4: a\\[0\\] is named twice, first on line 1"),
    ("a[0] 0.5\ncin 0.5\n", "gives no duty for a\\[1\\]"),
    ("a[0] 0.5\na[1] 0.5\ncin 0.5\nb 0.5\n", "line 4: b is not a primary input"),
    ("a[0] 0.5\na[1] 1.01\ncin 0.5\n", "line 2: duty 1.01 of a\\[1\\] lies outside"),
    ("a[0] -0.01\na[1] 0.5\ncin 0.5\n", "line 1: duty -0.01 of a\\[0\\] lies outside"),
    ("a[0] 0.5\na[1] 0.5 0.2\ncin 0.5\n", "line 2: .* is not PIN DUTY"),
    ("a[0] 0.5\na[1] half\ncin 0.5\n", "line 2: duty 'half' of a\\[1\\] is not a number"),
    ("a[0] 0.5\na[1] nan\ncin 0.5\n", "line 2: duty nan of a\\[1\\] lies outside"),
])
def test_a_bad_duty_file_fails_with_its_line(tmp_path, text, message):
    path = tmp_path / "duty.txt"
    path.write_text(text)
    with pytest.raises(CheckError, match=message):
        read_duties(path, INPUTS)


def test_a_duty_file_with_comments_reads(tmp_path):
    path = tmp_path / "duty.txt"
    path.write_text("# duties\na[0] 0   # never high\n\na[1] 1\ncin 0.25\n")
    assert read_duties(path, INPUTS) == {"a[0]": 0.0, "a[1]": 1.0, "cin": 0.25}


def test_a_missing_duty_file_fails(tmp_path):
    with pytest.raises(CheckError, match="duty file .* is missing"):
        read_duties(tmp_path / "none.txt", INPUTS)


# REPORT PARSING

REPORT = """check: library read
check: design linked
check: duties set
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Combinational        0.000000e+00 0.000000e+00 9.000050e-09 9.000050e-09 100.0%
------------------------------------------------------------------------
Total                0.000000e+00 0.000000e+00 9.000050e-09 9.000050e-09 100.0%
                             0.0%         0.0%       100.0%
check: instances
     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 0.000000e+00 0.000000e+00 4.729169e-09 4.729169e-09 u0
 0.000000e+00 0.000000e+00 4.270881e-09 4.270881e-09 u1
check: done
"""


def test_the_leakage_column_is_read():
    report = parse_power_report(REPORT)
    assert report.total == 9.000050e-09
    assert report.instances == {"u0": 4.729169e-09, "u1": 4.270881e-09}


@pytest.mark.parametrize("damage, message", [
    (("0.000000e+00 9.000050e-09 9.000050e-09 100.0%\n   ", "0.000000e+00 nine 9.000050e-09 100.0%\n   "),
     "'nine' .* is not a number"),
    (("check: instances\n", ""), "lacks 'check: instances'"),
    (("Total ", "Totals "), "line not understood"),
    ((" u1\n", " u1 extra\n"), "-instances line not understood"),
    (("check: done\n", "Warning: something\ncheck: done\n"), "Warning: something"),
    ((" u1\n", " u0\n"), "gives u0 twice"),
])
def test_a_report_that_does_not_parse_fails(damage, message):
    with pytest.raises(CheckError, match=message):
        parse_power_report(REPORT.replace(*damage, 1))


# BAD INPUTS OF THE COMMAND

def product_folder(kit, folder, leakage=True):
    """A folder as char leaves it, with a small library, report.json and a netlist folder."""
    folder.mkdir(parents=True, exist_ok=True)
    library = small_library(kit, folder / "std_025C_1v80.lib")
    if not leakage:
        text = library.read_text()
        start = text.index('cell ("nand3")')
        cut = text[start:]
        while "leakage_power ()" in cut.split("pin (")[0]:
            head, rest = cut.split("leakage_power ()", 1)
            cut = head + rest.split("}", 1)[1]
        library.write_text(text[:start] + cut)
    (folder / "report.json").write_text(json.dumps({"written": ["std_025C_1v80"], "kit": "sky130A"}))
    (folder / "netlists" / "std").mkdir(parents=True, exist_ok=True)
    return library


def arguments(library, design, duty, out, **others):
    return Namespace(library=str(library), design=str(design), duty=str(duty), top=None, vectors=256, json=None,
                     out=str(out), jobs=1, no_cache=False, **others)


def fold_design(tmp_path):
    design = tmp_path / "fold.v"
    design.write_text("module fold (a, b, c, y);\n  input a, b, c;\n  output y;\n  assign y = !(a & b & c);\nendmodule\n")
    duty = tmp_path / "duty.txt"
    duty.write_text("a 0.5\nb 0.5\nc 0.5\n")
    return design, duty


def test_a_library_cell_without_leakage_groups_is_refused(kit, tmp_path):
    library = product_folder(kit, tmp_path / "lib", leakage=False)
    design, duty = fold_design(tmp_path)
    with pytest.raises(CheckError, match="nand3 has no leakage_power group, and OpenSTA would read it as 0 W"):
        Check(arguments(library, design, duty, tmp_path / "check")).run(log=lambda line: None)


def test_a_timing_only_reference_library_is_refused(kit, tmp_path):
    library = product_folder(kit, tmp_path / "lib")
    text = library.read_text()
    library.write_text(text.replace('delay_model : "table_lookup";',
                                    'delay_model : "table_lookup";\n  comment : "timing-only reference library";', 1))
    (tmp_path / "lib" / "report.json").unlink()
    design, duty = fold_design(tmp_path)
    with pytest.raises(CheckError, match="timing-only reference library"):
        Check(arguments(library, design, duty, tmp_path / "check")).run(log=lambda line: None)


def test_a_design_yosys_cannot_read_is_refused(kit, tmp_path):
    library = product_folder(kit, tmp_path / "lib")
    design, duty = fold_design(tmp_path)
    design.write_text("module fold (a, b, c, y);\n  input a, b, c\n  output y;\nendmodule\n")
    with pytest.raises(CheckError, match="yosys failed mapping fold"):
        Check(arguments(library, design, duty, tmp_path / "check")).run(log=lambda line: None)


def test_a_missing_library_or_netlist_folder_is_refused(kit, tmp_path):
    with pytest.raises(CheckError, match="library .* is missing"):
        target_library(tmp_path / "std_025C_1v80.lib")
    library = product_folder(kit, tmp_path / "lib")
    (tmp_path / "lib" / "netlists" / "std").rmdir()
    with pytest.raises(CheckError, match="netlist folder .*netlists/std is missing"):
        target_library(library)
    (tmp_path / "lib" / "report.json").unlink()
    with pytest.raises(CheckError, match="no report.json"):
        target_library(library)


def test_a_library_named_without_its_corner_is_refused(kit, tmp_path):
    library = small_library(kit, tmp_path / "small.lib")
    with pytest.raises(CheckError, match="is not named FLAVOUR_TTTC_VvVV.lib"):
        target_library(library)


def test_a_structural_netlist_passes_through_unchanged(kit, tmp_path):
    library = small_library(kit, tmp_path / "small.lib")
    netlist = tmp_path / "fold.v"
    text = ("module fold (a, b, y);\n  input a, b;\n  output y;\n  wire n;\n"
            "  inv u0 (.A(a), .Y(n));\n  nand3 u1 (.A(a), .B(n), .C(b), .Y(y));\nendmodule\n")
    netlist.write_text(text)
    counts = map_design(netlist, "fold", library, tmp_path / "map")
    assert counts == {"inv": 1, "nand3": 1}
    assert (tmp_path / "map" / "fold_mapped.v").read_text() == text


# WHOLE NETLIST AGAINST SINGLE CELLS

@pytest.fixture(scope="module")
def std_folder(kit, flavours, cdl, runner, subset_models, tmp_path_factory):
    """The cells of std at 25 C 1.80 V characterised afresh, written as char writes them."""
    folder = tmp_path_factory.mktemp("std")
    cells = [retarget(kit, cdl[kit.cell_name(base)], flavours["std"]) for base in STD_CELLS]
    models, files = subset_models
    with ThreadPoolExecutor(max_workers=2) as pool:
        figures = list(pool.map(lambda cell: characterise(runner, cell, CORNER, models, files), cells))
    (folder / "netlists" / "std").mkdir(parents=True)
    views = []
    for cell, found in zip(cells, figures):
        assert not [f.failures for f in found if f.failures]
        (folder / "netlists" / "std" / f"{cell.name}.sp").write_text(cell.netlist_file())
        views.append(CellView(cell.name, cell.base, cell.inputs, cell.outputs,
                              {o: cell.function(o) for o in cell.outputs},
                              {o: cell.three_state(o) for o in cell.outputs}, 3.75, PG, written_states(found),
                              {p: (2e-15, 2e-15) for p in cell.inputs + cell.outputs}))
    write_library(folder / "std_025C_1v80.lib", "std", kit.header("tt_025C_1v80"), CORNER, views, ["test library"])
    (folder / "report.json").write_text(json.dumps({"written": ["std_025C_1v80"], "kit": "sky130A"}))
    singles = {cell.name: {f.state.when: f.power for f in found if not f.state.held} for cell, found in
               zip(cells, figures)}
    return folder, singles


def test_one_alu4_vector_against_its_instances_single_cell_runs(std_folder, kit, runner, subset_models, tmp_path):
    folder, singles = std_folder
    target = target_library(folder / "std_025C_1v80.lib")
    counts = map_design(CASES / "alu4.v", "alu4", target.path, tmp_path)
    cells = read_library(target.path, sorted(counts))
    design = read_design(netlist_json(tmp_path / "alu4_mapped.v", "alu4", target.path, tmp_path), "alu4", cells)
    vector = {"a[0]": 1, "a[1]": 0, "a[2]": 1, "a[3]": 1, "b[0]": 0, "b[1]": 1, "b[2]": 1, "b[3]": 0,
              "op[0]": 0, "op[1]": 0, "cin": 1}
    simulation = simulate(design, cells, {name: np.array([bool(vector[name])]) for name in design.inputs})
    library, _ = library_powers(design, leakage_tables(cells, sorted(counts)), simulation)

    # the sum of each instance's own single-cell run at its state
    total = 0.0
    for instance in design.instances:
        inputs = cells[instance.cell].inputs
        index = int(simulation.states[instance.name][0])
        bits = [(index >> (len(inputs) - 1 - k)) & 1 for k in range(len(inputs))]
        when = "&".join(p if bit else f"!{p}" for p, bit in zip(inputs, bits))
        total += singles[instance.cell][when]

    driven = {net for i in design.instances for p, net in i.pins.items()
              if p in cells[i.cell].outputs and not isinstance(net, str)}
    levels = {net: simulation.nets[net] for net in sorted(driven)}
    models, files = subset_models
    figure, = run_netlist(runner, target, design, cell_netlists(target, sorted(counts)), [vector], levels, models,
                          files, 1, log=lambda line: None)
    assert not figure.failures
    print(f"alu4 vector: whole netlist {figure.power / PW:.3f} pW, single-cell runs {total / PW:.3f} pW")
    assert library[0] == pytest.approx(total, rel=1e-5)
    assert figure.power == pytest.approx(total, rel=0.01)
    assert 4000 * PW < figure.power < 20000 * PW


def test_the_ci_duty_file_gives_each_alu4_input_its_own_duty():
    inputs = [f"{bus}[{k}]" for bus in "ab" for k in range(4)] + ["op[0]", "op[1]", "cin"]
    duties = read_duties(CASES / "alu4_duty.txt", {name: k for k, name in enumerate(inputs)})
    assert len(set(duties.values())) == len(inputs)


@pytest.mark.parametrize("first, second, largest", [((3.0, 1.0), (1.5, 1.0), "u0"), ((1.0, 1.5), (1.0, 3.0), "u1")])
def test_the_largest_instance_difference_is_named(first, second, largest):
    reported = {"u0": first[0], "u1": second[0]}
    exact = {"u0": first[1], "u1": second[1]}
    assert largest_difference(reported, exact) == largest


def test_a_missing_opensta_fails(kit, tmp_path, monkeypatch):
    library = small_library(kit, tmp_path / "small.lib")
    netlist = tmp_path / "lone.v"
    netlist.write_text("module lone (a, y);\n  input a;\n  output y;\n  inv u0 (.A(a), .Y(y));\nendmodule\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="sta \\(OpenSTA\\) is not on PATH"):
        report_power(library, netlist, "lone", {"a": 0.1}, tmp_path / "sta")


# LOGIC SIMULATION

def bus_library(kit, path):
    cells = [view("inv", ["A"], "!A", {"!A": 45.8 * PW, "A": 19.4 * PW}),
             view("buf", ["A"], "A", {"!A": 2 * PW, "A": 2.5 * PW}),
             view("nand2", ["A", "B"], "!(A&B)", {when: (4 + k) * PW for k, when in enumerate(minterms("AB"))}),
             CellView("ebuf", "ebuf", ["A", "TE_B"], ["Z"], {"Z": "A"}, {"Z": "TE_B"}, 3.75, PG,
                      {when: (7 + k) * PW for k, when in enumerate(minterms(["A", "TE_B"]))},
                      {"A": (2e-15, 2e-15), "TE_B": (2e-15, 2e-15), "Z": (2e-15, 2e-15)})]
    write_library(path, "bus", kit.header("tt_025C_1v80"), CORNER, cells, ["test library"])
    return read_library(path)


def bus(enable_of_second):
    """Two ebuf on net 9, the first enabled by e low, the second by the given net low."""
    return Design("bus", {"d0": 2, "d1": 3, "e": 4}, {"z": 9},
                  [Instance("u0", "inv", {"A": 4, "Y": 5}),
                   Instance("u1", "ebuf", {"A": 2, "TE_B": 4, "Z": 9}),
                   Instance("u2", "ebuf", {"A": 3, "TE_B": enable_of_second, "Z": 9}),
                   Instance("u3", "buf", {"A": 9, "X": 10})])


def every_vector(names):
    return {name: np.array(bits, dtype=bool) for name, bits in zip(names, zip(*itertools.product((0, 1),
                                                                                                repeat=len(names))))}


def test_a_bus_takes_the_level_of_its_one_enabled_driver(kit, tmp_path):
    cells = bus_library(kit, tmp_path / "bus.lib")
    bits = every_vector(["d0", "d1", "e"])
    found = simulate(bus(5), cells, bits)
    assert list(found.nets[9]) == list(np.where(bits["e"], bits["d1"], bits["d0"]))
    assert list(found.states["u2"]) == [2 * int(d) + int(not e) for d, e in zip(bits["d1"], bits["e"])]


@pytest.mark.parametrize("enable, message", [(4, "driven by 2 enabled outputs in 4 vectors"),
                                             ("1", "floats in 4 vectors")])
def test_a_bus_with_two_drivers_on_or_none_fails(kit, tmp_path, enable, message):
    cells = bus_library(kit, tmp_path / "bus.lib")
    with pytest.raises(CheckError, match=message):
        simulate(bus(enable), cells, every_vector(["d0", "d1", "e"]))


def test_a_loop_fails(kit, tmp_path):
    cells = bus_library(kit, tmp_path / "bus.lib")
    design = Design("loop", {"a": 2}, {"y": 4},
                    [Instance("u0", "nand2", {"A": 2, "B": 4, "Y": 3}), Instance("u1", "inv", {"A": 3, "Y": 4})])
    with pytest.raises(CheckError, match="waits on a net that a loop or no cell drives"):
        simulate(design, cells, every_vector(["a"]))


def test_above_twenty_inputs_the_library_part_is_a_draw_within_its_interval(kit, tmp_path):
    cells = bus_library(kit, tmp_path / "bus.lib")
    names = [f"a[{k}]" for k in range(21)]
    design = Design("wide", {name: 2 + k for k, name in enumerate(names)}, {},
                    [Instance(f"u{k}", "inv", {"A": 2 + k, "Y": 100 + k}) for k in range(21)])
    duties = {name: 0.05 * (k % 19) + 0.02 for k, name in enumerate(names)}
    part = library_part(design, cells, leakage_tables(cells, ["inv"]), duties)
    exact = sum(duty * 19.4 * PW + (1 - duty) * 45.8 * PW for duty in duties.values())
    assert (part.enumerated, part.vectors) == (False, 2 ** 20)
    assert 0 < part.interval < 1e-3 * exact
    assert abs(part.value - exact) < part.interval


@pytest.mark.parametrize("module, message", [
    ({"ports": {}, "cells": {"u0": {"type": "inv", "connections": {"A": ["0"], "Y": [3]}}}}, "holds no primary input"),
    ({"ports": {"a": {"direction": "input", "bits": [2]}}, "cells": {}}, "holds no instance"),
    ({"ports": {"a": {"direction": "inout", "bits": [2]}}, "cells": {}}, "port a is inout"),
    ({"ports": {"a": {"direction": "input", "bits": [2]}},
      "cells": {"u0": {"type": "inv", "connections": {"A": [2, 3], "Y": [4]}}}}, "pin A is connected to \\[2, 3\\]"),
    ({"ports": {"a": {"direction": "input", "bits": [2]}},
      "cells": {"u0": {"type": "nand9", "connections": {"A": [2], "Y": [4]}}}}, "which is not in the library"),
])
def test_a_netlist_that_check_cannot_take_fails(module, message):
    with pytest.raises(CheckError, match=message):
        read_design(module, "top", {"inv": None})


# HELD LEVEL OF A BUS

def held_table(inputs=("A", "TE_B")):
    """Made-up held-level figures of the disabled states of ebuf, W, all different."""
    return {"ebuf": {("!A&TE_B", 0): 11 * PW, ("!A&TE_B", 1): 5 * PW, ("A&TE_B", 0): 40 * PW,
                     ("A&TE_B", 1): 16 * PW}}


def test_the_held_level_part_is_the_hand_weighted_difference(kit, tmp_path):
    cells = bus_library(kit, tmp_path / "bus.lib")
    duties = {"d0": 0.9, "d1": 0.8, "e": 0.3}
    table = held_table()["ebuf"]

    # a disabled driver sees the other's data on the bus; the library writes the mean of its two levels
    def part(own, bus):
        when = ("A" if own else "!A") + "&TE_B"
        return table[(when, bus)] - (table[(when, 0)] + table[(when, 1)]) / 2

    hand = 0.0
    for d0, d1 in itertools.product((0, 1), repeat=2):
        chance = (0.9 if d0 else 0.1) * (0.8 if d1 else 0.2)
        hand += chance * (0.3 * part(d0, d1) + 0.7 * part(d1, d0))
    found = held_level_part(bus(5), cells, duties, held_table())
    assert found == pytest.approx(hand, rel=1e-12)
    assert abs(found) > 1 * PW


def test_a_design_without_three_state_outputs_has_no_held_level_part(kit, tmp_path):
    cells = bus_library(kit, tmp_path / "bus.lib")
    design = Design("plain", {"a": 2}, {"y": 3}, [Instance("u0", "inv", {"A": 2, "Y": 3})])
    assert held_level_part(design, cells, {"a": 0.5}, {}) is None


LEAKAGE_HEADER = "flavour,corner,role,temp_c,vdd_v,cell,state,held,power_w,written_w\n"


@pytest.mark.parametrize("rows, message", [
    (None, "can't be read"),
    ("std,025C_1v80,grid,25,1.8,ebuf,A&TE_B,,1e-12,1e-12\n", "holds no held-level row of ebuf"),
    ("std,025C_1v80,grid,25,1.8,ebuf,A&TE_B,Z=high,1e-12,1e-12\n", "not understood"),
    ("std,025C_1v80,grid,25,1.8,ebuf,A&TE_B,Z=1,many,1e-12\n", "not understood"),
])
def test_bad_held_level_rows_fail(tmp_path, rows, message):
    path = tmp_path / "leakage.csv"
    if rows is not None:
        path.write_text(LEAKAGE_HEADER + rows)
    target = Namespace(name="std_025C_1v80", flavour="std", corner=CORNER)
    with pytest.raises(CheckError, match=message):
        held_levels(path, target, ["ebuf"])


def test_held_level_rows_are_read_at_the_library_corner(tmp_path):
    path = tmp_path / "leakage.csv"
    path.write_text(LEAKAGE_HEADER + "std,025C_1v80,grid,25,1.8,ebuf,A&TE_B,Z=0,4e-11,2.8e-11\n"
                    "std,025C_1v80,grid,25,1.8,ebuf,A&TE_B,Z=1,1.6e-11,2.8e-11\n"
                    "std,125C_1v95,grid,125,1.95,ebuf,A&TE_B,Z=1,9e-10,9e-10\n")
    target = Namespace(name="std_025C_1v80", flavour="std", corner=CORNER)
    assert held_levels(path, target, ["ebuf"]) == {"ebuf": {("A&TE_B", 0): 4e-11, ("A&TE_B", 1): 1.6e-11}}


# LISTED MISSES

def case_row(decided, passed, listed):
    return Row("bus.v", "ebufn_bus", "std_025C_1v80", 3, 3, 1.2e-10, 1e-10, 0.0, 1.2e-10, 0.0, 8, True, 1.0,
               0.0, 8, True, 26, 0.2, 0.0, 0.2, decided=decided, passed=passed, listed=listed)


@pytest.mark.parametrize("decided, passed, listed, status", [
    (True, True, None, 0),
    (True, True, "ill:check:ebufn_bus/std_025C_1v80/duty", 1),
    (True, False, "ill:check:ebufn_bus/std_025C_1v80/duty", 0),
    (True, False, None, 1),
    (False, False, "ill:check:ebufn_bus/std_025C_1v80/duty", 1),
])
def test_a_miss_passes_only_where_its_row_lists_it(decided, passed, listed, status):
    lines = []
    args = Namespace(listed="signoff/pending", duty="tests/cases/duty.txt")
    assert outcome(case_row(decided, passed, listed), args, lines.append) == status
    assert bool(lines) is (status == 1 or listed is not None)


def test_the_listed_row_is_found_by_design_library_and_duty_file(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("ill:check:ebufn_bus/std_025C_1v80/ebufn_bus_090  a listed miss\n"
                       "ill:check:ebufn_bus/std_025C_1v80/ebufn_bus_050x  another\n")
    args = Namespace(listed=str(pending), duty="tests/cases/ebufn_bus_090.txt")
    assert listed_row(args, "ebufn_bus", "std_025C_1v80") == "ill:check:ebufn_bus/std_025C_1v80/ebufn_bus_090"
    assert listed_row(Namespace(listed=str(pending), duty="ebufn_bus_050.txt"), "ebufn_bus", "std_025C_1v80") is None
    assert listed_row(Namespace(listed=None, duty="ebufn_bus_090.txt"), "ebufn_bus", "std_025C_1v80") is None
    with pytest.raises(CheckError, match="is missing"):
        listed_row(Namespace(listed=str(tmp_path / "none"), duty="x.txt"), "ebufn_bus", "std_025C_1v80")
