import copy
import math
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from heskew import arcs, cli, driver_model, flow, kit as kit_module, liberty, lvf, moments
from test_liberty import made_up_library, made_up_table

ROOT = Path(__file__).resolve().parent.parent


def with_groups(library, kinds=("cell_rise",)):
    """A copy whose first arc has LVF tables of the given kinds, each figure from its own formula."""
    library = copy.deepcopy(library)
    timing = library.cells[0].pins[1].timing[0]
    for number, kind in enumerate(kinds):
        for figure, offset in zip(liberty.OCV_FIGURES, (-0.001, 0.004, 0.3)):
            table = made_up_table(offset + number / 100, 0.01)
            timing.ocv[liberty.ocv_name(figure, kind)] = table
    return library


# Liberty groups

def test_lvf_groups_survive_a_round_trip(tmp_path):
    library = with_groups(made_up_library(), ("cell_rise", "fall_transition"))
    path = liberty.write(library, tmp_path / "lvf.lib")
    back = liberty.read(path).cells[0].pins[1].timing[0]
    assert sorted(back.ocv) == sorted(library.cells[0].pins[1].timing[0].ocv)
    for name, table in back.ocv.items():
        assert np.allclose(table.values, library.cells[0].pins[1].timing[0].ocv[name].values, rtol=1e-9)


def test_lvf_groups_follow_the_nominal_tables_in_liberty_order(tmp_path):
    text = liberty.render(with_groups(made_up_library(), ("fall_transition", "cell_rise")))
    order = [name for name in ("fall_transition (", "ocv_mean_shift_cell_rise", "ocv_std_dev_cell_rise",
                               "ocv_skewness_cell_rise", "ocv_mean_shift_fall_transition") if name in text]
    assert [text.index(name) for name in order] == sorted(text.index(name) for name in order)


@pytest.mark.parametrize("spoil, reason", [
    (lambda ocv: ocv.pop("ocv_skewness_cell_rise"), "without the other moments"),
    (lambda ocv: ocv.__setitem__("ocv_sigma_cell_rise", ocv["ocv_std_dev_cell_rise"]), "unknown LVF groups"),
    (lambda ocv: ocv.__setitem__("ocv_std_dev_cell_rise", liberty.Table([0.01, 0.05], [0.0005, 0.002], [[0.1, 0.1], [0.1, 0.1]])),
     "not on the indices"),
    (lambda ocv: ocv["ocv_std_dev_cell_rise"].values[1].__setitem__(2, -1e-6), "negative standard deviation"),
    (lambda ocv: ocv["ocv_mean_shift_cell_rise"].values[0].__setitem__(0, math.nan), "finite"),
])
def test_spoiled_lvf_groups_are_refused(spoil, reason):
    library = with_groups(made_up_library())
    spoil(library.cells[0].pins[1].timing[0].ocv)
    with pytest.raises(ValueError, match=reason):
        liberty.render(library)


# Moments file to Liberty groups

def moments_frame(fitted=("delay",), missing_point=False):
    """A 2 by 3 grid of one state. The fitted mean-shift is nominal minus mean, the lead document's sign."""
    slews, loads = [1e-10, 1e-9], [1e-15, 4e-15, 16e-15]
    rows = []
    for edge, offset in (("rise", 0.0), ("fall", 1e-12)):
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                row = dict(cell="inv_8", state="A-Y", edge=edge, slew_index=i, load_index=j, input_slew=slew, load=load,
                           table_delay=1e-9 + offset, table_slew=5e-10)
                for quantity in fitted:
                    row |= {f"fitted_sigma_{quantity}": 2e-11 + i * 1e-12 + j * 1e-13 + offset,
                            f"fitted_skewness_{quantity}": 0.3 + j / 10,
                            f"fitted_mean_shift_{quantity}": 5e-11 + offset,
                            f"fitted_mean_{quantity}": 1e-9 - 5e-11}
                rows.append(row)
    if missing_point:
        for name in list(rows[3]):
            if name.startswith("fitted_sigma"):
                del rows[3][name]
    return rows


