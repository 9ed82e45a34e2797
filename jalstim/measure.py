"""Figures of the whole-circuit benches, from the tables that the decks write."""

from dataclasses import dataclass

import numpy as np

from .waveforms import WaveformError, column, integral, pulses, value_at

ELECTRODE_FARAD = 100e-9
PHASE_SECONDS = 50e-6
PHASE_GUARD = 5e-6        # switch and sink tails after the phase signal falls
SETTLE_AFTER_PHASE = 20e-6
COPY_RATIO = 50           # balance transistor over the hold diode
TICK = 10e-6
TIMING_TOLERANCE = 1e-6


@dataclass
class Frame:
    phase1: tuple
    phase2: tuple
    sample_end: float
    charge1: float       # cathodic charge out of EL, coulomb
    charge2: float       # anodic charge into EL, coulomb
    difference: float    # EL minus ELCOM when the hold switch opens, volt
    elcom: float         # ELCOM when the hold switch opens, volt
    injected1: bool
    injected2: bool


def frames(table):
    time = column(table, "time")
    current = column(table, "i(vel)")
    phase1 = pulses(time, column(table, "v(ph1_a)"))
    phase2 = pulses(time, column(table, "v(ph2_a)"))
    samples = pulses(time, column(table, "v(smp_a)"))
    inject = pulses(time, column(table, "v(inj_a)")) if "v(inj_a)" in table else []
    result = []
    for start1, end1 in phase1:
        second = [p for p in phase2 if p[0] > end1]
        before = [s for s in samples if s[1] < start1]
        if not second or not before:
            continue
        start2, end2 = second[0]
        if end2 + PHASE_GUARD > time[-1]:
            continue
        sample_end = before[-1][1]
        check_timing(start1, end1, start2, end2, sample_end)
        charge1 = -integral(time, current, start1, end1 + PHASE_GUARD)
        charge2 = integral(time, current, start2, end2 + PHASE_GUARD)
        difference = (value_at(time, column(table, "v(el)"), sample_end)
                      - value_at(time, column(table, "v(elcom)"), sample_end))
        elcom = value_at(time, column(table, "v(elcom)"), sample_end)
        injected1 = any(start1 - 1e-6 < s < end1 for s, _ in inject)
        injected2 = any(start2 - 1e-6 < s < end2 for s, _ in inject)
        result.append(Frame((start1, end1), (start2, end2), sample_end, charge1, charge2,
                            difference, elcom, injected1, injected2))
    return result


def check_timing(start1, end1, start2, end2, sample_end):
    """A frame whose phases do not follow the sequencer's table is void."""
    spans = {
        "phase 1": (end1 - start1, 5 * TICK),
        "phase 2": (end2 - start2, 5 * TICK),
        "interphase gap": (start2 - end1, TICK),
        "hold to phase 1": (start1 - sample_end, 2 * TICK),
    }
    for name, (found, expected) in spans.items():
        if abs(found - expected) > TIMING_TOLERANCE:
            raise WaveformError(
                f"void frame at {start1:.6g} s: {name} lasts {found * 1e6:.2f} us, not {expected * 1e6:.0f} us")


def need_frames(found, count):
    if len(found) < count:
        raise WaveformError(f"{len(found)} whole frames in the record, {count} needed")
    return found[:count]


def residual_nc(table, cycles=6):
    """Electrode charge after the last phase of the given cycle, magnitude."""
    return charge_after_nc(table, need_frames(frames(table), cycles)[-1])


def charge_after_nc(table, frame):
    """Electrode charge once the frame's phase 2 has settled, magnitude."""
    time = column(table, "time")
    when = frame.phase2[1] + SETTLE_AFTER_PHASE
    voltage = (value_at(time, column(table, "v(ncap)"), when)
               - value_at(time, column(table, "v(elcom)"), when))
    return abs(voltage) * ELECTRODE_FARAD * 1e9


def charge_error_pct(table, istim):
    """Largest error of either phase's charge against istim times 50 us."""
    if istim <= 0:
        raise WaveformError("stimulation current must be positive")
    first = need_frames(frames(table), 1)[0]
    target = istim * PHASE_SECONDS
    return max(abs(first.charge1 - target), abs(first.charge2 - target)) / target * 100.0


def stimulation_charge(frame):
    """Charge of the phase that carries no balance in this frame."""
    return frame.charge2 if frame.difference >= 0 else frame.charge1


