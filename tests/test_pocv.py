import copy
import shutil
from pathlib import Path

import numpy as np
import pytest

from heskew import cli, flow, kit as kit_module, liberty, moments, paths, pocv, sta

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"

# Bilinear lookup

SLEWS = [0.1, 0.3, 1.0]
LOADS = [0.001, 0.01, 0.05, 0.2]
# Every entry differs, so a swapped axis or a wrong neighbour shows
VALUES = [[1.0, 2.0, 4.0, 7.0],
          [1.5, 3.1, 6.2, 11.0],
          [2.6, 5.3, 9.9, 17.5]]


def test_bilinear_off_the_grid_in_both_axes():
    # Slew 0.2 lies halfway in the first interval and load 0.03 halfway in the second, so each neighbour weighs a quarter
    assert pocv.bilinear(SLEWS, LOADS, VALUES, 0.2, 0.03) == pytest.approx(
        0.5 * (1 - 0.5) * 2.0 + 0.5 * (1 - 0.5) * 3.1 + 0.5 * 0.5 * 4.0 + 0.5 * 0.5 * 6.2)


def test_bilinear_in_the_last_interval_of_both_axes():
    u, v = (0.86 - 0.3) / 0.7, (0.17 - 0.05) / 0.15
    wanted = (1 - u) * (1 - v) * 6.2 + u * (1 - v) * 9.9 + (1 - u) * v * 11.0 + u * v * 17.5
    assert pocv.bilinear(SLEWS, LOADS, VALUES, 0.86, 0.17) == pytest.approx(wanted)


def test_bilinear_on_the_grid_and_at_its_far_corner():
    assert pocv.bilinear(SLEWS, LOADS, VALUES, 0.3, 0.01) == pytest.approx(3.1)
    assert pocv.bilinear(SLEWS, LOADS, VALUES, 1.0, 0.2) == pytest.approx(17.5)
    assert pocv.bilinear(SLEWS, LOADS, VALUES, 0.1, 0.001) == pytest.approx(1.0)


def test_bilinear_keeps_slew_and_load_apart():
    # Along slew at the first load the table climbs 1.0, 1.5, 2.6, along load at the first slew 1.0, 2.0, 4.0, 7.0
    assert pocv.bilinear(SLEWS, LOADS, VALUES, 0.3, 0.001) == pytest.approx(1.5)
    assert pocv.bilinear(SLEWS, LOADS, VALUES, 0.1, 0.01) == pytest.approx(2.0)


@pytest.mark.parametrize("slew, load", [(0.05, 0.01), (1.2, 0.01), (0.3, 0.0005), (0.3, 0.3)])
def test_bilinear_refuses_a_point_off_the_grid(slew, load):
    with pytest.raises(pocv.PocvError, match="off the grid"):
        pocv.bilinear(SLEWS, LOADS, VALUES, slew, load)


def test_bilinear_refuses_a_table_of_the_wrong_shape():
    with pytest.raises(pocv.PocvError, match="entries"):
        pocv.bilinear(SLEWS, LOADS, [row[:3] for row in VALUES], 0.2, 0.01)


# Cumulant sum

def test_four_equal_stages_give_the_planning_arrival():
    # Nominal 1.0 ns, mean shift 0.05, std_dev 0.1 and skewness 0.5 a stage, as OpenSTA gave on four inverters
    stage = pocv.Stage(None, "rise", 0.1, 0.001, 1.0, 1.0, 0.05, 0.1, 0.5, 0.1)
    figures = pocv.Hand("rise", (stage,) * 4)
    assert figures.sigma == pytest.approx(0.2)
    assert figures.skewness == pytest.approx(0.25)
    assert figures.arrival(3) == pytest.approx(4.8667, abs=1e-4)
    assert figures.arrival(1) == pytest.approx(4.4)


def test_unequal_stages_sum_their_third_cumulants():
    first = pocv.Stage(None, "rise", 0.1, 0.001, 1.0, 1.0, 0.0, 0.3, 0.6, 0.1)
    second = pocv.Stage(None, "fall", 0.1, 0.001, 2.0, 2.0, 0.1, 0.4, -0.2, 0.1)
    for order in ((first, second), (second, first)):
        figures = pocv.Hand("rise", order)
        assert figures.mean == pytest.approx(3.1)
        assert figures.sigma == pytest.approx(0.5)
        assert figures.skewness == pytest.approx((0.6 * 0.027 - 0.2 * 0.064) / 0.125)


