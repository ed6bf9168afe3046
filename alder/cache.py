import functools
import hashlib
import itertools
import json
import os
import re
import shutil
import socket
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

FORMAT = "alder cache 1"
ENTRY = "entry.json"
DEFAULT_FOLDER = "build/cache"

# .include "file", .inc file and .lib file section, as ngspice reads them. A
# .lib line of one word opens a section inside a library file and reads nothing.
INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))", re.I)
LIBRARY = re.compile(r"^\s*\.lib\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))\s+\S+", re.I)
OSDI = re.compile(r"^\s*osdi\s+(?:\"([^\"]+)\"|(\S+))", re.I)
END_MARKER = re.compile(r"^\s*echo\s+\"?(alder state \d+ end)\"?\s*$", re.I)


# commands of one process each get a record name of their own
_RUNS = itertools.count(1)


def run_name():
    """The record name of one command: its start, process and count in that process."""
    return time.strftime("%Y%m%dT%H%M%S") + f"-{os.getpid()}-{next(_RUNS)}"


class CacheError(RuntimeError):
    """An entry that cannot be read as a whole: reported and rerun, never used."""


# KEY PARTS

def digest(data):
    return hashlib.sha256(data).hexdigest()


def _stat(path):
    status = os.stat(path)
    return (str(path), status.st_ino, status.st_size, status.st_mtime_ns)


@functools.lru_cache(maxsize=None)
def _version(stat):
    completed = subprocess.run([stat[0], "-v"], capture_output=True, stdin=subprocess.DEVNULL)
    return completed.stdout + completed.stderr


@functools.lru_cache(maxsize=None)
def _file_digest(stat):
    return digest(Path(stat[0]).read_bytes())


def simulator(executable):
    """The whole output of `ngspice -v` and the SHA-256 of the executable."""
    stat = _stat(Path(executable).resolve())
    return _version(stat), _file_digest(stat)


def _named(match, folder):
    name = next(group for group in match.groups() if group)
    path = Path(name)
    return path if path.is_absolute() else Path(folder) / path


def included(deck_text, folder, init_text=""):
    """Every file that the deck and its start-up file read, followed through nested includes, in order."""
    found = []
    pending = [(deck_text, Path(folder))]
    for line in init_text.splitlines():
        match = OSDI.match(line)
        if match:
            path = _named(match, folder)
            if not path.is_file():
                raise CacheError(f"included file missing: {path}")
            found.append(path)
    while pending:
        text, base = pending.pop(0)
        for line in text.splitlines():
            match = INCLUDE.match(line) or LIBRARY.match(line)
            if not match:
                continue
            path = _named(match, base)
            if path in found:
                continue
            if not path.is_file():
                raise CacheError(f"included file missing: {path}")
            found.append(path)
            pending.append((path.read_text(errors="replace"), path.parent))
    return found


def key(deck_name, deck_text, init_text, folder, executable):
    """SHA-256 of the rendered deck, the bytes of each file it reads, ngspice -v and the executable."""
    version, program = simulator(executable)
    hasher = hashlib.sha256()
    for part in (FORMAT, deck_name, deck_text, init_text):
        hasher.update(part.encode() + b"\0")
    for path in included(deck_text, folder, init_text):
        hasher.update(str(path).encode() + b"\0" + digest(path.read_bytes()).encode() + b"\0")
    hasher.update(version + b"\0" + program.encode())
    return hasher.hexdigest()


def end_markers(deck_text):
    return [match.group(1) for match in map(END_MARKER.match, deck_text.splitlines()) if match]


# ENTRIES

@dataclass
class Entry:
    key: str
    deck_name: str
    deck_text: str
    log_bytes: bytes
    cpu_s: float

    @property
    def log(self):
        return self.log_bytes.decode(errors="replace")


def log_name(deck_name):
    return Path(deck_name).stem + ".log"


