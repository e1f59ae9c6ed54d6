import argparse
import sys
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from . import campaign, coupled, flow, kit as kit_module, montecarlo, moments, raw_moments, statistics
from . import held_out as held_out_module
from .nominal import Record
from .study import RATIO_LIMIT, paired_ratio

EDGES = coupled.EDGES


class ActiveError(coupled.CoupledError):
    pass


# Points of a state's tables

def table_pair(corner, state, slew, load, label):
    """A point of a state's tables as the coupled decks take it: no pair driver, the DUT as the receiver at the table
    load, and the table slew at its pin on both edges."""
    return coupled.Pair(corner, None, state, label, load, 0.0, load, 0.0, calculated=(slew, slew))


def table_pairs(corner, state, grid):
    slews, loads = montecarlo.grid_subset(grid)
    return [table_pair(corner, state, slew, load, f"table {montecarlo.grid_index(grid[0], slew)} {montecarlo.grid_index(grid[1], load)}")
            for slew in slews for load in loads]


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


def run_state(kit, corner_name, cell, key, grids, committed, build, folder, run, workers=None, report=print, edges=EDGES):
    """A corner's raw rows with a state's rows on the active driver above its floor, beside the committed waveform rows
    below it, with the state's points and its joins."""
    corner = kit_module.corner(corner_name)
    short = arcs_module.short_name(cell)
    grid = grids[corner_name, short]
    state = next(state for state in arcs_module.cell_arcs(cell) if state.key == key)
    results = coupled.committed_results(committed, corner_name, grids)
    runner = coupled.Runner(kit, corner, Path(build), workers)
    pairs = set_up(runner, table_pairs(corner_name, state, grid), results)
    report(f"{short} {key} {corner_name}: set up in {runner.core_seconds:.0f} core-seconds", flush=True)
    join_points = joins(pairs)

    sample_jobs, keys = jobs(kit, pairs, montecarlo.SAMPLES, join_points)
    samples = gathered(keys, runner.run(sample_jobs))
    nominal_list, nominal_keys = nominal_jobs(pairs)
    nominals = {key: figures[0] for key, figures in zip(nominal_keys, runner.run(nominal_list))}
    report(f"{short} {key} {corner_name}: {len(sample_jobs)} decks, {runner.core_seconds:.0f} core-seconds", flush=True)

    fresh = []
    for pair in pairs:
        fresh += raw_rows(cell, state, grid, pair, samples, nominals, run, edges)
    path = moments.path_for(folder, corner_name)
    rows = raw_moments.raw_rows(moments.rows_of(moments.read(path)))
    replaced = {(row["edge"], row["slew_index"], row["load_index"]) for row in fresh}
    kept = [row for row in rows if not (row["cell"] == short and row["state"] == key
                                        and (row["edge"], row["slew_index"], row["load_index"]) in replaced)]
    joined = join_rows(pairs, samples, join_points)
    return kept + fresh, pairs, joined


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


def join_misses(rows, limit=RATIO_LIMIT):
    return [row for row in rows if abs(row["ratio"] - 1) > limit]


def run_tables(kit, corner, cell, state, grids, folder, arguments):
    """A state's tables on the active driver above its floor, written into the corner's files with its joins."""
    from . import tables
    short = arcs_module.short_name(cell)
    rows, pairs, joined = run_state(kit, corner, cell, state.key, grids, arguments.committed, arguments.build, folder,
                                    arguments.run, arguments.workers, edges=arguments.edges)
    left_out = tables.left_out_models(arguments.pending)
    slew_left_out = set(tables.listed_slew(arguments.pending))
    misses = campaign.write_corner(folder, corner, [cell], grids, arguments.committed, rows, left_out, slew_left_out)
    path = folder / "joins.csv"
    kept = [row for row in moments.read_table(path, JOIN_GENERATOR, JOIN_COLUMNS, JOIN_NUMBERS)
            if not (row["corner"] == corner and row["cell"] == short and row["state"] == state.key)] if path.is_file() else []
    fresh = [{"corner": corner, "cell": short, "state": state.key, "input_edge": row["input_edge"], "input_slew": row["slew"],
              "load": row["load"], "ratio": row["ratio"], "low": row["low"], "high": row["high"], "run": arguments.run}
             for row in joined]
    moments.write_table(path, JOIN_GENERATOR, JOIN_COLUMNS, kept + fresh, ("corner", "cell", "state", "input_edge", "load"))
    for row in fresh:
        print(f"{short} {state.key} {corner} join, {row['input_edge']} input at {row['input_slew'] * 1e9:.4g} ns, "
              f"{row['load'] * 1e15:.4g} fF: active against waveform sigma {row['ratio']:.3f} "
              f"({row['low']:.3f} to {row['high']:.3f})", flush=True)
    if (short, state.key) in misses:
        print(f"{short} {state.key} {corner}: residual misses {', '.join(misses[short, state.key])}", flush=True)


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
    states = arcs_module.cell_arcs(cell)
    if arguments.states is not None:
        unknown = set(arguments.states) - {state.key for state in states}
        if unknown:
            parser.error(f"{short} has no arc state {', '.join(sorted(unknown))}")
        states = [state for state in states if state.key in arguments.states]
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
