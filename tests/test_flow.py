import os

import pytest

from jalstim import flow
from jalstim.flow import FlowError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return flow.read(os.path.join(CASES, name))


# ROUTING

def test_route_violations_take_the_last_pass_and_its_antennas():
    assert flow.route_violations(case("flow_route.log")) == 2 + 1


def test_route_violations_on_a_clean_run():
    text = ("[INFO DRT-0199]   Number of violations = 0.\n"
            "[INFO DRT-0198] Complete detail routing.\n"
            "[INFO ANT-0002] Found 0 net violations.\n"
            "[INFO ANT-0001] Found 0 pin violations.\n")
    assert flow.route_violations(text) == 0


@pytest.mark.parametrize("name", ["flow_route_unfinished.log", "flow_route_garbled.log",
                                  "flow_route_no_antenna.log"])
def test_route_violations_refuse_a_broken_log(name):
    with pytest.raises(FlowError):
        flow.route_violations(case(name))


def test_route_violations_refuse_an_empty_log():
    with pytest.raises(FlowError):
        flow.route_violations("")


# SLACK

def test_worst_slacks_by_corner():
    assert flow.worst_slacks(case("flow_slack_slow.log"), "slow") == (-0.1234, 0.8692)
    assert flow.worst_slacks(case("flow_slack_fast.log"), "fast") == (1.6482, 0.0421)


def test_worst_slacks_refuse_the_other_corner():
    with pytest.raises(FlowError, match="corners"):
        flow.worst_slacks(case("flow_slack_slow.log"), "fast")


@pytest.mark.parametrize("name", ["flow_slack_unconstrained.log", "flow_slack_no_hold.log",
                                  "flow_slack_garbled.log"])
def test_worst_slacks_refuse_a_broken_log(name):
    corner = case(name).split()[1]
    with pytest.raises(FlowError):
        flow.worst_slacks(case(name), corner)


def test_worst_slacks_refuse_a_repeated_figure():
    text = case("flow_slack_fast.log") + "worst slack min 0.5000\n"
    with pytest.raises(FlowError, match="two"):
        flow.worst_slacks(text, "fast")


def test_read_refuses_a_missing_report(tmp_path):
    with pytest.raises(FlowError):
        flow.read(str(tmp_path / "slack_slow.log"))


# RUNS

def test_make_fails_on_a_failed_step(tmp_path):
    (tmp_path / "Makefile").write_text("finish:\n\t@echo routing\n\t@exit 3\n")
    log = tmp_path / "flow.log"
    with pytest.raises(FlowError, match="exit code"):
        flow.make(["finish"], str(log), dict(os.environ, FLOW_HOME=str(tmp_path)))
    assert "routing" in log.read_text()


def test_main_prints_the_figures(monkeypatch, capsys, tmp_path):
    figures = [("route_violations", 0), ("setup_slack_slow_ns", -0.1234),
               ("hold_slack_slow_ns", 0.8692), ("setup_slack_fast_ns", 1.6482),
               ("hold_slack_fast_ns", 0.0421)]
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "run_flow", lambda folder: figures)
    assert flow.main(["flow"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0", "setup_slack_slow_ns = -0.1234", "hold_slack_slow_ns = 0.8692",
        "setup_slack_fast_ns = 1.6482", "hold_slack_fast_ns = 0.0421"]


def test_main_fails_and_prints_nothing_when_the_flow_fails(monkeypatch, capsys, tmp_path):
    def broken(folder):
        raise FlowError("make finish: exit code 2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "run_flow", broken)
    assert flow.main(["flow"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "exit code 2" in captured.err
