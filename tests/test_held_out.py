import math
from types import SimpleNamespace

import pytest

from heskew import held_out, moments, montecarlo
from heskew.montecarlo import MonteCarloError
from test_accuracy import Entry
from test_tables import LOADS, SLEWS, raw_rows


# Where the points lie

def held_rows(bad_slew, bad_load):
    rows = []
    for slew in (1e-9, 2e-9, 4e-9, 8e-9):
        for load in (1e-15, 10e-15):
            for edge in ("rise", "fall"):
                miss = 5.0 if (slew, load, edge) == (bad_slew, bad_load, "fall") else 0.5
                rows.append({"edge": edge, "input_slew": slew, "load": load, "sigma_delay": 10e-12 + miss * 1e-12,
                             "error_sigma_delay": 1e-12})
    return rows


FITS = {(edge, "delay", "sigma"): Entry(10e-12) for edge in ("rise", "fall")}


def test_held_out_point_sits_where_the_fit_misses_most():
    grid = ([1e-9, 1.5e-9, 2e-9, 3e-9, 4e-9, 8e-9], [1e-15, 10e-15])
    assert held_out.held_out_point(grid, held_rows(4e-9, 10e-15), FITS) == (3e-9, 10e-15)
    assert held_out.held_out_point(grid, list(reversed(held_rows(4e-9, 10e-15))), FITS) == (3e-9, 10e-15)
    assert held_out.held_out_point(grid, held_rows(1e-9, 1e-15), FITS) == (1.5e-9, 1e-15)


def test_second_held_out_point_sits_in_the_next_worst_interval_away_from_the_first():
    slews = [1e-9, 2e-9, 4e-9, 8e-9, 16e-9, 32e-9]
    misses = {(4e-9, 10e-15, "fall"): 5.0, (16e-9, 1e-15, "rise"): 3.0, (1e-9, 1e-15, "rise"): 4.0}
    rows = [{"edge": edge, "input_slew": slew, "load": load, "error_sigma_delay": 1e-12,
             "sigma_delay": 10e-12 + misses.get((slew, load, edge), 0.5) * 1e-12}
            for slew in slews for load in (1e-15, 10e-15) for edge in ("rise", "fall")]
    grid = ([1e-9, 1.5e-9, 2e-9, 3e-9, 4e-9, 8e-9, 12e-9, 16e-9, 32e-9], [1e-15, 10e-15])
    for order in (rows, list(reversed(rows))):
        assert held_out.held_out_point(grid, order, FITS, 1) == (3e-9, 10e-15)
        assert held_out.held_out_point(grid, order, FITS, 2) == (12e-9, 1e-15)
    with pytest.raises(MonteCarloError):
        held_out.held_out_point(grid, rows, FITS, 3)


def test_held_out_point_takes_the_middle_where_the_grid_has_no_slew_between():
    grid = ([1e-9, 2e-9, 4e-9, 8e-9], [1e-15, 10e-15])
    slew, load = held_out.held_out_point(grid, held_rows(8e-9, 1e-15), FITS)
    assert slew == pytest.approx(math.sqrt(32) * 1e-9, rel=1e-12, abs=0) and load == 1e-15


def test_load_point_lies_halfway_between_the_second_and_third_monte_carlo_loads_and_between_slews():
    grid = ([10e-12, 40e-12, 90e-12, 300e-12, 1.5e-9], [0.5e-15, 2e-15, 8e-15, 32e-15, 128e-15])
    slew, load = held_out.load_point(grid)
    simulated_slews, simulated_loads = montecarlo.grid_subset(grid)
    assert simulated_loads == grid[1] and simulated_slews == grid[0]
    assert load == pytest.approx(4e-15, rel=1e-12, abs=0) and simulated_loads[1] < load < simulated_loads[2]
    assert load not in grid[1]

    # The middle of 10 ps to 1.5 ns in ln s is 122 ps, inside the fourth interval
    assert slew == pytest.approx((90e-12 + 300e-12) / 2, rel=1e-12, abs=0)
    assert not any(math.isclose(slew, value, rel_tol=1e-6) for value in grid[0])


