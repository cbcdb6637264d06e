import csv
import json
import math

import pytest
from conftest import CELLS

from idle_leakage_lib.cli import main
from idle_leakage_lib.config import read_config
from idle_leakage_lib.interpolate import CANDIDATES
from idle_leakage_lib.leakage import Corner
from idle_leakage_lib.predict import Checked, PredictError, doubling, doubling_lacks, read_grids, worst

COLUMNS = ["flavour", "corner", "role", "temp_c", "vdd_v", "cell", "state", "held", "power_w", "written_w", "run",
           "failures"]
TEMPS, VDDS = [25.0, 100.0, 125.0], [1.62, 1.80]
# made-up leakage of two states of one cell, every corner different
POWER = {(t, v, w): (1.0 + 0.01 * t + 0.5 * v + (0.3 if w == "A" else 0.0)) * 1e-12 * math.exp(0.03 * t)
         for t in TEMPS for v in VDDS for w in ("A", "!A")}



def folder_with(tmp_path, rows=None, grid=None, text=None):
    """A char folder of one made-up flavour: report.json with its grid and leakage.csv with its rows."""
    folder = tmp_path / "lib"
    folder.mkdir()
    grid = {"hvt": {"temps": TEMPS, "supplies": VDDS}} if grid is None else grid
    (folder / "report.json").write_text(json.dumps({"kit": "sky130A", "grid": grid}))
    if rows is None:
        rows = [{"flavour": "hvt", "corner": Corner(t, v).name, "role": "grid", "temp_c": f"{t:g}", "vdd_v": f"{v:g}",
                 "cell": "inv", "state": w, "held": "", "power_w": f"{p:.7g}", "written_w": "", "run": "r",
                 "failures": ""} for (t, v, w), p in POWER.items()]
    with (folder / "leakage.csv").open("w", newline="") as handle:
        if text is not None:
            handle.write(text)
        else:
            writer = csv.DictWriter(handle, COLUMNS)
            writer.writeheader()
            writer.writerows(rows)
    return folder


def config(tmp_path, cells="inv_1"):
    path = tmp_path / "cells.yaml"
    path.write_text(CELLS.format(cells=cells))
    return read_config(path)


def test_a_whole_grid_is_read(tmp_path):
    _, grids = read_grids(folder_with(tmp_path), config(tmp_path))
    grid = grids["hvt"]
    assert (grid.temps, grid.vdds, grid.states) == (TEMPS, VDDS, {"inv": ["!A", "A"]})
    assert grid.values[(100.0, 1.80, "inv", "A")] == pytest.approx(POWER[(100.0, 1.80, "A")], rel=1e-6)


def rows_without(drop):
    return [{"flavour": "hvt", "corner": Corner(t, v).name, "role": "grid", "temp_c": f"{t:g}", "vdd_v": f"{v:g}",
             "cell": "inv", "state": w, "held": "", "power_w": f"{p:.7g}", "written_w": "", "run": "r", "failures": ""}
            for (t, v, w), p in POWER.items() if not drop(t, v, w)]


@pytest.mark.parametrize("case, message", [
    ("a state gone", "lacks hvt 100C_1v80 inv A, a state of the grid"),
    ("a corner gone", "lacks hvt 125C_1v62 inv !A, a state of the grid"),
    ("a power garbled", "power_w 'lots' is not a number"),
    ("a failed run", r"failed in char \(no convergence\)"),
    ("a row cut short", "the row's fields don't match the 12 columns of the header"),
    ("a row too long", "the row's fields don't match the 12 columns of the header"),
    ("no leakage.csv", "leakage.csv is missing"),
    ("another file", "has no column"),
    ("no report.json", "report.json is missing"),
    ("a corners run", "records no grid: char ran with --corners")])
