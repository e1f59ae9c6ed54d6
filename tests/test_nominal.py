import numpy as np
import pytest

from heskew import decks, nominal
from heskew.arcs import ArcState
from heskew.nominal import CharacterisationError, Record

STATE = ArcState("sky130_fd_sc_hd__inv_8", "A", "Y", "negative_unate")
OTHER = ArcState("sky130_fd_sc_hd__nand3_2", "A", "Y", "negative_unate", (("B", 1), ("C", 1)))


# Bilinear lookup

SLEWS = [0.1, 0.3, 1.0]
LOADS = [1.0, 4.0, 10.0, 20.0]


def plane(slew, load):
    return 2.0 + 3.0 * slew + 0.5 * load + 0.7 * slew * load


TABLE = np.array([[plane(s, c) for c in LOADS] for s in SLEWS])


@pytest.mark.parametrize("slew, load", [(0.2, 2.5), (0.65, 15.0), (0.95, 19.0), (0.3, 7.0), (0.12, 4.0)])
def test_bilinear_off_grid_and_in_last_interval(slew, load):
    assert len({TABLE[0, 0], TABLE[0, -1], TABLE[-1, 0], TABLE[-1, -1]}) == 4
    assert nominal.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(plane(slew, load))


def test_bilinear_extrapolates_from_end_intervals():
    assert nominal.bilinear(SLEWS, LOADS, TABLE, 1.5, 30.0) == pytest.approx(plane(1.5, 30.0))
    assert nominal.bilinear(SLEWS, LOADS, TABLE, 0.05, 0.5) == pytest.approx(plane(0.05, 0.5))


def test_bilinear_on_grid_returns_entries():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert nominal.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(TABLE[i, j])


def test_bilinear_refuses_bad_tables():
    with pytest.raises(CharacterisationError):
        nominal.bilinear(SLEWS, LOADS, TABLE[:, :3], 0.2, 2.0)
    with pytest.raises(CharacterisationError):
        nominal.bilinear([0.1, 0.1, 1.0], LOADS, TABLE, 0.2, 2.0)
    with pytest.raises(CharacterisationError):
        nominal.bilinear(SLEWS, LOADS, TABLE, float("nan"), 2.0)


# Refinement

def tables_with(value):
    values = {(kind, edge): np.full((2, 2), value) for kind in nominal.KINDS for edge in nominal.EDGES}
    return nominal.ArcTables(STATE, [0.1e-9, 0.2e-9], [1e-15, 2e-15], values)


def record(value):
    return Record({edge: value for edge in nominal.EDGES}, {edge: value for edge in nominal.EDGES})


def test_centre_miss_just_either_side_of_the_percentage():
    tables = tables_with(100e-12)
    past = 100e-12 / (1 - nominal.REFINE_PCT / 100 * 1.001)
    short = 100e-12 / (1 - nominal.REFINE_PCT / 100 * 0.98)
    assert nominal.misses(tables, record(past), "delay", "rise", 0, 0)[0]
    assert not nominal.misses(tables, record(short), "delay", "rise", 0, 0)[0]


def test_centre_miss_just_either_side_of_the_picoseconds():
    tables = tables_with(10e-12)
    assert nominal.misses(tables, record(10e-12 + nominal.REFINE_PS * 1.01e-12), "slew", "fall", 0, 0)[0]
    assert not nominal.misses(tables, record(10e-12 + nominal.REFINE_PS * 0.99e-12), "slew", "fall", 0, 0)[0]


def test_split_axes_follows_curvature():
    slews, loads = [0.1, 0.2, 0.4, 0.8], [1.0, 2.0, 4.0, 8.0]
    curved_in_slew = [[s * s + c for c in loads] for s in slews]
    curved_in_load = [[s + c * c for c in loads] for s in slews]
    curved_in_both = [[s * s + c * c / 100 for c in loads] for s in slews]
    assert nominal.split_axes(curved_in_slew, slews, loads, 2, 2) == (True, False)
    assert nominal.split_axes(curved_in_load, slews, loads, 2, 2) == (False, True)
    assert nominal.split_axes(curved_in_both, slews, loads, 0, 0) == (True, True)


