"""OpenROAD flow bench: the stock flow on rtl/sequencer.sv with flow/config.mk,
then each corner's worst slacks on the routed block, for a signoff command bench.

Usage: python3 -m jalstim.flow"""

import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SLACK_SCRIPT = os.path.join(ROOT, "flow", "slack.tcl")
CORNERS = ("slow", "fast")
STAGE_FOLDER = os.path.join("sky130hd", "sequencer", "base")   # PLATFORM, DESIGN_NICKNAME, FLOW_VARIANT

ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.", re.M)
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$", re.M)
CORNER_LINE = re.compile(r"^corner (\S+)\s*$", re.M)
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)


class FlowError(Exception):
    pass


# REPORT PARSERS

def count(text):
    try:
        value = int(text)
    except ValueError:
        raise FlowError(f"count '{text}' is not a whole number") from None
    if value < 0:
        raise FlowError(f"negative count {value}")
    return value


def route_violations(text):
    """Detailed routing violations at the end of the 5_2_route log plus the
    nets of its last antenna check."""
    done = list(ROUTE_DONE.finditer(text))
    if not done:
        raise FlowError("5_2_route log: detailed routing did not complete")
    routed = ROUTE_COUNT.findall(text[:done[-1].start()])
    antennas = ANTENNA_COUNT.findall(text[done[-1].end():])
    if not routed:
        raise FlowError("5_2_route log: no violation count before the end of routing")
    if not antennas:
        raise FlowError("5_2_route log: no antenna check after routing")
    return count(routed[-1]) + count(antennas[-1])


def worst_slacks(text, corner):
    """(setup, hold) worst slacks in ns from the log of flow/slack.tcl, which
    must be that of CORNER and hold exactly one figure of each."""
    corners = CORNER_LINE.findall(text)
    if corners != [corner]:
        raise FlowError(f"slack log: corners {corners}, expected [{corner}]")
    found = {}
    for side, value in SLACK_LINE.findall(text):
        if side in found:
            raise FlowError(f"slack log of {corner}: two worst {side} slacks")
        try:
            found[side] = float(value)
        except ValueError:
            raise FlowError(f"slack log of {corner}: worst {side} slack '{value}'") from None
        # A design with no constrained path reports INF.
        if not math.isfinite(found[side]):
            raise FlowError(f"slack log of {corner}: worst {side} slack '{value}'")
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"slack log of {corner}: no worst {side} slack")
    return found["max"], found["min"]


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from None


# RUNS

def make(arguments, log_path, environment):
    """Runs the ORFS Makefile with its output in LOG_PATH. Raises FlowError
    unless it exits 0."""
    command = ["make", "--no-print-directory", "-C", environment["FLOW_HOME"], *arguments]
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, env=environment)
        except OSError as error:
            raise FlowError(f"make: {error}") from None
        code = process.wait()
    if code != 0:
        raise FlowError(f"make {arguments[-1]}: exit code {code}; see {log_path}")


def run_flow(folder):
    """The figures of one full run in FOLDER, as (name, value) pairs."""
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    # Every ORFS output goes under WORK_HOME, which starts empty so that no
    # stale stage is taken as up to date.
    work = os.path.join(folder, "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    # Yosys's abc can hang under a long TMPDIR when TERM is unset or dumb, and
    # a jobserver from a calling make would run the flow on more than two
    # threads. Qt in OpenROAD's picture step wants a private runtime folder.
    runtime = os.path.join(folder, "runtime")
    os.makedirs(runtime, exist_ok=True)
    os.chmod(runtime, 0o700)
    environment = dict(os.environ, TMPDIR="/tmp", XDG_RUNTIME_DIR=runtime)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)
    settings = [f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2"]

    make([*settings, "finish"], os.path.join(folder, "flow.log"), environment)

    logs = os.path.join(work, "logs", STAGE_FOLDER)
    figures = [("route_violations", route_violations(read(os.path.join(logs, "5_2_route.log"))))]
    for corner in CORNERS:
        stem = f"slack_{corner}"
        make([*settings, f"RUN_SCRIPT={SLACK_SCRIPT}", f"RUN_LOG_NAME_STEM={stem}", "run"],
             os.path.join(folder, f"make_{stem}.log"),
             dict(environment, SLACK_CORNER=corner))
        setup, hold = worst_slacks(read(os.path.join(logs, f"{stem}.log")), corner)
        figures += [(f"setup_slack_{corner}_ns", setup), (f"hold_slack_{corner}_ns", hold)]
    return figures


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))

    try:
        os.makedirs(folder, exist_ok=True)
        figures = run_flow(folder)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
