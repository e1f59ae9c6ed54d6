import argparse
import sys
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from . import campaign, coupled, covariance, flow, kit as kit_module, montecarlo, moments, raw_moments, statistics
from . import held_out as held_out_module
from .nominal import Record
from .study import RATIO_LIMIT, paired_ratio

EDGES = coupled.EDGES


class ActiveError(coupled.CoupledError):
    pass


# Points of a state's tables

def table_pair(corner, state, slew, load, label, model="active"):
    """A point of a state's tables as the coupled decks take it: no pair driver, the DUT as the receiver at the table
    load on every output, as the nominal and waveform decks load it, and the table slew at its pin on both edges."""
    return coupled.Pair(corner, None, state, label, load, 0.0, load, 0.0, calculated=(slew, slew), active_model=model,
                        other_load=load)


def table_pairs(corner, state, grid, model="active", slews=None):
    every, loads = montecarlo.grid_subset(grid)
    return [table_pair(corner, state, slew, load, f"table {montecarlo.grid_index(grid[0], slew)} {montecarlo.grid_index(grid[1], load)}",
                       model)
            for slew in (every if slews is None else slews) for load in loads]


def joins(pairs):
    """The points at the first Monte Carlo slew that the active driver reaches, by input edge and load, where both sources
    run with the same draws."""
    found = {}
    for edge_position, edge in enumerate(EDGES):
        by_load = {}
        for pair in pairs:
            if pair.active_loads[edge_position] is not None:
                by_load.setdefault(pair.receiver_load, []).append(pair)
        for load, reached in by_load.items():
            first = min(reached, key=lambda pair: pair.calculated[0])
            found.setdefault(first.label, set()).add(edge)
    return found


def set_up(runner, pairs, results):
    """Active loads and windows of a state's points. The first window covers the slowest point by the nominal tables,
    since the table's heaviest loads take far longer than a pair's."""
    tables = results[pairs[0].receiver.cell].tables[pairs[0].receiver.key]
    settle = max([coupled.SETTLE[runner.corner.name]]
                 + [montecarlo.nominal_window(tables, pair.calculated[0], pair.receiver_load) for pair in pairs])
    pairs = coupled.size_active(runner, pairs, results, settle)
    return coupled.windows(runner, pairs, settle)


# Samples

def jobs(kit, pairs, samples, join_points):
    """Active decks of every edge above the floor, and the waveform's at the join points, with the draws of the pair."""
    found, keys = [], []
    for pair in pairs:
        size = coupled.block_size(kit, pair)
        slots = coupled.source_slots(pair)
        sources = [source for source in slots if source.startswith("active-")]
        if pair.label in join_points:
            sources.append("waveform")
        for source in sources:
            for first in range(0, samples, size):
                count = min(size, samples - first)
                found.append((pair, [slots[source]] * count, pair.settle, pair.step, coupled.seed(pair, first), True))
                keys.append((pair.label, source, first))
    return found, keys


def join_jobs(kit, pairs, samples, join_points):
    """Both sources at the join points alone, each active deck only on the input edge that it joins."""
    found, keys = [], []
    for pair in pairs:
        edges = join_points.get(pair.label, ())
        if not edges:
            continue
        size = coupled.block_size(kit, pair)
        slots = coupled.source_slots(pair)
        for source in [f"active-{edge}" for edge in sorted(edges)] + ["waveform"]:
            for first in range(0, samples, size):
                count = min(size, samples - first)
                found.append((pair, [slots[source]] * count, pair.settle, pair.step, coupled.seed(pair, first), True))
                keys.append((pair.label, source, first))
    return found, keys


def nominal_jobs(pairs):
    """Each active slot once with mismatch off, for the nominal of its mean-shift."""
    found, keys = [], []
    for pair in pairs:
        for source, slot in coupled.source_slots(pair).items():
            if source.startswith("active-"):
                found.append((pair, [slot], pair.settle, pair.step, 1, False))
                keys.append((pair.label, slot.edge))
    return found, keys


def point_figures(figures, nominal, edge):
    """Delays and slews of one input edge's samples. The variation is timed from the active driver's input and the mean is
    referred to the pin: each arrival less the nominal arrival, plus the nominal pin delay, both from the same deck with
    mismatch off."""
    arrivals = np.array([slot.arrival[edge] for slot in figures])
    delays = arrivals - nominal.arrival[edge] + nominal.pin_delay[edge]
    slews = np.array([slot.output_slew[edge] for slot in figures])
    return delays, slews


