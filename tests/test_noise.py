import math
import os
import subprocess
import sys

import numpy as np
import pytest

from jalstim import noise
from jalstim.waveforms import WaveformError, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
ROOM_KELVIN = 300.15


def run_post(folder, **extra):
    """jalstim.noise on FOLDER/noise.dat, as signoff calls it after the deck."""
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_TEMP"}
    environment.update(SIGNOFF_DIR=str(folder), PYTHONPATH=ROOT, **extra)
    return subprocess.run([sys.executable, "-m", "jalstim.noise"], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def case_folder(tmp_path, name):
    with open(os.path.join(CASES, name)) as source:
        (tmp_path / "noise.dat").write_text(source.read())
    return tmp_path


# INTEGRATION

def test_flat_density():
    frequency = np.logspace(0, 6, 61)
    result = noise.integrate_density(frequency, np.full(61, 4e-16))
    assert result == pytest.approx(4e-16 * (1e6 - 1), rel=1e-9)


def test_single_pole_noise_bandwidth():
    corner = 1e4
    frequency = np.logspace(-2, 8, 201)
    density = 3e-16 / (1 + (frequency / corner) ** 2)
    result = noise.integrate_density(frequency, density)
    assert result == pytest.approx(3e-16 * corner * math.pi / 2, rel=5e-3)


def test_roll_off_of_any_slope():
    frequency = np.logspace(3, 6, 4)
    density = 1e-14 * (frequency[0] / frequency) ** 3
    assert noise.integrate_density(frequency, density) == pytest.approx(
        1e-14 * 1e3 / 2 * (1 - 1e-6), rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    ([1.0], [1e-16]),
    ([1.0, 10.0, 10.0], [1e-16, 1e-16, 1e-16]),
    ([1.0, 10.0], [1e-16, -1e-16]),
    ([1.0, 10.0], [1e-16, float("nan")]),
])
def test_bad_spectra_fail(frequency, density):
    with pytest.raises(WaveformError):
        noise.integrate_density(frequency, density)


# KT/C AND REFERRAL

def test_ktc_of_one_picofarad():
    assert noise.ktc_volts(1e-12, 300.0) == pytest.approx(64.36e-6, rel=1e-3)


def test_ktc_needs_positive_values():
    with pytest.raises(WaveformError):
        noise.ktc_volts(0.0, 300.0)


def test_cds_both_plates_through_attenuation():
    expected = math.sqrt(2 * noise.BOLTZMANN * ROOM_KELVIN / (0.75 * noise.CDS_FARAD))
    assert noise.cds_volts(0.75, ROOM_KELVIN) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(WaveformError):
        noise.cds_volts(1.5, ROOM_KELVIN)


def test_hold_through_balance_path():
    array_gm = 50 * 2 * 0.31e-6 / 0.3
    expected = math.sqrt(noise.BOLTZMANN * ROOM_KELVIN / 4e-12) * array_gm / 2e-3
    assert noise.hold_volts(ROOM_KELVIN) == pytest.approx(expected, rel=1e-9)
    assert 1e-6 < noise.hold_volts(ROOM_KELVIN) < 3e-6


# POST SCRIPT

def test_rolloff_case(tmp_path):
    result = run_post(case_folder(tmp_path, "noise_rolloff.dat"), SIGNOFF_TEMP="27")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}

    # 1e-7 V/rtHz to 1 MHz, then falling as 1/f to 1 GHz, gain 10
    power = 1e-14 * (1e6 - 1) + 1e-14 * 1e6 * (1 - 1e-3)
    subtractor = math.sqrt(power) / 10
    cds = math.sqrt(2 * noise.BOLTZMANN * ROOM_KELVIN / (0.75 * 3.2e-12))
    hold = math.sqrt(noise.BOLTZMANN * ROOM_KELVIN / 4e-12) * (50 * 2 * 0.31e-6 / 0.3) / 2e-3
    assert figures["noise_subtractor_mv"] == pytest.approx(1e3 * subtractor, rel=1e-4)
    assert figures["noise_cds_ktc_mv"] == pytest.approx(1e3 * cds, rel=1e-4)
    assert figures["noise_hold_ktc_mv"] == pytest.approx(1e3 * hold, rel=1e-4)
    assert figures["sample_noise_mv"] == pytest.approx(
        1e3 * math.sqrt(subtractor ** 2 + cds ** 2 + hold ** 2), rel=1e-4)
    assert figures["noise_gain"] == pytest.approx(10, rel=1e-6)


def test_temperature_enters_ktc(tmp_path):
    folder = case_folder(tmp_path, "noise_rolloff.dat")
    cold = run_post(folder, SIGNOFF_TEMP="-73.15")
    hot = run_post(folder, SIGNOFF_TEMP="326.85")
    assert cold.returncode == 0 and hot.returncode == 0
    ratio = (float(hot.stdout.split("noise_cds_ktc_mv = ")[1].split()[0])
             / float(cold.stdout.split("noise_cds_ktc_mv = ")[1].split()[0]))
    assert ratio == pytest.approx(math.sqrt(3), rel=1e-4)


@pytest.mark.parametrize("name", ["noise_garbled.dat", "noise_nan.dat", "noise_no_attenuation.dat",
                                  "noise_flat_to_end.dat", "noise_floating_plates.dat",
                                  "noise_gain_droops.dat", "no_data.dat", "garbled.dat"])
def test_bad_tables_fail(tmp_path, name):
    result = run_post(case_folder(tmp_path, name), SIGNOFF_TEMP="27")
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_table_fails(tmp_path):
    result = run_post(tmp_path, SIGNOFF_TEMP="27")
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_temperature_fails(tmp_path):
    result = run_post(case_folder(tmp_path, "noise_rolloff.dat"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_case_reads_as_a_table():
    table = read_table(os.path.join(CASES, "noise_rolloff.dat"))
    assert set(table) == {"frequency", "onoise_spectrum", "inoise_spectrum", "attenuation",
                          "top_plate_shift"}
