import hashlib
import json
import os
import queue
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

SPICEINIT = "set num_threads=1\n"
# messages that mark a run whose figures can't be trusted
LOG_FAILURES = [
    re.compile(p, re.I) for p in (
        r"gmin stepping failed",
        r"source stepping failed",
        r"transient op",
        r"timestep too small",
        r"singular matrix",
        r"no convergence",
        r"^\s*error",
        r"could not find a valid modelname",
        r"measure .* failed",
        r"fatal",
    )
]
MEASURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)(?:\s|$)", re.I)


class RunError(Exception):
    pass


@dataclass
class RunResult:
    name: str
    key: str
    measures: dict
    failures: list = field(default_factory=list)
    cached: bool = False

    @property
    def run_id(self):
        return f"{self.name}@{self.key[:10]}"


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
    """Parses a batch log into measured figures and the reasons the run failed."""
    measures, failures = {}, []
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if match:
            measures[match.group(1).lower()] = float(match.group(2))
            continue
        for pattern in LOG_FAILURES:
            if pattern.search(line):
                failures.append(line.strip())
                break
    if "ngspice-done" not in text:
        failures.append("the log ends before the deck's last line")
    missing = [name for name in expected if name.lower() not in measures]
    if missing:
        failures.append(f"{len(missing)} measures missing, first {missing[0]}")
    return measures, failures


class Runner:
    """Runs decks on a pool of workers, each in its own folder, with a cache of measured figures."""

    def __init__(self, build, jobs=None, use_cache=True):
        self.build = Path(build)
        self.jobs = jobs or os.cpu_count() or 1
        self.use_cache = use_cache
        self.version = ngspice_version()
        self.cache_dir = self.build / "cache"
        self.cache_dir.mkdir(parents=True, exist_ok=True)
        self.folders = queue.Queue()
        for index in range(self.jobs):
            folder = self.build / "runs" / f"worker{index:02d}"
            make_run_folder(folder)
            self.folders.put(folder)
        self._file_hashes = {}

    def key(self, deck, model_files):
        digest = hashlib.sha256()
        digest.update(deck.encode())
        digest.update(self.version.encode())
        for path in sorted(str(p) for p in model_files):
            if path not in self._file_hashes:
                self._file_hashes[path] = hashlib.sha256(Path(path).read_bytes()).hexdigest()
            digest.update(path.encode())
            digest.update(self._file_hashes[path].encode())
        return digest.hexdigest()

    def run(self, name, deck, model_files, expected=()):
        key = self.key(deck, model_files)
        cached = self.cache_dir / f"{key}.json"
        if self.use_cache and cached.is_file():
            data = json.loads(cached.read_text())
            return RunResult(name, key, data["measures"], data["failures"], cached=True)
        folder = self.folders.get()
        try:
            deck_path = folder / f"{name}.sp"
            deck_path.write_text(deck)
            try:
                completed = subprocess.run(
                    ["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True,
                    timeout=3600)
                log = completed.stdout + completed.stderr
                code = completed.returncode
            except subprocess.TimeoutExpired:
                log, code = "", "time-out"
            (folder / f"{name}.log").write_text(log)
        finally:
            self.folders.put(folder)
        measures, failures = read_log(log, expected)
        if code != 0:
            failures.append(f"ngspice exit status {code}")
        if not failures:
            cached.write_text(json.dumps({"name": name, "measures": measures, "failures": failures}))
        return RunResult(name, key, measures, failures)

    def map(self, jobs):
        """Runs (name, deck, model_files, expected) tuples in parallel, in order."""
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(lambda job: self.run(*job), jobs))


def make_run_folder(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # this ngspice runs two OpenMP threads a process otherwise, and ignores OMP_NUM_THREADS
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder
