# ==============================================================================
# test_trim.py    VC trim and runs of the command benches
# ==============================================================================

import math
import re
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import budiq_bench
import trimmed_deck

KNOWN = (ROOT / "tests" / "cases" / "trim_known.sp").read_text()


def run_deck(tmp_path, deck_text, *options):
    """Run a deck through trimmed_deck.py, as signoff runs a command bench."""
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "known.sp").write_text(deck_text)
    environment = os.environ | {"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                                "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                                "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    return subprocess.run([sys.executable, str(ROOT / "tools" / "trimmed_deck.py"), str(tmp_path / "known.sp"),
                           *options], env=environment, capture_output=True, text=True, timeout=300)


def trimmed(tmp_path, answer=0.6, swap=False):
    deck = KNOWN.replace("v(vc) / 0.6", f"v(vc) / {answer}")
    if swap:
        deck = deck.replace("bq    q_p   0", "bq    q_n   0").replace("rq    q_n   0", "rq    q_p   0")
    done = run_deck(tmp_path, deck)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return dict(budiq_bench.figures(done.stdout))


def irr_db(g):
    return 20 * math.log10((1 + g) / max(abs(1 - g), 1e-12))


def test_trim_finds_the_known_vc(tmp_path):
    found = trimmed(tmp_path)
    assert found["trim_vc"] == pytest.approx(0.6, abs=0.0126)
    g = [found["trim_vc"] / 0.6 * 5.2e9 / f for f in (5.20e9, 5.225e9, 5.25e9)]
    assert found["trim_irr_db"] == pytest.approx(min(map(irr_db, g)), abs=0.05)
    assert found["trim_on_rail"] == 0


def test_leading_q_ends_on_a_rail(tmp_path):
    found = trimmed(tmp_path, swap=True)
    assert found["trim_irr_db"] < 0
    assert found["trim_on_rail"] == 1


@pytest.mark.parametrize("answer, near", [(0.105, 1), (0.13, 0), (1.06, 0), (1.092, 1)])
def test_trim_within_two_steps_of_a_rail(tmp_path, answer, near):
    # The scan runs from 0.1 V to vdd - 0.1 V (1.1 V); the fine step is 10 mV.
    found = trimmed(tmp_path, answer)
    assert found["trim_vc"] == pytest.approx(answer, abs=0.0126)
    assert found["trim_on_rail"] == near


def test_skewed_source_moves_only_the_trim(tmp_path):
    # vrfn drives nothing that reaches I or Q in this circuit, so its skew
    # changes nothing, and the run must still give the known answer.
    done = run_deck(tmp_path, KNOWN, "--skew-db", "1", "--skew-deg", "5")
    assert done.returncode == 0
    assert dict(budiq_bench.figures(done.stdout))["trim_vc"] == pytest.approx(0.6, abs=0.0126)


@pytest.mark.parametrize("edit", [".include trim.inc", "let trim_f2 = 5.25e9"])
def test_deck_without_a_band_fails(tmp_path, edit):
    done = run_deck(tmp_path, KNOWN.replace(edit, "* removed"))
    assert done.returncode != 0
    assert "trim_vc" not in done.stdout


def test_figures_keep_named_numbers_only():
    text = "\n".join([
        "gain_i_db           =  8.619700e+00 at=  5.200000e+09",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "vc = 0.48", "No. of Data Rows : 3", "power_mw = -1.5e-3", "name = nan"])
    assert budiq_bench.figures(text) == [("gain_i_db", 8.6197), ("vc", 0.48), ("power_mw", -1.5e-3)]


def test_nodesets_from_an_operating_point():
    text = "en = 1.080000e+00\nl.xdut.xl.lcoil#branch = -1.87e-16\nxdut.la = 5.067e-01\n"
    # Top-level nodes are left to the solver, inner ones are seeded
    assert budiq_bench.nodesets(text) == ".nodeset v(xdut.la)=0.5067"
    assert budiq_bench.nodesets("en = 1.08\n") == ""
    with pytest.raises(budiq_bench.RunFailed):
        budiq_bench.nodesets("en = high\n")
    with pytest.raises(budiq_bench.RunFailed):
        budiq_bench.nodesets("Note: no node\n")


