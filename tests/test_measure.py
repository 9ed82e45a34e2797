import os
import subprocess
import sys

import numpy as np
import pytest

from jalstim import measure
from jalstim.waveforms import WaveformError, integral, read_table

from synthetic import record, write

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def plain(difference, current=1e-3, **keys):
    frame = {"difference": difference, "current1": current, "current2": current}
    frame.update(keys)
    return frame


# TABLES

def test_round_trip(tmp_path):
    table = record([plain(0.01)])
    write(table, tmp_path / "x.dat")
    again = read_table(tmp_path / "x.dat")
    assert np.allclose(again["i(vel)"], table["i(vel)"])


@pytest.mark.parametrize("name", ["garbled.dat", "no_data.dat", "short_row.dat", "missing.dat"])
def test_bad_tables_fail(name):
    with pytest.raises(WaveformError):
        read_table(os.path.join(CASES, name))


def test_integral_known_answer():
    time = np.linspace(0.0, 100e-6, 1001)
    current = np.where(time < 50e-6, 1e-3, 0.0)
    assert integral(time, current, 0.0, 100e-6) == pytest.approx(50e-9, rel=1e-2)


# PHASE CHARGE

def test_phase_charges_and_signs():
    found = measure.frames(record([plain(0.0, current=1e-3)]))
    assert len(found) == 1
    assert found[0].charge1 == pytest.approx(50e-9, rel=1e-3)
    assert found[0].charge2 == pytest.approx(50e-9, rel=1e-3)


@pytest.mark.parametrize("first,second", [(0.9e-3, 1e-3), (1e-3, 0.9e-3)])
def test_charge_error_takes_worse_phase(first, second):
    table = record([{"difference": 0.0, "current1": first, "current2": second}])
    assert measure.charge_error_pct(table, 1e-3) == pytest.approx(10.0, abs=0.1)


def test_charge_error_sees_half_current():
    table = record([plain(0.0, current=0.5e-3)])
    assert measure.charge_error_pct(table, 1e-3) == pytest.approx(50.0, abs=0.2)


def test_charge_error_needs_a_frame():
    table = record([plain(0.0)])
    table["v(ph2_a)"][:] = 0.0
    with pytest.raises(WaveformError):
        measure.charge_error_pct(table, 1e-3)


def test_short_phase_voids_the_frame():
    table = record([plain(0.0)])
    time = table["time"]
    table["v(ph1_a)"][(time > 25e-6 + 70e-6) & (time < 25e-6 + 90e-6)] = 0.0
    with pytest.raises(WaveformError, match="void frame"):
        measure.frames(table)


# RESIDUAL

@pytest.mark.parametrize("difference", [0.05, -0.05])
def test_residual_is_magnitude(difference):
    table = record([plain(0.1)] * 5 + [plain(difference)])
    assert measure.residual_nc(table) == pytest.approx(5.0, rel=1e-6)


def test_residual_needs_six_cycles():
    with pytest.raises(WaveformError):
        measure.residual_nc(record([plain(0.1)] * 5))


# BALANCE TRANSCONDUCTANCE

def gm_record(gm_ua_per_mv, vcm=1.75, stim=1e-3):
    frames = []
    for current in (0.2e-3, 1e-3):
        frames.append(plain(0.05, current=current))
        for difference in (0.025, 0.05, -0.025, -0.05):
            extra = gm_ua_per_mv * 1e3 * abs(difference) * 1e-6
            frame = plain(difference, current=current)
            if difference > 0:
                frame.update(current1=current + extra, inject=1)
            else:
                frame.update(current2=current + extra, inject=2)
            frames.append(frame)
    return record(frames, vcm=vcm)


def test_gm_known_answer():
    slopes = measure.gm_figures(gm_record(2.0), 1.75)
    assert set(slopes) == {"pos_200u", "neg_200u", "pos_1m", "neg_1m"}
    for value in slopes.values():
        assert value == pytest.approx(2.0, rel=2e-3)


