import csv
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
                                    distinct_vectors, held_level_part, held_levels, judge, largest_difference, leakage_tables,
                                    library_part, library_powers, listed_row, netlist_vectors, outcome,
                                    parse_power_report, read_duties, read_vectors, report_power, run_netlist)
from idle_leakage_lib.design import (CheckError, Design, Instance, cell_netlists, read_design, simulate,
                                     target_library)
from idle_leakage_lib.leakage import Corner, characterise, written_states
from idle_leakage_lib.liberty import CellView, write_library
from idle_leakage_lib.library import read_library
from idle_leakage_lib.mapping import map_design, netlist_json
from idle_leakage_lib.spice import RunResult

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
    # "Power Analysis in VLSI", section Leakage power: 0.9 x 45.8 + 0.1 x 19.4 = 43.2 pW, which the text rounds
    # from 43.16 pW
    hand = 0.9 * 45.8 + 0.1 * 19.4
    assert round(hand, 1) == 43.2
    library = small_library(kit, tmp_path / "small.lib")
    netlist = tmp_path / "lone.v"
    netlist.write_text("module lone (a, y);\n  input a;\n  output y;\n  inv u0 (.A(a), .Y(y));\nendmodule\n")
    report = report_power(library, netlist, "lone", {"a": 0.1}, tmp_path / "sta")
    assert report.total == pytest.approx(hand * PW, rel=1e-6)
    assert report.instances == {"u0": pytest.approx(hand * PW, rel=1e-6)}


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


def test_the_reference_interval_is_the_hand_regression_interval():
    library = [10.0, 12.0, 15.0, 11.0, 18.0, 14.0]
    netlist = [10.3, 12.1, 15.6, 11.0, 18.9, 14.2]
    exact, exact_interval = 11.0, 0.05
    part = LibraryPart(exact * PW, exact_interval * PW, 2 ** 20, False, {})
    found = control_variate(np.array(netlist) * PW, np.array(library) * PW, np.full(6, 1 / 6), part, False)

    # the regression of netlist on library power over the six vectors, in pW
    n = len(library)
    library_mean, netlist_mean = sum(library) / n, sum(netlist) / n
    sxx = sum((x - library_mean) ** 2 for x in library)
    sxy = sum((x - library_mean) * (y - netlist_mean) for x, y in zip(library, netlist))
    b = sxy / sxx
    residuals = [y - netlist_mean - b * (x - library_mean) for x, y in zip(library, netlist)]
    variance = sum(r * r for r in residuals) / (n - 2)
    t_975 = 2.776445                 # Student's t at 0.975 with 4 degrees of freedom, from the table
    regression = t_975 * math.sqrt(variance / n * (1 + n * (library_mean - exact) ** 2 / sxx))
    value = netlist_mean - b * (library_mean - exact)
    interval = regression + abs(b) * exact_interval

    # the draw's mean sits 2.3 pW above the exact part, which widens the regression's share by a third
    assert 1.3 < regression / (t_975 * math.sqrt(variance / n)) < 1.4
    assert 0.1 < abs(b) * exact_interval / interval < 0.5
    assert found.coefficient == pytest.approx(b, rel=1e-9)
    assert found.value / PW == pytest.approx(value, rel=1e-9)
    assert found.residual / PW == pytest.approx(value - exact, rel=1e-9)
    assert found.interval / PW == pytest.approx(interval, rel=1e-6)


def test_every_vector_run_is_weighted_by_the_product_of_its_duties():
    bits, weight, enumerated = netlist_vectors(["a", "b", "c"], {"a": 0.9, "b": 0.2, "c": 0.6}, count=8)
    assert enumerated
    assert [tuple(int(bits[name][k]) for name in "abc") for k in range(8)] == list(itertools.product((0, 1), repeat=3))

    # 0.1 x 0.8 x 0.4 for a, b and c low, and so on up to 0.9 x 0.2 x 0.6
    hand = [0.032, 0.048, 0.008, 0.012, 0.288, 0.432, 0.072, 0.108]
    assert list(weight) == pytest.approx(hand, rel=1e-12)


def test_a_draw_of_vectors_follows_each_input_duty():
    names = [f"a[{k}]" for k in range(10)]
    duties = dict(zip(names, [0.05, 0.1, 0.2, 0.25, 0.3, 0.7, 0.75, 0.8, 0.9, 0.95]))
    bits, weight, enumerated = netlist_vectors(names, duties, count=1000)
    assert not enumerated
    assert list(weight) == [1 / 1000] * 1000

    # each duty lies 0.4 or more from its complement
    for name, duty in duties.items():
        assert abs(bits[name].mean() - duty) < 0.05, name
    again, _, _ = netlist_vectors(names, duties, count=1000)
    assert all((again[name] == bits[name]).all() for name in names)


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
    assert 20000 * PW < figure.power < 40000 * PW


