"""Sequencer testbenches in Icarus, compiled with rtl/sequencer.sv into
$SIGNOFF_DIR, for a signoff command bench.

Usage: python3 -m jalstim.logic"""

import os
import re
import subprocess
import sys

RTL = "rtl/sequencer.sv"
BENCHES = (("sequencer_tb", "failures"), ("sequencer_reset_tb", "unknown_outputs"))

SUMMARY = re.compile(r"^summary (\w+) checks (\d+) (\w+) (\d+)$")
FAIL = re.compile(r"^FAIL \S")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class LogicError(Exception):
    pass


def count(text, bench, figure):
    """The figure of BENCH's summary line in a vvp log. Raises LogicError
    unless the log holds exactly one summary of that bench and figure, ends
    with $finish, and has no line of another kind."""
    summaries = []
    failed = 0
    finished = False
    for line in text.splitlines():
        if SUMMARY.match(line):
            summaries.append(SUMMARY.match(line).groups())
        elif FAIL.match(line):
            failed += 1
        elif FINISH.match(line):
            finished = True
        elif line.strip():
            raise LogicError(f"{bench}: unexpected line: {line.strip()[:120]}")

    if len(summaries) != 1:
        raise LogicError(f"{bench}: {len(summaries)} summary lines, expected 1")
    name, checks, label, value = summaries[0]
    if (name, label) != (bench, figure):
        raise LogicError(f"{bench}: summary of {name} {label}, expected {bench} {figure}")
    if int(checks) == 0:
        raise LogicError(f"{bench}: no checks made")
    if (failed > 0) != (int(value) > 0):
        raise LogicError(f"{bench}: {figure} {value} with {failed} FAIL lines")
    if not finished:
        raise LogicError(f"{bench}: no $finish")
    return int(value)


def run(command, folder):
    """Raises LogicError unless COMMAND exits 0; returns its output."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{command[0]}: {error}")
    if result.stderr.strip():
        print(result.stderr.rstrip(), file=sys.stderr)
    if result.returncode != 0:
        raise LogicError(f"{' '.join(command)}: exit code {result.returncode}")
    return result.stdout


def bench(root, folder, name, figure):
    program = os.path.join(folder, f"{name}.vvp")
    sources = [os.path.join(root, RTL), os.path.join(root, "benches", "logic", f"{name}.sv")]
    if os.path.exists(program):
        os.remove(program)
    run(["iverilog", "-g2012", "-Wall", "-s", name, "-o", program, *sources], folder)
    output = run(["vvp", "-n", program], folder)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    return count(output, name, figure)


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    root = os.path.abspath(".")
    os.makedirs(folder, exist_ok=True)

    figures = []
    try:
        for name, figure in BENCHES:
            figures.append((figure, bench(root, folder, name, figure)))
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
