from pathlib import Path

import pytest

from heskew import liberty, paths
from heskew.paths import PathError

INVERTING = """input_slew_ns 0.2
stage inv_8    A Y -       5
stage nand3_2  B Y A=1,C=1 10
stage inv_8    A Y -       0
"""

# inv_8, then xnor2_1 with B high, which passes its input through, then inv_8
BUFFERING = """input_slew_ns 0.2
stage inv_8    A Y -   5
stage xnor2_1  A Y B=1 10
stage inv_8    A Y -   0
"""


# Probe paths

SPECIFIED = {"a21oi_1", "mux2i_1", "fa_1", "nand3_2", "xnor2_1", "inv_8"}


def test_probe_paths_read():
    found = paths.read_all()
    assert [path.name for path in found] == [f"{kind}{count}_{letter}" for kind in ("chain", "mixed")
                                             for count in (16, 4, 8) for letter in "abc"]
    for path in found:
        assert len(path.stages) == int(path.name.lstrip("chainmxed").split("_")[0])
        assert path.input_slew > 0
        assert path.output_edge("rise") in ("rise", "fall")


def test_mixed_paths_run_through_all_six_cells():
    cells = {path.name: {stage.cell[len(paths.LIBRARY_PREFIX):] for stage in path.stages} for path in paths.read_all()}
    assert set().union(*(cells[f"mixed4_{letter}"] for letter in "abc")) == SPECIFIED
    for count in (8, 16):
        for letter in "abc":
            assert cells[f"mixed{count}_{letter}"] == SPECIFIED


def test_probe_path_chain4_a_by_line():
    path = paths.read(paths.PATH_FOLDER / "chain4_a.path")
    assert path.input_slew == pytest.approx(0.2e-9)
    assert [(stage.cell[len(paths.LIBRARY_PREFIX):], stage.related_pin, stage.pin, stage.side) for stage in path.stages] == [
        ("nand3_2", "A", "Y", (("B", 1), ("C", 1))),
        ("inv_8", "A", "Y", ()),
        ("nand3_2", "B", "Y", (("A", 1), ("C", 1))),
        ("inv_8", "A", "Y", ()),
    ]
    assert [stage.extra for stage in path.stages] == pytest.approx([1e-15, 300e-15, 20e-15, 5e-15])


def test_missing_path_file_and_empty_folder_fail(tmp_path):
    with pytest.raises(PathError, match="missing"):
        paths.read(tmp_path / "absent.path")
    with pytest.raises(PathError, match="no path descriptions"):
        paths.read_all(tmp_path)


# Parsing

def test_side_inputs_in_any_order_come_back_in_pin_order():
    path = paths.parse("input_slew_ns 0.1\nstage fa_1 A COUT CIN=0,B=1 2\n", "adder")
    assert path.stages[0].side == (("B", 1), ("CIN", 0))
    assert path.stages[0].state.timing_sense == "positive_unate"


def test_comments_and_blank_lines_are_ignored():
    text = "# heading\n\ninput_slew_ns 0.1   # at the port\n   \nstage inv_8 A Y - 0  # no extra load\n"
    path = paths.parse(text, "quiet")
    assert len(path.stages) == 1 and path.stages[0].extra == 0.0


@pytest.mark.parametrize("line", [
    "stage nand9_1 A Y B=1,C=1 1",
    "stage sky130_fd_sc_hd__nand3_2 A Y B=1,C=1 1",
    "stage nand3_2 D Y B=1,C=1 1",
    "stage nand3_2 A X B=1,C=1 1",
    "stage fa_1 A Y B=1,CIN=0 1",
    "stage nand3_2 A Y B=1 1",
    "stage nand3_2 A Y - 1",
    "stage nand3_2 A Y B=1,B=1,C=1 1",
    "stage nand3_2 A Y B=1,C=1,D=1 1",
    "stage nand3_2 A Y A=1,B=1,C=1 1",
    "stage nand3_2 A Y B=2,C=1 1",
    "stage nand3_2 A Y B=1;C=1 1",
    "stage inv_8 A Y B=1 1",
    "stage nand3_2 A Y B=0,C=1 1",
    "stage xnor2_1 A Y B=1 1 2",
    "stage xnor2_1 A Y B=1",
    "stage inv_8 A Y - -1",
    "stage inv_8 A Y - heavy",
    "stage inv_8 A Y - nan",
    "stage inv_8 A Y - inf",
    "wire n1",
    "input_slew 0.2",
])
def test_garbled_stage_or_line_fails(line):
    with pytest.raises(PathError):
        paths.parse(f"input_slew_ns 0.2\nstage inv_8 A Y - 5\n{line}\n", "garbled")


