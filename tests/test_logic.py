import os
import shutil
import subprocess
import sys

import pytest

from jalstim import logic
from jalstim.logic import LogicError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FAULT = os.path.join(ROOT, "tests", "faults", "synchroniser_tick_late.patch")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run_logic(folder, cwd=ROOT):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "jalstim.logic"], cwd=cwd, env=environment,
                          capture_output=True, text=True)


def project_copy(tmp_path):
    """The RTL and the testbenches in a folder of their own, to be patched."""
    root = tmp_path / "project"
    shutil.copytree(os.path.join(ROOT, "rtl"), root / "rtl")
    shutil.copytree(os.path.join(ROOT, "benches", "logic"), root / "benches" / "logic")
    return root


# SUMMARY PARSER

def test_count_reads_a_clean_bench():
    assert logic.count(case("logic_pass.log"), "sequencer_tb", "failures") == 0


def test_count_reads_failures_and_unknown_outputs():
    assert logic.count(case("logic_failures.log"), "sequencer_tb", "failures") == 7
    assert logic.count(case("logic_reset_unknown.log"), "sequencer_reset_tb", "unknown_outputs") == 3


@pytest.mark.parametrize("name, bench, figure", [
    ("logic_failures.log", "sequencer_reset_tb", "unknown_outputs"),
    ("logic_reset_unknown.log", "sequencer_tb", "failures"),
])
def test_count_refuses_the_other_bench(name, bench, figure):
    with pytest.raises(LogicError, match="summary of"):
        logic.count(case(name), bench, figure)


@pytest.mark.parametrize("name", ["logic_no_summary.log", "logic_garbled.log", "logic_stray_line.log"])
def test_count_refuses_a_broken_log(name):
    with pytest.raises(LogicError):
        logic.count(case(name), "sequencer_tb", "failures")


FINISH = "benches/logic/sequencer_tb.sv:181: $finish called at 13004990000 (1ps)\n"


@pytest.mark.parametrize("text", [
    "",
    FINISH,
    "summary sequencer_tb checks 41650 failures 0\n",
    "summary sequencer_tb checks 41650 failures 0\n" * 2 + FINISH,
    "summary sequencer_tb checks 0 failures 0\n" + FINISH,
    "summary sequencer_tb checks 41650 failures 2\n" + FINISH,
    "FAIL 45001 ns: frame 0 tick 4 +1 ns inj expected 1 seen 0\n"
    "summary sequencer_tb checks 41650 failures 0\n" + FINISH,
])
def test_count_refuses_an_inconsistent_log(text):
    with pytest.raises(LogicError):
        logic.count(text, "sequencer_tb", "failures")


# COMMAND BENCH

def test_main_needs_signoff_dir():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "jalstim.logic"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_benches_pass_on_the_rtl(tmp_path):
    result = run_logic(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\nunknown_outputs = 0\n"


def test_planted_fault_is_caught(tmp_path):
    root = project_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-i", FAULT], cwd=root, check=True, capture_output=True)
    result = run_logic(tmp_path / "run", cwd=root)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2 and lines[1] == "unknown_outputs = 0"
    assert lines[0].startswith("failures = ") and int(lines[0].split(" = ")[1]) > 0


def test_main_fails_when_the_rtl_does_not_compile(tmp_path):
    root = project_copy(tmp_path)
    source = root / "rtl" / "sequencer.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    result = run_logic(tmp_path / "run", cwd=root)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "iverilog" in result.stderr


@pytest.mark.parametrize("command", [["sh", "-c", "exit 3"], ["no-such-simulator"]])
def test_run_refuses_a_failed_command(tmp_path, command):
    with pytest.raises(LogicError):
        logic.run(command, str(tmp_path))
