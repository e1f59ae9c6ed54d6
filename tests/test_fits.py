import dataclasses
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from heskew import fits, flow, held_out, moments, montecarlo, raw_moments, statistics, tables
from heskew.fits import Dataset, Fit, FitError, choose_form, residual_check

SLEWS = np.geomspace(20e-12, 15e-9, 7)
LOADS = np.geomspace(0.5e-15, 250e-15, 3)
GRID_SLEWS, GRID_LOADS = [grid.ravel() for grid in np.meshgrid(SLEWS, LOADS, indexing="ij")]
POINTS = len(GRID_SLEWS)

# Synthetic truth
OFFSET = 2e-12
LOAD_SLOPE = 0.02e-12 / 1e-15
RAMP = OFFSET / 1.5e-9
SKEWNESS_SLOPES = (0.03, -0.02)
REPETITIONS = 20
RESAMPLES = 200

PROBES = Path(__file__).resolve().parents[1] / "doc" / "probes"


def true_sigma(slews=GRID_SLEWS, loads=GRID_LOADS, offset=OFFSET, load_slope=LOAD_SLOPE, ramp=RAMP):
    return np.sqrt((offset + load_slope * loads) ** 2 + (ramp * slews) ** 2)


def true_skewness(base, slews=GRID_SLEWS, loads=GRID_LOADS):
    x, y = fits.coordinates(slews, loads)
    return base + SKEWNESS_SLOPES[0] * x + SKEWNESS_SLOPES[1] * y


def standard_gamma(generator, skewness, count):
    shape = 4 / skewness ** 2
    return (generator.gamma(shape, size=count) - shape) / math.sqrt(shape)


def synthetic_points(seed, base, samples=200, slews=GRID_SLEWS, loads=GRID_LOADS):
    generator = np.random.default_rng(seed)
    sigmas, skews = true_sigma(slews, loads), true_skewness(base, slews, loads)
    points = []
    for slew, load, sigma, skewness in zip(slews, loads, sigmas, skews):
        nominal_delay = 30e-12 + 1e-12 * load / 1e-15 + 0.2 * slew
        nominal_slew = 40e-12 + 3e-12 * load / 1e-15 + 0.3 * slew
        delays = nominal_delay - 0.5 * sigma + sigma * standard_gamma(generator, skewness, samples)
        slews = nominal_slew * (1 + 0.03 * standard_gamma(generator, 1.0, samples))
        points.append(statistics.point_moments(delays, slews, nominal_delay, nominal_slew, resamples=RESAMPLES,
                                               seed=seed))
    return points


def dataset(figure, points, name="inv_8/A/rise"):
    return fits.dataset_of(name, figure, "delay", GRID_SLEWS, GRID_LOADS, points)


def repeated_fits(base, first_seed):
    found = {"sigma": [], "skewness": [], "sigma_error": [], "skewness_error": []}
    for repetition in range(REPETITIONS):
        points = synthetic_points(first_seed + repetition, base)
        for figure, form in (("sigma", fits.QUADRATURE), ("skewness", fits.PLANE)):
            fit = form.fit(dataset(figure, points))
            found[figure].append(fit.fitted)
            found[f"{figure}_error"].append(fit.error_at(GRID_SLEWS, GRID_LOADS))
    return {name: np.array(rows) for name, rows in found.items()}


def weighted_plane(data):
    """The fit of the second review's case 3, each point weighted by its own bootstrap error."""
    design = fits.PLANE.design(data.slews, data.loads) / data.errors[:, None]
    coefficients, *_ = np.linalg.lstsq(design, data.values / data.errors, rcond=None)
    return fits.PLANE.evaluate(data.slews, data.loads, coefficients)


def flat_dataset(values, errors=None, figure="skewness", name="flat"):
    values = np.asarray(values, dtype=float)
    errors = np.ones_like(values) if errors is None else errors
    count = len(values)
    return Dataset(name, figure, np.geomspace(20e-12, 15e-9, count), np.full(count, 1e-15), values, errors)


def load_probe(name="held_out_false_failure"):
    spec = importlib.util.spec_from_file_location(name, PROBES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)

    # The held-out probe's workers import it by this name
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


# Recovery on synthetic skewed samples

@pytest.mark.parametrize("base, first_seed", [(0.5, 100), (1.0, 200), (1.5, 300)])
def test_equal_weight_fits_recover_known_sigma_and_skewness(base, first_seed):
    found = repeated_fits(base, first_seed)
    truth = {"sigma": true_sigma(), "skewness": true_skewness(base)}

    # Within three sampling errors of the repeated draws
    # Across 420 fits and points about one in 400 lands past 3 by chance, so we hold every one to 4 and the share past 3 to 1%.
    for figure in ("sigma", "skewness"):
        spread = np.std(found[figure], axis=0, ddof=1)
        distance = np.abs(found[figure] - truth[figure]) / spread
        assert distance.max() < 4, f"{figure} at skewness {base}: {distance.max():.2f} sampling errors off"
        assert np.mean(distance > 3) <= 0.01, f"{figure} at skewness {base}: {np.mean(distance > 3):.3f} past 3"

    # Unbiased on average
    # Sample skewness itself runs 3 to 4% low on gamma samples at 200 a point, so its band reaches that far lower.
    for figure, scale, low in (("sigma", truth["sigma"], 0.0), ("skewness", base, 0.04)):
        biases = np.mean((found[figure] - truth[figure]) / scale, axis=1)
        bias, error = biases.mean(), biases.std(ddof=1) / math.sqrt(REPETITIONS)
        assert -low - 0.01 - 3 * error < bias < 3 * error, f"{figure} bias {bias:+.4f} (error {error:.4f}) at skewness {base}"

    # Fit covariance against the spread of the repeated draws
    # The bootstrap error of skewness runs low on skewed samples (about 0.8 of the true spread at 1.5), so its band reaches lower.
    for figure, low in (("sigma", 0.75), ("skewness", 0.65)):
        ratio = np.mean(found[f"{figure}_error"], axis=0) / np.std(found[figure], axis=0, ddof=1)
        assert low < ratio.mean() < 1.33, f"{figure} covariance error {ratio.mean():.2f} of the spread at skewness {base}"


def test_weighting_by_own_bootstrap_error_biases_skewness_low():
    truth = true_skewness(0.9)
    equal, weighted = [], []
    for repetition in range(REPETITIONS):
        data = dataset("skewness", synthetic_points(400 + repetition, 0.9))
        equal.append(np.mean(fits.PLANE.fit(data).fitted - truth))
        weighted.append(np.mean(weighted_plane(data) - truth))
    equal_bias, weighted_bias = np.mean(equal), np.mean(weighted)
    message = f"true skewness 0.9: equal-weight bias {equal_bias:+.3f}, own-error weighted bias {weighted_bias:+.3f}"
    assert weighted_bias < equal_bias - 0.02, message
    assert abs(equal_bias) < 0.045, message


# A form that cannot bend

def bending_sigma(seed):
    # Sigma stays flat to about 1.25 ns, then climbs to 10x at 15 ns.
    truth = true_sigma(load_slope=0.01e-12 / 1e-15)
    noise = np.random.default_rng(seed).standard_normal(POINTS)
    values = truth * (1 + 0.06 * noise)
    return Dataset("bending", "sigma", GRID_SLEWS, GRID_LOADS, values, 0.06 * values)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_forms_that_cannot_bend_fail_where_quadrature_passes(seed):
    data = bending_sigma(seed)
    truth = true_sigma(load_slope=0.01e-12 / 1e-15)
    assert truth[-3] / truth[0] == pytest.approx(10, rel=0.01) and truth[9] / truth[0] < 1.1
    plane = fits.LogPolynomial("log-plane", [(0, 0), (1, 0), (0, 1)])
    bend = fits.LogPolynomial("log-quadratic-in-slew", [(0, 0), (1, 0), (0, 1), (2, 0)])
    for form in (plane, bend):
        assert not residual_check(form.fit(data), 222).passed, form.name
    assert residual_check(fits.QUADRATURE.fit(data), 222).passed


def test_quadrature_recovers_its_coefficients_and_evaluates_between_points():
    truth = true_sigma()
    data = Dataset("exact", "sigma", GRID_SLEWS, GRID_LOADS, truth, 0.05 * truth)
    fit = fits.QUADRATURE.fit(data)
    assert fit.coefficients == pytest.approx([OFFSET, LOAD_SLOPE, RAMP], rel=1e-6)
    between = math.sqrt(SLEWS[4] * SLEWS[5]), math.sqrt(LOADS[0] * LOADS[1])
    assert fit.at(*between) == pytest.approx(true_sigma(*between), rel=1e-6)
    assert fit.covariance.shape == (3, 3) and np.all(np.diag(fit.covariance) > 0)


def load_dependent_ramp(share):
    cross = (share * RAMP) / 100e-15
    truth = np.sqrt((OFFSET + LOAD_SLOPE * GRID_LOADS) ** 2 + ((RAMP + cross * GRID_LOADS) * GRID_SLEWS) ** 2)
    return Dataset("cross", "sigma", GRID_SLEWS, GRID_LOADS, truth, 0.05 * truth)


