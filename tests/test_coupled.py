import math
from pathlib import Path

import numpy as np
import pytest

from heskew import accuracy, arcs, coupled, driver_model, flow, kit as kit_module, lvf, paths, study
from heskew.runner import Deck, run_decks

INV_8 = "sky130_fd_sc_hd__inv_8"
NAND2_1 = "sky130_fd_sc_hd__nand2_1"
GRIDS = flow.read_grids("lib/grids.toml")


def state(cell, key=None):
    states = arcs.cell_arcs(cell)
    return states[0] if key is None else next(item for item in states if item.key == key)


def sample_pair(corner="tt_025C_1v80", driver=NAND2_1, receiver=INV_8, point="middle", **fields):
    pair = coupled.Pair(corner, state(driver, "B-Y-A1" if driver == NAND2_1 else None), state(receiver), point, 20e-15,
                        5e-15, 10e-15, 0.1e-9, calculated=(0.12e-9, 0.08e-9), floors=(0.05e-9, 0.04e-9),
                        active_loads=(3e-15, 2e-15), active_slews=(0.12e-9, 0.08e-9), resistance=2e3,
                        resistance_inputs=(0.11e-9, 0.07e-9), resistance_slews=(0.12e-9, 0.08e-9),
                        real_slews=(0.13e-9, 0.09e-9), settle=2e-9, step=2e-11)
    return pair if not fields else coupled.replace(pair, **fields)


# Quiet copies

