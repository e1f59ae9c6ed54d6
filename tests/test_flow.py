import numpy as np
import pytest

from heskew import arcs, flow, kit as kit_module, liberty, nominal

CELL = "sky130_fd_sc_hd__nand3_2"


@pytest.fixture(scope="module")
def kit():
    return kit_module.find()


def fake_result(left_out=None):
    states = arcs.cell_arcs(CELL)
    slews, loads = [0.01e-9, 0.1e-9, 1.0e-9], [1e-15, 10e-15]
    tables = {}
    for number, state in enumerate(states):
        values = {(kind, edge): np.array([[(number + 1) * 1e-11 + s * 0.5 + c * 2e3 + (kind == "slew") * 1e-12 for c in loads] for s in slews])
                  for kind in nominal.KINDS for edge in nominal.EDGES}
        tables[state.key] = nominal.ArcTables(state, slews, loads, values)
    capacitance = {pin: {"rise": 4.2e-15, "fall": 3.8e-15} for pin in ("A", "B", "C")}
    return nominal.CellResult(CELL, "tt_025C_1v80", slews, loads, tables, capacitance, left_out or {}, [])


def test_cell_in_liberty_units(kit):
    cell = flow.liberty_cell(kit, fake_result(), set())
    pins = {pin.name: pin for pin in cell.pins}
    assert pins["A"].capacitance == pytest.approx(0.004) and pins["A"].rise_capacitance == pytest.approx(0.0042)
    timing = {t.related_pin: t for t in pins["Y"].timing}
    assert timing["A"].when == "B&C" and timing["A"].timing_sense == "negative_unate"
    # 1e-11 s + 0.5 * 0.01 ns + 2e3 * 1 fF is 0.017 ns at the first point of the first state
    assert timing["A"].cell_rise.values[0][0] == pytest.approx(0.017)
    assert timing["A"].cell_rise.slews == pytest.approx([0.01, 0.1, 1.0])
    assert timing["A"].cell_rise.loads == pytest.approx([0.001, 0.01])
    assert timing["A"].rise_transition.values[0][0] == pytest.approx(0.018)
    assert pins["Y"].max_capacitance == pytest.approx(0.01)
    assert cell.area == pytest.approx(kit.area(CELL))


def test_left_out_and_listed_states_are_not_written(kit):
    first, second = (state.key for state in arcs.cell_arcs(CELL)[:2])
    cell = flow.liberty_cell(kit, fake_result({first: "no crossing"}), {("nand3_2", "tt_025C_1v80", second)})
    related = [t.related_pin for pin in cell.pins for t in pin.timing]
    assert related == ["C"]


def test_written_library_reads_back(kit, tmp_path):
    path = flow.write_library(kit, "tt_025C_1v80", [fake_result()], tmp_path)
    library = liberty.read(path)
    assert library.voltage == 1.8 and [cell.name for cell in library.cells] == [CELL]


