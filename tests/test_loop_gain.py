# ==============================================================================
# test_loop_gain.py    Known answers and bad inputs for loop_gain.py
# ==============================================================================

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "loop_gain.py")
CASES = os.path.join(ROOT, "tests", "cases")
NETLIST = os.path.join(CASES, "loop_tank.spice")

def run(tmp_path, deck, netlist=NETLIST, device="xamp"):
    return subprocess.run([sys.executable, TOOL, deck, netlist, device, "--workdir", str(tmp_path)],
                          capture_output=True, text=True)


def figure(output):
    match = re.search(r"^loop_gain_db = (\S+)$", output, re.M)
    assert match, output
    return float(match.group(1))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("deck, expected", [("loop_tank_high.sp", 6.021), ("loop_tank_low.sp", -6.021)])
def test_peak_of_tank_loop(tmp_path, deck, expected):
    result = run(tmp_path, os.path.join(CASES, deck))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(expected, abs=0.1)


def test_product_file_is_not_touched(tmp_path):
    before = open(NETLIST).read()
    run(tmp_path, os.path.join(CASES, "loop_tank_high.sp"))
    assert open(NETLIST).read() == before
    assert "loop_inject" in open(tmp_path / "loop_broken.spice").read()


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------
def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path, os.path.join(CASES, "loop_tank_high.sp"), netlist=str(tmp_path / "none.spice"))
    assert result.returncode != 0
    assert "loop_gain_db" not in result.stdout


def test_unknown_device_fails(tmp_path):
    result = run(tmp_path, os.path.join(CASES, "loop_tank_high.sp"), device="xnothere")
    assert result.returncode != 0


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(open(NETLIST).read().replace(".ends tank_loop", ""))
    result = run(tmp_path, os.path.join(CASES, "loop_tank_high.sp"), netlist=str(garbled))
    assert result.returncode != 0
    assert "loop_gain_db" not in result.stdout


def test_failing_simulation_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    text = open(os.path.join(CASES, "loop_tank_high.sp")).read()
    deck.write_text(text.replace("loop_tank.spice", NETLIST).replace(".end", "xbad node_a 0 no_such_cell\n.end"))
    result = run(tmp_path, str(deck))
    assert result.returncode != 0
    assert "loop_gain_db" not in result.stdout


def test_error_line_with_clean_exit_fails(tmp_path):
    deck = tmp_path / "erring.sp"
    text = open(os.path.join(CASES, "loop_tank_high.sp")).read()
    deck.write_text(text.replace("loop_tank.spice", NETLIST).replace(".end", ".control\nlet bad = 1 / nosuchvector\n.endc\n.end"))
    result = run(tmp_path, str(deck))
    assert result.returncode != 0
    assert "loop_gain_db" not in result.stdout
