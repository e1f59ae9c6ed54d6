import math
from dataclasses import dataclass, field

import numpy as np

from . import arcs as arcs_module
from . import chain, decks, kit as kit_module
from . import paths as paths_module
from .runner import Deck, run_decks

EDGES = ("rise", "fall")
KINDS = ("delay", "slew")

# Grid settings per corner (seconds, farads)
SLEW_RANGE = {
    "tt_025C_1v80": (0.01e-9, 1.5e-9),
    "tt_025C_1v20": (0.01e-9, 4.0e-9),
    "tt_025C_0v90": (0.02e-9, 15.0e-9),
}
LEAST_LOAD = 0.5e-15
GRID_POINTS = 7
SIZING_LOADS = (2e-15, 50e-15)
SIZING_SETTLE = {"tt_025C_1v80": 20e-9, "tt_025C_1v20": 60e-9, "tt_025C_0v90": 400e-9}

# Limits by count
WINDOW_GROWTH = 4
WINDOW_RETRIES = 1
REFINE_ROUNDS = 3
FINAL_ROUNDS = 2
SETTLE_MARGIN = 1.25

# Refinement target, tighter than sign-off's 5% or 2 ps so that its own ngspice setup has room
REFINE_PCT = 3.0
REFINE_PS = 1.5


class CharacterisationError(Exception):
    pass


def geometric(low, high, count):
    if not 0 < low < high or count < 2:
        raise CharacterisationError(f"no geometric series from {low} to {high} in {count} points")
    return [float(value) for value in np.geomspace(low, high, count)]


# Measurement records

@dataclass
class Record:
    """Delay and output slew of one arc state at one point, by output edge, in seconds. None where nothing crossed."""
    delay: dict = field(default_factory=dict)
    slew: dict = field(default_factory=dict)

    def complete(self):
        return all(self.delay.get(edge) is not None and self.slew.get(edge) is not None for edge in EDGES)

    def settle_needed(self):
        return decks.settle_time([(self.delay[edge], self.slew[edge]) for edge in EDGES])


def read_record(state, dut, measures):
    record = Record()
    for input_edge in EDGES:
        edge = state.output_edge(input_edge)
        for kind in KINDS:
            name = f"{kind}_{dut}_{edge}"
            if name not in measures:
                raise CharacterisationError(f"measurement {name} is missing from the results")
            value = measures[name]
            if value is not None and not math.isfinite(value):
                raise CharacterisationError(f"measurement {name} is {value}")
            if value is not None and kind == "slew" and value <= 0:
                raise CharacterisationError(f"measurement {name} is {value}, not a slew")
            getattr(record, kind)[edge] = value
    return record


# Simulation of points

