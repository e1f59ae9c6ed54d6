import hashlib
import math
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import arcs as arcs_module, decks, flow, kit as kit_module, moments, nominal, statistics, tables
from .runner import Deck, run_decks

EDGES = nominal.EDGES

# Sample counts and subset sizes
SAMPLES = 200
HELD_OUT_SAMPLES = 4000
HELD_OUT_POINTS = 1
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
    return subset(slews, max(LEAST_SLEWS, len(slews))), subset(loads, LEAST_LOADS)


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


# Raw moments

def grid_index(index, value):
    for position, entry in enumerate(index):
        if math.isclose(entry, value, rel_tol=1e-9):
            return position
    raise MonteCarloError(f"{value!r} is not on the grid index")


def point_rows(cell, grid, points, run):
    """Rows of raw moments for every point and output edge of one arc state, or the failures that keep it out."""
    failures = [f"{entry.slew * 1e9:.4g} ns, {entry.load * 1e15:.4g} fF: {entry.failure}"
                for entry in points.values() if entry.failure]
    if failures:
        return [], failures
    rows = []
    for entry in points.values():
        if entry.nominal is None:
            raise MonteCarloError(f"{cell} {entry.state.key} at {entry.slew:.4g} s, {entry.load:.4g} F has no nominal run")
        for edge in EDGES:
            try:
                point = statistics.point_moments(entry.delays[edge], entry.slews[edge], entry.nominal.delay[edge],
                                                 entry.nominal.slew[edge])
            except statistics.StatisticsError as error:
                raise MonteCarloError(f"{cell} {entry.state.key} {edge}: {error}") from None
            rows.append(moments.raw_row(arcs_module.short_name(cell), entry.state.key, edge, grid_index(grid[0], entry.slew),
                                        grid_index(grid[1], entry.load), entry.slew, entry.load, point, run))
    return rows, []


def rederive_state(build, corner, cell, key, grid, run_rows):
    """Raw rows of one committed arc state again from its saved samples, with every column that the committed rows hold
    reproduced to the digits the file keeps and their run names kept. The new rows add the standardised joint figures."""
    short = arcs_module.short_name(cell)
    name = f"{short} {key} at {corner}"
    state = next((state for state in arcs_module.cell_arcs(cell) if state.key == key), None)
    if state is None:
        raise MonteCarloError(f"{name}: {cell} has no arc state {key}")

    # Committed rows of the state
    committed = {}
    for row in run_rows:
        if row.get("cell") == short and row.get("state") == key and row.get("samples"):
            committed[row["edge"], row["slew_index"], row["load_index"]] = row
    if not committed:
        raise MonteCarloError(f"{name}: no committed rows with samples")

    # Saved samples
    try:
        points = read_samples(samples_path(Path(build), corner, cell, key), state)
    except (MonteCarloError, OSError, ValueError, KeyError, EOFError) as error:
        raise MonteCarloError(f"{name}: saved samples unreadable, {error}") from None

    rows = []
    for where, entry in points.items():
        point = f"{name}, {entry.slew * 1e9:.4g} ns, {entry.load * 1e15:.4g} fF"
        try:
            fresh, failures = point_rows(cell, grid, {where: entry}, "")
        except MonteCarloError as error:
            raise MonteCarloError(f"{point}: {error}") from None
        if failures:
            raise MonteCarloError(f"{point}: the saved samples failed, {entry.failure}")

        for row in fresh:
            old = committed.pop((row["edge"], row["slew_index"], row["load_index"]), None)
            if old is None:
                raise MonteCarloError(f"{point}, {row['edge']}: the samples have a point that the committed rows lack")
            missing = [column for column in moments.RAW if column not in moments.STANDARDISED and column not in old]
            if missing:
                raise MonteCarloError(f"{point}, {row['edge']}: the committed row lacks {', '.join(missing)}")

            # Every figure the committed row holds, the standardised ones too once a file has them
            for column in ("input_slew", "load") + moments.RAW[:-1]:
                if column not in old:
                    continue
                if column in moments.INTEGERS:
                    expected = int(old[column])
                elif column in moments.KEYS:
                    expected = float(old[column])
                else:
                    expected = moments.rounded(float(old[column]))
                if row[column] != expected:
                    raise MonteCarloError(f"{point}, {row['edge']}: {column} is {row[column]!r} from the samples against "
                                          f"{expected!r} committed")
            rows.append(row | {"run": old["run"]})
    if committed:
        raise MonteCarloError(f"{name}: committed rows without samples at {sorted(committed)}")
    return rows


