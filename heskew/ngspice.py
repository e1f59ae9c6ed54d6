import ctypes
import ctypes.util
import os
import re
import time
from dataclasses import dataclass, field

DEFAULT_LIBRARY = "/usr/local/lib/libngspice.so"

SETTINGS = (
    "set num_threads=1",
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
    "set numdgt=10",
)

# Every deck must report this on load, otherwise the hsa setting was lost.
COMPATIBILITY_NOTE = "Note: Compatibility modes selected: hs a"

# Lines that ngspice 45 prints outside the measurement results for a normal
# run, taken from sky130 inverter decks (tt and tt_mm, 1.8 V and 0.9 V, full
# library and model subset, with and without klu) and from plain RC decks. Any other line fails the deck, and so does any line
# with "warning" or "error" in it, even when it matches here.
KNOWN_LINES = tuple(
    re.compile(pattern)
    for pattern in (
        re.escape(COMPATIBILITY_NOTE),
        r"Circuit: .*",
        r"option SCALE: Scale is set to 1e-06 for instance and model parameters",
        r"Doing analysis at TEMP = [-+0-9.e]+ and TNOM = [-+0-9.e]+",
        r"Using SPARSE 1\.3 as Direct Linear Solver",
        r"Using KLU as Direct Linear Solver",
        r"Initial Transient Solution",
        r"-+",
        r"Node\s+Voltage",
        r"-+\s+-+",
        r"\S+\s+[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?",
        r"Reference value :\s+[-+0-9.e]+",
        r"No\. of Data Rows : \d+",
        # A few mismatch draws of fa_1 at 0.9 V find their operating point only by gmin stepping. A stepping that fails
        # prints a warning, which still fails the deck.
        r"Note: Starting dynamic gmin stepping",
        r"Note: Dynamic gmin stepping completed",
    )
)

FLAGGED = re.compile(r"warning|error", re.IGNORECASE)

MEASUREMENT_HEADER = "Measurements for Transient Analysis"

# Timepoints one deck may take before ngspice stops it, counted as ngspice
# counts its output rows. The largest count on a normal deck was 2014, on the
# sky130 inverter deck of tests/test_ngspice.py, and 1675 on project decks
# (nominal grids of inv_8 and nand3_2, sizing passes of nand2_1, xnor2_1 and
# fa_1, the 16-stage paths, the pin capacitance study). The limit is 25 times
# the larger.
TIMEPOINT_LIMIT = 50_000

# ngspice 45 prints this on stderr when the limit is met.
LIMIT_MET = re.compile(r"\d+\s*: condition met: stop\s+after (\d+)")

# A limit met on the last timepoint of a run leaves ngspice's pause request
# standing, and the next analysis would stop at its first timepoint. Running
# this throwaway deck takes the request.
PAUSE_SINK = """* pause sink
v1 a 0 1
r1 a 0 1k
.tran 1n 10n
.end
"""

# ngspice prints this before "failed!" when a trigger or target never crosses.
NO_CROSSING = "out of interval"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT_START = re.compile(r"^(\S+)\s*=")
RESULT_LINE = re.compile(
    rf"^(?P<name>[^\s=]+)\s*=\s*(?P<value>{NUMBER})(?P<rest>(?:\s+[a-z_]+=\s*{NUMBER})*)\s*$"
)
FAILED_LINE = re.compile(r"^\.meas(?:ure)?\s+\S+\s+(\S+)(?:\s.*)?\s+failed!$", re.IGNORECASE)
MEASURE_CARD = re.compile(r"^\.meas(?:ure)?(?:\s|$)", re.IGNORECASE)


class DeckError(RuntimeError):
    """The deck ran but its output cannot be trusted."""


class EngineExit(RuntimeError):
    """ngspice called ControlledExit; the library must not be used again."""


class LibraryError(RuntimeError):
    """libngspice cannot be found, loaded or initialised."""


@dataclass
class Outcome:
    measures: dict[str, float | None]
    load_seconds: float
    run_seconds: float
    rss_mb: float
    lines: list = field(default_factory=list)


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)


def library_path():
    chosen = os.environ.get("HESKEW_LIBNGSPICE")
    if chosen:
        return chosen
    return ctypes.util.find_library("ngspice") or DEFAULT_LIBRARY


def load_library(path):
    # OpenMP reads its thread count when libgomp loads with libngspice.
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        return ctypes.CDLL(path)
    except OSError as error:
        raise LibraryError(
            f"cannot load libngspice from {path!r} ({error}); "
            "set HESKEW_LIBNGSPICE to the shared library"
        ) from None


def loaded_library_file():
    with open("/proc/self/maps") as maps:
        for line in maps:
            parts = line.split()
            if len(parts) >= 6 and "libngspice" in os.path.basename(parts[5]):
                return parts[5]
    raise LibraryError("libngspice is not mapped into this process")