def written_value(cell, pins):
    """The written leakage of the one group whose minterm holds the pins' levels, pW."""
    found = [group.value / PW for group in cell.leakage
             if all(pins[literal.lstrip("!")] != literal.startswith("!") for literal in group.when.split("&"))]
    assert len(found) == 1, (cell.name, pins)
    return found[0]


def test_a_vector_drawn_more_than_once_is_run_once_at_its_first_draw():
    vectors = [{"a": 1, "b": 0}, {"a": 0, "b": 1}, {"b": 0, "a": 1}, {"b": 1, "a": 0}, {"a": 1, "b": 1},
               {"a": 0, "b": 1}]
    assert distinct_vectors(vectors) == ([0, 1, 4], [0, 1, 0, 1, 2, 1])
    assert distinct_vectors(vectors[::-1]) == ([0, 1, 3], [0, 1, 0, 2, 0, 2])
    assert distinct_vectors([]) == ([], [])


def test_a_drawn_check_row_is_the_hand_regression_of_its_vectors(std_folder, tmp_path):
    folder, _ = std_folder
    args = arguments(folder / "std_025C_1v80.lib", CASES / "reconverge.v", CASES / "reconverge_duty.txt",
                     tmp_path / "check", listed=None)
    args.vectors, args.jobs, args.json = 12, 2, str(tmp_path / "row.json")
    status = Check(args).run(log=lambda line: None)
    row = json.loads((tmp_path / "row.json").read_text())
    assert (row["netlist_vectors"], row["netlist_enumerated"], row["library_vectors"], row["library_enumerated"]) \
        == (12, False, 16, True)
    cells = {name.split("__")[-1]: cell for name, cell in read_library(folder / "std_025C_1v80.lib").items()}
    duties = {"a": 0.30, "b": 0.80, "c": 0.65, "d": 0.15}

    def states(a, b, c, d):
        n = 1 - a
        y = 1 - (n & b & c)
        return [("inv_1", {"A": a}), ("nand3_1", {"A": n, "B": b, "C": c}), ("a21oi_1", {"A1": y, "A2": d, "B1": a})]

    def library_power(vector):
        return sum(written_value(cells[base], pins) for base, pins in states(*vector))

    # the library part, exact over all 16 vectors
    exact = 0.0
    for vector in itertools.product((0, 1), repeat=4):
        chance = math.prod(duty if bit else 1 - duty for duty, bit in zip(duties.values(), vector))
        exact += chance * library_power(vector)

    # the regression of the drawn vectors' ngspice figures on their written ones
    with open(tmp_path / "check" / "reconverge_std_025C_1v80" / "vectors.csv", newline="") as handle:
        drawn = list(csv.DictReader(handle))
    assert [float(v["weight"]) for v in drawn] == pytest.approx([1 / 12] * 12, rel=1e-8)
    # a vector drawn more than once is run once, and each of its rows holds that run's figure
    runs = {}
    for v in drawn:
        runs.setdefault(tuple(v[name] for name in "abcd"), set()).add((v["run"], v["netlist_w"]))
    assert len(runs) < len(drawn) and all(len(found) == 1 for found in runs.values())
    netlist = [float(v["netlist_w"]) / PW for v in drawn]
    library = [library_power(tuple(int(v[name]) for name in "abcd")) for v in drawn]
    n = len(drawn)
    library_mean, netlist_mean = sum(library) / n, sum(netlist) / n
    sxx = sum((x - library_mean) ** 2 for x in library)
    b = sum((x - library_mean) * (y - netlist_mean) for x, y in zip(library, netlist)) / sxx
    reference = netlist_mean - b * (library_mean - exact)
    variance = sum((y - netlist_mean - b * (x - library_mean)) ** 2 for x, y in zip(library, netlist)) / (n - 2)
    t_975 = 2.228139                 # Student's t at 0.975 with 10 degrees of freedom, from the table
    interval = t_975 * math.sqrt(variance / n * (1 + n * (library_mean - exact) ** 2 / sxx))

    # OpenSTA gives n and y, which cells without timing arcs drive, a duty of 0.5, which puts report_power
    # 17% under the reference
    believed = {"a": 0.30, "b": 0.80, "c": 0.65, "d": 0.15, "n": 0.5, "y": 0.5}
    power = 0.0
    for base, pins in [("inv_1", {"A": "a"}), ("nand3_1", {"A": "n", "B": "b", "C": "c"}),
                       ("a21oi_1", {"A1": "y", "A2": "d", "B1": "a"})]:
        for levels in itertools.product((0, 1), repeat=len(pins)):
            chance = math.prod(believed[net] if bit else 1 - believed[net] for net, bit in zip(pins.values(), levels))
            power += chance * written_value(cells[base], dict(zip(pins, levels)))

    print(f"reconverge row: report_power {power:.4f} pW, reference {reference:.6f} pW +/- {interval:.3g} pW, "
          f"library part {exact:.6f} pW, b {b:.7f}, residual {reference - exact:+.6f} pW, values and isolation "
          f"{(exact - reference) / reference:+.3e}, independence and duty {(power - exact) / exact:+.4%}")
    assert row["library_part_w"] / PW == pytest.approx(exact, rel=1e-12)
    assert row["coefficient"] == pytest.approx(b, rel=1e-8)
    assert row["reference_w"] / PW == pytest.approx(reference, rel=1e-8)
    assert row["report_power_w"] / PW == pytest.approx(power, rel=1e-5)

    # the residual is under 1e-6 of the reference, so the hand figure holds it only as far as netlist_w's twelve
    # digits do: each value may be off by half a unit of its last digit, carried through the regression
    half_units = [0.5 * 10 ** (math.floor(math.log10(y)) - 11) for y in netlist]
    slopes = [1 / n - (x - library_mean) * (library_mean - exact) / sxx for x in library]
    digits = sum(abs(slope) * half for slope, half in zip(slopes, half_units))
    print(f"residual {row['residual_w'] / PW:+.7f} pW against {reference - exact:+.7f} pW by hand, "
          f"within {digits:.2e} pW from the digits")
    assert digits < abs(reference - exact) / 20
    assert abs(row["residual_w"] / PW - (reference - exact)) <= digits
    assert row["interval_w"] / PW == pytest.approx(interval, rel=5e-3)
    # the same digits, over the reference
    share = digits * exact / (reference - digits) ** 2
    assert abs(row["values_and_isolation"] - (exact - reference) / reference) <= share
    assert row["independence_and_duty"] == pytest.approx((power - exact) / exact, rel=1e-4)
    assert row["error"] == pytest.approx((power - reference) / reference, rel=1e-4)
    assert (row["decided"], row["passed"], status) == (True, False, 1)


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


