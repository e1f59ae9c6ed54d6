import math

import numpy as np
import pytest
from scipy import stats

from heskew.statistics import StatisticsError, figure_moments, joint_moments, point_moments

DELAYS = [1.0, 2.0, 3.0, 4.0, 10.0]
SLEWS = [2.0, 1.0, 4.0, 3.0, 5.0]


def gamma_samples(seed, count=200, shape=3.0):
    generator = np.random.default_rng(seed)
    delays = 20e-12 + 2e-12 * generator.gamma(shape, size=count)
    slews = 40e-12 + 0.5 * (delays - 20e-12) + 1e-12 * generator.gamma(2 * shape, size=count)
    return delays, slews


# Hand-computed case

def test_five_values_by_hand():
    # Delay deviations -3 -2 -1 0 6, slew deviations -1 -2 1 0 2
    found = point_moments(DELAYS, SLEWS, 5.0, 3.5, resamples=50, seed=3)
    assert found.samples == 5
    assert found.delay.mean == pytest.approx(4.0, rel=1e-14)
    assert found.delay.sigma == pytest.approx(math.sqrt(50 / 4), rel=1e-14)
    assert found.delay.skewness == pytest.approx(1.2 * math.sqrt(2), rel=1e-14)
    assert found.delay.mean_shift == pytest.approx(1.0, rel=1e-14)
    assert found.slew.mean == pytest.approx(3.0, rel=1e-14)
    assert found.slew.sigma == pytest.approx(math.sqrt(10 / 4), rel=1e-14)
    assert found.slew.skewness == pytest.approx(0.0, abs=1e-14)
    assert found.slew.mean_shift == pytest.approx(0.5, rel=1e-14)
    assert found.covariance == pytest.approx(18 / 4, rel=1e-14)
    assert found.delay_delay_slew == pytest.approx(56 / 5, rel=1e-14)
    assert found.delay_slew_slew == pytest.approx(12 / 5, rel=1e-14)


def test_standardised_figures_of_five_values_worked_out():
    found = point_moments(DELAYS, SLEWS, 5.0, 3.5, resamples=50, seed=3).standardised
    delay_sigma, slew_sigma = math.sqrt(50 / 4), math.sqrt(10 / 4)
    assert found.correlation == pytest.approx((18 / 4) / (delay_sigma * slew_sigma), rel=1e-14)
    assert found.delay_delay_slew == pytest.approx((56 / 5) / (delay_sigma ** 2 * slew_sigma), rel=1e-14)
    assert found.delay_slew_slew == pytest.approx((12 / 5) / (delay_sigma * slew_sigma ** 2), rel=1e-14)


def test_mean_shift_is_nominal_minus_mean_in_both_directions():
    assert point_moments(DELAYS, SLEWS, 3.0, 3.5, resamples=50, seed=3).delay.mean_shift == pytest.approx(-1.0)
    assert point_moments(DELAYS, SLEWS, 5.0, 3.5, resamples=50, seed=3).delay.mean_shift == pytest.approx(1.0)


def test_swapping_delay_and_slew_swaps_the_joint_third_moments():
    forward = point_moments(DELAYS, SLEWS, 5.0, 3.5, resamples=50, seed=3)
    backward = point_moments(SLEWS, DELAYS, 3.5, 5.0, resamples=50, seed=3)
    assert forward.delay_delay_slew != pytest.approx(forward.delay_slew_slew)
    assert backward.delay_delay_slew == pytest.approx(forward.delay_slew_slew, rel=1e-14)
    assert backward.delay_slew_slew == pytest.approx(forward.delay_delay_slew, rel=1e-14)
    assert backward.covariance == pytest.approx(forward.covariance, rel=1e-14)


# Second route through scipy

@pytest.mark.parametrize("seed", [1, 2, 3])
def test_agrees_with_scipy_on_gamma_samples(seed):
    delays, slews = gamma_samples(seed)
    found = point_moments(delays, slews, 27e-12, 45e-12, resamples=200)
    for values, figure in ((delays, found.delay), (slews, found.slew)):
        assert figure.mean == pytest.approx(np.mean(values), rel=1e-12)
        assert figure.sigma == pytest.approx(stats.tstd(values), rel=1e-12)
        assert figure.skewness == pytest.approx(stats.skew(values, bias=False), rel=1e-12)
    assert found.covariance == pytest.approx(np.cov(delays, slews)[0, 1], rel=1e-12)
    assert found.delay.skewness > 0.5


