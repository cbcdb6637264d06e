import pytest
import yaml
from liberty.parser import parse_liberty

from idle_leakage_lib.cells import retarget
from idle_leakage_lib.config import default_cell_file

from idle_leakage_lib.leakage import Corner
from idle_leakage_lib.liberty import (CellView, LibertyError, TimingView, check_mappable, write_library,
                                      write_reference_library)

PG = {"VGND": {"pg_type": "primary_ground", "voltage_name": "VGND"},
      "VNB": {"pg_type": "pwell", "voltage_name": "VNB"},
      "VPB": {"pg_type": "nwell", "voltage_name": "VPB"},
      "VPWR": {"pg_type": "primary_power", "voltage_name": "VPWR"}}


def view(name, inputs, function, leakage, three_state=None, output="Y"):
    return CellView(name, name, inputs, [output], {output: function}, {output: three_state}, 3.75, PG,
                    leakage, {p: (2e-15, 2e-15) for p in inputs})


def mappable():
    return [view("inv", ["A"], "!A", {"!A": 1e-12, "A": 3e-12}),
            view("buf", ["A"], "A", {"!A": 2e-12, "A": 2e-12}),
            view("nand2", ["A", "B"], "!(A&B)", {"!A&!B": 1e-12, "!A&B": 1e-12, "A&!B": 1e-12, "A&B": 5e-12})]


def written(kit, tmp_path, cells):
    path = tmp_path / "probe.lib"
    write_library(path, "probe", kit.header("tt_025C_1v80"), Corner(25, 1.8), cells, ["test library"])
    return parse_liberty(path.read_text())


def leakage_of(library, cell_name):
    cell = next(c for c in library.get_groups("cell") if str(c.args[0]).strip('"') == cell_name)
    return {str(g["when"]).strip('"'): float(g["value"]) for g in cell.get_groups("leakage_power")}, cell


def test_one_picowatt_reads_back_in_the_kit_unit(kit, tmp_path):
    library = written(kit, tmp_path, mappable())
    assert str(library["leakage_power_unit"]).strip('"') == "1nW"
    states, cell = leakage_of(library, "inv")
    assert states["!A"] == pytest.approx(0.001, rel=1e-7)
    assert states["A"] == pytest.approx(0.003, rel=1e-7)
    assert float(cell["cell_leakage_power"]) == pytest.approx(0.002, rel=1e-7)


def test_states_and_corner_are_written(kit, tmp_path):
    library = written(kit, tmp_path, mappable())
    states, cell = leakage_of(library, "nand2")
    assert sorted(states) == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert all(str(g["related_pg_pin"]).strip('"') == "VPWR" for g in cell.get_groups("leakage_power"))
    assert float(library["nom_voltage"]) == 1.8
    assert float(library["nom_temperature"]) == 25
    pin = next(p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == "A")
    assert float(pin["capacitance"]) == pytest.approx(0.002)


def test_library_of_nand3_and_ebufn_alone_is_refused(kit, tmp_path):
    cells = [view("nand3", ["A", "B", "C"], "!(A&B&C)", {"A&B&C": 1e-12}),
             view("ebufn", ["A", "TE_B"], "A", {"A&TE_B": 1e-12}, three_state="TE_B", output="Z")]
    with pytest.raises(LibertyError, match="inverter"):
        write_library(tmp_path / "refused.lib", "refused", kit.header("tt_025C_1v80"), Corner(25, 1.8), cells, [])
    assert not (tmp_path / "refused.lib").exists()


@pytest.mark.parametrize("drop, missing", [("inv", "an inverter"), ("buf", "a buffer"), ("nand2", "two-input"),
                                           ("nand2", "three")])
def test_each_missing_class_is_named(drop, missing):
    with pytest.raises(LibertyError, match=missing):
        check_mappable([c for c in mappable() if c.name != drop])


def three_input(name, function):
    return view(name, ["A", "B", "C"], function, {"A&B&C": 1e-12})


@pytest.mark.parametrize("extra", [None, ("xor2", "(A&!B) | (!A&B)")])
def test_inverter_buffer_and_nand3_alone_are_refused(extra):
    cells = mappable()[:2] + [three_input("nand3", "!(A&B&C)")]
    if extra:
        cells.append(view(extra[0], ["A", "B"], extra[1], {"A&B": 1e-12}))
    with pytest.raises(LibertyError, match="two-input AND, NAND, OR or NOR"):
        check_mappable(cells)