def test_quadrature_cross_recovers_a_load_dependent_ramp():
    data = load_dependent_ramp(0.2)
    fit = fits.QUADRATURE_CROSS.fit(data)
    assert fit.fitted == pytest.approx(data.values, rel=1e-6)
    assert residual_check(fit, 1).statistic < 1e-6


@pytest.mark.parametrize("share", [
    pytest.param(0.2, marks=pytest.mark.xfail(strict=True, reason="the calibrated sigma check passes quadrature "
                                                                  "at 48.7 on 18 degrees of freedom, p 0.013 against "
                                                                  "0.01")),
    0.3,
])
def test_quadrature_misses_a_load_dependent_ramp(share):
    assert not residual_check(fits.QUADRATURE.fit(load_dependent_ramp(share)), 1).passed


# Ramp forms

FALLING = -0.6e-3
RAMP_TRUTHS = {
    "quadrature-ramp": (fits.QUADRATURE_RAMP, [OFFSET, 0.05e-12 / 1e-15, FALLING, RAMP]),
    "quadrature-ramp rising": (fits.QUADRATURE_RAMP, [OFFSET, 0.05e-12 / 1e-15, 0.3e-3, RAMP]),
    "quadrature-power": (fits.QUADRATURE_POWER, [OFFSET, 0.05e-12 / 1e-15, FALLING, 1.5e-12, 0.85]),
    "quadrature-power-cross": (fits.QUADRATURE_POWER_CROSS,
                               [OFFSET, 0.05e-12 / 1e-15, 0.2e-3, -0.4e-3 / 100e-15, 1.5e-12, 0.85]),
    "quadrature-power-scale": (fits.QUADRATURE_POWER_SCALE, [OFFSET, 0.05e-12 / 1e-15, FALLING, 1.5e-12, 0.85, 0.05, -0.15]),
}


def ramp_dataset(form, coefficients, noise=0.0, seed=0, name="ramp"):
    truth = form.evaluate(GRID_SLEWS, GRID_LOADS, np.array(coefficients))
    values = truth * (1 + noise * np.random.default_rng(seed).standard_normal(POINTS))
    return Dataset(name, "sigma", GRID_SLEWS, GRID_LOADS, values, max(noise, 0.05) * values)


def log_cost(fit):
    return float(np.sum(np.log(fit.fitted / fit.dataset.values) ** 2))


@pytest.mark.parametrize("case", sorted(RAMP_TRUTHS))
def test_ramp_forms_recover_their_coefficients_and_evaluate_between_points(case):
    form, coefficients = RAMP_TRUTHS[case]
    fit = form.fit(ramp_dataset(form, coefficients))
    assert fit.coefficients == pytest.approx(coefficients, rel=1e-6)
    between = math.sqrt(SLEWS[4] * SLEWS[5]), math.sqrt(LOADS[1] * LOADS[2])
    assert fit.at(*between) == pytest.approx(form.evaluate(*between, np.array(coefficients)), rel=1e-6)
    assert fit.covariance.shape == (form.parameters,) * 2 and np.all(np.diag(fit.covariance) > 0)


def test_ramp_forms_evaluate_as_written_in_seconds_and_farads():
    slew, load = 3e-9, 40e-15
    a, b, m, n, k, p = RAMP_TRUTHS["quadrature-power-cross"][1]
    written = math.hypot(a + b * load + m * slew + n * slew * load, k * (slew / 1e-9) ** p)
    assert fits.QUADRATURE_POWER_CROSS.evaluate(slew, load, np.array([a, b, m, n, k, p])) == pytest.approx(written)
    assert fits.QUADRATURE_RAMP.evaluate(slew, load, np.array([a, b, m, k])) == pytest.approx(
        math.hypot(a + b * load + m * slew, k * slew))

    # At 3 ns and 40 fF the scaled ramp is k 40^u 3^(p + r ln 40)
    u, r = -0.15, 0.05
    ramp = k * 40 ** u * 3 ** (p + r * math.log(40))
    assert fits.QUADRATURE_POWER_SCALE.evaluate(slew, load, np.array([a, b, m, k, p, r, u])) == pytest.approx(
        math.hypot(a + b * load + m * slew, ramp), rel=1e-12)


@pytest.mark.parametrize("power, expected", [(0.45, 0.5), (0.55, 0.55), (1.95, 1.95), (2.05, 2.0)])
def test_power_stays_within_its_bounds(power, expected):
    coefficients = [OFFSET, 0.05e-12 / 1e-15, FALLING, 1.5e-12, power]
    fit = fits.QUADRATURE_POWER.fit(ramp_dataset(fits.QUADRATURE_POWER, coefficients))
    assert fit.coefficients[-1] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("scale, expected", [(-1.05, -1.0), (-0.95, -0.95), (0.95, 0.95), (1.05, 1.0)])
def test_load_scale_stays_within_its_bounds(scale, expected):
    coefficients = [OFFSET, 0.05e-12 / 1e-15, FALLING, 1.5e-12, 0.85, 0.0, scale]
    fit = fits.QUADRATURE_POWER_SCALE.fit(ramp_dataset(fits.QUADRATURE_POWER_SCALE, coefficients))
    assert fit.coefficients[-1] == pytest.approx(expected, abs=1e-6)


def test_scaled_ramp_follows_a_slow_input_sigma_that_falls_with_load_where_the_tilt_cannot():
    # Coefficients near inv_8's rising output at 1.8 V, whose sigma at 1.5 ns falls by a fifth from 0.5 to 14 fF
    slews, loads = [grid.ravel() for grid in np.meshgrid(np.geomspace(0.01e-9, 1.5e-9, 9), [0.5e-15, 4.6e-15, 14e-15,
                                                                                          64e-15, 390e-15], indexing="ij")]
    truth = np.array([0.07e-12, 7.5e-12 / 1e-12, 2.2e-3, 4.3e-12, 1.26, -0.03, -0.08])
    values = fits.QUADRATURE_POWER_SCALE.evaluate(slews, loads, truth)
    data = fits.Dataset("falling ramp", "sigma", slews, loads, values, 0.05 * values)
    assert fits.QUADRATURE_POWER_SCALE.fit(data).fitted == pytest.approx(values, rel=1e-4)
    assert fits.QUADRATURE_POWER_TILT.fit(data).fitted != pytest.approx(values, rel=0.05)


# A dip at heavy load, where the offset crosses zero near 8 ns
DIP = (fits.QUADRATURE_POWER_CROSS, [2e-12, 0.05e-12 / 1e-15, 0.2e-3, -2e-3 / 100e-15, 1e-12, 0.85], 0.08, 11)


@pytest.mark.parametrize("case", ["quadrature-ramp", "quadrature-power", "dip"])
def test_fixed_starts_reach_at_least_the_minimum_next_to_the_truth(case):
    form, coefficients, noise, seed = DIP if case == "dip" else (*RAMP_TRUTHS[case], 0.08, 11)
    data = ramp_dataset(form, coefficients, noise, seed)
    assert log_cost(form.fit(data)) <= log_cost(form.fit(data, starts=[coefficients])) * (1 + 1e-6)


def test_a_flat_start_alone_misses_the_dip_and_the_better_start_wins_in_either_order():
    form, coefficients, noise, seed = DIP
    data = ramp_dataset(form, coefficients, noise, seed)
    flat = list(coefficients)
    flat[2:4] = [0.0, 0.0]
    best = log_cost(form.fit(data))
    assert log_cost(form.fit(data, starts=[flat])) > 2 * best
    for starts in ([flat, coefficients], [coefficients, flat]):
        assert log_cost(form.fit(data, starts=starts)) == pytest.approx(best, rel=1e-6)


def test_ramp_forms_refuse_another_figure_and_too_few_points():
    with pytest.raises(FitError):
        fits.QUADRATURE_RAMP.fit(flat_dataset(np.linspace(0.5, 0.9, POINTS)))
    form, coefficients = RAMP_TRUTHS["quadrature-power-cross"]
    data = ramp_dataset(form, coefficients)
    for count, raises in ((6, True), (7, False)):
        keep = np.linspace(0, POINTS - 1, count).round().astype(int)
        part = Dataset("part", "sigma", data.slews[keep], data.loads[keep], data.values[keep], data.errors[keep])
        if raises:
            with pytest.raises(FitError):
                form.fit(part)
        else:
            assert form.fit(part).coefficients.shape == (6,)


def test_sandwich_of_equal_errors_is_the_ordinary_covariance():
    generator = np.random.default_rng(8)
    values = 0.8 + 0.01 * generator.standard_normal(POINTS)
    data = Dataset("plane", "skewness", GRID_SLEWS, GRID_LOADS, values, np.full(POINTS, 0.1))
    design = fits.PLANE.design(GRID_SLEWS, GRID_LOADS)
    assert fits.PLANE.fit(data).covariance == pytest.approx(0.01 * np.linalg.inv(design.T @ design), rel=1e-9)


