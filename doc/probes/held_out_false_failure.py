import argparse
import hashlib
import math
import multiprocessing
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from heskew import accuracy, arcs, fits, flow, held_out, moments, montecarlo, raw_moments, statistics, tables

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "moments"
GRIDS = ROOT / "lib" / "grids.toml"

SAMPLES = montecarlo.SAMPLES
DIRECT = held_out.HELD_OUT_SAMPLES
TRIALS = 800
SEED = 31
BUDGET = 0.05

# The gate reads only the fitted surfaces, which don't use the bootstrap errors, so we keep the resamples few.
RESAMPLES = 10

# Below this skewness we draw normal samples: the gamma's shape 4 / g^2 is past 40000 there, and no different in 4000 draws.
LEAST_SKEWNESS = 0.01

# Output slews only need to be positive where the gate doesn't hold them, so we give them a lognormal spread there.
SLEW_SPREAD = 0.04

FIGURES = ("sigma", "skewness", "mean_shift")
QUANTITIES = ("delay", "slew")


class ProbeError(ValueError):
    pass


@dataclass
class Comparison:
    corner: str
    cell: str
    state: str
    edge: str
    slews: np.ndarray
    loads: np.ndarray
    nominal_delays: np.ndarray
    nominal_slews: np.ndarray
    truth: dict  # (quantity, figure) -> fit of the committed moments
    held: dict  # row of held_out.csv, or the planned part of one
    planned: bool = False
    interpolated: bool = False
    slew_held: bool = True  # whether the state's slew fits were made, without which the gate holds no slew figures

    @property
    def holds_slew(self):
        return self.slew_held and str(self.held["point"]) == held_out.LOAD_POINT

    @property
    def name(self):
        return f"{self.cell} {self.state} {self.corner} point {self.held['point']} {self.edge}"


def forms(names=None):
    names = tables.FORMS if names is None else names
    return {(quantity, figure): tables.form_named(figure, names[quantity, figure], quantity)
            for quantity in QUANTITIES for figure in FIGURES}


def committed_rows(folder):
    return moments.read_table(Path(folder) / "held_out.csv", held_out.HELD_OUT_GENERATOR, held_out.HELD_OUT_COLUMNS,
                              held_out.HELD_OUT_NUMBERS)


def comparison_of(held, points, state_fits, planned=False, interpolated=False):
    truth = {(quantity, figure): state_fits[held["edge"], quantity, figure].fit for quantity in QUANTITIES
             for figure in FIGURES}
    return Comparison(held["corner"], held["cell"], held["state"], held["edge"],
                      *(np.array([row[name] for row in points], dtype=float)
                        for name in ("input_slew", "load", "nominal_delay", "nominal_slew")),
                      truth, held, planned, interpolated, accuracy.slew_fits_made(state_fits))


def order(comparison):
    held = comparison.held
    return held["corner"], held["cell"], held["state"], held["point"], held["edge"]


def comparisons(folder=FOLDER, corners=None):
    """Every held-out comparison in the folder, or at the corners given, with the fits of its state's committed moments as
    truth."""
    folder = Path(folder)
    held_rows = [row for row in committed_rows(folder) if corners is None or row["corner"] in corners]
    if not held_rows:
        raise ProbeError(f"{folder / 'held_out.csv'} has no rows")

    found, raw_by_corner, fits_by_state = [], {}, {}
    for held in sorted(held_rows, key=lambda row: (row["corner"], row["cell"], row["state"], row["point"], row["edge"])):
        corner, cell, state, edge = held["corner"], held["cell"], held["state"], held["edge"]
        if corner not in raw_by_corner:
            frame = moments.read(moments.path_for(folder, corner))
            raw_by_corner[corner] = raw_moments.raw_rows(moments.rows_of(frame))
        mine = [row for row in raw_by_corner[corner] if row["cell"] == cell and row["state"] == state]
        points = [row for row in mine if row["edge"] == edge]
        if not points:
            raise ProbeError(f"{cell} {state} {corner} {edge} is held out but has no raw rows")

        # Truth
        if (corner, cell, state) not in fits_by_state:
            fits_by_state[corner, cell, state] = tables.fit_state(cell, state, mine)
        found.append(comparison_of(held, points, fits_by_state[corner, cell, state]))
    return found


# Planned points

