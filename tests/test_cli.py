import pytest

from heskew import cli, moments, nominal
from heskew.arcs import cell_arcs

from test_flow import fake_result


def fail_one(kit, corner, cell, **options):
    if cell.endswith("inv_8"):
        raise nominal.CharacterisationError("sizing pass of inv_8 failed on every arc state")
    result = fake_result()
    result.corner = corner.name
    return result


@pytest.mark.parametrize("listed", [False, True])
def test_cell_that_cannot_be_characterised_is_left_out_and_must_be_listed(monkeypatch, tmp_path, capsys, listed):
    monkeypatch.setattr(nominal, "characterise", fail_one)
    pending = tmp_path / "pending"
    pending.write_text("heskew:liberty:sky130_fd_sc_hd__inv_8/tt_025C_1v80/present  sizing fails\n" if listed else "")

    # The made-up tables are on a grid of their own, so the moments file holds only a point of another cell, unfitted
    point = dict(cell="buf_1", state="A-X", slew_index=0, load_index=0, input_slew=1e-11, load=1e-15, samples=200, failed=0,
                 run="trial")
    moments.write(moments.path_for(tmp_path / "moments", "tt_025C_1v80"), "tt_025C_1v80",
                  [point | {"edge": edge} for edge in ("rise", "fall")])
    status = cli.main(["--build", str(tmp_path / "build"), "--pending", str(pending), "characterize",
                       "--cells", "inv_8", "nand3_2", "--corners", "tt_025C_1v80", "--moments", str(tmp_path / "moments")])
    output = capsys.readouterr()
    assert "inv_8 tt_025C_1v80: left out, sizing pass" in output.out
    assert status == (0 if listed else 1)
    written = (tmp_path / "build" / "lib" / "heskew__tt_025C_1v80.lib").read_text()
    assert "sky130_fd_sc_hd__nand3_2" in written and "sky130_fd_sc_hd__inv_8" not in written
    if not listed:
        assert "heskew:liberty:sky130_fd_sc_hd__inv_8/tt_025C_1v80/present" in output.err


def test_left_out_arc_state_must_be_listed(monkeypatch, tmp_path, capsys):
    key = cell_arcs("sky130_fd_sc_hd__nand3_2")[0].key
    monkeypatch.setattr(nominal, "characterise", lambda kit, corner, cell, **options: fake_result({key: "no crossing"}))
    pending = tmp_path / "pending"
    pending.write_text("")
    status = cli.main(["--build", str(tmp_path / "build"), "--pending", str(pending), "characterize",
                       "--cells", "nand3_2", "--corners", "tt_025C_1v80", "--no-liberty"])
    assert status == 1 and f"heskew-arc:nand3_2/tt_025C_1v80/{key}" in capsys.readouterr().err


def test_sample_needs_grids(tmp_path, capsys):
    status = cli.main(["--build", str(tmp_path), "characterize", "--sample", "decks/sample.toml"])
    assert status == 1 and "needs --grids" in capsys.readouterr().err


@pytest.mark.parametrize("listed", [False, True])
def test_monte_carlo_state_that_fails_must_be_listed(monkeypatch, tmp_path, capsys, listed):
    from heskew import campaign

    failures = {("tt_025C_0v90", "inv_8", "A-Y"): ["1.65 ns, 11.1 fF: 2 of 20 samples without a crossing after a rerun"]}
    monkeypatch.setattr(campaign, "campaign", lambda *arguments, **options: failures)
    pending = tmp_path / "pending"
    pending.write_text("heskew-fit:inv_8/tt_025C_0v90/A-Y  no moments, samples without a crossing\n" if listed else "")
    status = cli.main(["--pending", str(pending), "montecarlo", "--run", "trial", "--cells", "inv_8"])
    assert status == (0 if listed else 1)
    if not listed:
        assert "heskew-fit:inv_8/tt_025C_0v90/A-Y  no moments" in capsys.readouterr().err
