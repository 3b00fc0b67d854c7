#!/usr/bin/env python3
# ==============================================================================
# wake_settle.py    Wake-up figures from the wake bench's transient
# ==============================================================================
"""Usage: wake_settle.py WAKE.txt RELEASE_SECONDS

Reads time, I, Q, the RF pin voltage and ready (wrdata, one time column with
names) and prints settle_ns, ready_ns and gain_db. Needs SIGNOFF_VDD for the
logic threshold of ready. settle_ns is withheld when ready rises before gain
and phase have settled, and every figure is withheld when ready never rises.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import budiq_measure as measure


FREQUENCY = 5.2e9


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    try:
        release = float(argv[2])
        vdd = float(os.environ["SIGNOFF_VDD"])
        table = measure.read_table(argv[1], 5)
        time, i, q, vin, ready = table.values()
        found = measure.settling(time, i, q, vin, FREQUENCY, release)
    except (KeyError, ValueError) as error:
        raise SystemExit(f"wake_settle: {error}")

    rise = measure.first_rise(time, ready, vdd / 2, release)
    print(f"gain_i_settled_db = {found['gain_i_db']:.4g}")
    print(f"gain_q_settled_db = {found['gain_q_db']:.4g}")
    print(f"phase_settled_deg = {found['phase_deg']:.4g}")
    print(f"settled_after_ns = {found['settle'] * 1e9:.4g}")
    if rise is None:
        print("wake_settle: ready never rose, so no figure is given")
        return
    ready_ns = (rise - release) * 1e9
    print(f"ready_ns = {ready_ns:.4g}")
    if rise > time[-1] - 20e-9:
        print("wake_settle: ready rose too late to measure the gain after it")
        return
    print(f"gain_db = {min(found['gain_i_db'], found['gain_q_db']):.4g}")
    if ready_ns < found["settle"] * 1e9:
        print(f"wake_settle: ready rose at {ready_ns:.4g} ns, before gain and phase settled, so settle_ns is withheld")
        return
    print(f"settle_ns = {found['settle'] * 1e9:.4g}")


if __name__ == "__main__":
    main(sys.argv)
