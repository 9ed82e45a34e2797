"""Synthetic frame records with known answers for the measurement tests."""

import numpy as np

from jalstim.measure import RIPPLE_CASES

STEP = 0.1e-6
VDD = 1.8


LAG = 0.2e-6   # the electrode current follows the phase signals through the shifters


def window(time, start, end):
    index = np.rint(time / STEP)
    return ((index >= round(start / STEP)) & (index < round(end / STEP))).astype(float)


def record(frames, vcm=1.75, extra=None):
    """frames: list of dicts with keys difference (V), current1 and current2
    (A, magnitude of the phase currents), inject (1 or 2 or 0), iabs (A),
    balance_end (A). Each frame lasts 1 ms and starts at 25 us."""
    length = 25e-6 + len(frames) * 1e-3 + 50e-6
    time = np.arange(int(round(length / STEP))) * STEP
    current = np.zeros_like(time)
    difference = np.zeros_like(time)
    ph1 = np.zeros_like(time)
    ph2 = np.zeros_like(time)
    smp = np.zeros_like(time)
    inj = np.zeros_like(time)
    iabs = np.zeros_like(time)
    balance = np.zeros_like(time)
    for index, frame in enumerate(frames):
        start = 25e-6 + index * 1e-3
        p1 = window(time, start + 40e-6, start + 90e-6)
        p2 = window(time, start + 100e-6, start + 150e-6)
        ph1 += p1
        ph2 += p2
        c1 = window(time, start + 40e-6 + LAG, start + 90e-6 + LAG)
        c2 = window(time, start + 100e-6 + LAG, start + 150e-6 + LAG)
        smp += window(time, start + 10e-6, start + 20e-6)
        current += -frame["current1"] * c1 + frame["current2"] * c2
        inside = (time >= start - 500e-6) & (time < start + 500e-6)
        difference[inside] = frame["difference"]
        if frame.get("inject") == 1:
            inj += p1
        if frame.get("inject") == 2:
            inj += p2
        iabs += frame.get("iabs", 0.0) * window(time, start + 5e-6, start + 30e-6)
        injecting = p1 if frame.get("inject") == 1 else p2
        balance += frame.get("balance_end", 0.0) * injecting
    elcom = np.full_like(time, vcm)
    table = {
        "time": time,
        "v(el)": elcom + difference,
        "v(elcom)": elcom,
        "v(ncap)": elcom + difference,
        "i(vel)": current,
        "v(ph1_a)": VDD * ph1,
        "v(ph2_a)": VDD * ph2,
        "v(smp_a)": VDD * smp,
        "v(inj_a)": VDD * inj,
        "i(v.xdut.vprobe_iabs)": iabs,
        "i(v.xdut.vprobe_bal)": balance,
    }
    if extra:
        table.update(extra(time))
    return table


def write(table, path):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


BURSTS = {"reference": (2, False), "plus": (1, True), "minus": (2, True)}   # phases, from tick 0


def rail(time, bursts, mvpp=50.0):
    """Core rail with a square on alternate samples over each (frame, phases,
    from tick 0) burst (the record is too coarse for 20 MHz)."""
    voltage = np.full_like(time, VDD)
    square = np.where(np.arange(time.size) % 2 == 0, 0.5, -0.5) * mvpp * 1e-3
    for index, phases, from_tick0 in bursts:
        start = 25e-6 + index * 1e-3 - 1e-6 + (0.0 if from_tick0 else 40e-6)
        end = 25e-6 + index * 1e-3 + (95e-6 if phases == 1 else 155e-6)
        inside = (time >= start) & (time < end)
        voltage[inside] += square[inside]
    return voltage


def ripple_run(case, noisy, extra, current, settling_extra=None, bursts=None, mvpp=50.0):
    """A settling frame and the measured frame of one case, with the extra
    phase current of the balance in each."""
    on, sign, _, _ = RIPPLE_CASES[case]
    frames = []
    for added in (extra if settling_extra is None else settling_extra, extra):
        frame = {"difference": 0.04 * sign, "current1": current, "current2": current}
        if on and sign > 0:
            frame.update(current1=current + added, inject=1)
        elif on:
            frame.update(current2=current + added, inject=2)
        frames.append(frame)
    if bursts is None:
        bursts = [(1,) + BURSTS[case]] if noisy else []
    return record(frames, extra=lambda time: {"v(vdd_ip)": rail(time, bursts, mvpp)})


def ripple_group(plus=80e-6, minus=80e-6, noisy_plus=None, noisy_minus=None, current=0.2e-3, **keys):
    """The six runs of one current, by (case, ripple on)."""
    extras = {("reference", False): 0.0, ("reference", True): 0.0,
              ("plus", False): plus, ("plus", True): plus if noisy_plus is None else noisy_plus,
              ("minus", False): minus, ("minus", True): minus if noisy_minus is None else noisy_minus}
    return {key: ripple_run(*key, extra, current, **keys) for key, extra in extras.items()}
