"""Deck rendering, hashing, the result cache, the runner and log parsing."""

import fcntl
import hashlib
import json
import os
import queue
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .store import write_atomic

DECKS = Path(__file__).parent / "decks"

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# Any of these in a run's part of the log voids that run.
VOID_PATTERNS = re.compile(
    r"(error|abort|timestep too small|command .*skipped|skipped|singular matrix"
    r"|failed|no convergence|not found|warning)", re.IGNORECASE)

# Lines the run body prints on purpose, which the patterns above would catch.
BENIGN = re.compile(r"^(RUN |RESULT |SEARCH |DECK |BEGIN )")


class SpiceError(Exception):
    pass


def render(template, values):
    text = (DECKS / template).read_text() if not template.startswith("*") else template
    for key, value in values.items():
        text = text.replace("{{" + key + "}}", str(value))
    left = re.findall(r"\{\{(\w+)\}\}", text)
    if left:
        raise SpiceError(f"deck {template}: no value for {', '.join(sorted(set(left)))}")
    return text


def ngspice_version():
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on PATH")
    out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False).stdout
    match = re.search(r"ngspice-(\S+)", out)
    if not match:
        raise SpiceError(f"could not read the ngspice version from: {out.strip()[:200]}")
    return match.group(1)


_INCLUDE = re.compile(r'^\s*\.(include|inc|lib)\s+"?([^"\s]+)"?', re.IGNORECASE)


def included_files(text, base):
    """Every file a deck reaches through .include and .lib, followed down the tree."""
    seen = []
    pending = [(text, Path(base))]
    while pending:
        body, folder = pending.pop()
        for line in body.splitlines():
            match = _INCLUDE.match(line)
            if not match:
                continue
            if match.group(1).lower() == "lib" and len(line.split()) < 3:
                continue
            path = Path(match.group(2))
            if not path.is_absolute():
                path = folder / path
            path = path.resolve()
            if path in seen:
                continue
            if not path.is_file():
                raise SpiceError(f"included file {path} is missing")
            seen.append(path)
            pending.append((path.read_text(errors="replace"), path.parent))
    return seen


_file_digest = {}


def deck_hash(text, base, version):
    digest = hashlib.sha256()
    digest.update(text.encode())
    digest.update(version.encode())
    for path in included_files(text, base):
        status = path.stat()
        key = (path, status.st_mtime_ns, status.st_ctime_ns, status.st_size, status.st_ino)
        if key not in _file_digest:
            _file_digest[key] = hashlib.sha256(path.read_bytes()).hexdigest()
        # by content alone, so a copy of the project elsewhere still finds its cached decks
        digest.update(_file_digest[key].encode())
    return digest.hexdigest()


@dataclass
class Run:
    index: int
    item: int
    values: dict
    void: bool
    log: list = field(default_factory=list)


@dataclass
class DeckResult:
    runs: list
    results: dict
    failures: dict
    total: int


_RUN = re.compile(r"^RUN (\S+) (\S+) (.*)$")
_RESULT = re.compile(r"^RESULT (\S+) (.*)$")
_SEARCH = re.compile(r"^SEARCH (\S+) (\S+)$")
_DECK = re.compile(r"^DECK done runs=(\S+)$")


def _pairs(text):
    """NAME=value words; NAME_w and NAME_p, a whole and a fractional part, are added up into NAME."""
    pairs = {key: float(value) for key, value in (part.split("=", 1) for part in text.split())}
    for key in [k for k in pairs if k.endswith("_w")]:
        stem = key[:-2]
        if f"{stem}_p" not in pairs:
            raise SpiceError(f"{stem} has a whole part and no fractional part")
        pairs[stem] = pairs.pop(key) + pairs.pop(f"{stem}_p")
    return pairs


