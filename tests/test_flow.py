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