NETLIST = """* cells
.subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


def test_quiet_copy_gives_every_device_the_quiet_multiplicity():
    text = coupled.quiet_text(NETLIST, [INV_8])
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 2 and all(line.endswith(" mult=1e+12") for line in devices)
    assert text.splitlines()[0] == ".subckt sky130_fd_sc_hd__inv_8__quiet A VGND VNB VPB VPWR Y"


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace("l=150000u\nX1", "l=150000u\n+ nf=1\nX1"), "continued line"),
    (NETLIST.replace("w=650000u l", "w=650000u mult=2 l"), "its own mult"),
    (NETLIST.replace("X1 VPWR", "R1 VPWR"), "not a kit device"),
    (NETLIST.replace(".ends\n", ""), "no .ends"),
    (NETLIST.replace("inv_8 A", "inv_4 A"), "no subcircuit"),
])
def test_quiet_copy_refuses_what_it_can_not_follow(netlist, message):
    with pytest.raises(coupled.CoupledError, match=message):
        coupled.quiet_text(netlist, [INV_8])


def test_kit_netlist_gives_every_cell_a_quiet_copy():
    kit = kit_module.find()
    text = coupled.quiet_text(Path(kit.netlist).read_text(), list(arcs.CELLS))
    for cell in arcs.CELLS:
        assert f".subckt {coupled.quiet_name(cell)} " in text
    assert text.count("mult=1e+12") == sum(kit.transistors(cell) for cell in arcs.CELLS)


# Pairing of sources

def source_decks(pair, count=3, common=None):
    kit = kit_module.find()
    corner = kit_module.corner(pair.corner)
    return {source: coupled.deck_text(kit, corner, pair, [slot] * count, pair.settle, pair.step, "* models", "quiet.spice", 7,
                                      common=common)
            for source, slot in coupled.source_slots(pair).items()}


def test_every_source_holds_the_same_instances_up_to_its_last_receiver():
    texts = source_decks(sample_pair())
    assert set(texts) == {"coupled", "waveform", "resistance", "active-rise", "active-fall"}
    order = coupled.check_pairing(texts)
    assert [name for name, _ in order] == ["xd0", "xr0", "xd1", "xr1", "xd2", "xr2"]
    assert order[0][1] == coupled.quiet_name(NAND2_1) and order[1][1] == INV_8
    _, after = coupled.instance_order(texts["active-rise"])
    assert [name for name, _ in after] == ["xa0", "xa1", "xa2"]


def test_a_deck_whose_instance_order_differs_is_refused():
    texts = source_decks(sample_pair())
    lines = texts["waveform"].splitlines()
    first = next(k for k, line in enumerate(lines) if line.startswith("xd1 "))
    second = next(k for k, line in enumerate(lines) if line.startswith("xr1 "))
    lines[first], lines[second] = lines[second], lines[first]
    texts["waveform"] = "\n".join(lines)
    with pytest.raises(coupled.CoupledError, match="waveform deck's instances"):
        coupled.check_pairing(texts)


def test_a_source_part_before_the_last_receiver_is_refused():
    texts = source_decks(sample_pair())
    lines = texts["active-fall"].splitlines()
    stray = next(line for line in lines if line.startswith("xa2 "))
    lines.remove(stray)
    lines.insert(next(k for k, line in enumerate(lines) if line.startswith("xr1 ")), stray)
    texts["active-fall"] = "\n".join(lines)
    with pytest.raises(coupled.CoupledError, match="active-fall deck's instances"):
        coupled.check_pairing(texts)


def test_active_slots_stand_only_above_the_floor():
    slots = coupled.source_slots(sample_pair(active_loads=(None, 2e-15)))
    assert "active-rise" not in slots and slots["active-fall"].active_load == 2e-15
    samples = {"waveform": {"arrival": {"rise": np.arange(3.0), "fall": np.arange(3.0)}},
               "active-fall": {"arrival": {"rise": np.zeros(3), "fall": np.ones(3)}}}
    assert list(coupled.source_arrivals(samples, "active", "rise")) == [0.0, 1.0, 2.0]
    assert list(coupled.source_arrivals(samples, "active", "fall")) == [1.0, 1.0, 1.0]


def test_coupled_slot_times_the_receiver_from_the_driver_input_edge():
    text = source_decks(sample_pair(), count=1)["coupled"]
    # nand2_1 inverts, so the driver input falls where the net rises
    assert ".meas tran r_0_rise when v(d0)=0.9 fall=1" in text
    assert ".meas tran r_0_fall when v(d0)=0.9 rise=1" in text
    assert ".meas tran o_0_rise when v(o0)=0.9 fall=1" in text
    waveform = source_decks(sample_pair(), count=1)["waveform"]
    assert ".meas tran r_0_rise when v(n0)=0.9 rise=1" in waveform


# Figures of a deck

def measures(count, **values):
    found = {}
    for k in range(count):
        for edge in coupled.EDGES:
            for kind, value in (("r", 1e-9), ("n", 1.2e-9), ("m", 0.1e-9), ("o", 1.5e-9), ("p", 0.2e-9)):
                found[f"{kind}_{k}_{edge}"] = values.get(f"{kind}_{k}_{edge}", value)
    return found


def test_slot_figures_by_hand():
    figures = coupled.read_slots(measures(2, o_1_fall=1.7e-9), 2)
    assert figures[0].arrival["rise"] == pytest.approx(0.5e-9)
    assert figures[0].pin_delay["rise"] == pytest.approx(0.3e-9)
    assert figures[1].arrival["fall"] == pytest.approx(0.7e-9)
    assert figures[1].net_slew["fall"] == 0.1e-9 and figures[1].output_slew["fall"] == 0.2e-9


def test_slot_without_a_crossing_is_incomplete_and_a_garbled_one_fails():
    assert not coupled.read_slots(measures(1, o_0_rise=None), 1)[0].complete
    with pytest.raises(coupled.CoupledError, match="missing"):
        coupled.read_slots({key: value for key, value in measures(1).items() if key != "p_0_fall"}, 1)
    with pytest.raises(coupled.CoupledError, match="nan"):
        coupled.read_slots(measures(1, n_0_rise=math.nan), 1)


def test_ratio_rows_against_a_hand_calculation():
    rng = np.random.default_rng(3)
    base = rng.normal(0, 1e-12, 200)
    pair = sample_pair()
    samples = {pair.label: {
        "coupled": {"arrival": {edge: 1e-9 + base for edge in coupled.EDGES}, "pin": {edge: 0.9e-9 + base for edge in coupled.EDGES}},
        "waveform": {"arrival": {"rise": 1e-9 + 1.2 * base, "fall": 1e-9 + 0.8 * base}},
        "resistance": {"arrival": {edge: 1e-9 + base for edge in coupled.EDGES}},
        "active-rise": {"arrival": {edge: 1e-9 + 0.5 * base for edge in coupled.EDGES}},
        "active-fall": {"arrival": {edge: 1e-9 + 2.0 * base for edge in coupled.EDGES}}}}
    rise, fall = coupled.rows(pair.corner, [pair], samples, "test")
    assert rise["waveform_ratio"] == pytest.approx(1.2) and fall["waveform_ratio"] == pytest.approx(0.8)
    assert rise["active_ratio"] == pytest.approx(0.5) and fall["active_ratio"] == pytest.approx(2.0)
    assert rise["waveform_low"] == pytest.approx(1.2) and rise["resistance_ratio"] == pytest.approx(1.0)
    assert rise["coupled_sigma"] == pytest.approx(np.std(base, ddof=1))
    assert rise["output_edge"] == "fall" and rise["slew"] == 0.12e-9 and fall["slew"] == 0.08e-9


# Sizing

def quadratic_slew(load):
    return 0.1e-9 + 0.05e-9 * (load / 1e-15) + 0.002e-9 * (load / 1e-15) ** 2


def near_floor_slew(load):
    return 146.9e-12 + 11.4e-12 * (load / 1e-15)


# The near-floor case is inv_8's falling pin behind buf_1 at 1.2 V, where the table's guess was 5.6e-18 F
@pytest.mark.parametrize("slew, start, target", [(quadratic_slew, 0.0, 0.15e-9), (quadratic_slew, 0.0, 0.9e-9),
                                                 (quadratic_slew, 40e-15, 0.3e-9), (near_floor_slew, 5.6e-18, 163.7e-12)])
def test_secant_on_the_active_load_reaches_its_target(slew, start, target):
    points = [(0.0, slew(0.0)), (start, slew(start))]
    for _ in range(coupled.SIZING_ROUNDS):
        load = coupled.next_load(points, target)
        assert load >= 0
        points.append((load, slew(load)))
        if abs(points[-1][1] / target - 1) <= coupled.SIZING_SHARE:
            break
    assert abs(points[-1][1] / target - 1) <= coupled.SIZING_SHARE


def test_secant_on_the_resistance_input_reaches_its_target():
    def reached(slew_in):
        return math.sqrt(slew_in ** 2 + (0.3e-9) ** 2)
    row = [(0.5e-9, reached(0.5e-9))]
    for _ in range(coupled.SIZING_ROUNDS):
        value = coupled.next_input(row, 0.7e-9)
        row.append((value, reached(value)))
    assert row[-1][1] == pytest.approx(0.7e-9, rel=coupled.SIZING_SHARE)


# Points of the study

def test_points_lie_on_the_driver_grid_from_the_pin_to_its_last_load():
    corner = "tt_025C_0v90"
    results = coupled.committed_results("lib", corner, GRIDS)
    found = coupled.pair_points(corner, GRIDS, results, paths.read_all())
    assert len(found) == len(study.CELLS) * len(study.RECEIVERS) * len(coupled.POINTS)
    for pair in found:
        loads = GRIDS[corner, arcs.short_name(pair.driver.cell)][1]
        assert loads[0] <= pair.total <= loads[-1] * (1 + 1e-12)
        pin = max(results[pair.receiver.cell].capacitance[pair.receiver.related_pin].values())
        assert pair.net == pytest.approx(max(pair.total - pin, 0.0))
    light = next(pair for pair in found if pair.label.startswith("a21oi_1") and "into inv_8" in pair.label and pair.point == "light")
    assert light.net == 0.0


def test_path_nets_take_the_heaviest_net_before_each_cell():
    path = paths.parse("input_slew_ns 0.1\nstage inv_8 A Y - 7\nstage nand3_2 A Y B=1,C=1 3\nstage inv_8 A Y - 9\n"
                       "stage nand3_2 A Y B=1,C=1 1\n", "sample")
    other = paths.parse("input_slew_ns 0.1\nstage nand3_2 A Y B=1,C=1 12\nstage inv_8 A Y - 2\n", "other")
    nets = coupled.path_nets([path, other])
    assert nets["sky130_fd_sc_hd__nand3_2"] == pytest.approx(9e-15)
    assert nets["sky130_fd_sc_hd__inv_8"] == pytest.approx(12e-15)


def test_calculated_slew_is_the_driver_table_at_the_net_and_the_pin():
    corner = "tt_025C_0v90"
    results = coupled.committed_results("lib", corner, GRIDS)
    pair = sample_pair(corner, net=3e-15, driver_slew=0.3e-9)
    tables = results[NAND2_1].tables["B-Y-A1"]
    pin = results[INV_8].capacitance["A"]
    assert coupled.calculated_slews(pair, results) == pytest.approx(
        tuple(tables.at("slew", edge, 0.3e-9, 3e-15 + pin[edge]) for edge in coupled.EDGES))


# Listing and refusal by receiver state, edge and slew interval

SLEWS = [0.01e-9, 0.1e-9, 1e-9, 10e-9]


@pytest.mark.parametrize("slew, interval", [(0.005e-9, "below"), (0.01e-9, "0"), (0.05e-9, "0"), (0.1e-9, "0"),
                                            (0.2e-9, "1"), (9e-9, "2"), (10e-9, "2"), (11e-9, "above")])
def test_slew_interval(slew, interval):
    assert driver_model.slew_interval(SLEWS, slew) == interval


def test_listed_stage_refuses_a_stage_in_its_interval_only(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("heskew-stage:tt_025C_0v90:inv_8/A-Y/fall/2  ratio 1.31 at 14.9 ns\nheskew-case:other words\n")
    listed = driver_model.listed_stages(pending)
    assert listed == {("tt_025C_0v90", "inv_8/A-Y/fall/2"): "ratio 1.31 at 14.9 ns"}
    with pytest.raises(driver_model.DriverModelError, match="lists inv_8/A-Y/fall/2 at tt_025C_0v90"):
        driver_model.refuse_stage("tt_025C_0v90", state(INV_8), "fall", 5e-9, SLEWS, listed)
    driver_model.refuse_stage("tt_025C_0v90", state(INV_8), "fall", 0.5e-9, SLEWS, listed)
    driver_model.refuse_stage("tt_025C_0v90", state(INV_8), "rise", 5e-9, SLEWS, listed)
    driver_model.refuse_stage("tt_025C_1v80", state(INV_8), "fall", 5e-9, SLEWS, listed)
    assert driver_model.sigma_left_out(listed) == {("tt_025C_0v90", "inv_8", "A-Y", "fall")}


@pytest.mark.parametrize("row", ["heskew-stage:tt_025C_0v90:inv_8/A-Y/fall", "heskew-stage:tt_025C_0v90:inv_8/A-Y/up/2",
                                 "heskew-stage:tt_025C_0v90:inv_8/A-Y/fall/x"])
def test_garbled_stage_row_fails(tmp_path, row):
    pending = tmp_path / "pending"
    pending.write_text(f"{row}  reason\n")
    with pytest.raises(driver_model.DriverModelError, match="is not heskew-stage"):
        driver_model.listed_stages(pending)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(driver_model.DriverModelError, match="missing"):
        driver_model.listed_stages(tmp_path / "nothing")


def test_sigma_groups_leave_only_the_listed_edge():
    fitted = {("inv_8", "A-Y"): {kind: {"grid": ([1], [1]), "mean_shift": [[1]], "std_dev": [[2]], "skewness": [[3]]}
                                 for kind in ("cell_rise", "cell_fall", "rise_transition")}}
    found = lvf.without_sigma(fitted, "tt_025C_0v90", {("tt_025C_0v90", "inv_8", "A-Y", "fall"), ("tt_025C_1v80", "inv_8", "A-Y", "rise")})
    assert "cell_fall" not in found["inv_8", "A-Y"]
    assert set(found["inv_8", "A-Y"]["cell_rise"]) == {"grid", "mean_shift", "std_dev", "skewness"}
    assert set(found["inv_8", "A-Y"]["rise_transition"]) == {"grid", "mean_shift", "std_dev", "skewness"}
    assert set(fitted["inv_8", "A-Y"]["cell_fall"]) == {"grid", "mean_shift", "std_dev", "skewness"}


# The gate of make pairs

def gate_rows(ratios, corner="tt_025C_0v90", slew=0.5e-9):
    rows = []
    for number, cell in enumerate(study.CELLS):
        for receiver in study.RECEIVERS:
            for point in coupled.POINTS:
                for edge in coupled.EDGES:
                    ratio = ratios.get((number, arcs.short_name(receiver), point, edge), 1.0)
                    row = {"corner": corner, "driver": f"{arcs.short_name(cell)}/X", "receiver": f"{arcs.short_name(receiver)}/Y",
                           "point": point, "input_edge": edge, "output_edge": "fall" if edge == "rise" else "rise", "slew": slew,
                           "samples": coupled.SAMPLES}
                    for source in coupled.CANDIDATES:
                        row |= {f"{source}_ratio": ratio, f"{source}_low": ratio - 0.01, f"{source}_high": ratio + 0.01}
                    rows.append(row)
    return rows


def test_stage_gate_holds_ten_percent_both_ways():
    lines, failed = accuracy.stage_gate(gate_rows({(0, "inv_8", "light", "rise"): 1.0999, (1, "inv_8", "path", "fall"): 0.9001}),
                                        ["tt_025C_0v90"], {}, GRIDS, "waveform")
    assert failed == [] and any("worst ratio 1.100" in line for line in lines)
    for ratio in (1.1001, 0.8999):
        _, failed = accuracy.stage_gate(gate_rows({(2, "fa_1", "heavy", "fall"): ratio}), ["tt_025C_0v90"], {}, GRIDS, "waveform")
        assert len(failed) == 1 and "fa_1/Y/rise/2" in failed[0] and "a21oi_1/X heavy fall" in failed[0]


def test_stage_gate_wants_misses_listed_and_listings_missed():
    rows = gate_rows({(0, "inv_8", "middle", "rise"): 0.7})
    listed = {("tt_025C_0v90", "inv_8/Y/fall/3"): "0.70"}
    assert accuracy.stage_gate(rows, ["tt_025C_0v90"], listed, GRIDS, "active")[1] == []
    _, failed = accuracy.stage_gate(gate_rows({}), ["tt_025C_0v90"], listed, GRIDS, "active")
    assert "no point of the study misses there" in failed[0]
    _, failed = accuracy.stage_gate(rows, ["tt_025C_0v90"], {("tt_025C_0v90", "inv_8/Y/fall/2"): "0.70"}, GRIDS, "active")
    assert len(failed) == 2


def test_stage_gate_fails_on_a_short_repeated_or_unknown_study():
    rows = gate_rows({})
    _, failed = accuracy.stage_gate(rows[:-1], ["tt_025C_0v90"], {}, GRIDS, "waveform")
    assert any("not 384" in line for line in failed)
    _, failed = accuracy.stage_gate(rows + rows[:1], ["tt_025C_0v90"], {}, GRIDS, "waveform")
    assert any("twice" in line for line in failed)
    _, failed = accuracy.stage_gate(rows, ["tt_025C_0v90", "tt_025C_1v80"], {}, GRIDS, "waveform")
    assert any("tt_025C_1v80: 0 points" in line for line in failed)
    _, failed = accuracy.stage_gate(rows + gate_rows({}, corner="nokit_corner"), ["tt_025C_0v90"], {}, GRIDS, "waveform")
    assert any("a corner outside the study" in line for line in failed)
    short = [dict(row, samples=199) if number == 5 else row for number, row in enumerate(rows)]
    assert any("199 samples" in line for line in accuracy.stage_gate(short, ["tt_025C_0v90"], {}, GRIDS, "waveform")[1])


def test_garbled_study_file_fails(tmp_path):
    path = tmp_path / "coupled.csv"
    path.write_text(f"# {coupled.GENERATOR}\ncorner,driver\ntt_025C_0v90,inv_8\n")
    with pytest.raises(Exception, match="columns"):
        coupled.read_rows(path)
    with pytest.raises(Exception, match="missing"):
        coupled.read_rows(tmp_path / "none.csv")


# Decks in ngspice

def run_sources(pair, count, common=None, quiet_receiver=False):
    kit = kit_module.find()
    corner = kit_module.corner(pair.corner)
    runner = coupled.Runner(kit, corner, Path("build"), 2)
    texts = {source: coupled.deck_text(kit, corner, pair, [slot] * count, pair.settle, pair.step, runner.models, runner.quiet,
                                       coupled.seed(pair, 0), common=common)
             for source, slot in coupled.source_slots(pair).items()}
    if quiet_receiver:
        texts = {source: text.replace(f" {INV_8}\n", f" {coupled.quiet_name(INV_8)}\n") for source, text in texts.items()}
    outcomes = run_decks([Deck(source, text, runner.transistors(pair, [None] * count)) for source, text in texts.items()],
                         workers=2, run_root="build/run", cache_root="build/cache")
    return {source: coupled.read_slots(outcome.measures, count) for source, outcome in zip(texts, outcomes)}


@pytest.mark.slow
def test_every_source_gives_the_same_delays_on_one_common_edge():
    found = run_sources(sample_pair(), 4, common=(0.1e-9, 0.1e-9))
    delays = {source: [slot.pin_delay[edge] for slot in slots for edge in coupled.EDGES] for source, slots in found.items()}
    assert len(set(map(tuple, delays.values()))) == 1
    assert np.std(delays["coupled"][::2]) > 0.05e-12


@pytest.mark.slow
def test_with_both_cells_quiet_the_arrival_does_not_spread():
    found = run_sources(sample_pair(), 8, quiet_receiver=True)
    for edge in coupled.EDGES:
        assert np.std([slot.arrival[edge] for slot in found["coupled"]], ddof=1) < 0.01e-12
    drawn = run_sources(sample_pair(), 8)
    assert np.std([slot.arrival["rise"] for slot in drawn["coupled"]], ddof=1) > 0.3e-12


def test_stage_gate_takes_a_partial_corner_only_while_it_is_partial(tmp_path):
    rows = gate_rows({})
    lines, failed = accuracy.stage_gate(rows[:40], ["tt_025C_0v90"], {}, GRIDS, "waveform", partial={"tt_025C_0v90"})
    assert failed == [] and "partial, 40 of 384" in lines[0]
    _, failed = accuracy.stage_gate(rows, ["tt_025C_0v90"], {}, GRIDS, "waveform", partial={"tt_025C_0v90"})
    assert "listed as partial but the study holds all 384" in failed[0]
    _, failed = accuracy.stage_gate(gate_rows({(0, "inv_8", "light", "rise"): 1.2})[:40], ["tt_025C_0v90"], {}, GRIDS,
                                    "waveform", partial={"tt_025C_0v90"})
    assert "not listed" in failed[0]
    pending = tmp_path / "pending"
    pending.write_text("heskew-study:tt_025C_1v80  12 of 48 pairs run\n")
    assert driver_model.listed_partial(pending) == {"tt_025C_1v80": "12 of 48 pairs run"}
    pending.write_text("heskew-study:tt_025C_1v80:more  12 of 48 pairs run\n")
    with pytest.raises(driver_model.DriverModelError, match="is not heskew-study:CORNER"):
        driver_model.listed_partial(pending)


def test_pairs_check_fails_on_an_unlisted_miss_and_passes_on_the_committed_list(tmp_path, capsys):
    from heskew import cli
    empty = tmp_path / "pending"
    empty.write_text("# nothing listed\n")
    assert cli.main(["--pending", str(empty), "pairs-check", "--no-rerun"]) == 1
    assert "not listed" in capsys.readouterr().err
    assert cli.main(["--pending", "signoff/pending", "pairs-check", "--no-rerun"]) == 0
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    (garbled / "coupled.csv").write_text(f"# {coupled.GENERATOR}\ncorner,driver\ntt_025C_0v90,inv_8\n")
    assert cli.main(["--pending", "signoff/pending", "pairs-check", "--no-rerun", "--moments", str(garbled)]) == 1


def test_rerun_without_its_committed_set_up_fails(tmp_path):
    folder = tmp_path / "moments"
    folder.mkdir()
    (folder / "coupled_rerun.csv").write_text(Path("moments/coupled_rerun.csv").read_text())
    with pytest.raises(coupled.CoupledError, match="coupled_rerun.json is missing"):
        coupled.rerun_check(kit_module.find(), folder, GRIDS, "lib", tmp_path / "build", "waveform")
    (folder / "coupled_rerun.json").write_text('{"label": "x"}')
    with pytest.raises(coupled.CoupledError, match="does not name its generator"):
        coupled.rerun_check(kit_module.find(), folder, GRIDS, "lib", tmp_path / "build", "waveform")
    (folder / "coupled_rerun.csv").write_text("corner,pair\n")
    with pytest.raises(Exception, match="generator"):
        coupled.rerun_check(kit_module.find(), folder, GRIDS, "lib", tmp_path / "build", "waveform")


def test_stage_gate_reports_the_worst_ratio_in_either_order():
    for first, second in ((1.08, 0.85), (0.85, 1.08)):
        rows = gate_rows({(0, "inv_8", "light", "rise"): first, (3, "fa_1", "heavy", "fall"): second})
        lines, _ = accuracy.stage_gate(rows, ["tt_025C_0v90"], {}, GRIDS, "waveform")
        assert any("waveform: worst ratio 0.850" in line for line in lines)


def second_simulation(pair, kit, corner):
    from heskew import chain
    from heskew.paths import Path as ChainPath, Stage
    stages = (Stage(pair.driver.cell, pair.driver.related_pin, pair.driver.pin, pair.driver.side, pair.net),
              Stage(pair.receiver.cell, pair.receiver.related_pin, pair.receiver.pin, pair.receiver.side, pair.receiver_load))
    path = ChainPath("pair", pair.driver_slew, stages)
    (nets,) = chain.run(kit, corner, [chain.Run(path, pair.driver_slew)], 5e-9, chain.model_lines(kit, corner),
                        "build/run", "build/cache", 2)
    return nets


@pytest.mark.slow
def test_coupled_arrival_and_floor_against_chain_decks():
    kit = kit_module.find()
    corner = kit_module.corner("tt_025C_1v80")
    pair = sample_pair()
    runner = coupled.Runner(kit, corner, Path("build"), 2)
    (figures,) = runner.run(coupled.with_steps([(pair, [coupled.Slot("coupled", (pair.driver_slew,) * 2)], 5e-9, 0.0, 1, False)], kit))
    nets = second_simulation(pair, kit, corner)
    for edge in coupled.EDGES:
        input_edge = pair.driver_edge(edge)
        chained = nets[2].time[pair.receiver.output_edge(edge)] - nets[0].time[input_edge]
        assert figures[0].arrival[edge] == pytest.approx(chained, rel=0.005)
        assert figures[0].net_slew[edge] == pytest.approx(nets[1].slew[edge], rel=0.01)

    # The committed floor of inv_8's pin behind buf_1 hands the same slew back through chain decks
    from heskew import chain
    from heskew.paths import Path as ChainPath, Stage
    floors = {(row["cell"], row["pin"], row["input_edge"]): row["floor"]
              for row in moments_table("moments/floors.csv") if row["corner"] == corner.name}
    floor = floors["inv_8", "A", "rise"]
    buffer = arcs.cell_arcs(coupled.ACTIVE_CELL)[0]
    inverter = state(INV_8)
    path = ChainPath("floor", floor, (Stage(buffer.cell, "A", "X", (), 0.0), Stage(INV_8, "A", "Y", (), middle_load(corner))))
    (nets,) = chain.run(kit, corner, [chain.Run(path, floor)], 5e-9, chain.model_lines(kit, corner), "build/run", "build/cache", 2)
    assert inverter.related_pin == "A"
    assert nets[1].slew["rise"] == pytest.approx(floor, rel=0.02)


def moments_table(path):
    from heskew import moments
    return moments.read_table(path, coupled.FLOOR_GENERATOR, coupled.FLOOR_COLUMNS, coupled.FLOOR_NUMBERS)


def middle_load(corner):
    loads = GRIDS[corner.name, "inv_8"][1]
    return math.sqrt(loads[0] * loads[-1])


def test_stage_gate_takes_each_receiver_on_the_model_of_its_tables():
    rows = gate_rows({(0, "inv_8", "light", "rise"): 1.0})
    for row in rows:
        if row["receiver"].startswith("inv_8") and row["driver"].startswith("inv_8") and row["point"] == "light":
            row["waveform_ratio"] = 1.3
    model = lambda cell, corner, edge: "active" if (cell, corner) == ("inv_8", "tt_025C_0v90") else "waveform"
    assert accuracy.stage_gate(rows, ["tt_025C_0v90"], {}, GRIDS, model)[1] == []
    _, failed = accuracy.stage_gate(rows, ["tt_025C_0v90"], {}, GRIDS, "waveform")
    assert len(failed) == 2 and all("inv_8/Y/" in line for line in failed)
    by_edge = lambda cell, corner, edge: "active" if (cell, corner, edge) == ("inv_8", "tt_025C_0v90", "rise") else "waveform"
    _, failed = accuracy.stage_gate(rows, ["tt_025C_0v90"], {}, GRIDS, by_edge)
    assert len(failed) == 1 and "inv_8/Y/fall/" in failed[0]


def join_rows(ratios):
    return [{"corner": "tt_025C_0v90", "cell": "inv_8", "state": "A-Y", "input_edge": edge, "input_slew": 1e-9, "load": load,
             "ratio": ratio, "low": ratio - 0.01, "high": ratio + 0.01, "run": "test"}
            for (edge, load), ratio in ratios.items()]


def test_join_gate_holds_the_adopted_edge_only():
    models = {("inv_8", "tt_025C_0v90", "rise"): "active"}
    rows = join_rows({("fall", 1e-15): 1.0999, ("fall", 2e-15): 0.9001, ("rise", 1e-15): 0.877})
    lines, failed = accuracy.join_gate(rows, models)
    assert failed == [] and len(lines) == 3
    for ratio in (1.1001, 0.8999):
        _, failed = accuracy.join_gate(join_rows({("fall", 1e-15): ratio}), models)
        assert len(failed) == 1 and "rise output on the active driver" in failed[0]
    _, failed = accuracy.join_gate(join_rows({("rise", 1e-15): 1.0}), models)
    assert "without join points" in failed[0]
    assert accuracy.join_gate(rows, {})[1] == []


# The stronger active driver

def test_quiet_netlist_holds_the_stronger_buffer_at_the_quiet_multiplicity(tmp_path):
    kit = kit_module.find()
    text = coupled.quiet_netlist(kit, tmp_path).read_text()
    strong = coupled.ACTIVE_CELLS["strong"]
    assert strong not in arcs.CELLS
    body = text.split(f".subckt {coupled.quiet_name(strong)} ", 1)[1].split(".ends", 1)[0]
    assert body.count("mult=1e+12") == kit.transistors(strong) == 10


def test_strong_slots_drive_the_pin_from_the_stronger_buffer_after_the_last_receiver():
    pair = sample_pair(active_model="strong")
    texts = source_decks(pair)
    assert coupled.source_slots(pair)["active-rise"].model == "strong"
    order = coupled.check_pairing(texts)
    assert [name for name, _ in order] == ["xd0", "xr0", "xd1", "xr1", "xd2", "xr2"]
    _, after = coupled.instance_order(texts["active-fall"])
    assert {subcircuit for _, subcircuit in after} == {coupled.quiet_name(coupled.ACTIVE_CELLS["strong"])}
    _, after = coupled.instance_order(source_decks(sample_pair())["active-fall"])
    assert {subcircuit for _, subcircuit in after} == {coupled.quiet_name(coupled.ACTIVE_CELL)}


def test_strong_blocks_count_the_stronger_buffer():
    kit = kit_module.find()
    weak, strong = sample_pair(), sample_pair(active_model="strong")
    assert coupled.slot_transistors(kit, strong) - coupled.slot_transistors(kit, weak) == 10 - kit.transistors(coupled.ACTIVE_CELL)


def test_first_load_guess_grows_with_the_driver_strength():
    results = coupled.committed_results("lib", "tt_025C_0v90", GRIDS)
    pair = sample_pair("tt_025C_0v90", calculated=(2e-9, 2e-9))
    weak = coupled.table_guess(results, pair, 2e-9, "rise")
    strong = coupled.table_guess(results, coupled.replace(pair, active_model="strong"), 2e-9, "rise")
    pin = results[INV_8].capacitance["A"]["rise"]
    assert strong + pin == pytest.approx(coupled.ACTIVE_STRENGTH["strong"] * (weak + pin), rel=1e-9)


def test_floors_of_another_model_go_to_a_file_of_their_own(tmp_path):
    assert coupled.floors_path(tmp_path) == tmp_path / "floors.csv"
    assert coupled.floors_path(tmp_path, "strong") == tmp_path / "floors__strong.csv"
    pairs = coupled.floor_pairs("tt_025C_0v90", GRIDS, None, "strong")
    assert {pair.active_model for pair in pairs} == {"strong"} and pairs[0].driver.cell == coupled.ACTIVE_CELLS["strong"]


def test_join_gate_holds_each_edge_to_the_joins_of_its_own_model():
    models = {("inv_8", "tt_025C_0v90", "fall"): "strong"}
    weak = [dict(row, model="active") for row in join_rows({("rise", 1e-15): 0.877})]
    strong = [dict(row, model="strong") for row in join_rows({("rise", 1e-15): 0.95, ("rise", 2e-15): 1.02})]
    for rows in (weak + strong, strong + weak):
        lines, failed = accuracy.join_gate(rows, models)
        assert failed == [] and len(lines) == 3
    _, failed = accuracy.join_gate(weak, models)
    assert failed == ["inv_8 at tt_025C_0v90: fall output on the strong driver without join points"]
    for ratio in (1.1001, 0.8999):
        bad = [dict(row, model="strong") for row in join_rows({("rise", 1e-15): 1.0, ("rise", 2e-15): ratio})]
        for rows in (bad, bad[::-1]):
            _, failed = accuracy.join_gate(rows, models)
            assert len(failed) == 1 and "on the strong driver, but the join" in failed[0]
