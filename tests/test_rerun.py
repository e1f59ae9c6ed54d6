import math

import pytest

from heskew import rerun
from heskew.montecarlo import MonteCarloError


# Departure from the committed figures

FIGURES = {"mean_delay": 100e-12, "sigma_delay": 10e-12, "mean_slew": 80e-12, "sigma_slew": 8e-12}


def test_rerun_departure_just_inside_and_past_its_allowance():
    key = ("A-Y", 1e-9, 1e-15, "rise")
    inside = dict(FIGURES, mean_delay=100.99e-12)
    past = dict(FIGURES, mean_delay=101.01e-12)
    assert rerun.rerun_departure({key: inside}, {key: FIGURES})[0] < 1
    assert rerun.rerun_departure({key: past}, {key: FIGURES})[0] > 1

    # Below 50 ps the 0.5 ps floor rules
    small = dict(FIGURES, sigma_delay=10.49e-12)
    assert rerun.rerun_departure({key: small}, {key: FIGURES})[0] < 1
    assert rerun.rerun_departure({key: dict(FIGURES, sigma_delay=10.51e-12)}, {key: FIGURES})[0] > 1


def test_rerun_departure_takes_the_larger_in_either_order():
    one, two = ("A-Y", 1e-9, 1e-15, "rise"), ("A-Y", 2e-9, 1e-15, "rise")
    committed = {one: FIGURES, two: FIGURES}
    small, large = dict(FIGURES, mean_slew=80.5e-12), dict(FIGURES, mean_slew=81e-12)
    assert rerun.rerun_departure({one: small, two: large}, committed)[0] == pytest.approx(1.25)
    assert rerun.rerun_departure({one: large, two: small}, committed)[0] == pytest.approx(1.25)


def test_rerun_departure_refuses_missing_and_garbled_figures():
    key = ("A-Y", 1e-9, 1e-15, "rise")
    with pytest.raises(MonteCarloError):
        rerun.rerun_departure({}, {key: FIGURES})
    with pytest.raises(MonteCarloError):
        rerun.rerun_departure({key: dict(FIGURES, sigma_slew=math.nan)}, {key: FIGURES})
    with pytest.raises(MonteCarloError):
        rerun.rerun_departure({key: FIGURES, ("B-Y", 1e-9, 1e-15, "rise"): FIGURES}, {key: FIGURES})
