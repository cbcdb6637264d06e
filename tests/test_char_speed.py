import importlib.util
import json
from pathlib import Path

import pytest

BENCHMARK = Path(__file__).resolve().parent.parent / "benchmarks" / "char_speed.py"


@pytest.fixture(scope="module")
def speed():
    spec = importlib.util.spec_from_file_location("char_speed", BENCHMARK)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def good_report():
    return {"workers": 8, "wall_s": 700.0, "ngspice_cpu_s": 2400.0,
            "timing_cost": {"wall_s": 450.0, "ngspice_cpu_s": 1800.0, "points": 12000},
            "timing": [{"cell": "sky130_fd_sc_hd__inv_1", "arcs": 1}, {"cell": "sky130_fd_sc_hd__nor2_4", "arcs": 4}],
            "written": ["hvt_125C_1v95", "std_025C_1v80"]}


def write(folder, data):
    path = folder / "report.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


# FAILURES

def test_missing_report_fails(speed, tmp_path):
    with pytest.raises(speed.BenchmarkError, match="no char report"):
        speed.read_report(tmp_path / "report.json")


def test_garbled_report_fails(speed, tmp_path):
    with pytest.raises(speed.BenchmarkError, match="not a JSON report"):
        speed.read_report(write(tmp_path, '{"workers": 8, "timing_cost": {"points"'))


@pytest.mark.parametrize("cost", ["absent", None])
def test_report_without_timing_cost_fails(speed, tmp_path, cost):
    data = good_report()
    if cost == "absent":
        del data["timing_cost"]
    else:
        data["timing_cost"] = cost
    with pytest.raises(speed.BenchmarkError, match="has no timing_cost"):
        speed.read_report(write(tmp_path, data))


@pytest.mark.parametrize("key, value, message", [
    ("points", "many", "points is 'many'"),
    ("points", 0, "no timed point"),
    ("ngspice_cpu_s", 0.0, "came from the cache"),
    ("ngspice_cpu_s", 3000.0, "more timing CPU"),
])
def test_bad_timing_cost_fails(speed, tmp_path, key, value, message):
    data = good_report()
    data["timing_cost"][key] = value
    with pytest.raises(speed.BenchmarkError, match=message):
        speed.read_report(write(tmp_path, data))


def test_missing_report_exits_non_zero(speed, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(speed, "measure_units", lambda jobs: {})
    monkeypatch.setattr(speed, "BUILD", tmp_path / "benchmark")
    assert speed.main(["--report", str(tmp_path / "none.json")]) == 1
    assert "no char report" in capsys.readouterr().err
    assert "no char report" in json.loads((tmp_path / "benchmark" / "char_speed.json").read_text())["error"]


# GOOD REPORT

def test_good_report(speed, tmp_path):
    report = speed.read_report(write(tmp_path, good_report()))
    assert report.cpu_s_per_point == pytest.approx(0.15)
    assert report.timing_on_cores_s == pytest.approx(900.0)
    assert (report.workers, report.points, report.cells, report.arcs) == (8, 12000, 2, 5)
    assert report.rest_cpu_s == pytest.approx(600.0)


def test_budget_table(speed, tmp_path):
    report = speed.read_report(write(tmp_path, good_report()))
    lines = speed.budget_table(report, ".venv/bin/python benchmarks/char_speed.py", "2026-12-19")
    assert "2026-12-19" in lines[0] and "benchmarks/char_speed.py" in lines[0]
    timing = next(line for line in lines if line.startswith("| timing"))
    assert "12000 points, 5 arcs of 2 cells" in timing
    assert "| 1800 s | 15.0 min |" in timing
