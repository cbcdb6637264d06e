import shutil
from types import SimpleNamespace

import pytest
import yaml

from idle_leakage_lib.cells import retarget
from idle_leakage_lib.config import default_cell_file
from idle_leakage_lib.refine import (listed_cells, miss_line, MOST_POINTS, THIRD_FLOOR, THIRD_RELATIVE, Engine, Job, Outcome, Refined,
                                     RefineError, ThirdError, ThirdPoint, build_jobs, commit, find_load, grow_axes,
                                     largest_load, main, parse_timing, read_cells, read_kit, read_request,
                                     refine_grid, summary, table_errors, third_points, with_timing, worst_error)
from idle_leakage_lib.timing import Measured, Table, all_arcs, centre_points

CELL_FILE = default_cell_file()
INDEX_1 = [0.005, 0.01129, 0.02549, 0.05756, 0.13, 0.2935, 0.6627, 1.5]     # ns
INDEX_2 = [0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064]        # pF


def plane(transition, load):
    """A table that bilinear interpolation holds exactly, in seconds."""
    return 20e-12 + 50e-12 * transition + 3e-9 * load


def flat_table():
    return Table(INDEX_1, INDEX_2, [[plane(t, c) for c in INDEX_2] for t in INDEX_1])


def errors_with_one_point_off(axis, interval, share_of_bound, level=10.0):
    """Third-point errors of the plane with the direct figure at one point of `axis` moved off the
    table by share_of_bound times its bound; level 10 judges by the 2.5% and level 0.01 by the 1 ps floor."""
    table = Table(INDEX_1, INDEX_2, [[level * plane(t, c) for c in INDEX_2] for t in INDEX_1])
    points = third_points(INDEX_1, INDEX_2)
    moved = next(p for p in points if p.axis == axis and p.interval == interval)

    def direct(point):
        value = table.at(point.transition, point.load)
        if point != moved:
            return value
        # solve |value - direct| = share * max(relative * direct, floor) for direct above value
        relative = value / (1 - share_of_bound * THIRD_RELATIVE)
        return relative if THIRD_RELATIVE * relative > THIRD_FLOOR else value + share_of_bound * THIRD_FLOOR

    return table_errors(table, points, direct, "cell_rise", "test")


# THIRD POINTS

@pytest.mark.parametrize("axis", ["transition", "load"])
@pytest.mark.parametrize("level", [10.0, 0.01])
def test_a_third_point_just_past_its_bound_adds_a_point_on_its_own_axis(axis, level):
    errors = errors_with_one_point_off(axis, 3, 1.001, level)
    assert [e.point.axis for e in errors if e.misses] == [axis]
    growth = grow_axes(INDEX_1, INDEX_2, errors)
    grown, other = (growth.index_1, growth.index_2) if axis == "transition" else (growth.index_2, growth.index_1)
    start, kept = (INDEX_1, INDEX_2) if axis == "transition" else (INDEX_2, INDEX_1)
    assert other == kept
    assert len(grown) == len(start) + 1
    added = sorted(set(grown) - set(start))
    (missed,) = [e.point for e in errors if e.misses]
    place = missed.transition if axis == "transition" else missed.load
    assert start[3] < added[0] < start[4]
    assert added == [pytest.approx(place, rel=1e-3)]


@pytest.mark.parametrize("axis", ["transition", "load"])
@pytest.mark.parametrize("level", [10.0, 0.01])
def test_a_third_point_just_inside_its_bound_adds_nothing(axis, level):
    errors = errors_with_one_point_off(axis, 3, 0.999, level)
    assert not any(e.misses for e in errors)
    growth = grow_axes(INDEX_1, INDEX_2, errors)
    assert not growth.grew
    assert (growth.index_1, growth.index_2) == (INDEX_1, INDEX_2)


def test_third_points_lie_off_every_arithmetic_centre_of_a_grown_grid():
    errors = errors_with_one_point_off("load", 2, 2.0) + errors_with_one_point_off("transition", 5, 2.0)
    growth = grow_axes(INDEX_1, INDEX_2, errors)
    centres = {(p.transition, p.load) for p in centre_points(growth.index_1, growth.index_2)}
    thirds = third_points(INDEX_1, INDEX_2) + third_points(growth.index_1, growth.index_2)
    assert not centres & {(p.transition, p.load) for p in thirds}