class Simulator:
    def __init__(self, kit, corner, cell, models="subset", run_root="build/run", cache_root="build/cache",
                 model_folder="build/models", transistor_cap=400, workers=None, shape=None):
        self.kit, self.corner, self.cell = kit, corner, cell
        self.shape = shape
        self.outputs = list(arcs_module.CELLS[cell][1])
        self.models = kit_module.model_lines(kit, corner.process, models, model_folder)
        self.run_root, self.cache_root = run_root, cache_root
        self.transistor_cap, self.workers = transistor_cap, workers
        self.per_dut = kit.transistors(cell)
        self.decks_run = 0

    def decks(self, points, purpose, by_state=False):
        """Decks of one input slew each, with a common window, so that every DUT in a deck switches at the same two times.
        With by_state, a deck also holds one arc state only, so that its text does not depend on which other states run."""
        groups = {}
        for point in sorted(points, key=lambda point: (point.slew, point.load, point.state.key)):
            groups.setdefault((point.slew, point.state.key if by_state else ""), []).append(point)
        built = []
        for group in groups.values():
            for chunk in decks.split(group, self.per_dut, self.transistor_cap):
                settle = max(point.settle for point in chunk)
                chunk = [decks.Point(point.state, point.slew, point.load, settle, point.tag) for point in chunk]
                part = len(built)
                text = decks.deck_text(self.kit, self.corner, self.cell, self.outputs, chunk, purpose, f"part {part}", self.models,
                                       shape=self.shape)
                name = f"{purpose}-{arcs_module.short_name(self.cell)}-{self.corner.name}-{part}"
                built.append((Deck(name, text, self.per_dut * len(chunk)), chunk))
        return built

    def run(self, points, purpose="timing", by_state=False):
        built = self.decks(points, purpose, by_state)
        results = run_decks([deck for deck, _ in built], workers=self.workers, run_root=self.run_root,
                            cache_root=self.cache_root, transistor_cap=self.transistor_cap)
        self.decks_run += len(built)
        found = {}
        for (deck, group), result in zip(built, results):
            if not result.ok:
                raise CharacterisationError(f"deck {deck.name} failed: {result.error}")
            for dut, point in enumerate(group):
                found[point] = result.measures, dut
        return found

    def timing(self, points, by_state=False):
        """Records for the points, each rerun once with a longer window where a crossing is missing or the window was short."""
        records, failed = {}, {}
        todo = list(points)
        for attempt in range(WINDOW_RETRIES + 1):
            if not todo:
                break
            again = []
            for point, (measures, dut) in self.run(todo, by_state=by_state).items():
                record = read_record(point.state, dut, measures)
                if not record.complete():
                    again.append(decks.Point(point.state, point.slew, point.load, point.settle * WINDOW_GROWTH, point.tag))
                    failed[_where(point)] = "no crossing"
                elif record.settle_needed() > point.settle:
                    again.append(decks.Point(point.state, point.slew, point.load,
                                             max(record.settle_needed() * SETTLE_MARGIN, point.settle * WINDOW_GROWTH), point.tag))
                    failed[_where(point)] = f"window {point.settle * 1e9:.3g} ns short of {record.settle_needed() * 1e9:.3g} ns"
                else:
                    records[_where(point)] = record
                    failed.pop(_where(point), None)
            todo = again
        for point in todo:
            records.pop(_where(point), None)
        return records, {key: reason for key, reason in failed.items() if key not in records}


def _where(point):
    return point.state.key, point.slew, point.load


# Tables

@dataclass
class ArcTables:
    state: object
    slews: list
    loads: list
    values: dict  # (kind, edge) -> 2-D array [slew][load]

    def at(self, kind, edge, slew, load):
        return bilinear(self.slews, self.loads, self.values[kind, edge], slew, load)


def bilinear(slews, loads, table, slew, load):
    """Bilinear in both indices, extrapolating from the end intervals, as OpenSTA does."""
    table = np.asarray(table, float)
    if table.shape != (len(slews), len(loads)):
        raise CharacterisationError(f"table of shape {table.shape} does not fit {len(slews)} by {len(loads)} indices")
    i = _interval(slews, slew)
    j = _interval(loads, load)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - x) * (1 - y) * table[i, j] + x * (1 - y) * table[i + 1, j]
                 + (1 - x) * y * table[i, j + 1] + x * y * table[i + 1, j + 1])


def _interval(index, value):
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise CharacterisationError("an index needs two or more strictly increasing values")
    if not math.isfinite(value):
        raise CharacterisationError(f"cannot look up {value}")
    return int(min(max(np.searchsorted(index, value, side="right") - 1, 0), len(index) - 2))


def misses(tables, centre, kind, edge, i, j):
    """How far the table's interpolation at the centre of interval (i, j) lies from the simulated value, if past the target."""
    slew = (tables.slews[i] + tables.slews[i + 1]) / 2
    load = (tables.loads[j] + tables.loads[j + 1]) / 2
    stated = tables.at(kind, edge, slew, load)
    measured = getattr(centre, kind)[edge]
    allowed = max(REFINE_PCT / 100 * abs(measured), REFINE_PS * 1e-12)
    return abs(stated - measured) > allowed, stated, measured


def curvature(index, values, at):
    """Largest second divided difference about interval (at, at + 1) of one row of a table."""
    found = []
    for first in (at - 1, at):
        if 0 <= first and first + 2 < len(index):
            x0, x1, x2 = index[first:first + 3]
            y0, y1, y2 = values[first:first + 3]
            found.append(abs(2 * ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)))
    return max(found, default=0.0)