def moment_corners(folder):
    found = sorted(path.stem.split("__", 1)[1] for path in Path(folder).glob("heskew__*.csv"))
    if not found:
        raise ProbeError(f"{folder} holds no moments file")
    return found


def chosen_cells(cells):
    by_short = {arcs.short_name(cell): cell for cell in arcs.CELLS}
    if cells is None:
        return list(arcs.CELLS)
    unknown = [cell for cell in cells if arcs.short_name(cell) not in by_short]
    if unknown:
        raise ProbeError(f"{', '.join(unknown)} is not a cell that Heskew characterises")
    return [by_short[arcs.short_name(cell)] for cell in cells]


def table_figures(row, name):
    if "table_delay" not in row or "table_slew" not in row:
        raise ProbeError(f"{name}: the moments file has no nominal table figures at {row['input_slew'] * 1e9:.4g} ns, "
                         f"{row['load'] * 1e15:.4g} fF")
    return row["table_delay"], row["table_slew"]


def nominal_figures(rows, name, edge, slew, load, interpolate=False):
    """Nominal delay and slew of the grid rows at a point of one state, and whether we interpolated them. Between grid
    indices we interpolate linearly in slew and in load, as a timing tool reads the table."""
    mine = [row for row in rows if row["edge"] == edge]
    slews = sorted({row["input_slew"] for row in mine})
    loads = sorted({row["load"] for row in mine})
    if not mine:
        raise ProbeError(f"{name}: no grid rows")
    low_slew, high_slew, slew_share = bracket(slews, slew, name, "slew")
    low_load, high_load, load_share = bracket(loads, load, name, "load")
    if (slew_share, load_share) != (0.0, 0.0) and not interpolate:
        raise ProbeError(f"{name}: {slew!r} s, {load!r} F is not a grid point; interpolate=True (--interpolate) takes its "
                         "nominal figures linearly between the grid rows around it")
    corners = {}
    for a in (low_slew, high_slew):
        for b in (low_load, high_load):
            at = [row for row in mine if row["input_slew"] == a and row["load"] == b]
            if len(at) != 1:
                raise ProbeError(f"{name}: the grid has {len(at)} rows at {a!r} s, {b!r} F")
            corners[a, b] = table_figures(at[0], name)
    figures = []
    for k in range(2):
        below = (1 - load_share) * corners[low_slew, low_load][k] + load_share * corners[low_slew, high_load][k]
        above = (1 - load_share) * corners[high_slew, low_load][k] + load_share * corners[high_slew, high_load][k]
        figures.append((1 - slew_share) * below + slew_share * above)
    return figures[0], figures[1], (slew_share, load_share) != (0.0, 0.0)


def bracket(index, value, name, what):
    """The two index values around a value and its share of the way between them; an index value gives a share of 0."""
    for entry in index:
        if math.isclose(entry, value, rel_tol=1e-9):
            return entry, entry, 0.0
    below = [entry for entry in index if entry < value]
    above = [entry for entry in index if entry > value]
    if not (below and above):
        raise ProbeError(f"{name}: the {what} {value!r} is outside the grid")
    low, high = max(below), min(above)
    return low, high, (value - low) / (high - low)


