"""Spread of the supply monitor's trip and warning levels over the mismatch
samples of signoff sim runs of the monitor_levels bench.

Usage: python3 -m jalstim.levels RUN_FOLDER [RUN_FOLDER ...]"""

import glob
import os
import re
import sys

from .crossings import read_figures
from .spread import summary
from .waveforms import WaveformError

BENCH = "monitor_levels"
FIGURES = ("trip_rise_v", "trip_fall_v", "warn_rise_v", "warn_fall_v", "warn_margin_mv")
SUPPLY_MIN_V = 1.62

# A frame that has reached tick 0 runs to the end of its phase 2 (tick 15),
# and VDD_OK reaches the counter through two flops, so the pulses can go on
# for about 170 us after the warning.
COMMITTED_US = 170.0

SAMPLE = re.compile(r"_sample_(\d+)$")


def sample_figures(folder):
    """Figures of every sample run under FOLDER/spec/monitor_levels, by sample number."""
    samples = {}
    for log in glob.glob(os.path.join(folder, "spec", BENCH, "*", "run.log")):
        found = SAMPLE.search(os.path.basename(os.path.dirname(log)))
        if not found:
            raise WaveformError(f"{log}: not a mismatch sample")
        with open(log) as handle:
            samples[int(found.group(1))] = read_figures(handle.read())
    if not samples:
        raise WaveformError(f"{folder}: no run of {BENCH}")
    return samples


def levels(samples):
    """Values of each level over the samples, and the samples that lack one."""
    values = {name: [] for name in FIGURES}
    failed = []
    for number in sorted(samples):
        figures = samples[number]
        if not all(isinstance(figures.get(name), float) for name in FIGURES):
            failed.append(number)
            continue
        for name in FIGURES:
            values[name].append(figures[name])
    return values, failed


def slowest_safe_sag(margins_mv):
    """Sag slope in mV/us below which every sample's warning leads its trip by
    the pulses that a frame can still deliver."""
    return min(margins_mv) / COMMITTED_US


def report(folder, values, failed):
    lines = []
    for name in FIGURES:
        figures = summary(values[name])
        lines.append(f"{folder} {name}: {figures['count']} samples, {figures['least']:.4f} to "
                     f"{figures['greatest']:.4f}, mean {figures['mean']:.4f}, sd {figures['sd']:.4f}")
    late = sum(1 for level in values["warn_rise_v"] if level > SUPPLY_MIN_V)
    lines.append(f"{folder}: {late} samples raise VDD_OK above {SUPPLY_MIN_V} V; the least warning "
                 f"margin is {min(values['warn_margin_mv']):.1f} mV, so a sag slower than "
                 f"{slowest_safe_sag(values['warn_margin_mv']):.2f} mV/us ends the pulses whole "
                 f"in every sample")
    if failed:
        lines.append(f"{folder}: {len(failed)} samples lack a level: " + " ".join(map(str, failed)))
    return lines


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    status = 0
    for folder in argv[1:]:
        try:
            values, failed = levels(sample_figures(folder))
            print("\n".join(report(folder, values, failed)))
        except (OSError, WaveformError) as error:
            print(error, file=sys.stderr)
            status = 1
            continue
        if failed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
