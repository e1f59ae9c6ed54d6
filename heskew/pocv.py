import bisect
import math
import re
from dataclasses import dataclass
from pathlib import Path as FilePath

import numpy as np

from . import arcs as arcs_module
from . import liberty, moments, paths, sta

FOLDER = FilePath(__file__).resolve().parent.parent / "sta"
TEMPLATE = FOLDER / "pocv.tcl"
DESCRIPTION = FOLDER / "pocv_path.path"
EDGES = ("rise", "fall")
QUANTILES = (1, 3)
DIGITS = 6
MOMENT_NAMES = ("mean", "mean_shift", "std_dev", "skewness")
GENERATOR = "heskew pocv (heskew/pocv.py)"

# Allowances against the hand calculation
# OpenSTA prints six decimals, and the reported sigma is a difference of five printed figures, so the floor is a few of
# those digits. A factor of 2 in sigma or a swapped edge moves a figure by far more.
SHARE = 0.002
FLOOR_NS = 5e-6
SKEWNESS_FLOOR = 1e-4

# The build's nominal tables of the sampled states are fresh runs, held to the committed ones by this allowance
NOMINAL_SHARE = 0.01
NOMINAL_FLOOR_NS = 0.5e-3

MARKER = re.compile(r"heskew report (rise|fall) quantile (\d+)")
MOMENT_ROW = re.compile(r"\s+(?P<value>-?\d+\.\d+)\s+(?P<name>mean|mean_shift|std_dev|skewness)\s*")
HEADER_ROW = re.compile(r"(Startpoint|Endpoint|Path Group|Path Type): .*|\s*Cap\s+Slew\s+Delay\s+Variation\s+Time\s+Description\s*"
                        r"|-+|\s*")
NUMBER = re.compile(r"-?\d+\.\d+")


class PocvError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    instance: str
    input_slew: float  # ns at the input pin
    load: float  # pF at the driver
    output_slew: float  # ns at the driver, as OpenSTA prints it
    arrival: float  # ns at the driver
    moments: dict  # mean, mean_shift, std_dev, skewness as printed


@dataclass(frozen=True)
class Report:
    input_edge: str
    quantile: int
    arcs: tuple
    arrival: float

    @property
    def mean(self):
        return sum(arc.moments["mean"] + arc.moments["mean_shift"] for arc in self.arcs)


@dataclass(frozen=True)
class Stage:
    state: object
    output_edge: str
    input_slew: float  # ns
    load: float  # pF
    nominal: float  # ns, from the Liberty file
    table: float  # ns, the moments file's nominal table
    mean_shift: float  # ns, Liberty's sign
    std_dev: float  # ns
    skewness: float
    output_slew: float  # ns, nominal
    slew_shift: float = 0.0  # ns, Liberty's sign, zero without fitted slew figures
    slew_sigma: float = 0.0  # ns
    slew_skewness: float = 0.0

    def printed_slew(self, quantile):
        """The driver's slew as OpenSTA prints it, the slew's own quantile where the transition groups stand."""
        return self.output_slew + self.slew_shift + self.slew_sigma * (quantile + (quantile ** 2 - 1) * self.slew_skewness / 6)


@dataclass(frozen=True)
class Hand:
    input_edge: str
    stages: tuple

    @property
    def mean(self):
        return sum(stage.nominal + stage.mean_shift for stage in self.stages)

    @property
    def sigma(self):
        return math.sqrt(sum(stage.std_dev ** 2 for stage in self.stages))

    @property
    def skewness(self):
        return sum(stage.skewness * stage.std_dev ** 3 for stage in self.stages) / self.sigma ** 3

    def arrival(self, quantile):
        """Mean plus sigma times the Cornish-Fisher quantile of the summed cumulants."""
        return self.mean + self.sigma * (quantile + (quantile ** 2 - 1) * self.skewness / 6)


# Bilinear lookup, as OpenSTA does inside a table