def test_gm_half():
    for value in measure.gm_figures(gm_record(1.0), 1.75).values():
        assert value == pytest.approx(1.0, rel=2e-3)


def test_gm_void_when_elcom_misses_vcm():
    with pytest.raises(WaveformError, match="void"):
        measure.gm_figures(gm_record(2.0, vcm=1.77), 1.75)


def test_slope_refuses_mixed_signs():
    found = measure.frames(gm_record(2.0))
    with pytest.raises(WaveformError):
        measure.slope_ua_per_mv(found[1], found[3], found[0])


# RIPPLE

NOISY = {3: (2, False), 4: (1, True), 5: (2, True)}   # frame of a group: phases, from tick 0


def rail(time, mvpp=50.0, noisy=NOISY, frames=12):
    """Core rail with a square on alternate samples from tick 0 to the end of
    the given phase (the record is too coarse for 20 MHz)."""
    voltage = np.full_like(time, VDD)
    square = np.where(np.arange(time.size) % 2 == 0, 0.5, -0.5) * mvpp * 1e-3
    for index in range(frames):
        span = noisy.get(index % 6)
        if span:
            phases, from_tick0 = span
            start = 25e-6 + index * 1e-3 - 1e-6 + (0.0 if from_tick0 else 40e-6)
            end = 25e-6 + index * 1e-3 + (95e-6 if phases == 1 else 155e-6)
            inside = (time >= start) & (time < end)
            voltage[inside] += square[inside]
    return voltage


def ripple_frames(balance, current):
    """balance: {(sign, noisy): extra phase current}, per group of six."""
    frames = []
    for sign, on, noisy in ((1, False, False), (1, True, False), (-1, True, False),
                            (1, False, True), (1, True, True), (-1, True, True)):
        frame = plain(0.04 * sign, current=current)
        if on:
            extra = balance[(sign, noisy)]
            if sign > 0:
                frame.update(current1=current + extra, inject=1)
            else:
                frame.update(current2=current + extra, inject=2)
        frames.append(frame)
    return frames


def ripple_record(first, second, mvpp=50.0, noisy=NOISY):
    frames = ripple_frames(first, 0.2e-3) + ripple_frames(second, 1e-3)
    return record(frames, extra=lambda time: {"v(vdd_ip)": rail(time, mvpp, noisy)})


def balance(plus=80e-6, minus=80e-6, noisy_plus=None, noisy_minus=None):
    return {(1, False): plus, (-1, False): minus,
            (1, True): plus if noisy_plus is None else noisy_plus,
            (-1, True): minus if noisy_minus is None else noisy_minus}


def test_ripple_without_change_is_zero():
    assert measure.ripple_shift_pct(ripple_record(balance(), balance())) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("first,second", [(88e-6, 84e-6), (84e-6, 88e-6)])
def test_ripple_takes_worse_current(first, second):
    table = ripple_record(balance(noisy_plus=first), balance(noisy_plus=second))
    assert measure.ripple_shift_pct(table) == pytest.approx(10.0, abs=0.1)


@pytest.mark.parametrize("plus,minus", [(72e-6, 76e-6), (76e-6, 72e-6)])
def test_ripple_takes_worse_sign(plus, minus):
    table = ripple_record(balance(noisy_plus=plus, noisy_minus=minus), balance())
    shifts = measure.ripple_shifts_pct(table)
    assert shifts["pos_200u"] == pytest.approx((80 - plus * 1e6) / 80 * 100, abs=0.1)
    assert shifts["neg_200u"] == pytest.approx((80 - minus * 1e6) / 80 * 100, abs=0.1)
    assert measure.ripple_shift_pct(table) == pytest.approx(10.0, abs=0.1)


def test_ripple_negative_sign_reads_phase_two():
    table = ripple_record(balance(minus=40e-6, noisy_minus=20e-6), balance())
    assert measure.ripple_shifts_pct(table)["neg_200u"] == pytest.approx(50.0, abs=0.2)


