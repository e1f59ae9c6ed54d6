import math
import tomllib
from pathlib import Path

import pytest
from scipy.optimize import brentq

from heskew import decks, kit as kit_module, waveform
from heskew.arcs import ArcState
from heskew.waveform import Shape, ShapeError

from test_measurement import TAU, simulate_rc

SIGNOFF = Path(__file__).resolve().parent.parent / "signoff" / "heskew.toml"

# Unequal corners and slopes
BENT = Shape(((0.0, 0.0), (0.3, 0.1), (1.0, 0.6), (1.6, 0.9), (2.5, 1.0)))

# Crossings of BENT by hand
BENT_20 = 0.3 + 0.1 * 0.7 / 0.5
BENT_80 = 1.0 + 0.2 * 0.6 / 0.3


def crossing(points, share):
    return Shape(points).time_at(share)


def flat(points):
    return [value for point in points for value in point]


# Interpolation

def test_bent_shape_has_distinct_corners():
    times = [time for time, _ in BENT.points]
    shares = [share for _, share in BENT.points]
    slopes = [(s1 - s0) / (t1 - t0) for (t0, s0), (t1, s1) in zip(BENT.points, BENT.points[1:])]
    assert len(set(times)) == len(set(shares)) == 5
    assert len({round(slope, 9) for slope in slopes}) == 4


@pytest.mark.parametrize("share, time", [(0.05, 0.15), (0.2, BENT_20), (0.8, BENT_80), (0.95, 2.05)])
def test_time_at_off_the_corners_in_every_segment(share, time):
    assert BENT.time_at(share) == pytest.approx(time)


@pytest.mark.parametrize("time, share", [(0.15, 0.05), (BENT_20, 0.2), (BENT_80, 0.8), (2.05, 0.95)])
def test_share_at_off_the_corners_in_every_segment(time, share):
    assert BENT.share_at(time) == pytest.approx(share)


def test_share_at_holds_the_rails_outside_the_edge():
    assert BENT.share_at(-1.0) == 0.0
    assert BENT.share_at(3.0) == 1.0


def test_time_at_corners_and_ends():
    assert BENT.time_at(0.0) == 0.0
    assert BENT.time_at(0.6) == pytest.approx(1.0)
    assert BENT.time_at(1.0) == pytest.approx(2.5)


@pytest.mark.parametrize("share", [-0.01, 1.01, float("nan")])
def test_time_at_outside_the_swing_fails(share):
    with pytest.raises(ShapeError):
        BENT.time_at(share)


# Scaling to the table slew

def test_span_by_hand():
    assert BENT.span() == pytest.approx(BENT_80 - BENT_20)


def test_scaled_spans_the_slew_between_20_and_80():
    slew = 0.37e-9
    points = BENT.scaled(slew)
    assert points[0] == (0.0, 0.0)
    assert crossing(points, 0.8) - crossing(points, 0.2) == pytest.approx(slew, rel=1e-12)
    assert points[-1][0] == pytest.approx(2.5 * slew / (BENT_80 - BENT_20))


def test_scaled_with_half_derate():
    slew = 0.37e-9
    points = BENT.scaled(slew, derate=0.5)
    assert crossing(points, 0.8) - crossing(points, 0.2) == pytest.approx(0.5 * slew, rel=1e-12)


def test_scaled_with_10_and_90_thresholds():
    slew = 0.37e-9
    points = BENT.scaled(slew, 0.1, 0.9)
    assert points[0] == (0.0, 0.0)
    assert crossing(points, 0.9) - crossing(points, 0.1) == pytest.approx(slew, rel=1e-12)
    # 10% sits on a corner and 90% on another, so the factor is slew / 1.3
    assert crossing(points, 0.2) - crossing(points, 0.1) == pytest.approx(0.14 * slew / 1.3)


def test_scaled_starts_from_zero_when_the_shape_does_not():
    shifted = Shape(tuple((time + 4.0, share) for time, share in BENT.points))
    assert flat(shifted.scaled(1e-9)) == pytest.approx(flat(BENT.scaled(1e-9)))


def test_ramp_scales_to_the_full_swing_time():
    assert flat(waveform.RAMP.scaled(0.6e-9)) == pytest.approx(flat(((0.0, 0.0), (1e-9, 1.0))))


@pytest.mark.parametrize("slew", [0.0, -1e-9, float("nan")])
def test_scaled_refuses_a_slew_that_is_not_positive(slew):
    with pytest.raises(ShapeError):
        BENT.scaled(slew)


@pytest.mark.parametrize("slew, lower, upper, derate", [
    pytest.param(float("inf"), 0.2, 0.8, 1.0),
    pytest.param(1e-9, 0.2, 0.8, 0.0),
    pytest.param(1e-9, 0.2, 0.8, -1.0),
    pytest.param(1e-9, 0.2, 0.8, float("nan")),
    pytest.param(1e-9, 0.8, 0.2, 1.0),
    pytest.param(1e-9, 0.5, 0.5, 1.0),
])
def test_scaled_refuses_a_bad_derate_or_thresholds(slew, lower, upper, derate):
    with pytest.raises(ShapeError):
        BENT.scaled(slew, lower, upper, derate)


