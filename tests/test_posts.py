# ==============================================================================
# test_posts.py    Inputs and levels of the bench posts
# ==============================================================================

import math
import re
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import iip3_post

CASES = ROOT / "tests" / "cases"


def test_level_of_the_bench_tone():
    # 7.95 mV peak on each pin is 15.9 mV differential, 0.316 uW into 100 ohm.
    assert iip3_post.available_dbm(7.95e-3) == pytest.approx(-35.0, abs=0.05)
    assert iip3_post.available_dbm(2 * 7.95e-3) == pytest.approx(-29.0, abs=0.05)


@pytest.mark.parametrize("tones", ["tones_unequal.txt", "wrdata_garbled.txt", "absent.txt"])
def test_bad_tones_fail(tones):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "iip3_post.py"), str(CASES / "wrdata_two_columns.txt"),
                           str(CASES / tones)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "iip3_dbm" not in done.stdout


def run_level_post(folder, *options):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "level_post.py"), *options, str(folder)],
                          capture_output=True, text=True)
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines() if " = " in line}
    return done, found


def write_level_records(folder, q_gain=0.9):
    """I and Q in quadrature, with Q scaled by q_gain under the large tone only."""
    f = 5.2e9
    t = np.arange(0, 30e-9, 1 / (64 * f))
    i = np.cos(2 * math.pi * f * t)
    q = np.sin(2 * math.pi * f * t)
    (folder / "level_ac.txt").write_text("frequency z_re z_im\n5.2e9 1.0 0.0\n")
    np.savetxt(folder / "level_small.txt", np.column_stack([t, 0.01 * i, 0.01 * q]), header="time i q", comments="")
    np.savetxt(folder / "level_large.txt", np.column_stack([t, 0.1 * i, 0.1 * q_gain * q]), header="time i q",
               comments="")


def write_tail_records(folder):
    """A tail at 0.5 V over 0.2 V of saturation, 0.2 V of swing, and 2.5 mA carrying a 1 mA tone."""
    f = 5.2e9
    t = np.arange(0, 30e-9, 1 / (64 * f))
    tone = np.cos(2 * math.pi * f * t)
    (folder / "level_op.txt").write_text("index tail_vds tail_vdsat\n0 0.5 0.2\n")
    np.savetxt(folder / "level_tail.txt", np.column_stack([t, 0.5 + 0.2 * tone, 2.5e-3 + 1e-3 * tone]),
               header="time la drive", comments="")


def test_level_post_of_known_records(tmp_path):
    # jQ/I = 0.9 under the large tone: (1 + 0.9) / (1 - 0.9) is 25.58 dB
    write_level_records(tmp_path)
    done, found = run_level_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert found == {"irr_db": pytest.approx(20 * math.log10(19), abs=0.01)}


def test_level_post_of_known_tail(tmp_path):
    write_tail_records(tmp_path)
    done, found = run_level_post(tmp_path, "--tail")
    assert done.returncode == 0, done.stderr
    assert found["drive_dc_ma"] == pytest.approx(2.5, rel=1e-3)
    assert found["drive_peak_ma"] == pytest.approx(1.0, rel=1e-3)
    assert found["tail_ratio"] == pytest.approx(2.5, rel=1e-3)
    assert found["la_min_v"] == pytest.approx(0.3, abs=1e-3)
    assert found["tail_margin_mv"] == pytest.approx(300, abs=0.1)
    assert found["tail_margin_peak_mv"] == pytest.approx(100, abs=1)


@pytest.mark.parametrize("options", [(), ("--tail",)])
def test_level_post_without_records_fails(tmp_path, options):
    done, found = run_level_post(tmp_path, *options)
    assert done.returncode != 0
    assert not found


def test_level_post_of_garbled_records_fails(tmp_path):
    write_level_records(tmp_path)
    write_tail_records(tmp_path)
    with open(tmp_path / "level_large.txt", "a") as handle:
        handle.write("3.1e-08 0.1 nan?\n")
    (tmp_path / "level_tail.txt").write_text("time la\n0 0.5\n1e-11 0.5\n")
    for options in [(), ("--tail",)]:
        done, found = run_level_post(tmp_path, *options)
        assert done.returncode != 0
        assert not found


def test_records_table_keeps_every_run_and_note():
    text = "\n".join([
        "ac slow_cold_fast_passives: gain_i_db=7.5, s11_db=-23.7",
        "row gain_i, met on the schematic: 7.5 dB (at least 6) at slow_cold_fast_passives",
        "level typical level=7.95m: vc=0.48, irr_db=43.1",
        "Not a sign-off. Schematic of budiq_lna, budiq_bias; runs in build/records/spec"])
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "records_table.py"), "Title", "make records"],
                          input=text, capture_output=True, text=True)
    assert done.returncode == 0
    assert "(extracted layout of budiq_qgen, schematic of budiq_lna, budiq_bias)" in done.stdout
    assert re.search(r"made by ``make records`` on (commit|the work tree of commit) [0-9a-f]{7}\b", done.stdout)
    assert "     - typical level=7.95m" in done.stdout
    assert "vc = 0.48, irr_db = 43.1" in done.stdout
    assert "gain_i_db = 7.5, s11_db = -23.7" in done.stdout
    assert "- row gain_i, met on the schematic" in done.stdout


