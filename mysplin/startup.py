"""Clock count and code after each start-up ramp"""

import math
import os
import sys

import numpy as np

from mysplin import codes


def clocks_to_valid(columns, supply):
    """Rising clock edges from the first one after reset release to VALID, both counted"""
    for name in ("v(clk)", "v(rst_n)", "v(valid)"):
        if name not in columns:
            raise ValueError(f"waveform has no {name}")
    time = columns["time"]
    release = codes.crossings(time, columns["v(rst_n)"], supply, rising=True)
    if len(release) == 0:
        raise ValueError("reset is never released")
    edges = codes.crossings(time, columns["v(clk)"], supply, rising=True)
    edges = edges[edges > release[0]]
    valids = codes.crossings(time, columns["v(valid)"], supply, rising=True)
    if len(edges) == 0 or len(valids) == 0:
        raise ValueError("no clock edge or no VALID after reset release")
    # VALID leaves its flip-flop just after the edge that registers it
    counted = edges[edges <= valids[0]]
    return len(counted)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", argv[1] if len(argv) > 1 else "nan"))
    if not math.isfinite(supply):
        print("startup: no supply voltage (SIGNOFF_VDD)", file=sys.stderr)
        return 2
    for ramp in ("slow", "fast"):
        path = os.path.join(folder, f"startup_{ramp}.txt")
        try:
            columns = codes.read_wave(path)
            clocks = clocks_to_valid(columns, supply)
            results = codes.conversions(columns, supply)
        except (OSError, ValueError) as error:
            print(f"startup: {ramp} ramp: {error}", file=sys.stderr)
            return 2
        if not results:
            print(f"startup: {ramp} ramp: no conversion finished", file=sys.stderr)
            return 2
        x, breakpoints, code = results[0]
        expected = codes.expected_code(x, breakpoints)
        print(f"{ramp} ramp: x={x * 1e3:.2f} mV code={code} expected={expected}")
        print(f"clocks = {clocks}")
        print(f"code_error = {code - expected}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
