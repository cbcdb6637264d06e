import math

import pytest

from idle_leakage_lib.interpolate import (CANDIDATES, KELVIN, LINEAR_INVERSE_T, LINEAR_T, PCHIP_INVERSE_T,
                                          InterpolationError, along_temperature, interpolate)

TEMPS = [-40.0, 25.0, 100.0, 125.0]
VDDS = [1.62, 1.80, 1.95]
# made-up leakage, W, every corner different: a floor and an activated term that grows with supply
GRID = {(t, v): (2.0 + 0.7 * k + 3.0 * j) * 1e-12 * math.exp(0.045 * t + 1.3 * v)
        for k, t in enumerate(TEMPS) for j, v in enumerate(VDDS)}


def test_two_temperatures_by_hand():
    """1 pW at 25 C and 100 pW at 125 C. ln(P) is linear in 1/T between two points, so at 75 C:
    x = 1/(T + 273.15) gives 1/298.15, 1/398.15 and 1/348.15 K^-1; the share of the way from 25 C is
    (1/348.15 - 1/298.15) / (1/398.15 - 1/298.15) = 0.571808, and P = 100^0.571808 pW = 13.9193 pW.
    The cubic through two points is that same line; linear in T gives 100^0.5 = 10 pW."""
    for form in (PCHIP_INVERSE_T, LINEAR_INVERSE_T):
        assert along_temperature([25.0, 125.0], [1e-12, 100e-12], 75.0, form) == pytest.approx(13.9193e-12, rel=1e-5)
    assert along_temperature([25.0, 125.0], [1e-12, 100e-12], 75.0, LINEAR_T) == pytest.approx(10e-12, rel=1e-12)


def bilinear(x0, x1, y0, y1, corners, x, y):
    """ln(P) bilinear in the cell: corners[(i, j)] at (x_i, y_j)."""
    fx, fy = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    logs = {key: math.log(value) for key, value in corners.items()}
    return math.exp((1 - fx) * (1 - fy) * logs[(0, 0)] + fx * (1 - fy) * logs[(1, 0)]
                    + (1 - fx) * fy * logs[(0, 1)] + fx * fy * logs[(1, 1)])


@pytest.mark.parametrize("form, to_x", [(LINEAR_INVERSE_T, lambda t: 1 / (t + KELVIN)), (LINEAR_T, lambda t: t)])
def test_linear_forms_off_the_grid_in_the_last_interval_of_both_axes(form, to_x):
    """112 C and 1.90 V lie in the last interval of each axis, away from every grid line."""
    corners = {(0, 0): GRID[(100.0, 1.80)], (1, 0): GRID[(125.0, 1.80)], (0, 1): GRID[(100.0, 1.95)],
               (1, 1): GRID[(125.0, 1.95)]}
    expected = bilinear(to_x(100.0), to_x(125.0), 1.80, 1.95, corners, to_x(112.0), 1.90)
    assert interpolate(GRID, 112.0, 1.90, form) == pytest.approx(expected, rel=1e-12)


def pchip_slopes(x, y):
    """Fritsch-Carlson slopes with the shape-preserving three-point ends, written out from the method."""
    h = [b - a for a, b in zip(x, x[1:])]
    delta = [(y[k + 1] - y[k]) / h[k] for k in range(len(h))]
    slopes = []
    for k in range(1, len(x) - 1):
        if delta[k - 1] * delta[k] <= 0:
            slopes.append(0.0)
        else:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            slopes.append((w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k]))

    def end(h0, h1, d0, d1):
        slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if slope * d0 <= 0:
            return 0.0
        if d0 * d1 <= 0 and abs(slope) > abs(3 * d0):
            return 3 * d0
        return slope

    first = end(h[0], h[1], delta[0], delta[1])
    last = end(h[-1], h[-2], delta[-1], delta[-2])
    return [first] + slopes + [last]


def hermite(x, y, slopes, at):
    k = max(i for i in range(len(x) - 1) if x[i] <= at)
    h, t = x[k + 1] - x[k], (at - x[k]) / (x[k + 1] - x[k])
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * y[k] + (t ** 3 - 2 * t ** 2 + t) * h * slopes[k]
            + (-2 * t ** 3 + 3 * t ** 2) * y[k + 1] + (t ** 3 - t ** 2) * h * slopes[k + 1])


def test_the_cubic_off_the_grid_in_the_last_interval_of_both_axes():
    """The cubic along 1/T at both supplies around 1.90 V, written out here, then linear ln(P) in V."""
    temp, vdd = 112.0, 1.90
    logs = {}
    for v in (1.80, 1.95):
        points = sorted((1 / (t + KELVIN), math.log(GRID[(t, v)])) for t in TEMPS)
        x, y = [p[0] for p in points], [p[1] for p in points]
        logs[v] = hermite(x, y, pchip_slopes(x, y), 1 / (temp + KELVIN))
    share = (vdd - 1.80) / (1.95 - 1.80)
    expected = math.exp((1 - share) * logs[1.80] + share * logs[1.95])
    assert interpolate(GRID, temp, vdd, PCHIP_INVERSE_T) == pytest.approx(expected, rel=1e-10)


@pytest.mark.parametrize("form", CANDIDATES)
def test_grid_points_are_returned_exactly(form):
    for (t, v), power in GRID.items():
        assert interpolate(GRID, t, v, form) == pytest.approx(power, rel=1e-12)


@pytest.mark.parametrize("temp, vdd, message", [(126.0, 1.80, "outside the grid's -40 to 125 C"),
                                                (25.0, 1.96, "outside the grid's 1.62 to 1.95 V"),
                                                (-41.0, 1.62, "outside")])
def test_a_point_outside_the_grid_fails(temp, vdd, message):
    with pytest.raises(InterpolationError, match=message):
        interpolate(GRID, temp, vdd)


def test_a_grid_with_a_corner_gone_or_a_bad_value_fails():
    gone = {key: value for key, value in GRID.items() if key != (100.0, 1.80)}
    with pytest.raises(InterpolationError, match="the grid lacks 100 C 1.8 V"):
        interpolate(gone, 50.0, 1.70)
    bad = dict(GRID)
    bad[(100.0, 1.80)] = 0.0
    with pytest.raises(InterpolationError, match="not a positive number"):
        interpolate(bad, 50.0, 1.70)
    with pytest.raises(InterpolationError, match="no interpolant"):
        along_temperature(TEMPS, [1e-12] * 4, 50.0, "spline")
