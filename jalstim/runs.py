"""ngspice runs of the project's decks inside a signoff command bench, each in
its own folder on one thread."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

from .waveforms import WaveformError, read_table

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I | re.M)
FAILED = re.compile(r"^\s*(error|fatal)\b\s*[^=\s]|timestep too small|aborted|unable to open", re.I)
START_UP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
SEQUENCER = "build/rtl/sequencer"


def expand(text, root):
    """The deck with the project's includes written out, as signoff does for a
    plain deck, and $ROOT replaced by the project's folder."""
    def inline(match):
        with open(os.path.join(root, match.group(1))) as handle:
            return expand(handle.read(), root)
    return INCLUDE.sub(inline, text).replace("$ROOT", root)


def deck(root, header, netlist, path, label, parameters=None):
    """A project deck for one run: the signoff header and netlist first, the
    given .param values set, and the sequencer reached through a link in the
    run's folder."""
    with open(os.path.join(root, path)) as handle:
        title, body = handle.read().split("\n", 1)
    body = expand(body, root)
    for name, value in (parameters or {}).items():
        body, count = re.subn(rf"^(\.param\b.*?\b{name})=\S+", rf"\g<1>={value:g}", body,
                              count=1, flags=re.M)
        if count != 1:
            raise WaveformError(f"{path}: no .param {name} to set")
    if "d_cosim" in body:
        sequencer = f'sim_args=["{root}/{SEQUENCER}"]'
        if sequencer not in body:
            raise WaveformError(f"{path}: no sequencer at {root}/{SEQUENCER}")
        body = body.replace(sequencer, 'sim_args=["./sequencer"]')
    return f"{title} ({label})\n.include {header}\n.include {netlist}\n{body}"


def start(root, folder, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(START_UP) + "\n")
    link = os.path.join(folder, "sequencer")
    if not os.path.lexists(link):
        os.symlink(os.path.join(root, SEQUENCER), link)
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    log = open(os.path.join(folder, "run.log"), "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT, env=environment), log


def finish(process, log, folder):
    """Raises WaveformError unless the run ended cleanly. A run is never
    stopped here: signoff's own time-out ends the whole bench."""
    try:
        code = process.wait()
    finally:
        log.close()
    with open(os.path.join(folder, "run.log")) as handle:
        text = handle.read()
    found = [line.strip() for line in text.splitlines() if FAILED.search(line)]
    if code != 0 or found:
        raise WaveformError(f"{folder}: ngspice exit code {code}; {'; '.join(found[:2])}")


def environment():
    """The signoff header, netlist and run folder of a command bench."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise WaveformError(f"{missing.args[0]} is not set") from None


def simulate(root, header, netlist, folder, run):
    """One run, (name, deck, parameters, table), in FOLDER/NAME. Returns the
    table that its deck wrote."""
    name, path, parameters, table = run
    where = os.path.join(folder, name)
    process, log = start(root, where, deck(root, header, netlist, path, name, parameters))
    finish(process, log, where)
    return read_table(os.path.join(where, table))


def simulate_all(root, header, netlist, folder, runs, workers):
    """The runs, at most WORKERS at once in the given order. Returns their
    tables by name and a line for each run that failed."""
    tables = {}
    failures = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(run[0], pool.submit(simulate, root, header, netlist, folder, run)) for run in runs]
        for name, future in futures:
            try:
                tables[name] = future.result()
            except (WaveformError, OSError) as error:
                failures.append(f"{name}: {error}")
    return tables, failures
