"""Ripple bench: the 200 uA and 1 mA groups of benches/ripple.sp as two ngspice
runs side by side, each on one thread, for a signoff command bench.

Usage: python3 -m jalstim.ripple"""

import os
import sys

from jalstim import measure
from jalstim.runs import environment, simulate_all
from jalstim.waveforms import WaveformError

DECK = "benches/ripple.sp"
GROUPS = (("200u", 2e-6), ("1m", 10e-6))
MINUTES = 28


def runs():
    """(name, deck, parameters, table) of each group."""
    return [(label, DECK, {"iref": iref}, "ripple.dat") for label, iref in GROUPS]


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        header, netlist, folder = environment()
    except WaveformError as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 2
    root = os.path.abspath(".")

    tables, failures = simulate_all(root, header, netlist, folder, runs(), len(GROUPS), MINUTES)
    shifts = {}
    for label, table in tables.items():
        try:
            shifts.update(measure.ripple_shifts_pct(table, labels=(label,)))
        except WaveformError as error:
            failures.append(f"{label}: {error}")
    if failures:
        print("\n".join(f"ripple {failure}" for failure in failures), file=sys.stderr)
        return 1

    print(f"shift_pct = {max(shifts.values()):.6g}")
    for label, value in shifts.items():
        print(f"shift_{label}_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
