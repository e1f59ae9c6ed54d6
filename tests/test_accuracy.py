import math

import numpy as np
import pytest

from heskew import accuracy, fits, tables
from heskew.accuracy import GateError


class Fixed:
    def __init__(self, value):
        self.value = value

    def at(self, slew, load, nominals=None):
        return self.value


class Entry:
    def __init__(self, value):
        self.fit = Fixed(value)


# Output-slew fits in real ratio forms, over a span of 2 to 4 ns and 5 to 20 fF that holds the held-out point at 3 ns
# and 10 fF. The fall coefficients are twice the rise ones, so that a swapped edge shows.
SLEW_SIGNED = (0.01, 0.002, -0.001)
SLEW_FLOOR = 0.004
SLEW_SKEWNESS = 0.1
SLEW_SHIFT = (0.002, 0.0005, -0.0002)


def slew_fit(form, figure, coefficients):
    slews, loads = [2e-9, 4e-9, 2e-9, 4e-9], [5e-15, 5e-15, 20e-15, 20e-15]
    span = fits.Dataset(f"inv_8 A-Y slew {figure}", figure, slews, loads, [1.0] * 4, [0.1] * 4, [400e-12] * 4)
    return tables.StateFit(fits.Fit(form, span, np.array(coefficients, dtype=float)), None, "trial", form.name, 4)


def fits_of(sigma, skewness=0.3, relative=0.0, shift=SLEW_SHIFT):
    found = {}
    for edge, factor in (("rise", 1.0), ("fall", 2.0)):
        found[edge, "delay", "sigma"] = Entry(sigma)
        found[edge, "delay", "skewness"] = Entry(skewness)
        found[edge, "delay", "mean_shift"] = Entry(relative)
        signed = [factor * value for value in SLEW_SIGNED] + [0.0] * 3 + [factor * SLEW_FLOOR, 0.0, 0.0]
        found[edge, "slew", "sigma"] = slew_fit(fits.SIGNED_QUADRATIC, "sigma", signed)
        found[edge, "slew", "skewness"] = slew_fit(fits.RATIO_CONSTANT, "skewness", [SLEW_SKEWNESS])
        shifts = [factor * value for value in shift]
        found[edge, "slew", "mean_shift"] = slew_fit(fits.RATIO_PLANE, "mean_shift", shifts)
    return found


def refused_fit(form="signed-quadratic"):
    return tables.StateFit(None, fits.Check(math.inf, 12, 0.0, 1e-5, False), "trial", form, 21, "did not converge")


def row(mean, sigma, nominal=1000e-12, nominal_slew=500e-12, edge="rise"):
    return {"corner": "tt_025C_0v90", "cell": "inv_8", "state": "A-Y", "point": "1", "edge": edge, "input_slew": 3e-9,
            "load": 10e-15,
            "nominal_delay": nominal, "nominal_slew": nominal_slew, "mean_delay": mean, "sigma_delay": sigma,
            "skewness_delay": 0.3, "skewness_low_delay": 0.2, "skewness_high_delay": 0.4}


# Mean against the direct run

def test_fitted_mean_just_inside_and_just_past_five_percent():
    # The fitted mean is the nominal 1000 ps less the fitted shift, 0 here
    assert accuracy.held_out(row(952.5e-12, 50e-12), fits_of(50e-12)).passed
    past = accuracy.held_out(row(952.0e-12, 50e-12), fits_of(50e-12))
    assert past.mean_share == pytest.approx(48e-12 / (0.05 * 952e-12))
    assert not past.passed


def test_fitted_mean_takes_the_relative_shift_against_the_stage_time():
    # A relative shift of 0.02 of 1000 + 500 ps moves the fitted mean 30 ps below nominal
    result = accuracy.held_out(row(970e-12, 50e-12), fits_of(50e-12, relative=0.02))
    assert result.fitted_mean == pytest.approx(970e-12, rel=1e-12, abs=0)
    assert result.passed


def test_two_picosecond_floor_for_short_delays():
    inside = accuracy.held_out(row(20e-12 - 1.99e-12, 1e-12, nominal=20e-12, nominal_slew=10e-12), fits_of(1e-12))
    past = accuracy.held_out(row(20e-12 - 2.01e-12, 1e-12, nominal=20e-12, nominal_slew=10e-12), fits_of(1e-12))
    assert inside.passed and not past.passed