def split_axes(table, slews, loads, i, j):
    """Which axes of interval (i, j) to split, from the interpolation error that each axis's curvature predicts at the centre."""
    table = np.asarray(table, float)
    along_slew = max(curvature(slews, table[:, column], i) for column in (j, j + 1)) * (slews[i + 1] - slews[i]) ** 2 / 8
    along_load = max(curvature(loads, table[row, :], j) for row in (i, i + 1)) * (loads[j + 1] - loads[j]) ** 2 / 8
    if along_slew >= 2 * along_load:
        return True, False
    if along_load >= 2 * along_slew:
        return False, True
    return True, True


# Characterisation of one cell at one corner

@dataclass
class CellResult:
    cell: str
    corner: str
    slews: list
    loads: list
    tables: dict  # state key -> ArcTables
    capacitance: dict  # pin -> {"rise": farads, "fall": farads}
    left_out: dict  # state key -> reason
    between: list  # (state key, kind, edge, slew, load, stated, measured) still past the target
    decks: int = 0


def size_loads(simulator, states, corner):
    """The largest load of the grid: where the slowest output slew at the top input slew reaches the top of the slew range.
    Arc states that the sizing pass can't time are returned with the reason, and the grid is sized by the others."""
    top = SLEW_RANGE[corner.name][1]
    points = [decks.Point(state, top, load, SIZING_SETTLE[corner.name], "size") for state in states for load in SIZING_LOADS]
    records, failed = simulator.timing(points)
    missed = {}
    for (key, _, load), reason in failed.items():
        missed.setdefault(key, set()).add(f"sizing pass at {load * 1e15:g} fF: {reason}")
    sized = [state for state in states if state.key not in missed]
    if not sized:
        raise CharacterisationError(f"sizing pass of {simulator.cell} at {corner.name} failed on every arc state: {failed}")
    limits = []
    for state in sized:
        for edge in EDGES:
            light, heavy = (records[state.key, top, load].slew[edge] for load in SIZING_LOADS)
            slope = (heavy - light) / (SIZING_LOADS[1] - SIZING_LOADS[0])
            if slope <= 0:
                raise CharacterisationError(f"{simulator.cell} {state.key} {edge}: output slew does not grow with load")
            limits.append(SIZING_LOADS[0] + (top - light) / slope)
    return min(limits), records, {key: "; ".join(sorted(reasons)) for key, reasons in missed.items()}


def settle_guess(sizing, state, slew, load, corner):
    """A window from the sizing pass, scaled linearly in load and input slew, with margin."""
    top = SLEW_RANGE[corner.name][1]
    light, heavy = (sizing[state.key, top, each] for each in SIZING_LOADS)
    guesses = []
    for edge in EDGES:
        span = [abs(record.delay[edge]) + record.slew[edge] for record in (light, heavy)]
        slope = (span[1] - span[0]) / (SIZING_LOADS[1] - SIZING_LOADS[0])
        guesses.append(max(span[0], span[0] + slope * (load - SIZING_LOADS[0])) + 0.5 * slew)
    return max(decks.LEAST_SETTLE, decks.SETTLE_FACTOR * max(guesses) * SETTLE_MARGIN)


