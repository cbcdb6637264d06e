import pytest

from idle_leakage_lib.pending import PendingError, gate_rows, main, read_pending, recorded_error


def test_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\n\nill:cells:nor2_4   not characterised yet\nhvt:arcs:*/x/y  tool: seen\n")
    assert read_pending(path) == [("ill:cells:nor2_4", "not characterised yet"), ("hvt:arcs:*/x/y", "tool: seen")]
    assert main([str(path)]) == 0


@pytest.mark.parametrize("text", ["ill:cells:nor2_4\n", "nokey at all here\n"])
def test_garbled_row_fails(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(PendingError):
        read_pending(path)
    assert main([str(path)]) == 1


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError):
        read_pending(tmp_path / "pending")
    assert main([str(tmp_path / "pending")]) == 1


@pytest.mark.parametrize("row", ["ill:compare:kit_median 31% at 25 C", "ill:predict:x misses off-grid by 7%",
                                 "ill:char:y unseen points miss", "ill:check:z a timed path is 12% off"])
def test_a_gate_row_fails(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text(row + "\n")
    assert gate_rows(read_pending(path))
    assert main([str(path)]) == 1


def test_rows_that_signoff_judges_are_left_to_it(tmp_path):
    path = tmp_path / "pending"
    path.write_text("hvt:liberty:sky130_fd_sc_hd__nor2_4/tt_025C_1v80/present  kit median 122% at 25 C\n")
    assert gate_rows(read_pending(path)) == []
    assert main([str(path)]) == 0


@pytest.mark.parametrize("reason, waived", [
    ("left out of the product library by the kit median (bound 25%): inv_1 43.6%", False),
    ("left out of the predicted libraries of lvt: worst midpoint xor2_1 A&B at 58 C 1.8 V, +6.1%", False),
    ("the kit median is 43.6%, left out of the product library later", True),
    ("kit median 43.6% at 25 C; left out", True)])
def test_a_gate_row_stands_only_as_what_the_gate_left_out(tmp_path, reason, waived):
    path = tmp_path / "pending"
    path.write_text(f"ill:kit-median:hvt/tt_025C_1v80  {reason}\n")
    assert bool(gate_rows(read_pending(path))) is waived
    assert main([str(path)]) == int(waived)


@pytest.mark.parametrize("reason, label, error", [
    ("report_power +15.84% from ngspice (500.876 against 432.393 pW)", "report_power", 0.1584),
    ("tool: rising input +19.06% (OpenSTA 98.1 ps), falling input -3.5%", "falling input", -0.035),
    ("tool: rising input +19.06% (OpenSTA 98.1 ps), falling input -3.5%", "rising input", 0.1906),
])
def test_a_listed_miss_records_its_error(reason, label, error):
    assert recorded_error(reason, label) == pytest.approx(error, abs=1e-12)


@pytest.mark.parametrize("reason", ["report_power 15.84% from ngspice", "report_power +15.84 % from ngspice",
                                    "report_power +15.84% and report_power -1.00%", "report_power_x +15.84%",
                                    "the figure is lost"])
def test_a_reason_without_its_error_once_fails(reason):
    with pytest.raises(PendingError, match="not once"):
        recorded_error(reason, "report_power")
