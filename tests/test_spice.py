from idle_leakage_lib.spice import Runner, make_run_folder


def test_run_folder_holds_one_thread(tmp_path):
    folder = make_run_folder(tmp_path / "worker00")
    assert "set num_threads=1" in (folder / ".spiceinit").read_text().splitlines()


def test_every_worker_gets_its_own_folder(tmp_path):
    runner = Runner(tmp_path, jobs=3)
    folders = sorted(p.name for p in (tmp_path / "runs").iterdir())
    assert folders == ["worker00", "worker01", "worker02"]
    assert runner.folders.qsize() == 3


def test_cache_key_follows_deck_version_and_model_contents(tmp_path):
    model = tmp_path / "model.spice"
    model.write_text("* first\n")
    runner = Runner(tmp_path / "build", jobs=1)
    first = runner.key("deck\n", [model])
    assert runner.key("deck \n", [model]) != first
    runner.version = "ngspice-0"
    assert runner.key("deck\n", [model]) != first
    runner.version = runner.__class__(tmp_path / "again", jobs=1).version
    model.write_text("* second\n")
    runner._file_hashes.clear()
    assert runner.key("deck\n", [model]) != first


def test_failed_runs_are_not_cached(tmp_path):
    runner = Runner(tmp_path, jobs=1)
    result = runner.run("broken", "* broken deck\nx1 a b nosuchsubckt\n.end\n", [], ["id"])
    assert result.failures
    assert list((tmp_path / "cache").iterdir()) == []
