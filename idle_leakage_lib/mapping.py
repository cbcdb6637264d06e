import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

from .liberty import LibertyError, check_mappable
from .library import LibraryError, read_library

STATEMENT_WORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "always", "initial",
                   "parameter", "localparam", "supply0", "supply1", "tri"}
LOG_FAILURES = ("ERROR", "ABC failed", "Assertion")
BEHAVIOURAL = re.compile(r"\b(assign|always|initial|reg)\b")

# guards a hung yosys or OpenSTA only, and a run that reaches it fails the library
HANG_GUARD_S = 600


class MappingError(Exception):
    pass


# LIBRARY

def read_cells(path):
    """The combinational cells of a Liberty file, as check_mappable and the testbenches need them."""
    try:
        cells = read_library(path)
    except LibraryError as error:
        raise MappingError(str(error)) from None

    # an output without a function is of no use to ABC
    return [cell for cell in cells.values()
            if not cell.sequential and cell.outputs and all(cell.functions[pin] for pin in cell.outputs)]


# YOSYS

def yosys_script(design, top, library, netlist):
    return "\n".join([f'read_verilog "{design}"',
                      f"synth -flatten -top {top}",
                      f'abc -liberty "{library}"',
                      "opt_clean -purge",
                      f'stat -liberty "{library}"',
                      # -noexpr writes leftover internal gates as instances, where the netlist check sees them
                      f'write_verilog -noattr -noexpr "{netlist}"']) + "\n"


