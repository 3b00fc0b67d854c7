#!/usr/bin/env python3
# ==============================================================================
# iip3_post.py    Input IP3 from the iip3 bench's transient
# ==============================================================================
"""Usage: iip3_post.py IIP3.txt

Reads time and the differential I output (wrdata, one time column with
names) under two tones of -35 dBm at 5.20 and 5.21 GHz, and prints iip3_dbm
from the record after 30 ns.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import budiq_measure as measure


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    try:
        time, output = measure.read_table(argv[1], 2).values()
        print(f"iip3_dbm = {measure.iip3_dbm(time, output, 5.20e9, 5.21e9, -35.0, 30e-9):.4g}")
    except ValueError as error:
        raise SystemExit(f"iip3_post: {error}")


if __name__ == "__main__":
    main(sys.argv)