def characterise(kit, corner, cell, simulator=None, **options):
    simulator = simulator or Simulator(kit, corner, cell, **options)
    every_state = arcs_module.cell_arcs(cell)
    largest, sizing, unsized = size_loads(simulator, every_state, corner)
    states = [state for state in every_state if state.key not in unsized]
    if largest <= LEAST_LOAD * 4:
        raise CharacterisationError(f"{cell} at {corner.name} reaches the top slew below {LEAST_LOAD * 4:.3g} F")
    slews = geometric(*SLEW_RANGE[corner.name], GRID_POINTS)
    loads = geometric(LEAST_LOAD, largest, GRID_POINTS)

    records, failures = {}, {}

    def measure(pairs):
        points = [decks.Point(state, slew, load, settle_guess(sizing, state, slew, load, corner))
                  for state in states for slew, load in pairs]
        found, failed = simulator.timing(points)
        records.update(found)
        failures.update(failed)

    measure([(slew, load) for slew in slews for load in loads])

    between = []
    for round_number in range(REFINE_ROUNDS + 1):
        centres = {(i, j): ((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
                   for i in range(len(slews) - 1) for j in range(len(loads) - 1)}
        measure([pair for pair in centres.values() if any((state.key, *pair) not in records for state in states)])
        tables = build_tables(states, slews, loads, records)
        between, new_slews, new_loads = [], set(), set()
        for state in states:
            if state.key not in tables:
                continue
            for (i, j), centre_point in centres.items():
                centre = records.get((state.key, *centre_point))
                if centre is None:
                    continue
                for kind in KINDS:
                    for edge in EDGES:
                        missed, stated, measured = misses(tables[state.key], centre, kind, edge, i, j)
                        if not missed:
                            continue
                        between.append((state.key, kind, edge, centre_point, stated, measured))
                        along_slew, along_load = split_axes(tables[state.key].values[kind, edge], slews, loads, i, j)
                        if along_slew:
                            new_slews.add(centre_point[0])
                        if along_load:
                            new_loads.add(centre_point[1])
        if not between or round_number == REFINE_ROUNDS:
            break
        slews = sorted(set(slews) | new_slews)
        loads = sorted(set(loads) | new_loads)
        measure([(slew, load) for slew in slews for load in loads if any((state.key, slew, load) not in records for state in states)])

    # The committed tables come from a last pass in the decks that a committed-grid run repeats
    refined = build_tables(states, slews, loads, records)
    timed = [state for state in states if state.key in refined]
    tables, final_records, missed, _ = on_grid(kit, corner, cell, timed, slews, loads, refined, FINAL_ROUNDS, simulator)
    left_out = unsized | left_out_states(states, refined, failures) | missed
    capacitance = pin_capacitance(simulator, every_state, slews, loads, final_records, corner, left_out)
    return CellResult(cell, corner.name, slews, loads, tables, capacitance, left_out, between, simulator.decks_run)


def left_out_states(states, tables, failures):
    left_out = {}
    for state in states:
        if state.key not in tables:
            reasons = sorted({reason for (key, _, _), reason in failures.items() if key == state.key})
            left_out[state.key] = "; ".join(reasons) or "grid point not measured"
    return left_out


# Committed grids

def table_window(tables, slew, load):
    """A window for one point from tables of the same arc state, with the margin of the sizing guess, rounded up to a rung
    so that tables a little apart give the same deck."""
    edges = [(tables.at("delay", edge, slew, load), tables.at("slew", edge, slew, load)) for edge in EDGES]
    return decks.rung(decks.settle_time(edges) * SETTLE_MARGIN)


def on_grid(kit, corner, cell, states, slews, loads, windows, rounds=0, simulator=None, **options):
    """Tables of some arc states on a committed grid, with no sizing or refinement pass, in decks of one state each.
    Windows come from earlier tables of each state, by state key. With rounds, a state is run again while the windows that
    its own fresh tables give differ from those it ran with, so that a later run sized from the result repeats its decks."""
    simulator = simulator or Simulator(kit, corner, cell, **options)
    unknown = [state.key for state in states if state.key not in windows]
    if unknown:
        raise CharacterisationError(f"{cell} has no earlier tables to size the windows of {', '.join(unknown)}")
    records, failures, tables = {}, {}, {}
    todo, sources = list(states), dict(windows)
    for round_number in range(rounds + 1):
        used = {(state.key, slew, load): table_window(sources[state.key], slew, load)
                for state in todo for slew in slews for load in loads}
        points = [decks.Point(state, slew, load, used[state.key, slew, load]) for state in todo for slew in slews for load in loads]
        found, failed = simulator.timing(points, by_state=True)
        fresh = build_tables(todo, slews, loads, found)
        ran = {state.key for state in todo}
        records = {key: value for key, value in records.items() if key[0] not in ran} | found
        failures = {key: value for key, value in failures.items() if key[0] not in ran} | failed
        tables = {key: value for key, value in tables.items() if key not in ran} | fresh
        todo = [state for state in todo if state.key in fresh
                and any(table_window(fresh[state.key], slew, load) != used[state.key, slew, load] for slew in slews for load in loads)]
        if not todo:
            break
        sources.update(fresh)
    tables = {state.key: tables[state.key] for state in states if state.key in tables}
    return tables, records, left_out_states(states, tables, failures), simulator


def grid_records(tables):
    """Timing records at every grid point of some tables, by state key, slew and load."""
    records = {}
    for key, table in tables.items():
        for i, slew in enumerate(table.slews):
            for j, load in enumerate(table.loads):
                records[key, slew, load] = Record(*({edge: float(table.values[kind, edge][i][j]) for edge in EDGES} for kind in KINDS))
    return records


def build_tables(states, slews, loads, records):
    tables = {}
    for state in states:
        if not all((state.key, slew, load) in records for slew in slews for load in loads):
            continue
        values = {}
        for kind in KINDS:
            for edge in EDGES:
                values[kind, edge] = np.array([[getattr(records[state.key, slew, load], kind)[edge] for load in loads] for slew in slews])
        tables[state.key] = ArcTables(state, list(slews), list(loads), values)
    return tables


# Pin capacitance

# Chosen by the probe paths among the windows of the pin capacitance study: the charge up to the output's 50%
# crossing over the input's travel by then, at the geometric middle of the grid
CAPACITANCE_WINDOW = "output"
CAPACITANCE_POINT = "middle"


def capacitance_point(slews, loads, point):
    if point == "light":
        return slews[0], loads[0]
    if point == "middle":
        return math.sqrt(slews[0] * slews[-1]), math.sqrt(loads[0] * loads[-1])
    raise CharacterisationError(f"capacitance point {point!r} is neither light nor middle")


def window_record(records, state, slews, loads, slew, load):
    """The timing record at the grid point just above a point, whose window covers the point too."""
    above_slew = min(value for value in slews if value >= slew * (1 - 1e-9))
    above_load = min(value for value in loads if value >= load * (1 - 1e-9))
    return records.get((state.key, above_slew, above_load))


def pin_capacitance(simulator, states, slews, loads, records, corner, left_out=(), window=None, point=None):
    """Input charge by the chosen window at the chosen grid point, averaged over each pin's sensitising states. States left
    out are not averaged, except for a pin that has no other, whose arcs are left out but whose capacitance is still needed."""
    window, point = window or CAPACITANCE_WINDOW, point or CAPACITANCE_POINT
    slew, load = capacitance_point(slews, loads, point)
    kept = [state for state in states if state.key not in left_out]
    timed_pins = {state.related_pin for state in kept}
    chosen = kept + [state for state in states if state.related_pin not in timed_pins]
    found = [record for record in (window_record(records, state, slews, loads, slew, load) for state in chosen) if record is not None]
    if not found:
        raise CharacterisationError(f"no timing record of {simulator.cell} near the capacitance point to size its window")
    settle = decks.rung(max(decks.LEAST_SETTLE, *(record.settle_needed() for record in found)))
    runs = []
    for state in chosen:
        single = paths_module.Path("pin", slew, (paths_module.Stage(state.cell, state.related_pin, state.pin, state.side, load),))
        runs.append(chain.Run(single, slew, simulator.shape, charge=True))
    try:
        results = chain.run(simulator.kit, corner, runs, settle, simulator.models, simulator.run_root, simulator.cache_root,
                            simulator.workers, simulator.transistor_cap, title=f"capacitance-{arcs_module.short_name(simulator.cell)}")
    except chain.ChainError as error:
        raise CharacterisationError(f"capacitance of {simulator.cell} at {corner.name}: {error}") from None
    simulator.decks_run += len(results)
    capacitance = {}
    for state, nets in zip(chosen, results):
        for edge in EDGES:
            try:
                value = chain.capacitances(chain.travelled(nets[0].charges[edge], edge, corner.vdd), corner.vdd)[window]
            except (chain.ChainError, KeyError) as error:
                raise CharacterisationError(f"capacitance of {state.key} on the {edge} edge: {error}") from None
            capacitance.setdefault(state.related_pin, {}).setdefault(edge, []).append(value)
    return {pin: {edge: float(np.mean(values)) for edge, values in by_edge.items()} for pin, by_edge in capacitance.items()}