def bilinear(slews, loads, values, slew, load):
    """The table at a point inside its grid, linear in each index between the four neighbouring entries."""
    values = np.asarray(values, float)
    if values.shape != (len(slews), len(loads)):
        raise PocvError(f"table of {values.shape} entries on a {len(slews)} by {len(loads)} grid")
    i = _interval(slews, slew, "slew")
    j = _interval(loads, load, "load")
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def _interval(index, value, what):
    if len(index) < 2:
        raise PocvError(f"a {what} index of {len(index)} points has no interval")
    if not index[0] <= value <= index[-1]:
        raise PocvError(f"{what} {value:g} is off the grid {index[0]:g} to {index[-1]:g}")
    return min(bisect.bisect_right(index, value) - 1, len(index) - 2)


# Hand calculation

def timing_of(library, state):
    cells = [cell for cell in library.cells if cell.name == state.cell]
    if len(cells) != 1:
        raise PocvError(f"the library does not hold {state.cell} once")
    found = [timing for pin in cells[0].pins if pin.name == state.pin for timing in pin.timing
             if timing.related_pin == state.related_pin and timing.when == state.when]
    if len(found) != 1:
        raise PocvError(f"the library does not hold {arcs_module.short_name(state.cell)} {state.key} once")
    return found[0]


def pin_capacitance(library, cell, pin, edge):
    found = [entry for entry in library.cells if entry.name == cell]
    pins = [entry for entry in found[0].pins if entry.name == pin] if len(found) == 1 else []
    if len(pins) != 1:
        raise PocvError(f"the library has no single pin {pin} of {cell}")
    value = pins[0].rise_capacitance if edge == "rise" else pins[0].fall_capacitance
    if value is None:
        raise PocvError(f"{cell} pin {pin} has no {edge} capacitance")
    return value


def moment_grid(frame, cell, state, edge):
    """Grid and fitted delay columns of one state and output edge of a moments file, in seconds and farads."""
    rows = frame[(frame["cell"] == cell) & (frame["state"] == state) & (frame["edge"] == edge)]
    if rows.empty:
        raise PocvError(f"the moments file has no {edge} rows of {cell} {state}")
    rows = rows.sort_values(["slew_index", "load_index"])
    slews = sorted(set(rows["input_slew"]))
    loads = sorted(set(rows["load"]))
    if len(rows) != len(slews) * len(loads):
        raise PocvError(f"the {edge} rows of {cell} {state} are not a full grid")
    tables = {}
    for column in ("table_delay", "fitted_mean_shift_delay", "fitted_sigma_delay", "fitted_skewness_delay"):
        values = rows[column].to_numpy(float)
        if np.isnan(values).any():
            raise PocvError(f"{cell} {state} has no fitted delay figures in the moments file, so it has no LVF groups")
        tables[column] = values.reshape(len(slews), len(loads))

    # Slew figures stand where every point has them, as the transition groups do
    slew_columns = ("fitted_mean_shift_slew", "fitted_sigma_slew", "fitted_skewness_slew")
    if rows[list(slew_columns)].notna().all().all():
        tables |= {column: rows[column].to_numpy(float).reshape(len(slews), len(loads)) for column in slew_columns}
    return slews, loads, tables


