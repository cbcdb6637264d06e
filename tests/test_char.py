import argparse
import csv
import json
import random
import re
import shutil
import subprocess

import pytest
from conftest import CELLS
from liberty.parser import parse_liberty

from idle_leakage_lib import char as char_module
from idle_leakage_lib.compare import KIT_MEDIAN_BOUND, KitGate, StateError, kit_leakage, median
from idle_leakage_lib.config import ConfigError, corners_for, listed_corners
from idle_leakage_lib.cli import main
from idle_leakage_lib.leakage import Corner
from idle_leakage_lib.kit import Kit
from idle_leakage_lib.library import LibraryError, read_library
from idle_leakage_lib.liberty import CellView

KIT_CORNERS = ["tt_025C_1v80", "tt_100C_1v80"]


def char(tmp_path, cells="inv_1, buf_1, nand3_1, nor2_4", extra=(), vdd="1.62"):
    """hvt at 25 C; at 1.62 V the kit ships no Liberty, so the kit median leaves every cell in."""
    config = tmp_path / "cells.yaml"
    config.write_text(CELLS.format(cells=cells))
    return main(["char", "--cells", str(config), "--temps", "25", "--vdd", vdd, "--out", str(tmp_path / "lib"),
                 "-j", "2", *extra])


def runs_named(path):
    with path.open() as handle:
        return {row["run"] for row in csv.DictReader(handle)}


def test_every_run_in_the_table_keeps_its_deck_and_log_after_a_cached_rerun(tmp_path):
    assert char(tmp_path) == 0
    first = runs_named(tmp_path / "lib" / "leakage.csv")
    assert char(tmp_path) == 0
    assert runs_named(tmp_path / "lib" / "leakage.csv") == first
    for run in first:
        name = run.split("@")[0]
        folder = tmp_path / "runs" / run
        assert (folder / f"{name}.sp").is_file() and "ngspice-done" in (folder / f"{name}.log").read_text(), run


def test_every_cell_of_a_written_library_has_a_timing_group_from_each_input_to_its_output(tmp_path):
    """OpenSTA propagates a duty only along timing arcs, so a cell without them gives its output a duty of 0.5."""
    assert char(tmp_path) == 0
    text = (tmp_path / "lib" / "hvt_025C_1v62.lib").read_text()
    assert "leakage, pin capacitance and NLDM timing from ngspice runs" in text
    arcs = {}
    for cell in parse_liberty(text).get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for group in pin.get_groups("timing"):
                assert group.get_groups("cell_rise") and group.get_groups("rise_transition")
                arcs.setdefault(str(cell.args[0]).strip('"'), set()).add(
                    (str(group["related_pin"]).strip('"'), str(pin.args[0]).strip('"')))
    assert arcs == {"sky130_fd_sc_hd__inv_1": {("A", "Y")}, "sky130_fd_sc_hd__buf_1": {("A", "X")},
                    "sky130_fd_sc_hd__nand3_1": {("A", "Y"), ("B", "Y"), ("C", "Y")},
                    "sky130_fd_sc_hd__nor2_4": {("A", "Y"), ("B", "Y")}}


def test_a_refused_library_removes_the_one_an_earlier_run_wrote(tmp_path):
    assert char(tmp_path) == 0
    assert (tmp_path / "lib" / "hvt_025C_1v62.lib").is_file()
    assert char(tmp_path, cells="inv_1, nand3_1") == 1
    assert not (tmp_path / "lib" / "hvt_025C_1v62.lib").exists()


def test_colliding_corner_names_are_refused():
    with pytest.raises(ConfigError, match="share the library name 025C_1v62"):
        corners_for({"supplies": [1.62, 1.95]}, [25.0], [1.62, 1.625])


def test_a_supply_its_name_can_not_hold_is_refused():
    with pytest.raises(ConfigError, match="named exactly"):
        corners_for({"supplies": [1.62, 1.95]}, [25.0], [1.625])