def parse_log(text, name="deck"):
    """Split a deck's log into runs and apply the void-run rule to each."""
    runs, results, failures = [], {}, {}
    total = None
    chunk = []
    started = False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("BEGIN "):
            # trouble before the first run means the deck itself is wrong
            trouble = [entry for entry in chunk if VOID_PATTERNS.search(entry)
                       and not entry.startswith("Comments and warnings go to")]
            if not started and trouble:
                raise SpiceError(f"{name}: the deck logged {trouble[0]!r} before its first run")
            started = True
            chunk = []
            continue
        match = _RUN.match(line)
        if match:
            values = _pairs(match.group(3))
            noise = [entry for entry in chunk if VOID_PATTERNS.search(entry)]
            void = bool(noise) or values.get("valid", 0) != 1
            runs.append(Run(int(float(match.group(1))), int(float(match.group(2))), values, void, noise))
            chunk = []
            continue
        match = _RESULT.match(line)
        if match:
            results[int(float(match.group(1)))] = _pairs(match.group(2))
            continue
        match = _SEARCH.match(line)
        if match:
            failures[int(float(match.group(1)))] = match.group(2)
            continue
        match = _DECK.match(line)
        if match:
            total = int(float(match.group(1)))
            continue
        if line and not BENIGN.match(line):
            chunk.append(line)
    if total is None:
        raise SpiceError(f"{name}: the log does not end with the deck's closing line")
    if total != len(runs):
        raise SpiceError(f"{name}: {len(runs)} runs in the log, the deck counted {total}")
    return DeckResult(runs, results, failures, total)


def seal(key, name, log):
    """The digest a cache entry carries of its own key and contents."""
    return hashlib.sha256(f"{key}\n{name}\n{log}".encode()).hexdigest()


def read_entry(path, name):
    """(DeckResult, None) from a cache entry, or (None, why it cannot be used)."""
    path = Path(path)
    try:
        stored = json.loads(path.read_text())
        log, sealed = stored["log"], stored["sha256"]
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        return None, f"cannot be read ({type(error).__name__}: {error})"

    # An entry is read only under its own key. A copy of another deck's entry is sealed correctly, and
    # only its key tells that it holds another deck's log.
    key = stored.get("key")
    if key is None:
        return None, "carries no key, as an older version wrote it"
    if key != path.stem:
        return None, f"carries the key {str(key)[:16]}..., not its own"
    if not isinstance(log, str) or sealed != seal(key, stored.get("name"), log):
        return None, "does not match its own digest"
    try:
        return parse_log(log, name), None
    except SpiceError as error:
        return None, f"holds a log that cannot be used ({error})"


def set_aside(path, name, problem):
    """Move an unusable cache entry out of the way with one line, so its deck runs again."""
    aside = Path(path).with_suffix(".unusable")
    try:
        os.replace(path, aside)
    except FileNotFoundError:
        pass    # a command beside this one set it aside first
    print(f"olflopwindow: cache entry {path} of deck {name} {problem}; set aside as {aside.name}, and the deck "
          "runs again", file=sys.stderr, flush=True)


class Progress:
    """One progress line for a whole command: the cell, use and step last started, the runs done and the
    runs planned. Runs are counted from the logs of the decks still running as well as from those done,
    so the line moves while a long deck runs. At a terminal the line is rewritten in place every interval;
    in a log file a line is written when a deck finishes, and after quiet seconds without one."""

    def __init__(self, command, stream=None, interval=1.0, quiet=30.0):
        self.command = command
        self.stream = stream or sys.stderr
        self.tty = self.stream.isatty()
        self.interval, self.quiet = interval, quiet
        self.step = "starting"
        self.planned = 0.0
        self.done = 0
        self.running = {}
        self.steps = {}
        self._lock = threading.Lock()
        self._start = time.monotonic()
        self._shown = self._start
        self._stop = threading.Event()
        self._poller = threading.Thread(target=self._poll, daemon=True)
        self._poller.start()

    def plan(self, runs):
        with self._lock:
            self.planned += runs

    def at(self, step, decks=()):
        """The step that the decks named belong to, and the one shown while no deck runs."""
        with self._lock:
            self.step = step
            self.steps.update((name, step) for name in decks)

    def started(self, name, log, runs):
        with self._lock:
            self.running[name] = (Path(log), runs)

    def finished(self, name, runs):
        with self._lock:
            self.running.pop(name, None)
            self.done += runs
        self.show()

    def counts(self):
        """(runs done, runs planned): finished decks' runs and those the running decks' logs hold, and at
        least as many planned as are done and still queued in running decks."""
        with self._lock:
            running = dict(self.running)
            done, planned = self.done, self.planned
        live, queued = 0, 0
        for log, runs in running.values():
            try:
                found = sum(1 for line in log.read_text(errors="replace").splitlines() if line.startswith("RUN "))
            except OSError:
                found = 0
            live += found
            queued += max(runs, found)
        return done + live, max(planned, done + queued)

    def line(self):
        done, planned = self.counts()
        with self._lock:
            steps = list(dict.fromkeys(self.steps.get(name, self.step) for name in self.running)) or [self.step]
        # steps of one cell and use share its name: "dfrtp_4 at cabin, search and delay"
        where = {step.split(", ", 1)[0] for step in steps}
        if len(where) == 1 and all(", " in step for step in steps):
            shown = f"{where.pop()}, " + " and ".join(step.split(", ", 1)[1] for step in steps)
        else:
            shown = " and ".join(steps)
        return (f"{self.command} {shown}: {done:,} of about {round(planned):,} runs "
                f"({time.monotonic() - self._start:.0f} s)")

    def show(self):
        text = self.line()
        with self._lock:
            self._shown = time.monotonic()
            if self.tty:
                self.stream.write("\r" + text.ljust(100))
            else:
                self.stream.write(text + "\n")
            self.stream.flush()

    def _poll(self):
        while not self._stop.wait(self.interval):
            if self.tty or time.monotonic() - self._shown >= self.quiet:
                self.show()

    def close(self):
        self._stop.set()
        if self.tty:
            self.stream.write("\n")
            self.stream.flush()


