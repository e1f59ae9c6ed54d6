import argparse
import json
import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from . import chain, decks, driver_model, flow, kit as kit_module, montecarlo, nominal, waveform
from . import moments as moments_module
from .paths import Path as ChainPath, Stage
from .runner import Deck
from .statistics import SEED as BOOTSTRAP_SEED

CELLS = tuple(arcs_module.CELLS)
EDGES = chain.EDGES

# Shares at which the chosen driver shape has its corners
SHAPE_SHARES = (0.0, 0.05, 0.2, 0.5, 0.8, 0.9, 0.95, 0.98, 1.0)

# Pin capacitance definitions, by point and charge window
DEFINITIONS = ("full-light", "full-middle", "half-light", "half-middle", "span-middle", "output-middle")

# Quiet time of the first study pass per corner, rerun four times longer where short
SETTLE = {"tt_025C_1v80": 5e-9, "tt_025C_1v20": 15e-9, "tt_025C_0v90": 60e-9}


class StudyError(RuntimeError):
    pass


def geometric_middle(low, high):
    return math.sqrt(low * high)


# Mid points of each cell's grid

def grid_points(kit, corner, cells, build, workers=None, shape=None):
    """Lightest and middle slew and load of each cell, from the same sizing pass that sets the nominal grid."""
    path = Path(build) / "study" / f"points__{corner.name}.json"
    if path.is_file():
        return json.loads(path.read_text())
    low, high = nominal.SLEW_RANGE[corner.name]
    found = {}
    for cell in cells:
        simulator = nominal.Simulator(kit, corner, cell, run_root=Path(build) / "run", cache_root=Path(build) / "cache",
                                      model_folder=Path(build) / "models", workers=workers, shape=shape)
        largest, _ = nominal.size_loads(simulator, arcs_module.cell_arcs(cell), corner)
        found[cell] = {"light_slew": low, "light_load": nominal.LEAST_LOAD, "middle_slew": geometric_middle(low, high),
                       "middle_load": geometric_middle(nominal.LEAST_LOAD, largest), "largest_load": largest}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(found, indent=1) + "\n")
    return found


# Driver and receiver pairs

def stage(state, extra):
    return Stage(state.cell, state.related_pin, state.pin, state.side, extra)


def pairs(cells, points):
    """Every arc state of every cell drives one state of every cell, each at its middle load."""
    found = []
    for number, driver in enumerate(state for cell in cells for state in arcs_module.cell_arcs(cell)):
        for cell in cells:
            states = arcs_module.cell_arcs(cell)
            receiver = states[number % len(states)]
            found.append((driver, receiver,
                          ChainPath("pair", points[driver.cell]["middle_slew"],
                                    (stage(driver, points[driver.cell]["middle_load"]),
                                     stage(receiver, points[receiver.cell]["middle_load"])))))
    return found


def measured_edges(nets):
    """The real edge on the net between driver and receiver, as a shape per net edge."""
    return {edge: waveform.from_levels(nets[1].levels[edge], chain.LEVELS) for edge in EDGES}


def receiver_delay(nets, receiver, first, input_edge):
    """Receiver delay from its input net (position first) to the next net, for an input edge."""
    output_edge = receiver.output_edge(input_edge)
    return nets[first + 1].time[output_edge] - nets[first].time[input_edge]


def driver_figures(nets, driver, net_edge):
    """Driver delay and output slew for the input edge that makes the given net edge."""
    input_edge = next(edge for edge in EDGES if driver.output_edge(edge) == net_edge)
    return nets[1].time[net_edge] - nets[0].time[input_edge], nets[1].slew[net_edge]


def summary(errors):
    values = np.asarray(errors, float) * 100
    if not len(values):
        raise StudyError("no error to summarise")
    if not np.all(np.isfinite(values)):
        raise StudyError("an error to summarise is not a finite number")
    return {"count": int(len(values)), "median": float(np.median(values)), "mean_abs": float(np.mean(abs(values))),
            "low": float(np.min(values)), "high": float(np.max(values)),
            "p05": float(np.percentile(values, 5)), "p95": float(np.percentile(values, 95))}


# Waveform study

