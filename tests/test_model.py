import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from jalstim import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
C = model.ELECTRODE_FARAD


def record(gain=1.0, upper=10e-3, lower=10e-3, droop=0.0, bridge=0.0, istim=1e-3):
    """Parameters whose table gives gain times the deadbeat charge C V up to 150 mV."""
    difference = np.linspace(-0.15, 0.15, 13)
    return {"corner": "test",
            "upper_threshold_v": upper,
            "lower_threshold_v": lower,
            "currents": [{"istim_a": istim,
                          "difference_v": difference.tolist(),
                          "balance_charge_c": (gain * C * np.abs(difference)).tolist(),
                          "droop_fraction": [droop] * len(difference),
                          "bridge_charge_c": bridge}]}


def parameters(**keys):
    return model.parameters_from(record(**keys))


# RECURSION

@pytest.mark.parametrize("offset", [0.1, -0.1, 0.06])
def test_deadbeat_gain_clears_in_one_frame(offset):
    voltage = model.train(parameters(), 1e-3, offset)
    assert voltage[0] == offset
    assert voltage[1:] == pytest.approx(np.zeros(6), abs=1e-12)


@pytest.mark.parametrize("offset", [9e-3, -9e-3, 0.0])
def test_difference_inside_dead_zone_does_not_move(offset):
    assert model.train(parameters(), 1e-3, offset) == pytest.approx(np.full(7, offset))


def test_gain_25_percent_low_enters_the_dead_zone_after_two_frames():
    voltage = model.train(parameters(gain=0.75), 1e-3, 0.1)
    assert voltage[1] == pytest.approx(0.025)
    assert voltage[2:] == pytest.approx(np.full(5, 0.00625))
    assert model.residual_nc(parameters(gain=0.75), 1e-3, -0.1) == pytest.approx(-0.625)


def test_gain_25_percent_high_overshoots_with_alternating_sign():
    voltage = model.train(parameters(gain=1.25), 1e-3, 0.1)
    assert voltage[1:3] == pytest.approx([-0.025, 0.00625])


@pytest.mark.parametrize("upper, lower, moved", [(10e-3, 15e-3, 12e-3), (15e-3, 10e-3, -12e-3)])
def test_thresholds_act_on_their_own_sign(upper, lower, moved):
    chosen = parameters(upper=upper, lower=lower)
    for offset in (12e-3, -12e-3):
        after = model.train(chosen, 1e-3, offset, frames=1)[-1]
        assert after == pytest.approx(0.0 if offset == moved else offset, abs=1e-12)


def test_balance_current_saturates_beyond_the_table():
    assert model.train(parameters(), 1e-3, 0.3, frames=1)[-1] == pytest.approx(0.15)


def test_bridge_charge_adds_up_frame_by_frame():
    assert model.residual_nc(parameters(bridge=0.1e-9), 1e-3, 0.0) == pytest.approx(0.6)


def test_droop_lowers_the_later_phase_only():
    chosen = parameters(droop=0.13)
    ratio = (1 - 0.13 * 45 / 130) / (1 - 0.13 * 105 / 130)
    assert model.balance_charge(chosen, 1e-3, 0.1) == pytest.approx(C * 0.1 * ratio)
    assert model.balance_charge(chosen, 1e-3, -0.1) == pytest.approx(-C * 0.1)


def test_compressed_table_is_followed_monotonically():
    data = record()
    difference = np.array([-0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15])
    data["currents"][0].update(difference_v=difference.tolist(), droop_fraction=[0.0] * 7,
                               balance_charge_c=(C * np.array([0.12, 0.09, 0.05, 0.002, 0.05, 0.09, 0.12])).tolist())
    chosen = model.parameters_from(data)
    sampled = np.linspace(0.05, 0.15, 41)
    charge = model.balance_charge(chosen, 1e-3, sampled)
    assert np.all(np.diff(charge) > 0)
    assert charge[[0, 20, 40]] == pytest.approx(C * np.array([0.05, 0.09, 0.12]))
    assert model.balance_charge(chosen, 1e-3, -0.075) == pytest.approx(-model.balance_charge(chosen, 1e-3, 0.075))


def test_an_unknown_current_fails():
    with pytest.raises(model.ModelError, match="no table"):
        model.train(parameters(), 2e-4, 0.1)


def test_noise_moves_only_the_sampled_difference():
    chosen = model.parameters_from(dict(record(), noise_v_rms=5e-3))
    quiet = model.train(chosen, 1e-3, 9e-3)
    assert quiet == pytest.approx(np.full(7, 9e-3))
    noisy = model.train(chosen, 1e-3, 9e-3, frames=200, generator=np.random.default_rng(1))
    assert np.all(np.abs(noisy) < 0.03)
    assert np.any(np.abs(noisy - 9e-3) > 1e-3)


# PARAMETER FILES

def test_saved_parameters_load_again(tmp_path):
    path = tmp_path / "parameters.json"
    model.save(record(gain=0.75), str(path))
    assert model.residual_nc(model.load(str(path)), 1e-3, 0.1) == pytest.approx(0.625)


def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load(str(tmp_path / "none.json"))


def test_garbled_file_fails():
    with pytest.raises(model.ModelError):
        model.load(os.path.join(CASES, "model_garbled.json"))


def broken(change):
    data = record()
    change(data)
    return data


@pytest.mark.parametrize("change", [
    lambda data: data.pop("upper_threshold_v"),
    lambda data: data.update(lower_threshold_v="fourteen"),
    lambda data: data.update(upper_threshold_v=math.nan),
    lambda data: data.update(upper_threshold_v=14.0),
    lambda data: data.update(currents=[]),
    lambda data: data["currents"][0]["difference_v"].reverse(),
    lambda data: data["currents"][0]["balance_charge_c"].pop(),
    lambda data: data["currents"][0].pop("bridge_charge_c"),
    lambda data: data["currents"][0].update(difference_v=[0.0, 0.01, 0.02]),
    lambda data: data["currents"][0].update(droop_fraction=[0.01]),
    lambda data: data["currents"][0]["droop_fraction"].__setitem__(3, 0.8),
    lambda data: data["currents"][0].update(difference_v=[-0.1, -0.06, 0.06], balance_charge_c=[1e-8, 6e-9, 6e-9],
                                            droop_fraction=[0.0, 0.0, 0.0]),
])
def test_incomplete_parameters_fail(change):
    with pytest.raises(model.ModelError):
        model.parameters_from(broken(change))


def test_command_line_prints_each_frame(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(record(gain=0.75)))
    result = subprocess.run([sys.executable, "-m", "jalstim.model", str(path), "1e-3", "0.1"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert len(lines) == 7
    assert lines[1] == "frame 1: 2.5000 nC"


def test_command_line_fails_on_a_garbled_file():
    result = subprocess.run([sys.executable, "-m", "jalstim.model", os.path.join(CASES, "model_garbled.json"),
                             "1e-3", "0.1"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