def test_non_sensitising_side_state_names_the_state():
    with pytest.raises(PathError, match="not a sensitising state"):
        paths.parse("input_slew_ns 0.2\nstage nand3_2 A Y B=0,C=1 1\n", "blocked")


@pytest.mark.parametrize("head", [
    "",
    "input_slew_ns 0.2\ninput_slew_ns 0.2\n",
    "input_slew_ns 0.2\ninput_slew_ns 0.3\n",
    "input_slew_ns\n",
    "input_slew_ns 0.2 0.3\n",
    "input_slew_ns 0\n",
    "input_slew_ns -0.2\n",
    "input_slew_ns fast\n",
    "input_slew_ns nan\n",
    "input_slew_ns inf\n",
])
def test_missing_repeated_or_bad_input_slew_fails(head):
    with pytest.raises(PathError):
        paths.parse(head + "stage inv_8 A Y - 5\n", "slew")


def test_path_without_stages_fails():
    with pytest.raises(PathError, match="no stage"):
        paths.parse("input_slew_ns 0.2\n# nothing else\n", "empty")


@pytest.mark.parametrize("name", ["", "two words", "4chain", "chain-4", "../chain4"])
def test_path_name_must_be_plain(name):
    with pytest.raises(PathError):
        paths.parse(INVERTING, name)


# Edges along a path

def test_output_edge_of_an_inverting_three_stage_path():
    path = paths.parse(INVERTING, "inverting")
    assert [stage.state.timing_sense for stage in path.stages] == ["negative_unate"] * 3
    assert path.output_edge("rise") == "fall"
    assert path.output_edge("fall") == "rise"


def test_output_edge_through_a_passing_stage():
    path = paths.parse(BUFFERING, "buffering")
    assert path.output_edge("rise") == "rise"
    assert path.output_edge("fall") == "fall"


def test_net_names_along_a_path():
    assert [paths.net(index, 3) for index in range(4)] == ["in", "n1", "n2", "out"]
    assert [paths.net(index, 1) for index in range(2)] == ["in", "out"]


# Probe loads within the committed grids

@pytest.mark.parametrize("corner", ["tt_025C_1v80", "tt_025C_1v20", "tt_025C_0v90"])
def test_probe_nets_stay_within_the_committed_load_grids(corner):
    # OpenSTA extrapolates past the top of a grid, and the probe paths are meant to test the tables themselves
    library = liberty.read(Path(__file__).resolve().parents[1] / "lib" / f"heskew__{corner}.lib")
    cells = {cell.name: cell for cell in library.cells}
    pins = {name: {pin.name: pin for pin in cell.pins} for name, cell in cells.items()}
    for path in paths.read_all():
        for index, stage in enumerate(path.stages):
            following = path.stages[index + 1] if index + 1 < len(path.stages) else None
            pin = pins[following.cell][following.related_pin] if following else None
            total = stage.extra * 1e12 + (max(pin.rise_capacitance, pin.fall_capacitance) if pin else 0.0)
            top = max(timing.cell_rise.loads[-1] for timing in pins[stage.cell][stage.pin].timing)
            assert total <= top, f"{path.name} stage {index} carries {total * 1e3:.1f} fF, past the {top * 1e3:.1f} fF grid"
