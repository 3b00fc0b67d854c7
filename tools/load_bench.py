#!/usr/bin/env python3
# ==============================================================================
# load_bench.py    Image rejection with unequal I and Q mixer loads
# ==============================================================================
"""Usage: load_bench.py

Runs under signoff as a command bench. The fixture loads each output with
60 fF (50 fF and 10 fF of wire). For each case below, the load of one pair
is raised by a share of that, VC is trimmed for every 50 MHz subband with
the loads in place, and the worst image rejection over the band is printed.
irr_load_db is the worst over the cases.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import budiq_measure as measure
import irr_bench


LOAD = 60e-15
MIXER = 50e-15

# name, pair loaded more, share of the 60 fF load
CASES = (
    ("equal", "i", 0.0),
    ("i_5",   "i", 0.05),
    ("i_10",  "i", 0.10),
    ("q_5",   "q", 0.05),
    ("q_10",  "q", 0.10),
)


def load_lines(pair, share):
    """alter lines that raise both loads of the pair by share of the whole load."""
    if pair not in ("i", "q") or not 0 <= share < 1:
        raise measure.BadInput(f"no load case for pair {pair!r} and share {share}")
    value = MIXER + share * LOAD
    return [f"alter cl_{pair}p = {value:.4g}", f"alter cl_{pair}n = {value:.4g}"]


def main(argv):
    if argv[1:]:
        raise SystemExit(__doc__)
    cases = [(name, load_lines(pair, share)) for name, pair, share in CASES]
    irr_bench.case_bench("load_bench", "BUDIQ mixer loads", cases, "irr_load_db", "load case")


if __name__ == "__main__":
    main(sys.argv)
