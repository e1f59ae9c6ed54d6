import re

import pytest

from heskew import chain, decks, kit as kit_module, ngspice, paths, study, waveform
from heskew.chain import ChainError, Net, Run
from heskew.runner import Deck, run_decks

# Inverting, inverting, passing and inverting stages
MIXED = paths.parse("""input_slew_ns 0.1
stage inv_8    A Y    -          0
stage xnor2_1  A Y    B=0        4
stage fa_1     A COUT B=1,CIN=0  0
stage nand3_2  C Y    A=1,B=1    7
""", "mixed")

PAIR = paths.parse("""input_slew_ns 0.1
stage inv_8 A Y - 5
stage inv_8 A Y - 10
""", "pair")

INVERTING = paths.parse("""input_slew_ns 0.2
stage inv_8    A Y -       5
stage nand3_2  B Y A=1,C=1 10
stage inv_8    A Y -       0
""", "inverting")


@pytest.fixture(scope="module")
def kit():
    return kit_module.find()


def net(rise=None, fall=None, rise_slew=None, fall_slew=None):
    return Net(time={"rise": rise, "fall": fall}, slew={"rise": rise_slew, "fall": fall_slew})


# Levels and edges along a path

def test_initial_levels_of_a_mixed_path():
    assert chain.initial_levels(MIXED) == [0, 1, 0, 0, 1]


def test_net_edge_along_a_mixed_path():
    assert [chain.net_edge(MIXED, index, "rise") for index in range(5)] == ["rise", "fall", "rise", "rise", "fall"]
    assert [chain.net_edge(MIXED, index, "fall") for index in range(5)] == ["fall", "rise", "fall", "fall", "rise"]
    assert chain.net_edge(MIXED, 4, "rise") == MIXED.output_edge("rise")


def test_net_edges_agree_with_initial_levels():
    for level, index in zip(chain.initial_levels(MIXED), range(5)):
        assert chain.net_edge(MIXED, index, "rise") == ("rise" if level == 0 else "fall")


# Deck text

def two_runs():
    return [Run(MIXED, 0.1e-9), Run(PAIR, 0.2e-9, waveform.RAMP, record=(1,), charge=True)]


def test_deck_holds_one_source_per_run(kit):
    corner = kit_module.corner("tt_025C_1v20")
    text = chain.deck_text(kit, corner, two_runs(), 2e-9, "* models")
    sources = re.findall(r"^v(\d+) p(\d+)_in vgnd pwl\((.*)\)$", text, re.M)
    assert [(source, node) for source, node, _ in sources] == [("0", "0"), ("1", "1")]
    ramp = decks.stimulus(0.2e-9, 2e-9, 0, 0.2, 0.8, 1.0, waveform.RAMP)
    assert sources[1][2] == ramp.pwl(1.2)


def test_deck_starts_every_net_at_its_logic_level(kit):
    corner = kit_module.corner("tt_025C_1v20")
    lines = [line for line in chain.deck_text(kit, corner, two_runs(), 2e-9, "* models").splitlines()
             if line.startswith(".nodeset")]
    assert lines == [".nodeset v(p0_n1)=1.2 v(p0_n2)=0 v(p0_n3)=0 v(p0_out)=1.2",
                     ".nodeset v(p1_n1)=1.2 v(p1_out)=0"]


def test_deck_takes_the_corner_temperature(kit):
    assert ".temp 25\n" in chain.deck_text(kit, kit_module.corner("tt_025C_1v80"), two_runs(), 2e-9, "* models")
    cold = kit_module.Corner("tt_m40C_1v80", "tt", 1.8, -40.0)
    text = chain.deck_text(kit, cold, two_runs(), 2e-9, "* models")
    assert ".temp -40\n" in text and ".temp 25" not in text


def test_deck_ties_pins_and_loads(kit):
    text = chain.deck_text(kit, kit_module.corner("tt_025C_1v80"), two_runs(), 2e-9, "* models")
    # fa_1 ports run A B CIN VGND VNB VPB VPWR COUT SUM, and the unused SUM gets a net of its own
    assert "x0_2 p0_n2 vpwr vgnd vgnd vgnd vpwr vpwr p0_n3 p0_s2_sum sky130_fd_sc_hd__fa_1" in text.splitlines()
    assert "x0_1 p0_n1 vgnd vgnd vgnd vpwr vpwr p0_n2 sky130_fd_sc_hd__xnor2_1" in text.splitlines()
    loads = re.findall(r"^c(\d+_\d+) (\S+) vgnd (\S+)$", text, re.M)
    assert [(name, node, float(value)) for name, node, value in loads] == [
        ("0_1", "p0_n2", 4e-15), ("0_3", "p0_out", 7e-15), ("1_0", "p1_n1", 5e-15), ("1_1", "p1_out", 10e-15)]