@pytest.mark.parametrize("worse", [9, 4])
def test_an_axis_stops_at_its_most_points_keeping_the_worst_intervals(worse):
    axis = [0.0005 * 2 ** k for k in range(MOST_POINTS - 1)]
    errors = []
    for interval in (4, 9):
        point = ThirdPoint("load", interval, INDEX_1[0], axis[interval] * 1.2)
        errors.append(ThirdError(3.0 if interval == worse else 1.5, point, "cell_fall", "test", 0, 0))
    growth = grow_axes(INDEX_1, axis, errors)
    assert len(growth.index_2) == MOST_POINTS
    assert growth.added == [("load", pytest.approx(axis[worse] * 1.2, rel=1e-3))]
    assert growth.full == ["load"]
    again = grow_axes(INDEX_1, growth.index_2, errors)
    assert not again.grew and len(again.index_2) == MOST_POINTS


def test_an_interval_too_narrow_to_split_at_four_digits_is_reported_not_added():
    axis = [0.001, 0.0010001, 0.002]
    point = ThirdPoint("load", 0, INDEX_1[0], 0.00100005)
    error = ThirdError(2.0, point, "cell_fall", "test", 0, 0)
    growth = grow_axes(INDEX_1, axis, [error])
    assert not growth.grew and growth.narrow == [("load", 0)]


@pytest.mark.parametrize("axis", ["transition", "load"])
@pytest.mark.parametrize("worse_first", [True, False], ids=["worse first", "worse second"])
def test_the_worse_third_point_of_an_interval_places_the_new_point(axis, worse_first):
    index = INDEX_1 if axis == "transition" else INDEX_2
    low, high = index[3], index[4]
    near, far = low + (high - low) / 3, low + 2 * (high - low) / 3

    def error(ratio, place):
        point = (ThirdPoint(axis, 3, place, INDEX_2[0]) if axis == "transition"
                 else ThirdPoint(axis, 3, INDEX_1[0], place))
        return ThirdError(ratio, point, "cell_rise", "test", 0, 0)

    worse, lesser = error(3.0, far), error(1.5, near)
    growth = grow_axes(INDEX_1, INDEX_2, [worse, lesser] if worse_first else [lesser, worse])
    assert growth.added == [(axis, pytest.approx(far, rel=1e-3))]


@pytest.mark.parametrize("worse_first", [True, False], ids=["worse first", "worse second"])
def test_the_worst_third_point_of_a_round_is_the_largest_ratio(worse_first):
    worse = ThirdError(1.25, ThirdPoint("load", 2, INDEX_1[0], 0.003), "cell_fall", "test", 0, 0)
    lesser = ThirdError(1.2, ThirdPoint("load", 5, INDEX_1[0], 0.02), "cell_fall", "test", 0, 0)
    assert worst_error([worse, lesser] if worse_first else [lesser, worse]) is worse


# LOAD SEARCH

def test_the_load_search_finds_the_limit_of_a_rising_function_within_two_percent():
    calls = []

    def transition(load):
        calls.append(load)
        return 0.03 + 9.0 * load ** 0.9

    load, value = find_load(transition, 1.5, 0.0005)
    assert abs(value / 1.5 - 1) <= 0.02
    assert transition(load) == value
    assert len(calls) <= 1 + 16 + 10 + 1


def test_the_load_search_fails_where_the_limit_is_never_reached_or_already_passed():
    with pytest.raises(RefineError, match="still under"):
        find_load(lambda load: 0.1, 1.5, 0.0005)
    with pytest.raises(RefineError, match="already over"):
        find_load(lambda load: 1.6, 1.5, 0.0005)


def test_the_load_search_fails_when_its_halvings_run_out():
    with pytest.raises(RefineError, match="halvings"):
        find_load(lambda load: 1.0 if load < 0.1234567 else 2.0, 1.5, 0.0005, steps=3)


# FIGURES WITHOUT NGSPICE