def hand(path, library, frame, input_edge):
    """Every stage's figures along the path: slews and loads from the Liberty file as OpenSTA sums them, the nominal delay
    from its tables and the moments from the moments file, looked up at the previous stage's nominal output slew."""
    stages = []
    slew, edge = path.input_slew * 1e9, input_edge
    for index, stage in enumerate(path.stages):
        state = stage.state
        output_edge = state.output_edge(edge)
        load = stage.extra * 1e12
        if index + 1 < len(path.stages):
            following = path.stages[index + 1]
            load += pin_capacitance(library, following.cell, following.related_pin, output_edge)
        timing = timing_of(library, state)
        delay_table = getattr(timing, f"cell_{output_edge}")
        slew_table = getattr(timing, f"{output_edge}_transition")
        nominal = bilinear(delay_table.slews, delay_table.loads, delay_table.values, slew, load)
        output_slew = bilinear(slew_table.slews, slew_table.loads, slew_table.values, slew, load)

        slews, loads, tables = moment_grid(frame, arcs_module.short_name(stage.cell), state.key, output_edge)
        figures = {column: bilinear(slews, loads, values, slew * 1e-9, load * 1e-12) for column, values in tables.items()}
        slew_figures = {}
        if "fitted_sigma_slew" in figures:
            slew_figures = dict(slew_shift=-figures["fitted_mean_shift_slew"] * 1e9, slew_sigma=figures["fitted_sigma_slew"] * 1e9,
                                slew_skewness=figures["fitted_skewness_slew"])
        stages.append(Stage(state, output_edge, slew, load, nominal, figures["table_delay"] * 1e9,
                            -figures["fitted_mean_shift_delay"] * 1e9, figures["fitted_sigma_delay"] * 1e9,
                            figures["fitted_skewness_delay"], output_slew, **slew_figures))
        slew, edge = output_slew, output_edge
    return Hand(input_edge, tuple(stages))


# Reading the log

def parse_log(text, path):
    """Report by (input edge, quantile), refusing a warning, an unread line or a missing report."""
    for number, line in enumerate(text.splitlines(), 1):
        if "Warning" in line or "Error" in line:
            raise PocvError(f"line {number}: {line.strip()}")
    sections = {(edge, int(quantile)): lines
                for (edge, quantile), lines in sta.split_sections(text, MARKER, PocvError).items()}
    wanted = [(edge, quantile) for quantile in QUANTILES for edge in EDGES]
    missing = [f"{edge} at quantile {quantile}" for edge, quantile in wanted if (edge, quantile) not in sections]
    if missing:
        raise PocvError(f"no report of {', '.join(missing)} in the log")
    return {key: _report(sections[key], path, *key) for key in wanted}


def _report(lines, path, input_edge, quantile):
    count = len(path.stages)
    drivers = {f"{sta.instance(index)}/{stage.pin}": index for index, stage in enumerate(path.stages)}
    inputs = {f"{sta.instance(index)}/{stage.related_pin}": index for index, stage in enumerate(path.stages)}
    slews, found, pending, arrival = {}, [], {}, None
    for number, line in lines:
        moment = MOMENT_ROW.fullmatch(line)
        row = sta.ROW.fullmatch(line)
        if moment:
            if moment["name"] in pending:
                raise PocvError(f"line {number}: {moment['name']} twice before one driver pin")
            pending[moment["name"]] = float(moment["value"])
        elif sta.NET_ROW.fullmatch(line):
            continue
        elif row and row["text"] in sta.PLAIN_TEXTS:
            if row["text"] == "data arrival time" and arrival is None:
                arrival = float(row["numbers"].split()[-1])
        elif row and row["edge"] and sta.PIN_TEXT.fullmatch(row["text"]) and arrival is None:
            pin = sta.PIN_TEXT.fullmatch(row["text"])["pin"]
            numbers = [float(value) for value in row["numbers"].split()]
            if pin in inputs:
                slews[inputs[pin]] = numbers[-3]
            elif pin in drivers:
                index = drivers[pin]
                if len(numbers) != 4:
                    raise PocvError(f"line {number}: {pin} shows {len(numbers)} figures, not its load, slew, delay and time")
                if sorted(pending) != sorted(MOMENT_NAMES):
                    raise PocvError(f"line {number}: {pin} has moments {sorted(pending)}, not {', '.join(MOMENT_NAMES)}")
                if index not in slews or index != len(found):
                    raise PocvError(f"line {number}: {pin} comes out of path order")
                found.append(Arc(pin, slews[index], numbers[0], numbers[1], numbers[3], dict(pending)))
                pending = {}
            elif pin not in ("in", "out"):
                raise PocvError(f"line {number}: pin {pin} is not on path {path.name}")
        elif not HEADER_ROW.fullmatch(line):
            raise PocvError(f"line {number}: cannot read {line.strip()!r} in the {input_edge} report at quantile {quantile}")
    if arrival is None:
        raise PocvError(f"the {input_edge} report at quantile {quantile} has no data arrival time")
    if len(found) != count or pending:
        raise PocvError(f"the {input_edge} report at quantile {quantile} shows {len(found)} arcs with moments, not {count}")
    return Report(input_edge, quantile, tuple(found), arrival)


