import math
import os
import re
import subprocess
import sys

import pytest

from idle_leakage_lib.cells import retarget
from idle_leakage_lib.leakage import (CURRENT_FLOOR, Corner, LeakageError, State, StateFigure, build_deck,
                                      cell_leakage_power, cell_states, characterise, check_size, current_noise,
                                      size_deck, validate, written_states)
from idle_leakage_lib.spice import ITERATION_LIMITS, RunResult, read_log

CORNER = Corner(25, 1.8)


def figure(currents=None, stages=None, level=0.0, expected=0, state=None):
    """A state of a one-input cell; by default 1 pW drawn through VPWR and returned through VGND."""
    currents = currents or {"VPWR": 1e-12 / 1.8, "VPB": 0.0, "VGND": -1e-12 / 1.8, "VNB": 0.0, "A": 0.0}
    state = state or State({"A": 1 - expected}, {}, {"Y": expected})
    power = 1.8 * (currents["VPWR"] + currents["VPB"])
    stages = list(stages) if stages else [power, power]
    return StateFigure("cell", "hvt", CORNER, state, currents, stages, {"Y": level}, "run@0")


# MEAN RULE

def test_mean_of_two_states_is_the_cell_figure():
    # Power Analysis in VLSI, section Leakage power: states of 19.4 and 45.8 pW
    assert cell_leakage_power([19.4e-12, 45.8e-12]) == pytest.approx(32.6e-12, rel=1e-9)


def held_state(level, vpwr, held_current):
    state = State({"TE_B": 1}, {"Z": level}, {})
    currents = {"VPWR": vpwr, "VPB": 0.0, "VGND": -vpwr - held_current, "VNB": 0.0, "TE_B": 0.0, "Z": held_current}
    return StateFigure("ebufn", "hvt", CORNER, state, currents, [0.0, 0.0], {}, "run@0")


def test_held_levels_of_one_vector_are_averaged():
    # Z held low adds nothing; Z held high adds 1.8 V x 1 pA into Z
    low, high = held_state(0, 2e-12 / 1.8, 0.0), held_state(1, 2e-12 / 1.8, 1e-12)
    assert low.power == pytest.approx(2e-12) and high.power == pytest.approx(3.8e-12)
    assert written_states([low, high]) == {"TE_B": pytest.approx(2.9e-12)}


# STATE LIMITS

def test_clean_state_passes():
    assert validate(figure()) == []


@pytest.mark.parametrize("error, passes", [(0.98e-14, True), (1.02e-14, False), (-0.98e-14, True),
                                           (-1.02e-14, False)])
def test_current_sum_relative_limit(error, passes):
    currents = {"VPWR": 1e-12, "VPB": 0.0, "VGND": -1e-12 + error, "VNB": 0.0, "A": 0.0}
    assert (validate(figure(currents)) == []) is passes


@pytest.mark.parametrize("error, passes", [(0.98e-14, True), (1.02e-14, False), (-1.02e-14, False)])
def test_current_sum_relative_limit_with_the_largest_current_on_vpb(error, passes):
    currents = {"VPWR": 1e-14, "VPB": 1e-12, "VGND": -0.6e-12, "VNB": -0.41e-12 + error, "A": 0.0}
    assert (validate(figure(currents)) == []) is passes


@pytest.mark.parametrize("share, passes", [(0.9, True), (1.1, False), (-0.9, True), (-1.1, False)])
def test_current_sum_floor(share, passes):
    currents = {"VPWR": 3e-14, "VPB": 0.0, "VGND": -3e-14 + share * CURRENT_FLOOR, "VNB": 0.0, "A": 0.0}
    assert (validate(figure(currents)) == []) is passes


@pytest.mark.parametrize("previous, passes", [(1.0099e-12, True), (1.0101e-12, False), (0.9901e-12, True),
                                              (0.9899e-12, False)])
def test_stage_agreement_relative_limit(previous, passes):
    assert (validate(figure(stages=(previous, 1.0e-12))) == []) is passes


@pytest.mark.parametrize("previous, passes", [(0.1049e-12, True), (0.1051e-12, False), (0.0951e-12, True),
                                              (0.0949e-12, False)])
def test_stage_agreement_floor(previous, passes):
    currents = {"VPWR": 0.1e-12 / 1.8, "VPB": 0.0, "VGND": -0.1e-12 / 1.8, "VNB": 0.0, "A": 0.0}
    assert (validate(figure(currents, stages=(previous, 0.1e-12))) == []) is passes


