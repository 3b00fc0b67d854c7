#!/usr/bin/env python3
# ==============================================================================
# level_post.py    Image rejection and drive tail at one input level
# ==============================================================================
"""Usage: level_post.py FOLDER
       level_post.py --tail FOLDER

Without --tail, reads level_ac.txt (jQ/I at 5.2 GHz from .ac),
level_small.txt (I and Q under a -50 dBm tone) and level_large.txt (I and Q
under the level under test) written by benches/level.sp, and prints irr_db.
The small record takes the time step's own error out.

With --tail, reads level_op.txt (the drive tail's drain voltage and
saturation voltage at the operating point) and level_tail.txt (the drive
follower's source and drain current under the level under test) written by
benches/level_tail.sp, and prints drive_dc_ma, drive_peak_ma, tail_ratio,
la_min_v and the tail's margin above saturation at the operating point and
at the signal's lowest point.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import budiq_measure as measure


FREQUENCY = 5.2e9
START = 15e-9


def rejection(folder):
    _, z_re, z_im = measure.read_table(os.path.join(folder, "level_ac.txt"), 3).values()
    time_s, i_s, q_s = measure.read_table(os.path.join(folder, "level_small.txt"), 3).values()
    time, i, q = measure.read_table(os.path.join(folder, "level_large.txt"), 3).values()
    small = measure.quadrature_ratio(time_s, i_s, q_s, FREQUENCY, START)
    large = measure.quadrature_ratio(time, i, q, FREQUENCY, START)
    return [("irr_db", measure.irr_of(large / small * complex(z_re[0], z_im[0])))]


def tail(folder):
    _, tail_vds, tail_vdsat = measure.read_table(os.path.join(folder, "level_op.txt"), 3).values()
    time, source, drive = measure.read_table(os.path.join(folder, "level_tail.txt"), 3).values()
    _, current = measure.phasors(time, drive, FREQUENCY, 10, 2)
    late = time >= START
    if not late.any():
        raise measure.BadInput("the drive record ends before the tone has settled")
    dc = float(np.mean(drive[late]))
    peak = float(np.mean(np.abs(current[-5:])))
    if peak == 0:
        raise measure.BadInput("the drive current carries no tone")
    lowest = float(source[late].min())
    return [("drive_dc_ma", dc * 1e3), ("drive_peak_ma", peak * 1e3), ("tail_ratio", dc / peak),
            ("la_min_v", lowest), ("tail_margin_mv", (tail_vds[0] - tail_vdsat[0]) * 1e3),
            ("tail_margin_peak_mv", (lowest - tail_vdsat[0]) * 1e3)]


def main(argv):
    if len(argv) == 2 and not argv[1].startswith("-"):
        post = rejection
    elif len(argv) == 3 and argv[1] == "--tail":
        post = tail
    else:
        raise SystemExit(__doc__)
    try:
        found = post(argv[-1])
    except ValueError as error:
        raise SystemExit(f"level_post: {error}")

    for name, value in found:
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv)