def raw_rows(cell, state, grid, pair, samples, nominals, run, edges=EDGES):
    """Raw moment rows of a point on the active driver, by output edge, for the input edges given above the floor."""
    rows = []
    for position, edge in enumerate(EDGES):
        if pair.active_loads[position] is None or edge not in edges:
            continue
        delays, slews = point_figures(samples[pair.label][f"active-{edge}"], nominals[pair.label, edge], edge)
        nominal = nominals[pair.label, edge]
        point = statistics.point_moments(delays, slews, nominal.pin_delay[edge], nominal.output_slew[edge])
        rows.append(moments.raw_row(arcs_module.short_name(cell), state.key, state.output_edge(edge),
                                    montecarlo.grid_index(grid[0], pair.calculated[0]),
                                    montecarlo.grid_index(grid[1], pair.receiver_load), pair.calculated[0], pair.receiver_load,
                                    point, run))
    return rows


def covariance_rows(cell, state, grid, pair, samples, nominals, run, edges=EDGES):
    """Bootstrap covariance of the raw figures of a point on the active driver, by output edge, from the same samples
    and resamples as its rows."""
    rows = []
    for position, edge in enumerate(EDGES):
        if pair.active_loads[position] is None or edge not in edges:
            continue
        nominal = nominals[pair.label, edge]
        delays, slews = point_figures(samples[pair.label][f"active-{edge}"], nominal, edge)
        found = covariance.point_covariance(delays, slews, nominal.pin_delay[edge], nominal.output_slew[edge])
        rows.append(covariance.covariance_row(arcs_module.short_name(cell), state.key, state.output_edge(edge),
                                              montecarlo.grid_index(grid[0], pair.calculated[0]),
                                              montecarlo.grid_index(grid[1], pair.receiver_load), pair.calculated[0],
                                              pair.receiver_load, found, run))
    return rows


def join_rows(pairs, samples, join_points):
    """The active driver's sigma against the waveform's at each join point, with the same draws."""
    found = []
    for pair in pairs:
        for edge in sorted(join_points.get(pair.label, ())):
            active = np.array([slot.arrival[edge] for slot in samples[pair.label][f"active-{edge}"]])
            waveform = np.array([slot.arrival[edge] for slot in samples[pair.label]["waveform"]])
            ratio, low, high = paired_ratio(active, waveform)
            found.append({"point": pair.label, "input_edge": edge, "slew": pair.calculated[0], "load": pair.receiver_load,
                          "ratio": ratio, "low": low, "high": high})
    return found


def gathered(keys, figures):
    found = {}
    for (label, source, first), slots in sorted(zip(keys, figures), key=lambda item: item[0][2]):
        found.setdefault(label, {}).setdefault(source, []).extend(slots)
    return found


def below_floor(pairs, edges=EDGES):
    """The points where an input edge whose rows take the active driver lies below its floor, or whose rows stay on the
    waveform, so that the waveform's deck runs there."""
    return [(pair.calculated[0], pair.receiver_load) for pair in pairs
            if any(pair.active_loads[position] is None or edge not in edges for position, edge in enumerate(EDGES))]


def waveform_rows(kit, corner, cell, state, grid, committed, build, points, run, workers=None):
    """Raw rows of a state on the driver waveform at the points given, from the Monte Carlo engine's own decks and seeds,
    with the samples kept in the build folder."""
    build = Path(build)
    engine = montecarlo.Engine.for_corner(kit, corner, build / "models", workers=workers, run_root=build / "run",
                                          cache_root=build / "cache")
    result = flow.committed_result(Path(committed) / f"heskew__{corner.name}.lib", cell, corner.name, grid)
    found, outcomes = montecarlo.run_points(engine, cell, result.tables[state.key], points, montecarlo.SAMPLES)
    montecarlo.save_samples(montecarlo.samples_path(build, corner.name, cell, f"{state.key}-waveform"), found, outcomes)
    rows, failed = raw_moments.point_rows(cell, grid, found, run)
    if failed:
        raise ActiveError(f"{arcs_module.short_name(cell)} {state.key} at {corner.name} on the waveform: {'; '.join(failed)}")
    return rows, found, engine.core_seconds


