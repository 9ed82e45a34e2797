"""Datasheet plots from signoff sim runs in build/plots (see make plots). Each
PNG names the runs that made it and the commit they ran on.

Usage: python3 -m jalstim.plots BUILD_PLOTS OUT_DIR DEADZONE_VALUES.CSV [...]"""

import os
import subprocess
import sys

import numpy as np
from matplotlib.figure import Figure
from matplotlib.image import imread

from . import measure, model
from .long_train import thresholds
from .spread import read_records
from .waveforms import WaveformError, column, read_table

CORNERS = ("tt", "ss_cold", "ff_hot")
CURRENTS = (("200u", 200e-6, "200 uA"), ("1m", 1e-3, "1 mA"))
OFFSETS = (("pos", 0.1), ("neg", -0.1))
CELLS = ("subtractor", "comparator", "hold")
WIDTH = 6.4


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with changes" if dirty else "")


def save(figure, path, runs):
    figure.text(0.01, 0.005, f"{runs}, {commit()}", fontsize=6, color="0.35", va="bottom")
    figure.savefig(path, dpi=100)


def finish(figure, axes, label, path, runs):
    """Label and legend on the first of two panels sharing one axis, then save."""
    axes[0].set_ylabel(label)
    axes[0].legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path, runs)


def model_run(build, corner):
    return os.path.join(build, f"model_{corner}", "spec", "model", corner)


def balance_charge(build, out):
    figure = Figure(figsize=(WIDTH, 3.4))
    axes = figure.subplots(1, 2, sharey=True)
    for axis, (label, istim, name) in zip(axes, CURRENTS):
        for corner in CORNERS:
            parameters = model.load(os.path.join(model_run(build, corner), "model_parameters.json"))
            table = parameters.current(istim)
            axis.plot(table.difference * 1e3, table.charge * 1e9, marker=".", label=corner)
        axis.axvspan(-parameters.lower * 1e3, parameters.upper * 1e3, color="0.9", label=f"dead zone, {corner}")
        axis.set_title(f"{name}, injection in phase 2", fontsize=9)
        axis.set_xlabel("EL - ELCOM (mV)")
        axis.grid(alpha=0.3)
    finish(figure, axes, "balance charge (nC)", os.path.join(out, "balance_charge.png"),
           "signoff sim signoff/jalstim.toml model at tt, ss_cold and ff_hot (engine blocks, extracted)")


def residual_train(build, out):
    run = model_run(build, "tt")
    parameters = model.load(os.path.join(run, "model_parameters.json"))
    figure = Figure(figsize=(WIDTH, 3.4))
    axes = figure.subplots(1, 2, sharey=True)
    for axis, (label, istim, name) in zip(axes, CURRENTS):
        for sign, offset in OFFSETS:
            table = read_table(os.path.join(run, f"train_{label}_{sign}", "train.dat"))
            time = column(table, "time")
            charge = (column(table, "v(ncap)") - column(table, "v(elcom)")) * model.ELECTRODE_FARAD * 1e9
            line, = axis.plot(time * 1e3, charge, linewidth=0.8, label=f"transistors, {offset * 1e3:+.0f} mV")
            ends = [frame.phase2[1] + measure.SETTLE_AFTER_PHASE for frame in measure.frames(table)[:6]]
            predicted = model.train(parameters, istim, offset)[1:] * model.ELECTRODE_FARAD * 1e9
            axis.plot(np.array(ends) * 1e3, predicted, "o", color=line.get_color(), markersize=4,
                      markerfacecolor="none", label=f"model, {offset * 1e3:+.0f} mV")
        axis.set_title(name, fontsize=9)
        axis.set_xlabel("time (ms)")
        axis.set_ylim(-12, 12)
        axis.grid(alpha=0.3)
    finish(figure, axes, "electrode charge (nC)", os.path.join(out, "residual_train.png"),
           "signoff sim signoff/jalstim.toml model --corner tt (whole circuit, extracted engine)")


def engine_gm(build):
    path = os.path.join(build, "engine", "spec", "values.csv")
    values = [value for row, _, value in read_records(path) if row == "gm_mismatch"]
    if not values:
        raise WaveformError(f"{path}: no gm_mismatch values")
    return np.array(values)


def mismatch(build, out, deadzone_values):
    upper, lower = thresholds(deadzone_values)
    gm = engine_gm(build)
    figure = Figure(figsize=(WIDTH, 3.0))
    axes = figure.subplots(1, 2)
    bins = np.arange(8, 20.25, 0.5)
    axes[0].hist([upper * 1e3, lower * 1e3], bins=bins, label=["upper", "lower (magnitude)"])
    axes[0].set_xlabel(f"dead-zone threshold (mV), {len(upper)} samples")
    axes[0].set_ylabel("samples")
    axes[0].legend(fontsize=8)
    axes[1].hist(gm, bins=np.arange(1.5, 2.525, 0.025), color="tab:green")
    axes[1].set_xlabel(f"balance gm (uA/mV), {len(gm)} slopes")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, os.path.join(out, "mismatch.png"),
         "make mismatch (deadzone, seeds 1 and 2) and signoff sim signoff/jalstim.toml engine --samples 30 at tt")


def layouts(build, out):
    for cell in CELLS:
        picture = imread(os.path.join(build, f"{cell}.png"))
        figure = Figure(figsize=(4.0, 4.2))
        axis = figure.add_axes((0, 0.06, 1, 0.94))
        axis.imshow(picture)
        axis.set_axis_off()
        save(figure, os.path.join(out, f"layout_{cell}.png"), f"{cell}: make plots, KLayout picture of build/layout/{cell}.gds")


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    build, out = argv[1], argv[2]
    os.makedirs(out, exist_ok=True)
    try:
        balance_charge(build, out)
        residual_train(build, out)
        mismatch(build, out, argv[3:])
        layouts(build, out)
    except (WaveformError, model.ModelError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
