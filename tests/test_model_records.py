# ==============================================================================
# test_model_records.py    Records made from the real-number model
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_records as records
from budiq_measure import BadInput


CASES = ROOT / "tests" / "cases"


def rows(*points):
    return np.array([[vc, f, 5.0, 5.0, -90.0, irr] for vc, f, irr in points])


def test_subband_worst_takes_the_least_in_each_band():
    # At 0.5 V the lower edge of the 5.15 GHz subband is worst, at 0.6 V its upper edge
    table = rows(*[(0.5, 5.15e9 + k * 12.5e6, irr) for k, irr in enumerate((30, 40, 41, 42, 43))],
                 *[(0.6, 5.15e9 + k * 12.5e6, irr) for k, irr in enumerate((45, 44, 43, 42, 35))],
                 *[(vc, 5.2e9 + k * 12.5e6, 50.0) for vc in (0.5, 0.6) for k in range(13)])
    worst = records.subband_worst(table)
    assert worst[0.5][0] == 30 and worst[0.6][0] == 35
    # 5.20 GHz closes one subband and opens the next
    assert worst[0.5][1] == 43 and worst[0.6][1] == 35
    assert records.best_trims(worst)[0] == (0.6, 35)
    assert records.best_trims(worst)[3] == (0.5, 50)


def test_best_trim_either_order():
    assert records.best_trims({0.5: [30, 1, 1, 1], 0.6: [35, 1, 1, 1]})[0] == (0.6, 35)
    assert records.best_trims({0.5: [35, 1, 1, 1], 0.6: [30, 1, 1, 1]})[0] == (0.5, 35)


def test_band_without_points_fails():
    with pytest.raises(BadInput):
        records.subband_worst(rows((0.5, 5.2e9, 40)))


@pytest.mark.parametrize("text", ["", "point 0.5 5.2e9 5 5 -90\n", "point 0.5 5.2e9 5 5 -90 x\n"])
def test_garbled_points_fail(text):
    with pytest.raises(BadInput):
        records.points(text)


def test_level_rows_and_compression():
    levels = records.level_rows((CASES / "model_level_records.rst").read_text())
    tails = records.level_rows((CASES / "model_level_tail_records.rst").read_text(), "level_tail")
    assert ("typical", pytest.approx(4.47e-3), {"vc": 0.52, "irr_db": 42.9}) in levels
    assert ("typical", pytest.approx(4.47e-3), {"vc": 0.5, "drive_dc_ma": 2.5, "drive_peak_ma": 0.5,
                                                 "tail_ratio": 5.0}) in tails
    steps = records.compressions(tails, levels, "typical")
    assert [level for level, _, _ in steps] == pytest.approx([4.47e-3, 14.1e-3])
    assert steps[0][1] == 1.0
    assert steps[1][1] == pytest.approx((1.5 / 14.1) / (0.5 / 4.47), rel=1e-9)
    assert steps[1][2] == 34.4
    assert records.compressions(tails, levels, "fast_cold") == []


def test_garbled_level_row_fails():
    level_text = (CASES / "model_level_records.rst").read_text()
    tail_text = (CASES / "model_level_tail_records.rst").read_text()
    with pytest.raises(BadInput):
        records.level_rows(level_text.replace("typical level=14.1m", "typical level=big"))
    levels = records.level_rows(level_text)
    garbled = records.level_rows(tail_text.replace("drive_peak_ma = 1.5", "drive_peak = 1.5"), "level_tail")
    with pytest.raises(BadInput):
        records.compressions(garbled, levels, "typical")


def test_tail_level_without_image_rejection_fails():
    # Every tail level needs the image rejection of the same corner and level
    levels = records.level_rows((CASES / "model_level_records.rst").read_text().replace("irr_db = 34.4", "x = 1"))
    tails = records.level_rows((CASES / "model_level_tail_records.rst").read_text(), "level_tail")
    with pytest.raises(BadInput):
        records.compressions(tails, levels, "typical")


def test_dbm_of_the_level():
    assert records.dbm(4.472e-3) == pytest.approx(-40.0, abs=0.01)
    assert records.dbm(44.72e-3) == pytest.approx(-20.0, abs=0.01)


def test_failures_are_read():
    found = records.failures((CASES / "model_sim_output.txt").read_text())
    assert "typical" not in found
    assert "timestep too small" in found["slow_hot"]


def test_tone_lines_are_set(tmp_path):
    path = records.with_tone(CASES / "budiq_model_known.params", 0.02, 0.95, tmp_path)
    values = {line.split()[0]: line.split()[1] for line in path.read_text().split("\n")
              if line.split() and not line.startswith("#")}
    assert float(values["tone_emf"]) == 0.02 and float(values["loop_compression"]) == 0.95


def test_records_end_to_end(tmp_path):
    runs = tmp_path / "runs" / "spec" / "model" / "typical"
    runs.mkdir(parents=True)
    shutil.copy(CASES / "budiq_model_known.params", runs / "budiq_model.params")
    docs = tmp_path / "docs"
    docs.mkdir()
    command = [sys.executable, str(ROOT / "tools" / "model_records.py"), str(tmp_path / "runs"),
               str(CASES / "model_sim_output.txt"), str(docs), "--vc-step", "0.05"]

    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    vc_text = (docs / "model_vc.rst").read_text()
    assert "timestep too small" in vc_text
    assert "No parameter file was written at slow_cold" in vc_text
    # |Z_C| = R needs 306 fF at 5.20 GHz and 303 fF at 5.25 GHz, which the
    # known case's C(VC) gives at 0.57 and 0.59 V, nearest 0.60 V on the grid
    assert "   * - 5.20 to 5.25\n     - 0.60" in vc_text
    assert "doc/records/level.rst, one of the transistors' level records, does not exist" in \
        (docs / "model_level.rst").read_text()

    shutil.copy(CASES / "model_level_records.rst", docs / "level.rst")
    shutil.copy(CASES / "model_level_tail_records.rst", docs / "level_tail.rst")
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    level_text = (docs / "model_level.rst").read_text()
    assert "   * - -40.0\n     - 1.000" in level_text
    assert "No model parameters at slow_cold" in level_text


def test_records_without_any_output_fail(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "model_records.py"), str(tmp_path),
                           str(tmp_path / "none.txt"), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