# Decks that CI reruns

RERUN = (("sky130_fd_sc_hd__inv_8", "tt_025C_0v90"),)
RERUN_FIGURES = ("mean_delay", "sigma_delay", "mean_slew", "sigma_slew")
RERUN_SHARE = 0.01
RERUN_SECONDS = 0.5e-12


def block_figures(delays, slews):
    delays, slews = np.asarray(delays, float), np.asarray(slews, float)
    return {"mean_delay": float(delays.mean()), "sigma_delay": float(delays.std(ddof=1)),
            "mean_slew": float(slews.mean()), "sigma_slew": float(slews.std(ddof=1))}


def rerun_rows(cell, points, run):
    """Figures of the first block of every point, whose final decks CI runs again."""
    rows = []
    for entry in points.values():
        first = [settle for start, settle in entry.settles if start == 0]
        if len(first) != 1:
            raise MonteCarloError(f"{cell} {entry.state.key} at {entry.slew:.4g} s has no window for its first block")
        count = min(BLOCK, entry.count)
        for edge in EDGES:
            rows.append(dict(cell=arcs_module.short_name(cell), state=entry.state.key, edge=edge, input_slew=entry.slew,
                             load=entry.load, samples=count, settle=first[0], run=run,
                             **block_figures(entry.delays[edge][:count], entry.slews[edge][:count])))
    return rows


def describe(key):
    state, slew, load, edge = key
    return f"{state} at {slew * 1e9:.4g} ns, {load * 1e15:.4g} fF, {edge}"


def rerun_departure(fresh, committed):
    """Largest departure of rerun figures from committed ones, as a share of the allowance of 1% or 0.5 ps, with the figure
    that gave it. A figure missing on either side is an error."""
    worst = (0.0, "")
    for key, figures in committed.items():
        if key not in fresh:
            raise MonteCarloError(f"the rerun has no figures for {key}")
        for name in RERUN_FIGURES:
            expected, found = figures[name], fresh[key][name]
            if not (math.isfinite(expected) and math.isfinite(found)):
                raise MonteCarloError(f"{key} {name} is not a number")
            share = abs(found - expected) / max(RERUN_SHARE * abs(expected), RERUN_SECONDS)
            if share > worst[0] or not worst[1]:
                worst = (share, f"{describe(key)} {name} {expected * 1e12:.3f} ps against {found * 1e12:.3f} ps")
    extra = set(fresh) - set(committed)
    if extra:
        raise MonteCarloError(f"the rerun has figures that were not committed: {sorted(extra)}")
    return worst


# Held-out points

HELD_OUT_COLUMNS = ("corner", "cell", "state", "point", "edge", "input_slew", "load", "samples", "nominal_delay", "nominal_slew",
                    "mean_delay", "sigma_delay", "skewness_delay", "skewness_low_delay", "skewness_high_delay",
                    "mean_slew", "sigma_slew", "skewness_slew", "skewness_low_slew", "skewness_high_slew", "run")
HELD_OUT_GENERATOR = "heskew montecarlo held-out points (heskew/montecarlo.py)"
INTERVAL = (2.5, 97.5)


def held_out_state(cell):
    """The fixed arc state of a cell whose fits are held to direct runs: its first."""
    return arcs_module.cell_arcs(cell)[0]


# Points between Monte Carlo slews at a Monte Carlo load. inv_8 and nand3_2 got a second one before the held-out set was
# planned, and the plan of run 2026-12-20-e gave a21oi_1, xnor2_1 and mux2i_1 one each. Their committed runs stay. The
# later cells have only the load point, which lies between slews as well.
SLEW_POINTS = {"inv_8": 2, "nand3_2": 2, "a21oi_1": HELD_OUT_POINTS, "xnor2_1": HELD_OUT_POINTS, "mux2i_1": HELD_OUT_POINTS}

# The point between Monte Carlo loads, whose output-slew figures the gate holds as well
LOAD_POINT = "load"


