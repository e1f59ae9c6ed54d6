import re
from pathlib import Path

import pytest

from heskew import chain, kit as kit_module, pathcheck, paths
from heskew.chain import ChainError
from heskew.pathcheck import Comparison

SPICE = 1e-9
LIBRARY = Path(__file__).resolve().parent.parent / "lib" / "heskew__tt_025C_0v90.lib"

CARRY = paths.parse("""input_slew_ns 0.2
stage xnor2_1  A    Y     B=0        4
stage fa_1     A    COUT  B=1,CIN=0  3
stage nand3_2  C    Y     A=1,B=1    7
stage fa_1     CIN  SUM   A=1,B=0    5
""", "carry")

SINGLE = paths.parse("""input_slew_ns 0.2
stage inv_8    A  Y  -        5
stage nand3_2  B  Y  A=1,C=1  10
stage inv_8    A  Y  -        0
""", "single")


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


# Other outputs of the path decks

@pytest.fixture(scope="module")
def kit():
    return kit_module.find()


def capacitors(text):
    return {node: float(value) for node, value in re.findall(r"^c\S+ (\S+) vgnd (\S+)$", text, re.M)}


def test_path_deck_loads_the_other_output_of_fa_1_like_the_timed_one(kit):
    corner = kit_module.corner("tt_025C_0v90")
    capacitance = pathcheck.pin_capacitances(LIBRARY)
    text = chain.deck_text(kit, corner, [pathcheck.path_run(CARRY, capacitance)], 2e-9, "* models")
    lines = text.splitlines()
    # fa_1 ports run A B CIN VGND VNB VPB VPWR COUT SUM
    assert "x0_1 p0_n1 vpwr vgnd vgnd vgnd vpwr vpwr p0_n2 p0_s1_sum sky130_fd_sc_hd__fa_1" in lines
    assert "x0_3 vpwr vgnd p0_n3 vgnd vgnd vpwr vpwr p0_s3_cout p0_out sky130_fd_sc_hd__fa_1" in lines
    loads = capacitors(text)
    assert loads["p0_s1_sum"] == pytest.approx(loads["p0_n2"] + capacitance["sky130_fd_sc_hd__nand3_2", "C"], rel=1e-6)
    assert 1e-15 < capacitance["sky130_fd_sc_hd__nand3_2", "C"] < 1e-14
    assert loads["p0_s3_cout"] == pytest.approx(loads["p0_out"], rel=1e-6)
    plain = capacitors(chain.deck_text(kit, corner, [chain.Run(CARRY, CARRY.input_slew)], 2e-9, "* models"))
    assert {node: value for node, value in loads.items() if node not in ("p0_s1_sum", "p0_s3_cout")} == plain


def test_path_deck_of_single_output_cells_adds_nothing(kit):
    corner = kit_module.corner("tt_025C_0v90")
    capacitance = pathcheck.pin_capacitances(LIBRARY)
    loaded = chain.deck_text(kit, corner, [pathcheck.path_run(SINGLE, capacitance)], 2e-9, "* models")
    assert loaded == chain.deck_text(kit, corner, [chain.Run(SINGLE, SINGLE.input_slew)], 2e-9, "* models")


def test_other_loads_must_match_the_stages_and_be_capacitances(kit):
    corner = kit_module.corner("tt_025C_0v90")
    for loads in ((1e-15,), (1e-15, float("nan"), 1e-15, 1e-15), (1e-15, -1e-15, 1e-15, 1e-15)):
        with pytest.raises(ChainError):
            chain.deck_text(kit, corner, [chain.Run(CARRY, CARRY.input_slew, other_loads=loads)], 2e-9, "* models")
