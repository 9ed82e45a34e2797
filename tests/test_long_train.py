import os
import subprocess
import sys

import numpy as np
import pytest

from jalstim import long_train, model

from test_model import parameters, record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def test_thresholds_pair_by_sample():
    upper, lower = long_train.thresholds([case("deadzone_values.csv")])
    assert upper == pytest.approx([13.5e-3, 16.0e-3])
    assert lower == pytest.approx([15.25e-3, 11.75e-3])


def test_thresholds_of_two_files_add_up():
    upper, _ = long_train.thresholds([case("deadzone_values.csv")] * 2)
    assert len(upper) == 4


@pytest.mark.parametrize("name", ["deadzone_values_unpaired.csv", "none.csv", "model_garbled.json"])
def test_thresholds_refuse_a_bad_file(name):
    with pytest.raises(model.ModelError):
        long_train.thresholds([case(name)])


def test_noise_is_read_in_volt():
    assert long_train.noise_rms(case("noise_post.log")) == pytest.approx(97.8131e-6)


@pytest.mark.parametrize("name", ["deadzone_values.csv", "none.log"])
def test_noise_refuses_a_log_without_it(name):
    with pytest.raises(model.ModelError):
        long_train.noise_rms(case(name))


def test_bridge_drift_is_cleared_at_the_threshold():
    # 0.1 nC a frame climbs to 1.1 nC, over the 10.5 mV threshold, and the
    # deadbeat table then clears it to one frame's drift
    chosen = parameters(bridge=0.1e-9, upper=10.5e-3, lower=10.5e-3)
    residual = long_train.residuals_nc(chosen, 1e-3, np.full(2, 10.5e-3), np.full(2, 10.5e-3), 40, None)
    assert residual.shape == (35, 2)
    assert residual.max() == pytest.approx(1.1)
    assert residual.min() == pytest.approx(0.1)


def test_channels_keep_their_own_thresholds():
    chosen = parameters()
    residual = long_train.residuals_nc(chosen, 1e-3, np.array([9e-3, 20e-3]), np.array([9e-3, 20e-3]), 8, None)
    assert residual[-1] == pytest.approx([0.0, 0.0])
    voltage = model.train(chosen, 1e-3, np.array([15e-3, 15e-3]), 1, None, np.array([9e-3, 20e-3]),
                          np.array([9e-3, 20e-3]))
    assert voltage[-1] == pytest.approx([0.0, 15e-3])


def test_command_line_reports_both_currents(tmp_path):
    data = record()
    data["currents"].append(dict(data["currents"][0], istim_a=200e-6))
    model.save(data, str(tmp_path / "parameters.json"))
    result = subprocess.run([sys.executable, "-m", "jalstim.long_train", str(tmp_path / "parameters.json"),
                             case("noise_post.log"), "50", case("deadzone_values.csv")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-2].startswith("200u: largest residual") and lines[-1].startswith("1m: largest residual")


def test_command_line_fails_on_a_missing_noise_log(tmp_path):
    model.save(record(), str(tmp_path / "parameters.json"))
    result = subprocess.run([sys.executable, "-m", "jalstim.long_train", str(tmp_path / "parameters.json"),
                             case("none.log"), "50", case("deadzone_values.csv")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
