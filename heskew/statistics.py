from dataclasses import dataclass

import numpy as np

RESAMPLES = 1000
SEED = 20240611
LEAST_SAMPLES = 3

# A resample whose spread is below this share of its largest magnitude has no defined skewness.
LEAST_SPREAD = 1e-12


class StatisticsError(ValueError):
    pass


@dataclass(frozen=True)
class Moments:
    nominal: float
    mean: float
    sigma: float
    skewness: float
    mean_shift: float  # nominal minus mean
    mean_error: float
    sigma_error: float
    skewness_error: float


@dataclass(frozen=True)
class Standardised:
    correlation: float
    delay_delay_slew: float  # E[dD dD dS] / (s_D^2 s_S)
    delay_slew_slew: float  # E[dD dS dS] / (s_D s_S^2)
    correlation_error: float
    delay_delay_slew_error: float
    delay_slew_slew_error: float


@dataclass(frozen=True)
class PointMoments:
    delay: Moments
    slew: Moments
    covariance: float
    delay_delay_slew: float  # E[dD dD dS]
    delay_slew_slew: float  # E[dD dS dS]
    samples: int

    # Points that tests build without the standardised figures leave them None, and their rows leave the columns blank
    standardised: Standardised | None = None


def samples_of(values, name):
    try:
        values = np.array(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise StatisticsError(f"{name}: not a list of numbers ({error})") from None
    if values.ndim != 1:
        raise StatisticsError(f"{name}: expected one row of samples, got shape {values.shape}")
    if len(values) < LEAST_SAMPLES:
        raise StatisticsError(f"{name}: {len(values)} samples, at least {LEAST_SAMPLES} needed")
    if not np.all(np.isfinite(values)):
        raise StatisticsError(f"{name}: {np.count_nonzero(~np.isfinite(values))} samples are not finite")
    return values


def figure_of(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise StatisticsError(f"{name}: {value!r} is not a number") from None
    if not np.isfinite(value):
        raise StatisticsError(f"{name}: {value!r} is not finite")
    return value


def moments(values, name):
    """Mean, sigma (n-1) and adjusted Fisher-Pearson skewness along the last axis."""
    count = values.shape[-1]
    mean = values.mean(axis=-1)
    deviations = values - mean[..., None]
    squares = deviations * deviations
    second = np.mean(squares, axis=-1)
    third = np.mean(squares * deviations, axis=-1)

    scale = np.max(np.abs(values), axis=-1)
    flat = second <= (LEAST_SPREAD * scale) ** 2
    if np.any(flat):
        raise StatisticsError(f"{name}: {np.count_nonzero(flat)} of {flat.size} sample sets have no spread, "
                              f"so their skewness is undefined")

    sigma = np.sqrt(second * count / (count - 1))
    skewness = third / second ** 1.5 * np.sqrt(count * (count - 1)) / (count - 2)
    return mean, sigma, skewness


def figure_moments(values, nominal, picks, name):
    mean, sigma, skewness = moments(values, name)
    resampled = moments(values[picks], f"{name} bootstrap")
    errors = [np.std(replicates, ddof=1) for replicates in resampled]
    return Moments(nominal=nominal, mean=float(mean), sigma=float(sigma), skewness=float(skewness),
                   mean_shift=nominal - float(mean), mean_error=float(errors[0]), sigma_error=float(errors[1]),
                   skewness_error=float(errors[2]))


def joint_moments(delays, slews, name):
    """Correlation and the two co-skewness figures of delay with slew along the last axis."""
    count = delays.shape[-1]
    delay_deviations = delays - delays.mean(axis=-1)[..., None]
    slew_deviations = slews - slews.mean(axis=-1)[..., None]
    delay_sigma = np.sqrt(np.sum(delay_deviations * delay_deviations, axis=-1) / (count - 1))
    slew_sigma = np.sqrt(np.sum(slew_deviations * slew_deviations, axis=-1) / (count - 1))

    # No spread
    for sigma, values, quantity in ((delay_sigma, delays, "delay"), (slew_sigma, slews, "slew")):
        flat = sigma <= LEAST_SPREAD * np.max(np.abs(values), axis=-1)
        if np.any(flat):
            raise StatisticsError(f"{name}: {np.count_nonzero(flat)} of {flat.size} sample sets have no {quantity} spread, "
                                  f"so their correlation and co-skewness are undefined")

    covariance = np.sum(delay_deviations * slew_deviations, axis=-1) / (count - 1)
    correlation = covariance / (delay_sigma * slew_sigma)

    # Co-skewness: plain mean of the products of deviations over n-1 sigmas
    delay_delay_slew = np.mean(delay_deviations * delay_deviations * slew_deviations, axis=-1)
    delay_slew_slew = np.mean(delay_deviations * slew_deviations * slew_deviations, axis=-1)
    return (correlation, delay_delay_slew / (delay_sigma ** 2 * slew_sigma),
            delay_slew_slew / (delay_sigma * slew_sigma ** 2))


def standardised_moments(delays, slews, picks):
    figures = joint_moments(delays, slews, "delays and slews")
    resampled = joint_moments(delays[picks], slews[picks], "delays and slews bootstrap")
    errors = [np.std(replicates, ddof=1) for replicates in resampled]
    return Standardised(correlation=float(figures[0]), delay_delay_slew=float(figures[1]), delay_slew_slew=float(figures[2]),
                        correlation_error=float(errors[0]), delay_delay_slew_error=float(errors[1]),
                        delay_slew_slew_error=float(errors[2]))


def point_samples(delays, slews, nominal_delay, nominal_slew):
    """One point's delay and slew samples as checked arrays, with its nominal figures as checked numbers."""
    delays = samples_of(delays, "delays")
    slews = samples_of(slews, "slews")
    if len(delays) != len(slews):
        raise StatisticsError(f"{len(delays)} delays against {len(slews)} slews")
    if np.any(slews <= 0):
        raise StatisticsError(f"slews: {np.count_nonzero(slews <= 0)} samples are not positive")
    nominal_delay = figure_of(nominal_delay, "nominal delay")
    nominal_slew = figure_of(nominal_slew, "nominal slew")
    if nominal_slew <= 0:
        raise StatisticsError(f"nominal slew {nominal_slew!r} is not positive")
    return delays, slews, nominal_delay, nominal_slew


def resample_picks(count, resamples=RESAMPLES, seed=SEED):
    """Sample indices of every bootstrap resample, one row a resample, from the fixed seed."""
    if isinstance(resamples, bool) or not isinstance(resamples, (int, np.integer)) or resamples < 2:
        raise StatisticsError(f"resamples {resamples!r} must be a whole number of at least 2")
    if seed is None:
        raise StatisticsError("the bootstrap needs a fixed seed")
    return np.random.default_rng(seed).integers(0, count, size=(resamples, count))


def point_moments(delays, slews, nominal_delay, nominal_slew, resamples=RESAMPLES, seed=SEED):
    delays, slews, nominal_delay, nominal_slew = point_samples(delays, slews, nominal_delay, nominal_slew)

    # Delay and slew share each resample, so that their errors stay paired.
    count = len(delays)
    picks = resample_picks(count, resamples, seed)
    delay = figure_moments(delays, nominal_delay, picks, "delays")
    slew = figure_moments(slews, nominal_slew, picks, "slews")

    # Joint moments
    delay_deviations = delays - delays.mean()
    slew_deviations = slews - slews.mean()
    covariance = np.sum(delay_deviations * slew_deviations) / (count - 1)
    return PointMoments(delay=delay, slew=slew, covariance=float(covariance),
                        delay_delay_slew=float(np.mean(delay_deviations * delay_deviations * slew_deviations)),
                        delay_slew_slew=float(np.mean(delay_deviations * slew_deviations * slew_deviations)),
                        samples=count, standardised=standardised_moments(delays, slews, picks))