def test_relative_mean_shift_uses_the_reference_of_each_quantity():
    delays = np.array([1.0, 2.0, 3.0, 4.0, 10.0]) * 1e-12
    edges = np.array([2.0, 1.0, 4.0, 3.0, 5.0]) * 1e-12
    point = statistics.point_moments(delays, edges, -2e-12, 4e-12, resamples=50, seed=3)
    points = [point] * POINTS
    delay = fits.dataset_of("state", "mean_shift", "delay", GRID_SLEWS, GRID_LOADS, points)
    slew = fits.dataset_of("state", "mean_shift", "slew", GRID_SLEWS, GRID_LOADS, points)
    assert delay.values[0] == pytest.approx((-2e-12 - 4e-12) / 6e-12)
    assert delay.errors[0] == pytest.approx(point.delay.mean_error / 6e-12)
    assert slew.values[0] == pytest.approx((4e-12 - 3e-12) / 4e-12)


# Residual check limit

def calibrated_limit(figure, freedom, level):
    inflation, dispersion = fits.INFLATION[figure], fits.DISPERSION[figure]
    return inflation * dispersion * stats.chi2.isf(level, freedom / dispersion)


def residual_fit(figure, statistic):
    """A constant fit of 10 whose statistic is the given one, spread unevenly over the points."""
    direction = np.linspace(1.0, 2.0, POINTS)
    direction /= np.linalg.norm(direction)
    data = flat_dataset(10 + direction * math.sqrt(statistic), figure=figure)
    return Fit(fits.CONSTANT, data, np.array([10.0]))


@pytest.mark.parametrize("figure", fits.FIGURES)
@pytest.mark.parametrize("tests", [1, 222])
def test_residual_check_just_past_and_just_inside_its_calibrated_limit(figure, tests):
    freedom = POINTS - 1
    limit = calibrated_limit(figure, freedom, 0.01 / tests)
    assert limit > stats.chi2.isf(0.01 / tests, freedom)
    for share, passes in ((1 - 1e-6, True), (1 + 1e-6, False)):
        check = residual_check(residual_fit(figure, limit * share), tests)
        assert check.degrees_of_freedom == freedom and check.statistic == pytest.approx(limit * share)
        assert check.passed is passes and check.level == pytest.approx(0.01 / tests)


@pytest.mark.parametrize("pair", [(0, 1), (1, 2), (0, 2)])
def test_residual_check_judges_each_figure_by_its_own_constants(pair):
    # We order the figures by their limits, so each pair puts a statistic between a tighter and a looser one.
    freedom = POINTS - 1
    limits = {figure: calibrated_limit(figure, freedom, 0.01) for figure in fits.FIGURES}
    ordered = sorted(fits.FIGURES, key=limits.get)
    tight, loose = ordered[pair[0]], ordered[pair[1]]
    assert limits[loose] > 1.05 * limits[tight], limits
    between = math.sqrt(limits[tight] * limits[loose])
    assert not residual_check(residual_fit(tight, between), 1).passed
    assert residual_check(residual_fit(loose, between), 1).passed


def test_calibration_constants_cover_every_figure():
    assert set(fits.INFLATION) == set(fits.DISPERSION) == set(fits.FIGURES)
    for figure in fits.FIGURES:
        assert 1 <= fits.INFLATION[figure] < 4 and 0.5 < fits.DISPERSION[figure] < 4
        scale, shape = fits.calibrated(figure, 18)
        assert scale == pytest.approx(fits.INFLATION[figure] * fits.DISPERSION[figure])
        assert scale * shape == pytest.approx(18 * fits.INFLATION[figure])
    with pytest.raises(FitError):
        fits.calibrated("kurtosis", 18)


# The committed constants against a small rerun of doc/probes/residual_calibration.py
CALIBRATION_TRIALS = 400
CALIBRATION_SEED = 71
CALIBRATION_BAND = 3
CALIBRATION_CASES = [(trials, figure, constant) for trials in (200, 400) for figure in fits.FIGURES
                     for constant in ("inflation", "dispersion")]


@pytest.fixture(scope="module")
def calibration_rerun():
    probe = load_probe("residual_calibration")
    simulated = probe.simulate(CALIBRATION_TRIALS, CALIBRATION_SEED)
    return {trials: probe.calibrated_constants({figure: (values[:trials], passed[:trials])
                                                for figure, (values, passed) in simulated.items()})
            for trials in (200, CALIBRATION_TRIALS)}


def calibration_case(case):
    if case == (200, "mean_shift", "dispersion"):
        # A dispersion is a variance, and 200 trials seldom hold the statistic's far tail, so it and its error run low.
        return pytest.param(*case, marks=pytest.mark.xfail(strict=True, reason="200 trials give 1.502 +- 0.165 "
                                                                             "against the committed 2.211"))
    return case


@pytest.mark.parametrize("trials, figure, constant", [calibration_case(case) for case in CALIBRATION_CASES])
def test_committed_calibration_matches_a_small_rerun(calibration_rerun, trials, figure, constant):
    inflation, inflation_error, dispersion, dispersion_error = calibration_rerun[trials][figure]
    committed = {"inflation": fits.INFLATION, "dispersion": fits.DISPERSION}[constant][figure]
    small, error = (inflation, inflation_error) if constant == "inflation" else (dispersion, dispersion_error)
    band = CALIBRATION_BAND * error
    message = f"{figure} {constant}: committed {committed}, {trials} trials give {small:.3f} +- {error:.3f}"
    assert abs(committed - small) < band, message

    # The band is narrow enough to catch a constant off by a factor of 2
    assert abs(2 * committed - small) > band and abs(committed / 2 - small) > band, message


def test_residual_check_compares_sigma_in_absolute_terms():
    # Fitted 11 ps against raw 10 ps with a 1 ps error is one error a point, where ln space would give 0.95
    values = np.full(POINTS, 10e-12)
    data = Dataset("sigma", "sigma", GRID_SLEWS, GRID_LOADS, values, 0.1 * values)
    fit = Fit(fits.LOG_QUADRATIC, data, np.array([math.log(11e-12), 0, 0, 0, 0, 0]))
    assert residual_check(fit, 1).statistic == pytest.approx(POINTS, rel=1e-9)


@pytest.mark.parametrize("points, raises", [(1, True), (2, False)])
def test_residual_check_needs_more_points_than_coefficients(points, raises):
    fit = Fit(fits.CONSTANT, flat_dataset(np.full(points, 0.5)), np.array([0.5]))
    if raises:
        with pytest.raises(FitError):
            residual_check(fit, 1)
    else:
        assert residual_check(fit, 1).degrees_of_freedom == 1


@pytest.mark.parametrize("error", [np.nan, 0.0, -0.1, np.inf])
def test_residual_check_refuses_a_garbled_error(error):
    fit = fits.PLANE.fit(curved_skewness("garbled", 0.0, 1))
    fit.dataset.errors[3] = error
    with pytest.raises(FitError):
        residual_check(fit, 1)


@pytest.mark.parametrize("tests, alpha", [(0, 0.01), (-1, 0.01), (2.5, 0.01), (True, 0.01), (1, 0.0), (1, 1.0),
                                          (1, np.nan)])
def test_residual_check_refuses_a_bad_family(tests, alpha):
    fit = fits.PLANE.fit(curved_skewness("family", 0.0, 1))
    with pytest.raises(FitError):
        residual_check(fit, tests, alpha)


def test_residual_check_refuses_a_fit_that_evaluates_to_nan():
    fit = Fit(fits.CONSTANT, flat_dataset(np.full(POINTS, 0.5)), np.array([np.nan]))
    with pytest.raises(FitError):
        residual_check(fit, 1)


@pytest.mark.parametrize("garbled", [None, "fit", flat_dataset(np.full(POINTS, 0.5)), (fits.CONSTANT, 0.5)])
def test_residual_check_refuses_what_is_not_a_fit(garbled):
    with pytest.raises(FitError):
        residual_check(garbled, 1)


# Form choice

def curved_skewness(name, curvature, seed):
    x, y = fits.coordinates(GRID_SLEWS, GRID_LOADS)
    noise = np.random.default_rng(seed).standard_normal(POINTS)
    values = 0.8 + 0.05 * x - 0.03 * y + curvature * x ** 2 + 0.05 * noise
    return Dataset(name, "skewness", GRID_SLEWS, GRID_LOADS, values, np.full(POINTS, 0.05))


@pytest.mark.parametrize("forms", [(fits.PLANE, fits.QUADRATIC), (fits.QUADRATIC, fits.PLANE)])
def test_choose_form_picks_the_smaller_of_two_passing_forms_in_either_order(forms):
    datasets = [curved_skewness("nand3_2/A/rise", 0.0, 1), curved_skewness("nand3_2/A/fall", 0.0, 2)]
    choice = choose_form("skewness", datasets, tests=4, forms=forms)
    assert choice.form is fits.PLANE and choice.passed and choice.misses == ()
    assert set(choice.fits) == set(choice.checks) == {"nand3_2/A/rise", "nand3_2/A/fall"}


