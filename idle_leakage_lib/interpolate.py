import math

import numpy as np
from scipy.interpolate import PchipInterpolator

KELVIN = 273.15

# Along temperature: piecewise cubic Hermite of ln(P) in 1/T, piecewise linear ln(P) in 1/T, and in T.
# Leakage is a near-flat junction floor plus a thermally activated term, and the form that refinement and
# predict use was chosen by its misses on the refined default grid (note "Leakage between grid corners").
PCHIP_INVERSE_T = "pchip-1/T"
LINEAR_INVERSE_T = "linear-1/T"
LINEAR_T = "linear-T"
CANDIDATES = (PCHIP_INVERSE_T, LINEAR_INVERSE_T, LINEAR_T)
CHOSEN = PCHIP_INVERSE_T


class InterpolationError(Exception):
    pass


def axis(temps, form):
    """The abscissa of each temperature (C) in the given form."""
    temps = np.asarray(temps, dtype=float)
    return temps if form == LINEAR_T else 1.0 / (temps + KELVIN)


def check_axis(values, what):
    if len(values) < 2:
        raise InterpolationError(f"{what} needs at least two grid values, not {len(values)}")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise InterpolationError(f"{what} grid {values} is not rising")


def check_powers(powers, where):
    for power in powers:
        if not (math.isfinite(power) and power > 0):
            raise InterpolationError(f"{where}: leakage {power} W is not a positive number")


def along_temperature(temps, powers, temp, form=CHOSEN):
    """Leakage at temp from the leakage at each of the rising grid temperatures."""
    if form not in CANDIDATES:
        raise InterpolationError(f"no interpolant {form!r}; the candidates are {', '.join(CANDIDATES)}")
    check_axis(list(temps), "temperature")
    check_powers(powers, f"{len(powers)} grid temperatures")
    if not temps[0] <= temp <= temps[-1]:
        raise InterpolationError(f"{temp:g} C lies outside the grid's {temps[0]:g} to {temps[-1]:g} C")
    x, y = axis(temps, form), np.log(np.asarray(powers, dtype=float))
    order = np.argsort(x)
    x, y = x[order], y[order]
    at = float(axis([temp], form)[0])
    if form == PCHIP_INVERSE_T:
        value = float(PchipInterpolator(x, y)(at))
    else:
        value = float(np.interp(at, x, y))
    return math.exp(value)


def along_supply(vdds, powers, vdd):
    """Leakage at vdd, ln(P) piecewise linear in V between the rising grid supplies."""
    check_axis(list(vdds), "supply")
    check_powers(powers, f"{len(powers)} grid supplies")
    if not vdds[0] <= vdd <= vdds[-1]:
        raise InterpolationError(f"{vdd:g} V lies outside the grid's {vdds[0]:g} to {vdds[-1]:g} V")
    return math.exp(float(np.interp(vdd, vdds, np.log(np.asarray(powers, dtype=float)))))


def interpolate(grid, temp, vdd, form=CHOSEN):
    """Leakage at (temp, vdd) from grid {(temp, vdd): W}, which must hold every pair of its temperatures
    and supplies: along temperature at each grid supply, then across supplies."""
    temps = sorted({t for t, _ in grid})
    vdds = sorted({v for _, v in grid})
    missing = [(t, v) for t in temps for v in vdds if (t, v) not in grid]
    if missing:
        raise InterpolationError("the grid lacks " + ", ".join(f"{t:g} C {v:g} V" for t, v in missing))
    if len(vdds) == 1:
        if vdd != vdds[0]:
            raise InterpolationError(f"{vdd:g} V is not the grid's only supply, {vdds[0]:g} V")
        return along_temperature(temps, [grid[(t, vdd)] for t in temps], temp, form)
    by_supply = [along_temperature(temps, [grid[(t, v)] for t in temps], temp, form) for v in vdds]
    return along_supply(vdds, by_supply, vdd)
