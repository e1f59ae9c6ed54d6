import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path as FilePath

from . import arcs as arcs_module
from . import liberty, paths

TEMPLATE = FilePath(__file__).resolve().parent.parent / "sta" / "path.tcl"
EDGES = ("rise", "fall")
EDGE_MARKS = {"^": "rise", "v": "fall"}
EDGE_WORDS = {"rise": "rising", "fall": "falling"}
DIGITS = 6
CLOCK = "virtual"

# The clock only anchors the input and output delays. Its period is far longer than any path
# we time, so every report shows a met check and nothing else.
CLOCK_PERIOD_NS = 1000.0

MARKER = re.compile(r"heskew report (rise|fall)")
ROW = re.compile(r"\s*(?P<numbers>(?:-?\d+\.\d+\s+)+)(?:(?P<edge>[\^v])\s+)?(?P<text>\S.*?)\s*")
PIN_TEXT = re.compile(r"(?P<pin>\S+) \((?P<cell>\w+)\)")
NET_ROW = re.compile(r"\s+(?P<net>\S+) \(net\)\s*")
HEADER_ROW = re.compile(r"(Startpoint|Endpoint|Path Group|Path Type): .*|\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*|-+|\s*")
PLAIN_TEXTS = {
    f"clock {CLOCK} (rise edge)", "clock network delay (ideal)", "clock reconvergence pessimism",
    "input external delay", "output external delay", "data required time", "data arrival time",
    "slack (MET)", "slack (VIOLATED)",
}


class StaError(RuntimeError):
    pass


@dataclass(frozen=True)
class NetTiming:
    net: str
    edge: str
    arrival: float  # ns
    slew: float  # ns, 20 to 80%
    load: float  # pF on the net, pins included, as OpenSTA sums it


@dataclass(frozen=True)
class EdgeReport:
    input_edge: str
    output_edge: str
    arrival: float  # ns, data arrival time at out
    nets: tuple  # NetTiming of in, n1, ... out

    @property
    def delays(self):
        """Stage delays in ns, from each stage's input net to its output net."""
        return tuple(after.arrival - before.arrival for before, after in zip(self.nets, self.nets[1:]))


@dataclass(frozen=True)
class StaFiles:
    netlist: FilePath
    constraints: FilePath
    script: FilePath


@dataclass(frozen=True)
class StaRun:
    path: str
    liberty: FilePath
    log: FilePath
    reports: dict  # EdgeReport by input edge, 'rise' and 'fall'


# Writers

def instance(index):
    return f"stage{index}"


