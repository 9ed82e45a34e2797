"""Print a bench's figures from the table its deck wrote, as name = number.

Usage: python3 -m jalstim.post BENCH [TABLE]
The table defaults to BENCH.dat in $SIGNOFF_DIR (the run's folder)."""

import os
import sys

from . import measure
from .waveforms import WaveformError, read_table

FRAME_SECONDS = 1e-3


def parameter(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise WaveformError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def train(table):
    return [("residual_nc", measure.residual_nc(table))]


def stim(table):
    return [("charge_error_pct", measure.charge_error_pct(table, parameter("istim")))]


def gm(table):
    slopes = measure.gm_figures(table, parameter("vcm"))
    figures = [("gm_ua_per_mv", value) for value in slopes.values()]
    figures += [(f"gm_{label}", value) for label, value in slopes.items()]
    return figures


def droop(table):
    droops = measure.droop_figures(table)
    figures = [("droop_pct", max(droops.values()))]
    figures += [(f"droop_{'n' if millivolts < 0 else 'p'}{abs(millivolts)}mv_pct", value)
                for millivolts, value in sorted(droops.items(), reverse=True)]
    return figures


def power(table):
    found = measure.need_frames(measure.frames(table), 2)
    engine = [("v(vdda_n)", "i(vsup_a)"), ("v(vdd_ip)", "i(vmeas_core)")]
    figures = {}
    for label, frame in (("acting", found[0]), ("idle", found[1])):
        start = frame.phase1[0] - 60e-6
        end = start + FRAME_SECONDS
        figures[label] = measure.average_power_uw(table, start, end, engine)
        figures[f"vdda_{label}"] = measure.average_power_uw(table, start, end, engine[:1])
        figures[f"bridge_{label}"] = measure.bridge_bias_power_uw(table, start, end)
    return [("power_uw", max(figures["acting"], figures["idle"])),
            ("power_acting_uw", figures["acting"]),
            ("power_idle_uw", figures["idle"]),
            ("power_vdda_acting_uw", figures["vdda_acting"]),
            ("power_vdda_idle_uw", figures["vdda_idle"]),
            ("power_bridge_bias_uw", max(figures["bridge_acting"], figures["bridge_idle"]))]


def startup(table):
    return [("dc_charge_nc", measure.charge_outside_phases_nc(table)),
            ("dip_residual_nc", measure.dip_residual_nc(table))]


def sag(table):
    return [("dc_charge_nc", measure.charge_outside_phases_nc(table)),
            ("residual_nc", measure.sag_residual_nc(table))]


def reset(table):
    return [("residual_nc", measure.reset_residual_nc(table))]


def deadzone(table):
    upper, lower = measure.thresholds_mv(table)
    return [("upper_mv", upper), ("lower_mv", lower)]


BENCHES = {function.__name__: function
           for function in (train, stim, gm, droop, power, startup, sag, reset, deadzone)}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m jalstim.post {{{'|'.join(BENCHES)}}} [TABLE]", file=sys.stderr)
        return 2
    bench = argv[1]
    if len(argv) == 3:
        path = argv[2]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, f"{bench}.dat")
    try:
        figures = BENCHES[bench](read_table(path))
    except WaveformError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
