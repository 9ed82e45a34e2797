"""Long pulse trains on the model. Each recorded mismatch sample of the dead-zone
thresholds is one channel, and all of them run side by side from the residual
row's offsets, with the sampled noise that the noise bench estimates from
.noise and kT/C.

Usage: python3 -m jalstim.long_train PARAMETERS NOISE_LOG FRAMES VALUES.CSV [VALUES.CSV ...]
PARAMETERS is model_parameters.json of a model bench run, NOISE_LOG the
post.log of a noise bench run, and each VALUES.CSV the values of a dead-zone
mismatch run."""

import re
import sys
from dataclasses import replace

import numpy as np

from . import model
from .spread import read_records
from .waveforms import WaveformError

CURRENTS = (("200u", 200e-6), ("1m", 1e-3))
OFFSETS = (0.1, -0.1)
SETTLED_AFTER = 6          # frames of the residual row
SEED = 1
LIMIT_NC = 8.0

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def thresholds(paths):
    """Upper and lower thresholds in volt, one pair for each sample of every file."""
    upper, lower = [], []
    for path in paths:
        found = {}
        try:
            for row, where, value in read_records(path):
                if row in ("deadzone_upper", "deadzone_lower"):
                    found.setdefault(where, {})[row] = value * 1e-3
        except WaveformError as error:
            raise model.ModelError(str(error)) from None
        for where, pair in found.items():
            if len(pair) != 2:
                raise model.ModelError(f"{path}: {where} lacks one of its thresholds")
            upper.append(pair["deadzone_upper"])
            lower.append(pair["deadzone_lower"])
        if not found:
            raise model.ModelError(f"{path}: no dead-zone samples")
    upper, lower = np.array(upper), np.array(lower)
    if min(upper.min(), lower.min()) <= 0:
        raise model.ModelError("thresholds must be positive")
    return upper, lower


def noise_rms(path):
    """sample_noise_mv of a noise bench's post.log, in volt rms."""
    try:
        with open(path) as handle:
            figures = dict(FIGURE.match(line.strip()).groups() for line in handle if FIGURE.match(line.strip()))
        value = float(figures["sample_noise_mv"]) * 1e-3
    except (OSError, KeyError, ValueError) as error:
        raise model.ModelError(f"{path}: no sample_noise_mv ({error})") from None
    if not 0 < value < 0.01:
        raise model.ModelError(f"{path}: sample noise {value} V rms is implausible")
    return value


def residuals_nc(parameters, istim, upper, lower, frames, generator):
    """Residual after every frame past the sixth, nC, for every channel."""
    offsets = np.resize(np.array(OFFSETS), len(upper))
    voltage = model.train(parameters, istim, offsets, frames, generator, upper, lower)
    return voltage[SETTLED_AFTER:] * model.ELECTRODE_FARAD * 1e9


def main(argv):
    if len(argv) < 5:
        print(__doc__.strip().splitlines()[-4], file=sys.stderr)
        return 2
    try:
        frames = int(argv[3])
        if frames <= SETTLED_AFTER:
            raise model.ModelError(f"{frames} frames, more than {SETTLED_AFTER} needed")
        parameters = replace(model.load(argv[1]), noise=noise_rms(argv[2]))
        upper, lower = thresholds(argv[4:])
    except (model.ModelError, ValueError) as error:
        print(f"long_train: {error}", file=sys.stderr)
        return 1

    print(f"model parameters from {argv[1]} (corner {parameters.corner})")
    print(f"sampled noise {parameters.noise * 1e3:.4f} mV rms, an estimate from .noise and kT/C")
    print(f"{len(upper)} channels with mismatch thresholds, {frames} frames each, seed {SEED}")
    failed = False
    for label, istim in CURRENTS:
        residual = np.abs(residuals_nc(parameters, istim, upper, lower, frames, np.random.default_rng(SEED)))
        worst = float(residual.max())
        verdict = "within" if worst <= LIMIT_NC else "OVER"
        failed |= worst > LIMIT_NC
        print(f"{label}: largest residual {worst:.3f} nC, 99.9th percentile "
              f"{float(np.percentile(residual, 99.9)):.3f} nC, {verdict} {LIMIT_NC:g} nC")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
