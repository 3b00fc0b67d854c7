# ==============================================================================
# test_model_params.py    Known answers for the model's parameter extraction
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_bench
import model_params as model
from budiq_bench import RunFailed
from budiq_measure import BadInput


CASES = ROOT / "tests" / "cases"
FREQUENCY = np.array([5.1e9, 5.2e9, 5.3e9])


# ------------------------------------------------------------------------------
# A known loop, solved by nodal analysis
# ------------------------------------------------------------------------------

KNOWN = {"a_p": 0.47 - 0.05j, "a_n": -0.46 + 0.03j, "vd": 14.0 + 3.0j,
         "z": np.array([[55 + 22j, -7 + 5j], [-6 + 4j, 54 + 21j]]),
         "y_x": 1e-5 + 2j * math.pi * 5.2e9 * 39e-15, "y_y": 1.4e-4 + 2j * math.pi * 5.2e9 * 141e-15,
         "z_branch": 15 - 262j, "z_l": 10 + 100j, "r_i": 100.0, "r_bal": 352.0}


def solve(known, push_la=0.0, push_dn=0.0, source=True):
    """Node voltages of the drive and loop; unknowns la, lb, y, z, dn, j_p, j_n."""
    k = known
    v_p, v_n = (k["a_p"] * k["vd"], k["a_n"] * k["vd"]) if source else (0, 0)
    a = np.zeros((7, 7), complex)
    b = np.zeros(7, complex)
    la, lb, y, z, dn, jp, jn = range(7)
    # KCL at la, lb, y, z, dn
    a[0, [jp, la, lb]] = [1, -1 / k["z_l"], 1 / k["z_l"]]
    b[0] = -push_la
    a[1, [la, lb, y]] = [1 / k["z_l"], -1 / k["z_l"] - 1 / k["r_i"] - k["y_x"], 1 / k["r_i"]]
    a[2, [lb, y, z]] = [1 / k["r_i"], -1 / k["r_i"] - 1 / k["z_branch"] - k["y_y"], 1 / k["z_branch"]]
    a[3, [y, z, dn]] = [1 / k["z_branch"], -1 / k["z_branch"] - 1 / k["r_bal"], 1 / k["r_bal"]]
    a[4, [jn, z, dn]] = [1, 1 / k["r_bal"], -1 / k["r_bal"]]
    b[4] = -push_dn
    # Drive
    a[5, [la, jp, jn]] = [1, k["z"][0, 0], k["z"][0, 1]]
    b[5] = v_p
    a[6, [dn, jp, jn]] = [1, k["z"][1, 0], k["z"][1, 1]]
    b[6] = v_n
    x = np.linalg.solve(a, b)
    nodes = {name: np.full(len(FREQUENCY), x[i]) for name, i in zip(("la", "lb", "y", "z", "dn"), range(5))}
    nodes["vd"] = np.full(len(FREQUENCY), k["vd"] if source else 0)
    return nodes


def test_thevenin_recovers_the_drive():
    signal = solve(KNOWN)
    into_la = solve(KNOWN, push_la=1e-3, source=False)
    into_dn = solve(KNOWN, push_dn=1e-3, source=False)
    a_p, a_n, z = model.thevenin(signal, into_la, into_dn, KNOWN["z_l"], KNOWN["r_i"], KNOWN["r_bal"], 1e-3)
    assert a_p == pytest.approx(np.full(3, KNOWN["a_p"]), rel=1e-9)
    assert a_n == pytest.approx(np.full(3, KNOWN["a_n"]), rel=1e-9)
    for k in range(3):
        assert z[k] == pytest.approx(KNOWN["z"], rel=1e-9)


def test_thevenin_without_test_current_fails():
    signal = solve(KNOWN)
    quiet = solve(KNOWN, source=False)
    with pytest.raises(BadInput):
        model.thevenin(signal, quiet, quiet, KNOWN["z_l"], KNOWN["r_i"], KNOWN["r_bal"], 1e-3)


def test_shunt_and_branch_are_recovered():
    signal = solve(KNOWN)
    assert model.shunt_x(signal, KNOWN["z_l"], KNOWN["r_i"], KNOWN["r_bal"]) == pytest.approx(
        np.full(3, KNOWN["y_x"]), rel=1e-9)
    nodes = dict(signal, g=signal["y"] * 0.95, w=signal["z"] * 1.05)
    series, shunt, share = model.branch(nodes, KNOWN["r_i"], KNOWN["r_bal"])
    assert series == pytest.approx(np.full(3, KNOWN["z_branch"]), rel=1e-9)
    assert shunt == pytest.approx(np.full(3, KNOWN["y_y"]), rel=1e-9)
    expected = abs(0.95 * signal["y"][0] - 1.05 * signal["z"][0]) / abs(signal["y"][0] - signal["z"][0])
    assert share == pytest.approx(np.full(3, expected), rel=1e-9)