def refuse_user_init():
    # ngSpice_nospiceinit segfaults in this ngspice 45 build when called before
    # ngSpice_Init, so we refuse to start where ngspice would read a .spiceinit.
    folders = [os.getcwd(), os.path.expanduser("~"), os.environ.get("SPICE_USERINIT_DIR")]
    for folder in folders:
        if folder and os.path.exists(os.path.join(folder, ".spiceinit")):
            raise LibraryError(
                f"{os.path.join(folder, '.spiceinit')} would change our ngspice settings"
            )


def resident_mb():
    with open("/proc/self/status") as status:
        for line in status:
            if line.startswith("VmRSS:"):
                return int(line.split()[1]) / 1024.0
    raise RuntimeError("VmRSS missing from /proc/self/status")


def split_stream(raw):
    text = raw.rstrip("\r\n")
    for stream in ("stdout ", "stderr "):
        if text.startswith(stream):
            return stream.strip(), text[len(stream):]
    return "", text


def measure_names(text):
    names = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not MEASURE_CARD.match(stripped):
            continue
        tokens = stripped.split()
        if len(tokens) < 4:
            raise DeckError(f"line {number}: incomplete measurement card: {stripped}")
        name = tokens[2].lower()
        if name in names:
            raise DeckError(f"line {number}: measurement {name} appears twice")
        names.append(name)
    return names


# ngspice 45 keeps .meas results as parameters rather than vectors, so
# ngGet_Vec_Info has nothing to cross-check and the printed line is all we read.
def parse_measures(lines, names):
    expected = list(names)
    found = {}
    section = None

    for number, line in enumerate(lines):
        if line.strip() == MEASUREMENT_HEADER:
            if section is not None:
                raise DeckError("measurement results printed twice")
            section = lines[number + 1:]
    if section is None:
        if expected:
            raise DeckError(f"no measurement results printed for {', '.join(expected)}")
        return {}

    def record(name, value, line):
        if name not in expected:
            raise DeckError(f"measurement {name} is not in the deck: {line}")
        if name in found:
            raise DeckError(f"measurement {name} printed twice")
        found[name] = value

    pending = []
    for line in section:
        stripped = line.strip()
        if not stripped:
            continue

        failed = FAILED_LINE.match(stripped)
        if failed:
            name = failed.group(1).lower()
            if pending != [NO_CROSSING]:
                reason = "; ".join(pending) if pending else "no reason printed"
                raise DeckError(f"measurement {name} failed: {reason}")
            record(name, None, stripped)
            pending = []
            continue

        if pending:
            raise DeckError(f"unparsed measurement output: {'; '.join(pending)}")

        if RESULT_START.match(stripped):
            result = RESULT_LINE.match(stripped)
            if not result:
                raise DeckError(f"unparsed measurement line: {stripped}")
            record(result.group("name").lower(), float(result.group("value")), stripped)
            continue

        pending.append(stripped)

    if pending:
        raise DeckError(f"unparsed measurement output: {'; '.join(pending)}")
    missing = [name for name in expected if name not in found]
    if missing:
        raise DeckError(f"no result printed for measurement {', '.join(missing)}")
    return {name: found[name] for name in expected}


def limit_met(lines):
    for _, text in lines:
        met = LIMIT_MET.fullmatch(text.strip())
        if met:
            return int(met.group(1))
    return None


def offending_lines(lines, measurements=False):
    offending = []
    in_results = False
    for stream, text in lines:
        stripped = text.strip()
        if not stripped:
            continue
        if measurements and stripped == MEASUREMENT_HEADER:
            in_results = True
            continue
        if in_results:
            # parse_measures judges these, apart from flagged words
            if FLAGGED.search(stripped):
                offending.append(stripped)
            continue
        if FLAGGED.search(stripped) or not any(p.fullmatch(stripped) for p in KNOWN_LINES):
            offending.append(stripped)
    return offending


