import math

import numpy as np
import pytest

from heskew import covariance, moments, montecarlo
from heskew.statistics import StatisticsError, point_moments
from test_montecarlo import INV, STATE, record

GRID = ([0.1e-9, 1e-9], [1e-15, 10e-15])


def normal_samples(seed, count=2000, correlation=0.5):
    """Delay and slew in picoseconds, bivariate normal, slew sigma 5 ps."""
    generator = np.random.default_rng(seed)
    first, second = generator.standard_normal((2, count))
    delays = 200e-12 + 20e-12 * first
    slews = 100e-12 + 5e-12 * (correlation * first + math.sqrt(1 - correlation ** 2) * second)
    return delays, slews


def gamma_samples(seed, count=200):
    generator = np.random.default_rng(seed)
    delays = 50e-12 + 5e-12 * generator.gamma(3.0, size=count)
    slews = 0.4 * delays + 1e-12 * generator.gamma(4.0, size=count)
    return delays, slews


def state_points(seed, failure=""):
    generator = np.random.default_rng(seed)
    points = {}
    for slew in GRID[0]:
        for load in GRID[1]:
            delays = {edge: list(50e-12 + 5e-12 * generator.gamma(3.0, size=40)) for edge in montecarlo.EDGES}
            slews = {edge: list(0.4 * np.array(delays[edge]) + 1e-12 * generator.gamma(4.0, size=40))
                     for edge in montecarlo.EDGES}
            points[STATE.key, slew, load] = montecarlo.PointSamples(STATE, slew, load, record(60e-12, 30e-12), delays, slews)
    if failure:
        next(iter(points.values())).failure = failure
    return points


def rows_of_state(key, seed, run="2026-12-22-a"):
    rows = covariance.state_rows(INV, STATE.key, GRID, state_points(seed), run)
    return [row | {"state": key} for row in rows]


# Hand checks at one point

def test_slew_sigma_variance_against_the_large_sample_formula():
    delays, slews = normal_samples(41)
    found = covariance.point_covariance(delays, slews, 200e-12, 100e-12)
    expected = (5e-12) ** 2 / (2 * (len(slews) - 1))
    assert found.entry("sigma_slew", "sigma_slew") == pytest.approx(expected, rel=0.15)


def test_correlation_variance_against_the_large_sample_formula():
    delays, slews = normal_samples(42)
    found = covariance.point_covariance(delays, slews, 200e-12, 100e-12)
    expected = (1 - 0.5 ** 2) ** 2 / (len(slews) - 1)
    assert found.entry("correlation_delay_slew", "correlation_delay_slew") == pytest.approx(expected, rel=0.15)


def test_matrix_is_symmetric_and_positive_semidefinite():
    delays, slews = gamma_samples(43)
    found = covariance.point_covariance(delays, slews, 60e-12, 30e-12)
    assert found.names == covariance.FIGURES and found.matrix.shape == (5, 5)
    assert np.array_equal(found.matrix, found.matrix.T)
    scale = np.sqrt(np.outer(np.diag(found.matrix), np.diag(found.matrix)))
    assert np.linalg.eigvalsh(found.matrix / scale).min() > -1e-12


def test_point_figures_and_errors_are_those_of_point_moments():
    delays, slews = gamma_samples(44)
    found = covariance.point_covariance(delays, slews, 60e-12, 30e-12)
    point = point_moments(delays, slews, 60e-12, 30e-12)
    joint = point.standardised
    assert list(found.figures) == [point.slew.sigma, joint.correlation, joint.delay_delay_slew, joint.delay_slew_slew,
                                   point.slew.mean_shift]

    # Common resamples give the same bootstrap errors as the moments file's
    errors = np.sqrt(np.diag(found.matrix))
    expected = [point.slew.sigma_error, joint.correlation_error, joint.delay_delay_slew_error, joint.delay_slew_slew_error,
                point.slew.mean_error]
    assert errors == pytest.approx(expected, rel=1e-12)


# Bad inputs

