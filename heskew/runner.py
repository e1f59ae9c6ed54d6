import contextlib
import fcntl
import hashlib
import json
import multiprocessing
import os
import re
import signal
import traceback
from collections import deque
from dataclasses import dataclass, field
from multiprocessing.connection import wait

from heskew import ngspice

# A deck that kills its worker gets one more try in a fresh worker.
MAX_ATTEMPTS = 2

# Exit status of a worker whose libngspice asked to exit.
ENGINE_EXIT_STATUS = 70


@dataclass
class Deck:
    name: str
    text: str
    transistors: int


@dataclass
class Result:
    name: str
    ok: bool
    measures: dict[str, float | None] = field(default_factory=dict)
    error: str = ""
    load_seconds: float = 0.0
    run_seconds: float = 0.0
    rss_mb: float = 0.0
    worker: int = -1
    cached: bool = False
    attempts: int = 0


class CapError(ValueError):
    """A deck holds more transistors than one deck may."""


class MemoryShortage(RuntimeError):
    """Free memory does not hold even one deck."""


# Pool sizing

def deck_memory_mb(transistors, memory_per_transistor_mb=0.9, base_memory_mb=60):
    return base_memory_mb + transistors * memory_per_transistor_mb


def pool_size(available_mb, largest_transistors, workers=None, memory_per_transistor_mb=0.9,
              base_memory_mb=60, cores=None):
    needed = deck_memory_mb(largest_transistors, memory_per_transistor_mb, base_memory_mb)
    fitting = int(available_mb // needed)
    if fitting < 1:
        raise MemoryShortage(
            f"one deck of {largest_transistors} transistors needs {needed:.0f} MB "
            f"and only {available_mb:.0f} MB is available"
        )
    limit = workers if workers else (cores if cores else usable_cores())
    return max(1, min(limit, fitting))


def usable_cores():
    """Cores that this process may run on, which under taskset are fewer than the machine's."""
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0)) or 1
    return os.cpu_count() or 1


def available_mb(meminfo="/proc/meminfo"):
    with open(meminfo) as lines:
        for line in lines:
            if line.startswith("MemAvailable:"):
                return int(line.split()[1]) / 1024.0
    raise RuntimeError(f"MemAvailable missing from {meminfo}")


# Cache

REFERENCE = re.compile(r"""\s*(?P<keyword>\.\w+)\s+(?:"(?P<double>[^"]*)"|'(?P<single>[^']*)'|(?P<bare>\S+))(?P<rest>.*)""")
INLINE_COMMENT = re.compile(r"\s(?:[$;]|//).*")

_references = {}


def reference(line):
    """Path and library section named by an .include or .lib line, with no section for .include. None for any other line,
    and for a .lib line that opens a section."""
    words = line.split()
    if not words or not words[0].lower().startswith((".inc", ".lib")):
        return None
    found = REFERENCE.match(INLINE_COMMENT.sub("", line))
    if not found:
        raise ValueError(f"{words[0]} without a path")
    path = next(found[group] for group in ("double", "single", "bare") if found[group] is not None)
    if not path:
        raise ValueError(f"{words[0]} with an empty path")
    if found["keyword"].lower().startswith(".inc"):
        return path, None
    section = found["rest"].split()
    return (path, section[0]) if section else None


def section_lines(lines, section):
    inside, kept = False, []
    for number, line in enumerate(lines, start=1):
        words = INLINE_COMMENT.sub("", line).split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
            inside = True
        elif keyword == ".endl":
            inside = False
        elif inside:
            kept.append((number, line))
    return kept


def nested_references(path, section):
    """Files named in a file, or in one library section of it, with relative names taken from the file's folder.
    Each version of a file is read once."""
    status = os.stat(path)
    version = (path, section, status.st_size, status.st_mtime_ns)
    if version in _references:
        return _references[version]
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()
    # A section missing from the file leaves nothing to follow. ngspice stops on it at load, so nothing is cached.
    numbered = list(enumerate(lines, start=1)) if section is None else section_lines(lines, section)
    folder = os.path.dirname(path)
    found = []
    for number, line in numbered:
        try:
            named = reference(line)
        except ValueError as error:
            raise ValueError(f"{path} line {number}: {error}") from None
        if named:
            found.append((number, os.path.normpath(os.path.join(folder, named[0])), named[1]))
    _references[version] = found
    return found


