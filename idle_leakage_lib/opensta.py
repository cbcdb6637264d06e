import re
import shutil
import subprocess
from importlib import resources
from pathlib import Path

from .design import CheckError

# guards a hung OpenSTA only, and a run that reaches it fails the check
HANG_GUARD_S = 600


def run_sta(script_name, settings, folder):
    """Runs one of the package's Tcl scripts in OpenSTA after the given `set` lines; returns its output and log."""
    sta = shutil.which("sta")
    if sta is None:
        raise CheckError("sta (OpenSTA) is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stem = Path(script_name).stem
    script, log = folder / script_name, folder / f"{stem}.log"
    log.unlink(missing_ok=True)
    source = resources.files("idle_leakage_lib.tcl").joinpath(script_name)
    script.write_text("".join(f"set {key} {{{value}}}\n" for key, value in settings.items()) + f"source {{{source}}}\n")
    try:
        completed = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"OpenSTA still ran after the {HANG_GUARD_S} s hang guard and was stopped") from None
    log.write_text(completed.stdout)
    if completed.returncode != 0:
        raise CheckError(f"OpenSTA exit status {completed.returncode} (log: {log}): "
                         + " ".join(completed.stdout.strip().splitlines()[-3:]))
    return completed.stdout, log


def marked_sections(text, marks, where):
    """The text from each mark to the next; every mark must stand in order, and a warning or error fails."""
    positions = []
    for mark in marks:
        position = text.find(mark + "\n")
        if position < 0 or (positions and position < positions[-1]):
            raise CheckError(f"OpenSTA's output lacks '{mark}' in its place ({where})")
        positions.append(position)
    messages = [line.strip() for line in text.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]
    if messages:
        raise CheckError(f"OpenSTA: {'; '.join(messages)} ({where})")
    return [text[start:end] for start, end in zip(positions, positions[1:])]
