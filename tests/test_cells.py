import os
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from idle_leakage_lib.cells import boolean_expression, is_nmos, legal_size, retarget
from idle_leakage_lib.kit import Device, read_subckts

BASES = ["inv_1", "buf_1", "nand3_1", "nor2_4", "a21oi_1", "mux2i_1", "xor2_1", "ebufn_2"]
PROJECT = Path(__file__).resolve().parents[1]


# FUNCTION AGAINST THE KIT'S VERILOG

def verilog_truth_table(kit, cell, folder):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not on PATH"
    inputs, output = cell.inputs, cell.outputs[0]
    bench = folder / "bench.v"
    connections = ", ".join(f".{p}({p})" for p in inputs + [output])
    bench.write_text(
        f"module bench; reg {', '.join(inputs)}; wire {output}; integer i;\n"
        f"{kit.cell_name(cell.base)} dut({connections});\n"
        f"initial for (i = 0; i < {2 ** len(inputs)}; i = i + 1) begin\n"
        f"  {{{', '.join(inputs)}}} = i; #1 $display(\"%0d %b\", i, {output});\n"
        f"end\nendmodule\n")
    verilog = kit.verilog_dir
    compiled = folder / "bench.vvp"
    subprocess.run(["iverilog", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(compiled), str(verilog / "primitives.v"),
                    str(verilog / f"{kit.library}.v"), str(bench)], check=True, capture_output=True)
    lines = subprocess.run(["vvp", str(compiled)], check=True, capture_output=True, text=True).stdout.split("\n")
    table = dict(line.split() for line in lines if line.strip())
    assert len(table) == 2 ** len(inputs)
    return {int(index): value for index, value in table.items()}


@pytest.mark.parametrize("base", BASES)
def test_switch_level_matches_kit_verilog(kit, flavours, cdl, base, tmp_path):
    cell = retarget(kit, cdl[kit.cell_name(base)], flavours["hvt"])
    expected = verilog_truth_table(kit, cell, tmp_path)
    for index, (vector, values) in enumerate(cell.truth_table()):
        assert str(values[cell.outputs[0]]) == expected[index], (base, vector)


def test_three_state_is_derived(kit, flavours, cdl):
    cell = retarget(kit, cdl[kit.cell_name("ebufn_2")], flavours["hvt"])
    assert cell.function("Z") == "A"
    assert cell.three_state("Z") == "TE_B"


@pytest.mark.parametrize("ones, text", [([1, 3], "B"), ([0, 1, 2], "!(A&B)"), ([1, 2], "(!A&B) | (A&!B)"),
                                        ([0], "!A&!B")])
def test_boolean_expressions(ones, text):
    assert boolean_expression(["A", "B"], ones, []) == text


# RETARGETED NETLISTS AGAINST THE KIT'S SPICE

def device_signatures(devices, ports, model_of, size_of):
    """Device labels after a few rounds of net refinement, so internal nets match by structure."""
    expanded = [d for d in devices for _ in range(d.m)]
    nets = {n for d in expanded for n in (d.drain, d.gate, d.source, d.bulk)}
    labels = {n: (n if n in ports else "internal") for n in nets}
    for _ in range(4):
        device_labels = [
            (model_of(d), size_of(d), labels[d.gate], tuple(sorted((labels[d.drain], labels[d.source]))),
             labels[d.bulk])
            for d in expanded]
        touching = {n: [] for n in nets}
        for d, label in zip(expanded, device_labels):
            for role, net in (("g", d.gate), ("c", d.drain), ("c", d.source)):
                touching[net].append((role, label[:2]))
        labels = {n: n if n in ports else repr((labels[n], sorted(touching[n]))) for n in nets}
    return Counter(device_labels)


