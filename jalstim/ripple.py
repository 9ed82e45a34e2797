"""Ripple bench: the 200 uA and 1 mA groups of benches/ripple.sp as two ngspice
runs side by side, each on one thread, for a signoff command bench.

Usage: python3 -m jalstim.ripple"""

import os
import re
import subprocess
import sys

from jalstim import measure
from jalstim.waveforms import WaveformError, read_table

DECK = "benches/ripple.sp"
GROUPS = (("200u", 2e-6), ("1m", 10e-6))
MINUTES = 28

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I | re.M)
FAILED = re.compile(r"^\s*(error|fatal)\b\s*[^=\s]|timestep too small|aborted|unable to open", re.I)
START_UP = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]


def expand(text, root):
    """The deck with the project's includes written out, as signoff does for a
    plain deck, and $ROOT replaced by the project's folder."""
    def inline(match):
        with open(os.path.join(root, match.group(1))) as handle:
            return expand(handle.read(), root)
    return INCLUDE.sub(inline, text).replace("$ROOT", root)


def group_deck(root, header, netlist, label, iref):
    with open(os.path.join(root, DECK)) as handle:
        title, body = handle.read().split("\n", 1)
    body = re.sub(r"\biref=\S+", f"iref={iref}", expand(body, root), count=1)
    sequencer = f'sim_args=["{root}/build/rtl/sequencer"]'
    if sequencer not in body:
        raise WaveformError(f"{DECK}: no sequencer at {root}/build/rtl/sequencer")
    body = body.replace(sequencer, 'sim_args=["./sequencer"]')
    return f"{title} ({label})\n.include {header}\n.include {netlist}\n{body}"


def start(root, folder, deck):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(START_UP) + "\n")
    link = os.path.join(folder, "sequencer")
    if not os.path.lexists(link):
        os.symlink(os.path.join(root, "build", "rtl", "sequencer"), link)
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    log = open(os.path.join(folder, "run.log"), "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT, env=environment), log


def finish(process, log, folder):
    """Raises WaveformError unless the run ended cleanly."""
    try:
        code = process.wait(timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise WaveformError(f"{folder}: ngspice had not finished after {MINUTES} minutes")
    finally:
        log.close()
    with open(os.path.join(folder, "run.log")) as handle:
        text = handle.read()
    found = [line.strip() for line in text.splitlines() if FAILED.search(line)]
    if code != 0 or found:
        raise WaveformError(f"{folder}: ngspice exit code {code}; {'; '.join(found[:2])}")


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"ripple: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    root = os.path.abspath(".")

    try:
        decks = [(label, group_deck(root, header, netlist, label, iref)) for label, iref in GROUPS]
    except (WaveformError, OSError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    runs = []
    for label, deck in decks:
        where = os.path.join(folder, label)
        runs.append((label, where, *start(root, where, deck)))

    shifts = {}
    failures = []
    for label, where, process, log in runs:
        try:
            finish(process, log, where)
            table = read_table(os.path.join(where, "ripple.dat"))
            shifts.update(measure.ripple_shifts_pct(table, labels=(label,)))
        except (WaveformError, OSError) as error:
            failures.append(f"ripple {label}: {error}")
    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1

    print(f"shift_pct = {max(shifts.values()):.6g}")
    for label, value in shifts.items():
        print(f"shift_{label}_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
