"""Expected codes and code errors of converter runs"""

import math
import os
import sys

import numpy as np

FULL_SCALE = 0.8
LINEAR_MAP = (16, 32, 48)
CODE_BITS = ["code6", "code5", "code4", "code3", "code2", "code1", "code0"]


def threshold(unit):
    """Input x at which unit k of the coarse scale starts"""
    return (unit / 32.0 - 1.0) * FULL_SCALE


def legal(breakpoints):
    b1, b2, b3 = breakpoints
    return b1 >= 8 and b2 - b1 >= 8 and b3 - b2 >= 8 and b3 <= 56


def effective_map(breakpoints):
    """The map the controller uses: an illegal one falls back to linear"""
    return tuple(breakpoints) if legal(breakpoints) else LINEAR_MAP


def ideal_code(x, breakpoints):
    """Code as a real number: 32 s plus the position inside segment s"""
    edges = (0,) + effective_map(breakpoints) + (64,)
    if x < threshold(0):
        return 0.0
    if x >= threshold(64):
        return 127.0
    for segment in range(4):
        low, high = threshold(edges[segment]), threshold(edges[segment + 1])
        if low <= x < high:
            return 32 * segment + 32 * (x - low) / (high - low)
    raise ValueError(f"input {x} falls in no segment")


def expected_code(x, breakpoints):
    return min(127, max(0, math.floor(ideal_code(x, breakpoints))))


def read_wave(path):
    """Columns of an ngspice wrdata file, by vector name, with time"""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise ValueError(f"{path}: no wrdata header")
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no samples")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable sample: {error}") from None
    if data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(header)} names")
    columns = {}
    for index, name in enumerate(header):
        if name != "time":
            columns[name.lower()] = data[:, index]
    columns["time"] = data[:, 0]
    return columns


def level(values, supply):
    return (np.asarray(values) > supply / 2).astype(int)


def crossings(time, values, supply, rising):
    """Times at which a logic waveform crosses half supply"""
    bits = level(values, supply)
    steps = np.flatnonzero(np.diff(bits) == (1 if rising else -1))
    return time[steps + 1]


def value_at(time, values, when):
    return float(np.interp(when, time, values))


def conversions(columns, supply):
    """(x, map, code) of each conversion: x at the sampling instant, code at VALID"""
    for name in ["time", "v(xp)", "v(xn)", "v(valid)", "v(xdut.xcore.rst)"] + [f"v({bit})" for bit in CODE_BITS]:
        if name not in columns:
            raise ValueError(f"waveform has no {name}")
    time = columns["time"]
    samples = crossings(time, columns["v(xdut.xcore.rst)"], supply, rising=False)
    valids = crossings(time, columns["v(valid)"], supply, rising=True)
    results = []
    for valid in valids:
        earlier = samples[samples < valid]
        if len(earlier) == 0:
            raise ValueError(f"VALID at {valid:.3e} s has no sampling instant before it")
        sample = earlier[-1]
        x = value_at(time, columns["v(xp)"], sample) - value_at(time, columns["v(xn)"], sample)
        read = valid + 0.5e-6
        code = 0
        for bit in CODE_BITS:
            code = 2 * code + int(value_at(time, columns[f"v({bit})"], read) > supply / 2)
        breakpoints = []
        for pin in ("bp1", "bp2", "bp3"):
            value = 0
            for weight in range(5, -1, -1):
                name = f"v({pin}_{weight})"
                if name not in columns:
                    raise ValueError(f"waveform has no {name}")
                value = 2 * value + int(value_at(time, columns[name], sample) > supply / 2)
            breakpoints.append(value)
        results.append((x, tuple(breakpoints), code))
    return results


def main(argv):
    """Codes of a converter run; with --bus, also the bus settling of each trial"""
    bus = "--bus" in argv[1:]
    argv = [argv[0]] + [arg for arg in argv[1:] if arg != "--bus"]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "converter_wave.txt")
    supply = float(os.environ.get("SIGNOFF_VDD", argv[2] if len(argv) > 2 else "nan"))
    if not math.isfinite(supply):
        print("codes: no supply voltage (SIGNOFF_VDD)", file=sys.stderr)
        return 2
    try:
        columns = read_wave(path)
        results = conversions(columns, supply)
        settling = bus_settling(columns, supply) if bus else []
    except (OSError, ValueError) as error:
        print(f"codes: {error}", file=sys.stderr)
        return 2
    if not results:
        print("codes: no conversion finished", file=sys.stderr)
        return 2
    for x, breakpoints, code in results:
        expected = expected_code(x, breakpoints)
        print(f"conversion x={x * 1e3:.2f} mV map={'/'.join(map(str, breakpoints))} code={code} expected={expected}")
        print(f"code_error = {code - expected}")
    if bus and len(settling) != len(results):
        print(f"codes: {len(settling)} sampling instants for {len(results)} conversions", file=sys.stderr)
        return 2
    for worst_time, worst_error, rows in settling:
        trials = ", ".join(f"{trial} {name} {seconds * 1e9:.0f} ns {error * 1e3:+.3f} mV"
                           for trial, name, seconds, error in rows)
        print(f"bus settling to 0.5 mV and error at the strobe: {trials}")
        print(f"bus_settle_ns = {worst_time * 1e9:.1f}")
        print(f"bus_strobe_error_mv = {worst_error * 1e3:.4f}")
    return 0


def bus_settling(columns, supply):
    from mysplin.bus import conversion_settling
    return conversion_settling(columns, supply)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
