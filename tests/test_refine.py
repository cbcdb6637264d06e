import shutil

import pytest
import yaml

from idle_leakage_lib.cells import retarget
from idle_leakage_lib.config import default_cell_file
from idle_leakage_lib.refine import (MOST_POINTS, THIRD_FLOOR, THIRD_RELATIVE, Engine, RefineError, ThirdError,
                                     ThirdPoint, find_load, grow_axes, main, parse_timing, read_cells, table_errors,
                                     third_points, with_timing)
from idle_leakage_lib.timing import Table, all_arcs, centre_points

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


def test_an_axis_stops_at_its_most_points_keeping_the_worst_intervals():
    axis = [0.0005 * 2 ** k for k in range(MOST_POINTS - 1)]
    errors = []
    for interval, ratio in ((4, 1.5), (9, 3.0)):
        point = ThirdPoint("load", interval, INDEX_1[0], axis[interval] * 1.2)
        errors.append(ThirdError(ratio, point, "cell_fall", "test", 0, 0))
    growth = grow_axes(INDEX_1, axis, errors)
    assert len(growth.index_2) == MOST_POINTS
    assert growth.added == [("load", pytest.approx(axis[9] * 1.2, rel=1e-3))]
    assert growth.full == ["load"]
    again = grow_axes(INDEX_1, growth.index_2, errors)
    assert not again.grew and len(again.index_2) == MOST_POINTS


def test_an_interval_too_narrow_to_split_at_four_digits_is_reported_not_added():
    axis = [0.001, 0.0010001, 0.002]
    point = ThirdPoint("load", 0, INDEX_1[0], 0.00100005)
    error = ThirdError(2.0, point, "cell_fall", "test", 0, 0)
    growth = grow_axes(INDEX_1, axis, [error])
    assert not growth.grew and growth.narrow == [("load", 0)]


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
    "g5v0:25:5.0:xor2_1", "svt:25:1.80"])
def test_a_missing_or_garbled_timing_item_fails(item):
    with pytest.raises(RefineError):
        parse_timing([item], flavours())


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
