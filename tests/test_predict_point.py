import csv
import json
import math
import re

import pytest
from conftest import TEST_GRID
from liberty.parser import parse_liberty

import idle_leakage_lib.predict as predict_module
from idle_leakage_lib.cli import main
from idle_leakage_lib.compare import kit_leakage, vector_key
from idle_leakage_lib.config import read_config
from idle_leakage_lib.kit import Kit
from idle_leakage_lib.leakage import Corner
from idle_leakage_lib.playback import bound
from idle_leakage_lib.predict import read_grids

COLUMNS = ["flavour", "corner", "role", "temp_c", "vdd_v", "cell", "state", "held", "power_w", "written_w", "run",
           "failures"]
STATES = {"sky130_fd_sc_hd__inv_1": ["!A", "A"], "sky130_fd_sc_hd__buf_1": ["!A", "A"],
          "sky130_fd_sc_hd__nor2_4": ["!A&!B", "!A&B", "A&!B", "A&B"],
          "sky130_fd_sc_hd__nand3_1": [f"{'' if a else '!'}A&{'' if b else '!'}B&{'' if c else '!'}C"
                                       for a in (0, 1) for b in (0, 1) for c in (0, 1)]}
TEMPS, VDDS = [25.0, 125.0], [1.62, 1.95]


def made_up(t, v, cell, when):
    """Leakage of one state at one grid corner, W, every corner and state different."""
    k = sorted(STATES).index(cell) * 8 + STATES[cell].index(when)
    return (1.0 + 0.3 * k) * 1e-12 * math.exp(0.035 * (t - 25.0) + 1.1 * (v - 1.62))


