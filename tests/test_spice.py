import os
import re
import stat

import pytest

from idle_leakage_lib import spice
from idle_leakage_lib.cells import retarget
from idle_leakage_lib.leakage import Corner, characterise
from idle_leakage_lib.spice import RunError, Runner, make_run_folder, read_log

DIVIDER = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
let vb = v(b)
print vb
echo ngspice-done
.endc
.end
"""


# LOG READING

GOOD_LOG = ("Circuit: * leakage\n"
            "g0s0_vpwr           =  -1.000000e-12\n"
            "s0_level_y          =  1.000000e-03\n"
            "q0_rise             =  -3.687395e-15 from=  5.000000e-11 to=  1.550000e-09\n"
            "ngspice-done\n")
EXPECTED = ["g0s0_vpwr", "s0_level_y", "q0_rise"]


def test_clean_log_reads():
    measures, failures = read_log(GOOD_LOG, EXPECTED)
    assert failures == []
    assert measures == {"g0s0_vpwr": -1.0e-12, "s0_level_y": 1.0e-3, "q0_rise": -3.687395e-15}


@pytest.mark.parametrize("line, garbled", [
    ("g0s0_vpwr           =  -1.000000e-12", "g0s0_vpwr = -1.0e-1#2"),
    ("g0s0_vpwr           =  -1.000000e-12", "g0s0_vpwr = -1.0e-12 #garbled"),
    ("g0s0_vpwr           =  -1.000000e-12", "g0s0_vpwr = 1.0.3e-12"),
    ("g0s0_vpwr           =  -1.000000e-12", "g0s0_vpwr = "),
    ("s0_level_y          =  1.000000e-03", "s0_level_y = nonsense"),
    ("s0_level_y          =  1.000000e-03", "s0_level_y = nan"),
    ("q0_rise             =  -3.687395e-15 from=  5.000000e-11 to=  1.550000e-09",
     "q0_rise = -3.687395e-15 from= 5.0e-11 to="),
])
def test_each_garbled_line_fails_the_log(line, garbled):
    assert line in GOOD_LOG
    _, failures = read_log(GOOD_LOG.replace(line, garbled), EXPECTED)
    assert any(garbled.strip() in failure for failure in failures), failures


def test_a_measure_given_twice_with_two_values_fails():
    _, failures = read_log(GOOD_LOG.replace("ngspice-done", "g0s0_vpwr = -2.0e-12\nngspice-done"), EXPECTED)
    assert any("twice" in failure for failure in failures)


@pytest.mark.parametrize("log", [
    GOOD_LOG.replace("ngspice-done\n", ""),                                          # truncated
    "Warning: source stepping failed\nNote: Transient op started\n"
    "Note: Transient op finished successfully\n" + GOOD_LOG,
    GOOD_LOG.replace("s0_level_y          =  1.000000e-03\n", ""),                   # a measure missing
    "Error: measure  s0_level_y  :  out of interval\n" + GOOD_LOG,
    # a control line named a vector of an earlier plot, and `if` took it as false
    "Warning from checkvalid: vector k5_gt1 is not available or has zero length.\n" + GOOD_LOG,
])
def test_bad_logs_fail(log):
    _, failures = read_log(log, EXPECTED)
    assert failures


# RUN FOLDERS AND CACHE

def test_run_folder_holds_one_thread(tmp_path):
    folder = make_run_folder(tmp_path / "worker00")
    assert "set num_threads=1" in (folder / ".spiceinit").read_text().splitlines()


def test_each_run_keeps_its_deck_and_log(tmp_path):
    with Runner(tmp_path, jobs=1) as runner:
        first = runner.run("divider", DIVIDER, [], ["vb"])
        again = runner.run("divider", DIVIDER, [], ["vb"])
    assert first.failures == [] and first.measures["vb"] == pytest.approx(0.5)
    assert again.cached and again.measures == first.measures
    folder = tmp_path / "runs" / first.run_id
    assert (folder / "divider.sp").read_text() == DIVIDER
    assert "ngspice-done" in (folder / "divider.log").read_text()
    assert (folder / ".spiceinit").is_file()


def test_cache_key_follows_deck_version_and_model_contents(tmp_path):
    model = tmp_path / "model.spice"
    model.write_text("* first\n")
    with Runner(tmp_path / "build", jobs=1) as runner:
        first = runner.key("deck\n", [model])
        assert runner.key("deck \n", [model]) != first
        version = runner.version
        runner.version = "ngspice-0"
        assert runner.key("deck\n", [model]) != first
        runner.version = version
        model.write_text("* second\n")
        runner._file_hashes.clear()
        assert runner.key("deck\n", [model]) != first


def test_failed_runs_are_not_stored(tmp_path):
    with Runner(tmp_path, jobs=1) as runner:
        result = runner.run("broken", "* broken deck\nx1 a b nosuchsubckt\n.end\n", [], ["id"])
        assert result.failures
        assert not (tmp_path / "runs" / result.run_id / "stored.json").exists()
        assert not runner.run("broken", "* broken deck\nx1 a b nosuchsubckt\n.end\n", [], ["id"]).cached


def test_stored_log_is_judged_by_the_current_rules(tmp_path, monkeypatch):
    with Runner(tmp_path, jobs=1) as runner:
        assert runner.run("divider", DIVIDER, [], ["vb"]).failures == []
        monkeypatch.setattr(spice, "LOG_FAILURES", spice.LOG_FAILURES + [re.compile(r"^Circuit:")])
        again = runner.run("divider", DIVIDER, [], ["vb"])
    assert again.cached
    assert any(failure.startswith("Circuit:") for failure in again.failures)


@pytest.mark.parametrize("damage", ["log", "record"])
def test_damaged_cache_entry_is_run_again(tmp_path, damage):
    with Runner(tmp_path, jobs=1) as runner:
        first = runner.run("divider", DIVIDER, [], ["vb"])
        folder = tmp_path / "runs" / first.run_id
        name = "divider.log" if damage == "log" else "stored.json"
        text = (folder / name).read_text()
        (folder / name).write_text(text[: len(text) // 2])
        again = runner.run("divider", DIVIDER, [], ["vb"])
    assert not again.cached and again.failures == [] and again.measures == first.measures


def test_second_runner_on_one_build_folder_refuses(tmp_path):
    with Runner(tmp_path, jobs=1):
        with pytest.raises(RunError, match="in use"):
            Runner(tmp_path, jobs=1)
    Runner(tmp_path, jobs=1).close()


# FAKE NGSPICE

def fake_ngspice(folder, monkeypatch, body):
    """Puts an ngspice first on PATH that answers -v as ngspice 45 and runs body for a deck."""
    binary = folder / "bin" / "ngspice"
    binary.parent.mkdir()
    binary.write_text(f'#!/bin/sh\nif [ "$1" = "-v" ]; then echo "** ngspice-45"; exit 0; fi\n{body}\n')
    binary.chmod(binary.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{binary.parent}:{os.environ['PATH']}")


def test_hang_guard_fails_the_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "sleep 5\necho ngspice-done")
    with Runner(tmp_path / "build", jobs=1, guard_s=1) as runner:
        result = runner.run("hung", DIVIDER, [], [])
    assert any("hang guard" in failure for failure in result.failures)


@pytest.mark.parametrize("garbled", ["= -1.0e-12 #garbled", "= 1.0.3e-12", "= -1.0e-1#2"])
def test_garbled_log_fails_its_states_without_stopping(kit, flavours, cdl, subset_models, tmp_path, monkeypatch,
                                                       garbled):
    cell = retarget(kit, cdl[kit.cell_name("inv_1")], flavours["hvt"])
    with Runner(tmp_path / "real", jobs=1) as runner:
        figures = characterise(runner, cell, Corner(25, 1.8), *subset_models)
    assert not any(f.failures for f in figures)
    log = next((tmp_path / "real" / "runs").glob("leak_*/*.log")).read_text()
    first = re.search(r"^(g0s0_vpwr\s*)=.*$", log, re.M)
    (tmp_path / "garbled.log").write_text(log.replace(first.group(0), first.group(1) + garbled))

    fake_ngspice(tmp_path, monkeypatch, f"cat {tmp_path / 'garbled.log'}")
    with Runner(tmp_path / "fake", jobs=1) as runner:
        figures = characterise(runner, cell, Corner(25, 1.8), *subset_models)
    assert all(f.failures for f in figures)
    assert any("not understood" in failure for failure in figures[0].failures[0].split("; "))


# COUNTED TRANSIENTS

def rc_deck(limit):
    """Two transients of an RC step, the second with eight times the window at the same step."""
    lines = ["* idle-leakage-lib test, counted transients", "v1 a 0 pwl(0 0 10p 1)", "r1 a b 1k", "c1 b 0 1p",
             ".control", spice.time_point_limit(limit)]
    lines += spice.counted_transient("short", "2p", "0.1n", "1p", "the short window", limit)
    lines += spice.counted_transient("long", "2p", "0.8n", "1p", "the long window", limit)
    return "\n".join(lines + ["echo ngspice-done", ".endc", ".end", ""])


@pytest.fixture(scope="module")
def rc_counts(tmp_path_factory):
    with Runner(tmp_path_factory.mktemp("counted"), jobs=1, use_cache=False) as runner:
        result = runner.run("rc_counted", rc_deck(spice.TIME_POINT_LIMIT), [])
    assert result.failures == []
    return result.measures["short_points"], result.measures["long_points"]


def test_each_transient_prints_its_count_of_time_points(rc_counts):
    short, long = rc_counts
    assert 100 <= short < long < spice.TIME_POINT_LIMIT
    assert spice.most_time_points({"short_points": short, "long_points": long}) == long


@pytest.mark.parametrize("limit, fails", [(1, None), (0, "reached"), (-1, "ended short")])
def test_a_transient_that_needs_its_limit_of_time_points_fails_naming_it(tmp_path, rc_counts, limit, fails):
    """A limit one past the long window's count passes; one at it fails, though ngspice ends that transient."""
    short, long = rc_counts
    with Runner(tmp_path, jobs=1, use_cache=False) as runner:
        result = runner.run("rc_counted", rc_deck(int(long) + limit), [])
    if not fails:
        assert result.failures == []
        return
    named = [f for f in result.failures if "transient" in f and "the long window" in f]
    (failure,) = [f for f in named if fails in f]
    assert not any("the short window" in f for f in result.failures)
    if fails == "ended short":
        assert f"after {int(long) - 1} time points" in failure
    else:
        # ngspice ended it at its stop time, on the last point it allows
        assert named == [failure]


@pytest.mark.parametrize("counts", [{"k0_fine1_points": 300.0, "k1_fine1_points": 900.0},
                                    {"k0_fine1_points": 900.0, "k1_fine1_points": 300.0}])
def test_the_most_time_points_is_the_largest_count_in_either_order(counts):
    assert spice.most_time_points({**counts, "k0_d1": 1e-11}) == 900


def test_a_run_without_counts_fails():
    with pytest.raises(RunError, match="no count of time points"):
        spice.most_time_points({"k0_d1": 1e-11, "k0_t1": 2e-11})


@pytest.mark.parametrize("line", [
    "transient ended short: point 3 (5 ps and 0.5 fF) rising input fine pass at 2.1E-11 s of 2E-09 s after 50 "
    "time points",
    "tran simulation interrupted",
    "transient reached its limit of 2000 time points: point 0 (5 ps and 0.5 fF) falling input",
])
def test_a_log_of_a_stopped_transient_fails(line):
    _, failures = read_log(GOOD_LOG.replace("ngspice-done", line + "\nngspice-done"), EXPECTED)
    assert failures == [line]
