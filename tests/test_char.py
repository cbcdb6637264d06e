import csv

import pytest

from idle_leakage_lib.char import ConfigError, corners_for
from idle_leakage_lib.cli import main

CELLS = """kit: sky130A
library: sky130_fd_sc_hd
header: tt_025C_1v80
flavours:
  hvt:
    cells: [{cells}]
    supplies: [1.62, 1.80, 1.95]
"""


def char(tmp_path, cells="inv_1, buf_1, nand3_1"):
    config = tmp_path / "cells.yaml"
    config.write_text(CELLS.format(cells=cells))
    return main(["char", "--cells", str(config), "--temps", "25", "--vdd", "1.8", "--out", str(tmp_path / "lib"),
                 "-j", "2"])


def runs_named(path):
    with path.open() as handle:
        return {row["run"] for row in csv.DictReader(handle)}


def test_every_run_in_the_table_keeps_its_deck_and_log_after_a_cached_rerun(tmp_path):
    assert char(tmp_path) == 0
    first = runs_named(tmp_path / "lib" / "leakage.csv")
    assert char(tmp_path) == 0
    assert runs_named(tmp_path / "lib" / "leakage.csv") == first
    for run in first:
        name = run.split("@")[0]
        folder = tmp_path / "runs" / run
        assert (folder / f"{name}.sp").is_file() and "ngspice-done" in (folder / f"{name}.log").read_text(), run


def test_a_refused_library_removes_the_one_an_earlier_run_wrote(tmp_path):
    assert char(tmp_path) == 0
    assert (tmp_path / "lib" / "hvt_025C_1v80.lib").is_file()
    assert char(tmp_path, cells="inv_1, nand3_1") == 1
    assert not (tmp_path / "lib" / "hvt_025C_1v80.lib").exists()


def test_colliding_corner_names_are_refused():
    with pytest.raises(ConfigError, match="share the library name 025C_1v62"):
        corners_for({"supplies": [1.62, 1.95]}, [25.0], [1.62, 1.625])


def test_a_supply_its_name_can_not_hold_is_refused():
    with pytest.raises(ConfigError, match="named exactly"):
        corners_for({"supplies": [1.62, 1.95]}, [25.0], [1.625])


def test_default_grid_names_are_exact():
    corners = corners_for({"supplies": [1.62, 1.80, 1.95]}, [-40.0, 25.0, 100.0, 125.0], None)
    assert sorted(c.name for c in corners)[:3] == ["025C_1v62", "025C_1v80", "025C_1v95"]
    assert len({c.name for c in corners}) == 12
