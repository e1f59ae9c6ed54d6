import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import arcs as arcs_module, moments, montecarlo, statistics
from .montecarlo import EDGES, MonteCarloError

# Raw figures that the calculator can read at a Monte Carlo point, named by their moments file columns
FIGURES = ("sigma_slew", "correlation_delay_slew", "coskewness_delay_delay_slew", "coskewness_delay_slew_slew",
           "mean_shift_slew")

PAIRS = tuple((first, second) for position, first in enumerate(FIGURES) for second in FIGURES[position:])
KEYS = ("cell", "state", "edge", "slew_index", "load_index")
COLUMNS = KEYS + ("input_slew", "load", "samples") + tuple(
    f"var_{first}" if first == second else f"cov_{first}_{second}" for first, second in PAIRS) + ("run",)
ENTRIES = COLUMNS[len(KEYS) + 3:-1]
NUMBERS = ("slew_index", "load_index", "input_slew", "load", "samples") + ENTRIES
INTEGERS = ("slew_index", "load_index", "samples")

GENERATOR = "heskew montecarlo (heskew/covariance.py), bootstrap covariance of the raw figures at each Monte Carlo point"


@dataclass(frozen=True)
class FigureCovariance:
    names: tuple
    figures: np.ndarray
    matrix: np.ndarray
    samples: int

    def entry(self, first, second):
        return float(self.matrix[self.names.index(first), self.names.index(second)])


def column(first, second):
    """The file column of one entry of the matrix, in either order of the figures."""
    if FIGURES.index(first) > FIGURES.index(second):
        first, second = second, first
    return f"var_{first}" if first == second else f"cov_{first}_{second}"


def path_for(folder, corner):
    return Path(folder) / f"covariance__{corner}.csv"


# One point

def figures_of(delays, slews, nominal_slew, name):
    """The five figures along the last axis, each defined as statistics.point_moments defines it."""
    _, sigma, _ = statistics.moments(slews, name)
    correlation, delay_delay_slew, delay_slew_slew = statistics.joint_moments(delays, slews, name)
    mean_shift = nominal_slew - slews.mean(axis=-1)
    return np.stack([sigma, correlation, delay_delay_slew, delay_slew_slew, mean_shift])


def point_covariance(delays, slews, nominal_delay, nominal_slew, resamples=statistics.RESAMPLES, seed=statistics.SEED):
    """Covariance (n-1) of the five figures over the resamples that point_moments draws for the same samples."""
    delays, slews, nominal_delay, nominal_slew = statistics.point_samples(delays, slews, nominal_delay, nominal_slew)
    picks = statistics.resample_picks(len(delays), resamples, seed)
    figures = figures_of(delays, slews, nominal_slew, "delays and slews")
    replicates = figures_of(delays[picks], slews[picks], nominal_slew, "delays and slews bootstrap")
    return FigureCovariance(names=FIGURES, figures=figures, matrix=np.cov(replicates, ddof=1), samples=len(delays))


# Rows

def covariance_row(cell, state, edge, slew_index, load_index, slew, load, found, run):
    row = dict(cell=cell, state=state, edge=edge, slew_index=slew_index, load_index=load_index, input_slew=slew, load=load,
               samples=found.samples)
    row |= {column(first, second): found.entry(first, second) for first, second in PAIRS}
    return row | {"run": run}