def save_active_samples(path, pairs, samples, nominals, edges=EDGES):
    """Delays and slews of every point and input edge on the active driver, timed as the rows take them, for the
    bootstrap covariance of the raw figures. Bulk, so they stay in the build folder."""
    arrays = {}
    for pair in pairs:
        for position, edge in enumerate(EDGES):
            if pair.active_loads[position] is None or edge not in edges:
                continue
            delays, slews = point_figures(samples[pair.label][f"active-{edge}"], nominals[pair.label, edge], edge)
            nominal = nominals[pair.label, edge]
            arrays[f"{pair.label}|{edge}"] = np.array([delays, slews])
            arrays[f"{pair.label}|{edge}|where"] = np.array([pair.calculated[0], pair.receiver_load, nominal.pin_delay[edge],
                                                             nominal.output_slew[edge]])
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, **arrays)
    return path


def active_samples_path(build, corner, cell, key, model="active"):
    return Path(build) / "active" / corner / arcs_module.short_name(cell) / f"{model}-{key}.npz"


def run_state(kit, corner_name, cell, key, grids, committed, build, folder, run, workers=None, report=print, edges=EDGES,
              model="active"):
    """A corner's raw rows with a state's rows on the active driver above its floor, beside the committed waveform rows
    below it, with the state's points and its joins. A state without finished rows at the corner runs its waveform rows
    below the floor as well, and its earlier rows leave the file."""
    corner = kit_module.corner(corner_name)
    short = arcs_module.short_name(cell)
    grid = grids[corner_name, short]
    state = next(state for state in arcs_module.cell_arcs(cell) if state.key == key)
    results = coupled.committed_results(committed, corner_name, grids)
    runner = coupled.Runner(kit, corner, Path(build), workers)
    pairs = set_up(runner, table_pairs(corner_name, state, grid, model), results)
    report(f"{short} {key} {corner_name}: set up in {runner.core_seconds:.0f} core-seconds", flush=True)
    join_points = joins(pairs)

    # Waveform rows below the floor of a state that has none at the present loads
    path = moments.path_for(folder, corner_name)
    rows = raw_moments.raw_rows(moments.rows_of(moments.read(path)))
    below_rows, below_errors, waveform_seconds = [], [], 0.0
    if key not in raw_moments.finished_states(rows, short, grid):
        rows = [row for row in rows if not (row["cell"] == short and row["state"] == key)]
        below_rows, below_points, waveform_seconds = waveform_rows(kit, corner, cell, state, grid, committed, build,
                                                                   below_floor(pairs, edges), run, workers)
        below_errors = covariance.state_rows(cell, key, grid, below_points, run)
        report(f"{short} {key} {corner_name}: {len(below_rows)} waveform rows below the floor, {waveform_seconds:.0f} core-seconds",
               flush=True)

    sample_jobs, keys = jobs(kit, pairs, montecarlo.SAMPLES, join_points)
    samples = gathered(keys, runner.run(sample_jobs))
    nominal_list, nominal_keys = nominal_jobs(pairs)
    nominals = {key: figures[0] for key, figures in zip(nominal_keys, runner.run(nominal_list))}
    report(f"{short} {key} {corner_name}: {len(sample_jobs)} decks, {runner.core_seconds:.0f} core-seconds", flush=True)

    save_active_samples(active_samples_path(build, corner_name, cell, key, model), pairs, samples, nominals, edges)
    fresh, errors = [], []
    for pair in pairs:
        fresh += raw_rows(cell, state, grid, pair, samples, nominals, run, edges)
        errors += covariance_rows(cell, state, grid, pair, samples, nominals, run, edges)
    replaced = {(row["edge"], row["slew_index"], row["load_index"]) for row in fresh}
    rows = rows + below_rows
    kept = [row for row in rows if not (row["cell"] == short and row["state"] == key
                                        and (row["edge"], row["slew_index"], row["load_index"]) in replaced)]
    errors += [row for row in below_errors if (row["edge"], row["slew_index"], row["load_index"]) not in replaced]
    joined = join_rows(pairs, samples, join_points)
    return kept + fresh, pairs, joined, errors


# Joins alone

def floor_rows(folder, model="active"):
    return moments.read_table(coupled.floors_path(folder, model), coupled.FLOOR_GENERATOR, coupled.FLOOR_COLUMNS,
                              coupled.FLOOR_NUMBERS)


