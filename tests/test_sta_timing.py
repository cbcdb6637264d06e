import re
import shutil
import subprocess

import pytest

from idle_leakage_lib.cells import retarget
from idle_leakage_lib.kit import pg_pins, read_kit_cells
from idle_leakage_lib.leakage import Corner
from idle_leakage_lib.liberty import CellView, write_library
from idle_leakage_lib.timing import Point, Thresholds, run_arc, timing_arcs

CORNER = Corner(25, 1.8)
INDEX_1 = [0.01e-9, 0.1e-9, 0.5e-9]      # s
INDEX_2 = [1e-15, 5e-15, 20e-15]         # F
POINT = Point(0.1e-9, 5e-15)             # a grid point, so OpenSTA reads a table entry
BASES = ["xor2_1", "a21oi_1", "inv_1", "buf_1", "nor2_4"]
TIMED = ["xor2_1", "a21oi_1"]
BOUND = 0.05


@pytest.fixture(scope="module")
def library(kit, flavours, runner, subset_models, time_cell, tmp_path_factory):
    """std xor2_1 and a21oi_1 with every side state timed on a 3 by 3 grid; the other cells make it mappable."""
    header = kit.header("tt_025C_1v80")
    thresholds = Thresholds.from_header(header)
    names = [kit.cell_name(b) for b in BASES]
    cdl = kit.cdl_cells(names)
    kit_cells = read_kit_cells(kit.liberty_path("tt_025C_1v80"), names)
    views, cells = [], {}
    for base in BASES:
        cell = retarget(kit, cdl[kit.cell_name(base)], flavours["std"])
        cells[base] = cell
        leakage = {"&".join(p if v[p] else "!" + p for p in cell.inputs): 1e-12 for v in cell.states()}
        view = CellView(cell.name, base, cell.inputs, cell.outputs, {o: cell.function(o) for o in cell.outputs},
                        {o: None for o in cell.outputs}, 1.0, pg_pins(kit_cells[kit.cell_name(base)]), leakage,
                        {p: (2e-15, 2e-15) for p in cell.inputs})
        if base in TIMED:
            view.timing = time_cell(cell, CORNER, thresholds, INDEX_1, INDEX_2)
            view.max_capacitance = {o: INDEX_2[-1] for o in cell.outputs}
        views.append(view)
    folder = tmp_path_factory.mktemp("sta_timing")
    path = folder / "case.lib"
    write_library(path, "case", header, CORNER, views, ["case analysis test library"])
    return path, cells, thresholds


def sta_arrivals(folder, library, cell, pins, output, tied, driven):
    """OpenSTA's rise and fall arrival at the output, in s, with the side inputs tied."""
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta (OpenSTA) is not on PATH", pytrace=False)
    ports = [p.lower() for p in pins] + [output.lower()]
    connections = ", ".join(f".{p}({p.lower()})" for p in pins + [output])
    (folder / "top.v").write_text(f"module top ({', '.join(ports)});\n"
                                  f"  input {', '.join(p.lower() for p in pins)};\n  output {output.lower()};\n"
                                  f"  {cell.name} u1 ({connections});\nendmodule\n")
    lines = [f"read_liberty {library}", "read_verilog top.v", "link_design top",
             f"set_input_transition {POINT.transition * 1e9:g} [get_ports {driven.lower()}]",
             f"set_load {POINT.load * 1e12:g} [get_ports {output.lower()}]"]
    lines += [f"set_case_analysis {level} [get_ports {pin.lower()}]" for pin, level in tied.items()]
    for edge in ("rise", "fall"):
        lines += [f'puts "edge {edge}"',
                  f"report_checks -unconstrained -from [get_ports {driven.lower()}] "
                  f"-{edge}_to [get_ports {output.lower()}] -path_delay max -digits 6"]
    (folder / "case.tcl").write_text("\n".join(lines) + "\n")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "case.tcl"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=120)
    output_text = result.stdout
    assert result.returncode == 0, output_text
    assert not re.search(r"^\s*(Warning|Error)", output_text, re.M), output_text
    arrivals = {}
    for edge, block in re.findall(r"edge (rise|fall)\n(.*?)(?=edge |\Z)", output_text, re.S):
        found = re.findall(r"^\s*([-\d.]+)\s+data arrival time", block, re.M)
        assert len(found) == 1, output_text
        arrivals[edge] = float(found[0]) * 1e-9
    assert set(arrivals) == {"rise", "fall"}, output_text
    return arrivals


def direct(cell, pin, side, runner, subset_models, thresholds):
    """cell_rise and cell_fall of one side state at the point, from a deck of that point alone."""
    (arc,) = [a for a in timing_arcs(cell) if a.pin == pin and a.side_vector == side]
    (measured,), _ = run_arc(runner, cell, arc, CORNER, thresholds, [POINT], *subset_models)
    return {"rise": measured.cell_rise, "fall": measured.cell_fall}


@pytest.mark.parametrize("base, driven, tied, other", [
    ("xor2_1", "A", {"B": 0}, {"B": 1}),
    ("xor2_1", "A", {"B": 1}, {"B": 0}),
    ("a21oi_1", "B1", {"A1": 0, "A2": 0}, {"A1": 1, "A2": 0}),
    ("a21oi_1", "B1", {"A1": 1, "A2": 0}, {"A1": 0, "A2": 0}),
])
def test_case_analysis_selects_the_group_of_the_tied_side_inputs(library, runner, subset_models, tmp_path,
                                                                  base, driven, tied, other):
    path, cells, thresholds = library
    cell = cells[base]
    arrivals = sta_arrivals(tmp_path, path, cell, cell.inputs, cell.outputs[0], tied, driven)
    own = direct(cell, driven, tied, runner, subset_models, thresholds)
    wrong = direct(cell, driven, other, runner, subset_models, thresholds)
    for edge in ("rise", "fall"):
        assert arrivals[edge] == pytest.approx(own[edge], rel=BOUND, abs=0), edge
    # the other side state's group would be seen: its delay is further off than the bound on one edge
    assert any(abs(arrivals[e] - wrong[e]) > BOUND * abs(wrong[e]) for e in ("rise", "fall"))
