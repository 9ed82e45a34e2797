"""Ripple bench: the 200 uA and 1 mA groups of benches/ripple.sp as two ngspice
runs side by side, each on one thread, for a signoff command bench.

Usage: python3 -m jalstim.ripple"""

import os
import sys

from jalstim import measure
from jalstim.runs import deck, environment, finish, start
from jalstim.waveforms import WaveformError, read_table

DECK = "benches/ripple.sp"
GROUPS = (("200u", 2e-6), ("1m", 10e-6))
MINUTES = 28


def group_deck(root, header, netlist, label, iref):
    text = deck(root, header, netlist, DECK, label, {"iref": iref})
    if 'sim_args=["./sequencer"]' not in text:
        raise WaveformError(f"{DECK}: no sequencer in the deck")
    return text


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

    try:
        decks = [(label, group_deck(root, header, netlist, label, iref)) for label, iref in GROUPS]
    except (WaveformError, OSError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    runs = []
    for label, text in decks:
        where = os.path.join(folder, label)
        runs.append((label, where, *start(root, where, text)))

    shifts = {}
    failures = []
    for label, where, process, log in runs:
        try:
            finish(process, log, where, MINUTES)
            table = read_table(os.path.join(where, "ripple.dat"))
            shifts.update(measure.ripple_shifts_pct(table, labels=(label,)))
        except (WaveformError, OSError) as error:
            failures.append(f"ripple {label}: {error}")
    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1

    print(f"shift_pct = {max(shifts.values()):.6g}")
    for label, value in shifts.items():
        print(f"shift_{label}_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