def test_inductive_branch_fails():
    known = dict(KNOWN, z_branch=15 + 262j)
    with pytest.raises(BadInput):
        model.branch(dict(solve(known), g=0, w=0), KNOWN["r_i"], KNOWN["r_bal"])


# ------------------------------------------------------------------------------
# LNA
# ------------------------------------------------------------------------------

def test_lna_resonance_is_fitted():
    frequency = np.linspace(4.9e9, 5.5e9, 25)
    gain = model.resonance(frequency, 15.9, 4.93e9, 4.65) * np.exp(-1j * frequency / 1e9)
    peak, f0, q, worst = model.fit_lna(frequency, gain)
    assert peak == pytest.approx(15.9, rel=1e-3)
    assert f0 == pytest.approx(4.93e9, rel=1e-3)
    assert q == pytest.approx(4.65, rel=1e-2)
    assert worst < 0.01


def test_lna_that_no_resonance_fits_fails():
    frequency = np.linspace(4.9e9, 5.5e9, 25)
    gain = 10 * (1 + 0.5 * np.cos(frequency / 2e7))
    with pytest.raises(BadInput):
        model.fit_lna(frequency, gain)


@pytest.mark.parametrize("gain", [np.zeros(25), np.full(25, np.nan)])
def test_lna_without_gain_fails(gain):
    with pytest.raises(BadInput):
        model.fit_lna(np.linspace(4.9e9, 5.5e9, 25), gain)


def test_overdrive_is_two_i_over_gm():
    assert model.overdrive(2.5e-3, 25e-3) == pytest.approx(0.2)
    with pytest.raises(BadInput):
        model.overdrive(2.5e-3, 0.0)


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def test_bias_timing_recovers_delay_and_tau():
    time = np.arange(0, 400e-9, 0.1e-9)
    since = time - 10e-9 - 6e-9
    current = np.where(since > 0, 100e-6 * (1 - np.exp(-np.maximum(since, 0) / 21e-9)), 0)
    delay, tau = model.bias_timing(time, current, 10e-9)
    assert delay == pytest.approx(6e-9, abs=0.1e-9)
    assert tau == pytest.approx(21e-9, rel=1e-2)


def test_falling_level_is_timed_from_its_start():
    time = np.arange(0, 400e-9, 0.1e-9)
    since = time - 10e-9 - 14e-9
    level = 0.96 - 0.46 * np.where(since > 0, 1 - np.exp(-np.maximum(since, 0) / 25e-9), 0)
    delay, tau = model.bias_timing(time, level, 10e-9, start=0.96)
    assert delay == pytest.approx(14e-9, abs=0.1e-9)
    assert tau == pytest.approx(25e-9, rel=1e-2)


def test_unsettled_or_dead_bias_fails():
    time = np.arange(0, 400e-9, 0.1e-9)
    with pytest.raises(BadInput):
        model.bias_timing(time, time * 1e-3, 10e-9)
    with pytest.raises(BadInput):
        model.bias_timing(time, np.zeros_like(time), 10e-9)


def simulate_node(tau, kick, target, step, start=0.0, dt=0.5e-9):
    level = [start]
    for n in range(1, len(target)):
        level.append(level[-1] + kick * (step[n] - step[n - 1]) + dt / tau * (target[n - 1] - level[-1]))
    return np.array(level)


def test_relaxation_recovers_tau_and_kick():
    count = 800
    step = 0.96 - 0.46 * (1 - np.exp(-np.arange(count) * 0.5e-9 / 25e-9))
    target = np.full(count, 0.6)
    level = simulate_node(130e-9, 0.99, target, step, start=0.6)
    tau, kick = model.relaxation(level, target, step=step)
    assert tau == pytest.approx(130e-9, rel=1e-6)
    assert kick == pytest.approx(0.99, rel=1e-6)
    held_tau, held_kick = model.relaxation(level, target, step=step, kick=0.99)
    assert held_tau == pytest.approx(130e-9, rel=1e-6)
    assert held_kick == 0.99


def test_relaxation_without_step():
    target = np.full(400, 0.69)
    level = simulate_node(12e-9, 0.0, target, np.zeros(400))
    assert model.relaxation(level, target)[0] == pytest.approx(12e-9, rel=1e-6)