@pytest.mark.parametrize("forms", [(fits.PLANE, fits.PLANE_BEND), (fits.PLANE_BEND, fits.PLANE)])
def test_choose_form_takes_the_larger_form_when_the_smaller_misses(forms):
    datasets = [curved_skewness("a21oi_1/B1/rise", 0.0, 3), curved_skewness("a21oi_1/B1/fall", 0.05, 4)]
    choice = choose_form("skewness", datasets, tests=4, forms=forms)
    assert choice.form is fits.PLANE_BEND and choice.passed


class Refusing:
    """A plane that our fitting refuses on one named dataset, as a form that does not converge there."""
    name = "refusing-plane"
    parameters = fits.PLANE.parameters

    def __init__(self, refused):
        self.refused = refused

    def fit(self, dataset):
        if dataset.name == self.refused:
            raise FitError(f"{dataset.name}: {self.name} did not converge")
        return fits.PLANE.fit(dataset)


@pytest.mark.parametrize("order", [0, 1])
def test_a_form_refused_on_one_dataset_misses_there_and_is_passed_over(order):
    datasets = [curved_skewness("a21oi_1/A1/rise", 0.0, 1), curved_skewness("a21oi_1/A1/fall", 0.0, 2)]
    refusing = Refusing("a21oi_1/A1/fall")
    forms = [refusing, fits.QUADRATIC][::1 if order == 0 else -1]
    choice = choose_form("skewness", datasets, tests=4, forms=forms)
    assert choice.form is fits.QUADRATIC and choice.passed
    refused = fits.candidate("skewness", refusing, datasets, tests=4)
    assert refused.misses == ("a21oi_1/A1/fall",) and "a21oi_1/A1/fall" not in refused.fits
    assert refused.checks["a21oi_1/A1/fall"].statistic == np.inf and refused.checks["a21oi_1/A1/rise"].passed


def test_choose_form_reports_misses_by_name_when_no_form_passes_everywhere():
    datasets = [curved_skewness("xnor2_1/A/rise", 0.0, 5), curved_skewness("xnor2_1/A/fall", 0.0, 6)]
    broken = curved_skewness("xnor2_1/B/rise", 0.0, 7)
    values = broken.values.copy()
    values[::2] += 0.5
    datasets.append(Dataset(broken.name, "skewness", GRID_SLEWS, GRID_LOADS, values, broken.errors))
    choice = choose_form("skewness", datasets, tests=6)
    assert not choice.passed and choice.misses == ("xnor2_1/B/rise",)
    assert choice.form is fits.PLANE
    assert not choice.checks["xnor2_1/B/rise"].passed


def test_default_forms_of_each_figure():
    assert [form.name for form in fits.FORMS["sigma"]] == ["quadrature", "quadrature-ramp", "quadrature-cross",
                                                            "quadrature-power", "quadrature-power-cross",
                                                            "quadrature-power-load", "quadrature-power-tilt",
                                                            "quadrature-power-scale", "log-quadratic"]
    assert [form.parameters for form in fits.FORMS["sigma"]] == [3, 4, 4, 5, 6, 6, 7, 7, 6]
    assert [form.name for form in fits.FORMS["skewness"]] == ["constant", "plane", "plane-bend", "quadratic", "cubic"]
    assert [form.parameters for form in fits.FORMS["mean_shift"]] == [1, 3, 4, 6, 10]
    assert [form.name for form in fits.SLEW_FORMS["sigma"]] == ["signed-quadratic", "signed-cubic", "signed-cubic-tilt",
                                                                "signed-cubic-load"]
    assert [form.parameters for form in fits.SLEW_FORMS["sigma"]] == [9, 12, 13, 18]
    for figure in ("skewness", "mean_shift"):
        assert [form.name for form in fits.SLEW_FORMS[figure]] == ["ratio-constant", "ratio-plane", "ratio-quadratic",
                                                                    "ratio-cubic"]
        assert [form.parameters for form in fits.SLEW_FORMS[figure]] == [1, 3, 6, 8]


# Akaike's criterion takes a larger form than the truth on both seeds, quadrature-ramp at 500 and quadrature-power at 600.
# The extra coefficients cost the fitted sigma some spread, which the held-out false-failure probe counts.
@pytest.mark.xfail(strict=True, reason="the information criterion takes a larger form than the quadrature truth")
@pytest.mark.parametrize("first_seed", [500, 600])
def test_choose_form_on_synthetic_sigma_takes_quadrature(first_seed):
    # At 500 and 501 the plain chi-square failed the correct quadrature fit at 47.3 on 18 degrees of freedom.
    datasets = [dataset("sigma", synthetic_points(first_seed + index, 1.0), f"inv_8/A/{edge}")
                for index, edge in enumerate(("rise", "fall"))]
    choice = choose_form("sigma", datasets, tests=2)
    assert choice.form is fits.QUADRATURE
    assert choice.passed, choice.checks


def falling_sigma(seed, name):
    """Quadrature-ramp truth whose sigma at 250 fF falls from 14.5 ps to 13.3 ps by 5 ns, with 3% noise."""
    form, coefficients = RAMP_TRUTHS["quadrature-ramp"]
    return ramp_dataset(form, coefficients, 0.03, seed, name)


@pytest.mark.parametrize("forms", [(fits.QUADRATURE, fits.QUADRATURE_RAMP), (fits.QUADRATURE_RAMP, fits.QUADRATURE)])
def test_choose_form_takes_quadrature_ramp_where_quadrature_misses_a_falling_sigma(forms):
    datasets = [falling_sigma(21, "nand3_2/A/rise"), falling_sigma(22, "nand3_2/A/fall")]
    choice = choose_form("sigma", datasets, tests=2, forms=forms)
    assert choice.form is fits.QUADRATURE_RAMP and choice.passed, choice.checks
    assert choose_form("sigma", datasets, tests=2, forms=[fits.QUADRATURE]).misses == ("nand3_2/A/rise",)


@pytest.mark.parametrize("seed", [
    21,
    pytest.param(22, marks=pytest.mark.xfail(strict=True, reason="the calibrated sigma check passes quadrature "
                                                                 "at 50.9 on 18 degrees of freedom, p 0.009 against "
                                                                 "0.005")),
])
def test_quadrature_misses_a_falling_sigma(seed):
    assert not residual_check(fits.QUADRATURE.fit(falling_sigma(seed, "falling")), 2).passed


@pytest.mark.parametrize("forms", [(fits.QUADRATURE, fits.QUADRATURE_POWER), (fits.QUADRATURE_POWER, fits.QUADRATURE)])
def test_choose_form_keeps_quadrature_over_a_passing_power_form(forms):
    datasets = [bending_sigma(1), dataclasses.replace(bending_sigma(2), name="bending-2")]
    choice = choose_form("sigma", datasets, tests=2, forms=forms)
    assert choice.form is fits.QUADRATURE and choice.passed
    assert all(residual_check(fits.QUADRATURE_POWER.fit(data), 2).passed for data in datasets)


# Garbled inputs

@pytest.mark.parametrize("change", [
    {"values": np.r_[np.full(POINTS - 1, 0.5), np.nan]},
    {"values": np.full(POINTS - 1, 0.5)},
    {"errors": np.full(POINTS + 1, 0.1)},
    {"errors": np.r_[np.full(POINTS - 1, 0.1), 0.0]},
    {"errors": np.r_[np.full(POINTS - 1, 0.1), -0.1]},
    {"slews": np.r_[GRID_SLEWS[:-1], np.inf]},
    {"slews": np.r_[GRID_SLEWS[:-1], 0.0]},
    {"loads": np.r_[GRID_LOADS[:-1], -1e-15]},
    {"slews": [], "loads": [], "values": [], "errors": []},
    {"figure": "kurtosis"},
    {"values": ["a"] * POINTS},
])
def test_garbled_datasets_raise(change):
    fields = {"name": "garbled", "figure": "skewness", "slews": GRID_SLEWS, "loads": GRID_LOADS,
              "values": np.full(POINTS, 0.5), "errors": np.full(POINTS, 0.1)} | change
    with pytest.raises(FitError):
        Dataset(**fields)


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_sigma_dataset_refuses_a_sigma_that_is_not_positive(value):
    values = np.r_[np.full(POINTS - 1, 1e-12), value]
    with pytest.raises(FitError):
        Dataset("sigma", "sigma", GRID_SLEWS, GRID_LOADS, values, np.full(POINTS, 1e-13))


def test_form_refuses_another_figure_and_too_few_points():
    skewness = flat_dataset(np.linspace(0.5, 0.9, POINTS))
    with pytest.raises(FitError):
        fits.QUADRATURE.fit(skewness)
    with pytest.raises(FitError):
        fits.QUADRATIC.fit(flat_dataset(np.linspace(0.5, 0.9, 6)))
    assert fits.QUADRATIC.fit(curved_skewness("seven", 0.0, 9)).coefficients.shape == (6,)


def test_evaluation_refuses_points_outside_the_fitted_span_or_not_finite():
    fit = fits.QUADRATURE.fit(bending_sigma(1))
    assert fit.at(SLEWS[-1], LOADS[0]) > 0 and fit.at(SLEWS[0], LOADS[-1]) > 0
    for slew, load in ((SLEWS[-1] * 1.01, LOADS[0]), (SLEWS[0] * 0.99, LOADS[0]), (SLEWS[0], LOADS[-1] * 1.01),
                       (np.nan, LOADS[0]), (SLEWS[0], np.inf)):
        with pytest.raises(FitError):
            fit.at(slew, load)