@pytest.mark.parametrize("delays, slews", [
    (None, [1.0, 2.0, 3.0, 4.0]),
    ([1.0, 2.0, 3.0, 4.0], None),
    ([], []),
    ([1.0, np.nan, 3.0, 4.0], [1.0, 2.0, 3.0, 4.0]),
    ([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, np.nan, 4.0]),
    ([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0]),
    (["a", "b", "c", "d"], [1.0, 2.0, 3.0, 4.0]),
])
def test_bad_samples_fail(delays, slews):
    with pytest.raises(StatisticsError):
        covariance.point_covariance(delays, slews, 1.0, 1.0, resamples=20)


@pytest.mark.parametrize("nominal_slew", [None, np.nan, "fast", 0.0])
def test_bad_nominal_slew_fails(nominal_slew):
    delays, slews = gamma_samples(45, count=20)
    with pytest.raises(StatisticsError):
        covariance.point_covariance(delays, slews, 60e-12, nominal_slew, resamples=20)


def test_garbled_file_fails_to_read(tmp_path):
    path = covariance.write(tmp_path / "c.csv", "tt_025C_0v90", rows_of_state(STATE.key, 46))
    assert len(covariance.read(path)) == 8

    lines = path.read_text().splitlines()
    header, first = lines[1].split(","), lines[2].split(",")
    garbled = tmp_path / "garbled.csv"
    first[header.index("cov_sigma_slew_correlation_delay_slew")] = "0.1.2"
    garbled.write_text("\n".join(lines[:2] + [",".join(first)] + lines[3:]) + "\n")
    with pytest.raises(moments.MomentsError, match="line 3"):
        covariance.read(garbled)

    # A column gone
    short = tmp_path / "short.csv"
    drop = header.index("var_mean_shift_slew")
    short.write_text("\n".join([lines[0]] + [",".join(value for k, value in enumerate(line.split(",")) if k != drop)
                                             for line in lines[1:]]) + "\n")
    with pytest.raises(moments.MomentsError, match="has columns"):
        covariance.read(short)

    with pytest.raises(moments.MomentsError, match="missing"):
        covariance.read(tmp_path / "none.csv")


# Rows of a state

def test_state_rows_cover_every_edge_and_point_and_leave_out_a_failed_state():
    rows = covariance.state_rows(INV, STATE.key, GRID, state_points(47), "2026-12-22-a")
    assert sorted((row["edge"], row["slew_index"], row["load_index"]) for row in rows) == sorted(
        (edge, i, j) for edge in montecarlo.EDGES for i in range(2) for j in range(2))
    assert all(row["cell"] == "inv_8" and row["samples"] == 40 and row["run"] == "2026-12-22-a" for row in rows)
    assert covariance.state_rows(INV, STATE.key, GRID, state_points(47, failure="a deck missed"), "2026-12-22-a") == []


def test_state_rows_match_point_covariance_per_output_edge():
    points = state_points(48)
    rows = covariance.state_rows(INV, STATE.key, GRID, points, "2026-12-22-a")
    entry = points[STATE.key, GRID[0][1], GRID[1][0]]
    for edge in montecarlo.EDGES:
        row = next(row for row in rows if row["edge"] == edge and row["slew_index"] == 1 and row["load_index"] == 0)
        found = covariance.point_covariance(entry.delays[edge], entry.slews[edge], 60e-12, 30e-12)
        assert np.array_equal(covariance.matrix_of(row), found.matrix)


# Merge

@pytest.mark.parametrize("first, second", [("A0", "A1"), ("A1", "A0")])
def test_merge_keeps_other_states_and_replaces_the_states_own(tmp_path, first, second):
    path = tmp_path / "covariance__tt_025C_0v90.csv"
    old = rows_of_state(first, 49, run="old") + rows_of_state(second, 50, run="old")
    covariance.write(path, "tt_025C_0v90", old)
    covariance.merge(path, "tt_025C_0v90", rows_of_state(first, 51, run="new"))

    found = covariance.read(path)
    assert len(found) == 16
    assert {row["run"] for row in found if row["state"] == first} == {"new"}
    assert {row["run"] for row in found if row["state"] == second} == {"old"}
    kept = sorted((row for row in found if row["state"] == second), key=lambda row: tuple(row[k] for k in covariance.KEYS))
    written = sorted((row for row in old if row["state"] == second), key=lambda row: tuple(row[k] for k in covariance.KEYS))
    assert kept == written


