import re
import shutil
import subprocess
from pathlib import Path

import pytest

from idle_leakage_lib import mapping
from idle_leakage_lib.check import report_power
from idle_leakage_lib.leakage import Corner
from idle_leakage_lib.liberty import CellView, write_library
from idle_leakage_lib.mapping import MappingError, check_netlist, log_failures, map_design, read_cells

ALU = Path(__file__).parent / "cases" / "alu4.v"
ENCODER = Path(__file__).parent / "cases" / "prienc.v"
PG = {"VGND": {"pg_type": "primary_ground", "voltage_name": "VGND"},
      "VPWR": {"pg_type": "primary_power", "voltage_name": "VPWR"}}

# made-up test inputs, not characterised figures
CELLS = [("inv", ["A"], "!A"),
         ("buf", ["A"], "A"),
         ("nand2", ["A", "B"], "!(A & B)"),
         ("nor2", ["A", "B"], "!(A + B)"),
         ("xor2", ["A", "B"], "(A^B)"),
         ("a21oi", ["A1", "A2", "B1"], "!((A1*A2) | B1)"),
         ("and2", ["A", "B"], "A B")]

# a nand3 and a three-state ebufn, with neither inverter nor buffer
UNMAPPABLE = """library (unmappable) {
  cell (nand3) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (C) { direction : input; }
    pin (Y) { direction : output; function : "!(A&B&C)"; }
  }
  cell (ebufn) {
    pin (A) { direction : input; }
    pin (TE_B) { direction : input; }
    pin (Z) { direction : output; function : "A"; three_state : "TE_B"; }
  }
}
"""


@pytest.fixture
def library(kit, tmp_path):
    cells = [CellView(name, name, inputs, ["Y"], {"Y": function}, {"Y": None}, 3.75 * len(inputs), PG,
                      {"&".join(inputs): 1e-12 * len(inputs)}, {pin: (2e-15, 2.1e-15) for pin in inputs})
             for name, inputs, function in CELLS]
    path = tmp_path / "probe.lib"
    write_library(path, "probe", kit.header("tt_025C_1v80"), Corner(25, 1.8), cells, ["mapping test library"])
    return path


def verilog_expression(function):
    """Liberty ! & | ^ * + and space-as-and in Verilog; the test functions never mix & with ^ unbracketed."""
    text = re.sub(r"\s*([&|^*+])\s*", r"\1", function.strip())
    text = re.sub(r"([!(])\s+", r"\1", text)
    text = re.sub(r"\s+\)", ")", text)
    text = re.sub(r"\s+", "&", text)
    return text.replace("*", "&").replace("+", "|").replace("!", "~")


def cell_models(cells, used):
    lines = []
    for cell in cells:
        if cell.name not in used:
            continue
        ports = cell.inputs + cell.outputs
        lines.append(f"module {cell.name} ({', '.join(ports)});")
        lines += [f"  input {pin};" for pin in cell.inputs]
        lines += [f"  output {pin};" for pin in cell.outputs]
        lines += [f"  assign {pin} = {verilog_expression(cell.functions[pin])};" for pin in cell.outputs]
        lines.append("endmodule")
    return "\n".join(lines) + "\n"


TESTBENCH = """module testbench;
  reg  [10:0] vector;
  wire [3:0] y_reference, y_mapped;
  wire cout_reference, cout_mapped, zero_reference, zero_mapped;
  integer count, mismatches;

  alu4 reference (.a(vector[10:7]), .b(vector[6:3]), .op(vector[2:1]), .cin(vector[0]),
                  .y(y_reference), .cout(cout_reference), .zero(zero_reference));
  alu4_mapped mapped (.a(vector[10:7]), .b(vector[6:3]), .op(vector[2:1]), .cin(vector[0]),
                      .y(y_mapped), .cout(cout_mapped), .zero(zero_mapped));

  initial begin
    mismatches = 0;
    for (count = 0; count < 2048; count = count + 1) begin
      vector = count;
      #1;
      if ({y_mapped, cout_mapped, zero_mapped} !== {y_reference, cout_reference, zero_reference}) begin
        if (mismatches == 0)
          $display("first mismatch at %b: %b against %b", vector,
                   {y_mapped, cout_mapped, zero_mapped}, {y_reference, cout_reference, zero_reference});
        mismatches = mismatches + 1;
      end
    end
    $display("vectors %0d mismatches %0d", count, mismatches);
    $finish;
  end
endmodule
"""