def test_normalised_centres_the_edge_on_50_percent():
    shape = BENT.normalised()
    assert shape.time_at(0.5) == pytest.approx(0.0, abs=1e-12)
    assert shape.span() == pytest.approx(1.0)
    assert shape.time_at(0.0) == pytest.approx((0.0 - BENT.time_at(0.5)) / (BENT_80 - BENT_20))


# Invalid shapes

@pytest.mark.parametrize("points", [
    ((0.0, 0.0), (0.5, 0.4), (0.5, 0.8), (1.0, 1.0)),
    ((0.0, 0.0), (0.6, 0.4), (0.5, 0.8), (1.0, 1.0)),
    ((0.0, 0.0), (0.5, 0.4), (0.7, 0.4), (1.0, 1.0)),
    ((0.0, 0.0), (0.5, 0.6), (0.7, 0.4), (1.0, 1.0)),
    ((0.0, 0.1), (0.5, 0.4), (1.0, 1.0)),
    ((0.0, 0.0), (0.5, 0.4), (1.0, 0.9)),
    ((0.0, 0.0), (float("nan"), 0.4), (1.0, 1.0)),
    ((0.0, 0.0), (0.5, float("nan")), (1.0, 1.0)),
    ((0.0, 0.0), (float("inf"), 1.0)),
    ((0.0, 0.0),),
])
def test_invalid_shape_fails(points):
    with pytest.raises(ShapeError):
        Shape(points)


# Reading a driver file

def test_read_a_written_shape(tmp_path):
    path = tmp_path / "bent.toml"
    path.write_text("points = [[0, 0], [0.3, 0.1], [1.0, 0.6], [1.6, 0.9], [2.5, 1]]\n")
    assert waveform.read(path) == BENT


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(ShapeError, match="missing"):
        waveform.read(tmp_path / "absent.toml")


@pytest.mark.parametrize("text", [
    "points = [[0, 0], [1,\n",
    "shape = [[0, 0], [1, 1]]\n",
    "points = [[0, 0], [1, 0.9]]\n",
    "points = [[0, 0, 0.5], [1, 1]]\n",
    "points = [0, 1]\n",
    'points = [["zero", 0], [1, 1]]\n',
    "",
])
def test_read_garbled_file_fails(tmp_path, text):
    path = tmp_path / "garbled.toml"
    path.write_text(text)
    with pytest.raises(ShapeError, match="garbled"):
        waveform.read(path)


def test_driver_file_matches_signoff_waveform():
    driver = waveform.read(waveform.DRIVER_FILE)
    models = tomllib.loads(SIGNOFF.read_text()).get("models", {})
    assert "waveform" in models, f"{SIGNOFF} gives no [models] waveform to compare with {waveform.DRIVER_FILE}"
    given = models["waveform"]
    points = given["points"] if isinstance(given, dict) else given
    assert Shape(tuple(tuple(point) for point in points)) == driver


# Shapes from measured edges

def test_from_levels_on_a_known_edge():
    shape = waveform.from_levels([1.0, 1.4, 2.0, 3.0], [0.1, 0.3, 0.6, 0.8])
    expected = ((0.8, 0.0), (1.0, 0.1), (1.4, 0.3), (2.0, 0.6), (3.0, 0.8), (4.0, 1.0))
    assert flat(shape.points) == pytest.approx(flat(expected))


def test_from_levels_recovers_an_edge_crossed_in_every_segment():
    # Two crossings in the first and in the last segment carry the extension to the true ends
    edge = Shape(tuple((1e-9 + 2e-10 * time, share) for time, share in BENT.points))
    levels = [0.02, 0.05, 0.1, 0.6, 0.9, 0.95, 0.98]
    shape = waveform.from_levels([edge.time_at(level) for level in levels], levels)
    for share in (0.0, 0.03, 0.35, 0.75, 0.99, 1.0):
        assert shape.time_at(share) == pytest.approx(edge.time_at(share), rel=1e-9)


@pytest.mark.parametrize("times, levels", [
    ([1.0, None, 3.0], [0.2, 0.5, 0.8]),
    ([1.0, float("nan"), 3.0], [0.2, 0.5, 0.8]),
    ([1.0, 3.0], [0.2, 0.8]),
    ([1.0, 2.0, 3.0], [0.2, 0.5]),
    ([1.0, 2.5, 2.0], [0.2, 0.5, 0.8]),
])
def test_from_levels_refuses_a_broken_edge(times, levels):
    with pytest.raises(ShapeError):
        waveform.from_levels(times, levels)


def edge(before, after, scale=1.0, offset=0.0):
    """A normalised edge that differs from the others only below 20% and above 80%."""
    points = ((before, 0.0), (-0.5, 0.2), (0.0, 0.5), (0.5, 0.8), (after, 1.0))
    return Shape(tuple((offset + scale * time, share) for time, share in points))


SHARES = (0.0, 0.2, 0.5, 0.8, 1.0)