# Comparison

def _within(value, wanted, share=SHARE, floor=FLOOR_NS):
    return abs(value - wanted) <= max(share * abs(wanted), floor)


def compare(reports, hands, corner):
    """Lines for the log and the misses, stage by stage and for the path."""
    lines, misses = [], []
    for input_edge in EDGES:
        figures = hands[input_edge]
        first = reports[input_edge, QUANTILES[0]]
        for arc, stage in zip(first.arcs, figures.stages):
            where = f"{corner} {input_edge} input, {arc.instance} {stage.output_edge}"
            checks = [
                ("input slew", arc.input_slew, stage.input_slew, SHARE, FLOOR_NS),
                ("load", arc.load, stage.load, SHARE, 1e-6),
                ("nominal delay", arc.moments["mean"], stage.nominal, SHARE, FLOOR_NS),
                ("mean shift", arc.moments["mean_shift"], stage.mean_shift, SHARE, FLOOR_NS),
                ("std_dev", arc.moments["std_dev"], stage.std_dev, SHARE, FLOOR_NS),
                ("skewness", arc.moments["skewness"], stage.skewness, SHARE, SKEWNESS_FLOOR),
                ("nominal delay against the moments file's table", stage.nominal, stage.table, NOMINAL_SHARE, NOMINAL_FLOOR_NS),
            ]
            for name, value, wanted, share, floor in checks:
                if not _within(value, wanted, share, floor):
                    misses.append(f"{where}: {name} {value:.6f} reported, {wanted:.6f} calculated")
        sigma = first.arrival - first.mean
        lines.append(f"{corner} {input_edge} input: mean {first.mean:.6f} ns reported, {figures.mean:.6f} calculated; sigma "
                     f"{sigma * 1e3:.3f} ps reported, {figures.sigma * 1e3:.3f} ps calculated; skewness {figures.skewness:.4f}")
        if not _within(first.mean, figures.mean):
            misses.append(f"{corner} {input_edge} input: path mean {first.mean:.6f} ns reported, {figures.mean:.6f} calculated")
        if not _within(sigma, figures.sigma):
            misses.append(f"{corner} {input_edge} input: path sigma {sigma:.6f} ns reported, {figures.sigma:.6f} calculated")
        for quantile in QUANTILES:
            report = reports[input_edge, quantile]
            for arc, stage in zip(report.arcs, figures.stages):
                if not _within(arc.output_slew, stage.printed_slew(quantile)):
                    misses.append(f"{corner} {input_edge} input, {arc.instance} {stage.output_edge}: slew at quantile "
                                  f"{quantile} {arc.output_slew:.6f} reported, {stage.printed_slew(quantile):.6f} calculated")
            wanted = figures.arrival(quantile)
            lines.append(f"{corner} {input_edge} input: arrival at quantile {quantile} {report.arrival:.6f} ns reported, "
                         f"{wanted:.6f} calculated")
            if not _within(report.arrival, wanted):
                misses.append(f"{corner} {input_edge} input: arrival at quantile {quantile} {report.arrival:.6f} ns reported, "
                              f"{wanted:.6f} calculated")
    return lines, misses


# Expected report