# Sigma against the direct run

def test_fitted_sigma_just_inside_and_just_past_ten_percent_either_side():
    assert accuracy.held_out(row(1000e-12, 50e-12), fits_of(54.99e-12)).passed
    assert not accuracy.held_out(row(1000e-12, 50e-12), fits_of(55.01e-12)).passed
    assert accuracy.held_out(row(1000e-12, 50e-12), fits_of(45.01e-12)).passed
    assert not accuracy.held_out(row(1000e-12, 50e-12), fits_of(44.99e-12)).passed


def test_a_factor_of_two_in_sigma_fails():
    assert not accuracy.held_out(row(1000e-12, 50e-12), fits_of(100e-12)).passed


def test_edges_are_not_swapped():
    fitted = {("rise", "delay", "sigma"): Entry(50e-12), ("fall", "delay", "sigma"): Entry(80e-12)}
    for edge in ("rise", "fall"):
        fitted[edge, "delay", "skewness"] = Entry(0.3)
        fitted[edge, "delay", "mean_shift"] = Entry(0.0)
    assert accuracy.held_out(row(1000e-12, 50e-12, edge="rise"), fitted).passed
    assert not accuracy.held_out(row(1000e-12, 50e-12, edge="fall"), fitted).passed


def test_missing_fit_is_an_error():
    with pytest.raises(GateError):
        accuracy.held_out(row(1000e-12, 50e-12), {})


def test_note_names_the_worst_in_either_order():
    small = accuracy.held_out(row(1000e-12, 50e-12), fits_of(51e-12))
    large = accuracy.held_out(row(1000e-12, 50e-12, edge="fall"), fits_of(53e-12))
    for results in ([small, large], [large, small]):
        assert "0.60 (inv_8 tt_025C_0v90 fall)" in accuracy.false_failure_note(results)


# Output-slew figures at the load point

def fitted_slew(edge="rise", nominal_slew=500e-12, shift=SLEW_SHIFT, slew=3e-9, load=10e-15):
    """Mean slew and slew sigma of the fits by hand, at x = ln(slew / nominal_slew) and y = ln(load / 1 fF)."""
    factor = 1.0 if edge == "rise" else 2.0
    x, y = math.log(slew / nominal_slew), math.log(load / 1e-15)
    a, b, c = SLEW_SIGNED
    sigma = factor * math.hypot(a + b * x + c * y, SLEW_FLOOR)
    relative = factor * (shift[0] + shift[1] * x + shift[2] * y)
    return nominal_slew * (1 - relative), sigma * nominal_slew


def load_row(mean_slew, sigma_slew, edge="rise", nominal_slew=500e-12):
    return row(1000e-12, 50e-12, nominal_slew=nominal_slew, edge=edge) | {"point": "load", "mean_slew": mean_slew,
                                                                          "sigma_slew": sigma_slew}


def test_load_point_holds_the_slew_figures_by_a_hand_calculation():
    # At 3 ns over the direct run's 500 ps nominal slew x = ln 6, and at 10 fF y = ln 10. The sigma share is then
    # hypot(0.01 + 0.002 ln 6 - 0.001 ln 10, 0.004) = 0.011969 and the mean-shift share
    # 0.002 + 0.0005 ln 6 - 0.0002 ln 10 = 0.0024354, so the fits give 5.9846 ps and 498.78 ps.
    result = accuracy.held_out(load_row(498.78e-12, 5.9846e-12), fits_of(50e-12))
    assert result.holds_slew and result.passed
    assert result.fitted_sigma_slew == pytest.approx(0.011969104746 * 500e-12, rel=1e-10, abs=0)
    assert result.fitted_mean_slew == pytest.approx(500e-12 * (1 - 0.0024353627160), rel=1e-12, abs=0)
    assert (result.fitted_mean_slew, result.fitted_sigma_slew) == pytest.approx(fitted_slew(), rel=1e-12, abs=0)
    assert (result.direct_mean_slew, result.direct_sigma_slew) == (498.78e-12, 5.9846e-12)
    assert "slew sigma 5.985 ps against 5.985 ps" in result.line()

    # The fits' own 400 ps nominals would put the point at x = ln 7.5
    elsewhere = math.hypot(0.01 + 0.002 * math.log(7.5) - 0.001 * math.log(10), 0.004) * 500e-12
    assert result.fitted_sigma_slew != pytest.approx(elsewhere, rel=1e-3, abs=0)


