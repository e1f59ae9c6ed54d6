from pathlib import Path

import pytest

from heskew import pending

LIST = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def copy_with(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text(LIST.read_text() + row + "\n")
    return path


def test_present_list_passes(capsys):
    assert pending.gate_rows(pending.read_rows(LIST)) == []
    assert pending.main([str(LIST)]) == 0
    assert "no accuracy gate stands on" in capsys.readouterr().out


@pytest.mark.parametrize("row, gate", [
    ("heskew-gate:path-opensta:chain4_a/tt_025C_0v90/rise  12% over", "OpenSTA"),
    ("heskew-gate:held-out-mean  not met yet", "our own gate"),
    ("heskew-gate:held-out:inv_8/tt_025C_1v80/rise  sigma 14% over", "held-out"),
    ("heskew:reference:tt_025C_1v80  median 11% against the kit", "kit median"),
    ("heskew:reference  median over at every corner", "kit median"),
    ("heskew-dense:reference:tt_025C_1v80  median 11% on a variant", "kit median"),
    ("heskew-build:reference  median not met yet", "kit median"),
])
def test_gate_rows_fail(tmp_path, capsys, row, gate):
    path = copy_with(tmp_path, row)
    assert pending.main([str(path)]) == 1
    error = capsys.readouterr().err
    assert f":{len(path.read_text().splitlines())}: " in error and gate in error


@pytest.mark.parametrize("row", [
    "heskew:liberty:sky130_fd_sc_hd__inv_8/tt_025C_0v90/present  not characterised yet",
    "heskew:liberty:reference_cell/x/present  not characterised yet",
    "heskew-build:opensta-paths  not built",
    "heskew-arc:nand3_2/tt_025C_0v90/A-Y-B1C1  delay 7.1% over ngspice between points",
    "heskew-fit:inv_8/tt_025C_0v90/A-Y  fall slew sigma past its residual limit",
    "heskew-fit:inv_8/tt_025C_1v80/*  held-out sigma past its bound",
    "heskew-slew:inv_8/tt_025C_1v80  load point slew sigma past its bound",
    "heskew:references  not a check of signoff",
    "heskew-gateway:path-opensta  not one of our gates",
    "heskew-dense:references  not a check of signoff",
    "heskews:reference  another design's row",
])
def test_other_rows_are_not_gates(tmp_path, row):
    assert pending.main([str(copy_with(tmp_path, row))]) == 0


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.read_rows(tmp_path / "pending")
    assert pending.main([str(tmp_path / "pending")]) == 1


@pytest.mark.parametrize("row", [
    "heskew-gate:path-opensta",
    "heskew-build  no check named",
    "heskew:reference/tt_025C_1v80  median over",
    "heskew-arc:inv_8/tt_025C_1v80/*  every arc",
    "heskew-slew:inv_8/tt_025C_1v80/A-Y  an arc where the row names a cell and corner",
    "heskew-slew:inv_8  no corner",
    "heskew-fit:inv_8  no corner or arc",
])
def test_garbled_rows_fail(tmp_path, row):
    path = copy_with(tmp_path, row)
    with pytest.raises(pending.PendingError, match=f":{len(path.read_text().splitlines())}: "):
        pending.read_rows(path)
    assert pending.main([str(path)]) == 1
