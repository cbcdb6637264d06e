from dataclasses import replace

import pytest

from idle_leakage_lib.cells import retarget
from idle_leakage_lib.char import pull_comment
from idle_leakage_lib.leakage import Corner
from idle_leakage_lib.liberty import CellView, LibertyError, TimingView, timing_lines
from idle_leakage_lib.spice import ITERATION_LIMITS, RunResult
from idle_leakage_lib.timing import (GATE_FLOOR, GATE_RELATIVE, Measured, Point, Table, Thresholds, TimingError,
                                     build_disable_deck, build_enable_deck, group_states, point_text,
                                     read_disable_points, read_enable_points, run_arc, side_state, three_state_arcs,
                                     unseen_point_gate)

PS, FF = 1e-12, 1e-15
CORNER = Corner(125, 1.95)


@pytest.fixture(scope="module")
def ebufn_2(kit, flavours, cdl):
    return retarget(kit, cdl[kit.cell_name("ebufn_2")], flavours["hvt"])


@pytest.fixture(scope="module")
def thresholds(kit):
    return Thresholds.from_header(kit.header("tt_025C_1v80"))


def arc_of(cell, timing_type, a):
    (found,) = [arc for arc in three_state_arcs(cell) if arc.timing_type == timing_type and arc.side == (("A", a),)]
    return found


# ARCS

def test_ebufn_2_has_an_enable_and_a_disable_arc_for_each_level_of_a(ebufn_2):
    found = {(arc.timing_type, arc.side, arc.sense, arc.edge) for arc in three_state_arcs(ebufn_2)}
    # TE_B low enables: its falling edge enables and its rising edge disables
    assert found == {("three_state_enable", (("A", 1),), "negative_unate", "rise"),
                     ("three_state_enable", (("A", 0),), "negative_unate", "fall"),
                     ("three_state_disable", (("A", 1),), "positive_unate", "fall"),
                     ("three_state_disable", (("A", 0),), "positive_unate", "rise")}
    assert all((arc.pin, arc.output) == ("TE_B", "Z") for arc in three_state_arcs(ebufn_2))


def test_a_cell_with_no_three_state_output_has_no_three_state_arc(hvt_inv_1):
    assert three_state_arcs(hvt_inv_1) == []


@pytest.fixture(scope="module")
def hvt_inv_1(kit, flavours, cdl):
    return retarget(kit, cdl[kit.cell_name("inv_1")], flavours["hvt"])


# ENABLE: SECOND SIMULATION

ENABLE_POINT = Point(100 * PS, 30 * FF)
DIRECT_STEP = 1 * PS
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8
RAILS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}


def plain_lines(cell, corner, models):
    lines = [f"* idle-leakage-lib test, direct three-state timing of {cell.name} at {corner.name}",
             ITERATION_LIMITS, models, f".temp {corner.temp:g}", cell.netlist(),
             f"x1 {' '.join(port.lower() for port in cell.ports)} {cell.name}"]
    lines += [f"v_{port.lower()} {port.lower()} 0 {corner.vdd * RAILS[port]:g}" for port in cell.ports if port in RAILS]
    return lines