def expected_path(corner, folder=FOLDER):
    return FilePath(folder) / f"pocv_path.{corner}.rpt"


def expected_header(corner):
    return f"# {GENERATOR}, OpenSTA in skew_normal mode on the written Liberty of {corner}. Rewritten by heskew pocv --expected."


def against_expected(text, path, corner):
    """The fresh log against the committed report: the same lines, and numbers within the nominal allowance."""
    if not path.is_file():
        return [f"{corner}: expected report {path} is missing"]
    lines = path.read_text().splitlines()
    if not lines or lines[0] != expected_header(corner):
        return [f"{corner}: {path} does not begin with the line naming its generator"]
    wanted, fresh = lines[1:], text.splitlines()
    if len(wanted) != len(fresh):
        return [f"{corner}: {len(fresh)} lines in the log against {len(wanted)} in {path.name}"]
    misses = []
    for number, (old, new) in enumerate(zip(wanted, fresh), 2):
        if NUMBER.sub("#", old) != NUMBER.sub("#", new):
            misses.append(f"{corner}: {path.name} line {number} reads {old.strip()!r}, the log {new.strip()!r}")
            continue
        for first, second in zip(NUMBER.findall(old), NUMBER.findall(new)):
            if not _within(float(second), float(first), NOMINAL_SHARE, NOMINAL_FLOOR_NS):
                misses.append(f"{corner}: {path.name} line {number} has {first}, the log {second}")
    return misses


# Running

def script(path, liberty_path, netlist_path, constraints_path, template=TEMPLATE):
    template = FilePath(template)
    if not template.is_file():
        raise PocvError(f"OpenSTA script template {template} is missing")
    return template.read_text().format(name=path.name, liberty=sta.tcl_word(liberty_path), netlist=sta.tcl_word(netlist_path),
                                       constraints=sta.tcl_word(constraints_path), digits=DIGITS,
                                       quantiles=" ".join(str(quantile) for quantile in QUANTILES))


def committed_inputs(path, folder=FOLDER):
    """The committed Verilog and SDC of the path, which must be what the writers of heskew/sta.py make of its description."""
    folder = FilePath(folder)
    files = (folder / f"{path.name}.v", folder / f"{path.name}.sdc")
    for file, text in zip(files, (sta.netlist(path), sta.constraints(path))):
        if not file.is_file():
            raise PocvError(f"{file} is missing")
        if file.read_text() != text:
            raise PocvError(f"{file} is not what heskew/sta.py writes for {DESCRIPTION.name}")
    return files


def run(path, liberty_path, folder, inputs_folder=FOLDER, executable="sta"):
    netlist_path, constraints_path = committed_inputs(path, inputs_folder)
    folder = FilePath(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tcl = folder / f"{path.name}.tcl"
    tcl.write_text(script(path, FilePath(liberty_path).resolve(), netlist_path.resolve(), constraints_path.resolve()))
    try:
        return sta.run_script(tcl, executable)[1]
    except sta.StaError as error:
        raise PocvError(str(error)) from None


def check(corner, liberty_path, moments_folder, build, inputs_folder=FOLDER, write_expected=False):
    """OpenSTA's skew_normal report of the path against the hand calculation and the expected report."""
    path = paths.read(FilePath(inputs_folder) / DESCRIPTION.name)
    text = run(path, liberty_path, FilePath(build) / "pocv" / corner, inputs_folder)
    reports = parse_log(text, path)
    library = liberty.read(liberty_path)
    frame = moments.read(moments.path_for(moments_folder, corner))
    hands = {edge: hand(path, library, frame, edge) for edge in EDGES}
    lines, misses = compare(reports, hands, corner)
    expected = expected_path(corner, inputs_folder)
    if write_expected:
        expected.write_text(expected_header(corner) + "\n" + text)
        lines.append(f"{corner}: wrote {expected}")
    else:
        misses += against_expected(text, expected, corner)
    return lines, misses
