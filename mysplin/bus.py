"""Settling of the VREFL and VREFH buses in each trial of a conversion

Actions change on rising CLK edges and the comparator strobes on falling edges.
Clock 4's rising edge is the sampling instant (the array tops open). Each trial
starts at the edge that sets it, is decided at its strobe, and holds both buses
until the rising edge that sets the next trial:

    trial      start               strobe              held until
    coarse 1   clock 4 falling     clock 5 falling     clock 6 rising
    coarse 2   clock 6 rising      clock 7 falling     clock 8 rising
    fine 1     clock 8 rising      clock 9 falling     clock 10 rising
    fine k     clock 8+k rising    clock 8+k falling   clock 9+k rising (k = 2 to 5)

A bus's final level in a trial is its level just before the end of the hold.
The settling time runs from the trial's start until the bus stays within
TOLERANCE of that level up to the strobe, with no shorter window, and the
strobe error is the bus's distance from that level at the strobe. The strobe
itself kicks the buses by a few mV, which is over well before the hold ends
and does not count. A bus still away at its strobe counts the whole time to
the strobe.
"""

import numpy as np

from mysplin.codes import crossings

TOLERANCE = 0.5e-3
BEFORE_EDGE = 2e-9        # the final level is read this long before the hold ends
SAMPLE_TO_EDGE = 0.1e-6   # the tops open this long after clock 4's rising edge at most
EDGE_GRID = 20e-9         # a sampled wave may put the edge just after the instant
BUSES = (("L", "v(xdut.xcore.vrefl)"), ("H", "v(xdut.xcore.vrefh)"))
NEEDED = ["time", "v(clk)", "v(xdut.xcore.rst)"] + [name for _, name in BUSES]


def trial_windows(rising, falling, sample):
    """(name, start, strobe, hold end) of each trial of the conversion sampled at sample"""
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
        later = falling[(falling > rise(clock)) & (falling < rise(clock + 1))]
        if len(later) == 0:
            raise ValueError(f"conversion sampled at {sample:.4e} s has no falling edge of clock {clock}")
        return later[0]

    trials = [("coarse 1", fall(4), fall(5), rise(6)),
              ("coarse 2", rise(6), fall(7), rise(8)),
              ("fine 1", rise(8), fall(9), rise(10))]
    trials += [(f"fine {clock - 8}", rise(clock), fall(clock), rise(clock + 1)) for clock in range(10, 14)]
    return trials


def settled_after(time, values, start, stop, final, tolerance=TOLERANCE):
    """Time from start after which values stay within tolerance of final up to stop"""
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 2 or time[-1] < stop:
        raise ValueError(f"no samples between {start:.4e} s and {stop:.4e} s")
    window_time = np.append(time[inside], stop)
    window = np.append(values[inside], np.interp(stop, time, values))
    away = np.abs(window - final) > tolerance
    if not away.any():
        return 0.0
    last = np.flatnonzero(away)[-1]
    if last + 1 >= len(window_time):
        return stop - start
    return window_time[last + 1] - start


def settle_time(time, values, start, edge, tolerance=TOLERANCE):
    """Time from start until values stay within tolerance of their level just before edge"""
    end = edge - BEFORE_EDGE
    return settled_after(time, values, start, end, float(np.interp(end, time, values)), tolerance)


def trial_settling(time, values, start, strobe, end, tolerance=TOLERANCE):
    """(settling time from start, error at strobe) against the level just before end"""
    final_time = end - BEFORE_EDGE
    if not start < strobe < final_time:
        raise ValueError(f"trial at {start:.4e} s has its strobe outside its hold")
    if time[0] > start or time[-1] < final_time:
        raise ValueError(f"no samples between {start:.4e} s and {final_time:.4e} s")
    final = float(np.interp(final_time, time, values))
    error = float(np.interp(strobe, time, values)) - final
    return settled_after(time, values, start, strobe, final, tolerance), error


def conversion_settling(columns, supply):
    """For each conversion: (worst settling time, worst strobe error, [(trial, bus, time, error), ...])"""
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
        for trial, start, strobe, end in trial_windows(rising, falling, sample):
            for bus, name in BUSES:
                seconds, error = trial_settling(time, columns[name], start, strobe, end)
                rows.append((trial, bus, seconds, error))
        worst_time = max(row[2] for row in rows)
        worst_error = max((row[3] for row in rows), key=abs)
        results.append((worst_time, worst_error, rows))
    return results
