import time
from pathlib import Path

from . import arcs as arcs_module, covariance, flow, kit as kit_module, moments, montecarlo, raw_moments, rerun, tables
from . import held_out as held_out_module
from .montecarlo import MonteCarloError


# Samples of a state

def state_samples(engine, build, cell, tables, grid, fresh=False):
    """Samples of one state, from the build folder when it holds exactly the wanted points."""
    path = montecarlo.samples_path(build, engine.corner.name, cell, tables.state.key)
    slews, loads = montecarlo.grid_subset(grid)
    wanted = {(tables.state.key, slew, load) for slew in slews for load in loads}
    if path.is_file() and not fresh:
        points = montecarlo.read_samples(path, tables.state)
        if set(points) == wanted and all(entry.count == montecarlo.SAMPLES for entry in points.values() if not entry.failure):
            return points, False
    points, outcomes = montecarlo.run_points(engine, cell, tables, [(slew, load) for slew in slews for load in loads],
                                             montecarlo.SAMPLES)
    montecarlo.save_samples(path, points, outcomes)
    return montecarlo.read_samples(path, tables.state), True


def added_samples(engine, build, cell, tables, points):
    """Samples of the points that a state with committed rows lacks, which a change of the Monte Carlo subset added. Each
    block keeps the seed that the point would have had in the state's first run."""
    path = montecarlo.samples_path(build, engine.corner.name, cell, f"{tables.state.key}-added")
    wanted = {(tables.state.key, slew, load) for slew, load in points}
    if path.is_file():
        found = montecarlo.read_samples(path, tables.state)
        if set(found) == wanted and all(entry.count == montecarlo.SAMPLES for entry in found.values() if not entry.failure):
            return found, False
    found, outcomes = montecarlo.run_points(engine, cell, tables, points, montecarlo.SAMPLES)
    montecarlo.save_samples(path, found, outcomes)
    return montecarlo.read_samples(path, tables.state), True


# Files of a corner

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
        for key in sorted(raw_moments.finished_states(mine, short, grid)):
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

        # Raw rows of a state that lacks points stay in the file, so that a run stopped part way loses nothing
        every += [row for row in mine if row["state"] not in by_state]
    moments.write(moments.path_for(folder, corner), corner, every)
    tables.write_fits(tables.path_for(folder, corner), corner, fit_rows)
    return misses


def refit(corner_names, grids, committed, folder, report=print, left_out=(), slew_left_out=()):
    """Every corner's moments and fits files again from their committed raw rows, with the current forms and listings."""
    for corner_name in corner_names:
        rows = raw_moments.raw_rows(moments.rows_of(moments.read(moments.path_for(folder, corner_name))))
        misses = write_corner(folder, corner_name, list(arcs_module.CELLS), grids, committed, rows, left_out, slew_left_out)
        report(f"{corner_name}: refitted, {len(misses)} states with residual misses", flush=True)
        for (short, key), failed in sorted(misses.items()):
            report(f"  {short} {key}: {', '.join(failed)}", flush=True)


# The runs, state by state

def rederive(kit, corner_names, grids, committed, build, folder, workers=None, report=print, left_out=(), slew_left_out=()):
    """Every committed state's raw rows again from its samples, which the build folder or its cache gives or a run of the
    same decks makes, and the corner's files written anew with the current representation."""
    build, folder = Path(build), Path(folder)
    for corner_name in corner_names:
        corner = kit_module.corner(corner_name)
        engine = montecarlo.Engine.for_corner(kit, corner, build / "models", workers=workers, run_root=build / "run",
                                              cache_root=build / "cache")
        path = moments.path_for(folder, corner_name)
        rows = raw_moments.raw_rows(moments.rows_of(moments.read(path)))
        fresh, errors, shorts = [], [], sorted({row["cell"] for row in rows})
        for short in shorts:
            cell = kit.cell_name(short)
            grid = grids[corner_name, short]
            result = flow.committed_result(Path(committed) / f"heskew__{corner_name}.lib", cell, corner_name, grid)
            for key in sorted(raw_moments.finished_states(rows, short, grid)):
                spent = engine.core_seconds
                points, simulated = state_samples(engine, build, cell, result.tables[key], grid)
                fresh += raw_moments.rederive_state(build, corner_name, cell, key, grid, rows)
                made = next(row["run"] for row in rows if row["cell"] == short and row["state"] == key)
                errors += covariance.state_rows(cell, key, grid, points, made)
                report(f"{short} {key} {corner_name}: rederived, samples {'simulated again' if simulated else 'saved'}, "
                       f"{engine.core_seconds - spent:.0f} core-seconds", flush=True)
        done = {(row["cell"], row["state"]) for row in fresh}
        kept = [row for row in rows if (row["cell"], row["state"]) not in done]
        write_corner(folder, corner_name, [kit.cell_name(short) for short in shorts], grids, committed, kept + fresh, left_out,
                     slew_left_out)
        covariance.merge(covariance.path_for(folder, corner_name), corner_name, errors)


