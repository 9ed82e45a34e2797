import math
import os
import subprocess
import sys

import numpy as np
import pytest

from jalstim import measure, spread
from jalstim.waveforms import WaveformError, integral, read_table

from synthetic import record, ripple_group, ripple_run, rail, write

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run_post(bench, folder, **extra):
    """jalstim.post on FOLDER/BENCH.dat, as signoff calls it after a deck."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=ROOT, **extra)
    return subprocess.run([sys.executable, "-m", "jalstim.post", bench], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines())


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

def gm_record(gm_ua_per_mv, vcm=1.75, stim=1e-3, skip=None):
    frames = []
    for current in (0.2e-3, 1e-3):
        for difference in (0.025, 0.05, -0.025, -0.05):
            extra = gm_ua_per_mv * 1e3 * abs(difference) * 1e-6
            frame = plain(difference, current=current)
            if difference > 0:
                frame.update(current1=current + extra, inject=1)
            else:
                frame.update(current2=current + extra, inject=2)
            if len(frames) == skip:
                frame.update(current1=current, current2=current, inject=0)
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


def test_gm_void_without_injection():
    with pytest.raises(WaveformError, match="no injection"):
        measure.gm_figures(gm_record(2.0, skip=5), 1.75)


def test_gm_larger_difference_first_turns_the_sign():
    found = measure.frames(gm_record(2.0))
    assert measure.slope_ua_per_mv(found[1], found[0]) == pytest.approx(2.0, rel=2e-3)
    assert measure.slope_ua_per_mv(found[0], found[1]) == pytest.approx(2.0, rel=2e-3)


def test_slope_refuses_mixed_signs():
    found = measure.frames(gm_record(2.0))
    with pytest.raises(WaveformError):
        measure.slope_ua_per_mv(found[1], found[3])


# RIPPLE

def test_ripple_without_change_is_zero():
    shifts = measure.ripple_shifts_pct(ripple_group(), "200u")
    assert shifts == {"pos_200u": pytest.approx(0.0, abs=0.05), "neg_200u": pytest.approx(0.0, abs=0.05)}


@pytest.mark.parametrize("plus,minus", [(72e-6, 76e-6), (76e-6, 72e-6)])
def test_ripple_reads_each_sign(plus, minus):
    shifts = measure.ripple_shifts_pct(ripple_group(noisy_plus=plus, noisy_minus=minus), "200u")
    assert shifts["pos_200u"] == pytest.approx((80 - plus * 1e6) / 80 * 100, abs=0.1)
    assert shifts["neg_200u"] == pytest.approx((80 - minus * 1e6) / 80 * 100, abs=0.1)


def test_ripple_negative_sign_reads_phase_two():
    shifts = measure.ripple_shifts_pct(ripple_group(minus=40e-6, noisy_minus=20e-6), "1m")
    assert shifts["neg_1m"] == pytest.approx(50.0, abs=0.2)
    assert shifts["pos_1m"] == pytest.approx(0.0, abs=0.05)


def test_ripple_reads_the_measured_frame_only():
    group = ripple_group(noisy_plus=72e-6)
    group["plus", True] = ripple_run("plus", True, 72e-6, 0.2e-3, settling_extra=80e-6)
    group["plus", False] = ripple_run("plus", False, 80e-6, 0.2e-3, settling_extra=40e-6)
    assert measure.ripple_shifts_pct(group, "200u")["pos_200u"] == pytest.approx(10.0, abs=0.1)


def test_ripple_refuses_mixed_currents():
    group = ripple_group()
    group["minus", True] = ripple_run("minus", True, 80e-6, 1e-3)
    with pytest.raises(WaveformError, match="different stimulation currents"):
        measure.ripple_shifts_pct(group, "200u")


def test_ripple_missing_stimulus_voids_the_run():
    with pytest.raises(WaveformError, match="mVpp of ripple"):
        measure.ripple_shifts_pct(ripple_group(mvpp=0.0), "200u")


def test_ripple_short_of_phase_two_voids_the_run():
    group = ripple_group()
    group["minus", True] = ripple_run("minus", True, 80e-6, 0.2e-3, bursts=[(1, 1, True)])
    with pytest.raises(WaveformError, match="mVpp of ripple"):
        measure.ripple_shifts_pct(group, "200u")


def test_ripple_late_in_a_balance_frame_voids_the_run():
    group = ripple_group()
    group["plus", True] = ripple_run("plus", True, 80e-6, 0.2e-3, bursts=[(1, 1, False)])
    with pytest.raises(WaveformError, match="mVpp of ripple"):
        measure.ripple_shifts_pct(group, "200u")


@pytest.mark.parametrize("key,bursts", [(("plus", False), [(1, 1, True)]),
                                        (("minus", True), [(0, 2, True), (1, 2, True)])])
def test_ripple_on_a_quiet_frame_voids_the_run(key, bursts):
    group = ripple_group()
    group[key] = ripple_run(*key, 80e-6, 0.2e-3, bursts=bursts)
    with pytest.raises(WaveformError, match="quiet rail"):
        measure.ripple_shifts_pct(group, "200u")


def test_ripple_reference_must_not_inject():
    group = ripple_group()
    group["reference", True] = ripple_run("plus", False, 80e-6, 0.2e-3, bursts=[(1, 2, False)])
    with pytest.raises(WaveformError, match="bal_en low"):
        measure.ripple_shifts_pct(group, "200u")


def test_ripple_case_needs_its_sign():
    group = ripple_group()
    group["minus", False] = ripple_run("plus", False, 80e-6, 0.2e-3)
    with pytest.raises(WaveformError, match="wrong sign"):
        measure.ripple_shifts_pct(group, "200u")


def test_ripple_needs_balance_charge():
    with pytest.raises(WaveformError, match="no balance charge"):
        measure.ripple_shifts_pct(ripple_group(plus=-8e-6, noisy_plus=-8e-6), "200u")


def test_ripple_needs_a_settling_frame():
    group = ripple_group()
    frame = plain(0.04, current=0.2e-3, current1=0.28e-3, inject=1)
    group["plus", False] = record([frame], extra=lambda time: {"v(vdd_ip)": rail(time, [])})
    with pytest.raises(WaveformError, match="needed"):
        measure.ripple_shifts_pct(group, "200u")


def test_ripple_needs_every_run():
    group = ripple_group()
    del group["reference", True]
    with pytest.raises(WaveformError, match="no ripple run of the reference case"):
        measure.ripple_shifts_pct(group, "200u")


def test_ripple_needs_the_rail():
    group = ripple_group()
    del group["plus", True]["v(vdd_ip)"]
    with pytest.raises(WaveformError):
        measure.ripple_shifts_pct(group, "200u")


# DROOP

def droop_pair(difference, iabs, balance_end, settle_end=None):
    """Two frames at one difference with phase-2 injection; the first may end
    at another current, as a copier that has not settled."""
    first = settle_end if settle_end is not None else balance_end
    return [plain(difference, inject=2, iabs=iabs, balance_end=first),
            plain(difference, inject=2, iabs=iabs, balance_end=balance_end)]


def droop_record(cases):
    frames = []
    for case in cases:
        frames += droop_pair(*case)
    return record(frames)


def test_droop_known_answer():
    table = droop_record([(-0.018, 0.6e-6, 29.4e-6), (-0.1, 3.7e-6, 188.7e-6)])
    droops = measure.droop_figures(table)
    assert set(droops) == {-18, -100}
    assert droops[-18] == pytest.approx(2.0, abs=0.01)
    assert droops[-100] == pytest.approx(2.0, abs=0.01)


def test_droop_reads_smp_fall_and_phase_end():
    table = droop_record([(-0.018, 0.6e-6, 30e-6)])
    time = table["time"]
    for start in (25e-6, 1025e-6):
        # IABS is half until 5 us into the sampling tick, and the balance
        # current falls from 1.2 times its end value until 2 us before the end
        early = (time >= start + 5e-6) & (time < start + 15e-6)
        table["i(v.xdut.vprobe_iabs)"][early] *= 0.5
        phase = (time >= start + 100e-6) & (time < start + 150e-6)
        ramp = 1.0 + 0.2 * np.clip(1.0 - (time[phase] - start - 100e-6) / 48e-6, 0.0, 1.0)
        table["i(v.xdut.vprobe_bal)"][phase] *= ramp
    assert measure.droop_pct(table) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("ends", [(29.1e-6, 181.3e-6), (29.7e-6, 179.5e-6)])
def test_droop_takes_worse_case(ends):
    table = droop_record([(-0.018, 0.6e-6, ends[0]), (-0.1, 3.7e-6, ends[1])])
    expected = max(abs(ends[0] - 30e-6) / 30e-6, abs(ends[1] - 185e-6) / 185e-6) * 100
    assert measure.droop_pct(table) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("ends", [(29.1e-6, 29.7e-6), (29.7e-6, 29.1e-6)])
def test_droop_takes_worse_pair_of_one_case(ends):
    table = droop_record([(-0.018, 0.6e-6, ends[0]), (-0.018, 0.6e-6, ends[1])])
    assert measure.droop_figures(table) == {-18: pytest.approx(3.0, rel=1e-3)}


def test_droop_reads_only_the_settled_frame():
    table = droop_record([(-0.018, 0.6e-6, 30.6e-6, 15e-6), (-0.1, 3.7e-6, 185e-6, 90e-6)])
    assert measure.droop_figures(table) == {-18: pytest.approx(2.0, rel=1e-3),
                                            -100: pytest.approx(0.0, abs=1e-3)}


def test_droop_refuses_a_mixed_pair():
    frames = [plain(-0.018, inject=2, iabs=0.6e-6, balance_end=30e-6),
              plain(-0.02, inject=2, iabs=0.8e-6, balance_end=40e-6)]
    with pytest.raises(WaveformError, match="pair"):
        measure.droop_pct(record(frames))


def test_droop_refuses_an_odd_record():
    frames = droop_pair(-0.018, 0.6e-6, 30e-6) + [plain(-0.1, inject=2, iabs=3.7e-6, balance_end=185e-6)]
    with pytest.raises(WaveformError, match="pairs"):
        measure.droop_pct(record(frames))


def test_droop_without_reference_fails():
    with pytest.raises(WaveformError, match="IABS"):
        measure.droop_pct(droop_record([(-0.018, 0.0, 30e-6)]))


def test_droop_without_injection_fails():
    frames = [plain(-0.018, inject=2, iabs=0.6e-6, balance_end=30e-6), plain(-0.018, iabs=0.6e-6)]
    with pytest.raises(WaveformError, match="injection"):
        measure.droop_pct(record(frames))


def test_droop_without_probe_fails():
    table = droop_record([(-0.018, 0.6e-6, 30e-6)])
    del table["i(v.xdut.vprobe_bal)"]
    with pytest.raises(WaveformError, match="missing"):
        measure.droop_pct(table)


def test_post_prints_each_droop_case(tmp_path):
    write(droop_record([(-0.018, 0.6e-6, 29.4e-6), (-0.1, 3.7e-6, 185e-6)]), tmp_path / "droop.dat")
    figures = figures_of(run_post("droop", tmp_path))
    assert float(figures["droop_pct"]) == pytest.approx(2.0, abs=0.01)
    assert float(figures["droop_n18mv_pct"]) == pytest.approx(2.0, abs=0.01)
    assert float(figures["droop_n100mv_pct"]) == pytest.approx(0.0, abs=0.01)


def test_post_droop_fails_on_garbled_table(tmp_path):
    (tmp_path / "droop.dat").write_text(open(os.path.join(CASES, "garbled.dat")).read())
    result = run_post("droop", tmp_path)
    assert result.returncode != 0
    assert "droop_pct" not in result.stdout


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
    figures = figures_of(run_post("power", tmp_path))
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


# CORE RAIL SAG

def sagged_rail(first_frame, back_frame, back_at=30e-6, level=0.9):
    """The rail at VDD, down to level from 200 us into first_frame, and back
    at back_at into back_frame."""
    def extra(time):
        rail = np.full_like(time, VDD)
        start = 25e-6 + first_frame * 1e-3 + 200e-6
        back = 25e-6 + back_frame * 1e-3 + back_at
        rail[(time >= start) & (time < back)] = level
        return {"v(vdd_ip)": rail}
    return extra


def sag_record(differences, first_frame=1, back_frame=3, **keys):
    return record([plain(difference) for difference in differences],
                  extra=sagged_rail(first_frame, back_frame, **keys))


@pytest.mark.parametrize("last", [0.03, -0.03])
def test_sag_residual_two_frames_after_recovery(last):
    table = sag_record([0.0, 0.1, 0.2, 0.05, last, 0.3])
    assert measure.sag_residual_nc(table) == pytest.approx(3.0, rel=1e-6)


def test_sag_recovered_in_a_phase_skips_that_frame():
    table = sag_record([0.0, 0.1, 0.2, 0.05, 0.03, 0.07, 0.3], back_at=50e-6)
    assert measure.sag_residual_nc(table) == pytest.approx(7.0, rel=1e-6)


def test_sag_residual_needs_the_later_frames():
    with pytest.raises(WaveformError, match="needed"):
        measure.sag_residual_nc(sag_record([0.0, 0.1, 0.2, 0.05]))


def test_sag_residual_needs_a_sag():
    table = record([plain(0.2)] * 4, extra=lambda time: {"v(vdd_ip)": np.full_like(time, VDD)})
    with pytest.raises(WaveformError, match="no sag"):
        measure.sag_residual_nc(table)


def test_sag_residual_needs_the_recovery():
    table = sag_record([0.0, 0.1, 0.2, 0.05, 0.03], back_frame=9)
    with pytest.raises(WaveformError, match="not recovered"):
        measure.sag_residual_nc(table)


def test_sag_residual_needs_the_rail():
    with pytest.raises(WaveformError, match="missing"):
        measure.sag_residual_nc(record([plain(0.2)] * 4))


def test_post_sag_prints_both_figures(tmp_path):
    table = sag_record([0.0, 0.1, 0.2, 0.05, 0.04, 0.3])
    time = table["time"]
    table["i(vel)"] = table["i(vel)"] + np.where((time >= 1500e-6) & (time < 1700e-6), 5e-6, 0.0)
    write(table, tmp_path / "sag.dat")
    figures = figures_of(run_post("sag", tmp_path))
    assert float(figures["dc_charge_nc"]) == pytest.approx(1.0, rel=1e-2)
    assert float(figures["residual_nc"]) == pytest.approx(4.0, rel=1e-4)


# CONTROLLER RESET

def reset_request(frames_low, start=60e-6, length=17e-6):
    """rst_n high, and low for length from start into each frame listed."""
    def extra(time):
        request = np.full_like(time, VDD)
        for frame in frames_low:
            begin = 25e-6 + frame * 1e-3 + start
            request[(time >= begin) & (time < begin + length)] = 0.0
        return {"v(rstn)": request}
    return extra


def test_reset_residual_two_frames_after():
    table = record([plain(d) for d in (0.0, 0.2, 0.05, 0.02, 0.3)], extra=reset_request([1]))
    assert measure.reset_residual_nc(table) == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("third,fourth,worst", [(0.02, -0.06, 6.0), (-0.06, 0.02, 6.0)])
def test_reset_residual_takes_the_worse_reset(third, fourth, worst):
    table = record([plain(d) for d in (0.0, 0.2, 0.05, third, fourth)], extra=reset_request([1, 2]))
    assert measure.reset_residual_nc(table) == pytest.approx(worst, rel=1e-6)


def test_reset_outside_phase_one_is_not_counted():
    table = record([plain(d) for d in (0.0, 0.2, 0.05, 0.02)], extra=reset_request([1], start=300e-6))
    with pytest.raises(WaveformError, match="no frame"):
        measure.reset_residual_nc(table)


def test_reset_residual_needs_the_later_frames():
    table = record([plain(d) for d in (0.0, 0.2, 0.05)], extra=reset_request([1]))
    with pytest.raises(WaveformError, match="needed"):
        measure.reset_residual_nc(table)


def test_reset_residual_needs_the_request():
    with pytest.raises(WaveformError, match="missing"):
        measure.reset_residual_nc(record([plain(0.2)] * 4))


def test_post_reset_fails_on_a_garbled_table(tmp_path):
    (tmp_path / "reset.dat").write_text("time v(rstn)\n0 1.8\n1e-6 x\n")
    result = run_post("reset", tmp_path)
    assert result.returncode == 1


# DEAD ZONE

VDD = 1.8


def trial_table(upper, lower, steps=6):
    """The deck's search against known thresholds (volt): bisection between 10
    and 18 mV, and a second pass out to 6 or 22 mV when every trial fell on one
    side."""
    rows = []
    for sign, threshold in ((1, upper), (-1, lower)):
        low, high = 10e-3, 18e-3
        for attempt in range(2):
            for _ in range(steps):
                middle = 0.5 * (low + high)
                decided = middle > threshold
                up = VDD if sign > 0 and decided else 0.0
                down = VDD if sign < 0 and decided else 0.0
                rows.append((len(rows), sign * middle, up, down, VDD))
                if decided:
                    high = middle
                else:
                    low = middle
            if high > 17.99e-3:
                high = 22e-3
            elif low < 10.01e-3:
                low = 6e-3
            else:
                break
    data = np.array(rows)
    names = ["trial", "difference", "v(up)", "v(dn)", "v(vdd_ip)"]
    return {name: data[:, index] for index, name in enumerate(names)}


@pytest.mark.parametrize("upper,lower", [(0.014, 0.0105), (0.0105, 0.014), (0.0192, 0.0081)])
def test_thresholds_known_answer(upper, lower):
    found = measure.thresholds_mv(trial_table(upper, lower))
    assert found == pytest.approx((upper * 1e3, lower * 1e3), abs=0.07)


def test_thresholds_see_swapped_outputs():
    table = trial_table(0.014, 0.0105)
    table["v(up)"], table["v(dn)"] = table["v(dn)"].copy(), table["v(up)"].copy()
    with pytest.raises(WaveformError):
        measure.thresholds_mv(table)


def test_thresholds_fail_outside_the_bracket():
    with pytest.raises(WaveformError, match="bracket"):
        measure.thresholds_mv(trial_table(0.005, 0.014))
    with pytest.raises(WaveformError, match="bracket"):
        measure.thresholds_mv(trial_table(0.014, 0.030))


def test_thresholds_fail_when_both_outputs_high():
    table = trial_table(0.014, 0.012)
    table["v(dn)"][2] = VDD
    with pytest.raises(WaveformError, match="both"):
        measure.thresholds_mv(table)


def test_thresholds_fail_on_out_of_order_decisions():
    table = trial_table(0.014, 0.012)
    decided = np.nonzero(table["v(up)"] > 0)[0][0]
    table["v(up)"][decided] = 0.0
    undecided = np.nonzero((table["difference"] > 0) & (table["v(up)"] == 0))[0]
    table["v(up)"][undecided[0]] = VDD
    with pytest.raises(WaveformError):
        measure.thresholds_mv(table)


def test_thresholds_fail_on_a_coarse_search():
    with pytest.raises(WaveformError, match="known"):
        measure.thresholds_mv(trial_table(0.014, 0.012, steps=3))


def test_thresholds_need_the_rail():
    table = trial_table(0.014, 0.012)
    del table["v(vdd_ip)"]
    with pytest.raises(WaveformError):
        measure.thresholds_mv(table)


def write_trials(table, path):
    names = ["trial", "difference", "v(up)", "v(dn)", "v(vdd_ip)"]
    lines = [" ".join(names)]
    lines += [" ".join(f"{table[name][row]:.9g}" for name in names) for row in range(len(table["trial"]))]
    path.write_text("\n".join(lines) + "\n")


def test_post_prints_thresholds(tmp_path):
    write_trials(trial_table(0.0152, 0.0121), tmp_path / "deadzone.dat")
    figures = figures_of(run_post("deadzone", tmp_path))
    assert float(figures["upper_mv"]) == pytest.approx(15.2, abs=0.07)
    assert float(figures["lower_mv"]) == pytest.approx(12.1, abs=0.07)


def test_post_fails_on_a_short_trial_table(tmp_path):
    table = trial_table(0.0152, 0.0121)
    write_trials({name: values[:4] for name, values in table.items()}, tmp_path / "deadzone.dat")
    result = run_post("deadzone", tmp_path)
    assert result.returncode != 0
    assert "upper_mv" not in result.stdout


# MISMATCH SPREAD

def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"]
    for name, values in rows:
        lines += [f"{name},tt sample {20001 + index},{value},mV,schematic" for index, value in enumerate(values)]
    path.write_text("\n".join(lines) + "\n")


def test_spread_known_answer():
    figures = spread.summary([12.0, 14.0, 16.0])
    assert figures["mean"] == pytest.approx(14.0)
    assert figures["sd"] == pytest.approx(2.0)
    assert (figures["least"], figures["greatest"]) == (12.0, 16.0)


@pytest.mark.parametrize("first,second", [("deadzone_upper", "deadzone_lower"),
                                          ("deadzone_lower", "deadzone_upper")])
def test_spread_keeps_rows_apart(tmp_path, first, second):
    write_values(tmp_path / "values.csv", [(first, [13.0, 15.0]), (second, [10.0, 18.0])])
    rows = spread.read_values(tmp_path / "values.csv")
    assert spread.summary(rows[first])["sd"] == pytest.approx(math.sqrt(2.0))
    assert spread.summary(rows[second])["sd"] == pytest.approx(math.sqrt(32.0))


def test_spread_refuses_garbled_values():
    with pytest.raises(WaveformError):
        spread.read_values(os.path.join(CASES, "values_garbled.csv"))


def test_spread_refuses_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        spread.read_values(tmp_path / "values.csv")


def test_spread_refuses_one_value():
    with pytest.raises(WaveformError):
        spread.summary([14.0])


def test_spread_command_counts_samples(tmp_path):
    write_values(tmp_path / "values.csv", [("deadzone_upper", [13.0, 15.0]), ("deadzone_lower", [14.0])])
    environment = dict(os.environ, PYTHONPATH=ROOT)
    result = subprocess.run([sys.executable, "-m", "jalstim.spread", "2", str(tmp_path / "values.csv")],
                            env=environment, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "has 1 values" in result.stderr


def test_spread_command_prints_rows(tmp_path):
    write_values(tmp_path / "values.csv", [("deadzone_upper", [13.0, 15.0]), ("deadzone_lower", [12.0, 16.0])])
    environment = dict(os.environ, PYTHONPATH=ROOT)
    result = subprocess.run([sys.executable, "-m", "jalstim.spread", "2", str(tmp_path / "values.csv")],
                            env=environment, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert "deadzone_upper: 2 samples, 13.000 to 15.000, mean 14.000, sd 1.414" in result.stdout
    assert "deadzone_lower: 2 samples, 12.000 to 16.000, mean 14.000, sd 2.828" in result.stdout


# COMMAND

def test_post_prints_figures(tmp_path):
    write(record([plain(0.0, current=0.95e-3)]), tmp_path / "stim.dat")
    result = run_post("stim", tmp_path, SIGNOFF_ISTIM="1e-3")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split("=")
    assert name.strip() == "charge_error_pct"
    assert float(value) == pytest.approx(5.0, abs=0.01)


def test_post_fails_on_garbled_table(tmp_path):
    (tmp_path / "stim.dat").write_text(open(os.path.join(CASES, "garbled.dat")).read())
    result = run_post("stim", tmp_path, SIGNOFF_ISTIM="1e-3")
    assert result.returncode != 0
    assert "charge_error_pct" not in result.stdout


def test_post_fails_without_parameter(tmp_path):
    write(record([plain(0.0)]), tmp_path / "stim.dat")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_ISTIM"}
    environment.update(SIGNOFF_DIR=str(tmp_path), PYTHONPATH=ROOT)
    result = subprocess.run([sys.executable, "-m", "jalstim.post", "stim"], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0


# MODEL PARAMETERS

def test_droop_fractions_keep_their_sign():
    table = droop_record([(-0.018, 0.6e-6, 29.4e-6), (-0.1, 3.7e-6, 188.7e-6)])
    cases = measure.droop_fractions(table)
    assert [round(difference * 1e3) for difference, _ in cases] == [-18, -100]
    assert cases[0][1] == pytest.approx(0.02, abs=1e-4)
    assert cases[1][1] == pytest.approx(-0.02, abs=1e-4)


@pytest.mark.parametrize("difference", [0.02, -0.02])
def test_signed_charge_follows_the_electrode(difference):
    table = record([plain(difference)])
    frame = measure.frames(table)[0]
    assert measure.signed_charge_nc(table, frame) == pytest.approx(difference * 100, rel=1e-6)


@pytest.mark.parametrize("currents, expected", [((1.0e-3, 1.01e-3), 0.5e-9), ((1.01e-3, 1.0e-3), -0.5e-9)])
def test_bridge_charge_is_anodic_less_cathodic(currents, expected):
    table = record([{"difference": 0.0, "current1": currents[0], "current2": currents[1]}])
    assert measure.bridge_charge(table) == pytest.approx(expected, rel=0.01)


def test_bridge_charge_refuses_an_injecting_frame():
    with pytest.raises(WaveformError, match="without injection"):
        measure.bridge_charge(record([plain(0.05, inject=1)]))


def table_record(differences, gain=2e-3, hold=80e-6, period=200e-6, slope=0.0):
    """Engine frames with an injection of gain times the difference, in amperes,
    starting hold after each sampling pulse ends and falling by the fraction
    slope each second."""
    step = 0.1e-6
    time = np.arange(int(round((len(differences) * period + 20e-6) / step))) * step
    index = np.rint(time / step)

    def window(start, end):
        return ((index >= round(start / step)) & (index < round(end / step))).astype(float)

    difference = np.zeros_like(time)
    smp = np.zeros_like(time)
    inj = np.zeros_like(time)
    current = np.zeros_like(time)
    for k, value in enumerate(differences):
        start = k * period
        difference[(time >= start) & (time < start + period)] = value
        smp += window(start + 10e-6, start + 20e-6)
        pulse = window(start + 20e-6 + hold, start + 70e-6 + hold)
        inj += pulse
        current += (gain * abs(value) + 1e-6) * pulse * (1 - slope * (time - start - 20e-6 - hold))
    return {"time": time, "i(vbal)": current, "v(el)": 1.75 + difference,
            "v(elcom)": np.full_like(time, 1.75), "v(smp)": 5.0 * smp, "v(inj)": 5.0 * inj}


def test_balance_table_known_answer():
    difference, charge, droop = measure.balance_table(table_record([0.02, 0.05, -0.1, 0.0, 0.1]))
    assert difference == pytest.approx([-0.1, 0.0, 0.05, 0.1])
    assert charge == pytest.approx((2e-3 * np.abs(difference) + 1e-6) * 50e-6, rel=1e-3)
    assert droop[[0, 2, 3]] == pytest.approx(np.zeros(3), abs=1e-9)


def test_balance_table_droop_known_answer():
    # 0.1% a microsecond: 1.05% gone 10.5 us in, 4.85% 48.5 us in
    _, _, droop = measure.balance_table(table_record([0.02, 0.05, -0.1, 0.1], slope=1e3))
    expected = (0.0485 - 0.0105) / (1 - 0.0105) * 130 / 38
    assert droop == pytest.approx(np.full(3, expected), rel=0.01)


def test_balance_table_skips_the_settling_frame():
    difference, _, _ = measure.balance_table(table_record([0.3, 0.05, -0.1, 0.1]))
    assert 0.3 not in difference


def test_balance_table_refuses_phase1_timing():
    with pytest.raises(WaveformError, match="after the hold switch opens"):
        measure.balance_table(table_record([0.02, 0.05, -0.1, 0.1], hold=20e-6))


@pytest.mark.parametrize("differences", [[0.02, 0.05, -0.1], [0.02, 0.05, 0.0505, -0.1]])
def test_balance_table_refuses_too_few_points(differences):
    with pytest.raises(WaveformError):
        measure.balance_table(table_record(differences))


def test_balance_table_needs_its_columns():
    table = table_record([0.02, 0.05, -0.1, 0.1])
    del table["i(vbal)"]
    with pytest.raises(WaveformError, match="missing"):
        measure.balance_table(table)