def waveform_study(kit, corner, cells, points, build, workers=None, driver_shape=None, candidates=None):
    models = chain.model_lines(kit, corner, folder=Path(build) / "models")
    run_root, cache_root = Path(build) / "run", Path(build) / "cache"
    driver_shape = driver_shape or waveform.RAMP
    found = pairs(cells, points)

    # Real edges between stages
    runs = [chain.Run(path, path.input_slew, driver_shape, record=(1,)) for _, _, path in found]
    real = chain.run(kit, corner, runs, SETTLE[corner.name], models, run_root, cache_root, workers, title="pair")
    edges = [measured_edges(nets) for nets in real]

    # Receivers alone at equal 20 to 80% time
    sources = {"ramp": lambda shapes: waveform.RAMP, "replay": lambda shapes: (shapes["rise"], shapes["fall"])}
    for name, shape in (candidates or {}).items():
        sources[name] = (lambda fixed: lambda shapes: fixed)(shape)
    alone, keys = [], []
    for (driver, receiver, path), nets, shapes in zip(found, real, edges):
        single = ChainPath("receiver", 1e-9, (path.stages[1],))
        slews = (nets[1].slew["rise"], nets[1].slew["fall"])
        for name, source in sources.items():
            alone.append(chain.Run(single, slews, source(shapes)))
            keys.append(name)
    single_nets = chain.run(kit, corner, alone, SETTLE[corner.name], models, run_root, cache_root, workers, title="receiver")

    rows = []
    position = 0
    for (driver, receiver, path), nets in zip(found, real):
        for name in sources:
            one = single_nets[position]
            position += 1
            for edge in EDGES:
                truth = receiver_delay(nets, receiver, 1, edge)
                rows.append({"corner": corner.name, "driver": f"{arcs_module.short_name(driver.cell)}/{driver.key}",
                             "receiver": f"{arcs_module.short_name(receiver.cell)}/{receiver.key}", "source": name,
                             "input_edge": edge, "slew": nets[1].slew[edge], "real": truth,
                             "alone": receiver_delay(one, receiver, 0, edge)})
    for row in rows:
        row["error"] = row["alone"] / row["real"] - 1
    return rows, edges


# Pin capacitance study

def definitions(charges, vdd):
    """Capacitance by each window, from the charges of one input edge with the input's travel at the output crossing."""
    try:
        return chain.capacitances(charges, vdd)
    except chain.ChainError as error:
        raise StudyError(str(error)) from None


def capacitance_study(kit, corner, cells, points, build, shape, workers=None):
    models = chain.model_lines(kit, corner, folder=Path(build) / "models")
    run_root, cache_root = Path(build) / "run", Path(build) / "cache"
    runs, keys = [], []
    for cell in cells:
        for state in arcs_module.cell_arcs(cell):
            for where in ("light", "middle"):
                single = ChainPath("pin", 1e-9, (stage(state, points[cell][f"{where}_load"]),))
                runs.append(chain.Run(single, points[cell][f"{where}_slew"], shape, charge=True))
                keys.append((state, where))
    results = chain.run(kit, corner, runs, SETTLE[corner.name], models, run_root, cache_root, workers, title="pin")

    by_pin = {}
    for (state, where), nets in zip(keys, results):
        for edge in EDGES:
            charges = chain.travelled(nets[0].charges[edge], edge, corner.vdd)
            for window, value in definitions(charges, corner.vdd).items():
                name = f"{window}-{where}"
                if name in DEFINITIONS:
                    by_pin.setdefault((state.cell, state.related_pin), {}).setdefault(name, {}).setdefault(edge, []).append(value)
    return {key: {name: {edge: statistics.fmean(values) for edge, values in by_edge.items()}
                  for name, by_edge in by_name.items()} for key, by_name in by_pin.items()}


def lumped_study(kit, corner, cells, points, build, shape, capacitance, workers=None):
    """Each driver into its middle load plus the receiver pin's capacitance by each definition, against the real receiver."""
    models = chain.model_lines(kit, corner, folder=Path(build) / "models")
    run_root, cache_root = Path(build) / "run", Path(build) / "cache"
    found = pairs(cells, points)
    real = chain.run(kit, corner, [chain.Run(path, path.input_slew, shape, record=(1,)) for _, _, path in found],
                     SETTLE[corner.name], models, run_root, cache_root, workers, title="pair")
    runs, keys = [], []
    for number, (driver, receiver, path) in enumerate(found):
        for name in DEFINITIONS:
            for edge in EDGES:
                extra = path.stages[0].extra + capacitance[receiver.cell, receiver.related_pin][name][edge]
                single = ChainPath("driver", path.input_slew, (stage(driver, extra),))
                runs.append(chain.Run(single, path.input_slew, shape))
                keys.append((number, name, edge))
    lumped = chain.run(kit, corner, runs, SETTLE[corner.name], models, run_root, cache_root, workers, title="driver")
    rows = []
    for (number, name, edge), nets in zip(keys, lumped):
        driver, receiver, _ = found[number]
        true_delay, true_slew = driver_figures(real[number], driver, edge)
        delay, slew = driver_figures(nets, driver, edge)
        rows.append({"corner": corner.name, "driver": f"{arcs_module.short_name(driver.cell)}/{driver.key}",
                     "receiver": f"{arcs_module.short_name(receiver.cell)}/{receiver.key}", "definition": name,
                     "net_edge": edge, "delay_error": delay / true_delay - 1, "slew_error": slew / true_slew - 1})
    return rows


