import subprocess
import sys

import pytest

from idle_leakage_lib.kit import KitError, pg_pins, read_kit_cells
from idle_leakage_lib.library import LibraryError, read_library

# made-up test inputs, not characterised figures
LIBRARY = """library (probe) {
  leakage_power_unit : "1nW";
  cell ("inv") {
    cell_leakage_power : 0.25;
    leakage_power () {
      when : "!A";
      value : 0.2;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A";
      value : 0.3;
      related_pg_pin : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
    }
  }
  cell ("ebufn") {
    cell_leakage_power : 0.5;
    leakage_power () {
      value : 0.5;
    }
    pin ("A") {
      direction : "input";
    }
    pin ("TE_B") {
      direction : "input";
    }
    pin ("Z") {
      direction : "output";
      function : "(A)";
      three_state : "(TE_B)";
    }
  }
  cell ("dff") {
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin ("CLK") {
      direction : input;
    }
    pin ("D") {
      direction : input;
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
    }
  }
}
"""

# inv's closing brace left out
UNCLOSED = ('      function : "!A";\n    }\n  }\n', '      function : "!A";\n    }\n')


def library_file(tmp_path, text=LIBRARY):
    path = tmp_path / "probe.lib"
    path.write_text(text)
    return path


# CELLS

def test_pins_functions_and_three_state_are_read(tmp_path):
    cells = read_library(library_file(tmp_path))
    assert list(cells) == ["inv", "ebufn", "dff"]
    inverter, ebufn, flop = cells["inv"], cells["ebufn"], cells["dff"]
    assert inverter.pins == {"A": "input", "Y": "output"}
    assert (inverter.inputs, inverter.outputs) == (["A"], ["Y"])
    assert inverter.functions == {"Y": "!A"} and inverter.three_states == {"Y": None}
    assert ebufn.inputs == ["A", "TE_B"]
    assert ebufn.functions == {"Z": "(A)"} and ebufn.three_states == {"Z": "(TE_B)"}
    assert inverter.pg_pins == {"VGND": {"pg_type": "primary_ground", "voltage_name": "VGND"},
                                "VPWR": {"pg_type": "primary_power", "voltage_name": "VPWR"}}
    assert not inverter.sequential and not ebufn.sequential and flop.sequential


def test_leakage_groups_keep_their_when_and_pin(tmp_path):
    cells = read_library(library_file(tmp_path))
    assert [(g.when, g.related_pg_pin) for g in cells["inv"].leakage] == [("!A", "VPWR"), ("A", "VPWR")]
    assert [(g.when, g.related_pg_pin) for g in cells["ebufn"].leakage] == [(None, None)]
    assert cells["dff"].leakage == [] and cells["dff"].cell_leakage is None


# value 0.2 and 0.3, cell_leakage_power 0.25: in 1nW that is 2e-10, 3e-10 and 2.5e-10 W, in 1pW 2e-13, 3e-13, 2.5e-13 W
@pytest.mark.parametrize("unit, watts", [("1nW", (2e-10, 3e-10, 2.5e-10)), ("1pW", (2e-13, 3e-13, 2.5e-13))])
def test_leakage_is_converted_to_watts_through_the_unit(tmp_path, unit, watts):
    text = LIBRARY.replace('leakage_power_unit : "1nW"', f'leakage_power_unit : "{unit}"')
    inverter = read_library(library_file(tmp_path, text))["inv"]
    assert [g.value for g in inverter.leakage] == [pytest.approx(watts[0], rel=1e-12),
                                                   pytest.approx(watts[1], rel=1e-12)]
    assert inverter.cell_leakage == pytest.approx(watts[2], rel=1e-12)