def test_pending_rows_name_left_out_states(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("heskew:liberty:x/y/present  not there yet at all\n"
                       "heskew-arc:nand3_2/tt_025C_0v90/A-Y-B1C1  delay 7.1% over ngspice between points\n")
    assert flow.left_out_arcs(pending) == {("nand3_2", "tt_025C_0v90", "A-Y-B1C1")}


@pytest.mark.parametrize("row", ["heskew-arc:nand3_2/A-Y  missed by seven percent", "heskew-arc:nand3_2/tt_025C_0v90/A-Y  short"])
def test_garbled_pending_rows_fail(tmp_path, row):
    pending = tmp_path / "pending"
    pending.write_text(row + "\n")
    with pytest.raises(nominal.CharacterisationError):
        flow.left_out_arcs(pending)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(nominal.CharacterisationError, match="missing"):
        flow.left_out_arcs(tmp_path / "pending")


def test_unlisted_left_out_states_are_named():
    result = fake_result({"A-Y-B1C1": "no crossing"})
    assert flow.unlisted([result], set()) == ["heskew-arc:nand3_2/tt_025C_1v80/A-Y-B1C1  no crossing"]
    assert flow.unlisted([result], {("nand3_2", "tt_025C_1v80", "A-Y-B1C1")}) == []


def test_saved_results_load_back(tmp_path):
    result = fake_result()
    flow.save(result, tmp_path)
    back = flow.load(tmp_path, CELL, "tt_025C_1v80")
    assert back.tables.keys() == result.tables.keys()
    key = next(iter(result.tables))
    assert np.array_equal(back.tables[key].values["delay", "rise"], result.tables[key].values["delay", "rise"])
    flow.result_path(tmp_path, CELL, "tt_025C_1v80").write_text("{garbled")
    with pytest.raises(nominal.CharacterisationError, match="garbled"):
        flow.load(tmp_path, CELL, "tt_025C_1v80")
    with pytest.raises(nominal.CharacterisationError, match="missing"):
        flow.load(tmp_path, CELL, "tt_025C_0v90")


# Committed grids and sample

def test_grids_round_trip_at_full_precision_and_merge(tmp_path):
    first, second = fake_result(), fake_result()
    second.corner, second.slews = "tt_025C_0v90", [1e-11 / 3, 2e-10 / 7]
    path = flow.write_grids([first], tmp_path / "grids.toml")
    flow.write_grids([second], path)
    grids = flow.read_grids(path)
    assert grids["tt_025C_1v80", "nand3_2"] == (first.slews, first.loads)
    assert grids["tt_025C_0v90", "nand3_2"][0] == second.slews
    assert path.read_text().startswith("# Written by heskew characterize")


@pytest.mark.parametrize("text", ["[a.b]\nslews = [1e-11, 1e-10]\n",
                                  "[a.b]\nslews = [1e-10, 1e-11]\nloads = [1e-15, 1e-14]\n",
                                  "[a.b]\nslews = [1e-11]\nloads = [1e-15, 1e-14]\n",
                                  "[a.b]\nslews = [0.0, 1e-11]\nloads = [1e-15, 1e-14]\n",
                                  "[a.b]\nslews = [1e-11, 1e-10]\nloads = [1e-15, 1e-14]\nextra = 1\n",
                                  "[a.b\nslews = [1e-11, 1e-10]\n"])
def test_garbled_grids_fail(tmp_path, text):
    path = tmp_path / "grids.toml"
    path.write_text(text)
    with pytest.raises(nominal.CharacterisationError):
        flow.read_grids(path)


def test_missing_grids_file_fails(tmp_path):
    with pytest.raises(nominal.CharacterisationError, match="can't be read"):
        flow.read_grids(tmp_path / "grids.toml")


def test_sample_needs_every_cell_at_every_corner(tmp_path):
    path = tmp_path / "sample.toml"
    cells = ["sky130_fd_sc_hd__inv_8", CELL]
    path.write_text('[tt_025C_1v80]\ninv_8 = ["A-Y"]\nnand3_2 = ["B-Y-A1C1"]\n[tt_025C_0v90]\ninv_8 = ["A-Y"]\n')
    assert flow.read_sample(path, cells, ["tt_025C_1v80"])["tt_025C_1v80", "nand3_2"] == ["B-Y-A1C1"]
    with pytest.raises(nominal.CharacterisationError, match="no arc state of nand3_2 at tt_025C_0v90"):
        flow.read_sample(path, cells, ["tt_025C_1v80", "tt_025C_0v90"])
    path.write_text('[tt_025C_1v80]\ninv_8 = ["A-Y"]\nnand3_2 = ["B-Y-A0C1"]\n')
    with pytest.raises(nominal.CharacterisationError, match="no arc state B-Y-A0C1"):
        flow.read_sample(path, cells, ["tt_025C_1v80"])
    with pytest.raises(nominal.CharacterisationError, match="can't be read"):
        flow.read_sample(tmp_path / "none.toml", cells, ["tt_025C_1v80"])
    path.write_text('tt_025C_1v80 = 3\n')
    with pytest.raises(nominal.CharacterisationError, match="names no arc state"):
        flow.read_sample(path, cells, ["tt_025C_1v80"])
    path.write_text('[tt_025C_1v80]\ninv_8 = "A-Y"\nnand3_2 = ["B-Y-A1C1"]\n')
    with pytest.raises(nominal.CharacterisationError, match="not a list"):
        flow.read_sample(path, cells, ["tt_025C_1v80"])


def test_committed_tables_read_back_from_a_written_library(kit, tmp_path):
    written = fake_result({arcs.cell_arcs(CELL)[0].key: "no crossing"})
    path = flow.write_library(kit, "tt_025C_1v80", [written], tmp_path)
    committed = flow.committed_result(path, CELL, "tt_025C_1v80", (written.slews, written.loads))
    second = arcs.cell_arcs(CELL)[1].key
    assert committed.tables[second].values["delay", "rise"] == pytest.approx(written.tables[second].values["delay", "rise"], rel=1e-9)
    assert list(committed.left_out) == [arcs.cell_arcs(CELL)[0].key]
    assert committed.capacitance["B"] == pytest.approx({"rise": 4.2e-15, "fall": 3.8e-15})
    with pytest.raises(nominal.CharacterisationError, match="not on the committed grid"):
        flow.committed_result(path, CELL, "tt_025C_1v80", (written.slews, [1e-15, 11e-15]))
    with pytest.raises(nominal.CharacterisationError, match="does not hold"):
        flow.committed_result(path, "sky130_fd_sc_hd__inv_8", "tt_025C_1v80", (written.slews, written.loads))
    path.write_text(path.read_text()[:-200])
    with pytest.raises(nominal.CharacterisationError, match="committed library"):
        flow.committed_result(path, CELL, "tt_025C_1v80", (written.slews, written.loads))


@pytest.mark.parametrize("order", [0, 1])
def test_departures_take_the_largest_in_either_order(order):
    base = fake_result()
    keys = [state.key for state in arcs.cell_arcs(CELL)[:2]]
    fresh = {key: nominal.ArcTables(base.tables[key].state, base.slews, base.loads, dict(base.tables[key].values)) for key in keys}
    first, second = keys if order else keys[::-1]
    fresh[first].values["delay", "rise"] = base.tables[first].values["delay", "rise"] * 1.02
    fresh[second].values["slew", "fall"] = base.tables[second].values["slew", "fall"] + 3e-12
    allowance, share, seconds = flow.departures(fresh, base.tables)
    assert share == pytest.approx(max(0.02, (3e-12 / base.tables[second].values["slew", "fall"]).max()))
    assert seconds == pytest.approx(max(3e-12, 0.02 * base.tables[first].values["delay", "rise"].max()))
    # 2% of an entry is twice the 1% allowance, and 3 ps on the smallest slew is six times the 0.5 ps floor
    smallest = base.tables[second].values["slew", "fall"].min()
    assert smallest * 0.01 < 0.5e-12
    assert allowance == pytest.approx(max(2.0, 3e-12 / 0.5e-12))


def test_departure_just_inside_and_past_the_allowance():
    base = fake_result()
    key = arcs.cell_arcs(CELL)[0].key
    for factor, inside in ((0.999, True), (1.001, False)):
        fresh = {key: nominal.ArcTables(base.tables[key].state, base.slews, base.loads, dict(base.tables[key].values))}
        fresh[key].values["slew", "rise"] = base.tables[key].values["slew", "rise"] + factor * 0.5e-12
        assert (flow.departures(fresh, base.tables)[0] <= 1) is inside


def test_absent_cells_are_read_from_the_pending_list(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("heskew:liberty:sky130_fd_sc_hd__fa_1/tt_025C_0v90/present   not built\n"
                       "heskew:liberty:sky130_fd_sc_hd__fa_1/tt_025C_0v90/presence  other\n")
    assert flow.absent_cells(pending) == {("sky130_fd_sc_hd__fa_1", "tt_025C_0v90")}
    with pytest.raises(nominal.CharacterisationError, match="missing"):
        flow.absent_cells(tmp_path / "none")


@pytest.mark.parametrize("keys", [None, ["B-Y-A1C1"]])
def test_rerun_keeps_states_missing_from_the_committed_library_left_out(monkeypatch, keys):
    states = arcs.cell_arcs(CELL)
    committed = fake_result({states[0].key: "not in the committed library"})
    del committed.tables[states[0].key]
    ran = []

    def on_grid(kit, corner, cell, chosen, slews, loads, windows, **options):
        ran.extend(state.key for state in chosen)
        return {state.key: committed.tables[state.key] for state in chosen}, {}, {}, type("Simulator", (), {"decks_run": 0})()

    monkeypatch.setattr(nominal, "on_grid", on_grid)
    monkeypatch.setattr(nominal, "pin_capacitance", lambda *arguments, **options: committed.capacitance)
    corner = kit_module.corner("tt_025C_1v80")
    result, _ = flow.rerun(None, corner, CELL, (committed.slews, committed.loads), keys, committed)
    assert states[0].key not in ran and list(result.left_out) == [states[0].key]
    assert list(result.tables) == [state.key for state in states[1:]]
    assert ran == (keys or [state.key for state in states[1:]])