def direct_enable_deck(cell, corner, point, a, models):
    """TE_B falls on a straight ramp after a switch holding Z at the other rail has opened; fixed 1 ps step."""
    vdd = corner.vdd
    ramp = point.transition / (UPPER - LOWER)
    edge_at, stop = 50 * PS, 3e-9
    rail, edge = (0, "rise") if a else (vdd, "fall")
    lines = plain_lines(cell, corner, models)
    lines += [f"v_a a 0 {vdd * a:g}",
              f"v_te_b te_b 0 pwl(0 {vdd:g} {edge_at:g} {vdd:g} {edge_at + ramp:g} 0)",
              f"c_load z 0 {point.load:g}",
              ".model hold sw vt=0.5 vh=0.1 ron=10 roff=1e15",
              "s_hold z held hold_on 0 hold",
              f"v_held held 0 {rail:g}",
              f"v_hold_on hold_on 0 pwl(0 1 {10 * PS:g} 1 {11 * PS:g} 0)",
              ".control",
              f"tran {DIRECT_STEP:g} {stop:g} 0 {DIRECT_STEP:g}",
              f"meas tran delay trig v(te_b) val={MIDDLE * vdd:g} fall=1 targ v(z) val={MIDDLE * vdd:g} {edge}=1",
              (f"meas tran slew trig v(z) val={LOWER * vdd:g} rise=1 targ v(z) val={UPPER * vdd:g} rise=1" if a else
               f"meas tran slew trig v(z) val={UPPER * vdd:g} fall=1 targ v(z) val={LOWER * vdd:g} fall=1"),
              "echo ngspice-done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def enable_figures(ebufn_2, thresholds, runner, subset_models):
    models, model_files = subset_models
    found = {}
    for a in (1, 0):
        arc = arc_of(ebufn_2, "three_state_enable", a)
        (figures,), _ = run_arc(runner, ebufn_2, arc, CORNER, thresholds, [ENABLE_POINT], *subset_models)
        result = runner.run(f"direct_enable_{ebufn_2.name}_A{a}", direct_enable_deck(ebufn_2, CORNER, ENABLE_POINT, a,
                                                                                  models),
                            model_files, ["delay", "slew"])
        assert result.failures == []
        found[a] = (arc, figures, result.measures["delay"], result.measures["slew"])
    return found


@pytest.mark.parametrize("a", [1, 0])
def test_enable_delay_and_transition_against_a_direct_deck(thresholds, enable_figures, a):
    assert (thresholds.input_fall, thresholds.output_rise, thresholds.output_fall) == (MIDDLE, MIDDLE, MIDDLE)
    assert (thresholds.slew_lower_rise, thresholds.slew_upper_rise, thresholds.derate) == (LOWER, UPPER, 1.0)
    arc, figures, delay, slew = enable_figures[a]
    print(f"\nhvt {CORNER.name} ebufn_2 enable A={a} at {ENABLE_POINT}: delay {figures.get(arc.kinds[0]) / PS:.2f} ps "
          f"against {delay / PS:.2f} ps, transition {figures.get(arc.kinds[1]) / PS:.2f} ps against {slew / PS:.2f} ps")
    assert figures.get(arc.kinds[0]) == pytest.approx(delay, rel=0.02, abs=0)
    assert figures.get(arc.kinds[1]) == pytest.approx(slew, rel=0.02, abs=0)
    other = "cell_fall" if arc.edge == "rise" else "cell_rise"
    assert figures.get(other) is None


def test_enable_with_a_high_and_low_differ_so_a_swapped_edge_shows(enable_figures):
    (_, high, _, _), (_, low, _, _) = enable_figures[1], enable_figures[0]
    assert abs(high.cell_rise - low.cell_fall) > 0.1 * min(high.cell_rise, low.cell_fall)


# ENABLE: DECK FORM

def test_an_enable_deck_whose_pull_is_never_released_fails(ebufn_2, thresholds, runner, subset_models):
    models, model_files = subset_models
    arc = arc_of(ebufn_2, "three_state_enable", 1)
    deck, expected = build_enable_deck(ebufn_2, arc, CORNER, thresholds, [ENABLE_POINT], models)
    (release,) = [line for line in deck.splitlines() if line.startswith("v_pull_on ")]
    held = deck.replace(release, "v_pull_on pull_on 0 1")
    assert held != deck
    result = runner.run(f"held_{ebufn_2.name}", held, model_files, expected)
    assert result.failures
    with pytest.raises(TimingError):
        read_enable_points(arc, [ENABLE_POINT], result, thresholds)


# DISABLE: SECOND SIMULATION

DISABLE_POINT = Point(300 * PS, None)
DISABLE_STEP = 0.2 * PS
# Z's move for the delay, and the end of the move that gives the transition, as shares of the supply
FIRST_MOVE, SECOND_MOVE = 0.1, 0.3


def direct_disable_deck(cell, corner, point, a, pull, models):
    """TE_B rises on a straight ramp with Z pulled to the other rail by a plain resistor; fixed 0.2 ps step."""
    vdd = corner.vdd
    ramp = point.transition / (UPPER - LOWER)
    edge_at = 200 * PS
    stop = edge_at + ramp + 2e-9
    rail, sign, edge = (0, -1, "fall") if a else (vdd, 1, "rise")
    lines = plain_lines(cell, corner, models)
    lines += [f"v_a a 0 {vdd * a:g}",
              f"v_te_b te_b 0 pwl(0 0 {edge_at:g} 0 {edge_at + ramp:g} {vdd:g})",
              f"r_pull z pulled {pull:.9g}",
              f"v_pulled pulled 0 {rail:g}",
              ".control",
              f"tran {DISABLE_STEP:g} {stop:g} 0 {DISABLE_STEP:g}",
              f"meas tran start find v(z) at={edge_at:g}",
              f"let first = start + {sign * FIRST_MOVE * vdd:g}",
              f"let second = start + {sign * SECOND_MOVE * vdd:g}",
              f"meas tran delay trig v(te_b) val={MIDDLE * vdd:g} rise=1 targ v(z) val=$&first {edge}=1",
              f"meas tran move trig v(z) val=$&first {edge}=1 targ v(z) val=$&second {edge}=1",
              "echo ngspice-done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def disable_figures(ebufn_2, thresholds, runner, subset_models):
    models, model_files = subset_models
    found = {}
    for a in (1, 0):
        arc = arc_of(ebufn_2, "three_state_disable", a)
        (figures,), result = run_arc(runner, ebufn_2, arc, CORNER, thresholds, [DISABLE_POINT], *subset_models)
        pull = result.measures["pull"]
        direct = runner.run(f"direct_disable_{ebufn_2.name}_A{a}",
                            direct_disable_deck(ebufn_2, CORNER, DISABLE_POINT, a, pull, models),
                            model_files, ["start", "delay", "move"])
        assert direct.failures == []
        found[a] = (arc, figures, pull, direct.measures)
    return found


@pytest.mark.parametrize("a", [1, 0])
def test_disable_delay_and_transition_against_a_plain_resistor(disable_figures, a):
    arc, figures, pull, direct = disable_figures[a]
    # the stated pull holds Z at mid-supply before the edge
    assert direct["start"] == pytest.approx(CORNER.vdd / 2, rel=0.005, abs=0)
    transition = direct["move"] / (SECOND_MOVE - FIRST_MOVE) * (UPPER - LOWER)
    print(f"\nhvt {CORNER.name} ebufn_2 disable A={a} at {DISABLE_POINT.transition / PS:g} ps, pull {pull:.0f} ohm: "
          f"delay {figures.get(arc.kinds[0]) / PS:.2f} ps against {direct['delay'] / PS:.2f} ps, transition "
          f"{figures.get(arc.kinds[1]) / PS:.2f} ps against {transition / PS:.2f} ps; Z at {direct['start']:.4f} V")
    assert figures.get(arc.kinds[0]) == pytest.approx(direct["delay"], rel=0.02, abs=0)
    assert figures.get(arc.kinds[1]) == pytest.approx(transition, rel=0.02, abs=0)


def test_disable_with_a_high_and_low_differ_so_a_swapped_edge_shows(disable_figures):
    (_, high, high_pull, _), (_, low, low_pull, _) = disable_figures[1], disable_figures[0]
    assert abs(high.cell_fall - low.cell_rise) > 0.1 * max(abs(high.cell_fall), abs(low.cell_rise))
    # Z high is held by the PMOS pair, which is weaker than the NMOS pair at mid-supply
    assert high_pull > 1.5 * low_pull


# DISABLE: THE MOVE

MOVE_CORNER = Corner(25, 1.8)
MOVE_POINT = Point(100 * PS, None)


@pytest.mark.parametrize("a, sign", [(1, "-"), (0, "+")])
def test_a_disable_deck_takes_z_from_a_tenth_to_three_tenths_of_the_supply(ebufn_2, thresholds, a, sign):
    arc = arc_of(ebufn_2, "three_state_disable", a)
    deck, expected = build_disable_deck(ebufn_2, arc, MOVE_CORNER, thresholds, [MOVE_POINT], "* models")
    lines = deck.splitlines()
    # 0.18 V and 0.54 V are 10% and 30% of 1.8 V, from where Z sits when TE_B starts to move
    for prefix in ("k0_c", "k0_"):
        assert f"meas tran {prefix}z0 find v(z) at=2e-11" in lines
        assert f"let {prefix}l1 = {prefix}z0 {sign} 0.18" in lines
        assert f"let {prefix}l3 = {prefix}z0 {sign} 0.54" in lines
        assert f"meas tran {prefix}m trig v(z) val=$&{prefix}l1 {arc.edge}=1 targ v(z) val=$&{prefix}l3 {arc.edge}=1" \
            in lines
    assert expected == ["pull", "pull_used", "k0_d", "k0_m", "k0_tin"]


def disable_result(**measures):
    # Z moves straight at 1.8 V per 100 ps, so it takes 20 ps from 10% to 30% of 1.8 V, and the 20% and
    # 80% thresholds are 60 ps apart at that rate. The input's thresholds are 100 ps x derate apart.
    values = {"pull": 3e3, "pull_used": 3e3, "k0_d": 35 * PS, "k0_m": 20 * PS, "k0_tin": 100 * PS}
    values.update(measures)
    return RunResult("dis_synthetic", "0" * 64, {k: v for k, v in values.items() if v is not None})


@pytest.mark.parametrize("a", [1, 0])
@pytest.mark.parametrize("derate, transition", [(1.0, 60 * PS), (0.5, 120 * PS)])
def test_the_disable_figures_of_a_straight_edge_by_hand(ebufn_2, thresholds, a, derate, transition):
    arc = arc_of(ebufn_2, "three_state_disable", a)
    result = disable_result(k0_tin=100 * PS * derate)
    (figures,) = read_disable_points(arc, [MOVE_POINT], result, replace(thresholds, derate=derate))
    delay, slew = arc.kinds
    assert figures.get(delay) == pytest.approx(35 * PS, rel=1e-12)
    assert figures.get(slew) == pytest.approx(transition, rel=1e-12)
    assert figures.input_transition == pytest.approx(100 * PS, rel=1e-12)
    other = "rise" if arc.edge == "fall" else "fall"
    assert figures.get(f"cell_{other}") is None and figures.get(f"{other}_transition") is None


def test_a_negative_disable_delay_is_kept(ebufn_2, thresholds):
    arc = arc_of(ebufn_2, "three_state_disable", 1)
    (figures,) = read_disable_points(arc, [MOVE_POINT], disable_result(k0_d=-4 * PS), thresholds)
    assert figures.cell_fall == -4 * PS


@pytest.mark.parametrize("measures", [{"k0_m": None}, {"k0_tin": None}, {"k0_d": None}, {"k0_m": 0.0},
                                      {"k0_m": -1 * PS}, {"k0_tin": 0.0}, {"k0_m": float("nan")},
                                      {"k0_d": float("inf")}],
                         ids=["no move", "no input", "no delay", "zero move", "negative move", "zero input",
                              "move not a number", "delay not finite"])
def test_a_missing_or_garbled_disable_figure_fails(ebufn_2, thresholds, measures):
    arc = arc_of(ebufn_2, "three_state_disable", 1)
    with pytest.raises(TimingError, match="point 0"):
        read_disable_points(arc, [MOVE_POINT], disable_result(**measures), thresholds)


def test_a_failed_disable_run_fails(ebufn_2, thresholds):
    arc = arc_of(ebufn_2, "three_state_disable", 1)
    result = disable_result()
    result.failures.append("Error: measure  k0_m  trig(TARG) : out of interval")
    with pytest.raises(TimingError, match="out of interval"):
        read_disable_points(arc, [MOVE_POINT], result, thresholds)


# DISABLE: THE PULL

PULL_LIMIT = 0.05
# TE_B drives the PMOS of the pull-up directly, which turns off within a 5 ps ramp; Z then moves
# through the pull and its own capacitance, about 20 ps at the mid-supply pull, and that RC shows.
FAST_RAMP_MISS = pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending "
                                   "ill:tests:ebufn_2-disable-pull-fast-ramp): with A high at 5 ps the pulls "
                                   "0.71 and 1.41 times the mid-supply pull give 13.4 and 15.6 ps")


@pytest.mark.parametrize("a, transition", [
    (1, 300 * PS),
    (0, 300 * PS),
    pytest.param(1, 5 * PS, marks=FAST_RAMP_MISS),
    (0, 5 * PS),
])
def test_disable_time_at_pulls_a_factor_of_2_apart(ebufn_2, thresholds, runner, subset_models, a, transition):
    arc = arc_of(ebufn_2, "three_state_disable", a)
    found = []
    for scale in (2 ** -0.5, 2 ** 0.5):
        (figures,), result = run_arc(runner, ebufn_2, arc, CORNER, thresholds, [Point(transition, None)],
                                     *subset_models, pull_scale=scale)
        found.append((result.measures["pull_used"], figures.get(arc.kinds[0])))
    (weak_pull, weak), (strong_pull, strong) = sorted(found, reverse=True)
    assert weak_pull == pytest.approx(2 * strong_pull, rel=1e-4)
    print(f"\nhvt {CORNER.name} ebufn_2 disable A={a} at {transition / PS:g} ps: {strong / PS:.2f} ps at "
          f"{strong_pull:.0f} ohm, {weak / PS:.2f} ps at {weak_pull:.0f} ohm")
    assert abs(weak - strong) < PULL_LIMIT * min(abs(weak), abs(strong))


# ONE-AXIS TABLES

INDEX_1 = [10 * PS, 100 * PS, 1000 * PS]


def test_a_table_of_transition_alone_interpolates_off_the_grid_and_past_its_end():
    table = Table(INDEX_1, None, [[20 * PS], [50 * PS], [-40 * PS]])
    assert table.at(40 * PS, None) == pytest.approx(30 * PS, rel=1e-12)
    assert table.at(400 * PS, 123 * FF) == pytest.approx(20 * PS, rel=1e-12)      # last interval, load not read
    assert table.at(1900 * PS, None) == pytest.approx(-130 * PS, rel=1e-12)        # past the end
    assert table.at(1 * PS, None) == pytest.approx(17 * PS, rel=1e-12)            # before the start


def disable_state(arc, grid, centres):
    measured = [Measured(**{"cell_rise": None, "cell_fall": None, "rise_transition": None, "fall_transition": None,
                            arc.kinds[0]: value, arc.kinds[1]: 30 * PS}, input_transition=0.0)
                for value in grid + centres]
    return side_state(arc, INDEX_1, [1 * FF, 10 * FF], measured, f"synthetic_{arc.label}@0", pull=5e3)


@pytest.mark.parametrize("share, passes", [(0.996, True), (1.004, False)])
def test_the_unseen_point_gate_reads_a_table_of_transition_alone(ebufn_2, share, passes):
    arc = arc_of(ebufn_2, "three_state_disable", 1)
    grid = [20 * PS, 60 * PS, 160 * PS]
    # centres 40 and 110 ps on the table; the second run directly sits just inside or past 5%
    direct = 110 * PS / (1 + GATE_RELATIVE * share)
    (group,) = group_states(ebufn_2, [disable_state(arc, grid, [40 * PS, direct])])
    assert group.tables["cell_fall"].index_2 is None
    gate = unseen_point_gate(group)
    assert gate.point.transition == pytest.approx(550 * PS)
    assert gate.passes is passes
    assert GATE_FLOOR < GATE_RELATIVE * direct


def test_disable_states_of_a_high_and_low_keep_their_own_groups_and_whens(ebufn_2):
    high, low = arc_of(ebufn_2, "three_state_disable", 1), arc_of(ebufn_2, "three_state_disable", 0)
    grid, centres = [20 * PS, 60 * PS, 160 * PS], [40 * PS, 110 * PS]
    groups = group_states(ebufn_2, [disable_state(high, grid, centres), disable_state(low, grid, centres)])
    assert sorted((g.when, g.kinds) for g in groups) == [("!A", ("cell_rise", "rise_transition")),
                                                         ("A", ("cell_fall", "fall_transition"))]


# LIBERTY

EBUFN_2 = CellView("ill_hvt__ebufn_2", "ebufn_2", ["A", "TE_B"], ["Z"], {"Z": "A"}, {"Z": "TE_B"}, 1.0, {}, {}, {})
FALL = {"cell_fall": [[0.02e-9], [0.01e-9], [-0.1e-9]], "fall_transition": [[0.05e-9]] * 3}
RISE = {"cell_rise": [[0.02e-9], [0.01e-9], [-0.1e-9]], "rise_transition": [[0.05e-9]] * 3}


def disable_view(tables, when="A"):
    return TimingView("TE_B", "Z", "positive_unate", when, INDEX_1, None, tables, "three_state_disable", 6.7e3)


def enable_view(tables, when):
    two_axes = {kind: [[value[0], value[0] * 2] for value in values] for kind, values in tables.items()}
    return TimingView("TE_B", "Z", "negative_unate", when, INDEX_1, [1 * FF, 10 * FF], two_axes,
                      "three_state_enable")


def test_a_disable_group_is_written_on_its_transition_axis_alone():
    text = "\n".join(timing_lines(EBUFN_2, disable_view(FALL), 1e-9, 1e-12))
    assert "timing_type : three_state_disable;" in text
    assert 'cell_fall ("delay_template_3")' in text and "index_2" not in text
    assert '"0.02, 0.01, -0.1"' in text
    assert "cell_rise" not in text and "rise_transition" not in text


@pytest.mark.parametrize("view, passes", [
    (enable_view(RISE, "A"), True), (enable_view(FALL, "!A"), True),
    (enable_view(FALL, "A"), False), (enable_view(RISE, "!A"), False),
    (disable_view(FALL, "A"), True), (disable_view(RISE, "!A"), True),
    (disable_view(RISE, "A"), False), (disable_view(FALL, "!A"), False),
], ids=["enable A rise", "enable !A fall", "enable A fall", "enable !A rise",
        "disable A fall", "disable !A rise", "disable A rise", "disable !A fall"])
def test_a_three_state_group_holds_the_edge_that_its_function_gives(view, passes):
    if passes:
        timing_lines(EBUFN_2, view, 1e-9, 1e-12)
    else:
        with pytest.raises(LibertyError, match="but its function gives the"):
            timing_lines(EBUFN_2, view, 1e-9, 1e-12)


def test_a_three_state_group_without_a_when_must_hold_both_edges():
    with pytest.raises(LibertyError, match="fall and rise edge"):
        timing_lines(EBUFN_2, enable_view(RISE, None), 1e-9, 1e-12)
    timing_lines(EBUFN_2, enable_view({**RISE, **FALL}, None), 1e-9, 1e-12)


@pytest.mark.parametrize("when, message", [("A &", "not understood"), ("A & !A", "never holds")])
def test_a_garbled_or_empty_when_of_a_three_state_group_fails(when, message):
    with pytest.raises(LibertyError, match=message):
        timing_lines(EBUFN_2, disable_view(FALL, when), 1e-9, 1e-12)


def test_a_disable_group_without_its_transition_is_refused():
    with pytest.raises(LibertyError, match="each edge needs its delay and its transition"):
        timing_lines(EBUFN_2, disable_view({"cell_fall": FALL["cell_fall"]}), 1e-9, 1e-12)


def test_a_disable_table_of_the_wrong_length_is_refused():
    with pytest.raises(LibertyError, match="is not 3"):
        timing_lines(EBUFN_2, disable_view({"cell_fall": FALL["cell_fall"][:2],
                                            "fall_transition": FALL["fall_transition"]}), 1e-9, 1e-12)


def test_the_library_comment_states_each_disable_pull():
    view = CellView("ill_hvt__ebufn_2", "ebufn_2", ["A", "TE_B"], ["Z"], {"Z": "A"}, {"Z": "TE_B"}, 1.0, {}, {}, {},
                    timing=[disable_view(FALL)])
    lines = pull_comment([view])
    assert "10% of the supply" in lines[0] and "mid-supply" in lines[0]
    assert lines[1] == "ill_hvt__ebufn_2 TE_B to Z three_state_disable when A: pull 6700 ohm to VGND"
    assert pull_comment([CellView("x", "inv_1", ["A"], ["Y"], {"Y": "!A"}, {}, 1.0, {}, {}, {})]) == []


def test_a_point_with_no_load_is_named_by_its_transition_alone():
    assert point_text(Point(41.565 * PS, None)) == "41.56 ps"
    assert point_text(Point(93.91 * PS, 0.825 * FF)) == "93.91 ps and 0.825 fF"