def held_out_points(cell):
    """Held-out points between Monte Carlo slews of a cell at every corner."""
    return SLEW_POINTS.get(arcs_module.short_name(cell), 0)


def held_out_labels(cell):
    return [str(rank) for rank in range(1, held_out_points(cell) + 1)] + [LOAD_POINT]


def load_point(grid):
    """Halfway between the first two Monte Carlo loads in ln C, and halfway in slew across the grid interval that holds the
    middle of the slew range in ln s. Every grid slew is a Monte Carlo slew, so the point lies off them, and the load
    model and the slew interpolation there weigh their four raw points alike. The rule reads only the grid."""
    slews, loads = grid_subset(grid)
    middle = math.sqrt(slews[0] * slews[-1])
    k = min(max(position for position in range(len(slews)) if slews[position] <= middle), len(slews) - 2)
    return (slews[k] + slews[k + 1]) / 2, math.sqrt(loads[0] * loads[1])


def held_out_point(grid, rows, state_fits, rank=1):
    """Between the two Monte Carlo slews where the delay sigma fit misses its points most, at the load where it misses most,
    or with rank 2 in the interval where it misses most among those that share no slew with the first. The slew is the
    grid slew nearest the middle of the interval, or the middle itself where the grid has none."""
    slews = sorted({row["input_slew"] for row in rows})
    worst = {}
    for row in rows:
        fit = state_fits[row["edge"], "delay", "sigma"].fit
        miss = abs(float(fit.at(row["input_slew"], row["load"])) - row["sigma_delay"]) / row["error_sigma_delay"]
        where = (row["input_slew"], row["load"])
        worst[where] = max(worst.get(where, 0.0), miss)
    loads = sorted({load for _, load in worst})
    scored = [((max(worst[slews[k], load], worst[slews[k + 1], load]), -k, -load_number), k, load)
              for k in range(len(slews) - 1) for load_number, load in enumerate(loads)]
    # Intervals that share a slew with one already taken are passed over, so that a second point looks elsewhere
    ranked = []
    for _, k, load in sorted(scored, reverse=True):
        if all(abs(k - other) > 1 for other, _ in ranked):
            ranked.append((k, load))
    if not 1 <= rank <= len(ranked):
        raise MonteCarloError(f"no held-out point of rank {rank} among {len(ranked)} slew intervals")
    k, load = ranked[rank - 1]
    low, high = slews[k], slews[k + 1]
    middle = math.sqrt(low * high)
    inside = [slew for slew in grid[0] if low * (1 + 1e-9) < slew < high * (1 - 1e-9)]
    slew = min(inside, key=lambda value: abs(math.log(value / middle))) if inside else middle
    return slew, load


def interval(values, resamples=1000, seed=None):
    values = np.asarray(values, float)
    picks = np.random.default_rng(statistics.SEED if seed is None else seed).integers(0, len(values), size=(resamples, len(values)))
    _, _, skewness = statistics.moments(values[picks], "held-out bootstrap")
    return tuple(float(value) for value in np.percentile(skewness, INTERVAL))


def held_out_rows(corner, cell, entry, run, label="1"):
    return [held_out_row(corner, cell, entry, run, label, edge) for edge in EDGES]


def held_out_row(corner, cell, entry, run, label, edge):
    point = statistics.point_moments(entry.delays[edge], entry.slews[edge], entry.nominal.delay[edge], entry.nominal.slew[edge])
    row = dict(corner=corner, cell=arcs_module.short_name(cell), state=entry.state.key, point=str(label), edge=edge,
               input_slew=entry.slew,
               load=entry.load, samples=point.samples, nominal_delay=point.delay.nominal, nominal_slew=point.slew.nominal, run=run)
    for quantity, values in (("delay", entry.delays[edge]), ("slew", entry.slews[edge])):
        figures = getattr(point, quantity)
        low, high = interval(values)
        row |= {f"mean_{quantity}": figures.mean, f"sigma_{quantity}": figures.sigma, f"skewness_{quantity}": figures.skewness,
                f"skewness_low_{quantity}": low, f"skewness_high_{quantity}": high}
    return row


RERUN_COLUMNS = ("cell", "state", "edge", "input_slew", "load", "samples", "settle", "run") + RERUN_FIGURES
RERUN_GENERATOR = "heskew montecarlo, decks that CI runs again (heskew/montecarlo.py)"
HELD_OUT_NUMBERS = HELD_OUT_COLUMNS[5:-1]
RERUN_NUMBERS = ("input_slew", "load", "samples", "settle") + RERUN_FIGURES


