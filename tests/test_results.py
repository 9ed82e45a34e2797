import os
import subprocess
import sys

import pytest

from jalstim import results

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


@pytest.fixture
def table(monkeypatch):
    monkeypatch.chdir(ROOT)
    specs = results.rows(case("results_config.toml"))
    return results.table(specs, results.values(case("results_values.csv")), "run x").splitlines()


def row(table, name):
    return next(line.split() for line in table if line.split() and line.split()[0] == name)


def test_included_rows_come_first(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert [spec["name"] for spec in results.rows(case("results_config.toml"))] == ["residual", "slack", "gm"]


def test_worst_of_a_max_row_in_either_order(table):
    # tt holds 1 then 3, ff_hot 9 then 2
    assert row(table, "residual") == ["residual", "3", "9", "at", "most", "8", "nC", "-1"]


def test_min_row_reports_its_least_value(table):
    assert row(table, "slack") == ["slack", "4.5", "at", "least", "0", "ns", "4.5"]


def test_two_bounds_give_a_range_and_the_nearer_margin(table):
    assert row(table, "gm") == ["gm", "1.6", "to", "2.2", "2.4", "to", "2.4", "1.5", "to", "2.5", "uA/mV", "0.1"]


def test_a_row_without_values_fails(monkeypatch):
    monkeypatch.chdir(ROOT)
    specs = results.rows(case("results_config.toml")) + [{"name": "power", "max": 16, "unit": "uW"}]
    with pytest.raises(results.ResultsError, match="power"):
        results.table(specs, results.values(case("results_values.csv")), "run x")


@pytest.mark.parametrize("name", ["results_values_garbled.csv", "none.csv", "model_garbled.json"])
def test_unreadable_values_fail(name):
    with pytest.raises(results.ResultsError):
        results.values(case(name))


def test_command_line_names_its_run():
    result = subprocess.run([sys.executable, "-m", "jalstim.results", case("results_config.toml"),
                             case("results_values.csv"), "the CI run of abc1234"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "results_values.csv of the CI run of abc1234" in result.stdout.splitlines()[0]


def test_command_line_fails_on_a_garbled_file():
    result = subprocess.run([sys.executable, "-m", "jalstim.results", case("results_config.toml"),
                             case("results_values_garbled.csv"), "run"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
