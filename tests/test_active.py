from pathlib import Path

import numpy as np
import pytest

from heskew import active, arcs, coupled, flow, kit as kit_module, montecarlo
from heskew.coupled import SlotFigures

INV_8 = "sky130_fd_sc_hd__inv_8"
GRIDS = flow.read_grids("lib/grids.toml")


def test_table_points_follow_the_monte_carlo_subset():
    state = arcs.cell_arcs(INV_8)[0]
    grid = GRIDS["tt_025C_0v90", "inv_8"]
    pairs = active.table_pairs("tt_025C_0v90", state, grid)
    slews, loads = montecarlo.grid_subset(grid)
    assert len(pairs) == len(slews) * len(loads)
    assert pairs[0].driver is None and pairs[0].calculated == (slews[0], slews[0]) and pairs[0].receiver_load == loads[0]
    assert pairs[-1].label == f"inv_8/A-Y table {len(grid[0]) - 1} {len(grid[1]) - 1}"
    assert set(coupled.source_slots(pairs[0])) == {"waveform"}


def test_join_is_the_first_reached_slew_at_each_load_and_edge():
    state = arcs.cell_arcs(INV_8)[0]
    pairs = []
    for slew in (0.1e-9, 0.5e-9, 2e-9):
        for load in (1e-15, 10e-15):
            rise = 3e-15 if slew >= (0.5e-9 if load == 1e-15 else 2e-9) else None
            fall = 1e-15 if slew >= 0.1e-9 else None
            pairs.append(coupled.replace(active.table_pair("tt_025C_0v90", state, slew, load, f"p {slew} {load}"),
                                         active_loads=(rise, fall)))
    found = active.joins(pairs)
    assert found == {"inv_8/A-Y p 5e-10 1e-15": {"rise"}, "inv_8/A-Y p 2e-09 1e-14": {"rise"}, "inv_8/A-Y p 1e-10 1e-15": {"fall"},
                     "inv_8/A-Y p 1e-10 1e-14": {"fall"}}


def test_point_figures_take_the_variation_from_the_driver_input_and_the_mean_from_the_pin():
    slots = []
    for arrival in (1.0e-9, 1.1e-9, 1.3e-9):
        slot = SlotFigures()
        slot.arrival = {"rise": arrival, "fall": arrival}
        slot.output_slew = {"rise": 0.2e-9, "fall": 0.3e-9}
        slots.append(slot)
    nominal = SlotFigures()
    nominal.arrival = {"rise": 1.05e-9, "fall": 1.0e-9}
    nominal.pin_delay = {"rise": 0.4e-9, "fall": 0.5e-9}
    delays, slews = active.point_figures(slots, nominal, "rise")
    assert delays == pytest.approx([0.35e-9, 0.45e-9, 0.65e-9])
    assert np.std(delays, ddof=1) == pytest.approx(np.std([1.0e-9, 1.1e-9, 1.3e-9], ddof=1))
    assert list(slews) == [0.2e-9] * 3


@pytest.mark.slow
def test_active_samples_of_one_point_give_rows_on_the_pin():
    kit = kit_module.find()
    corner = kit_module.corner("tt_025C_1v80")
    grid = GRIDS[corner.name, "inv_8"]
    state = arcs.cell_arcs(INV_8)[0]
    results = coupled.committed_results("lib", corner.name, GRIDS)
    runner = coupled.Runner(kit, corner, Path("build"), 2)
    pair = active.table_pair(corner.name, state, grid[0][-1], grid[1][0], "table last first")
    (pair,) = active.set_up(runner, [pair], results)
    assert pair.active_loads[0] is not None and pair.active_loads[1] is not None
    jobs, keys = active.jobs(kit, [pair], 10, {pair.label: {"rise"}})
    samples = active.gathered(keys, runner.run(jobs))
    assert sorted(samples[pair.label]) == ["active-fall", "active-rise", "waveform"]
    nominal_list, nominal_keys = active.nominal_jobs([pair])
    nominals = {key: figures[0] for key, figures in zip(nominal_keys, runner.run(nominal_list))}
    rows = active.raw_rows(INV_8, state, grid, pair, samples, nominals, "test")
    assert [row["edge"] for row in rows] == ["fall", "rise"]
    for row in rows:
        edge = "rise" if row["edge"] == "fall" else "fall"
        assert row["samples"] == 10 and row["nominal_delay"] == pytest.approx(nominals[pair.label, edge].pin_delay[edge])
        assert row["slew_index"] == len(grid[0]) - 1 and row["load_index"] == 0


# Joins and waveform rows of a state without tables

FLOORS = [{"corner": "tt_025C_0v90", "cell": "inv_8", "pin": "A", "input_edge": "rise", "floor": 1.2215e-9, "first_slew": 2e-11},
          {"corner": "tt_025C_0v90", "cell": "inv_8", "pin": "A", "input_edge": "fall", "floor": 0.6918e-9, "first_slew": 2e-11}]


