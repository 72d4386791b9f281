"""Code shift and supply range of the ripple bench"""

import math
import os
import sys

import numpy as np

from mysplin import codes


def summary(columns, supply, settle):
    """Code shifts against the first, quiet conversion, and the rail's range after settle"""
    if "v(vdd)" not in columns:
        raise ValueError("waveform has no v(vdd)")
    results = codes.conversions(columns, supply)
    if len(results) < 2:
        raise ValueError(f"{len(results)} conversions, at least 2 needed")
    reference = results[0][2]
    shifts = [code - reference for _, _, code in results[1:]]
    rail = columns["v(vdd)"][columns["time"] >= settle]
    if len(rail) == 0:
        raise ValueError("no supply samples after the settling time")
    return reference, shifts, float(rail.min()), float(rail.max())


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "converter_wave.txt")
    supply = float(os.environ.get("SIGNOFF_VDD", argv[2] if len(argv) > 2 else "nan"))
    if not math.isfinite(supply):
        print("ripple: no supply voltage (SIGNOFF_VDD)", file=sys.stderr)
        return 2
    try:
        reference, shifts, low, high = summary(codes.read_wave(path), supply, settle=2e-6)
    except (OSError, ValueError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 2
    print(f"quiet code {reference}, rippled codes {[reference + shift for shift in shifts]}")
    for shift in shifts:
        print(f"code_shift = {shift}")
    print(f"supply_pp_mv = {(high - low) * 1e3:.2f}")
    print(f"supply_min_v = {low:.4f}")
    print(f"supply_max_v = {high:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