# The run, state by state

def state_samples(engine, build, cell, tables, grid, fresh=False):
    """Samples of one state, from the build folder when it holds exactly the wanted points."""
    path = samples_path(build, engine.corner.name, cell, tables.state.key)
    slews, loads = grid_subset(grid)
    wanted = {(tables.state.key, slew, load) for slew in slews for load in loads}
    if path.is_file() and not fresh:
        points = read_samples(path, tables.state)
        if set(points) == wanted and all(entry.count == SAMPLES for entry in points.values() if not entry.failure):
            return points, False
    points, outcomes = run_points(engine, cell, tables, [(slew, load) for slew in slews for load in loads], SAMPLES)
    save_samples(path, points, outcomes)
    return read_samples(path, tables.state), True


def raw_rows(frame_rows):
    """Rows with raw moments, without the fitted columns, which every write computes afresh."""
    return [{name: value for name, value in row.items() if name not in moments.FITTED} for row in frame_rows if row.get("samples")]


def finished_states(rows, cell, grid):
    slews, loads = grid_subset(grid)
    wanted = len(slews) * len(loads) * len(EDGES)
    counts = {}
    for row in rows:
        if row["cell"] == cell:
            counts[row["state"]] = counts.get(row["state"], 0) + 1
    return {state for state, count in counts.items() if count == wanted}


def write_corner(folder, corner, cells, grids, committed, rows, left_out=(), slew_left_out=()):
    """The moments file and fits file of a corner from raw rows, refitting every state. A cell left out at the corner as a
    whole keeps its fits in the fits file and has no fitted figures in the moments file."""
    # Every cell that has rows, so that a run over some cells keeps the others
    shorts = {row["cell"] for row in rows} | {arcs_module.short_name(cell) for cell in cells}
    every, fit_rows, misses = [], [], {}
    for cell in [cell for cell in arcs_module.CELLS if arcs_module.short_name(cell) in shorts]:
        short = arcs_module.short_name(cell)
        grid = grids[corner, short]
        result = flow.committed_result(Path(committed) / f"heskew__{corner}.lib", cell, corner, grid)
        mine = [row for row in rows if row["cell"] == short]
        by_state = {}
        for key in sorted(finished_states(mine, short, grid)):
            if key not in result.tables:
                raise MonteCarloError(f"{short} {key} has moments but no nominal tables in {committed}")
            by_state[key] = tables.fit_state(short, key, mine)
            kept = None if (short, corner) in left_out else by_state[key]
            every += tables.grid_rows(short, key, grid, result.tables[key], mine, kept, (short, corner) not in slew_left_out)
            failed = [f"{edge} {quantity} {figure} {entry.check.statistic / entry.check.degrees_of_freedom:.2f}"
                      for (edge, quantity, figure), entry in by_state[key].items() if not entry.check.passed]
            if failed:
                misses[short, key] = failed
        fit_rows += tables.fit_rows(short, by_state)
    moments.write(moments.path_for(folder, corner), corner, every)
    tables.write_fits(tables.path_for(folder, corner), corner, fit_rows)
    return misses


def rederive(kit, corner_names, grids, committed, build, folder, workers=None, report=print, left_out=(), slew_left_out=()):
    """Every committed state's raw rows again from its samples, which the build folder or its cache gives or a run of the
    same decks makes, and the corner's files written anew with the current representation."""
    build, folder = Path(build), Path(folder)
    for corner_name in corner_names:
        corner = kit_module.corner(corner_name)
        engine = Engine.for_corner(kit, corner, build / "models", workers=workers, run_root=build / "run", cache_root=build / "cache")
        path = moments.path_for(folder, corner_name)
        rows = raw_rows(moments.rows_of(moments.read(path)))
        fresh, shorts = [], sorted({row["cell"] for row in rows})
        for short in shorts:
            cell = kit.cell_name(short)
            grid = grids[corner_name, short]
            result = flow.committed_result(Path(committed) / f"heskew__{corner_name}.lib", cell, corner_name, grid)
            for key in sorted(finished_states(rows, short, grid)):
                spent = engine.core_seconds
                _, simulated = state_samples(engine, build, cell, result.tables[key], grid)
                fresh += rederive_state(build, corner_name, cell, key, grid, rows)
                report(f"{short} {key} {corner_name}: rederived, samples {'simulated again' if simulated else 'saved'}, "
                       f"{engine.core_seconds - spent:.0f} core-seconds", flush=True)
        done = {(row["cell"], row["state"]) for row in fresh}
        kept = [row for row in rows if (row["cell"], row["state"]) not in done]
        write_corner(folder, corner_name, [kit.cell_name(short) for short in shorts], grids, committed, kept + fresh, left_out,
                     slew_left_out)