def state_rows(cell, state_key, grid, points, run):
    """Covariance rows of every output edge and Monte Carlo point of one arc state. A state with a failed point has no
    moments rows, since raw_moments.point_rows leaves it out whole, so it gets no covariance rows either."""
    short = arcs_module.short_name(cell)
    if not points:
        raise MonteCarloError(f"{short} {state_key}: no Monte Carlo points")
    if any(entry.failure for entry in points.values()):
        return []

    rows = []
    for where, entry in points.items():
        if where[0] != state_key or entry.state.key != state_key:
            raise MonteCarloError(f"{short} {state_key}: the samples hold a point of {entry.state.key}")
        if entry.nominal is None:
            raise MonteCarloError(f"{short} {state_key} at {entry.slew:.4g} s, {entry.load:.4g} F has no nominal run")

        # Samples are keyed by output edge already, as nominal.read_record maps each input edge through the state's sense.
        for edge in EDGES:
            try:
                found = point_covariance(entry.delays[edge], entry.slews[edge], entry.nominal.delay[edge],
                                         entry.nominal.slew[edge])
            except statistics.StatisticsError as error:
                raise MonteCarloError(f"{short} {state_key} {edge}: {error}") from None
            rows.append(covariance_row(short, state_key, edge, montecarlo.grid_index(grid[0], entry.slew),
                                       montecarlo.grid_index(grid[1], entry.load), entry.slew, entry.load, found, run))
    return rows


def matrix_of(row):
    """The 5x5 matrix of one row, in the order of FIGURES."""
    matrix = np.empty((len(FIGURES), len(FIGURES)))
    for first, second in PAIRS:
        i, j = FIGURES.index(first), FIGURES.index(second)
        matrix[i, j] = matrix[j, i] = row[column(first, second)]
    return matrix


# File

def checked(rows, where):
    seen = set()
    for row in rows:
        unknown = set(row) - set(COLUMNS)
        missing = set(COLUMNS) - set(row)
        if unknown or missing:
            raise moments.MomentsError(f"{where}: row of {row.get('cell')} {row.get('state')} has unknown columns "
                                       f"{sorted(unknown)} and lacks {sorted(missing)}")
        if row["edge"] not in EDGES:
            raise moments.MomentsError(f"{where}: edge {row['edge']!r} of {row['cell']} {row['state']} is not one of {EDGES}")
        key = tuple(row[name] for name in KEYS)
        if key in seen:
            raise moments.MomentsError(f"{where}: two rows for {key}")
        seen.add(key)
        negative = [f"var_{name}" for name in FIGURES if not row[f"var_{name}"] >= 0]
        if negative:
            raise moments.MomentsError(f"{where}: {key} has negative variances in {', '.join(negative)}")
    return rows


def write(path, corner, rows):
    checked(rows, path)
    runs = sorted({row["run"] for row in rows if row["run"]})
    generator = f"{GENERATOR} at {corner}" + (f", runs {', '.join(runs)}" if runs else "")
    return moments.write_table(path, generator, COLUMNS, rows, KEYS)


def read(path):
    rows = moments.read_table(path, GENERATOR, COLUMNS, NUMBERS)
    for number, row in enumerate(rows, start=3):
        for name in INTEGERS:
            if not row[name].is_integer():
                raise moments.MomentsError(f"{path} line {number}: {name} is {row[name]!r}, not a whole number")
            row[name] = int(row[name])
    return checked(rows, path)


def merged(existing, fresh, whole=()):
    """Existing rows with the fresh rows in place of those at the same cell, state, edge and point. Every old row of a
    (cell, state) in whole goes, for a state simulated whole again."""
    checked(fresh, "fresh rows")
    replaced = {tuple(row[name] for name in KEYS) for row in fresh}
    whole = set(whole)
    kept = [row for row in existing
            if tuple(row[name] for name in KEYS) not in replaced and (row["cell"], row["state"]) not in whole]
    return kept + list(fresh)


def merge(path, corner, fresh, whole=()):
    path = Path(path)
    existing = read(path) if path.exists() else []
    return write(path, corner, merged(existing, fresh, whole))


# Points without their errors

def uncovered_points(moments_rows, covariance_rows):
    """Monte Carlo points, as (cell, state, edge, slew_index, load_index), that have raw moments rows and no covariance row."""
    covered = {tuple(row[name] for name in KEYS) for row in covariance_rows}
    found = set()
    for row in moments_rows:
        samples = row.get("samples")
        if samples is None or (isinstance(samples, float) and math.isnan(samples)):
            continue
        key = (row["cell"], row["state"], row["edge"], int(row["slew_index"]), int(row["load_index"]))
        if key not in covered:
            found.add(key)
    return sorted(found)
