"""Ripple bench: groups of benches/ripple.sp, one for each stimulation current
named, as ngspice runs side by side, each on one thread, for a signoff command
bench. signoff/jalstim.toml runs the 200 uA group, whose shift is the larger at
both corners; make ripple-currents runs both.

Usage: python3 -m jalstim.ripple [200u] [1m]"""

import os
import sys

from jalstim import measure
from jalstim.runs import environment, simulate_all
from jalstim.waveforms import WaveformError

DECK = "benches/ripple.sp"
GROUPS = {"200u": 2e-6, "1m": 10e-6}
DEFAULT = ("200u",)


def runs(labels=tuple(GROUPS)):
    """(name, deck, parameters, table) of each group."""
    return [(label, DECK, {"iref": GROUPS[label]}, "ripple.dat") for label in labels]


def main(argv):
    labels = tuple(argv[1:]) or DEFAULT
    if any(label not in GROUPS for label in labels) or len(set(labels)) != len(labels):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        header, netlist, folder = environment()
    except WaveformError as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 2
    root = os.path.abspath(".")

    tables, failures = simulate_all(root, header, netlist, folder, runs(labels), len(labels))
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
