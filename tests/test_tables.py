import math
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from heskew import fits, moments, statistics, tables
from heskew.moments import MomentsError
from heskew.statistics import Moments, PointMoments, Standardised
from heskew.tables import TableError

SLEWS = [0.02e-9, 0.06e-9, 0.18e-9, 0.55e-9, 1.65e-9, 5e-9, 15e-9]
LOADS = [0.5e-15, 11e-15, 250e-15]

# Output-slew truth in the ratio coordinate, the sigma share being hypot(signed, floor) with the signed part in 1, x, y
# and x y. The x y term keeps the signed part out of the floor's terms, since otherwise the two parts can turn into each
# other and sandwich refuses the fit as undetermined. The signed part stays positive over the grid, so that these tests
# don't lean on the signed starts, which miss some dips (test_fits.py).
SLEW_SIGNED = (0.03, 0.002, -0.001, 0.0002)
SLEW_FLOOR = 0.005
SLEW_SKEWNESS = 0.4
SLEW_SHIFT = (0.02, -0.002, 0.001)

# The smallest forms that follow the truth exactly
SIMPLE_FORMS = {("delay", "sigma"): "quadrature", ("delay", "skewness"): "plane", ("delay", "mean_shift"): "plane",
                ("slew", "sigma"): "signed-quadratic", ("slew", "skewness"): "ratio-constant",
                ("slew", "mean_shift"): "ratio-plane"}


def truth(slew, load, edge):
    """Figures that the simplest forms follow exactly, with unequal corners."""
    scale = 1.0 if edge == "rise" else 1.3
    x, y = math.log(slew / 1e-9), math.log(load / 1e-15)
    nominal_delay = scale * (100e-12 + 30e-12 * load / 1e-15 + 0.4 * slew)
    nominal_slew = scale * (40e-12 + 20e-12 * load / 1e-15 + 0.2 * slew)
    sigma = math.sqrt((5e-12 + 1e-12 * load / 1e-15) ** 2 + (0.01 * slew) ** 2) * scale
    skewness = 0.3 + 0.05 * x - 0.02 * y
    relative = 0.01 - 0.001 * x + 0.0005 * y
    return nominal_delay, nominal_slew, sigma, skewness, relative


def slew_truth(slew, load, nominal_slew, edge):
    """Output-slew sigma and mean-shift as shares of the nominal slew, and skewness, at x = ln(slew / nominal_slew)."""
    scale = 1.0 if edge == "rise" else 1.3
    x, y = math.log(slew / nominal_slew), math.log(load / 1e-15)
    a, b, c, d = SLEW_SIGNED
    share = scale * math.hypot(a + b * x + c * y + d * x * y, SLEW_FLOOR)
    shift = scale * (SLEW_SHIFT[0] + SLEW_SHIFT[1] * x + SLEW_SHIFT[2] * y)
    return share, scale * SLEW_SKEWNESS, shift


def point(slew, load, edge):
    nominal_delay, nominal_slew, sigma, skewness, relative = truth(slew, load, edge)
    share, slew_skewness, slew_relative = slew_truth(slew, load, nominal_slew, edge)
    delay_shift = relative * (abs(nominal_delay) + nominal_slew)
    slew_sigma, slew_shift = share * nominal_slew, slew_relative * nominal_slew
    delay = Moments(nominal_delay, nominal_delay - delay_shift, sigma, skewness, delay_shift, 0.05 * sigma,
                    0.05 * sigma, 0.15)
    output = Moments(nominal_slew, nominal_slew - slew_shift, slew_sigma, slew_skewness, slew_shift,
                     0.05 * slew_sigma, 0.05 * slew_sigma, 0.15)
    joint = Standardised(0.9 - 0.01 * x_of(slew), 0.2, 0.1 + 0.01 * y_of(load), 0.01, 0.1, 0.1)
    return PointMoments(delay, output, 0.5 * sigma * slew_sigma, 1e-36, 2e-36, 200, joint)