def planned(folder, grids, cells=None, corners=None, interpolate=False, report=None):
    """Held-out comparisons that the run will add: the points that held_out.run_held_out takes for every cell whose
    held-out state has finished moments and whose point of that rank is not yet in held_out.csv. Named cells must all have
    finished moments. Without names we pass over a cell still in its run, and tell report about it."""
    folder = Path(folder)
    wanted = chosen_cells(cells)
    corners = moment_corners(folder) if corners is None else list(corners)
    committed = {(row["corner"], row["cell"], row["state"], row["point"]) for row in committed_rows(folder)}

    found = []
    for corner in corners:
        every = moments.rows_of(moments.read(moments.path_for(folder, corner)))
        raw = raw_moments.raw_rows(every)
        present = {row["cell"] for row in raw}
        for cell in wanted:
            short, state = arcs.short_name(cell), held_out.held_out_state(cell).key
            labels = [label for label in held_out.held_out_labels(cell) if (corner, short, state, label) not in committed]
            if not labels or (cells is None and short not in present):
                continue
            if (corner, short) not in grids:
                raise ProbeError(f"the grids have no grid of {short} at {corner}")
            grid = grids[corner, short]
            if state not in raw_moments.finished_states(raw, short, grid):
                message = f"{short} {state} {corner} has no finished moments, so its held-out points can't be planned yet"
                if cells is not None:
                    raise ProbeError(message)
                if report:
                    report(message)
                continue

            mine = [row for row in raw if row["cell"] == short and row["state"] == state]
            state_fits = tables.fit_state(short, state, mine)
            grid_rows = [row for row in every if row["cell"] == short and row["state"] == state]
            for label in labels:
                slew, load = held_out.point_of(label, grid, mine, state_fits)
                for edge in montecarlo.EDGES:
                    name = f"{short} {state} {corner} point {label} {edge}"
                    nominal_delay, nominal_slew, interpolated = nominal_figures(grid_rows, name, edge, slew, load,
                                                                                interpolate)
                    # trial_fails writes the direct figures. The gate carries a skewness interval without judging it, so
                    # zeros stand in.
                    held = dict(corner=corner, cell=short, state=state, point=label, edge=edge, input_slew=slew,
                                load=load, samples=float(DIRECT), nominal_delay=nominal_delay, nominal_slew=nominal_slew,
                                skewness_low_delay=0.0, skewness_high_delay=0.0)
                    points = [row for row in mine if row["edge"] == edge]
                    found.append(comparison_of(held, points, state_fits, planned=True, interpolated=interpolated))
    return sorted(found, key=order)


# Trials

def standard(generator, skewness, count):
    """Zero mean, unit sigma and the given skewness, one row of count draws for each skewness."""
    skewness = np.atleast_1d(np.asarray(skewness, dtype=float))
    draws = generator.standard_normal((len(skewness), count))
    skewed = np.abs(skewness) >= LEAST_SKEWNESS

    # A negative skewness takes the gamma of its magnitude, reflected.
    if np.any(skewed):
        shape = 4 / skewness[skewed, None] ** 2
        gamma = (generator.gamma(shape, size=(np.count_nonzero(skewed), count)) - shape) / np.sqrt(shape)
        draws[skewed] = np.sign(skewness[skewed, None]) * gamma
    return draws


def true_figures(comparison, slews, loads, nominal_delays, nominal_slews):
    sigma = comparison.truth["delay", "sigma"].at(slews, loads)
    skewness = comparison.truth["delay", "skewness"].at(slews, loads)
    shift = comparison.truth["delay", "mean_shift"].at(slews, loads) * (np.abs(nominal_delays) + nominal_slews)
    return nominal_delays - shift, sigma, skewness


def true_slew_figures(comparison, slews, loads, nominal_slews):
    """Mean, sigma and skewness of the output slew from the fitted shares of its nominal, read at the ratio of each input
    slew to its nominal output slew."""
    sigma = comparison.truth["slew", "sigma"].at(slews, loads, nominal_slews) * nominal_slews
    skewness = comparison.truth["slew", "skewness"].at(slews, loads, nominal_slews)
    shift = comparison.truth["slew", "mean_shift"].at(slews, loads, nominal_slews) * nominal_slews
    return nominal_slews - shift, sigma, skewness


def draw(generator, comparison, slews, loads, nominal_delays, nominal_slews, count):
    mean, sigma, skewness = true_figures(comparison, slews, loads, nominal_delays, nominal_slews)
    delays = np.atleast_1d(mean)[:, None] + np.atleast_1d(sigma)[:, None] * standard(generator, skewness, count)
    if not comparison.holds_slew:
        edges = np.atleast_1d(nominal_slews)[:, None] * np.exp(SLEW_SPREAD * generator.standard_normal(delays.shape))
        return delays, edges

    # The load point holds the slew figures, so its slews follow their truth, drawn apart from the delays
    slew_mean, slew_sigma, slew_skewness = (np.atleast_1d(np.asarray(value, dtype=float))
                                            for value in true_slew_figures(comparison, slews, loads, nominal_slews))
    edges = slew_mean[:, None] + slew_sigma[:, None] * standard(generator, slew_skewness, count)
    return delays, edges


