import hashlib
import math
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import arcs as arcs_module, decks, flow, kit as kit_module, nominal
from .runner import Deck, run_decks

EDGES = nominal.EDGES

# Sample counts and subset sizes
SAMPLES = 200
LEAST_SLEWS = 7
LEAST_LOADS = 3
BLOCK = 20

# Windows, limits by count
WINDOW_FACTOR = 2
WINDOW_GROWTH = nominal.WINDOW_GROWTH
SETTLE_MARGIN = nominal.SETTLE_MARGIN

# Chosen by the engine settings study in doc/method.rst
OPTIONS = decks.OPTIONS

SEED_RANGE = 2_000_000_000


class MonteCarloError(Exception):
    pass


# Points and seeds

def subset(index, count):
    """Both ends of a grid index and the inner points nearest a geometric spread between them, each taken once."""
    index = list(index)
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise MonteCarloError("a grid index needs two or more strictly increasing values")
    if len(index) <= count:
        return index
    logs = np.log(index)
    chosen = {0, len(index) - 1}
    for target in np.linspace(logs[0], logs[-1], count)[1:-1]:
        free = [k for k in range(len(index)) if k not in chosen]
        chosen.add(min(free, key=lambda k: (abs(logs[k] - target), k)))
    return [index[k] for k in sorted(chosen)]


def seed(cell, corner, part, first):
    text = f"{arcs_module.short_name(cell)}|{corner}|{part}|{first}"
    return int.from_bytes(hashlib.sha256(text.encode()).digest()[:8], "big") % SEED_RANGE + 1


def nominal_window(tables, slew, load):
    """Twice the settling time that the nominal tables give at a point."""
    edges = [(tables.at("delay", edge, slew, load), tables.at("slew", edge, slew, load)) for edge in EDGES]
    return WINDOW_FACTOR * decks.settle_time(edges)


@dataclass(frozen=True)
class Block:
    """A deck's worth of samples of one arc state at one point. The print step stays that of the first window, so that a
    rerun with a longer window moves only the second edge and the stop time."""
    cell: str
    corner: str
    state: object
    slew: float
    load: float
    purpose: str
    first: int
    count: int
    settle: float
    step: float

    @property
    def part(self):
        return f"{self.state.key} slew {self.slew:.6e} load {self.load:.6e}"

    @property
    def seed(self):
        return seed(self.cell, self.corner, f"{self.purpose} {self.part}", self.first)


def blocks(cell, corner, state, slew, load, settle, samples, purpose="montecarlo", size=BLOCK):
    stim = decks.stimulus(slew, settle)
    step = decks.time_step([stim])
    return [Block(cell, corner, state, slew, load, purpose, first, min(size, samples - first), settle, step)
            for first in range(0, samples, size)]


# Decks

@dataclass
class Engine:
    kit: object
    corner: object
    models: str
    models_off: str
    options: str = OPTIONS
    run_root: str = "build/run"
    cache_root: str = "build/cache"
    transistor_cap: int = 400
    workers: int | None = None
    shape: object = None
    core_seconds: float = 0.0

    @classmethod
    def for_corner(cls, kit, corner, model_folder="build/models", **options):
        section = f"{corner.process}_mm"
        return cls(kit, corner, kit_module.model_lines(kit, section, "subset", model_folder),
                   kit_module.model_lines(kit, section, "subset", model_folder, mismatch=False), **options)

    def deck(self, block, mismatch=True):
        per_dut = self.kit.transistors(block.cell)
        if per_dut * block.count > self.transistor_cap:
            raise MonteCarloError(f"{block.count} samples of {block.cell} are over the cap of {self.transistor_cap} transistors")
        points = [decks.Point(block.state, block.slew, block.load, block.settle)] * block.count
        options = f"{self.options}\n.options seed={block.seed}"
        purpose = block.purpose if mismatch else f"{block.purpose} nominal"
        text = decks.deck_text(self.kit, self.corner, block.cell, list(arcs_module.CELLS[block.cell][1]), points, purpose,
                               f"{block.part} samples {block.first} to {block.first + block.count - 1}",
                               self.models if mismatch else self.models_off, options, self.shape, block.step)
        name = f"{purpose.replace(' ', '-')}-{arcs_module.short_name(block.cell)}-{self.corner.name}-{block.state.key}-{block.first}"
        return Deck(name, text, per_dut * block.count)

    def run(self, decks_to_run):
        results = run_decks(decks_to_run, workers=self.workers, run_root=self.run_root, cache_root=self.cache_root,
                            transistor_cap=self.transistor_cap)
        self.core_seconds += sum(result.load_seconds + result.run_seconds for result in results if not result.cached)
        return results