def x_of(slew):
    return math.log(slew / 1e-9)


def y_of(load):
    return math.log(load / 1e-15)


def raw_rows(state="A-Y", run="trial"):
    rows = []
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            for edge in ("rise", "fall"):
                rows.append(moments.raw_row("inv_8", state, edge, i, j, slew, load, point(slew, load, edge), run))
    return rows


class Nominal:
    def __init__(self, slews=SLEWS):
        self.values = {(kind, edge): np.array([[truth(s, c, edge)[0 if kind == "delay" else 1] for c in LOADS] for s in slews])
                       for kind in ("delay", "slew") for edge in ("rise", "fall")}


# Moments file

def test_moments_file_reads_back_in_pandas_with_its_run_line(tmp_path):
    path = moments.write(tmp_path / "heskew__tt_025C_0v90.csv", "tt_025C_0v90", raw_rows())
    assert path.read_text().splitlines()[0].startswith("# heskew montecarlo") and "runs trial" in path.read_text()
    frame = pd.read_csv(path, comment="#")
    assert len(frame) == len(SLEWS) * len(LOADS) * 2
    assert moments.read(path)["sigma_delay"].notna().all()


def test_moments_file_keeps_the_lead_documents_sign_of_mean_shift(tmp_path):
    row = raw_rows()[0]
    assert row["mean_shift_delay"] == pytest.approx(row["nominal_delay"] - row["mean_delay"], rel=1e-6, abs=0)


def test_moments_file_refuses_a_missing_header_line_and_garbled_columns(tmp_path):
    path = moments.write(tmp_path / "m.csv", "tt_025C_0v90", raw_rows())
    lines = path.read_text().splitlines()
    (tmp_path / "headless.csv").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(MomentsError):
        moments.read(tmp_path / "headless.csv")
    (tmp_path / "text.csv").write_text("\n".join(lines[:2] + [lines[2].replace(lines[2].split(",")[10], "fast", 1)] + lines[3:]) + "\n")
    with pytest.raises(MomentsError):
        moments.read(tmp_path / "text.csv")
    with pytest.raises(MomentsError):
        moments.read(tmp_path / "absent.csv")


EARLIER = Path(__file__).resolve().parent / "cases" / "moments" / "heskew__earlier.csv"


def test_moments_file_keeps_the_standardised_figures_after_the_joint_moments_and_the_errors():
    assert moments.RAW.index("correlation_delay_slew") == moments.RAW.index("third_delay_slew_slew") + 1
    assert moments.RAW.index("error_correlation_delay_slew") == moments.RAW.index("error_skewness_slew") + 1
    assert moments.RAW[-1] == "run" and set(moments.STANDARDISED) <= set(moments.RAW)


def test_moments_file_writes_and_reads_back_the_standardised_figures(tmp_path):
    generator = np.random.default_rng(1)
    delays = 20e-12 + 2e-12 * generator.gamma(3.0, size=50)
    slews = 40e-12 + 0.5 * delays + 1e-12 * generator.gamma(6.0, size=50)
    point = statistics.point_moments(delays, slews, 27e-12, 55e-12, resamples=100)
    row = moments.raw_row("inv_8", "A-Y", "rise", 0, 0, SLEWS[0], LOADS[0], point, "trial")
    assert row["correlation_delay_slew"] == moments.rounded(point.standardised.correlation)
    assert row["error_coskewness_delay_slew_slew"] == moments.rounded(point.standardised.delay_slew_slew_error)
    (back,) = moments.rows_of(moments.read(moments.write(tmp_path / "m.csv", "tt_025C_0v90", [row])))
    assert {name: back[name] for name in moments.STANDARDISED} == {name: row[name] for name in moments.STANDARDISED}


