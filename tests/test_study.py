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
