import pytest

from idle_leakage_lib import char as char_module
from idle_leakage_lib.grid import (HALF_FLOOR, MOST_SUPPLIES, MOST_TEMPS, GridError, Probe, lines_to_add,
                                   midpoint_temperatures, midpoints, miss_share, probe_line, refinement_points,
                                   third_supplies, third_temperatures, worst_by_interval)
from idle_leakage_lib.leakage import Corner


def test_third_points_in_inverse_temperature_by_hand():
    """25 to 100 C: 1/T runs from 1/298.15 to 1/373.15 K^-1; a third of the way is 1/319.56 K, 46.41 C, and two
    thirds 1/344.28 K, 71.13 C, rounded to 46 and 71 C. The midpoint, 1/331.46 K, is 58.31 C."""
    assert third_temperatures([25.0, 100.0]) == [((25.0, 100.0), 46.0), ((25.0, 100.0), 71.0)]
    assert midpoint_temperatures([25.0, 100.0]) == [((25.0, 100.0), 58.0)]
    # -40 to 25 C: -21.73 and -0.35 C
    assert [t for _, t in third_temperatures([-40.0, 25.0])] == [-22.0, -0.0]


def test_an_interval_too_narrow_for_its_points_drops_them():
    """100 to 102 C: the third points 100.66 and 101.33 C round to 101 C twice, which is kept once;
    100 to 101 C holds none."""
    assert third_temperatures([100.0, 102.0]) == [((100.0, 102.0), 101.0)]
    assert third_temperatures([100.0, 101.0]) == []


def test_third_supplies_round_to_ten_millivolts():
    assert third_supplies([1.62, 1.80, 1.95]) == [((1.62, 1.80), 1.68), ((1.62, 1.80), 1.74),
                                                  ((1.80, 1.95), 1.85), ((1.80, 1.95), 1.90)]


def test_midpoints_of_the_whole_gate_and_of_the_nominal_subset():
    temps, vdds = [25.0, 100.0, 125.0], [1.62, 1.80, 1.95]
    every = midpoints(temps, vdds)
    # 2 temperature midpoints x 3 supplies, 2 supply midpoints x 3 temperatures, 2 x 2 centres
    assert len(every) == 6 + 6 + 4
    assert (58.0, 1.71, "centre") in every and (125.0, 1.88, "supply midpoint") in every
    subset = midpoints(temps, vdds, (1.80,))
    assert subset == [(58.0, 1.80, "temperature midpoint"), (112.0, 1.80, "temperature midpoint"),
                      (25.0, 1.71, "supply midpoint"), (25.0, 1.88, "supply midpoint"),
                      (125.0, 1.71, "supply midpoint"), (125.0, 1.88, "supply midpoint")]
    with pytest.raises(GridError, match="nominal supply 1.7 V is not a grid supply"):
        midpoints(temps, vdds, (1.70,))


def probe(share_of_half, measured=100e-12, axis="temperature", interval=(25.0, 100.0), temp=71.0, vdd=1.80):
    """A probe that misses by share_of_half of half the bound, above the measured figure."""
    half = max(0.025 * measured, HALF_FLOOR)
    return Probe(axis, interval, temp, vdd, "inv", "A", measured, measured + share_of_half * half, "run")


@pytest.mark.parametrize("measured", [100e-12, 2e-12])   # 2.5% of 100 pW is 2.5 pW; 2 pW is under the 0.25 pW floor
def test_refinement_adds_a_line_just_past_half_the_bound_and_not_just_inside(measured):
    assert miss_share(probe(1.001, measured).predicted, measured) == pytest.approx(1.001)
    assert lines_to_add([probe(1.001, measured)], [25.0, 100.0], [1.80]) == ([71.0], [], [])
    assert lines_to_add([probe(0.999, measured)], [25.0, 100.0], [1.80]) == ([], [], [])
    supply = probe(1.001, measured, axis="supply", interval=(1.80, 1.95), temp=25.0, vdd=1.85)
    assert lines_to_add([supply], [25.0, 100.0], [1.80, 1.95]) == ([], [1.85], [])


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_third_point_of_an_interval_is_added_in_either_order(order):
    first, second = probe(1.5, temp=46.0), probe(3.0, temp=71.0)
    probes = [first, second][::order]
    assert worst_by_interval(probes)[("temperature", (25.0, 100.0))] is second
    assert lines_to_add(probes, [25.0, 100.0], [1.80]) == ([71.0], [], [])


