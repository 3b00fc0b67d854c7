#!/usr/bin/env python3
# ==============================================================================
# temp_bench.py    Image rejection with the 27 C trim held over temperature
# ==============================================================================
"""Usage: temp_bench.py [--trim-temperature T] [--trim-at T,T,...]

Runs under signoff as a command bench, at the corner's process and supply.
VC is trimmed for every 50 MHz subband at 27 C, then held while only the
temperature changes to -40 and 85 C, and irr_temp_db is the worst image
rejection over the band at either end. --trim-temperature trims at one end
of the range instead and holds the trim at 27 C and the other end.
--trim-at also trims at each listed temperature and prints the trimmed VC
and its drift in mV/K, for the record.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import budiq_bench as bench_tools
import budiq_measure as measure
import irr_bench


TRIM_TEMPERATURE = 27
HELD_TEMPERATURES = (-40, 85)


def held_at(trimmed):
    """The temperatures at which a trim taken at `trimmed` is held."""
    return [value for value in (HELD_TEMPERATURES[0], TRIM_TEMPERATURE, HELD_TEMPERATURES[1]) if value != trimmed]


def label(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def temperature_line(temperature):
    return f"option temp = {temperature:g}"


def drift_mv_per_k(temperatures, values):
    """Slope of a least-squares line through the trimmed VC, in mV/K."""
    temperatures, values = np.asarray(temperatures, dtype=float), np.asarray(values, dtype=float)
    if len(temperatures) < 2 or len(set(temperatures)) != len(temperatures) or len(values) != len(temperatures):
        raise measure.BadInput("the drift needs two or more distinct temperatures with one VC each")
    return round(float(np.polyfit(temperatures, values, 1)[0] * 1e3), 4) + 0.0


def held(bench, text, trims, bands, temperature):
    """Worst image rejection of each band and the gain at 5.2 GHz, with the trims held at a temperature."""
    tables = bench_tools.scan(bench, text, f"held_{label(temperature)}", trims, irr_bench.SWEEP,
                              [temperature_line(temperature)])
    worst = [float(bench_tools.band_irr(table, band).min()) for table, band in zip(tables, bands)]
    return worst, bench_tools.gain_db(tables[1]), tables


def main(argv):
    parser = argparse.ArgumentParser(description="Image rejection with the 27 C trim held over temperature")
    parser.add_argument("--trim-temperature", type=float, default=TRIM_TEMPERATURE,
                        choices=(*HELD_TEMPERATURES, TRIM_TEMPERATURE))
    parser.add_argument("--trim-at", default="", help="temperatures at which to trim again, for the record")
    args = parser.parse_args(argv[1:])
    bands = [(start, start + irr_bench.WIDTH) for start in irr_bench.SUBBANDS]
    try:
        record = [float(value) for value in args.trim_at.split(",") if value.strip()]
    except ValueError:
        raise SystemExit(f"temp_bench: unreadable temperatures {args.trim_at!r}")

    try:
        bench = bench_tools.setup()
        text = bench_tools.settled(bench, bench_tools.circuit(bench, irr_bench.fixture(False), "BUDIQ temperature"))
        trimmed_at = args.trim_temperature
        choices, scanned = bench_tools.trim(bench, text, bands, irr_bench.SWEEP,
                                            [temperature_line(trimmed_at)], "trim_")
        trims = [vc for vc, _, _ in choices]
        for start, (vc, worst, _) in zip(irr_bench.SUBBANDS, choices):
            print(f"vc_{start / 1e6:.0f} = {vc:.4g}")
            print(f"irr_trim_{start / 1e6:.0f}_db = {worst:.4g}")

        # The trims again at their own temperature must give the trim's own
        # phasors, so every temperature below runs on one mismatch sample.
        _, _, again = held(bench, text, trims, bands, trimmed_at)
        for vc, table in zip(trims, again):
            if not bench_tools.same_phasors(table, scanned[vc]):
                raise bench_tools.RunFailed(f"VC {vc} gave other phasors on the second run, so the sample is not fixed")

        results, gains = {}, []
        for temperature in held_at(trimmed_at):
            worst, gain, _ = held(bench, text, trims, bands, temperature)
            for start, value in zip(irr_bench.SUBBANDS, worst):
                print(f"irr_{label(temperature)}_{start / 1e6:.0f}_db = {value:.4g}")
            results[temperature] = min(worst)
            gains.append(gain)
            print(f"irr_{label(temperature)}_db = {results[temperature]:.4g}")
            print(f"gain_{label(temperature)}_db = {gain:.4g}")

        if record:
            trimmed = {trimmed_at: trims}
            for temperature in record:
                if temperature != trimmed_at:
                    found, _ = bench_tools.trim(bench, text, bands, irr_bench.SWEEP, [temperature_line(temperature)],
                                                f"trim_{label(temperature)}_")
                    trimmed[temperature] = [vc for vc, _, _ in found]
                for start, vc in zip(irr_bench.SUBBANDS, trimmed[temperature]):
                    print(f"vc_{label(temperature)}_{start / 1e6:.0f} = {vc:.4g}")
            order = sorted(trimmed)
            for band, start in enumerate(irr_bench.SUBBANDS):
                slope = drift_mv_per_k(order, [trimmed[t][band] for t in order])
                print(f"drift_{start / 1e6:.0f}_mv_per_k = {slope:.3g}")
    except (bench_tools.RunFailed, measure.BadInput, OSError) as error:
        raise SystemExit(f"temp_bench: {error}")

    if min(gains) < 0:
        print("temp_bench: the gain at 5.2 GHz is below 0 dB, so irr_temp_db is withheld")
    else:
        print(f"irr_temp_db = {min(results.values()):.4g}")


if __name__ == "__main__":
    main(sys.argv)
