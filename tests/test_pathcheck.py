import pytest

from heskew import pathcheck
from heskew.chain import ChainError
from heskew.pathcheck import Comparison

SPICE = 1e-9


def compare(opensta, spice=SPICE, edge="rise"):
    return Comparison("chain4_a", "tt_025C_1v80", edge, opensta, spice)


# Error sign

def test_opensta_above_spice_gives_a_positive_error():
    assert compare(1.2e-9).error == pytest.approx(0.2)
    assert compare(0.8e-9).error == pytest.approx(-0.2)


def test_key_names_the_gate_path_corner_and_edge():
    assert compare(1e-9, edge="fall").key == "heskew-gate:path-opensta:chain4_a/tt_025C_1v80/fall"


# Limit

@pytest.mark.parametrize("opensta", [SPICE * 1.1001, SPICE * 0.8999])
def test_just_past_ten_percent_misses(opensta):
    (missed,) = pathcheck.misses([compare(opensta)])
    assert abs(missed.error) * 100 == pytest.approx(10.01)


@pytest.mark.parametrize("opensta", [SPICE * 1.0999, SPICE * 0.9001])
def test_just_inside_ten_percent_passes(opensta):
    assert pathcheck.misses([compare(opensta)]) == []


def test_misses_keep_only_the_paths_past_the_limit_in_either_order():
    inside, over, under = compare(1.0999e-9, edge="rise"), compare(1.1001e-9, edge="fall"), compare(0.8999e-9, edge="fall")
    assert pathcheck.misses([inside, over, under]) == [over, under]
    assert pathcheck.misses([under, over, inside]) == [under, over]


def test_limit_can_be_tightened():
    assert pathcheck.misses([compare(1.0501e-9)], limit_pct=5) == [compare(1.0501e-9)]
    assert pathcheck.misses([compare(1.0499e-9)], limit_pct=5) == []


# Broken inputs

@pytest.mark.parametrize("spice", [0.0, -1e-12, float("nan")])
def test_non_positive_spice_delay_fails(spice):
    with pytest.raises(ChainError, match="not a positive number"):
        pathcheck.misses([compare(1e-9), compare(1e-9, spice)])


def test_nan_opensta_delay_does_not_pass():
    found = None
    try:
        found = pathcheck.misses([compare(float("nan"))])
    except ChainError:
        return
    assert found, "a NaN OpenSTA delay passed the check"


@pytest.mark.parametrize("value", [0.0, -1e-10])
def test_non_positive_opensta_delay_fails(value):
    with pytest.raises(ChainError):
        pathcheck.misses([compare(value)])


def test_missing_liberty_or_cases_fail_with_a_message(tmp_path, capsys):
    assert pathcheck.main(["--build", str(tmp_path), "--corners", "tt_025C_1v80"]) == 1
    assert "missing" in capsys.readouterr().err
    assert pathcheck.main(["--build", str(tmp_path), "--cases", str(tmp_path / "none")]) == 1
    assert "no path descriptions" in capsys.readouterr().err