def check_same_current(group, tolerance=0.01):
    """Frames compared with each other must run at one stimulation current."""
    charges = [stimulation_charge(frame) for frame in group]
    if max(charges) - min(charges) > tolerance * max(charges):
        raise WaveformError(
            "frames of one group ran at different stimulation currents: "
            + ", ".join(f"{charge * 1e9:.3f} nC" for charge in charges))


def injecting_charge(frame):
    """Charge of the phase that carries the balance: phase 1 for EL above
    ELCOM, phase 2 for EL below."""
    return frame.charge1 if frame.difference >= 0 else frame.charge2


def slope_ua_per_mv(small, large):
    """Balance transconductance from two frames of one sign at one stimulation
    current, uA/mV. The stimulation charge of the injecting phase is the same in
    both, so it drops out of the slope."""
    delta_v = abs(large.difference) - abs(small.difference)
    if (small.difference >= 0) != (large.difference >= 0) or abs(delta_v) < 1e-3:
        raise WaveformError("slope needs two differences of one sign, 1 mV or more apart")
    delta_q = injecting_charge(large) - injecting_charge(small)
    return delta_q / PHASE_SECONDS / delta_v * 1e-3 * 1e6


def check_common_mode(found, vcm, tolerance=10e-3):
    """A gm run is void when ELCOM misses vcm at the hold switch opening."""
    for frame in found:
        if abs(frame.elcom - vcm) > tolerance:
            raise WaveformError(
                f"void run: ELCOM {frame.elcom:.4f} V at {frame.sample_end:.6g} s, vcm {vcm} V")


def gm_figures(table, vcm):
    """Slopes for each sign and stimulation current.

    The record holds, for each current, frames with bal_en high at +25, +50,
    -25 and -50 mV. A frame that does not inject in the phase of its sign
    voids the run."""
    found = need_frames(frames(table), 8)
    check_common_mode(found, vcm)
    slopes = {}
    for label, group in (("200u", found[0:4]), ("1m", found[4:8])):
        check_same_current(group)
        for frame in group:
            if not (frame.injected1 if frame.difference >= 0 else frame.injected2):
                raise WaveformError(f"void run: no injection in the frame at {frame.phase1[0]:.6g} s")
        plus25, plus50, minus25, minus50 = group
        slopes[f"pos_{label}"] = slope_ua_per_mv(plus25, plus50)
        slopes[f"neg_{label}"] = slope_ua_per_mv(minus25, minus50)
    return slopes


def ripple_mvpp(table, frame, phases=1, from_tick0=True):
    """Smallest peak-to-peak of the core rail in any tick from tick 0 (or from
    the start of phase 1) to the end of phase 1 (or of phase 2 with phases=2),
    and the largest."""
    time = column(table, "time")
    rail = column(table, "v(vdd_ip)")
    start = frame.phase1[0] - (4 * TICK if from_tick0 else 0.0)
    end = frame.phase1[1] if phases == 1 else frame.phase2[1]
    amplitudes = []
    for begin in np.arange(start, end - TICK / 2, TICK):
        inside = (time >= begin) & (time <= min(begin + TICK, end))
        if not inside.any():
            raise WaveformError(f"no rail samples at {begin:.6g} s")
        amplitudes.append(float(rail[inside].max() - rail[inside].min()) * 1e3)
    return min(amplitudes), max(amplitudes)


RIPPLE_CASES = {
    # case: (bal_en, sign of the difference, phases under ripple, from tick 0)
    "reference": (False, +1, 2, False),
    "plus": (True, +1, 1, True),
    "minus": (True, -1, 2, True),
}
RIPPLE_SETTLING = 1       # frames of the case without ripple ahead of the measured one


def ripple_frame(table, case, noisy, least_mvpp=40.0, most_quiet_mvpp=10.0):
    """The measured frame of one ripple run. A frame of the run whose sign,
    injection or rail differs from the plan for its case voids the run."""
    balance, sign, phases, from_tick0 = RIPPLE_CASES[case]
    found = need_frames(frames(table), RIPPLE_SETTLING + 1)
    for index, frame in enumerate(found):
        where = f"{case} frame at {frame.phase1[0]:.6g} s"
        if (frame.difference >= 0) != (sign > 0):
            raise WaveformError(f"{where}: difference {frame.difference * 1e3:.1f} mV has the wrong sign")
        injected = frame.injected1 or frame.injected2
        if injected != balance:
            raise WaveformError(f"{where}: injection {'missing' if balance else 'with bal_en low'}")
        measured = index == RIPPLE_SETTLING
        if noisy and measured:
            least, _ = ripple_mvpp(table, frame, phases, from_tick0)
            if least < least_mvpp:
                raise WaveformError(f"{where}: {least:.1f} mVpp of ripple in one tick, {least_mvpp} expected")
        else:
            _, most = ripple_mvpp(table, frame, 2, True)
            if most > most_quiet_mvpp:
                raise WaveformError(f"{where}: {most:.1f} mVpp on a quiet rail")
    return found[RIPPLE_SETTLING]