class Cache:
    """A folder of entries, each a deck and its raw log, keyed by what decides the log."""

    def __init__(self, folder=None, run=None):
        folder = folder or os.environ.get("ALDER_CACHE") or DEFAULT_FOLDER
        self.folder = Path(folder)
        # one record file a process, so that workers on a shared folder never interleave
        self.run = run or run_name()
        self.hits = self.misses = self.unreadable = 0
        self.spent_cpu_s = 0.0

    def __getstate__(self):
        # counts stay with the process that made them
        return {"folder": self.folder, "run": self.run}

    def __setstate__(self, state):
        self.__init__(state["folder"], state["run"])

    @staticmethod
    def empty_counts():
        return {"hit": 0, "miss": 0, "unreadable": 0, "spent_cpu_s": 0.0}

    def counts(self):
        return {"hit": self.hits, "miss": self.misses, "unreadable": self.unreadable,
                "spent_cpu_s": round(self.spent_cpu_s, 3)}

    def path(self, key_text):
        return self.folder / key_text[:2] / key_text

    # READ
    def read(self, key_text, deck_name, deck_text):
        """The entry, None where there is none; CacheError where one exists but cannot be read whole."""
        where = self.path(key_text)
        if not where.exists():
            return None
        try:
            meta = json.loads((where / ENTRY).read_text())
            deck = (where / deck_name).read_text()
            log_bytes = (where / log_name(deck_name)).read_bytes()
        except (OSError, ValueError) as problem:
            raise CacheError(f"entry {key_text[:12]}: {problem}") from None
        if not isinstance(meta, dict) or meta.get("format") != FORMAT or meta.get("key") != key_text:
            raise CacheError(f"entry {key_text[:12]}: record does not name this key")
        if meta.get("deck_name") != deck_name or deck != deck_text or meta.get("deck_sha256") != digest(
                deck_text.encode()):
            raise CacheError(f"entry {key_text[:12]}: deck differs from the rendered deck")
        if meta.get("log_bytes") != len(log_bytes) or meta.get("log_sha256") != digest(log_bytes):
            raise CacheError(f"entry {key_text[:12]}: log is not the one stored (truncated or changed)")
        lines = {line.strip() for line in log_bytes.decode(errors="replace").splitlines()}
        for marker in end_markers(deck_text):
            if marker not in lines:
                raise CacheError(f"entry {key_text[:12]}: log lacks '{marker}'")
        cpu = meta.get("cpu_s")
        if isinstance(cpu, bool) or not isinstance(cpu, (int, float)) or cpu < 0:
            raise CacheError(f"entry {key_text[:12]}: no CPU time")
        return Entry(key_text, deck_name, deck_text, log_bytes, float(cpu))

    # WRITE
    def store(self, key_text, deck_name, deck_text, log_bytes, cpu_s):
        """Written under a temporary name and renamed, so a reader sees a whole entry or none."""
        final = self.path(key_text)
        temporary = self.folder / "tmp" / f"{key_text}.{socket.gethostname()}.{os.getpid()}"
        if temporary.exists():
            shutil.rmtree(temporary)
        temporary.mkdir(parents=True)
        (temporary / deck_name).write_text(deck_text)
        (temporary / log_name(deck_name)).write_bytes(log_bytes)
        meta = {"format": FORMAT, "key": key_text, "deck_name": deck_name,
                "deck_sha256": digest(deck_text.encode()), "log_sha256": digest(log_bytes),
                "log_bytes": len(log_bytes), "cpu_s": round(cpu_s, 6)}
        (temporary / ENTRY).write_text(json.dumps(meta, indent=1, sort_keys=True) + "\n")
        final.parent.mkdir(parents=True, exist_ok=True)
        if final.exists():
            # an entry that could not be read goes aside whole before its replacement lands
            aside = self.folder / "tmp" / f"{key_text}.unreadable.{os.getpid()}"
            os.replace(final, aside)
            shutil.rmtree(aside, ignore_errors=True)
        try:
            os.rename(temporary, final)
        except OSError:
            # another worker stored the same key first; both logs come from the same inputs
            shutil.rmtree(temporary, ignore_errors=True)

    # RECORD
    def note(self, outcome, key_text, folder, deck_name, detail=""):
        """One line a lookup: run, outcome, key, run folder, deck, detail."""
        if outcome == "hit":
            self.hits += 1
        elif outcome == "miss":
            self.misses += 1
        else:
            self.unreadable += 1
        record = self.folder / "record"
        record.mkdir(parents=True, exist_ok=True)
        line = "\t".join([self.run, outcome, key_text, str(Path(folder).resolve()), deck_name, detail]) + "\n"
        with open(record / f"{socket.gethostname()}-{os.getpid()}.tsv", "a") as handle:
            handle.write(line)


def record_lines(folder):
    """Every record line of a cache folder, as dicts, in file then line order."""
    rows = []
    for path in sorted((Path(folder) / "record").glob("*.tsv")):
        for line in path.read_text().splitlines():
            parts = line.split("\t")
            if len(parts) != 6:
                raise CacheError(f"{path}: garbled record line {line!r}")
            rows.append(dict(zip(("run", "outcome", "key", "folder", "deck", "detail"), parts)))
    return rows
