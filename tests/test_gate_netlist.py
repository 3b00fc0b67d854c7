# ==============================================================================
# test_gate_netlist.py    Yosys JSON to SPICE conversion
# ==============================================================================

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "gate_netlist.py"


def convert(json_path, out):
    return subprocess.run([sys.executable, str(TOOL), str(json_path), str(CASES / "gate_cells.spice"), "small", str(out)],
                          capture_output=True, text=True)


def test_pins_follow_the_library_order(tmp_path):
    done = convert(CASES / "gate_small.json", tmp_path / "small.spice")
    assert done.returncode == 0, done.stderr
    lines = (tmp_path / "small.spice").read_text().split("\n")
    assert ".subckt small a clk y vdd vss" in lines
    assert "xcell1 abc_new_n5 a vdd vss cell_inv" in lines
    assert "xhold y clk abc_new_n5 vdd vss cell_dff" in lines


def test_constant_on_a_pin_fails(tmp_path):
    design = json.loads((CASES / "gate_small.json").read_text())
    design["modules"]["small"]["cells"]["$abc$1"]["connections"]["A"] = ["0"]
    (tmp_path / "tied.json").write_text(json.dumps(design))
    assert convert(tmp_path / "tied.json", tmp_path / "out.spice").returncode != 0


def test_unknown_cell_and_garbled_input_fail(tmp_path):
    design = json.loads((CASES / "gate_small.json").read_text())
    design["modules"]["small"]["cells"]["$abc$1"]["type"] = "cell_nand"
    (tmp_path / "unknown.json").write_text(json.dumps(design))
    assert convert(tmp_path / "unknown.json", tmp_path / "out.spice").returncode != 0
    (tmp_path / "garbled.json").write_text('{"modules": {"small": ')
    assert convert(tmp_path / "garbled.json", tmp_path / "out.spice").returncode != 0
    assert convert(tmp_path / "absent.json", tmp_path / "out.spice").returncode != 0
