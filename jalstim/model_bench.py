"""Model bench: block runs give the model's parameters, the six-cycle train runs
on transistors, and the model's residual is compared with it. Every run is a
project deck at the corner that signoff sets, on one thread in its own folder.

Usage: python3 -m jalstim.model_bench"""

import os
import sys

from jalstim import measure, model
from jalstim.runs import environment, simulate_all
from jalstim.waveforms import WaveformError

CURRENTS = (("200u", 200e-6), ("1m", 1e-3))
OFFSETS = (("pos", 0.1), ("neg", -0.1))
WORKERS = 4


def runs():
    """(name, deck, parameters, table), longest first."""
    found = [(f"train_{label}_{sign}", "benches/train.sp", {"istim": istim, "offset": offset}, "train.dat")
             for label, istim in CURRENTS for sign, offset in OFFSETS]
    found += [(f"table_{label}", "benches/balance_table.sp", {"istim": istim}, "balance_table.dat")
              for label, istim in CURRENTS]
    found += [(f"stim_{label}", "benches/stim.sp", {"istim": istim}, "stim.dat") for label, istim in CURRENTS]
    found.append(("deadzone", "benches/deadzone.sp", {}, "deadzone.dat"))
    return found


def parameters_record(tables, corner):
    upper_mv, lower_mv = measure.thresholds_mv(tables["deadzone"])
    record = {"corner": corner,
              "upper_threshold_v": upper_mv * 1e-3,
              "lower_threshold_v": lower_mv * 1e-3,
              "currents": []}
    for label, istim in CURRENTS:
        difference, charge, droop = measure.balance_table(tables[f"table_{label}"])
        record["currents"].append({"istim_a": istim,
                                   "difference_v": difference.tolist(),
                                   "balance_charge_c": charge.tolist(),
                                   "droop_fraction": droop.tolist(),
                                   "bridge_charge_c": measure.bridge_charge(tables[f"stim_{label}"])})
    return record


def comparison(tables, parameters):
    """(case, model nC, transistors nC) for each train."""
    cases = []
    for label, istim in CURRENTS:
        for sign, offset in OFFSETS:
            table = tables[f"train_{label}_{sign}"]
            last = measure.need_frames(measure.frames(table), 6)[-1]
            cases.append((f"{label}_{sign}", model.residual_nc(parameters, istim, offset),
                          measure.signed_charge_nc(table, last)))
    return cases


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        header, netlist, folder = environment()
    except WaveformError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    root = os.path.abspath(".")

    tables, failures = simulate_all(root, header, netlist, folder, runs(), WORKERS)
    if failures:
        print("\n".join(f"model {failure}" for failure in failures), file=sys.stderr)
        return 1

    try:
        record = parameters_record(tables, os.environ.get("SIGNOFF_CORNER", ""))
        model.save(record, os.path.join(folder, "model_parameters.json"))
        parameters = model.parameters_from(record)
        cases = comparison(tables, parameters)
    except (WaveformError, model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"residual_error_nc = {max(abs(predicted - simulated) for _, predicted, simulated in cases):.6g}")
    for case, predicted, simulated in cases:
        print(f"model_residual_{case}_nc = {predicted:.6g}")
        print(f"train_residual_{case}_nc = {simulated:.6g}")
    print(f"upper_mv = {parameters.upper * 1e3:.6g}")
    print(f"lower_mv = {parameters.lower * 1e3:.6g}")
    for entry, (label, _) in zip(parameters.currents, CURRENTS):
        print(f"droop_{label}_pct = {max(abs(entry.droop)) * 100:.6g}")
        print(f"bridge_charge_{label}_nc = {entry.bridge * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
