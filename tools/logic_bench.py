#!/usr/bin/env python3
# ==============================================================================
# logic_bench.py    Sequencer testbench and reset test in Icarus
# ==============================================================================
"""Usage: logic_bench.py WORKDIR

Runs rtl/tb/budiq_seq_tb.sv (with the real-number model) and
rtl/tb/budiq_seq_reset_tb.sv on the RTL and on the gate netlist from make,
then prints failures and unknown_outputs, each summed over both netlists.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import budiq_bench as bench_tools


ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "budiq_seq.sv"
GATES = ROOT / "build" / "synth" / "budiq_seq.v"
MODEL = ROOT / "rtl" / "budiq_model.sv"
PARAMS = ROOT / "tests" / "cases" / "budiq_model_typical.params"
BENCH = ROOT / "rtl" / "tb" / "budiq_seq_tb.sv"
RESET = ROOT / "rtl" / "tb" / "budiq_seq_reset_tb.sv"


class BadOutput(ValueError):
    """Simulator output whose summary is missing, garbled or inconsistent."""


class RunFailed(RuntimeError):
    """A tool or file is missing, or a compile or simulation failed."""


# ------------------------------------------------------------------------------
# Reading the summaries
# ------------------------------------------------------------------------------

def counts(text, names):
    """Each named count printed as 'name = N', exactly once, as {name: N}."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BadOutput(f"'{name} = N' printed {len(found)} times")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise BadOutput(f"'{name} = {found[0]}' is not a count")
        values[name] = int(found[0])
    return values


def bench_failures(text):
    """Failed checks of the sequencer testbench, matched against its MISS lines."""
    values = counts(text, ("checks", "failures"))
    misses = len(re.findall(r"^MISS ", text, re.MULTILINE))
    if values["checks"] == 0:
        raise BadOutput("the testbench made no checks")
    if values["failures"] > values["checks"] or values["failures"] != misses:
        raise BadOutput(f"{values['failures']} failures of {values['checks']} checks, with {misses} MISS lines")
    return values["failures"]


def reset_unknowns(text):
    """Unknown outputs of the reset test, matched against its UNKNOWN lines."""
    values = counts(text, ("cases", "unknown_outputs"))
    listed = len(re.findall(r"^UNKNOWN ", text, re.MULTILINE))
    if values["cases"] == 0:
        raise BadOutput("the reset test held no input combination")
    if values["unknown_outputs"] > 3 * values["cases"] or values["unknown_outputs"] != listed:
        raise BadOutput(f"{values['unknown_outputs']} unknown outputs of {values['cases']} combinations, "
                        f"with {listed} UNKNOWN lines")
    return values["unknown_outputs"]


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def prerequisites():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunFailed(f"{tool} is not on the path")

    # Icarus 12 leaves the delayed nets of the kit's timing checks undriven,
    # which kills every flip-flop of the gate netlist.
    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
    found = re.search(r"Icarus Verilog version (\d+)\.", version)
    if found is None or int(found.group(1)) < 13:
        raise RunFailed(f"Icarus Verilog 13 or later is needed, found {version.splitlines()[:1]}")

    udp, cells = bench_tools.standard_cell_models()
    files = [RTL, GATES, MODEL, PARAMS, BENCH, RESET, udp, cells]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise RunFailed(f"missing {', '.join(missing)}")
    if GATES.stat().st_mtime < RTL.stat().st_mtime:
        raise RunFailed(f"{GATES} is older than {RTL}; run make")
    return udp, cells


def simulate(work, name, top, sources, defines=()):
    """Compiles and runs one testbench, keeps its log, and returns what it printed."""
    program = work / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(program), *defines, *map(str, sources)]
    built = subprocess.run(command, capture_output=True, text=True)

    # Every cell model of the kit draws a 'sorry' for ifnone paths in its
    # specify block, which Icarus ignores anyway.
    messages = [line for line in built.stderr.splitlines() if "ifnone" not in line]
    (work / f"{name}.compile.log").write_text("\n".join(messages) + "\n")
    if built.returncode != 0 or not program.is_file():
        raise RunFailed(f"iverilog failed on {name}: {' '.join(messages[:5])}")

    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=work)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RunFailed(f"vvp failed on {name} with exit code {run.returncode}")
    return run.stdout


def echo(netlist, text):
    for line in text.splitlines():
        if line.startswith(("MISS ", "UNKNOWN ", "note ", "reference ", "gated clock pulses ")):
            print(f"{netlist}: {line}")


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    work = Path(argv[1]).resolve()
    failures = unknowns = 0
    try:
        work.mkdir(parents=True, exist_ok=True)
        cells = prerequisites()
        for netlist, design in (("rtl", RTL), ("gates", GATES)):
            text = simulate(work, f"bench_{netlist}", "budiq_seq_tb", [BENCH, design, MODEL, *cells],
                            [f'-DMODEL_PARAMS="{PARAMS}"'])
            echo(netlist, text)
            missed = bench_failures(text)
            print(f"{netlist}: testbench missed {missed} of {counts(text, ('checks',))['checks']} checks")
            failures += missed

            text = simulate(work, f"reset_{netlist}", "budiq_seq_reset_tb", [RESET, design, *cells])
            echo(netlist, text)
            unknown = reset_unknowns(text)
            print(f"{netlist}: reset test left {unknown} outputs unknown over "
                  f"{counts(text, ('cases',))['cases']} input combinations")
            unknowns += unknown
    except (RunFailed, bench_tools.RunFailed, BadOutput, OSError) as error:
        raise SystemExit(f"logic_bench: {error}")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")


if __name__ == "__main__":
    main(sys.argv)
