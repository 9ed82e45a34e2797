import os
import subprocess
import sys

import pytest

from jalstim import ripple, runs
from jalstim.waveforms import WaveformError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_expand_inlines_nested_includes(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "outer.spice").write_text(".include benches/inner.spice\nrouter a 0 1\n")
    (tmp_path / "benches" / "inner.spice").write_text('.model m d_source(input_file="$ROOT/x.vec")\n')
    text = runs.expand("v1 a 0 1\n.include benches/outer.spice\n", str(tmp_path))
    assert ".include" not in text
    assert f'input_file="{tmp_path}/x.vec"' in text
    assert text.index("v1 a 0 1") < text.index("d_source") < text.index("router")


def test_expand_fails_on_a_missing_include(tmp_path):
    with pytest.raises(OSError):
        runs.expand(".include benches/none.spice\n", str(tmp_path))


def test_deck_sets_current_and_sequencer():
    deck = runs.deck(ROOT, "/h/header.spice", "/h/cells.spice", ripple.DECK, "1m", {"iref": 10e-6})
    lines = deck.splitlines()
    assert lines[0].endswith("(1m)")
    assert lines[1] == ".include /h/header.spice"
    assert lines[2] == ".include /h/cells.spice"
    assert "iref=1e-05" in deck and "iref=2u" not in deck
    assert 'sim_args=["./sequencer"]' in deck
    assert "$ROOT" not in deck


def test_deck_needs_the_sequencer_at_the_project(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "ripple.sp").write_text(
        'title\n.param iref=2u\n.model s d_cosim sim_args=["/elsewhere/sequencer"]\n')
    with pytest.raises(WaveformError, match="sequencer"):
        runs.deck(str(tmp_path), "h", "n", ripple.DECK, "200u", {"iref": 2e-6})


def test_deck_needs_the_parameter_it_sets(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "ripple.sp").write_text("title\n.param vcm=1.75\nr1 a 0 1\n")
    with pytest.raises(WaveformError, match="iref"):
        runs.deck(str(tmp_path), "h", "n", ripple.DECK, "200u", {"iref": 2e-6})


def test_groups_run_at_their_own_reference_currents():
    assert [(name, parameters["iref"]) for name, _, parameters, _ in ripple.runs()] == [("200u", 2e-6), ("1m", 10e-6)]
    assert [(name, parameters["iref"]) for name, _, parameters, _ in ripple.runs(("1m",))] == [("1m", 10e-6)]


@pytest.mark.parametrize("arguments", [["500u"], ["200u", "200u"]])
def test_main_refuses_an_unknown_or_repeated_group(arguments):
    result = subprocess.run([sys.executable, "-m", "jalstim.ripple"] + arguments, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "Usage" in result.stderr


def run_fake(tmp_path, script):
    folder = str(tmp_path)
    log = open(os.path.join(folder, "run.log"), "w")
    process = subprocess.Popen(["sh", "-c", script], stdout=log, stderr=subprocess.STDOUT)
    runs.finish(process, log, folder)


def test_finish_accepts_a_clean_run(tmp_path):
    run_fake(tmp_path, "echo 'Doing analysis at TEMP = 27'")


@pytest.mark.parametrize("script", ["exit 1", "echo 'Error: time reversal (3e-05->2.97e-05)'",
                                    "echo 'doAnalyses: TRAN:  Timestep too small'"])
def test_finish_refuses_a_failed_run(tmp_path, script):
    with pytest.raises(WaveformError):
        run_fake(tmp_path, script)


def test_main_needs_signoff_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "jalstim.ripple"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "SIGNOFF_HEADER" in result.stderr


def test_simulate_all_lists_a_run_that_cannot_start(tmp_path):
    tables, failures = runs.simulate_all(ROOT, "h", "n", str(tmp_path),
                                         [("missing", "benches/none.sp", {}, "none.dat")], 1)
    assert tables == {}
    assert len(failures) == 1 and failures[0].startswith("missing: ")
