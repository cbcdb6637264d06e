import math
from dataclasses import dataclass

from .interpolate import CHOSEN, KELVIN, along_supply, along_temperature
from .playback import BOUND_FLOOR, BOUND_RELATIVE

HALF_RELATIVE = BOUND_RELATIVE / 2       # refinement adds a grid line past half the gate's bound
HALF_FLOOR = BOUND_FLOOR / 2             # W
MOST_TEMPS = 12                          # temperatures a flavour, named ones included
MOST_SUPPLIES = 7                        # supplies a flavour, named ones included


class GridError(Exception):
    pass


# POINTS
# a point is rounded to the steps in which a corner is named, a whole degree and 10 mV

def whole_degree(temp):
    return float(math.floor(temp + 0.5))


def ten_millivolts(vdd):
    return math.floor(vdd * 100 + 0.5) / 100


# temperatures are split in 1/T and supplies in V
def inverse_share(a, b, share):
    """The temperature a share of the way from a to b in 1/T, rounded to a whole degree."""
    ua, ub = 1 / (a + KELVIN), 1 / (b + KELVIN)
    return whole_degree(1 / (ua + share * (ub - ua)) - KELVIN)


def supply_share(a, b, share):
    return ten_millivolts(a + share * (b - a))


def interval_points(values, split, shares):
    """[((low, high), point)] at each share of every interval; a point that rounds onto an end of its
    interval or onto another point is dropped, since the interval is too narrow to hold it."""
    points = []
    for low, high in zip(values, values[1:]):
        taken = {low, high}
        for share in shares:
            point = split(low, high, share)
            if point not in taken:
                taken.add(point)
                points.append(((low, high), point))
    return points


def third_temperatures(temps):
    return interval_points(temps, inverse_share, (1 / 3, 2 / 3))


def third_supplies(vdds):
    return interval_points(vdds, supply_share, (1 / 3, 2 / 3))


def midpoint_temperatures(temps):
    return interval_points(temps, inverse_share, (1 / 2,))


def midpoint_supplies(vdds):
    return interval_points(vdds, supply_share, (1 / 2,))


def refinement_points(temps, vdds, nominal=None):
    """[(axis, interval, temp, vdd)] of refinement's third points: along temperature at every grid supply and
    along supply at every grid temperature, or, with a nominal supply, along temperature at that supply and
    along supply at the coldest and hottest grid temperature, the fixed subset of CI."""
    if nominal is not None and nominal not in vdds:
        raise GridError(f"the nominal supply {nominal:g} V is not a grid supply of {vdds}")
    at_vdds = vdds if nominal is None else [nominal]
    at_temps = temps if nominal is None else sorted({temps[0], temps[-1]})
    return ([("temperature", interval, t, v) for interval, t in third_temperatures(temps) for v in at_vdds]
            + [("supply", interval, t, v) for interval, v in third_supplies(vdds) for t in at_temps])


def midpoints(temps, vdds, subset=None):
    """[(temp, vdd, kind)] of the gate: every temperature midpoint at every grid supply, every supply
    midpoint at every grid temperature, and the centre of every grid cell. subset, where given, is
    (nominal supply,): the temperature midpoints at that supply and the supply midpoints at the coldest
    and hottest grid temperature."""
    temps_mid = [t for _, t in midpoint_temperatures(temps)]
    vdds_mid = [v for _, v in midpoint_supplies(vdds)]
    if subset is not None:
        (nominal,) = subset
        if nominal not in vdds:
            raise GridError(f"the nominal supply {nominal:g} V is not a grid supply of {vdds}")
        return ([(t, nominal, "temperature midpoint") for t in temps_mid]
                + [(t, v, "supply midpoint") for t in (temps[0], temps[-1]) for v in vdds_mid])
    return ([(t, v, "temperature midpoint") for v in vdds for t in temps_mid]
            + [(t, v, "supply midpoint") for t in temps for v in vdds_mid]
            + [(t, v, "centre") for t in temps_mid for v in vdds_mid])


def miss_share(predicted, measured, relative=HALF_RELATIVE, floor=HALF_FLOOR):
    """How far predicted is from measured as a share of max(relative x measured, floor)."""
    return abs(predicted - measured) / max(relative * abs(measured), floor)


@dataclass
class Probe:
    """One state at a probe point, against the grid's interpolant along one axis."""
    axis: str                    # "temperature" or "supply"
    interval: tuple              # the grid interval the point splits
    temp: float
    vdd: float
    cell: str
    when: str
    measured: float              # W
    predicted: float             # W
    run: str

    @property
    def share(self):
        return miss_share(self.predicted, self.measured)


def predicted_along(axis, grid, temps, vdds, temp, vdd, cell, when, form=CHOSEN):
    """The grid's value of one state at a probe point: along temperature at a grid supply, or along
    supply at a grid temperature. grid maps (temp, vdd, cell, when) to W."""
    try:
        if axis == "temperature":
            return along_temperature(temps, [grid[(t, vdd, cell, when)] for t in temps], temp, form)
        return along_supply(vdds, [grid[(temp, v, cell, when)] for v in vdds], vdd)
    except KeyError as error:
        raise GridError(f"the grid lacks {cell} {when} at {error.args[0][0]:g} C {error.args[0][1]:g} V") from None


def worst_by_interval(probes):
    """{(axis, interval): the probe whose share is largest}; ties go to the first point in the list."""
    worst = {}
    for probe in probes:
        key = (probe.axis, probe.interval)
        if key not in worst or probe.share > worst[key].share:
            worst[key] = probe
    return worst


def lines_to_add(probes, temps, vdds):
    """The grid lines to add after one round: in each interval that a probe misses by more than half the
    bound, the point of its worst probe, while the axis has room. Returns (temps, vdds, refused), where
    refused names the misses that an axis at its limit could not take."""
    new_temps, new_vdds, refused = [], [], []
    for (axis, interval), probe in sorted(worst_by_interval(probes).items(), key=lambda item: -item[1].share):
        if probe.share <= 1:
            continue
        if axis == "temperature":
            if len(temps) + len(new_temps) >= MOST_TEMPS:
                refused.append(probe)
            elif probe.temp not in new_temps:
                new_temps.append(probe.temp)
        else:
            if len(vdds) + len(new_vdds) >= MOST_SUPPLIES:
                refused.append(probe)
            elif probe.vdd not in new_vdds:
                new_vdds.append(probe.vdd)
    return sorted(new_temps), sorted(new_vdds), refused


def probe_line(probe):
    low, high = probe.interval
    unit = "C" if probe.axis == "temperature" else "V"
    return (f"{probe.axis} third point {probe.temp:g} C {probe.vdd:g} V of {low:g} to {high:g} {unit}: "
            f"{probe.cell} {probe.when} {probe.measured * 1e12:.5g} pW run, {probe.predicted * 1e12:.5g} pW "
            f"interpolated, {probe.share:.2f} of half the bound ({probe.run})")