@pytest.mark.parametrize("datasets, figure", [
    ([], "skewness"),
    ([curved_skewness("same", 0.0, 1), curved_skewness("same", 0.0, 2)], "skewness"),
    ([curved_skewness("skewness", 0.0, 1)], "sigma"),
    ([curved_skewness("skewness", 0.0, 1)], "spread"),
])
def test_choose_form_refuses_bad_datasets(datasets, figure):
    with pytest.raises(FitError):
        choose_form(figure, datasets, tests=1)


def test_dataset_of_refuses_bad_points():
    with pytest.raises(FitError):
        fits.dataset_of("state", "skewness", "delay", GRID_SLEWS, GRID_LOADS, [])
    with pytest.raises(FitError):
        fits.dataset_of("state", "skewness", "power", GRID_SLEWS, GRID_LOADS, synthetic_points(1, 1.0)[:1])


# Held-out probe

HELD_OUT_CORNER = "tt_025C_1v80"
HELD_OUT_TRIALS = 20
PLANNED_TRIALS = 6


@pytest.fixture
def three_load_forms(monkeypatch):
    """The quadratic delay mean-shift and skewness, since the chosen cubics need four loads and the synthetic grid has
    three."""
    monkeypatch.setattr(tables, "FORMS", dict(tables.FORMS) | {("delay", "mean_shift"): "quadratic",
                                                               ("delay", "skewness"): "quadratic"})


def held_out_folder(folder, states=("A",)):
    """Moments of inv_8 state A from the synthetic points, and a held-out row of each edge for each of the states."""
    rows = []
    for edge, seed in (("rise", 700), ("fall", 701)):
        for number, point in enumerate(synthetic_points(seed, 1.0)):
            rows.append(moments.raw_row("inv_8", "A", edge, number // len(LOADS), number % len(LOADS),
                                        float(GRID_SLEWS[number]), float(GRID_LOADS[number]), point, "probe"))
    moments.write(moments.path_for(folder, HELD_OUT_CORNER), HELD_OUT_CORNER, rows)

    # Held-out point between the fifth and sixth slews
    slew, load = math.sqrt(SLEWS[4] * SLEWS[5]), float(LOADS[1])
    held = [held_row("inv_8", state, 1, edge, slew, load) for state in states for edge in ("rise", "fall")]
    moments.write_table(Path(folder) / "held_out.csv", held_out.HELD_OUT_GENERATOR, held_out.HELD_OUT_COLUMNS, held,
                        ("corner", "cell", "state", "edge"))


def held_row(cell, state, point, edge, slew, load):
    nominal_delay = 30e-12 + 1e-12 * load / 1e-15 + 0.2 * slew
    nominal_slew = 40e-12 + 3e-12 * load / 1e-15 + 0.3 * slew
    sigma = float(true_sigma(slew, load))
    row = dict(corner=HELD_OUT_CORNER, cell=cell, state=state, point=point, edge=edge, input_slew=slew, load=load, samples=4000,
               nominal_delay=nominal_delay, nominal_slew=nominal_slew, run="probe")
    for quantity, mean in (("delay", nominal_delay), ("slew", nominal_slew)):
        row |= {f"mean_{quantity}": mean, f"sigma_{quantity}": sigma, f"skewness_{quantity}": 1.0,
                f"skewness_low_{quantity}": 0.9, f"skewness_high_{quantity}": 1.1}
    return row


@pytest.mark.usefixtures("three_load_forms")
def test_held_out_probe_gives_probabilities_and_catches_a_thin_design(tmp_path):
    probe = load_probe()
    held_out_folder(tmp_path)
    found = probe.comparisons(tmp_path)
    assert [(comparison.state, comparison.edge) for comparison in found] == [("A", "fall"), ("A", "rise")]

    default = probe.false_failures(found, trials=HELD_OUT_TRIALS, seed=5)
    thin = probe.false_failures(found, trials=HELD_OUT_TRIALS, samples=20, seed=5)
    assert all(0 <= share <= 1 and 0 <= error <= 0.5 for share, error in default + thin)
    whole, thin_whole = probe.whole_set(default)[0], probe.whole_set(thin)[0]
    assert 0 <= whole <= 1 and 0 <= thin_whole <= 1

    # At 20 trials the thin design's whole-set figure, about 0.45, carries an error of about 0.12.
    assert thin_whole >= whole + 0.1, f"20 samples a point fail {thin_whole:.2f} of sets against {whole:.2f} at 200"
    assert probe.whole_set([(0.01, 0.0)] * 12)[0] == pytest.approx(1 - 0.99 ** 12)


def test_held_out_probe_refuses_a_missing_table_or_a_state_without_rows(tmp_path):
    probe = load_probe()
    with pytest.raises(moments.MomentsError, match="missing"):
        probe.comparisons(tmp_path)
    held_out_folder(tmp_path, states=("A", "B"))
    with pytest.raises(probe.ProbeError, match="no raw rows"):
        probe.comparisons(tmp_path)
    with pytest.raises(probe.ProbeError):
        probe.false_failures([], trials=1)


# Planned held-out points

PLANNED_STATES = {"inv_8": "A-Y", "nand3_2": "A-Y-B1C1"}


def table_delay(slew, load):
    return 31e-12 + 1.1e-12 * load / 1e-15 + 0.21 * slew


def table_slew(slew, load):
    return 41e-12 + 3.2e-12 * load / 1e-15 + 0.28 * slew


def planning_folder(folder, grid_slews):
    """Moments of the held-out states of inv_8 and nand3_2 at every point of a grid, raw where the run simulates, the grids
    file, and committed held-out rows of nand3_2 alone."""
    grid = ([float(slew) for slew in grid_slews], [float(load) for load in LOADS])
    simulated_slews, simulated_loads = montecarlo.grid_subset(grid)
    simulated = [(slew, load) for slew in simulated_slews for load in simulated_loads]
    slews, loads = (np.array(values) for values in zip(*simulated))
    rows = []
    arcs = [(cell, state, edge) for cell, state in PLANNED_STATES.items() for edge in ("rise", "fall")]
    for seed, (cell, state, edge) in enumerate(arcs, start=710):
        raw = dict(zip(simulated, synthetic_points(seed, 1.0, slews=slews, loads=loads)))
        for i, slew in enumerate(grid[0]):
            for j, load in enumerate(grid[1]):
                row = dict(cell=cell, state=state, edge=edge, slew_index=i, load_index=j, input_slew=slew, load=load)
                if (slew, load) in raw:
                    row = moments.raw_row(cell, state, edge, i, j, slew, load, raw[slew, load], "probe")
                rows.append(row | {"table_delay": table_delay(slew, load), "table_slew": table_slew(slew, load)})
    moments.write(moments.path_for(folder, HELD_OUT_CORNER), HELD_OUT_CORNER, rows)

    lines = []
    for cell in PLANNED_STATES:
        lines += [f"[{HELD_OUT_CORNER}.{cell}]", f"slews = [{', '.join(map(repr, grid[0]))}]",
                  f"loads = [{', '.join(map(repr, grid[1]))}]", ""]
    (Path(folder) / "grids.toml").write_text("\n".join(lines))

    held = [held_row("nand3_2", PLANNED_STATES["nand3_2"], point, edge, slew, float(LOADS[1]))
            for point, slew in ((1, grid[0][1]), (2, grid[0][4])) for edge in ("rise", "fall")]
    moments.write_table(Path(folder) / "held_out.csv", held_out.HELD_OUT_GENERATOR, held_out.HELD_OUT_COLUMNS, held,
                        ("corner", "cell", "state", "point", "edge"))
    return flow.read_grids(Path(folder) / "grids.toml")


def state_rows_and_fits(folder, cell):
    rows = raw_moments.raw_rows(moments.rows_of(moments.read(moments.path_for(folder, HELD_OUT_CORNER))))
    mine = [row for row in rows if row["cell"] == cell and row["state"] == PLANNED_STATES[cell]]
    return mine, tables.fit_state(cell, PLANNED_STATES[cell], mine)


