import argparse
import json
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import arcs

DESIGN = Path(__file__).resolve().parent.parent / "tests" / "cases" / "mapping" / "adder.v"
TOP = "adder"
LIBRARY_PATTERN = "heskew__*.lib"
CORNER_FILE = re.compile(r"heskew__(?P<corner>\w+)\.lib")
BUFFER_EXAMPLE = "sky130_fd_sc_hd__buf_1"

MAP_SCRIPT = "map.ys"
PROOF_SCRIPT = "prove.ys"
ABC_SCRIPT = "map.abc"
NETLIST = "mapped.v"
NETLIST_JSON = "mapped.json"

# ABC's own script for abc -liberty, less scorr and dretime. Both work on latches only, and on a
# design without flops scorr warns that the network is combinational, which fails the log check.
ABC_COMMANDS = "strash; &get -n; &fraig -x; &put; dc2; strash; &get -n; &dch -f; &nf; &put\n"

SCRIPT_WORD = re.compile(r"[\w./+-]+")
WARNING_OR_ERROR = re.compile(r"\bwarning|\berror", re.IGNORECASE)
END_OF_SCRIPT = re.compile(r"End of script\. Logfile hash: .*")
IMPORTED = re.compile(r"Imported (\d+) cell types from liberty file\.")
PROOF_PASSED = "SAT proof finished - no model found: SUCCESS!"
PROOF_FAILED = "SAT proof finished - model found: FAIL!"


class MappingError(RuntimeError):
    pass


@dataclass(frozen=True)
class LibraryCell:
    name: str
    inputs: tuple
    functions: dict  # Liberty function by output pin


@dataclass(frozen=True)
class Mapping:
    corner: str
    liberty: Path
    folder: Path
    cells: dict  # instance count by cell name, sorted by name


# Reading the library

def _text(value):
    return str(getattr(value, "value", value))


def _cell(group, path):
    if len(group.args) != 1:
        raise MappingError(f"{path}: a cell group has no single name")
    name = _text(group.args[0])
    inputs, functions = [], {}
    for pin in group.get_groups("pin"):
        if len(pin.args) != 1:
            raise MappingError(f"{path}: cell {name} has a pin without a single name")
        pin_name = _text(pin.args[0])
        direction = [_text(value) for value in pin.get_attributes("direction")]
        function = [_text(value) for value in pin.get_attributes("function")]
        if direction == ["input"]:
            inputs.append(pin_name)
        elif direction == ["output"] and len(function) == 1:
            functions[pin_name] = function[0]
        else:
            raise MappingError(f"{path}: pin {name}/{pin_name} is neither an input nor an output with one function")
    if not functions:
        raise MappingError(f"{path}: cell {name} has no output")
    return LibraryCell(name, tuple(inputs), functions)