def drawn_rows(comparison, points):
    """Rows of raw moments from drawn points, as the moments file holds them, for the fits of tables.dataset."""
    rows = []
    for slew, load, point in zip(comparison.slews, comparison.loads, points):
        row = {"cell": comparison.cell, "state": comparison.state, "edge": comparison.edge, "input_slew": slew, "load": load}
        for quantity in QUANTITIES:
            figures = getattr(point, quantity)
            row |= {f"nominal_{quantity}": figures.nominal, f"sigma_{quantity}": figures.sigma,
                    f"skewness_{quantity}": figures.skewness, f"mean_shift_{quantity}": figures.mean_shift,
                    f"error_sigma_{quantity}": figures.sigma_error, f"error_skewness_{quantity}": figures.skewness_error,
                    f"error_mean_{quantity}": figures.mean_error}
        rows.append(row)
    return rows


# Names of comparisons whose refit our fitting refused, once a trial, gathered in the parent process
REFUSED = []


def trial_fails(generator, comparison, samples, direct, refused=None, chosen=None):
    # Monte Carlo points
    delays, edges = draw(generator, comparison, comparison.slews, comparison.loads, comparison.nominal_delays,
                         comparison.nominal_slews, samples)
    points = [statistics.point_moments(*values, resamples=RESAMPLES)
              for values in zip(delays, edges, comparison.nominal_delays, comparison.nominal_slews)]

    # Refits
    # A refit that our fitting refuses would stop the real run, so the gate could not pass. We count it as a failure.
    rows = drawn_rows(comparison, points)
    state_fits = {}
    for (quantity, figure), form in (chosen or forms()).items():
        if quantity == "slew" and not comparison.holds_slew:
            continue
        data = tables.dataset(f"{comparison.name} {quantity} {figure}", quantity, figure, rows)
        try:
            state_fits[comparison.edge, quantity, figure] = tables.StateFit(form.fit(data), None, "probe")
        except fits.FitError:
            if refused is not None:
                refused.append(comparison.name)
            return True

    # Direct samples
    held = comparison.held
    delays, edges = draw(generator, comparison, held["input_slew"], held["load"], held["nominal_delay"],
                         held["nominal_slew"], direct)
    mean, sigma, skewness = statistics.moments(delays[0], "direct delays")

    # The gate doesn't read the skewness interval, so we leave the committed one, or a planned zero, in the row.
    row = held | {"mean_delay": float(mean), "sigma_delay": float(sigma), "skewness_delay": float(skewness)}
    if comparison.holds_slew:
        slew_mean, slew_sigma, _ = statistics.moments(edges[0], "direct slews")
        row |= {"mean_slew": float(slew_mean), "sigma_slew": float(slew_sigma)}
    return not accuracy.held_out(row, state_fits, comparison.holds_slew).passed


def stream(seed, name):
    """A comparison's own generator, from the seed and its name alone, so that its figure doesn't depend on the set."""
    return np.random.default_rng([seed, int.from_bytes(hashlib.sha256(name.encode()).digest()[:8], "big")])


def comparison_failures(task):
    """Failures of one comparison over its trials, the names of its refused refits, and the seconds it took."""
    comparison, trials, samples, direct, seed, names = task
    started = time.perf_counter()
    generator = stream(seed, comparison.name)
    refused = []
    chosen = forms(names)
    failures = sum(trial_fails(generator, comparison, samples, direct, refused, chosen) for _ in range(trials))
    return failures, refused, time.perf_counter() - started


def pool(workers):
    """Spawned workers, which import this file by its module name."""
    if getattr(sys.modules.get(__name__), "comparison_failures", None) is not comparison_failures:
        raise ProbeError(f"workers can't import the probe, since {__name__} is not in sys.modules")

    # A spawned worker takes the parent's path as it was at the start, so we lend it our folder only while the pool starts.
    folder = str(Path(__file__).resolve().parent)
    lent = folder not in sys.path
    if lent:
        sys.path.append(folder)
    try:
        return multiprocessing.get_context("spawn").Pool(workers)
    finally:
        if lent:
            sys.path.remove(folder)