# Share of the way from a straight ramp to the median real edge, chosen by the waveform study's delay errors
BLEND = 0.75


def recorded_edges(build, name, source="waveform"):
    """Real edges that a study recorded at a corner: the waveform study's, or the paired sigma study's."""
    if source == "waveform":
        path = Path(build) / "study" / f"edges__{name}.json"
        if not path.is_file():
            raise StudyError(f"{path} is missing: run the waveform step at {name} first")
        return [waveform.Shape(tuple(tuple(point) for point in points)) for points in json.loads(path.read_text())]
    path = Path(build) / "study" / f"pairs__{name}.json"
    if not path.is_file():
        raise StudyError(f"{path} is missing: run the sigma step at {name} first")
    return [waveform.Shape(tuple(tuple(point) for point in record[f"real_edges_{edge}"]))
            for record in json.loads(path.read_text()) for edge in EDGES]


def choose(build, corners, shares, output, weight=BLEND, source="waveform"):
    """The driver shape, a weight of the way from a straight ramp to the median of every recorded edge."""
    shapes = []
    for name in corners:
        shapes += recorded_edges(build, name, source)
    shape = waveform.blend(waveform.RAMP, waveform.median_shape(shapes, tuple(shares)), weight, tuple(shares)).normalised()
    start = shape.points[0][0]
    points = ", ".join(f"[{time - start:.3f}, {share:g}]" for time, share in shape.points)
    output.write_text(
        "# Input edge of every deck, as time and share of swing, scaled so that its 20 to 80% time is the table slew.\n"
        f"# Generated by python -m heskew.study choose, {weight:g} of the way from a straight ramp to the median of\n"
        f"# {len(shapes)} real edges of the {source} study at {', '.join(corners)}.\n"
        "# signoff/heskew.toml gives the same points to signoff as [models] waveform.\n"
        f"points = [{points}]\n")
    print(f"wrote {output}: {points}")
    return 0


# Paired stage sigma study

# The cells of the specification, which receive every driver
RECEIVERS = tuple(cell for cell in arcs_module.CELLS if arcs_module.short_name(cell) not in ("nand2_1", "buf_1"))
PAIR_SAMPLES = 200
PAIR_PURPOSE = "pair sigma"
PAIR_RESAMPLES = 1000

# A pair's sigma ratio must lie within this share of one, with an aim of half of it
RATIO_LIMIT = 0.10
RATIO_AIM = 0.05


def middle(index):
    return geometric_middle(index[0], index[-1])


def driver_state(cell, tables, grid):
    """The arc state of a driver with the slowest output edges at the middle of its grid, by the committed tables."""
    slew, load = middle(grid[0]), middle(grid[1])
    return max(arcs_module.cell_arcs(cell), key=lambda state: sum(tables[state.key].at("slew", edge, slew, load)
                                                                    for edge in EDGES))


def sigma_pairs(results, grids, corner):
    """Each of the eight cells drives one arc state of each cell of the specification, the receiver's state turning with
    the driver, each stage at the middle load of its own grid."""
    found = []
    for number, cell in enumerate(CELLS):
        short = arcs_module.short_name(cell)
        grid = grids[corner, short]
        driver = driver_state(cell, results[cell].tables, grid)
        for receiver_cell in RECEIVERS:
            states = arcs_module.cell_arcs(receiver_cell)
            receiver = states[number % len(states)]
            receiver_grid = grids[corner, arcs_module.short_name(receiver_cell)]
            found.append((driver, receiver,
                          ChainPath("pair", middle(grid[0]), (stage(driver, middle(grid[1])),
                                                              stage(receiver, middle(receiver_grid[1]))))))
    return found


