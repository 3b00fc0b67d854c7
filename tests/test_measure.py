# ==============================================================================
# test_measure.py    Known answers for the measurement functions
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import budiq_measure as measure


CASES = Path(__file__).resolve().parent / "cases"


def irr_formula(g, theta):
    return 10 * math.log10((1 + 2 * g * math.cos(theta) + g * g) / (1 - 2 * g * math.cos(theta) + g * g))


# ------------------------------------------------------------------------------
# Image rejection
# ------------------------------------------------------------------------------

def test_irr_known_amplitude_and_phase():
    g, theta = 1.05, math.radians(2.0)
    i = 0.3 * np.exp(0.4j)
    q = -1j * g * np.exp(1j * theta) * i
    assert measure.irr_db(i, q) == pytest.approx(irr_formula(g, theta), abs=1e-9)
    assert measure.irr_db(i, q) == pytest.approx(30.46, abs=0.01)


def test_irr_sign_of_quadrature():
    i = np.array([1.0 + 0j])
    assert measure.irr_db(i, -1j * 1.001 * i)[0] > 60
    assert measure.irr_db(i, 1j * 1.001 * i)[0] < -60


def test_irr_zero_i_fails():
    with pytest.raises(measure.BadInput):
        measure.irr_db([0j], [1j])


# ------------------------------------------------------------------------------
# VC trim
# ------------------------------------------------------------------------------

def test_trim_takes_best_worst_case_in_both_orders():
    vc = np.array([0.1, 0.2, 0.3, 0.4])
    irr = np.array([[30, 31], [40, 25], [36, 34], [20, 45]])
    assert measure.best_trim(vc, irr) == (0.3, 34.0, False)
    assert measure.best_trim(vc[::-1], irr[::-1]) == (0.3, 34.0, False)


def test_trim_reports_rail():
    vc = np.array([0.1, 0.2, 0.3])
    assert measure.best_trim(vc, np.array([[40.0], [30.0], [20.0]]))[2]
    assert measure.best_trim(vc, np.array([[20.0], [30.0], [40.0]]))[2]


def test_trim_garbled_scan_fails():
    with pytest.raises(measure.BadInput):
        measure.best_trim([0.1, 0.2], np.array([[30.0], [math.nan]]))
    with pytest.raises(measure.BadInput):
        measure.best_trim([0.1, 0.2, 0.3], np.array([[30.0], [31.0]]))


# ------------------------------------------------------------------------------
# Tone phasors, edges and settling
# ------------------------------------------------------------------------------

def test_phasor_of_known_tone():
    f = 5.2e9
    t = np.arange(0, 20e-9, 5e-12)
    centres, found = measure.phasors(t, 0.02 * np.cos(2 * math.pi * f * t - 0.5), f, 10, 2)
    # Linear resampling of 5 ps steps costs 0.2 % of amplitude.
    assert np.allclose(np.abs(found), 0.02, rtol=5e-3)
    assert np.allclose(np.angle(found), -0.5, atol=2e-3)


def test_first_rise_ignores_falling_edges():
    t = np.array([0, 1, 2, 3, 4, 5.0])
    ready = np.array([1, 0, 0, 0.4, 1, 1.0])
    assert measure.first_rise(t, ready, 0.6, 0.5) == pytest.approx(3 + 0.2 / 0.6)
    assert measure.first_rise(t, np.ones(6), 0.6, 0.5) is None


def settling_record(tau_gain, tau_phase, release=50e-9, stop=450e-9):
    f = 5.2e9
    t = np.arange(0, stop, 6e-12)
    after = np.clip(t - release, 0, None)
    gain = np.where(t < release, 0.0, 2.0 * (1 - np.exp(-after / tau_gain)))
    phase = np.radians(-90 + 30 * np.exp(-after / tau_phase))
    vin = 0.01 * np.cos(2 * math.pi * f * t)
    i = 0.01 * gain * np.cos(2 * math.pi * f * t)
    q = 0.01 * gain * np.cos(2 * math.pi * f * t + phase)
    return t, i, q, vin


def test_settling_time_of_known_envelope():
    # Gain reaches 1 dB (0.891) of final at -tau ln(0.109), 22.2 ns for 10 ns;
    # phase 30 degrees reaches 2 degrees at tau ln(15), 27.1 ns for 10 ns.
    t, i, q, vin = settling_record(10e-9, 1e-9)
    found = measure.settling(t, i, q, vin, 5.2e9, 50e-9)
    assert found["settle"] == pytest.approx(22.2e-9, abs=1.5e-9)
    assert found["gain_i_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert found["phase_deg"] == pytest.approx(-90, abs=0.05)
    t, i, q, vin = settling_record(1e-9, 10e-9)
    assert measure.settling(t, i, q, vin, 5.2e9, 50e-9)["settle"] == pytest.approx(27.1e-9, abs=1.5e-9)


def test_settling_needs_a_settled_tail():
    t, i, q, vin = settling_record(10e-9, 1e-9, stop=60e-9)
    with pytest.raises(measure.BadInput):
        measure.settling(t, i, q, vin, 5.2e9, 50e-9)


# ------------------------------------------------------------------------------
# Third-order intercept
# ------------------------------------------------------------------------------

def test_iip3_of_cubic():
    # y = x - a3 x^3: the third-order product is 3/4 a3 A^3 against A, so with
    # A = 0.01 and a3 = 13.333 the products are 60 dB down, and IIP3 = Pin + 30.
    f1, f2 = 5.20e9, 5.21e9
    t = np.arange(0, 135e-9, 3e-12)
    x = 0.01 * (np.cos(2 * math.pi * f1 * t) + np.cos(2 * math.pi * f2 * t))
    y = x - 13.333 * x ** 3
    assert measure.iip3_dbm(t, y, f1, f2, -35.0, 30e-9) == pytest.approx(-5.0, abs=0.1)


def test_iip3_short_record_fails():
    t = np.arange(0, 50e-9, 3e-12)
    with pytest.raises(measure.BadInput):
        measure.iip3_dbm(t, np.cos(2 * math.pi * 5.2e9 * t), 5.20e9, 5.21e9, -35.0, 30e-9)


# ------------------------------------------------------------------------------
# Reading simulator output
# ------------------------------------------------------------------------------

def test_read_table_of_a_case():
    table = measure.read_table(CASES / "wrdata_two_columns.txt", 2)
    assert list(table) == ["time", "v(i_p)-v(i_n)"]
    assert table["time"][-1] == pytest.approx(3e-12)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "absent.txt"])
def test_read_table_refuses_bad_files(name):
    with pytest.raises(measure.BadInput):
        measure.read_table(CASES / name, 2)