class FormulaEngine:
    """Stands in for Engine with figures from a formula, and fails on a figure that was not measured first."""

    def __init__(self, formula):
        self.formula = formula       # (corner, arc, transition, load) -> Measured
        self.measured = set()
        self.lines = []

    def report(self, line):
        self.lines.append(line)

    def measure(self, cell, sources, points):
        self.measured |= {(corner.name, arc.label, Engine.place(arc, p)) for corner, arc in sources for p in points}

    def figure(self, cell, corner, arc, transition, load):
        placed = Engine.place(arc, (transition, load))
        assert (corner.name, arc.label, placed) in self.measured
        return self.formula(corner, arc, *placed)


HEADER = {"time_scale": 1e-9, "capacitance_scale": 1e-12, "default_max_transition": 1.5}
ARC = SimpleNamespace(label="A_Y", kinds=("cell_rise",), one_dimensional=False)


def sloped_figures(rise_slope, fall_slope, transition, load):
    """Output transitions of 30 ps plus slope times load (ns/pF), and a plane for the delays."""
    rise, fall = (1e-9 * (0.03 + slope * load) for slope in (rise_slope, fall_slope))
    return Measured(plane(transition, load), plane(transition, load), rise, fall, transition * 1e-9)


# LARGEST LOAD

@pytest.mark.parametrize("slow_first", [True, False], ids=["slow corner first", "slow corner second"])
@pytest.mark.parametrize("slow_edge", ["rise", "fall"])
def test_the_largest_load_follows_the_slowest_corner_and_edge(slow_first, slow_edge):
    # the slow corner reaches 1.5 ns at 0.0735 pF on its slow edge, and every other figure at 0.147 pF or more
    slopes = {"cold": (10.0, 5.0), "hot": (20.0, 10.0)}
    corners = [SimpleNamespace(name="hot"), SimpleNamespace(name="cold")]
    if not slow_first:
        corners.reverse()

    def formula(corner, arc, transition, load):
        fast, slow = sorted(slopes[corner.name])
        return sloped_figures(*((slow, fast) if slow_edge == "rise" else (fast, slow)), transition, load)

    engine = FormulaEngine(formula)
    load, reached, slowest = largest_load(engine, HEADER, None, [(corner, ARC) for corner in corners])
    assert slowest == "hot"
    assert abs(reached / 1.5 - 1) <= 0.02
    assert load == pytest.approx((1.5 - 0.03) / 20, rel=0.03)


# ROUNDS

def step_formula(step_load, step=100e-12):
    """The plane with a step of `step` in every delay above step_load, which no index can follow."""

    def formula(corner, arc, transition, load):
        delay = plane(transition, load) + (step if load > step_load else 0.0)
        return Measured(delay, delay, delay, delay, transition * 1e-9)

    return formula


HOT = SimpleNamespace(name="125C_1v95")


def test_a_plane_needs_one_round_and_leaves_no_miss():
    grid = refine_grid(FormulaEngine(step_formula(1.0)), None, [(HOT, ARC)], INDEX_1, INDEX_2, "hvt inv_1")
    assert (grid.index_1, grid.index_2, grid.rounds) == (INDEX_1, INDEX_2, 1)
    assert grid.errors and not grid.misses and not grid.narrow


def full_axis_grid():
    """A load axis one point short of MOST_POINTS with a step inside interval 5."""
    index_2 = [float(f"{0.0005 * 2 ** k:.4g}") for k in range(MOST_POINTS - 1)]   # as the cell file writes them
    step_load = (index_2[5] + index_2[6]) / 2
    engine = FormulaEngine(step_formula(step_load))
    return refine_grid(engine, None, [(HOT, ARC)], INDEX_1, index_2, "hvt buf_1"), engine


def narrow_interval_grid():
    """A load interval whose third points round onto its ends at four digits, with a step inside it."""
    index_2 = [0.0005, 0.001, 0.001001, 0.002, 0.004]
    return refine_grid(FormulaEngine(step_formula(0.0010005)), None, [(HOT, ARC)], INDEX_1, index_2,
                       "hvt buf_1")


def test_a_full_axis_that_still_misses_keeps_its_misses():
    grid, engine = full_axis_grid()
    assert len(grid.index_2) == MOST_POINTS and grid.index_1 == INDEX_1
    assert grid.rounds == 2
    assert grid.misses and all(e.point.axis == "load" for e in grid.misses)
    assert f"hvt buf_1 round 2: 8 x {MOST_POINTS}" in engine.lines[-1]