def test_merge_into_a_new_file_and_a_whole_state_again(tmp_path):
    path = tmp_path / "covariance__tt_025C_0v90.csv"
    covariance.merge(path, "tt_025C_0v90", rows_of_state("A0", 52, run="old"))
    fresh = [row for row in rows_of_state("A0", 53, run="new") if row["slew_index"] == 0]
    covariance.merge(path, "tt_025C_0v90", fresh, whole={("inv_8", "A0")})
    assert sorted(row["run"] for row in covariance.read(path)) == ["new"] * 4


# Points without a covariance row

def test_uncovered_points_are_listed():
    rows = rows_of_state(STATE.key, 54)
    moments_rows = [{name: row[name] for name in covariance.KEYS} | {"samples": 40} for row in rows]
    moments_rows.append({"cell": "inv_8", "state": STATE.key, "edge": "rise", "slew_index": 1, "load_index": 3})
    assert covariance.uncovered_points(moments_rows, rows) == []
    assert covariance.uncovered_points(moments_rows, rows[1:]) == [tuple(rows[0][name] for name in covariance.KEYS)]
    assert len(covariance.uncovered_points(moments_rows, [])) == 8


# The gate on committed covariances

def gate_folder(tmp_path, keep=None, samples=None):
    import shutil
    corner = "tt_025C_1v80"
    shutil.copy(moments.path_for("moments", corner), moments.path_for(tmp_path, corner))
    rows = [row for row in moments.rows_of(moments.read(moments.path_for(tmp_path, corner)))
            if row.get("samples") and row["cell"] == "inv_8"]
    found = covariance.point_covariance(*sample_pair(), 1.0e-9, 0.3e-9)
    fresh = [covariance.covariance_row(row["cell"], row["state"], row["edge"], int(row["slew_index"]), int(row["load_index"]),
                                       row["input_slew"], row["load"], found, "test") | {"samples": samples or int(row["samples"])}
             for row in rows][:keep]
    covariance.write(covariance.path_for(tmp_path, corner), corner, fresh)
    return corner, len(rows)


def sample_pair():
    generator = np.random.default_rng(5)
    delays = 1.0e-9 + 0.05e-9 * generator.standard_normal(200)
    return delays, 0.3e-9 + 0.5 * (delays - 1.0e-9) + 0.01e-9 * generator.standard_normal(200)


def test_covariance_gate_passes_a_whole_state_and_names_the_others(tmp_path):
    from heskew import accuracy
    corner, _ = gate_folder(tmp_path)
    lines, failed = accuracy.covariance_gate(tmp_path, [corner])
    assert failed == [] and "inv_8 A-Y" not in lines[0] and "nand3_2" in lines[0]


def test_covariance_gate_fails_a_state_covered_in_part_and_a_count_that_differs(tmp_path):
    from heskew import accuracy
    corner, count = gate_folder(tmp_path, keep=-1)
    _, failed = accuracy.covariance_gate(tmp_path, [corner])
    assert failed == [f"{corner}: inv_8 A-Y has covariance rows at some of its points only"]
    corner, _ = gate_folder(tmp_path, samples=100)
    _, failed = accuracy.covariance_gate(tmp_path, [corner])
    assert len(failed) == count and all("on 100 samples against 200" in line for line in failed)


def test_covariance_gate_fails_a_row_without_its_point(tmp_path):
    from heskew import accuracy
    corner, _ = gate_folder(tmp_path)
    path = covariance.path_for(tmp_path, corner)
    rows = covariance.read(path)
    rows[0] = dict(rows[0], slew_index=99)
    covariance.write(path, corner, rows)
    _, failed = accuracy.covariance_gate(tmp_path, [corner])
    assert any("without a moments row" in line for line in failed)