def pair_name(driver, receiver):
    return f"{arcs_module.short_name(driver.cell)}/{driver.key} into {arcs_module.short_name(receiver.cell)}/{receiver.key}"


@dataclass(frozen=True)
class PairBlock(montecarlo.Block):
    """Samples of a receiver on one input source. The seed leaves the source out, so every source of a pair gets the
    same draws."""
    source: str = ""
    shapes: tuple = ()
    label: str = ""

    @property
    def part(self):
        return self.label


class PairEngine(montecarlo.Engine):
    def deck(self, block, mismatch=True):
        if not mismatch:
            raise StudyError("the pair study has no mismatch-free decks")
        per_dut = self.kit.transistors(block.cell)
        points = [decks.Point(block.state, block.slew, block.load, block.settle)] * block.count
        options = f"{self.options}\n.options seed={block.seed}"
        text = decks.deck_text(self.kit, self.corner, block.cell, list(arcs_module.CELLS[block.cell][1]), points, block.purpose,
                               f"{block.label} {block.source} samples {block.first} to {block.first + block.count - 1}",
                               self.models, options, block.shapes, block.step)
        name = f"pair-{arcs_module.short_name(block.cell)}-{self.corner.name}-{block.source}-{block.first}"
        return Deck(name, text, per_dut * block.count)


def pair_step(inputs, settle):
    """The print step of every deck of a pair: that of the slowest first window among the real edge and the driver
    waveform's slews, the ladder's among them, so that a run of some sources makes the same decks as a run of all."""
    return max(decks.time_step([decks.stimulus(slews, settle, shapes=shapes)]) for name, (slews, shapes) in inputs.items()
               if name in ("real", "shape") or name.startswith("shape-x"))


def pair_blocks(kit, corner, driver, receiver, load, inputs, settle, samples=PAIR_SAMPLES, cap=400):
    """Blocks of every source of one pair, all with the pair's print step."""
    size = block_size(kit, receiver, cap)
    step = pair_step(inputs, settle)
    label = pair_name(driver, receiver)
    return [PairBlock(receiver.cell, corner.name, receiver, slews, load, PAIR_PURPOSE, first, min(size, samples - first),
                      settle, step, source, shapes, label)
            for source, (slews, shapes) in inputs.items() for first in range(0, samples, size)]


def paired_ratio(model, real, resamples=PAIR_RESAMPLES, seed=None):
    """Ratio of the model's sigma to the real edge's, with a 95% interval from resampling both with the same picks."""
    model, real = np.asarray(model, float), np.asarray(real, float)
    if model.shape != real.shape or model.ndim != 1 or len(model) < 3:
        raise StudyError("paired samples need two equal runs of three or more")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(real))):
        raise StudyError("a paired sample is not a finite number")
    spread = real.std(ddof=1)
    if not spread > 0:
        raise StudyError("the real edge's samples have no spread")
    picks = np.random.default_rng(BOOTSTRAP_SEED if seed is None else seed).integers(0, len(real), size=(resamples, len(real)))
    spreads = real[picks].std(axis=1, ddof=1)
    if not np.all(spreads > 0):
        raise StudyError("a resample of the real edge's samples has no spread")
    ratios = model[picks].std(axis=1, ddof=1) / spreads
    low, high = np.percentile(ratios, (2.5, 97.5))
    return float(model.std(ddof=1) / spread), float(low), float(high)


@dataclass
class PairSetting:
    """Nominal figures of one pair: the real edge on the net between the stages, the driver alone into a lumped load, and
    the input level at the receiver's output crossing, on the shape and on the real edge, by net edge."""
    driver: object
    receiver: object
    path: object
    real_slews: dict
    real_edges: dict
    lumped_slews: dict
    lumped_edges: dict
    heavier: dict
    shape_levels: dict
    real_levels: dict
    settle: float
    vdd: float
    switching: dict
    switched_edges: dict

    @property
    def label(self):
        return pair_name(self.driver, self.receiver)


# Multiples of the receiver pin's capacitance in the lumped loads of each driver alone
PIN_MULTIPLES = (1.0, 1.5, 2.0, 3.0, 4.0)