def ripple_shifts_pct(group, label, **limits):
    """Change of the balance charge with ripple on, for each sign at one
    stimulation current.

    group holds the table of each run by (case, ripple on): bal_en low at
    +40 mV, bal_en high at +40 and -40 mV, each with and without ripple on its
    measured frame, from tick 0 through the injecting phase and through both
    phases in the bal_en low frame. The balance charge is that of the
    injecting phase less the same phase of the bal_en low frame under the same
    rail."""
    measured = {}
    for case in RIPPLE_CASES:
        for noisy in (False, True):
            if (case, noisy) not in group:
                raise WaveformError(f"no {'ripple' if noisy else 'quiet'} run of the {case} case ({label})")
            measured[case, noisy] = ripple_frame(group[case, noisy], case, noisy, **limits)
    check_same_current(list(measured.values()))
    shifts = {}
    for sign, case, phase in (("pos", "plus", "charge1"), ("neg", "minus", "charge2")):
        quiet, noisy = (getattr(measured[case, on], phase) - getattr(measured["reference", on], phase)
                        for on in (False, True))
        if quiet <= 0:
            raise WaveformError(f"no balance charge without ripple ({sign}, {label})")
        shifts[f"{sign}_{label}"] = abs(noisy - quiet) / quiet * 100.0
    return shifts


def mean_over(time, signal, start, end):
    return integral(time, signal, start, end) / (end - start)


def droop_fractions(table, copy_ratio=COPY_RATIO, span=1e-6, margin=0.2e-6, tolerance=2e-3):
    """Fall of the balance current over the hold for each case of the record,
    as (difference in volt, fraction), the fraction positive where the current
    fell.

    The record holds pairs of frames at one difference. The first frame of a
    pair follows power-up or another case and only settles the copier, so the
    second is read: copy_ratio times IABS in the last microsecond before the
    hold switch opens, against the balance current in the last microsecond of
    the injecting phase. Both are averaged, because a probe current can ring
    from one time step to the next."""
    time = column(table, "time")
    iabs = column(table, "i(v.xdut.vprobe_iabs)")
    balance = column(table, "i(v.xdut.vprobe_bal)")
    found = frames(table)
    if len(found) < 2 or len(found) % 2:
        raise WaveformError(f"{len(found)} whole frames in the record, pairs of frames needed")
    cases = []
    for settling, frame in zip(found[0::2], found[1::2]):
        if abs(settling.difference - frame.difference) > tolerance:
            raise WaveformError(
                f"frames of a pair at {settling.difference * 1e3:.1f} and {frame.difference * 1e3:.1f} mV")
        injected = frame.injected2 if frame.difference < 0 else frame.injected1
        if not injected:
            raise WaveformError(f"no injection in the frame at {frame.sample_end:.6g} s")
        window = frame.phase2 if frame.difference < 0 else frame.phase1
        opening = frame.sample_end - margin
        reference = copy_ratio * mean_over(time, iabs, opening - span, opening)
        end = mean_over(time, balance, window[1] - margin - span, window[1] - margin)
        if reference <= 0:
            raise WaveformError("no IABS current at the hold switch opening")
        cases.append((frame.difference, (reference - end) / reference))
    return cases


def droop_figures(table, **keys):
    """Droop of the balance current for each case, in percent, keyed by the
    difference in whole millivolts (the worse pair where two share one)."""
    droops = {}
    for difference, fraction in droop_fractions(table, **keys):
        key = round(difference * 1e3)
        droop = abs(fraction) * 100.0
        droops[key] = max(droop, droops.get(key, droop))
    return droops


def droop_pct(table, **keys):
    """Worst droop over the cases of the record."""
    return max(droop_figures(table, **keys).values())