def test_a_missing_garbled_or_incomplete_grid_fails_and_names_it(tmp_path, case, message):
    rows = None
    if case == "a state gone":
        rows = rows_without(lambda t, v, w: (t, v, w) == (100.0, 1.80, "A"))
    elif case == "a corner gone":
        rows = rows_without(lambda t, v, w: (t, v) == (125.0, 1.62))
    elif case in ("a power garbled", "a failed run"):
        rows = rows_without(lambda t, v, w: False)
        rows[3]["power_w" if case == "a power garbled" else "failures"] = (
            "lots" if case == "a power garbled" else "no convergence")
    folder = folder_with(tmp_path, rows, grid={} if case == "a corners run" else None)
    if case in ("a row cut short", "a row too long"):
        text = (folder / "leakage.csv").read_text().splitlines()
        row = text[3].rsplit(",", 3)[0] if case == "a row cut short" else text[3] + ",extra"
        (folder / "leakage.csv").write_text("\n".join(text[:3] + [row] + text[4:]) + "\n")
    elif case == "no leakage.csv":
        (folder / "leakage.csv").unlink()
    elif case == "another file":
        (folder / "leakage.csv").write_text("cell,when,value\ninv,A,1e-12\n")
    elif case == "no report.json":
        (folder / "report.json").unlink()
    with pytest.raises(PredictError, match=message):
        read_grids(folder, config(tmp_path))


def test_predict_refuses_a_folder_holding_a_reference_library(tmp_path):
    folder = folder_with(tmp_path)
    (folder / "hvt_025C_1v80.lib").write_text('library ("hvt_025C_1v80") {\n  comment : "timing-only reference '
                                              'library: it holds no leakage";\n}\n')
    with pytest.raises(PredictError, match="is a timing-only reference library"):
        read_grids(folder, config(tmp_path))


def test_doubling_temperature_by_hand(tmp_path):
    """At 1.80 V state A goes from POWER[25] to POWER[125]; ln 2 over the slope of ln(P) in T is its
    doubling temperature. With two states the median is their mean."""
    _, grids = read_grids(folder_with(tmp_path), config(tmp_path))
    found = doubling(grids["hvt"])
    each = [math.log(2) * 100 / math.log(POWER[(125.0, 1.80, w)] / POWER[(25.0, 1.80, w)]) for w in ("A", "!A")]
    assert found["median_c"] == pytest.approx(sum(each) / 2, rel=1e-5)
    assert (found["least_c"], found["greatest_c"]) == (pytest.approx(min(each), rel=1e-5),
                                                       pytest.approx(max(each), rel=1e-5))
    assert found["states"] == 2 and found["supply_v"] == 1.80


def checked(measured, predicted):
    return Checked("hvt", 58.0, 1.80, "temperature midpoint", "inv", "A", measured,
                   {form: predicted for form in CANDIDATES}, "run")


@pytest.mark.parametrize("measured, factor, passes", [
    (100e-12, 1.0501, False), (100e-12, 1.0499, True),      # 5% is 5 pW, above the floor
    (100e-12, 0.9499, False), (100e-12, 0.9501, True),
    (4e-12, 1.12625, False), (4e-12, 1.12375, True),        # 5% of 4 pW is 0.2 pW, so 0.5 pW rules: 12.5%
    (4e-12, 0.87375, False), (4e-12, 0.87625, True)])
def test_the_midpoint_gate_just_inside_and_just_past_each_limit(measured, factor, passes):
    assert checked(measured, measured * factor).passes() is passes


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_midpoint_in_either_order(order):
    near, far = checked(100e-12, 103e-12), checked(20e-12, 18e-12)     # 0.6 and 2.0 of their bounds
    assert worst([near, far][::order]) is far