def test_load_point_slew_sigma_just_inside_and_past_ten_percent_and_the_edges_not_swapped():
    mean, fitted = fitted_slew()
    assert accuracy.held_out(load_row(mean, fitted / 1.0999), fits_of(50e-12)).passed
    assert not accuracy.held_out(load_row(mean, fitted / 1.1001), fits_of(50e-12)).passed
    assert accuracy.held_out(load_row(mean, fitted / 0.9001), fits_of(50e-12)).passed
    assert not accuracy.held_out(load_row(mean, fitted / 0.8999), fits_of(50e-12)).passed

    # The fall shares are twice the rise ones, so a swapped edge misses
    fall_mean, fall_fitted = fitted_slew("fall")
    assert fall_fitted == pytest.approx(2 * fitted, rel=1e-12, abs=0)
    assert not accuracy.held_out(load_row(fall_mean, fitted, edge="fall"), fits_of(50e-12)).passed
    assert accuracy.held_out(load_row(fall_mean, fall_fitted, edge="fall"), fits_of(50e-12)).passed
    assert not accuracy.held_out(load_row(mean, fall_fitted), fits_of(50e-12)).passed


def test_load_point_mean_slew_just_inside_and_past_five_percent_and_the_two_picosecond_floor():
    fitted, sigma = fitted_slew()
    assert accuracy.held_out(load_row(fitted / 1.0499, sigma), fits_of(50e-12)).passed
    assert not accuracy.held_out(load_row(fitted / 1.0501, sigma), fits_of(50e-12)).passed
    assert accuracy.held_out(load_row(fitted / 0.9501, sigma), fits_of(50e-12)).passed
    assert not accuracy.held_out(load_row(fitted / 0.9499, sigma), fits_of(50e-12)).passed

    # With a 20 ps nominal slew and no fitted shift, 5% is about 1 ps and the 2 ps floor holds instead
    flat = fits_of(50e-12, shift=(0.0, 0.0, 0.0))
    short, sigma = fitted_slew(nominal_slew=20e-12, shift=(0.0, 0.0, 0.0))
    assert short == 20e-12
    for mean_slew, passes in ((21.99e-12, True), (22.01e-12, False), (18.01e-12, True), (17.99e-12, False)):
        result = accuracy.held_out(load_row(mean_slew, sigma, nominal_slew=20e-12), flat)
        assert result.passed is passes, mean_slew


def test_load_point_needs_its_slew_fits_and_a_point_inside_their_span():
    mean, sigma = fitted_slew()
    delay_alone = {key: entry for key, entry in fits_of(50e-12).items() if key[1] == "delay"}
    with pytest.raises(GateError, match="has no fit"):
        accuracy.held_out(load_row(mean, sigma), delay_alone)

    # A refused fit on the rise edge stops the rise load point and leaves the fall one to be judged
    refused = fits_of(50e-12) | {("rise", "slew", "sigma"): refused_fit()}
    with pytest.raises(GateError, match="refused its slew sigma"):
        accuracy.held_out(load_row(mean, sigma), refused)
    assert accuracy.held_out(load_row(*fitted_slew("fall"), edge="fall"), refused).passed

    with pytest.raises(fits.FitError, match="load outside the fitted span"):
        accuracy.held_out(load_row(mean, sigma) | {"load": 30e-15}, fits_of(50e-12))


def test_a_slew_point_between_monte_carlo_slews_holds_the_delay_alone():
    result = accuracy.held_out(row(1000e-12, 50e-12) | {"point": "1", "mean_slew": 1.0, "sigma_slew": 1.0}, fits_of(50e-12))
    assert not result.holds_slew and result.passed

    # It needs no slew fit, so a refused one does not stop it, while a refused delay fit does
    refused = fits_of(50e-12) | {("rise", "slew", "sigma"): refused_fit()}
    assert accuracy.held_out(row(1000e-12, 50e-12), refused).passed
    refused = fits_of(50e-12) | {("rise", "delay", "skewness"): refused_fit("quadratic")}
    with pytest.raises(GateError, match="refused its delay skewness"):
        accuracy.held_out(row(1000e-12, 50e-12), refused)


