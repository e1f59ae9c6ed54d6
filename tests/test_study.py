import json

import pytest

from heskew import arcs, study, waveform
from heskew.chain import Net

POINTS = {cell: {"light_slew": 0.01e-9, "light_load": 0.5e-15, "middle_slew": 0.1e-9, "middle_load": (number + 1) * 1e-15,
                 "largest_load": 50e-15} for number, cell in enumerate(arcs.CELLS)}


def test_every_state_drives_every_cell():
    found = study.pairs(study.CELLS, POINTS)
    assert len(found) == 40 * 8
    assert {receiver.cell for _, receiver, _ in found[:8]} == set(arcs.CELLS)
    driver, receiver, path = found[-1]
    assert [stage.extra for stage in path.stages] == [POINTS[driver.cell]["middle_load"], POINTS[receiver.cell]["middle_load"]]
    assert path.stages[1].state == receiver


def test_receiver_and_driver_figures_pair_the_right_edges():
    inverter = arcs.cell_arcs("sky130_fd_sc_hd__inv_8")[0]
    nets = [Net({"rise": 1.0, "fall": 5.0}, {"rise": 0.1, "fall": 0.1}), Net({"rise": 5.4, "fall": 1.3}, {"rise": 0.3, "fall": 0.2}),
            Net({"rise": 1.9, "fall": 6.0}, {"rise": 0.2, "fall": 0.4})]
    assert study.receiver_delay(nets, inverter, 1, "rise") == pytest.approx(6.0 - 5.4)
    assert study.receiver_delay(nets, inverter, 1, "fall") == pytest.approx(1.9 - 1.3)
    assert study.driver_figures(nets, inverter, "fall") == pytest.approx((0.3, 0.2))
    assert study.driver_figures(nets, inverter, "rise") == pytest.approx((0.4, 0.3))


def test_choose_writes_the_blend_of_the_median_edge(tmp_path):
    edges = [((0.0, 0.0), (1.0, 0.2), (2.0, 0.5), (3.0, 0.8), (6.0, 1.0)), ((0.0, 0.0), (0.6, 0.2), (2.1, 0.5), (3.6, 0.8), (5.0, 1.0))]
    (tmp_path / "study").mkdir()
    (tmp_path / "study" / "edges__tt_025C_1v80.json").write_text(json.dumps(edges))
    output = tmp_path / "driver.toml"
    assert study.choose(tmp_path, ["tt_025C_1v80"], (0.0, 0.2, 0.5, 0.8, 1.0), output, 0.5) == 0
    chosen = waveform.read(output).normalised()
    median = waveform.median_shape([waveform.Shape(edge) for edge in edges], (0.0, 0.2, 0.5, 0.8, 1.0))
    for share in (0.0, 1.0):
        assert chosen.time_at(share) == pytest.approx(0.5 * waveform.RAMP.normalised().time_at(share) + 0.5 * median.time_at(share), abs=2e-3)
    assert chosen.span() == pytest.approx(1.0, abs=2e-3)


def test_choose_without_recorded_edges_fails(tmp_path):
    with pytest.raises(study.StudyError, match="missing"):
        study.choose(tmp_path, ["tt_025C_0v90"], study.SHAPE_SHARES, tmp_path / "driver.toml")


# Paired stage sigma study

import numpy as np

from heskew import accuracy, flow, kit as kit_module, montecarlo


def test_paired_ratio_by_hand():
    real = np.array([1.0, 2.0, 4.0, 7.0, 3.0, 5.0, 6.0, 2.5] * 4)
    ratio, low, high = study.paired_ratio(2 * real + 5, real)
    assert ratio == pytest.approx(2.0)
    assert low == pytest.approx(2.0) and high == pytest.approx(2.0)
    assert study.paired_ratio(real, 2 * real + 5)[0] == pytest.approx(0.5)
    noisy = real + np.resize([0.3, -0.2, 0.1, 0.0, 0.5], len(real))
    ratio, low, high = study.paired_ratio(noisy, real)
    assert low < ratio < high
    assert ratio == pytest.approx(np.std(noisy, ddof=1) / np.std(real, ddof=1))


@pytest.mark.parametrize("model, real, message", [
    ([1.0, 2.0, 3.0], [1.0, 2.0], "equal runs"),
    ([1.0, 2.0], [1.0, 2.0], "three or more"),
    ([1.0, float("nan"), 3.0], [1.0, 2.0, 3.0], "finite"),
    ([1.0, 2.0, 3.0], [2.0, 2.0, 2.0], "no spread"),
    ([1.0, 2.0, 3.0], [2.0, 2.0, 2.5], "resample"),
])
def test_paired_ratio_refuses_garbled_samples(model, real, message):
    with pytest.raises(study.StudyError, match=message):
        study.paired_ratio(model, real)


