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

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import budiq_bench as bench_tools
import budiq_measure as measure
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


def gain_db(table):
    """Lesser of the I and Q gains at the scanned frequency nearest 5.2 GHz."""
    at = int(np.argmin(np.abs(table["frequency"] - 5.2e9)))
    vin = abs(complex(table["in_re"][at], table["in_im"][at]))
    i = abs(complex(table["i_re"][at], table["i_im"][at]))
    q = abs(complex(table["q_re"][at], table["q_im"][at]))
    return 20 * np.log10(min(i, q) / vin)


def worst_feed(results):
    """(name, irr) of the feed with the least image rejection; every feed must be present."""
    missing = [name for name, _, _ in FEEDS if name not in results]
    if missing:
        raise measure.BadInput(f"no result for the feed {', '.join(missing)}")
    name = min(results, key=lambda feed: results[feed])
    return name, results[name]


def main(argv):
    if argv[1:]:
        raise SystemExit(__doc__)
    bands = [(start, start + irr_bench.WIDTH) for start in irr_bench.SUBBANDS]
    results, gains = {}, {}
    try:
        bench = bench_tools.setup()
        text = bench_tools.settled(bench, bench_tools.circuit(bench, irr_bench.fixture(False), "BUDIQ supply grid"))
        for name, resistance, inductance in FEEDS:
            choices, tables = bench_tools.trim(bench, text, bands, irr_bench.SWEEP, feed_lines(resistance, inductance),
                                             f"{name}_")
            for start, (vc, worst, _) in zip(irr_bench.SUBBANDS, choices):
                print(f"vc_{name}_{start / 1e6:.0f} = {vc:.4g}")
            results[name] = min(worst for _, worst, _ in choices)
            gains[name] = gain_db(tables[choices[1][0]])
            print(f"irr_{name}_db = {results[name]:.4g}")
            print(f"gain_{name}_db = {gains[name]:.4g}")
            print(f"rail_{name}_subbands = {sum(near for _, _, near in choices)}")
        feed, worst = worst_feed(results)
    except (bench_tools.RunFailed, measure.BadInput, OSError) as error:
        raise SystemExit(f"grid_bench: {error}")

    print(f"worst feed: {feed}")
    if min(gains.values()) < 0:
        print("grid_bench: the gain at 5.2 GHz is below 0 dB, so irr_grid_db is withheld")
    else:
        print(f"irr_grid_db = {worst:.4g}")


if __name__ == "__main__":
    main(sys.argv)
