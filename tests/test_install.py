import csv
import os
import shutil
import subprocess
from pathlib import Path

PROJECT = Path(__file__).resolve().parents[1]
MISSING_PACKAGE_WARNINGS = ("is absent from the `packages` configuration", "# Package would be ignored #")
HUNG_S = 1800  # against a hung process only, and it fails


def missing_package_warnings(log):
    return [line.strip() for line in log.splitlines() if any(w in line for w in MISSING_PACKAGE_WARNINGS)]


def project_files():
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=PROJECT,
                            check=True, capture_output=True).stdout.decode().split("\0")
    return [name for name in listed if name and (PROJECT / name).is_file()]


def test_missing_package_warning_is_found():
    log = ("  copying idle_leakage_lib/cells.py -> build/lib/idle_leakage_lib\n"
           "  /tmp/pip-build-env-2r_loqvw/overlay/lib/python3.11/site-packages/setuptools/command/build_py.py:215: "
           "_Warning: Package 'idle_leakage_lib.decks' is absent from the `packages` configuration.\n"
           "          # Package would be ignored #\n")
    assert len(missing_package_warnings(log)) == 2
    assert missing_package_warnings("  warning: build_py: byte-compiling is disabled, skipping.\n") == []


def test_plain_install_runs_char_outside_the_checkout(tmp_path):
    python = shutil.which("python3.11")
    assert python, "python3.11 is not on PATH"
    env = {k: v for k, v in os.environ.items() if k not in ("PYTHONPATH", "PYTHONHOME", "VIRTUAL_ENV")}

    # Copy the checkout before building, because a build in place leaves build/lib and an
    # egg-info in the project's folder, and build/lib is where char writes its libraries.
    source = tmp_path / "source"
    for name in project_files():
        (source / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(PROJECT / name, source / name)

    # INSTALL
    venv = tmp_path / "venv"
    subprocess.run([python, "-m", "venv", str(venv)], check=True, env=env, cwd=tmp_path, timeout=HUNG_S)
    install = subprocess.run([str(venv / "bin" / "pip"), "install", "-v", str(source)], cwd=tmp_path, env=env,
                             capture_output=True, text=True, timeout=HUNG_S)
    log = install.stdout + install.stderr
    (tmp_path / "pip.log").write_text(log)
    assert install.returncode == 0, log[-4000:]
    assert missing_package_warnings(log) == []

    # INSTALLED FILES
    program = "import idle_leakage_lib; print(idle_leakage_lib.__file__)"
    located = subprocess.run([str(venv / "bin" / "python"), "-c", program], cwd=tmp_path, env=env, check=True,
                             capture_output=True, text=True, timeout=HUNG_S)
    package = Path(located.stdout.strip()).parent
    assert package.is_relative_to(venv), package
    cell_file = PROJECT / "idle_leakage_lib" / "flavours.yaml"
    assert (package / "flavours.yaml").read_bytes() == cell_file.read_bytes()
    decks = sorted(p.name for p in (PROJECT / "idle_leakage_lib" / "decks").glob("*.sp"))
    assert decks
    assert sorted(p.name for p in (package / "decks").glob("*.sp")) == decks
    for name in decks:
        assert (package / "decks" / name).read_bytes() == (PROJECT / "idle_leakage_lib" / "decks" / name).read_bytes()
    script = PROJECT / "idle_leakage_lib" / "tcl" / "report_power.tcl"
    assert (package / "tcl" / "report_power.tcl").read_bytes() == script.read_bytes()

    # CHAR OUTSIDE THE CHECKOUT, with the packaged cell file; leakage alone, as a library would time all eight
    # cells at the committed indices, which the sample's libraries do
    run = tmp_path / "run"
    run.mkdir()
    char = subprocess.run([str(venv / "bin" / "idle-leakage-lib"), "char", "--corners", "hvt:25:1.62", "-j", "2",
                           "--no-libraries", "--out", "OUT"], cwd=run, env=env, capture_output=True, text=True,
                          timeout=HUNG_S)
    assert char.returncode == 0, (char.stdout + char.stderr)[-4000:]
    with (run / "OUT" / "leakage.csv").open() as handle:
        cells = {row["cell"] for row in csv.DictReader(handle)}
    assert len(cells) == 8
