#!/usr/bin/env python3
# ==============================================================================
# trimmed_deck.py    Run a bench deck at its trimmed VC
# ==============================================================================
"""Usage: trimmed_deck.py DECK [--skew-db DB --skew-deg DEG] [--package]

The deck's control section sets trim_f1 and trim_f2, the edges of the
subband to trim, and then includes trim.inc. This command finds the VC of
that subband on the deck's own circuit (tools/budiq_bench.py), writes
trim.inc with const.trim_vc, const.trim_irr_db and const.trim_on_rail and an
alter of vvc to the trimmed value, runs the deck, and prints the figures
that the deck printed. --skew-db and --skew-deg unbalance the source's n pin
during the trim only, for a record of the trim against source imbalance.
--package puts the RF pins behind the bond wires, pads and ESD diodes of
benches/package.inc, so that the deck's rf_p and rf_n are the package pins.
"""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import budiq_bench as bench_tools
import budiq_measure as measure


def band_of(control):
    """(trim_f1, trim_f2) from the control lines, which must include trim.inc after them."""
    edges = {}
    for line in control:
        match = re.match(r"\s*let\s+(trim_f[12])\s*=\s*(\S+)\s*$", line)
        if match:
            edges[match[1]] = float(match[2])
        if re.match(r"\s*\.include\s+trim\.inc\s*$", line):
            if set(edges) != {"trim_f1", "trim_f2"} or edges["trim_f1"] >= edges["trim_f2"]:
                raise bench_tools.RunFailed("trim.inc is included before trim_f1 < trim_f2 are set")
            return edges["trim_f1"], edges["trim_f2"]
    raise bench_tools.RunFailed("the deck's control section never includes trim.inc")


def trim_lines(vc, irr, near_rail):
    return ["setplot const", f"let trim_vc = {vc:.4f}", f"let trim_irr_db = {irr:.4f}",
            f"let trim_on_rail = {int(near_rail)}", f"alter vvc dc = {vc:.4f}"]


def skew_lines(skew_db, skew_deg):
    if skew_db == 0 and skew_deg == 0:
        return []
    return [f"alter vrfn acmag = {0.5 * 10 ** (-skew_db / 20):.6g}", f"alter vrfn acphase = {180 + skew_deg:.6g}"]


def deck_lines(bench, deck, package):
    """The deck's circuit and control lines, its fixture packaged when asked."""
    lines, control = bench_tools.split_deck(deck.read_text(), deck.parent)
    if package:
        fixture = [(k, match[1]) for k, line in enumerate(lines)
                   if (match := re.match(r'\.include\s+"?(\S*core_fixture\.inc)"?\s*$', line))]
        if len(fixture) != 1:
            raise bench_tools.RunFailed(f"{deck.name} does not include core_fixture.inc once")
        path = bench.folder / "package_fixture.inc"
        path.write_text(bench_tools.packaged(Path(fixture[0][1]).read_text()))
        lines[fixture[0][0]] = f'.include "{path}"'
    return lines, control


def run_trimmed(bench, deck, choice, nodes="", package=False):
    """Run the deck with trim.inc replaced by the chosen (vc, irr, near rail) and
    with the given nodeset lines; returns its log."""
    lines, control = deck_lines(bench, deck, package)
    band_of(control)
    include = next(k for k, line in enumerate(control) if re.match(r"\s*\.include\s+trim\.inc\s*$", line))
    control = control[:include] + trim_lines(*choice) + control[include + 1:]
    text = bench_tools.circuit(bench, lines, f"BUDIQ {deck.stem} at its trimmed VC")
    return bench_tools.run(bench.folder, deck.stem, "\n".join([text, nodes, ".control", *control, ".endc"]))


def main(argv):
    parser = argparse.ArgumentParser(description="Run a bench deck at its trimmed VC")
    parser.add_argument("deck")
    parser.add_argument("--skew-db", type=float, default=0.0)
    parser.add_argument("--skew-deg", type=float, default=0.0)
    parser.add_argument("--package", action="store_true")
    args = parser.parse_args(argv[1:])

    try:
        bench = bench_tools.setup()
        deck = Path(args.deck).resolve()
        lines, control = deck_lines(bench, deck, args.package)
        band = band_of(control)
        base = bench_tools.circuit(bench, lines, f"BUDIQ {deck.stem} trim")
        text = bench_tools.settled(bench, base)
        (choice,), _ = bench_tools.trim(bench, text, [band], (3, *band), skew_lines(args.skew_db, args.skew_deg))
        output = run_trimmed(bench, deck, choice, text[len(base):], args.package)
    except (bench_tools.RunFailed, measure.BadInput, OSError) as error:
        raise SystemExit(f"trimmed_deck: {error}")

    for name, value in bench_tools.figures(output):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
