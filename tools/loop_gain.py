#!/usr/bin/env python3
# ==============================================================================
# loop_gain.py    Loop gain and phase margin by double injection
# ==============================================================================
"""Print the peak loop gain and the worst phase margin of loops broken at device gates."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import budiq_bench as bench_tools

PIN = "loop_pin"
VOLTAGE = "vloop"
CURRENT = "iloop"
SWEEP = "ac dec 20 1k 10g"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
FAULT = re.compile(r"(?im)^.*(error|timestep too small|simulation\(s\) aborted|no convergence).*$")


class LoopError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist and deck
# ------------------------------------------------------------------------------

def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Names and ports of every .subckt in a netlist."""
    found = {}
    for line in joined_lines(text):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt":
            found[tokens[1].lower()] = [t.lower() for t in tokens[2:] if "=" not in t]
    return found


def insert_probes(netlist, devices):
    """Return the cell, the gate net of each device and the netlist with probes.

    Each probe is a voltage source from the gate net to the device's gate pin
    and a current source into the pin, both off until a run switches one on.
    """
    lines = joined_lines(netlist)
    cell, places = None, {}
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            cell = tokens[1]
        elif keyword == ".ends":
            cell = None
        elif keyword in (d.lower() for d in devices):
            if cell is None or keyword in places:
                raise LoopError(f"{tokens[0]} must appear exactly once, inside a .subckt")
            places[keyword] = (index, cell)
    for device in devices:
        if device.lower() not in places:
            raise LoopError(f"device {device} not found")
    cells = {cell.lower() for _, cell in places.values()}
    if len(cells) != 1:
        raise LoopError("every broken device must sit in the same cell")
    cell = places[devices[0].lower()][1]
    ports = subcircuits(netlist)[cell.lower()]

    gates, probes = [], []
    for number, device in enumerate(devices):
        index = places[device.lower()][0]
        tokens = lines[index].split()
        if len(tokens) < 6 or not tokens[0].lower().startswith("x"):
            raise LoopError(f"{device} is not a four-terminal device instance")
        gate = tokens[2]
        if gate.lower() in ports:
            raise LoopError(f"{device} has its gate on the port {gate}; break it at an inner net")
        tokens[2] = f"{PIN}_{number}"
        lines[index] = " ".join(tokens)
        gates.append(gate)
        probes += [f"{VOLTAGE}_{number} {PIN}_{number} {gate} dc 0 ac 0",
                   f"{CURRENT}_{number} 0 {PIN}_{number} dc 0 ac 0"]
    end = next(i for i in range(places[devices[0].lower()][0], len(lines))
               if lines[i].split()[:1] and lines[i].split()[0].lower() == ".ends")
    lines[end:end] = probes
    return cell, gates, "\n".join(lines) + "\n"


def expand(path, cells, header, seen=()):
    """The deck's lines with includes inlined, less the cells and models supplied."""
    path = os.path.abspath(path)
    if path in seen:
        raise LoopError(f"{path} includes itself")
    try:
        text = open(path).read()
    except OSError as error:
        raise LoopError(f"cannot read {error.filename}")
    lines = []
    for line in joined_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""
        if header and keyword in (".lib", ".temp"):
            continue
        if keyword == ".include" and len(tokens) > 1:
            target = os.path.join(os.path.dirname(path), tokens[1].strip("'\""))
            try:
                defined = subcircuits(open(target).read())
            except OSError:
                raise LoopError(f"cannot read {target}")
            if cells & set(defined):
                continue
            lines += expand(target, cells, header, seen + (path,))
            continue
        lines.append(line)
    return lines


def build_deck(deck_path, netlist_path, header, instances, gates):
    cells = set(subcircuits(open(netlist_path).read()))
    body = expand(deck_path, cells, header)
    body = [line for line in body if line.strip().lower() != ".end"]

    runs = []
    for place, instance in enumerate(instances):
        for number, gate in enumerate(gates):
            source = f"@v.{instance}.{VOLTAGE}_{number}[acmag]"
            sink = f"@i.{instance}.{CURRENT}_{number}[acmag]"
            saved = f"v({instance}.{gate}) v({instance}.{PIN}_{number}) i(v.{instance}.{VOLTAGE}_{number})"
            runs += [f"alter {source} = 1", SWEEP, f"wrdata loop_{place}_{number}_v.txt {saved}",
                     f"alter {source} = 0", f"alter {sink} = 1", SWEEP,
                     f"wrdata loop_{place}_{number}_i.txt {saved}", f"alter {sink} = 0", "destroy all"]
    control = ["set wr_singlescale"] + runs

    ends = [i for i, line in enumerate(body) if line.strip().lower() == ".endc"]
    if ends:
        body[ends[-1]:ends[-1]] = control
    else:
        body += [".control"] + control + [".endc"]
    extra = [f".include {os.path.abspath(netlist_path)}"]
    if header:
        extra.append(f".include {os.path.abspath(header)}")
    first = next((i for i, line in enumerate(body) if line.strip().lower() == ".control"), len(body))
    body[first:first] = extra
    return "\n".join(body) + "\n.end\n"


# ------------------------------------------------------------------------------
# Loop gain from the two injections
# ------------------------------------------------------------------------------

