from pathlib import Path

import numpy as np
import pandas as pd
import pytest
from scipy import stats

from heskew import moments
from heskew.statistics import point_moments

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = ROOT / "tests" / "cases" / "montecarlo" / "inv_8_A-Y_tt_025C_0v90_samples.csv"

# Since run 2026-12-21-d inv_8's rising output at this point stands on the active driver, so its samples come from there
ACTIVE_SAMPLES = ROOT / "tests" / "cases" / "montecarlo" / "inv_8_A-Y_tt_025C_0v90_active_samples.csv"


@pytest.fixture(scope="module")
def committed():
    frame = moments.read(moments.path_for(ROOT / "moments", "tt_025C_0v90"))
    return frame[(frame["cell"] == "inv_8") & (frame["state"] == "A-Y") & (frame["slew_index"] == 6) & (frame["load_index"] == 3)]


@pytest.fixture(scope="module")
def samples():
    waveform = pd.read_csv(SAMPLES, comment="#")
    active = pd.read_csv(ACTIVE_SAMPLES, comment="#")
    return waveform.assign(delay_rise=active["delay_rise"], slew_rise=active["slew_rise"])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_point_moments_agree_with_scipy_to_the_digits_written(committed, samples, edge):
    row = committed[committed["edge"] == edge].iloc[0]
    assert row["samples"] == len(samples) == 200
    for quantity in ("delay", "slew"):
        values = samples[f"{quantity}_{edge}"].to_numpy()
        assert row[f"mean_{quantity}"] == pytest.approx(np.mean(values), rel=1e-8)
        assert row[f"sigma_{quantity}"] == pytest.approx(stats.tstd(values), rel=1e-8)
        assert row[f"skewness_{quantity}"] == pytest.approx(stats.skew(values, bias=False), rel=1e-7)
        assert row[f"mean_shift_{quantity}"] == pytest.approx(row[f"nominal_{quantity}"] - np.mean(values), rel=1e-7)
    delays, slews = samples[f"delay_{edge}"].to_numpy(), samples[f"slew_{edge}"].to_numpy()
    assert row["covariance_delay_slew"] == pytest.approx(np.cov(delays, slews)[0, 1], rel=1e-8)
    delay_deviations, slew_deviations = delays - delays.mean(), slews - slews.mean()
    assert row["third_delay_delay_slew"] == pytest.approx(np.mean(delay_deviations ** 2 * slew_deviations), rel=1e-7)
    assert row["third_delay_slew_slew"] == pytest.approx(np.mean(delay_deviations * slew_deviations ** 2), rel=1e-7)


def test_the_other_edge_does_not_match(committed, samples):
    """A swapped edge or a factor of two would show."""
    rise = committed[committed["edge"] == "rise"].iloc[0]
    assert abs(rise["mean_delay"] / samples["delay_fall"].mean() - 1) > 0.1
    assert abs(rise["sigma_delay"] / stats.tstd(samples["delay_fall"]) - 1) > 0.01
    assert rise["sigma_delay"] != pytest.approx(2 * stats.tstd(samples["delay_rise"]), rel=0.1)


# Standardised joint figures

def independent_figures(delays, slews):
    """Correlation and co-skewness by scipy and numpy, apart from heskew's own route."""
    delay_sigma, slew_sigma = stats.tstd(delays), stats.tstd(slews)
    delay_deviations, slew_deviations = delays - np.mean(delays), slews - np.mean(slews)
    return {"correlation_delay_slew": stats.pearsonr(delays, slews)[0],
            "coskewness_delay_delay_slew": np.mean(delay_deviations ** 2 * slew_deviations) / delay_sigma ** 2 / slew_sigma,
            "coskewness_delay_slew_slew": np.mean(delay_deviations * slew_deviations ** 2) / delay_sigma / slew_sigma ** 2}


def fresh_row(committed, samples, edge):
    old = moments.rows_of(committed[committed["edge"] == edge])[0]
    point = point_moments(samples[f"delay_{edge}"], samples[f"slew_{edge}"], old["nominal_delay"], old["nominal_slew"])
    return old, point, moments.raw_row("inv_8", "A-Y", edge, 6, 3, old["input_slew"], old["load"], point, old["run"])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_standardised_figures_agree_with_scipy_to_nine_digits(committed, samples, edge):
    _, point, row = fresh_row(committed, samples, edge)
    delays, slews = samples[f"delay_{edge}"].to_numpy(), samples[f"slew_{edge}"].to_numpy()
    expected = independent_figures(delays, slews)
    figures = {"correlation_delay_slew": point.standardised.correlation,
               "coskewness_delay_delay_slew": point.standardised.delay_delay_slew,
               "coskewness_delay_slew_slew": point.standardised.delay_slew_slew}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-9)
        assert row[name] == moments.rounded(value)

    # A factor of two or delay and slew swapped would show
    swapped = independent_figures(slews, delays)
    for name, value in expected.items():
        assert row[name] != pytest.approx(2 * value, rel=1e-9)
    assert row["coskewness_delay_delay_slew"] != pytest.approx(swapped["coskewness_delay_delay_slew"], rel=1e-9)
    assert row["coskewness_delay_slew_slew"] != pytest.approx(swapped["coskewness_delay_slew_slew"], rel=1e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_committed_columns_reproduce_with_the_standardised_figures_added(committed, samples, edge):
    old, _, row = fresh_row(committed, samples, edge)
    held = [name for name in moments.RAW if name in old]
    assert set(moments.RAW) - set(held) <= set(moments.STANDARDISED) and "sigma_delay" in held
    assert {name: row[name] for name in held} == {name: old[name] for name in held}
    for name in moments.STANDARDISED:
        assert np.isfinite(row[name])
    for name in moments.STANDARDISED[3:]:
        assert row[name] > 0