def campaign(kit, corner_names, cells, grids, committed, build, folder, run, workers=None, held_out=True, report=print,
             left_out=(), tables_too=True, slew_left_out=()):
    build, folder = Path(build), Path(folder)
    failures = {}
    for corner_name in corner_names:
        corner = kit_module.corner(corner_name)
        engine = montecarlo.Engine.for_corner(kit, corner, build / "models", workers=workers, run_root=build / "run",
                                              cache_root=build / "cache")
        path = moments.path_for(folder, corner_name)
        rows = raw_moments.raw_rows(moments.rows_of(moments.read(path))) if path.is_file() else []
        for cell in cells:
            short = arcs_module.short_name(cell)
            grid = grids[corner_name, short]
            result = flow.committed_result(Path(committed) / f"heskew__{corner_name}.lib", cell, corner_name, grid)
            for key, state_tables in result.tables.items():
                if key in raw_moments.finished_states(rows, short, grid) or not tables_too:
                    continue
                started, spent = time.perf_counter(), engine.core_seconds
                missing = raw_moments.missing_points(rows, short, key, grid)
                whole = not any(row["cell"] == short and row["state"] == key for row in rows)
                if whole:
                    points, simulated = state_samples(engine, build, cell, state_tables, grid)
                else:
                    points, simulated = added_samples(engine, build, cell, state_tables, missing)
                found, failed = raw_moments.point_rows(cell, grid, points, run)
                if failed:
                    failures[corner_name, short, key] = failed
                    report(f"{short} {key} {corner_name}: left out, {'; '.join(failed)}", flush=True)
                    continue
                if whole:
                    rows = [row for row in rows if not (row["cell"] == short and row["state"] == key)]
                rows += found
                covariance.merge(covariance.path_for(folder, corner_name), corner_name,
                                 covariance.state_rows(cell, key, grid, points, run), {(short, key)} if whole else ())
                misses = write_corner(folder, corner_name, cells, grids, committed, rows, left_out, slew_left_out)
                if (cell, corner_name) in rerun.RERUN and whole:
                    moments.write_table(folder / f"rerun__{corner_name}.csv", rerun.RERUN_GENERATOR, rerun.RERUN_COLUMNS,
                                        rerun.rerun_rows(cell, points, run), ("state", "edge", "input_slew", "load"))
                miss = f", residual misses {', '.join(misses[short, key])}" if (short, key) in misses else ""
                done = "simulated" if simulated else "from the build folder"
                report(f"{short} {key} {corner_name}: {len(points)} points {done}{'' if whole else ', added to the committed rows'}, "
                       f"{time.perf_counter() - started:.0f} s, {engine.core_seconds - spent:.0f} core-seconds{miss}", flush=True)
            if held_out:
                held_out_module.run_held_out(engine, build, folder, cell, grid, result, rows, run, report)
        if rows:
            write_corner(folder, corner_name, cells, grids, committed, rows, left_out, slew_left_out)
    return failures


# One point for the hand check

def export_samples(build, corner, cell, key, slew_index, load_index, grid, run, path):
    """Raw samples of one Monte Carlo point as a small CSV, for the hand check of the moments file."""
    state = next(state for state in arcs_module.cell_arcs(cell) if state.key == key)
    points = montecarlo.read_samples(montecarlo.samples_path(Path(build), corner, cell, key), state)
    slew, load = grid[0][slew_index], grid[1][load_index]
    entry = points.get((key, slew, load))
    if entry is None:
        raise MonteCarloError(f"{arcs_module.short_name(cell)} {key} at {corner} has no Monte Carlo point at grid slew "
                              f"{slew_index} and load {load_index}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as handle:
        handle.write(f"# heskew montecarlo-samples (heskew/campaign.py), raw samples of {arcs_module.short_name(cell)} {key} "
                     f"at {corner}, input slew {slew!r} s, load {load!r} F, run {run}. Times in seconds.\n")
        handle.write("sample,delay_rise,slew_rise,delay_fall,slew_fall\n")
        for number in range(entry.count):
            values = [entry.delays["rise"][number], entry.slews["rise"][number], entry.delays["fall"][number],
                      entry.slews["fall"][number]]
            handle.write(",".join([str(number)] + [repr(float(value)) for value in values]) + "\n")
    return path
