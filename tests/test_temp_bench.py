# ==============================================================================
# test_temp_bench.py    Temperature bench: held trims, worst end and drift
# ==============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import budiq_bench
import budiq_measure
import temp_bench

FREQUENCY = np.linspace(5.15e9, 5.35e9, 17)


def table(ratio):
    """Phasors with 1 V at the pins, 2 V of I and Q = -j ratio I."""
    ones = np.ones_like(FREQUENCY)
    return {"frequency": FREQUENCY, "in_re": ones, "in_im": 0 * ones, "i_re": 2 * ones, "i_im": 0 * ones,
            "q_re": 0 * ones, "q_im": -2 * ratio * ones}


def irr(ratio):
    return 20 * math.log10((1 + ratio) / abs(1 - ratio))


@pytest.fixture
def fake(monkeypatch, capsys):
    """temp_bench.main on a circuit whose Q/I ratio moves with temperature by slope per K."""
    def run(slope, trim_at="", moved=1.0, options=()):
        def ratio(temperature):
            return 1.002 + slope * (temperature - 27)

        def scan(bench, text, name, values, sweep, preamble):
            temperature = float(re.fullmatch(r"option temp = (\S+)", preamble[0])[1])
            return [table(ratio(temperature) * moved) for _ in values]

        def trim(bench, text, bands, sweep, preamble, prefix):
            temperature = float(re.fullmatch(r"option temp = (\S+)", preamble[0])[1])
            vc = round(0.5 + 0.0006 * (temperature - 27), 4)
            return [(vc, irr(ratio(temperature)), False) for _ in bands], {vc: table(ratio(temperature))}

        monkeypatch.setattr(budiq_bench, "setup", lambda: None)
        monkeypatch.setattr(budiq_bench, "circuit", lambda *args: "")
        monkeypatch.setattr(budiq_bench, "settled", lambda bench, text: text)
        monkeypatch.setattr(budiq_bench, "scan", scan)
        monkeypatch.setattr(budiq_bench, "trim", trim)
        temp_bench.main(["temp_bench.py", *options] + ([f"--trim-at={trim_at}"] if trim_at else []))
        return dict(budiq_bench.figures(capsys.readouterr().out))
    return run


@pytest.mark.parametrize("slope", [1e-3, -1e-3])
def test_worst_end_in_either_direction(fake, slope):
    found = fake(slope)
    cold, hot = irr(1.002 - 67 * slope), irr(1.002 + 58 * slope)
    assert found["irr_m40_db"] == pytest.approx(cold, abs=0.005)
    assert found["irr_85_db"] == pytest.approx(hot, abs=0.005)
    assert found["irr_temp_db"] == pytest.approx(min(cold, hot), abs=0.005)
    assert found["irr_temp_db"] == pytest.approx(irr(1.069) if slope < 0 else irr(0.935), abs=0.005)


def test_trim_at_an_end_is_held_at_27_c_and_the_other_end(fake):
    # The fake circuit's ratio depends on the temperature alone, so the
    # figures show which temperatures were held.
    found = fake(1e-3, options=["--trim-temperature=-40"])
    assert "irr_m40_db" not in found
    assert found["irr_27_db"] == pytest.approx(irr(1.002), abs=0.005)
    assert found["irr_85_db"] == pytest.approx(irr(1.06), abs=0.005)
    assert found["irr_temp_db"] == pytest.approx(irr(1.06), abs=0.005)
    assert temp_bench.held_at(85) == [-40, 27] and temp_bench.held_at(27) == [-40, 85]
    with pytest.raises(SystemExit):
        temp_bench.main(["temp_bench.py", "--trim-temperature=60"])


def test_record_gives_the_drift(fake):
    found = fake(1e-3, "-40,27,85")
    assert found["vc_m40_5150"] == pytest.approx(0.4598, abs=1e-4)
    assert found["drift_5300_mv_per_k"] == pytest.approx(0.6, abs=0.01)


def test_drift_is_the_slope_of_a_line():
    assert temp_bench.drift_mv_per_k([-40, 27, 85], [0.40, 0.44, 0.49]) == pytest.approx(0.7168, abs=1e-3)
    assert temp_bench.drift_mv_per_k([85, -40], [0.40, 0.45]) == pytest.approx(-0.4, abs=1e-9)
    for temperatures, values in (([27], [0.4]), ([27, 27], [0.4, 0.5]), ([-40, 85], [0.4])):
        with pytest.raises(budiq_measure.BadInput):
            temp_bench.drift_mv_per_k(temperatures, values)


def test_labels_and_temperature_lines():
    assert [temp_bench.label(t) for t in (-40, 27, 85, -10.5)] == ["m40", "27", "85", "m10.5"]
    assert temp_bench.temperature_line(-40) == "option temp = -40"


def test_another_sample_at_27_c_fails(fake):
    with pytest.raises(SystemExit, match="sample is not fixed"):
        fake(1e-3, moved=1.01)


def test_unreadable_temperatures_fail():
    with pytest.raises(SystemExit, match="unreadable"):
        temp_bench.main(["temp_bench.py", "--trim-at=-40,hot"])


def test_outside_signoff_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "temp_bench.py")], capture_output=True, text=True,
                          cwd=tmp_path, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "irr_temp_db" not in done.stdout
