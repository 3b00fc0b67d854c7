#!/usr/bin/env python3
# ==============================================================================
# model_bench.py    Block characterisation and the real-number model
# ==============================================================================
"""Usage: model_bench.py

Runs under signoff as a command bench. Trims VC for the 5.20 GHz subband on
the whole core, simulates the core's blocks one at a time with their real
neighbours at that VC (benches/model_*.sp), writes the model's parameter file
budiq_model.params into SIGNOFF_DIR, and compares the model in Icarus with
the whole core's .ac at that VC and 5.2 GHz. Prints gain_error_db, the larger
of the I and Q gain errors, and the model's own gain_db, irr_db and
settle_ns. Writes model_irr_vc.txt into SIGNOFF_DIR: the worst image
rejection over the 5.20 GHz subband of the model and of the whole core at
each VC that the trim's scans simulated (columns vc, model_irr_db,
core_irr_db), for the datasheet.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import budiq_bench as bench_tools
import budiq_measure as measure
import model_params as model
import model_records as records


BENCHES = bench_tools.ROOT / "benches"
BAND = (5.20e9, 5.25e9)
FREQUENCY = 5.2e9
TABLE_SWEEP = (7, 5.10e9, 5.40e9)
VC_STEP = 0.025
TEST_CURRENT = 1e-3
IRR_VC_TABLE = "model_irr_vc.txt"
LOOP_NODES = ("la", "lb", "y", "z", "dn")
BRANCH_NODES = ("lb", "y", "g", "w", "z", "dn")
PROBE = {"la": "v(xdut.la)", "lb": "v(xdut.lb)", "y": "v(xdut.xqgen.y)", "g": "v(xdut.xqgen.g)",
         "w": "v(xdut.xqgen.w)", "z": "v(xdut.xqgen.z)", "dn": "v(xdut.xqgen.d_n)"}

# Times of benches/model_settle.sp
ENABLE = 10e-9
PRECHARGE = (70e-9, 150e-9)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def core_fixture():
    text = (BENCHES / "core_fixture.inc").read_text()
    return [".include budiq.spice", *text.split("\n"), "* KLU, as in benches/model_lna.sp", ".options klu"]


def run_deck(bench, name, nodes="", vc=None):
    """One of the block decks in benches/, with the macro's netlist, optional
    nodesets, and VC set on the deck's source vvc where vc is given."""
    deck = BENCHES / f"{name}.sp"
    lines, control = bench_tools.split_deck(deck.read_text(), deck.parent)
    if vc is not None:
        included = [Path(match[1]).read_text() for match in
                    (re.match(r'(?i)\.include\s+"([^"]+)"', line) for line in lines) if match]
        if not re.search(r"(?im)^vvc\s", "\n".join([*lines, *included])):
            raise bench_tools.RunFailed(f"benches/{name}.sp has no source vvc to set VC on")
        control = [f"alter vvc dc = {vc:.4f}", *control]
    text = bench_tools.circuit(bench, lines, f"BUDIQ {name}")
    return bench_tools.run(bench.folder, name, "\n".join([text, nodes, ".control", *control, ".endc"]))


def phasor_lines(file, names):
    lines, columns = [], []
    for name in names:
        lines += [f"let {name}_re = real({PROBE[name]})", f"let {name}_im = imag({PROBE[name]})"]
        columns += [f"{name}_re", f"{name}_im"]
    return lines + [f"wrdata {file} {' '.join(columns)}"]