def library_cells(path):
    """LibraryCell by name for every cell of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"{path} is missing")
    try:
        group = parse_liberty(path.read_text())
    except Exception as error:
        raise MappingError(f"{path} is not readable Liberty: {error}") from None
    if group.group_name != "library":
        raise MappingError(f"{path} does not hold a library group")
    cells = {}
    for cell in (_cell(group, path) for group in group.get_groups("cell")):
        if cell.name in cells:
            raise MappingError(f"{path} holds cell {cell.name} twice")
        cells[cell.name] = cell
    if not cells:
        raise MappingError(f"{path} holds no cells")
    return cells


def is_buffer(cell):
    if len(cell.functions) != 1:
        return False
    (text,) = cell.functions.values()
    try:
        function = arcs.Function(text)
    except arcs.FunctionError as error:
        raise MappingError(f"cell {cell.name}: {error}") from None
    if len(function.pins) != 1 or function.pins[0] not in cell.inputs:
        return False
    pin = function.pins[0]
    return function({pin: 0}) == 0 and function({pin: 1}) == 1


def check_buffer(cells, path):
    """Names the missing buffer before ABC stops on it with a bare "ABC failed"."""
    if not any(is_buffer(cell) for cell in cells.values()):
        raise MappingError(f"{path} has no buffer cell such as {BUFFER_EXAMPLE} (an output equal to one input, "
                           f"X = A), without which ABC cannot map")


def corner_name(path):
    match = CORNER_FILE.fullmatch(Path(path).name)
    return match["corner"] if match else Path(path).stem


# Yosys scripts

def script_word(path):
    text = str(path)
    if not SCRIPT_WORD.fullmatch(text):
        raise MappingError(f"{text!r} cannot be passed to Yosys as one word")
    return text


def _read_design(design):
    return f"read_verilog{' -sv' if Path(design).suffix == '.sv' else ''} {script_word(design)}"


def map_script(liberty, design, top, abc_script, held_back=()):
    liberty = script_word(liberty)
    dont_use = "".join(f" -dont_use {script_word(name)}" for name in held_back)
    return "\n".join([
        # Turn off the merged SCL cache that Yosys keeps in the temporary folder, so that ABC reads
        # this Liberty file itself and never a conversion left there by an earlier run
        "libcache -scl -disable",

        # Library and RTL
        f"read_liberty -lib {liberty}",
        _read_design(design),
        f"hierarchy -check -top {top}",
        "proc",

        # Flatten before synth so that no $scopeinfo cells are left beside the library cells, and
        # leave out synth's own ABC run, whose script warns as the note on ABC_COMMANDS says
        "flatten -noscopeinfo",
        f"synth -top {top} -noabc",

        # Mapping
        f"abc -liberty {liberty}{dont_use} -script {script_word(abc_script)}",
        "opt_clean",

        # Netlist for the checks
        f"write_verilog -noattr {NETLIST}",
        f"write_json {NETLIST_JSON}",
        "",
    ])


def proof_script(liberty, design, top, netlist):
    return "\n".join([
        # Gold is the RTL
        _read_design(design),
        f"prep -flatten -top {top}",
        f"rename {top} gold",
        "design -stash gold",

        # Gate reads the cells with their functions, which read_liberty -lib would leave as black boxes
        f"read_liberty {script_word(liberty)}",
        f"read_verilog {script_word(netlist)}",
        f"prep -flatten -top {top}",
        f"rename {top} gate",
        "design -stash gate",

        # Miter of the two
        "design -copy-from gold -as gold gold",
        "design -copy-from gate -as gate gate",
        "miter -equiv -flatten -make_assert gold gate miter",
        "hierarchy -top miter",
        "sat -verify -prove-asserts -show-ports miter",
        "",
    ])


# Running

def run_yosys(script, executable="yosys"):
    """Runs one script in its folder and returns the log path, the exit status and the log text."""
    program = shutil.which(executable)
    if program is None:
        raise MappingError(f"Yosys executable {executable!r} is not on PATH")
    script = Path(script)
    log = script.with_suffix(".log")
    with open(log, "w") as stream:
        status = subprocess.run([program, "-s", str(script)], cwd=script.parent, stdin=subprocess.DEVNULL,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    return log, status, log.read_text()


def _checked(script, log, status, text):
    if status != 0:
        errors = [line.strip() for line in text.splitlines() if line.startswith("ERROR")]
        detail = errors[0] if errors else " | ".join(text.strip().splitlines()[-3:])
        raise MappingError(f"Yosys exited with status {status} on {script}, see {log}: {detail}")
    try:
        read_log(text)
    except MappingError as error:
        raise MappingError(f"{log}: {error}") from None


def read_log(text):
    """Fails on any warning or error line, and on a log that stops before the end of its script."""
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        if WARNING_OR_ERROR.search(line):
            raise MappingError(f"line {number}: {line.strip()}")
    if not any(END_OF_SCRIPT.fullmatch(line.strip()) for line in lines):
        raise MappingError("the log stops before the end of the script")


def cell_counts(netlist_json, names, top=TOP):
    """Instance count by cell name in the top module, which may hold library cells only."""
    try:
        modules = json.loads(netlist_json)["modules"]
        cells = modules[top].get("cells", {}) if top in modules else None
        kinds = [cell["type"] for cell in (cells or {}).values()]
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise MappingError(f"the mapped netlist is garbled: {error!r}") from None
    if cells is None:
        raise MappingError(f"the mapped netlist has no module {top}")
    others = sorted(name for name in modules if name != top and name not in names)
    if others:
        raise MappingError(f"the mapped netlist holds modules besides {top}: {', '.join(others)}")
    counts = Counter(kinds)
    foreign = sorted(kind for kind in counts if kind not in names)
    if foreign:
        listed = ", ".join(f"{kind} ({counts[kind]})" for kind in foreign)
        raise MappingError(f"the mapped netlist uses cells outside the library: {listed}")
    if not counts:
        raise MappingError("the mapped netlist holds no cells")
    return dict(sorted(counts.items()))


def prove(liberty, design, netlist, folder, top=TOP, executable="yosys"):
    """Proves the gate netlist equal to the RTL with a SAT miter, and returns the log path."""
    script = Path(folder).resolve() / PROOF_SCRIPT
    script.write_text(proof_script(Path(liberty).resolve(), Path(design).resolve(), top, Path(netlist).resolve()))
    log, status, text = run_yosys(script, executable)
    if PROOF_FAILED in text:
        raise MappingError(f"the mapped netlist {netlist} is not equivalent to {design}, see {log}")
    _checked(script, log, status, text)
    if PROOF_PASSED not in text:
        raise MappingError(f"{log}: the log shows no passed equivalence proof")
    return log


def map_design(liberty, folder, design=DESIGN, top=TOP, executable="yosys"):
    liberty, design = Path(liberty).resolve(), Path(design).resolve()
    cells = library_cells(liberty)
    check_buffer(cells, liberty)

    # Stale outputs of an earlier run
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in (NETLIST, NETLIST_JSON, "map.log", "prove.log"):
        (folder / name).unlink(missing_ok=True)

    # ABC warns on every cell with two outputs, and the log check would fail on that, so such a
    # cell, fa_1 among ours, is kept from ABC
    held_back = sorted(name for name, cell in cells.items() if len(cell.functions) > 1)
    (folder / ABC_SCRIPT).write_text(ABC_COMMANDS)
    script = folder / MAP_SCRIPT
    script.write_text(map_script(liberty, design, top, folder / ABC_SCRIPT, held_back))
    log, status, text = run_yosys(script, executable)
    _checked(script, log, status, text)

    # What Yosys read and wrote
    imported = IMPORTED.findall(text)
    if imported != [str(len(cells))]:
        raise MappingError(f"{log}: Yosys reports {' and '.join(imported) or 'no'} cell types read from {liberty}, "
                           f"which holds {len(cells)}")
    for name in (NETLIST, NETLIST_JSON):
        if not (folder / name).is_file():
            raise MappingError(f"Yosys wrote no {folder / name}, see {log}")
    counts = cell_counts((folder / NETLIST_JSON).read_text(), cells, top)

    prove(liberty, design, folder / NETLIST, folder, top, executable)
    return Mapping(corner_name(liberty), liberty, folder, counts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m heskew.mapping",
                                     description="Map a small adder onto each Liberty file with Yosys and ABC, "
                                                 "then prove the netlist equal to the RTL.")
    parser.add_argument("liberty", nargs="*", help=f"Liberty files (default: BUILD/lib/{LIBRARY_PATTERN})")
    parser.add_argument("--build", default="build", help="run folders go to BUILD/mapping/CORNER")
    arguments = parser.parse_args(argv)

    # Libraries named or found
    build = Path(arguments.build)
    libraries = [Path(path) for path in arguments.liberty] or sorted((build / "lib").glob(LIBRARY_PATTERN))
    if not libraries:
        print(f"heskew mapping: no Liberty file matches {build / 'lib' / LIBRARY_PATTERN}", file=sys.stderr)
        return 1

    # One line per library
    failed = 0
    for path in libraries:
        corner = corner_name(path)
        try:
            result = map_design(path, build / "mapping" / corner)
        except MappingError as error:
            failed += 1
            print(f"{corner}  FAIL  {error}", flush=True)
            continue
        counts = " ".join(f"{arcs.short_name(name)}={count}" for name, count in result.cells.items())
        print(f"{corner}  {counts}  PASS", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