@pytest.mark.parametrize("function", ["!(A|B)", "A&!B", "A B", "A+B"])
def test_any_two_input_gate_of_the_and_kind_will_do(function):
    check_mappable(mappable()[:2] + [three_input("nand3", "!(A&B&C)"), view("gate", ["A", "B"], function, {})])


def test_classes_are_told_by_truth_table_not_by_text():
    cells = [view("inv", ["A"], "(!A)", {}), view("buf", ["A"], "(A)", {}), view("nand2", ["A", "B"], "!A | !B", {})]
    check_mappable(cells)
    alike = [cells[0], view("inv2", ["A"], "A'", {}), cells[2], view("nand2b", ["A", "B"], "!(A&B)", {})]
    with pytest.raises(LibertyError, match=r"a buffer, three combinational cell classes \(it has 2\)"):
        check_mappable(alike)


def test_a_function_that_does_not_parse_is_refused():
    with pytest.raises(LibertyError, match="function not understood"):
        check_mappable(mappable() + [view("bad", ["A", "B"], "A & (B", {})])


def test_non_positive_state_is_refused(kit, tmp_path):
    cells = mappable()
    cells[0].leakage["A"] = 0.0
    with pytest.raises(LibertyError, match="non-positive"):
        written(kit, tmp_path, cells)


@pytest.mark.parametrize("rise, fall", [(-2e-15, 2e-15), (2e-15, -2e-15), (0.0, 2e-15), (float("nan"), 2e-15),
                                        (2e-15, float("inf"))])
def test_a_capacitance_that_is_not_positive_and_finite_is_refused(kit, tmp_path, rise, fall):
    cells = mappable()
    cells[2].capacitance["B"] = (rise, fall)
    with pytest.raises(LibertyError, match="nand2 pin B"):
        written(kit, tmp_path, cells)
    assert not (tmp_path / "probe.lib").exists()


def test_an_input_without_capacitance_is_refused(kit, tmp_path):
    cells = mappable()
    del cells[2].capacitance["B"]
    with pytest.raises(LibertyError, match="nand2 input B has no capacitance"):
        written(kit, tmp_path, cells)
    assert not (tmp_path / "probe.lib").exists()


def test_a_refused_library_leaves_no_earlier_one_behind(kit, tmp_path):
    written(kit, tmp_path, mappable())
    assert (tmp_path / "probe.lib").is_file()
    cells = mappable()
    cells[0].leakage["A"] = -1e-12
    with pytest.raises(LibertyError):
        written(kit, tmp_path, cells)
    assert not (tmp_path / "probe.lib").exists()
    assert list(tmp_path.iterdir()) == []


# THREE-STATE OUTPUT CAPACITANCE

def with_ebufn(rise=3e-15, fall=2e-15):
    ebufn = view("ebufn", ["A", "TE_B"], "A", {"!A&!TE_B": 1e-12, "!A&TE_B": 1e-12, "A&!TE_B": 2e-12,
                                               "A&TE_B": 1e-12}, three_state="TE_B", output="Z")
    ebufn.capacitance["Z"] = (rise, fall)
    return mappable() + [ebufn]


def pin_of(library, cell_name, pin_name):
    _, cell = leakage_of(library, cell_name)
    return next(p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == pin_name)


def test_three_state_output_capacitance_is_written_and_a_plain_output_is_not(kit, tmp_path):
    cells = with_ebufn()
    cells[0].capacitance["Y"] = (2e-15, 2e-15)
    library = written(kit, tmp_path, cells)

    output = pin_of(library, "ebufn", "Z")
    assert str(output["direction"]) == "output"
    assert str(output["three_state"]).strip('"') == "TE_B"
    assert float(output["capacitance"]) == pytest.approx(0.0025, rel=1e-7)
    assert float(output["rise_capacitance"]) == pytest.approx(0.003, rel=1e-7)
    assert float(output["fall_capacitance"]) == pytest.approx(0.002, rel=1e-7)

    plain = pin_of(library, "inv", "Y")
    assert str(plain["direction"]) == "output"
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert plain.get_attributes(key) == []