def grid_folder(tmp_path, value=made_up, left_out=None, failed=()):
    """A char folder of a made-up hvt grid of inv_1, buf_1 and nor2_4, its midpoint gate already run."""
    folder = tmp_path / "grid"
    folder.mkdir(exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"kit": "sky130A", "cell_file": str(tmp_path / "cells.yaml"),
                                                   "grid": {"hvt": {"temps": TEMPS, "supplies": VDDS}}}))
    (tmp_path / "cells.yaml").write_text(CELL_FILE)
    with (folder / "leakage.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        for t in TEMPS:
            for v in VDDS:
                for cell, whens in STATES.items():
                    for when in whens:
                        writer.writerow({"flavour": "hvt", "corner": Corner(t, v).name, "role": "grid",
                                         "temp_c": f"{t:g}", "vdd_v": f"{v:g}", "cell": cell, "state": when,
                                         "held": "", "power_w": f"{value(t, v, cell, when):.9g}", "written_w": "",
                                         "run": "made up",
                                         "failures": "no convergence" if (t, v, cell) in failed else ""})
    (folder / "predict.json").write_text(json.dumps(gate_record(tmp_path, folder, left_out)))
    return folder


def gate_record(tmp_path, folder, left_out=None, **changes):
    """predict.json of a midpoint gate that ran whole and passed on the folder's grid as it stands."""
    _, grids = read_grids(folder, read_config(tmp_path / "cells.yaml"), {})
    grid = grids["hvt"]
    entry = {"temps": grid.temps, "supplies": grid.vdds, "digest": grid.digest(), "left_out": left_out or {},
             "failed": {}}
    record = {"whole": True, "passed": True, "flavours": {"hvt": entry}}
    for key, value in changes.items():
        (entry if key in entry else record)[key] = value
    return record


CELL_FILE = """kit: sky130A
library: sky130_fd_sc_hd
header: tt_025C_1v80
kit_corners: [tt_025C_1v80, tt_100C_1v80]
flavours:
  hvt:
    cells: [inv_1, buf_1, nor2_4, nand3_1]
    supplies: [1.62, 1.80, 1.95]
    nominal: 1.80
    timing:
""" + TEST_GRID


def predict(folder, out, temp, vdd, *extra):
    return main(["predict", str(folder), "--temp", str(temp), "--vdd", str(vdd), "--flavour", "hvt",
                 "--out", str(out), "-j", "2", *extra])


def leakage_of(path, cell):
    library = parse_liberty(path.read_text())
    group = next(c for c in library.get_groups("cell") if str(c.args[0]).strip('"') == cell)
    return library, {str(g["when"]).strip('"'): float(g["value"]) * 1e-9 for g in group.get_groups("leakage_power")}


def test_a_predicted_state_is_the_interpolant_by_hand(tmp_path):
    """75 C 1.80 V from a grid of 25 and 125 C by 1.62 and 1.95 V. With two temperatures the cubic is the
    straight line in 1/T: the share of the way from 25 C is (1/348.15 - 1/298.15) / (1/398.15 - 1/298.15) =
    0.571808; across supply ln(P) is linear in V, (1.80 - 1.62) / (1.95 - 1.62) = 0.545455 of the way."""
    out = tmp_path / "predicted"
    assert predict(grid_folder(tmp_path), out, 75, 1.8) == 0
    library, states = leakage_of(out / "hvt_075C_1v80.lib", "sky130_fd_sc_hd__nor2_4")
    ft, fv = 0.571808, 0.545455
    logs = {(t, v): math.log(made_up(t, v, "sky130_fd_sc_hd__nor2_4", "A&!B")) for t in TEMPS for v in VDDS}
    by_hand = math.exp((1 - ft) * (1 - fv) * logs[(25.0, 1.62)] + ft * (1 - fv) * logs[(125.0, 1.62)]
                       + (1 - ft) * fv * logs[(25.0, 1.95)] + ft * fv * logs[(125.0, 1.95)])
    assert states["A&!B"] == pytest.approx(by_hand, rel=2e-6)
    # the header carries the point
    assert float(library["nom_temperature"]) == 75 and float(library["nom_voltage"]) == 1.8
    (conditions,) = library.get_groups("operating_conditions")
    assert (float(conditions["temperature"]), float(conditions["voltage"])) == (75, 1.8)
    text = (out / "hvt_075C_1v80.lib").read_text()
    assert "leakage interpolated by idle-leakage-lib predict" in text and 'voltage_map ("VPWR", 1.8)' in text
    report = json.loads((out / "report.json").read_text())
    assert report["written"] == ["hvt_075C_1v80"]


def test_the_gate_at_the_point_just_inside_and_just_past_the_bound(tmp_path):
    """A grid that is flat at each state's own direct figure at 75 C 1.80 V plus 0.99 or 1.01 of its bound
    (5% or 0.5 pW), so the interpolant is that figure exactly; the states span both sides of 10 pW."""
    out = tmp_path / "predicted"
    assert predict(grid_folder(tmp_path), out, 75, 1.8) == 0
    with (out / "leakage.csv").open() as handle:
        direct = {}
        for row in csv.DictReader(handle):
            direct.setdefault((row["cell"], row["state"]), []).append(float(row["power_w"]))
    direct = {key: sum(values) / len(values) for key, values in direct.items()}
    assert min(direct.values()) < 10e-12 < max(direct.values())
    for share, status in ((0.99, 0), (1.01, 1)):
        folder = grid_folder(tmp_path, lambda t, v, cell, when: direct[(cell, when)]
                             + share * bound(direct[(cell, when)]))
        assert predict(folder, out, 75, 1.8, "--against-runs") == status
        report = json.loads((out / "report.json").read_text())
        left_out = report["predicted"]["flavours"]["hvt"]["left_out"]
        assert (left_out == {}) is (status == 0)
        if status:
            assert len(left_out) == 4 and not (out / "hvt_075C_1v80.lib").exists()


def test_a_kit_corner_applies_the_kit_gate_to_the_interpolant(tmp_path, capsys):
    """hvt at 100 C 1.80 V from a grid without 100 C: a flat grid at the kit's own 100 C figures keeps inv_1,
    three times them leaves buf_1, nor2_4 and nand3_1 out, which leaves the library unmappable (design review
    R17)."""
    kit = Kit("sky130A")
    found = kit_leakage(kit.liberty_path("tt_100C_1v80"), list(STATES))
    kit_values = {}
    for cell, (inputs, states) in found.items():
        for when, power in states.items():
            kit_values[(cell, vector_key(when, inputs))] = power
    inputs = {cell: found[cell][0] for cell in STATES}

    def value(t, v, cell, when):
        return kit_values[(cell, vector_key(when, inputs[cell]))] * (1.0 if cell.endswith("inv_1") else 3.0)

    out = tmp_path / "predicted"
    assert predict(grid_folder(tmp_path, value), out, 100, 1.8) == 0
    report = json.loads((out / "report.json").read_text())
    (gate,) = report["kit_median"]
    assert gate["left_out"] == ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nor2_4", "sky130_fd_sc_hd__nand3_1"]
    assert gate["cells"]["sky130_fd_sc_hd__inv_1"] == pytest.approx(0.0, abs=1e-6)
    ((row, reason),) = [(r["row"], r["reason"]) for r in report["listed"]]
    assert row == "ill:kit-median:hvt/tt_100C_1v80" and "buf_1 200.0%, nor2_4 200.0%, nand3_1 200.0%" in reason
    assert report["written"] == [] and not (out / "hvt_100C_1v80.lib").exists()


def test_a_cell_that_failed_at_a_grid_corner_stays_out(tmp_path):
    out = tmp_path / "predicted"
    folder = grid_folder(tmp_path, failed=[(125.0, 1.62, "sky130_fd_sc_hd__nand3_1")])
    assert predict(folder, out, 75, 1.8) == 0
    report = json.loads((out / "report.json").read_text())
    reason = report["predicted"]["flavours"]["hvt"]["left_out"]["sky130_fd_sc_hd__nand3_1"]
    assert reason.startswith("a grid corner lacks it: leakage.csv:") and "125C_1v62" in reason
    text = (out / "hvt_075C_1v80.lib").read_text()
    assert "nand3_1" not in text and "sky130_fd_sc_hd__nor2_4" in text


@pytest.mark.parametrize("case, temp, vdd, message", [
    ("reference library", 75, 1.8, "is a timing-only reference library"),
    ("hotter than the grid", 130, 1.8, "130 C 1.8 V lies outside the grid of hvt, 25 to 125 C"),
    ("below the grid's supplies", 75, 1.5, "75 C 1.5 V lies outside the grid of hvt"),
    ("on the grid", 125, 1.95, "is a corner of the grid of hvt; char characterises it"),
    ("no leakage.csv", 75, 1.8, "leakage.csv is missing"),
    ("no report.json", 75, 1.8, "report.json is missing"),
    ("a flavour the folder lacks", 75, 1.8, "holds no grid of flavour lvt"),
    ("garbled leakage.csv", 75, 1.8, "power_w 'lots' is not a number"),
    ("a corner gone", 75, 1.8, "lacks hvt 125C_1v95"),
    ("no midpoint gate", 75, 1.8, "run predict .* --against-runs first")])
def test_a_bad_input_fails_and_leaves_no_library(tmp_path, capsys, case, temp, vdd, message):
    folder = grid_folder(tmp_path)
    flavour = "lvt" if case == "a flavour the folder lacks" else "hvt"
    out = tmp_path / "predicted"
    out.mkdir()
    old = out / f"{flavour}_{Corner(temp, vdd).name}.lib"
    old.write_text("an earlier library\n")
    if case == "reference library":
        (folder / "hvt_025C_1v80.lib").write_text('library ("hvt_025C_1v80") {\n  comment : "timing-only reference '
                                                  'library: it holds no leakage";\n}\n')
    elif case == "no leakage.csv":
        (folder / "leakage.csv").unlink()
    elif case == "no report.json":
        (folder / "report.json").unlink()
    elif case in ("garbled leakage.csv", "a corner gone"):
        lines = (folder / "leakage.csv").read_text().splitlines()
        if case == "garbled leakage.csv":
            lines[2] = lines[2].replace(lines[2].split(",")[8], "lots")
        else:
            lines = [line for line in lines if "125C_1v95" not in line]
        (folder / "leakage.csv").write_text("\n".join(lines) + "\n")
    elif case == "no midpoint gate":
        (folder / "predict.json").unlink()
    status = main(["predict", str(folder), "--temp", str(temp), "--vdd", str(vdd), "--flavour", flavour,
                   "--out", str(out), "-j", "2"])
    assert status == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and re.search(message, error), error
    assert not old.exists()


@pytest.mark.parametrize("extra, message", [(["--temp", "75"], "needs both --temp and --vdd"),
                                            (["--playback"], "--playback goes with a library"),
                                            (["--temp", "75", "--vdd", "1.8", "--midpoints", "nominal"],
                                             "belong to the midpoint gate")])
def test_options_of_the_two_modes_do_not_mix(tmp_path, capsys, extra, message):
    assert main(["predict", str(grid_folder(tmp_path)), *extra]) == 1
    assert message in capsys.readouterr().err


def test_every_cell_is_timed_at_the_point_and_the_comment_says_which_figures_are_simulated(tmp_path):
    out = tmp_path / "predicted"
    assert predict(grid_folder(tmp_path), out, 75, 1.8) == 0
    text = (out / "hvt_075C_1v80.lib").read_text()
    assert "pin capacitance and NLDM timing from ngspice runs at this point" in text
    library = parse_liberty(text)
    cells = [str(c.args[0]).strip('"') for c in library.get_groups("cell")]
    timed = [str(c.args[0]).strip('"') for c in library.get_groups("cell")
             if any(pin.get_groups("timing") for pin in c.get_groups("pin"))]
    assert len(cells) == 4 and timed == cells
    report = json.loads((out / "report.json").read_text())
    assert sorted((timing["corner"], timing["cell"]) for timing in report["timing"]) == [
        ("075C_1v80", cell) for cell in sorted(cells)]


def pending_of_every_cell(tmp_path):
    """A pending list on which every cell of the made-up grid stands, so that the gate's misses of its
    made-up values do not fail it."""
    path = tmp_path / "pending"
    path.write_text("".join(f"ill:predict:hvt/{cell.split('__')[-1]}  made-up grid values\n" for cell in STATES))
    return path


def test_a_failed_midpoint_run_leaves_its_cell_out_and_no_library_trusts_the_gate(tmp_path, monkeypatch, capsys):
    """nor2_4's first midpoint run fails: the gate names it, leaves it out with its line and records that it
    did not run whole, and a library at a point then refuses the gate."""
    real, calls = predict_module.characterise, []

    def failing(runner, cell, corner, models, model_files):
        figures = real(runner, cell, corner, models, model_files)
        if cell.name.endswith("nor2_4") and not calls:
            calls.append(corner)
            figures[0].failures.append("made-up failure")
        return figures

    monkeypatch.setattr(predict_module, "characterise", failing)
    folder = grid_folder(tmp_path)
    assert main(["predict", str(folder), "--against-runs", "--listed",
                 str(pending_of_every_cell(tmp_path)), "-j", "2"]) == 1
    printed = capsys.readouterr().out
    assert "FAILED hvt sky130_fd_sc_hd__nor2_4: midpoint run" in printed and "made-up failure" in printed
    gate = json.loads((folder / "predict.json").read_text())
    assert gate["whole"] is False and gate["passed"] is False
    line = gate["flavours"]["hvt"]["left_out"]["sky130_fd_sc_hd__nor2_4"]
    assert line == gate["flavours"]["hvt"]["failed"]["sky130_fd_sc_hd__nor2_4"] and "made-up failure" in line

    out = tmp_path / "predicted"
    assert predict(folder, out, 75, 1.8) == 1
    error = capsys.readouterr().err
    assert "the midpoint gate did not run whole (sky130_fd_sc_hd__nor2_4 midpoint run" in error
    assert not (out / "hvt_075C_1v80.lib").exists()


@pytest.mark.parametrize("change, message", [
    ({}, None),
    ({"whole": False}, "did not run whole"),
    ({"failed": {"sky130_fd_sc_hd__nor2_4": "midpoint run r failed"}}, "did not run whole"),
    ({"passed": False}, "the midpoint gate failed"),
    ({"temps": [25.0, 100.0, 125.0]}, "judged another grid of hvt \\(25, 100, 125 C; 1.62, 1.95 V\\)"),
    ({"supplies": [1.62, 1.80, 1.95]}, "judged another grid"),
    ({"digest": "0" * 64}, "judged other leakage values"),
    ({"whole": None}, "did not run whole"),
    ({"passed": "yes"}, "the midpoint gate failed")])
def test_a_library_at_a_point_refuses_a_gate_that_failed_or_judged_another_grid(tmp_path, capsys, change, message):
    folder = grid_folder(tmp_path)
    (folder / "predict.json").write_text(json.dumps(gate_record(tmp_path, folder, **change)))
    out = tmp_path / "predicted"
    status = predict(folder, out, 75, 1.8)
    if message is None:
        assert status == 0 and (out / "hvt_075C_1v80.lib").is_file()
        return
    assert status == 1
    assert re.search(message, capsys.readouterr().err)
    assert not (out / "hvt_075C_1v80.lib").exists()


def test_a_gate_of_an_earlier_char_run_is_refused(tmp_path, capsys):
    """char run again on the same lines gives other values: the gate of the earlier run is refused."""
    folder = grid_folder(tmp_path)
    grid_folder(tmp_path, lambda t, v, cell, when: 1.01 * made_up(t, v, cell, when))
    (folder / "predict.json").write_text(json.dumps(gate_record(tmp_path, folder)))
    grid_folder(tmp_path)
    assert predict(folder, tmp_path / "predicted", 75, 1.8) == 0
    record = gate_record(tmp_path, folder)
    grid_folder(tmp_path, lambda t, v, cell, when: 1.01 * made_up(t, v, cell, when))
    (folder / "predict.json").write_text(json.dumps(record))
    assert predict(folder, tmp_path / "predicted", 75, 1.8) == 1
    assert "judged other leakage values of hvt" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["no leakage.csv", "no report.json", "garbled leakage.csv", "on the grid",
                                  "no midpoint gate"])