def test_curvature_takes_the_larger_side_in_either_order():
    index = [1.0, 2.0, 3.0, 4.0]
    bent_left, bent_right = [0.0, 1.0, 1.0, 1.0], [0.0, 0.0, 0.0, 1.0]
    assert nominal.curvature(index, bent_left, 1) == pytest.approx(1.0)
    assert nominal.curvature(index, bent_right, 1) == pytest.approx(1.0)


# Records

def test_read_record_needs_every_measurement():
    measures = {"delay_0_fall": 1e-11, "slew_0_fall": 2e-11, "delay_0_rise": 3e-11, "slew_0_rise": 4e-11}
    found = nominal.read_record(STATE, 0, measures)
    assert found.delay == {"fall": 1e-11, "rise": 3e-11} and found.complete()
    with pytest.raises(CharacterisationError, match="missing"):
        nominal.read_record(STATE, 0, {k: v for k, v in measures.items() if k != "slew_0_rise"})
    with pytest.raises(CharacterisationError):
        nominal.read_record(STATE, 0, measures | {"slew_0_rise": -1e-12})
    assert not nominal.read_record(STATE, 0, measures | {"delay_0_rise": None}).complete()


# Window growth

class FakeSimulator:
    """Answers each run from a script of records, one list a run, and remembers the windows it was given."""

    def __init__(self, script):
        self.script, self.windows = list(script), []

    def run(self, points, purpose="timing", by_state=False):
        answers = self.script.pop(0)
        self.windows.append([point.settle for point in points])
        return {point: (answers[point.state.key], 0) for point in points}


def measures(delay, slew):
    return {f"{kind}_0_{edge}": value for edge in nominal.EDGES for kind, value in (("delay", delay), ("slew", slew))}


def test_missing_crossing_reruns_once_with_four_times_the_window():
    point = decks.Point(STATE, 1e-10, 1e-15, 1e-9)
    fake = FakeSimulator([{STATE.key: measures(None, None)}, {STATE.key: measures(1e-11, 1e-11)}])
    records, failed = nominal.Simulator.timing(fake, [point])
    assert fake.windows == [[1e-9], [4e-9]]
    assert (STATE.key, 1e-10, 1e-15) in records and not failed


def test_second_missing_crossing_fails_the_point():
    point = decks.Point(STATE, 1e-10, 1e-15, 1e-9)
    fake = FakeSimulator([{STATE.key: measures(None, None)}] * 3)
    records, failed = nominal.Simulator.timing(fake, [point])
    assert len(fake.windows) == 1 + nominal.WINDOW_RETRIES
    assert not records and failed[STATE.key, 1e-10, 1e-15] == "no crossing"


def test_short_window_reruns_with_the_window_it_needs():
    point = decks.Point(STATE, 1e-10, 1e-15, 1e-9)
    fake = FakeSimulator([{STATE.key: measures(0.3e-9, 0.2e-9)}, {STATE.key: measures(0.3e-9, 0.2e-9)}])
    records, failed = nominal.Simulator.timing(fake, [point])
    assert fake.windows[1][0] >= 2.5e-9 * nominal.SETTLE_MARGIN
    assert records and not failed


def test_window_just_long_enough_is_kept():
    point = decks.Point(STATE, 1e-10, 1e-15, 2.5e-9)
    fake = FakeSimulator([{STATE.key: measures(0.3e-9, 0.2e-9)}])
    records, failed = nominal.Simulator.timing(fake, [point])
    assert len(fake.windows) == 1 and records


# Load sizing

class SizingSimulator:
    cell = "test"

    def __init__(self, slews):
        self.slews = slews

    def timing(self, points):
        found = {}
        for point in points:
            light, heavy = self.slews[point.state.key]
            slew = light if point.load == nominal.SIZING_LOADS[0] else heavy
            found[point.state.key, point.slew, point.load] = Record({"rise": 1e-11, "fall": 1e-11}, {"rise": slew, "fall": slew})
        return found, {}