def test_ripple_refuses_mixed_currents():
    frames = ripple_frames(balance(), 0.2e-3)[:5] + ripple_frames(balance(), 1e-3)[5:]
    frames += ripple_frames(balance(), 1e-3)
    mixed = record(frames, extra=lambda time: {"v(vdd_ip)": rail(time)})
    with pytest.raises(WaveformError, match="different stimulation currents"):
        measure.ripple_shift_pct(mixed)


def test_ripple_missing_stimulus_voids_the_run():
    with pytest.raises(WaveformError, match="mVpp of ripple"):
        measure.ripple_shift_pct(ripple_record(balance(), balance(), mvpp=0.0))


def test_ripple_short_of_phase_two_voids_the_run():
    table = ripple_record(balance(), balance(), noisy={3: (2, False), 4: (1, True), 5: (1, True)})
    with pytest.raises(WaveformError, match="mVpp of ripple"):
        measure.ripple_shift_pct(table)


def test_ripple_late_in_a_balance_frame_voids_the_run():
    table = ripple_record(balance(), balance(), noisy={3: (2, False), 4: (1, False), 5: (2, True)})
    with pytest.raises(WaveformError, match="mVpp of ripple"):
        measure.ripple_shift_pct(table)


def test_ripple_on_a_quiet_frame_voids_the_run():
    table = ripple_record(balance(), balance(), noisy={1: (1, True), 3: (2, False), 4: (1, True), 5: (2, True)})
    with pytest.raises(WaveformError, match="quiet rail"):
        measure.ripple_shift_pct(table)


def test_ripple_reference_must_not_inject():
    frames = ripple_frames(balance(), 0.2e-3) + ripple_frames(balance(), 1e-3)
    frames[3]["inject"] = 1
    table = record(frames, extra=lambda time: {"v(vdd_ip)": rail(time)})
    with pytest.raises(WaveformError, match="bal_en low"):
        measure.ripple_shift_pct(table)


def test_ripple_needs_balance_charge():
    with pytest.raises(WaveformError, match="no balance charge"):
        measure.ripple_shift_pct(ripple_record(balance(plus=-8e-6, noisy_plus=-8e-6), balance()))


def test_ripple_needs_twelve_frames():
    frames = ripple_frames(balance(), 0.2e-3)
    table = record(frames, extra=lambda time: {"v(vdd_ip)": rail(time, frames=6)})
    with pytest.raises(WaveformError, match="needed"):
        measure.ripple_shift_pct(table)


# DROOP

@pytest.mark.parametrize("ends", [(39e-6, 190e-6), (38e-6, 200e-6)])
def test_droop_takes_worse_frame(ends):
    frames = [plain(-0.02, inject=2, iabs=0.8e-6, balance_end=ends[0]),
              plain(-0.1, inject=2, iabs=4e-6, balance_end=ends[1])]
    expected = max(abs(ends[0] - 40e-6) / 40e-6, abs(ends[1] - 200e-6) / 200e-6) * 100
    assert measure.droop_pct(record(frames)) == pytest.approx(expected, rel=1e-3)


def test_droop_averages_step_ringing():
    frames = [plain(-0.02, inject=2, iabs=0.8e-6, balance_end=40e-6),
              plain(-0.1, inject=2, iabs=4e-6, balance_end=200e-6)]
    table = record(frames)
    ringing = np.where(np.arange(table["time"].size) % 2 == 0, 1.1, 0.9)
    table["i(v.xdut.vprobe_bal)"] = table["i(v.xdut.vprobe_bal)"] * ringing
    assert measure.droop_pct(table) == pytest.approx(0.0, abs=0.2)


def test_droop_without_reference_fails():
    frames = [plain(-0.02, inject=2, balance_end=40e-6)] * 2
    with pytest.raises(WaveformError):
        measure.droop_pct(record(frames))


# POWER AND START-UP

