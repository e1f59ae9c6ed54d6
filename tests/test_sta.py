import bisect
from pathlib import Path

import pytest

from heskew import liberty, paths, sta

LIBERTY = Path(__file__).resolve().parent.parent / "lib" / "heskew__tt_025C_1v80.lib"
TWO = """input_slew_ns 0.2
stage nand3_2 B Y A=1,C=1 5
stage inv_8 A Y - 20
"""
OTHER = {"rise": "fall", "fall": "rise"}

# The hand figure repeats OpenSTA's lookup, so it must agree to the printed digits. We hold it
# to 0.1% and check that a swapped edge or another arc lands well outside that.
CLOSE = 1e-3
APART = 0.02


def two_stage(related="B"):
    sides = {"A": "B=1,C=1", "B": "A=1,C=1", "C": "A=1,B=1"}[related]
    return paths.parse(TWO.replace("B Y A=1,C=1", f"{related} Y {sides}"), "two")


@pytest.fixture(scope="module")
def library():
    return {cell.name.split("__")[1]: {pin.name: pin for pin in cell.pins} for cell in liberty.read(LIBERTY).cells}


@pytest.fixture(scope="module")
def run_two(tmp_path_factory):
    return sta.run(two_stage(), LIBERTY, tmp_path_factory.mktemp("two"))


@pytest.fixture(scope="module")
def log_text(run_two):
    return run_two.log.read_text()


# Hand calculation

def bilinear(table, slew, load):
    def interval(index, value):
        low = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
        return low, (value - index[low]) / (index[low + 1] - index[low])

    row, x = interval(table.slews, slew)
    column, y = interval(table.loads, load)
    values = table.values
    return ((1 - x) * (1 - y) * values[row][column] + x * (1 - y) * values[row + 1][column]
            + (1 - x) * y * values[row][column + 1] + x * y * values[row + 1][column + 1])


def hand_two_stage(library, input_edge, related="B"):
    """Arrival and slew at n1 and out, with n1 loaded by 5 fF and the inverter pin on its edge."""
    middle_edge = OTHER[input_edge]
    nand = next(timing for timing in library["nand3_2"]["Y"].timing if timing.related_pin == related)
    inverter = library["inv_8"]["Y"].timing[0]
    load = 0.005 + getattr(library["inv_8"]["A"], f"{middle_edge}_capacitance")
    first = bilinear(getattr(nand, f"cell_{middle_edge}"), 0.2, load)
    middle_slew = bilinear(getattr(nand, f"{middle_edge}_transition"), 0.2, load)
    second = bilinear(getattr(inverter, f"cell_{input_edge}"), middle_slew, 0.02)
    out_slew = bilinear(getattr(inverter, f"{input_edge}_transition"), middle_slew, 0.02)
    return {"load": load, "first": first, "middle_slew": middle_slew, "arrival": first + second, "out_slew": out_slew}


# Writers

def test_netlist_ties_side_inputs():
    assert sta.netlist(two_stage()) == (
        "module two (in, out);\n"
        "  input in;\n"
        "  output out;\n"
        "  wire n1;\n"
        "\n"
        "  sky130_fd_sc_hd__nand3_2 stage0 (.A(1'b1), .B(in), .C(1'b1), .Y(n1));\n"
        "  sky130_fd_sc_hd__inv_8 stage1 (.A(n1), .Y(out));\n"
        "endmodule\n")


def test_netlist_leaves_unused_outputs_open():
    path = paths.parse("input_slew_ns 0.1\nstage fa_1 A COUT B=1,CIN=0 3\n", "carry")
    assert "sky130_fd_sc_hd__fa_1 stage0 (.A(in), .B(1'b1), .CIN(1'b0), .COUT(out), .SUM());" in sta.netlist(path)


def test_constraints_in_library_units():
    assert sta.constraints(two_stage()).splitlines() == [
        "set_units -time ns -capacitance pF",
        "create_clock -name virtual -period 1000.0",
        "set_input_delay 0.0 -clock virtual [get_ports in]",
        "set_output_delay 0.0 -clock virtual [get_ports out]",
        "set_input_transition 0.2 [get_ports in]",
        "set_load 0.005 [get_nets n1]",
        "set_load 0.02 [get_ports out]",
    ]


def test_script_reports_both_edges(tmp_path):
    text = sta.script(two_stage(), tmp_path / "a.lib", tmp_path / "two.v", tmp_path / "two.sdc")
    assert f"read_liberty {{{tmp_path / 'a.lib'}}}" in text and "link_design two" in text
    for edge in ("rise", "fall"):
        assert f"report_checks -{edge}_from [get_ports in] -to [get_ports out]" in text
    assert text.count("-digits 6 -fields [list capacitance slew input_pins net]") == 2


def test_missing_template_fails(tmp_path):
    with pytest.raises(sta.StaError, match="template"):
        sta.script(two_stage(), "a.lib", "two.v", "two.sdc", template=tmp_path / "path.tcl")


# Runs against the hand calculation