def test_node_moving_away_fails():
    target = np.full(400, 0.69)
    level = 0.69 - np.exp(np.arange(400) * 1e-3)
    with pytest.raises(BadInput):
        model.relaxation(level, target)


# ------------------------------------------------------------------------------
# Parameter file and the gain error
# ------------------------------------------------------------------------------

def parameters():
    scalars = {name: 1.0 for name in model.SCALARS if name not in ("freq_points", "vc_points")}
    tables = {name: np.arange(3) + 1.0 for name in model.FREQ_TABLES}
    tables["freq"] = FREQUENCY
    branches = {name: np.full((2, 3), 0.5) for name in model.BRANCH_TABLES}
    return scalars, tables, [0.1, 0.2], branches


def test_params_are_written_and_read_back(tmp_path):
    scalars, tables, vc, branches = parameters()
    branches["branch_c"][1, 2] = 2.5e-13
    model.write_params(tmp_path / "p.params", ["made by a test"], scalars, tables, vc, branches)
    found = model.read_params(tmp_path / "p.params")
    assert found["freq_points"] == 3 and found["vc_points"] == 2
    assert found["freq.1"] == 5.2e9
    assert found["branch_c.1.2"] == 2.5e-13
    assert found["vc.1"] == 0.2
    assert (tmp_path / "p.params").read_text().startswith("# made by a test\n")


def test_params_with_a_missing_or_infinite_value_fail(tmp_path):
    scalars, tables, vc, branches = parameters()
    del tables["out_q_im"]
    with pytest.raises(BadInput):
        model.write_params(tmp_path / "p.params", [], scalars, tables, vc, branches)
    scalars, tables, vc, branches = parameters()
    scalars["r_i"] = math.inf
    with pytest.raises(BadInput):
        model.write_params(tmp_path / "p.params", [], scalars, tables, vc, branches)


@pytest.mark.parametrize("line", ["r_i 1O0", "r_i 100 200", "r_i", "R I 100"])
def test_garbled_params_fail(tmp_path, line):
    (tmp_path / "p.params").write_text(f"vdd 1.2\n{line}\n")
    with pytest.raises(BadInput):
        model.read_params(tmp_path / "p.params")


@pytest.mark.parametrize("model_gains, core_gains, expected", [
    ((5.0, 7.0), (5.5, 6.0), 1.0),      # Q's error is the larger
    ((7.0, 5.0), (6.0, 5.5), 1.0),      # I's error is the larger
    ((5.0, 5.0), (5.3, 4.6), 0.4),      # of both signs
])
def test_gain_error_takes_the_larger(model_gains, core_gains, expected):
    assert model.gain_error(model_gains, core_gains) == pytest.approx(expected)


def test_gain_error_without_a_value_fails():
    with pytest.raises(BadInput):
        model.gain_error((5.0, math.nan), (5.0, 5.0))
    with pytest.raises(BadInput):
        model.gain_error((5.0,), (5.0, 5.0))


def test_phasor_table_needs_its_columns(tmp_path):
    (tmp_path / "t.txt").write_text(" frequency gain_re gain_im\n 5.2e9 1.0 2.0\n")
    frequency, found = model.phasor_table(tmp_path / "t.txt", ("gain",))
    assert found["gain"][0] == 1 + 2j
    with pytest.raises(BadInput):
        model.phasor_table(tmp_path / "t.txt", ("drain",))
    with pytest.raises(BadInput):
        model.phasor_table(CASES / "wrdata_garbled.txt", ("gain",))


# ------------------------------------------------------------------------------
# Instances from the netlist
# ------------------------------------------------------------------------------

def test_loop_resistors_are_found_in_the_netlist():
    netlist = CASES / "model_loop_resistors.spice"
    found = model_bench.instances(netlist, "budiq_qgen", "rppd", ("z", "d_n"))
    assert [parameters for _, parameters in found] == [["l=13.3u", "w=5u", "b=0"], ["w=5u", "l=13.3u", "b=0"]]
    assert len(model_bench.instances(netlist, "budiq_qgen", "rppd", ("lb", "y"))) == 1
    with pytest.raises(RunFailed):
        model_bench.instances(netlist, "budiq_qgen", "rppd", ("y", "z"))
    with pytest.raises(RunFailed):
        model_bench.instances(netlist, "budiq_bias", "rppd", ("lb", "y"))