def campaign(kit, corner_names, cells, grids, committed, build, folder, run, workers=None, held_out=True, report=print,
             left_out=(), tables_too=True, slew_left_out=()):
    build, folder = Path(build), Path(folder)
    failures = {}
    for corner_name in corner_names:
        corner = kit_module.corner(corner_name)
        engine = Engine.for_corner(kit, corner, build / "models", workers=workers, run_root=build / "run", cache_root=build / "cache")
        path = moments.path_for(folder, corner_name)
        rows = raw_rows(moments.rows_of(moments.read(path))) if path.is_file() else []
        for cell in cells:
            short = arcs_module.short_name(cell)
            grid = grids[corner_name, short]
            result = flow.committed_result(Path(committed) / f"heskew__{corner_name}.lib", cell, corner_name, grid)
            for key, state_tables in result.tables.items():
                if key in finished_states(rows, short, grid) or not tables_too:
                    continue
                started, spent = time.perf_counter(), engine.core_seconds
                points, simulated = state_samples(engine, build, cell, state_tables, grid)
                found, failed = point_rows(cell, grid, points, run)
                if failed:
                    failures[corner_name, short, key] = failed
                    report(f"{short} {key} {corner_name}: left out, {'; '.join(failed)}", flush=True)
                    continue
                rows = [row for row in rows if not (row["cell"] == short and row["state"] == key)] + found
                misses = write_corner(folder, corner_name, cells, grids, committed, rows, left_out, slew_left_out)
                if (cell, corner_name) in RERUN:
                    moments.write_table(folder / f"rerun__{corner_name}.csv", RERUN_GENERATOR, RERUN_COLUMNS,
                                        rerun_rows(cell, points, run), ("state", "edge", "input_slew", "load"))
                miss = f", residual misses {', '.join(misses[short, key])}" if (short, key) in misses else ""
                report(f"{short} {key} {corner_name}: {'simulated' if simulated else 'from the build folder'}, "
                       f"{time.perf_counter() - started:.0f} s, {engine.core_seconds - spent:.0f} core-seconds{miss}", flush=True)
            if held_out:
                run_held_out(engine, build, folder, cell, grid, result, rows, run, report)
        if rows:
            write_corner(folder, corner_name, cells, grids, committed, rows, left_out, slew_left_out)
    return failures


def run_held_out(engine, build, folder, cell, grid, result, rows, run, report=print):
    short = arcs_module.short_name(cell)
    state = held_out_state(cell)
    path = folder / "held_out.csv"
    corner = engine.corner.name
    mine = [row for row in rows if row["cell"] == short and row["state"] == state.key]
    if state.key not in finished_states(rows, short, grid) or state.key not in result.tables:
        report(f"{short} {corner}: no held-out run, {state.key} has no finished moments", flush=True)
        return
    state_fits = tables.fit_state(short, state.key, mine)
    for label in held_out_labels(cell):
        existing = moments.read_table(path, HELD_OUT_GENERATOR, HELD_OUT_COLUMNS, HELD_OUT_NUMBERS) if path.is_file() else []

        # A committed run stands wherever the rule would put the point now, so that a later choice of form can't move a
        # miss away
        if any(row["corner"] == corner and row["cell"] == short and row["state"] == state.key and row["point"] == label
               for row in existing):
            continue
        slew, load = load_point(grid) if label == LOAD_POINT else held_out_point(grid, mine, state_fits, int(label))
        started, spent = time.perf_counter(), engine.core_seconds
        points, outcomes = run_points(engine, cell, result.tables[state.key], [(slew, load)], HELD_OUT_SAMPLES, "held out")
        (entry,) = points.values()
        if entry.failure:
            raise MonteCarloError(f"held-out point of {short} at {corner} failed: {entry.failure}")
        save_samples(samples_path(build, corner, cell, f"{state.key}-{label}", "held out"), points, outcomes)
        moments.write_table(path, HELD_OUT_GENERATOR, HELD_OUT_COLUMNS, existing + held_out_rows(corner, cell, entry, run, label),
                            ("corner", "cell", "state", "point", "edge"))
        report(f"{short} {state.key} {corner}: held out point {label} at {slew * 1e9:.4g} ns, {load * 1e15:.4g} fF, "
               f"{time.perf_counter() - started:.0f} s, {engine.core_seconds - spent:.0f} core-seconds", flush=True)