def write_moments(folder, rows, corner="tt_025C_1v80"):
    return moments.write(moments.path_for(folder, corner), corner, rows)


def test_liberty_mean_shift_is_the_mean_less_the_nominal(tmp_path):
    write_moments(tmp_path, moments_frame())
    found = lvf.fitted_states(tmp_path, "tt_025C_1v80")
    assert sorted(found[("inv_8", "A-Y")]) == ["cell_fall", "cell_rise"]

    # Nominal 1 ns and mean 0.95 ns make +50 ps in the moments file and -50 ps in Liberty
    rise = found[("inv_8", "A-Y")]["cell_rise"]
    assert rise["mean_shift"][0, 0] == pytest.approx(-5e-11)
    assert rise["std_dev"][1, 2] == pytest.approx(2e-11 + 1e-12 + 2e-13)
    assert found[("inv_8", "A-Y")]["cell_fall"]["mean_shift"][0, 0] == pytest.approx(-5.1e-11)

    nominal = {kind: liberty.Table([0.1, 1.0], [0.001, 0.004, 0.016], [[1.0] * 3] * 2) for kind in liberty.TABLE_KINDS}
    groups = lvf.liberty_groups(found[("inv_8", "A-Y")], nominal, "inv_8 A-Y")
    assert groups["ocv_mean_shift_cell_rise"].values[0][0] == pytest.approx(-0.05)
    assert groups["ocv_std_dev_cell_fall"].values[0][0] == pytest.approx(0.021)
    assert groups["ocv_skewness_cell_rise"].values[0][2] == pytest.approx(0.5)
    assert "ocv_std_dev_rise_transition" not in groups


def test_slew_groups_stand_only_with_fitted_slew_figures(tmp_path):
    write_moments(tmp_path, moments_frame(("delay", "slew")))
    kinds = lvf.fitted_states(tmp_path, "tt_025C_1v80")[("inv_8", "A-Y")]
    assert sorted(kinds) == sorted(liberty.TABLE_KINDS)


def test_a_state_without_fitted_figures_has_no_groups(tmp_path):
    write_moments(tmp_path, moments_frame(()))
    assert lvf.fitted_states(tmp_path, "tt_025C_1v80") == {}


def test_fitted_figures_at_some_grid_points_only_are_refused(tmp_path):
    write_moments(tmp_path, moments_frame(missing_point=True))
    with pytest.raises(lvf.LvfError, match="some grid points only"):
        lvf.fitted_states(tmp_path, "tt_025C_1v80")


def test_moments_on_another_grid_are_refused(tmp_path):
    write_moments(tmp_path, moments_frame())
    found = lvf.fitted_states(tmp_path, "tt_025C_1v80")[("inv_8", "A-Y")]
    nominal = {kind: liberty.Table([0.1, 1.1], [0.001, 0.004, 0.016], [[1.0] * 3] * 2) for kind in liberty.TABLE_KINDS}
    with pytest.raises(lvf.LvfError, match="not on the grid"):
        lvf.liberty_groups(found, nominal, "inv_8 A-Y")


def test_missing_moments_file_is_refused(tmp_path):
    with pytest.raises(moments.MomentsError, match="missing"):
        lvf.fitted_states(tmp_path, "tt_025C_1v80")


# Committed files

@pytest.mark.parametrize("corner", ["tt_025C_1v20"])
def test_committed_liberty_and_moments_give_the_same_mean(corner):
    library = liberty.read(ROOT / "lib" / f"heskew__{corner}.lib")
    frame = moments.read(moments.path_for(ROOT / "moments", corner))
    cell = library.cells[[entry.name for entry in library.cells].index("sky130_fd_sc_hd__nand3_2")]
    timing = next(entry for entry in cell.pins[-1].timing if entry.related_pin == "A")
    rows = frame[(frame["cell"] == "nand3_2") & (frame["state"] == "A-Y-B1C1") & (frame["edge"] == "rise")]
    rows = rows.sort_values(["slew_index", "load_index"])
    fitted_mean = rows["fitted_mean_delay"].to_numpy(float).reshape(len(timing.cell_rise.slews), -1)
    written = (np.array(timing.cell_rise.values) + np.array(timing.ocv["ocv_mean_shift_cell_rise"].values)) * 1e-9
    assert np.allclose(written, fitted_mean, rtol=1e-6, atol=1e-17)

    # The two files carry the mean-shift with opposite signs
    shift = rows["fitted_mean_shift_delay"].to_numpy(float).reshape(fitted_mean.shape)
    assert np.allclose(np.array(timing.ocv["ocv_mean_shift_cell_rise"].values) * 1e-9, -shift, rtol=1e-6, atol=1e-17)