def lumped_runs(found, results, multiples=PIN_MULTIPLES):
    """Each driver alone into its middle load and a multiple of the receiver pin's capacitance for that net edge."""
    runs = []
    for driver, receiver, path in found:
        capacitance = results[receiver.cell].capacitance[receiver.related_pin]
        for multiple in multiples:
            for edge in EDGES:
                extra = path.stages[0].extra + multiple * capacitance[edge]
                runs.append(chain.Run(ChainPath("driver", path.input_slew, (stage(driver, extra),)), path.input_slew,
                                      waveform.driver(), record=(1,)))
    return runs


def pair_settings(kit, corner, grids, committed, build, workers=None, candidates=True):
    """Nominal figures of every pair at a corner. Without candidates, only the real edges and the windows, which are all
    that the real edge and the driver waveform need."""
    build = Path(build)
    results = {cell: flow.committed_result(Path(committed) / f"heskew__{corner.name}.lib", cell, corner.name,
                                           grids[corner.name, arcs_module.short_name(cell)]) for cell in CELLS}
    found = sigma_pairs(results, grids, corner.name)
    models = chain.model_lines(kit, corner, folder=build / "models")
    run_root, cache_root = build / "run", build / "cache"

    # Nominal edges between driver and receiver, and of each driver alone
    real = chain.run(kit, corner, [chain.Run(path, path.input_slew, waveform.driver(), record=(1,)) for _, _, path in found],
                     SETTLE[corner.name], models, run_root, cache_root, workers, title="pair")
    edges = [{edge: waveform.from_levels(nets[1].levels[edge], chain.LEVELS) for edge in EDGES} for nets in real]
    windows = [montecarlo.WINDOW_FACTOR * decks.settle_time([(receiver_delay(nets, receiver, 1, edge),
                                                              nets[2].slew[receiver.output_edge(edge)]) for edge in EDGES])
               for (_, receiver, _), nets in zip(found, real)]
    if not candidates:
        return [PairSetting(driver, receiver, path, dict(nets[1].slew), real_edges, {}, {}, {}, {}, {}, settle, corner.vdd, {}, {})
                for (driver, receiver, path), nets, real_edges, settle in zip(found, real, edges, windows)]

    # The heaviest lumped loads hold the slowest edges of the study, so their first window is four times the others'
    lumped = chain.run(kit, corner, lumped_runs(found, results), 4 * SETTLE[corner.name], models, run_root, cache_root, workers,
                       title="driver")

    # Input level at each receiver's output crossing, on the shape and on the real edge
    level_runs = []
    for (_, _, path), nets, real_edges in zip(found, real, edges):
        single = ChainPath("receiver", 1e-9, (path.stages[1],))
        slews = (nets[1].slew["rise"], nets[1].slew["fall"])
        level_runs += [chain.Run(single, slews, waveform.driver(), charge=True),
                       chain.Run(single, slews, (real_edges["rise"], real_edges["fall"]), charge=True)]
    levels = [{edge: nets[0].charges[edge]["input_at_out"] for edge in EDGES}
              for nets in chain.run(kit, corner, level_runs, SETTLE[corner.name], models, run_root, cache_root, workers,
                                    title="level")]

    # Charge that each receiver draws across the band about its switching level on the shape, and each driver alone into
    # its middle load and that switching capacitance
    band_runs, bands = [], []
    for (_, _, path), nets, level in zip(found, real, levels[::2]):
        single = ChainPath("receiver", 1e-9, (path.stages[1],))
        bands.append(tuple(driver_model.band_edges(driver_model.input_share(level[edge], corner.vdd, edge)) for edge in EDGES))
        band_runs.append(chain.Run(single, (nets[1].slew["rise"], nets[1].slew["fall"]), waveform.driver(), charge=True,
                                   bands=bands[-1]))
    switching = []
    for nets, band in zip(chain.run(kit, corner, band_runs, SETTLE[corner.name], models, run_root, cache_root, workers,
                                    title="band"), bands):
        switching.append({edge: abs(nets[0].charges[edge]["band1"] - nets[0].charges[edge]["band0"])
                          / ((high - low) * corner.vdd) for edge, (low, high) in zip(EDGES, band)})
    switch_runs = [chain.Run(ChainPath("driver", path.input_slew, (stage(driver, path.stages[0].extra + capacitance[edge]),)),
                             path.input_slew, waveform.driver(), record=(1,))
                   for (driver, _, path), capacitance in zip(found, switching) for edge in EDGES]
    switched = chain.run(kit, corner, switch_runs, 4 * SETTLE[corner.name], models, run_root, cache_root, workers,
                         title="driver")

    settings = []
    for number, ((driver, receiver, path), nets, real_edges) in enumerate(zip(found, real, edges)):
        per_pair = len(PIN_MULTIPLES) * len(EDGES)
        alone = {edge: lumped[per_pair * number + k][1] for k, edge in enumerate(EDGES)}
        heavier = {(multiple, edge): waveform.from_levels(lumped[per_pair * number + 2 * m + k][1].levels[edge], chain.LEVELS)
                   for m, multiple in enumerate(PIN_MULTIPLES) for k, edge in enumerate(EDGES)}
        settings.append(PairSetting(
            driver, receiver, path, dict(nets[1].slew), real_edges, {edge: alone[edge].slew[edge] for edge in EDGES},
            {edge: waveform.from_levels(alone[edge].levels[edge], chain.LEVELS) for edge in EDGES}, heavier,
            levels[2 * number], levels[2 * number + 1], windows[number], corner.vdd,
            switching[number], {edge: waveform.from_levels(switched[2 * number + k][1].levels[edge], chain.LEVELS)
                                for k, edge in enumerate(EDGES)}))
    return settings


