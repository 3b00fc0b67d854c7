#!/usr/bin/env python3
# ==============================================================================
# load_bench.py    Image rejection with unequal I and Q mixer loads
# ==============================================================================
"""Usage: load_bench.py

Runs under signoff as a command bench. The fixture loads each output with
a mixer capacitor and its wire (60 fF in all). For each case below, the
mixer capacitors of one pair are raised by a share of the whole load, VC is
trimmed for every 50 MHz subband with
the loads in place, and the worst image rejection over the band is printed.
irr_load_db is the worst over the cases.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import budiq_bench as bench_tools
import budiq_measure as measure
import irr_bench


# name, pair loaded more, share of the whole load
CASES = (
    ("equal", "i", 0.0),
    ("i_5",   "i", 0.05),
    ("i_10",  "i", 0.10),
    ("q_5",   "q", 0.05),
    ("q_10",  "q", 0.10),
)


def femto(text):
    match = re.fullmatch(r"([0-9.]+)f", text)
    if not match:
        raise measure.BadInput(f"the fixture gives a load of {text!r}, not a number of fF")
    return float(match[1]) * 1e-15


def fixture_loads(text):
    """(mixer, whole) load on each output: its cl_ capacitor, and that with its wire."""
    found = set()
    for output in ("ip", "in", "qp", "qn"):
        mixer = re.search(rf"(?m)^cl_{output}\s+\S+\s+0\s+(\S+)\s*$", text)
        wire = re.search(rf"(?m)^xw_{output}\s+\S+\s+0\s+cparasitic\s+c=(\S+)\s*$", text)
        if not mixer or not wire:
            raise measure.BadInput(f"the fixture holds no load and wire on output {output}")
        found.add((femto(mixer[1]), femto(mixer[1]) + femto(wire[1])))
    if len(found) != 1:
        raise measure.BadInput("the fixture loads its four outputs unequally")
    return found.pop()


def load_lines(pair, share, loads):
    """alter lines that raise both loads of the pair by share of the whole load."""
    if pair not in ("i", "q") or not 0 <= share < 1:
        raise measure.BadInput(f"no load case for pair {pair!r} and share {share}")
    mixer, whole = loads
    value = mixer + share * whole
    return [f"alter cl_{pair}p = {value:.4g}", f"alter cl_{pair}n = {value:.4g}"]


def main(argv):
    if argv[1:]:
        raise SystemExit(__doc__)
    try:
        loads = fixture_loads((bench_tools.ROOT / "benches" / "core_fixture.inc").read_text())
        cases = [(name, load_lines(pair, share, loads)) for name, pair, share in CASES]
    except (measure.BadInput, OSError) as error:
        raise SystemExit(f"load_bench: {error}")
    irr_bench.case_bench("load_bench", "BUDIQ mixer loads", cases, "irr_load_db", "load case")


if __name__ == "__main__":
    main(sys.argv)
