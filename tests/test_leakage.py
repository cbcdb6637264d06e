import math

import pytest

from idle_leakage_lib.cells import retarget
from idle_leakage_lib.leakage import (Corner, State, StateFigure, cell_leakage_power, characterise, validate,
                                      written_states)
from idle_leakage_lib.spice import read_log

CORNER = Corner(25, 1.8)


def figure(currents=None, stages=(1.0e-12, 1.0e-12), level=0.0):
    currents = currents or {"VPWR": 5e-13, "VPB": 0.0, "VGND": -5e-13, "VNB": 0.0, "A": 0.0}
    state = State({"A": 1}, {}, {"Y": 0})
    return StateFigure("cell", "hvt", CORNER, state, currents, list(stages), {"Y": level}, "run@0")


# MEAN RULE

def test_mean_of_two_states_is_the_cell_figure():
    # Power Analysis in VLSI, section Leakage power: states of 19.4 and 45.8 pW
    assert cell_leakage_power([19.4e-12, 45.8e-12]) == pytest.approx(32.6e-12, rel=1e-9)


def test_held_levels_of_one_vector_are_averaged():
    low, high = figure(stages=(2e-12, 2e-12)), figure(stages=(6e-12, 6e-12))
    low.state = State({"TE_B": 1}, {"Z": 0}, {})
    high.state = State({"TE_B": 1}, {"Z": 1}, {})
    assert written_states([low, high]) == {"TE_B": pytest.approx(4e-12)}


# LOG READING

GOOD_LOG = "g0s0_vpwr = -1.0e-12\ns0_level_y = 1.0e-3\nngspice-done\n"


def test_clean_log_reads():
    measures, failures = read_log(GOOD_LOG, ["g0s0_vpwr", "s0_level_y"])
    assert failures == []
    assert measures["g0s0_vpwr"] == -1.0e-12


@pytest.mark.parametrize("log", [
    "g0s0_vpwr = -1.0e-1#2\ns0_level_y = nonsense\nngspice-done\n",       # garbled
    "g0s0_vpwr = -1.0e-12\n",                                             # truncated
    "Warning: source stepping failed\nTransient op started\nTransient op finished successfully\n" + GOOD_LOG,
    "g0s0_vpwr = -1.0e-12\nngspice-done\n",                              # a measure missing
    "Error: measure  s0_level_y  :  out of interval\n" + GOOD_LOG,
])
def test_bad_logs_fail(log):
    _, failures = read_log(log, ["g0s0_vpwr", "s0_level_y"])
    assert failures


# STATE LIMITS

def test_clean_state_passes():
    assert validate(figure()) == []


@pytest.mark.parametrize("error, passes", [(0.98e-14, True), (1.02e-14, False)])
def test_current_sum_relative_limit(error, passes):
    currents = {"VPWR": 1e-12, "VPB": 0.0, "VGND": -1e-12 + error, "VNB": 0.0, "A": 0.0}
    assert (validate(figure(currents, stages=(1.8e-12, 1.8e-12))) == []) is passes


@pytest.mark.parametrize("error, passes", [(0.9e-16, True), (1.1e-16, False)])
def test_current_sum_floor(error, passes):
    currents = {"VPWR": 1e-15, "VPB": 0.0, "VGND": -1e-15 + error, "VNB": 0.0, "A": 0.0}
    assert (validate(figure(currents, stages=(1.8e-15, 1.8e-15))) == []) is passes


@pytest.mark.parametrize("previous, passes", [(1.0099e-12, True), (1.0101e-12, False), (0.9901e-12, True),
                                              (0.9899e-12, False)])
def test_stage_agreement_relative_limit(previous, passes):
    assert (validate(figure(stages=(previous, 1.0e-12))) == []) is passes


@pytest.mark.parametrize("previous, passes", [(0.1049e-12, True), (0.1051e-12, False)])
def test_stage_agreement_floor(previous, passes):
    assert (validate(figure(stages=(previous, 0.1e-12))) == []) is passes


@pytest.mark.parametrize("level, passes", [(0.0179, True), (0.0181, False), (-0.0181, False)])
def test_output_level_limit(level, passes):
    assert (validate(figure(level=level)) == []) is passes


def test_missing_figure_fails():
    currents = {"VPWR": 5e-13, "VPB": math.nan, "VGND": -5e-13, "VNB": 0.0, "A": 0.0}
    assert validate(figure(currents))


def test_negative_power_fails():
    assert validate(figure(stages=(-1e-13, -1e-13)))


# REVIEW FINDING R1 ON REAL RUNS

@pytest.mark.parametrize("corner", [Corner(25, 1.8), Corner(-40, 1.62)])
def test_nand3_states_of_r1_pass(kit, flavours, runner, subset_models, cdl, corner):
    cell = retarget(kit, cdl[kit.cell_name("nand3_1")], flavours["hvt"])
    figures = characterise(runner, cell, corner, *subset_models)
    assert [f.state.when for f in figures if f.failures] == []
    assert not any(f.alone for f in figures)
    if corner.temp == 25:
        state = next(f for f in figures if f.state.when == "A&!B&!C")
        assert state.power == pytest.approx(0.0921e-12, rel=0.02)