def block_records(block, result):
    if not result.ok:
        raise MonteCarloError(f"deck {result.name} failed: {result.error}")
    try:
        return [nominal.read_record(block.state, dut, result.measures) for dut in range(block.count)]
    except nominal.CharacterisationError as error:
        raise MonteCarloError(f"deck {result.name}: {error}") from None


def shortfall(block, records):
    """The window a block needs on its rerun, or None when every sample crossed inside its window."""
    complete = [record for record in records if record.complete()]
    needed = max((record.settle_needed() for record in complete), default=0.0)
    if len(complete) == len(records) and needed <= block.settle:
        return None
    grown = block.settle * WINDOW_GROWTH if len(complete) < len(records) else 0.0
    return max(grown, needed * SETTLE_MARGIN, block.settle * (1 + 1e-6))


@dataclass
class BlockOutcome:
    block: Block
    records: list = field(default_factory=list)
    reran: bool = False
    failure: str = ""


def run_blocks(engine, block_list):
    """Every block once, each short or incomplete block once more as a whole with the longer window. A block that misses
    again is a failure, and none of its samples is kept."""
    results = engine.run([engine.deck(block) for block in block_list])
    outcomes, again = [], []
    for block, result in zip(block_list, results):
        records = block_records(block, result)
        window = shortfall(block, records)
        outcomes.append(BlockOutcome(block, records))
        if window is not None:
            again.append((len(outcomes) - 1, replace(block, settle=window)))
    if again:
        results = engine.run([engine.deck(block) for _, block in again])
        for (position, block), result in zip(again, results):
            records = block_records(block, result)
            outcomes[position] = BlockOutcome(block, records, reran=True)
            missing = sum(not record.complete() for record in records)
            needed = max((record.settle_needed() for record in records if record.complete()), default=0.0)
            if missing:
                outcomes[position].failure = f"{missing} of {block.count} samples without a crossing after a rerun"
            elif needed > block.settle:
                outcomes[position].failure = (f"a sample needs {needed * 1e9:.3g} ns after a rerun at "
                                              f"{block.settle * 1e9:.3g} ns")
    return outcomes


def nominal_records(engine, outcomes):
    """The first block of each point again with mismatch off, in its final deck."""
    firsts = {}
    for outcome in outcomes:
        key = (outcome.block.state.key, outcome.block.slew, outcome.block.load)
        if outcome.block.first == 0:
            firsts[key] = outcome.block
    results = engine.run([engine.deck(block, mismatch=False) for block in firsts.values()])
    found = {}
    for (key, block), result in zip(firsts.items(), results):
        records = block_records(block, result)
        if not records[0].complete():
            raise MonteCarloError(f"the nominal run of {block.cell} {block.part} has no crossing")
        found[key] = records[0]
    return found


# Samples of a point

@dataclass
class PointSamples:
    state: object
    slew: float
    load: float
    nominal: object
    delays: dict
    slews: dict
    failure: str = ""
    settles: list = field(default_factory=list)

    @property
    def count(self):
        return len(self.delays[EDGES[0]])


def gather(outcomes, nominals):
    points = {}
    for outcome in outcomes:
        block = outcome.block
        key = (block.state.key, block.slew, block.load)
        entry = points.setdefault(key, PointSamples(block.state, block.slew, block.load, nominals.get(key),
                                                    {edge: [] for edge in EDGES}, {edge: [] for edge in EDGES}))
        if outcome.failure:
            entry.failure = "; ".join(filter(None, (entry.failure, f"samples {block.first} on: {outcome.failure}")))
            continue
        for record in outcome.records:
            for edge in EDGES:
                entry.delays[edge].append(record.delay[edge])
                entry.slews[edge].append(record.slew[edge])
    return points


# One arc state at one corner

def grid_subset(grid):
    """Every slew of the grid, since sigma bends along slew faster than seven points follow at 1.8 V, and a subset of
    the loads."""
    slews, loads = grid
    return subset(slews, max(LEAST_SLEWS, len(slews))), load_subset(loads)


def load_subset(loads):
    """The three loads of the first plan, the ends and the grid load nearest the geometric middle, and within each of
    their two intervals the inner grid load nearest its geometric middle. The output slew's sigma dips along a valley
    that runs diagonally across slew and load, and three loads did not follow it between them."""
    first = subset(loads, LEAST_LOADS)
    chosen = set(first)
    for low, high in zip(first, first[1:]):
        inner = [load for load in loads if low < load < high]
        if inner:
            middle = math.log(low * high) / 2
            chosen.add(min(inner, key=lambda load: (abs(math.log(load) - middle), load)))
    return sorted(chosen)


