#!/usr/bin/env python3
# ==============================================================================
# branch_resistance.py    Wiring resistance of the drawn capacitor branch
# ==============================================================================
"""Usage: branch_resistance.py GDS NETLIST [--cell NAME] [--workdir DIR]

GDS is the drawn core and NETLIST its extraction with the schematic's net
names (signoff's $SIGNOFF_NETLIST, or build/extracted/budiq_qgen.spice).
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import budiq_bench as bench_tools

MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
NWELL, ACTIV, POLY = (31, 0), (1, 0), (5, 0)
RESISTORS = ("rppd", "rhigh", "rsil")


class BadInput(Exception):
    pass


# ------------------------------------------------------------------------------
# Magic's resistance extraction
# ------------------------------------------------------------------------------

# Tolerance 0 keeps every net, however low its resistance against the devices'.
MAGIC_SCRIPT = """crashbackups stop
if {[catch {
drc off
gds read flat.gds
load flat
select top cell
expand
extract do local
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 0
extresist all
ext2spice lvs
ext2spice cthresh infinite
ext2spice extresist on
ext2spice -o flat_r.spice
} problem]} { puts "Error: $problem" } else { puts "\\nSCRIPT FINISHED" }
quit -noprompt
"""


def flatten(gds, cell, target):
    """Write the cell flattened into one top cell called flat."""
    import klayout.db as db

    if not Path(gds).is_file():
        raise BadInput(f"no layout at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise BadInput(f"{gds} holds no cell {cell}")
    top = layout.cell(cell)
    top.flatten(-1, True)
    top.name = "flat"
    layout.write(str(target))
    return layout, top


def extract(gds, cell, folder):
    """Flatten the layout and run Magic's resistance extraction; returns its netlist's path and the flat layout."""
    try:
        rcfile = bench_tools.kit_path(MAGICRC, "Magic setup")
    except bench_tools.RunFailed as error:
        raise BadInput(str(error)) from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout, top = flatten(gds, cell, folder / "flat.gds")
    (folder / "flat_r.spice").unlink(missing_ok=True)
    (folder / "rx.tcl").write_text(MAGIC_SCRIPT)
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "rx.tcl"], cwd=folder,
                              capture_output=True, text=True, timeout=900)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BadInput(f"Magic did not run: {error}") from None
    (folder / "rx.log").write_text(done.stdout + done.stderr)
    if "SCRIPT FINISHED" not in done.stdout or not (folder / "flat_r.spice").is_file():
        raise BadInput(f"Magic's resistance extraction did not finish; see {folder / 'rx.log'}")
    return folder / "flat_r.spice", layout, top


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def net_of(node):
    return re.sub(r"\.[tn]\d+$", "", node)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_network(path, subcircuit=None):
    """Resistors [(a, b, ohm)] and devices [(name, nodes, model, params)] of one subcircuit (or the first)."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"no netlist at {path}")
    resistors, devices, inside = [], [], subcircuit is None
    for line in logical_lines(path.read_text()):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = subcircuit is None or fields[1].lower() == subcircuit.lower()
            continue
        if keyword == ".ends":
            if subcircuit is not None and inside:
                break
            inside = subcircuit is None
            continue
        if not inside:
            continue
        if keyword.startswith("r") and len(fields) >= 4:
            try:
                resistors.append((fields[1], fields[2], float(fields[3])))
            except ValueError:
                raise BadInput(f"unreadable resistor line in {path}: {line.strip()}") from None
        elif keyword.startswith("x"):
            params = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
            rest = [field for field in fields[1:] if "=" not in field]
            if len(rest) < 3:
                raise BadInput(f"unreadable device line in {path}: {line.strip()}")
            devices.append((fields[0], rest[:-1], rest[-1].lower(), params))
    if not devices:
        raise BadInput(f"{path} holds no devices")
    return resistors, devices


def size_of(params):
    return tuple(round(float(re.sub(r"u$", "", params.get(key, "nan"))), 3) for key in ("w", "l"))


def only(found, what):
    if len(found) != 1:
        raise BadInput(f"expected one {what}, found {len(found)}")
    return found[0]


