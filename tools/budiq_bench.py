# ==============================================================================
# budiq_bench.py    Command-bench runs and the VC trim
# ==============================================================================
"""Deck assembly, ngspice runs, operating-point nodesets and the VC trim
shared by the command benches. They run under signoff, which sets
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD."""

import os
import re
import subprocess
from collections import namedtuple
from pathlib import Path

import numpy as np

import budiq_measure as measure


ROOT = Path(__file__).resolve().parent.parent
VC_LOW = 0.1
COARSE_STEP = 0.05
FINE_STEP = 0.01
RAIL_MARGIN = 2 * FINE_STEP
FAILURE = re.compile(r"(?im)^.*(error|timestep too small|simulation\(s\) aborted|no convergence).*$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+at=.*)?\s*$")

Setup = namedtuple("Setup", "folder vdd header netlist")


class RunFailed(RuntimeError):
    pass


def setup():
    try:
        return Setup(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                     os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (KeyError, ValueError) as error:
        raise RunFailed(f"the environment lacks {error}") from None


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------

def defined_cells(path):
    return set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(path).read_text()))


def top_level(bench):
    """budiq.spice with whole paths, less the cells that the netlist supplies."""
    supplied = defined_cells(bench.netlist)
    lines = []
    for line in (ROOT / "spice" / "budiq.spice").read_text().split("\n"):
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match:
            path = (ROOT / "spice" / match[1]).resolve()
            if path.stem in supplied:
                continue
            line = f'.include "{path}"'
        lines.append(line)
    path = bench.folder / "top.spice"
    path.write_text("\n".join(lines))
    return path


def header_parameters(bench):
    """The header's .param lines, which must come after a deck's own."""
    return [line for line in Path(bench.header).read_text().split("\n") if line.lower().startswith(".param")]