def test_ramp_point_lies_in_the_second_slowest_slew_interval_between_the_first_two_monte_carlo_loads():
    grid = ([10e-12, 40e-12, 90e-12, 300e-12, 1.5e-9], [0.5e-15, 2e-15, 8e-15, 32e-15, 128e-15])
    slew, load = held_out.ramp_point(grid)
    assert slew == pytest.approx((90e-12 + 300e-12) / 2, rel=1e-12, abs=0)
    assert load == pytest.approx(1e-15, rel=1e-12, abs=0)
    assert load not in grid[1] and not any(math.isclose(slew, value, rel_tol=1e-6) for value in grid[0])
    assert held_out.point_of(held_out.RAMP_POINT, grid, [], {}) == (slew, load)
    assert held_out.point_of(held_out.LOAD_POINT, grid, [], {}) == held_out.load_point(grid)


@pytest.mark.parametrize("grid, message", [(([10e-12, 40e-12], [1e-15, 4e-15]), "three slews and two loads"),
                                           (([10e-12, 40e-12, 90e-12], [1e-15]), "two or more")])
def test_ramp_point_needs_three_monte_carlo_slews_and_two_loads(grid, message):
    with pytest.raises(MonteCarloError, match=message):
        held_out.ramp_point(grid)


def test_load_point_needs_three_monte_carlo_loads():
    with pytest.raises(MonteCarloError, match="needs three"):
        held_out.load_point(([10e-12, 40e-12, 90e-12, 300e-12, 1.5e-9], [1e-15, 10e-15]))


@pytest.mark.parametrize("loads, expected", [
    # The first plan takes 0.5, 8 and 128 fF, and each interval adds its inner load nearest the geometric middle
    ([0.5, 1, 2, 4, 8, 16, 32, 64, 128], [0.5, 2, 8, 32, 128]),
    # The middle of 1 to 10 fF is 3.16 fF in ln C, nearer 2.2 fF than 5 fF, though 5 fF is nearer the linear middle
    ([1, 2.2, 5, 10, 90, 100], [1, 2.2, 10, 90, 100]),
    # No grid load lies between 0.5 and 8 fF, so that interval adds none
    ([0.5, 8, 20, 128], [0.5, 8, 20, 128]),
    ([0.5, 8, 128], [0.5, 8, 128]),
])
def test_load_subset_keeps_the_first_plan_and_adds_an_inner_load_in_each_interval(loads, expected):
    loads = [load * 1e-15 for load in loads]
    first = montecarlo.subset(loads, montecarlo.LEAST_LOADS)
    found = montecarlo.load_subset(loads)
    assert found == [load * 1e-15 for load in expected]
    assert set(first) <= set(found) and len(first) == 3
    for low, high in zip(first, first[1:]):
        inner = [load for load in loads if low < load < high]
        assert sum(low < load < high for load in found) == min(len(inner), 1)


# Held-out points of a cell

HELD_CORNER = "tt_025C_1v80"


def test_the_early_cells_keep_their_slew_points_and_every_cell_gets_the_load_and_ramp_points():
    assert held_out.held_out_labels("sky130_fd_sc_hd__inv_8") == ["1", "2", "load", "ramp"]
    assert held_out.held_out_labels("sky130_fd_sc_hd__nand3_2") == ["1", "2", "load", "ramp"]
    assert held_out.held_out_labels("sky130_fd_sc_hd__a21oi_1") == ["1", "load", "ramp"]
    assert held_out.held_out_labels("sky130_fd_sc_hd__fa_1") == ["load", "ramp"]
    assert held_out.held_out_labels("sky130_fd_sc_hd__buf_1") == ["load", "ramp"]


