#!/usr/bin/env python3
# ==============================================================================
# irr_bench.py    Image rejection after VC trim, per 50 MHz subband
# ==============================================================================
"""Usage: irr_bench.py [--en-low | --package]

Runs under signoff as a command bench. Trims VC for each 50 MHz subband over
the whole VC range, then holds each VC while vdd steps by +-30 mV, and
prints irr_db as the worst over the band and the steps. --en-low holds the
bias enable low, for the check that a dead macro gives no figure. --package
puts the RF pins behind bond wires, pads and ESD diodes (benches/package.inc).
"""

import re
import sys
import os

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import budiq_bench as bench_tools
import budiq_measure as measure


SUBBANDS = (5.15e9, 5.20e9, 5.25e9, 5.30e9)
WIDTH = 50e6
SWEEP = (17, SUBBANDS[0], SUBBANDS[-1] + WIDTH)
SUPPLY_STEP = 0.030
MIN_IREF = 10e-6
IREF_PROBE = "@n.xdut.xlna.xm0.nsg13_lv_nmos[ids]"


def fixture(en_low, package=False):
    text = (bench_tools.ROOT / "benches" / "core_fixture.inc").read_text()
    if en_low:
        text = re.sub(r"(?m)^ven(\s+\S+\s+0\s+)\{vdd\}", r"ven\g<1>0", text)
    if package:
        text = bench_tools.packaged(text)
    return [".include budiq.spice", *text.split("\n")]


def steps(bench, text, trims):
    """The trimmed VC of each band at nominal vdd and 30 mV either side, and the bias current."""
    lines = [text, bench_tools.AC_SOLVER, ".control", "set wr_singlescale", "set wr_vecnames", "op", f"let iref = {IREF_PROBE}", "print iref"]
    for band, vc in enumerate(trims):
        for label, supply in (("nominal", bench.vdd), ("low", bench.vdd - SUPPLY_STEP), ("high", bench.vdd + SUPPLY_STEP)):
            lines += [f"alter vsup dc = {supply}", f"alter vvc dc = {vc:.4f}", "ac lin {} {} {}".format(*SWEEP),
                      bench_tools.write_phasors(f"step_{band}_{label}.txt"), "destroy all"]
    lines.append(".endc")
    log = bench_tools.run(bench.folder, "steps", "\n".join(lines))
    match = re.search(r"(?m)^iref\s*=\s*(\S+)", log)
    if not match:
        raise bench_tools.RunFailed("the steps printed no bias current")
    tables = {(band, label): measure.read_table(bench.folder / f"step_{band}_{label}.txt", 7)
              for band in range(len(trims)) for label in ("nominal", "low", "high")}
    return tables, abs(float(match[1]))


def trim_cases(bench, text, cases):
    """Trim every subband under each case, a (name, control lines) pair, and
    print its trims, its worst image rejection, its gain and its rail count.
    Returns the worst image rejection and the gain at 5.2 GHz, each by name."""
    bands = [(start, start + WIDTH) for start in SUBBANDS]
    results, gains = {}, {}
    for name, lines in cases:
        choices, tables = bench_tools.trim(bench, text, bands, SWEEP, lines, f"{name}_")
        for start, (vc, _, _) in zip(SUBBANDS, choices):
            print(f"vc_{name}_{start / 1e6:.0f} = {vc:.4g}")
        results[name] = min(worst for _, worst, _ in choices)
        gains[name] = bench_tools.gain_db(tables[choices[1][0]])
        print(f"irr_{name}_db = {results[name]:.4g}")
        print(f"gain_{name}_db = {gains[name]:.4g}")
        print(f"rail_{name}_subbands = {sum(near for _, _, near in choices)}")
    return results, gains


def worst_case(results, names):
    """(name, irr) of the case with the least image rejection; every case must be present."""
    missing = [name for name in names if name not in results]
    if missing:
        raise measure.BadInput(f"no result for {', '.join(missing)}")
    name = min(results, key=lambda case: results[case])
    return name, results[name]


def case_bench(tool, title, cases, figure, what):
    """A command bench that trims under each case and prints the worst case's
    image rejection as `figure`, withheld where any case's gain is below 0 dB."""
    try:
        bench = bench_tools.setup()
        text = bench_tools.settled(bench, bench_tools.circuit(bench, fixture(False), title))
        results, gains = trim_cases(bench, text, cases)
        case, worst = worst_case(results, [name for name, _ in cases])
    except (bench_tools.RunFailed, measure.BadInput, OSError) as error:
        raise SystemExit(f"{tool}: {error}")

    print(f"worst {what}: {case}")
    if min(gains.values()) < 0:
        print(f"{tool}: the gain at 5.2 GHz is below 0 dB, so {figure} is withheld")
    else:
        print(f"{figure} = {worst:.4g}")


def main(argv):
    if argv[1:] not in ([], ["--en-low"], ["--package"]):
        raise SystemExit(__doc__)
    bands = [(start, start + WIDTH) for start in SUBBANDS]
    try:
        bench = bench_tools.setup()
        text = bench_tools.settled(bench, bench_tools.circuit(bench, fixture("--en-low" in argv, "--package" in argv), "BUDIQ image rejection"))
        choices, scanned = bench_tools.trim(bench, text, bands, SWEEP)
        for start, (vc, worst, _) in zip(SUBBANDS, choices):
            print(f"vc_{start / 1e6:.0f} = {vc:.4g}")
            print(f"irr_trim_{start / 1e6:.0f}_db = {worst:.4g}")
        print(f"rail_subbands = {sum(near for _, _, near in choices)}")

        trims = [vc for vc, _, _ in choices]
        found, iref = steps(bench, text, trims)
        for band, vc in enumerate(trims):
            if not bench_tools.same_phasors(found[band, "nominal"], scanned[vc]):
                raise bench_tools.RunFailed(f"VC {vc} gave other phasors on the second run, so the sample is not fixed")
        worst = min(float(bench_tools.band_irr(found[band, label], bands[band]).min())
                    for band in range(len(bands)) for label in ("nominal", "low", "high"))
        table = found[1, "nominal"]
    except (bench_tools.RunFailed, measure.BadInput, OSError) as error:
        raise SystemExit(f"irr_bench: {error}")

    gain = bench_tools.gain_db(table)
    print(f"iref_ua = {iref * 1e6:.4g}")
    print(f"gain_db = {gain:.4g}")
    if iref < MIN_IREF:
        print("irr_bench: the bias reference is below 10 uA, so irr_db is withheld")
    elif gain < 0:
        print("irr_bench: the gain at 5.2 GHz is below 0 dB, so irr_db is withheld")
    else:
        print(f"irr_db = {worst:.4g}")


if __name__ == "__main__":
    main(sys.argv)
