"""Noise of each frame's sample, referred to the electrode difference.

The figures are an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so the clocked sample cannot be simulated with its noise. The continuous-time part is
the subtractor's .noise at the DC state of the compare tick (benches/noise.sp), and the sampled
part is kT/C of the CDS capacitors and of the hold capacitor.

Usage: python3 -m jalstim.noise [TABLE]
The table defaults to noise.dat in $SIGNOFF_DIR, and $SIGNOFF_TEMP gives the temperature in C.
"""

import math
import os
import sys

import numpy as np

from .waveforms import WaveformError, column, read_table

BOLTZMANN = 1.380649e-23
CELSIUS_ZERO = 273.15

CDS_FARAD = 3.2e-12          # two 1.6 pF MIM units a side
HOLD_FARAD = 4e-12
BALANCE_UNITS = 50
UNIT_CURRENT = 0.31e-6       # smallest balance level
UNIT_OVERDRIVE = 0.3
BALANCE_TRANSCONDUCTANCE = 2e-3   # balance current over electrode difference, A/V

# Flicker noise below 1 Hz is a drift of the offset, which the offset budget covers.
SPAN_START_HZ = 1.0
# Past the end of the span the output must have fallen away: a 1/f^2 tail from the last point
# may add no more than this share of the integral.
TAIL_SHARE = 0.05
GAIN_FLATNESS = 0.01
FLAT_CHECK_HZ = 1e3
TOP_PLATE_LIMIT = 0.01       # both CDS top plates from VB in the deck's operating point, volt


def integrate_density(frequency, density):
    """Integral of a density (unit^2/Hz) over frequency in Hz.

    Each interval is taken as a power law between its end points, which is exact for a flat
    density and for a roll-off of any slope, so a coarse logarithmic grid costs little.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise WaveformError("a spectrum needs at least two points and one density for each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise WaveformError("spectrum value that is not a number")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise WaveformError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise WaveformError("negative noise density")

    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        if s1 == 0 or s2 == 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        ratio = f2 / f1
        slope = math.log(s2 / s1) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(ratio)
        else:
            total += s1 * f1 * (ratio ** (slope + 1) - 1) / (slope + 1)
    return total


def ktc_volts(farad, kelvin):
    """rms voltage that sampling leaves on a capacitor."""
    if farad <= 0 or kelvin <= 0:
        raise WaveformError(f"kT/C needs a positive capacitance and temperature ({farad}, {kelvin})")
    return math.sqrt(BOLTZMANN * kelvin / farad)


def subtractor_volts(table):
    """Output noise over the span divided by the low-frequency gain, rms at the electrode.

    We integrate from 1 Hz to the end of the span, where the output has fallen well away. The
    comparator and the copier are far slower than the subtractor's output, whose gain holds to
    several MHz, so this over-reads the sample. That is harmless while the figure stays far below
    the 1.5 mV rms offset budget.
    """
    frequency = column(table, "frequency")
    output = column(table, "onoise_spectrum")
    referred = column(table, "inoise_spectrum")
    if frequency[0] > SPAN_START_HZ:
        raise WaveformError(f"span starts at {frequency[0]:g} Hz, above {SPAN_START_HZ:g} Hz")
    if np.any(output <= 0) or np.any(referred <= 0):
        raise WaveformError("noise spectrum that is not positive")

    density = output ** 2
    power = integrate_density(frequency, density)
    tail = density[-1] * frequency[-1]
    if tail > TAIL_SHARE * power:
        raise WaveformError(f"output noise has not fallen away by {frequency[-1]:g} Hz")

    gain = output / referred
    flat = gain[np.argmin(np.abs(np.log(frequency / FLAT_CHECK_HZ)))]
    if abs(gain[0] / flat - 1) > GAIN_FLATNESS:
        raise WaveformError(f"gain is not flat at the bottom of the span ({gain[0]:g} against {flat:g})")
    return math.sqrt(power) / gain[0], gain[0]


def cds_volts(attenuation, kelvin):
    """kT/C of both top plates at reset, rms at the electrode.

    Each top plate is sampled once, when RST opens, on its CDS capacitor and the pair's gate
    load, CDS_FARAD/attenuation in all. The compare switch drives the bottom plate and freezes
    no charge, and its on-resistance noise is in the .noise result.
    """
    if not 0 < attenuation <= 1:
        raise WaveformError(f"attenuation {attenuation:g} is not between 0 and 1")
    side = ktc_volts(CDS_FARAD / attenuation, kelvin) / attenuation
    return math.sqrt(2) * side


def hold_volts(kelvin):
    """kT/C of the hold capacitor as the electrode difference that gives the same balance current.

    The balance array's transconductance is the architecture's figure, square law at the smallest
    level. It grows with the square root of the level, so this part is larger at larger differences.
    """
    array_gm = BALANCE_UNITS * 2 * UNIT_CURRENT / UNIT_OVERDRIVE
    return ktc_volts(HOLD_FARAD, kelvin) * array_gm / BALANCE_TRANSCONDUCTANCE


def figures(table, kelvin):
    shift = float(column(table, "top_plate_shift")[0])
    if not 0 <= shift < TOP_PLATE_LIMIT:
        raise WaveformError(f"CDS top plates {1e3 * shift:g} mV from VB, so the pair is not at its compare bias")
    subtractor, gain = subtractor_volts(table)
    attenuation = float(column(table, "attenuation")[0])
    cds = cds_volts(attenuation, kelvin)
    hold = hold_volts(kelvin)
    sample = math.sqrt(subtractor ** 2 + cds ** 2 + hold ** 2)
    return [("sample_noise_mv", 1e3 * sample),
            ("noise_subtractor_mv", 1e3 * subtractor),
            ("noise_cds_ktc_mv", 1e3 * cds),
            ("noise_hold_ktc_mv", 1e3 * hold),
            ("noise_gain", gain),
            ("noise_attenuation", attenuation)]


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m jalstim.noise [TABLE]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "noise.dat")
    try:
        celsius = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("SIGNOFF_TEMP is not set to a number", file=sys.stderr)
        return 2
    try:
        results = figures(read_table(path), celsius + CELSIUS_ZERO)
    except WaveformError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