@pytest.mark.parametrize("level, passes", [(0.0179, True), (0.0181, False), (-0.0181, False)])
def test_output_level_limit_low(level, passes):
    assert (validate(figure(level=level)) == []) is passes


@pytest.mark.parametrize("level, passes", [(1.8 - 0.0179, True), (1.8 - 0.0181, False), (1.8 + 0.0181, False)])
def test_output_level_limit_high(level, passes):
    assert (validate(figure(level=level, expected=1)) == []) is passes


def test_missing_figure_fails():
    currents = {"VPWR": 5e-13, "VPB": math.nan, "VGND": -5e-13, "VNB": 0.0, "A": 0.0}
    assert validate(figure(currents))


def test_negative_power_fails():
    currents = {"VPWR": -1e-13, "VPB": 0.0, "VGND": 1e-13, "VNB": 0.0, "A": 0.0}
    assert validate(figure(currents))


# NOISE FLOOR

# lvt nand3_1 at -40 C 1.95 V, state !A&B&!C, as its deck logged it before the floor was measured:
# gmin 1e-18 and 1e-20 S stages, currents into the cell's pins in A
LOGGED_STAGES = [
    {"A": 0.0, "B": 0.0, "C": 0.0, "VGND": -7.120616e-17, "VNB": -1.685328e-14, "VPB": 1.318390e-16,
     "VPWR": 1.693524e-14},
    {"A": 0.0, "B": 0.0, "C": 0.0, "VGND": -7.120636e-17, "VNB": -1.685135e-14, "VPB": 2.012279e-16,
     "VPWR": 1.693264e-14},
]


def test_logged_noise_of_the_default_grid_passes():
    corner = Corner(-40, 1.95)
    state = State({"A": 0, "B": 1, "C": 0}, {}, {"Y": 1})
    stages = [1.95 * (c["VPWR"] + c["VPB"]) for c in LOGGED_STAGES]
    state_figure = StateFigure("ill_lvt__nand3_1", "lvt", corner, state, LOGGED_STAGES[-1], stages, {"Y": 1.95},
                               "run@0")
    assert validate(state_figure) == []
    assert state_figure.reported_current("VPB") == 0.0
    assert state_figure.power == pytest.approx(1.95 * 1.693264e-14, rel=1e-9)


def noisy(total, largest):
    return figure({"VPWR": largest, "VPB": 0.0, "VGND": -largest + total, "VNB": 0.0, "A": 0.0})


@pytest.mark.parametrize("order", [1, -1])
def test_noise_figure_takes_the_largest_sum(order):
    figures = [noisy(1e-16, 1e-14), noisy(-3e-16, 2e-14)][::order]
    total, worst = current_noise(figures)
    assert total == pytest.approx(3e-16, rel=1e-6)
    assert worst.currents["VPWR"] == 2e-14


def test_noise_figure_leaves_out_large_states():
    total, _ = current_noise([noisy(1e-16, 1e-14), noisy(5e-14, 1e-8)])
    assert total == pytest.approx(1e-16, rel=1e-6)
    assert current_noise([noisy(5e-14, 1e-8)]) is None


def test_noise_figure_refuses_a_missing_current():
    with pytest.raises(LeakageError):
        current_noise([noisy(1e-16, 1e-14), noisy(math.nan, 1e-14)])


# DECK FORM

def test_deck_bounds_iterations_and_keeps_abstol_above_the_noise(kit, flavours, cdl):
    cell = retarget(kit, cdl[kit.cell_name("inv_1")], flavours["hvt"])
    deck, _ = build_deck(cell, CORNER, cell_states(cell), "* models")
    assert ITERATION_LIMITS in deck.splitlines()
    ladder = [line for line in deck.splitlines() if line.startswith("option gmin=")]
    assert ladder[0] == "option gmin=1e-12 abstol=1e-14"
    assert ladder[-1] == "option gmin=1e-20 abstol=1e-16"
    assert ITERATION_LIMITS in size_deck("sky130_fd_pr__nfet_01v8", 0.65, 0.15, "* models").splitlines()


# ITERATION LIMITS

# a source of 1 + v^2 amperes into 1 ohm has no operating point, because v = 1 + v^2 has no real root
NO_OPERATING_POINT = ["* idle-leakage-lib test, a node with no operating point", ITERATION_LIMITS,
                      "b_square 0 a i = 1 + v(a) * v(a)", "r_load a 0 1", "vsweep sweep 0 0", ".control",
                      "dc vsweep 0 1e-3 1e-3", "meas dc level find v(a) at=0", "rusage totiter",
                      "echo ngspice-done", ".endc", ".end"]