@pytest.mark.parametrize("order", [(STATE, OTHER), (OTHER, STATE)])
def test_sizing_takes_the_least_load_in_either_order(order):
    corner = nominal.kit_module.corner("tt_025C_1v80")
    top = nominal.SLEW_RANGE[corner.name][1]
    span = nominal.SIZING_LOADS[1] - nominal.SIZING_LOADS[0]
    simulator = SizingSimulator({STATE.key: (0.01e-9, 0.01e-9 + 0.1e-9), OTHER.key: (0.01e-9, 0.01e-9 + 0.2e-9)})
    largest, _, missed = nominal.size_loads(simulator, list(order), corner)
    assert not missed
    assert largest == pytest.approx(nominal.SIZING_LOADS[0] + (top - 0.01e-9) / (0.2e-9 / span))


def test_sizing_refuses_a_slew_that_does_not_grow():
    corner = nominal.kit_module.corner("tt_025C_1v80")
    with pytest.raises(CharacterisationError, match="does not grow"):
        nominal.size_loads(SizingSimulator({STATE.key: (0.1e-9, 0.1e-9)}), [STATE], corner)


# Capacitance point

def test_capacitance_point_at_the_geometric_middle_of_the_grid():
    slews, loads = [0.01e-9, 0.1e-9, 0.3e-9, 1.0e-9], [0.5e-15, 2e-15, 50e-15]
    assert nominal.capacitance_point(slews, loads, "middle") == pytest.approx((0.1e-9, 5e-15))
    assert nominal.capacitance_point(slews, loads, "light") == (0.01e-9, 0.5e-15)
    with pytest.raises(CharacterisationError, match="neither"):
        nominal.capacitance_point(slews, loads, "heavy")


def test_window_record_is_the_grid_point_just_above():
    slews, loads = [0.01e-9, 0.1e-9, 1.0e-9], [1e-15, 10e-15, 100e-15]
    records = {(STATE.key, slew, load): (slew, load) for slew in slews for load in loads}
    assert nominal.window_record(records, STATE, slews, loads, 0.05e-9, 20e-15) == (0.1e-9, 100e-15)
    assert nominal.window_record(records, STATE, slews, loads, 0.1e-9, 10e-15) == (0.1e-9, 10e-15)
    assert nominal.window_record(records, STATE, slews, loads, 0.5e-9, 2e-15) == (1.0e-9, 10e-15)
    assert nominal.window_record(records, OTHER, slews, loads, 0.5e-9, 2e-15) is None


# A pin whose every state misses

class GridSimulator:
    """Answers every point with a smooth record, except the points of the states it is told to fail."""
    cell = "sky130_fd_sc_hd__nand3_2"
    shape = None
    kit = models = run_root = cache_root = workers = None
    transistor_cap = 400

    def __init__(self, failing):
        self.failing, self.decks_run, self.points = failing, 0, []

    def timing(self, points, by_state=False):
        self.points += points
        found, failed = {}, {}
        for point in points:
            where = (point.state.key, point.slew, point.load)
            if point.state.key in self.failing:
                failed[where] = "no crossing"
            else:
                delay = 1e-11 + 0.4 * point.slew + 3e3 * point.load
                found[where] = Record({"rise": delay, "fall": delay * 1.1}, {"rise": 2 * delay, "fall": 2.2 * delay})
        return found, failed


def charge_nets(count):
    charges = {"out": 2e-15, "input_at_out": 1.0, "end": 2e-15, "50": 1e-15, "20": 0.4e-15, "80": 1.6e-15}
    nets = nominal.chain.Net()
    nets.charges = {"rise": dict(charges), "fall": dict(charges, input_at_out=0.8)}
    return [[nets, nominal.chain.Net()] for _ in range(count)]


def test_pin_whose_states_all_miss_is_left_out_and_keeps_its_capacitance(monkeypatch):
    states = nominal.arcs_module.cell_arcs("sky130_fd_sc_hd__nand3_2")
    failing = {state.key for state in states if state.related_pin == "B"}
    assert failing
    ran = []
    monkeypatch.setattr(nominal.chain, "run", lambda kit, corner, runs, *rest, **options: ran.extend(runs) or charge_nets(len(runs)))
    corner = nominal.kit_module.corner("tt_025C_1v80")
    result = nominal.characterise(None, corner, "sky130_fd_sc_hd__nand3_2", simulator=GridSimulator(failing))
    assert set(result.left_out) == failing and not failing & set(result.tables)
    assert {state.related_pin for state in (nominal.arcs_module.cell_arcs(result.cell)) if state.key in result.tables} == {"A", "C"}
    assert sorted(result.capacitance) == ["A", "B", "C"]
    assert [run.path.stages[0].related_pin for run in ran].count("B") == len(failing)
    assert result.capacitance["B"]["fall"] == pytest.approx(2e-15 / (1.8 - 0.8))