def join_slews(grid, floors, corner, short, pin, edges=EDGES, count=2):
    """The first Monte Carlo slews at or above the committed floor of each input edge at a pin, where the join lies.
    The floor was measured at the grid's middle load, and a pair's own floor can lie a little either side of it."""
    slews, _ = montecarlo.grid_subset(grid)
    found = set()
    for edge in edges:
        floor = next((row["floor"] for row in floors if (row["corner"], row["cell"], row["pin"], row["input_edge"])
                      == (corner, short, pin, edge)), None)
        if floor is None:
            raise ActiveError(f"no floor of {short} {pin} {edge} at {corner}")
        reached = [slew for slew in slews if slew >= JOIN_FLOOR_SHARE * floor]
        found |= set(reached[:count])
    return sorted(found)


# A pin's floor and a pair's own floor differ by the receiver's load and side inputs, by a few percent
JOIN_FLOOR_SHARE = 0.9


def join_state(kit, corner_name, cell, key, grids, committed, build, folder, run, model, workers=None, edges=EDGES,
               report=print, lightest=False):
    """The active model's sigma against the waveform's with the same draws at the first Monte Carlo slew that the model
    reaches at each load, without the tables."""
    corner = kit_module.corner(corner_name)
    short = arcs_module.short_name(cell)
    grid = grids[corner_name, short]
    state = next(state for state in arcs_module.cell_arcs(cell) if state.key == key)
    results = coupled.committed_results(committed, corner_name, grids)
    runner = coupled.Runner(kit, corner, Path(build), workers)
    slews = join_slews(grid, floor_rows(folder, model), corner_name, short, state.related_pin, edges)
    pairs = table_pairs(corner_name, state, grid, model, slews)
    if lightest:
        pairs = [pair for pair in pairs if pair.receiver_load == min(item.receiver_load for item in pairs)]
    pairs = set_up(runner, pairs, results)
    join_points = {label: found & set(edges) for label, found in joins(pairs).items() if found & set(edges)}
    sample_jobs, keys = join_jobs(kit, pairs, montecarlo.SAMPLES, join_points)
    samples = gathered(keys, runner.run(sample_jobs))
    joined = join_rows(pairs, samples, join_points)
    report(f"{short} {key} {corner_name}: joins on the {model} driver, {len(sample_jobs)} decks, "
           f"{runner.core_seconds:.0f} core-seconds", flush=True)
    return joined


# Held-out points on the active driver

def held_out(kit, corner_name, cell, key, grids, committed, build, run, points, workers=None, edges=EDGES):
    """Direct runs on the active driver at held-out points, for the input edges above the floor."""
    corner = kit_module.corner(corner_name)
    state = next(state for state in arcs_module.cell_arcs(cell) if state.key == key)
    results = coupled.committed_results(committed, corner_name, grids)
    runner = coupled.Runner(kit, corner, Path(build), workers)
    pairs = set_up(runner, [table_pair(corner_name, state, slew, load, f"held out {label}") for label, slew, load in points], results)
    sample_jobs, keys = jobs(kit, pairs, held_out_module.HELD_OUT_SAMPLES, {})
    samples = gathered(keys, runner.run(sample_jobs))
    nominal_list, nominal_keys = nominal_jobs(pairs)
    nominals = {key: figures[0] for key, figures in zip(nominal_keys, runner.run(nominal_list))}
    rows = []
    for pair, (label, _, _) in zip(pairs, points):
        for position, edge in enumerate(EDGES):
            if pair.active_loads[position] is None or edge not in edges:
                continue
            nominal = nominals[pair.label, edge]
            delays, slews = point_figures(samples[pair.label][f"active-{edge}"], nominal, edge)
            out = state.output_edge(edge)
            entry = montecarlo.PointSamples(state, pair.calculated[0], pair.receiver_load,
                                            Record({out: nominal.pin_delay[edge]}, {out: nominal.output_slew[edge]}),
                                            {out: delays}, {out: slews})
            rows.append(held_out_module.held_out_row(corner_name, cell, entry, run, label, out))
    return rows, runner.core_seconds


# Committed figures

JOIN_GENERATOR = "python -m heskew.active (heskew/active.py), the active driver against the waveform at its first slew"
JOIN_COLUMNS = ("corner", "cell", "state", "input_edge", "input_slew", "load", "ratio", "low", "high", "run")
JOIN_NUMBERS = ("input_slew", "load", "ratio", "low", "high")


def joins_path(folder, model="active"):
    return Path(folder) / ("joins.csv" if model == "active" else f"joins__{model}.csv")


def read_joins(folder, models=coupled.ACTIVE_MODELS):
    """The committed joins of every active model, each row tagged with its model. A model without a file has none."""
    found = []
    for model in models:
        path = joins_path(folder, model)
        if path.is_file():
            found += [dict(row, model=model) for row in moments.read_table(path, JOIN_GENERATOR, JOIN_COLUMNS, JOIN_NUMBERS)]
    return found