def test_held_out_plan_takes_the_points_of_the_run_with_the_nominal_figures_of_their_grid_rows(tmp_path, monkeypatch):
    # The run simulates every grid slew today, so its held-out slews fall between grid slews. We simulate every other slew
    # of a finer grid to reach the grid rows.
    monkeypatch.setattr(montecarlo, "grid_subset",
                        lambda grid: (montecarlo.subset(grid[0], 7), montecarlo.subset(grid[1], 3)))
    probe = load_probe()
    grids = planning_folder(tmp_path, np.geomspace(20e-12, 15e-9, 13))
    found = probe.planned(tmp_path, grids, interpolate=True)

    # nand3_2 has both slew points committed, so only its load and ramp points are planned
    assert [(comparison.cell, comparison.held["point"], comparison.edge) for comparison in found] == [
        ("inv_8", "1", "fall"), ("inv_8", "1", "rise"), ("inv_8", "2", "fall"), ("inv_8", "2", "rise"),
        ("inv_8", "load", "fall"), ("inv_8", "load", "rise"), ("inv_8", "ramp", "fall"), ("inv_8", "ramp", "rise"),
        ("nand3_2", "load", "fall"), ("nand3_2", "load", "rise"), ("nand3_2", "ramp", "fall"), ("nand3_2", "ramp", "rise")]
    mine, state_fits = state_rows_and_fits(tmp_path, "inv_8")
    for comparison in found:
        held = comparison.held
        grid = grids[HELD_OUT_CORNER, comparison.cell]
        if held["point"] == held_out.LOAD_POINT:
            slew, load = held_out.load_point(grid)
            assert comparison.holds_slew and comparison.interpolated
        elif held["point"] == held_out.RAMP_POINT:
            slew, load = held_out.ramp_point(grid)
            assert not comparison.holds_slew and comparison.interpolated
        else:
            slew, load = held_out.held_out_point(grid, mine, state_fits, int(held["point"]))
            assert slew in grid[0] and not comparison.holds_slew and not comparison.interpolated
        assert (held["input_slew"], held["load"]) == (slew, load)
        assert slew not in comparison.slews
        assert held["nominal_delay"] == pytest.approx(table_delay(slew, load), rel=1e-8)
        assert held["nominal_slew"] == pytest.approx(table_slew(slew, load), rel=1e-8)
        assert comparison.planned
    assert found[0].held["input_slew"] != found[2].held["input_slew"]


@pytest.mark.usefixtures("three_load_forms")
def test_held_out_plan_refuses_a_point_off_the_grid_unless_told_to_interpolate(tmp_path):
    probe = load_probe()
    grids = planning_folder(tmp_path, SLEWS)
    with pytest.raises(probe.ProbeError, match=r"inv_8 A-Y tt_025C_1v80 point 1 \w+: .* is not a grid point"):
        probe.planned(tmp_path, grids)

    # The tables are linear in slew and load, so the interpolated figures are exact.
    found = probe.planned(tmp_path, grids, interpolate=True)
    assert len(found) == 12
    for comparison in found:
        slew, load = comparison.held["input_slew"], comparison.held["load"]
        assert comparison.interpolated and not any(math.isclose(slew, value, rel_tol=1e-6) for value in SLEWS)
        assert comparison.held["nominal_delay"] == pytest.approx(table_delay(slew, load), rel=1e-8)
        assert comparison.held["nominal_slew"] == pytest.approx(table_slew(slew, load), rel=1e-8)
    ((share, error),) = probe.false_failures(found[:1], trials=1)
    assert share in (0, 1) and error == 0


def test_held_out_plan_reads_the_nominal_table_between_loads_on_a_table_whose_corners_all_differ():
    probe = load_probe()
    rows = [{"edge": "rise", "input_slew": slew, "load": load, "table_delay": 1e-12 * (1 + i + 4 * j + 3 * i * j),
             "table_slew": 2e-12 * (2 + 3 * i + j)}
            for i, slew in enumerate((1e-10, 3e-10)) for j, load in enumerate((1e-15, 5e-15))]
    delay, slew, interpolated = probe.nominal_figures(rows, "case", "rise", 2.5e-10, 2e-15, interpolate=True)
    t, u = 0.75, 0.25
    assert interpolated
    assert delay == pytest.approx(1e-12 * ((1 - t) * ((1 - u) * 1 + u * 5) + t * ((1 - u) * 2 + u * 9)), rel=1e-12)
    with pytest.raises(probe.ProbeError, match="outside"):
        probe.nominal_figures(rows, "case", "rise", 2.5e-10, 6e-15, interpolate=True)


def test_held_out_plan_refuses_a_missing_moments_file_or_a_named_cell_without_moments(tmp_path):
    probe = load_probe()
    with pytest.raises(probe.ProbeError, match="no moments file"):
        probe.planned(tmp_path, {})
    grids = planning_folder(tmp_path, SLEWS)
    with pytest.raises(moments.MomentsError, match="missing"):
        probe.planned(tmp_path, grids, corners=["tt_025C_0v90"])
    with pytest.raises(probe.ProbeError, match="a21oi_1"):
        probe.planned(tmp_path, grids, cells=["a21oi_1"])
    with pytest.raises(probe.ProbeError, match="nor5_9"):
        probe.planned(tmp_path, grids, cells=["nor5_9"])


@pytest.mark.usefixtures("three_load_forms")
def test_held_out_probe_shares_depend_neither_on_workers_nor_on_the_other_comparisons(tmp_path):
    probe = load_probe()
    held_out_folder(tmp_path)
    first, second = probe.comparisons(tmp_path)

    # A thin design fails most trials but not all, so that a change of stream shows in the counts.
    design = dict(trials=PLANNED_TRIALS, samples=20, direct=40, seed=5)
    both = probe.false_failures([first, second], **design)
    assert probe.false_failures([second, first], **design) == both[::-1]
    assert probe.false_failures([second], **design) == both[1:]
    assert probe.false_failures([first, second], workers=2, **design) == both
    assert 0 < sum(share for share, _ in both) < 2


# Gradients of every sigma form against finite differences

@pytest.mark.parametrize("form", [form for form in fits.FORMS["sigma"] if hasattr(form, "log_gradient")],
                         ids=lambda form: form.name)
def test_sigma_form_gradient_matches_finite_differences(form):
    slews = np.array([0.02e-9, 0.5e-9, 3e-9, 15e-9])
    loads = np.array([0.5e-15, 20e-15, 5e-15, 200e-15])
    # With the power, k is the ramp sigma at 1 ns
    named = {"a": 2e-12, "b": 0.05e-12 / 1e-15, "m": -0.2e-12 / 1e-9, "n": 0.001e-12 / 1e-24, "k": 3e-12,
             "q": 0.01e-12 / 1e-15, "p": 0.8, "r": 0.1, "u": -0.2}
    if not getattr(form, "power", False):
        named["k"] = 3e-12 / 1e-9
    names = getattr(form, "names", ("a", "b", "k", "m")[:form.parameters])
    coefficients = np.array([named[name] for name in names])
    analytic = form.gradient(slews, loads, coefficients)
    for column in range(len(coefficients)):
        step = np.zeros_like(coefficients)
        step[column] = 1e-6 * abs(coefficients[column])
        numeric = (form.evaluate(slews, loads, coefficients + step) - form.evaluate(slews, loads, coefficients - step)) / (2 * step[column])
        assert analytic[:, column] == pytest.approx(numeric, rel=1e-5), names[column]


def test_power_load_form_recovers_a_slew_term_that_grows_with_load():
    slews, loads = [grid.ravel() for grid in np.meshgrid(np.geomspace(0.01e-9, 1.5e-9, 9), [0.5e-15, 14e-15, 390e-15], indexing="ij")]
    truth = np.array([0.1e-12, 0.006e-12 / 1e-15, 0.0, 7.8e-12, 0.014e-12 / 1e-15, 0.85])
    values = fits.QUADRATURE_POWER_LOAD.evaluate(slews, loads, truth)
    data = fits.Dataset("exact", "sigma", slews, loads, values, 0.05 * values)
    fit = fits.QUADRATURE_POWER_LOAD.fit(data)
    assert fit.fitted == pytest.approx(values, rel=1e-4)
    assert fits.QUADRATURE_POWER.fit(data).fitted != pytest.approx(values, rel=0.02)


# Forms on the standardised joint figures

def joint_rows(correlation, coskewness):
    rows = []
    for slew in (0.05e-9, 0.3e-9, 2e-9):
        for load in (1e-15, 8e-15):
            x, y = math.log(slew / 1e-9), math.log(load / 1e-15)
            rows.append({"input_slew": slew, "load": load, "correlation_delay_slew": correlation(x, y),
                         "coskewness_delay_delay_slew": coskewness(x, y), "coskewness_delay_slew_slew": -coskewness(x, y),
                         "error_correlation_delay_slew": 0.01, "error_coskewness_delay_delay_slew": 0.1,
                         "error_coskewness_delay_slew_slew": 0.1})
    return rows


def test_joint_forms_probe_follows_a_plane_and_misses_a_bend_that_a_plane_cannot_take():
    probe = load_probe("joint_forms")
    rows = joint_rows(lambda x, y: math.tanh(0.5 + 0.1 * x - 0.05 * y), lambda x, y: 0.2 + 0.3 * x + 0.2 * y)
    for figure in probe.FIGURES:
        assert probe.statistic(rows, figure, probe.TERMS["plane"]) < 1e-12

    # The constant form worked out: the squared spread about the mean over the errors, over five degrees of freedom
    values = np.array([row["coskewness_delay_delay_slew"] for row in rows])
    expected = float(np.sum(((values - values.mean()) / 0.1) ** 2)) / 5
    assert probe.statistic(rows, "coskewness_delay_delay_slew", probe.TERMS["constant"]) == pytest.approx(expected, rel=1e-12)
    assert expected > 10

    # A correlation that turns sign along slew, as inv_8's does at 0.9 V, misses the plane by far
    bent = joint_rows(lambda x, y: 0.9 if x < 0 else -0.6, lambda x, y: 0.2)
    assert probe.statistic(bent, "correlation_delay_slew", probe.TERMS["plane"]) > 100