def find_branch(devices):
    """Nodes of the branch from the devices alone: the varactor (a PMOS whose source, drain
    and bulk share a net that its gate does not), the capacitors on its gate and well nets,
    their outer nets, the coupling capacitors tapping those, and the loop resistors feeding them."""
    varactor = [(nodes, params) for _, nodes, model, params in devices if "pmos" in model and len(nodes) == 4
                and net_of(nodes[0]) == net_of(nodes[2]) == net_of(nodes[3]) != net_of(nodes[1])
                for _ in range(int(float(params.get("m", "1"))))]
    if not varactor:
        raise BadInput("no varactor: no PMOS with source, drain and bulk on one net apart from its gate")
    pairs = {(net_of(nodes[1]), net_of(nodes[0])) for nodes, _ in varactor}
    gate_net, well_net = only(sorted(pairs), "varactor gate and well net pair")
    caps = [(name, nodes, params) for name, nodes, model, params in devices if model.startswith("cap_") and len(nodes) == 2]
    cm1 = only([cap for cap in caps if net_of(cap[1][0]) == gate_net], "capacitor with its top plate on the gate net")
    cm2 = only([cap for cap in caps if net_of(cap[1][1]) == well_net], "capacitor with its bottom plate on the well net")
    y_net, z_net = net_of(cm1[1][1]), net_of(cm2[1][0])
    resistors = [(name, nodes) for name, nodes, model, _ in devices if model in RESISTORS and len(nodes) >= 2]

    def feed(net, what):
        return only([node for _, nodes in resistors for node in nodes[:2] if net_of(node) == net], what)

    return {
        "nets": {"y": y_net, "g": gate_net, "w": well_net, "z": z_net},
        "cm1": {"top": cm1[1][0], "bottom": cm1[1][1], "size": size_of(cm1[2])},
        "cm2": {"top": cm2[1][0], "bottom": cm2[1][1], "size": size_of(cm2[2])},
        "gates": [nodes[1] for nodes, _ in varactor],
        "wells": [(nodes[0], nodes[2]) for nodes, _ in varactor],
        "varactor_size": sorted({size_of(params) for _, params in varactor}),
        "y_taps": [cap[1][0] for cap in caps if net_of(cap[1][0]) == y_net and cap is not cm1],
        "z_taps": [cap[1][0] for cap in caps if net_of(cap[1][0]) == z_net and cap is not cm2],
        "feed": feed(y_net, "loop resistor on the Y net"),
        "drain": feed(z_net, "loop resistor on the Z net"),
    }


def confirm(branch, netlist, cell):
    """The extraction with the schematic's names must hold the same branch on nets y, g, w and z."""
    _, devices = read_network(netlist, cell)
    named = find_branch(devices)
    if named["nets"] != {"y": "y", "g": "g", "w": "w", "z": "z"}:
        raise BadInput(f"{netlist}: the branch lies on nets {named['nets']}, not on y, g, w and z")
    for key in ("cm1", "cm2"):
        if named[key]["size"] != branch[key]["size"]:
            raise BadInput(f"{netlist}: {key} is {named[key]['size']}, but Magic found {branch[key]['size']}")
    counts = {key: (len(named[key]), len(branch[key])) for key in ("gates", "y_taps", "z_taps")}
    for key, (expected, found) in counts.items():
        if expected != found or not found:
            raise BadInput(f"{netlist}: {expected} {key}, but Magic found {found}")
    if named["varactor_size"] != branch["varactor_size"]:
        raise BadInput(f"{netlist}: varactor cells {named['varactor_size']}, Magic's {branch['varactor_size']}")


# ------------------------------------------------------------------------------
# Network solution
# ------------------------------------------------------------------------------