# OpenSTA on the path

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The Liberty of one corner from the committed tables and moments, and OpenSTA's log on the path."""
    folder = tmp_path_factory.mktemp("pocv")
    kit = kit_module.find(None)
    cells = [(cell, CORNER) for cell in flow.DEFAULT_CELLS if (cell, CORNER) not in flow.absent_cells(ROOT / "signoff" / "pending")]
    cli.write_libraries(kit, cells, folder, ROOT / "signoff" / "pending", ROOT / "moments", ROOT / "lib",
                        flow.read_grids(ROOT / "lib" / "grids.toml"))
    return folder / "lib" / f"heskew__{CORNER}.lib"


def the_path():
    return paths.read(pocv.DESCRIPTION)


def run_and_compare(liberty_path, folder):
    path = the_path()
    reports = pocv.parse_log(pocv.run(path, liberty_path, folder), path)
    library = liberty.read(liberty_path)
    frame = moments.read(moments.path_for(ROOT / "moments", CORNER))
    hands = {edge: pocv.hand(path, library, frame, edge) for edge in pocv.EDGES}
    return pocv.compare(reports, hands, CORNER)


def spoiled(liberty_path, folder, change):
    library = liberty.read(liberty_path)
    state = the_path().stages[0].state
    change(pocv.timing_of(library, state))
    return liberty.write(copy.deepcopy(library), folder / "spoiled.lib")


def test_the_written_liberty_matches_the_hand_calculation(written, tmp_path):
    lines, misses = run_and_compare(written, tmp_path)
    assert not misses
    assert sum("arrival at quantile 3" in line for line in lines) == 2


def test_a_doubled_std_dev_fails(written, tmp_path):
    def double(timing):
        for kind in ("cell_rise", "cell_fall"):
            table = timing.ocv[liberty.ocv_name("std_dev", kind)]
            table.values = [[2 * value for value in row] for row in table.values]

    _, misses = run_and_compare(spoiled(written, tmp_path, double), tmp_path)
    assert any("std_dev" in miss for miss in misses)
    assert any("path sigma" in miss for miss in misses)


def test_swapped_rise_and_fall_groups_fail(written, tmp_path):
    def swap(timing):
        for figure in liberty.OCV_FIGURES:
            rise, fall = liberty.ocv_name(figure, "cell_rise"), liberty.ocv_name(figure, "cell_fall")
            timing.ocv[rise], timing.ocv[fall] = timing.ocv[fall], timing.ocv[rise]

    _, misses = run_and_compare(spoiled(written, tmp_path, swap), tmp_path)
    assert any("std_dev" in miss for miss in misses)
    assert any("path sigma" in miss and "rise input" in miss for miss in misses)
    assert any("path sigma" in miss and "fall input" in miss for miss in misses)


def test_the_lead_documents_sign_of_mean_shift_fails(written, tmp_path):
    def flip(timing):
        for kind in ("cell_rise", "cell_fall"):
            table = timing.ocv[liberty.ocv_name("mean_shift", kind)]
            table.values = [[-value for value in row] for row in table.values]

    _, misses = run_and_compare(spoiled(written, tmp_path, flip), tmp_path)
    assert any("mean shift" in miss for miss in misses)


def test_a_stage_without_groups_fails(written, tmp_path):
    def strip(timing):
        timing.ocv.clear()

    # OpenSTA prints zero moments for an arc without groups, and the hand calculation has the fitted ones
    _, misses = run_and_compare(spoiled(written, tmp_path, strip), tmp_path)
    assert any("std_dev 0.000000 reported" in miss for miss in misses)


def test_transition_groups_that_the_moments_file_lacks_fail(written, tmp_path):
    def add(timing):
        for kind in ("rise_transition", "fall_transition"):
            nominal = getattr(timing, kind)
            for figure, value in zip(liberty.OCV_FIGURES, (0.001, 0.004, 0.3)):
                timing.ocv[liberty.ocv_name(figure, kind)] = liberty.Table(nominal.slews, nominal.loads,
                                                                           [[value] * len(nominal.loads)] * len(nominal.slews))

    _, misses = run_and_compare(spoiled(written, tmp_path, add), tmp_path)
    assert any("stage0/Y" in miss and "slew at quantile 3" in miss for miss in misses)


# Reading the log

@pytest.fixture(scope="module")
def log_text(written, tmp_path_factory):
    return pocv.run(the_path(), written, tmp_path_factory.mktemp("log"))


def test_log_reads_both_edges_at_both_quantiles(log_text):
    reports = pocv.parse_log(log_text, the_path())
    assert sorted(reports) == sorted((edge, quantile) for edge in pocv.EDGES for quantile in pocv.QUANTILES)
    for report in reports.values():
        assert [arc.instance for arc in report.arcs] == ["stage0/Y", "stage1/Y"]
        assert report.arrival == report.arcs[-1].arrival


