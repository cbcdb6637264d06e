import json

import pytest


@pytest.fixture(scope="module")
def speed(load_script):
    return load_script("benchmarks/char_speed.py")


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


# THE TWO-EDGE FORM
# The benchmark prices char's deck against the form before it, in which the falling input edge followed
# the rising one in the same transient. At std mux2i_1 A0 to Y with A1 and S low, 5 ps and 0.5 fF, that
# form read rise_transition 49.20 ps against 53.88 ps from DC.

def test_two_edge_form_has_both_edges_in_one_transient_and_reads_the_second_edge_fast(speed, kit, flavours, cdl,
                                                                                       runner, subset_models):
    from idle_leakage_lib.cells import retarget
    from idle_leakage_lib.leakage import Corner
    from idle_leakage_lib.timing import Point, Thresholds, run_arc, timing_arcs

    cell = retarget(kit, cdl[kit.cell_name("mux2i_1")], flavours["std"])
    (arc,) = [a for a in timing_arcs(cell) if a.pin == "A0" and a.side_vector == {"A1": 0, "S": 0}]
    thresholds = Thresholds.from_header(kit.header("tt_025C_1v80"))
    corner, point = Corner(25, 1.8), Point(5e-12, 0.5e-15)
    deck, _ = speed.two_edge_deck(cell, arc, corner, thresholds, [point], subset_models[0])
    sources = [line for line in deck.splitlines() if line.startswith("alter @vin[pwl]")]
    # five corners, so two input edges, in each transient
    assert len(sources) == 2 and all(len(line.split("= [")[1].split("]")[0].split()) == 10 for line in sources)

    (two_edge,), result = speed.run_two_edge(runner, cell, arc, corner, thresholds, [point], *subset_models)
    assert result.failures == []
    (from_dc,), result = run_arc(runner, cell, arc, corner, thresholds, [point], *subset_models)
    assert result.failures == []
    print(f"\nmux2i_1 A0 rise_transition: two edges {two_edge.rise_transition * 1e12:.2f} ps, "
          f"from DC {from_dc.rise_transition * 1e12:.2f} ps")
    assert two_edge.rise_transition < 0.95 * from_dc.rise_transition
    # the first output edge of the two-edge form starts from DC as well, and agrees
    assert two_edge.fall_transition == pytest.approx(from_dc.fall_transition, rel=1e-3)


# WINDOW FORMS

def figures(**values):
    from idle_leakage_lib.timing import Measured
    base = {"cell_rise": 100e-12, "cell_fall": 100e-12, "rise_transition": 50e-12, "fall_transition": 50e-12,
            "input_transition": 10e-12}
    return Measured(**{**base, **values})


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_move_picks_the_larger_of_two_moves_in_either_order(speed, reverse):
    from idle_leakage_lib.timing import Arc, Point
    arc = Arc("A", "Y", (), False)
    points = [Point(10e-12, 1e-15), Point(20e-12, 2e-15)]
    today = [figures(), figures()]
    new = [figures(cell_rise=100.15e-12), figures(fall_transition=50.2e-12)]
    if reverse:
        points, today, new = points[::-1], today[::-1], new[::-1]
    move = speed.largest_move(arc, points, today, new)
    # 0.2 ps over the 0.1 ps floor is twice the limit; 0.15 ps over 0.1 ps, 1.5 times
    assert (move["kind"], move["transition_s"], move["over_limit"]) == ("fall_transition", 20e-12,
                                                                       pytest.approx(2.0))


@pytest.mark.parametrize("value, over", [(1000.99e-12, False), (1001.01e-12, True), (100.099e-12, False),
                                         (100.101e-12, True)])
def test_largest_move_limit_is_a_tenth_of_a_percent_or_a_tenth_of_a_ps(speed, value, over):
    from idle_leakage_lib.timing import Arc, Point
    arc = Arc("A", "Y", (), False)
    before = 1000e-12 if value > 500e-12 else 100e-12
    move = speed.largest_move(arc, [Point(10e-12, 1e-15)], [figures(cell_rise=before)], [figures(cell_rise=value)])
    assert (move["over_limit"] > 1) is over