def block_size(engine, cell):
    """Twenty samples a deck, or fewer where twenty would pass the transistor cap (fa_1 takes 14)."""
    return min(BLOCK, engine.transistor_cap // engine.kit.transistors(cell))


def state_blocks(cell, corner, tables, points, samples, purpose="montecarlo", size=BLOCK):
    found = []
    for slew, load in points:
        found += blocks(cell, corner, tables.state, slew, load, nominal_window(tables, slew, load), samples, purpose, size)
    return found


def run_points(engine, cell, tables, points, samples, purpose="montecarlo"):
    """Samples at each point of one arc state, with the nominal figures of the same decks, and the block outcomes."""
    block_list = state_blocks(cell, engine.corner.name, tables, points, samples, purpose, block_size(engine, cell))
    outcomes = run_blocks(engine, block_list)
    nominals = nominal_records(engine, [outcome for outcome in outcomes if not outcome.failure])
    return gather(outcomes, nominals), outcomes


def save_samples(path, points, outcomes):
    """Samples in the build folder, which later steps read back; they are bulk and never committed. The window of each
    block goes with them, so that a rerun of a block can repeat its final deck."""
    settles = {}
    for outcome in outcomes:
        block = outcome.block
        settles.setdefault((block.state.key, block.slew, block.load), []).append((block.first, block.settle))
    arrays = {}
    for number, (key, entry) in enumerate(points.items()):
        arrays[f"point{number}_where"] = np.array([entry.slew, entry.load])
        arrays[f"point{number}_settles"] = np.array(sorted(settles[key]), dtype=float)
        arrays[f"point{number}_failure"] = np.array(entry.failure)
        if entry.nominal is not None:
            arrays[f"point{number}_nominal"] = np.array([[entry.nominal.delay[edge], entry.nominal.slew[edge]] for edge in EDGES])
        for edge in EDGES:
            arrays[f"point{number}_{edge}"] = np.array([entry.delays[edge], entry.slews[edge]], dtype=float)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, **arrays)
    return path


def read_samples(path, state):
    if not path.is_file():
        raise MonteCarloError(f"{path} is missing")
    with np.load(path) as data:
        count = len({name.split("_")[0] for name in data.files})
        points = {}
        for number in range(count):
            slew, load = (float(value) for value in data[f"point{number}_where"])
            record = None
            if f"point{number}_nominal" in data.files:
                values = data[f"point{number}_nominal"]
                record = nominal.Record({edge: float(values[k][0]) for k, edge in enumerate(EDGES)},
                                        {edge: float(values[k][1]) for k, edge in enumerate(EDGES)})
            delays = {edge: list(data[f"point{number}_{edge}"][0]) for edge in EDGES}
            slews = {edge: list(data[f"point{number}_{edge}"][1]) for edge in EDGES}
            points[state.key, slew, load] = PointSamples(state, slew, load, record, delays, slews,
                                                         str(data[f"point{number}_failure"]),
                                                         [(int(first), float(settle)) for first, settle in data[f"point{number}_settles"]])
    return points


def samples_path(build, corner, cell, key, purpose="montecarlo"):
    return build / "montecarlo" / corner / arcs_module.short_name(cell) / f"{purpose.replace(' ', '-')}-{key}.npz"


def simulate_states(kit, corner_names, cells, grids, committed, build, workers=None, fresh=False, report=print):
    """Samples of every arc state of the cells, state by state, skipping states whose samples the build folder holds."""
    build = Path(build)
    done = {}
    for corner_name in corner_names:
        corner = kit_module.corner(corner_name)
        engine = Engine.for_corner(kit, corner, build / "models", workers=workers, run_root=build / "run", cache_root=build / "cache")
        for cell in cells:
            short = arcs_module.short_name(cell)
            grid = grids[corner_name, short]
            result = flow.committed_result(Path(committed) / f"heskew__{corner_name}.lib", cell, corner_name, grid)
            slews, loads = grid_subset(grid)
            for key, tables in result.tables.items():
                path = samples_path(build, corner_name, cell, key)
                if path.is_file() and not fresh:
                    done[corner_name, cell, key] = path
                    continue
                started = time.perf_counter()
                points, outcomes = run_points(engine, cell, tables, [(s, c) for s in slews for c in loads], SAMPLES)
                save_samples(path, points, outcomes)
                done[corner_name, cell, key] = path
                failed = [entry.failure for entry in points.values() if entry.failure]
                reran = sum(outcome.reran for outcome in outcomes)
                report(f"{short} {key} {corner_name}: {len(points)} points, {len(outcomes)} decks, {reran} rerun, "
                       f"{len(failed)} points failed, {time.perf_counter() - started:.0f} s", flush=True)
    return done


# Grid positions

def grid_index(index, value):
    for position, entry in enumerate(index):
        if math.isclose(entry, value, rel_tol=1e-9):
            return position
    raise MonteCarloError(f"{value!r} is not on the grid index")
