import math

import numpy as np
import pytest

from heskew import moments, montecarlo, raw_moments
from heskew.montecarlo import MonteCarloError
from test_montecarlo import INV, STATE, record
from test_tables import LOADS, SLEWS, raw_rows


# Raw rows again from saved samples

REDERIVE_CORNER = "tt_025C_0v90"
REDERIVE_GRID = ([0.1e-9, 1e-9], [1e-15, 10e-15])


def saved_state(build):
    """Twenty samples at two points of inv_8's first state, saved as a run saves them, and their committed rows without the
    standardised figures."""
    generator = np.random.default_rng(30)
    points, outcomes = {}, []
    for slew, load in zip(*REDERIVE_GRID):
        delays = {edge: list(50e-12 + 5e-12 * generator.gamma(3.0, size=20)) for edge in ("rise", "fall")}
        slews = {edge: list(0.4 * np.array(delays[edge]) + 1e-12 * generator.gamma(4.0, size=20))
                 for edge in ("rise", "fall")}
        points[STATE.key, slew, load] = montecarlo.PointSamples(STATE, slew, load, record(60e-12, 30e-12), delays, slews)
        block_list = montecarlo.blocks(INV, REDERIVE_CORNER, STATE, slew, load, 5e-9, 20)
        outcomes += [montecarlo.BlockOutcome(block) for block in block_list]
    montecarlo.save_samples(montecarlo.samples_path(build, REDERIVE_CORNER, INV, STATE.key), points, outcomes)
    rows, failures = raw_moments.point_rows(INV, REDERIVE_GRID, points, "2026-12-20-b")
    assert not failures
    written = moments.rows_of(moments.read(moments.write(build / "m.csv", REDERIVE_CORNER, rows)))
    return [{name: value for name, value in row.items() if name not in moments.STANDARDISED} for row in written]


def test_rederived_state_reproduces_the_committed_rows_and_adds_the_standardised_figures(tmp_path):
    committed = saved_state(tmp_path)
    found = raw_moments.rederive_state(tmp_path, REDERIVE_CORNER, INV, STATE.key, REDERIVE_GRID, committed)
    assert len(found) == len(committed) == 4
    by_point = {(row["edge"], row["slew_index"], row["load_index"]): row for row in found}
    for old in committed:
        new = by_point[old["edge"], old["slew_index"], old["load_index"]]
        assert {name: new[name] for name in old} == old and new["run"] == "2026-12-20-b"
        assert all(math.isfinite(new[name]) for name in moments.STANDARDISED)

    # Rows that already hold the standardised figures reproduce too
    assert raw_moments.rederive_state(tmp_path, REDERIVE_CORNER, INV, STATE.key, REDERIVE_GRID, found) == found


def test_rederived_state_refuses_an_altered_figure_and_missing_samples(tmp_path):
    committed = saved_state(tmp_path)
    altered = [dict(row) for row in committed]
    altered[1]["third_delay_slew_slew"] = moments.rounded(altered[1]["third_delay_slew_slew"] * (1 + 1e-6))
    with pytest.raises(MonteCarloError, match=f"inv_8 {STATE.key} at {REDERIVE_CORNER}, .* fF, {altered[1]['edge']}: "
                                              "third_delay_slew_slew"):
        raw_moments.rederive_state(tmp_path, REDERIVE_CORNER, INV, STATE.key, REDERIVE_GRID, altered)

    with pytest.raises(MonteCarloError, match=f"inv_8 {STATE.key} at tt_025C_1v80: saved samples unreadable"):
        raw_moments.rederive_state(tmp_path, "tt_025C_1v80", INV, STATE.key, REDERIVE_GRID, committed)


# Finished states

def test_finished_states_need_every_point_and_edge():
    grid = (SLEWS, LOADS)
    rows = raw_rows()
    assert raw_moments.finished_states(rows, "inv_8", grid) == {"A-Y"}
    assert raw_moments.finished_states(rows[1:], "inv_8", grid) == set()


# Refit of committed corners

def test_refit_writes_each_corner_from_its_raw_rows_with_the_listings(tmp_path, monkeypatch):
    from heskew import campaign

    rows = raw_rows()
    for corner in ("tt_025C_1v80", "tt_025C_0v90"):
        moments.write(moments.path_for(tmp_path, corner), corner, rows[:len(rows) // 2] if corner.endswith("0v90") else rows)
    written, lines = [], []

    def write_corner(folder, corner, cells, grids, committed, found, left_out, slew_left_out):
        written.append((corner, len(found), left_out, slew_left_out))
        return {("inv_8", "A-Y"): ["rise slew sigma 3.10"]} if corner.endswith("0v90") else {}

    monkeypatch.setattr(campaign, "write_corner", write_corner)
    campaign.refit(["tt_025C_1v80", "tt_025C_0v90"], {}, "lib", tmp_path, report=lambda line, **_: lines.append(line),
                   left_out={("inv_8", "tt_025C_1v80")}, slew_left_out={("inv_8", "tt_025C_0v90")})
    assert written == [("tt_025C_1v80", len(rows), {("inv_8", "tt_025C_1v80")}, {("inv_8", "tt_025C_0v90")}),
                       ("tt_025C_0v90", len(rows) // 2, {("inv_8", "tt_025C_1v80")}, {("inv_8", "tt_025C_0v90")})]
    assert lines == ["tt_025C_1v80: refitted, 0 states with residual misses",
                     "tt_025C_0v90: refitted, 1 states with residual misses", "  inv_8 A-Y: rise slew sigma 3.10"]


def test_refit_refuses_a_corner_without_its_moments_file(tmp_path):
    from heskew import campaign

    with pytest.raises(moments.MomentsError):
        campaign.refit(["tt_025C_1v20"], {}, "lib", tmp_path)