def included_files(text):
    """Every file that the deck reaches through .include and .lib lines, nested ones too, each once."""
    paths, walked, reached = [], set(), set()

    # ngspice 45 looks for a relative nested name in its current folder before the including file's folder. Workers run
    # in their own run folders, which hold no model files, so the key takes the including file's folder.
    def follow(path, section):
        real = os.path.realpath(path)
        if (real, section) in walked:
            return
        walked.add((real, section))
        if real not in reached:
            reached.add(real)
            paths.append(path)
        for number, inner, inner_section in nested_references(path, section):
            if not os.path.isfile(inner):
                raise ValueError(f"{path} line {number}: included file {inner} does not exist")
            follow(inner, inner_section)

    for number, line in enumerate(text.splitlines(), start=1):
        try:
            named = reference(line)
        except ValueError as error:
            raise ValueError(f"line {number}: {error}") from None
        if named is None:
            words = line.split()
            if words and words[0].lower().startswith(".lib"):
                raise ValueError(f"line {number}: {words[0]} names no library section")
            continue
        path, section = named
        if not os.path.isabs(path):
            raise ValueError(f"line {number}: included path {path} is not absolute")
        if not os.path.isfile(path):
            raise ValueError(f"line {number}: included file {path} does not exist")
        follow(path, section)
    return paths


def deck_hash(text):
    return hashlib.sha256(text.encode()).hexdigest()


def cache_key(text, version):
    digest = hashlib.sha256()
    digest.update(b"deck\0" + text.encode() + b"\0")
    digest.update(b"engine\0" + version.encode() + b"\0")
    for path in included_files(text):
        status = os.stat(path)
        digest.update(f"include\0{path}\0{status.st_size}\0{status.st_mtime_ns}\0".encode())
    return digest.hexdigest()


def cache_path(cache_root, key):
    return os.path.join(cache_root, key[:2], key + ".json")


def read_cache(cache_root, key, text, names):
    try:
        with open(cache_path(cache_root, key)) as handle:
            entry = json.load(handle)
    except (OSError, ValueError):
        return None

    if not isinstance(entry, dict):
        return None
    if entry.get("key") != key or entry.get("deck_hash") != deck_hash(text):
        return None
    measures = entry.get("measures")
    if not isinstance(measures, dict) or sorted(measures) != sorted(names):
        return None
    for value in measures.values():
        if value is not None and (isinstance(value, bool) or not isinstance(value, float)):
            return None
    return {name: measures[name] for name in names}


def write_cache(cache_root, key, deck, measures):
    path = cache_path(cache_root, key)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    entry = {
        "name": deck.name,
        "key": key,
        "deck_hash": deck_hash(deck.text),
        "measures": measures,
    }
    temporary = f"{path}.{os.getpid()}.tmp"
    with open(temporary, "w") as handle:
        json.dump(entry, handle, indent=1, allow_nan=False)
    os.replace(temporary, path)


# Engine version, read once per library by a throwaway process so that the
# parent never loads libngspice itself.

_versions = {}


def _describe(connection):
    try:
        connection.send(("ok", ngspice.describe_engine()))
    except Exception as error:
        connection.send(("failed", f"{type(error).__name__}: {error}"))
    connection.close()


def engine_version(context):
    library = ngspice.library_path()
    if library in _versions:
        return _versions[library]

    receiver, sender = context.Pipe(duplex=False)
    process = context.Process(target=_describe, args=(sender,), daemon=True)
    process.start()
    sender.close()
    try:
        status, text = receiver.recv()
    except EOFError:
        status, text = "failed", f"probe process ended with {describe_exit(process)}"
    process.join()
    receiver.close()
    if status != "ok":
        raise ngspice.LibraryError(f"cannot read the ngspice version: {text}")
    _versions[library] = text
    return text


# Worker process

