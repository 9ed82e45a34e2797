import os

import pytest

from jalstim import crossings

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LOG = """Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
t_on                =   2.13600e-04
vdd_on_v            =  1.022399e+00
t_dip               =  6.368945e-07 targ=  4.506369e-04 trig=  4.500000e-04
Error: measure  t_off  when(WHEN) : out of interval
 .meas tran t_off when v(off)=2.5 rise=1 td=600u failed!
vdd_off_v           =   failed
Total analysis time (seconds) = 4.37772
Stack = 0 bytes.
"""


def test_figures_known_answer():
    figures = crossings.read_figures(LOG)
    assert figures["t_on"] == pytest.approx(2.136e-4)
    assert figures["vdd_on_v"] == pytest.approx(1.022399)
    assert figures["t_dip"] == pytest.approx(6.368945e-7)
    assert "stack" not in figures


def test_failed_measures_stay_in():
    figures = crossings.read_figures(LOG)
    assert figures["t_off"] == "failed"
    assert figures["vdd_off_v"] == "failed"


def test_no_figures_in_garbage():
    assert crossings.read_figures("ngspice stopped\nno measures here\n") == {}


def test_corners_are_the_crossings():
    config = os.path.join(ROOT, crossings.CONFIG)
    names = [corner["name"] for corner in crossings.crossing_corners(config)]
    assert len(names) == 6
    assert "tt" not in names and "ss_cold" not in names and "ff_hot" not in names


def test_missing_config_fails(tmp_path):
    with pytest.raises(OSError):
        crossings.crossing_corners(str(tmp_path / "none.toml"))


def test_table_keeps_failed_runs():
    corners = [{"name": "a", "process": "ss", "vdd": 1.98, "temp": 0, "res": "high",
                "params": {"vddh": 5.5}},
               {"name": "b", "process": "ff", "vdd": 1.62, "temp": 70, "res": "low",
                "params": {"vddh": 4.5}}]
    results = {"lsup_block": {"a": ("ran", {"tpd_max_ns": 120.0}),
                              "b": ("failed: signoff exit 1", {})}}
    text = crossings.table("make crossings", corners, results)
    assert "`make crossings`" in text
    assert "| status | ran | failed: signoff exit 1 |" in text
    assert "| tpd_max_ns | 120 |  |" in text


def test_usage():
    assert crossings.main(["crossings"]) == 2