def test_note_names_the_worst_slew_sigma_in_either_order():
    mean, sigma = fitted_slew()
    fall_mean, fall_sigma = fitted_slew("fall")
    small = accuracy.held_out(load_row(mean, sigma / 1.03), fits_of(50e-12))
    large = accuracy.held_out(load_row(fall_mean, fall_sigma / 1.06, edge="fall"), fits_of(50e-12))
    for results in ([small, large], [large, small]):
        assert "largest slew sigma miss 0.60 (inv_8 tt_025C_0v90 fall)" in accuracy.false_failure_note(results)


# Pending list

def test_listed_fits_read_only_their_own_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("heskew-fit:inv_8/tt_025C_0v90/A-Y  rise slew sigma 79.7 on 18\nheskew-build:calculator  not built\n")
    assert set(accuracy.listed_fits(path)) == {("inv_8", "tt_025C_0v90", "A-Y")}
    with pytest.raises(GateError):
        accuracy.listed_fits(tmp_path / "absent")
    path.write_text("heskew-fit:inv_8/tt_025C_0v90/A-Y  rise slew sigma past its limit\nheskew-build  no check named\n")
    with pytest.raises(GateError):
        accuracy.listed_fits(path)


# Gates on committed files

from heskew import held_out, moments  # noqa: E402
from test_tables import LOADS, SIMPLE_FORMS, SLEWS, Nominal, raw_rows  # noqa: E402


@pytest.fixture
def simple_slew_forms(monkeypatch):
    """The slew forms and the delay mean-shift and skewness forms that the test rows follow exactly. The chosen signed
    form takes 18 coefficients, which the 21 points of the test grid barely determine, and the chosen cubic mean-shift
    and skewness need four loads where the grid has three."""
    monkeypatch.setattr(tables, "FORMS", dict(tables.FORMS) | {key: name for key, name in SIMPLE_FORMS.items()
                                                               if key[0] == "slew" or key in (("delay", "mean_shift"),
                                                                                              ("delay", "skewness"))})

CORNER = "tt_025C_0v90"


def committed(folder, rows):
    """The moments file with the grid rows of inv_8 A-Y, which carry its nominal tables, and the fits file."""
    state_fits = tables.fit_state("inv_8", "A-Y", rows)
    moments.write(moments.path_for(folder, CORNER), CORNER,
                  tables.grid_rows("inv_8", "A-Y", (SLEWS, LOADS), Nominal(), rows, state_fits))
    tables.write_fits(tables.path_for(folder, CORNER), CORNER, tables.fit_rows("inv_8", {"A-Y": state_fits}))


def missing_fit_rows():
    rows = raw_rows()
    for one in rows:
        if one["edge"] == "rise" and one["slew_index"] == 3:
            one["sigma_delay"] *= 1.6
    return rows


def test_residual_gate_passes_clean_fits_and_refuses_an_unlisted_miss(tmp_path, simple_slew_forms):
    pending = tmp_path / "pending"
    pending.write_text("# open items\n")
    committed(tmp_path / "clean", raw_rows())
    lines, failed, _ = accuracy.residual_gate(tmp_path / "clean", [CORNER], pending)
    assert not failed and "12 of 12" in lines[0]
    committed(tmp_path / "missed", missing_fit_rows())
    _, failed, _ = accuracy.residual_gate(tmp_path / "missed", [CORNER], pending)
    assert failed and "not listed" in failed[0]


def test_residual_gate_takes_a_listed_miss_and_refuses_a_stale_listing(tmp_path, simple_slew_forms):
    pending = tmp_path / "pending"
    pending.write_text(f"heskew-fit:inv_8/{CORNER}/A-Y  rise delay sigma past its residual limit\n")
    committed(tmp_path / "missed", missing_fit_rows())
    assert not accuracy.residual_gate(tmp_path / "missed", [CORNER], pending)[1]
    committed(tmp_path / "clean", raw_rows())
    _, failed, _ = accuracy.residual_gate(tmp_path / "clean", [CORNER], pending)
    assert failed and "every fit passes" in failed[0]


def test_residual_gate_refuses_fits_that_are_not_those_of_the_moments(tmp_path, simple_slew_forms):
    committed(tmp_path, raw_rows())
    path = tables.path_for(tmp_path, CORNER)
    lines = path.read_text().splitlines()
    fields = lines[2].split(",")
    fields[12] = " ".join(repr(float(value) * 1.01) for value in fields[12].split())
    path.write_text("\n".join(lines[:2] + [",".join(fields)] + lines[3:]) + "\n")
    pending = tmp_path / "pending"
    pending.write_text("")
    with pytest.raises(GateError, match="not the fit of the committed moments"):
        accuracy.residual_gate(tmp_path, [CORNER], pending)