def test_an_interval_too_narrow_to_split_that_still_misses_keeps_its_misses():
    grid = narrow_interval_grid()
    assert grid.narrow == [("load", 1)] and grid.rounds == 1
    assert {(e.point.axis, e.point.interval) for e in grid.misses} == {("load", 1)}
    assert len(grid.misses) == 2 * len(INDEX_1)


# COMMIT

def refined(base, grid):
    full = ["load"] if len(grid.index_2) >= MOST_POINTS else []
    return Refined("hvt", base, f"sky130_fd_sc_hd__{base}", grid.index_1, grid.index_2, worst_error(grid.errors),
                   full, grid.narrow, HOT.name, 1.5, grid.rounds, grid.misses)


def clean_outcome():
    grid = refine_grid(FormulaEngine(step_formula(1.0)), None, [(HOT, ARC)], INDEX_1, INDEX_2, "hvt inv_1")
    return Outcome(Job("hvt", "inv_1", None, [HOT]), refined("inv_1", grid))


def timing_of(path, flavour):
    return yaml.safe_load(path.read_text())["flavours"][flavour]["timing"]


@pytest.mark.parametrize("case", ["full axis", "narrow interval"])
def test_a_cell_that_still_misses_fails_and_keeps_its_committed_indices(tmp_path, capsys, case):
    grid = full_axis_grid()[0] if case == "full axis" else narrow_interval_grid()
    path = tmp_path / "cells.yaml"
    shutil.copy(CELL_FILE, path)
    before = yaml.safe_load(path.read_text())

    run = "python -m idle_leakage_lib.refine --timing hvt:125:1.95:inv_1,buf_1"
    status = commit(path, [clean_outcome(), Outcome(Job("hvt", "buf_1", None, [HOT]), refined("buf_1", grid))], run)
    out = capsys.readouterr().out
    assert status == 1

    missed = [line for line in out.splitlines() if line.startswith("MISSED hvt buf_1: ")]
    assert len(missed) == len(grid.misses)
    for line, error in zip(missed, grid.misses):
        assert f"third point {error.ratio:.2f} of its bound, cell_rise 125C_1v95 A_Y at " in line
        assert f"{error.point.load:.4g} pF (load axis): {error.table * 1e12:.4g} ps in the table against " \
               f"{error.direct * 1e12:.4g} ps run directly" in line
    assert f"FAILED hvt buf_1: {len(grid.misses)} third points still miss" in out

    after = yaml.safe_load(path.read_text())
    assert after["flavours"]["hvt"]["timing"]["buf_1"] == before["flavours"]["hvt"]["timing"]["buf_1"]
    assert after["flavours"]["hvt"]["timing"]["inv_1"] == {"index_1": INDEX_1, "index_2": INDEX_2, "run": run}
    after["flavours"]["hvt"]["timing"]["inv_1"] = before["flavours"]["hvt"]["timing"]["inv_1"]
    assert after == before


@pytest.mark.parametrize("rows, status", [(["ill:refine:hvt/buf_1"], 0), (["ill:refine:hvt/inv_1"], 1), ([], 1)])
def test_a_cell_that_still_misses_is_kept_with_its_misses_only_where_the_list_names_it(tmp_path, capsys, rows,
                                                                                       status):
    grid = full_axis_grid()[0]
    path = tmp_path / "cells.yaml"
    shutil.copy(CELL_FILE, path)
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{row}  third points still miss\n" for row in rows) + "ill:check  not built yet\n")
    before = timing_of(path, "hvt")["buf_1"]
    outcome = Outcome(Job("hvt", "buf_1", None, [HOT]), refined("buf_1", grid))
    assert commit(path, [outcome], "run", listed_cells(pending)) == status
    out = capsys.readouterr().out
    entry = timing_of(path, "hvt")["buf_1"]
    if status:
        assert "the pending list has no row ill:refine:hvt/buf_1" in out and entry == before
        return
    assert "KEPT hvt buf_1: written with its" in out
    assert entry["misses"] == [miss_line(error) for error in grid.misses]
    assert (entry["index_1"], entry["index_2"]) == (grid.index_1, grid.index_2)