def _worker_main(connection, folder, simulate):
    os.environ["OMP_NUM_THREADS"] = "1"
    os.makedirs(folder, exist_ok=True)
    os.chdir(folder)

    while True:
        try:
            task = connection.recv()
        except EOFError:
            break
        if task is None:
            break
        index, text = task
        try:
            outcome = simulate(text)
        except ngspice.DeckError as error:
            connection.send(("failed", index, str(error)))
            continue
        except ngspice.EngineExit as error:
            # The library state is gone, so this worker must not run another deck.
            connection.send(("crashed", index, str(error)))
            connection.close()
            os._exit(ENGINE_EXIT_STATUS)
        except Exception as error:
            detail = traceback.format_exception_only(type(error), error)[-1].strip()
            connection.send(("failed", index, detail))
            continue
        connection.send((
            "done", index, outcome.measures,
            outcome.load_seconds, outcome.run_seconds, outcome.rss_mb,
        ))
    connection.close()


def describe_exit(process):
    code = process.exitcode
    if code is None:
        return "no exit status"
    if code < 0:
        try:
            return f"signal {signal.Signals(-code).name}"
        except ValueError:
            return f"signal {-code}"
    return f"exit status {code}"


class _Worker:
    def __init__(self, context, serial, slot, folder, simulate):
        self.serial = serial
        self.slot = slot
        self.done = 0
        self.task = None
        self.connection, child = context.Pipe()
        self.process = context.Process(
            target=_worker_main, args=(child, folder, simulate), daemon=True
        )
        self.process.start()
        child.close()

    def send(self, index, text):
        self.task = index
        self.connection.send((index, text))

    def stop(self):
        try:
            self.connection.send(None)
        except OSError:
            pass
        self.process.join()
        self.connection.close()

    def kill(self):
        if self.process.is_alive():
            self.process.kill()
        self.process.join()
        self.connection.close()


# Runner

def run_decks(decks, workers=None, run_root="build/run", cache_root="build/cache",
              transistor_cap=400, recycle_after=40, memory_per_transistor_mb=0.9,
              base_memory_mb=60, simulate=None) -> list[Result]:
    decks = list(decks)
    if recycle_after < 1:
        raise ValueError("recycle_after must be at least 1")
    uncounted = [
        deck.name for deck in decks
        if not isinstance(deck.transistors, int) or isinstance(deck.transistors, bool)
        or deck.transistors < 0
    ]
    if uncounted:
        raise ValueError(f"transistor count is not a whole number in {', '.join(uncounted)}")
    over = [f"{deck.name} ({deck.transistors})" for deck in decks if deck.transistors > transistor_cap]
    if over:
        raise CapError(
            f"decks over the cap of {transistor_cap} transistors, split them: {', '.join(over)}"
        )

    context = multiprocessing.get_context("spawn")
    simulate = simulate or ngspice.run_deck
    version = engine_version(context)

    results = [None] * len(decks)
    keys = [None] * len(decks)
    names = [None] * len(decks)
    pending = deque()

    # Cache lookups
    for index, deck in enumerate(decks):
        try:
            names[index] = ngspice.measure_names(deck.text)
            keys[index] = cache_key(deck.text, version)
        except (ValueError, ngspice.DeckError) as error:
            results[index] = Result(name=deck.name, ok=False, error=str(error))
            continue
        measures = read_cache(cache_root, keys[index], deck.text, names[index])
        if measures is not None:
            results[index] = Result(name=deck.name, ok=True, measures=measures, cached=True)
        else:
            pending.append(index)

    if not pending:
        return results

    largest = max(decks[index].transistors for index in pending)
    size = min(
        len(pending),
        pool_size(available_mb(), largest, workers, memory_per_transistor_mb, base_memory_mb),
    )

    with run_folders(run_root):
        _Pool(context, decks, results, keys, pending, size, run_root, cache_root,
              recycle_after, simulate).run()
    return results


class RunFolderBusy(RuntimeError):
    """Another process runs decks in the same run folders."""


def lock_path(run_root):
    """A lock file beside the run root, so that the root holds only the workers' folders."""
    root = os.path.abspath(run_root)
    return os.path.join(os.path.dirname(root), os.path.basename(root) + ".lock")