def run_yosys(script, log, folder):
    """Runs one yosys script and returns its exit status and terminal output."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError("yosys is not on PATH")

    # abc hangs where TMPDIR is long or TERM is unset
    environment = dict(os.environ, TMPDIR="/tmp")
    if not environment.get("TERM"):
        environment["TERM"] = "xterm"

    try:
        completed = subprocess.run([yosys, "-q", "-l", str(log), "-s", str(script)], cwd=folder,
                                   env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired:
        raise MappingError(f"yosys still ran after the {HANG_GUARD_S} s hang guard and was stopped "
                           f"(log: {log})") from None
    return completed.returncode, completed.stdout


def log_failures(text):
    return [line.strip() for line in text.splitlines() if any(word in line for word in LOG_FAILURES)]


# NETLIST

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def netlist_cells(text):
    """Instance counts by cell type of a netlist that yosys wrote."""
    text = re.sub(r"\bendmodule\b", " ", strip_comments(text))
    counts = Counter()
    for statement in text.split(";"):
        words = statement.split()
        if words and words[0] not in STATEMENT_WORDS:
            counts[words[0].removeprefix("\\")] += 1
    return counts


def check_netlist(text, library_names):
    counts = netlist_cells(text)
    unmapped = sorted(name for name in counts if name not in library_names)
    if unmapped:
        raise MappingError("the mapped netlist holds cells that are not in the library: " + ", ".join(unmapped))
    if not counts:
        raise MappingError("the mapped netlist holds no cells")
    return counts


def is_structural(text):
    """True for a netlist of cell instances alone, which is given as it is (a three-state bus is given so,
    because ABC skips three-state cells)."""
    return not BEHAVIOURAL.search(strip_comments(text)) and bool(netlist_cells(text))


def resolve_cells(text, library_names):
    """A structural netlist with each cell named by its base name (inv_1) renamed to the library's cell of that
    base; a cell that the library lacks fails, named."""
    bases = {}
    for name in library_names:
        bases.setdefault(name.rsplit("__", 1)[-1], []).append(name)
    renames, missing = {}, []
    for name in netlist_cells(text):
        if name in library_names:
            continue
        found = bases.get(name, [])
        if len(found) == 1:
            renames[name] = found[0]
        else:
            missing.append(name)
    if missing:
        raise MappingError(f"the netlist instantiates {', '.join(sorted(missing))}, which the library lacks")
    for base, name in renames.items():
        text = re.sub(rf"(^|;)(\s*){re.escape(base)}(\s)", rf"\g<1>\g<2>{name}\g<3>", text, flags=re.M)
    return text


# MAPPING

def map_design(design, top, library, folder):
    """Maps the design onto the library in its own folder and returns the cell counts by library cell.
    A structural netlist of library cells is copied as it is, with cells named by base name renamed."""
    design, library, folder = Path(design).resolve(), Path(library).resolve(), Path(folder).resolve()
    cells = read_cells(library)
    try:
        check_mappable(cells)
    except LibertyError as error:
        raise MappingError(f"{library.name}: {error}") from None
    if not design.is_file():
        raise MappingError(f"design {design} is missing")

    # a stale netlist must never stand in for this run's
    folder.mkdir(parents=True, exist_ok=True)
    netlist, log, script = folder / f"{top}_mapped.v", folder / "yosys.log", folder / "map.ys"
    netlist.unlink(missing_ok=True)
    log.unlink(missing_ok=True)
    design_text = design.read_text(errors="replace")
    if is_structural(design_text):
        try:
            resolved = resolve_cells(design_text, {cell.name for cell in cells})
        except MappingError as error:
            raise MappingError(f"{design.name} on {library.name}: {error}") from None
        netlist.write_text(resolved)
        return check_netlist(resolved, {cell.name for cell in cells})
    script.write_text(yosys_script(design, top, library, netlist))

    code, output = run_yosys(script, log, folder)
    text = log.read_text(errors="replace") if log.is_file() else ""
    failures = list(dict.fromkeys(log_failures(output + "\n" + text)))
    if code != 0 or failures:
        reasons = failures or output.strip().splitlines()[-1:] or ["no message"]
        raise MappingError(f"yosys failed mapping {top} onto {library.name} with exit status {code} "
                           f"(log: {log}):\n  " + "\n  ".join(reasons))
    if not netlist.is_file():
        raise MappingError(f"yosys wrote no netlist mapping {top} onto {library.name} (log: {log})")

    netlist_text = netlist.read_text()
    if not re.search(rf"^\s*module\s+\\?{re.escape(top)}\b", netlist_text, re.M):
        raise MappingError(f"{netlist} has no module {top}")
    try:
        return check_netlist(netlist_text, {cell.name for cell in cells})
    except MappingError as error:
        raise MappingError(f"{top} onto {library.name}: {error}") from None


def netlist_json(netlist, top, library, folder):
    """The mapped netlist as Yosys's JSON, with the library's cells read as black boxes, so that every
    alias of a net shares one bit number."""
    netlist, library, folder = Path(netlist).resolve(), Path(library).resolve(), Path(folder).resolve()
    target, log, script = folder / f"{top}_mapped.json", folder / "json.log", folder / "json.ys"
    target.unlink(missing_ok=True)
    script.write_text("\n".join([f'read_liberty -lib "{library}"', f'read_verilog "{netlist}"',
                                 f"hierarchy -check -top {top}", f'write_json "{target}"']) + "\n")
    code, output = run_yosys(script, log, folder)
    text = log.read_text(errors="replace") if log.is_file() else ""
    failures = list(dict.fromkeys(log_failures(output + "\n" + text)))
    if code != 0 or failures or not target.is_file():
        reasons = failures or output.strip().splitlines()[-1:] or ["no message"]
        raise MappingError(f"yosys failed reading {netlist.name} with exit status {code} (log: {log}):\n  "
                           + "\n  ".join(reasons))
    try:
        return json.loads(target.read_text())["modules"][top]
    except (ValueError, KeyError) as error:
        raise MappingError(f"{target} holds no module {top}: {error}") from None


def read_with_opensta(library, folder):
    """OpenSTA reads the library; any warning or error, or a failed run, fails it."""
    sta = shutil.which("sta")
    if sta is None:
        raise MappingError("sta (OpenSTA) is not on PATH")
    library, folder = Path(library).resolve(), Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {library}\nputs \"library read\"\n")
    try:
        completed = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired:
        raise MappingError(f"OpenSTA still read {library.name} after the {HANG_GUARD_S} s hang guard and was "
                           "stopped") from None
    messages = [line.strip() for line in completed.stdout.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]
    if completed.returncode != 0 or messages or "library read" not in completed.stdout:
        raise MappingError(f"OpenSTA reading {library.name}: " + ("; ".join(messages) or completed.stdout.strip()[-300:]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m idle_leakage_lib.mapping",
                                     description="Reads Liberty libraries with OpenSTA and maps a design onto them "
                                                 "with Yosys and ABC.")
    parser.add_argument("--design", required=True, help="Verilog design")
    parser.add_argument("--top", required=True, help="top module")
    parser.add_argument("--out", required=True, help="folder that gets one folder per library")
    parser.add_argument("--written", action="append", default=[],
                        help="a report.json of char or predict; maps every library that the run wrote (repeatable)")
    parser.add_argument("libraries", nargs="*", help="Liberty files")
    args = parser.parse_args(argv)
    for written in args.written:
        try:
            report = Path(written)
            args.libraries += [str(report.parent / f"{name}.lib") for name in json.loads(report.read_text())["written"]]
        except (OSError, ValueError, KeyError, TypeError) as error:
            print(f"error: no list of written libraries in {written}: {error}", file=sys.stderr)
            return 1
    if not args.libraries:
        print("error: no library to map", file=sys.stderr)
        return 1

    stems = Counter(Path(library).stem for library in args.libraries)
    shared = sorted(stem for stem, count in stems.items() if count > 1)
    if shared:
        print(f"error: libraries share the name {', '.join(shared)}, so their work folders would collide",
              file=sys.stderr)
        return 1

    failed = 0
    for library in args.libraries:
        name = Path(library).stem
        try:
            read_with_opensta(library, Path(args.out) / name)
            counts = map_design(args.design, args.top, library, Path(args.out) / name)
        except MappingError as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
            continue
        listing = ", ".join(f"{cell} {count}" for cell, count in sorted(counts.items()))
        print(f"OpenSTA read {name} with no warning; mapped {args.top} onto it: {sum(counts.values())} cells "
              f"({listing})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