# NETLIST LOG

def netlist_log(levels, count, vdd=1.8):
    """The prints of a sound deck of one inverter on input a, 10 pW a vector, at the two gmin stages."""
    lines = []
    for k in range(count):
        lines += ["i(vvpwr) = -5.555556e-12", "i(vvpb) = 0.000000e+00"]
        lines += ["i(vvpwr) = -5.555556e-12", "i(vvpb) = 0.000000e+00", "i(vvgnd) = 5.555556e-12",
                  "i(vvnb) = 0.000000e+00", "i(vtie0) = 0.000000e+00", "i(vtie1) = 0.000000e+00",
                  "i(vin0) = 0.000000e+00"]
        lines += [f"v(n{net}) = {vdd * level[k]:.6e}" for net, level in levels.items()]
    return lines


@pytest.mark.parametrize("damage, message", [
    (None, None),
    ("more", "the log prints 1 figures more than the deck asks for"),
    ("fewer", "the log's vector 1 stage 1 does not print i(vvpwr) and the rest in order"),
])
def test_a_log_that_differs_from_its_deck_fails_every_vector(damage, message):
    design = Design("lone", {"a": 2}, {"y": 3}, [Instance("u0", "inv", {"A": 2, "Y": 3})])
    levels = {3: np.array([True, False])}
    lines = netlist_log(levels, 2)
    if damage == "more":
        lines.append("i(vvpwr) = -5.555556e-12")
    elif damage == "fewer":
        lines.pop()
    result = RunResult("net_lone", "0123456789abcdef", {}, [])
    figures = read_vectors(result, "\n".join(lines + ["ngspice-done"]), design, 2, levels, 1.8)
    assert [f.index for f in figures] == [0, 1]
    for figure in figures:
        found = f"vector {figure.index}: {figure.failures}"
        assert (message in figure.failures) if message else not figure.failures, found
    if not message:
        assert [f.power / PW for f in figures] == pytest.approx([10, 10], rel=1e-6)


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


def test_above_twenty_inputs_the_library_part_is_a_draw_within_its_hand_interval(kit, tmp_path):
    cells = bus_library(kit, tmp_path / "bus.lib")
    names = [f"a[{k}]" for k in range(21)]
    design = Design("wide", {name: 2 + k for k, name in enumerate(names)}, {},
                    [Instance(f"u{k}", "inv", {"A": 2 + k, "Y": 100 + k}) for k in range(21)])
    duties = {name: 0.05 * (k % 19) + 0.02 for k, name in enumerate(names)}
    part = library_part(design, cells, leakage_tables(cells, ["inv"]), duties)
    exact = sum(duty * 19.4 * PW + (1 - duty) * 45.8 * PW for duty in duties.values())
    assert (part.enumerated, part.vectors) == (False, 2 ** 20)
    assert abs(part.value - exact) < part.interval

    # independent inverters, each 45.8 - 19.4 pW apart between its two states
    z_975 = 1.959964
    spread = math.sqrt(sum((45.8 - 19.4) ** 2 * duty * (1 - duty) for duty in duties.values()))
    assert part.interval / PW == pytest.approx(z_975 * spread / math.sqrt(2 ** 20), rel=0.01)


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

