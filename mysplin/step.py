"""Settling of a reference bus after the largest thermometer steps

The step bench moves DAC L by 40 units down (code 48 to 8, when the units
8 to 31 leave VREFP) and later by 40 units up (code 16 to 56, when the units
48 to 55 join it). Each step is judged with no window: its settling time is the
last time the bus is more than 0.5 mV from the level that it holds 1.5 us after
the step.
"""

import os
import sys

import numpy as np

from mysplin.bus import BEFORE_EDGE, TOLERANCE, settle_time
from mysplin.codes import crossings, read_wave

HOLD = 1.5e-6             # the bus level is read this long after the step
STEP_UNITS = 40
LEVEL_LIMIT = 25e-3       # a bus this far from the ideal level has not followed the DAC
LEAD = 10e-9              # the level before a step is read this long ahead of its control edge
NEEDED = ["time", "v(vrefl)", "v(u16)", "v(u48)", "v(vrefp)", "v(vrefn)"]


def only_edge(time, values, supply, rising, name):
    edges = crossings(time, values, supply, rising=rising)
    if len(edges) != 1:
        raise ValueError(f"{name} has {len(edges)} {'rising' if rising else 'falling'} edges, not 1")
    return float(edges[0])


def step_settling(columns, supply):
    """{"fall": (seconds, step in volts), "rise": ...}"""
    for name in NEEDED:
        if name not in columns:
            raise ValueError(f"waveform has no {name}")
    time = columns["time"]
    bus = columns["v(vrefl)"]
    unit = (columns["v(vrefp)"][0] - columns["v(vrefn)"][0]) / 64
    starts = {
        "fall": (only_edge(time, columns["v(u16)"], supply, False, "v(u16)"), -STEP_UNITS),
        "rise": (only_edge(time, columns["v(u48)"], supply, True, "v(u48)"), STEP_UNITS),
    }
    results = {}
    for name, (start, units) in starts.items():
        end = start + HOLD
        if end > time[-1]:
            raise ValueError(f"the {name} step at {start:.4e} s ends after the run")
        before = float(np.interp(start - LEAD, time, bus))
        final = float(np.interp(end, time, bus))
        step = final - before
        if abs(step - units * unit) > LEVEL_LIMIT:
            raise ValueError(f"the {name} step moved the bus by {step * 1e3:.1f} mV, "
                             f"not {units * unit * 1e3:.1f} mV")
        seconds = settle_time(time, bus, start, end + BEFORE_EDGE, TOLERANCE)
        results[name] = (seconds, step)
    return results


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "refbuf_step_wave.txt")
    supply = float(os.environ.get("SIGNOFF_VDD", argv[2] if len(argv) > 2 else "nan"))
    if not np.isfinite(supply):
        print("step: no supply voltage (SIGNOFF_VDD)", file=sys.stderr)
        return 1
    try:
        results = step_settling(read_wave(path), supply)
    except (OSError, ValueError) as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    for name, (seconds, step) in results.items():
        print(f"step_{name}_mv = {step * 1e3:.2f}")
        print(f"settle_{name}_ns = {seconds * 1e9:.1f}")
    print(f"settle_ns = {max(seconds for seconds, _ in results.values()) * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
