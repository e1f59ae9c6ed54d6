import math

import numpy as np
import pandas as pd
import pytest

from heskew import fits, moments, montecarlo, tables
from heskew.moments import MomentsError
from heskew.statistics import Moments, PointMoments
from heskew.tables import TableError

SLEWS = [0.02e-9, 0.06e-9, 0.18e-9, 0.55e-9, 1.65e-9, 5e-9, 15e-9]
LOADS = [0.5e-15, 11e-15, 250e-15]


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


def point(slew, load, edge):
    nominal_delay, nominal_slew, sigma, skewness, relative = truth(slew, load, edge)
    figures = []
    for nominal, scale in ((nominal_delay, abs(nominal_delay) + nominal_slew), (nominal_slew, nominal_slew)):
        shift = relative * scale
        figures.append(Moments(nominal, nominal - shift, sigma, skewness, shift, 0.05 * sigma, 0.05 * sigma, 0.15))
    return PointMoments(figures[0], figures[1], 0.5 * sigma ** 2, 1e-36, 2e-36, 200)


def raw_rows(state="A-Y", run="trial"):
    rows = []
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            for edge in ("rise", "fall"):
                rows.append(moments.raw_row("inv_8", state, edge, i, j, slew, load, point(slew, load, edge), run))
    return rows


class Nominal:
    def __init__(self):
        self.values = {(kind, edge): np.array([[truth(s, c, edge)[0 if kind == "delay" else 1] for c in LOADS] for s in SLEWS])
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
    assert row["mean_shift_delay"] == pytest.approx(row["nominal_delay"] - row["mean_delay"])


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


def test_moments_file_refuses_two_rows_for_one_point(tmp_path):
    rows = raw_rows()
    with pytest.raises(MomentsError):
        moments.write(tmp_path / "m.csv", "tt_025C_0v90", rows + rows[:1])


# Fits and fitted columns

def test_fits_of_exact_surfaces_pass_and_give_the_mean_as_nominal_less_shift():
    rows = raw_rows()
    state_fits = tables.fit_state("inv_8", "A-Y", rows, forms={key: ("quadrature" if key[1] == "sigma" else "plane")
                                                               for key in tables.FORMS})
    assert all(entry.check.passed for entry in state_fits.values())
    grid_rows = tables.grid_rows("inv_8", "A-Y", (SLEWS, LOADS), Nominal(), rows, state_fits)
    row = next(row for row in grid_rows if row["edge"] == "fall" and row["slew_index"] == 2 and row["load_index"] == 1)
    nominal_delay, nominal_slew, sigma, skewness, relative = truth(SLEWS[2], LOADS[1], "fall")
    shift = relative * (nominal_delay + nominal_slew)
    assert row["fitted_sigma_delay"] == pytest.approx(sigma, rel=1e-6)
    assert row["fitted_skewness_delay"] == pytest.approx(skewness, rel=1e-6)
    assert row["fitted_mean_shift_delay"] == pytest.approx(shift, rel=1e-6)
    assert row["fitted_mean_delay"] == pytest.approx(nominal_delay - shift, rel=1e-9)


def test_a_slew_fit_past_its_limit_leaves_out_the_fitted_slew_figures_only():
    rows = raw_rows()
    for row in rows:
        if row["edge"] == "rise" and row["slew_index"] == 3:
            row["sigma_slew"] *= 1.6
    state_fits = tables.fit_state("inv_8", "A-Y", rows, forms={key: ("quadrature" if key[1] == "sigma" else "plane")
                                                               for key in tables.FORMS})
    assert not state_fits["rise", "slew", "sigma"].check.passed
    grid_rows = tables.grid_rows("inv_8", "A-Y", (SLEWS, LOADS), Nominal(), rows, state_fits)
    assert all("fitted_sigma_slew" not in row and "fitted_mean_slew" not in row for row in grid_rows)
    assert all("fitted_sigma_delay" in row and "table_slew" in row for row in grid_rows)


def test_fits_file_round_trip_and_garbled_entries(tmp_path):
    rows = raw_rows()
    state_fits = tables.fit_state("inv_8", "A-Y", rows, forms={key: ("quadrature" if key[1] == "sigma" else "plane")
                                                               for key in tables.FORMS})
    path = tables.write_fits(tmp_path / "fits.csv", "tt_025C_0v90", tables.fit_rows("inv_8", {"A-Y": state_fits}))
    found = tables.read_fits(path)
    form, coefficients, covariance = found["inv_8", "A-Y", "rise", "delay", "sigma"]
    assert form == "quadrature" and covariance.shape == (3, 3)
    assert coefficients == pytest.approx(state_fits["rise", "delay", "sigma"].fit.coefficients)
    lines = path.read_text().splitlines()
    broken = lines[2].split(",")
    broken[13] = "1 2"
    (tmp_path / "broken.csv").write_text("\n".join(lines[:2] + [",".join(broken)] + lines[3:]) + "\n")
    with pytest.raises(TableError):
        tables.read_fits(tmp_path / "broken.csv")
    (tmp_path / "twice.csv").write_text("\n".join(lines + lines[2:3]) + "\n")
    with pytest.raises(TableError):
        tables.read_fits(tmp_path / "twice.csv")


def test_unknown_form_name_is_refused():
    with pytest.raises(TableError):
        tables.form_named("sigma", "plane")


def test_every_chosen_form_exists():
    for (quantity, figure), name in tables.FORMS.items():
        assert tables.form_named(figure, name).name == name


def test_finished_states_need_every_point_and_edge():
    grid = (SLEWS, LOADS)
    rows = raw_rows()
    assert montecarlo.finished_states(rows, "inv_8", grid) == {"A-Y"}
    assert montecarlo.finished_states(rows[1:], "inv_8", grid) == set()


# Form study

def test_form_study_chooses_as_choose_form_does_in_one_process_or_two():
    rows = {"tt_025C_0v90": raw_rows()}
    alone, pooled = tables.study(rows, workers=1), tables.study(rows, workers=2)
    assert alone == pooled
    for (quantity, figure), datasets in tables.study_datasets(rows).items():
        assert alone[quantity, figure][0] == fits.choose_form(figure, datasets, tables.FAMILY).form.name
        assert [line[0] for line in alone[quantity, figure][1]] == [form.name for form in fits.FORMS[figure]]