def test_committed_lvf_groups_are_those_of_the_committed_moments(tmp_path):
    kit = kit_module.find(None)
    written = [(cell, corner) for corner in flow.DEFAULT_CORNERS for cell in flow.DEFAULT_CELLS
               if (cell, corner) not in flow.absent_cells(ROOT / "signoff" / "pending")]
    cli.write_libraries(kit, written, tmp_path, ROOT / "signoff" / "pending", ROOT / "moments", ROOT / "lib",
                        flow.read_grids(ROOT / "lib" / "grids.toml"))
    for corner in flow.DEFAULT_CORNERS:
        fresh = liberty.read(tmp_path / "lib" / f"heskew__{corner}.lib")
        committed = liberty.read(ROOT / "lib" / f"heskew__{corner}.lib")
        for new, old in zip(fresh.cells, committed.cells):
            for new_pin, old_pin in zip(new.pins, old.pins):
                for new_timing, old_timing in zip(new_pin.timing, old_pin.timing):
                    where = f"lib/heskew__{corner}.lib {new.name} {new_pin.name} from {new_timing.related_pin}"
                    assert sorted(new_timing.ocv) == sorted(old_timing.ocv), f"{where} is stale"
                    for name, table in new_timing.ocv.items():
                        assert np.allclose(table.values, old_timing.ocv[name].values, rtol=1e-9, atol=0), f"{where} {name}"


def test_every_state_carries_the_groups_of_its_fitted_figures_and_no_others():
    left_out = driver_model.sigma_left_out(driver_model.listed_stages(ROOT / "signoff" / "pending"))
    for corner in flow.DEFAULT_CORNERS:
        library = liberty.read(ROOT / "lib" / f"heskew__{corner}.lib")
        fitted = lvf.without_sigma(lvf.fitted_states(ROOT / "moments", corner), corner, left_out)
        for cell in library.cells:
            short = cell.name.split("__", 1)[1]
            for state in arcs.cell_arcs(cell.name):
                timings = [timing for pin in cell.pins if pin.name == state.pin for timing in pin.timing
                           if timing.related_pin == state.related_pin and timing.when == state.when]
                if not timings:
                    continue
                kinds = {liberty.OCV_NAMES[name][1] for name in timings[0].ocv}
                assert kinds == set(fitted.get((short, state.key), {})), f"{short} {state.key} at {corner}"


def test_listed_receiver_states_lose_their_delay_groups_at_their_corner():
    left_out = driver_model.sigma_left_out(driver_model.listed_stages(ROOT / "signoff" / "pending"))
    library = liberty.read(ROOT / "lib" / "heskew__tt_025C_0v90.lib")
    found = 0
    for corner, short, key, edge in left_out:
        if corner != "tt_025C_0v90":
            continue
        cell = next(cell for cell in library.cells if cell.name.endswith(f"__{short}"))
        state = next(state for state in arcs.cell_arcs(cell.name) if state.key == key)
        (timing,) = [timing for pin in cell.pins if pin.name == state.pin for timing in pin.timing
                     if timing.related_pin == state.related_pin and timing.when == state.when]
        kinds = {liberty.OCV_NAMES[name][1] for name in timing.ocv}
        assert lvf.KINDS["delay", edge] not in kinds, f"{short} {key} {edge}"
        found += 1
    assert found > 0