def split_deck(text, folder):
    """A deck's circuit lines and its control lines, with its includes made whole."""
    circuit, control, inside = [], [], False
    for line in text.split("\n")[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif word == ".end":
            break
        elif inside:
            control.append(line)
        elif word == ".include":
            circuit.append(line if "budiq.spice" in line else f'.include "{(folder / line.split()[1]).resolve()}"')
        elif not (word == ".param" and re.match(r"(?i)\.param\s+vdd\s*=", line)):
            circuit.append(line)
    return circuit, control


PACKAGE = ROOT / "benches" / "package.inc"


def packaged(fixture):
    """A fixture's text with the macro's RF pins behind the bond wires, pads and
    ESD diodes of benches/package.inc; rf_p and rf_n become the package pins."""
    text, count = re.subn(r"(?m)^(xdut\s+\S+\s+\S+\s+)rf_p(\s+)rf_n(?=\s)", r"\1pad_p\2pad_n", fixture)
    if count != 1:
        raise RunFailed("the fixture has no single xdut line on rf_p and rf_n")
    return text + "\n" + PACKAGE.read_text()


KIT = "ihp-sg13g2"
STDCELL = "libs.ref/sg13g2_stdcell"


def kit_path(part, what):
    """A path inside the kit, which only PDK_ROOT locates."""
    if not os.environ.get("PDK_ROOT"):
        raise RunFailed(f"PDK_ROOT is not set, so the kit's {what} cannot be found")
    return Path(os.environ["PDK_ROOT"]) / KIT / part


def standard_cells():
    return kit_path(f"{STDCELL}/spice/sg13g2_stdcell.spice", "standard cells")


def standard_cell_models():
    """The kit's Verilog models of its standard cells for Icarus: (UDPs, cells)."""
    folder = kit_path(f"{STDCELL}/verilog", "standard cell models")
    return folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"


def circuit(bench, lines, title="BUDIQ command bench"):
    """Title, models, cells and the deck's circuit lines, with the macro's own include resolved.

    A deck that instantiates the whole macro also gets the kit's standard
    cells, of which the synthesised sequencer is built.
    """
    macro = any(re.match(r"(?i)x\S*\s.*\sbudiq\s*$", line) for line in lines)
    body = []
    for line in lines:
        if re.match(r"(?i)\.include\s+\S*budiq\.spice", line):
            body += [f'.include "{bench.netlist}"', f'.include "{top_level(bench)}"']
            if macro:
                body.append(f'.include "{standard_cells()}"')
        else:
            body.append(line)
    return "\n".join([title, f'.include "{bench.header}"', *body, *header_parameters(bench)])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(folder, name, body, timeout=3000):
    deck = folder / f"{name}.sp"
    deck.write_text(body + "\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise RunFailed(f"ngspice ran past {timeout} s on {deck}") from None
    text = log.read_text(errors="replace")
    bad = FAILURE.search(text)
    if done.returncode != 0 or bad:
        raise RunFailed(f"ngspice failed in {log}: {bad[0].strip() if bad else f'exit {done.returncode}'}")
    return text


def figures(text):
    """The lines "name = number" that a run printed, as (name, value) pairs."""
    found = []
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            found.append((match[1], float(match[2])))
    return found


def nodesets(text):
    """.nodeset lines from the node voltages that `print all` gave after an op.

    Only nodes inside the circuit's instances get one. The fixture's sources
    set the top-level nodes at once, and KLU aborts .ac where a nodeset lands
    on a node that only sources and inductors join (the RF pins, the node
    between the two tones).
    """
    values = [(name, value) for name, value in re.findall(r"(?m)^(\S+) = (\S+)\s*$", text)
              if "#" not in name and not name.startswith("@")]
    if not values:
        raise RunFailed("the operating point printed no node voltage")
    nodes = []
    for name, value in values:
        try:
            volts = float(value)
        except ValueError:
            raise RunFailed(f"the operating point holds an unreadable value for {name}") from None
        if "." in name:
            nodes.append(f"v({name})={volts:.9g}")
    return "\n".join(".nodeset " + " ".join(nodes[k:k + 8]) for k in range(0, len(nodes), 8))


def settled(bench, text, name="op"):
    """The circuit with every node's operating point as a nodeset.

    A nodeset only seeds the solver, so the result is the same, but each
    operating point of the scan then takes a few iterations instead of gmin
    stepping from scratch.
    """
    run(bench.folder, name, "\n".join([text, ".control", "op", f"print all > {name}_nodes.txt", ".endc"]))
    return text + "\n" + nodesets((bench.folder / f"{name}_nodes.txt").read_text())


# ------------------------------------------------------------------------------
# VC trim
# ------------------------------------------------------------------------------

def write_phasors(name):
    return "\n".join([
        "let vin = v(rf_p) - v(rf_n)",
        "let out_i = v(i_p) - v(i_n)",
        "let out_q = v(q_p) - v(q_n)",
        "let in_re = real(vin)", "let in_im = imag(vin)",
        "let i_re = real(out_i)", "let i_im = imag(out_i)",
        "let q_re = real(out_q)", "let q_im = imag(out_q)",
        f"wrdata {name} in_re in_im i_re i_im q_re q_im",
    ])


# The extracted core's coupling capacitors make the default Sparse solver spend
# about 20 s reordering the matrix of every .ac run, and KLU gives the same
# phasors in well under a second. KLU breaks .noise, so the noise deck's own
# analysis keeps the default solver.
AC_SOLVER = ".options klu"


def scan(bench, text, name, values, sweep, preamble=()):
    """One run of .ac at each VC; sweep is (points, start, stop). Returns a table a VC."""
    lines = [text, AC_SOLVER, ".control", "set wr_singlescale", "set wr_vecnames", *preamble]
    for index, vc in enumerate(values):
        lines += [f"alter vvc dc = {vc:.4f}", "ac lin {} {} {}".format(*sweep),
                  write_phasors(f"{name}_{index}.txt"), "destroy all"]
    lines.append(".endc")
    run(bench.folder, name, "\n".join(lines))
    return [measure.read_table(bench.folder / f"{name}_{index}.txt", 7) for index in range(len(values))]


def same_phasors(one, other):
    """Equal within 1e-5 of the largest value: well above the operating point's
    convergence noise, and far below the percent that a new mismatch draw moves."""
    for name in ("in_re", "in_im", "i_re", "i_im", "q_re", "q_im"):
        scale = max(np.abs(one[name]).max(), np.abs(other[name]).max(), 1e-30)
        if np.abs(one[name] - other[name]).max() > 1e-5 * scale:
            return False
    return True


def coarse_grid(top):
    values = list(np.round(np.arange(VC_LOW, top + 1e-9, COARSE_STEP), 4))
    if top - values[-1] > 1e-6:
        values.append(round(top, 4))
    return values


def fine_grid(centres, top, done):
    """FINE_STEP points within one coarse step of each centre, not yet scanned."""
    found = set()
    for centre in centres:
        for k in range(-4, 5):
            vc = round(centre + k * FINE_STEP, 4)
            if VC_LOW - 1e-9 <= vc <= top + 1e-9 and all(abs(vc - old) > 1e-6 for old in done):
                found.add(vc)
    return sorted(found)


def band_irr(table, band):
    frequency = table["frequency"]
    inside = (frequency >= band[0] - 1e3) & (frequency <= band[1] + 1e3)
    if not inside.any():
        raise measure.BadInput(f"the scan holds no frequency in {band}")
    i = table["i_re"] + 1j * table["i_im"]
    q = table["q_re"] + 1j * table["q_im"]
    return measure.irr_db(i[inside], q[inside])


def gain_db(table):
    """Lesser of the I and Q gains at the scanned frequency nearest 5.2 GHz."""
    at = int(np.argmin(np.abs(table["frequency"] - 5.2e9)))
    vin = abs(complex(table["in_re"][at], table["in_im"][at]))
    i = abs(complex(table["i_re"][at], table["i_im"][at]))
    q = abs(complex(table["q_re"][at], table["q_im"][at]))
    return 20 * np.log10(min(i, q) / vin)


def band_ratio(table, band):
    """|Q/I| at the scanned frequency nearest the band's centre."""
    at = int(np.argmin(np.abs(table["frequency"] - (band[0] + band[1]) / 2)))
    return abs(complex(table["q_re"][at], table["q_im"][at]) / complex(table["i_re"][at], table["i_im"][at]))


def choose(tables, bands, top):
    """Best VC of each band from every scanned table: (vc, worst irr, on a rail).

    A VC within RAIL_MARGIN of either end counts as on a rail, and so does one
    where the amplitude ratio hardly moves with VC (measure.flat_trim).
    """
    values = sorted(tables)
    found = []
    for band in bands:
        vc, worst, near = measure.best_trim(values, np.array([band_irr(tables[v], band) for v in values]),
                                            VC_LOW, top, RAIL_MARGIN)
        flat = measure.flat_trim(values, [band_ratio(tables[v], band) for v in values], vc)
        found.append((vc, worst, near or flat))
    return found


def trim(bench, text, bands, sweep, preamble=(), prefix=""):
    """A coarse scan over the whole VC range, then a fine one around each band's best.

    The slope of C against VC changes sign between corners, so the whole range
    is scanned and no bisection is used. The first coarse VC is repeated in
    the fine run and must give the same phasors, which shows that both runs
    simulate one mismatch sample. preamble holds control lines for the start of
    each run, and prefix names its files. Returns the choices of choose()
    and every table by VC.
    """
    top = bench.vdd - VC_LOW
    coarse = coarse_grid(top)
    tables = dict(zip(coarse, scan(bench, text, f"{prefix}coarse", coarse, sweep, preamble)))
    fine = fine_grid([vc for vc, _, _ in choose(tables, bands, top)], top, coarse)
    found = scan(bench, text, f"{prefix}fine", fine + [coarse[0]], sweep, preamble)
    if not same_phasors(found.pop(), tables[coarse[0]]):
        raise RunFailed(f"VC {coarse[0]} gave other phasors in the fine scan, so the sample is not fixed")
    tables.update(zip(fine, found))
    return choose(tables, bands, top), tables
