import subprocess
import sys
from pathlib import Path

import pytest

from heskew import kit as kit_module
from heskew.kit import KitError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def kit():
    return kit_module.find()


def test_header_conventions(kit):
    header = kit.header
    assert header.threshold("input", "rise") == 0.5 and header.threshold("output", "fall") == 0.5
    assert header.threshold("slew_lower", "rise") == 0.2 and header.threshold("slew_upper", "fall") == 0.8
    assert header.conventions["slew_derate_from_library"] == 1.0
    assert header.time_scale == pytest.approx(1e-9)
    assert header.capacitance_scale == pytest.approx(1e-12)
    assert (header.voltage, header.temperature) == (1.8, 25.0)


def test_cells_netlists_and_area(kit):
    assert kit.ports("inv_8") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert kit.transistors("sky130_fd_sc_hd__inv_8") == 16
    assert kit.transistors("nand3_2") == 12
    assert kit.area("inv_8") == pytest.approx(4.14 * 2.72)


def test_unknown_cell_fails(kit):
    with pytest.raises(KitError, match="not a cell"):
        kit.cell_name("nand9_9")


def test_wrong_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        kit_module.find("nokit")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(KitError, match="not installed"):
        kit_module.find("sky130A", pdk_root=str(tmp_path))


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_module.find("sky130A")


def _header_file(tmp_path, text):
    path = tmp_path / "header.lib"
    path.write_text(text)
    return path


GOOD = """library ("x") {
  time_unit : "1ns"; voltage_unit : "1V"; current_unit : "1mA"; pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW"; capacitive_load_unit(1.0, "pf"); delay_model : "table_lookup";
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  operating_conditions ("tt") { voltage : 1.8; process : 1.0; temperature : 25; }
  cell ("a") { area : 1; }
}
"""


def test_small_header_reads(tmp_path):
    header = kit_module.read_header(_header_file(tmp_path, GOOD))
    assert header.threshold("slew_upper", "rise") == 0.8


@pytest.mark.parametrize("text, message", [
    ("", "no cell group"),
    (GOOD.replace("capacitive_load_unit(1.0, \"pf\");", ""), "capacitive_load_unit"),
    (GOOD.replace("slew_derate_from_library : 1.0;", ""), "slew_derate_from_library"),
    (GOOD.replace("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 150;"), "percentage"),
    (GOOD.replace("time_unit : \"1ns\";", "time_unit : \"1ns\" {{;"), "does not parse"),
    (GOOD.replace("operating_conditions (\"tt\") { voltage : 1.8; process : 1.0; temperature : 25; }", ""), "operating_conditions"),
])
def test_bad_headers_fail(tmp_path, text, message):
    with pytest.raises(KitError, match=message):
        kit_module.read_header(_header_file(tmp_path, text))


def test_missing_header_fails(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        kit_module.read_header(tmp_path / "none.lib")


def test_command_line_refuses_wrong_kit(tmp_path):
    done = subprocess.run([sys.executable, "-m", "heskew.cli", "--kit", "nokit", "--build", str(tmp_path), "characterize"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "nokit" in done.stderr


def test_model_subset_keeps_only_cell_devices(kit):
    text = kit_module.model_subset(kit.combined, "tt_mm")
    subcircuits = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert sorted(subcircuits) == sorted(kit_module.DEVICES)
    assert ".param MC_MM_SWITCH=1" in text
    assert any(line.startswith(".option scale") for line in text.splitlines())


def test_model_subset_unknown_section_fails(kit):
    with pytest.raises(KitError, match="no section"):
        kit_module.model_subset(kit.combined, "nokit_mm")
    with pytest.raises(KitError, match="defines no"):
        kit_module.model_subset(kit.combined, "tt", devices=("sky130_fd_pr__nfet_nokit",))
