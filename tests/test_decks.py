# ==============================================================================
# test_decks.py    Bench decks that restate the sequencer's schedule
# ==============================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CLOCK_NS = 10.0
SUFFIX = {"u": 1e3, "n": 1.0, "p": 1e-3, "": 1e9}


def nanoseconds(text):
    match = re.fullmatch(r"([\d.]+)([unp]?)", text)
    if not match:
        raise ValueError(f"{text!r} is not a time in s, u, n or p")
    return float(match[1]) * SUFFIX[match[2]]


def rises_and_falls(line):
    """(rises, falls) in ns of a pwl source that steps between 0 and {vdd}."""
    points = re.search(r"pwl\(([^)]*)\)", line)[1].split()
    pairs = list(zip(points[0::2], points[1::2]))
    rises, falls = [], []
    for (t0, v0), (_, v1) in zip(pairs, pairs[1:]):
        if v0 == "0" and v1 == "{vdd}":
            rises.append(nanoseconds(t0))
        elif v0 == "{vdd}" and v1 == "0":
            falls.append(nanoseconds(t0))
    return rises, falls


def sequencer_default(name):
    text = (ROOT / "rtl" / "budiq_seq.sv").read_text()
    return int(re.search(rf"parameter\s+int\s+unsigned\s+{name}\s*=\s*(\d+)", text)[1])


def test_pwl_edges_are_read():
    rises, falls = rises_and_falls("vx a 0 pwl(0 0 2.51u 0 2.5101u {vdd} 2.68u {vdd} 2.6801u 0)")
    assert rises == [pytest.approx(2510.0)] and falls == [pytest.approx(2680.0)]
    with pytest.raises(ValueError):
        nanoseconds("2.5m")


def test_startup_precharge_follows_the_sequencer_counts():
    # The startup deck drives en and pre itself; they must stand where
    # budiq_seq puts them: pre BIAS_CYCLES after bias_en, for PRE_CYCLES, and
    # the well read when pre ends and 40 ns later (row well_precharge).
    deck = (ROOT / "benches" / "startup.sp").read_text()
    enable, _ = rises_and_falls(re.search(r"(?m)^ven\s.*$", deck)[0])
    (pre_start,), (pre_end,) = rises_and_falls(re.search(r"(?m)^vpre\s.*$", deck)[0])
    assert pre_start - enable[-1] == pytest.approx(sequencer_default("BIAS_CYCLES") * CLOCK_NS)
    assert pre_end - pre_start == pytest.approx(sequencer_default("PRE_CYCLES") * CLOCK_NS)
    well_end = nanoseconds(re.search(r"(?m)^meas tran well_end\s.*at=(\S+)$", deck)[1])
    well_later = nanoseconds(re.search(r"(?m)^meas tran well_later\s.*at=(\S+)$", deck)[1])
    assert well_end == pytest.approx(pre_end) and well_later == pytest.approx(pre_end + 40.0)
