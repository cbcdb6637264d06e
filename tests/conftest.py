import importlib.util
from pathlib import Path

import pytest

from idle_leakage_lib.kit import Kit
from idle_leakage_lib.leakage import model_lines
from idle_leakage_lib.spice import Runner

# pytest.approx adds an absolute tolerance of 1e-12 unless told otherwise, which in the SI units of these tests is a
# whole pW or ps and more than any capacitance in fF, so it passes figures far outside their relative tolerance; a
# test that needs an absolute tolerance names its own
SI_APPROX = pytest.approx


def approx(expected, rel=None, abs=None, nan_ok=False):
    return SI_APPROX(expected, rel=1e-6 if rel is None else rel, abs=0.0 if abs is None else abs, nan_ok=nan_ok)


pytest.approx = approx

# every library that char writes is timed; a test's cell file gives each cell a small grid of its own, in the
# header's ns and pF, so that its libraries are cheap to time
TEST_GRID = "".join(f"""      {base}:
        index_1: [0.01, 0.02, 0.04]
        index_2: [0.001, 0.002, 0.004]
        run: "a test grid, not refined"
""" for base in ("inv_1", "buf_1", "nand3_1", "nor2_4", "a21oi_1", "mux2i_1", "xor2_1", "ebufn_2"))

# a cell file of hvt alone, with the cells to fill in
CELLS = """kit: sky130A
library: sky130_fd_sc_hd
header: tt_025C_1v80
kit_corners: [tt_025C_1v80, tt_100C_1v80]
flavours:
  hvt:
    cells: [{cells}]
    supplies: [1.62, 1.80, 1.95]
    nominal: 1.80
    timing:
""" + TEST_GRID.replace("{", "{{").replace("}", "}}")


@pytest.fixture(scope="session")
def kit():
    return Kit("sky130A")


@pytest.fixture(scope="session")
def flavours(kit):
    found = kit.discover_flavours(report=lambda line: None)
    found["g5v0"] = kit.thick_oxide()
    return found


@pytest.fixture(scope="session")
def runner(tmp_path_factory):
    return Runner(tmp_path_factory.mktemp("build"), jobs=2, use_cache=False)


@pytest.fixture(scope="session")
def subset_models(kit):
    params, _ = kit.section("tt")
    return model_lines(params, kit.subset_includes()), kit.subset_includes()


@pytest.fixture(scope="session")
def cdl(kit):
    bases = ["inv_1", "buf_1", "nand3_1", "nor2_4", "a21oi_1", "mux2i_1", "xor2_1", "ebufn_2"]
    return kit.cdl_cells([kit.cell_name(b) for b in bases])


@pytest.fixture(scope="session")
def load_script():
    """A script of the project outside the package, such as a benchmark or a study, loaded as a module."""
    root = Path(__file__).resolve().parent.parent

    def load(relative):
        path = root / relative
        spec = importlib.util.spec_from_file_location(path.stem, path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module

    return load


@pytest.fixture(scope="session")
def time_cell(runner, subset_models):
    """The timing groups of one cell at one corner on a grid, with its centres, as char writes them."""
    from idle_leakage_lib.char import timing_view
    from idle_leakage_lib.timing import centre_points, grid_points, group_states, run_arc, side_state, timing_arcs

    def groups(cell, corner, thresholds, index_1, index_2):
        states = []
        for arc in timing_arcs(cell):
            measured, result = run_arc(runner, cell, arc, corner, thresholds,
                                       grid_points(index_1, index_2) + centre_points(index_1, index_2),
                                       *subset_models)
            states.append(side_state(arc, index_1, index_2, measured, result.run_id))
        return [timing_view(group) for group in group_states(cell, states)]
    return groups