class Runner:
    """One ngspice process a worker, each with one thread and its own run folder."""

    def __init__(self, build, workers=None, progress=None, tag=None):
        self.build = Path(build)
        # commands that run side by side on one build keep to run folders of their own
        self.prefix = f"{tag}-" if tag else ""
        self.cache = self.build / "cache"
        self.cache.mkdir(parents=True, exist_ok=True)
        (self.build / "runs" / "worker0").mkdir(parents=True, exist_ok=True)
        self.workers = workers or len(os.sched_getaffinity(0)) or 1
        self.version = ngspice_version()
        self.progress = progress
        self._local = threading.local()
        self._lock = threading.Lock()
        # one slot a worker, shared by every caller, so steps run from several threads never start
        # more ngspice processes than there are workers
        self._slots = queue.Queue()
        for slot in range(self.workers):
            self._slots.put(slot)
        self.ran = 0
        self.cached = 0
        self.runs = 0
        self.void = 0

    def _folder(self):
        # every worker's folder is taken before the first ngspice, so a command that finds one in use
        # stops with nothing started
        folders = [self.build / "runs" / f"{self.prefix}worker{slot}" for slot in range(self.workers)]
        for folder in folders:
            folder.mkdir(parents=True, exist_ok=True)
            hold_folder(folder)
        folder = folders[self._local.slot]
        (folder / ".spiceinit").write_text(SPICEINIT)
        return folder

    def _simulate(self, name, text):
        import logging
        from spicelib import SimRunner
        from spicelib.simulators.ngspice_simulator import NGspiceSimulator

        NGspiceSimulator.set_compatibility_mode(None)
        logging.getLogger("spicelib").setLevel(logging.CRITICAL)

        # The kernel sends the death signal when the thread that forked ngspice ends, not the process.
        # spicelib forks from its task thread, which waits in subprocess.run until ngspice ends, so the
        # signal comes only when this command dies.
        class TiedNGspice(NGspiceSimulator):
            spice_exe = tied_ngspice()

        folder = self._folder()
        deck = self.build / "decks" / f"{name}.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(text)
        # an older log of the same deck would be counted as this run's progress
        (folder / f"{name}.log").unlink(missing_ok=True)
        if self.progress:
            self.progress.started(name, folder / f"{name}.log", planned_runs(text))
        runner = SimRunner(simulator=TiedNGspice, parallel_sims=1, output_folder=str(folder),
                           cwd=str(folder), timeout=24 * 3600)
        _raw, log = runner.run_now(str(deck), run_filename=deck.name, exe_log=True)
        log = Path(log) if log else folder / f"{name}.log"
        if not log.is_file():
            said = folder / f"{name}.exe.log"
            last = said.read_text(errors="replace").strip().splitlines()[-1:] if said.is_file() else []
            raise SpiceError(f"deck {name}: ngspice left no log in {folder}"
                             + (f" ({last[0].strip()})" if last else ""))
        return log.read_text(errors="replace")

    def run(self, name, text):
        """Run one deck, or read it from the cache; returns (DeckResult, from_cache)."""
        key = deck_hash(text, self.build / "runs" / "worker0", self.version)
        path = self.cache / f"{key}.json"
        if path.is_file():
            result, problem = read_entry(path, name)
            if problem is None:
                with self._lock:
                    self.cached += 1
                if self.progress:
                    self.progress.finished(name, len(result.runs))
                return result, True
            set_aside(path, name, problem)
        slot = self._slots.get()
        self._local.slot = slot
        try:
            log = self._simulate(name, text)
        finally:
            self._slots.put(slot)
        result = parse_log(log, name)
        if not any(run.void for run in result.runs) and not result.failures:
            write_atomic(path, json.dumps({"key": key, "name": name, "log": log, "sha256": seal(key, name, log)}))
        with self._lock:
            self.ran += 1
            self.runs += len(result.runs)
            self.void += sum(run.void for run in result.runs)
        if self.progress:
            self.progress.finished(name, len(result.runs))
        return result, False

    def run_many(self, decks, weights=None):
        """Run (name, text) pairs on the workers; results come back in order.

        Decks with the larger weight start first, so the last ones to finish are short.
        """
        order = range(len(decks)) if weights is None else sorted(range(len(decks)), key=lambda k: -weights[k])
        pool = ThreadPoolExecutor(max_workers=self.workers)
        futures = {k: pool.submit(self.run, *decks[k]) for k in order}
        return _gather(pool, [futures[k] for k in range(len(decks))])