def write_joins(folder, model, corner, short, key, joined, run):
    path = joins_path(folder, model)
    kept = [row for row in moments.read_table(path, JOIN_GENERATOR, JOIN_COLUMNS, JOIN_NUMBERS)
            if not (row["corner"] == corner and row["cell"] == short and row["state"] == key)] if path.is_file() else []
    fresh = [{"corner": corner, "cell": short, "state": key, "input_edge": row["input_edge"], "input_slew": row["slew"],
              "load": row["load"], "ratio": row["ratio"], "low": row["low"], "high": row["high"], "run": run}
             for row in joined]
    moments.write_table(path, JOIN_GENERATOR, JOIN_COLUMNS, kept + fresh, ("corner", "cell", "state", "input_edge", "load"))
    for row in fresh:
        print(f"{short} {key} {corner} join on the {model} driver, {row['input_edge']} input at {row['input_slew'] * 1e9:.4g} ns, "
              f"{row['load'] * 1e15:.4g} fF: active against waveform sigma {row['ratio']:.3f} "
              f"({row['low']:.3f} to {row['high']:.3f})", flush=True)
    return fresh


def join_misses(rows, limit=RATIO_LIMIT):
    return [row for row in rows if abs(row["ratio"] - 1) > limit]


def run_tables(kit, corner, cell, state, grids, folder, arguments):
    """A state's tables on the active driver above its floor, written into the corner's files with its joins."""
    from . import tables
    short = arcs_module.short_name(cell)
    rows, pairs, joined, errors = run_state(kit, corner, cell, state.key, grids, arguments.committed, arguments.build, folder,
                                            arguments.run, arguments.workers, edges=arguments.edges, model=arguments.model)
    left_out = tables.left_out_models(arguments.pending)
    slew_left_out = set(tables.listed_slew(arguments.pending))
    misses = campaign.write_corner(folder, corner, [cell], grids, arguments.committed, rows, left_out, slew_left_out)
    write_joins(folder, arguments.model, corner, short, state.key, joined, arguments.run)
    covariance.merge(covariance.path_for(folder, corner), corner, errors)
    if (short, state.key) in misses:
        print(f"{short} {state.key} {corner}: residual misses {', '.join(misses[short, state.key])}", flush=True)


