# ==============================================================================
# test_load_bench.py    Mixer-load bench: cases and the worst case
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import budiq_measure
import irr_bench
import load_bench

NAMES = [name for name, _, _ in load_bench.CASES]


FIXTURE = (ROOT / "benches" / "core_fixture.inc").read_text()


def test_cases_load_each_pair_both_ways():
    assert {(pair, share) for _, pair, share in load_bench.CASES} == \
        {("i", 0.0), ("i", 0.05), ("i", 0.10), ("q", 0.05), ("q", 0.10)}
    loads = (50e-15, 60e-15)
    # 5 % of the 60 fF load on top of the 50 fF mixer input
    assert load_bench.load_lines("i", 0.05, loads) == ["alter cl_ip = 5.3e-14", "alter cl_in = 5.3e-14"]
    assert load_bench.load_lines("q", 0.10, loads) == ["alter cl_qp = 5.6e-14", "alter cl_qn = 5.6e-14"]
    assert load_bench.load_lines("q", 0.0, loads) == ["alter cl_qp = 5e-14", "alter cl_qn = 5e-14"]


def test_loads_come_from_the_fixture():
    assert load_bench.fixture_loads(FIXTURE) == pytest.approx((50e-15, 60e-15), rel=1e-9)
    other = FIXTURE.replace(" 50f", " 40f").replace("c=10f", "c=25f")
    assert load_bench.fixture_loads(other) == pytest.approx((40e-15, 65e-15), rel=1e-9)
    for broken in (FIXTURE.replace("cl_qn  q_n  0  50f", "cl_qn  q_n  0  55f"),
                   FIXTURE.replace("xw_in  i_n  0  cparasitic  c=10f", ""),
                   FIXTURE.replace("cl_ip  i_p  0  50f", "cl_ip  i_p  0  {cload}")):
        with pytest.raises(budiq_measure.BadInput):
            load_bench.fixture_loads(broken)


@pytest.mark.parametrize("pair, share", [("x", 0.05), ("i", -0.05), ("q", 1.0)])
def test_unknown_case_fails(pair, share):
    with pytest.raises(budiq_measure.BadInput):
        load_bench.load_lines(pair, share, (50e-15, 60e-15))


@pytest.mark.parametrize("order", [NAMES, NAMES[::-1]])
def test_worst_case_in_either_order(order):
    values = dict(zip(NAMES, (41.0, 36.5, 33.2, 39.0, 34.0)))
    results = {name: values[name] for name in order}
    assert irr_bench.worst_case(results, NAMES) == ("i_10", 33.2)


def test_missing_case_fails():
    with pytest.raises(budiq_measure.BadInput, match="q_10"):
        irr_bench.worst_case({name: 40.0 for name in NAMES[:-1]}, NAMES)


def test_outside_signoff_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "load_bench.py")], capture_output=True, text=True,
                          cwd=tmp_path, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "irr_load_db" not in done.stdout
