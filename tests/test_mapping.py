import re
from pathlib import Path

import pytest

from heskew import kit, mapping

ROOT = Path(__file__).resolve().parent.parent
SMALL = ROOT / "tests" / "cases" / "mapping" / "small.lib"
CORNERS = [corner.name for corner in kit.CORNERS]
PREFIX = "sky130_fd_sc_hd__"
EIGHT = {PREFIX + name for name in ("inv_8", "nand3_2", "a21oi_1", "xnor2_1", "mux2i_1", "fa_1", "nand2_1", "buf_1")}


@pytest.fixture(scope="module")
def small_run(tmp_path_factory):
    return mapping.map_design(SMALL, tmp_path_factory.mktemp("small"))


def without_buffer(text):
    return text[:text.index(f'    cell ("{PREFIX}buf_1")')] + "}\n"


# Hand-written library

def test_small_library_maps_and_proves(small_run):
    assert set(small_run.cells) <= {PREFIX + name for name in ("inv_8", "nand2_1", "buf_1")}
    assert sum(small_run.cells.values()) > 0
    assert small_run.corner == "small" and (small_run.folder / "prove.log").is_file()


def test_library_without_buffer_fails(tmp_path):
    library = tmp_path / "no_buffer.lib"
    library.write_text(without_buffer(SMALL.read_text()))
    assert set(mapping.library_cells(library)) == {PREFIX + "inv_8", PREFIX + "nand2_1"}
    with pytest.raises(mapping.MappingError, match="no buffer cell.*buf_1"):
        mapping.map_design(library, tmp_path / "run")
    assert not (tmp_path / "run" / "map.log").exists()


@pytest.mark.parametrize("function, buffer", [("A", True), ("(A)", True), ("!!A", True), ("!A", False), ("A&B", False)])
def test_buffer_is_found_by_function(function, buffer):
    assert mapping.is_buffer(mapping.LibraryCell("cell", ("A", "B"), {"X": function})) is buffer


def test_garbled_liberty_fails(tmp_path):
    library = tmp_path / "garbled.lib"
    text = SMALL.read_text()
    library.write_text(text[:text.index("nand2_1")])
    with pytest.raises(mapping.MappingError, match="not readable Liberty"):
        mapping.map_design(library, tmp_path / "run")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="missing"):
        mapping.map_design(tmp_path / "missing.lib", tmp_path / "run")


# Our libraries

def test_committed_library_without_buf_1_fails(tmp_path):
    text = (ROOT / "lib" / "heskew__tt_025C_0v90.lib").read_text()
    start = text.index(f'    cell ("{PREFIX}buf_1")')
    following = text.find("\n    cell (", start + 1)
    library = tmp_path / "heskew__tt_025C_0v90.lib"
    library.write_text(text[:start] + (text[following + 1:] if following > 0 else "}\n"))
    assert set(mapping.library_cells(library)) == EIGHT - {PREFIX + "buf_1"}
    with pytest.raises(mapping.MappingError, match="no buffer cell such as sky130_fd_sc_hd__buf_1"):
        mapping.map_design(library, tmp_path / "run")


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_library_maps_and_proves(corner, tmp_path):
    library = ROOT / "lib" / f"heskew__{corner}.lib"
    assert set(mapping.library_cells(library)) == EIGHT
    assert set(mapping.map_design(library, tmp_path).cells) <= EIGHT


# Checks on the netlist and the log

@pytest.mark.parametrize("kind", ["$_AND_", PREFIX + "and2_1"])
def test_cell_outside_the_library_fails(small_run, kind):
    text = (small_run.folder / mapping.NETLIST_JSON).read_text()
    patched = text.replace(f'"type": "{PREFIX}nand2_1"', f'"type": "{kind}"', 1)
    assert patched != text
    with pytest.raises(mapping.MappingError, match=re.escape(f"outside the library: {kind} (1)")):
        mapping.cell_counts(patched, mapping.library_cells(SMALL))


def test_netlist_without_cells_fails():
    with pytest.raises(mapping.MappingError, match="no cells"):
        mapping.cell_counts('{"modules": {"adder": {"cells": {}}}}', mapping.library_cells(SMALL))


def test_wrong_netlist_fails_the_proof(small_run, tmp_path):
    # One inverter becomes a buffer, which flips a single net
    text = (small_run.folder / mapping.NETLIST).read_text()
    wrong = re.sub(rf"{PREFIX}inv_8 (\S+) \((\s+\.A\([^)]*\),\s+)\.Y\(", rf"{PREFIX}buf_1 \1 (\2.X(", text, count=1)
    assert wrong != text
    netlist = tmp_path / "wrong.v"
    netlist.write_text(wrong)
    with pytest.raises(mapping.MappingError, match="not equivalent"):
        mapping.prove(SMALL, mapping.DESIGN, netlist, tmp_path)
    mapping.prove(SMALL, mapping.DESIGN, small_run.folder / mapping.NETLIST, tmp_path)


@pytest.mark.parametrize("line", ["Warning: Found unsupported attribute in small.lib.",
                                  "ABC: Warning: Detected 1 multi-output cells.", "ERROR: ABC failed."])
def test_warning_or_error_line_fails(small_run, line):
    text = (small_run.folder / "map.log").read_text().replace("\n\n", f"\n{line}\n", 1)
    with pytest.raises(mapping.MappingError, match=re.escape(line)):
        mapping.read_log(text)


def test_log_cut_short_fails(small_run):
    text = (small_run.folder / "map.log").read_text()
    with pytest.raises(mapping.MappingError, match="stops before the end"):
        mapping.read_log(text[:text.index("End of script")])


# Running Yosys

def test_missing_executable_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="not on PATH"):
        mapping.map_design(SMALL, tmp_path, executable="heskew-no-such-yosys")


def stand_in(folder, body):
    program = folder / "stand-in-yosys"
    program.write_text("#!/bin/sh\n" + body)
    program.chmod(0o755)
    return str(program)


@pytest.mark.parametrize("body, message", [
    ("exit 3\n", "status 3"),
    ("echo 'Imported 3 cell types from liberty file.'\necho 'End of script. Logfile hash: 0'\n", "wrote no"),
])
def test_failing_or_silent_yosys_fails(tmp_path, body, message):
    with pytest.raises(mapping.MappingError, match=message):
        mapping.map_design(SMALL, tmp_path / "run", executable=stand_in(tmp_path, body))
