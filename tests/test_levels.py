import os

import pytest

from jalstim import levels
from jalstim.waveforms import WaveformError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "monitor_levels")
GOOD = os.path.join(CASES, "good")
FAILED = os.path.join(CASES, "failed")


def test_levels_known_answer():
    values, failed = levels.levels(levels.sample_figures(GOOD))
    assert failed == []
    assert values["trip_fall_v"] == pytest.approx([1.20, 1.25, 1.15])
    assert values["warn_rise_v"] == pytest.approx([1.50, 1.63, 1.48])
    assert values["warn_margin_mv"] == pytest.approx([220, 150, 260])


def test_report_known_answer():
    values, failed = levels.levels(levels.sample_figures(GOOD))
    text = "\n".join(levels.report("good", values, failed))
    assert "trip_fall_v: 3 samples, 1.1500 to 1.2500, mean 1.2000" in text
    assert "1 samples raise VDD_OK above 1.62 V" in text
    assert "least warning margin is 150.0 mV" in text
    assert "slower than 0.88 mV/us" in text


def test_slowest_safe_sag_either_order():
    assert levels.slowest_safe_sag([150.0, 260.0]) == pytest.approx(150 / 170)
    assert levels.slowest_safe_sag([260.0, 150.0]) == pytest.approx(150 / 170)


def test_failed_measure_is_a_failed_sample():
    values, failed = levels.levels(levels.sample_figures(FAILED))
    assert failed == [2]
    assert values["warn_fall_v"] == pytest.approx([1.42])
    assert levels.main(["levels", FAILED]) == 1


def test_reading_stops_at_the_statistics():
    samples = levels.sample_figures(GOOD)
    assert samples[2]["warn_rise_v"] == pytest.approx(1.63)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(WaveformError):
        levels.sample_figures(str(tmp_path))
    assert levels.main(["levels", str(tmp_path)]) == 1


def test_good_runs_pass():
    assert levels.main(["levels", GOOD]) == 0
