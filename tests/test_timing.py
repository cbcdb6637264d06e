from dataclasses import replace

import pytest
import yaml

from idle_leakage_lib.cells import retarget
from idle_leakage_lib.config import default_cell_file
from idle_leakage_lib.expressions import true_vectors
from idle_leakage_lib.leakage import Corner
from idle_leakage_lib.spice import ITERATION_LIMITS, TIME_POINT_LIMIT, Runner, RunResult, most_time_points, read_log
from idle_leakage_lib.timing import (CHGTOL, GATE_FLOOR, GATE_RELATIVE, KINDS, MERGE_FLOOR, MERGE_RELATIVE, POINT_PLOT,
                                     RAIL_SHARE, STEP_FRACTION, STEP_RETRIES, STEP_SLACK, Arc, Measured, Point, Settled,
                                     Table, Thresholds, TimingError, arc_points, at_rail, build_timing_deck,
                                     delay_and_slew,
                                     centre_points, grid_points, group_states, interval, neighbour_guesses, point_text,
                                     read_enable_points, read_points, run_arc, side_state, three_state_arcs,
                                     timing_arcs, unseen_point_gate, window_counts)

PS, FF = 1e-12, 1e-15


@pytest.fixture(scope="module")
def hvt(kit, flavours, cdl):
    return {base: retarget(kit, cdl[kit.cell_name(base)], flavours["hvt"])
            for base in ("inv_1", "nor2_4", "a21oi_1", "mux2i_1", "xor2_1", "ebufn_2")}


@pytest.fixture(scope="module")
def thresholds(kit):
    return Thresholds.from_header(kit.header("tt_025C_1v80"))


def arc_of(cell, pin, side):
    (found,) = [arc for arc in timing_arcs(cell) if arc.pin == pin and arc.side_vector == side]
    return found


def largest_change(reference, other):
    """The largest relative move of any delay or slew between two runs of the same points."""
    worst = (0.0, 0, KINDS[0])
    for index, (first, second) in enumerate(zip(reference, other)):
        for kind in KINDS:
            change = abs(second.get(kind) - first.get(kind)) / abs(first.get(kind))
            if change > worst[0]:
                worst = (change, index, kind)
    return worst


# STEP RULE

STEP_CORNER = Corner(125, 1.95)
STEP_LIMIT = 0.005
# A halved step, or one tied to a 5 ps ramp (0.17 ps), takes more time points than char's count allows.
VARIANT_TIME_POINTS = 200000


def committed_corners(flavour, base):
    """The first and last transition (s) and load (F) of a cell's committed timing index."""
    config = yaml.safe_load(default_cell_file().read_text())
    entry = config["flavours"][flavour]["timing"][base]
    return ((entry["index_1"][0] * 1e-9, entry["index_1"][-1] * 1e-9),
            (entry["index_2"][0] * 1e-12, entry["index_2"][-1] * 1e-12))


STEP_TRANSITIONS, STEP_LOADS = committed_corners("hvt", "nor2_4")


@pytest.fixture(scope="module", params=["A", "B"])
def nor2_4_corners(request, hvt, thresholds, runner, subset_models):
    """nor2_4 at the four corners of its table, at the step fraction, at half of it, and tied to the ramp."""
    cell = hvt["nor2_4"]
    other = "B" if request.param == "A" else "A"
    arc = arc_of(cell, request.param, {other: 0})
    points = grid_points(STEP_TRANSITIONS, STEP_LOADS)
    runs = {}
    for name, options in (("fraction", {}), ("half", {"fraction": STEP_FRACTION / 2, "limit": VARIANT_TIME_POINTS}),
                          ("tied", {"tie_to_ramp": True, "limit": VARIANT_TIME_POINTS})):
        figures, result = run_arc(runner, cell, arc, STEP_CORNER, thresholds, points, *subset_models, **options)
        assert result.failures == []
        runs[name] = figures
    return arc, points, runs


def test_halving_the_step_moves_no_figure_past_half_a_percent(nor2_4_corners):
    arc, points, runs = nor2_4_corners
    change, index, kind = largest_change(runs["half"], runs["fraction"])
    print(f"\n{arc.label} halved step: largest move {change:.3%} ({kind} at {points[index]})")
    assert change <= STEP_LIMIT, f"{kind} at {points[index]} moves by {change:.3%}"


def test_tying_the_step_to_the_ramp_moves_no_figure_past_half_a_percent(nor2_4_corners):
    arc, points, runs = nor2_4_corners
    change, index, kind = largest_change(runs["tied"], runs["fraction"])
    print(f"\n{arc.label} step tied to the ramp: largest move {change:.3%} ({kind} at {points[index]})")
    assert change <= STEP_LIMIT, f"{kind} at {points[index]} moves by {change:.3%}"


# SECOND SIMULATION

DIRECT_CORNER = Corner(25, 1.8)
DIRECT_POINT = Point(100 * PS, 0.1e-12)      # mid transition; output transition stays under 1.5 ns
DIRECT_STEP = 1 * PS
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8
RAILS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}


def deck_head(title, cell, corner, models, side):
    """The lines of a test deck up to its input source: the cell with its rails and side inputs held."""
    lines = [f"* idle-leakage-lib test, {title}", ITERATION_LIMITS, models, f".temp {corner.temp:g}", cell.netlist(),
             f"x1 {' '.join(port.lower() for port in cell.ports)} {cell.name}"]
    for port in cell.ports:
        level = RAILS.get(port, side.get(port))
        if level is not None:
            lines.append(f"v_{port.lower()} {port.lower()} 0 {corner.vdd * level:g}")
    return lines


