import math
import time

import numpy as np

from . import arcs as arcs_module, moments, montecarlo, raw_moments, statistics, tables
from .montecarlo import EDGES, MonteCarloError

# Sample counts
HELD_OUT_SAMPLES = 4000
HELD_OUT_POINTS = 1

# Committed table
HELD_OUT_COLUMNS = ("corner", "cell", "state", "point", "edge", "input_slew", "load", "samples", "nominal_delay", "nominal_slew",
                    "mean_delay", "sigma_delay", "skewness_delay", "skewness_low_delay", "skewness_high_delay",
                    "mean_slew", "sigma_slew", "skewness_slew", "skewness_low_slew", "skewness_high_slew", "run")
HELD_OUT_GENERATOR = "heskew montecarlo held-out points (heskew/held_out.py)"
HELD_OUT_NUMBERS = HELD_OUT_COLUMNS[5:-1]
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

# The point of slow input into light load, where the delay sigma's ramp term leads. The gate holds its delay figures.
RAMP_POINT = "ramp"


# Where the points lie

def held_out_points(cell):
    """Held-out points between Monte Carlo slews of a cell at every corner."""
    return SLEW_POINTS.get(arcs_module.short_name(cell), 0)


def held_out_labels(cell):
    return [str(rank) for rank in range(1, held_out_points(cell) + 1)] + [LOAD_POINT, RAMP_POINT]


def load_point(grid):
    """Halfway in ln C between the second and third Monte Carlo loads, inside the light loads where the output slew's
    valley runs and with Monte Carlo loads on both sides, and halfway in slew across the grid interval that holds the
    middle of the slew range in ln s. Every grid slew is a Monte Carlo slew, so the point lies off them. The rule reads
    only the grid, and it was set before any run at the point."""
    slews, loads = montecarlo.grid_subset(grid)
    if len(loads) < 3:
        raise montecarlo.MonteCarloError(f"{len(loads)} Monte Carlo loads, where the load point needs three")
    middle = math.sqrt(slews[0] * slews[-1])
    k = min(max(position for position in range(len(slews)) if slews[position] <= middle), len(slews) - 2)
    return (slews[k] + slews[k + 1]) / 2, math.sqrt(loads[1] * loads[2])


def ramp_point(grid):
    """Halfway in slew across the grid's second slowest slew interval and halfway in ln C between the first two Monte Carlo
    loads, where the slow input's threshold shift reaches a light load undamped. The rule reads only the grid, and it was
    set before any run at the point. In the slowest interval the mean delay of nand2_1 and buf_1 at 1.8 V comes near zero
    while its sigma is 31 and 45 ps, so the 2 ps floor of the mean bound would fail correct fits there up to one time in
    twenty."""
    slews, loads = montecarlo.grid_subset(grid)
    if len(loads) < 2 or len(slews) < 3:
        raise montecarlo.MonteCarloError(f"{len(slews)} Monte Carlo slews and {len(loads)} loads, where the ramp point needs "
                                         "three slews and two loads")
    return (slews[-3] + slews[-2]) / 2, math.sqrt(loads[0] * loads[1])


def point_of(label, grid, rows, state_fits):
    """Slew and load of a held-out point by its label."""
    if label == LOAD_POINT:
        return load_point(grid)
    if label == RAMP_POINT:
        return ramp_point(grid)
    return held_out_point(grid, rows, state_fits, int(label))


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


# Figures of a point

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


# Direct runs

def run_held_out(engine, build, folder, cell, grid, result, rows, run, report=print):
    short = arcs_module.short_name(cell)
    state = held_out_state(cell)
    path = folder / "held_out.csv"
    corner = engine.corner.name
    mine = [row for row in rows if row["cell"] == short and row["state"] == state.key]
    if state.key not in raw_moments.finished_states(rows, short, grid) or state.key not in result.tables:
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
        slew, load = point_of(label, grid, mine, state_fits)
        started, spent = time.perf_counter(), engine.core_seconds
        points, outcomes = montecarlo.run_points(engine, cell, result.tables[state.key], [(slew, load)], HELD_OUT_SAMPLES,
                                                 "held out")
        (entry,) = points.values()
        if entry.failure:
            raise MonteCarloError(f"held-out point of {short} at {corner} failed: {entry.failure}")
        montecarlo.save_samples(montecarlo.samples_path(build, corner, cell, f"{state.key}-{label}", "held out"), points,
                                outcomes)
        moments.write_table(path, HELD_OUT_GENERATOR, HELD_OUT_COLUMNS, existing + held_out_rows(corner, cell, entry, run, label),
                            ("corner", "cell", "state", "point", "edge"))
        report(f"{short} {state.key} {corner}: held out point {label} at {slew * 1e9:.4g} ns, {load * 1e15:.4g} fF, "
               f"{time.perf_counter() - started:.0f} s, {engine.core_seconds - spent:.0f} core-seconds", flush=True)