def without_first(text, word):
    lines = text.splitlines(keepends=True)
    del lines[next(number for number, line in enumerate(lines) if line.strip().endswith(word))]
    return "".join(lines)


@pytest.mark.parametrize("spoil, reason", [
    (lambda text: "Warning: a library says something\n" + text, "Warning"),
    (lambda text: text.replace("heskew report fall quantile 3", "heskew report fall quantile 2"), "fall at quantile 3"),
    (lambda text: text.replace("std_dev", "std_dev_x", 1), "cannot read"),
    (lambda text: without_first(text, "skewness"), "moments"),
    (lambda text: text.replace("data arrival time", "data time", 1), "cannot read"),
    (lambda text: text.replace("stage1/A1", "stage9/A1", 1), "not on path"),
])
def test_a_spoiled_log_is_refused(log_text, spoil, reason):
    with pytest.raises(pocv.PocvError, match=reason):
        pocv.parse_log(spoil(log_text), the_path())


# Expected report and committed inputs

def test_the_expected_report_holds_within_the_nominal_allowance(log_text, tmp_path):
    expected = tmp_path / "expected.rpt"
    expected.write_text(pocv.expected_header(CORNER) + "\n" + log_text)
    assert pocv.against_expected(log_text, expected, CORNER) == []

    # A mean 0.5% away passes, one 2% away fails
    line = next(line for line in log_text.splitlines() if line.strip().endswith(" mean"))
    value = float(line.split()[0])
    near = log_text.replace(line, line.replace(f"{value:.6f}", f"{value * 1.005:.6f}"), 1)
    far = log_text.replace(line, line.replace(f"{value:.6f}", f"{value * 1.02:.6f}"), 1)
    assert pocv.against_expected(near, expected, CORNER) == []
    assert pocv.against_expected(far, expected, CORNER)
    assert pocv.against_expected(log_text + "one more line\n", expected, CORNER)


def test_a_missing_or_headless_expected_report_fails(log_text, tmp_path):
    assert "missing" in pocv.against_expected(log_text, tmp_path / "none.rpt", CORNER)[0]
    headless = tmp_path / "headless.rpt"
    headless.write_text(log_text)
    assert "generator" in pocv.against_expected(log_text, headless, CORNER)[0]


def test_committed_verilog_and_sdc_are_those_of_the_description(tmp_path):
    path = the_path()
    netlist, constraints = pocv.committed_inputs(path)
    assert netlist.read_text() == sta.netlist(path)
    for name in (netlist.name, constraints.name, pocv.DESCRIPTION.name):
        shutil.copy(pocv.FOLDER / name, tmp_path / name)
    (tmp_path / constraints.name).write_text(constraints.read_text().replace("0.005", "0.006"))
    with pytest.raises(pocv.PocvError, match="not what"):
        pocv.committed_inputs(path, tmp_path)
    (tmp_path / netlist.name).unlink()
    with pytest.raises(pocv.PocvError, match="missing"):
        pocv.committed_inputs(path, tmp_path)


def test_committed_expected_reports_name_their_generator():
    for corner in flow.DEFAULT_CORNERS:
        lines = pocv.expected_path(corner).read_text().splitlines()
        assert lines[0] == pocv.expected_header(corner)
        assert any("data arrival time" in line for line in lines)


def test_the_printed_slew_is_the_slews_own_quantile_with_transition_groups():
    # As OpenSTA printed on a test inverter: nominal 0.1 ns, shift 0.02, std_dev 0.03 and skewness 0.4 give 0.2260 at 3
    stage = pocv.Stage(None, "rise", 0.1, 0.001, 1.0, 1.0, 0.05, 0.1, 0.5, 0.1, 0.02, 0.03, 0.4)
    assert stage.printed_slew(3) == pytest.approx(0.226, abs=1e-4)
    assert stage.printed_slew(1) == pytest.approx(0.15)
    assert pocv.Stage(None, "rise", 0.1, 0.001, 1.0, 1.0, 0.05, 0.1, 0.5, 0.1).printed_slew(3) == pytest.approx(0.1)


def test_a_path_of_one_stage_sums_to_its_own_figures():
    stage = pocv.Stage(None, "fall", 0.1, 0.001, 0.5, 0.5, -0.01, 0.02, 0.4, 0.1)
    figures = pocv.Hand("rise", (stage,))
    assert figures.arrival(1) == pytest.approx(0.49 + 0.02)
    assert figures.arrival(3) == pytest.approx(0.49 + 0.02 * (3 + 8 * 0.4 / 6))
    assert np.isclose(figures.skewness, 0.4)
