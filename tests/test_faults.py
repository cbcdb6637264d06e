import shutil
import subprocess
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parents[1]
FAULTS = PROJECT / "tests" / "faults"
PATCHES = sorted(FAULTS.glob("*.patch"))
KNOWN = {"when_literal.patch", "nanowatt_values.patch", "nor2_4_length.patch", "enable_edge.patch", "hot_cold.patch",
         "window_after_miss.patch"}


def apply_check(patch):
    git = shutil.which("git")
    assert git, "git is not on PATH"

    # From a subfolder of a larger work tree, git apply skips paths outside it and still exits 0,
    # so the project must be the top of its own work tree.
    top = subprocess.run([git, "rev-parse", "--show-toplevel"], cwd=PROJECT, capture_output=True, text=True)
    assert top.returncode == 0, f"{PROJECT} is not a git work tree: {top.stderr}"
    assert Path(top.stdout.strip()).resolve() == PROJECT, f"the work tree's top is {top.stdout.strip()}"

    return subprocess.run([git, "apply", "--check", str(patch)], cwd=PROJECT, capture_output=True, text=True)


def dry_run(patch):
    """patch's own dry run with no fuzz, which also reports a hunk that lands away from its recorded line."""
    tool = shutil.which("patch")
    assert tool, "patch is not on PATH"
    return subprocess.run([tool, "-p1", "--dry-run", "--fuzz=0", "-i", str(patch)], cwd=PROJECT, capture_output=True,
                          text=True)


def description(patch):
    lines = patch.read_text().splitlines()
    return lines[:next(number for number, line in enumerate(lines) if line.startswith("---"))]


def test_known_patches_are_found():
    assert KNOWN <= {patch.name for patch in PATCHES}


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.name)
def test_patch_says_it_is_a_test_bug(patch):
    assert any("deliberate test bug" in line for line in description(patch))


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.name)
def test_patch_applies_without_fuzz(patch):
    result = apply_check(patch)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.name)
def test_patch_applies_at_its_recorded_lines(patch):
    result = dry_run(patch)
    assert result.returncode == 0 and "offset" not in result.stdout, result.stdout + result.stderr


def test_a_hunk_moved_from_its_line_is_refused(tmp_path):
    text = (FAULTS / "when_literal.patch").read_text()
    header = next(line for line in text.splitlines() if line.startswith("@@"))
    old, new = header.split()[1:3]
    moved = header.replace(old, f"-{int(old[1:].split(',')[0]) + 3},{old.split(',')[1]}").replace(
        new, f"+{int(new[1:].split(',')[0]) + 3},{new.split(',')[1]}")
    copy = tmp_path / "moved.patch"
    copy.write_text(text.replace(header, moved))
    assert apply_check(copy).returncode == 0
    assert "offset -3 lines" in dry_run(copy).stdout


def test_drifted_context_is_refused(tmp_path):
    lines = (FAULTS / "when_literal.patch").read_text().splitlines(keepends=True)
    first_hunk = next(number for number, line in enumerate(lines) if line.startswith("@@"))
    context = next(number for number in range(first_hunk + 1, len(lines)) if lines[number].startswith(" "))

    # same text in a new place
    copy = tmp_path / "copy.patch"
    copy.write_text("".join(lines))
    assert apply_check(copy).returncode == 0

    # one context line drifted
    lines[context] = lines[context].rstrip("\n") + "  # drifted\n"
    drifted = tmp_path / "drifted.patch"
    drifted.write_text("".join(lines))
    result = apply_check(drifted)
    assert result.returncode != 0
    assert "patch does not apply" in result.stderr