def average_power_uw(table, start, end, pairs):
    """Average of the sum of supply power over [start, end].

    pairs: (voltage column, current column) for each supply, the current
    being that of a 0 V ammeter whose positive node faces the supply."""
    time = column(table, "time")
    total = 0.0
    for voltage, current in pairs:
        power = column(table, voltage) * column(table, current)
        total += integral(time, power, start, end)
    return total / (end - start) * 1e6


def bridge_bias_power_uw(table, start, end, voltage="v(vddh_ip)", current="i(vsup_h)"):
    """Average VDDH power over [start, end] less the power of the electrode
    current in the phases (stimulation and balance), which VDDH also carries.
    What is left is the bridge's bias, its shifters and its switch drive."""
    time = column(table, "time")
    supply = column(table, voltage)
    electrode = np.abs(column(table, "i(vel)"))
    total = integral(time, supply * column(table, current), start, end)
    windows = sorted(pulses(time, column(table, "v(ph1_a)"))
                     + pulses(time, column(table, "v(ph2_a)")))
    inside = [(max(begin, start), min(finish + PHASE_GUARD, end)) for begin, finish in windows
              if finish + PHASE_GUARD > start and begin < end]
    if not inside:
        raise WaveformError("no phase in the power window")
    for begin, finish in inside:
        total -= integral(time, supply * electrode, begin, finish)
    return total / (end - start) * 1e6


def charge_outside_phases_nc(table, guard=2e-6):
    """Charge through the electrode outside the phase windows, absolute."""
    time = column(table, "time")
    current = abs(column(table, "i(vel)"))
    windows = sorted(pulses(time, column(table, "v(ph1_a)"))
                     + pulses(time, column(table, "v(ph2_a)")))
    total = 0.0
    start = float(time[0])
    for begin, end in windows:
        if begin > start:
            total += integral(time, current, start, begin)
        start = max(start, end + guard)
    if start < time[-1]:
        total += integral(time, current, start, float(time[-1]))
    return total * 1e9


def frames_low_in_phase1(table, name):
    """The record's frames, and the indices of those in whose phase 1 the
    signal falls under half of its peak."""
    time = column(table, "time")
    signal = column(table, name)
    level = 0.5 * float(signal.max())
    found = frames(table)
    low = []
    for index, frame in enumerate(found):
        inside = (time >= frame.phase1[0]) & (time <= frame.phase1[1])
        if inside.any() and float(signal[inside].min()) < level:
            low.append(index)
    return found, low


def dip_residual_nc(table, frames_after=2):
    """Residual charge a given number of frames after the frame whose phase 1
    holds a dip of the core rail, magnitude. The dip is where v(vdd_ip) falls
    under half of its peak."""
    found, dipped = frames_low_in_phase1(table, "v(vdd_ip)")
    if len(dipped) != 1:
        raise WaveformError(f"{len(dipped)} frames with a core rail dip in phase 1, 1 expected")
    return charge_after_nc(table, need_frames(found, dipped[0] + frames_after + 1)[-1])


def sag_residual_nc(table, frames_after=2, recovered=0.98):
    """Residual charge after the given number of whole frames that start once
    the core rail is back from its sag, magnitude. The rail has sagged where
    v(vdd_ip) lies under `recovered` times its value at the start of the
    record, and it is back after the last such sample."""
    time = column(table, "time")
    rail = column(table, "v(vdd_ip)")
    nominal = float(rail[0])
    if nominal <= 0:
        raise WaveformError("the core rail starts at 0 V, so no sag can be told from a power-up")
    low = np.nonzero(rail < recovered * nominal)[0]
    if low.size == 0:
        raise WaveformError("no sag of the core rail in the record")
    if low[-1] == rail.size - 1:
        raise WaveformError("the core rail has not recovered by the end of the record")
    back = float(time[low[-1] + 1])
    later = [frame for frame in frames(table) if frame.phase1[0] > back]
    if len(later) < frames_after:
        raise WaveformError(f"{len(later)} whole frames after the rail recovered, {frames_after} needed")
    return charge_after_nc(table, later[frames_after - 1])


def reset_residual_nc(table, frames_after=2):
    """Largest residual charge a given number of frames after each frame whose
    phase 1 sees the controller's reset (v(rstn) low), magnitude."""
    found, reset = frames_low_in_phase1(table, "v(rstn)")
    if not reset:
        raise WaveformError("no frame with the reset asserted in phase 1")
    return max(charge_after_nc(table, need_frames(found, index + frames_after + 1)[-1])
               for index in reset)


