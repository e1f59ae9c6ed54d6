import math

import pytest
from scipy.optimize import brentq

from heskew import decks, kit as kit_module, waveform
from heskew.arcs import ArcState
from heskew.runner import Deck, run_decks

VDD = 1.8
R, C = 1e3, 1e-12
TAU = R * C


@pytest.fixture(scope="module")
def header():
    return kit_module.find().header


def rc_output(u, ramp):
    """Output of an RC low-pass driven by a 0 to VDD ramp lasting ramp, u seconds after the ramp starts."""
    if u <= ramp:
        return VDD / ramp * (u - TAU * (1 - math.exp(-u / TAU)))
    return VDD - VDD / ramp * TAU * (math.exp(ramp / TAU) - 1) * math.exp(-u / TAU)


def crossing(level, ramp):
    return brentq(lambda u: rc_output(u, ramp) - level * VDD, 0, 50 * TAU, xtol=1e-16)


def hand_figures(slew):
    ramp = decks.ramp_time(slew)
    delay = crossing(0.5, ramp) - ramp / 2
    return delay, crossing(0.8, ramp) - crossing(0.2, ramp)


def plain_deck(title, body, stop, measures):
    return "\n".join([f"* {title}", "vgnd vgnd 0 0", *body, f".tran {stop / 2000:.4e} {stop:.6e}", *measures, ".end"])


def simulate_rc(name, stimulus, state, header, tmp_path):
    """One source into the RC low-pass, timed by the deck measurements of an arc state."""
    body = [f"v0 a0 vgnd pwl({stimulus.pwl(VDD)})", f"r0 a0 y0 {R}", f"c0 y0 vgnd {C}"]
    text = plain_deck(name, body, stimulus.stop, decks.timing_measures(state, 0, header, VDD))
    (result,) = run_decks([Deck(name, text, 0)], workers=1, run_root=tmp_path / "run", cache_root=tmp_path / "cache")
    assert result.ok, result.error
    return result


def test_ramp_into_rc_matches_the_hand_calculation(header, tmp_path):
    slew = 0.3e-9
    delay, output_slew = hand_figures(slew)
    settle = decks.settle_time([(delay, output_slew)])
    stimulus = decks.stimulus(slew, settle, shapes=waveform.RAMP)
    result = simulate_rc("rc", stimulus, ArcState("rc", "A", "Y", "positive_unate"), header, tmp_path)
    for edge in ("rise", "fall"):
        assert result.measures[f"delay_0_{edge}"] == pytest.approx(delay, rel=5e-3)
        assert result.measures[f"slew_0_{edge}"] == pytest.approx(output_slew, rel=5e-3)
    # The hand figures themselves: delay near tau ln 2 less half the ramp's lag, slew near tau ln 4
    assert 0.55 * TAU < delay < 0.75 * TAU
    assert 1.2 * TAU < output_slew < 1.45 * TAU


def test_swapped_sense_reads_far_from_the_hand_calculation(header, tmp_path):
    slew = 0.3e-9
    delay, output_slew = hand_figures(slew)
    stimulus = decks.stimulus(slew, decks.settle_time([(delay, output_slew)]), shapes=waveform.RAMP)
    result = simulate_rc("rc-swapped", stimulus, ArcState("rc", "A", "Y", "negative_unate"), header, tmp_path)
    assert abs(result.measures["delay_0_fall"] - delay) > stimulus.settle


@pytest.mark.parametrize("text", ["", "* title only\n.end", "* garbled\nv0 a0 0 pwl(0 0 1n\nr0 a0 y0 1k\nq9 nonsense\n.tran 1p 1n\n.end"])
def test_empty_and_garbled_decks_fail(tmp_path, text):
    (result,) = run_decks([Deck("bad", text, 0)], workers=1, run_root=tmp_path / "run", cache_root=tmp_path / "cache")
    assert not result.ok and result.error