def limits():
    return {name: int(value) for name, value in (word.split("=") for word in ITERATION_LIMITS.split()[1:])}


def iteration_bound(limit):
    """Newton iterations that a dc sweep may spend failing at its first point, with the steps that
    ngspice's dc-sweep and operating-point code takes: the point itself at itl2, then the operating point
    at itl1, every rung of the gmin ladder at itl2 and the operating point again at itl1, and every rung
    of the source ladder at itl2. A step that stops at n iterations has run n + 1. The bound takes the
    limits as written, although with ngspice 45 itl1=50 and itl2=25 or 100 leave this deck's count
    unchanged, so a limit under 100 seems to act as 100."""
    return ((limit["itl2"] + 1) + 2 * (limit["itl1"] + 1)
            + (limit["gminsteps"] + 1 + limit["srcsteps"] + 1) * (limit["itl2"] + 1))


@pytest.fixture(scope="module")
def no_operating_point(runner):
    name = "iteration_limits_no_operating_point"
    result = runner.run(name, "\n".join(NO_OPERATING_POINT) + "\n", [], ["level"])
    log = (runner.folder(name, result.key) / f"{name}.log").read_text()
    count = re.search(r"^Total iterations = (\d+)$", log, re.M)
    assert count, "ngspice printed no iteration count"
    return result, log, int(count.group(1))


def test_a_deck_that_cannot_converge_fails_with_its_stepping_named(runner, no_operating_point):
    result, log, iterations = no_operating_point
    print(f"\n{ITERATION_LIMITS}: {iterations} iterations against {iteration_bound(limits())}; "
          f"{len(result.failures)} failures, first {result.failures[:3]}")
    named = " | ".join(result.failures).lower()
    assert "gmin stepping failed" in named and "source stepping failed" in named
    assert "level" not in result.measures and "1 measures missing, first level" in result.failures
    assert any(failure.startswith("ngspice exit status") for failure in result.failures)
    assert not (runner.folder(result.name, result.key) / "stored.json").exists()

    # the stored log, judged again, fails the same way, and so does a second run on this machine
    assert read_log(log, ["level"])[1] == [f for f in result.failures if not f.startswith("ngspice exit")]
    again = runner.run(result.name, "\n".join(NO_OPERATING_POINT) + "\n", [], ["level"])
    assert again.failures == result.failures
    again_log = (runner.folder(again.name, again.key) / f"{again.name}.log").read_text()
    assert f"Total iterations = {iterations}" in again_log.splitlines()


def test_iteration_bound_by_hand():
    # itl1=100 itl2=50 gminsteps=10 srcsteps=10: 51 + 2 x 101 + 22 x 51
    assert iteration_bound({"itl1": 100, "itl2": 50, "gminsteps": 10, "srcsteps": 10}) == 1375
    assert iteration_bound({"itl1": 100, "itl2": 50, "gminsteps": 11, "srcsteps": 10}) == 1426


TRANSIENT_OP_MISS = pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending "
                                      "ill:tests:iteration-limits-transient-op): after source stepping fails, "
                                      "ngspice 45 goes on to a transient operating point, which ITERATION_LIMITS "
                                      "neither turns off nor bounds: 35855 iterations against 1375, of which the "
                                      "transient operating point takes 35350 (505 in all with it turned off by "
                                      "'optran 1 10 10 0 1u 0')")


@TRANSIENT_OP_MISS
def test_a_deck_that_cannot_converge_stops_at_its_stepping_within_the_limits(no_operating_point):
    result, _, iterations = no_operating_point
    assert not [failure for failure in result.failures if "transient op" in failure.lower()]
    assert iterations <= iteration_bound(limits())


# STATES RUN IN NGSPICE

@pytest.mark.parametrize("corner", [Corner(25, 1.8), Corner(-40, 1.62)])
def test_nand3_states_of_r1_pass(kit, flavours, runner, subset_models, cdl, corner):
    cell = retarget(kit, cdl[kit.cell_name("nand3_1")], flavours["hvt"])
    figures = characterise(runner, cell, corner, *subset_models)
    assert [f.state.when for f in figures if f.failures] == []
    assert not any(f.alone for f in figures)
    if corner.temp == 25:
        state = next(f for f in figures if f.state.when == "A&!B&!C")
        assert state.power == pytest.approx(0.0921e-12, rel=0.02)