def test_average_power_known_answer():
    def supplies(time):
        return {"v(vdda_n)": np.full_like(time, 5.0), "ia": np.full_like(time, 2e-6)}
    table = record([plain(0.0)], extra=supplies)
    assert measure.average_power_uw(table, 0.0, 1e-3, [("v(vdda_n)", "ia")]) == pytest.approx(10.0)


def bridge_table(bias):
    """VDDH at 5 V carrying the electrode current in the phases plus a bias."""
    def supplies(time):
        return {"v(vddh_ip)": np.full_like(time, 5.0)}
    table = record([plain(0.05, current=1e-3), plain(0.0, current=1e-3)], extra=supplies)
    table["i(vsup_h)"] = np.abs(table["i(vel)"]) + bias
    return table


def test_bridge_bias_power_known_answer():
    table = bridge_table(1e-6)
    assert measure.bridge_bias_power_uw(table, 0.0, 1e-3) == pytest.approx(5.0, rel=1e-3)


def test_bridge_bias_power_sees_double_bias():
    table = bridge_table(2e-6)
    assert measure.bridge_bias_power_uw(table, 0.0, 1e-3) == pytest.approx(10.0, rel=1e-3)


def test_bridge_bias_power_needs_a_phase():
    table = bridge_table(1e-6)
    with pytest.raises(WaveformError, match="no phase"):
        measure.bridge_bias_power_uw(table, 200e-6, 900e-6)


def test_bridge_bias_power_needs_its_supply():
    table = bridge_table(1e-6)
    del table["i(vsup_h)"]
    with pytest.raises(WaveformError, match="missing"):
        measure.bridge_bias_power_uw(table, 0.0, 1e-3)


def power_table(acting, idle):
    def supplies(time):
        first = time < 1025e-6 - 60e-6 + 40e-6
        return {"v(vdda_n)": np.full_like(time, 5.0), "i(vsup_a)": np.where(first, acting, idle),
                "v(vdd_ip)": np.full_like(time, VDD), "i(vmeas_core)": np.zeros_like(time),
                "v(vddh_ip)": np.full_like(time, 5.0)}
    table = record([plain(0.05), plain(0.0), plain(0.0)], extra=supplies)
    table["i(vsup_h)"] = np.abs(table["i(vel)"]) + 0.5e-6
    return table


@pytest.mark.parametrize("acting,idle", [(2e-6, 1e-6), (1e-6, 2e-6)])
def test_post_power_takes_worse_frame(tmp_path, acting, idle):
    write(power_table(acting, idle), tmp_path / "power.dat")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=ROOT)
    result = subprocess.run([sys.executable, "-m", "jalstim.post", "power"], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["power_uw"]) == pytest.approx(10.0, rel=1e-2)
    assert float(figures["power_bridge_bias_uw"]) == pytest.approx(2.5, rel=1e-2)


def test_charge_outside_phases_known_answer():
    table = record([plain(0.0), plain(0.0)])
    time = table["time"]
    table["i(vel)"] = table["i(vel)"] + np.where((time >= 500e-6) & (time < 700e-6), -5e-6, 0.0)
    assert measure.charge_outside_phases_nc(table) == pytest.approx(1.0, rel=1e-2)


def test_phases_are_not_counted_outside():
    assert measure.charge_outside_phases_nc(record([plain(0.0)] * 2)) == pytest.approx(0.0, abs=1e-3)


# CORE RAIL DIP

def dipped_rail(dip_frame, start=60e-6, length=20e-6):
    def extra(time):
        rail = np.full_like(time, VDD)
        begin = 25e-6 + dip_frame * 1e-3 + start
        rail[(time >= begin) & (time < begin + length)] = 0.0
        return {"v(vdd_ip)": rail}
    return extra


def dip_record(differences, dip_frame=0, **keys):
    return record([plain(difference) for difference in differences],
                  extra=dipped_rail(dip_frame, **keys))


@pytest.mark.parametrize("last", [0.01, -0.01])
def test_dip_residual_two_frames_after(last):
    table = dip_record([0.2, 0.05, last, 0.3])
    assert measure.dip_residual_nc(table) == pytest.approx(1.0, rel=1e-6)


