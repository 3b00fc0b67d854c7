# ==============================================================================
# test_kit.py    Tools stop when PDK_ROOT is not set
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import branch_resistance
import budiq_bench as bench_tools

UNSET = "PDK_ROOT is not set, so the kit's"


def without_kit():
    return {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}


def test_kit_path_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(bench_tools.RunFailed, match=f"{UNSET} standard cells cannot be found"):
        bench_tools.standard_cells()
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(bench_tools.RunFailed, match=f"{UNSET} standard cell models cannot be found"):
        bench_tools.standard_cell_models()
    monkeypatch.setenv("PDK_ROOT", "/kit")
    assert bench_tools.kit_path("libs.tech/ngspice", "models") == Path("/kit/ihp-sg13g2/libs.tech/ngspice")


def test_loop_gain_without_kit_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "loop_gain.py"), str(CASES / "loop_tank_high.sp"),
                           str(CASES / "loop_tank.spice"), "--instance", "xdut", "--reference", "xamp",
                           "--workdir", str(tmp_path)], env=without_kit(), capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 1
    assert f"loop_gain: {UNSET} compact models (OSDI) cannot be found" in done.stderr
    assert "loop_gain_db" not in done.stdout


def test_branch_resistance_without_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert branch_resistance.main([str(tmp_path / "core.gds"), str(tmp_path / "core.spice"),
                                   "--workdir", str(tmp_path)]) == 1
    assert f"branch_resistance: {UNSET} Magic setup cannot be found" in capsys.readouterr().err


def test_makefile_without_kit_stops_but_cleans():
    done = subprocess.run(["make", "-n", "all"], cwd=ROOT, env=without_kit(), capture_output=True, text=True,
                          timeout=60)
    assert done.returncode != 0
    assert f"{UNSET} cells, Liberty and KLayout setup cannot be found" in done.stderr
    done = subprocess.run(["make", "-n", "clean"], cwd=ROOT, env=without_kit(), capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0 and "rm -rf build spec" in done.stdout