def refuse(dataset):
    raise fits.FitError(f"{dataset.name}: signed-cubic did not converge")


def test_residual_gate_takes_a_refused_fit_only_where_the_committed_row_is_refused_too(tmp_path, monkeypatch, simple_slew_forms):
    pending = tmp_path / "pending"
    pending.write_text(f"heskew-fit:inv_8/{CORNER}/A-Y  rise and fall slew sigma refused\n")
    committed(tmp_path / "clean", raw_rows())
    with monkeypatch.context() as patch:
        form = tables.form_named("sigma", tables.FORMS["slew", "sigma"], "slew")
        patch.setattr(form, "fit", refuse)
        committed(tmp_path / "refused", raw_rows())
        lines, failed, _ = accuracy.residual_gate(tmp_path / "refused", [CORNER], pending)
        freedom = len(SLEWS) * len(LOADS) - form.parameters
        assert not failed and "10 of 12" in lines[0] and f"rise slew sigma inf on {freedom}" in lines[0]

        # The refit refuses where the committed fit has coefficients
        with pytest.raises(GateError, match="not the fit of the committed moments"):
            accuracy.residual_gate(tmp_path / "clean", [CORNER], pending)

    # The refit fits where the committed row is a refused one
    with pytest.raises(GateError, match="not the fit of the committed moments"):
        accuracy.residual_gate(tmp_path / "refused", [CORNER], pending)


def held_out_file(folder, rows):
    moments.write_table(folder / "held_out.csv", held_out.HELD_OUT_GENERATOR, held_out.HELD_OUT_COLUMNS, rows,
                        ("corner", "cell", "state", "point", "edge"))


def direct(edge, mean, sigma, point="1"):
    one = {name: 0.0 for name in held_out.HELD_OUT_COLUMNS}
    one |= row(mean, sigma, edge=edge) | {"samples": 4000.0, "mean_slew": 1.0, "sigma_slew": 1.0, "skewness_slew": 0.0,
                                          "skewness_low_slew": 0.0, "skewness_high_slew": 0.0, "run": "trial"}
    return one | {"point": point}


def load_points(folder, sigma_share=1.0, ramp_sigma=50e-12):
    """Moments of inv_8 A-Y in the folder, direct rows at the load point whose slew figures are those of the fits, the
    sigma times sigma_share, and direct rows at the ramp point, which holds the delay alone."""
    moments_without_fitted(folder, raw_rows())
    found = []
    for edge in ("rise", "fall"):
        one = direct(edge, 1000e-12, 50e-12, "load")
        mean_slew, sigma_slew = fitted_slew(edge, one["nominal_slew"], slew=one["input_slew"], load=one["load"])
        found.append(one | {"mean_slew": mean_slew, "sigma_slew": sigma_share * sigma_slew})
    return found + [direct(edge, 1000e-12, ramp_sigma, "ramp") for edge in ("rise", "fall")]


def test_held_out_gate_needs_both_edges_of_a_cell_with_moments(tmp_path):
    fitted = {CORNER: {("inv_8", "A-Y"): fits_of(50e-12)}}
    first = [direct("rise", 1000e-12, 50e-12), direct("fall", 1000e-12, 50e-12)]
    second = [direct("rise", 1000e-12, 50e-12, "2"), direct("fall", 1000e-12, 50e-12, "2")]
    load = load_points(tmp_path)
    for rows in (first[:1] + second + load, first + load, first + second[1:] + load, first + second + load[:1],
                 first + second + load[:2]):
        held_out_file(tmp_path, rows)
        _, failed = accuracy.held_out_gate(tmp_path, [CORNER], fitted, ["sky130_fd_sc_hd__inv_8"])
        assert failed and "both edges" in failed[0]
    held_out_file(tmp_path, first + second + load)
    results, failed = accuracy.held_out_gate(tmp_path, [CORNER], fitted, ["sky130_fd_sc_hd__inv_8"])
    assert not failed and len(results) == 8
    assert [result.holds_slew for result in results if result.point == "ramp"] == [False, False] and sum(result.holds_slew for result in results) == 2