def test_model_wake_is_driven_by_the_sequencer_rtl(tmp_path, monkeypatch):
    # Release to ready: first edge 5 ns after the release, two synchroniser
    # edges, then BIAS_CYCLES + PRE_CYCLES + READY_CYCLES = 1 + 17 + 4 cycles of 10 ns
    setup = model_bench.bench_tools.Setup(tmp_path, 1.2, "", "")
    figures = model_bench.run_model(setup, CASES / "budiq_model_typical.params", 0.45)
    assert figures["model_ready_ns"] == pytest.approx(245.0)
    assert 150.0 < figures["model_settle_ns"] < figures["model_ready_ns"]
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RunFailed, match="sg13g2_stdcell.v"):
        model_bench.run_model(setup, CASES / "budiq_model_typical.params", 0.45)


# ------------------------------------------------------------------------------
# Image rejection against VC, model against transistors
# ------------------------------------------------------------------------------

def scan_table(ratios):
    """A scan table over the 5.20 GHz subband where jQ/I is each real ratio g,
    so that the image rejection is 20 log10((1 + g) / (1 - g))."""
    frequency = np.array([5.2e9, 5.225e9, 5.25e9])
    i = np.full(3, 0.3 + 0.1j)
    q = -1j * i * np.array(ratios)
    return {"frequency": frequency, "in_re": np.ones(3), "in_im": np.zeros(3), "i_re": i.real, "i_im": i.imag,
            "q_re": q.real, "q_im": q.imag}


def irr_of(g):
    return 20 * math.log10((1 + g) / (1 - g))


def test_irr_against_vc_pairs_the_worst_of_the_band(monkeypatch):
    # Model points: VC 0.5 worst at 5.25 GHz (30 dB), VC 0.6 worst at 5.20 GHz (33 dB);
    # a point outside the subband (5.30 GHz, 10 dB) must not count
    points = np.array([[vc, f, 5.0, 5.0, -90.0, irr] for vc, f, irr in
                       ((0.5, 5.2e9, 40), (0.5, 5.225e9, 35), (0.5, 5.25e9, 30), (0.5, 5.3e9, 10),
                        (0.6, 5.2e9, 33), (0.6, 5.225e9, 36), (0.6, 5.25e9, 39), (0.6, 5.3e9, 10))])
    monkeypatch.setattr(model_bench.records, "sweep", lambda *args: points)
    tables = {0.6: scan_table((0.9, 0.98, 0.99)), 0.5: scan_table((0.99, 0.98, 0.95))}
    found = model_bench.irr_against_vc("unused.params", tables, 0.98)
    assert [vc for vc, _, _ in found] == [0.5, 0.6]
    assert found[0][1] == 30 and found[1][1] == 33
    assert found[0][2] == pytest.approx(irr_of(0.95)) and found[1][2] == pytest.approx(irr_of(0.9))
    assert irr_of(0.9) == pytest.approx(25.58, abs=0.01)


def test_irr_pairs_need_the_model_at_every_vc():
    with pytest.raises(RunFailed):
        model_bench.irr_pairs({0.5: [30.0]}, {0.5: 31.0, 0.55: 32.0})
    with pytest.raises(RunFailed):
        model_bench.irr_pairs({0.5: [30.0]}, {0.5: 31.0})


def test_irr_against_vc_written_as_the_datasheet_reads_it(tmp_path):
    import datasheet
    path = tmp_path / model_bench.IRR_VC_TABLE
    model_bench.write_irr_vc(path, [(0.5, 30.0, 31.5), (0.6, 33.25, 32.0)])
    found = datasheet.table(path, ("vc", "model_irr_db", "core_irr_db"))
    assert list(found["vc"]) == [0.5, 0.6] and list(found["core_irr_db"]) == [31.5, 32.0]


def test_irr_against_vc_runs_the_model_on_the_trim_grid(tmp_path):
    # The model in Icarus from 0.10 to 0.15 V: its VC keys must meet the scan's
    tables = {0.1: scan_table((0.9, 0.9, 0.9)), 0.15: scan_table((0.9, 0.9, 0.9))}
    found = model_bench.irr_against_vc(CASES / "budiq_model_typical.params", tables, 0.15)
    assert [vc for vc, _, _ in found] == [0.1, 0.15]
    assert all(np.isfinite(model) for _, model, _ in found)


def test_block_deck_without_a_vc_source_fails(tmp_path, monkeypatch):
    (tmp_path / "model_plain.sp").write_text("BUDIQ plain\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(model_bench, "BENCHES", tmp_path)
    setup = model_bench.bench_tools.Setup(tmp_path, 1.2, "", "")
    with pytest.raises(RunFailed, match="no source vvc"):
        model_bench.run_deck(setup, "model_plain", vc=0.45)
