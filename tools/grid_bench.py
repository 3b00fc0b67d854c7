#!/usr/bin/env python3
# ==============================================================================
# grid_bench.py    Image rejection trimmed on the chip's supply grid
# ==============================================================================
"""Usage: grid_bench.py

Runs under signoff as a command bench. For each supply feed, the fixture's
and three low-loss on-chip grids, VC is trimmed for every 50 MHz subband
with that feed in place, because the chip trims on its own grid. Prints the
worst image rejection over the band for each feed, and irr_grid_db as the
worst over the feeds. The figure is withheld when the gain at 5.2 GHz is
below 0 dB at any feed.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import irr_bench


# name, series resistance (ohm), inductance (H)
FEEDS = (
    ("fixture",   1.0, 0.5e-9),
    ("grid_20p",  0.2, 20e-12),
    ("grid_50p",  0.2, 50e-12),
    ("grid_200p", 0.2, 200e-12),
)


def feed_lines(resistance, inductance):
    return [f"alter rsup = {resistance:g}", f"alter lsup = {inductance:g}"]


def main(argv):
    if argv[1:]:
        raise SystemExit(__doc__)
    cases = [(name, feed_lines(resistance, inductance)) for name, resistance, inductance in FEEDS]
    irr_bench.case_bench("grid_bench", "BUDIQ supply grid", cases, "irr_grid_db", "feed")


if __name__ == "__main__":
    main(sys.argv)
