import numpy as np
import pytest

from heskew import arcs, montecarlo, slew_study
from heskew.slew_study import SlewStudyError


def entry(figure, residual, cell="inv_8", slew=1e-10, load=1e-15):
    return dict(corner="tt_025C_1v80", cell=cell, state="A-Y", edge="rise", input_slew=slew, load=load, figure=figure,
                standardised_residual=residual)


def test_worst_points_take_the_largest_residuals_of_each_figure_in_either_order():
    found = [entry("sigma", 3.0, slew=1e-10), entry("sigma", -9.0, slew=2e-10), entry("sigma", 5.0, slew=3e-10),
             entry("mean_shift", 7.0, slew=4e-10), entry("mean_shift", -2.0, slew=5e-10)]
    for order in (found, found[::-1]):
        chosen = slew_study.worst_points(order, count=2)
        assert [(point["figure"], point["input_slew"]) for point in chosen] == [
            ("sigma", 2e-10), ("sigma", 3e-10), ("mean_shift", 4e-10), ("mean_shift", 5e-10)]


def test_a_point_chosen_for_its_sigma_is_not_taken_twice():
    found = [entry("sigma", 9.0), entry("mean_shift", 8.0), entry("mean_shift", 1.0, slew=2e-10)]
    chosen = slew_study.worst_points(found, count=1)
    assert [(point["figure"], point["input_slew"]) for point in chosen] == [("sigma", 1e-10), ("mean_shift", 2e-10)]


class Tables:
    def __init__(self, state):
        self.state = state

    def at(self, kind, edge, slew, load):
        return 50e-12 if kind == "delay" else 40e-12


def test_committed_blocks_keep_each_block_window_and_refuse_a_missing_one():
    state = arcs.cell_arcs("sky130_fd_sc_hd__inv_8")[0]
    tables = Tables(state)
    settles = [(first, 1e-9 * (1 + first)) for first in range(0, montecarlo.SAMPLES, montecarlo.BLOCK)]
    blocks = slew_study.committed_blocks("sky130_fd_sc_hd__inv_8", "tt_025C_1v80", tables, 1e-10, 1e-15, settles,
                                         montecarlo.BLOCK)
    assert [block.settle for block in blocks] == [settle for _, settle in settles]
    first = montecarlo.blocks("sky130_fd_sc_hd__inv_8", "tt_025C_1v80", state, 1e-10, 1e-15,
                              montecarlo.nominal_window(tables, 1e-10, 1e-15), montecarlo.SAMPLES)
    assert [(block.seed, block.step) for block in blocks] == [(block.seed, block.step) for block in first]
    with pytest.raises(SlewStudyError, match="no window"):
        slew_study.committed_blocks("sky130_fd_sc_hd__inv_8", "tt_025C_1v80", tables, 1e-10, 1e-15, settles[1:],
                                    montecarlo.BLOCK)


class Record:
    def __init__(self, delay, slew):
        self.delay = {"rise": delay, "fall": delay}
        self.slew = {"rise": slew, "fall": slew}


def study_point():
    generator = np.random.default_rng(3)
    delays = 100e-12 + 5e-12 * generator.standard_normal(200)
    slews = 80e-12 + 2e-12 * generator.standard_normal(200)
    committed = montecarlo.PointSamples(None, 1e-10, 1e-15, Record(100e-12, 80e-12), {"rise": list(delays)},
                                        {"rise": list(slews)})
    noise = 0.1e-12 * generator.standard_normal(200)
    fresh = [Record(delay, slew + 0.5e-12 + extra) for delay, slew, extra in zip(delays, slews, noise)]
    return committed, fresh, noise


def test_compare_gives_the_paired_spread_and_the_reference_figures_of_a_worked_example():
    committed, fresh, noise = study_point()
    row = {"sigma_slew": float(f"{np.std(committed.slews['rise'], ddof=1):.9g}")}
    found = slew_study.compare(entry("sigma", 4.0), committed, fresh, Record(100e-12, 80.3e-12), 12.0, row)
    assert found["paired_spread_slew"] == pytest.approx(np.std(noise, ddof=1), rel=1e-9)
    shifted = np.array(committed.slews["rise"]) + 0.5e-12 + noise
    assert found["reference_sigma_slew"] == pytest.approx(np.std(shifted, ddof=1), rel=1e-9)
    assert found["reference_mean_shift_slew"] == pytest.approx(80.3e-12 - shifted.mean(), rel=1e-9)
    assert found["committed_mean_shift_slew"] == pytest.approx(80e-12 - np.mean(committed.slews["rise"]), rel=1e-9)


def test_compare_refuses_samples_that_do_not_give_the_committed_figure_or_a_short_rerun():
    committed, fresh, _ = study_point()
    with pytest.raises(SlewStudyError, match="moments file has"):
        slew_study.compare(entry("sigma", 4.0), committed, fresh, Record(100e-12, 80e-12), 1.0, {"sigma_slew": 1e-12})
    row = {"sigma_slew": float(f"{np.std(committed.slews['rise'], ddof=1):.9g}")}
    with pytest.raises(SlewStudyError, match="samples again"):
        slew_study.compare(entry("sigma", 4.0), committed, fresh[:-1], Record(100e-12, 80e-12), 1.0, row)


def test_residuals_come_from_the_slew_forms_of_the_earlier_runs_and_find_a_spike():
    from test_tables import raw_rows
    rows = raw_rows()
    spiked = next(row for row in rows if row["edge"] == "fall" and row["slew_index"] == 3 and row["load_index"] == 1)
    spiked["sigma_slew"] *= 1.5
    found = slew_study.residuals("tt_025C_1v80", rows, ["inv_8"])
    assert {entry["figure"] for entry in found} == {"sigma", "mean_shift"} and len(found) == 2 * 2 * len(rows) // 2
    (worst,) = slew_study.worst_points([entry for entry in found if entry["figure"] == "sigma"], count=1)
    assert (worst["edge"], worst["input_slew"], worst["load"]) == ("fall", spiked["input_slew"], spiked["load"])