@pytest.mark.parametrize("input_edge", ["rise", "fall"])
def test_arrival_is_the_sum_of_table_delays(run_two, library, input_edge):
    report = run_two.reports[input_edge]
    hand = hand_two_stage(library, input_edge)
    swapped = hand_two_stage(library, OTHER[input_edge])
    assert report.output_edge == input_edge and [net.net for net in report.nets] == ["in", "n1", "out"]
    # Loads print to 1e-6 pF, fine enough to tell the inverter's rise and fall pin capacitances apart
    wrong_load = 0.005 + getattr(library["inv_8"]["A"], f"{input_edge}_capacitance")
    assert report.nets[1].load == pytest.approx(hand["load"], abs=1e-6) and abs(report.nets[1].load - wrong_load) > 5e-6
    assert report.nets[0].load == pytest.approx(getattr(library["nand3_2"]["B"], f"{input_edge}_capacitance"), abs=1e-6)
    assert report.nets[0].slew == pytest.approx(0.2) and report.nets[2].load == pytest.approx(0.02)
    assert report.nets[1].arrival == pytest.approx(hand["first"], rel=CLOSE)
    assert report.nets[1].slew == pytest.approx(hand["middle_slew"], rel=CLOSE)
    assert report.nets[2].slew == pytest.approx(hand["out_slew"], rel=CLOSE)
    assert report.arrival == pytest.approx(hand["arrival"], rel=CLOSE)
    assert abs(report.arrival / swapped["arrival"] - 1) > APART


@pytest.mark.parametrize("related", ["A", "B", "C"])
def test_side_inputs_pick_the_arc_of_the_related_pin(library, tmp_path, related):
    # Through nand3_2 with the output rising the three arcs differ by 4% or more
    report = sta.run(two_stage(related), LIBERTY, tmp_path).reports["fall"]
    assert report.delays[0] == pytest.approx(hand_two_stage(library, "fall", related)["first"], rel=CLOSE)
    for other in {"A", "B", "C"} - {related}:
        assert abs(report.delays[0] / hand_two_stage(library, "fall", other)["first"] - 1) > APART


# Failures

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(sta.StaError, match="status 1.*cannot read file"):
        sta.run(two_stage(), tmp_path / "missing.lib", tmp_path)


def test_missing_executable_fails(tmp_path):
    with pytest.raises(sta.StaError, match="not on PATH"):
        sta.run(two_stage(), LIBERTY, tmp_path, executable="heskew-no-such-sta")


def test_failing_exit_fails(tmp_path):
    failing = tmp_path / "failing-sta"
    failing.write_text("#!/bin/sh\nexit 3\n")
    failing.chmod(0o755)
    with pytest.raises(sta.StaError, match="status 3"):
        sta.run(two_stage(), LIBERTY, tmp_path, executable=str(failing))


def test_log_reads_back(run_two, log_text):
    reports = sta.parse_log(log_text, two_stage())
    assert reports == run_two.reports
    # Each report prints the arrival once as a time and once, negated, under the slack
    arrivals = [float(line.split()[0]) for line in log_text.splitlines()
                if line.strip().endswith("data arrival time") and not line.split()[0].startswith("-")]
    assert arrivals == [reports["rise"].arrival, reports["fall"].arrival]


@pytest.mark.parametrize("word", ["Warning", "Error"])
def test_warning_or_error_line_fails(log_text, word):
    text = log_text.replace("heskew report fall\n", f"heskew report fall\n{word} 168: path.tcl line 9, unknown field.\n")
    with pytest.raises(sta.StaError, match=word):
        sta.parse_log(text, two_stage())


@pytest.mark.parametrize("cut", ["Startpoint", "stage1/Y", "  out (net)", "data arrival time"])
def test_cut_log_fails(log_text, cut):
    text = log_text[:log_text.index(cut, log_text.index("heskew report fall"))]
    with pytest.raises(sta.StaError):
        sta.parse_log(text, two_stage())


def test_missing_section_fails(log_text):
    with pytest.raises(sta.StaError, match="no fall report"):
        sta.parse_log(log_text.replace("heskew report fall", ""), two_stage())


def test_unreadable_line_fails(log_text):
    text = log_text.replace("Path Type: max", "No paths found.", 1)
    with pytest.raises(sta.StaError, match="cannot read 'No paths found.'"):
        sta.parse_log(text, two_stage())


def test_wrong_edge_at_path_end_fails(log_text):
    text = log_text.replace("^ out (out)", "v out (out)", 1)
    with pytest.raises(sta.StaError, match="ends falling at out"):
        sta.parse_log(text, two_stage())


def test_report_of_another_path_fails(log_text):
    with pytest.raises(sta.StaError, match="not along path two"):
        sta.parse_log(log_text, two_stage("A"))


# Arcs disabled by their when

def test_slew_comes_from_the_arc_whose_when_holds(tmp_path):
    # At 0.9 V xnor2_1's B to Y arc with A low pulls up two and a half times slower than the one with A high, and
    # OpenSTA's delay calculator merged its slew into the net until the script disabled it as a constraint too
    low = LIBERTY.with_name("heskew__tt_025C_0v90.lib")
    cells = {cell.name.split("__")[1]: {pin.name: pin for pin in cell.pins} for cell in liberty.read(low).cells}
    path = paths.parse("input_slew_ns 0.2\nstage xnor2_1 B Y A=1 4\nstage inv_8 A Y - 20\n", "xnor")
    report = sta.run(path, low, tmp_path).reports["rise"]
    load = report.nets[1].load
    arcs = {timing.when: timing for timing in cells["xnor2_1"]["Y"].timing if timing.related_pin == "B"}
    held, false = (bilinear(arcs[when].rise_transition, 0.2, load) for when in ("A", "!A"))
    assert report.nets[1].slew == pytest.approx(held, rel=CLOSE) and false / held > 2