def test_char_refines_a_grid_and_predict_holds_its_midpoints(tmp_path):
    """hvt inv_1, buf_1 and nor2_4 at 25 and 100 C, 1.62 V: the straight line in 1/T misses its third points,
    so char adds a temperature, and predict then checks the midpoints of the final grid."""
    path = tmp_path / "cells.yaml"
    path.write_text(CELLS.format(cells="inv_1, buf_1, nor2_4"))
    out = tmp_path / "lib"
    assert main(["char", "--cells", str(path), "--temps", "25", "100", "--vdd", "1.62", "--out", str(out),
                 "-j", "2"]) == 0
    report = json.loads((out / "report.json").read_text())
    grid = report["grid"]["hvt"]
    assert grid["named_temps"] == [25.0, 100.0] and len(grid["temps"]) > 2
    assert all(a["axis"] == "temperature" for a in grid["added"])
    # the named corners are written and timed; an added line is grid data for predict and holds no library
    for temp in (25.0, 100.0):
        text = (out / f"hvt_{Corner(temp, 1.62).name}.lib").read_text()
        assert "leakage, pin capacitance and NLDM timing from ngspice runs" in text and "cell_rise" in text
    for added in grid["temps"][1:-1]:
        assert not (out / f"hvt_{Corner(added, 1.62).name}.lib").exists()
    # a library that an earlier run wrote at an added line does not outlive the next run
    earlier = [out / f"hvt_{Corner(added, 1.62).name}.lib" for added in grid["temps"][1:-1]]
    for old in earlier:
        old.write_text("library (earlier) {\n}\n")
    assert main(["char", "--cells", str(path), "--temps", "25", "100", "--vdd", "1.62", "--out", str(out),
                 "-j", "2"]) == 0
    assert not any(old.exists() for old in earlier)
    with (out / "leakage.csv").open() as handle:
        roles = {row["role"] for row in csv.DictReader(handle)}
    assert roles == {"grid", "third point"}

    assert main(["predict", str(out), "--against-runs", "-j", "2"]) == 0
    result = json.loads((out / "predict.json").read_text())
    entry = result["flavours"]["hvt"]
    assert entry["midpoints"] == len(grid["temps"]) - 1 and entry["left_out"] == {}
    assert entry["doubling"] is None        # the grid lacks 125 C
    with (out / "midpoints.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == entry["states_checked"] and all(row["passes"] == "1" for row in rows)


def test_a_grid_without_its_nominal_supply_names_why_it_has_no_doubling_temperature(tmp_path, capsys):
    """char --temps -40,25,100,125 --vdd 1.62,1.95: the nominal supply, 1.80 V, is not a grid supply."""
    temps, vdds = [-40.0, 25.0, 100.0, 125.0], [1.62, 1.95]
    rows = [{"flavour": "hvt", "corner": Corner(t, v).name, "role": "grid", "temp_c": f"{t:g}", "vdd_v": f"{v:g}",
             "cell": "inv", "state": w, "held": "", "power_w": f"{(1 + 0.2 * v) * math.exp(0.03 * t) * 1e-12:.7g}",
             "written_w": "", "run": "r", "failures": ""} for t in temps for v in vdds for w in ("A", "!A")]
    folder = folder_with(tmp_path, rows, grid={"hvt": {"temps": temps, "supplies": vdds}})
    report = json.loads((folder / "report.json").read_text())
    report["cell_file"] = str(tmp_path / "cells.yaml")
    (folder / "report.json").write_text(json.dumps(report))
    config(tmp_path)
    assert main(["predict", str(folder)]) == 0
    assert ("doubling temperature hvt: not formed, since the nominal supply 1.8 V is not a grid supply (1.62, 1.95 V)"
            in capsys.readouterr().out)
    assert not (folder / "predict.json").exists()


@pytest.mark.parametrize("temps, reason", [([25.0, 100.0], "the grid lacks 125 C"),
                                           ([100.0, 125.0], "the grid lacks 25 C")])
def test_a_grid_without_an_end_of_the_span_names_it(tmp_path, temps, reason):
    rows = [{"flavour": "hvt", "corner": Corner(t, v).name, "role": "grid", "temp_c": f"{t:g}", "vdd_v": f"{v:g}",
             "cell": "inv", "state": "A", "held": "", "power_w": "1e-12", "written_w": "", "run": "r",
             "failures": ""} for t in temps for v in VDDS]
    _, grids = read_grids(folder_with(tmp_path, rows, grid={"hvt": {"temps": temps, "supplies": VDDS}}),
                          config(tmp_path))
    assert doubling(grids["hvt"]) is None and doubling_lacks(grids["hvt"]) == reason


def test_the_doubling_study_alone_leaves_the_gate_record_as_it_is(tmp_path):
    folder = folder_with(tmp_path)
    report = json.loads((folder / "report.json").read_text())
    report["cell_file"] = str(tmp_path / "cells.yaml")
    (folder / "report.json").write_text(json.dumps(report))
    config(tmp_path)
    (folder / "predict.json").write_text('{"whole": true, "passed": true}\n')
    assert main(["predict", str(folder)]) == 0
    assert (folder / "predict.json").read_text() == '{"whole": true, "passed": true}\n'