def test_dip_residual_follows_the_dip():
    table = dip_record([0.0, 0.2, 0.05, 0.02, 0.3], dip_frame=1)
    assert measure.dip_residual_nc(table) == pytest.approx(2.0, rel=1e-6)


def test_dip_residual_needs_the_later_frames():
    with pytest.raises(WaveformError, match="needed"):
        measure.dip_residual_nc(dip_record([0.2, 0.05]))


def test_dip_residual_needs_a_dip():
    table = record([plain(0.2)] * 3, extra=lambda time: {"v(vdd_ip)": np.full_like(time, VDD)})
    with pytest.raises(WaveformError, match="0 frames"):
        measure.dip_residual_nc(table)


def test_dip_outside_phase_one_is_no_dip():
    with pytest.raises(WaveformError, match="0 frames"):
        measure.dip_residual_nc(dip_record([0.2, 0.05, 0.01], start=100e-6))


def test_dip_residual_needs_the_rail():
    with pytest.raises(WaveformError, match="missing"):
        measure.dip_residual_nc(record([plain(0.2)] * 3))


# DEAD ZONE

VDD = 1.8


def ramp_table(upper, lower):
    time = np.arange(0.0, 930e-6, 0.1e-6)
    difference = np.interp(time, [0, 20e-6, 320e-6, 920e-6, 930e-6], [0, 0, 0.03, -0.03, -0.03])
    up = np.where(difference > upper, VDD, 0.0)
    down = np.where(difference < -lower, VDD, 0.0)
    compare = np.where(time >= 15e-6, VDD, 0.0)
    # start-up glitch on both outputs before cmp rises, which must be ignored
    glitch = np.where((time > 5.6e-6) & (time < 5.8e-6), VDD, 0.0)
    return {"time": time, "v(el)": 1.75 + difference, "v(elcom)": np.full_like(time, 1.75),
            "v(up)": np.maximum(up, glitch), "v(dn)": np.maximum(down, glitch),
            "v(cmp_a)": compare, "v(vdd_ip)": np.full_like(time, VDD)}


@pytest.mark.parametrize("upper,lower", [(0.014, 0.012), (0.012, 0.014)])
def test_thresholds_known_answer(upper, lower):
    found = measure.thresholds_mv(ramp_table(upper, lower))
    assert found == pytest.approx((upper * 1e3, lower * 1e3), abs=0.05)


def test_thresholds_fail_when_high_at_compare():
    table = ramp_table(0.014, 0.012)
    table["v(up)"][:] = VDD
    with pytest.raises(WaveformError):
        measure.thresholds_mv(table)


def test_thresholds_fail_without_decision():
    table = ramp_table(0.014, 0.012)
    table["v(dn)"][:] = 0.0
    with pytest.raises(WaveformError):
        measure.thresholds_mv(table)


# COMMAND

def test_post_prints_figures(tmp_path):
    write(record([plain(0.0, current=0.95e-3)]), tmp_path / "stim.dat")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_ISTIM="1e-3",
                       PYTHONPATH=ROOT)
    result = subprocess.run([sys.executable, "-m", "jalstim.post", "stim"], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split("=")
    assert name.strip() == "charge_error_pct"
    assert float(value) == pytest.approx(5.0, abs=0.01)


def test_post_fails_on_garbled_table(tmp_path):
    (tmp_path / "stim.dat").write_text(open(os.path.join(CASES, "garbled.dat")).read())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_ISTIM="1e-3",
                       PYTHONPATH=ROOT)
    result = subprocess.run([sys.executable, "-m", "jalstim.post", "stim"], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "charge_error_pct" not in result.stdout


def test_post_fails_without_parameter(tmp_path):
    write(record([plain(0.0)]), tmp_path / "stim.dat")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_ISTIM"}
    environment.update(SIGNOFF_DIR=str(tmp_path), PYTHONPATH=ROOT)
    result = subprocess.run([sys.executable, "-m", "jalstim.post", "stim"], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
