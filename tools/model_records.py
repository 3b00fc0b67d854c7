#!/usr/bin/env python3
# ==============================================================================
# model_records.py    Image rejection records from the real-number model
# ==============================================================================
"""Usage: model_records.py RUNS SIM_OUTPUT FOLDER [--vc-step VOLTS]

RUNS is the --out folder of `signoff sim signoff/budiq.toml model`, whose
RUNS/spec/model/CORNER/budiq_model.params are the model's parameters at each
corner, and SIM_OUTPUT what that command printed. Writes FOLDER/model_vc.rst
(image rejection against VC over the whole range for each 50 MHz subband
and corner) and FOLDER/model_level.rst (image rejection against input level
with the drive current's compression from FOLDER/level_tail.rst beside the
transistors' image rejection from FOLDER/level.rst, both written by the
transistors' level records, or a plain statement that one is missing).
A corner whose run failed is listed with the reason that the run printed.
The best VC of each subband is found on a grid of --vc-step (10 mV).
"""

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_params as model
from budiq_measure import BadInput


ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold")
SUBBANDS = (5.15e9, 5.20e9, 5.25e9, 5.30e9)
WIDTH = 50e6
F_STEP = 12.5e6
VC_LOW = 0.1
VC_STEP = 0.01
TABLE_STEP = 0.05
COMMAND = "make records-model"
SUFFIX = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "": 1.0}


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def sweep(params, vc_low, vc_high, vc_step, f_low, f_high, f_step):
    """The settled model at every VC and frequency: rows of (vc, f, gain_i, gain_q, phase, irr)."""
    with tempfile.TemporaryDirectory() as folder:
        binary = Path(folder) / "sweep.vvp"
        commands = [["iverilog", "-g2012", "-o", str(binary), f'-DMODEL_PARAMS="{Path(params).resolve()}"',
                     str(ROOT / "rtl" / "budiq_model.sv"), str(ROOT / "benches" / "model_sweep_tb.sv")],
                    ["vvp", "-n", str(binary), f"+vc_low={vc_low:.4f}", f"+vc_high={vc_high:.4f}",
                     f"+vc_step={vc_step:.4f}", f"+f_low={f_low:.6g}", f"+f_high={f_high:.6g}",
                     f"+f_step={f_step:.6g}"]]
        for command in commands:
            done = subprocess.run(command, capture_output=True, text=True, timeout=1800)
            if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
                raise BadInput(f"{command[0]} failed on {params}: {(done.stdout + done.stderr).strip()[-300:]}")
    return points(done.stdout)


def points(text):
    rows = [line.split()[1:] for line in text.split("\n") if line.startswith("point ")]
    if not rows:
        raise BadInput("the model printed no point")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise BadInput("a point of the model holds something other than numbers") from None
    if table.shape[1] != 6 or not np.all(np.isfinite(table)):
        raise BadInput("a point of the model is short or not finite")
    return table


def subband_worst(table, subbands=SUBBANDS, width=WIDTH):
    """{vc: [worst image rejection of each subband]} from a sweep's rows."""
    found = {}
    for vc in np.unique(table[:, 0]):
        rows = table[table[:, 0] == vc]
        worst = []
        for start in subbands:
            inside = (rows[:, 1] >= start - 1e3) & (rows[:, 1] <= start + width + 1e3)
            if not inside.any():
                raise BadInput(f"the sweep holds no frequency in the {start / 1e9:.2f} GHz subband")
            worst.append(float(rows[inside, 5].min()))
        found[round(float(vc), 4)] = worst
    return found


def best_trims(worst):
    """(vc, image rejection) of the best VC of each subband."""
    values = sorted(worst)
    return [max(((vc, worst[vc][band]) for vc in values), key=lambda pair: pair[1]) for band in range(len(SUBBANDS))]


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def failures(text):
    """{corner: reason} for the model runs that the sim output shows as failed."""
    found = {}
    for line in text.split("\n"):
        match = re.match(r"model (\w+): (.*)$", line.strip())
        if match and "=" not in match[2].split(":")[0]:
            found[match[1]] = match[2]
        match = re.match(r"row model_agreement, missed.*?: (.*)$", line.strip())
        if match:
            found.setdefault("row", match[1])
    return found


