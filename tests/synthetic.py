"""Synthetic frame records with known answers for the measurement tests."""

import numpy as np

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