def test_held_out_gate_holds_the_slew_sigma_of_the_load_point_from_the_moments_file(tmp_path):
    fitted = {CORNER: {("inv_8", "A-Y"): fits_of(50e-12)}}
    slew_points = [direct(edge, 1000e-12, 50e-12, point) for edge in ("rise", "fall") for point in ("1", "2")]
    held_out_file(tmp_path, slew_points + load_points(tmp_path, 1 / 1.12))
    _, failed = accuracy.held_out_gate(tmp_path, [CORNER], fitted, ["sky130_fd_sc_hd__inv_8"])
    assert len(failed) == 2 and all("slew sigma" in line and "MISSED" in line for line in failed)
    held_out_file(tmp_path, slew_points + load_points(tmp_path, 1 / 1.08))
    assert not accuracy.held_out_gate(tmp_path, [CORNER], fitted, ["sky130_fd_sc_hd__inv_8"])[1]


def test_held_out_gate_fails_a_miss_and_a_missing_file(tmp_path):
    fitted = {CORNER: {("inv_8", "A-Y"): fits_of(60e-12)}}
    held_out_file(tmp_path, [direct("rise", 1000e-12, 50e-12), direct("fall", 1000e-12, 50e-12),
                             direct("rise", 1000e-12, 60e-12, "2"), direct("fall", 1000e-12, 60e-12, "2")]
                  + load_points(tmp_path))
    _, failed = accuracy.held_out_gate(tmp_path, [CORNER], fitted, ["sky130_fd_sc_hd__inv_8"])
    assert len(failed) == 6 and all("MISSED" in line for line in failed)
    with pytest.raises(moments.MomentsError):
        accuracy.held_out_gate(tmp_path / "absent", [CORNER], fitted, ["sky130_fd_sc_hd__inv_8"])


# A cell left out at a corner as a whole

def moments_without_fitted(folder, rows):
    moments.write(moments.path_for(folder, CORNER), CORNER, rows)


def test_held_out_miss_of_a_cell_left_out_as_a_whole_passes_the_gate(tmp_path):
    fitted = {CORNER: {("inv_8", "A-Y"): fits_of(60e-12)}}
    load = load_points(tmp_path)
    held_out_file(tmp_path, [direct("rise", 1000e-12, 50e-12), direct("fall", 1000e-12, 50e-12),
                             direct("rise", 1000e-12, 60e-12, "2"), direct("fall", 1000e-12, 60e-12, "2")] + load)
    results, failed = accuracy.held_out_gate(tmp_path, [CORNER], fitted, ["sky130_fd_sc_hd__inv_8"], {("inv_8", CORNER)})
    assert not failed and sum(not result.passed for result in results) == 6


def test_cell_left_out_as_a_whole_must_miss_and_must_have_no_fitted_figures(tmp_path):
    fitted = {CORNER: {("inv_8", "A-Y"): fits_of(50e-12)}}
    load = load_points(tmp_path)
    held_out_file(tmp_path, [direct(edge, 1000e-12, 50e-12, point) for edge in ("rise", "fall") for point in ("1", "2")] + load)
    _, failed = accuracy.held_out_gate(tmp_path, [CORNER], fitted, ["sky130_fd_sc_hd__inv_8"], {("inv_8", CORNER)})
    assert failed == [f"inv_8 {CORNER}: left out as a whole on the pending list, but its held-out points pass"]

    fitted = {CORNER: {("inv_8", "A-Y"): fits_of(60e-12)}}
    rows = raw_rows()
    rows[0]["fitted_sigma_delay"] = 1e-12
    moments_without_fitted(tmp_path, rows)
    _, failed = accuracy.held_out_gate(tmp_path, [CORNER], fitted, ["sky130_fd_sc_hd__inv_8"], {("inv_8", CORNER)})
    assert failed == [f"inv_8 {CORNER}: left out as a whole, but the moments file holds its fitted figures"]


def test_residual_gate_passes_over_a_cell_left_out_as_a_whole(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"heskew-fit:inv_8/{CORNER}/*  held-out sigma 15% under the direct run\n")
    committed(tmp_path / "missed", missing_fit_rows())
    lines, failed, _ = accuracy.residual_gate(tmp_path / "missed", [CORNER], pending)
    assert not failed and "left out" in lines[0]
    assert tables.left_out_models(pending) == {("inv_8", CORNER)}


# States without Monte Carlo tables