def level_rows(text, bench="level"):
    """(corner, level in V, {figure: value}) from the bench's rows of a level record."""
    rows = []
    lines = text.split("\n")
    for k, line in enumerate(lines):
        if line.strip() == f"* - {bench}" and k + 2 < len(lines):
            run = re.match(r"\s*- (\w+) level=([\d.]+)([mun]?)\s*$", lines[k + 1])
            figures = re.findall(r"(\w+) = (\S+?)(?:,|$)", lines[k + 2].strip()[2:])
            if not run or not figures:
                raise BadInput(f"the {bench} row at line {k + 1} is garbled")
            try:
                values = {name: float(value) for name, value in figures}
            except ValueError:
                raise BadInput(f"the {bench} row at line {k + 1} holds a figure that is not a number") from None
            rows.append((run[1], float(run[2]) * SUFFIX[run[3]], values))
    return rows


def dbm(level):
    """Available power in dBm of a tone of `level` peak EMF on each pin, 100 ohm differential."""
    return 10 * math.log10((2 * level) ** 2 / (8 * 100) / 1e-3)


def compressions(tails, levels, corner):
    """[(level, compression, transistors' irr_db)] of a corner, the compression being the
    drive current's gain over that at the corner's least level. tails and levels are the
    rows of level_tail.rst and level.rst."""
    mine = sorted((level, figures) for name, level, figures in tails if name == corner)
    if not mine:
        return []
    rejection = {level: figures.get("irr_db") for name, level, figures in levels if name == corner}
    for level, figures in mine:
        if "drive_peak_ma" not in figures:
            raise BadInput(f"level_tail.rst: a {corner} row lacks drive_peak_ma")
        if rejection.get(level) is None:
            raise BadInput(f"level.rst: no {corner} row at {level * 1e3:g} mV holds irr_db")
    reference = mine[0][1]["drive_peak_ma"] / mine[0][0]
    if reference <= 0:
        raise BadInput(f"level_tail.rst: the least {corner} level carries no drive current")
    return [(level, figures["drive_peak_ma"] / level / reference, rejection[level]) for level, figures in mine]


def with_tone(params, tone_emf, compression, folder):
    """A copy of a parameter file with the tone's EMF and the loop's compression set."""
    text = Path(params).read_text()
    for name, value in (("tone_emf", tone_emf), ("loop_compression", compression)):
        text, count = re.subn(rf"(?m)^{name}\s+\S+", f"{name:<20}{value:.9g}", text)
        if count != 1:
            raise BadInput(f"{params} holds no single {name} line")
    path = Path(folder) / f"tone_{tone_emf:.6g}.params"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Documents
# ------------------------------------------------------------------------------

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(w) for w in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def vc_document(results, reasons, vc_step):
    lines = [f".. Generated by tools/model_records.py from the output of `{COMMAND}`.", "",
             "Image rejection against VC (model)", "-" * 34, "",
             f"The tables below come from the real-number model (rtl/budiq_model.sv), with the parameters that",
             f"``{COMMAND}`` took from the model bench at each corner (block runs on the extracted generator).",
             f"Each figure is the worst image rejection over a 50 MHz subband, at {F_STEP / 1e6:g} MHz steps, with",
             f"the model settled and VC held. The best VC of each subband is found on a {vc_step * 1e3:.0f} mV grid.", ""]
    for corner in CORNERS:
        title = f"{corner}"
        lines += [title, "~" * len(title), ""]
        if corner in reasons:
            lines += [f"The model run at {corner} failed: {reasons[corner]}", ""]
        if corner not in results:
            lines += [f"No parameter file was written at {corner}, so it has no record.", ""]
            continue
        worst = results[corner]
        best = best_trims(worst)
        lines += [f"The best VC of each subband at {corner} is listed in the following table.", ""]
        lines += list_table(["Subband (GHz)", "VC (V)", "Image rejection (dB)"],
                            [[f"{start / 1e9:.2f} to {(start + WIDTH) / 1e9:.2f}", f"{vc:.2f}", f"{irr:.1f}"]
                             for start, (vc, irr) in zip(SUBBANDS, best)])
        lines += [f"The image rejection at every {TABLE_STEP * 1e3:.0f} mV of VC at {corner} is listed in the "
                  "following table, in dB.", ""]
        rows = [[f"{vc:.2f}", *(f"{irr:.1f}" for irr in worst[vc])] for vc in sorted(worst)
                if abs(round(vc / TABLE_STEP) * TABLE_STEP - vc) < 1e-6]
        lines += list_table(["VC (V)", *(f"{start / 1e9:.2f} GHz" for start in SUBBANDS)], rows)
    return "\n".join(lines)