def test_moments_file_of_the_earlier_layout_reads_with_the_standardised_figures_absent(tmp_path):
    frame = moments.read(EARLIER)
    plain = pd.read_csv(EARLIER, comment="#")
    assert tuple(frame.columns) == moments.COLUMNS and len(frame) == len(plain) == 2
    assert frame[list(moments.STANDARDISED)].isna().all().all()
    pd.testing.assert_frame_equal(frame[list(plain.columns)], plain)
    rows = moments.rows_of(frame)
    assert all(not set(moments.STANDARDISED) & set(row) and row["sigma_delay"] > 0 for row in rows)

    # Written back, the rows keep their figures and leave the new columns blank
    again = moments.read(moments.write(tmp_path / "m.csv", "tt_025C_0v90", rows))
    pd.testing.assert_frame_equal(again.sort_values("edge", ignore_index=True), frame.sort_values("edge", ignore_index=True))

    # Part of the new columns is a garbled file, not the earlier layout
    lines = EARLIER.read_text().splitlines()
    lines = lines[:1] + [lines[1] + ",correlation_delay_slew"] + [line + ",0.5" for line in lines[2:]]
    (tmp_path / "part.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(MomentsError):
        moments.read(tmp_path / "part.csv")


def test_moments_file_refuses_two_rows_for_one_point(tmp_path):
    rows = raw_rows()
    with pytest.raises(MomentsError):
        moments.write(tmp_path / "m.csv", "tt_025C_0v90", rows + rows[:1])


# Fits and fitted columns

def grid_row(rows, edge, i, j):
    return next(row for row in rows if row["edge"] == edge and row["slew_index"] == i and row["load_index"] == j)


def test_dataset_takes_the_slew_sigma_as_a_share_of_each_rows_nominal_and_carries_the_nominals():
    rows = [row for row in raw_rows() if row["edge"] == "fall"]
    data = tables.dataset("inv_8 A-Y fall slew sigma", "slew", "sigma", rows)
    nominals = np.array([row["nominal_slew"] for row in rows])
    assert data.nominals == pytest.approx(nominals, rel=1e-15, abs=0)
    assert data.values == pytest.approx(np.array([row["sigma_slew"] for row in rows]) / nominals, rel=1e-12)
    assert data.errors == pytest.approx(np.array([row["error_sigma_slew"] for row in rows]) / nominals, rel=1e-12)
    delay = tables.dataset("inv_8 A-Y fall delay sigma", "delay", "sigma", rows)
    assert delay.values == pytest.approx([row["sigma_delay"] for row in rows], rel=1e-15, abs=0)


def test_fits_of_exact_surfaces_pass_and_give_the_mean_as_nominal_less_shift():
    rows = raw_rows()
    state_fits = tables.fit_state("inv_8", "A-Y", rows, forms=SIMPLE_FORMS)
    assert len(state_fits) == 12 and all(entry.check.passed for entry in state_fits.values())
    assert tables.passed_quantities(state_fits) == {"delay", "slew"}
    grid_rows = tables.grid_rows("inv_8", "A-Y", (SLEWS, LOADS), Nominal(), rows, state_fits)
    row = grid_row(grid_rows, "fall", 2, 1)
    nominal_delay, nominal_slew, sigma, skewness, relative = truth(SLEWS[2], LOADS[1], "fall")
    shift = relative * (nominal_delay + nominal_slew)
    assert row["fitted_sigma_delay"] == pytest.approx(sigma, rel=1e-6, abs=0)
    assert row["fitted_skewness_delay"] == pytest.approx(skewness, rel=1e-6)
    assert row["fitted_mean_shift_delay"] == pytest.approx(shift, rel=1e-6, abs=0)
    assert row["fitted_mean_delay"] == pytest.approx(nominal_delay - shift, rel=1e-9, abs=0)

    # The table's slew is the deck's own nominal here, so the fitted slew figures are the truth
    share, slew_skewness, slew_relative = slew_truth(SLEWS[2], LOADS[1], nominal_slew, "fall")
    assert row["fitted_sigma_slew"] == pytest.approx(share * nominal_slew, rel=1e-6, abs=0)
    assert row["fitted_skewness_slew"] == pytest.approx(slew_skewness, rel=1e-6)
    assert row["fitted_mean_shift_slew"] == pytest.approx(slew_relative * nominal_slew, rel=1e-6, abs=0)
    assert row["fitted_mean_slew"] == pytest.approx(nominal_slew * (1 - slew_relative), rel=1e-9, abs=0)


def test_a_delay_fit_past_its_limit_leaves_out_the_delay_figures_and_the_slew_figures_stay():
    rows = raw_rows()
    for row in rows:
        if row["edge"] == "rise" and row["slew_index"] == 3:
            row["sigma_delay"] *= 1.6
    state_fits = tables.fit_state("inv_8", "A-Y", rows, forms=SIMPLE_FORMS)
    assert not state_fits["rise", "delay", "sigma"].check.passed
    assert tables.passed_quantities(state_fits) == {"slew"}
    grid_rows = tables.grid_rows("inv_8", "A-Y", (SLEWS, LOADS), Nominal(), rows, state_fits)
    assert all("fitted_sigma_delay" not in row and "fitted_mean_delay" not in row for row in grid_rows)
    assert all("fitted_sigma_slew" in row and "fitted_correlation_delay_slew" in row for row in grid_rows)


def test_a_spike_in_the_slew_sigma_fails_its_fit_and_leaves_out_the_slew_figures_while_the_delay_figures_stay():
    rows = raw_rows()
    grid_row(rows, "fall", 3, 1)["sigma_slew"] *= 1.6
    state_fits = tables.fit_state("inv_8", "A-Y", rows, forms=SIMPLE_FORMS)
    assert not state_fits["fall", "slew", "sigma"].check.passed and state_fits["rise", "slew", "sigma"].check.passed
    assert tables.passed_quantities(state_fits) == {"delay"}
    grid_rows = tables.grid_rows("inv_8", "A-Y", (SLEWS, LOADS), Nominal(), rows, state_fits)
    assert all("fitted_sigma_delay" in row for row in grid_rows)
    assert not any(name.startswith("fitted") and name.endswith("_slew") for row in grid_rows for name in row)


def test_slew_columns_read_the_fitted_shares_at_the_ratio_to_the_table_slew():
    rows = raw_rows()
    state_fits = tables.fit_state("inv_8", "A-Y", rows, forms=SIMPLE_FORMS)
    mine = [row for row in rows if row["edge"] == "fall"]
    raw = grid_row(mine, "fall", 2, 1)

    # A table slew 20% above the Monte Carlo deck's own nominal, so that the two readings part
    table_slew = 1.2 * raw["nominal_slew"]
    found = tables.slew_columns(state_fits, mine, "fall", SLEWS[2], LOADS[1], table_slew)
    share, skewness, shift = slew_truth(SLEWS[2], LOADS[1], table_slew, "fall")
    assert found["fitted_sigma_slew"] == pytest.approx(share * table_slew, rel=1e-6, abs=0)
    assert found["fitted_skewness_slew"] == pytest.approx(skewness, rel=1e-6)
    assert found["fitted_mean_shift_slew"] == pytest.approx(shift * table_slew, rel=1e-6, abs=0)
    assert found["fitted_mean_slew"] == pytest.approx(table_slew * (1 - shift), rel=1e-9, abs=0)
    assert found["fitted_correlation_delay_slew"] == raw["correlation_delay_slew"]
    assert found["fitted_coskewness_delay_slew_slew"] == raw["coskewness_delay_slew_slew"]

    # The share read at the ratio to the deck's own nominal is another number
    own = slew_truth(SLEWS[2], LOADS[1], raw["nominal_slew"], "fall")[0]
    assert found["fitted_sigma_slew"] != pytest.approx(own * table_slew, rel=1e-3, abs=0)
    assert found["fitted_sigma_slew"] != pytest.approx(share * raw["nominal_slew"], rel=1e-3, abs=0)


# Joint figures: a table whose corners all differ, read between indices in both axes and in the last interval

MODEL_SLEWS = [0.1e-9, 0.4e-9, 1.0e-9]
MODEL_LOADS = [1e-15, 4e-15, 32e-15]


def model_rows():
    rows = []
    for i, slew in enumerate(MODEL_SLEWS):
        for j, load in enumerate(MODEL_LOADS):
            rows.append({"cell": "inv_8", "state": "A-Y", "edge": "rise", "input_slew": slew, "load": load,
                         "correlation_delay_slew": 0.5 + 0.1 * i - 0.05 * j + 0.03 * i * j,
                         "coskewness_delay_delay_slew": 0.01 * (1 + i + 2 * j + 3 * i * j),
                         "coskewness_delay_slew_slew": -0.02 * (1 + 2 * i + j + i * j)})
    return rows


def model_row(rows, i, j):
    return next(row for row in rows if row["input_slew"] == MODEL_SLEWS[i] and row["load"] == MODEL_LOADS[j])


def test_load_model_is_linear_in_ln_load_between_the_loads_around_it_in_the_last_interval():
    rows = model_rows()
    load = math.sqrt(MODEL_LOADS[1] * MODEL_LOADS[2]) * 1.5
    share = math.log(load / MODEL_LOADS[1]) / math.log(MODEL_LOADS[2] / MODEL_LOADS[1])
    low, high = model_row(rows, 2, 1), model_row(rows, 2, 2)
    found = tables.load_model(rows, "rise", MODEL_SLEWS[2], load)
    assert set(found) == set(tables.JOINT_FIGURES)
    for name in tables.JOINT_FIGURES:
        assert found[name] == pytest.approx((1 - share) * low[name] + share * high[name], rel=1e-12), name

    # Linear in C instead would weigh the loads otherwise
    linear = (load - MODEL_LOADS[1]) / (MODEL_LOADS[2] - MODEL_LOADS[1])
    expected = (1 - linear) * low["correlation_delay_slew"] + linear * high["correlation_delay_slew"]
    assert found["correlation_delay_slew"] != pytest.approx(expected, rel=1e-3)


def test_joint_model_is_linear_in_slew_off_the_grid_in_both_axes_and_matches_a_hand_calculation():
    rows = model_rows()
    slew, load = 0.85e-9, 20e-15
    t = (slew - 0.4e-9) / (1.0e-9 - 0.4e-9)
    u = math.log(20 / 4) / math.log(32 / 4)
    corners = {(i, j): model_row(rows, i, j) for i in (1, 2) for j in (1, 2)}
    found = tables.joint_model(rows, "rise", slew, load)
    for name in tables.JOINT_FIGURES:
        figure = {key: row[name] for key, row in corners.items()}
        assert len(set(figure.values())) == 4, name
        expected = ((1 - t) * ((1 - u) * figure[1, 1] + u * figure[1, 2])
                    + t * ((1 - u) * figure[2, 1] + u * figure[2, 2]))
        assert found[name] == pytest.approx(expected, rel=1e-12), name

    # The first slew interval at the mirrored share gives other figures, so a swapped axis shows
    mirrored = tables.joint_model(rows, "rise", 0.1e-9 + t * 0.3e-9, load)
    assert mirrored["correlation_delay_slew"] != pytest.approx(found["correlation_delay_slew"], rel=1e-3)


def test_load_and_joint_models_refuse_points_outside_the_span_and_rows_that_lack_a_figure():
    rows = model_rows()
    with pytest.raises(TableError, match="outside"):
        tables.load_model(rows, "rise", MODEL_SLEWS[0], 40e-15)
    with pytest.raises(TableError, match="outside"):
        tables.joint_model(rows, "rise", 1.2e-9, 4e-15)
    with pytest.raises(TableError, match="two"):
        tables.load_model(rows, "fall", MODEL_SLEWS[0], 4e-15)
    with pytest.raises(TableError, match="no raw fall rows"):
        tables.joint_model(rows, "fall", MODEL_SLEWS[0], 4e-15)
    del rows[4]["correlation_delay_slew"]
    with pytest.raises(TableError, match="correlation"):
        tables.load_model(rows, "rise", MODEL_SLEWS[1], 5e-15)


def test_slew_columns_refuse_a_grid_slew_that_is_not_a_monte_carlo_slew():
    with pytest.raises(TableError, match="not a Monte Carlo slew"):
        tables.slew_columns({}, model_rows(), "rise", 0.2e-9, 4e-15, 20e-12)


# Fits on disk

def test_fits_file_round_trip_and_garbled_entries(tmp_path):
    rows = raw_rows()
    state_fits = tables.fit_state("inv_8", "A-Y", rows, forms=SIMPLE_FORMS)
    path = tables.write_fits(tmp_path / "fits.csv", "tt_025C_0v90", tables.fit_rows("inv_8", {"A-Y": state_fits}))
    found = tables.read_fits(path)
    assert len(found) == 12
    form, coefficients, covariance = found["inv_8", "A-Y", "rise", "delay", "sigma"]
    assert form == "quadrature" and covariance.shape == (3, 3)
    assert coefficients == pytest.approx(state_fits["rise", "delay", "sigma"].fit.coefficients, rel=1e-12, abs=0)
    form, coefficients, covariance = found["inv_8", "A-Y", "fall", "slew", "sigma"]
    assert form == "signed-quadratic" and covariance.shape == (9, 9)
    assert coefficients == pytest.approx(state_fits["fall", "slew", "sigma"].fit.coefficients, rel=1e-12, abs=0)
    lines = path.read_text().splitlines()
    broken = lines[2].split(",")
    broken[13] = "1 2"
    (tmp_path / "broken.csv").write_text("\n".join(lines[:2] + [",".join(broken)] + lines[3:]) + "\n")
    with pytest.raises(TableError):
        tables.read_fits(tmp_path / "broken.csv")
    (tmp_path / "twice.csv").write_text("\n".join(lines + lines[2:3]) + "\n")
    with pytest.raises(TableError):
        tables.read_fits(tmp_path / "twice.csv")


def refused_fits():
    """Fits of the first four slews, 12 points a figure, which the 13 coefficients of signed-cubic-tilt outnumber."""
    rows = [row for row in raw_rows() if row["slew_index"] < 4]
    forms = SIMPLE_FORMS | {("slew", "sigma"): "signed-cubic-tilt"}
    return rows, tables.fit_state("inv_8", "A-Y", rows, forms=forms)


def test_a_refused_fit_misses_with_an_infinite_statistic_and_takes_the_slew_figures_out():
    rows, state_fits = refused_fits()
    for edge in tables.EDGES:
        entry = state_fits[edge, "slew", "sigma"]
        assert entry.fit is None and entry.form == "signed-cubic-tilt" and entry.points == 12
        assert entry.check.statistic == math.inf and not entry.check.passed and "13 coefficients" in entry.refusal
    assert tables.passed_quantities(state_fits) == {"delay"}
    grid_rows = tables.grid_rows("inv_8", "A-Y", (SLEWS[:4], LOADS), Nominal(SLEWS[:4]), rows, state_fits)
    assert all("fitted_sigma_delay" in row and "fitted_sigma_slew" not in row for row in grid_rows)


def test_a_refused_fit_round_trips_and_a_garbled_empty_row_is_refused(tmp_path):
    _, state_fits = refused_fits()
    written = tables.fit_rows("inv_8", {"A-Y": state_fits})
    path = tables.write_fits(tmp_path / "fits.csv", "tt_025C_0v90", written)
    found = tables.read_fits(path)
    assert found["inv_8", "A-Y", "rise", "slew", "sigma"] == ("signed-cubic-tilt", None, None)
    assert found["inv_8", "A-Y", "fall", "slew", "sigma"] == ("signed-cubic-tilt", None, None)
    form, coefficients, _ = found["inv_8", "A-Y", "rise", "slew", "mean_shift"]
    fitted = state_fits["rise", "slew", "mean_shift"].fit.coefficients
    assert form == "ratio-plane" and coefficients == pytest.approx(fitted, rel=1e-12, abs=0)

    # An empty row must be a refused fit that missed with an infinite statistic
    by_key = {(row["edge"], row["quantity"], row["figure"]): row for row in written}
    refused, passing = by_key["rise", "slew", "sigma"], by_key["rise", "delay", "sigma"]
    for name, garbled, change in (("passed", refused, {"passed": "yes"}), ("finite", refused, {"statistic": "12.5"}),
                                  ("blanked", passing, {"coefficients": "", "covariance": ""})):
        rows = [row | change if row is garbled else row for row in written]
        with pytest.raises(TableError, match="refused one that missed"):
            tables.read_fits(tables.write_fits(tmp_path / f"{name}.csv", "tt_025C_0v90", rows))


def test_unknown_form_name_is_refused():
    with pytest.raises(TableError):
        tables.form_named("sigma", "plane")
    with pytest.raises(TableError, match="no slew sigma form"):
        tables.form_named("sigma", "quadrature", "slew")
    with pytest.raises(TableError, match="no delay sigma form"):
        tables.form_named("sigma", "signed-cubic")


def test_every_chosen_form_exists():
    assert set(tables.FORMS) == {(quantity, figure) for quantity in ("delay", "slew") for figure in fits.FIGURES}
    for (quantity, figure), name in tables.FORMS.items():
        form = tables.form_named(figure, name, quantity)
        assert form.name == name and form in tables.CANDIDATES[quantity][figure]
        assert getattr(form, "ratio", False) is (quantity == "slew")


# Form study

def test_form_study_chooses_as_choose_form_does_in_one_process_or_two():
    rows = {"tt_025C_0v90": raw_rows()}
    alone, pooled = tables.study(rows, workers=1), tables.study(rows, workers=2)
    assert alone == pooled and set(alone) == set(tables.FORMS)
    for (quantity, figure), datasets in tables.study_datasets(rows).items():
        forms = tables.CANDIDATES[quantity][figure]
        assert alone[quantity, figure][0] == fits.choose_form(figure, datasets, tables.FAMILY, forms=forms).form.name
        assert [line[0] for line in alone[quantity, figure][1]] == [form.name for form in forms]


def test_listed_slew_reads_its_own_rows_and_refuses_one_without_a_corner(tmp_path):
    path = tmp_path / "pending"
    path.write_text("heskew-slew:inv_8/tt_025C_1v80  load point slew sigma +51.5%\nheskew-fit:inv_8/tt_025C_0v90/*  miss\n")
    assert set(tables.listed_slew(path)) == {("inv_8", "tt_025C_1v80")}
    path.write_text("heskew-slew:inv_8  load point missed\n")
    with pytest.raises(TableError, match="does not name the cell and corner"):
        tables.listed_slew(path)
    with pytest.raises(TableError):
        tables.listed_slew(tmp_path / "absent")


def test_grid_rows_leave_out_the_slew_figures_of_a_listed_cell_and_keep_its_delay_figures():
    rows = raw_rows()
    state_fits = tables.fit_state("inv_8", "A-Y", rows, forms=SIMPLE_FORMS)
    assert tables.passed_quantities(state_fits) == {"delay", "slew"}
    grid_rows = tables.grid_rows("inv_8", "A-Y", (SLEWS, LOADS), Nominal(), rows, state_fits, with_slew=False)
    assert all("fitted_sigma_delay" in row for row in grid_rows)
    assert not any(name.endswith("_slew") and name.startswith("fitted") for row in grid_rows for name in row)