def committed_point(folder, rank, slew, load):
    row = {name: 0.0 for name in held_out.HELD_OUT_COLUMNS}
    row |= dict(corner=HELD_CORNER, cell="inv_8", state="A-Y", point=str(rank), input_slew=slew, load=load, run="early")
    moments.write_table(folder / "held_out.csv", held_out.HELD_OUT_GENERATOR, held_out.HELD_OUT_COLUMNS,
                        [row | {"edge": edge} for edge in ("rise", "fall")], ("corner", "cell", "state", "point", "edge"))


def held_out_scene(tmp_path, monkeypatch):
    """Raw rows, a stand-in engine and result, and the list of runs that run_held_out starts, each of which stops it."""
    rows = moments.rows_of(moments.read(moments.write(tmp_path / "m.csv", HELD_CORNER, raw_rows())))
    engine = SimpleNamespace(corner=SimpleNamespace(name=HELD_CORNER), core_seconds=0.0)
    result = SimpleNamespace(tables={"A-Y": None})
    calls = []

    def run_points(*arguments, **options):
        calls.append(arguments)
        raise RuntimeError("a held-out run started")

    monkeypatch.setattr(montecarlo, "run_points", run_points)
    return rows, engine, result, calls


def test_a_committed_held_out_run_stands_where_the_rule_would_now_put_another(tmp_path, monkeypatch):
    # The committed points sit on a slew and load that the rule never gives, as after a change of form
    committed_point(tmp_path, 1, SLEWS[0], LOADS[0])
    rows, engine, result, calls = held_out_scene(tmp_path, monkeypatch)
    monkeypatch.setattr(held_out, "held_out_labels", lambda cell: ["1"])
    held_out.run_held_out(engine, tmp_path, tmp_path, "sky130_fd_sc_hd__inv_8", (SLEWS, LOADS), result, rows, "trial")
    assert not calls

    # A rank without a committed run is run, at the rule's point
    monkeypatch.setattr(held_out, "held_out_labels", lambda cell: ["1", "2"])
    with pytest.raises(RuntimeError, match="held-out run started"):
        held_out.run_held_out(engine, tmp_path, tmp_path, "sky130_fd_sc_hd__inv_8", (SLEWS, LOADS), result, rows, "trial")
    assert len(calls) == 1 and calls[0][3][0] not in ((SLEWS[0], LOADS[0]),)


def test_the_load_point_runs_at_the_rule_point_and_a_committed_one_stands(tmp_path, monkeypatch):
    committed_point(tmp_path, 1, SLEWS[0], LOADS[0])
    rows, engine, result, calls = held_out_scene(tmp_path, monkeypatch)
    monkeypatch.setattr(held_out, "held_out_labels", lambda cell: ["1", "load"])
    with pytest.raises(RuntimeError, match="held-out run started"):
        held_out.run_held_out(engine, tmp_path, tmp_path, "sky130_fd_sc_hd__inv_8", (SLEWS, LOADS), result, rows, "trial")
    assert calls[0][3] == [held_out.load_point((SLEWS, LOADS))]

    existing = moments.read_table(tmp_path / "held_out.csv", held_out.HELD_OUT_GENERATOR, held_out.HELD_OUT_COLUMNS,
                                  held_out.HELD_OUT_NUMBERS)
    committed_point(tmp_path, "load", 1e-9, 2e-15)
    added = moments.read_table(tmp_path / "held_out.csv", held_out.HELD_OUT_GENERATOR, held_out.HELD_OUT_COLUMNS,
                               held_out.HELD_OUT_NUMBERS)
    moments.write_table(tmp_path / "held_out.csv", held_out.HELD_OUT_GENERATOR, held_out.HELD_OUT_COLUMNS,
                        existing + added, ("corner", "cell", "state", "point", "edge"))
    calls.clear()
    held_out.run_held_out(engine, tmp_path, tmp_path, "sky130_fd_sc_hd__inv_8", (SLEWS, LOADS), result, rows, "trial")
    assert not calls