def simulate(folder, sources):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH", pytrace=False)
    compiled = subprocess.run(["iverilog", "-g2005", "-o", "testbench.vvp", *map(str, sources)], cwd=folder,
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", "testbench.vvp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_alu4_maps_and_matches_the_rtl_on_every_vector(library, tmp_path):
    folder = tmp_path / "map"
    counts = map_design(ALU, "alu4", library, folder)
    cells = read_cells(library)
    assert set(counts) <= {cell.name for cell in cells}
    assert sum(counts.values()) > 0

    # the mapped top gets its own name so both can sit in one testbench
    netlist = (folder / "alu4_mapped.v").read_text()
    (folder / "mapped.v").write_text(re.sub(r"^(\s*module\s+)alu4\b", r"\1alu4_mapped", netlist, flags=re.M))
    (folder / "cells.v").write_text(cell_models(cells, counts))
    (folder / "testbench.v").write_text(TESTBENCH)
    output = simulate(folder, ["testbench.v", ALU, "mapped.v", "cells.v"])
    assert "vectors 2048 mismatches 0" in output, output


ENCODER_BENCH = """module testbench;
  reg  [7:0] req;
  wire [2:0] grant_reference, grant_mapped;
  wire valid_reference, valid_mapped;
  integer count, mismatches;

  prienc reference (.req(req), .grant(grant_reference), .valid(valid_reference));
  prienc_mapped mapped (.req(req), .grant(grant_mapped), .valid(valid_mapped));

  initial begin
    mismatches = 0;
    for (count = 0; count < 256; count = count + 1) begin
      req = count;
      #1;
      if (grant_reference !== grant_mapped || valid_reference !== valid_mapped)
        mismatches = mismatches + 1;
    end
    $display("vectors %0d mismatches %0d", count, mismatches);
    $finish;
  end
endmodule
"""


def test_a_loop_over_an_integer_maps_to_a_netlist_that_opensta_reads(library, tmp_path):
    # Yosys keeps the loop's integer as a signed wire, which OpenSTA's Verilog reader stops on (error 171)
    folder = tmp_path / "map"
    counts = map_design(ENCODER, "prienc", library, folder)
    duties = {f"req[{k}]": 0.1 * (k + 1) for k in range(8)}
    report = report_power(library, folder / "prienc_mapped.v", "prienc", duties, tmp_path / "sta")
    assert set(report.instances) and report.total > 0
    netlist = (folder / "prienc_mapped.v").read_text()
    assert "signed" not in netlist

    (folder / "mapped.v").write_text(re.sub(r"^(\s*module\s+)prienc\b", r"\1prienc_mapped", netlist, flags=re.M))
    (folder / "cells.v").write_text(cell_models(read_cells(library), counts))
    (folder / "testbench.v").write_text(ENCODER_BENCH)
    output = simulate(folder, ["testbench.v", ENCODER, "mapped.v", "cells.v"])
    assert "vectors 256 mismatches 0" in output, output


def test_nand3_and_ebufn_alone_are_refused_before_yosys(tmp_path, monkeypatch):
    def never(*args, **kwargs):
        raise AssertionError("yosys was started")
    monkeypatch.setattr(mapping, "run_yosys", never)
    path = tmp_path / "unmappable.lib"
    path.write_text(UNMAPPABLE)
    with pytest.raises(MappingError, match="lacks an inverter, a buffer"):
        map_design(ALU, "alu4", path, tmp_path / "map")


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(MappingError, match="missing"):
        map_design(ALU, "alu4", tmp_path / "absent.lib", tmp_path / "map")


@pytest.mark.parametrize("cut", [0.5, 0.0])
def test_a_garbled_library_fails(library, tmp_path, cut):
    text = library.read_text()
    library.write_text(text[: int(len(text) * cut)])
    with pytest.raises(MappingError, match="cannot read library"):
        map_design(ALU, "alu4", library, tmp_path / "map")


def test_a_missing_design_fails(library, tmp_path):
    with pytest.raises(MappingError, match="design .* is missing"):
        map_design(tmp_path / "absent.v", "alu4", library, tmp_path / "map")


def test_a_design_that_does_not_parse_fails(library, tmp_path):
    design = tmp_path / "broken.v"
    design.write_text("module alu4 (a, y;\nendmodule\n")
    with pytest.raises(MappingError, match="yosys failed mapping alu4"):
        map_design(design, "alu4", library, tmp_path / "map")
    assert not (tmp_path / "map" / "alu4_mapped.v").exists()


def test_a_yosys_time_out_fails(library, tmp_path, monkeypatch):
    def hang(command, **kwargs):
        raise subprocess.TimeoutExpired(command, kwargs["timeout"])
    monkeypatch.setattr(mapping.subprocess, "run", hang)
    with pytest.raises(MappingError, match=f"after the {mapping.HANG_GUARD_S} s hang guard and was stopped"):
        map_design(ALU, "alu4", library, tmp_path / "map")


def test_an_opensta_time_out_fails(library, tmp_path, monkeypatch):
    def hang(command, **kwargs):
        raise subprocess.TimeoutExpired(command, kwargs["timeout"])
    monkeypatch.setattr(mapping.subprocess, "run", hang)
    with pytest.raises(MappingError, match=f"after the {mapping.HANG_GUARD_S} s hang guard and was stopped"):
        mapping.read_with_opensta(library, tmp_path / "sta")


def test_the_hang_guard_is_not_a_command_line_setting(library, tmp_path):
    with pytest.raises(SystemExit) as stopped:
        mapping.main(["--design", str(ALU), "--top", "alu4", "--out", str(tmp_path / "map"), "--timeout", "5",
                      str(library)])
    assert stopped.value.code == 2


@pytest.mark.parametrize("line", ["ERROR: Module `\\alu4' not found!", "ERROR: ABC failed with status 6",
                                  "yosys-abc: giaNf.c:1330: Assertion `pDp->D < SCL_INFINITY' failed."])
def test_log_failures_are_found(line):
    assert log_failures(f"3.1. Executing ABC pass.\n{line}\nEnd of script.\n") == [line]
    assert log_failures("3.1. Executing ABC pass.\nEnd of script.\n") == []


NETLIST = """/* Generated by Yosys */
module alu4(a, y);
  input [1:0] a;
  wire [1:0] a;
  output y;
  wire y;
  wire _0_;
  inv _1_ (
    .A(a[0]),
    .Y(_0_)
  );
  nand2 _2_ (
    .A(_0_),
    .B(a[1]),
    .Y(y)
  );
endmodule
"""


def test_library_cells_alone_pass_the_netlist_check():
    assert check_netlist(NETLIST, {"inv", "nand2"}) == {"inv": 1, "nand2": 1}


@pytest.mark.parametrize("instance, name", [("\\$_AND_  _3_ (\n    .A(a[0]),\n    .B(a[1]),\n    .Y(_0_)\n  );", "$_AND_"),
                                            ("\\$lut  #(\n    .LUT(4'h8),\n    .WIDTH(32'd2)\n  ) _3_ (\n"
                                             "    .A(a),\n    .Y(_0_)\n  );", "$lut"),
                                            ("nor2 _3_ (\n    .A(a[0]),\n    .B(a[1]),\n    .Y(_0_)\n  );", "nor2")])
def test_a_cell_left_unmapped_fails(instance, name):
    text = NETLIST.replace("endmodule", f"  {instance}\nendmodule")
    with pytest.raises(MappingError, match=re.escape(name)):
        check_netlist(text, {"inv", "nand2"})


def test_a_netlist_without_cells_fails():
    with pytest.raises(MappingError, match="no cells"):
        check_netlist("module alu4(a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n", {"inv"})


def test_a_missing_yosys_fails(library, tmp_path, monkeypatch):
    monkeypatch.setattr(mapping.shutil, "which", lambda name: None)
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        map_design(ALU, "alu4", library, tmp_path / "map")


def test_the_written_libraries_of_a_report_are_mapped(library, tmp_path, capsys):
    report = tmp_path / "report.json"
    report.write_text('{"written": ["probe"]}')
    assert mapping.main(["--design", str(ALU), "--top", "alu4", "--out", str(tmp_path / "map"),
                         "--written", str(report)]) == 0
    assert "OpenSTA read probe with no warning; mapped alu4 onto it" in capsys.readouterr().out


@pytest.mark.parametrize("text", [None, "{}", '{"written": ["absent"]}', "not json"])
def test_a_missing_or_garbled_report_fails(tmp_path, text, capsys):
    report = tmp_path / "report.json"
    if text is not None:
        report.write_text(text)
    assert mapping.main(["--design", str(ALU), "--top", "alu4", "--out", str(tmp_path / "map"),
                         "--written", str(report)]) == 1
    assert "error:" in capsys.readouterr().err


def test_no_library_at_all_fails(tmp_path, capsys):
    assert mapping.main(["--design", str(ALU), "--top", "alu4", "--out", str(tmp_path / "map")]) == 1
    assert "no library" in capsys.readouterr().err


def test_opensta_reads_a_written_library_with_no_warning(library, tmp_path):
    mapping.read_with_opensta(library, tmp_path / "sta")


def test_opensta_warnings_fail_the_library(library, tmp_path):
    text = library.read_text().replace("direction : input;", "direction : inputs;", 1)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text)
    with pytest.raises(MappingError, match="OpenSTA reading garbled.lib"):
        mapping.read_with_opensta(garbled, tmp_path / "sta")