def voltages(resistors, net, sources, sink):
    """Node voltages of one net's resistor network with the given currents {node: A} entering
    and their sum leaving at sink, which is held at 0 V."""
    joined = {}
    for a, b, ohm in resistors:
        if net_of(a) == net and net_of(b) == net:
            if ohm <= 0:
                raise BadInput(f"resistor of {ohm} ohm between {a} and {b}")
            joined.setdefault(a, []).append((b, ohm))
            joined.setdefault(b, []).append((a, ohm))
    if not joined:
        raise BadInput(f"net {net} has no extracted resistance")

    # Only the part of the net that the sink reaches
    reached, frontier = {sink}, [sink]
    while frontier:
        for neighbour, _ in joined.get(frontier.pop(), []):
            if neighbour not in reached:
                reached.add(neighbour)
                frontier.append(neighbour)
    cut = [node for node in sources if node not in reached]
    if cut or sink not in joined:
        raise BadInput(f"net {net}: {', '.join(cut[:3]) or sink} not joined to the rest by any resistor")
    nodes = sorted(reached - {sink})
    index = {node: k for k, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    current = np.zeros(len(nodes))
    for node in nodes:
        for neighbour, ohm in joined[node]:
            conductance[index[node], index[node]] += 1 / ohm
            if neighbour != sink:
                conductance[index[node], index[neighbour]] -= 1 / ohm
    for node, amps in sources.items():
        if node != sink:
            current[index[node]] += amps
    solved = dict(zip(nodes, np.linalg.solve(conductance, current))) if nodes else {}
    solved[sink] = 0.0
    return solved


def parts(resistors, branch):
    """The four series parts in ohm, each for a 1 A branch current."""
    nets = branch["nets"]

    # Y: from R into Cm1, read at the worst Y tap
    volts = voltages(resistors, nets["y"], {branch["feed"]: 1.0}, branch["cm1"]["bottom"])
    y_part = max(volts[tap] for tap in branch["y_taps"])

    # Gates: every varactor cell draws an equal share
    share = 1.0 / len(branch["gates"])
    sources = {}
    for gate in branch["gates"]:
        sources[gate] = sources.get(gate, 0.0) + share
    volts = voltages(resistors, nets["g"], sources, branch["cm1"]["top"])
    gate_part = sum(volts[gate] for gate in branch["gates"]) * share

    # Wells: each cell's share leaves through its source and drain. The well
    # has no resistance in the kit's extraction, so its bulk taps are left out.
    sources = {}
    for source, drain in branch["wells"]:
        for node in (source, drain):
            sources[node] = sources.get(node, 0.0) + share / 2
    volts = voltages(resistors, nets["w"], sources, branch["cm2"]["bottom"])
    well_part = sum(volts[source] + volts[drain] for source, drain in branch["wells"]) * share / 2

    # Z: from Cm2 into r', read at the worst Z tap
    volts = voltages(resistors, nets["z"], {branch["cm2"]["top"]: 1.0}, branch["drain"])
    z_part = max(volts[branch["cm2"]["top"]] - volts[tap] for tap in branch["z_taps"])
    return {"y_to_cm1_ohm": y_part, "cm1_to_gates_ohm": gate_part, "wells_to_cm2_ohm": well_part,
            "cm2_to_z_ohm": z_part}


# ------------------------------------------------------------------------------
# Varactor well
# ------------------------------------------------------------------------------

def varactor_well(layout, cell, gate_length):
    """Area (um2) and perimeter (um) of the n-well holding the most gate area of the varactor's length."""
    import klayout.db as db

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index))

    wells = region(NWELL).merged()
    gates = region(POLY) & region(ACTIV)
    length = round(gate_length / layout.dbu)
    varactor = db.Region([gate for gate in gates.each() if min(gate.bbox().width(), gate.bbox().height()) == length])
    best = max(wells.each(), key=lambda well: (db.Region(well) & varactor).area(), default=None)
    if best is None or (db.Region(best) & varactor).area() == 0:
        raise BadInput(f"no n-well holds gates {gate_length} um long")
    scale = layout.dbu
    return best.area() * scale * scale, best.perimeter() * scale


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="budiq_qgen")
    parser.add_argument("--workdir")
    options = parser.parse_args(argv)
    try:
        folder = Path(options.workdir or tempfile.mkdtemp(prefix="branch_"))
        netlist, layout, flat = extract(options.gds, options.cell, folder)
        resistors, devices = read_network(netlist)
        branch = find_branch(devices)
        confirm(branch, options.netlist, options.cell)
        found = parts(resistors, branch)
        area, perimeter = varactor_well(layout, flat, branch["varactor_size"][0][1])
    except BadInput as error:
        print(f"branch_resistance: {error}", file=sys.stderr)
        return 1
    print(f"branch_resistance_ohm = {sum(found.values()):.4f}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    print(f"varactor_cells = {len(branch['gates'])}")
    print(f"varactor_well_area_um2 = {area:.2f}")
    print(f"varactor_well_perimeter_um = {perimeter:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
