"""Run block benches at the corner crossings and write their figures to a table.

Usage: python3 -m jalstim.crossings TABLE BENCH [BENCH ...]"""

import os
import re
import shlex
import subprocess
import sys
import tomllib

CONFIG = "benches/blocks/blocks.toml"
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILED_MEASURE = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\w+)\b.*failed!")


def crossing_corners(config=CONFIG):
    """Corners that the block configuration adds to the locked three."""
    with open(config, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise ValueError(f"{config} lists no crossing corner")
    return corners


def read_figures(log_text):
    """Figures of a run log as {name: number or 'failed'}, up to ngspice's
    closing statistics."""
    figures = {}
    for line in log_text.splitlines():
        if line.startswith("Total analysis time"):
            break
        failed = FAILED_MEASURE.match(line)
        if failed:
            figures[failed.group(1).lower()] = "failed"
            continue
        found = FIGURE.match(line)
        if not found:
            continue
        name, value = found.group(1).lower(), found.group(2)
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = "failed"
    return figures


def run_one(bench, corner, folder, jobs=2):
    """One bench at one corner. Returns (status, figures)."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(jobs), "--out", folder]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        return f"failed: {error}", {}
    log = os.path.join(folder, "spec", bench, corner, "run.log")
    try:
        with open(log) as handle:
            figures = read_figures(handle.read())
    except OSError:
        figures = {}
    if result.returncode != 0:
        return f"failed: signoff exit {result.returncode}", figures
    if not figures:
        return "failed: no figure in the run log", figures
    broken = sorted(name for name, value in figures.items() if value == "failed")
    if broken:
        return "failed: " + ", ".join(broken), figures
    return "ran", figures


def format_value(value):
    return value if isinstance(value, str) else f"{value:.4g}"


def table(command, corners, results):
    """results: {bench: {corner name: (status, figures)}}"""
    lines = ["# Block benches at the corner crossings", "",
             f"Made by `{command}`, one run at a time, from the schematics.", "",
             "| Corner | Process | VDD (V) | VDDH (V) | Temperature (C) | Resistors and capacitors |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | "
                     f"{corner.get('params', {}).get('vddh', '')} | {corner['temp']} | {passives} |")
    names = [corner["name"] for corner in corners]
    for bench, runs in results.items():
        lines += ["", f"## {bench}", "", "| Figure | " + " | ".join(names) + " |",
                  "|---|" + "---|" * len(names)]
        lines.append("| status | " + " | ".join(runs[name][0] for name in names) + " |")
        figures = []
        for name in names:
            figures += [figure for figure in runs[name][1] if figure not in figures]
        for figure in figures:
            cells = [format_value(runs[name][1].get(figure, "")) for name in names]
            lines.append(f"| {figure} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    path, benches = argv[1], argv[2:]
    corners = crossing_corners()
    results = {}
    failures = 0
    for bench in benches:
        results[bench] = {}
        for corner in corners:
            folder = os.path.join("build", "crossings", bench, corner["name"])
            status, figures = run_one(bench, corner["name"], folder)
            print(f"{bench} {corner['name']}: {status}", flush=True)
            failures += status != "ran"
            results[bench][corner["name"]] = (status, figures)
    command = "make crossings CROSSING_BENCHES=" + shlex.quote(" ".join(benches))
    with open(path, "w") as handle:
        handle.write(table(command, corners, results))
    print(f"{path}: {failures} of {len(benches) * len(corners)} runs failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