def rerun_check(kit, folder, grids, committed, build, workers=None, report=print):
    """The committed first blocks run again unchanged. Returns the largest departure as a share of the allowance."""
    build, worst = Path(build), (0.0, "")
    for cell, corner_name in RERUN:
        short = arcs_module.short_name(cell)
        rows = moments.read_table(Path(folder) / f"rerun__{corner_name}.csv", RERUN_GENERATOR, RERUN_COLUMNS, RERUN_NUMBERS)
        grid = grids[corner_name, short]
        result = flow.committed_result(Path(committed) / f"heskew__{corner_name}.lib", cell, corner_name, grid)
        corner = kit_module.corner(corner_name)
        engine = Engine.for_corner(kit, corner, build / "models", workers=workers, run_root=build / "run", cache_root=build / "cache")
        chosen, committed_figures = {}, {}
        for row in rows:
            if row["cell"] != short:
                raise MonteCarloError(f"rerun row of {row['cell']} in the file of {short}")
            tables = result.tables[row["state"]]
            key = (row["state"], row["input_slew"], row["load"])
            if key not in chosen:
                first = blocks(cell, corner_name, tables.state, row["input_slew"], row["load"],
                               nominal_window(tables, row["input_slew"], row["load"]), int(row["samples"]))[0]
                chosen[key] = replace(first, settle=row["settle"])
            committed_figures[(*key, row["edge"])] = {name: row[name] for name in RERUN_FIGURES}
        block_list = list(chosen.values())
        results = engine.run([engine.deck(block) for block in block_list])
        fresh = {}
        for key, block, result_of in zip(chosen, block_list, results):
            records = block_records(block, result_of)
            if any(not record.complete() for record in records):
                raise MonteCarloError(f"rerun of {short} {block.part} has a sample without a crossing")
            for edge in EDGES:
                fresh[(*key, edge)] = block_figures([record.delay[edge] for record in records],
                                                    [record.slew[edge] for record in records])
        share, where = rerun_departure(fresh, committed_figures)
        report(f"{short} {corner_name}: {len(block_list)} decks of {block_list[0].count} samples again, largest departure "
               f"{share:.3f} of the 1% or 0.5 ps allowance ({where})", flush=True)
        worst = max(worst, (share, where))
    return worst


def export_samples(build, corner, cell, key, slew_index, load_index, grid, run, path):
    """Raw samples of one Monte Carlo point as a small CSV, for the hand check of the moments file."""
    state = next(state for state in arcs_module.cell_arcs(cell) if state.key == key)
    points = read_samples(samples_path(Path(build), corner, cell, key), state)
    slew, load = grid[0][slew_index], grid[1][load_index]
    entry = points.get((key, slew, load))
    if entry is None:
        raise MonteCarloError(f"{arcs_module.short_name(cell)} {key} at {corner} has no Monte Carlo point at grid slew "
                              f"{slew_index} and load {load_index}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as handle:
        handle.write(f"# heskew montecarlo-samples (heskew/montecarlo.py), raw samples of {arcs_module.short_name(cell)} {key} "
                     f"at {corner}, input slew {slew!r} s, load {load!r} F, run {run}. Times in seconds.\n")
        handle.write("sample,delay_rise,slew_rise,delay_fall,slew_fall\n")
        for number in range(entry.count):
            values = [entry.delays["rise"][number], entry.slews["rise"][number], entry.delays["fall"][number],
                      entry.slews["fall"][number]]
            handle.write(",".join([str(number)] + [repr(float(value)) for value in values]) + "\n")
    return path