def level_document(missing, results_by_corner):
    lines = [f".. Generated by tools/model_records.py from the output of `{COMMAND}`.", "",
             "Image rejection against input level (model)", "-" * 43, ""]
    if missing:
        lines += [f"{missing}, one of the transistors' level records, does not exist, so the model has no",
                  "measured compression or image rejection to work with and this record holds no figure.",
                  f"``{COMMAND}`` fills it once ``make records-level`` has written doc/records/level.rst and",
                  "doc/records/level_tail.rst.", ""]
        return "\n".join(lines)
    lines += ["The model takes the drive current's compression at each level from doc/records/level_tail.rst",
              "(schematic), relative to the least level of the same corner, and scales the loop current",
              "by it. The varactor's capacitance is then averaged over its swing at that level. The model is",
              "held at its own best VC for the 5.20 GHz subband, and the image rejection is taken at 5.2 GHz.",
              "The transistors' figure is the level bench's from doc/records/level.rst (extracted layout of",
              "budiq_qgen), at the trim of the transistors.", ""]
    for corner, rows in results_by_corner:
        lines += [corner, "~" * len(corner), ""]
        if isinstance(rows, str):
            lines += [rows, ""]
            continue
        lines += [f"The image rejection at {corner} is listed in the following table.", ""]
        lines += list_table(["Level (dBm)", "Compression", "Model (dB)", "Transistors (dB)"],
                            [[f"{dbm(level):.1f}", f"{compression:.3f}", f"{model_irr:.1f}", f"{irr:.1f}"]
                             for level, compression, model_irr, irr in rows])
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) not in (4, 6) or (len(argv) == 6 and argv[4] != "--vc-step"):
        raise SystemExit(__doc__)
    runs, folder = Path(argv[1]), Path(argv[3])
    vc_step = float(argv[5]) if len(argv) == 6 else VC_STEP
    try:
        reasons = failures(Path(argv[2]).read_text())
        parameters, results = {}, {}
        for corner in CORNERS:
            params = runs / "spec" / "model" / corner / "budiq_model.params"
            if params.exists():
                vdd = model.read_params(params)["vdd"]
                parameters[corner] = params
                results[corner] = subband_worst(sweep(params, VC_LOW, vdd - VC_LOW, vc_step, SUBBANDS[0],
                                                      SUBBANDS[-1] + WIDTH, F_STEP))
            elif corner not in reasons:
                reasons[corner] = "the output holds no line for this corner"
        (folder / "model_vc.rst").write_text(vc_document(results, reasons, vc_step))

        paths = [folder / "level.rst", folder / "level_tail.rst"]
        missing = next((f"doc/records/{path.name}" for path in paths if not path.exists()), None)
        by_corner = []
        if not missing:
            levels = level_rows(paths[0].read_text())
            tails = level_rows(paths[1].read_text(), "level_tail")
            for corner in CORNERS:
                steps = compressions(tails, levels, corner)
                if corner not in parameters:
                    by_corner.append((corner, f"No model parameters at {corner}, so it has no record."))
                    continue
                if not steps:
                    by_corner.append((corner, f"doc/records/level_tail.rst holds no {corner} row."))
                    continue
                vc = best_trims(results[corner])[1][0]
                found = []
                with tempfile.TemporaryDirectory() as scratch:
                    for level, compression, irr in steps:
                        params = with_tone(parameters[corner], 2 * level, compression, scratch)
                        point = sweep(params, vc, vc, vc_step, 5.2e9, 5.2e9, F_STEP)
                        found.append((level, compression, float(point[0, 5]), irr))
                by_corner.append((corner, found))
        (folder / "model_level.rst").write_text(level_document(missing, by_corner))
    except (BadInput, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        raise SystemExit(f"model_records: {error}")


if __name__ == "__main__":
    main(sys.argv)