@contextlib.contextmanager
def run_folders(run_root):
    """The run root for this process alone while its pool runs. Two pools on one root would put two workers in each
    numbered folder, so a second one is refused rather than made to wait."""
    os.makedirs(run_root, exist_ok=True)
    with open(lock_path(run_root), "w") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise RunFolderBusy(f"another process runs decks in {os.path.abspath(run_root)}") from None
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


class _Pool:
    def __init__(self, context, decks, results, keys, pending, size, run_root, cache_root,
                 recycle_after, simulate):
        self.context = context
        self.decks = decks
        self.results = results
        self.keys = keys
        self.pending = pending
        self.size = size
        self.run_root = os.path.abspath(run_root)
        self.cache_root = cache_root
        self.recycle_after = recycle_after
        self.simulate = simulate
        self.attempts = {}
        self.serial = 0
        self.workers = {}

    def start(self, slot):
        folder = os.path.join(self.run_root, str(slot))
        os.makedirs(folder, exist_ok=True)
        worker = _Worker(self.context, self.serial, slot, folder, self.simulate)
        self.serial += 1
        self.workers[slot] = worker
        return worker

    def dispatch(self, worker, index):
        self.attempts[index] = self.attempts.get(index, 0) + 1
        try:
            worker.send(index, self.decks[index].text)
        except OSError:
            self.crashed(worker, describe_exit(worker.process))

    def feed(self, worker):
        worker.task = None
        if self.pending and worker.done < self.recycle_after:
            self.dispatch(worker, self.pending.popleft())
            return
        worker.stop()
        del self.workers[worker.slot]
        if self.pending:
            self.dispatch(self.start(worker.slot), self.pending.popleft())

    def crashed(self, worker, reason):
        index = worker.task
        worker.kill()
        del self.workers[worker.slot]
        deck = self.decks[index]
        if self.attempts[index] < MAX_ATTEMPTS:
            self.dispatch(self.start(worker.slot), index)
        else:
            self.results[index] = Result(
                name=deck.name, ok=False, worker=worker.serial, attempts=self.attempts[index],
                error=f"deck crashed its worker {self.attempts[index]} times, last: {reason}",
            )
        if worker.slot not in self.workers and self.pending:
            self.dispatch(self.start(worker.slot), self.pending.popleft())

    def receive(self, worker, message):
        kind, index = message[0], message[1]
        deck = self.decks[index]
        if kind == "crashed":
            worker.process.join()
            self.crashed(worker, message[2])
            return
        worker.done += 1
        if kind == "done":
            measures, load_seconds, run_seconds, rss_mb = message[2:]
            write_cache(self.cache_root, self.keys[index], deck, measures)
            self.results[index] = Result(
                name=deck.name, ok=True, measures=measures, load_seconds=load_seconds,
                run_seconds=run_seconds, rss_mb=rss_mb, worker=worker.serial,
                attempts=self.attempts[index],
            )
        else:
            self.results[index] = Result(
                name=deck.name, ok=False, error=message[2], worker=worker.serial,
                attempts=self.attempts[index],
            )
        self.feed(worker)

    def run(self):
        try:
            for slot in range(self.size):
                if self.pending:
                    self.dispatch(self.start(slot), self.pending.popleft())
            while self.workers:
                watched = {}
                for worker in self.workers.values():
                    watched[worker.connection] = worker
                    watched[worker.process.sentinel] = worker
                for ready in wait(list(watched)):
                    worker = watched[ready]
                    if self.workers.get(worker.slot) is not worker:
                        continue
                    self.service(worker)
        finally:
            for worker in list(self.workers.values()):
                worker.kill()
            self.workers.clear()

    def service(self, worker):
        message = None
        broken = False
        try:
            if worker.connection.poll():
                message = worker.connection.recv()
        except Exception:
            # The pipe closed, or the worker died halfway through a message.
            broken = True
        if message is not None:
            self.receive(worker, message)
            return
        if not broken and worker.process.is_alive():
            return
        worker.kill()
        if worker.task is not None:
            self.crashed(worker, describe_exit(worker.process))
        else:
            del self.workers[worker.slot]
