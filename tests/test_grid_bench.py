# ==============================================================================
# test_grid_bench.py    Supply-grid bench: feeds, gain and the worst feed
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import budiq_bench
import budiq_measure
import grid_bench
import irr_bench

NAMES = [name for name, _, _ in grid_bench.FEEDS]


def test_feeds_reach_the_low_loss_grids():
    assert ("fixture", 1.0, 0.5e-9) in grid_bench.FEEDS
    assert {(resistance, inductance) for _, resistance, inductance in grid_bench.FEEDS[1:]} == \
        {(0.2, 20e-12), (0.2, 50e-12), (0.2, 200e-12)}
    assert grid_bench.feed_lines(0.2, 50e-12) == ["alter rsup = 0.2", "alter lsup = 5e-11"]


@pytest.mark.parametrize("order", [NAMES, NAMES[::-1]])
def test_worst_feed_in_either_order(order):
    values = dict(zip(NAMES, (41.0, 38.5, 31.2, 44.0)))
    results = {name: values[name] for name in order}
    assert irr_bench.worst_case(results, NAMES) == ("grid_50p", 31.2)


def test_missing_feed_fails():
    with pytest.raises(budiq_measure.BadInput, match="grid_200p"):
        irr_bench.worst_case({"fixture": 40.0, "grid_20p": 41.0, "grid_50p": 42.0}, NAMES)


def test_gain_at_the_nearest_scanned_frequency():
    # 0.5 V at the pins, 2 V of I and 1.5 V of Q at 5.2 GHz; other points differ
    table = {"frequency": np.array([5.15e9, 5.2e9, 5.25e9]),
             "in_re": np.array([1.0, 0.3, 1.0]), "in_im": np.array([0.0, 0.4, 0.0]),
             "i_re": np.array([9.0, 0.0, 9.0]), "i_im": np.array([0.0, 2.0, 0.0]),
             "q_re": np.array([9.0, 1.5, 9.0]), "q_im": np.array([0.0, 0.0, 0.0])}
    assert budiq_bench.gain_db(table) == pytest.approx(20 * np.log10(1.5 / 0.5), abs=1e-9)
    table["q_re"][1] = 3.0
    assert budiq_bench.gain_db(table) == pytest.approx(20 * np.log10(2.0 / 0.5), abs=1e-9)


def test_outside_signoff_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "grid_bench.py")], capture_output=True, text=True,
                          cwd=tmp_path, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "irr_grid_db" not in done.stdout