def false_failures(found, trials=TRIALS, samples=SAMPLES, direct=DIRECT, seed=SEED, report=None, workers=1):
    """Share of trials in which correct fits fail the held-out gate, by comparison, with its binomial error."""
    if isinstance(trials, bool) or not isinstance(trials, int) or trials < 1:
        raise ProbeError(f"trials {trials!r} must be a whole number of at least 1")
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise ProbeError(f"workers {workers!r} must be a whole number of at least 1")
    if not found:
        raise ProbeError("no comparisons")
    names = [comparison.name for comparison in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ProbeError(f"comparisons with the same name draw the same samples: {', '.join(twice)}")

    # A spawned worker imports the forms afresh, so each task carries the parent's names
    tasks = [(comparison, trials, samples, direct, seed, dict(tables.FORMS)) for comparison in found]
    if workers == 1:
        return tally(found, map(comparison_failures, tasks), trials, report)
    with pool(min(workers, len(tasks))) as running:
        return tally(found, running.imap(comparison_failures, tasks), trials, report)


def tally(found, results, trials, report):
    shares = []
    for comparison, (failures, refused, seconds) in zip(found, results):
        REFUSED.extend(refused)
        share = failures / trials
        shares.append((share, math.sqrt(share * (1 - share) / trials)))
        if report:
            report(comparison, failures, trials, seconds)
    return shares


def whole_set(shares):
    """1 - prod(1 - p) over the comparisons, and its error from theirs."""
    passes = np.array([1 - share for share, _ in shares])
    errors = np.array([error for _, error in shares])
    others = np.array([np.prod(np.delete(passes, number)) for number in range(len(passes))])
    return 1 - float(np.prod(passes)), float(np.sqrt(np.sum((others * errors) ** 2)))


# Normal approximation

def direct_errors(mean, sigma, skewness, count):
    """Standard errors of a direct run's mean and sigma over count samples of a gamma with the given skewness, whose
    excess kurtosis is 1.5 skewness^2."""
    kurtosis = 3 + 1.5 * skewness ** 2
    return sigma / math.sqrt(count), sigma * math.sqrt((kurtosis - 1) / (4 * count))


def check_share(allowance, *errors):
    """Chance that a difference of zero mean and the given independent errors lies past the allowance."""
    spread = math.sqrt(sum(error ** 2 for error in errors))
    return math.erfc(allowance / (spread * math.sqrt(2))) if spread > 0 else 0.0


def approximate_failure(comparison, direct=DIRECT):
    """Chance that a comparison fails by chance, with each fitted figure normal about its truth with the error of its
    coefficient covariance, scaled by the residual calibration's inflation since the bootstrap errors run low, the direct
    figures normal with their own errors, and the checks independent. It counts no fit bias and no refused refit."""
    held = comparison.held
    slew, load = held["input_slew"], held["load"]
    scale = abs(held["nominal_delay"]) + held["nominal_slew"]
    mean, sigma, skewness = (float(value) for value in true_figures(comparison, slew, load, held["nominal_delay"],
                                                                      held["nominal_slew"]))
    mean_error, sigma_error = direct_errors(mean, sigma, skewness, direct)
    fitted_sigma = float(comparison.truth["delay", "sigma"].error_at(slew, load)) * math.sqrt(fits.INFLATION["sigma"])
    fitted_mean = (float(comparison.truth["delay", "mean_shift"].error_at(slew, load)) * scale
                   * math.sqrt(fits.INFLATION["mean_shift"]))
    shares = [check_share(accuracy.SIGMA_SHARE * sigma, fitted_sigma, sigma_error),
              check_share(max(accuracy.MEAN_SHARE * abs(mean), accuracy.MEAN_SECONDS), fitted_mean, mean_error)]
    if comparison.holds_slew:
        nominal = held["nominal_slew"]
        slew_mean, slew_sigma, slew_skewness = (float(value) for value in true_slew_figures(comparison, slew, load, nominal))
        slew_mean_error, slew_sigma_error = direct_errors(slew_mean, slew_sigma, slew_skewness, direct)
        fitted_slew_sigma = (float(comparison.truth["slew", "sigma"].error_at(slew, load, nominal)) * nominal
                             * math.sqrt(fits.INFLATION["sigma"]))
        fitted_slew_mean = (float(comparison.truth["slew", "mean_shift"].error_at(slew, load, nominal)) * nominal
                            * math.sqrt(fits.INFLATION["mean_shift"]))
        shares += [check_share(accuracy.SIGMA_SHARE * slew_sigma, fitted_slew_sigma, slew_sigma_error),
                   check_share(max(accuracy.MEAN_SHARE * slew_mean, accuracy.MEAN_SECONDS), fitted_slew_mean,
                               slew_mean_error)]
    return 1 - float(np.prod([1 - share for share in shares]))


# Command line

def arguments(argv=None):
    parser = argparse.ArgumentParser(description="Chance that correct fits fail the held-out gate, by simulation on the "
                                                 "fitted surfaces.")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="folder of the moments files and held_out.csv")
    parser.add_argument("--grids", type=Path, default=GRIDS, help="committed grids, for --plan")
    parser.add_argument("--plan", action="store_true",
                        help="add the held-out points that the run will take and held_out.csv doesn't hold yet")
    parser.add_argument("--cells", nargs="+", help="short cell names to plan, each with finished moments")
    parser.add_argument("--corners", nargs="+", help="corners to plan and whose committed points to take; every corner by "
                                                     "default")
    parser.add_argument("--interpolate", action="store_true",
                        help="take the nominal figures of a planned point between grid slews linearly in slew")
    parser.add_argument("--planned-only", action="store_true",
                        help="run the planned comparisons alone, since each comparison's figure stands by itself")
    parser.add_argument("--approximate", action="store_true",
                        help="the normal approximation from each fit's coefficient covariance instead of the trials")
    parser.add_argument("--trials", type=int, default=TRIALS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--workers", type=int, default=1)
    options = parser.parse_args(argv)
    if not options.plan and (options.cells or options.interpolate or options.planned_only):
        parser.error("--cells, --interpolate and --planned-only need --plan")
    if options.trials < 1 or options.workers < 1:
        parser.error("--trials and --workers must be at least 1")
    return options


def line(comparison, failures, count, seconds):
    share = failures / count
    error = math.sqrt(share * (1 - share) / count)
    bound = f", below {3 / count:.4f} at 95%" if not failures else ""
    where = ""
    if comparison.planned:
        held = comparison.held
        where = (f" planned at {held['input_slew'] * 1e9:.4g} ns, {held['load'] * 1e15:.4g} fF"
                 + (", nominal interpolated" if comparison.interpolated else ""))
    return f"{comparison.name}{where}: {failures} of {count} fail, {share:.4f} +- {error:.4f}{bound}  ({seconds:.0f} s)"


def main(argv=None):
    options = arguments(argv)
    started = time.perf_counter()
    found = [] if options.planned_only else comparisons(options.folder, options.corners)
    extra = []
    if options.plan:
        grids = flow.read_grids(options.grids)
        extra = planned(options.folder, grids, options.cells, options.corners, options.interpolate,
                        report=lambda message: print(message, flush=True))
    print(f"{len(found)} committed comparisons from {options.folder}"
          + (f" and {len(extra)} planned" if options.plan else "")
          + f", {options.trials} trials each, seed {options.seed}, {SAMPLES} samples at each Monte Carlo point, {DIRECT} "
            "direct; " + ", ".join(f"{quantity} {figure.replace('_', '-')} {form.name}"
                                   for (quantity, figure), form in forms().items()), flush=True)

    every = found + extra
    if options.approximate:
        shares = []
        for comparison in every:
            share = approximate_failure(comparison)
            shares.append((share, 0.0))
            print(f"{comparison.name}{' planned' if comparison.planned else ''}: {share:.5f} by the normal approximation",
                  flush=True)
        probability, _ = whole_set(shares)
        print(f"whole set of {len(every)} by the normal approximation: {probability:.4f}, "
              f"{'under' if probability < BUDGET else 'not under'} the {BUDGET:.0%} that the design allows")
        return
    shares = false_failures(every, options.trials, seed=options.seed, workers=options.workers,
                            report=lambda *figures: print(line(*figures), flush=True))
    probability, error = whole_set(shares)
    print(f"whole set of {len(every)}: {probability:.4f} +- {error:.4f}, "
          f"{'under' if probability < BUDGET else 'not under'} the {BUDGET:.0%} that the design allows")
    if options.plan:
        for part, kind in (("committed", False), ("planned", True)):
            mine = [share for comparison, share in zip(every, shares) if comparison.planned == kind]
            if not mine:
                print(f"{part} part: none")
                continue
            probability, error = whole_set(mine)
            print(f"{part} part of {len(mine)}: {probability:.4f} +- {error:.4f}")
    print(f"{len(REFUSED)} failures were refits that the fitting refused: {', '.join(sorted(set(REFUSED))) or 'none'}")
    print(f"{time.perf_counter() - started:.0f} s in all")


if __name__ == "__main__":
    try:
        main()
    except (ProbeError, moments.MomentsError, tables.TableError) as error:
        sys.exit(f"held_out_false_failure: {error}")
