"""Frame-by-frame model of the electrode's charge under synchronous balance.

The electrode capacitor's voltage V, EL side positive, is sampled before each
frame and moves by the frame's charges:

    V(n+1) = V(n) - Q_bal(V(n) + e(n), istim) / C + q_bridge(istim) / C

Q_bal is zero inside the dead zone (-V_lower < V < V_upper), follows a
monotone cubic through each sign's half of the balance-charge table of the
engine blocks outside it, and holds the table's end value beyond its last point, where the balance
current saturates. The
table is measured with the injection in phase 2, with the droop of the held
current over the 130 us hold. A positive difference is balanced in phase 1,
60 us sooner after the hold switch opens, and the held current is taken to
fall linearly with time. q_bridge is the net charge of one frame of the bridge alone, and
e(n) is the sampled noise, a Gaussian draw whose rms is an estimate from
.noise and kT/C, since the simulator's devices make no noise in a transient.

Usage: python3 -m jalstim.model PARAMETERS.json ISTIM OFFSET [FRAMES]
prints the residual charge in nC after each frame."""

import json
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

ELECTRODE_FARAD = 100e-9
HOLD_SECONDS = 130e-6          # hold switch opening to the end of phase 2
PHASE1_MIDDLE = 45e-6          # middle of phase 1 after the opening
PHASE2_MIDDLE = 105e-6


class ModelError(ValueError):
    pass


@dataclass
class Current:
    istim: float
    difference: np.ndarray     # table points, volt, increasing
    charge: np.ndarray         # balance charge of a phase-2 injection, coulomb
    droop: np.ndarray          # fall of the held current over the hold, fraction
    bridge: float              # q_bridge, coulomb

    def __post_init__(self):
        positive, negative = self.difference >= 0, self.difference <= 0
        if positive.sum() < 2 or negative.sum() < 2:
            raise ModelError("the balance table needs two points of each sign")
        self.positive = PchipInterpolator(self.difference[positive], self.charge[positive])
        self.negative = PchipInterpolator(self.difference[negative], self.charge[negative])


@dataclass
class Parameters:
    corner: str
    upper: float               # dead-zone thresholds, volt, magnitudes
    lower: float
    currents: list
    noise: float = 0.0         # sampled noise, volt rms, an estimate

    def current(self, istim):
        for entry in self.currents:
            if math.isclose(entry.istim, istim, rel_tol=1e-6):
                return entry
        raise ModelError(f"no table at {istim:g} A")


# PARAMETER FILE

def number(record, key, least=-math.inf, most=math.inf):
    try:
        value = float(record[key])
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"parameter {key} missing or not a number") from None
    if not (math.isfinite(value) and least <= value <= most):
        raise ModelError(f"parameter {key} = {value} outside {least} to {most}")
    return value


def vector(record, key, length=None):
    try:
        values = np.array(record[key], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"parameter {key} missing or not a list of numbers") from None
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ModelError(f"parameter {key} needs two or more finite numbers")
    if length is not None and len(values) != length:
        raise ModelError(f"parameter {key} has {len(values)} values, {length} expected")
    return values


def increasing(values, key):
    if np.any(np.diff(values) <= 0):
        raise ModelError(f"parameter {key} must increase")
    return values


def parameters_from(record):
    if not isinstance(record, dict):
        raise ModelError("parameters must be an object")
    currents = []
    for entry in record.get("currents") or []:
        if not isinstance(entry, dict):
            raise ModelError("each current must be an object")
        difference = increasing(vector(entry, "difference_v"), "difference_v")
        charge = vector(entry, "balance_charge_c", len(difference))
        droop = vector(entry, "droop_fraction", len(difference))
        if difference[0] > -0.05 or difference[-1] < 0.05:
            raise ModelError("the balance table must span -50 to +50 mV at least")
        if np.any(np.abs(droop) > 0.5):
            raise ModelError("parameter droop_fraction outside -0.5 to 0.5")
        currents.append(Current(number(entry, "istim_a", 1e-6, 1e-2), difference, charge, droop,
                                number(entry, "bridge_charge_c", -1e-8, 1e-8)))
    if not currents:
        raise ModelError("no stimulation current in the parameters")
    return Parameters(
        corner=str(record.get("corner", "")),
        upper=number(record, "upper_threshold_v", 1e-3, 0.1),
        lower=number(record, "lower_threshold_v", 1e-3, 0.1),
        currents=currents,
        noise=number(record, "noise_v_rms", 0.0, 0.05) if "noise_v_rms" in record else 0.0)


def load(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    return parameters_from(record)


def save(record, path):
    parameters_from(record)
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)


# FRAME

def balance_charge(parameters, istim, sampled, upper=None, lower=None):
    """Q_bal of the frames that sample the given differences, signed like them.
    The thresholds default to the parameters' own."""
    upper = parameters.upper if upper is None else upper
    lower = parameters.lower if lower is None else lower
    table = parameters.current(istim)
    inside = np.clip(sampled, table.difference[0], table.difference[-1])
    charge = np.where(inside >= 0, table.positive(inside), table.negative(inside))
    droop = np.interp(sampled, table.difference, table.droop)
    phase1 = (1 - droop * PHASE1_MIDDLE / HOLD_SECONDS) / (1 - droop * PHASE2_MIDDLE / HOLD_SECONDS)
    return np.where(sampled >= upper, charge * phase1, np.where(sampled <= -lower, -charge, 0.0))


def train(parameters, istim, offset, frames=6, generator=None, upper=None, lower=None):
    """Electrode voltage before the first frame and after each frame, one row
    a frame. An array of offsets (and of thresholds) runs that many channels
    side by side."""
    bridge = parameters.current(istim).bridge
    voltage = [np.asarray(offset, dtype=float)]
    for _ in range(frames):
        sampled = voltage[-1]
        if generator is not None and parameters.noise:
            sampled = sampled + generator.normal(0.0, parameters.noise, size=np.shape(sampled))
        charge = balance_charge(parameters, istim, sampled, upper, lower)
        voltage.append(voltage[-1] - charge / ELECTRODE_FARAD + bridge / ELECTRODE_FARAD)
    return np.array(voltage)


def residual_nc(parameters, istim, offset, frames=6):
    """Charge left after the last frame, EL side positive, nC."""
    return float(train(parameters, istim, offset, frames)[-1]) * ELECTRODE_FARAD * 1e9


def main(argv):
    if len(argv) not in (4, 5):
        print(__doc__.strip().splitlines()[-2], file=sys.stderr)
        return 2
    try:
        parameters = load(argv[1])
        istim, offset = float(argv[2]), float(argv[3])
        frames = int(argv[4]) if len(argv) == 5 else 6
        voltage = train(parameters, istim, offset, frames)
    except (ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for index, value in enumerate(voltage):
        print(f"frame {index}: {value * ELECTRODE_FARAD * 1e9:.4f} nC")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