def test_deck_measures_every_net_and_the_asked_levels_and_charges(kit):
    text = chain.deck_text(kit, kit_module.corner("tt_025C_1v80"), two_runs(), 2e-9, "* models")
    expected = set()
    for run_index, count in ((0, 5), (1, 3)):
        for index in range(count):
            for edge in chain.EDGES:
                expected |= {f"t_{run_index}_{index}_{edge}", f"s_{run_index}_{index}_{edge}"}
    for edge in chain.EDGES:
        expected |= {f"l_1_1_{edge}_{number}" for number in range(len(chain.LEVELS))}
        expected |= {f"q_1_{edge}_{name}" for name in ("start", "end", "20", "50", "80", "out")}
        expected.add(f"v_1_{edge}_out")
    names = ngspice.measure_names(text)
    assert len(names) == len(set(names)) and set(names) == expected
    for line in ("f1 0 q1 v1 1", "cq1 q1 0 1.000e-15", "rq1 q1 0 1.000e+12"):
        assert line in text.splitlines()


# Reading results

def test_read_run_takes_each_net_and_recorded_level():
    run = Run(PAIR, 0.1e-9, record=(1,))
    measures = {}
    for index in range(3):
        for edge in chain.EDGES:
            measures[f"t_0_{index}_{edge}"] = 1e-9 * (index + 1)
            measures[f"s_0_{index}_{edge}"] = 1e-11 * (index + 1)
    for edge in chain.EDGES:
        measures |= {f"l_0_1_{edge}_{number}": 1e-12 * number for number in range(len(chain.LEVELS))}
    nets = chain.read_run(measures, 0, run)
    assert [one.time["fall"] for one in nets] == pytest.approx([1e-9, 2e-9, 3e-9])
    assert nets[1].levels["rise"][-1] == 1e-12 * (len(chain.LEVELS) - 1)
    assert nets[0].levels == {} and nets[2].levels == {}

    with pytest.raises(ChainError, match="missing"):
        chain.read_run({name: value for name, value in measures.items() if name != "s_0_2_rise"}, 0, run)
    with pytest.raises(ChainError):
        chain.read_run(measures | {"t_0_1_rise": float("inf")}, 0, run)
    assert chain.read_run(measures | {"t_0_1_rise": None}, 0, run)[1].time["rise"] is None


def charge_measures(run_index=0):
    # Integrator node volts read as femtocoulombs
    values = {"start": 2.0, "end": 5.6, "20": 2.4, "50": 3.0, "80": 4.2, "out": 3.3}
    measures = {f"q_{run_index}_{edge}_{name}": value for edge in chain.EDGES for name, value in values.items()}
    return measures | {f"v_{run_index}_{edge}_out": 0.9 for edge in chain.EDGES}


def test_read_charges_counts_from_the_edge_start():
    found = chain.read_charges(charge_measures(), 0)
    for edge in chain.EDGES:
        assert found[edge]["end"] == pytest.approx(3.6e-15)
        assert found[edge]["20"] == pytest.approx(0.4e-15)
        assert found[edge]["out"] == pytest.approx(1.3e-15)
        assert found[edge]["input_at_out"] == 0.9


def test_read_charges_fails_on_a_missing_or_unmeasured_charge():
    measures = charge_measures()
    with pytest.raises(ChainError):
        chain.read_charges({name: value for name, value in measures.items() if name != "q_0_fall_80"}, 0)
    with pytest.raises(ChainError, match="not measured"):
        chain.read_charges(measures | {"q_0_rise_end": None}, 0)


def test_read_charges_of_a_band_need_both_ends():
    measures = charge_measures() | {f"q_0_{edge}_band{number}": 2.5 + number for edge in chain.EDGES for number in (0, 1)}
    assert chain.read_charges(measures, 0, bands=True)["fall"]["band1"] == pytest.approx(1.5e-15)
    with pytest.raises(ChainError, match="not measured"):
        chain.read_charges(measures | {"q_0_rise_band1": None}, 0, bands=True)
    with pytest.raises(ChainError, match="missing"):
        chain.read_charges(charge_measures(), 0, bands=True)


def test_read_charges_fails_on_an_unmeasured_input_voltage():
    with pytest.raises(ChainError):
        chain.read_charges(charge_measures() | {"v_0_rise_out": None}, 0)


def test_delays_pair_the_input_edge_with_the_output_edge():
    nets = [net(1.0e-9, 6.0e-9), net(1.1e-9, 6.1e-9), net(1.2e-9, 6.3e-9), net(6.45e-9, 1.3e-9)]
    found = chain.delays(nets, INVERTING)
    assert found["rise"] == pytest.approx(0.3e-9)
    assert found["fall"] == pytest.approx(0.45e-9)