def test_a_library_without_leakage_needs_no_unit(tmp_path):
    text = LIBRARY.replace('  leakage_power_unit : "1nW";\n', "")
    start = text.index('  cell ("inv")')
    cells = read_library(library_file(tmp_path, text[:start] + text[text.index('  cell ("dff")'):]))
    assert list(cells) == ["dff"]


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("damage, message", [
    (lambda text: None, "probe.lib is missing"),
    (lambda text: text[: len(text) // 2], "cannot read library .*probe.lib, which liberty-parser cannot parse"),
    (lambda text: "", "cannot parse"),
    (lambda text: text.replace("library (probe)", "cell (probe)"), "holds a cell group, not a Liberty library"),
    (lambda text: text.replace('  leakage_power_unit : "1nW";\n', ""), "inv gives leakage, but the library has no "
                                                                        "leakage_power_unit"),
    (lambda text: text.replace('"1nW"', '"1nJ"'), "leakage_power_unit: unit '1nJ' is not in W"),
    (lambda text: text.replace("value : 0.3;", "value : fast;"), "inv leakage_power gives value as 'fast', "
                                                                 "not a number"),
    (lambda text: text.replace("value : 0.3;", "value : nan;"), "inv leakage_power gives value as nan"),
    (lambda text: text.replace("cell_leakage_power : 0.5;", "cell_leakage_power : 1e999;"),
     "ebufn gives cell_leakage_power as inf"),
    (lambda text: text.replace("      value : 0.5;\n", ""), "ebufn has a leakage_power group without value"),
    (lambda text: text.replace('cell ("ebufn")', 'cell ("inv")'), "gives cell inv twice"),
    (lambda text: text.replace(UNCLOSED[0], UNCLOSED[1]), "probe.lib, which liberty-parser cannot parse"),
    (lambda text: text.replace(UNCLOSED[0], UNCLOSED[1]) + "}\n", "cell inv holds another cell group"),
])
def test_a_missing_or_garbled_library_fails_and_names_what(tmp_path, damage, message):
    path = library_file(tmp_path)
    text = damage(LIBRARY)
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(LibraryError, match=message):
        read_library(path)


# NAMED CELLS

def test_named_cells_read_as_the_whole_file_does(tmp_path):
    path = library_file(tmp_path)
    whole = read_library(path)
    named = read_library(path, ["ebufn", "inv"])
    assert list(named) == ["ebufn", "inv"]
    assert named["ebufn"] == whole["ebufn"] and named["inv"] == whole["inv"]


@pytest.mark.parametrize("damage, message", [
    (lambda text: text, "cell absent is not in probe.lib"),
    (lambda text: text[: text.index('pin ("Y")')], "cell inv is not closed"),
    (lambda text: text.replace(UNCLOSED[0], UNCLOSED[1]), "cell inv holds another cell group"),
    (lambda text: text.replace('pin ("Y") {', 'pin ("Y") {{'), "cannot read cell inv of .*probe.lib"),
    (lambda text: text.replace('  leakage_power_unit : "1nW";\n', ""), "no leakage_power_unit"),
    (lambda text: text.replace("value : 0.3;", "value : fast;"), "not a number"),
])
def test_a_named_cell_that_is_absent_or_garbled_fails(tmp_path, damage, message):
    path = library_file(tmp_path, damage(LIBRARY))
    wanted = ["absent"] if "absent" in message else ["inv"]
    with pytest.raises(LibraryError, match=message):
        read_library(path, wanted)


# KIT LIBERTY

def test_kit_cells_are_read_in_watts_with_their_pg_pins(kit):
    name = "sky130_fd_sc_hd__inv_1"
    inverter = read_kit_cells(kit.liberty_path("tt_025C_1v80"), [name])[name]
    # the kit gives when "A" the value 0.0104575 and "!A" 0.0001958 in its 1nW unit
    leakage = {g.when: g.value for g in inverter.leakage}
    assert leakage == {"A": pytest.approx(10.4575e-12, rel=1e-9), "!A": pytest.approx(0.1958e-12, rel=1e-9)}
    pins = pg_pins(inverter)
    assert sorted(pins) == ["VGND", "VNB", "VPB", "VPWR"]
    assert pins["VPWR"]["pg_type"] == "primary_power" and pins["VPWR"]["related_bias_pin"] == "VPB"


def test_a_kit_cell_that_is_absent_or_lacks_pg_pins_fails(kit, tmp_path):
    with pytest.raises(KitError, match="cell sky130_fd_sc_hd__absent is not in"):
        read_kit_cells(kit.liberty_path("tt_025C_1v80"), ["sky130_fd_sc_hd__absent"])
    with pytest.raises(KitError, match="missing"):
        read_kit_cells(tmp_path / "absent.lib", ["inv"])
    with pytest.raises(KitError, match="cell ebufn has no pg_pin"):
        pg_pins(read_kit_cells(library_file(tmp_path), ["ebufn"])["ebufn"])


@pytest.mark.parametrize("comment, refused", [('"timing-only reference library: it holds no leakage"', True),
                                              ('"a library of made-up cells"', False)])
def test_a_timing_only_reference_library_is_refused(tmp_path, comment, refused):
    path = tmp_path / "probe.lib"
    path.write_text(LIBRARY.replace('  leakage_power_unit : "1nW";\n',
                                    f'  comment : {comment};\n  leakage_power_unit : "1nW";\n'))
    if refused:
        with pytest.raises(LibraryError, match="probe.lib is a timing-only reference library: it holds no leakage"):
            read_library(path)
    else:
        assert sorted(read_library(path)) == ["dff", "ebufn", "inv"]


def test_the_reader_stands_alone():
    # the kit's files, the writer and every command read Liberty through it, so it takes nothing from them
    program = ("import sys, idle_leakage_lib.library; "
               "print(sorted(m for m in sys.modules if m.startswith('idle_leakage_lib')))")
    loaded = subprocess.run([sys.executable, "-c", program], capture_output=True, text=True, check=True).stdout
    assert loaded.strip() == "['idle_leakage_lib', 'idle_leakage_lib.library']"
