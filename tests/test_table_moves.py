import re

import pytest

LIBRARY = "std_025C_1v80.lib"


@pytest.fixture(scope="module")
def moves(load_script):
    return load_script("benchmarks/table_moves.py")


@pytest.fixture
def folders(tmp_path):
    """Two folders holding the same library, tests/cases/moves_std_025C_1v80.lib."""
    from pathlib import Path
    text = (Path(__file__).parent / "cases" / "moves_std_025C_1v80.lib").read_text()
    before, after = tmp_path / "before", tmp_path / "after"
    for folder in (before, after):
        folder.mkdir()
        (folder / LIBRARY).write_text(text)
    return before, after, text


def change(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def test_the_same_tables_move_nothing(moves, folders):
    before, after, _ = folders
    result = moves.compare(before, after)
    assert result["std"]["values"] == 4 * 9 and result["std"]["over_limit"] == 0
    assert result["std"]["largest"]["over_limit"] == 0


@pytest.mark.parametrize("old, new, position, over", [
    # 0.1% of 210 ps is 0.21 ps
    ("0.21,", "0.21020999,", 1, False), ("0.21,", "0.21021001,", 1, True),
    # 0.1% of 11 ps is under the floor of 0.1 ps
    ('"0.011, 0.21', '"0.0110999, 0.21', 0, False), ('"0.011, 0.21', '"0.0111001, 0.21', 0, True)])
def test_a_value_just_past_the_limit_is_counted(moves, folders, old, new, position, over):
    before, after, text = folders
    (after / LIBRARY).write_text(change(text, old, new))
    result = moves.compare(before, after)["std"]
    assert result["over_limit"] == int(over)
    assert result["largest"]["table"][-1] == "cell_rise" and result["largest"]["position"] == position


# three and two times the limit, one way round and the other
@pytest.mark.parametrize("first, second, position", [("0.32096", "0.42084", 4), ("0.32064", "0.42126", 5)])
def test_the_larger_of_two_moves_is_named_in_either_order(moves, folders, first, second, position):
    before, after, text = folders
    (after / LIBRARY).write_text(change(text, '"0.22, 0.32, 0.42"', f'"0.22, {first}, {second}"'))
    result = moves.compare(before, after)["std"]
    assert result["over_limit"] == 2
    assert result["largest"]["position"] == position
    assert result["largest"]["over_limit"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("damage", ["missing", "garbled", "other table", "other index"])
def test_folders_that_do_not_hold_the_same_tables_fail(moves, folders, damage):
    before, after, text = folders
    if damage == "missing":
        (after / LIBRARY).unlink()
    elif damage == "garbled":
        (after / LIBRARY).write_text(text[: len(text) // 2])
    elif damage == "other table":
        (after / LIBRARY).write_text(re.sub(r"fall_transition \(", "fall_power (", text, count=1))
    else:
        (after / LIBRARY).write_text(text.replace('index_2 ("0.001, 0.002, 0.004")', 'index_2 ("0.001, 0.002, 0.005")',
                                                  1))
    with pytest.raises(moves.MoveError):
        moves.compare(before, after)


def test_a_folder_without_timing_fails(moves, tmp_path):
    (tmp_path / "lvt_125C_1v95.lib").write_text("library (lvt_125C_1v95) {\n  cell (x) {\n  }\n}\n")
    with pytest.raises(moves.MoveError, match="no timing table"):
        moves.compare(tmp_path, tmp_path)
