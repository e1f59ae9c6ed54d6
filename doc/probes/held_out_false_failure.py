import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from heskew import accuracy, fits, moments, montecarlo, statistics, tables

FOLDER = Path(__file__).resolve().parents[2] / "moments"

SAMPLES = montecarlo.SAMPLES
DIRECT = montecarlo.HELD_OUT_SAMPLES
TRIALS = 800
SEED = 31

# The gate reads only the fitted surfaces, which don't use the bootstrap errors, so we keep the resamples few.
RESAMPLES = 10

# Below this skewness we draw normal samples: the gamma's shape 4 / g^2 is past 40000 there, and no different in 4000 draws.
LEAST_SKEWNESS = 0.01

# Output slews only need to be positive, so we give them a lognormal spread about their nominal.
SLEW_SPREAD = 0.04

FIGURES = ("sigma", "skewness", "mean_shift")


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
    truth: dict  # figure -> fit of the committed moments
    held: dict  # row of held_out.csv

    @property
    def name(self):
        return f"{self.cell} {self.state} {self.corner} point {self.held['point']} {self.edge}"


def forms():
    return {figure: tables.form_named(figure, tables.FORMS["delay", figure]) for figure in FIGURES}


def comparisons(folder=FOLDER):
    """Every held-out comparison in the folder, with the fits of its state's committed moments as truth."""
    folder = Path(folder)
    held_rows = moments.read_table(folder / "held_out.csv", montecarlo.HELD_OUT_GENERATOR, montecarlo.HELD_OUT_COLUMNS,
                                      montecarlo.HELD_OUT_NUMBERS)
    if not held_rows:
        raise ProbeError(f"{folder / 'held_out.csv'} has no rows")

    found, raw_by_corner = [], {}
    for held in sorted(held_rows, key=lambda row: (row["corner"], row["cell"], row["state"], row["point"], row["edge"])):
        corner, cell, state, edge = held["corner"], held["cell"], held["state"], held["edge"]
        if corner not in raw_by_corner:
            frame = moments.read(moments.path_for(folder, corner))
            raw_by_corner[corner] = montecarlo.raw_rows(moments.rows_of(frame))
        mine = [row for row in raw_by_corner[corner] if row["cell"] == cell and row["state"] == state]
        points = [row for row in mine if row["edge"] == edge]
        if not points:
            raise ProbeError(f"{cell} {state} {corner} {edge} is held out but has no raw rows")

        # Truth
        state_fits = tables.fit_state(cell, state, mine)
        truth = {figure: state_fits[edge, "delay", figure].fit for figure in FIGURES}

        found.append(Comparison(corner, cell, state, edge,
                                *(np.array([row[name] for row in points], dtype=float)
                                  for name in ("input_slew", "load", "nominal_delay", "nominal_slew")),
                                truth, held))
    return found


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
    sigma = comparison.truth["sigma"].at(slews, loads)
    skewness = comparison.truth["skewness"].at(slews, loads)
    shift = comparison.truth["mean_shift"].at(slews, loads) * (np.abs(nominal_delays) + nominal_slews)
    return nominal_delays - shift, sigma, skewness


def draw(generator, comparison, slews, loads, nominal_delays, nominal_slews, count):
    mean, sigma, skewness = true_figures(comparison, slews, loads, nominal_delays, nominal_slews)
    delays = np.atleast_1d(mean)[:, None] + np.atleast_1d(sigma)[:, None] * standard(generator, skewness, count)
    edges = np.atleast_1d(nominal_slews)[:, None] * np.exp(SLEW_SPREAD * generator.standard_normal(delays.shape))
    return delays, edges


REFUSED = []


def trial_fails(generator, comparison, samples, direct):
    # Monte Carlo points
    delays, edges = draw(generator, comparison, comparison.slews, comparison.loads, comparison.nominal_delays,
                         comparison.nominal_slews, samples)
    points = [statistics.point_moments(*values, resamples=RESAMPLES)
              for values in zip(delays, edges, comparison.nominal_delays, comparison.nominal_slews)]

    # Refits
    # A refit that our fitting refuses would stop the real run, so the gate could not pass. We count it as a failure.
    state_fits = {}
    for figure, form in forms().items():
        data = fits.dataset_of(f"{comparison.name} {figure}", figure, "delay", comparison.slews, comparison.loads, points)
        try:
            state_fits[comparison.edge, "delay", figure] = tables.StateFit(form.fit(data), None, "probe")
        except fits.FitError:
            REFUSED.append(comparison.name)
            return True

    # Direct samples
    held = comparison.held
    delays, _ = draw(generator, comparison, held["input_slew"], held["load"], held["nominal_delay"], held["nominal_slew"],
                     direct)
    mean, sigma, skewness = statistics.moments(delays[0], "direct delays")

    # The gate doesn't read the skewness interval, so we leave the committed one in the row.
    row = held | {"mean_delay": float(mean), "sigma_delay": float(sigma), "skewness_delay": float(skewness)}
    return not accuracy.held_out(row, state_fits).passed


def false_failures(found, trials=TRIALS, samples=SAMPLES, direct=DIRECT, seed=SEED, report=None):
    """Share of trials in which correct fits fail the held-out gate, by comparison, with its binomial error."""
    if isinstance(trials, bool) or not isinstance(trials, int) or trials < 1:
        raise ProbeError(f"trials {trials!r} must be a whole number of at least 1")
    if not found:
        raise ProbeError("no comparisons")
    shares = []
    for number, comparison in enumerate(found):
        started = time.perf_counter()
        generator = np.random.default_rng([seed, number])
        failures = sum(trial_fails(generator, comparison, samples, direct) for _ in range(trials))
        share = failures / trials
        shares.append((share, math.sqrt(share * (1 - share) / trials)))
        if report:
            report(comparison, failures, trials, time.perf_counter() - started)
    return shares


def whole_set(shares):
    """1 - prod(1 - p) over the comparisons, and its error from theirs."""
    passes = np.array([1 - share for share, _ in shares])
    errors = np.array([error for _, error in shares])
    others = np.array([np.prod(np.delete(passes, number)) for number in range(len(passes))])
    return 1 - float(np.prod(passes)), float(np.sqrt(np.sum((others * errors) ** 2)))


def main(folder=FOLDER, trials=TRIALS, seed=SEED):
    started = time.perf_counter()
    found = comparisons(folder)
    print(f"{len(found)} comparisons from {folder}, {trials} trials each, seed {seed}, {SAMPLES} samples at each "
          f"Monte Carlo point, {DIRECT} direct; delay sigma {forms()['sigma'].name}, skewness {forms()['skewness'].name}, "
          f"mean-shift {forms()['mean_shift'].name}", flush=True)

    def report(comparison, failures, count, seconds):
        share = failures / count
        error = math.sqrt(share * (1 - share) / count)
        bound = f", below {3 / count:.4f} at 95%" if not failures else ""
        print(f"{comparison.name}: {failures} of {count} fail, {share:.4f} +- {error:.4f}{bound}  ({seconds:.0f} s)",
              flush=True)

    shares = false_failures(found, trials, seed=seed, report=report)
    probability, error = whole_set(shares)
    print(f"whole set of {len(found)}: {probability:.4f} +- {error:.4f}")
    print(f"{len(REFUSED)} failures were refits that the fitting refused: {', '.join(sorted(set(REFUSED))) or 'none'}")
    print(f"{time.perf_counter() - started:.0f} s in all")


if __name__ == "__main__":
    main(*sys.argv[1:2])
