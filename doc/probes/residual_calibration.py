import math
import time

import numpy as np
from scipy import stats

from heskew import fits, statistics

SLEWS = np.geomspace(20e-12, 15e-9, 7)
LOADS = np.geomspace(0.5e-15, 250e-15, 3)
GRID_SLEWS, GRID_LOADS = [grid.ravel() for grid in np.meshgrid(SLEWS, LOADS, indexing="ij")]

SAMPLES = 200
SKEWNESS = 1.5
TRIALS = 4000
SEED = 61

# The flow takes 1000 resamples a point, which makes a trial eight times slower. We simulate with 200 and compare the
# two on the same samples below.
RESAMPLES = 200
FULL_RESAMPLES = statistics.RESAMPLES
COMPARISON_TRIALS = 400
COMPARISON_SEED = 62

# False failures, at alpha on one test and further out in the tail, where the flow's many tests put the level
RATE_SKEWNESS = (0.5, 0.9, 1.5)
TAIL_LEVEL = 0.001
OUTSIDE_SKEWNESS = 3.0
RATE_TRIALS = 2000
RATE_SEED = 63

# Errors of the constants, by resampling the trials
BOOTSTRAP = 2000
BOOTSTRAP_SEED = 64

# Truth surfaces
OFFSET = 2e-12
LOAD_SLOPE = 0.02e-12 / 1e-15
RAMP = OFFSET / 1.5e-9

# Each figure's simplest correct form
CORRECT = {"sigma": fits.QUADRATURE, "skewness": fits.PLANE, "mean_shift": fits.PLANE}


def nominal_delay(slew, load):
    return 30e-12 + 1e-12 * load / 1e-15 + 0.2 * slew


def nominal_slew(slew, load):
    return 40e-12 + 3e-12 * load / 1e-15 + 0.3 * slew


def true_sigma(slew, load):
    return math.hypot(OFFSET + LOAD_SLOPE * load, RAMP * slew)


def true_shift(slew, load):
    """Relative mean-shift, a plane in ln slew and ln load."""
    x, y = fits.coordinates(slew, load)
    return -0.01 + 0.002 * x - 0.001 * y


def standard_gamma(generator, skewness, count):
    shape = 4 / skewness ** 2
    return (generator.gamma(shape, size=count) - shape) / math.sqrt(shape)


def draw(generator, skewness):
    # Delays have the same skewness at every point. The flat plane stands for any plane, since the residuals of a
    # plane fit don't depend on the true plane's coefficients.
    drawn = []
    for slew, load in zip(GRID_SLEWS, GRID_LOADS):
        delay, edge = nominal_delay(slew, load), nominal_slew(slew, load)
        mean = delay - true_shift(slew, load) * (delay + edge)
        delays = mean + true_sigma(slew, load) * standard_gamma(generator, skewness, SAMPLES)
        edges = edge * (1 + 0.03 * standard_gamma(generator, 1.0, SAMPLES))
        drawn.append((delays, edges, delay, edge))
    return drawn


def checks(drawn, resamples):
    """Residual checks of each figure's correct form, with the flow's bootstrap seed at every point."""
    points = [statistics.point_moments(*point, resamples=resamples) for point in drawn]
    found = {}
    for figure, form in CORRECT.items():
        dataset = fits.dataset_of("probe", figure, "delay", GRID_SLEWS, GRID_LOADS, points)
        found[figure] = fits.residual_check(form.fit(dataset), 1)
    return found


def simulate(trials, seed, skewness=SKEWNESS, resamples=RESAMPLES):
    """Statistics and passes of correct fits, one row a trial, by figure."""
    if trials < 2:
        raise ValueError(f"trials {trials!r} must be at least 2")
    generator = np.random.default_rng(seed)
    rows = [checks(draw(generator, skewness), resamples) for _ in range(trials)]
    return {figure: (np.array([row[figure].statistic for row in rows]), np.array([row[figure].passed for row in rows]))
            for figure in CORRECT}


def freedom_of(figure):
    return len(GRID_SLEWS) - CORRECT[figure].parameters


def constants(values, freedom):
    """Inflation and dispersion of c chi2(nu) with the mean and variance of the values."""
    mean, variance = np.mean(values, axis=-1), np.var(values, axis=-1, ddof=1)
    return mean / freedom, freedom * variance / (2 * mean ** 2)


def leverage():
    """Mean r^2 that the equal-weight plane alone gives the mean-shift, with its true errors.

    The errors of the relative mean-shift spread tenfold over our grid, and an equal-weight fit hands the noise of
    the loose points to the tight ones, so most of that figure's inflation comes from here rather than the bootstrap."""
    errors = np.array([true_sigma(slew, load) / (nominal_delay(slew, load) + nominal_slew(slew, load))
                       for slew, load in zip(GRID_SLEWS, GRID_LOADS)])
    design = CORRECT["mean_shift"].design(GRID_SLEWS, GRID_LOADS)
    residual = np.eye(len(errors)) - design @ np.linalg.pinv(design)
    spread = residual @ np.diag(errors ** 2) @ residual.T
    return float(np.sum(np.diag(spread) / errors ** 2)) / freedom_of("mean_shift")