def test_doubling_the_samples_doubles_sigma_and_mean_shift():
    delays, slews = gamma_samples(4)
    single = point_moments(delays, slews, 27e-12, 45e-12, resamples=200)
    double = point_moments(2 * delays, 2 * slews, 54e-12, 90e-12, resamples=200)
    assert double.delay.sigma == pytest.approx(2 * single.delay.sigma, rel=1e-12)
    assert double.slew.sigma == pytest.approx(2 * single.slew.sigma, rel=1e-12)
    assert double.delay.mean_shift == pytest.approx(2 * single.delay.mean_shift, rel=1e-12)
    assert double.delay.skewness == pytest.approx(single.delay.skewness, rel=1e-12)
    assert double.delay.sigma_error == pytest.approx(2 * single.delay.sigma_error, rel=1e-12)
    assert double.delay_delay_slew == pytest.approx(8 * single.delay_delay_slew, rel=1e-12)


# Bootstrap

def test_bootstrap_error_of_the_mean_is_near_sigma_over_root_n():
    delays, slews = gamma_samples(5)
    found = point_moments(delays, slews, 27e-12, 45e-12)
    expected = found.delay.sigma / math.sqrt(len(delays))
    assert found.delay.mean_error == pytest.approx(expected, rel=0.1)
    assert found.slew.mean_error == pytest.approx(found.slew.sigma / math.sqrt(len(slews)), rel=0.1)
    assert 0 < found.delay.sigma_error < found.delay.sigma and 0 < found.delay.skewness_error


def test_fixed_seed_reproduces_exactly_and_another_seed_does_not():
    delays, slews = gamma_samples(6)
    first = point_moments(delays, slews, 27e-12, 45e-12, resamples=300, seed=11)
    again = point_moments(delays, slews, 27e-12, 45e-12, resamples=300, seed=11)
    other = point_moments(delays, slews, 27e-12, 45e-12, resamples=300, seed=12)
    assert first == again
    assert other.delay.skewness_error != first.delay.skewness_error
    assert other.delay.skewness == first.delay.skewness


def test_standardised_errors_come_from_the_picks_that_delay_and_slew_share():
    delays, slews = gamma_samples(8)
    found = point_moments(delays, slews, 27e-12, 45e-12, resamples=200, seed=11).standardised
    errors = (found.correlation_error, found.delay_delay_slew_error, found.delay_slew_slew_error)
    assert all(math.isfinite(error) and error > 0 for error in errors)

    # Replicates one by one from the same draw
    picks = np.random.default_rng(11).integers(0, len(delays), size=(200, len(delays)))
    correlations, coskewness = [], []
    for pick in picks:
        delay, slew = delays[pick], slews[pick]
        correlations.append(stats.pearsonr(delay, slew)[0])
        delay_deviations, slew_deviations = delay - delay.mean(), slew - slew.mean()
        coskewness.append(np.mean(delay_deviations ** 2 * slew_deviations) / (stats.tstd(delay) ** 2 * stats.tstd(slew)))
    assert found.correlation_error == pytest.approx(np.std(correlations, ddof=1), rel=1e-9)
    assert found.delay_delay_slew_error == pytest.approx(np.std(coskewness, ddof=1), rel=1e-9)

    other = point_moments(delays, slews, 27e-12, 45e-12, resamples=200, seed=12).standardised
    assert other.correlation_error != pytest.approx(found.correlation_error, rel=1e-6)


def test_earlier_figures_stay_bit_identical():
    # The path before the standardised figures, step by step
    delays, slews = gamma_samples(9)
    picks = np.random.default_rng(5).integers(0, len(delays), size=(300, len(delays)))
    delay_deviations, slew_deviations = delays - delays.mean(), slews - slews.mean()
    found = point_moments(delays, slews, 27e-12, 45e-12, resamples=300, seed=5)
    assert found.delay == figure_moments(delays, 27e-12, picks, "delays")
    assert found.slew == figure_moments(slews, 45e-12, picks, "slews")
    assert found.covariance == float(np.sum(delay_deviations * slew_deviations) / (len(delays) - 1))
    assert found.delay_delay_slew == float(np.mean(delay_deviations * delay_deviations * slew_deviations))
    assert found.delay_slew_slew == float(np.mean(delay_deviations * slew_deviations * slew_deviations))