def branch_sweep(bench, core):
    """Loop nodes at each VC on a VC_STEP grid over the whole range."""
    top = bench.vdd - bench_tools.VC_LOW
    values = list(np.round(np.arange(bench_tools.VC_LOW, top + 1e-9, VC_STEP), 4))
    lines = [core, ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, vc in enumerate(values):
        lines += [f"alter vvc dc = {vc:.4f}", "ac lin {} {} {}".format(*TABLE_SWEEP),
                  *phasor_lines(f"model_branch_{index}.txt", BRANCH_NODES), "destroy all"]
    lines.append(".endc")
    bench_tools.run(bench.folder, "model_branch", "\n".join(lines))
    return values, [model.phasor_table(bench.folder / f"model_branch_{index}.txt", BRANCH_NODES)
                    for index in range(len(values))]


def joined_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instances(netlist, cell, model_name, terminals):
    """Instance lines of model_name in cell whose first two nodes are the given pair, either way round."""
    found, inside = [], False
    for line in joined_lines(Path(netlist).read_text()):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX" and model_name in words:
            nodes = words[1:words.index(model_name)]
            if len(nodes) >= 2 and {nodes[0], nodes[1]} == set(terminals):
                found.append((nodes, words[words.index(model_name) + 1:]))
    if not found:
        raise bench_tools.RunFailed(f"no {model_name} between {terminals[0]} and {terminals[1]} in {cell}")
    return found


def passives(bench, level):
    """R, r' and L from their instances, each alone at the loop's DC level."""
    lines = [f'.include "{bench_tools.ROOT / "spice" / "ind_q10.spice"}"']
    control = [".control", "ac lin 1 {0} {0}".format(FREQUENCY)]
    for label, terminals in (("r_i", ("lb", "y")), ("r_bal", ("z", "d_n"))):
        lines += [f"v{label}_a {label}_a 0 dc {level:.4f} ac 1", f"v{label}_b {label}_b 0 dc {level:.4f}"]
        for index, (nodes, parameters) in enumerate(instances(bench.netlist, "budiq_qgen", "rppd", terminals)):
            lines.append(f"x{label}_{index} {label}_a {label}_b 0 rppd {' '.join(parameters)}")
        control.append(f"let z_{label} = 1 / i(v{label}_b)")
    coil = [line.split() for line in (bench_tools.ROOT / "spice" / "budiq.spice").read_text().split("\n")
            if re.match(r"\s*xl\s+la\s+lb\s+ind_q10\s", line)]
    if len(coil) != 1:
        raise bench_tools.RunFailed("spice/budiq.spice holds no single inductor xl from la to lb")
    lines += ["vl_a l_a 0 dc 0 ac 1", f"xl_0 l_a 0 ind_q10 {' '.join(coil[0][4:])}"]
    control += ["let z_l = -1 / i(vl_a)", "set wr_singlescale", "set wr_vecnames",
                "let r_i_re = real(z_r_i)", "let r_i_im = imag(z_r_i)", "let r_bal_re = real(z_r_bal)",
                "let r_bal_im = imag(z_r_bal)", "let l_re = real(z_l)", "let l_im = imag(z_l)",
                "wrdata model_passives.txt r_i_re r_i_im r_bal_re r_bal_im l_re l_im", ".endc"]
    text = bench_tools.circuit(bench, lines, "BUDIQ model_passives: R, r' and L alone")
    bench_tools.run(bench.folder, "model_passives", "\n".join([text, *control]))
    _, found = model.phasor_table(bench.folder / "model_passives.txt", ("r_i", "r_bal", "l"))
    r_i, r_bal, z_l = found["r_i"][0].real, found["r_bal"][0].real, found["l"][0]
    if not (r_i > 0 and r_bal > 0 and z_l.imag > 0):
        raise bench_tools.RunFailed("the passives gave no positive R, r' or L")
    return r_i, r_bal, z_l.imag / (2 * math.pi * FREQUENCY), z_l.real


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def settle_parameters(bench, gate_v, overdrive, vc):
    """Bias and loop timing, settled levels, kicks and time constants from model_settle.sp.

    The bias timing comes from the constant-gm core's own current, and the
    loop's from its DC level, each without precharge. Each coupling node's
    equation is then fitted with the recorded loop step and the target that
    the model derives from the bias timing. The LNA's gate reference, for
    one, sags while precharge loads it, and that sag belongs in the fitted
    time constant.
    """
    run_deck(bench, "model_settle", vc=vc)
    records = {}
    for label in ("pre", "slow"):
        table = measure.read_table(bench.folder / f"model_settle_{label}.txt", 10)
        records[label] = dict(zip(("time", "core", "ibias", "gate_in", "vc", "g", "y", "vw", "w", "z"),
                                  table.values()))
    slow, pre = records["slow"], records["pre"]
    loop_on, loop_off, well_v = pre["y"][-1], pre["y"][0], pre["w"][-1]
    delay, tau = model.bias_timing(slow["time"], slow["core"], ENABLE)
    loop_delay, loop_tau = model.bias_timing(pre["time"], pre["y"], ENABLE, start=loop_off)

    def targets(time):
        since = time - ENABLE - delay
        fraction = np.where(since > 0, 1 - np.exp(-np.maximum(since, 0) / tau), 0.0)
        return gate_v - overdrive + overdrive * np.sqrt(fraction), well_v * fraction

    names = ("gate_in", "vc", "g", "y", "w", "z")
    grid, values = model.uniform(slow["time"], [slow[n] for n in names], ENABLE, slow["time"][-1])
    s = dict(zip(names, values))
    lna_target, well_target = targets(grid)
    lna_slow, _ = model.relaxation(s["gate_in"], lna_target)
    gate_slow, gate_kick = model.relaxation(s["g"], s["vc"], step=s["y"])
    well_slow, well_kick = model.relaxation(s["w"], well_target, step=s["z"])

    grid, values = model.uniform(pre["time"], [pre[n] for n in names], *PRECHARGE)
    p = dict(zip(names, values))
    lna_target, well_target = targets(grid)
    lna_pre, _ = model.relaxation(p["gate_in"], lna_target)
    gate_pre, _ = model.relaxation(p["g"], p["vc"], step=p["y"], kick=gate_kick)
    well_pre, _ = model.relaxation(p["w"], well_target, step=p["z"], kick=well_kick)

    return {"bias_delay": delay, "bias_tau": tau, "loop_delay": loop_delay, "loop_tau": loop_tau,
            "loop_dc_on": loop_on, "loop_dc_off": loop_off, "well_v": well_v, "gate_kick": gate_kick,
            "well_kick": well_kick, "lna_tau_slow": lna_slow, "lna_tau_pre": lna_pre, "gate_tau_slow": gate_slow,
            "gate_tau_pre": gate_pre, "well_tau_slow": well_slow, "well_tau_pre": well_pre}


def characterise(bench, core, nodes, vc):
    """Every parameter of the model, as (scalars, frequency tables, VC list, branch tables).
    The block decks run at the trimmed VC, so that each block sees the load
    and source that it has in use."""
    scalars = {"vdd": bench.vdd, "tone_emf": 0.0, "loop_compression": 1.0}

    # LNA loaded by the generator
    run_deck(bench, "model_lna", nodes, vc)
    _, gate_v, ids, gm = measure.read_table(bench.folder / "model_lna_op.txt", 4).values()
    frequency, found = model.phasor_table(bench.folder / "model_lna.txt", ("gain",))
    peak, f0, q, _ = model.fit_lna(frequency, found["gain"])
    scalars.update(lna_gain=peak, lna_f0=f0, lna_q=q, lna_gate_v=gate_v[0], lna_overdrive=model.overdrive(ids[0], gm[0]))

    # Wake-up, then R, r' and L at the loop's DC level
    scalars.update(settle_parameters(bench, scalars["lna_gate_v"], scalars["lna_overdrive"], vc))
    r_i, r_bal, inductor_l, inductor_r = passives(bench, scalars["loop_dc_on"])
    scalars.update(r_i=r_i, r_bal=r_bal, inductor_l=inductor_l, inductor_r=inductor_r)

    # Drive followers between the LNA and the loop
    run_deck(bench, "model_drive", nodes, vc)
    frequency, signal = model.phasor_table(bench.folder / "model_drive_signal.txt", ("vd", *LOOP_NODES))
    _, into_la = model.phasor_table(bench.folder / "model_drive_la.txt", LOOP_NODES)
    _, into_dn = model.phasor_table(bench.folder / "model_drive_dn.txt", LOOP_NODES)
    z_l = inductor_r + 2j * math.pi * frequency * inductor_l
    a_p, a_n, z = model.thevenin(signal, into_la, into_dn, z_l, r_i, r_bal, TEST_CURRENT)
    y_x = model.shunt_x(signal, z_l, r_i, r_bal)

    # Output followers into the mixer loads
    run_deck(bench, "model_output", nodes, vc)
    out_frequency, outputs = model.phasor_table(bench.folder / "model_output.txt", ("gain_i", "gain_q"))
    if not np.allclose(out_frequency, frequency):
        raise bench_tools.RunFailed("the drive and output runs hold other frequencies")

    omega = 2 * math.pi * frequency
    tables = {"freq": frequency, "drive_ap_re": a_p.real, "drive_ap_im": a_p.imag, "drive_an_re": a_n.real,
              "drive_an_im": a_n.imag, "shunt_x_g": y_x.real, "shunt_x_c": y_x.imag / omega,
              "out_i_re": outputs["gain_i"].real, "out_i_im": outputs["gain_i"].imag,
              "out_q_re": outputs["gain_q"].real, "out_q_im": outputs["gain_q"].imag}
    for row, col, label in ((0, 0, "z11"), (0, 1, "z12"), (1, 0, "z21"), (1, 1, "z22")):
        tables[f"drive_{label}_re"] = z[:, row, col].real
        tables[f"drive_{label}_im"] = z[:, row, col].imag

    # RF response with the precharge switches closed, against open
    run_deck(bench, "model_precharge", nodes, vc)
    _, opened = model.phasor_table(bench.folder / "model_precharge_open.txt", ("out_i", "out_q"))
    _, closed = model.phasor_table(bench.folder / "model_precharge_closed.txt", ("out_i", "out_q"))
    for name, key in (("pre_i", "out_i"), ("pre_q", "out_q")):
        if opened[key][0] == 0:
            raise bench_tools.RunFailed("the core gives no output with precharge open")
        ratio = closed[key][0] / opened[key][0]
        scalars.update({f"{name}_re": ratio.real, f"{name}_im": ratio.imag})

    # Capacitor branch over the whole VC range
    vc, sweeps = branch_sweep(bench, core)
    branches = {name: np.zeros((len(vc), len(frequency))) for name in model.BRANCH_TABLES}
    for k, (sweep_frequency, found) in enumerate(sweeps):
        if not np.allclose(sweep_frequency, frequency):
            raise bench_tools.RunFailed("the branch sweep holds other frequencies")
        series, shunt, share = model.branch(found, r_i, r_bal)
        branches["branch_r"][k] = series.real
        branches["branch_c"][k] = -1 / (omega * series.imag)
        branches["shunt_y_g"][k] = shunt.real
        branches["shunt_y_c"][k] = shunt.imag / omega
        branches["branch_share"][k] = share
    return scalars, tables, vc, branches


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def core_response(bench, core, vc):
    """Gains in dB from the EMF to I and Q, the gain from the pins to I, and
    the image rejection, of the whole core at 5.2 GHz."""
    lines = [core, ".control", "set wr_singlescale", "set wr_vecnames", f"alter vvc dc = {vc:.4f}",
             "ac lin 1 {0} {0}".format(FREQUENCY), "let emf = v(rf_sp) - v(rf_sn)",
             "let pins = v(rf_p) - v(rf_n)", "let out_i = v(i_p) - v(i_n)", "let out_q = v(q_p) - v(q_n)"]
    columns = []
    for name in ("emf", "pins", "out_i", "out_q"):
        lines += [f"let {name}_re = real({name})", f"let {name}_im = imag({name})"]
        columns += [f"{name}_re", f"{name}_im"]
    lines += [f"wrdata model_core.txt {' '.join(columns)}", ".endc"]
    bench_tools.run(bench.folder, "model_core", "\n".join(lines))
    _, found = model.phasor_table(bench.folder / "model_core.txt", ("emf", "pins", "out_i", "out_q"))
    emf, pins, out_i, out_q = (found[name][0] for name in ("emf", "pins", "out_i", "out_q"))
    if emf == 0 or pins == 0:
        raise bench_tools.RunFailed("the core's .ac has no input")
    return (20 * math.log10(abs(out_i / emf)), 20 * math.log10(abs(out_q / emf)),
            20 * math.log10(abs(out_i / pins)), float(measure.irr_db([out_i], [out_q])[0]))


def irr_pairs(model_worst, core_worst):
    """(vc, model irr, core irr) at each VC of core_worst, a {vc: dB} map;
    model_worst is {vc: [dB]} as records.subband_worst gives it for one band."""
    found = []
    for vc in sorted(core_worst):
        key = round(float(vc), 4)
        if key not in model_worst:
            raise bench_tools.RunFailed(f"the model's sweep holds no VC {key:.4f}")
        found.append((key, float(model_worst[key][0]), float(core_worst[vc])))
    if len(found) < 2:
        raise bench_tools.RunFailed("image rejection against VC needs two or more VC values")
    return found


def irr_against_vc(params, tables, top):
    """The model's sweep on the trim's VC grid over the 5.20 GHz subband, against
    the whole core's scan tables (a table a VC); rows of irr_pairs."""
    points = records.sweep(params, bench_tools.VC_LOW, top, bench_tools.FINE_STEP, BAND[0], BAND[1],
                           (BAND[1] - BAND[0]) / 2)
    model_worst = records.subband_worst(points, (BAND[0],), BAND[1] - BAND[0])
    core_worst = {vc: float(np.min(bench_tools.band_irr(table, BAND))) for vc, table in tables.items()}
    return irr_pairs(model_worst, core_worst)


def write_irr_vc(path, pairs):
    lines = ["vc model_irr_db core_irr_db", *(f"{vc:.4f} {m:.6g} {c:.6g}" for vc, m, c in pairs)]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(bench, params, vc):
    """The model in Icarus through benches/model_wake_tb.sv, driven by the
    sequencer RTL with the kit's clock gate model; its printed figures."""
    binary = bench.folder / "model_wake.vvp"
    sources = [bench_tools.ROOT / "rtl" / "budiq_seq.sv", bench_tools.ROOT / "rtl" / "budiq_model.sv",
               BENCHES / "model_wake_tb.sv", *bench_tools.standard_cell_models()]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise bench_tools.RunFailed(f"missing {', '.join(missing)}")
    compile_line = ["iverilog", "-g2012", "-s", "model_wake_tb", "-o", str(binary), f'-DMODEL_PARAMS="{params}"',
                    *map(str, sources)]
    for command in (compile_line, ["vvp", "-n", str(binary), f"+vc={vc:.4f}"]):
        done = subprocess.run(command, cwd=bench.folder, capture_output=True, text=True, timeout=600)
        with open(bench.folder / "model_icarus.log", "a") as log:
            log.write(done.stdout + done.stderr)
        if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or "error" in done.stderr.lower():
            raise bench_tools.RunFailed(f"{command[0]} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    figures = dict(bench_tools.figures(done.stdout))
    wanted = ("model_gain_i_db", "model_gain_q_db", "model_phase_deg", "model_irr_db", "model_settle_ns",
              "model_irr_ready_db", "model_ready_ns")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise bench_tools.RunFailed(f"the model printed no {', '.join(missing)}")
    return figures


def header(bench, vc):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    where = ", ".join(f"{key.lower()} {os.environ[f'SIGNOFF_{key}']}"
                      for key in ("PROCESS", "VDD", "TEMP") if f"SIGNOFF_{key}" in os.environ)
    return [f"budiq_model parameters, corner {corner} ({where})",
            "Generated by tools/model_bench.py (signoff bench model) from the block runs of that corner,",
            "with the netlists that signoff supplied (the drawn generator's extraction where it has a layout),",
            f"the block decks at the 5.20 GHz subband's trimmed VC of {vc:.4f} V.",
            "SI units. Tables: NAME.J over frequency J, vc.K, NAME.K.J over VC K and frequency J."]


def main(argv):
    if len(argv) != 1:
        raise SystemExit(__doc__)
    try:
        bench = bench_tools.setup()
        base = bench_tools.circuit(bench, core_fixture(), "BUDIQ model: whole core")
        core = bench_tools.settled(bench, base)
        (choice,), scans = bench_tools.trim(bench, core, [BAND], (3, *BAND))
        vc, trim_irr, near = choice

        scalars, tables, vc_list, branches = characterise(bench, core, core[len(base):], vc)
        params = bench.folder / "budiq_model.params"
        model.write_params(params, header(bench, vc), scalars, tables, vc_list, branches)
        core_i, core_q, core_pins_i, core_irr = core_response(bench, core, vc)
        figures = run_model(bench, params, vc)
        error = model.gain_error((figures["model_gain_i_db"], figures["model_gain_q_db"]), (core_i, core_q))
        write_irr_vc(bench.folder / IRR_VC_TABLE, irr_against_vc(params, scans, bench.vdd - bench_tools.VC_LOW))
    except (bench_tools.RunFailed, measure.BadInput, OSError, subprocess.TimeoutExpired) as failure:
        raise SystemExit(f"model_bench: {failure}")

    print(f"vc = {vc:.4g}")
    print(f"vc_on_rail = {int(near)}")
    print(f"trim_irr_db = {trim_irr:.4g}")
    print(f"lna_gain_db = {20 * math.log10(scalars['lna_gain']):.4g}")
    print(f"r_i_ohm = {scalars['r_i']:.4g}")
    print(f"r_bal_ohm = {scalars['r_bal']:.4g}")
    print(f"bias_tau_ns = {scalars['bias_tau'] * 1e9:.4g}")
    print(f"well_tau_pre_ns = {scalars['well_tau_pre'] * 1e9:.4g}")
    print(f"well_tau_slow_ns = {scalars['well_tau_slow'] * 1e9:.4g}")
    print(f"pre_gain_i_db = {20 * math.log10(math.hypot(scalars['pre_i_re'], scalars['pre_i_im'])):.4g}")
    print(f"core_gain_i_db = {core_i:.4g}")
    print(f"core_gain_q_db = {core_q:.4g}")
    print(f"core_pins_gain_i_db = {core_pins_i:.4g}")
    print(f"core_irr_db = {core_irr:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"gain_db = {min(figures['model_gain_i_db'], figures['model_gain_q_db']):.4g}")
    print(f"irr_db = {figures['model_irr_db']:.4g}")
    print(f"settle_ns = {figures['model_settle_ns']:.4g}")
    print(f"gain_error_db = {error:.4g}")


if __name__ == "__main__":
    main(sys.argv)