def test_left_out_state_of_a_timed_pin_is_not_averaged(monkeypatch):
    states = nominal.arcs_module.cell_arcs("sky130_fd_sc_hd__a21oi_1")
    b1 = [state for state in states if state.related_pin == "B1"]
    assert len(b1) > 1
    ran = []
    monkeypatch.setattr(nominal.chain, "run", lambda kit, corner, runs, *rest, **options: ran.extend(runs) or charge_nets(len(runs)))
    simulator = GridSimulator(set())
    simulator.cell = "sky130_fd_sc_hd__a21oi_1"
    slews, loads = [1e-11, 1e-10], [1e-15, 1e-14]
    records = {(state.key, slew, load): Record({"rise": 1e-11, "fall": 1e-11}, {"rise": 1e-11, "fall": 1e-11})
               for state in states for slew in slews for load in loads}
    capacitance = nominal.pin_capacitance(simulator, states, slews, loads, records, nominal.kit_module.corner("tt_025C_1v80"),
                                          {b1[0].key: "no crossing"})
    assert b1[0] not in [run.path.stages[0].state for run in ran] and sorted(capacitance) == ["A1", "A2", "B1"]
    assert [run.path.stages[0].related_pin for run in ran].count("B1") == len(b1) - 1


def test_sizing_leaves_out_the_states_it_cannot_time():
    corner = nominal.kit_module.corner("tt_025C_1v80")
    simulator = GridSimulator({OTHER.key})
    largest, _, missed = nominal.size_loads(simulator, [STATE, OTHER], corner)
    assert list(missed) == [OTHER.key] and "no crossing" in missed[OTHER.key] and largest > 0
    with pytest.raises(CharacterisationError, match="every arc state"):
        nominal.size_loads(GridSimulator({STATE.key, OTHER.key}), [STATE, OTHER], corner)


# Committed grids

def test_on_grid_simulates_exactly_the_grid_with_windows_from_earlier_tables():
    slews, loads = [1e-11, 1e-10, 1e-9], [1e-15, 1e-14]
    earlier = nominal.ArcTables(STATE, slews, loads, {(kind, edge): np.full((3, 2), 1e-10) for kind in nominal.KINDS for edge in nominal.EDGES})
    simulator = GridSimulator(set())
    tables, records, left_out, _ = nominal.on_grid(None, None, STATE.cell, [STATE], slews, loads, {STATE.key: earlier}, simulator=simulator)
    assert sorted((point.slew, point.load) for point in simulator.points) == sorted((s, c) for s in slews for c in loads)
    assert [point.settle for point in simulator.points] == [nominal.decks.rung(5 * 2e-10 * nominal.SETTLE_MARGIN)] * 6
    assert not left_out and tables[STATE.key].values["delay", "fall"][2][1] == pytest.approx(1.1 * (1e-11 + 0.4e-9 + 3e-11))
    with pytest.raises(CharacterisationError, match="no earlier tables"):
        nominal.on_grid(None, None, STATE.cell, [STATE], slews, loads, {}, simulator=simulator)


def test_grid_records_read_every_point_of_a_table():
    slews, loads = [1e-11, 1e-10], [1e-15, 1e-14, 1e-13]
    values = {(kind, edge): np.arange(6.0).reshape(2, 3) * (1 + (kind == "slew")) + (edge == "fall") for kind in nominal.KINDS for edge in nominal.EDGES}
    records = nominal.grid_records({STATE.key: nominal.ArcTables(STATE, slews, loads, values)})
    assert len(records) == 6
    assert records[STATE.key, 1e-10, 1e-14].delay == {"rise": 4.0, "fall": 5.0}
    assert records[STATE.key, 1e-10, 1e-14].slew == {"rise": 8.0, "fall": 9.0}


