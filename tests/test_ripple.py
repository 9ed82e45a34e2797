import os
import re
import subprocess
import sys

import pytest

from jalstim import ripple, runs
from jalstim.waveforms import WaveformError

from synthetic import ripple_group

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


def test_deck_sets_case_and_sequencer():
    run = ripple.runs(("1m",))[3]
    assert run[0] == "1m_plus_ripple"
    deck = runs.deck(ROOT, "/h/header.spice", "/h/cells.spice", ripple.DECK, run[0], run[2])
    lines = deck.splitlines()
    assert lines[0].endswith("(1m_plus_ripple)")
    assert lines[1] == ".include /h/header.spice"
    assert lines[2] == ".include /h/cells.spice"
    parameters = [line for line in lines if line.startswith(".param vcm")][0].split()
    for setting in ("iref=1e-05", "balance=1", "difference=0.04", "rstart=0.001024", "rcycles=1940"):
        assert setting in parameters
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
    plan = ripple.runs()
    assert len(plan) == 12 and len({name for name, _, _, _ in plan}) == 12
    assert {parameters["iref"] for name, _, parameters, _ in plan if name.startswith("200u_")} == {2e-6}
    assert {parameters["iref"] for name, _, parameters, _ in plan if name.startswith("1m_")} == {10e-6}
    assert [name for name, _, _, _ in ripple.runs(("1m",))] == [
        "1m_reference_quiet", "1m_reference_ripple", "1m_plus_quiet", "1m_plus_ripple",
        "1m_minus_quiet", "1m_minus_ripple"]


def test_cases_set_bal_en_and_sign():
    cases = {name: (parameters["balance"], parameters["difference"])
             for name, _, parameters, _ in ripple.runs(("200u",))}
    assert cases["200u_reference_ripple"] == (0, 0.04)
    assert cases["200u_plus_quiet"] == (1, 0.04)
    assert cases["200u_minus_ripple"] == (1, -0.04)


def test_bursts_cover_the_planned_ticks():
    # measured frame: tick 0 at 1025 us, phase 1 from 1065 to 1115 us, phase 2 from 1125 to 1175 us
    windows = {name: (parameters["rstart"], parameters["rstart"] + parameters["rcycles"] * 50e-9)
               for name, _, parameters, _ in ripple.runs(("200u",))}
    assert windows["200u_reference_ripple"] == pytest.approx((1064e-6, 1181e-6))
    assert windows["200u_plus_ripple"] == pytest.approx((1024e-6, 1121e-6))
    assert windows["200u_minus_ripple"] == pytest.approx((1024e-6, 1181e-6))
    with open(os.path.join(ROOT, ripple.DECK)) as handle:
        stop = float(re.search(r"^tran \S+ (\d+)u", handle.read(), re.M).group(1)) * 1e-6
    for case in ("reference", "plus", "minus"):
        assert windows[f"200u_{case}_quiet"][0] > stop


@pytest.mark.parametrize("worse", ["200u", "1m"])
def test_figures_give_every_group(worse):
    tables = {}
    for label in ripple.GROUPS:
        group = ripple_group(noisy_plus=72e-6 if label == worse else 76e-6)
        tables.update({ripple.name(label, *key): table for key, table in group.items()})
    shifts, failures = ripple.figures(tables, tuple(ripple.GROUPS))
    assert failures == []
    assert shifts[f"pos_{worse}"] == pytest.approx(10.0, abs=0.1)
    assert max(shifts.values()) == pytest.approx(10.0, abs=0.1)
    assert len(shifts) == 4


def test_figures_list_a_group_with_a_run_missing():
    tables = {ripple.name("200u", *key): table for key, table in ripple_group().items()}
    del tables["200u_minus_quiet"]
    shifts, failures = ripple.figures(tables, ("200u",))
    assert shifts == {}
    assert len(failures) == 1 and "no quiet run of the minus case" in failures[0]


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