def test_lvt_nand3_at_the_cold_high_corner_passes(kit, flavours, runner, subset_models, cdl):
    cell = retarget(kit, cdl[kit.cell_name("nand3_1")], flavours["lvt"])
    figures = characterise(runner, cell, Corner(-40, 1.95), *subset_models)
    assert [(f.state.when, f.failures) for f in figures if f.failures] == []
    assert not any(f.alone for f in figures)
    assert all(f.reported_current("VPB") == 0.0 for f in figures if f.state.when == "!A&B&!C")


def test_a21oi_state_that_failed_to_converge_passes(kit, flavours, runner, subset_models, cdl):
    # with abstol following gmin down to 1e-22 A, this state met no convergence test at gmin 1e-18 S
    cell = retarget(kit, cdl[kit.cell_name("a21oi_1")], flavours["hvt"])
    state = next(s for s in cell_states(cell) if s.when == "A1&!A2&B1")
    deck, expected = build_deck(cell, Corner(-40, 1.8), [state], subset_models[0])
    result = runner.run("leak_a21oi_1_cold_state", deck, subset_models[1], expected)
    assert result.failures == []


def test_disabled_state_is_the_mean_of_its_two_held_levels(kit, flavours, runner, subset_models, cdl):
    cell = retarget(kit, cdl[kit.cell_name("ebufn_2")], flavours["g5v0"])
    corner = Corner(25, 5.0)
    states = cell_states(cell)
    deck, _ = build_deck(cell, corner, states, "* models")
    figures = characterise(runner, cell, corner, *subset_models)
    assert [f.state.label for f in figures if f.failures] == []
    low, high = [f for f in figures if f.state.when == "!A&TE_B"]
    assert (low.state.held, high.state.held) == ({"Z": 0}, {"Z": 1})
    for figure in (low, high):
        index = states.index(figure.state)
        assert f"v{index}_z s{index}_z 0 {5 * figure.state.held['Z']:g}" in deck.splitlines()

    # hand figures: V x I at each pg pin and at Z, from each level's own currents
    by_hand = [5.0 * (f.currents["VPWR"] + f.currents["VPB"]) + 5.0 * f.state.held["Z"] * f.currents["Z"]
               for f in (low, high)]
    written = written_states(figures)["!A&TE_B"]
    assert written == pytest.approx(sum(by_hand) / 2, rel=1e-3)
    assert low.power != pytest.approx(high.power, rel=0.1)

    # the same currents with the Z levels swapped in the deck give another written number
    swapped = (5.0 * (high.currents["VPWR"] + high.currents["VPB"])
               + 5.0 * (low.currents["VPWR"] + low.currents["VPB"] + low.currents["Z"])) / 2
    assert abs(swapped - written) > 0.2 * written


# SIZE CHECK

class FixedRunner:
    """Stands in for the worker pool: every run reads the given drain current."""

    def __init__(self, current):
        self.current = current

    def run(self, name, deck, model_files, expected):
        measures = {} if self.current is None else {"id": self.current}
        return RunResult(name, "0" * 64, measures, [] if self.current is not None else ["1 measures missing"])


@pytest.mark.parametrize("current, passes", [(1.1e-9, True), (-1.1e-9, True), (0.9e-9, False), (-0.9e-9, False),
                                             (None, False), (math.nan, False)])
def test_size_check_needs_an_on_current(current, passes):
    failures, _ = check_size(FixedRunner(current), "sky130_fd_pr__nfet_01v8", 0.65, 0.15, "* models", [])
    assert (failures == []) is passes


# CACHE KEYS ACROSS PROCESSES

DECK_DIGEST = """
import hashlib
from idle_leakage_lib.cells import retarget
from idle_leakage_lib.kit import Kit
from idle_leakage_lib.leakage import Corner, build_deck, cell_states
kit = Kit("sky130A")
name = kit.cell_name("mux2i_1")
cell = retarget(kit, kit.cdl_cells([name])[name], kit.discover_flavours(report=lambda line: None)["hvt"])
print(hashlib.sha256(build_deck(cell, Corner(25, 1.8), cell_states(cell), "* models")[0].encode()).hexdigest())
"""


def test_deck_text_does_not_follow_the_hash_seed():
    digests = set()
    for seed in ("1", "2", "3"):
        completed = subprocess.run([sys.executable, "-c", DECK_DIGEST], capture_output=True, text=True, check=True,
                                   env={**os.environ, "PYTHONHASHSEED": seed})
        digests.add(completed.stdout.strip())
    assert len(digests) == 1