def test_a_missing_or_garbled_pending_list_fails(tmp_path):
    with pytest.raises(RefineError, match="missing"):
        listed_cells(tmp_path / "pending")
    (tmp_path / "pending").write_text("ill:refine:hvt/buf_1\n")
    with pytest.raises(RefineError, match="not a row"):
        listed_cells(tmp_path / "pending")


def test_a_clean_cell_is_written_and_passes(tmp_path, capsys):
    path = tmp_path / "cells.yaml"
    shutil.copy(CELL_FILE, path)
    assert commit(path, [clean_outcome()], "run") == 0
    assert "MISSED" not in capsys.readouterr().out
    assert timing_of(path, "hvt")["inv_1"] == {"index_1": INDEX_1, "index_2": INDEX_2, "run": "run"}


def test_a_cell_whose_runs_failed_is_named_and_not_written(tmp_path, capsys):
    path = tmp_path / "cells.yaml"
    shutil.copy(CELL_FILE, path)
    failed = Outcome(Job("hvt", "buf_1", None, [HOT]), error=RefineError("no load between 1 and 2"))
    assert commit(path, [failed], "run") == 1
    assert "FAILED hvt buf_1: no load between 1 and 2" in capsys.readouterr().out
    assert path.read_text() == CELL_FILE.read_text()


def test_the_summary_line_gives_cells_time_workers_runs_points_and_cpu():
    assert summary(3, 12.34, 2, 5, 160, 45.67) == ("3 cells in 12.3 s wall with 2 workers, 5 runs of 160 points, "
                                                    "45.7 s ngspice CPU")


# COMMAND LINE

def flavours():
    return read_cells(CELL_FILE)["flavours"]


def test_timing_items_give_cells_in_the_cell_files_order_with_their_corners():
    chosen = parse_timing(["hvt:25:1.80", "hvt:125:1.95:nor2_4,inv_1,buf_1"], flavours())
    assert list(chosen["hvt"]) == ["inv_1", "buf_1", "nand3_1", "nor2_4", "a21oi_1", "mux2i_1", "xor2_1", "ebufn_2"]
    assert [c.name for c in chosen["hvt"]["nor2_4"]] == ["025C_1v80", "125C_1v95"]
    assert [c.name for c in chosen["hvt"]["xor2_1"]] == ["025C_1v80"]


@pytest.mark.parametrize("item", [
    "hvt:125", "hvt:125:1.95:inv_1:buf_1", ":25:1.80", "hvt:hot:1.95", "hvt:125:", "hvt:nan:1.80",
    "hvt:125:1.951", "hvt:125:1.619", "hvt:125:1.95:", "hvt:125:1.95:inv_1,", "hvt:125:1.95:nand9_1",
    "g5v0:25:5.0:xor2_1", "noflavour:25:1.80"])
def test_a_missing_or_garbled_timing_item_fails(item):
    with pytest.raises(RefineError):
        parse_timing([item], flavours())


def test_a_cell_named_twice_in_one_item_is_taken_once():
    chosen = parse_timing(["hvt:125:1.95:inv_1,inv_1"], flavours())
    assert list(chosen) == ["hvt"]
    assert {base: [c.name for c in corners] for base, corners in chosen["hvt"].items()} == {"inv_1": ["125C_1v95"]}


def test_the_same_corner_twice_fails():
    with pytest.raises(RefineError, match="twice"):
        parse_timing(["hvt:125:1.95:inv_1", "hvt:125.0:1.950:buf_1"], flavours())


def test_the_command_fails_before_any_run_on_bad_input(tmp_path, capsys):
    copy = tmp_path / "cells.yaml"
    shutil.copy(CELL_FILE, copy)
    with pytest.raises(SystemExit) as stop:
        main(["--cells", str(copy)])
    assert stop.value.code == 2
    assert main(["--cells", str(copy), "--timing", "hvt:125"]) == 1
    assert main(["--cells", str(tmp_path / "missing.yaml"), "--timing", "hvt:125:1.95"]) == 1
    (tmp_path / "garbled.yaml").write_text("kit: [sky130A\n")
    assert main(["--cells", str(tmp_path / "garbled.yaml"), "--timing", "hvt:125:1.95"]) == 1
    assert "not YAML" in capsys.readouterr().err
    assert copy.read_text() == CELL_FILE.read_text()