def test_a_refusal_without_a_flavour_removes_every_earlier_library_of_the_point(tmp_path, capsys, case):
    folder = grid_folder(tmp_path)
    out = tmp_path / "predicted"
    out.mkdir()
    temp, vdd = (125, 1.95) if case == "on the grid" else (75, 1.8)
    name = Corner(temp, vdd).name
    earlier = [out / f"hvt_{name}.lib", out / f"lvt_{name}.lib"]
    other_point = out / "hvt_080C_1v80.lib"
    for path in earlier + [other_point]:
        path.write_text("an earlier library\n")
    if case == "no leakage.csv":
        (folder / "leakage.csv").unlink()
    elif case == "no report.json":
        (folder / "report.json").unlink()
    elif case == "garbled leakage.csv":
        lines = (folder / "leakage.csv").read_text().splitlines()
        lines[2] = lines[2].replace(lines[2].split(",")[8], "lots")
        (folder / "leakage.csv").write_text("\n".join(lines) + "\n")
    elif case == "no midpoint gate":
        (folder / "predict.json").unlink()
    assert main(["predict", str(folder), "--temp", str(temp), "--vdd", str(vdd), "--out", str(out), "-j", "2"]) == 1
    assert capsys.readouterr().err.startswith("error: ")
    assert not any(path.exists() for path in earlier)
    assert other_point.read_text() == "an earlier library\n"


def test_predicted_libraries_do_not_go_into_the_char_folder(tmp_path, capsys):
    folder = grid_folder(tmp_path)
    char_library = folder / "hvt_075C_1v80.lib"
    char_library.write_text("a library of the folder\n")
    assert main(["predict", str(folder), "--temp", "75", "--vdd", "1.8", "--out", str(folder), "-j", "2"]) == 1
    assert "is the char folder" in capsys.readouterr().err
    assert char_library.read_text() == "a library of the folder\n"
