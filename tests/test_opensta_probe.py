import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "opensta_probe.lib"
NETLIST = CASES / "opensta_probe.v"
LIBRARY_READ = "probe: library read"
NANOWATT = 1e-9
TOLERANCE = 1e-4

# leakage figures of opensta_probe.lib, nW
INVERTER_VPWR = {"A": 2.0, "!A": 3.0}
INVERTER_VPB = {"A": 7.0, "!A": 11.0}
NAND_STATES = {"A&B": 5.0, "!A&!B": 1.5}
NAND_CELL_LEAKAGE = 4.0


def run_sta(directory, top, duties):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta (OpenSTA) is not on PATH", pytrace=False)

    # -activity needs a clock, which a combinational design lacks (error 307)
    lines = [f"read_liberty {LIBRARY}", f'puts "{LIBRARY_READ}"',
             f"read_verilog {NETLIST}", f"link_design {top}"]
    lines += [f"set_power_activity -input_port {port} -duty {duty} -density 0" for port, duty in duties.items()]
    lines.append("report_power -digits 6")
    script = directory / "probe.tcl"
    script.write_text("\n".join(lines) + "\n")

    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=directory,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=60)
    output = result.stdout
    assert result.returncode == 0, output

    # library messages
    assert LIBRARY_READ in output, output
    reading = output.split(LIBRARY_READ)[0]
    messages = [line for line in reading.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]
    assert not messages, "OpenSTA complained reading the library:\n" + "\n".join(messages)
    return output


def total_leakage(output):
    lines = output.splitlines()
    headers = [line.split() for line in lines if line.split()[:1] == ["Group"]]
    totals = [line.split() for line in lines if line.split()[:1] == ["Total"]]
    if len(headers) != 1 or "Leakage" not in headers[0]:
        pytest.fail("no single report_power header with a Leakage column:\n" + output)
    if len(totals) != 1:
        pytest.fail("no single Total row in report_power:\n" + output)

    column = headers[0].index("Leakage")
    if len(totals[0]) <= column:
        pytest.fail("Total row has no Leakage figure:\n" + output)
    try:
        return float(totals[0][column])
    except ValueError:
        pytest.fail(f"Leakage figure {totals[0][column]!r} of the Total row is not a number:\n" + output)


def test_leakage_counts_only_primary_power(tmp_path):
    duty = 0.25
    output = run_sta(tmp_path, "probe_pg_top", {"a": duty})

    # hand-weighted states
    weights = {"A": duty, "!A": 1 - duty}
    primary = sum(weights[when] * value for when, value in INVERTER_VPWR.items())
    bias = sum(weights[when] * value for when, value in INVERTER_VPB.items())

    total = total_leakage(output)
    assert total == pytest.approx(primary * NANOWATT, rel=TOLERANCE)
    assert total != pytest.approx((primary + bias) * NANOWATT, rel=TOLERANCE)


def test_cell_leakage_fills_uncovered_states(tmp_path):
    duty_a, duty_b = 0.9, 0.3
    output = run_sta(tmp_path, "probe_partial_top", {"a": duty_a, "b": duty_b})

    # hand-weighted states
    weights = {"A&B": duty_a * duty_b, "!A&!B": (1 - duty_a) * (1 - duty_b)}
    given = sum(weights[when] * value for when, value in NAND_STATES.items())
    uncovered = 1 - sum(weights.values())
    expected = given + NAND_CELL_LEAKAGE * uncovered

    total = total_leakage(output)
    assert total == pytest.approx(expected * NANOWATT, rel=TOLERANCE)
    assert total != pytest.approx(given * NANOWATT, rel=TOLERANCE)