def netlist(path):
    count = len(path.stages)
    nets = [paths.net(index, count) for index in range(1, count)]
    lines = [f"module {path.name} (in, out);", "  input in;", "  output out;"]
    if nets:
        lines.append(f"  wire {', '.join(nets)};")
    lines.append("")
    for index, stage in enumerate(path.stages):
        inputs, outputs = arcs_module.CELLS[stage.cell]
        side = dict(stage.side)
        connections = []
        for pin in inputs:
            if pin == stage.related_pin:
                connections.append(f".{pin}({paths.net(index, count)})")
            else:
                connections.append(f".{pin}(1'b{side[pin]})")
        for pin in outputs:
            connections.append(f".{pin}({paths.net(index + 1, count) if pin == stage.pin else ''})")
        lines.append(f"  {stage.cell} {instance(index)} ({', '.join(connections)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def constraints(path):
    count = len(path.stages)
    lines = [
        # OpenSTA warns when the library's units differ from these, and a warning fails the run
        "set_units -time ns -capacitance pF",
        f"create_clock -name {CLOCK} -period {liberty.number(CLOCK_PERIOD_NS)}",
        f"set_input_delay 0.0 -clock {CLOCK} [get_ports in]",
        f"set_output_delay 0.0 -clock {CLOCK} [get_ports out]",
        f"set_input_transition {liberty.number(path.input_slew * 1e9)} [get_ports in]",
    ]
    for index, stage in enumerate(path.stages, 1):
        target = "get_ports out" if index == count else f"get_nets {paths.net(index, count)}"
        lines.append(f"set_load {liberty.number(stage.extra * 1e12)} [{target}]")
    return "\n".join(lines) + "\n"


def tcl_word(text):
    text = str(text)
    if not text or any(character in text for character in "{}\\\n"):
        raise StaError(f"{text!r} cannot be passed to OpenSTA as one Tcl word")
    return "{" + text + "}"


def script(path, liberty_path, netlist_path, constraints_path, template=TEMPLATE):
    template = FilePath(template)
    if not template.is_file():
        raise StaError(f"OpenSTA script template {template} is missing")
    return template.read_text().format(name=path.name, liberty=tcl_word(liberty_path), netlist=tcl_word(netlist_path),
                                       constraints=tcl_word(constraints_path), digits=DIGITS)


def write_inputs(path, liberty_path, folder):
    folder = FilePath(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = StaFiles(folder / f"{path.name}.v", folder / f"{path.name}.sdc", folder / f"{path.name}.tcl")
    files.netlist.write_text(netlist(path))
    files.constraints.write_text(constraints(path))
    files.script.write_text(script(path, FilePath(liberty_path).resolve(), files.netlist, files.constraints))
    return files


# Running

def run_script(script_path, executable="sta"):
    """OpenSTA on one Tcl script in its own folder, with the log beside it. Returns the log's path and text."""
    program = shutil.which(executable)
    if program is None:
        raise StaError(f"OpenSTA executable {executable!r} is not on PATH")
    script_path = FilePath(script_path)
    log = script_path.with_suffix(".log")
    with open(log, "w") as stream:
        status = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(script_path)], cwd=script_path.parent,
                                stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0:
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise StaError(f"OpenSTA exited with status {status} on {script_path}, see {log}: {tail}")
    return log, text


def run(path, liberty_path, folder, executable="sta"):
    if shutil.which(executable) is None:
        raise StaError(f"OpenSTA executable {executable!r} is not on PATH")
    files = write_inputs(path, liberty_path, folder)
    log, text = run_script(files.script, executable)
    try:
        reports = parse_log(text, path)
    except StaError as error:
        raise StaError(f"{log}: {error}") from None
    return StaRun(path.name, FilePath(liberty_path).resolve(), log, reports)


# Reading the log

def parse_log(text, path):
    """EdgeReport by input edge from the log of one run of the path script."""
    for number, line in enumerate(text.splitlines(), 1):
        if "Warning" in line or "Error" in line:
            raise StaError(f"line {number}: {line.strip()}")
    sections = _sections(text)
    return {edge: _report(sections[edge], path, edge) for edge in EDGES}


def split_sections(text, marker, error=StaError):
    """Numbered lines of a log by the groups of the marker line that opens each section, refusing a repeated marker and
    text before the first."""
    sections, key = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        found = marker.fullmatch(line.strip())
        if found:
            key = found.groups()
            if key in sections:
                raise error(f"line {number}: a second report of {' '.join(key)}")
            sections[key] = []
        elif key is None:
            if line.strip():
                raise error(f"line {number}: {line.strip()!r} comes before any report")
        else:
            sections[key].append((number, line))
    return sections


def _sections(text):
    sections = {key[0]: lines for key, lines in split_sections(text, MARKER).items()}
    missing = [edge for edge in EDGES if edge not in sections]
    if missing:
        raise StaError(f"no {' or '.join(missing)} report in the log")
    return sections


def _rows(lines, edge):
    """Pin and net rows up to the data arrival time, and that time."""
    rows, arrival = [], None
    for number, line in lines:
        net = NET_ROW.fullmatch(line)
        row = ROW.fullmatch(line)
        if net:
            rows.append(("net", net["net"], None, None, ()))
        elif row and row["text"] in PLAIN_TEXTS:
            if row["text"] == "data arrival time" and arrival is None:
                arrival = float(row["numbers"].split()[-1])
                if not rows:
                    raise StaError(f"line {number}: the {edge} report has no pins before its arrival time")
        elif row and row["edge"] and PIN_TEXT.fullmatch(row["text"]) and arrival is None:
            numbers = tuple(float(value) for value in row["numbers"].split())
            if len(numbers) not in (3, 4):
                raise StaError(f"line {number}: {len(numbers)} figures on a pin row, expected 3 or 4")
            pin = PIN_TEXT.fullmatch(row["text"])
            rows.append(("pin", pin["pin"], pin["cell"], EDGE_MARKS[row["edge"]], numbers))
        elif not HEADER_ROW.fullmatch(line):
            raise StaError(f"line {number}: cannot read {line.strip()!r} in the {edge} report")
    if arrival is None:
        raise StaError(f"the {edge} report has no data arrival time")
    return rows, arrival


def _expected(path, input_edge):
    """Rows the report must show, as (kind, name, cell, edge, net driven)."""
    count = len(path.stages)
    edge = input_edge
    expected = [("pin", "in", "in", edge, "in"), ("net", "in", None, None, None)]
    for index, stage in enumerate(path.stages):
        output_edge = stage.state.output_edge(edge)
        output_net = paths.net(index + 1, count)
        expected += [("pin", f"{instance(index)}/{stage.related_pin}", stage.cell, edge, None),
                     ("pin", f"{instance(index)}/{stage.pin}", stage.cell, output_edge, output_net),
                     ("net", output_net, None, None, None)]
        edge = output_edge
    expected.append(("pin", "out", "out", edge, None))
    return expected


def _net_timing(row, net):
    numbers = row[4]
    if len(numbers) != 4:
        raise StaError(f"{row[1]} drives {net} but its row shows no load")
    return NetTiming(net, row[3], arrival=numbers[3], slew=numbers[1], load=numbers[0])


def _report(lines, path, input_edge):
    rows, arrival = _rows(lines, input_edge)
    expected = _expected(path, input_edge)

    # Pins in path order, then their edges
    if [row[:3] for row in rows] != [row[:3] for row in expected]:
        names = " ".join(row[1] for row in rows)
        raise StaError(f"the {input_edge} report runs through {names}, not along path {path.name}")
    output_edge = path.output_edge(input_edge)
    if rows[-1][3] != output_edge:
        raise StaError(f"the {input_edge} report ends {EDGE_WORDS[rows[-1][3]]} at out, "
                       f"but path {path.name} ends {EDGE_WORDS[output_edge]}")
    for row, wanted in zip(rows, expected):
        if row[3] != wanted[3]:
            raise StaError(f"the {input_edge} report has {row[1]} {EDGE_WORDS[row[3]]}, not {EDGE_WORDS[wanted[3]]}")

    # Timing of each net at its driver
    nets = tuple(_net_timing(row, wanted[4]) for row, wanted in zip(rows, expected) if wanted[4])
    if abs(rows[-1][4][-1] - arrival) > 10 ** -DIGITS:
        raise StaError(f"the {input_edge} report gives {arrival} ns as arrival time but {rows[-1][4][-1]} ns at out")
    return EdgeReport(input_edge, output_edge, arrival, nets)
