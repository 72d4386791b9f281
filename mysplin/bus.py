"""Settling of the VREFL and VREFH buses in each trial of a conversion

Actions change on rising CLK edges and the comparator strobes on every falling
edge. Clock 4's rising edge is the sampling instant (the array tops open). The
trials start at these edges:

    coarse 1   falling edge of clock 4: the P array joins the VREFL bus
    coarse 2   rising edge of clock 6: DAC L to B1 or B3
    fine 1     rising edge of clock 8: segment ends and the first fine trial
    fine 2..5  rising edges of clocks 10 to 13

Each trial is judged over the half clock that follows its start: a bus has
settled when it stays within TOLERANCE of its level just before the next CLK
edge. The figure is the longest such time over both buses and every trial of
the conversion; a bus still moving at that edge counts nearly the whole half
clock.
"""

import numpy as np

from mysplin.codes import crossings

TOLERANCE = 0.5e-3
BEFORE_EDGE = 2e-9        # the level is read this long before the next edge
SAMPLE_TO_EDGE = 0.1e-6   # the tops open this long after clock 4's rising edge at most
EDGE_GRID = 20e-9         # a sampled wave may put the edge just after the instant
BUSES = (("L", "v(xdut.xcore.vrefl)"), ("H", "v(xdut.xcore.vrefh)"))
NEEDED = ["time", "v(clk)", "v(xdut.xcore.rst)"] + [name for _, name in BUSES]


def trial_windows(rising, falling, sample):
    """(name, start, end) of each trial of the conversion sampled at sample"""
    before = np.flatnonzero(rising <= sample + EDGE_GRID)
    if len(before) == 0 or sample - rising[before[-1]] > SAMPLE_TO_EDGE:
        raise ValueError(f"sampling instant {sample:.4e} s follows no rising CLK edge")
    first = before[-1] - 4

    def rise(clock):
        index = first + clock
        if index < 0 or index >= len(rising):
            raise ValueError(f"conversion sampled at {sample:.4e} s has no rising edge of clock {clock}")
        return rising[index]

    def fall(clock):
        later = falling[falling > rise(clock)]
        if len(later) == 0:
            raise ValueError(f"conversion sampled at {sample:.4e} s has no falling edge of clock {clock}")
        return later[0]

    def next_edge(start):
        later = np.concatenate([rising[rising > start], falling[falling > start]])
        if len(later) == 0:
            raise ValueError(f"no CLK edge follows the trial at {start:.4e} s")
        return later.min()

    starts = [("coarse 1", fall(4)), ("coarse 2", rise(6)), ("fine 1", rise(8))]
    starts += [(f"fine {clock - 8}", rise(clock)) for clock in range(10, 14)]
    return [(name, start, next_edge(start)) for name, start in starts]


def settle_time(time, values, start, edge, tolerance=TOLERANCE):
    """Time from start until values stay within tolerance of their level just before edge"""
    end = edge - BEFORE_EDGE
    final = float(np.interp(end, time, values))
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {start:.4e} s and {end:.4e} s")
    window_time = time[inside]
    away = np.abs(values[inside] - final) > tolerance
    if not away.any():
        return 0.0
    last = np.flatnonzero(away)[-1]
    if last + 1 >= len(window_time):
        return end - start
    return window_time[last + 1] - start


def conversion_settling(columns, supply):
    """For each conversion: (worst settle time, [(trial, bus, settle time), ...])"""
    for name in NEEDED:
        if name not in columns:
            raise ValueError(f"waveform has no {name}")
    time = columns["time"]
    rising = crossings(time, columns["v(clk)"], supply, rising=True)
    falling = crossings(time, columns["v(clk)"], supply, rising=False)
    samples = crossings(time, columns["v(xdut.xcore.rst)"], supply, rising=False)
    results = []
    for sample in samples:
        rows = []
        for trial, start, edge in trial_windows(rising, falling, sample):
            for bus, name in BUSES:
                rows.append((trial, bus, settle_time(time, columns[name], start, edge)))
        results.append((max(row[2] for row in rows), rows))
    return results
