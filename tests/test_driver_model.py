import math

import pytest

from heskew import arcs, driver_model, waveform

# A slow tail: 20 to 80% in 1 ns, then 0.8 to 1 in 2 ns
TAILED = waveform.Shape(((0.0, 0.0), (0.2e-9, 0.2), (1.2e-9, 0.8), (3.2e-9, 1.0)))


def test_effective_slew_of_a_ramp_into_a_ramp_is_its_slew():
    edge = waveform.Shape(((0.0, 0.0), (2e-9, 1.0)))
    # 20 to 80% of that ramp takes 1.2 ns
    assert driver_model.effective_slew(edge, waveform.RAMP, 0.5) == pytest.approx(1.2e-9)
    assert driver_model.effective_slew(edge, waveform.RAMP, 0.3) == pytest.approx(1.2e-9)


def test_effective_slew_follows_the_band_by_hand():
    # Band 0.6 to 0.8 of the tailed edge takes 1/3 ns, and the ramp crosses it in a third of its 20 to 80% time
    assert driver_model.effective_slew(TAILED, waveform.RAMP, 0.7) == pytest.approx(1e-9)
    # Band 0.78 to 0.98: 0.02 at 1/0.6 ns per unit share and 0.18 at 10 ns per unit share
    expected = (0.02 / 0.6 * 1e-9 + 0.18 * 10e-9) / (0.2 / 0.6)
    assert driver_model.effective_slew(TAILED, waveform.RAMP, 0.88) == pytest.approx(expected)


def test_band_is_moved_inwards_at_either_end():
    assert driver_model.band_edges(0.5) == pytest.approx((0.4, 0.6))
    assert driver_model.band_edges(1.0) == pytest.approx((0.78, 0.98))
    assert driver_model.band_edges(0.0) == pytest.approx((0.02, 0.22))
    assert driver_model.band_edges(0.12) == pytest.approx((0.02, 0.22))
    assert driver_model.band_edges(0.121) == pytest.approx((0.021, 0.221))


@pytest.mark.parametrize("share", [-0.001, 1.001, math.nan, math.inf])
def test_share_outside_the_swing_fails(share):
    with pytest.raises(driver_model.DriverModelError, match="outside"):
        driver_model.band_edges(share)


def test_band_wider_than_the_swing_fails():
    with pytest.raises(driver_model.DriverModelError, match="band"):
        driver_model.band_edges(0.5, 0.5)


def test_input_share_runs_with_the_input_edge():
    assert driver_model.input_share(0.3, 0.9, "rise") == pytest.approx(1 / 3)
    assert driver_model.input_share(0.3, 0.9, "fall") == pytest.approx(2 / 3)
    assert driver_model.input_share(0.0, 0.9, "fall") == 1.0
    with pytest.raises(driver_model.DriverModelError, match="outside"):
        driver_model.input_share(0.9001, 0.9, "rise")
    with pytest.raises(driver_model.DriverModelError, match="neither"):
        driver_model.input_share(0.3, 0.9, "up")
