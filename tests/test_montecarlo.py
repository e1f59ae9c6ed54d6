from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from heskew import arcs, kit as kit_module, montecarlo
from heskew.montecarlo import MonteCarloError
from heskew.nominal import Record

INV = "sky130_fd_sc_hd__inv_8"
STATE = arcs.cell_arcs(INV)[0]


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


def test_monte_carlo_decks_of_fa_1_take_fourteen_samples_under_the_transistor_cap():
    engine = SimpleNamespace(transistor_cap=400, kit=SimpleNamespace(transistors=lambda cell: {"fa_1": 28, "inv_8": 16}[cell]))
    assert montecarlo.block_size(engine, "fa_1") == 14 and 14 * 28 <= 400 < 15 * 28
    assert montecarlo.block_size(engine, "inv_8") == montecarlo.BLOCK


@pytest.fixture(scope="module")
def kit():
    return kit_module.find()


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