@pytest.mark.parametrize("rise, fall", [(0.0, 2e-15), (2e-15, -1e-21), (float("nan"), 2e-15),
                                        (2e-15, float("inf"))])
def test_a_three_state_output_capacitance_that_is_not_positive_and_finite_is_refused(kit, tmp_path, rise, fall):
    with pytest.raises(LibertyError, match="ebufn pin Z"):
        written(kit, tmp_path, with_ebufn(rise, fall))
    assert not (tmp_path / "probe.lib").exists()


def test_a_three_state_output_without_capacitance_is_refused(kit, tmp_path):
    cells = with_ebufn()
    del cells[-1].capacitance["Z"]
    with pytest.raises(LibertyError, match="three-state output Z has no capacitance"):
        written(kit, tmp_path, cells)


# R16: g5v0's cell set, from the cell file and the kit's netlists, maps only with its two-input gate

def g5v0_views(kit, flavours, cdl, bases):
    views = []
    for base in bases:
        cell = retarget(kit, cdl[kit.cell_name(base)], flavours["g5v0"])
        functions = {o: cell.function(o) for o in cell.outputs}
        views.append(CellView(cell.name, base, cell.inputs, cell.outputs, functions,
                              {o: cell.three_state(o) for o in cell.outputs}, 1.0, PG, {}, {}))
    return views


def test_g5v0_cell_set_without_its_two_input_gate_is_refused(kit, flavours, cdl, tmp_path):
    bases = yaml.safe_load(default_cell_file().read_text())["flavours"]["g5v0"]["cells"]
    assert "nor2_4" in bases
    check_mappable(g5v0_views(kit, flavours, cdl, bases))
    path = tmp_path / "g5v0_025C_5v00.lib"
    path.write_text("an earlier library\n")
    with pytest.raises(LibertyError, match="two-input AND, NAND, OR or NOR gate.*it is not written"):
        write_library(path, "g5v0_025C_5v00", kit.header("tt_025C_1v80"), Corner(25, 5.0),
                      g5v0_views(kit, flavours, cdl, [b for b in bases if b != "nor2_4"]), ["test library"])
    assert not path.exists()


def timed(cell):
    """cell with one made-up 2 by 2 table of each kind from A to its output."""
    tables = {kind: [[10e-12, 12e-12], [14e-12, 17e-12]] for kind in ("cell_rise", "rise_transition", "cell_fall",
                                                                     "fall_transition")}
    cell.timing = [TimingView("A", cell.outputs[0], "negative_unate", None, [5e-12, 50e-12], [1e-15, 4e-15], tables)]
    return cell


def test_a_reference_library_holds_timing_and_no_leakage(kit, tmp_path):
    """nand2 alone: a reference library is never mapped onto, so it needs no inverter or buffer."""
    path = tmp_path / "reference.lib"
    cell = timed(view("nand2", ["A", "B"], "!(A&B)", {"!A&!B": 1e-12, "!A&B": 1e-12, "A&!B": 1e-12, "A&B": 5e-12}))
    write_reference_library(path, "reference", kit.header("tt_025C_1v80"), Corner(25, 1.8), [cell], ["test library"])
    library = parse_liberty(path.read_text())
    (group,) = library.get_groups("cell")
    assert group.get_groups("leakage_power") == [] and group.get("cell_leakage_power") is None
    assert str(library["comment"]).strip('"') == "timing-only reference library: it holds no leakage"
    (pin,) = [p for p in group.get_groups("pin") if str(p.args[0]).strip('"') == "Y"]
    (timing,) = pin.get_groups("timing")
    assert timing.get_groups("cell_rise")


def test_an_untimed_cell_is_refused_in_a_reference_library(kit, tmp_path):
    cells = [timed(view("inv", ["A"], "!A", {"!A": 1e-12, "A": 3e-12})),
             view("buf", ["A"], "A", {"!A": 2e-12, "A": 2e-12})]
    with pytest.raises(LibertyError, match="buf has no timing"):
        write_reference_library(tmp_path / "reference.lib", "reference", kit.header("tt_025C_1v80"), Corner(25, 1.8),
                                cells, [])
    assert not (tmp_path / "reference.lib").exists()