def test_joint_forms_probe_refuses_a_zero_error_and_a_file_without_the_figures(tmp_path):
    probe = load_probe("joint_forms")
    rows = joint_rows(lambda x, y: 0.5, lambda x, y: 0.2)
    rows[2]["error_coskewness_delay_slew_slew"] = 0.0
    with pytest.raises(probe.ProbeError, match="errors positive"):
        probe.statistic(rows, "coskewness_delay_slew_slew", probe.TERMS["plane"])
    with pytest.raises(probe.ProbeError, match="no moments file"):
        probe.datasets(tmp_path)
    earlier = Path(__file__).parent / "cases" / "moments" / "heskew__earlier.csv"
    (tmp_path / "heskew__tt_025C_0v90.csv").write_text(earlier.read_text())
    with pytest.raises(probe.ProbeError, match="lacks"):
        probe.datasets(tmp_path)


# Output-slew forms in the ratio coordinate

# Sigma shares hypot(a + b x + c y + d x y, floor) over nominal slews base + slope C + share s. Each signed part crosses
# zero at the two heavier loads, at a ratio that moves with load, and the second's valley passes between the first two
# slews at 11 fF.
DIPS = {
    "heavier-loads": ((40e-12, 20e-12, 0.2), (0.01, 0.004, -0.002, 0.0005), 0.002),
    "between-first-slews": ((40e-12, 3e-12, 0.3), (0.02, 0.01, -0.004, 0.001), 0.001),
}
MISSED_DIPS = {
    ("between-first-slews", "signed-cubic-tilt"): "converges 4.7e-6 off the exact surface, past the 1e-6 of this test",
    ("heavier-loads", "signed-cubic-load"):
        "converges 9.4e-4 off the exact surface, where its 18 coefficients leave three points of freedom on this grid",
    ("between-first-slews", "signed-cubic-load"):
        "passes through the 21 points but lies 4.8e-4 off the exact surface between the first two slews at 11 fF",
}


def dip(case, slews=GRID_SLEWS, loads=GRID_LOADS):
    """Nominal output slews, the signed part and the sigma share of a dip."""
    (base, slope, share), (a, b, c, d), floor = DIPS[case]
    nominals = base + slope * np.asarray(loads) / 1e-15 + share * np.asarray(slews)
    x, y = fits.ratio_coordinates(slews, loads, nominals)
    signed = a + b * x + c * y + d * x * y
    return nominals, signed, np.hypot(signed, floor)


def dip_case(case, form):
    name = f"{case}-{form.name}"
    if (case, form.name) not in MISSED_DIPS:
        return pytest.param(case, form, id=name)
    reason = (f"Signed starts, the share's linear fits as they are and turned past six ratios, miss the dip: {form.name} "
              f"{MISSED_DIPS[case, form.name]}")
    return pytest.param(case, form, id=name, marks=pytest.mark.xfail(strict=True, reason=reason))


@pytest.mark.parametrize("case, form", [dip_case(case, form) for case in DIPS for form in fits.SLEW_FORMS["sigma"]])
def test_signed_forms_recover_an_exact_dip_along_a_diagonal_and_pass_their_check(case, form):
    nominals, signed, share = dip(case)
    by_load = signed.reshape(len(SLEWS), len(LOADS)).T
    assert [bool(row.min() < 0 < row.max()) for row in by_load] == [False, True, True]
    assert np.argmax(by_load[1] > 0) != np.argmax(by_load[2] > 0)

    fit = form.fit(Dataset(case, "sigma", GRID_SLEWS, GRID_LOADS, share, 0.05 * share, nominals))
    assert residual_check(fit, 1).passed
    assert fit.fitted == pytest.approx(share, rel=1e-6, abs=0)
    between = math.sqrt(SLEWS[1] * SLEWS[2]), float(LOADS[1])
    nominal, _, expected = dip(case, *between)
    assert fit.at(*between, nominal) == pytest.approx(expected, rel=1e-6, abs=0)


@pytest.mark.parametrize("form", fits.SLEW_FORMS["sigma"] + fits.SLEW_FORMS["mean_shift"], ids=lambda form: form.name)
def test_ratio_forms_refuse_a_dataset_without_nominals_and_a_reading_without_them(form):
    nominals, _, share = dip("heavier-loads")
    figure = "sigma" if form in fits.SLEW_FORMS["sigma"] else "mean_shift"
    bare = Dataset("bare", figure, GRID_SLEWS, GRID_LOADS, share, 0.05 * share)
    with pytest.raises(FitError, match="nominal output slew"):
        form.fit(bare)
    fit = form.fit(dataclasses.replace(bare, nominals=nominals))
    with pytest.raises(FitError, match="nominal output slew"):
        fit.at(SLEWS[2], LOADS[1])
    for bad in (0.0, -1e-12, np.nan):
        with pytest.raises(FitError, match="finite and positive"):
            fit.at(SLEWS[2], LOADS[1], bad)


@pytest.mark.parametrize("value", [0.0, -40e-12])
def test_dataset_refuses_a_nominal_slew_that_is_not_positive(value):
    nominals = np.r_[np.full(POINTS - 1, 40e-12), value]
    with pytest.raises(FitError, match="nominal output slews must be positive"):
        Dataset("nominal", "sigma", GRID_SLEWS, GRID_LOADS, np.full(POINTS, 0.01), np.full(POINTS, 0.001), nominals)


@pytest.mark.parametrize("form", fits.SLEW_FORMS["sigma"], ids=lambda form: form.name)
def test_signed_form_gradient_matches_finite_differences(form):
    slews = np.array([0.02e-9, 0.5e-9, 3e-9, 15e-9])
    loads = np.array([0.5e-15, 20e-15, 5e-15, 200e-15])
    nominals = np.array([45e-12, 160e-12, 0.9e-9, 6e-9])
    coefficients = np.resize([0.02, 0.01, -0.004, 0.002, 0.001, -0.0005, 0.0003, -0.0002, 0.0001, 0.003, 0.0005, -0.0002,
                              0.0001], form.parameters)
    analytic = form.gradient(slews, loads, coefficients, nominals)
    assert analytic.shape == (len(slews), form.parameters)
    for column in range(form.parameters):
        step = np.zeros_like(coefficients)
        step[column] = 1e-6 * abs(coefficients[column])
        numeric = (form.evaluate(slews, loads, coefficients + step, nominals)
                   - form.evaluate(slews, loads, coefficients - step, nominals)) / (2 * step[column])
        assert analytic[:, column] == pytest.approx(numeric, rel=1e-5, abs=0), column


def test_ratio_polynomial_at_one_point_matches_a_hand_calculation():
    # At 0.6 ns into 150 ps of nominal slew and 20 fF, x = ln 4 and y = ln 20
    slew, load, nominal = 0.6e-9, 20e-15, 150e-12
    x, y = math.log(4), math.log(20)
    coefficients = np.array([0.02, -0.003, 0.001, 0.0004, -0.0002, 0.00005, 0.00003, -0.00001])
    terms = [1, x, y, x * x, x * y, y * y, x ** 3, x * x * y]
    assert fits.RATIO_CUBIC.evaluate(slew, load, coefficients, nominal) == pytest.approx(
        sum(c * t for c, t in zip(coefficients, terms)), rel=1e-12, abs=0)
    assert fits.RATIO_CUBIC.gradient(slew, load, coefficients, nominal) == pytest.approx(terms, rel=1e-12, abs=0)
    assert fits.RATIO_PLANE.evaluate(slew, load, coefficients[:3], nominal) == pytest.approx(
        0.02 - 0.003 * x + 0.001 * y, rel=1e-12, abs=0)

    # The delay's plane and cubic read x = ln(s / 1 ns) instead
    assert fits.PLANE.evaluate(slew, load, coefficients[:3]) == pytest.approx(
        0.02 - 0.003 * math.log(0.6) + 0.001 * y, rel=1e-12, abs=0)
    x = math.log(0.6)
    cubic = np.r_[coefficients, 0.00002, -0.00004]
    terms = [1, x, y, x * x, x * y, y * y, x ** 3, x * x * y, x * y * y, y ** 3]
    assert fits.CUBIC.evaluate(slew, load, cubic) == pytest.approx(sum(c * t for c, t in zip(cubic, terms)), rel=1e-12,
                                                                   abs=0)


# Signed fits settled by Newton steps

def noisy_dip(seed=11):
    nominals, _, share = dip("heavier-loads")
    noise = np.random.default_rng(seed).normal(0.0, 0.03, POINTS)
    return Dataset("noisy", "sigma", GRID_SLEWS, GRID_LOADS, share * np.exp(noise), 0.03 * share, nominals)


def signed_residuals(form, data):
    target = np.log(data.values)

    def residuals(coefficients):
        return 0.5 * np.log(form.parts(data.slews, data.loads, coefficients, data.nominals)[4]) - target
    return residuals