def test_an_axis_at_its_limit_refuses_the_line_and_names_it():
    temps = [float(t) for t in range(0, MOST_TEMPS * 10, 10)]
    found = probe(2.0, interval=(0.0, 10.0), temp=3.0)
    assert lines_to_add([found], temps, [1.80]) == ([], [], [found])
    vdds = [1.0 + 0.1 * k for k in range(MOST_SUPPLIES)]
    supply = probe(2.0, axis="supply", interval=(vdds[0], vdds[1]), temp=25.0, vdd=1.03)
    assert lines_to_add([supply], [25.0, 100.0], vdds) == ([], [], [supply])


# ONE LINE SHORT OF THE LIMIT

# 11 of the 12 temperatures and 6 of the 7 supplies, written out so that a lower limit fails these cases
SHORT_OF_THE_LIMIT = {
    "temperature": ([10.0 * k for k in range(11)], [1.80], [((0.0, 10.0), 3.0), ((10.0, 20.0), 13.0)]),
    "supply": ([25.0, 100.0], [1.50, 1.60, 1.70, 1.80, 1.90, 2.00], [((1.50, 1.60), 1.53), ((1.60, 1.70), 1.63)]),
}


def misses_short_of_the_limit(axis, shares):
    """The grid of SHORT_OF_THE_LIMIT and a probe in each of its first intervals, missing by each share in turn."""
    temps, vdds, points = SHORT_OF_THE_LIMIT[axis]
    if axis == "temperature":
        found = [probe(share, interval=interval, temp=point) for share, (interval, point) in zip(shares, points)]
    else:
        found = [probe(share, axis="supply", interval=interval, temp=25.0, vdd=point)
                 for share, (interval, point) in zip(shares, points)]
    return temps, vdds, found


def one_line(axis, found):
    return ([found.temp], []) if axis == "temperature" else ([], [found.vdd])


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("axis", ["temperature", "supply"])
def test_the_last_line_goes_to_the_worse_interval_and_the_other_is_refused_and_printed(axis, order, monkeypatch):
    temps, vdds, (weaker, worse) = misses_short_of_the_limit(axis, (1.5, 3.0))
    probes = [weaker, worse][::order]
    assert lines_to_add(probes, temps, vdds) == (*one_line(axis, worse), [weaker])

    # char's grid of one flavour, with the probes standing in for the third point runs
    grid = char_module.FlavourGrid("g5v0", [], [Corner(t, v) for t in temps for v in vdds])
    grid.probe_tasks()
    monkeypatch.setattr(char_module, "judge_points", lambda *args: probes)
    log = []
    grid.judge([], [], log.append)
    entry = grid.close(log.append)
    assert (len(entry["temps"]), len(entry["supplies"])) == ((12, 1) if axis == "temperature" else (2, 7))
    assert [line for line in log if "still misses" in line] == [
        f"grid g5v0: an axis at its limit of 12 temperatures or 7 supplies still misses: {probe_line(weaker)}"]


@pytest.mark.parametrize("axis", ["temperature", "supply"])
def test_a_single_miss_one_line_short_of_the_limit_is_added(axis):
    temps, vdds, (found,) = misses_short_of_the_limit(axis, (2.0,))
    assert lines_to_add([found], temps, vdds) == (*one_line(axis, found), [])


def test_refinement_points_of_the_whole_grid_and_of_the_nominal_subset():
    temps, vdds = [25.0, 100.0, 125.0], [1.62, 1.80, 1.95]
    every = refinement_points(temps, vdds)
    # 4 temperature third points x 3 supplies, 4 supply third points x 3 temperatures
    assert len(every) == 12 + 12
    subset = refinement_points(temps, vdds, 1.80)
    assert [(axis, t, v) for axis, _, t, v in subset] == [
        ("temperature", 46.0, 1.80), ("temperature", 71.0, 1.80), ("temperature", 108.0, 1.80),
        ("temperature", 116.0, 1.80),
        ("supply", 25.0, 1.68), ("supply", 125.0, 1.68), ("supply", 25.0, 1.74), ("supply", 125.0, 1.74),
        ("supply", 25.0, 1.85), ("supply", 125.0, 1.85), ("supply", 25.0, 1.90), ("supply", 125.0, 1.90)]
    with pytest.raises(GridError, match="nominal supply 1.7 V"):
        refinement_points(temps, vdds, 1.70)