def test_delays_give_none_for_a_missing_crossing():
    nets = [net(1.0e-9, 6.0e-9), net(), net(), net(6.45e-9, None)]
    assert chain.delays(nets, INVERTING) == {"rise": None, "fall": pytest.approx(0.45e-9)}


def full_net(levels=True):
    one = net(1e-9, 2e-9, 1e-11, 2e-11)
    if levels:
        one.levels = {edge: [1e-9] * len(chain.LEVELS) for edge in chain.EDGES}
    return one


def test_complete_when_every_crossing_is_there():
    assert chain.complete([full_net(False), full_net(), full_net(False)])


@pytest.mark.parametrize("hole", ["time", "slew", "level"])
def test_incomplete_when_any_crossing_is_none(hole):
    nets = [full_net(False), full_net(), full_net(False)]
    if hole == "time":
        nets[2].time["fall"] = None
    elif hole == "slew":
        nets[0].slew["rise"] = None
    else:
        nets[1].levels["fall"][-1] = None
    assert not chain.complete(nets)


# Settling time

# A 0.06 ns slew makes 0.1 ns edges, so the first edge ends at 0.2 ns and, with 2 ns settling,
# the second at 2.3 ns. Each net gives its 50% time past the edge end plus five slews.
STIMULUS = decks.stimulus(0.06e-9, 2e-9, shapes=waveform.RAMP)
QUIET_INPUT = dict(rise=0.15e-9, fall=2.25e-9, rise_slew=0.06e-9, fall_slew=0.06e-9)


def test_settle_stimulus_by_hand():
    assert STIMULUS.first_start + STIMULUS.edge_time(0) == pytest.approx(0.2e-9)
    assert STIMULUS.second_start + STIMULUS.edge_time(1) == pytest.approx(2.3e-9)


@pytest.mark.parametrize("middle, last", [
    ((0.6e-9, 0.2e-9), (0.7e-9, 0.1e-9)),
    ((0.7e-9, 0.1e-9), (0.6e-9, 0.2e-9)),
])
def test_settle_needed_takes_the_latest_net_in_either_order(middle, last):
    # On the rising input the middle net falls and the last rises. Their other edges are quiet,
    # and a reading of the wrong edge would give over 2 ns.
    nets = [net(**QUIET_INPUT),
            net(rise=2.4e-9, fall=middle[0], rise_slew=0.05e-9, fall_slew=middle[1]),
            net(rise=last[0], fall=2.5e-9, rise_slew=last[1], fall_slew=0.05e-9)]
    assert chain.settle_needed(nets, PAIR, STIMULUS) == pytest.approx(1.4e-9)


def test_settle_needed_counts_the_second_edge():
    nets = [net(**QUIET_INPUT),
            net(rise=2.4e-9, fall=0.6e-9, rise_slew=0.05e-9, fall_slew=0.2e-9),
            net(rise=0.7e-9, fall=3.0e-9, rise_slew=0.1e-9, fall_slew=0.3e-9)]
    assert chain.settle_needed(nets, PAIR, STIMULUS) == pytest.approx(0.7e-9 + 5 * 0.3e-9)


def test_settle_needed_has_a_floor_and_passes_over_missing_crossings():
    quiet = [net(**QUIET_INPUT), net(2.4e-9, 0.3e-9, 0.02e-9, 0.02e-9), net(0.4e-9, 2.5e-9, 0.02e-9, 0.02e-9)]
    assert chain.settle_needed(quiet, PAIR, STIMULUS) == decks.LEAST_SETTLE
    quiet[2] = net(None, None, None, None)
    assert chain.settle_needed(quiet, PAIR, STIMULUS) == decks.LEAST_SETTLE


# One real run