def calibrate(trials=TRIALS, seed=SEED, resamples=RESAMPLES):
    """Inflation, its error, dispersion and its error by figure, at skewness 1.5."""
    return calibrated_constants(simulate(trials, seed, SKEWNESS, resamples))


def calibrated_constants(simulated):
    trials = len(next(iter(simulated.values()))[0])
    picks = np.random.default_rng(BOOTSTRAP_SEED).integers(0, trials, size=(BOOTSTRAP, trials))
    found = {}
    for figure, (values, _) in simulated.items():
        inflation, dispersion = constants(values, freedom_of(figure))
        inflations, dispersions = constants(values[picks], freedom_of(figure))
        found[figure] = (float(inflation), float(np.std(inflations, ddof=1)), float(dispersion),
                         float(np.std(dispersions, ddof=1)))
    return found


def resample_comparison(trials=COMPARISON_TRIALS, seed=COMPARISON_SEED):
    """Mean r^2 by figure at the full and at the simulation's resamples, on the same samples."""
    generator = np.random.default_rng(seed)
    full, few = {figure: [] for figure in CORRECT}, {figure: [] for figure in CORRECT}
    for _ in range(trials):
        drawn = draw(generator, SKEWNESS)
        for found, resamples in ((full, FULL_RESAMPLES), (few, RESAMPLES)):
            for figure, check in checks(drawn, resamples).items():
                found[figure].append(check.statistic / check.degrees_of_freedom)
    return {figure: (np.array(full[figure]), np.array(few[figure])) for figure in CORRECT}


def binomial(share, trials=RATE_TRIALS):
    """Standard error of a share, held off zero by one trial's worth."""
    return math.sqrt(max(share * (1 - share), 1 / trials) / trials)


def main():
    started = time.perf_counter()

    # Constants
    print(f"{TRIALS} trials, seed {SEED}, {SAMPLES} samples a point on {len(SLEWS)} slews by {len(LOADS)} loads, "
          f"skewness {SKEWNESS}, {RESAMPLES} bootstrap resamples a point")
    for figure, (inflation, inflation_error, dispersion, dispersion_error) in calibrate().items():
        print(f"{figure}: inflation {inflation:.4f} +- {inflation_error:.4f}, "
              f"dispersion {dispersion:.4f} +- {dispersion_error:.4f}, committed {fits.INFLATION[figure]} and "
              f"{fits.DISPERSION[figure]}")
    print(f"of the mean-shift inflation, the equal-weight plane on unequal errors alone gives {leverage():.4f}")
    print(f"constants took {time.perf_counter() - started:.0f} s")

    # Fewer resamples
    print(f"\nmean r^2 at {FULL_RESAMPLES} against {RESAMPLES} resamples on the same {COMPARISON_TRIALS} trials, "
          f"seed {COMPARISON_SEED}")
    for figure, (full, few) in resample_comparison().items():
        own = np.std(full, ddof=1) / math.sqrt(len(full))
        change = few - full
        paired = np.std(change, ddof=1) / math.sqrt(len(change))
        verdict = "within" if abs(change.mean()) < own else "outside"
        print(f"{figure}: {full.mean():.4f} +- {own:.4f} against {few.mean():.4f}, change {change.mean():+.4f} "
              f"+- {paired:.4f} (paired), {verdict} the mean's own error")

    # False failures at alpha 0.01 on one test
    print(f"\nfalse failures of correct fits at alpha {fits.ALPHA}, {RATE_TRIALS} trials each from seed {RATE_SEED}")
    for index, skewness in enumerate(RATE_SKEWNESS + (OUTSIDE_SKEWNESS,)):
        simulated = simulate(RATE_TRIALS, RATE_SEED + index, skewness)
        for figure, (values, passed) in simulated.items():
            calibrated = 1 - passed.mean()
            plain = np.mean(stats.chi2.sf(values, freedom_of(figure)) < fits.ALPHA)
            scale, shape = fits.calibrated(figure, freedom_of(figure))
            tail = np.mean(stats.chi2.sf(values / scale, shape) < TAIL_LEVEL)
            outside = " (outside the calibration)" if skewness > SKEWNESS else ""
            print(f"skewness {skewness} {figure}: calibrated {calibrated:.4f} +- {binomial(calibrated):.4f}, "
                  f"plain chi-square {plain:.4f}; at level {TAIL_LEVEL} calibrated {tail:.4f} +- "
                  f"{binomial(tail):.4f}{outside}")
    print(f"\nrun time {time.perf_counter() - started:.0f} s")


if __name__ == "__main__":
    main()