def test_default_grid_names_are_exact():
    corners = corners_for({"supplies": [1.62, 1.80, 1.95]}, [-40.0, 25.0, 100.0, 125.0], None)
    assert sorted(c.name for c in corners)[:3] == ["025C_1v62", "025C_1v80", "025C_1v95"]
    assert len({c.name for c in corners}) == 12


# CORNER LIST

FLAVOURS = {"hvt": {"supplies": [1.62, 1.80, 1.95]}, "g5v0": {"supplies": [4.5, 5.0, 5.5]}}


def test_listed_corners_are_grouped_by_flavour():
    chosen = listed_corners(FLAVOURS, ["hvt:25:1.8", "g5v0:25:5.0", "hvt:-40:1.62"])
    assert chosen == {"hvt": [Corner(25, 1.8), Corner(-40, 1.62)], "g5v0": [Corner(25, 5.0)]}


@pytest.mark.parametrize("item, message", [
    ("hvt:25", "FLAVOUR:TEMP:VDD"), ("hvt:warm:1.8", "FLAVOUR:TEMP:VDD"), (":25:1.8", "FLAVOUR:TEMP:VDD"),
    ("nokit:25:1.8", "no flavour nokit"), ("hvt:25:1.61", "outside"), ("hvt:25:1.96", "outside"),
    ("g5v0:25:1.8", "outside"),
])
def test_a_garbled_or_foreign_corner_is_refused(item, message):
    with pytest.raises(ConfigError, match=message):
        listed_corners(FLAVOURS, [item])


def test_a_corner_listed_twice_is_refused():
    with pytest.raises(ConfigError, match="twice"):
        listed_corners(FLAVOURS, ["hvt:25:1.8", "hvt:25:1.80"])


def test_corners_and_a_grid_together_are_refused(tmp_path, capsys):
    assert char(tmp_path, extra=["--corners", "hvt:25:1.62"]) == 1
    assert "either --corners or --temps" in capsys.readouterr().err


def test_a_flavour_whose_grid_holds_no_supply_of_vdd_is_named_and_left_out(tmp_path, kit):
    """The specification's --vdd 1.62,1.8,1.95 lies outside g5v0's grid of 4.5 to 5.5 V."""
    path = tmp_path / "cells.yaml"
    path.write_text(CELLS.format(cells="inv_1, buf_1") + "  g5v0:\n    cells: [inv_1, buf_1]\n    supplies: [4.5, 5.0, 5.5]\n")
    config = char_module.read_config(path)
    log = []
    args = argparse.Namespace(corners=None, temps=[-40.0, 25.0], vdd=[1.62, 1.8, 1.95], no_libraries=False)
    plan = char_module.plan_run(args, config, kit, log.append)
    assert {flavour for flavour, _, _ in plan.tasks} == {"hvt"}
    assert "flavour g5v0 not characterised: no supply of --vdd lies inside its grid, 4.5 to 5.5 V" in log
    args.vdd = [3.3]
    with pytest.raises(ConfigError, match="no flavour has a supply inside the requested --vdd"):
        char_module.plan_run(args, config, kit, log.append)


# PLAYBACK