BUS_REASON = "report_power +15.84% from ngspice (500.876 against 432.393 pW): the bus mostly holds Z high"


def case_row(decided, passed, listed, reason=BUS_REASON, error=0.1584):
    return Row("bus.v", "ebufn_bus", "std_025C_1v80", 3, 3, 1.2e-10, 1e-10, 0.0, 1.2e-10, 0.0, 8, True, 1.0,
               0.0, 8, True, 26, -error, 0.0, error, decided=decided, passed=passed, listed=listed,
               listed_reason=reason if listed else None)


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


@pytest.mark.parametrize("error, status", [(0.1683, 0), (0.1685, 1), (0.1485, 0), (0.1483, 1), (-0.1694, 1)])
def test_a_listed_miss_fails_once_its_error_moves_a_point_from_its_row(error, status):
    lines = []
    args = Namespace(listed="signoff/pending", duty="tests/cases/ebufn_bus_090.txt")
    row = case_row(True, False, "ill:check:ebufn_bus/std_025C_1v80/ebufn_bus_090", error=error)
    assert outcome(row, args, lines.append) == status
    assert lines[-1].startswith("FAILED" if status else "LISTED MISS")
    if status:
        assert "records +15.84%, and the error has moved" in lines[-1]


@pytest.mark.parametrize("reason", ["a disabled ebufn_2 is written at the mean of its two Z levels",
                                    "report_power +15.84% from ngspice, report_power +15.90% at 0.9"])
def test_a_listed_miss_whose_row_does_not_record_its_error_once_fails(reason):
    lines = []
    args = Namespace(listed="signoff/pending", duty="tests/cases/ebufn_bus_090.txt")
    row = case_row(True, False, "ill:check:ebufn_bus/std_025C_1v80/ebufn_bus_090", reason=reason)
    assert outcome(row, args, lines.append) == 1
    assert "does not record the error once" in lines[-1]


def test_the_listed_row_is_found_by_design_library_and_duty_file(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("ill:check:ebufn_bus/std_025C_1v80/ebufn_bus_090  a listed miss\n"
                       "ill:check:ebufn_bus/std_025C_1v80/ebufn_bus_050x  another\n")
    args = Namespace(listed=str(pending), duty="tests/cases/ebufn_bus_090.txt")
    assert listed_row(args, "ebufn_bus", "std_025C_1v80") == ("ill:check:ebufn_bus/std_025C_1v80/ebufn_bus_090",
                                                              "a listed miss")
    assert listed_row(Namespace(listed=str(pending), duty="ebufn_bus_050.txt"), "ebufn_bus", "std_025C_1v80") is None
    assert listed_row(Namespace(listed=None, duty="ebufn_bus_090.txt"), "ebufn_bus", "std_025C_1v80") is None
    with pytest.raises(CheckError, match="is missing"):
        listed_row(Namespace(listed=str(tmp_path / "none"), duty="x.txt"), "ebufn_bus", "std_025C_1v80")


# TIED PINS

def test_a_pin_tied_to_a_constant_gets_its_level_and_no_activity(std_folder, tmp_path):
    # OpenSTA gives a pin on a constant duty 0.5 unless told otherwise (design review R30), which reads this
    # case's report_power about a third low on std 25 C 1.80 V
    folder, _ = std_folder
    library = folder / "std_025C_1v80.lib"
    args = arguments(library, CASES / "tied.v", CASES / "tied_duty.txt", tmp_path / "check", listed=None)
    args.json = str(tmp_path / "row.json")
    assert Check(args).run(log=lambda line: None) == 0
    row = json.loads((tmp_path / "row.json").read_text())
    work = tmp_path / "check" / "tied_std_025C_1v80"
    assert (work / "tied.txt").read_text() == "u0/C 1\nu1/A2 1\n"

    # the same netlist without the tied pins' levels
    bare = report_power(library, work / "tied_mapped.v", "tied", {"a": 0.9, "b": 0.8}, tmp_path / "bare")
    print(f"tied: report_power {row['report_power_w'] / PW:.3f} pW with the tied levels, {bare.total / PW:.3f} pW "
          f"without, reference {row['reference_w'] / PW:.3f} pW")
    assert abs(row["error"]) < 0.01
    assert abs(bare.total - row["reference_w"]) > 0.10 * row["reference_w"]
