import pytest
from liberty.parser import parse_liberty

from idle_leakage_lib.leakage import Corner
from idle_leakage_lib.liberty import CellView, LibertyError, check_mappable, write_library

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


@pytest.mark.parametrize("drop, missing", [("inv", "an inverter"), ("buf", "a buffer"), ("nand2", "three")])
def test_each_missing_class_is_named(drop, missing):
    with pytest.raises(LibertyError, match=missing):
        check_mappable([c for c in mappable() if c.name != drop])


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


def test_a_refused_library_leaves_no_earlier_one_behind(kit, tmp_path):
    written(kit, tmp_path, mappable())
    assert (tmp_path / "probe.lib").is_file()
    cells = mappable()
    cells[0].leakage["A"] = -1e-12
    with pytest.raises(LibertyError):
        written(kit, tmp_path, cells)
    assert not (tmp_path / "probe.lib").exists()
    assert list(tmp_path.iterdir()) == []