def read_injection(path):
    """Frequency, net voltage, pin voltage and probe current from one wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"no AC result in {os.path.basename(str(path))}: {error}")
    if data.shape[0] < 10 or data.shape[1] != 7:
        raise LoopError(f"AC result {os.path.basename(str(path))} has the wrong shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"AC result {os.path.basename(str(path))} is not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError(f"AC result {os.path.basename(str(path))} has no rising frequency scale")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4], data[:, 5] + 1j * data[:, 6]


def loop_gain(voltage_run, current_run):
    """T from a voltage injection and a current injection at the same probe.

    The net side drives the gate side. Tv is -v(net)/v(pin) with the voltage
    source on. With 1 A injected at the pin, b is the current into the gate
    side, and Middlebrook's (Tv Ti - 1)/(Tv + Ti + 2) with Ti = (1 - b)/b
    becomes (Tv - k)/(1 + k) with k = b (Tv + 1), which also holds for a gate
    that draws no current at all (b = 0, T = Tv).
    """
    frequency, net, pin, _ = voltage_run
    other, _, _, probe = current_run
    if len(other) != len(frequency) or np.any(np.abs(other / frequency - 1) > 1e-9):
        raise LoopError("the two injections have different frequency scales")
    if np.any(pin == 0):
        raise LoopError("the voltage injection left the gate side at zero")
    tv = -net / pin
    into = 1 - probe
    k = into * (tv + 1)
    if np.any(1 + k == 0):
        raise LoopError("the two injections do not combine")
    return frequency, (tv - k) / (1 + k)


def peak_db(gain):
    return 20 * np.log10(float(np.abs(gain).max()))


def phase_margin(frequency, gain):
    """Worst 180 + phase(T) over the unity crossings, and the frequency of that crossing."""
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise LoopError("the loop gain is zero somewhere in the sweep")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) >= 90:
        raise LoopError(f"the loop is not negative feedback at {frequency[0]:.3g} Hz (phase {phase[0]:.0f} degrees)")
    level = np.log10(magnitude)
    crossings = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    if len(crossings) == 0:
        raise LoopError(f"the loop gain never crosses unity (it lies between {20 * level.min():.1f} "
                        f"and {20 * level.max():.1f} dB)")
    if level[-1] >= 0:
        raise LoopError(f"the loop gain is still above unity at {frequency[-1]:.3g} Hz")
    margins, places = [], []
    for index in crossings:
        share = level[index] / (level[index] - level[index + 1])
        logs = np.log10(frequency[index:index + 2])
        places.append(10 ** (logs[0] + share * (logs[1] - logs[0])))
        margins.append(180 + phase[index] + share * (phase[index + 1] - phase[index]))
    worst = int(np.argmin(margins))
    return margins[worst], places[worst]


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run_ngspice(workdir, deck):
    deck_path = os.path.join(workdir, "loop_run.sp")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    for name in os.listdir(workdir):
        if re.fullmatch(r"loop_\d+_\d+_[vi]\.txt", name):
            os.remove(os.path.join(workdir, name))

    # One thread, and the kit's compact models when no setup is present
    init = os.path.join(workdir, ".spiceinit")
    if not os.path.exists(init):
        osdi = bench_tools.kit_path("libs.tech/ngspice/osdi", "compact models (OSDI)")
        models = sorted(osdi.glob("*.osdi"))
        if not models:
            raise LoopError(f"{osdi} holds no compact model (*.osdi)")
        with open(init, "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\n")
            handle.writelines(f"osdi {model}\n" for model in models)

    run = subprocess.run(["ngspice", "-b", "loop_run.sp"], cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, "loop_run.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if FIGURE.match(line):
            print(line.strip())
    # ngspice can exit 0 after an error line, so those lines fail the run too.
    fault = FAULT.search(run.stdout + run.stderr)
    if run.returncode != 0 or fault:
        sys.stderr.write(run.stdout[-2000:] + run.stderr[-2000:])
        raise LoopError(f"ngspice reported: {fault[0].strip()}" if fault else f"ngspice exited with {run.returncode}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("netlist")
    parser.add_argument("--instance", action="append", required=True,
                        help="path of an instance of the broken cell, such as xdut.xbias")
    parser.add_argument("--reference", help="device at whose gate the self-biased loop is broken")
    parser.add_argument("--amplifier", action="append", default=[],
                        help="device at whose gate a feedback amplifier's loop is broken")
    parser.add_argument("--header")
    parser.add_argument("--workdir", default=".")
    args = parser.parse_args(argv)
    devices = ([args.reference] if args.reference else []) + args.amplifier
    if not devices:
        parser.error("give --reference, --amplifier or both")

    try:
        with open(args.netlist) as handle:
            _, gates, probed = insert_probes(handle.read(), devices)
        os.makedirs(args.workdir, exist_ok=True)
        probed_path = os.path.join(args.workdir, "loop_probed.spice")
        with open(probed_path, "w") as handle:
            handle.write(probed)
        deck = build_deck(args.deck, probed_path, args.header, args.instance, gates)
        run_ngspice(args.workdir, deck)

        peaks, margins = [], []
        for place, instance in enumerate(args.instance):
            for number, device in enumerate(devices):
                runs = [read_injection(os.path.join(args.workdir, f"loop_{place}_{number}_{kind}.txt"))
                        for kind in ("v", "i")]
                frequency, gain = loop_gain(*runs)
                if args.reference and number == 0:
                    peaks.append(peak_db(gain))
                    print(f"{instance} {device}: peak loop gain {peaks[-1]:.2f} dB")
                else:
                    margin, crossing = phase_margin(frequency, gain)
                    margins.append(margin)
                    print(f"{instance} {device}: {margin:.1f} degrees at {crossing / 1e6:.4g} MHz, "
                          f"{20 * np.log10(abs(gain[0])):.1f} dB at {frequency[0]:.3g} Hz")
    except (OSError, LoopError, StopIteration, bench_tools.RunFailed) as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1

    if peaks:
        print(f"loop_gain_db = {max(peaks):.3f}")
    if margins:
        print(f"margin_deg = {min(margins):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