INV = "sky130_fd_sc_hd__inv_8"
NAND = "sky130_fd_sc_hd__nand2_1"
GRIDS = {(CORNER, "inv_8"): (SLEWS, LOADS), (CORNER, "nand2_1"): (SLEWS, LOADS)}


def tables_folder(folder, rows):
    moments.write(moments.path_for(folder, CORNER), CORNER, rows)
    return folder


def listing(folder, text):
    path = folder / "pending"
    path.write_text(text)
    return path


def test_tables_gate_takes_finished_states_and_listed_ones(tmp_path):
    folder = tables_folder(tmp_path, raw_rows())
    pending = listing(tmp_path, "heskew-tables:nand2_1/*/*  no Monte Carlo tables yet\n")
    lines, failed = accuracy.tables_gate(folder, [CORNER], GRIDS, pending, [INV, NAND])
    assert not failed
    assert lines == [f"inv_8 {CORNER}: 1 of 1 arc states with Monte Carlo tables",
                     f"nand2_1 {CORNER}: 0 of 2 arc states with Monte Carlo tables"]


def test_tables_gate_fails_an_unlisted_state_and_a_stale_row(tmp_path):
    folder = tables_folder(tmp_path, raw_rows())
    pending = listing(tmp_path, f"heskew-tables:nand2_1/{CORNER}/A-Y-B1  no Monte Carlo tables yet\n"
                                f"heskew-tables:inv_8/{CORNER}/A-Y  no Monte Carlo tables yet\n")
    _, failed = accuracy.tables_gate(folder, [CORNER], GRIDS, pending, [INV, NAND])
    assert failed == [f"inv_8 A-Y {CORNER}: listed as without Monte Carlo tables, but its tables are finished",
                      f"nand2_1 B-Y-A1 {CORNER}: no finished Monte Carlo tables and not on the pending list"]


def test_tables_gate_counts_a_state_with_a_missing_point_as_unfinished(tmp_path):
    folder = tables_folder(tmp_path, raw_rows()[:-1])
    pending = listing(tmp_path, "heskew-tables:nand2_1/*/*  no Monte Carlo tables yet\n")
    _, failed = accuracy.tables_gate(folder, [CORNER], GRIDS, pending, [INV, NAND])
    assert failed == [f"inv_8 A-Y {CORNER}: no finished Monte Carlo tables and not on the pending list"]


@pytest.mark.parametrize("key", ["heskew-tables:nokit_cell/*/*", "heskew-tables:nand2_1/*/A-Y-B9",
                                 "heskew-tables:nand2_1/nokit_corner/*"])
def test_tables_gate_fails_a_row_that_names_nothing(tmp_path, key):
    folder = tables_folder(tmp_path, raw_rows())
    pending = listing(tmp_path, f"heskew-tables:nand2_1/*/*  no Monte Carlo tables yet\n{key}  a row of nothing\n")
    _, failed = accuracy.tables_gate(folder, [CORNER], GRIDS, pending, [INV, NAND])
    assert failed == [f"{key} names no arc state of the library"]


def test_tables_gate_fails_without_a_moments_file_or_with_a_garbled_list(tmp_path):
    pending = listing(tmp_path, "heskew-tables:nand2_1/*/*  no Monte Carlo tables yet\n")
    with pytest.raises(moments.MomentsError):
        accuracy.tables_gate(tmp_path, [CORNER], GRIDS, pending, [INV, NAND])
    tables_folder(tmp_path, raw_rows())
    with pytest.raises(GateError):
        accuracy.tables_gate(tmp_path, [CORNER], GRIDS, listing(tmp_path, "heskew-tables:nand2_1/*/*\n"), [INV, NAND])


# A cell whose output-slew figures are left out at a corner