# Shape slews of the ladder, as multiples of the real edge's 20 to 80% time
LADDER = (0.5, 0.71, 1.41, 2.0, 2.83)


def lumped_slew(setting, edge):
    """The candidate that the study also runs directly: the shape's slew at which it crosses the band about the
    receiver's switching level in the time that the driver, alone into its load and the receiver's pin capacitance,
    takes."""
    share = driver_model.input_share(setting.shape_levels[edge], setting.vdd, edge)
    return driver_model.effective_slew(setting.lumped_edges[edge], waveform.driver(), share)


def pair_sources(setting, ladder=LADDER, candidates=None):
    """Slews and shapes of the receiver's input, rising then falling, for each source: the real edge, the shape at the real
    edge's 20 to 80% time and at the ladder's multiples of it, the shape at the lumped candidate's slews, and each
    candidate shape at the real edge's 20 to 80% time."""
    shape = waveform.driver()
    real_slews = tuple(setting.real_slews[edge] for edge in EDGES)
    found = {"real": (real_slews, tuple(setting.real_edges[edge] for edge in EDGES)), "shape": (real_slews, (shape, shape))}
    for factor in ladder:
        found[f"shape-x{factor:g}"] = (tuple(factor * slew for slew in real_slews), (shape, shape))
    if setting.lumped_edges:
        found["lumped"] = (tuple(lumped_slew(setting, edge) for edge in EDGES), (shape, shape))
    for name, candidate in (candidates or {}).items():
        found[name] = (real_slews, (candidate, candidate))
    return found


def pair_samples(kit, corner, settings, sources, build, workers=None, samples=PAIR_SAMPLES, report=print, only=None):
    """Receiver delays of every pair on every source, or on the sources named by only, by label, source and input edge,
    and the core-seconds spent. Every source counts towards the print step of a pair's decks, run or not."""
    build = Path(build)
    engine = PairEngine.for_corner(kit, corner, build / "models", workers=workers, run_root=build / "run",
                                   cache_root=build / "cache")
    block_list = []
    for setting in settings:
        block_list += [block for block in pair_blocks(kit, corner, setting.driver, setting.receiver, setting.path.stages[1].extra,
                                                      sources[setting.label], setting.settle, samples)
                       if only is None or block.source in only]
    outcomes = montecarlo.run_blocks(engine, block_list)
    failed = [f"{outcome.block.label} {outcome.block.source}: {outcome.failure}" for outcome in outcomes if outcome.failure]
    if failed:
        raise StudyError(f"pair samples failed at {corner.name}: {'; '.join(failed)}")
    found = {}
    for outcome in sorted(outcomes, key=lambda outcome: outcome.block.first):
        block = outcome.block
        entry = found.setdefault(block.label, {}).setdefault(block.source, {edge: [] for edge in EDGES})
        for record in outcome.records:
            for edge in EDGES:
                entry[edge].append(record.delay[block.state.output_edge(edge)])
    report(f"{corner.name}: {len(settings)} pairs, {len(block_list)} decks, {engine.core_seconds:.0f} core-seconds of "
           "Monte Carlo not from the cache", flush=True)
    return {label: {source: {edge: np.array(values) for edge, values in by_edge.items()} for source, by_edge in by_source.items()}
            for label, by_source in found.items()}, engine.core_seconds