def test_median_shape_takes_the_median_at_each_share():
    # The median start and the median end come from different edges
    shapes = [edge(-1.0, 0.9, 2e-10, 1e-9), edge(-0.7, 1.5, 5e-10), edge(-0.6, 0.6, 1.0, -3.0)]
    expected = ((-0.7, 0.0), (-0.5, 0.2), (0.0, 0.5), (0.5, 0.8), (0.9, 1.0))
    assert flat(waveform.median_shape(shapes, SHARES).points) == pytest.approx(flat(expected))
    assert flat(waveform.median_shape(shapes[::-1], SHARES).points) == pytest.approx(flat(expected))


def test_median_shape_of_two_takes_their_mean():
    shapes = [edge(-1.0, 0.6), edge(-0.6, 1.0, 3e-10)]
    expected = ((-0.8, 0.0), (-0.5, 0.2), (0.0, 0.5), (0.5, 0.8), (0.8, 1.0))
    assert flat(waveform.median_shape(shapes, SHARES).points) == pytest.approx(flat(expected))
    assert flat(waveform.median_shape(shapes[::-1], SHARES).points) == pytest.approx(flat(expected))


def test_median_shape_is_normalised():
    shapes = [BENT, edge(-1.0, 0.9), edge(-0.6, 0.6)]
    shape = waveform.median_shape(shapes, (0.0, 0.1, 0.2, 0.5, 0.8, 0.9, 1.0))
    assert shape.time_at(0.5) == pytest.approx(0.0, abs=1e-12)
    assert shape.span() == pytest.approx(1.0)


def test_median_shape_refuses_no_edges_or_open_shares():
    with pytest.raises(ShapeError):
        waveform.median_shape([], SHARES)
    with pytest.raises(ShapeError):
        waveform.median_shape([BENT], (0.0, 0.5, 0.9))
    with pytest.raises(ShapeError):
        waveform.median_shape([BENT], (0.1, 0.5, 1.0))


# Shaped source into an RC low-pass

# Fast start, long tail
TAILED = Shape(((0.0, 0.0), (0.3, 0.6), (0.6, 0.85), (2.0, 1.0)))
TAILED_SPAN = (0.3 + 0.3 * 0.2 / 0.25) - 0.2 * 0.3 / 0.6


def ramp_response(u):
    return u - TAU * (1 - math.exp(-u / TAU)) if u > 0 else 0.0


def rc_output(u, points):
    """Share of the swing at the RC output, as one ramp response from every change of input slope."""
    slopes = [(s1 - s0) / (t1 - t0) for (t0, s0), (t1, s1) in zip(points, points[1:])]
    changes = [b - a for a, b in zip([0.0, *slopes], [*slopes, 0.0])]
    return sum(change * ramp_response(u - time) for change, (time, _) in zip(changes, points))


def rc_figures(points):
    def crossing(share):
        return brentq(lambda u: rc_output(u, points) - share, 0, 50 * TAU, xtol=1e-16)

    return crossing(0.5) - Shape(points).time_at(0.5), crossing(0.8) - crossing(0.2)


def test_stimulus_carries_the_shape_scaled_by_hand():
    slew = 0.5e-9
    stimulus = decks.stimulus(slew, 2e-9, shapes=TAILED)
    by_hand = [(time * slew / TAILED_SPAN, share) for time, share in TAILED.points]
    for edge in stimulus.edges:
        assert flat(edge) == pytest.approx(flat(by_hand), rel=1e-12)


def test_ramp_of_the_same_slew_lands_far_from_the_shaped_source():
    slew = 0.5e-9
    shaped, _ = rc_figures([(time * slew / TAILED_SPAN, share) for time, share in TAILED.points])
    ramp, _ = rc_figures(waveform.RAMP.scaled(slew))
    assert abs(ramp / shaped - 1) > 0.02


def test_shaped_source_into_rc_matches_the_hand_calculation(tmp_path):
    header = kit_module.find().header
    lower, upper = header.threshold("slew_lower", "rise"), header.threshold("slew_upper", "rise")
    assert (lower, upper) == (0.2, 0.8) and header.threshold("input", "rise") == 0.5
    slew = 0.5e-9
    delay, output_slew = rc_figures([(time * slew / TAILED_SPAN, share) for time, share in TAILED.points])
    stimulus = decks.stimulus(slew, decks.settle_time([(delay, output_slew)]), 0, lower, upper,
                              float(header.conventions["slew_derate_from_library"]), TAILED)
    result = simulate_rc("shaped-rc", stimulus, ArcState("rc", "A", "Y", "positive_unate"), header, tmp_path)
    for edge in ("rise", "fall"):
        assert result.measures[f"delay_0_{edge}"] == pytest.approx(delay, rel=5e-3)
        assert result.measures[f"slew_0_{edge}"] == pytest.approx(output_slew, rel=5e-3)


def test_true_and_false_are_no_shape_points():
    with pytest.raises(ShapeError, match="true or false"):
        Shape(((0, 0), (True, 1)))
