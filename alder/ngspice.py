import os
import re
import resource
import shutil
import subprocess
import sys
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from alder import cache as cachemod


class JobError(RuntimeError):
    """Stops the command: never retried, cached or listed."""


# LOG PATTERNS
RHS_INVALID = re.compile(r"RHS .* invalid", re.I)
# Model-card warnings ("unrecognized parameter", "Model issue") are normal for
# the kit's BSIM-CMG cards under OSDI and are not errors.
JOB_PATTERNS = (
    re.compile(r"Error opening osdi lib", re.I),
    re.compile(r"couldn't be loaded", re.I),
    re.compile(r"Unknown model type", re.I),
    re.compile(r"Unable to find definition of model", re.I),
    re.compile(r"Error on line", re.I),
    re.compile(r"Could not find include file", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"Simulation interrupted due to error", re.I),
    re.compile(r"bad syntax", re.I),
    re.compile(r"no such function", re.I),
    RHS_INVALID,
)
# the analysis itself stopped
ABORT_PATTERNS = (
    re.compile(r"Timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"no convergence", re.I),
    re.compile(r"(gmin|source) stepping failed", re.I),
    re.compile(r"iteration limit reached", re.I),
    re.compile(r"DC solution failed", re.I),
    re.compile(r"operating point could not be simulated", re.I),
)
# a measure found nothing in a finished analysis
MEASURE_PATTERNS = (
    re.compile(r"out of interval", re.I),
    re.compile(r"failed!", re.I),
)
NUMERIC_PATTERNS = ABORT_PATTERNS + MEASURE_PATTERNS
VALUE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
BLOCK = re.compile(r"^alder state (\d+) (begin|end)\s*$")

SPICEINIT = """set ngbehavior=hsa
set num_threads=1
osdi {osdi}
"""


@dataclass
class Run:
    folder: Path
    log: str
    returncode: int
    cpu_s: float
    cached: bool = False

    @property
    def aborted(self):
        return any(p.search(line) for line in self.log.splitlines() for p in ABORT_PATTERNS)


@dataclass
class Block:
    index: int
    values: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    closed: bool = False

    @property
    def aborts(self):
        """The lines that show the analysis itself stopped."""
        return [line for line in self.problems if any(p.search(line) for p in ABORT_PATTERNS)]

    @property
    def aborted(self):
        return bool(self.aborts)


def executable():
    path = shutil.which("ngspice")
    if path is None:
        raise JobError("ngspice is not on PATH")
    return path


def line_buffer():
    path = shutil.which("stdbuf")
    if path is None:
        raise JobError("stdbuf (coreutils) is not on PATH")
    return path


# CACHE
# A command sets the cache for the jobs of one worker; library calls and tests run without one
_CACHE = None


@contextmanager
def caching(cache):
    global _CACHE
    previous, _CACHE = _CACHE, cache
    try:
        yield cache
    finally:
        _CACHE = previous


def run(folder, deck_name, deck_text, osdi, cache=None):
    """One ngspice session in its own folder, single-threaded, or its cached log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(osdi).is_file():
        raise JobError(f"OSDI file missing: {osdi}")
    init_text = SPICEINIT.format(osdi=osdi)
    (folder / ".spiceinit").write_text(init_text)
    (folder / deck_name).write_text(deck_text)
    log_path = folder / (Path(deck_name).stem + ".log")
    store = cache if cache is not None else _CACHE
    key = None
    if store is not None:
        try:
            key = cachemod.key(deck_name, deck_text, init_text, folder, executable())
        except cachemod.CacheError as problem:
            raise JobError(f"{folder}: {problem}") from None
        cached = lookup(store, key, folder, deck_name, deck_text, log_path)
        if cached is not None:
            return cached
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # ngspice buffers stdout in blocks and not stderr, so a note on stderr could
    # split a printed value; stdbuf makes stdout write whole lines
    with open(log_path, "w") as log:
        completed = subprocess.run([line_buffer(), "-oL", executable(), "-b", deck_name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log_bytes = log_path.read_bytes()
    result = Run(folder, log_bytes.decode(errors="replace"), completed.returncode, cpu)
    # a job error is never cached
    job_errors(result)
    if store is not None:
        store.store(key, deck_name, deck_text, log_bytes, cpu)
        store.spent_cpu_s += cpu
    return result


def lookup(store, key, folder, deck_name, deck_text, log_path):
    """The cached run, its log copied into the run folder, or None after noting a miss or an unreadable entry."""
    try:
        entry = store.read(key, deck_name, deck_text)
        if entry is not None:
            result = Run(folder, entry.log, 0, entry.cpu_s, cached=True)
            try:
                job_errors(result)
            except JobError as problem:
                # only clean runs are stored, so this entry was changed after it was written
                raise cachemod.CacheError(f"entry {key[:12]}: {problem}") from None
    except cachemod.CacheError as problem:
        store.note("unreadable", key, folder, deck_name, str(problem))
        print(f"cache: {folder / deck_name}: {problem}; running it again", file=sys.stderr, flush=True)
        return None
    if entry is None:
        store.note("miss", key, folder, deck_name)
        return None
    log_path.write_bytes(entry.log_bytes)
    store.note("hit", key, folder, deck_name)
    return result


def job_errors(result):
    if result.returncode != 0:
        raise JobError(f"ngspice exit {result.returncode} in {result.folder}: {first_error(result.log)}")
    aborted = result.aborted
    for line in result.log.splitlines():
        for pattern in JOB_PATTERNS:
            # a let on the vectors of an analysis that failed finds none
            if pattern is RHS_INVALID and aborted:
                continue
            if pattern.search(line):
                raise JobError(f"{result.folder}: {line.strip()}")


def first_error(log):
    for line in log.splitlines():
        if "rror" in line:
            return line.strip()
    return "no error line"


def numeric_problems(log):
    """Lines of a log that show a failed analysis or measure."""
    return [line.strip() for line in log.splitlines() if any(p.search(line) for p in NUMERIC_PATTERNS)]


def values(text):
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def blocks(log):
    """Split a session log into per-state blocks by the deck's echo markers."""
    result = {}
    current = None
    for line in log.splitlines():
        marker = BLOCK.match(line.strip())
        if marker:
            index, edge = int(marker.group(1)), marker.group(2)
            if edge == "begin":
                if index in result:
                    raise JobError(f"state {index} begins twice")
                current = result[index] = Block(index)
            else:
                if current is None or current.index != index:
                    raise JobError(f"state {index} ends outside its block")
                current.closed = True
                current = None
            continue
        if current is None:
            continue
        match = VALUE.match(line)
        if match:
            current.values[match.group(1).lower()] = float(match.group(2))
        for pattern in NUMERIC_PATTERNS:
            if pattern.search(line):
                current.problems.append(line.strip())
                break
    return result
