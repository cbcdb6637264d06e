from pathlib import Path

import pytest

from idle_leakage_lib.cells import legal_size, snap_size
from idle_leakage_lib.kit import Kit, KitError, read_header
from idle_leakage_lib.library import UnitError, unit_scale

CASES = Path(__file__).parent / "cases"


def test_wrong_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_discovery_gives_three_flavours_and_prints_exclusions(kit):
    printed = []
    flavours = kit.discover_flavours(report=printed.append)
    assert sorted(flavours) == ["hvt", "lvt", "std"]
    assert (flavours["hvt"].nfet, flavours["hvt"].pfet) == ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
    assert (flavours["lvt"].nfet, flavours["lvt"].pfet) == ("sky130_fd_pr__nfet_01v8_lvt",
                                                            "sky130_fd_pr__pfet_01v8_lvt")
    assert any("mvt excluded" in line and "no continuous model" in line for line in printed)
    assert any("esd excluded" in line for line in printed)


def test_thick_oxide_names_come_from_the_model_library(kit):
    flavour = kit.thick_oxide()
    assert kit.is_continuous(flavour.nfet) and kit.is_continuous(flavour.pfet)


def test_bins_are_read_from_the_model_files(kit):
    assert min(b.lmin for b in kit.bins("sky130_fd_pr__pfet_01v8_lvt")) == pytest.approx(0.35)
    assert min(b.lmin for b in kit.bins("sky130_fd_pr__nfet_g5v0d10v5")) == pytest.approx(0.5)
    assert min(b.lmin for b in kit.bins("sky130_fd_pr__pfet_g5v0d10v5")) == pytest.approx(0.5)


def test_a_size_on_a_bin_edge_is_kept_and_one_just_outside_moves_5_nm_inside(kit):
    bins = kit.bins("sky130_fd_pr__pfet_01v8_mvt")
    assert not legal_size(0.15, 1.675, bins) and legal_size(0.15, 1.675, bins, margin=0.0)
    assert snap_size(0.15, 1.675, bins) == (0.15, 1.675)
    assert snap_size(0.15, 1.674, bins) == (0.15, 1.68)
    assert snap_size(0.15, 1.0, bins) == (0.15, 1.68)


@pytest.mark.parametrize("model, w", [("sky130_fd_pr__pfet_01v8", 1.0), ("sky130_fd_pr__pfet_01v8", 0.64),
                                      ("sky130_fd_pr__nfet_01v8_lvt", 0.65), ("sky130_fd_pr__nfet_01v8_lvt", 0.42)])
def test_the_kit_sizes_that_a_bin_holds_on_its_edge_are_kept(kit, model, w):
    bins = kit.bins(model)
    assert min(b.lmin for b in bins) == pytest.approx(0.15)
    assert snap_size(0.15, w, bins) == (0.15, w)


def test_snap_moves_up_to_the_nearest_bin(kit):
    bins = kit.bins("sky130_fd_pr__pfet_01v8_lvt")
    assert snap_size(0.15, 1.0, bins) == (0.355, 1.005)
    assert snap_size(0.15, 0.79, bins) == (0.355, 0.79)
    assert snap_size(0.4, 0.79, bins) == (0.4, 0.79)


def test_kit_header_is_read(kit):
    header = kit.header("tt_025C_1v80")
    assert header["leakage_power_unit"] == "1nW"
    assert header["leakage_scale"] == 1e-9
    assert header["capacitance_scale"] == 1e-12
    assert ("VPWR", 1.8) in header["voltage_map"]


@pytest.mark.parametrize("name", ["header_without_time_unit.lib", "header_garbled.lib", "no_such_header.lib"])
def test_unreadable_header_fails(name):
    with pytest.raises(KitError):
        read_header(CASES / name)


@pytest.mark.parametrize("text, base, scale", [("1nW", "W", 1e-9), ("1pW", "W", 1e-12), ("pf", "F", 1e-12),
                                               ("1ns", "s", 1e-9)])
def test_units(text, base, scale):
    assert unit_scale(text, base) == pytest.approx(scale)


@pytest.mark.parametrize("text", ["1nJ", "1xW", "W1"])
def test_bad_units_fail(text):
    with pytest.raises(UnitError):
        unit_scale(text, "W")


def test_model_parameter_is_read_from_the_card_holding_the_size(kit):
    assert kit.parameter("sky130_fd_pr__nfet_01v8", 0.15, 0.65, "toxe") == pytest.approx(4.148e-9)
    assert kit.parameter("sky130_fd_pr__pfet_01v8_hvt", 0.15, 1.0, "toxe") == pytest.approx(4.23e-9)


@pytest.mark.parametrize("l, w, key", [(0.15, 0.65, "nokey"), (0.01, 0.65, "toxe")])
def test_model_parameter_that_no_card_gives_fails(kit, l, w, key):
    with pytest.raises(KitError):
        kit.parameter("sky130_fd_pr__nfet_01v8", l, w, key)