class WindowSimulator(GridSimulator):
    """Delay and slew of each state are fixed, plus a share of the window that a point ran in."""

    def __init__(self, delays, grow=0.0):
        super().__init__(set())
        self.delays, self.grow = delays, grow

    def timing(self, points, by_state=False):
        assert by_state
        self.points += points
        found = {}
        for point in points:
            delay = self.delays[point.state.key] + self.grow * point.settle
            found[point.state.key, point.slew, point.load] = Record({"rise": delay, "fall": delay}, {"rise": delay, "fall": delay})
        return found, {}


def test_on_grid_reruns_a_state_until_its_own_tables_give_its_windows():
    slews, loads = [1e-11, 1e-10], [1e-15, 1e-14]
    earlier = {key: nominal.ArcTables(None, slews, loads, {(kind, edge): np.full((2, 2), 1e-10) for kind in nominal.KINDS for edge in nominal.EDGES})
               for key in (STATE.key, OTHER.key)}
    simulator = WindowSimulator({STATE.key: 1e-10, OTHER.key: 4e-10})
    tables, _, _, _ = nominal.on_grid(None, None, STATE.cell, [STATE, OTHER], slews, loads, earlier, 2, simulator)
    assert [point.state.key for point in simulator.points[8:]] == [OTHER.key] * 4
    assert {point.settle for point in simulator.points[8:]} == {nominal.decks.rung(5 * 8e-10 * nominal.SETTLE_MARGIN)}

    simulator = WindowSimulator({STATE.key: 1e-10, OTHER.key: 1e-10}, grow=0.5)
    tables, _, _, _ = nominal.on_grid(None, None, STATE.cell, [STATE, OTHER], slews, loads, earlier, 2, simulator)
    assert len(simulator.points) == 8 + 8 + 8
    assert tables[OTHER.key].values["delay", "rise"][0][0] == pytest.approx(1e-10 + 0.5 * simulator.points[-1].settle)


def test_decks_by_state_hold_one_state_each(monkeypatch):
    monkeypatch.setattr(nominal.decks, "deck_text", lambda kit, corner, cell, outputs, chunk, *rest, **options:
                        " ".join(sorted({point.state.key for point in chunk})))
    simulator = object.__new__(nominal.Simulator)
    simulator.kit, simulator.corner, simulator.cell, simulator.outputs = None, nominal.kit_module.corner("tt_025C_1v80"), OTHER.cell, ["Y"]
    simulator.models, simulator.shape, simulator.per_dut, simulator.transistor_cap = "", None, 12, 400
    second = ArcState(OTHER.cell, "B", "Y", "negative_unate", (("A", 1), ("C", 1)))
    points = [decks.Point(state, slew, 1e-15, 1e-9) for state in (OTHER, second) for slew in (1e-11, 1e-10)]
    assert sorted(deck.text for deck, _ in simulator.decks(points, "timing")) == [f"{OTHER.key} {second.key}"] * 2
    assert sorted(deck.text for deck, _ in simulator.decks(points, "timing", by_state=True)) == sorted([OTHER.key, second.key] * 2)


@pytest.mark.parametrize("order", [0, 1])
def test_capacitance_window_is_the_rung_of_the_longest_state_in_either_order(monkeypatch, order):
    states = nominal.arcs_module.cell_arcs("sky130_fd_sc_hd__nand3_2")[:2]
    states = states if order else states[::-1]
    settles = []
    monkeypatch.setattr(nominal.chain, "run", lambda kit, corner, runs, settle, *rest, **options: settles.append(settle) or charge_nets(len(runs)))
    simulator = GridSimulator(set())
    slews, loads = [1e-11, 1e-10], [1e-15, 1e-14]
    spans = {states[0].key: 0.3e-9, states[1].key: 0.7e-9}
    records = {(state.key, slew, load): Record({"rise": spans[state.key], "fall": 1e-11}, {"rise": 1e-11, "fall": 1e-11})
               for state in states for slew in slews for load in loads}
    nominal.pin_capacitance(simulator, states, slews, loads, records, nominal.kit_module.corner("tt_025C_1v80"))
    assert settles == [nominal.decks.rung(5 * (0.7e-9 + 1e-11))]
