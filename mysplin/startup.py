"""Clock count and code of the conversion after each start-up ramp"""

import math
import os
import sys

from mysplin import codes


def clocks_to_valid(columns, supply):
    """For each reset release: rising clock edges from the first after it to VALID, both counted"""
    for name in ("v(clk)", "v(rst_n)", "v(valid)"):
        if name not in columns:
            raise ValueError(f"waveform has no {name}")
    time = columns["time"]
    releases = codes.crossings(time, columns["v(rst_n)"], supply, rising=True)
    if len(releases) == 0:
        raise ValueError("reset is never released")
    edges = codes.crossings(time, columns["v(clk)"], supply, rising=True)
    valids = codes.crossings(time, columns["v(valid)"], supply, rising=True)
    counts = []
    for release in releases:
        after = valids[valids > release]
        if len(after) == 0:
            raise ValueError(f"no VALID after the reset release at {release:.4e} s")
        # VALID leaves its flip-flop just after the edge that registers it
        counted = edges[(edges > release) & (edges <= after[0])]
        counts.append(len(counted))
    return counts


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
        results = codes.conversions(columns, supply)
    except (OSError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 2
    if len(results) != len(counts) or len(results) < 2:
        print(f"startup: {len(results)} conversions for {len(counts)} reset releases, 2 expected", file=sys.stderr)
        return 2
    for ramp, clocks, (x, breakpoints, code) in zip(("slow", "fast"), counts, results):
        expected = codes.expected_code(x, breakpoints)
        print(f"{ramp} ramp: x={x * 1e3:.2f} mV code={code} expected={expected}")
        print(f"clocks = {clocks}")
        print(f"code_error = {code - expected}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