def test_a_cell_with_its_slew_figures_left_out_must_miss_on_the_slew_and_keep_its_delay_held(tmp_path):
    fitted = {CORNER: {("inv_8", "A-Y"): fits_of(50e-12)}}
    slew_points = [direct(edge, 1000e-12, 50e-12, point) for edge in ("rise", "fall") for point in ("1", "2")]
    listed = {("inv_8", CORNER)}

    # The load point misses on the slew sigma, and the moments file has no slew figures: the gate passes
    held_out_file(tmp_path, slew_points + load_points(tmp_path, 1 / 1.3))
    _, failed = accuracy.held_out_gate(tmp_path, [CORNER], fitted, ["sky130_fd_sc_hd__inv_8"], (), listed)
    assert not failed

    # A load point that passes is a stale listing
    held_out_file(tmp_path, slew_points + load_points(tmp_path))
    _, failed = accuracy.held_out_gate(tmp_path, [CORNER], fitted, ["sky130_fd_sc_hd__inv_8"], (), listed)
    assert failed == [f"inv_8 {CORNER}: its output-slew figures are left out on the pending list, but its load point passes"]

    # A delay miss still fails
    held_out_file(tmp_path, slew_points + load_points(tmp_path, 1 / 1.3))
    _, failed = accuracy.held_out_gate(tmp_path, [CORNER], {CORNER: {("inv_8", "A-Y"): fits_of(60e-12)}},
                                       ["sky130_fd_sc_hd__inv_8"], (), listed)
    assert failed and all("MISSED" in line for line in failed)

    # Slew figures in the moments file fail
    rows = raw_rows()
    rows[0]["fitted_sigma_slew"] = 1e-12
    moments_without_fitted(tmp_path, rows)
    _, failed = accuracy.held_out_gate(tmp_path, [CORNER], fitted, ["sky130_fd_sc_hd__inv_8"], (), listed)
    assert failed == [f"inv_8 {CORNER}: output-slew figures left out, but the moments file holds them"]


def test_a_stale_or_garbled_slew_row_fails_the_gate(tmp_path):
    fitted = {CORNER: {("inv_8", "A-Y"): fits_of(50e-12)}}
    slew_points = [direct(edge, 1000e-12, 50e-12, point) for edge in ("rise", "fall") for point in ("1", "2")]
    held_out_file(tmp_path, slew_points + load_points(tmp_path))
    cells = ["sky130_fd_sc_hd__inv_8"]
    cases = [({("nor5_9", CORNER)}, (), "names no cell and corner"),
             ({("inv_8", "nokit_corner")}, (), "names no cell and corner"),
             ({("inv_8", CORNER)}, {("inv_8", CORNER)}, "left out as a whole"),
             ({("nand3_2", CORNER)}, (), None)]
    for listed, whole, message in cases:
        _, failed = accuracy.held_out_gate(tmp_path, [CORNER], fitted, cells, whole, listed)
        if message is None:
            # nand3_2 is not among the cells held here, so its row waits for a run that holds it
            assert not failed
        else:
            assert any(message in line for line in failed), failed

    # A cell held here but without moments of its state at the corner has no load point to miss
    _, failed = accuracy.held_out_gate(tmp_path, [CORNER], {CORNER: {}}, cells, (), {("inv_8", CORNER)})
    assert any("no load point" in line for line in failed)


def test_a_refused_slew_fit_of_the_held_out_state_needs_its_cell_listed_and_holds_the_delay(tmp_path):
    refused = fits_of(50e-12) | {("rise", "slew", "sigma"): refused_fit()}
    slew_points = [direct(edge, 1000e-12, 50e-12, point) for edge in ("rise", "fall") for point in ("1", "2")]
    held_out_file(tmp_path, slew_points + load_points(tmp_path, 1 / 1.3))
    cell = ["sky130_fd_sc_hd__inv_8"]

    # Not listed: the load point can't hold the slew figures, and the gate says so
    results, failed = accuracy.held_out_gate(tmp_path, [CORNER], {CORNER: {("inv_8", "A-Y"): refused}}, cell, (), set())
    assert failed == [f"inv_8 A-Y {CORNER}: our fitting refused one of its slew fits, so its load point can't hold the "
                      "cell's slew figures, and the cell is not listed as heskew-slew"]
    assert not any(result.holds_slew for result in results)

    # Listed: it passes, though the slew sigma at the load point is 30% off, which the gate can't judge
    results, failed = accuracy.held_out_gate(tmp_path, [CORNER], {CORNER: {("inv_8", "A-Y"): refused}}, cell, (),
                                             {("inv_8", CORNER)})
    assert not failed and len(results) == 8

    # A delay miss still fails with the slew fit refused
    refused = fits_of(60e-12) | {("rise", "slew", "sigma"): refused_fit()}
    _, failed = accuracy.held_out_gate(tmp_path, [CORNER], {CORNER: {("inv_8", "A-Y"): refused}}, cell, (),
                                       {("inv_8", CORNER)})
    assert failed and all("MISSED" in line for line in failed)