def test_a_request_needs_a_cell_file_and_a_worker(tmp_path):
    path, config, chosen = read_request(str(CELL_FILE), ["hvt:125:1.95:inv_1"], 1)
    assert path == CELL_FILE and list(config["flavours"]) == list(flavours())
    assert list(chosen["hvt"]) == ["inv_1"]
    assert read_request(None, ["hvt:125:1.95:inv_1"], 1)[0] == CELL_FILE
    with pytest.raises(RefineError, match="-j"):
        read_request(str(CELL_FILE), ["hvt:125:1.95:inv_1"], 0)
    with pytest.raises(RefineError, match="not found"):
        read_request(str(tmp_path / "missing.yaml"), ["hvt:125:1.95:inv_1"], 1)


def test_the_jobs_are_one_a_cell_with_its_corners_and_need_a_flavour_of_the_kit():
    _, config, chosen = read_request(None, ["hvt:125:1.95:inv_1,buf_1", "hvt:25:1.80:buf_1"], 2)
    setup = read_kit(config, chosen)
    jobs = build_jobs(setup, chosen)
    assert [(j.flavour, j.base, j.cell.name, [c.name for c in j.corners]) for j in jobs] == [
        ("hvt", "inv_1", "sky130_fd_sc_hd__inv_1", ["125C_1v95"]),
        ("hvt", "buf_1", "sky130_fd_sc_hd__buf_1", ["125C_1v95", "025C_1v80"])]
    with pytest.raises(RefineError, match="noflavour is not offered"):
        build_jobs(setup, {"noflavour": chosen["hvt"]})


# CELL FILE

def entry(last, run="python -m idle_leakage_lib.refine --cells c.yaml --timing hvt:125:1.95 -j 2, run on 2026-12-19"):
    return {"index_1": [0.005, 0.01129, 1.5], "index_2": [0.0005, last], "run": run}


def without_timing(text):
    kept, skip = [], None
    for line in text.splitlines():
        indent = len(line) - len(line.lstrip())
        if skip is not None and (not line.strip() or indent > skip):
            continue
        skip = indent if line.strip() == "timing:" else None
        if skip is None:
            kept.append(line)
    return kept


def test_writing_timing_keeps_every_other_key_and_comment():
    # the committed cell file with its timing blocks taken out
    original = "\n".join(without_timing(CELL_FILE.read_text())) + "\n"
    first = with_timing(original, {"hvt": {"nor2_4": entry(0.05)}, "g5v0": {"inv_1": entry(0.2)}})
    second = with_timing(first, {"hvt": {"inv_1": entry(0.03), "nor2_4": entry(0.07)}})

    assert without_timing(second) == original.splitlines()
    assert "header: tt_025C_1v80          # the kit Liberty" in second
    assert "# nor2_4 gives ABC its two-input gate" in second

    before, after = yaml.safe_load(original), yaml.safe_load(second)
    timing = {name: flavour.pop("timing", None) for name, flavour in after["flavours"].items()}
    assert after == before
    assert list(timing["hvt"]) == ["inv_1", "nor2_4"]
    assert timing["hvt"]["nor2_4"] == entry(0.07)
    assert timing["g5v0"] == {"inv_1": entry(0.2)}
    assert timing["lvt"] is None and timing["std"] is None
    assert with_timing(second, {"hvt": {"inv_1": entry(0.03)}}) == second


def test_small_index_values_read_back_as_numbers():
    text = with_timing(CELL_FILE.read_text(), {"std": {"inv_1": entry(0.00004)}})
    assert yaml.safe_load(text)["flavours"]["std"]["timing"]["inv_1"]["index_2"] == [0.0005, 0.00004]


# ARCS WITHOUT A LOAD AXIS

def test_an_arc_without_a_load_axis_is_run_once_a_transition(kit, cdl):
    hvt = kit.discover_flavours(report=lambda line: None)["hvt"]
    cell = retarget(kit, cdl[kit.cell_name("ebufn_2")], hvt)
    by_type = {arc.timing_type: arc for arc in all_arcs(cell)}
    assert Engine.place(by_type["three_state_disable"], (0.1, 0.02)) == (0.1, None)
    assert Engine.place(by_type["three_state_enable"], (0.1, 0.02)) == (0.1, 0.02)
    assert Engine.place(by_type["combinational"], (0.1, 0.02)) == (0.1, 0.02)
