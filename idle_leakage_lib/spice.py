import fcntl
import hashlib
import json
import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

SPICEINIT = "set num_threads=1\n"

# Newton iterations at an operating point and at each sweep or stepping point, and fixed
# gmin and source ladders, so a run that can't converge ends after a set count of iterations
ITERATION_LIMITS = ".options itl1=100 itl2=50 itl4=10 gminsteps=10 srcsteps=10"

# Every transient of a deck is bounded by a count of time points (stop after N), which ngspice applies to
# each analysis afresh. N is about twice the largest count that a transient of the CI sample needed:
# 5,836 (lvt -40 C 1.62 V ebufn_2 enable when !A, make sample of 2026-12-20, with N at 200,000 and chgtol
# 1e-16), and 3,712 once chgtol was 1e-14 and g5v0 was timed, so a retry at 0.7 of the step stays within
# it; the charge transient of pin capacitance takes 3,070. N also bounds the CPU that a stuck point burns.
TIME_POINT_LIMIT = 12000
# the last time point of a transient that ran to its stop time lies within this share of it
END_SHARE = 0.999999
# the suffix of the printed count of time points of each transient
TIME_POINTS = "_points"

# guards a hung process only; runs are bounded by ITERATION_LIMITS and TIME_POINT_LIMIT, and a run
# that reaches the guard fails
HANG_GUARD_S = 3600

LAST_LINE = "ngspice-done"

# messages that mark a run whose figures can't be trusted
LOG_FAILURES = [
    re.compile(p, re.I) for p in (
        r"gmin stepping failed",
        r"source stepping failed",
        r"transient op",
        r"timestep too small",
        r"transient ended short",
        r"transient reached its limit",
        r"simulation interrupted",
        r"singular matrix",
        r"no convergence",
        r"^\s*error",
        r"could not find a valid modelname",
        r"measure .* failed",
        # a control line that names a vector out of reach, which `if` takes as false
        r"is not available or has zero length",
        r"fatal",
    )
]
ASSIGNMENT = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(.*?)\s*$", re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
# a value, then the window that meas prints after an integral or average (from= ... to= ...)
MEASURE_VALUE = re.compile(rf"({NUMBER})((?:\s+[a-z]+=\s*{NUMBER})*)", re.I)


class RunError(Exception):
    pass


# COUNTED TRANSIENTS
# ngspice stops a transient at the Nth time point of `stop after N`. One that reaches its stop time
# exactly at the Nth still leaves a pause pending, which stops the next transient at its first point,
# so a transient passes only with fewer than N time points.

def time_point_limit(limit=TIME_POINT_LIMIT):
    """The control line that stops each later transient of a deck at its limit-th time point."""
    return f"stop after {limit}"


def counted_transient(name, print_step, stop, largest_step, where, limit=TIME_POINT_LIMIT):
    """Control lines of one transient and of the check that it reached its stop time in fewer time points
    than the deck's limit. stop is a number or an expression of vectors of the current plot; print_step and
    largest_step are numbers or $& references, and largest_step None leaves ngspice's own. A transient that
    ends short or reaches the limit fails the run, and the log line names `where`."""
    largest = "" if largest_step is None else f" 0 {largest_step}"
    return [f"let {name}_stop = {stop}",
            # a vector of this plot is out of reach once the transient makes its own
            f'set {name}_stop = "$&{name}_stop"',
            f"tran {print_step} ${name}_stop{largest}",
            f"let {name}{TIME_POINTS} = length(time)",
            f"let {name}_end = time[{name}{TIME_POINTS} - 1]",
            f"print {name}{TIME_POINTS}",
            f"if {name}_end < {END_SHARE} * ${name}_stop",
            f"  echo transient ended short: {where}, at $&{name}_end s of ${name}_stop s after "
            f"$&{name}{TIME_POINTS} time points",
            "end",
            f"if {name}{TIME_POINTS} >= {limit}",
            f"  echo transient reached its limit of {limit} time points: {where}",
            "end"]


def most_time_points(measures):
    """The largest count of time points that a transient of the run took, from its printed counts."""
    counts = [value for name, value in measures.items() if name.endswith(TIME_POINTS)]
    if not counts:
        raise RunError("the run printed no count of time points")
    return int(max(counts))


@dataclass
class RunResult:
    name: str
    key: str
    measures: dict
    failures: list = field(default_factory=list)
    cached: bool = False
    stalls: list = field(default_factory=list)   # earlier runs of the same points whose transients stalled

    @property
    def run_id(self):
        return run_id(self.name, self.key)


def run_id(name, key):
    return f"{name}@{key[:10]}"


