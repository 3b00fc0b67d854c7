#!/usr/bin/env python3
# ==============================================================================
# loop_gain.py    Peak loop gain of a self-biased loop
# ==============================================================================
"""Print the peak loop gain of a loop broken at one device's gate."""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

INJECT = "loop_inject"
DRIVE = "loop_drive"
RESULT = "loop_ac.txt"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class LoopError(Exception):
    pass


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def break_loop(netlist, device):
    """Return the cell name, the broken gate net and the edited netlist."""
    lines = joined_lines(netlist)
    cell, found = None, None
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            cell = tokens[1]
        elif keyword == ".ends":
            cell = None
        elif keyword == device.lower():
            if cell is None or found is not None:
                raise LoopError(f"{device} must appear exactly once, inside a .subckt")
            found = (index, cell)
    if found is None:
        raise LoopError(f"device {device} not found")

    index, cell = found
    tokens = lines[index].split()
    if len(tokens) < 4:
        raise LoopError(f"device {device} has no gate node")
    gate = tokens[2]
    tokens[2] = INJECT
    lines[index] = " ".join(tokens)

    # The inductor holds the new node at the DC level of the old net, and the
    # capacitor carries the AC drive, so v(old net) / v(new node) is the loop gain.
    end = next(i for i in range(index, len(lines))
               if lines[i].split()[:1] and lines[i].split()[0].lower() == ".ends")
    lines[end:end] = [
        f"lloop_hold {gate} {INJECT} 1e9",
        f"cloop_drive {INJECT} {DRIVE} 1",
        f"vloop_drive {DRIVE} 0 dc 0 ac 1",
    ]
    return cell, gate, "\n".join(lines) + "\n"


def defines(path, cell):
    try:
        text = open(path).read()
    except OSError:
        return False
    return re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", text, re.I | re.M) is not None


def build_deck(deck_path, cell, gate, netlist_path, header):
    deck_dir = os.path.dirname(os.path.abspath(deck_path))
    lines = joined_lines(open(deck_path).read())
    body, instance, control_end = [lines[0]], None, None
    for line in lines[1:]:
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""
        if header and keyword in (".lib", ".temp"):
            continue
        if keyword == ".include":
            target = tokens[1].strip("'\"")
            target = os.path.join(deck_dir, target) if not os.path.isabs(target) else target
            if defines(target, cell):
                continue
            line = f".include {target}"
        if keyword.startswith("x"):
            names = [t for t in tokens[1:] if "=" not in t]
            if names and names[-1] == cell:
                instance = tokens[0]
        if keyword == ".endc":
            control_end = len(body)
        if keyword == ".end":
            continue
        body.append(line)
    if instance is None:
        raise LoopError(f"deck has no instance of {cell}")

    ac = [
        "ac dec 40 1k 10g",
        f"let loop_mag = mag(v({instance}.{gate}) / v({instance}.{INJECT}))",
        f"wrdata {RESULT} loop_mag",
    ]
    if control_end is None:
        body += [".control"] + ac + [".endc"]
    else:
        body[control_end:control_end] = ac
    extra = [f".include {os.path.abspath(netlist_path)}"]
    if header:
        extra.append(f".include {os.path.abspath(header)}")
    first_control = next((i for i, l in enumerate(body) if l.strip().lower() == ".control"), len(body))
    body[first_control:first_control] = extra
    return "\n".join(body) + "\n.end\n"


def peak_db(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"no AC result: {error}")
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise LoopError("AC result too short")
    magnitude = data[:, -1]
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise LoopError("AC result not finite")
    return 20 * math.log10(float(magnitude.max()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("netlist")
    parser.add_argument("device")
    parser.add_argument("--header")
    parser.add_argument("--workdir", default=".")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            cell, gate, broken = break_loop(handle.read(), args.device)
        os.makedirs(args.workdir, exist_ok=True)
        broken_path = os.path.join(args.workdir, "loop_broken.spice")
        with open(broken_path, "w") as handle:
            handle.write(broken)
        deck = build_deck(args.deck, cell, gate, broken_path, args.header)
    except (OSError, LoopError, StopIteration) as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1

    deck_path = os.path.join(args.workdir, "loop_run.sp")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    result = os.path.join(args.workdir, RESULT)
    if os.path.exists(result):
        os.remove(result)

    # One thread, and the kit's compact models when no setup is present
    init = os.path.join(args.workdir, ".spiceinit")
    if not os.path.exists(init):
        osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                            os.environ.get("PDK", "ihp-sg13g2"), "libs.tech/ngspice/osdi")
        models = sorted(os.listdir(osdi)) if os.path.isdir(osdi) else []
        with open(init, "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\n")
            handle.writelines(f"osdi {os.path.join(osdi, m)}\n" for m in models if m.endswith(".osdi"))

    run = subprocess.run(["ngspice", "-b", "loop_run.sp"], cwd=args.workdir,
                         capture_output=True, text=True)
    for line in run.stdout.splitlines():
        if FIGURE.match(line):
            print(line.strip())
    # ngspice can exit 0 after an error line, so those lines fail the run too.
    fault = re.search(r"(?im)^.*(error|timestep too small|simulation\(s\) aborted|no convergence).*$", run.stdout + run.stderr)
    try:
        if run.returncode != 0:
            raise LoopError(f"ngspice exited with {run.returncode}")
        if fault:
            raise LoopError(f"ngspice reported: {fault[0].strip()}")
        gain = peak_db(result)
    except LoopError as error:
        sys.stderr.write(run.stdout[-2000:] + run.stderr[-2000:])
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1
    print(f"loop_gain_db = {gain:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