@pytest.fixture(scope="module")
def pair_run(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    corner = kit_module.corner("tt_025C_1v80")
    models = chain.model_lines(kit, corner, folder=folder / "models")
    (nets,) = chain.run(kit, corner, [Run(PAIR, PAIR.input_slew)], 1e-9, models, folder / "run", folder / "cache",
                        workers=1, title="pair")
    return nets


def test_real_pair_is_complete(pair_run):
    assert chain.complete(pair_run)
    assert all(0 < one.slew[edge] < 1e-9 for one in pair_run for edge in chain.EDGES)


@pytest.mark.parametrize("input_edge", chain.EDGES)
def test_real_pair_crossings_increase_along_the_path(pair_run, input_edge):
    times = [one.time[chain.net_edge(PAIR, index, input_edge)] for index, one in enumerate(pair_run)]
    assert times[0] < times[1] < times[2]
    assert all(1e-12 < after - before < 100e-12 for before, after in zip(times, times[1:]))


@pytest.mark.parametrize("input_edge", chain.EDGES)
def test_real_pair_delay_is_the_sum_of_its_stages(pair_run, input_edge):
    times = [one.time[chain.net_edge(PAIR, index, input_edge)] for index, one in enumerate(pair_run)]
    stages = [after - before for before, after in zip(times, times[1:])]
    assert chain.delays(pair_run, PAIR)[input_edge] == pytest.approx(sum(stages), rel=1e-12)
    assert PAIR.output_edge(input_edge) == input_edge


# Study figures

def test_capacitance_definitions_by_hand():
    charges = {"end": 3.6e-15, "50": 1.35e-15, "20": 0.2e-15, "80": 1.28e-15, "out": 1.0e-15, "input_at_out": 0.8}
    found = study.definitions(charges, 1.8)
    assert found == pytest.approx({"full": 2e-15, "half": 1.5e-15, "span": 1e-15, "output": 1.25e-15})


def test_capacitance_definitions_of_a_falling_edge_are_positive():
    charges = {"end": -3.6e-15, "50": -1.35e-15, "20": -0.2e-15, "80": -1.28e-15, "out": -1.0e-15, "input_at_out": 0.8}
    assert study.definitions(charges, 1.8) == pytest.approx({"full": 2e-15, "half": 1.5e-15, "span": 1e-15, "output": 1.25e-15})


def test_summary_of_a_known_list():
    found = study.summary([0.01, -0.02, 0.03, 0.05, -0.01])
    # In percent, sorted -2 -1 1 3 5. The 5th and 95th percentiles sit 0.2 and 3.8 places along.
    assert found == pytest.approx({"count": 5, "median": 1.0, "mean_abs": 2.4, "low": -2.0, "high": 5.0,
                                   "p05": -1.8, "p95": 4.6})


def test_summary_of_nothing_fails():
    with pytest.raises(study.StudyError):
        study.summary([])


def test_summary_of_a_nan_error_fails():
    with pytest.raises(study.StudyError):
        study.summary([0.01, float("nan")])


# Source charge by hand

def test_charge_windows_of_a_plain_capacitor_read_the_capacitor(kit, tmp_path):
    # The output follows the input through an inverting buffer, so the source charges only the capacitor on its
    # own node and every window must read that capacitor, whatever share of the swing it covers
    farads, vdd = 20e-15, 1.8
    corner = kit_module.corner("tt_025C_1v80")
    bands = ((0.3, 0.5), (0.6, 0.8))
    run = Run(paths.parse("input_slew_ns 0.2\nstage inv_8 A Y - 1\n", "plain"), 0.2e-9, waveform.RAMP, charge=True, bands=bands)
    stimulus = decks.stimulus(0.2e-9, 2e-9, shapes=waveform.RAMP)
    lines = chain._charge_lines(kit, corner, 0, run, stimulus)
    body = [f"v0 p0_in 0 pwl({stimulus.pwl(vdd)})", f"c0 p0_in 0 {farads}", f"b0 p0_buffer 0 v={vdd}-v(p0_in)",
            "r0 p0_buffer p0_out 1k", "c1 p0_out 0 10f"]
    text = "\n".join(["* plain capacitor", *body, *[line for line in lines if not line.startswith(".meas")],
                      f".tran {stimulus.stop / 2000:.4e} {stimulus.stop:.6e}",
                      *[line for line in lines if line.startswith(".meas")], ".end"])
    (result,) = run_decks([Deck("plain", text, 0)], workers=1, run_root=tmp_path / "run", cache_root=tmp_path / "cache")
    assert result.ok, result.error
    charges = chain.read_charges(result.measures, 0, bands=True)
    for (low, high), edge in zip(bands, chain.EDGES):
        found = chain.capacitances(chain.travelled(charges[edge], edge, vdd), vdd)
        assert found == pytest.approx({"full": farads, "half": farads, "span": farads, "output": farads}, rel=5e-3), edge
        band = abs(charges[edge]["band1"] - charges[edge]["band0"]) / ((high - low) * vdd)
        assert band == pytest.approx(farads, rel=5e-3), edge


def test_deck_runs_past_every_charge_window(kit):
    corner = kit_module.corner("tt_025C_0v90")
    run = Run(paths.parse("input_slew_ns 0.2\nstage inv_8 A Y - 1\n", "pin"), 0.2e-9, charge=True)
    text = chain.deck_text(kit, corner, [run], 3e-9, ".include /dev/null")
    stop = float(next(line for line in text.splitlines() if line.startswith(".tran")).split()[2])
    windows = [float(found) for found in re.findall(r" at=(\S+)", text)]
    assert len(windows) == 4 and max(windows) < stop