# Bad inputs

def test_point_without_slew_spread_has_no_standardised_figures():
    with pytest.raises(StatisticsError):
        point_moments(DELAYS, [3.0] * 5, 5.0, 3.0, resamples=50, seed=3)
    with pytest.raises(StatisticsError, match="no slew spread"):
        joint_moments(np.array(DELAYS), np.array([3.0] * 5), "flat slews")
    with pytest.raises(StatisticsError, match="no delay spread"):
        joint_moments(np.array([2.0] * 5), np.array(SLEWS), "flat delays")


def test_garbled_slew_sample_raises():
    with pytest.raises(StatisticsError, match="not a list of numbers"):
        point_moments(DELAYS, [2.0, 1.0, "4.0.1", 3.0, 5.0], 5.0, 3.5, resamples=50, seed=3)


@pytest.mark.parametrize("delays, slews", [
    ([1.0, np.nan, 3.0, 4.0], [1.0, 2.0, 3.0, 4.0]),
    ([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, np.inf, 4.0]),
    ([1.0, 2.0, 3.0, -np.inf], [1.0, 2.0, 3.0, 4.0]),
    ([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0, 3.0, 4.0]),
    ([1.0, 2.0], [1.0, 2.0]),
    ([], []),
    ([[1.0, 2.0, 3.0]], [[1.0, 2.0, 3.0]]),
    (["a", "b", "c"], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 0.0, 4.0]),
    ([1.0, 2.0, 3.0, 4.0], [1.0, -2.0, 3.0, 4.0]),
    ([2.0, 2.0, 2.0, 2.0], [1.0, 2.0, 3.0, 4.0]),
    ([0.0, 0.0, 0.0, 0.0], [1.0, 2.0, 3.0, 4.0]),
])
def test_bad_samples_raise(delays, slews):
    with pytest.raises(StatisticsError):
        point_moments(delays, slews, 1.0, 1.0, resamples=20)


def test_three_samples_is_the_least_that_runs():
    delays, slews = gamma_samples(7, count=3)
    with pytest.raises(StatisticsError):
        point_moments(delays[:2], slews[:2], 27e-12, 45e-12, resamples=2)
    found = point_moments(delays, slews, 27e-12, 45e-12, resamples=2, seed=1)
    assert found.samples == 3 and math.isfinite(found.delay.skewness)


@pytest.mark.parametrize("nominal_delay, nominal_slew", [(np.nan, 1.0), (1.0, np.inf), (1.0, 0.0), (1.0, -1.0),
                                                         (None, 1.0), ("fast", 1.0)])
def test_bad_nominal_figures_raise(nominal_delay, nominal_slew):
    with pytest.raises(StatisticsError):
        point_moments(DELAYS, SLEWS, nominal_delay, nominal_slew, resamples=50, seed=3)


def test_negative_nominal_delay_is_accepted():
    assert point_moments(DELAYS, SLEWS, -1.0, 3.5, resamples=50, seed=3).delay.mean_shift == pytest.approx(-5.0)


@pytest.mark.parametrize("resamples", [1, 0, -5, 2.5, True, None])
def test_bad_resample_counts_raise(resamples):
    with pytest.raises(StatisticsError):
        point_moments(DELAYS, SLEWS, 5.0, 3.5, resamples=resamples, seed=3)


def test_missing_seed_raises():
    with pytest.raises(StatisticsError):
        point_moments(DELAYS, SLEWS, 5.0, 3.5, resamples=50, seed=None)


def test_resample_without_spread_raises():
    # Four equal values in five leave about a third of the resamples flat
    with pytest.raises(StatisticsError, match="no spread"):
        point_moments([1.0, 1.0, 1.0, 1.0, 2.0], SLEWS, 1.0, 3.5, resamples=50, seed=3)