def thresholds_mv(table, resolution_mv=0.15):
    """Dead-zone thresholds from a table of single-frame trials: the electrode
    difference of each trial and UP, DN and the core rail when the sequencer
    reads them. Each threshold lies between the largest undecided and the
    smallest decided difference of its sign, which must be closer than
    resolution_mv. The lower threshold is returned as a magnitude."""
    difference = column(table, "difference")
    up = column(table, "v(up)")
    down = column(table, "v(dn)")
    level = 0.5 * column(table, "v(vdd_ip)")
    found = []
    for sign, decision, other, name in ((1, up, down, "UP"), (-1, down, up, "DN")):
        trials = sign * difference > 0
        if np.any(trials & (other > level)):
            raise WaveformError(f"both outputs high in a trial for {name}")
        size = sign * difference[trials] * 1e3
        decided = decision[trials] > level[trials]
        if not np.any(decided) or np.all(decided):
            raise WaveformError(f"{name} trials do not bracket a threshold")
        below = float(np.max(size[~decided]))
        above = float(np.min(size[decided]))
        if below >= above:
            raise WaveformError(f"{name} decided at {above:.3f} mV but not at {below:.3f} mV")
        if above - below > resolution_mv:
            raise WaveformError(f"{name} threshold only known to {above - below:.3f} mV")
        found.append(0.5 * (below + above))
    return found[0], found[1]


def signed_charge_nc(table, frame):
    """Electrode charge once the frame's phase 2 has settled, EL side positive."""
    time = column(table, "time")
    when = frame.phase2[1] + SETTLE_AFTER_PHASE
    voltage = (value_at(time, column(table, "v(ncap)"), when)
               - value_at(time, column(table, "v(elcom)"), when))
    return voltage * ELECTRODE_FARAD * 1e9


def bridge_charge(table):
    """Net charge that one frame of the bridge leaves on the electrode, EL side
    positive: the anodic phase-2 charge less the cathodic phase-1 charge."""
    first = need_frames(frames(table), 1)[0]
    if first.injected1 or first.injected2:
        raise WaveformError("the bridge's own charge needs a frame without injection")
    return first.charge2 - first.charge1


def balance_table(table, settling=1, hold=8 * TICK, guard=2e-6, settle=10e-6, span=1e-6,
                  margin=1e-6, hold_seconds=13 * TICK):
    """Balance charge of each frame's injection, coulomb, against the electrode
    difference when the hold switch opens, volt, sorted by difference, with
    the droop of each: the fall of the balance current from settle after the
    injection starts to margin before it ends, as a fraction of the current,
    scaled to the hold_seconds from the opening to the end of phase 2. Both
    currents are averages over span.

    Every injection must start the given hold time after its frame's hold
    switch opens. The first frames settle the engine after power-up and are
    left out."""
    time = column(table, "time")
    current = column(table, "i(vbal)")
    difference = column(table, "v(el)") - column(table, "v(elcom)")
    samples = pulses(time, column(table, "v(smp)"))
    injections = pulses(time, column(table, "v(inj)"))
    points = []
    for start, end in injections:
        before = [s for s in samples if s[1] < start]
        if not before:
            raise WaveformError(f"injection at {start:.6g} s has no sample before it")
        opening = before[-1][1]
        if abs(start - opening - hold) > TIMING_TOLERANCE:
            raise WaveformError(
                f"injection at {start:.6g} s starts {(start - opening) * 1e6:.2f} us after the hold switch opens")
        if end + guard > time[-1]:
            raise WaveformError(f"injection at {start:.6g} s runs past the record")
        early = mean_over(time, current, start + settle, start + settle + span)
        late = mean_over(time, current, end - margin - span, end - margin)
        if early <= 0:
            raise WaveformError(f"no balance current in the injection at {start:.6g} s")
        droop = (early - late) / early * hold_seconds / (end - margin - start - settle - span)
        points.append((value_at(time, difference, opening), integral(time, current, start, end + guard), droop))
    points = points[settling:]
    if len(points) < 3:
        raise WaveformError(f"{len(points)} table points, at least 3 needed")
    points.sort()
    differences = np.array([point[0] for point in points])
    if np.any(np.diff(differences) < 1e-3):
        raise WaveformError("two table points less than 1 mV apart")
    return differences, np.array([point[1] for point in points]), np.array([point[2] for point in points])