def test_playback_writes_its_table_and_passes_a_clean_library(tmp_path):
    assert char(tmp_path, extra=["--playback"]) == 0
    with (tmp_path / "lib" / "playback.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 2 + 2 + 8 + 4
    assert all(row["passes"] == "1" for row in rows)
    with (tmp_path / "lib" / "leakage.csv").open() as handle:
        written = {(row["cell"], row["state"]): row["written_w"] for row in csv.DictReader(handle)}
    assert all(value for value in written.values())


def test_a_cell_that_misses_playback_is_left_out_and_named(tmp_path, monkeypatch, capsys):
    measured = char_module.written_states

    def one_state_off(figures):
        values = measured(figures)
        if figures[0].cell.endswith("nand3_1"):
            values["A&B&C"] *= 1.5
        return values

    monkeypatch.setattr(char_module, "written_states", one_state_off)
    assert char(tmp_path, extra=["--playback"]) == 1
    out = capsys.readouterr().out
    assert "PLAYBACK MISSED hvt 025C_1v62 sky130_fd_sc_hd__nand3_1: A&B&C: written" in out
    assert "(+50.00%" in out
    library = (tmp_path / "lib" / "hvt_025C_1v62.lib").read_text()
    assert "nand3_1" not in library and "sky130_fd_sc_hd__nor2_4" in library
    with (tmp_path / "lib" / "leakage.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    assert all(row["written_w"] == "" for row in rows if row["cell"].endswith("nand3_1"))
    assert all(row["written_w"] for row in rows if row["cell"].endswith("nor2_4"))


# KIT MEDIAN

def test_a_library_that_loses_its_only_inverter_to_the_kit_median_is_not_written_and_is_listed(tmp_path, capsys):
    assert char(tmp_path, cells="inv_1, buf_1, nor2_4, a21oi_1", vdd="1.8") == 0
    out = capsys.readouterr().out
    assert "sky130_fd_sc_hd__inv_1: median per-state error" in out
    assert "listed as ill:kit-median:hvt/tt_025C_1v80" in out
    assert not (tmp_path / "lib" / "hvt_025C_1v80.lib").exists()
    report = json.loads((tmp_path / "lib" / "report.json").read_text())
    (gate,) = report["kit_median"]
    assert gate["cells"]["sky130_fd_sc_hd__a21oi_1"] < 0.25 < gate["cells"]["sky130_fd_sc_hd__inv_1"]
    assert gate["left_out"] == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nor2_4"]
    assert not gate["written"]
    ((row, reason),) = [(r["row"], r["reason"]) for r in report["listed"]]
    assert row == "ill:kit-median:hvt/tt_025C_1v80"
    assert reason.startswith("left out of the product library by the kit median (bound 25%): inv_1 ")
    assert reason.endswith("not written, as a21oi_1 ({:.1%}) alone can't be mapped".format(
        gate["cells"]["sky130_fd_sc_hd__a21oi_1"]))
    # every cell is timed at the kit's corner, into its timing-only reference library
    (entry,) = report["reference"]
    assert entry["written"] and entry["cells"] == [f"sky130_fd_sc_hd__{base}"
                                                   for base in ("inv_1", "buf_1", "nor2_4", "a21oi_1")]
    assert (tmp_path / "reference" / "hvt_025C_1v80.lib").is_file()
    assert report["failed"] == []


def test_the_kit_median_judges_only_the_flavour_with_the_kit_devices(tmp_path):
    config = tmp_path / "cells.yaml"
    config.write_text(CELLS.format(cells="inv_1, buf_1, nor2_4").replace("hvt:", "lvt:"))
    assert main(["char", "--cells", str(config), "--corners", "lvt:25:1.8", "--out", str(tmp_path / "lib"),
                 "-j", "2"]) == 0
    report = json.loads((tmp_path / "lib" / "report.json").read_text())
    assert report["kit_median"] == [] and report["written"] == ["lvt_025C_1v80"]
    assert report["flavours"]["lvt"]["kit_devices"] is False


def test_a_writer_refusal_at_a_kit_corner_fails_and_is_not_listed(tmp_path, monkeypatch, capsys):
    gate, measured = char_module.kit_gate, char_module.written_states

    def leave_out_xor2_1(cells, kit_cells, bound=KIT_MEDIAN_BOUND):
        """The gate made to keep every cell but xor2_1, each kept cell as if it equalled the kit."""
        found = gate(cells, kit_cells, bound)
        names = [name for name, _, _ in cells]
        left_out = [n for n in names if n.endswith("xor2_1")]
        errors = {n: found.errors[n] if n in left_out else [StateError(n, e.when, e.kit_when, e.kit, e.kit)
                                                            for e in found.errors[n]] for n in names}
        medians = {n: median([e.error for e in errors[n]]) for n in names}
        return KitGate(medians, errors, left_out, [n for n in names if n not in left_out])

    def negative_on_nor2_4(figures):
        values = measured(figures)
        if figures[0].cell.endswith("nor2_4"):
            values["A&B"] = -values["A&B"]
        return values

    monkeypatch.setattr(char_module, "kit_gate", leave_out_xor2_1)
    monkeypatch.setattr(char_module, "written_states", negative_on_nor2_4)
    assert char(tmp_path, cells="inv_1, buf_1, nor2_4, xor2_1", vdd="1.8") == 1
    out = capsys.readouterr().out
    assert "sky130_fd_sc_hd__xor2_1: median per-state error" in out
    assert "not written: hvt_025C_1v80: sky130_fd_sc_hd__nor2_4 has a missing or non-positive leakage state" in out
    report = json.loads((tmp_path / "lib" / "report.json").read_text())
    ((row, reason),) = [(r["row"], r["reason"]) for r in report["listed"]]
    assert row == "ill:kit-median:hvt/tt_025C_1v80"
    assert "xor2_1" in reason and "not written" not in reason
    (failure,) = report["failed"]
    assert (failure["corner"], failure["cell"]) == ("025C_1v80", "library")
    assert not (tmp_path / "lib" / "hvt_025C_1v80.lib").exists()


def errors_of_cell(name, values):
    return [StateError(name, f"s{k}", f"s{k}", 1.0 + value, 1.0) for k, value in enumerate(values)]


def test_the_median_over_the_kept_cells_can_not_pass_the_bound():
    """Half or more of each kept cell's states lie within the bound, and where exactly half do, the two
    middle states of a cell average within it; so the middle of their union does too. The even split is the
    closest case, and random draws of kept cells never pass it."""
    closest = {"a": errors_of_cell("a", [0.0, 0.5]), "b": errors_of_cell("b", [0.24, 0.26])}
    assert KitGate({}, closest, [], ["a", "b"]).library_median == pytest.approx(0.25)
    draw = random.Random(15)
    for _ in range(5000):
        cells = {}
        while len(cells) < draw.randint(1, 5):
            values = [draw.choice([draw.uniform(0, 0.25), draw.uniform(0.25, 2.0)])
                      for _ in range(draw.choice([2, 4, 8]))]
            if median(values) <= KIT_MEDIAN_BOUND:
                cells[f"c{len(cells)}"] = errors_of_cell(f"c{len(cells)}", values)
        assert KitGate({}, cells, [], list(cells)).library_median <= KIT_MEDIAN_BOUND + 1e-12


def kit_views(kit, bases, scale):
    """Cells whose leakage is the kit's own at 25 C 1.80 V times scale[base], with made-up functions for the
    classes that the mapping check reads."""
    functions = {"inv_1": "!A", "buf_1": "A", "nor2_4": "!(A|B)", "xor2_1": "(A&!B) | (!A&B)"}
    names = [kit.cell_name(b) for b in bases]
    found = kit_leakage(kit.liberty_path("tt_025C_1v80"), names)
    views = []
    for base, name in zip(bases, names):
        inputs, states = found[name]
        output = "X" if base in ("buf_1", "xor2_1") else "Y"
        views.append(CellView(name, base, inputs, [output], {output: functions[base]}, {output: None}, 1.0, {},
                              {when: value * scale.get(base, 1.0) for when, value in states.items()}, {}))
    return views


@pytest.mark.parametrize("off, unwritten", [("xor2_1", False), ("inv_1", True)])
def test_the_kit_gate_lists_a_corner_only_where_it_leaves_the_library_unmappable(kit, off, unwritten):
    corner = Corner(25, 1.8)
    libraries = {("hvt", corner): kit_views(kit, ["inv_1", "buf_1", "nor2_4", "xor2_1"], {off: 10.0})}
    log = char_module.Log()
    gates, left, references = char_module.gate_against_kit(libraries, kit, {"hvt": True}, KIT_CORNERS, log)
    assert gates[("hvt", corner)].left_out == [kit.cell_name(off)]
    assert [v.base for v in libraries[("hvt", corner)]] == [b for b in ["inv_1", "buf_1", "nor2_4", "xor2_1"]
                                                             if b != off]
    assert [v.base for v in references[("hvt", corner)]] == ["inv_1", "buf_1", "nor2_4", "xor2_1"]
    ((row, reason),) = log.listed
    assert row == "ill:kit-median:hvt/tt_025C_1v80"
    assert reason.startswith(f"left out of the product library by the kit median (bound 25%): {off} ")
    assert (("hvt", corner) in left) is unwritten
    assert ("not written" in reason) is unwritten
    assert log.failed == []


@pytest.mark.parametrize("order", [1, -1])
def test_a_cell_just_inside_the_kit_median_is_kept_and_one_just_past_is_left_out(kit, order):
    """Every state of nor2_4 and xor2_1 off the kit by 24.9% or 25.1%, the two swapped in the second order."""
    corner = Corner(25, 1.8)
    scale = dict(zip(["nor2_4", "xor2_1"], [1.249, 1.251][::order]))
    libraries = {("hvt", corner): kit_views(kit, ["inv_1", "buf_1", "nor2_4", "xor2_1"], scale)}
    log = char_module.Log()
    gates, left, references = char_module.gate_against_kit(libraries, kit, {"hvt": True}, KIT_CORNERS, log)
    inside, past = ("nor2_4", "xor2_1")[::order]
    gate = gates[("hvt", corner)]
    assert gate.medians[kit.cell_name(inside)] == pytest.approx(0.249, rel=1e-6)
    assert gate.medians[kit.cell_name(past)] == pytest.approx(0.251, rel=1e-6)
    assert [v.base for v in libraries[("hvt", corner)]] == [b for b in ["inv_1", "buf_1", "nor2_4", "xor2_1"]
                                                             if b != past]
    assert [v.base for v in references[("hvt", corner)]] == ["inv_1", "buf_1", "nor2_4", "xor2_1"]
    ((row, reason),) = log.listed
    assert reason.startswith(f"left out of the product library by the kit median (bound 25%): {past} 25.1%;")
    # nor2_4 is the only two-input gate of the AND kind here
    assert (("hvt", corner) in left) is (past == "nor2_4")


def test_a_corner_the_kit_does_not_name_is_not_judged(kit):
    corner = Corner(25, 1.8)
    libraries = {("hvt", corner): kit_views(kit, ["inv_1", "buf_1", "nor2_4"], {"inv_1": 10.0})}
    log = char_module.Log()
    gates, left, references = char_module.gate_against_kit(libraries, kit, {"hvt": True}, ["tt_100C_1v80"], log)
    assert gates == {} and references == {} and log.listed == []
    assert len(libraries[("hvt", corner)]) == 3


def sta_reads(folder, library):
    """OpenSTA's output on reading one library."""
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta (OpenSTA) is not on PATH", pytrace=False)
    (folder / "read.tcl").write_text(f"read_liberty {library}\nputs \"read done\"\n")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=120)
    assert result.returncode == 0, result.stdout
    return result.stdout


def test_a_kit_corner_where_every_cell_misses_still_writes_its_reference_library(tmp_path, capsys):
    """hvt at 100 C 1.80 V, where the kit median leaves every cell out; every cell timed on the test grid."""
    config = tmp_path / "cells.yaml"
    config.write_text(CELLS.format(cells="inv_1, buf_1, nor2_4"))
    assert main(["char", "--cells", str(config), "--corners", "hvt:100:1.8", "--out", str(tmp_path / "lib"),
                 "-j", "2"]) == 0
    out = capsys.readouterr().out
    assert not (tmp_path / "lib" / "hvt_100C_1v80.lib").exists()
    report = json.loads((tmp_path / "lib" / "report.json").read_text())
    (gate,) = report["kit_median"]
    ((row, reason),) = [(r["row"], r["reason"]) for r in report["listed"]]
    assert row == "ill:kit-median:hvt/tt_100C_1v80"
    assert reason.startswith("left out of the product library by the kit median (bound 25%): every cell, inv_1 ")
    assert reason.endswith(f"; {gate['median_all_cells']:.1%} over every state of the 3 cells; not written")
    assert report["written"] == [] and report["failed"] == []

    path = tmp_path / "reference" / "hvt_100C_1v80.lib"
    (entry,) = report["reference"]
    assert (entry["path"], entry["written"]) == (str(path), True)
    assert entry["cells"] == [f"sky130_fd_sc_hd__{base}" for base in ("inv_1", "buf_1", "nor2_4")]
    assert f"wrote the reference library {path} with 3 cells and no leakage" in out
    text = path.read_text()
    assert "cell_rise" in text and "capacitance" in text
    assert "leakage_power" not in text.replace("leakage_power_unit", "")
    assert "It holds no leakage. The kit median against sky130_fd_sc_hd__tt_100C_1v80.lib kept no cell" in text
    with pytest.raises(LibraryError, match="hvt_100C_1v80.lib is a timing-only reference library: it holds no "
                                           "leakage"):
        read_library(path)
    output = sta_reads(tmp_path, path)
    assert "read done" in output and not re.search(r"warning|error", output, re.I), output


@pytest.mark.parametrize("kit_file", ["missing", "garbled"])
def test_a_missing_or_garbled_kit_liberty_fails_char(tmp_path, monkeypatch, capsys, kit_file):
    original = Kit.liberty_path
    broken = tmp_path / "sky130_fd_sc_hd__tt_100C_1v80.lib"
    if kit_file == "garbled":
        broken.write_text("library (tt_100C_1v80) {\n  cell (sky130_fd_sc_hd__inv_1) {\n    area : ;\n")

    def liberty_path(self, corner):
        return broken if corner == "tt_100C_1v80" else original(self, corner)

    monkeypatch.setattr(Kit, "liberty_path", liberty_path)
    config = tmp_path / "cells.yaml"
    config.write_text(CELLS.format(cells="inv_1, buf_1, nor2_4"))
    assert main(["char", "--cells", str(config), "--corners", "hvt:100:1.8", "--out", str(tmp_path / "lib"),
                 "-j", "2"]) == 1
    error = capsys.readouterr().err
    assert str(broken.name) in error
    assert ("is missing, so the kit median can't judge hvt_100C_1v80" in error) is (kit_file == "missing")
    assert not (tmp_path / "lib" / "hvt_100C_1v80.lib").exists()


def test_a_cell_file_without_kit_corners_is_refused(tmp_path):
    config = tmp_path / "cells.yaml"
    config.write_text(CELLS.format(cells="inv_1").replace("kit_corners: [tt_025C_1v80, tt_100C_1v80]\n", ""))
    assert main(["char", "--cells", str(config), "--corners", "hvt:25:1.8", "--out", str(tmp_path / "lib")]) == 1


@pytest.mark.parametrize("extra, message", [
    (["--no-libraries", "--playback"], "--no-libraries measures leakage alone"),
    (["--corners", "hvt:25:1.8", "--refine", "nominal"], "--refine narrows the refinement of a grid")])
def test_options_that_do_not_go_together_are_refused(tmp_path, capsys, extra, message):
    config = tmp_path / "cells.yaml"
    config.write_text(CELLS.format(cells="inv_1"))
    assert main(["char", "--cells", str(config), "--out", str(tmp_path / "lib"), *extra]) == 1
    assert message in capsys.readouterr().err


def test_every_library_is_timed_so_char_takes_no_timing_option(tmp_path, capsys):
    config = tmp_path / "cells.yaml"
    config.write_text(CELLS.format(cells="inv_1"))
    with pytest.raises(SystemExit) as stop:
        main(["char", "--cells", str(config), "--corners", "hvt:25:1.8", "--timing", "hvt:25:1.8"])
    assert stop.value.code == 2
    assert "unrecognized arguments: --timing hvt:25:1.8" in capsys.readouterr().err


def test_refine_nominal_needs_a_nominal_supply(tmp_path, capsys):
    config = tmp_path / "cells.yaml"
    config.write_text(CELLS.format(cells="inv_1").replace("    nominal: 1.80\n", ""))
    assert main(["char", "--cells", str(config), "--temps", "25", "100", "--vdd", "1.62", "--refine", "nominal",
                 "--no-libraries", "--out", str(tmp_path / "lib"), "-j", "2"]) == 1
    assert "--refine nominal needs a nominal supply in the cell file for hvt" in capsys.readouterr().err