def chosen_states(states, keys=None):
    """The states named, in the order given, or every state of the cell in the kit's order."""
    if keys is None:
        return list(states)
    by_key = {state.key: state for state in states}
    unknown = [key for key in keys if key not in by_key]
    if unknown:
        raise ActiveError(f"no arc state {', '.join(unknown)}")
    return [by_key[key] for key in dict.fromkeys(keys)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m heskew.active")
    parser.add_argument("--run", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--grids", default="lib/grids.toml")
    parser.add_argument("--committed", default="lib")
    parser.add_argument("--moments", default="moments")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--edges", nargs="*", default=list(EDGES), help="the input edges whose rows take the active driver")
    parser.add_argument("--states", nargs="*", default=None, help="the arc states to run, every state of the cell by default")
    parser.add_argument("--no-tables", action="store_true", dest="no_tables",
                        help="run only the held-out points again on the active driver, with the tables as committed")
    parser.add_argument("--held-out", nargs="*", default=None, dest="held_out",
                        help="the held-out points to run again on the active driver, every committed point of the state by default")
    parser.add_argument("--model", default="active", choices=coupled.ACTIVE_MODELS,
                        help="the active driver, buf_1 (active) or the stronger buffer (strong)")
    parser.add_argument("--joins-only", action="store_true", dest="joins_only",
                        help="the joins at the first Monte Carlo slews above the model's committed floors, without the tables")
    parser.add_argument("--lightest", action="store_true", help="with --joins-only, the lightest Monte Carlo load alone")
    parser.add_argument("--export", nargs=3, metavar=("SLEW_INDEX", "LOAD_INDEX", "PATH"), default=None,
                        help="write the samples of one point on the active driver instead of running the tables")
    arguments = parser.parse_args(argv)
    kit = kit_module.find()
    cell = kit.cell_name(arguments.cell)
    short = arcs_module.short_name(cell)
    grids = flow.read_grids(arguments.grids)
    folder = Path(arguments.moments)
    corner = arguments.corner
    if arguments.export:
        slew_index, load_index, path = arguments.export
        for state in arcs_module.cell_arcs(cell):
            written = export_samples(kit, corner, cell, state.key, int(slew_index), int(load_index), grids, arguments.committed,
                                     arguments.build, arguments.run, path, arguments.edges, arguments.workers)
            print(f"wrote {written}")
        return 0
    try:
        states = chosen_states(arcs_module.cell_arcs(cell), arguments.states)
    except ActiveError as error:
        parser.error(f"{short}: {error}")
    if arguments.joins_only:
        for state in states:
            joined = join_state(kit, corner, cell, state.key, grids, arguments.committed, arguments.build, folder,
                                arguments.run, arguments.model, arguments.workers, arguments.edges, lightest=arguments.lightest)
            write_joins(folder, arguments.model, corner, short, state.key, joined, arguments.run)
        return 0
    for state in states:
        if not arguments.no_tables:
            run_tables(kit, corner, cell, state, grids, folder, arguments)

        # Held-out points whose edges now stand on the active driver
        path = folder / "held_out.csv"
        held = moments.read_table(path, held_out_module.HELD_OUT_GENERATOR, held_out_module.HELD_OUT_COLUMNS,
                                  held_out_module.HELD_OUT_NUMBERS)
        mine = {}
        for row in held:
            if row["corner"] == corner and row["cell"] == short and row["state"] == state.key:
                if arguments.held_out is None or row["point"] in arguments.held_out:
                    mine[row["point"]] = (row["point"], float(row["input_slew"]), float(row["load"]))
        if not mine:
            continue
        found, seconds = held_out(kit, corner, cell, state.key, grids, arguments.committed, arguments.build, arguments.run,
                                  list(mine.values()), arguments.workers, arguments.edges)
        redone = {(row["point"], row["edge"]) for row in found}
        held = [row for row in held if not (row["corner"] == corner and row["cell"] == short and row["state"] == state.key
                                            and (row["point"], row["edge"]) in redone)] + found
        moments.write_table(path, held_out_module.HELD_OUT_GENERATOR, held_out_module.HELD_OUT_COLUMNS, held,
                            ("corner", "cell", "state", "point", "edge"))
        print(f"{short} {state.key} {corner}: held-out edges on the active driver {sorted(redone)}, {seconds:.0f} core-seconds",
              flush=True)
    return 0



def export_samples(kit, corner_name, cell, key, slew_index, load_index, grids, committed, build, run, path, edges=EDGES,
                   workers=None):
    """Samples of one Monte Carlo point on the active driver as a small CSV, for the hand check of the moments file. The
    set-up takes every point of the state, as the run did, so that the decks are the run's own."""
    corner = kit_module.corner(corner_name)
    short = arcs_module.short_name(cell)
    grid = grids[corner_name, short]
    state = next(state for state in arcs_module.cell_arcs(cell) if state.key == key)
    runner = coupled.Runner(kit, corner, Path(build), workers)
    pairs = set_up(runner, table_pairs(corner_name, state, grid), coupled.committed_results(committed, corner_name, grids))
    label = f"{short}/{key} table {slew_index} {load_index}"
    pair = next((pair for pair in pairs if pair.label == label), None)
    if pair is None:
        raise ActiveError(f"{short} {key} at {corner_name} has no Monte Carlo point at grid slew {slew_index} and load {load_index}")
    sample_jobs, keys = jobs(kit, [pair], montecarlo.SAMPLES, {})
    samples = gathered(keys, runner.run(sample_jobs))
    nominal_list, nominal_keys = nominal_jobs([pair])
    nominals = {key: figures[0] for key, figures in zip(nominal_keys, runner.run(nominal_list))}
    columns, values = [], []
    for edge in edges:
        out = state.output_edge(edge)
        delays, slews = point_figures(samples[pair.label][f"active-{edge}"], nominals[pair.label, edge], edge)
        columns += [f"delay_{out}", f"slew_{out}"]
        values += [delays, slews]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as handle:
        handle.write(f"# python -m heskew.active --export (heskew/active.py), samples on the active driver of {short} {key} at "
                     f"{corner_name}, input slew {pair.calculated[0]!r} s, load {pair.receiver_load!r} F, run {run}. "
                     "Times in seconds.\n")
        handle.write(",".join(["sample"] + columns) + "\n")
        for number in range(len(values[0])):
            handle.write(",".join([str(number)] + [repr(float(column[number])) for column in values]) + "\n")
    return path


if __name__ == "__main__":
    sys.exit(main())