@pytest.mark.parametrize("form", fits.SLEW_FORMS["sigma"], ids=lambda form: form.name)
def test_signed_hessian_matches_finite_differences_of_the_cost_gradient(form):
    data = noisy_dip()
    residuals = signed_residuals(form, data)
    coefficients = np.resize([0.02, 0.01, -0.004, 0.002, 0.001, -0.0005, 0.0003, -0.0002, 0.0001, 0.003, 0.0005, -0.0002,
                              0.0001], form.parameters)

    def gradient(point):
        return form.log_gradient(data.slews, data.loads, point, data.nominals).T @ residuals(point)

    analytic = form.hessian(data.slews, data.loads, coefficients, data.nominals, residuals(coefficients))
    assert np.allclose(analytic, analytic.T, rtol=1e-12, atol=0)
    for column in range(form.parameters):
        step = np.zeros_like(coefficients)
        step[column] = 1e-6 * abs(coefficients[column])
        numeric = (gradient(coefficients + step) - gradient(coefficients - step)) / (2 * step[column])
        assert analytic[:, column] == pytest.approx(numeric, rel=1e-4, abs=1e-6 * np.abs(analytic).max()), column


@pytest.mark.parametrize("form", [fits.SIGNED_QUADRATIC, fits.SIGNED_CUBIC_LOAD], ids=lambda form: form.name)
def test_a_settled_signed_fit_ends_where_its_gradient_vanishes_whichever_side_it_starts(form):
    data = noisy_dip()
    fit = form.fit(data)
    residuals = signed_residuals(form, data)
    gradient = form.log_gradient(data.slews, data.loads, fit.coefficients, data.nominals).T @ residuals(fit.coefficients)
    assert np.abs(gradient).max() < 1e-9
    for sign in (1, -1):
        nudged = fit.coefficients * (1 + sign * 1e-5 * np.resize([1.0, -0.5, 0.3], form.parameters))
        settled = form.settle(nudged, (data.slews, data.loads), data.nominals, residuals)
        assert form.evaluate(data.slews, data.loads, settled, data.nominals) == pytest.approx(fit.fitted, rel=1e-10, abs=0)


def test_settle_keeps_the_start_where_the_hessian_is_not_positive_definite():
    form = fits.SIGNED_QUADRATIC
    data = noisy_dip()
    residuals = signed_residuals(form, data)
    start = np.array([0.001, -0.02, 0.01, 0.004, -0.003, 0.002, 0.0001, 0.0002, -0.0001])
    hessian = form.hessian(data.slews, data.loads, start, data.nominals, residuals(start))
    assert np.linalg.eigvalsh(hessian).min() < 0
    assert np.array_equal(form.settle(start, (data.slews, data.loads), data.nominals, residuals), start)


def test_settle_refuses_a_step_that_raises_the_cost_past_rounding(monkeypatch):
    form = fits.SIGNED_QUADRATIC
    data = noisy_dip()
    residuals = signed_residuals(form, data)
    fit = form.fit(data)
    nudged = fit.coefficients * 1.001
    # A Hessian a billion times too flat sends the step far past the minimum
    monkeypatch.setattr(form, "hessian", lambda *arguments: 1e-9 * np.eye(form.parameters))
    assert np.array_equal(form.settle(nudged, (data.slews, data.loads), data.nominals, residuals), nudged)


# Signed fits that crawl

def result(cost, status):
    return dataclasses.make_dataclass("Result", ["cost", "status"])(cost, status)


@pytest.mark.parametrize("order", [1, -1])
def test_least_cost_takes_the_lower_converged_result_in_either_order(order):
    results = [result(0.3, 1), result(0.2, 2), result(0.4, 0)][::order]
    assert fits.least_cost(results, lambda _: pytest.fail("nothing to polish")).cost == 0.2


@pytest.mark.parametrize("order", [1, -1])
def test_least_cost_polishes_the_lower_unfinished_result_and_takes_it_only_where_it_converges_lower(order):
    results = [result(0.3, 1), result(0.1, 0), result(0.2, 0)][::order]
    polished = []

    def polish(unfinished):
        polished.append(unfinished.cost)
        return result(0.09, 2)

    assert fits.least_cost(results, polish).cost == 0.09 and polished == [0.1]
    assert fits.least_cost(results, lambda _: result(0.08, 0)).cost == 0.3
    assert fits.least_cost(results, lambda _: result(0.31, 1)).cost == 0.3
    assert fits.least_cost(results, lambda _: None).cost == 0.3


def test_least_cost_gives_nothing_where_no_result_converges_even_when_polished():
    assert fits.least_cost([result(0.1, 0), result(0.2, 0)], lambda _: result(0.05, 0)) is None
    assert fits.least_cost([], lambda _: pytest.fail("nothing to polish")) is None


def test_a_signed_fit_that_no_start_finishes_is_polished_or_else_refused(monkeypatch):
    nominals, _, share = dip("heavier-loads")
    data = Dataset("crawl", "sigma", GRID_SLEWS, GRID_LOADS, share, 0.05 * share, nominals)
    whole = fits.SIGNED_QUADRATIC.fit(data)
    monkeypatch.setattr(fits, "SIGNED_EVALUATIONS", 3)
    polished = fits.SIGNED_QUADRATIC.fit(data)
    assert polished.fitted == pytest.approx(whole.fitted, rel=1e-6)
    monkeypatch.setattr(fits, "POLISH_EVALUATIONS", 3)
    monkeypatch.setattr(fits, "POLISH_ROUNDS", 2)
    with pytest.raises(FitError, match="nor in 2 rounds of 3 more"):
        fits.SIGNED_QUADRATIC.fit(data)


# Sigma of a 200-sample subsample

def test_subsample_sigma_of_normal_values_matches_the_chi_square_hand_calculation():
    probe = load_probe("subsample_sigma")
    values = np.random.default_rng(3).standard_normal(4000)

    # ln of a sample sigma of n sits 1 / (2 (n - 1)) under the population's, less by 1 - n / N without replacement
    expected = math.exp(-(1 - 200 / 4000) / (2 * 199))
    assert probe.subsample_ratio(values, draws=20000) == pytest.approx(expected, abs=0.001)


@pytest.mark.parametrize("order", [1, -1])
def test_subsample_sigma_of_rare_outliers_runs_low_in_either_order(order):
    probe = load_probe("subsample_sigma")
    values = np.sort(np.r_[np.random.default_rng(4).standard_normal(3960), np.full(40, 30.0)])[::order]
    assert probe.subsample_ratio(values) < 0.9


@pytest.mark.parametrize("values, message", [
    (np.r_[np.zeros(3999), np.nan], "finite"), (np.ones(4000), "spread"), (np.arange(150.0), "needs more")])
def test_subsample_sigma_refuses_garbled_values(values, message):
    probe = load_probe("subsample_sigma")
    with pytest.raises(probe.ProbeError, match=message):
        probe.subsample_ratio(values)


def test_subsample_probe_refuses_a_missing_folder_and_a_file_of_another_layout(tmp_path):
    probe = load_probe("subsample_sigma")
    with pytest.raises(probe.ProbeError, match="no held-out samples"):
        probe.held_out_files(tmp_path)
    path = tmp_path / "montecarlo" / "tt_025C_1v80" / "inv_8" / "held-out-A-Y-ramp.npz"
    path.parent.mkdir(parents=True)
    np.savez(path, point0_rise=np.ones((2, 10)))
    with pytest.raises(probe.ProbeError, match="one point of two edges"):
        list(probe.rows(probe.held_out_files(tmp_path)[0]))


# Table points again with more samples

def test_table_points_again_finds_one_committed_row_and_refuses_none_or_two():
    probe = load_probe("table_points_again")
    row = {"cell": "mux2i_1", "state": "A0-Y-A10S0", "edge": "fall", "input_slew": 0.5477e-9, "load": 2.72e-15}
    assert probe.committed_row([row, row | {"edge": "rise"}], "mux2i_1", "A0-Y-A10S0", "fall", 0.5477e-9, 2.72e-15) is row
    for rows in ([], [row, dict(row)]):
        with pytest.raises(probe.ProbeError, match=f"{len(rows)} committed rows"):
            probe.committed_row(rows, "mux2i_1", "A0-Y-A10S0", "fall", 0.5477e-9, 2.72e-15)


def test_table_points_again_compares_in_the_committed_error_and_refuses_other_decks():
    probe = load_probe("table_points_again")
    figures = lambda sigma, error=0.0, skewness=0.5: dataclasses.make_dataclass("Point", ["slew"])(
        dataclasses.make_dataclass("Figures", ["sigma", "sigma_error", "skewness"])(sigma, error, skewness))
    row = {"sigma_slew": 20e-12, "error_sigma_slew": 2e-12}

    # 20 ps from the first samples, 24 ps from all of them: two errors low
    found = probe.comparison(row, figures(20e-12), figures(24e-12, 0.5e-12))
    assert found["standard"] == pytest.approx(-2.0) and found["whole"] == 24e-12
    assert probe.comparison(row, figures(20e-12), figures(17e-12))["standard"] == pytest.approx(1.5)
    with pytest.raises(probe.ProbeError, match="not those of the tables"):
        probe.comparison(row, figures(20.1e-12), figures(24e-12))
