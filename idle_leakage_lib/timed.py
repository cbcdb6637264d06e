from dataclasses import dataclass, field

from .config import ConfigError
from .liberty import TimingView
from .spice import most_time_points
from .timing import (GATE_FLOOR, GATE_RELATIVE, MOVE_DELAY, MOVE_SLEW, all_arcs, arc_points, group_states,
                     point_text, run_arc, side_state, unseen_point_gate, window_counts)


@dataclass
class TimingJob:
    """Every point of one arc of one cell at one corner, run by one ngspice process."""
    flavour: str
    corner: object
    view: object                 # the CellView that gets the tables
    cell: object
    arc: object
    index_1: list                # s
    index_2: list                # F

    @property
    def points(self):
        return arc_points(self.arc, self.index_1, self.index_2)


@dataclass
class CellTiming:
    """The groups of one cell at one corner that pass the unseen-point gate, and the report of all."""
    kept: list
    report: dict
    misses: list = field(default_factory=list)   # one line a group left out


# INDICES

def committed_indices(flavours, flavour_name, base, header, cell_file):
    """A cell's committed index vectors in seconds and farads."""
    entry = flavours[flavour_name].get("timing", {}).get(base)
    if not entry:
        raise ConfigError(f"{flavour_name} {base} has no committed timing indices in {cell_file}; "
                          f"run python -m idle_leakage_lib.refine for it")
    try:
        index_1 = [float(t) * header["time_scale"] for t in entry["index_1"]]
        index_2 = [float(c) * header["capacitance_scale"] for c in entry["index_2"]]
    except (KeyError, TypeError, ValueError) as error:
        raise ConfigError(f"{flavour_name} {base}: timing indices not understood: {error}") from None
    for axis in (index_1, index_2):
        if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
            raise ConfigError(f"{flavour_name} {base}: a timing index is not rising: {axis}")
    return index_1, index_2


def timing_jobs(timed, libraries, cells, indices):
    """One job an arc of every timed cell of the libraries given; indices(flavour, base) gives its index
    vectors. timed maps (flavour, Corner) to the base cells timed there."""
    jobs = []
    for (flavour_name, corner), bases in sorted(timed.items(), key=lambda item: (item[0][0], item[0][1].name)):
        by_name = {c.name: c for c in cells[flavour_name]}
        for view in libraries.get((flavour_name, corner), []):
            if view.base not in bases:
                continue
            cell = by_name[view.name]
            index_1, index_2 = indices(flavour_name, cell.base)
            jobs += [TimingJob(flavour_name, corner, view, cell, arc, index_1, index_2) for arc in all_arcs(cell)]
    return jobs


# RUNS

def run_job(runner, job, thresholds, models, model_files):
    measured, result = run_arc(runner, job.cell, job.arc, job.corner, thresholds, job.points, models, model_files)
    return side_state(job.arc, job.index_1, job.index_2, measured, result.run_id, result.measures.get("pull"),
                      most_time_points(result.measures), result.stalls, window_counts(result.measures))


# GROUPS AND THE UNSEEN-POINT GATE

def judge_cell(flavour_name, corner, cell, states):
    """Groups one cell's side states and keeps each group that passes the unseen-point gate."""
    groups = group_states(cell, states)
    kept, worst, group_gates, misses = [], None, [], []
    for group in groups:
        gate = unseen_point_gate(group)
        runs = [s.run_id for s in group.states]
        if worst is None or gate.worst > worst[0].worst:
            worst = (gate, group, runs)
        group_gates.append({"group": group.label, "timing_type": group.timing_type,
                            "worst_over_bound": gate.worst, "worst_kind": gate.kind,
                            "worst_point": [gate.point.transition, gate.point.load],
                            "table_s": gate.table_value, "direct_s": gate.direct_value, "runs": runs,
                            "pull_ohm": group.states[0].pull})
        if gate.passes:
            kept.append(group)
            continue
        misses.append(f"{group.label}: {gate.kind} at {point_text(gate.point)} is {gate.table_value * 1e12:.4g} ps "
                      f"in the table against {gate.direct_value * 1e12:.4g} ps run directly, {gate.worst:.2f} times "
                      f"the bound of {GATE_RELATIVE:.0%} or {GATE_FLOOR * 1e12:g} ps ({', '.join(runs)})")
    gate, group, runs = worst
    longest = max(states, key=lambda s: s.time_points)
    report = {"flavour": flavour_name, "corner": corner.name, "cell": cell.name,
              "arcs": len(states), "groups": len(groups), "written_groups": len(kept),
              "worst_over_bound": gate.worst, "worst_group": group.label, "worst_kind": gate.kind,
              "worst_point": [gate.point.transition, gate.point.load],
              "table_s": gate.table_value, "direct_s": gate.direct_value, "runs": runs,
              "most_time_points": longest.time_points, "most_time_points_run": longest.run_id,
              "stalled_runs": [line for state in states for line in state.stalls],
              "group_gates": group_gates}
    return CellTiming(kept, report, misses)


def max_capacitance(states):
    """The last load of each output's combinational tables."""
    return {s.arc.output: s.tables["cell_rise"].index_2[-1] for s in states if s.arc.timing_type == "combinational"}


def timing_view(group):
    first = group.tables[group.kinds[0]]
    return TimingView(group.pin, group.output, group.sense, group.when, first.index_1, first.index_2,
                      {kind: group.tables[kind].values for kind in group.kinds}, group.timing_type,
                      group.states[0].pull if group.timing_type == "three_state_disable" else None)


# LIBRARY COMMENT

def pull_comment(views):
    """The library comment's statement of each disable group's pull."""
    lines = []
    for view in views:
        for timing in view.timing:
            if timing.timing_type != "three_state_disable":
                continue
            edge = "rise" if "cell_rise" in timing.tables else "fall"
            rail = "VPWR" if edge == "rise" else "VGND"
            lines.append(f"{view.name} {timing.pin} to {timing.output} three_state_disable when {timing.when or '1'}: "
                         f"pull {timing.pull:.4g} ohm to {rail}")
    if not lines:
        return []
    return ([f"three_state_disable: the time from the input threshold to the output moving {MOVE_DELAY:.0%} of the "
             f"supply towards a resistive pull to the opposite rail, with no load but the output's own; the pull "
             f"is the resistance that holds the output at mid-supply against the enabled driver. Its transition "
             f"is the output's move from {MOVE_DELAY:.0%} to {MOVE_SLEW:.0%} of the supply, as the time the "
             f"slew thresholds span at that rate."] + lines)