def committed_results(corner="tt_025C_0v90"):
    grids = flow.read_grids(flow.Path("lib/grids.toml"))
    return grids, {cell: flow.committed_result(flow.Path("lib") / f"heskew__{corner}.lib", cell, corner,
                                               grids[corner, arcs.short_name(cell)]) for cell in study.CELLS}


def test_every_cell_drives_one_state_of_each_receiver():
    grids, results = committed_results()
    found = study.sigma_pairs(results, grids, "tt_025C_0v90")
    assert len(found) == 8 * 6
    assert {receiver.cell for _, receiver, _ in found} == set(study.RECEIVERS)
    assert all(len({driver for driver, _, _ in found if driver.cell == cell}) == 1 for cell in study.CELLS)
    nand = [receiver for driver, receiver, _ in found if receiver.cell.endswith("nand3_2")]
    assert len({receiver.key for receiver in nand}) == 3


def test_driver_state_takes_the_slowest_edges_in_either_order():
    grids, results = committed_results()
    cell = "sky130_fd_sc_hd__nand3_2"
    tables = dict(results[cell].tables)
    grid = grids["tt_025C_0v90", "nand3_2"]
    first, second = arcs.cell_arcs(cell)[:2]
    for slow, fast in ((first, second), (second, first)):
        changed = dict(tables)
        for key, factor in ((slow.key, 10.0), (fast.key, 0.1)):
            values = {name: value * (factor if name[0] == "slew" else 1.0) for name, value in tables[key].values.items()}
            changed[key] = type(tables[key])(tables[key].state, tables[key].slews, tables[key].loads, values)
        assert study.driver_state(cell, changed, grid) == slow


def test_sources_of_a_pair_share_their_seeds():
    kit = kit_module.find()
    corner = kit_module.corner("tt_025C_0v90")
    driver = arcs.cell_arcs("sky130_fd_sc_hd__nand3_2")[0]
    receiver = arcs.cell_arcs("sky130_fd_sc_hd__inv_8")[0]
    other = arcs.cell_arcs("sky130_fd_sc_hd__buf_1")[0]
    shape = waveform.driver()
    inputs = {"real": ((1e-9, 2e-9), (waveform.RAMP, waveform.RAMP)), "shape": ((1e-9, 2e-9), (shape, shape)),
              "model": ((1.5e-9, 2.5e-9), (shape, shape))}
    blocks = study.pair_blocks(kit, corner, driver, receiver, 5e-15, inputs, 10e-9, samples=40)
    assert len(blocks) == 3 * 2
    seeds = {(block.source, block.first): block.seed for block in blocks}
    assert seeds["real", 0] == seeds["shape", 0] == seeds["model", 0] != seeds["real", 20]
    assert len({block.step for block in blocks}) == 1
    elsewhere = study.pair_blocks(kit, corner, other, receiver, 5e-15, inputs, 10e-9, samples=40)
    assert elsewhere[0].seed != blocks[0].seed


def test_same_seed_gives_the_same_draws_and_another_input_moves_them(tmp_path):
    kit = kit_module.find()
    corner = kit_module.corner("tt_025C_1v80")
    driver = arcs.cell_arcs("sky130_fd_sc_hd__buf_1")[0]
    receiver = arcs.cell_arcs("sky130_fd_sc_hd__inv_8")[0]
    shape = waveform.driver()
    inputs = {"real": ((0.1e-9, 0.1e-9), (shape, shape)), "shape": ((0.1e-9, 0.1e-9), (shape, shape)),
              "model": ((0.3e-9, 0.3e-9), (shape, shape))}
    blocks = study.pair_blocks(kit, corner, driver, receiver, 2e-15, inputs, 2e-9, samples=4)
    engine = study.PairEngine.for_corner(kit, corner, tmp_path / "models", workers=1, run_root=tmp_path / "run",
                                         cache_root=tmp_path / "cache")
    outcomes = montecarlo.run_blocks(engine, blocks)
    delays = {outcome.block.source: np.array([record.delay["fall"] for record in outcome.records]) for outcome in outcomes}
    assert np.array_equal(delays["real"], delays["shape"])
    assert not np.allclose(delays["model"], delays["shape"], rtol=1e-3, atol=0)
    assert np.corrcoef(delays["model"], delays["shape"])[0, 1] > 0.9