def children_cpu_s():
    """CPU seconds of every finished child process, ngspice's among them."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ngspice_version():
    try:
        output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except FileNotFoundError as error:
        raise RunError("ngspice is not on PATH") from error
    match = re.search(r"ngspice-(\d+)", output)
    if not match:
        raise RunError(f"ngspice -v printed no version: {output.strip()[:200]}")
    return match.group(0)


def read_log(text, expected=()):
    """Parses a batch log into measured figures and the reasons the run failed.

    A line of the form name = value must hold exactly one number, and a name may be
    given only once; anything else fails the run rather than being read in part.
    """
    measures, failures = {}, []
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in LOG_FAILURES):
            failures.append(line.strip())
            continue
        match = ASSIGNMENT.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), MEASURE_VALUE.fullmatch(match.group(2))
        if not value:
            failures.append(f"measure line not understood: {line.strip()}")
        elif name in measures and measures[name] != float(value.group(1)):
            failures.append(f"measure {name} is given twice, as {measures[name]:g} and {value.group(1)}")
        else:
            measures[name] = float(value.group(1))
    if LAST_LINE not in text:
        failures.append("the log ends before the deck's last line")
    missing = [name for name in expected if name.lower() not in measures]
    if missing:
        failures.append(f"{len(missing)} measures missing, first {missing[0]}")
    return measures, failures


class Runner:
    """Runs decks on a pool of workers with a cache of their logs.

    Every run gets its own folder, build/runs/NAME@KEY, which keeps the deck and the log
    that the figures were read from. A stored log is judged again by the current log rules
    on every use. One Runner at a time may use a build folder.
    """

    def __init__(self, build, jobs=None, use_cache=True, guard_s=HANG_GUARD_S):
        self.build = Path(build)
        self.jobs = jobs or os.cpu_count() or 1
        self.use_cache = use_cache
        self.guard_s = guard_s
        self.runs = self.build / "runs"
        self.runs.mkdir(parents=True, exist_ok=True)
        self._lock = claim(self.build / "runs.lock")
        self.version = ngspice_version()
        self._file_hashes = {}

    def close(self):
        if self._lock:
            self._lock.close()
            self._lock = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def key(self, deck, model_files):
        digest = hashlib.sha256()
        digest.update(deck.encode())
        digest.update(self.version.encode())
        digest.update(SPICEINIT.encode())
        for path in sorted(str(p) for p in model_files):
            if path not in self._file_hashes:
                self._file_hashes[path] = hashlib.sha256(Path(path).read_bytes()).hexdigest()
            digest.update(path.encode())
            digest.update(self._file_hashes[path].encode())
        return digest.hexdigest()

    def folder(self, name, key):
        return self.runs / run_id(name, key)

    def run(self, name, deck, model_files, expected=()):
        key = self.key(deck, model_files)
        folder = self.folder(name, key)
        if self.use_cache:
            log = stored_log(folder, name, key)
            if log is not None:
                measures, failures = read_log(log, expected)
                return RunResult(name, key, measures, failures, cached=True)

        make_run_folder(folder)
        (folder / f"{name}.sp").write_text(deck)
        try:
            completed = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                       text=True, timeout=self.guard_s)
            log, code = completed.stdout + completed.stderr, completed.returncode
        except subprocess.TimeoutExpired:
            log, code = "", None
        (folder / f"{name}.log").write_text(log)

        measures, failures = read_log(log, expected)
        if code is None:
            failures.append(f"ngspice still ran after the {self.guard_s} s hang guard and was stopped")
        elif code != 0:
            failures.append(f"ngspice exit status {code}")
        if not failures:
            (folder / "stored.json").write_text(json.dumps({"name": name, "key": key}) + "\n")
        return RunResult(name, key, measures, failures)


def stored_log(folder, name, key):
    """The log of a clean earlier run of this deck, or None where the entry is missing or damaged."""
    try:
        stored = json.loads((folder / "stored.json").read_text())
        log = (folder / f"{name}.log").read_text()
    except (OSError, ValueError):
        return None
    if not isinstance(stored, dict) or stored.get("key") != key or LAST_LINE not in log:
        return None
    return log


def claim(path):
    """Holds an exclusive lock on the build folder while this process uses it."""
    handle = open(path, "a+")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.seek(0)
        holder = handle.read().strip() or "unknown"
        handle.close()
        raise RunError(f"{path.parent} is in use by another run (process {holder}); "
                       f"give this one its own output folder") from None
    handle.seek(0)
    handle.truncate()
    handle.write(f"{os.getpid()}\n")
    handle.flush()
    return handle


def make_run_folder(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # this ngspice runs two OpenMP threads a process otherwise, and ignores OMP_NUM_THREADS
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder
