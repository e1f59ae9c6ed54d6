import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from heskew import arcs, decks, flow, kit as kit_module, montecarlo, nominal
from heskew.montecarlo import MonteCarloError
from heskew.nominal import Record
from test_accuracy import Entry

INV = "sky130_fd_sc_hd__inv_8"
STATE = arcs.cell_arcs(INV)[0]
ROOT = Path(__file__).resolve().parent.parent


# Subset of a grid

def test_subset_keeps_both_ends_and_spreads_the_inner_points():
    index = list(np.geomspace(1, 1000, 13))
    chosen = montecarlo.subset(index, 7)
    assert len(chosen) == 7 and chosen[0] == index[0] and chosen[-1] == index[-1]
    ratios = np.diff(np.log10(chosen))
    assert ratios == pytest.approx(0.5, abs=0.01)


def test_subset_of_a_short_index_is_the_whole_index():
    assert montecarlo.subset([1.0, 2.0, 4.0], 7) == [1.0, 2.0, 4.0]


def test_subset_takes_no_point_twice_on_a_crowded_index():
    index = [1.0, 1.01, 1.02, 1.03, 100.0, 200.0, 300.0, 400.0]
    chosen = montecarlo.subset(index, 7)
    assert len(chosen) == len(set(chosen)) == 7


@pytest.mark.parametrize("index", [[1.0], [2.0, 1.0], [1.0, 1.0, 2.0]])
def test_subset_refuses_a_garbled_index(index):
    with pytest.raises(MonteCarloError):
        montecarlo.subset(index, 3)


# Seeds

def test_seed_is_a_fixed_function_of_cell_corner_part_and_sample():
    first = montecarlo.seed(INV, "tt_025C_0v90", "A-Y slew 1", 0)
    assert first == montecarlo.seed(INV, "tt_025C_0v90", "A-Y slew 1", 0)
    others = {montecarlo.seed(INV, "tt_025C_1v80", "A-Y slew 1", 0), montecarlo.seed(INV, "tt_025C_0v90", "A-Y slew 2", 0),
              montecarlo.seed(INV, "tt_025C_0v90", "A-Y slew 1", 20),
              montecarlo.seed("sky130_fd_sc_hd__nand3_2", "tt_025C_0v90", "A-Y slew 1", 0)}
    assert first not in others and len(others) == 4
    assert 0 < first <= montecarlo.SEED_RANGE


def test_held_out_blocks_draw_other_seeds_than_table_blocks():
    table = montecarlo.blocks(INV, "tt_025C_0v90", STATE, 1e-9, 1e-15, 5e-9, 40)
    held = montecarlo.blocks(INV, "tt_025C_0v90", STATE, 1e-9, 1e-15, 5e-9, 40, "held out")
    assert {block.seed for block in table}.isdisjoint(block.seed for block in held)


# Blocks and windows

def test_blocks_cover_every_sample_once():
    found = montecarlo.blocks(INV, "tt_025C_0v90", STATE, 1e-9, 1e-15, 5e-9, 45)
    assert [(block.first, block.count) for block in found] == [(0, 20), (20, 20), (40, 5)]


def record(delay, slew):
    return Record({"rise": delay, "fall": delay}, {"rise": slew, "fall": slew})


BLOCK = montecarlo.blocks(INV, "tt_025C_0v90", STATE, 1e-9, 1e-15, 10e-9, 2)[0]


def test_no_rerun_when_every_sample_settles_in_its_window():
    assert montecarlo.shortfall(BLOCK, [record(0.5e-9, 0.4e-9), record(0.9e-9, 1.0e-9)]) is None


def test_rerun_just_past_the_window():
    # 5 (delay + slew) of 2.001 ns needs 10.005 ns against the 10 ns window
    window = montecarlo.shortfall(BLOCK, [record(1.0e-9, 1.001e-9), record(0.1e-9, 0.1e-9)])
    assert window == pytest.approx(10.005e-9 * montecarlo.SETTLE_MARGIN)


def test_rerun_four_times_longer_when_a_sample_did_not_cross():
    missing = Record({"rise": None, "fall": 1e-9}, {"rise": None, "fall": 1e-9})
    assert montecarlo.shortfall(BLOCK, [record(0.1e-9, 0.1e-9), missing]) == pytest.approx(40e-9)


def test_rerun_moves_only_the_second_edge_and_the_stop(kit):
    corner = kit_module.corner("tt_025C_0v90")
    engine = montecarlo.Engine(kit, corner, ".include first", ".include off")
    first = engine.deck(BLOCK).text.splitlines()
    longer = engine.deck(replace(BLOCK, settle=BLOCK.settle * 3)).text.splitlines()
    changed = [(a, b) for a, b in zip(first, longer) if a != b]
    assert changed and all(a.startswith(("v", ".tran")) for a, _ in changed)
    tran_first, tran_longer = (next(line for line in text if line.startswith(".tran")) for text in (first, longer))
    assert tran_first.split()[1] == tran_longer.split()[1]
    for before, after in changed:
        if before.startswith("v"):
            points_before, points_after = (line.split("pwl(")[1].split() for line in (before, after))
            edge = len(points_before) // 2 + 1
            assert points_before[:edge] == points_after[:edge]


def test_deck_carries_its_seed_and_the_mismatch_off_deck_its_own_models(kit):
    corner = kit_module.corner("tt_025C_0v90")
    engine = montecarlo.Engine(kit, corner, ".include drawn", ".include off")
    drawn, off = engine.deck(BLOCK).text, engine.deck(BLOCK, mismatch=False).text
    assert f".options seed={BLOCK.seed}" in drawn.splitlines()
    assert ".include drawn" in drawn and ".include off" in off and ".include drawn" not in off


def test_deck_over_the_cap_is_refused(kit):
    engine = montecarlo.Engine(kit, kit_module.corner("tt_025C_0v90"), "", "", transistor_cap=100)
    with pytest.raises(MonteCarloError):
        engine.deck(montecarlo.blocks(INV, "tt_025C_0v90", STATE, 1e-9, 1e-15, 5e-9, 20)[0])


@pytest.fixture(scope="module")
def kit():
    return kit_module.find()


# Rerun comparison

FIGURES = {"mean_delay": 100e-12, "sigma_delay": 10e-12, "mean_slew": 80e-12, "sigma_slew": 8e-12}


def test_rerun_departure_just_inside_and_past_its_allowance():
    key = ("A-Y", 1e-9, 1e-15, "rise")
    inside = dict(FIGURES, mean_delay=100.99e-12)
    past = dict(FIGURES, mean_delay=101.01e-12)
    assert montecarlo.rerun_departure({key: inside}, {key: FIGURES})[0] < 1
    assert montecarlo.rerun_departure({key: past}, {key: FIGURES})[0] > 1

    # Below 50 ps the 0.5 ps floor rules
    small = dict(FIGURES, sigma_delay=10.49e-12)
    assert montecarlo.rerun_departure({key: small}, {key: FIGURES})[0] < 1
    assert montecarlo.rerun_departure({key: dict(FIGURES, sigma_delay=10.51e-12)}, {key: FIGURES})[0] > 1


def test_rerun_departure_takes_the_larger_in_either_order():
    one, two = ("A-Y", 1e-9, 1e-15, "rise"), ("A-Y", 2e-9, 1e-15, "rise")
    committed = {one: FIGURES, two: FIGURES}
    small, large = dict(FIGURES, mean_slew=80.5e-12), dict(FIGURES, mean_slew=81e-12)
    assert montecarlo.rerun_departure({one: small, two: large}, committed)[0] == pytest.approx(1.25)
    assert montecarlo.rerun_departure({one: large, two: small}, committed)[0] == pytest.approx(1.25)


def test_rerun_departure_refuses_missing_and_garbled_figures():
    key = ("A-Y", 1e-9, 1e-15, "rise")
    with pytest.raises(MonteCarloError):
        montecarlo.rerun_departure({}, {key: FIGURES})
    with pytest.raises(MonteCarloError):
        montecarlo.rerun_departure({key: dict(FIGURES, sigma_slew=math.nan)}, {key: FIGURES})
    with pytest.raises(MonteCarloError):
        montecarlo.rerun_departure({key: FIGURES, ("B-Y", 1e-9, 1e-15, "rise"): FIGURES}, {key: FIGURES})


# Held-out point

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
    assert montecarlo.held_out_point(grid, held_rows(4e-9, 10e-15), FITS) == (3e-9, 10e-15)
    assert montecarlo.held_out_point(grid, list(reversed(held_rows(4e-9, 10e-15))), FITS) == (3e-9, 10e-15)
    assert montecarlo.held_out_point(grid, held_rows(1e-9, 1e-15), FITS) == (1.5e-9, 1e-15)


def test_second_held_out_point_sits_in_the_next_worst_interval_away_from_the_first():
    slews = [1e-9, 2e-9, 4e-9, 8e-9, 16e-9, 32e-9]
    misses = {(4e-9, 10e-15, "fall"): 5.0, (16e-9, 1e-15, "rise"): 3.0, (1e-9, 1e-15, "rise"): 4.0}
    rows = [{"edge": edge, "input_slew": slew, "load": load, "error_sigma_delay": 1e-12,
             "sigma_delay": 10e-12 + misses.get((slew, load, edge), 0.5) * 1e-12}
            for slew in slews for load in (1e-15, 10e-15) for edge in ("rise", "fall")]
    grid = ([1e-9, 1.5e-9, 2e-9, 3e-9, 4e-9, 8e-9, 12e-9, 16e-9, 32e-9], [1e-15, 10e-15])
    for order in (rows, list(reversed(rows))):
        assert montecarlo.held_out_point(grid, order, FITS, 1) == (3e-9, 10e-15)
        assert montecarlo.held_out_point(grid, order, FITS, 2) == (12e-9, 1e-15)
    with pytest.raises(MonteCarloError):
        montecarlo.held_out_point(grid, rows, FITS, 3)


def test_held_out_point_takes_the_middle_where_the_grid_has_no_slew_between():
    grid = ([1e-9, 2e-9, 4e-9, 8e-9], [1e-15, 10e-15])
    slew, load = montecarlo.held_out_point(grid, held_rows(8e-9, 1e-15), FITS)
    assert slew == pytest.approx(math.sqrt(32) * 1e-9) and load == 1e-15


# Engine runs

@pytest.mark.slow
def test_whole_deck_rerun_keeps_every_draw(kit, tmp_path):
    """A deck rerun with a longer window reproduces every first-edge delay within 0.1% (design review, D1)."""
    corner = kit_module.corner("tt_025C_0v90")
    engine = montecarlo.Engine.for_corner(kit, corner, tmp_path / "models", run_root=tmp_path / "run",
                                          cache_root=tmp_path / "cache")
    block = montecarlo.blocks(INV, corner.name, STATE, 1.65e-9, 11e-15, 12e-9, 20)[0]
    longer = replace(block, settle=block.settle * 3)
    first, second = (montecarlo.block_records(one, result)
                     for one, result in zip((block, longer), engine.run([engine.deck(block), engine.deck(longer)])))
    edge = STATE.output_edge("rise")
    delays = [(a.delay[edge], b.delay[edge]) for a, b in zip(first, second)]
    assert len({a for a, _ in delays}) == 20
    assert max(abs(b / a - 1) for a, b in delays) < 1e-3


@pytest.mark.slow
def test_mismatch_off_deck_gives_the_nominal_figure_of_every_sample_and_of_the_nominal_section(kit, tmp_path):
    corner = kit_module.corner("tt_025C_1v80")
    engine = montecarlo.Engine.for_corner(kit, corner, tmp_path / "models", run_root=tmp_path / "run",
                                          cache_root=tmp_path / "cache")
    block = montecarlo.blocks(INV, corner.name, STATE, 0.1e-9, 5e-15, 3e-9, 4)[0]
    nominal_section = replace(engine, models=kit_module.model_lines(kit, "tt", "subset", tmp_path / "models"))
    off, plain, drawn = (montecarlo.block_records(block, result) for result in
                         (engine.run([engine.deck(block, mismatch=False)])[0], nominal_section.run([nominal_section.deck(block)])[0],
                          engine.run([engine.deck(block)])[0]))
    for edge in ("rise", "fall"):
        assert len({record.delay[edge] for record in off}) == 1
        assert off[0].delay[edge] == pytest.approx(plain[0].delay[edge], rel=1e-9)
        assert len({record.delay[edge] for record in drawn}) == 4


def test_mismatch_switch_is_set_once_in_the_model_subset():
    with pytest.raises(kit_module.KitError):
        kit_module.switch_mismatch_off(".param MC_MM_SWITCH=0\n")
    with pytest.raises(kit_module.KitError):
        kit_module.switch_mismatch_off(".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=1\n")
    assert kit_module.switch_mismatch_off("x\n.param MC_MM_SWITCH=1\ny\n") == "x\n.param MC_MM_SWITCH=0\ny\n"


# Held-out points of a cell

from types import SimpleNamespace  # noqa: E402

from heskew import moments  # noqa: E402
from test_tables import LOADS, SLEWS, raw_rows  # noqa: E402

HELD_CORNER = "tt_025C_1v80"


def test_the_early_cells_keep_their_slew_points_and_every_cell_gets_the_load_point():
    assert montecarlo.held_out_labels("sky130_fd_sc_hd__inv_8") == ["1", "2", "load"]
    assert montecarlo.held_out_labels("sky130_fd_sc_hd__nand3_2") == ["1", "2", "load"]
    assert montecarlo.held_out_labels("sky130_fd_sc_hd__a21oi_1") == ["1", "load"]
    assert montecarlo.held_out_labels("sky130_fd_sc_hd__fa_1") == ["load"]
    assert montecarlo.held_out_labels("sky130_fd_sc_hd__buf_1") == ["load"]


def test_monte_carlo_decks_of_fa_1_take_fourteen_samples_under_the_transistor_cap():
    engine = SimpleNamespace(transistor_cap=400, kit=SimpleNamespace(transistors=lambda cell: {"fa_1": 28, "inv_8": 16}[cell]))
    assert montecarlo.block_size(engine, "fa_1") == 14 and 14 * 28 <= 400 < 15 * 28
    assert montecarlo.block_size(engine, "inv_8") == montecarlo.BLOCK


def committed_point(folder, rank, slew, load):
    row = {name: 0.0 for name in montecarlo.HELD_OUT_COLUMNS}
    row |= dict(corner=HELD_CORNER, cell="inv_8", state="A-Y", point=str(rank), input_slew=slew, load=load, run="early")
    moments.write_table(folder / "held_out.csv", montecarlo.HELD_OUT_GENERATOR, montecarlo.HELD_OUT_COLUMNS,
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
    monkeypatch.setattr(montecarlo, "held_out_labels", lambda cell: ["1"])
    montecarlo.run_held_out(engine, tmp_path, tmp_path, "sky130_fd_sc_hd__inv_8", (SLEWS, LOADS), result, rows, "trial")
    assert not calls

    # A rank without a committed run is run, at the rule's point
    monkeypatch.setattr(montecarlo, "held_out_labels", lambda cell: ["1", "2"])
    with pytest.raises(RuntimeError, match="held-out run started"):
        montecarlo.run_held_out(engine, tmp_path, tmp_path, "sky130_fd_sc_hd__inv_8", (SLEWS, LOADS), result, rows, "trial")
    assert len(calls) == 1 and calls[0][3][0] not in ((SLEWS[0], LOADS[0]),)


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
    rows, failures = montecarlo.point_rows(INV, REDERIVE_GRID, points, "2026-12-20-b")
    assert not failures
    written = moments.rows_of(moments.read(moments.write(build / "m.csv", REDERIVE_CORNER, rows)))
    return [{name: value for name, value in row.items() if name not in moments.STANDARDISED} for row in written]


def test_rederived_state_reproduces_the_committed_rows_and_adds_the_standardised_figures(tmp_path):
    committed = saved_state(tmp_path)
    found = montecarlo.rederive_state(tmp_path, REDERIVE_CORNER, INV, STATE.key, REDERIVE_GRID, committed)
    assert len(found) == len(committed) == 4
    by_point = {(row["edge"], row["slew_index"], row["load_index"]): row for row in found}
    for old in committed:
        new = by_point[old["edge"], old["slew_index"], old["load_index"]]
        assert {name: new[name] for name in old} == old and new["run"] == "2026-12-20-b"
        assert all(math.isfinite(new[name]) for name in moments.STANDARDISED)

    # Rows that already hold the standardised figures reproduce too
    assert montecarlo.rederive_state(tmp_path, REDERIVE_CORNER, INV, STATE.key, REDERIVE_GRID, found) == found


def test_rederived_state_refuses_an_altered_figure_and_missing_samples(tmp_path):
    committed = saved_state(tmp_path)
    altered = [dict(row) for row in committed]
    altered[1]["third_delay_slew_slew"] = moments.rounded(altered[1]["third_delay_slew_slew"] * (1 + 1e-6))
    with pytest.raises(MonteCarloError, match=f"inv_8 {STATE.key} at {REDERIVE_CORNER}, .* fF, {altered[1]['edge']}: "
                                              "third_delay_slew_slew"):
        montecarlo.rederive_state(tmp_path, REDERIVE_CORNER, INV, STATE.key, REDERIVE_GRID, altered)

    with pytest.raises(MonteCarloError, match=f"inv_8 {STATE.key} at tt_025C_1v80: saved samples unreadable"):
        montecarlo.rederive_state(tmp_path, "tt_025C_1v80", INV, STATE.key, REDERIVE_GRID, committed)


def test_the_load_point_runs_at_the_rule_point_and_a_committed_one_stands(tmp_path, monkeypatch):
    committed_point(tmp_path, 1, SLEWS[0], LOADS[0])
    rows, engine, result, calls = held_out_scene(tmp_path, monkeypatch)
    monkeypatch.setattr(montecarlo, "held_out_labels", lambda cell: ["1", "load"])
    with pytest.raises(RuntimeError, match="held-out run started"):
        montecarlo.run_held_out(engine, tmp_path, tmp_path, "sky130_fd_sc_hd__inv_8", (SLEWS, LOADS), result, rows, "trial")
    assert calls[0][3] == [montecarlo.load_point((SLEWS, LOADS))]

    existing = moments.read_table(tmp_path / "held_out.csv", montecarlo.HELD_OUT_GENERATOR, montecarlo.HELD_OUT_COLUMNS,
                                  montecarlo.HELD_OUT_NUMBERS)
    committed_point(tmp_path, "load", 1e-9, 2e-15)
    added = moments.read_table(tmp_path / "held_out.csv", montecarlo.HELD_OUT_GENERATOR, montecarlo.HELD_OUT_COLUMNS,
                               montecarlo.HELD_OUT_NUMBERS)
    moments.write_table(tmp_path / "held_out.csv", montecarlo.HELD_OUT_GENERATOR, montecarlo.HELD_OUT_COLUMNS,
                        existing + added, ("corner", "cell", "state", "point", "edge"))
    calls.clear()
    montecarlo.run_held_out(engine, tmp_path, tmp_path, "sky130_fd_sc_hd__inv_8", (SLEWS, LOADS), result, rows, "trial")
    assert not calls