@pytest.mark.parametrize("closing, origin", [
    ("Not a sign-off. Schematic of budiq_lna, budiq_qgen, budiq_bias; runs in x", "(schematic of budiq_lna, budiq_qgen, budiq_bias)"),
    ("Not a sign-off. Schematic of budiq_bias; runs in x", "(extracted layout of budiq_qgen, schematic of budiq_bias)")])
def test_records_table_names_the_source(closing, origin):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "records_table.py"), "Title", "make records"],
                          input="ac typical: gain_i_db=7.5\n" + closing + "\n", capture_output=True, text=True)
    assert done.returncode == 0
    assert origin in done.stdout


def test_records_table_without_a_source_fails():
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "records_table.py"), "Title", "make records"],
                          input="ac typical: gain_i_db=7.5\n", capture_output=True, text=True)
    assert done.returncode != 0


def test_records_table_reads_a_cut_line_from_its_log(tmp_path):
    line = "loads slow_hot sample 3: vc_equal_5150=0.55, irr_equal_db=45.2 and 2 more"
    closing = "Not a sign-off. Schematic of budiq_lna, budiq_bias; runs in x"
    command = [sys.executable, str(ROOT / "tools" / "records_table.py"), "Title", "make records", str(tmp_path)]
    log = tmp_path / "spec" / "loads" / "slow_hot_sample_3" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("vc_equal_5150 = 0.55\nirr_equal_db = 45.2\nworst load case: i_10\nirr_i_10_db = 36.5\n"
                   "irr_load_db = 36.5\n")
    done = subprocess.run(command, input=line + "\n" + closing + "\n", capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "vc_equal_5150 = 0.55, irr_equal_db = 45.2, irr_i_10_db = 36.5, irr_load_db = 36.5" in done.stdout

    # A log that lacks the figures the line counts, no log, and no folder all fail
    log.write_text("vc_equal_5150 = 0.55\nirr_equal_db = 45.2\nirr_i_10_db = 36.5\n")
    assert subprocess.run(command, input=line + "\n" + closing, capture_output=True, text=True).returncode != 0
    log.unlink()
    assert subprocess.run(command, input=line + "\n" + closing, capture_output=True, text=True).returncode != 0
    assert subprocess.run(command[:-1], input=line + "\n" + closing, capture_output=True, text=True).returncode != 0


def test_records_table_without_runs_fails():
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "records_table.py"), "Title", "make records"],
                          input="Not a sign-off.\n", capture_output=True, text=True)
    assert done.returncode != 0


def write_wake_records(folder, ready_at=250e-9, tau=10e-9):
    """A macro record that settles from its release at 30 ns, an awake copy and its .ac value."""
    f = 5.2e9
    t = np.arange(0, 300e-9, 6e-12)
    after = np.clip(t - 30e-9, 0, None)
    gain = 2.0 * (1 - np.exp(-after / tau))
    vin = 0.01 * np.cos(2 * math.pi * f * t)
    i = 0.01 * gain * np.cos(2 * math.pi * f * t)
    q = 0.01 * gain * np.cos(2 * math.pi * f * t - math.pi / 2)
    ready = np.where(t > ready_at, 1.2, 0.0)
    pd = np.where(t < 30e-9, 1.2, 0.0)
    np.savetxt(folder / "wake.txt", np.column_stack([t, i, q, vin, ready, pd]),
               header="time i q vin ready pd", comments="")
    short = t < 40e-9
    settled_q = 0.02 * np.cos(2 * math.pi * f * t[short] - math.pi / 2)
    np.savetxt(folder / "wake_ref.txt", np.column_stack([t[short], 2 * vin[short], settled_q, vin[short]]),
               header="time i q vin", comments="")
    (folder / "wake_ac.txt").write_text("frequency z_re z_im\n5.2e9 1.0 0.0\n")


def run_wake_settle(folder):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "wake_settle.py"), str(folder / "wake.txt"),
                           str(folder / "wake_ref.txt"), str(folder / "wake_ac.txt")],
                          env=os.environ | {"SIGNOFF_VDD": "1.2"}, capture_output=True, text=True)


def test_wake_settle_of_known_records(tmp_path):
    # Gain settles to 1 dB at -tau ln(0.109) = 22.2 ns after the release.
    write_wake_records(tmp_path)
    done = run_wake_settle(tmp_path)
    assert done.returncode == 0, done.stderr
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines() if " = " in line}
    assert found["release_ns"] == pytest.approx(30, abs=0.1)
    assert found["ready_ns"] == pytest.approx(220, abs=0.1)
    assert found["settle_ns"] == pytest.approx(22.2, abs=1.5)
    assert found["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert found["irr_ready_db"] > 60


def test_wake_settle_withholds_settle_before_ready(tmp_path):
    write_wake_records(tmp_path, ready_at=40e-9)
    done = run_wake_settle(tmp_path)
    assert done.returncode == 0
    assert "settle_ns =" not in done.stdout
    assert "withheld" in done.stdout


def test_wake_settle_without_records_fails(tmp_path):
    write_wake_records(tmp_path)
    (tmp_path / "wake_ref.txt").unlink()
    done = run_wake_settle(tmp_path)
    assert done.returncode != 0
    assert "irr_ready_db" not in done.stdout