def test_join_slews_are_the_first_monte_carlo_slews_at_each_floor():
    grid = GRIDS["tt_025C_0v90", "inv_8"]
    slews, _ = montecarlo.grid_subset(grid)
    found = active.join_slews(grid, FLOORS, "tt_025C_0v90", "inv_8", "A")
    rising = [slew for slew in slews if slew >= active.JOIN_FLOOR_SHARE * 1.2215e-9][:2]
    falling = [slew for slew in slews if slew >= active.JOIN_FLOOR_SHARE * 0.6918e-9][:2]
    assert found == sorted(set(rising) | set(falling))
    assert active.join_slews(grid, FLOORS, "tt_025C_0v90", "inv_8", "A", edges=("rise",)) == rising
    assert rising[0] == pytest.approx(1.651e-9, rel=1e-3) and falling[0] == pytest.approx(1.099e-9, rel=1e-3)


def test_join_slews_without_a_floor_fail():
    grid = GRIDS["tt_025C_0v90", "inv_8"]
    with pytest.raises(active.ActiveError, match="no floor of inv_8 A fall"):
        active.join_slews(grid, FLOORS[:1], "tt_025C_0v90", "inv_8", "A")


def test_waveform_runs_wherever_an_edge_lies_below_its_floor_or_stays_on_the_waveform():
    state = arcs.cell_arcs(INV_8)[0]
    pairs = [coupled.replace(active.table_pair("tt_025C_0v90", state, slew, 1e-15, f"p {slew}"), active_loads=loads)
             for slew, loads in ((1e-10, (None, None)), (5e-10, (None, 1e-15)), (2e-9, (3e-15, 1e-15)))]
    assert active.below_floor(pairs) == [(1e-10, 1e-15), (5e-10, 1e-15)]
    assert active.below_floor(pairs, edges=("fall",)) == [(1e-10, 1e-15), (5e-10, 1e-15), (2e-9, 1e-15)]
    assert active.below_floor(pairs[2:]) == []


def test_joins_of_another_model_go_to_a_file_of_their_own(tmp_path):
    assert active.joins_path(tmp_path) == tmp_path / "joins.csv"
    assert active.joins_path(tmp_path, "strong") == tmp_path / "joins__strong.csv"
    joined = [{"input_edge": "rise", "slew": 1.65e-9, "load": 5e-16, "ratio": 0.97, "low": 0.96, "high": 0.98}]
    active.write_joins(tmp_path, "strong", "tt_025C_0v90", "inv_8", "A-Y", joined, "test")
    rows = active.read_joins(tmp_path)
    assert [(row["model"], row["ratio"]) for row in rows] == [("strong", 0.97)]
    (tmp_path / "joins__strong.csv").write_text((tmp_path / "joins__strong.csv").read_text().replace("0.97", "x"))
    with pytest.raises(Exception):
        active.read_joins(tmp_path)


def test_table_decks_load_fa_1s_other_output_with_the_table_load_and_study_pairs_leave_it_as_they_were():
    kit = kit_module.find()
    corner = kit_module.corner("tt_025C_0v90")
    state = next(state for state in arcs.cell_arcs("sky130_fd_sc_hd__fa_1") if state.key == "CIN-COUT-A1B0")
    table = coupled.replace(active.table_pair("tt_025C_0v90", state, 1.65e-9, 4.557e-15, "p"), active_loads=(2e-15, 2e-15),
                            settle=20e-9, step=1e-11)
    slots = coupled.source_slots(table)
    for source in ("active-rise", "waveform"):
        text = coupled.deck_text(kit, corner, table, [slots[source]] * 2, table.settle, table.step, "* models", "quiet.spice", 7)
        lines = text.splitlines()
        assert "cr0 o0 vgnd 4.557000e-15" in lines and "cr1 o1 vgnd 4.557000e-15" in lines
        assert "cr0sum xr0_sum vgnd 4.557000e-15" in lines and "cr1sum xr1_sum vgnd 4.557000e-15" in lines
        assert not any(line.startswith("cr0cout") for line in lines)

    study = coupled.replace(table, other_load=0.0)
    text = coupled.deck_text(kit, corner, study, [slots["waveform"]] * 2, table.settle, table.step, "* models", "quiet.spice", 7)
    assert "xr0_sum" in text and not any(line.startswith("cr0sum") for line in text.splitlines())


def test_states_run_in_the_order_given_once_each_and_an_unknown_one_fails():
    states = arcs.cell_arcs("sky130_fd_sc_hd__fa_1")
    keys = ["CIN-SUM-A0B0", "A-COUT-B0CIN1", "CIN-SUM-A0B0"]
    assert [state.key for state in active.chosen_states(states, keys)] == ["CIN-SUM-A0B0", "A-COUT-B0CIN1"]
    assert [state.key for state in active.chosen_states(states, list(reversed(keys)))] == ["CIN-SUM-A0B0", "A-COUT-B0CIN1"]
    assert [state.key for state in active.chosen_states(states, ["A-COUT-B0CIN1", "CIN-SUM-A0B0"])] == [
        "A-COUT-B0CIN1", "CIN-SUM-A0B0"]
    assert active.chosen_states(states) == list(states)
    with pytest.raises(active.ActiveError, match="no arc state A-COUT-B9"):
        active.chosen_states(states, ["A-COUT-B0CIN1", "A-COUT-B9"])
