"""Ripple bench for a signoff command: the three cases of benches/ripple.sp,
each with and without ripple, at every stimulation current named. All runs go
side by side, each on one thread. signoff/jalstim.toml runs the 200 uA group,
whose VCASN line is the weakest, and make ripple-currents runs both.

Usage: python3 -m jalstim.ripple [200u] [1m]"""

import os
import sys

from jalstim import measure
from jalstim.runs import environment, simulate_all
from jalstim.waveforms import WaveformError

DECK = "benches/ripple.sp"
GROUPS = {"200u": 2e-6, "1m": 10e-6}
DEFAULT = ("200u",)
DIFFERENCE = 0.04

# RIPPLE WINDOWS
# The measured frame starts at 1025 us. The burst starts 1 us ahead of tick 0,
# or of phase 1 in the bal_en low frame, and ends 6 us after the injecting
# phase, or after phase 2 in the bal_en low frame.
WINDOWS = {
    "reference": (1064e-6, 2340),   # start, 50 ns periods
    "plus": (1024e-6, 1940),
    "minus": (1024e-6, 3140),
}
QUIET = (1.0, 1)                     # a burst after the end of the run


def name(label, case, noisy):
    return f"{label}_{case}_{'ripple' if noisy else 'quiet'}"


def runs(labels=tuple(GROUPS)):
    """(name, deck, parameters, table) of each run."""
    result = []
    for label in labels:
        for case, (balance, sign, _, _) in measure.RIPPLE_CASES.items():
            for noisy in (False, True):
                start, cycles = WINDOWS[case] if noisy else QUIET
                parameters = {"iref": GROUPS[label], "balance": int(balance),
                              "difference": sign * DIFFERENCE, "rstart": start, "rcycles": cycles}
                result.append((name(label, case, noisy), DECK, parameters, "ripple.dat"))
    return result


def figures(tables, labels):
    """Shifts of each group, and a line for each group that has a run missing
    or that the measurement voids."""
    shifts = {}
    failures = []
    for label in labels:
        group = {(case, noisy): tables[name(label, case, noisy)]
                 for case in measure.RIPPLE_CASES for noisy in (False, True)
                 if name(label, case, noisy) in tables}
        try:
            shifts.update(measure.ripple_shifts_pct(group, label))
        except WaveformError as error:
            failures.append(f"{label}: {error}")
    return shifts, failures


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

    plan = runs(labels)
    tables, failures = simulate_all(root, header, netlist, folder, plan, len(plan))
    shifts, voided = figures(tables, labels)
    failures += voided
    if failures:
        print("\n".join(f"ripple {failure}" for failure in failures), file=sys.stderr)
        return 1

    print(f"shift_pct = {max(shifts.values()):.6g}")
    for label, value in shifts.items():
        print(f"shift_{label}_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