@pytest.mark.parametrize("flavour", ["hvt", "lvt", "std", "g5v0"])
@pytest.mark.parametrize("base", BASES)
def test_retargeted_netlist_equals_kit_spice_but_for_listed_snaps(kit, flavours, cdl, flavour, base):
    name = kit.cell_name(base)
    kit_cell = kit.spice_cells([name])[name]
    cell = retarget(kit, cdl[name], flavours[flavour])
    snaps = {(s.w_from, s.l_from, "n" if "nfet" in s.model else "p"): (s.w_to, s.l_to) for s in cell.snaps}

    def polarity(device):
        return "n" if is_nmos(device) else "p"

    def flavour_model(device):
        return flavours[flavour].nfet if is_nmos(device) else flavours[flavour].pfet

    def snapped(device):
        return snaps.get((device.w, device.l, polarity(device)), (device.w, device.l))

    # the file as written, read back
    text = cell.netlist_file()
    written = read_subckts(text, cdl=False)
    assert list(written) == [cell.name]
    read = written[cell.name]
    assert read.ports == kit_cell.ports
    assert all(d.m == 1 for d in read.devices)

    expected = device_signatures(kit_cell.devices, kit_cell.ports, flavour_model, snapped)
    actual = device_signatures(read.devices, read.ports, lambda d: d.model, lambda d: (d.w, d.l))
    assert actual == expected

    # every snap listed in the file
    noted = {line.split("$ snapped ", 1)[1] for line in text.splitlines() if "$ snapped " in line}
    assert noted == {str(s) for s in cell.snaps}
    for snap in cell.snaps:
        assert snap.w_to >= snap.w_from and snap.l_to >= snap.l_from
        assert legal_size(snap.l_to, snap.w_to, kit.bins(snap.model))
    if flavour == "hvt":
        assert cell.name == name and not cell.snaps
    else:
        assert cell.name == f"ill_{flavour}__{base}"


def test_netlist_check_fails_on_the_nor2_4_length_fault(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(PROJECT / "idle_leakage_lib", copy / "idle_leakage_lib",
                    ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "tests").mkdir()
    for name in ("conftest.py", "test_cells.py"):
        shutil.copy(PROJECT / "tests" / name, copy / "tests" / name)
    subprocess.run(["patch", "-p1", "-i", str(PROJECT / "tests" / "faults" / "nor2_4_length.patch")],
                   cwd=copy, check=True, capture_output=True)

    # The package is imported and its path printed before pytest starts, so the copy's tests
    # run on the copy's package and never on the editable install of the checkout.
    program = ("import sys, idle_leakage_lib, pytest; print('package', idle_leakage_lib.__file__, flush=True); "
               "sys.exit(pytest.main(sys.argv[1:]))")
    selection = "test_retargeted_netlist_equals_kit_spice_but_for_listed_snaps and (nor2_4 or inv_1)"
    env = dict(os.environ, PYTHONPATH=str(copy), PYTHONDONTWRITEBYTECODE="1")
    run = subprocess.run([sys.executable, "-c", program, "-q", "-p", "no:cacheprovider", "--rootdir", str(copy),
                          "tests/test_cells.py", "-k", selection],
                         cwd=copy, env=env, capture_output=True, text=True, timeout=600)
    print(run.stdout[-3000:], run.stderr[-2000:])
    assert f"package {copy / 'idle_leakage_lib' / '__init__.py'}\n" in run.stdout
    assert run.returncode == 1
    failed = sorted(line.split("[", 1)[1].split("]")[0] for line in run.stdout.splitlines()
                    if line.startswith("FAILED tests/test_cells.py::test_retargeted_netlist"))
    assert failed == sorted(f"nor2_4-{flavour}" for flavour in ("hvt", "lvt", "std", "g5v0"))
    assert "4 failed, 4 passed" in run.stdout


def test_signature_sees_a_changed_length(kit, flavours, cdl):
    name = kit.cell_name("nor2_4")
    kit_cell = kit.spice_cells([name])[name]
    cell = retarget(kit, cdl[name], flavours["hvt"])
    first = cell.devices[0]
    cell.devices[0] = Device(first.name, first.drain, first.gate, first.source, first.bulk, first.model, first.w,
                             first.l * 2, first.m)
    same = device_signatures(kit_cell.devices, kit_cell.ports, lambda d: d.model, lambda d: (d.w, d.l))
    assert device_signatures(cell.devices, cell.ports, lambda d: d.model, lambda d: (d.w, d.l)) != same


def test_netlist_expands_multipliers(kit, flavours, cdl):
    cell = retarget(kit, cdl[kit.cell_name("ebufn_2")], flavours["hvt"])
    text = cell.netlist()
    assert text.count("XMMN0_") == 2 and " m=" not in text


# NETLIST SIZES

@pytest.mark.parametrize("w, l", [(10.005, 20.005), (1.005, 0.355), (0.65, 0.155), (100.005, 4.005)])
def test_netlist_sizes_read_back_exactly(kit, flavours, cdl, w, l):
    cell = retarget(kit, cdl[kit.cell_name("inv_1")], flavours["hvt"])
    cell.devices = [Device(d.name, d.drain, d.gate, d.source, d.bulk, d.model, w, l, d.m) for d in cell.devices]
    read = read_subckts(cell.netlist(), cdl=False)[cell.name]
    assert [(d.w, d.l) for d in read.devices] == [(w, l), (w, l)]