def direct_deck(cell, corner, point, models):
    """A plain ngspice deck of one point: a straight rising and then falling ramp and a fixed step."""
    vdd = corner.vdd
    ramp = point.transition / (UPPER - LOWER)
    rise_at, fall_at, stop = 0.1e-9, 5e-9, 10e-9
    lines = deck_head(f"direct timing of {cell.name} at {corner.name}", cell, corner, models, {})
    lines += [f"v_a a 0 pwl(0 0 {rise_at:g} 0 {rise_at + ramp:g} {vdd:g} {fall_at:g} {vdd:g} {fall_at + ramp:g} 0)",
              f"c_load y 0 {point.load:g}",
              ".control",
              f"tran {DIRECT_STEP:g} {stop:g} 0 {DIRECT_STEP:g}",
              f"meas tran fall_delay trig v(a) val={MIDDLE * vdd:g} rise=1 targ v(y) val={MIDDLE * vdd:g} fall=1",
              f"meas tran rise_delay trig v(a) val={MIDDLE * vdd:g} fall=1 targ v(y) val={MIDDLE * vdd:g} rise=1",
              f"meas tran fall_slew trig v(y) val={UPPER * vdd:g} fall=1 targ v(y) val={LOWER * vdd:g} fall=1",
              f"meas tran rise_slew trig v(y) val={LOWER * vdd:g} rise=1 targ v(y) val={UPPER * vdd:g} rise=1",
              "echo ngspice-done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_inv_1_point_against_a_direct_deck(hvt, thresholds, runner, subset_models):
    assert (thresholds.slew_lower_rise, thresholds.slew_upper_rise, thresholds.input_rise) == (LOWER, UPPER, MIDDLE)
    assert (thresholds.slew_lower_fall, thresholds.slew_upper_fall, thresholds.output_fall) == (LOWER, UPPER, MIDDLE)
    assert thresholds.derate == 1.0
    cell = hvt["inv_1"]
    (arc,) = timing_arcs(cell)
    (figures,), _ = run_arc(runner, cell, arc, DIRECT_CORNER, thresholds, [DIRECT_POINT], *subset_models)

    models, model_files = subset_models
    names = ["rise_delay", "fall_delay", "rise_slew", "fall_slew"]
    result = runner.run(f"direct_{cell.flavour}_{DIRECT_CORNER.name}_{cell.name}",
                        direct_deck(cell, DIRECT_CORNER, DIRECT_POINT, models), model_files, names)
    assert result.failures == []
    direct = dict(zip(KINDS, (result.measures[name] for name in names)))
    print("\ninv_1 " + ", ".join(f"{kind} {figures.get(kind) / PS:.2f} ps against {direct[kind] / PS:.2f} ps"
                                 for kind in KINDS))

    # rise and fall apart, so an exchanged edge shows
    assert figures.cell_rise > 1.1 * figures.cell_fall
    assert figures.rise_transition > 1.1 * figures.fall_transition
    for kind in KINDS:
        assert figures.get(kind) == pytest.approx(direct[kind], rel=0.02, abs=0), kind
    assert figures.input_transition == pytest.approx(DIRECT_POINT.transition, rel=0.01, abs=0)


# EDGES FROM DC
# A deck of one input edge, with a fixed 1 ps step, that starts from the operating point of the edge's
# initial vector. An independent deck gave 53.88 ps for mux2i_1's rise_transition on std's netlist as char
# wrote it until 2026-12-22, with every pfet_01v8 at L = 0.155 um and a W of 1 um at 1.005 um.

FROM_DC_CORNER = Corner(25, 1.8)
FROM_DC_STEP = 1 * PS
FROM_DC_LIMIT = 0.01
FROM_DC_CASES = [
    # cell, pin, side, point
    ("mux2i_1", "A0", {"A1": 0, "S": 0}, Point(5 * PS, 0.5 * FF)),
    ("xor2_1", "A", {"B": 1}, Point(130.2 * PS, 4.555 * FF)),
]
INDEPENDENT_RISE_TRANSITION = 53.88 * PS


@pytest.fixture(scope="module")
def std(kit, flavours, cdl):
    return {base: retarget(kit, cdl[kit.cell_name(base)], flavours["std"]) for base in ("mux2i_1", "xor2_1")}


def from_dc_deck(cell, corner, pin, side, rising, output_edge, point, models, crossing="last"):
    """One straight input edge from the operating point of its initial vector, at a fixed 1 ps step; the
    output's delay and transition are measured at its `crossing` (ngspice's count, or last) of each level."""
    vdd = corner.vdd
    ramp = point.transition / (UPPER - LOWER)
    start, end = (0, vdd) if rising else (vdd, 0)
    edge_at, stop = 0.1e-9, 0.1e-9 + ramp + 3e-9
    output = cell.outputs[0].lower()
    lines = deck_head(f"{cell.name} {pin} edge from DC at {corner.name}", cell, corner, models, side)
    edge = "rise" if rising else "fall"
    lines += [f"v_in {pin.lower()} 0 pwl(0 {start:g} {edge_at:g} {start:g} {edge_at + ramp:g} {end:g})",
              f"c_load {output} 0 {point.load:g}",
              ".control",
              f"tran {FROM_DC_STEP:g} {stop:g} 0 {FROM_DC_STEP:g}",
              f"meas tran delay trig v({pin.lower()}) val={MIDDLE * vdd:g} {edge}=1 targ v({output}) "
              f"val={MIDDLE * vdd:g} {output_edge}={crossing}",
              f"meas tran transition trig v({output}) val={(LOWER if output_edge == 'rise' else UPPER) * vdd:g} "
              f"{output_edge}={crossing} targ v({output}) val={(UPPER if output_edge == 'rise' else LOWER) * vdd:g} "
              f"{output_edge}={crossing}",
              "echo ngspice-done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def from_dc(runner, cell, corner, pin, side, rising, output_edge, point, subset_models, crossing="last"):
    """(delay, transition) of one edge from DC."""
    models, model_files = subset_models
    result = runner.run(f"from_dc_{cell.name}_{pin}_{'rise' if rising else 'fall'}_{crossing}",
                        from_dc_deck(cell, corner, pin, side, rising, output_edge, point, models, crossing),
                        model_files, ["delay", "transition"])
    assert result.failures == []
    return result.measures["delay"], result.measures["transition"]


@pytest.mark.parametrize("base, pin, side, point", FROM_DC_CASES, ids=[c[0] for c in FROM_DC_CASES])
def test_a_table_point_agrees_with_one_edge_from_dc(std, thresholds, runner, subset_models, base, pin, side, point):
    cell = std[base]
    arc = arc_of(cell, pin, side)
    (figures,), result = run_arc(runner, cell, arc, FROM_DC_CORNER, thresholds, [point], *subset_models)
    assert result.failures == []
    found = {}
    for rising in (True, False):
        # the output follows the input on a positive arc and inverts it on a negative one
        edge = "rise" if rising == arc.positive else "fall"
        delay, transition = from_dc(runner, cell, FROM_DC_CORNER, pin, side, rising, edge, point, subset_models)
        found.update({f"cell_{edge}": delay, f"{edge}_transition": transition})
    print(f"\n{base} {arc.label} at {point_text(point)}: "
          + ", ".join(f"{kind} {figures.get(kind) / PS:.3f} against {found[kind] / PS:.3f} ps" for kind in KINDS))
    for kind in KINDS:
        assert figures.get(kind) == pytest.approx(found[kind], rel=FROM_DC_LIMIT, abs=0), kind


def test_the_edge_from_dc_gives_the_independent_figure_on_the_netlist_it_was_run_on(std, flavours, runner,
                                                                                      subset_models):
    cell = std["mux2i_1"]
    pfet = flavours["std"].pfet
    earlier = replace(cell, devices=[replace(d, l=0.155, w=1.005 if d.w == 1.0 else d.w) if d.model == pfet else d
                                     for d in cell.devices])
    assert {(d.w, d.l) for d in cell.devices if d.model == pfet} == {(1.0, 0.15)}
    (_, side, point) = FROM_DC_CASES[0][1:]
    # mux2i_1 inverts, so Y rises on A0's falling edge
    _, transition = from_dc(runner, earlier, FROM_DC_CORNER, "A0", side, False, "rise", point, subset_models)
    print(f"\nmux2i_1 A0 rise_transition from DC at L = 0.155 um: {transition / PS:.3f} ps")
    assert transition == pytest.approx(INDEPENDENT_RISE_TRANSITION, rel=FROM_DC_LIMIT, abs=0)


# An output that dips past a slew threshold at the input edge and comes back before its own edge. By hand,
# at 1.62 V: the input's edge is centred at 25 ps; the output dips to a quarter of the supply's way at 27 ps,
# is back by 30 ps and makes its own edge as a straight ramp from 100 to 200 ps, so it crosses 80% of its
# swing at 120 ps, 50% at 150 ps and 20% at 180 ps: a delay of 125 ps and a transition of 60 ps. Its first
# crossing of the dip's threshold, near 26.9 ps, would give a transition of about 153 ps.
HAND_VDD = 1.62
HAND_DELAY, HAND_TRANSITION = 125 * PS, 60 * PS


def dip_deck(output_edge):
    vdd, rising_output = HAND_VDD, output_edge == "rise"
    start, end = (0.0, vdd) if rising_output else (vdd, 0.0)
    dip = start + (end - start) / 4
    lines = ["* idle-leakage-lib test, an output that dips at the input edge",
             # the input edge that leads to the output's edge: falling for a rising output of a negative arc
             f"v_a a 0 pwl(0 {end:g} 20p {end:g} 30p {start:g})",
             f"v_y y 0 pwl(0 {start:g} 25p {start:g} 27p {dip:g} 30p {start:g} 100p {start:g} 200p {end:g} 1n {end:g})",
             ".control", "tran 0.1p 1n 0 0.1p"]
    arc = Arc("A", "Y", (), False)
    lines += delay_and_slew("k0_", "1", arc, vdd, THRESHOLDS, not rising_output, output_edge)
    return "\n".join(lines + ["echo ngspice-done", ".endc", ".end"]) + "\n"


THRESHOLDS = Thresholds(input_rise=MIDDLE, input_fall=MIDDLE, output_rise=MIDDLE, output_fall=MIDDLE,
                        slew_lower_rise=LOWER, slew_upper_rise=UPPER, slew_lower_fall=LOWER, slew_upper_fall=UPPER,
                        derate=1.0)


@pytest.mark.parametrize("output_edge", ["rise", "fall"])
def test_an_output_that_dips_at_the_input_edge_is_measured_at_its_own_edge_by_hand(runner, output_edge):
    result = runner.run(f"dip_{output_edge}", dip_deck(output_edge), [], ["k0_d1", "k0_t1"])
    assert result.failures == []
    print(f"\n{output_edge}: delay {result.measures['k0_d1'] / PS:.3f} ps, transition "
          f"{result.measures['k0_t1'] / PS:.3f} ps")
    assert result.measures["k0_d1"] == pytest.approx(HAND_DELAY, rel=1e-3, abs=0)
    assert result.measures["k0_t1"] == pytest.approx(HAND_TRANSITION, rel=1e-3, abs=0)


# lvt xor2_1 B to X with A low at 125 C 1.62 V, B falling in 5 ps into 0.5 fF, as the first point of its
# deck: at the fine pass's step X dipped to 1.2958 V at B's edge, under 80% of the supply (1.296 V), and
# came back before its fall, and its first crossing read a fall_transition of 121.66 ps (2026-12-22). An
# edge from DC at a 1 ps step stays above 1.296 V there.
DIP_CORNER = Corner(125, 1.62)
DIP_POINT = Point(5 * PS, 0.5 * FF)


def test_a_cell_output_that_dips_at_the_input_edge_is_measured_at_its_own_edge(kit, flavours, cdl, thresholds,
                                                                              runner, subset_models):
    cell = retarget(kit, cdl[kit.cell_name("xor2_1")], flavours["lvt"])
    arc = arc_of(cell, "B", {"A": 0})
    assert arc.positive
    (figures,), result = run_arc(runner, cell, arc, DIP_CORNER, thresholds, [DIP_POINT], *subset_models)
    assert result.failures == []
    delay, transition = from_dc(runner, cell, DIP_CORNER, "B", {"A": 0}, False, "fall", DIP_POINT, subset_models)
    print(f"\nlvt xor2_1 B->X when !A at {DIP_CORNER.name}, {point_text(DIP_POINT)}: fall_transition "
          f"{figures.fall_transition / PS:.3f} against {transition / PS:.3f} ps from DC, cell_fall "
          f"{figures.cell_fall / PS:.3f} against {delay / PS:.3f} ps")
    assert figures.fall_transition == pytest.approx(transition, rel=FROM_DC_LIMIT, abs=0)
    assert figures.cell_fall == pytest.approx(delay, rel=FROM_DC_LIMIT, abs=0)


def test_every_transient_of_a_deck_has_one_input_edge_from_its_initial_level(std, thresholds):
    cell = std["mux2i_1"]
    arc = arc_of(cell, "A0", {"A1": 0, "S": 0})
    deck, _ = build_timing_deck(cell, arc, FROM_DC_CORNER, thresholds, DECK_POINTS, "* models")
    lines = deck.splitlines()
    control = lines[lines.index(".control") + 1:]
    assert control[0] == f"stop after {TIME_POINT_LIMIT}"
    sources = [line for line in control if line.startswith("alter @vin[pwl]")]
    transients = [line for line in control if line.startswith("tran ")]
    # a coarse and a fine pass of the rising and of the falling edge at each point
    assert len(sources) == 2 * len(DECK_POINTS) and len(transients) == 4 * len(DECK_POINTS)
    for index, line in enumerate(sources):
        values = line.split("= [")[1].split("]")[0].split()
        levels = values[1::2]
        assert len(levels) == 3 and levels[0] == levels[1] != levels[2], line
        assert float(levels[0]) == (0 if index % 2 == 0 else FROM_DC_CORNER.vdd)


# RUNS AGAIN AFTER A STALL

class ScriptedRunner:
    """Answers each run with the next of its scripted failure lists, and keeps every deck it was given."""

    def __init__(self, script):
        self.script, self.decks = list(script), []

    def run(self, name, deck, model_files, expected=()):
        self.decks.append(deck)
        failures = self.script.pop(0)
        measures = {} if failures else {name: 10 * PS for name in expected}
        return RunResult(name, f"{len(self.decks):064d}", measures, list(failures))


STALL = "transient ended short: point 0 (10 ps and 1 fF), rising input, at 2.8E-11 s of 2E-09 s after 12000 time points"
OTHER = "Error: measure  k0_d1  trig(TRIG) : out of interval"
# as ngspice 45 wrote it for lvt nor2_4 B to Y at -40 C 1.62 V, point 452, on the netlists of the kit's sizes
TOO_SMALL = 'doAnalyses: TRAN:  Timestep too small; time = 8.24741e-10, timestep = 0: trouble with node "v_vpwr#branch"'


def step_share(deck):
    """The fine pass's share of the coarse output transition, as the deck writes it."""
    (line,) = {line for line in deck.splitlines() if line.startswith("let k0_step1 = ")}
    return float(line.split("*")[1])


@pytest.mark.parametrize("stall", [STALL, TOO_SMALL])
@pytest.mark.parametrize("stalls", [0, 1, len(STEP_RETRIES) - 1])
def test_a_deck_that_stalls_is_run_again_at_the_next_finer_step(hvt, thresholds, stalls, stall):
    cell = hvt["inv_1"]
    (arc,) = timing_arcs(cell)
    runner = ScriptedRunner([[stall, OTHER]] * stalls + [[]])
    (figures,), result = run_arc(runner, cell, arc, DIRECT_CORNER, thresholds, [Point(10 * PS, 1 * FF)], "* models",
                                 [])
    assert figures.cell_rise == 10 * PS
    assert [step_share(deck) for deck in runner.decks] == pytest.approx(
        [STEP_FRACTION * share for share in STEP_RETRIES[:stalls + 1]], rel=1e-6)
    assert len(result.stalls) == stalls
    for share, line in zip(STEP_RETRIES, result.stalls):
        assert f"at {share:g} of the step: {stall}" in line


def test_a_deck_that_stalls_at_every_step_fails_naming_the_point(hvt, thresholds):
    cell = hvt["inv_1"]
    (arc,) = timing_arcs(cell)
    runner = ScriptedRunner([[STALL, OTHER]] * len(STEP_RETRIES))
    with pytest.raises(TimingError, match=r"point 0 \(10 ps and 1 fF\)"):
        run_arc(runner, cell, arc, DIRECT_CORNER, thresholds, [Point(10 * PS, 1 * FF)], "* models", [])
    assert len(runner.decks) == len(STEP_RETRIES)


def test_a_deck_whose_step_is_too_small_at_every_share_fails_with_that_line(hvt, thresholds):
    cell = hvt["inv_1"]
    (arc,) = timing_arcs(cell)
    runner = ScriptedRunner([[TOO_SMALL]] * len(STEP_RETRIES))
    with pytest.raises(TimingError, match="Timestep too small"):
        run_arc(runner, cell, arc, DIRECT_CORNER, thresholds, [Point(10 * PS, 1 * FF)], "* models", [])
    assert len(runner.decks) == len(STEP_RETRIES)


def test_a_failure_that_is_not_a_stall_is_not_run_again(hvt, thresholds):
    cell = hvt["inv_1"]
    (arc,) = timing_arcs(cell)
    runner = ScriptedRunner([[OTHER], []])
    with pytest.raises(TimingError, match="out of interval"):
        run_arc(runner, cell, arc, DIRECT_CORNER, thresholds, [Point(10 * PS, 1 * FF)], "* models", [])
    assert len(runner.decks) == 1


def test_g5v0_nand3_1_point_that_stalls_alone_ends_at_a_finer_step(kit, flavours, cdl, thresholds, subset_models,
                                                                   runner):
    """At 32.64 ps and 0.5 fF, run alone, nand3_1's A to Y rising edge stalls at 20.01 ps with the step at
    1/50 of the output transition and ends at 1/40, 1/45, 1/56 and 1/64 (2026-12-20), within 0.02%."""
    cell = retarget(kit, cdl[kit.cell_name("nand3_1")], flavours["g5v0"])
    (arc,) = [a for a in timing_arcs(cell) if a.label == "A_Y_B1C1"]
    (figures,), result = run_arc(runner, cell, arc, G5V0_CORNER, thresholds, [Point(32.64 * PS, 0.5 * FF)],
                                 *subset_models)
    print(f"\nnand3_1 A to Y at 32.64 ps and 0.5 fF: {len(result.stalls)} stalled run(s) before it ended; "
          + ", ".join(f"{kind} {figures.get(kind) / PS:.3f} ps" for kind in KINDS))
    assert result.failures == []
    assert len(result.stalls) >= 1
    assert figures.cell_rise == pytest.approx(33.229 * PS, rel=0.001)


# TIME-POINT COUNT

def test_a_timing_point_that_needs_more_time_points_than_its_count_fails_naming_it(hvt, thresholds, tmp_path,
                                                                                   subset_models):
    cell = hvt["inv_1"]
    (arc,) = timing_arcs(cell)
    points = [Point(10 * PS, 1 * FF), Point(1.5e-9, 1 * FF)]
    # every point takes the coarse and the fine pass, whose counts these are
    with Runner(tmp_path, jobs=1, use_cache=False) as runner:
        _, whole = run_arc(runner, cell, arc, DIRECT_CORNER, thresholds, points, *subset_models, neighbours=False)
        assert whole.failures == []
        most = most_time_points(whole.measures)
        (longest,) = [name for name, value in whole.measures.items() if name.endswith("_points") and value == most]
        index = int(longest.split("_")[0][1:])
        figures, within_run = run_arc(runner, cell, arc, DIRECT_CORNER, thresholds, points, *subset_models,
                                      limit=most + 1, neighbours=False)
        assert within_run.failures == [] and len(figures) == 2
        named = rf"point {index} \({point_text(points[index])}\)"
        with pytest.raises(TimingError, match=rf"transient ended short: {named}"):
            run_arc(runner, cell, arc, DIRECT_CORNER, thresholds, points, *subset_models, limit=most - 1,
                    neighbours=False)


# SLEW DERATE

DERATE_CORNER = Corner(25, 1.8)
DERATE = 0.5
DERATE_POINTS = {"combinational": Point(100 * PS, 1 * FF), "three_state_enable": Point(100 * PS, 1 * FF),
                 "three_state_disable": Point(100 * PS, None)}


def derate_arc(hvt, timing_type):
    if timing_type == "combinational":
        (arc,) = timing_arcs(hvt["inv_1"])
        return hvt["inv_1"], arc
    (arc,) = [a for a in three_state_arcs(hvt["ebufn_2"]) if a.timing_type == timing_type and a.side == (("A", 1),)]
    return hvt["ebufn_2"], arc


@pytest.mark.parametrize("timing_type", list(DERATE_POINTS))
def test_a_header_derate_divides_every_measured_transition(hvt, thresholds, runner, subset_models, timing_type):
    assert thresholds.derate == 1.0
    cell, arc = derate_arc(hvt, timing_type)
    derated = replace(thresholds, derate=DERATE)
    point = DERATE_POINTS[timing_type]

    # a table transition t at derate 0.5 is the full-swing ramp of t / 2 at derate 1
    same_ramp = Point(point.transition * DERATE, point.load)
    assert derated.ramp(point.transition) == thresholds.ramp(same_ramp.transition)
    (half,), half_run = run_arc(runner, cell, arc, DERATE_CORNER, derated, [point], *subset_models)
    (whole,), whole_run = run_arc(runner, cell, arc, DERATE_CORNER, thresholds, [same_ramp], *subset_models)
    assert half_run.failures == [] and whole_run.failures == []

    print(f"\n{cell.name} {arc.label} at {point_text(point)}, derate {DERATE:g} against 1: "
          + ", ".join(f"{kind} {half.get(kind) / PS:.3f} against {whole.get(kind) / PS:.3f} ps" for kind in arc.kinds)
          + f", input {half.input_transition / PS:.3f} against {whole.input_transition / PS:.3f} ps")
    for kind in arc.kinds:
        expected = whole.get(kind) if kind.startswith("cell_") else whole.get(kind) / DERATE
        assert half.get(kind) == pytest.approx(expected, rel=1e-6, abs=0), kind
    assert half.input_transition == pytest.approx(whole.input_transition / DERATE, rel=1e-6, abs=0)
    assert half.input_transition == pytest.approx(point.transition, rel=0.01, abs=0)


@pytest.mark.parametrize("derate", [1.0, DERATE, 1.25])
def test_the_table_transition_of_a_ramp_is_the_transition_it_was_built_for(thresholds, derate):
    header = replace(thresholds, derate=derate)
    measured = header.span("rise") * header.ramp(60 * PS)
    assert header.table_transition(measured) == pytest.approx(60 * PS, rel=1e-12)
    assert header.table_transition(30 * PS) == pytest.approx(30 * PS / derate, rel=1e-12)


@pytest.mark.parametrize("derate, passes", [(1e-6, True), (0.0, False), (-0.5, False), (float("nan"), False),
                                            (float("inf"), False), ("0.5", False), (None, False)])
def test_a_derate_that_is_not_a_positive_number_fails(thresholds, derate, passes):
    if passes:
        assert replace(thresholds, derate=derate).table_transition(1 * PS) == pytest.approx(1e-6, rel=1e-12)
    else:
        with pytest.raises(TimingError, match="slew_derate_from_library"):
            replace(thresholds, derate=derate)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("lower, upper, passes", [(0.2, 0.8, True), (0.5, 0.5001, True), (0.5, 0.5, False),
                                                  (0.8, 0.2, False), (0.2, 1.001, False), (-0.001, 0.8, False)])
def test_slew_thresholds_that_do_not_rise_within_the_supply_fail(thresholds, edge, lower, upper, passes):
    shares = {f"slew_lower_{edge}": lower, f"slew_upper_{edge}": upper}
    if passes:
        assert replace(thresholds, **shares).span(edge) == pytest.approx(upper - lower, rel=1e-9)
    else:
        with pytest.raises(TimingError, match=f"slew thresholds of the {edge} edge"):
            replace(thresholds, **shares)


# MERGING

INDEX_1 = [10 * PS, 100 * PS]
INDEX_2 = [1 * FF, 10 * FF]


def figure(value, kind=None, other=None):
    values = {k: other if k == kind else value for k in KINDS}
    return Measured(**values, input_transition=INDEX_1[0])


def synthetic_state(arc, grid, centres, kind=None, other_grid=None, index_1=INDEX_1, index_2=INDEX_2):
    """A side state whose every kind holds the grid, or other_grid in one kind, and the centre values."""
    other_grid = other_grid or grid
    measured = [figure(value, kind, other) for row, other_row in zip(grid, other_grid)
                for value, other in zip(row, other_row)]
    measured += [figure(value) for value in centres]
    return side_state(arc, index_1, index_2, measured, f"synthetic_{arc.label}@0")


def b1_arcs(cell):
    return [arc_of(cell, "B1", side) for side in ({"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0})]


def when_vectors(group):
    names = [pin for pin, _ in group.states[0].arc.side]
    return sorted(tuple(v[n] for n in names) for v in true_vectors(group.when, names))


BASE = [[60 * PS, 80 * PS], [120 * PS, 160 * PS]]        # 2.5% of each is more than 1 ps
SMALL = [[10 * PS, 20 * PS], [30 * PS, 39 * PS]]         # 1 ps is more than 2.5% of each


def alternating(grid, relative=0.0, offset=0.0):
    """Two grids apart by the share or the offset, each the larger at alternate points."""
    first = [[v * (1 + relative) + offset if (i + j) % 2 else v for j, v in enumerate(row)]
             for i, row in enumerate(grid)]
    second = [[v if (i + j) % 2 else v * (1 + relative) + offset for j, v in enumerate(row)]
              for i, row in enumerate(grid)]
    return first, second


CLOSE = [alternating(BASE, relative=MERGE_RELATIVE * 0.996), alternating(SMALL, offset=MERGE_FLOOR * 0.99)]
APART = [alternating(BASE, relative=MERGE_RELATIVE * 1.004), alternating(SMALL, offset=MERGE_FLOOR * 1.01)]


@pytest.mark.parametrize("grids", CLOSE, ids=["relative", "floor"])
@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
def test_states_just_inside_the_merge_limit_share_a_group(hvt, grids, reverse):
    cell = hvt["a21oi_1"]
    first_arc, second_arc, slow_arc = b1_arcs(cell)
    first = synthetic_state(first_arc, grids[0], [100 * PS])
    second = synthetic_state(second_arc, grids[1], [100 * PS])
    slow = synthetic_state(slow_arc, [[v * 1.5 for v in row] for row in grids[0]], [150 * PS])
    states = [second, first, slow] if reverse else [first, second, slow]

    group, alone = group_states(cell, states)
    assert alone.states == [slow]
    assert when_vectors(group) == [(0, 0), (0, 1)]
    for kind in KINDS:
        expected = [[max(a, b) for a, b in zip(row_a, row_b)] for row_a, row_b in zip(*grids)]
        assert group.tables[kind].values == expected
        assert group.tables[kind].values != grids[0] and group.tables[kind].values != grids[1]


@pytest.mark.parametrize("grids", APART, ids=["relative", "floor"])
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
def test_states_just_past_the_merge_limit_stay_apart(hvt, grids, kind, reverse):
    cell = hvt["a21oi_1"]
    first_arc, second_arc, _ = b1_arcs(cell)
    first = synthetic_state(first_arc, grids[0], [100 * PS])
    second = synthetic_state(second_arc, grids[0], [100 * PS], kind, grids[1])
    states = [second, first] if reverse else [first, second]
    assert len(group_states(cell, states)) == 2


@pytest.mark.parametrize("slower_first", [True, False], ids=["slower first", "slower second"])
def test_a_merged_group_holds_the_slower_state_at_every_point(hvt, slower_first):
    cell = hvt["a21oi_1"]
    first_arc, second_arc, _ = b1_arcs(cell)
    slower = [[v * (1 + MERGE_RELATIVE / 2) for v in row] for row in BASE]
    grids = (slower, BASE) if slower_first else (BASE, slower)
    (group,) = group_states(cell, [synthetic_state(first_arc, grids[0], [100 * PS]),
                                   synthetic_state(second_arc, grids[1], [100 * PS])])
    assert len(group.states) == 2
    for kind in KINDS:
        assert group.tables[kind].values == slower


def test_centres_past_the_merge_limit_keep_states_apart(hvt):
    cell = hvt["a21oi_1"]
    first_arc, second_arc, _ = b1_arcs(cell)
    first = synthetic_state(first_arc, BASE, [100 * PS])
    second = synthetic_state(second_arc, BASE, [100 * PS * (1 + MERGE_RELATIVE * 1.004)])
    assert len(group_states(cell, [first, second])) == 2


def test_states_of_opposite_sense_never_merge(hvt):
    cell = hvt["xor2_1"]
    arcs = [arc_of(cell, "A", {"B": 0}), arc_of(cell, "A", {"B": 1})]
    assert arcs[0].positive != arcs[1].positive
    groups = group_states(cell, [synthetic_state(arc, BASE, [100 * PS]) for arc in arcs])
    assert len(groups) == 2
    for group, arc in zip(groups, arcs):
        assert group.positive == arc.positive
        assert when_vectors(group) == [(arc.side_vector["B"],)]


def test_when_of_a_merged_group_is_the_union_of_its_side_states(hvt):
    cell = hvt["a21oi_1"]
    arcs = b1_arcs(cell)
    slow = [[v * 1.5 for v in row] for row in BASE]
    states = [synthetic_state(arcs[0], BASE, [100 * PS]), synthetic_state(arcs[1], slow, [150 * PS]),
              synthetic_state(arcs[2], BASE, [100 * PS])]

    groups = group_states(cell, states)
    assert len(groups) == 2
    merged, alone = sorted(groups, key=lambda group: -len(group.states))
    assert [s.arc for s in merged.states] == [arcs[0], arcs[2]]
    assert when_vectors(merged) == [(0, 0), (1, 0)]
    assert when_vectors(alone) == [(0, 1)]

    # every side state in one group
    (whole,) = group_states(cell, [synthetic_state(arc, BASE, [100 * PS]) for arc in arcs])
    assert whole.when is None and len(whole.states) == 3


# INTERPOLATION

AXIS_1 = [10 * PS, 20 * PS, 40 * PS]
AXIS_2 = [1 * FF, 3 * FF, 7 * FF]
GRID = [[11, 13, 17],
        [23, 29, 31],
        [37, 41, 43]]


@pytest.mark.parametrize("transition, load, expected", [
    (15 * PS, 2 * FF, 19.0),           # first cell, mean of 11, 13, 23 and 29
    (25 * PS, 6 * FF, 33.5),           # last cell, u = 0.25, v = 0.75
    (30 * PS, 3 * FF, 35.0),           # on a load index: (29 + 41) / 2
    (20 * PS, 3 * FF, 29.0),
    (40 * PS, 7 * FF, 43.0),
    (50 * PS, 7 * FF, 49.0),           # u = 1.5 in the last cell: -0.5 x 31 + 1.5 x 43
    (5 * PS, 1 * FF, 5.0),             # u = -0.5 in the first cell: 1.5 x 11 - 0.5 x 23
    (50 * PS, 9 * FF, 50.0),           # u = v = 1.5: 0.25 x 29 - 0.75 x 31 - 0.75 x 41 + 2.25 x 43
])
def test_table_interpolates_by_hand(transition, load, expected):
    assert Table(AXIS_1, AXIS_2, GRID).at(transition, load) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("axis", [[10 * PS, 10 * PS, 40 * PS], [10 * PS, 40 * PS, 20 * PS], [10 * PS]])
def test_an_axis_that_does_not_rise_fails(axis):
    with pytest.raises(TimingError):
        interval(axis, 15 * PS)
    with pytest.raises(TimingError):
        Table(axis, AXIS_2, GRID).at(15 * PS, 2 * FF)
    with pytest.raises(TimingError):
        Table(AXIS_1, [a / PS * FF for a in axis], GRID).at(15 * PS, 2 * FF)


# GATE LIMITS

def gate_group(cell, table_value, directs, kind=None):
    """One state whose table holds one value, judged against the direct figures at its centres."""
    index_1 = [10 * PS, 100 * PS, 1000 * PS][:len(directs) + 1]
    grid = [[table_value] * len(INDEX_2) for _ in index_1]
    (arc,) = timing_arcs(cell)
    measured = [figure(table_value) for _ in range(len(index_1) * len(INDEX_2))]
    measured += [figure(table_value, kind, direct) if kind else figure(direct) for direct in directs]
    state = side_state(arc, index_1, INDEX_2, measured, "synthetic@0")
    assert state.tables["cell_rise"].values == grid
    (group,) = group_states(cell, [state])
    return group


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("table_value, direct, passes", [
    (100 * PS * (1 + GATE_RELATIVE * 1.01), 100 * PS, False),
    (100 * PS * (1 + GATE_RELATIVE * 0.99), 100 * PS, True),
    (100 * PS * (1 - GATE_RELATIVE * 1.01), 100 * PS, False),
    (20 * PS + GATE_FLOOR * 1.01, 20 * PS, False),
    (20 * PS + GATE_FLOOR * 0.99, 20 * PS, True),
    (20 * PS - GATE_FLOOR * 1.01, 20 * PS, False),
])
def test_gate_limits(hvt, kind, table_value, direct, passes):
    result = unseen_point_gate(gate_group(hvt["inv_1"], table_value, [direct], kind))
    assert result.passes is passes
    assert result.kind == kind
    assert result.table_value == pytest.approx(table_value) and result.direct_value == pytest.approx(direct)


@pytest.mark.parametrize("reverse", [False, True], ids=["worse second", "worse first"])
def test_gate_reports_the_worse_centre(hvt, reverse):
    better, worse = 103 * PS, 92 * PS          # 0.6 and 1.74 of the bound
    directs = [worse, better] if reverse else [better, worse]
    group = gate_group(hvt["inv_1"], 100 * PS, directs)
    result = unseen_point_gate(group)
    centre = group.states[0].centres[directs.index(worse)][0]
    assert result.point == centre
    assert result.direct_value == pytest.approx(worse)
    assert result.worst == pytest.approx(8 / (100 * GATE_RELATIVE * 0.92))
    assert not result.passes


# The table at the centre is the mean of BASE, 105 ps. The slower direct figure sits 0.8 of the bound
# below it and the faster one a further 2% below, which still merges but misses the gate.
SLOWER_DIRECT = 105 * PS / (1 + 0.8 * GATE_RELATIVE)
FASTER_DIRECT = SLOWER_DIRECT / 1.02


@pytest.mark.parametrize("slower_first", [True, False], ids=["slower first", "slower second"])
def test_gate_of_a_merged_group_judges_the_slower_direct_figure(hvt, slower_first):
    cell = hvt["a21oi_1"]
    first_arc, second_arc, _ = b1_arcs(cell)
    directs = (SLOWER_DIRECT, FASTER_DIRECT) if slower_first else (FASTER_DIRECT, SLOWER_DIRECT)
    (group,) = group_states(cell, [synthetic_state(first_arc, BASE, [directs[0]]),
                                   synthetic_state(second_arc, BASE, [directs[1]])])
    assert len(group.states) == 2
    assert group.tables["cell_rise"].at(55 * PS, 5.5 * FF) == pytest.approx(105 * PS, rel=1e-12)
    result = unseen_point_gate(group)
    assert result.direct_value == pytest.approx(SLOWER_DIRECT, rel=1e-12)
    assert result.worst == pytest.approx(0.8, rel=1e-9)
    assert result.passes
    # the faster figure alone would miss
    assert (105 * PS - FASTER_DIRECT) / (GATE_RELATIVE * FASTER_DIRECT) > 1.2


# DECK

DECK_CORNER = Corner(25, 1.8)
DECK_POINTS = [Point(10 * PS, 1 * FF), Point(1e-9, 50 * FF)]
FIGURES = {"d1": 12.38960e-12, "t1": 9.003120e-12, "d2": 30.02134e-12, "t2": 22.81811e-12, "tin": 10.0e-12}


@pytest.fixture(scope="module")
def inv_1_deck(hvt, thresholds):
    cell = hvt["inv_1"]
    (arc,) = timing_arcs(cell)
    deck, expected = build_timing_deck(cell, arc, DECK_CORNER, thresholds, DECK_POINTS, "* models")
    return arc, deck, expected


def timing_log(expected, values=None):
    """A batch log as ngspice prints it for the deck's measures."""
    values = values or {}
    lines = ["Circuit: * idle-leakage-lib timing of sky130_fd_sc_hd__inv_1", "No. of Data Rows : 2011"]
    for name in expected:
        value = values.get(name, FIGURES[name.split("_")[1]])
        lines.append(f"{name:<20}=  {value:e} targ=  {value + 20e-12:e} trig=  2.000000e-11")
    return "\n".join(lines + ["ngspice-done", ""])


def test_deck_measures_every_point(inv_1_deck, thresholds):
    arc, deck, expected = inv_1_deck
    assert expected == [f"k{i}_{name}" for i in range(len(DECK_POINTS)) for name in FIGURES]
    for name in expected:
        assert f"meas tran {name} " in deck
    assert deck.rstrip().endswith(".end") and "echo ngspice-done" in deck

    measures, failures = read_log(timing_log(expected), expected)
    assert failures == []
    figures = read_points(arc, DECK_POINTS, RunResult("inv_1", "0" * 64, measures, failures), thresholds)
    assert figures[0] == Measured(FIGURES["d2"], FIGURES["d1"], FIGURES["t2"], FIGURES["t1"], FIGURES["tin"])


@pytest.mark.parametrize("change", ["missing", "failed", "garbled"])
def test_a_missing_or_garbled_measure_fails_the_run(inv_1_deck, thresholds, change):
    arc, _, expected = inv_1_deck
    log = timing_log(expected)
    line = next(line for line in log.splitlines() if line.startswith("k1_t2 "))
    if change == "missing":
        log = log.replace(line + "\n", "")
    elif change == "failed":
        log = log.replace(line, "Error: measure  k1_t2  trig(TARG) : out of interval\n"
                                " meas tran k1_t2 trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1 failed!")
    else:
        log = log.replace(line, line.rsplit(" ", 1)[0])
    measures, failures = read_log(log, expected)
    assert failures
    with pytest.raises(TimingError):
        read_points(arc, DECK_POINTS, RunResult("inv_1", "0" * 64, measures, failures), thresholds)


def test_a_negative_delay_is_kept(inv_1_deck, thresholds):
    arc, _, expected = inv_1_deck
    measures, failures = read_log(timing_log(expected, {"k1_d1": -27.3e-12, "k1_d2": -3.1e-12}), expected)
    assert failures == []
    figures = read_points(arc, DECK_POINTS, RunResult("inv_1", "0" * 64, measures, failures), thresholds)
    assert (figures[1].cell_fall, figures[1].cell_rise) == (-27.3e-12, -3.1e-12)


@pytest.mark.parametrize("name", ["k1_t1", "k1_t2", "k1_tin"])
@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_a_transition_that_is_not_positive_fails(inv_1_deck, thresholds, name, value):
    arc, _, expected = inv_1_deck
    measures, failures = read_log(timing_log(expected, {name: value}), expected)
    assert failures == []
    with pytest.raises(TimingError):
        read_points(arc, DECK_POINTS, RunResult("inv_1", "0" * 64, measures, failures), thresholds)


@pytest.mark.parametrize("timing_type, reader, names", [
    ("combinational", read_points, ("d1", "t1", "d2", "t2", "tin")),
    ("three_state_enable", read_enable_points, ("d", "t", "tin")),
])
def test_a_measure_missing_from_a_clean_result_fails(hvt, thresholds, timing_type, reader, names):
    _, arc = derate_arc(hvt, timing_type)
    for missing in names:
        measures = {f"k0_{name}": 10 * PS for name in names if name != missing}
        with pytest.raises(TimingError, match=f"point 0 has no {missing}"):
            reader(arc, DECK_POINTS[:1], RunResult("inv_1", "0" * 64, measures), thresholds)
    assert len(reader(arc, DECK_POINTS[:1], RunResult("inv_1", "0" * 64, {f"k0_{n}": 10 * PS for n in names}),
                      thresholds)) == 1


# ARCS

def sides(cell, pin):
    return {tuple(sorted(arc.side)): arc.positive for arc in timing_arcs(cell) if arc.pin == pin}


def test_xor2_1_a_has_a_side_state_of_each_sense(hvt):
    assert sides(hvt["xor2_1"], "A") == {(("B", 0),): True, (("B", 1),): False}


def test_a21oi_1_b1_has_three_side_states(hvt):
    assert sides(hvt["a21oi_1"], "B1") == {(("A1", 0), ("A2", 0)): False, (("A1", 0), ("A2", 1)): False,
                                            (("A1", 1), ("A2", 0)): False}


def test_mux2i_1_s_has_two_side_states(hvt):
    assert sides(hvt["mux2i_1"], "S") == {(("A0", 0), ("A1", 1)): False, (("A0", 1), ("A1", 0)): True}


def test_ebufn_2_has_only_a_to_z_with_the_enable_low(hvt):
    (arc,) = timing_arcs(hvt["ebufn_2"])
    assert (arc.pin, arc.output, arc.side, arc.positive) == ("A", "Z", (("TE_B", 0),), True)


# G5V0 POINTS THAT STALLED
# With chgtol 1e-16 each of these stalled just past the input's corner: the step swung between 1e-20 and
# 1e-17 s until the count ended the transient (buf_1's case with two edges a transient, the others with
# every edge from DC as well). The two nor2_4 points at the end had crawled past a 20 s guard with 1e-14
# and two edges a transient. Each must end within the count, and a second run at a quarter of the step
# must agree within 1%.

G5V0_CORNER = Corner(25, 5.0)
QUARTER_LIMIT = 0.01
STALLED = [
    ("buf_1", "A_X", Point(130.2 * PS, 4.034 * FF)),
    ("nor2_4", "A_Y_B0", Point(5 * PS, 267 * FF)),
    ("nor2_4", "B_Y_A0", Point(5 * PS, 0.5 * FF)),
    ("nor2_4", "B_Y_A0", Point(5 * PS, 3.0 * FF)),
    ("nor2_4", "B_Y_A0", Point(5 * PS, 109 * FF)),
    ("nor2_4", "B_Y_A0", Point(5 * PS, 267 * FF)),
    ("nor2_4", "A_Y_B0", Point(29.0767 * PS, 26.88 * FF)),
    ("nor2_4", "B_Y_A0", Point(998.1 * PS, 0.5 * FF)),
]


@pytest.mark.parametrize("base, label, point", STALLED, ids=[f"{b}-{lab}-{point_text(p)}" for b, lab, p in STALLED])
def test_g5v0_points_that_stalled_end_within_the_count_and_agree_at_a_quarter_step(kit, flavours, cdl, thresholds,
                                                                                   subset_models, runner, base,
                                                                                   label, point):
    cell = retarget(kit, cdl[kit.cell_name(base)], flavours["g5v0"])
    (arc,) = [a for a in timing_arcs(cell) if a.label == label]
    (figures,), result = run_arc(runner, cell, arc, G5V0_CORNER, thresholds, [point], *subset_models)
    assert result.failures == []
    assert most_time_points(result.measures) < TIME_POINT_LIMIT
    (quarter,), second = run_arc(runner, cell, arc, G5V0_CORNER, thresholds, [point], *subset_models,
                                 fraction=STEP_FRACTION / 4, limit=VARIANT_TIME_POINTS)
    assert second.failures == []
    print(f"\n{base} {label} at {point_text(point)}: "
          + ", ".join(f"{kind} {figures.get(kind) / PS:.3f} against {quarter.get(kind) / PS:.3f} ps" for kind in KINDS))
    for kind in KINDS:
        assert figures.get(kind) == pytest.approx(quarter.get(kind), rel=QUARTER_LIMIT, abs=0), kind


# THE CHARGE TOLERANCE
# chgtol went from 1e-16 to ngspice's default of 1e-14 when g5v0 was timed. At the four corners of one
# committed table per flavour the two settings must agree within 0.5%.

OLD_CHGTOL = 1e-16
CHGTOL_LIMIT = 0.005
CHGTOL_STD_MISS = pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending ill:tests:chgtol-std-xor2_1): "
                                    "on the netlist at the kit's sizes std xor2_1's fall_transition at 1.5 ns and "
                                    "0.5 fF moves 0.56%")
CHGTOL_TABLES = [pytest.param("hvt", "nor2_4", "A_Y_B0", Corner(125, 1.95), id="hvt"),
                 pytest.param("lvt", "inv_1", "A_Y", Corner(-40, 1.62), id="lvt"),
                 pytest.param("std", "xor2_1", "A_X_B0", Corner(25, 1.8), id="std", marks=CHGTOL_STD_MISS)]


@pytest.mark.parametrize("flavour, base, label, corner", CHGTOL_TABLES)
def test_the_charge_tolerance_moves_no_corner_of_a_table_past_half_a_percent(kit, flavours, cdl, thresholds,
                                                                           subset_models, runner, flavour, base,
                                                                           label, corner):
    cell = retarget(kit, cdl[kit.cell_name(base)], flavours[flavour])
    (arc,) = [a for a in timing_arcs(cell) if a.label == label]
    transitions, loads = committed_corners(flavour, base)
    points = grid_points(transitions, loads)
    now, result = run_arc(runner, cell, arc, corner, thresholds, points, *subset_models)
    old, old_result = run_arc(runner, cell, arc, corner, thresholds, points, *subset_models, chgtol=OLD_CHGTOL)
    assert result.failures == [] and old_result.failures == []
    change, index, kind = largest_change(old, now)
    print(f"\n{flavour} {base} {label} chgtol {CHGTOL:g} against {OLD_CHGTOL:g}: largest move {change:.3%} "
          f"({kind} at {point_text(points[index])})")
    assert change <= CHGTOL_LIMIT, f"{kind} at {points[index]} moves by {change:.3%}"


# NEIGHBOUR WINDOWS
# A point whose table already holds neighbours takes its fine pass's window and step from their figures
# (neighbour_guesses), and runs the coarse and the fine pass again where that window missed the edge.

def bilinear(point):
    """A table function whose four corners all differ, in ps, linear in each axis."""
    t, c = point.transition / PS, point.load / FF
    return 3.0 + 2.0 * t + 5.0 * c + 0.7 * t * c


GUESS_TRANSITIONS = [5 * PS, 20 * PS, 80 * PS]
GUESS_LOADS = [1 * FF, 2 * FF, 4 * FF]


def same_guess(found, expected):
    return ([i for _, i in found] == [i for _, i in expected]
            and [w for w, _ in found] == pytest.approx([w for w, _ in expected], rel=1e-12))


def estimated(guess, points, figure):
    return sum(weight * figure(points[index]) for weight, index in guess)


def test_the_first_point_has_no_guess_and_the_second_takes_the_first():
    points = grid_points(GUESS_TRANSITIONS, GUESS_LOADS)
    guesses = neighbour_guesses(points)
    assert guesses[0] is None
    assert guesses[1] == ((1.0, 0),)


def test_a_guess_along_the_load_axis_extrapolates_by_hand():
    points = grid_points(GUESS_TRANSITIONS, GUESS_LOADS)
    # 4 fF from 1 and 2 fF at 5 ps: 2 fF + (2 fF - 1 fF) x (4 - 2) / (2 - 1)
    assert same_guess(neighbour_guesses(points)[2], ((3.0, 1), (-2.0, 0)))
    # 2 fF at 20 ps from 1 fF there, plus the step from 1 to 2 fF at 5 ps
    assert neighbour_guesses(points)[4] == ((1.0, 3), (1.0, 1), (-1.0, 0))


def test_a_guess_along_the_transition_axis_extrapolates_by_hand():
    points = grid_points(GUESS_TRANSITIONS, GUESS_LOADS)
    # 80 ps at 1 fF from 5 and 20 ps: 20 + (20 - 5) x (80 - 20) / (20 - 5), weights 5 and -4
    assert same_guess(neighbour_guesses(points)[6], ((5.0, 3), (-4.0, 0)))


@pytest.mark.parametrize("reverse", [False, True])
def test_guesses_of_a_linear_figure_are_exact_and_a_centre_is_bilinear(reverse):
    """Extrapolation along either axis is exact for a figure linear in that axis, and a centre or any other
    point inside a grid cell, here off the centre in the last interval of both axes, is bilinear from its
    corners; the loads of a row in either order."""
    loads = GUESS_LOADS[::-1] if reverse else GUESS_LOADS
    points = [Point(t, c) for t in GUESS_TRANSITIONS for c in loads]
    points += centre_points(GUESS_TRANSITIONS, GUESS_LOADS) + [Point(61 * PS, 3.1 * FF)]
    guesses = neighbour_guesses(points)
    inside = [i for i, p in enumerate(points) if GUESS_TRANSITIONS[0] < p.transition < GUESS_TRANSITIONS[-1]
              and p.transition not in GUESS_TRANSITIONS]
    assert len(inside) == 5
    for index in inside:
        assert sum(w for w, _ in guesses[index]) == pytest.approx(1.0)
        assert estimated(guesses[index], points, bilinear) == pytest.approx(bilinear(points[index]), rel=1e-12)
    # the last point lies 41/60 of the last transition interval and 0.55 of the last load interval along
    (u, v) = (41 / 60, 0.55)
    corners = {points[i]: w for w, i in guesses[-1]}
    assert corners == {Point(20 * PS, 2 * FF): pytest.approx((1 - u) * (1 - v)),
                       Point(20 * PS, 4 * FF): pytest.approx((1 - u) * v),
                       Point(80 * PS, 2 * FF): pytest.approx(u * (1 - v)), Point(80 * PS, 4 * FF): pytest.approx(u * v)}
    linear_in_load = lambda p: 3.0 + 5.0 * p.load / FF
    linear_in_transition = lambda p: 3.0 + 2.0 * p.transition / PS
    for index, guess in enumerate(guesses[:len(GUESS_TRANSITIONS) * len(loads)]):
        # a guess of one point is that point's figures, exact for neither
        if guess is None or len(guess) == 1 or index in inside:
            continue
        assert estimated(guess, points, linear_in_load) == pytest.approx(linear_in_load(points[index]), rel=1e-12)
        if len(guess) == 2 and points[guess[0][1]].load == points[index].load:
            assert estimated(guess, points, linear_in_transition) == pytest.approx(
                linear_in_transition(points[index]), rel=1e-12)


def test_a_one_dimensional_table_guesses_along_its_transitions():
    points = arc_points(Arc("TE_B", "Z", (("A", 0),), True, "three_state_disable", "rise"), GUESS_TRANSITIONS,
                        GUESS_LOADS)
    guesses = neighbour_guesses(points)
    assert guesses[:2] == [None, ((1.0, 0),)] and same_guess(guesses[2], ((5.0, 1), (-4.0, 0)))
    # the centres at 12.5 and 50 ps
    assert same_guess(guesses[3], ((0.5, 0), (0.5, 1))) and same_guess(guesses[4], ((0.5, 1), (0.5, 2)))


@pytest.mark.parametrize("vdd", [1.8, 5.0])
@pytest.mark.parametrize("edge, end, missed", [
    ("rise", 1 - RAIL_SHARE + 1e-6, False), ("rise", 1 - RAIL_SHARE - 1e-6, True), ("rise", 1.0, False),
    ("fall", RAIL_SHARE - 1e-6, False), ("fall", RAIL_SHARE + 1e-6, True), ("fall", -RAIL_SHARE + 1e-6, False),
])
def test_a_window_misses_where_the_output_ends_past_its_share_of_the_rail(edge, end, missed, vdd):
    condition = at_rail("y", edge, vdd).condition("k1_", "2")
    assert eval(condition, {"abs": abs, "k1_vend2": end * vdd}) is missed


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("moved, missed", [(0.4 + 1e-6, False), (0.4 - 1e-6, True), (0.0, True)])
def test_a_disable_window_misses_where_the_output_moved_less_than_its_distance(rising, moved, missed):
    settled = Settled("z", rising=rising, distance=0.4)
    begin = 0.3 if rising else 1.5
    end = begin + moved if rising else begin - moved
    assert eval(settled.condition("k3_", ""), {"k3_vend": end, "k3_vbegin": begin}) is missed


def deck_condition(deck, start):
    (line,) = [line.strip() for line in deck.splitlines() if line.strip().startswith(start)]
    return line[len("if "):]


@pytest.mark.parametrize("ratio, missed", [(1 + STEP_SLACK - 1e-4, False), (1 + STEP_SLACK + 1e-4, True),
                                           (0.5, False)])
def test_a_window_misses_where_its_estimated_transition_is_past_the_slack(hvt, thresholds, ratio, missed):
    cell = hvt["inv_1"]
    (arc,) = timing_arcs(cell)
    deck, _ = build_timing_deck(cell, arc, DECK_CORNER, thresholds, grid_points([10 * PS], [1 * FF, 2 * FF]),
                                "* models")
    condition = deck_condition(deck, "if $k1_gvt1 > ")
    assert eval(condition.replace("$k1_gvt1", repr(ratio * 20 * PS)), {"k1_nt1": 20 * PS}) is missed


def test_each_point_with_neighbours_has_a_window_from_them_and_a_coarse_pass_to_fall_back_on(std, thresholds):
    cell = std["mux2i_1"]
    arc = arc_of(cell, "A0", {"A1": 0, "S": 0})
    points = grid_points([10 * PS, 100 * PS], [1 * FF, 5 * FF])
    deck, _ = build_timing_deck(cell, arc, FROM_DC_CORNER, thresholds, points, "* models")
    control = [line.strip() for line in deck.splitlines()]
    for index in range(len(points)):
        for tag in ("1", "2"):
            near = [line for line in control if line.startswith(f"tran ") and f"$k{index}_near{tag}_stop" in line]
            coarse = [line for line in control if line.startswith(f"tran ") and f"$k{index}_coarse{tag}_stop" in line]
            assert (len(near), len(coarse)) == ((0, 1) if index == 0 else (1, 1)), (index, tag)
    assert control.count(POINT_PLOT) == len(points)


def pass_kinds(result, index, tag):
    return {kind for kind in ("near", "coarse", "fine") if f"k{index}_{kind}{tag}_points" in result.measures}


def run_log(runner, result):
    return (runner.folder(result.name, result.key) / f"{result.name}.log").read_text()


# A load 200 times the first point's, whose guess is the first point's figures alone, so that its window ends
# long before the output reaches its rail; then two points whose loads the first two extrapolate to.
SHORT_WINDOW_POINTS = [Point(50 * PS, 0.5 * FF), Point(50 * PS, 100 * FF), Point(50 * PS, 100.5 * FF),
                       Point(50 * PS, 101 * FF)]


@pytest.fixture(scope="module")
def short_window(hvt, thresholds, tmp_path_factory, subset_models):
    cell = hvt["inv_1"]
    (arc,) = timing_arcs(cell)
    with Runner(tmp_path_factory.mktemp("short_window"), jobs=1, use_cache=False) as runner:
        figures, result = run_arc(runner, cell, arc, DIRECT_CORNER, thresholds, SHORT_WINDOW_POINTS, *subset_models)
        today, _ = run_arc(runner, cell, arc, DIRECT_CORNER, thresholds, SHORT_WINDOW_POINTS, *subset_models,
                           neighbours=False)
        log = run_log(runner, result)
    return figures, result, today, log


def test_a_window_too_short_for_its_point_runs_again_and_gives_the_coarse_pass_figures(short_window):
    figures, result, today, log = short_window
    assert result.failures == [] and result.stalls == []
    for tag, edge in (("1", "rising"), ("2", "falling")):
        assert pass_kinds(result, 1, tag) == {"near", "coarse", "fine"}
        # ngspice's echo drops the commas of its line
        assert f"window missed: point 1 (50 ps and 100 fF) {edge} input the output ended at" in log
    for kind in KINDS:
        assert figures[1].get(kind) == pytest.approx(today[1].get(kind), rel=1e-6), kind
        assert figures[2].get(kind) == pytest.approx(today[2].get(kind), rel=1e-6), kind
    print(f"\ninv_1 at 50 ps and 100 fF: cell_fall {figures[1].cell_fall / PS:.4f} ps after its window missed, "
          f"{today[1].cell_fall / PS:.4f} ps in the coarse-pass form")


def test_the_first_point_and_the_point_after_a_missed_window_take_the_coarse_pass(short_window):
    _, result, _, _ = short_window
    for tag in ("1", "2"):
        assert pass_kinds(result, 0, tag) == {"coarse", "fine"}
        kinds = pass_kinds(result, 2, tag)
        assert kinds == {"coarse", "fine"}, f"edge {tag} of point 2 took {sorted(kinds)}, not the coarse pass " \
                                            f"after the missed window"
        assert pass_kinds(result, 3, tag) == {"near"}
    assert {k: v for k, v in window_counts(result.measures).items() if k != "time_points"} == {
        "neighbours": 2, "missed": 2, "coarse": 4}


def test_window_counts_sum_every_pass_and_count_each_edge_once():
    measures = {"k0_coarse1_points": 400.0, "k0_fine1_points": 600.0, "k1_near1_points": 800.0,
                "k1_near2_points": 700.0, "k1_coarse2_points": 300.0, "k1_fine2_points": 500.0,
                "k1_d1": 1e-11, "k0_coarse_points": 10.0, "k0_fine_points": 20.0}
    assert window_counts(measures) == {"neighbours": 1, "missed": 1, "coarse": 2, "time_points": 3330}
    assert window_counts({}) == {"neighbours": 0, "missed": 0, "coarse": 0, "time_points": 0}


def test_a_neighbour_window_that_takes_its_count_stalls_naming_its_point(hvt, thresholds, tmp_path, subset_models):
    """At 1.5 ns the falling input's window comes from the 10 ps point's far faster edge, so it takes more time
    points than any other transient. With the count just under that, it stalls, and the deck runs again at
    the next finer step, where that window would need more than the count and the point takes its coarse
    pass."""
    cell = hvt["inv_1"]
    (arc,) = timing_arcs(cell)
    points = [Point(10 * PS, 1 * FF), Point(1.5e-9, 1 * FF)]
    with Runner(tmp_path, jobs=1, use_cache=False) as runner:
        _, whole = run_arc(runner, cell, arc, DIRECT_CORNER, thresholds, points, *subset_models)
        most = most_time_points(whole.measures)
        assert whole.measures["k1_near2_points"] == most
        figures, result = run_arc(runner, cell, arc, DIRECT_CORNER, thresholds, points, *subset_models,
                                  limit=most - 1)
    assert result.failures == [] and len(figures) == 2
    assert len(result.stalls) == 1
    assert "transient ended short: point 1 (1500 ps and 1 fF) falling input window from its neighbours" in \
        result.stalls[0]
    assert pass_kinds(result, 1, "2") == {"coarse", "fine"}


# design review R9: at nor2_4 hvt 125 C 1.95 V, 1.5 ns and 0.5 fF, a step tied to the ramp moved cell_fall by 9%.
# In a table the point's guess is the point at 1.221 ns and the same load (the committed index).
R9_POINTS = [Point(1.221e-9, 0.5 * FF), Point(1.5e-9, 0.5 * FF)]
R9_LIMIT = 0.001


@pytest.fixture(scope="module", params=["A", "B"])
def r9_forms(request, hvt, thresholds, runner, subset_models):
    cell = hvt["nor2_4"]
    other = "B" if request.param == "A" else "A"
    arc = arc_of(cell, request.param, {other: 0})
    figures, result = run_arc(runner, cell, arc, STEP_CORNER, thresholds, R9_POINTS, *subset_models)
    today, old = run_arc(runner, cell, arc, STEP_CORNER, thresholds, R9_POINTS, *subset_models, neighbours=False)
    assert result.failures == [] and old.failures == []
    assert pass_kinds(result, 1, "1") == pass_kinds(result, 1, "2") == {"near"}
    return arc, figures[1], today[1], result, old


R9_MISS = pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending ill:tests:r9-both-forms): the "
                            "coarse-pass form steps A to Y's rising-input edge at 1/26 of its transition, not 1/50")


def r9_case(param):
    return pytest.param(param, marks=R9_MISS) if param == "A" else param


@pytest.mark.parametrize("r9_forms", [r9_case("A"), "B"], indirect=True)
def test_the_r9_point_agrees_in_both_forms(r9_forms):
    arc, now, today, _, _ = r9_forms
    print(f"\nnor2_4 {arc.label} at 1.5 ns and 0.5 fF: "
          + ", ".join(f"{kind} {now.get(kind) / PS:.4f} against {today.get(kind) / PS:.4f} ps" for kind in KINDS))
    for kind in KINDS:
        assert now.get(kind) == pytest.approx(today.get(kind), rel=R9_LIMIT, abs=0), kind


def test_the_r9_point_in_the_new_form_agrees_with_a_quarter_of_the_step_rule(r9_forms, hvt, thresholds, runner,
                                                                              subset_models):
    """A run at a quarter of the step rule, set from this point's own measured transitions, as the figure
    that both forms come near."""
    arc, now, today, result, old = r9_forms
    tags = {"1": "t1", "2": "t2"}
    shares = [old.measures[f"k1_{t}"] / old.measures[f"k1_c{t}"] for t in tags.values()]
    (fine,), run = run_arc(runner, hvt["nor2_4"], arc, STEP_CORNER, thresholds, R9_POINTS[1:], *subset_models,
                           fraction=STEP_FRACTION * min(shares) / 4, limit=VARIANT_TIME_POINTS, neighbours=False)
    assert run.failures == []
    print(f"\nnor2_4 {arc.label} at 1.5 ns and 0.5 fF, the step rule over 4: "
          + ", ".join(f"{kind} {fine.get(kind) / PS:.4f} ps (new form {now.get(kind) / PS:.4f}, coarse-pass form "
                      f"{today.get(kind) / PS:.4f})" for kind in KINDS))
    for kind in KINDS:
        assert now.get(kind) == pytest.approx(fine.get(kind), rel=R9_LIMIT, abs=0), kind


@pytest.mark.parametrize("estimate, step, tried", [
    (10 * PS, 0.2 * PS, True), (0.0, 0.0, False), (-1 * PS, -0.02 * PS, False),
    # the window over the step just under and just past the count of time points
    (None, 1e-9 / (TIME_POINT_LIMIT - 1), True), (None, 1e-9 / (TIME_POINT_LIMIT + 1), False)])
def test_a_window_from_neighbours_is_tried_only_with_a_positive_transition_and_within_the_count(
        hvt, thresholds, estimate, step, tried):
    cell = hvt["inv_1"]
    (arc,) = timing_arcs(cell)
    deck, _ = build_timing_deck(cell, arc, DECK_CORNER, thresholds, grid_points([10 * PS], [1 * FF, 2 * FF]),
                                "* models")
    names = {"k1_gt1": 10 * PS if estimate is None else estimate, "k1_nwin1": 1e-9, "k1_nstep1": step}
    positive = not eval(deck_condition(deck, "if k1_gt1 <= 0"), dict(names))
    within = positive and not eval(deck_condition(deck, "if k1_nwin1 > "), dict(names))
    assert within is tried