def pair_rows(corner, settings, sources, samples, run_name):
    """One row a pair and input edge, with each source's sigma ratio to the real edge and its mean-delay error."""
    rows = []
    for setting in settings:
        mine = samples[setting.label]
        for position, edge in enumerate(EDGES):
            real_delays = mine["real"][edge]
            row = {"corner": corner, "driver": f"{arcs_module.short_name(setting.driver.cell)}/{setting.driver.key}",
                   "receiver": f"{arcs_module.short_name(setting.receiver.cell)}/{setting.receiver.key}", "input_edge": edge,
                   "output_edge": setting.receiver.output_edge(edge), "real_slew": setting.real_slews[edge],
                   "samples": len(real_delays), "real_mean": float(real_delays.mean()),
                   "real_sigma": float(real_delays.std(ddof=1)), "run": run_name}
            for source, (slews, _) in sources[setting.label].items():
                if source == "real":
                    continue
                ratio, low, high = paired_ratio(mine[source][edge], real_delays)
                row |= {f"{source}_slew": slews[position], f"{source}_ratio": ratio, f"{source}_low": low,
                        f"{source}_high": high, f"{source}_delay_error": float(mine[source][edge].mean() / real_delays.mean() - 1)}
            rows.append(row)
    return rows


def setting_record(setting):
    """The nominal figures of a pair as plain numbers, for the study's files."""
    return {"label": setting.label, "vdd": setting.vdd, "settle": setting.settle,
            **{f"{name}_{edge}": value for name in ("real_slews", "lumped_slews", "shape_levels", "real_levels", "switching")
               for edge, value in getattr(setting, name).items()},
            **{f"{name}_{edge}": [list(point) for point in getattr(setting, name)[edge].points]
               for name in ("real_edges", "lumped_edges", "switched_edges") for edge in EDGES},
            **{f"pin_x{multiple:g}_{edge}": [list(point) for point in shape.points]
               for (multiple, edge), shape in setting.heavier.items()}}


# Command line

PAIR_GENERATOR = "python -m heskew.study sigma (heskew/study.py), the paired stage sigma study"
PAIR_COLUMNS = ("corner", "driver", "receiver", "input_edge", "output_edge", "real_slew", "samples", "real_mean", "real_sigma",
                "ratio", "low", "high", "delay_error", "run")
PAIR_NUMBERS = PAIR_COLUMNS[5:-1]


def committed_row(row):
    """A study row as the committed figures keep it: the driver model in use, the shape at the real edge's 20 to 80% time."""
    return {**{column: row[column] for column in PAIR_COLUMNS if column in row},
            "ratio": row["shape_ratio"], "low": row["shape_low"], "high": row["shape_high"], "delay_error": row["shape_delay_error"]}


def sigma_command(kit, corner_names, grids, committed, build, run_name, workers=None, folder="moments", candidates=None):
    import pandas
    for name in corner_names:
        corner = kit_module.corner(name)
        settings = pair_settings(kit, corner, grids, committed, build, workers)
        sources = {setting.label: pair_sources(setting, candidates=candidates) for setting in settings}
        samples, seconds = pair_samples(kit, corner, settings, sources, build, workers)
        rows = pair_rows(name, settings, sources, samples, run_name)
        study_folder = build / "study"
        write_rows(rows, study_folder / f"sigma__{name}.csv")
        (study_folder / f"pairs__{name}.json").write_text(json.dumps([setting_record(setting) for setting in settings]) + "\n")
        np.savez(study_folder / f"sigma__{name}.npz", **{f"{label}|{source}|{edge}": values for label, by_source in samples.items()
                                                          for source, by_edge in by_source.items() for edge, values in by_edge.items()})

        # Committed figures, replacing this corner's
        path = Path(folder) / "pairs.csv"
        kept = [row for row in read_pairs(path) if row["corner"] != name] if path.is_file() else []
        moments_module.write_table(path, PAIR_GENERATOR, PAIR_COLUMNS, kept + [committed_row(row) for row in rows],
                                   ("corner", "driver", "receiver", "input_edge"))
        frame = pandas.DataFrame(rows)
        for source in [column[:-len("_ratio")] for column in frame.columns if column.endswith("_ratio")]:
            ratios = frame[f"{source}_ratio"]
            print(f"{name} {source}: sigma ratio {ratios.min():.3f} to {ratios.max():.3f}, median {ratios.median():.3f}, "
                  f"{int(((ratios - 1).abs() > RATIO_LIMIT).sum())} of {len(ratios)} past {RATIO_LIMIT:.0%}", flush=True)
        print(f"{name}: {seconds:.0f} core-seconds not from the cache", flush=True)
    return 0


