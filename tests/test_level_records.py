# ==============================================================================
# test_level_records.py    Sources and drive margin of the level records
# ==============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_records

RECORDS = ROOT / "doc" / "records"
CORNERS = {"typical", "slow_hot", "slow_cold"}
MAXIMUM_INPUT = 14.1e-3
TAIL_RATIO = 1.5


def test_level_records_name_their_sources():
    assert "(extracted layout of budiq_qgen, schematic of budiq_lna, budiq_bias)" in (RECORDS / "level.rst").read_text()
    assert "(schematic of budiq_lna, budiq_qgen, budiq_bias)" in (RECORDS / "level_tail.rst").read_text()


def test_drive_tails_carry_the_loop_at_the_maximum_input():
    # 14.1 mV peak EMF on each pin is -30 dBm available
    assert round(model_records.dbm(MAXIMUM_INPUT)) == -30
    tails = model_records.level_rows((RECORDS / "level_tail.rst").read_text(), "level_tail")
    at_maximum = {corner: figures for corner, level, figures in tails if abs(level - MAXIMUM_INPUT) < 1e-6}
    assert set(at_maximum) == CORNERS
    for corner, figures in at_maximum.items():
        assert figures["tail_ratio"] >= TAIL_RATIO, corner
        assert figures["tail_margin_peak_mv"] > 0, corner