class NgSpice:
    started = False

    def __init__(self, path=None):
        # libngspice keeps global state, so a process holds one engine at most.
        if NgSpice.started:
            raise LibraryError("libngspice is already started in this process, use engine()")
        self.path = path or library_path()
        self.library = load_library(self.path)
        self.output = []
        self.exit_request = None

        self.send_char = SEND_CHAR(self._on_char)
        self.send_stat = SEND_STAT(self._on_stat)
        self.controlled_exit = CONTROLLED_EXIT(self._on_exit)

        library = self.library
        library.ngSpice_Init.argtypes = [
            SEND_CHAR, SEND_STAT, CONTROLLED_EXIT,
            ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p,
        ]
        library.ngSpice_Init.restype = ctypes.c_int
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_Command.restype = ctypes.c_int
        library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        library.ngSpice_Circ.restype = ctypes.c_int

        refuse_user_init()
        NgSpice.started = True
        status = library.ngSpice_Init(
            self.send_char, self.send_stat, self.controlled_exit, None, None, None, None
        )
        if status != 0 or self.exit_request:
            raise LibraryError(f"ngSpice_Init failed with status {status}")
        self.banner = [text for _, text in self.output if text.strip("* ")]
        self.output.clear()

        for setting in SETTINGS:
            self.command(setting)
        flagged = [text for _, text in self.output if text.strip()]
        self.output.clear()
        if flagged:
            raise LibraryError("ngspice settings were not accepted: " + "; ".join(flagged))

    def _on_char(self, raw, ident, user):
        self.output.append(split_stream((raw or b"").decode("utf-8", "replace")))
        return 0

    def _on_stat(self, raw, ident, user):
        return 0

    def _on_exit(self, status, immediate, quit_request, ident, user):
        self.exit_request = (status, bool(immediate), bool(quit_request))
        return 0

    @property
    def version(self):
        return " ".join(line.strip("* ").strip() for line in self.banner)

    def _check_exit(self):
        if self.exit_request is not None:
            status, immediate, quit_request = self.exit_request
            reason = "quit" if quit_request else "error"
            detail = "; ".join(text.strip() for _, text in self.output if text.strip())
            raise EngineExit(f"ngspice requested exit (status {status}, {reason}): {detail}")

    def command(self, text):
        self._check_exit()
        status = self.library.ngSpice_Command(text.encode())
        self._check_exit()
        if status != 0:
            raise DeckError(f"ngspice command {text!r} returned {status}")

    def load(self, text):
        self._check_exit()
        lines = [line.encode() for line in text.splitlines()]
        array = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
        status = self.library.ngSpice_Circ(array)
        self._check_exit()
        if status != 0:
            raise DeckError(f"ngSpice_Circ returned {status}")

    def run(self, text, timepoint_limit=TIMEPOINT_LIMIT):
        if "\0" in text:
            raise DeckError("deck text holds a NUL character")
        if isinstance(timepoint_limit, bool) or not isinstance(timepoint_limit, int) or timepoint_limit < 1:
            raise ValueError(f"timepoint limit {timepoint_limit!r} is not a whole number above zero")
        names = measure_names(text)
        self.output.clear()

        start = time.perf_counter()
        try:
            self.load(text)
        except DeckError:
            self._clean()
            raise
        load_seconds = time.perf_counter() - start
        loaded = list(self.output)

        load_offending = offending_lines(loaded)
        if COMPATIBILITY_NOTE not in [text.strip() for _, text in loaded]:
            load_offending.append(f"missing {COMPATIBILITY_NOTE!r}")
        if load_offending:
            self._clean()
            raise DeckError("ngspice flagged the deck on load: " + " | ".join(load_offending))

        # ngspice 45 keeps breakpoints with the loaded circuit, so the limit is set after each load
        self.output.clear()
        try:
            self.command(f"stop after {timepoint_limit}")
            refused = [text.strip() for _, text in self.output if text.strip()]
            if refused:
                raise DeckError("ngspice refused the timepoint limit: " + " | ".join(refused))
        except DeckError:
            self._clean()
            raise

        self.output.clear()
        start = time.perf_counter()
        try:
            self.command("run")
        except DeckError:
            stopped = limit_met(self.output)
            self._clean()
            if stopped:
                self._release_pause()
            raise
        run_seconds = time.perf_counter() - start
        ran = list(self.output)

        self.output.clear()
        self._clean()
        cleaned = list(self.output)
        rss_mb = resident_mb()

        # A stopped run still prints measurements, taken on the partial waveforms
        stopped = limit_met(ran)
        if stopped:
            self._release_pause()
            raise DeckError(f"ngspice stopped the deck after {stopped} timepoints, the limit for one deck")

        run_offending = offending_lines(ran, measurements=True) + offending_lines(cleaned)
        if run_offending:
            raise DeckError("ngspice flagged the deck: " + " | ".join(run_offending))
        measures = parse_measures([text for _, text in ran], names)

        return Outcome(
            measures=measures,
            load_seconds=load_seconds,
            run_seconds=run_seconds,
            rss_mb=rss_mb,
            lines=loaded + ran + cleaned,
        )

    def _clean(self):
        self.command("delete all")
        self.command("remcirc")
        self.command("destroy all")

    def _release_pause(self):
        self.output.clear()
        self.load(PAUSE_SINK)
        self.command("run")
        self._clean()
        self.output.clear()


_engine = None


def engine():
    global _engine
    if _engine is None:
        _engine = NgSpice()
    return _engine


def run_deck(text):
    return engine().run(text)


def describe_engine():
    current = engine()
    library_file = os.path.realpath(loaded_library_file())
    status = os.stat(library_file)
    return f"{current.version} | {library_file} {status.st_size} {status.st_mtime_ns}"