def block_size(kit, receiver, cap=400):
    return min(montecarlo.BLOCK, cap // kit.transistors(receiver.cell))


def read_pairs(path):
    rows = moments_module.read_table(path, PAIR_GENERATOR, PAIR_COLUMNS, PAIR_NUMBERS)
    for row in rows:
        row["samples"] = int(row["samples"])
    return rows


def write_rows(rows, path):
    import pandas
    path.parent.mkdir(parents=True, exist_ok=True)
    pandas.DataFrame(rows).to_csv(path, index=False)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m heskew.study")
    parser.add_argument("step", choices=("waveform", "choose", "capacitance", "sigma"))
    parser.add_argument("--build", default="build")
    parser.add_argument("--corners", nargs="*", default=[corner.name for corner in kit_module.CORNERS])
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--shape", default=None, help="TOML file of the driver shape to study with (default: a straight ramp)")
    parser.add_argument("--candidate", nargs="*", default=[], help="NAME=FILE of further shapes to drive receivers with")
    parser.add_argument("--shares", nargs="*", type=float, default=list(SHAPE_SHARES))
    parser.add_argument("--output", default=str(waveform.DRIVER_FILE))
    parser.add_argument("--weight", type=float, default=BLEND)
    parser.add_argument("--edges", choices=("waveform", "sigma"), default="waveform", help="which study's real edges choose reads")
    parser.add_argument("--run", default="", help="name of the run, for the sigma study's rows")
    parser.add_argument("--grids", default="lib/grids.toml")
    parser.add_argument("--committed", default="lib")
    parser.add_argument("--moments", default="moments", help="folder of the study's committed figures")
    arguments = parser.parse_args(argv)
    build = Path(arguments.build)
    if arguments.step == "choose":
        return choose(build, arguments.corners, arguments.shares, Path(arguments.output), arguments.weight, arguments.edges)
    kit = kit_module.find()
    shape = waveform.read(arguments.shape) if arguments.shape else waveform.RAMP
    candidates = {"chosen": shape} if arguments.shape else {}
    for item in arguments.candidate:
        label, _, file = item.partition("=")
        candidates[label] = waveform.read(file)
    if arguments.step == "sigma":
        if not arguments.run:
            raise StudyError("the sigma study needs --run NAME")
        return sigma_command(kit, arguments.corners, flow.read_grids(arguments.grids), arguments.committed, build,
                             arguments.run, arguments.workers, arguments.moments,
                             {label: shape for label, shape in candidates.items() if label != "chosen"})
    for name in arguments.corners:
        corner = kit_module.corner(name)
        points = grid_points(kit, corner, CELLS, build, arguments.workers)
        if arguments.step == "waveform":
            rows, edges = waveform_study(kit, corner, CELLS, points, build, arguments.workers, shape, candidates)
            write_rows(rows, build / "study" / f"waveform__{name}.csv")
            shapes = [edge[key] for edge in edges for key in EDGES]
            (build / "study" / f"edges__{name}.json").write_text(json.dumps([shape.points for shape in shapes]) + "\n")
            for source in sorted({row["source"] for row in rows}):
                figures = summary([row["error"] for row in rows if row["source"] == source])
                print(name, source, {key: round(value, 2) for key, value in figures.items()})
        else:
            capacitance = capacitance_study(kit, corner, CELLS, points, build, shape, arguments.workers)
            (build / "study" / f"capacitance__{name}.json").write_text(json.dumps(
                {f"{arcs_module.short_name(cell)}/{pin}": value for (cell, pin), value in capacitance.items()}, indent=1) + "\n")
            rows = lumped_study(kit, corner, CELLS, points, build, shape, capacitance, arguments.workers)
            write_rows(rows, build / "study" / f"capacitance__{name}.csv")
            for definition in DEFINITIONS:
                for kind in ("delay_error", "slew_error"):
                    figures = summary([row[kind] for row in rows if row["definition"] == definition])
                    print(name, definition, kind, {key: round(value, 2) for key, value in figures.items()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