# a search deck's runs are not known before it runs; about this many a search, as in the sample at cabin
SEARCH_RUNS = 12


def planned_runs(text):
    """Runs a deck is set up for: its list length, or its searches times SEARCH_RUNS."""
    found = re.search(r"^let (nlist|nsearch) = (\d+)$", text, re.MULTILINE)
    if found is None:
        return 0
    runs = int(found.group(2))
    return runs * SEARCH_RUNS if found.group(1) == "nsearch" else runs


def together(*steps):
    """Run steps, each a function of no arguments, side by side; returns their results in order.

    Each step waits for the runner's slots, so the workers stay busy while one step has its last deck
    running.
    """
    pool = ThreadPoolExecutor(max_workers=len(steps))
    return _gather(pool, [pool.submit(step) for step in steps])


def _gather(pool, futures):
    """The futures' results in order. On a failure or an interrupt the decks not started yet are dropped
    at once, so that Ctrl-C does not wait for them."""
    try:
        results = [future.result() for future in futures]
    except BaseException:
        pool.shutdown(wait=False, cancel_futures=True)
        raise
    pool.shutdown()
    return results


def tied_ngspice():
    """The command that starts ngspice so that it gets SIGKILL when this command dies."""
    setpriv = shutil.which("setpriv")
    if not setpriv:
        raise SpiceError("setpriv (util-linux) is not on PATH; every ngspice is started through "
                         "setpriv --pdeathsig KILL so that it ends with the command")
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SpiceError("ngspice is not on PATH")
    return [setpriv, "--pdeathsig", "KILL", ngspice]


# run folders this process holds, with their lock files kept open until it ends
_held = {}
_holding = threading.Lock()


def hold_folder(folder):
    """Lock a run folder for this command, or stop when another command holds it."""
    folder = Path(folder).resolve()
    with _holding:
        if folder in _held:
            return
        try:
            handle = os.open(folder / ".lock", os.O_RDWR | os.O_CREAT, 0o644)
        except OSError as error:
            raise SpiceError(f"cannot open the lock file of run folder {folder}: {error}") from None
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except OSError as error:
            holder = os.read(handle, 32).decode(errors="replace").strip() or "unknown"
            os.close(handle)
            if isinstance(error, BlockingIOError):
                raise SpiceError(f"run folder {folder} is in use by another command (pid {holder})") from None
            raise SpiceError(f"cannot lock run folder {folder}: {error}") from None
        os.ftruncate(handle, 0)
        os.write(handle, f"{os.getpid()}\n".encode())
        _held[folder] = handle


def _children(pid):
    found = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            parent = int(stat.read_text().rsplit(")", 1)[1].split()[1])
        except (OSError, IndexError, ValueError):
            continue
        if parent == pid:
            found.append(int(stat.parent.name))
    return found


def stop_simulations():
    """Stop every process this one started, ngspice among them, and theirs."""
    pending = _children(os.getpid())
    while pending:
        pid = pending.pop()
        pending += _children(pid)
        try:
            os.kill(pid, signal.SIGTERM)
        except OSError:
            pass
