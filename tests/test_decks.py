import pytest

from heskew import decks, waveform
from heskew.arcs import ArcState
from heskew.decks import StimulusError


def test_ramp_spans_the_table_slew_between_thresholds():
    assert decks.ramp_time(0.6e-9) == pytest.approx(1e-9)
    with pytest.raises(StimulusError):
        decks.ramp_time(0.0)


def test_top_slew_at_lightest_load_puts_second_edge_after_first_ramp():
    # nand3_2 at 1.8 V, 1.5 ns slew, 0.5 fF: the edges are fast against the 2.5 ns ramp
    settle = decks.settle_time([(0.27e-9, 0.16e-9), (0.01e-9, 0.15e-9)])
    stimulus = decks.stimulus(1.5e-9, settle, shapes=waveform.RAMP)
    assert stimulus.edge_time(0) == pytest.approx(2.5e-9)
    (_, _), (start, low), (top, high), (fall, held), (end, last) = stimulus.points(1.8)
    assert top == pytest.approx(start + 2.5e-9) and high == held == 1.8
    assert fall >= top + 1e-9
    assert stimulus.stop >= end + settle


def test_settle_uses_the_slower_edge_in_either_order():
    fast, slow = (0.1e-9, 0.1e-9), (0.3e-9, 0.2e-9)
    assert decks.settle_time([fast, slow]) == pytest.approx(2.5e-9)
    assert decks.settle_time([slow, fast]) == pytest.approx(2.5e-9)


def test_settle_counts_a_negative_delay_by_its_size():
    assert decks.settle_time([(-0.15e-9, 0.1e-9), (0.1e-9, 0.1e-9)]) == pytest.approx(1.25e-9)


def test_settle_floor_just_either_side():
    assert decks.settle_time([(0.1e-9, 0.1e-9 - 1e-15)]) == decks.LEAST_SETTLE
    assert decks.settle_time([(0.1e-9, 0.1e-9 + 1e-15)]) > decks.LEAST_SETTLE


@pytest.mark.parametrize("edges", [[], [(float("nan"), 1e-10)], [(1e-10, -1e-12)]])
def test_settle_refuses_bad_edges(edges):
    with pytest.raises(StimulusError):
        decks.settle_time(edges)


def test_source_times_must_increase():
    decks.check_increasing([0.0, 1e-10, 2e-10])
    with pytest.raises(StimulusError, match="increase"):
        decks.check_increasing([0.0, 1e-10, 1e-10])
    with pytest.raises(StimulusError, match="increase"):
        decks.Stimulus(1e-10, (waveform.RAMP.scaled(1e-10),) * 2, -5e-10, 0).pwl(1.8)


def test_split_at_the_transistor_cap():
    points = list(range(50))
    assert [len(group) for group in decks.split(points, 16, 400)] == [25, 25]
    assert [len(group) for group in decks.split(points, 16, 399)] == [24, 24, 2]
    assert len(decks.split(points, 400, 400)) == 50
    with pytest.raises(StimulusError, match="over the cap"):
        decks.split(points, 401, 400)


def test_ports_tie_side_inputs_to_their_rails():
    state = ArcState("sky130_fd_sc_hd__nand3_2", "B", "Y", "negative_unate", (("A", 1), ("C", 0)))
    text = decks.ports(["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"], state, 3, ["Y"])
    assert text == "vpwr a3 vgnd vgnd vgnd vpwr vpwr y3"
    with pytest.raises(StimulusError):
        decks.ports(["A", "B", "D"], state, 3, ["Y"])


def test_templates_set_temperature_and_are_present():
    assert ".temp {temp}" in decks.template("nominal.sp")
    with pytest.raises(FileNotFoundError):
        decks.template("missing.sp")


# Window rungs

@pytest.mark.parametrize("window, expected", [(1e-9, 1e-9), (1.0001e-9, 2 ** 0.25 * 1e-9), (2 ** 0.25 * 1e-9, 2 ** 0.25 * 1e-9),
                                              (2 ** 0.25 * 1.0001e-9, 2 ** 0.5 * 1e-9), (3e-9, 2 ** 1.75 * 1e-9), (0.3e-9, 2 ** -1.5 * 1e-9)])
def test_rung_is_the_least_rung_at_or_above(window, expected):
    assert decks.rung(window) == pytest.approx(expected, rel=1e-12)


def test_windows_a_little_apart_share_a_rung():
    assert decks.rung(2.5e-9) == decks.rung(2.5e-9 * 1.001) == decks.rung(2.5e-9 * 0.999)


@pytest.mark.parametrize("window", [0.0, -1e-9, float("nan"), float("inf")])
def test_rung_refuses_bad_windows(window):
    with pytest.raises(StimulusError):
        decks.rung(window)
