"""Clock count and code of the conversion after each start-up ramp"""

import math
import os
import sys

import numpy as np

from mysplin import codes


THERM_RESET = "v(xdut.xcore.thrst)"


def clocks_to_valid(columns, supply):
    """For each reset release: rising clock edges from clock 0 of the first conversion to VALID, both counted"""
    for name in ("v(clk)", "v(rst_n)", "v(valid)", THERM_RESET):
        if name not in columns:
            raise ValueError(f"waveform has no {name}")
    time = columns["time"]
    releases = codes.crossings(time, columns["v(rst_n)"], supply, rising=True)
    if len(releases) == 0:
        raise ValueError("reset is never released")
    edges = codes.crossings(time, columns["v(clk)"], supply, rising=True)
    valids = codes.crossings(time, columns["v(valid)"], supply, rising=True)
    openings = codes.crossings(time, columns[THERM_RESET], supply, rising=False)
    counts = []
    for release in releases:
        after = valids[valids > release]
        if len(after) == 0:
            raise ValueError(f"no VALID after the reset release at {release:.4e} s")
        valid = after[0]

        # Find clock 1, the edge that opens the thermometer reset, and step back one edge
        opened = openings[(openings > release) & (openings < valid)]
        if len(opened) == 0:
            raise ValueError(f"the thermometer reset never opens between the release at {release:.4e} s and VALID")
        before = edges[(edges > release) & (edges < opened[0])]
        if len(before) < 2:
            raise ValueError(f"no clock 0 between the release at {release:.4e} s and the thermometer reset opening")
        start = before[-2]

        # VALID leaves its flip-flop just after the edge that registers it
        counted = edges[(edges >= start) & (edges <= valid)]
        counts.append(len(counted))
    return counts


def release_latency(columns, supply):
    """Rising clock edges from each reset release to its first VALID, the VALID edge counted"""
    time = columns["time"]
    releases = codes.crossings(time, columns["v(rst_n)"], supply, rising=True)
    edges = codes.crossings(time, columns["v(clk)"], supply, rising=True)
    valids = codes.crossings(time, columns["v(valid)"], supply, rising=True)
    latencies = []
    for release in releases:
        after = valids[valids > release]
        if len(after) == 0:
            raise ValueError(f"no VALID after the reset release at {release:.4e} s")
        latencies.append(int(np.count_nonzero((edges > release) & (edges <= after[0]))))
    return latencies


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "startup_wave.txt")
    supply = float(os.environ.get("SIGNOFF_VDD", argv[2] if len(argv) > 2 else "nan"))
    if not math.isfinite(supply):
        print("startup: no supply voltage (SIGNOFF_VDD)", file=sys.stderr)
        return 2
    try:
        columns = codes.read_wave(path)
        counts = clocks_to_valid(columns, supply)
        latencies = release_latency(columns, supply)
        results = codes.conversions(columns, supply)
    except (OSError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 2
    if len(results) != len(counts) or len(results) < 2:
        print(f"startup: {len(results)} conversions for {len(counts)} reset releases, 2 expected", file=sys.stderr)
        return 2
    for ramp, clocks, latency, (x, breakpoints, code) in zip(("slow", "fast"), counts, latencies, results):
        expected = codes.expected_code(x, breakpoints)
        print(f"{ramp} ramp: x={x * 1e3:.2f} mV code={code} expected={expected}, VALID on edge {latency} after the release")
        print(f"clocks = {clocks}")
        print(f"code_error = {code - expected}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