def test_fine_grid_stays_in_range_and_skips_scanned_points():
    assert budiq_bench.fine_grid([0.1], 0.98, [0.1, 0.15]) == [0.11, 0.12, 0.13, 0.14]
    assert budiq_bench.fine_grid([0.95, 0.98], 0.98, [0.9, 0.95, 0.98]) == [0.91, 0.92, 0.93, 0.94, 0.96, 0.97]
    assert budiq_bench.coarse_grid(0.98)[-2:] == [0.95, 0.98]


def test_trim_on_the_flat_of_the_curve_counts_as_a_rail(tmp_path):
    # Q/I flattens above 0.5 V to 2 % of its slope below, and reaches one near
    # 0.9 V over the subband, well inside the range but with no room left.
    deck = KNOWN.replace("v(vc) / 0.6", "(min(v(vc), 0.5) + 0.02 * v(vc)) / 0.516")
    done = run_deck(tmp_path, deck)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = dict(budiq_bench.figures(done.stdout))
    assert 0.6 < found["trim_vc"] < 1.05
    assert found["trim_on_rail"] == 1


def test_package_sits_between_the_pins_and_the_macro():
    fixture = (ROOT / "benches" / "core_fixture.inc").read_text()
    text = budiq_bench.packaged(fixture)
    assert re.search(r"(?m)^xdut\s+vdd 0 pad_p pad_n i_p i_n q_p q_n vc en pre\s+budiq_core", text)
    assert re.search(r"(?m)^rrfp\s+rf_sp\s+rf_p\s", text)
    assert re.search(r"(?m)^lbond_p\s+rf_p\s+bond_p\s+1n", text)
    assert re.search(r"(?m)^xesd_vss_n\s+vdd\s+pad_n\s+0\s+diodevss_2kv", text)
    for broken in (fixture.replace("xdut   vdd 0 rf_p rf_n", "xdut   vdd 0 rf_n rf_p"),
                   fixture + "\nxdut   vdd 0 rf_p rf_n i_p i_n q_p q_n vc en pre  budiq_core\n"):
        with pytest.raises(budiq_bench.RunFailed):
            budiq_bench.packaged(broken)


def test_packaged_deck_reads_the_package_pins(tmp_path):
    # With --package the deck's fixture include becomes a packaged copy in
    # the run folder; without it the fixture stays as written.
    deck = KNOWN.replace("vsup  sup   0     1.2", ".include core_fixture.inc\nvsup  sup   0     1.2")
    (tmp_path / "core_fixture.inc").write_text("xdut   vdd 0 rf_p rf_n i_p i_n q_p q_n vc en pre  budiq_core\n")
    bench = budiq_bench.Setup(tmp_path, 1.2, "header", "cells")
    deck_path = tmp_path / "deck.sp"
    deck_path.write_text(deck)
    lines, _ = trimmed_deck.deck_lines(bench, deck_path, True)
    included = [line for line in lines if "fixture" in line]
    assert included == [f'.include "{tmp_path / "package_fixture.inc"}"']
    assert "xdut   vdd 0 pad_p pad_n" in (tmp_path / "package_fixture.inc").read_text()
    lines, _ = trimmed_deck.deck_lines(bench, deck_path, False)
    assert [line for line in lines if "fixture" in line] == [f'.include "{(tmp_path / "core_fixture.inc").resolve()}"']


def test_packaged_deck_takes_the_fixture_it_includes(tmp_path):
    (tmp_path / "decks").mkdir()
    (tmp_path / "other").mkdir()
    (tmp_path / "other" / "core_fixture.inc").write_text(
        "* other fixture\nxdut   vdd 0 rf_p rf_n i_p i_n q_p q_n vc en pre  budiq_core\n")
    deck_path = tmp_path / "decks" / "deck.sp"
    deck_path.write_text(KNOWN.replace("vsup  sup   0     1.2", ".include ../other/core_fixture.inc\nvsup  sup   0     1.2"))
    trimmed_deck.deck_lines(budiq_bench.Setup(tmp_path, 1.2, "header", "cells"), deck_path, True)
    assert (tmp_path / "package_fixture.inc").read_text().startswith("* other fixture")
