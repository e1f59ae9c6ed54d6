from pathlib import Path

from . import arcs as arcs_module, moments, montecarlo, statistics
from .montecarlo import EDGES, MonteCarloError


# Rows from samples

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
            rows.append(moments.raw_row(arcs_module.short_name(cell), entry.state.key, edge,
                                        montecarlo.grid_index(grid[0], entry.slew), montecarlo.grid_index(grid[1], entry.load),
                                        entry.slew, entry.load, point, run))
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
        points = montecarlo.read_samples(montecarlo.samples_path(Path(build), corner, cell, key), state)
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


# Committed rows

def raw_rows(frame_rows):
    """Rows with raw moments, without the fitted columns, which every write computes afresh."""
    return [{name: value for name, value in row.items() if name not in moments.FITTED} for row in frame_rows if row.get("samples")]


def missing_points(rows, cell, state, grid):
    """Monte Carlo points of the grid's subset that a state's rows lack, as (slew, load)."""
    slews, loads = montecarlo.grid_subset(grid)
    have = {(row["slew_index"], row["load_index"]) for row in rows if row["cell"] == cell and row["state"] == state}
    return [(slew, load) for slew in slews for load in loads
            if (montecarlo.grid_index(grid[0], slew), montecarlo.grid_index(grid[1], load)) not in have]


def finished_states(rows, cell, grid):
    slews, loads = montecarlo.grid_subset(grid)
    wanted = len(slews) * len(loads) * len(EDGES)
    counts = {}
    for row in rows:
        if row["cell"] == cell:
            counts[row["state"]] = counts.get(row["state"], 0) + 1
    return {state for state, count in counts.items() if count == wanted}


def tabled_states(rows):
    """(cell, state) of every state whose rows carry its nominal tables, which write_corner gives a state once all its
    Monte Carlo points are in. A state with raw rows alone is still in its run."""
    return {(row["cell"], row["state"]) for row in rows if "table_delay" in row}
