import os
import shlex
from pathlib import Path

import pytest

from idle_leakage_lib.cli import build_parser
from idle_leakage_lib.config import default_cell_file, read_config
from idle_leakage_lib.refine import write_timing

PROJECT = Path(__file__).resolve().parents[1]

# the specification's command lines, exactly as written
CHAR = "idle-leakage-lib char --cells cells/flavours.yaml --temps -40,25,100,125 --vdd 1.62,1.8,1.95 --out build/lib"
PREDICT = "idle-leakage-lib predict build/lib --temp 85 --vdd 1.7"
GATE = "idle-leakage-lib predict build/lib --against-runs"


def parse(line):
    words = shlex.split(line)
    assert words[0] == "idle-leakage-lib"
    return build_parser().parse_args(words[1:])


def test_the_char_command_of_the_specification_parses_as_written():
    args = parse(CHAR)
    assert args.command == "char"
    assert args.temps == [-40.0, 25.0, 100.0, 125.0]
    assert args.vdd == [1.62, 1.8, 1.95]
    assert (args.cells, args.out) == ("cells/flavours.yaml", "build/lib")


def test_the_predict_command_of_the_specification_parses_as_written():
    args = parse(PREDICT)
    assert (args.command, args.folder, args.temp, args.vdd) == ("predict", "build/lib", 85.0, 1.7)
    args = parse(GATE)
    assert (args.folder, args.against_runs, args.temp) == ("build/lib", True, None)


def test_the_readme_shows_the_command_lines_as_written():
    readme = (PROJECT / "README.md").read_text()
    assert all(f"    {line}\n" in readme for line in (CHAR, PREDICT)) and f"`{GATE}`" in readme


def test_the_cell_file_of_the_checkout_is_the_one_the_package_ships():
    in_checkout = PROJECT / "cells" / "flavours.yaml"
    assert in_checkout.is_file()
    assert os.path.samefile(in_checkout, default_cell_file())
    assert read_config(in_checkout) == read_config()


@pytest.mark.parametrize("words", [
    "--temps -40 25 100 125",
    "--temps -40,25 100,125",
    "--temps=-40,25,100,125",
    "--temps -40 25,100,125"])
def test_spaces_commas_and_a_leading_minus_sign_give_the_same_list(words):
    args = build_parser().parse_args(["char", *shlex.split(words)])
    assert args.temps == [-40.0, 25.0, 100.0, 125.0]


def test_a_negative_single_value_is_a_value():
    args = build_parser().parse_args(["char", "--temps", "-40", "--vdd", "1.62"])
    assert (args.temps, args.vdd) == ([-40.0], [1.62])
    args = build_parser().parse_args(["predict", "build/lib", "--temp", "-10", "--vdd", "1.7"])
    assert args.temp == -10.0
    args = build_parser().parse_args(["char", "--temps", "-40,25", "-j", "2"])
    assert (args.temps, args.jobs) == ([-40.0, 25.0], 2)


@pytest.mark.parametrize("words, message", [
    ("--temps -40,,25", "is not a number"),
    ("--temps 25,hot", "is not a number"),
    ("--temps -40,nan", "not finite"),
    ("--vdd 1.8,1.8", "names 1.8 twice"),
    ("--temps 25 -40,25", "names 25 twice"),
    ("--temps", "expected at least one argument")])
def test_a_garbled_list_fails_and_names_it(capsys, words, message):
    with pytest.raises(SystemExit) as raised:
        build_parser().parse_args(["char", *shlex.split(words)])
    assert raised.value.code == 2
    assert message in capsys.readouterr().err


def test_an_option_that_does_not_exist_is_still_refused(capsys):
    with pytest.raises(SystemExit):
        build_parser().parse_args(["char", "--temps", "25", "-x1"])
    assert "unrecognized arguments: -x1" in capsys.readouterr().err


def test_indices_written_through_the_link_keep_one_file(tmp_path):
    package = tmp_path / "package"
    package.mkdir()
    (package / "flavours.yaml").write_text((PROJECT / "cells" / "flavours.yaml").read_text())
    (tmp_path / "cells").mkdir()
    link = tmp_path / "cells" / "flavours.yaml"
    link.symlink_to(Path("..") / "package" / "flavours.yaml")
    entry = {"index_1": [0.01, 0.02], "index_2": [0.001, 0.002], "run": "a test entry"}
    write_timing(link, {"hvt": {"inv_1": entry}})
    assert link.is_symlink()
    assert read_config(package / "flavours.yaml")["flavours"]["hvt"]["timing"]["inv_1"]["index_1"] == [0.01, 0.02]
