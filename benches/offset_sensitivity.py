#!/usr/bin/env python3
"""Raw offset by contributor"""
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import offset  # noqa: E402
from mysplin import trim  # noqa: E402

# Pelgrom coefficients of the kit's mismatch model (V um), and the relative
# mismatch of a poly body (um) and of a MIM capacitor (um)
THRESHOLD = {
    "nfet_01v8": 3.356e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8": 5.856e-3,
    "pfet_01v8_lvt": 10.89e-3,
}
POLY = {"res_high_po_0p35": (2.06e-2, 0.35)}
MIM = 4.7e-3

# Contributors of the comparator: each has one or two sides, and a side is
# shifted as a whole. Trim tails each run alone, since their signs differ.
GROUPS = [
    ("input pair", [r"M1(_\d+|\[\d+\])?", r"M2(_\d+|\[\d+\])?"]),
    ("trim pairs", [r"MA\d(_\d+|\[\d+\])?|MAF", r"MB\d(_\d+|\[\d+\])?|MBF"]),
    ("trim tails", [r"MT\d(_\d+|\[\d+\])?|MTF"]),
    ("loads", [r"RLA", r"RLB"]),
    ("latch inputs", [r"MS1", r"MS2"]),
    ("latch NMOS", [r"MS3", r"MS4"]),
    ("latch PMOS", [r"MS5", r"MS6"]),
    ("latch resets", [r"MR1|MR3", r"MR2|MR4"]),
    ("latch capacitors", [r"CRA", r"CRB"]),
    ("latch buffers", [r"MBA[PN]", r"MBB[PN]"]),
]
SPLIT = {"trim tails"}

_INSTANCE = re.compile(r"^X(\S+)\s", re.IGNORECASE)


def comparator_lines(text):
    """Start and end line of the comparator subcircuit in a cells netlist."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(r"^\.subckt\s+comparator\s", line, re.I)), None)
    if start is None:
        raise ValueError("no comparator subcircuit in the netlist")
    end = next(index for index in range(start, len(lines)) if re.match(r"^\.ends", lines[index], re.I))
    return lines, start, end


def device(line):
    """Name, kind, sigma and area of one instance line"""
    name = _INSTANCE.match(line).group(1)
    values = dict((key.upper(), value) for key, value in re.findall(r"\b(W|L|nf)=([\d.eE+-]+)", line, re.I))
    model = re.search(r"sky130_fd_pr__(\S+)", line).group(1)
    width, length = float(values.get("W", "nan")), float(values.get("L", "nan"))
    if model in THRESHOLD:
        return name, "gate", THRESHOLD[model] / math.sqrt(width * length), width * length
    if model in POLY:
        slope, poly_width = POLY[model]
        return name, "length", slope / math.sqrt(poly_width * length), poly_width * length
    if model.startswith("cap_mim"):
        return name, "width", MIM / math.sqrt(width * length), width * length
    raise ValueError(f"no mismatch rule for {model} ({name})")


def shifted(text, names, scale=1.0):
    """The netlist with every named comparator device moved by scale times its own sigma."""
    lines, start, end = comparator_lines(text)
    added = []
    for index in range(start + 1, end):
        match = _INSTANCE.match(lines[index])
        if not match or match.group(1) not in names:
            continue
        name, kind, sigma, _ = device(lines[index])
        sigma *= scale
        fields = lines[index].split()
        if kind == "gate":
            # vector instances such as M1[3] give plain node names
            plain = re.sub(r"\W", "_", name.lower())
            gate = f"gate_{plain}"
            added.append(f"vshift_{plain} {gate} {fields[2]} dc {sigma:.6e}")
            fields[2] = gate
        else:
            key = "L" if kind == "length" else "W"
            fields = [re.sub(rf"^{key}=([\d.eE+-]+)$", lambda m: f"{key}={float(m.group(1)) * (1 + sigma):.8g}", field)
                      for field in fields]
        lines[index] = " ".join(fields)
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def sides(text):
    """Runs of every group: (group, names, weight), weight turning a side's shift into its variance"""
    lines, start, end = comparator_lines(text)
    devices = [device(line) for line in lines[start + 1:end] if _INSTANCE.match(line) and "sky130_fd_pr__" in line]
    runs = []
    for group, patterns in GROUPS:
        for pattern in patterns:
            members = [entry for entry in devices if re.fullmatch(pattern, entry[0])]
            if not members:
                raise ValueError(f"no device of {group} matches {pattern}")
            if group in SPLIT:
                runs += [(group, {name}, 1.0) for name, *_ in members]
                continue
            # each device moves by its own sigma, and its sensitivity goes with its area
            areas = [area for *_, area in members]
            weight = sum(areas) / sum(math.sqrt(area) for area in areas) ** 2
            runs.append((group, {name for name, *_ in members}, weight))
    return runs


def raw_offset(work, header, cells, vdd, vcm):
    offset.write_deck(work, header, cells, "", vdd, vcm, raw_only=True)
    log = offset.run_deck(work, echo=False)
    return trim.flip_point(trim.parse_trials(log, vdd / 2)[trim.ZERO_CODE])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sample", type=Path, help="run folder of one offset sample (header.spice, cells.spice)")
    parser.add_argument("out", type=Path)
    parser.add_argument("--vcm", type=float, default=0.9)
    parser.add_argument("--vdd", type=float, default=offset.TRIM_VDD)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--scale", type=float, default=4.0,
                        help="shift in device sigmas, above the search resolution; results are divided by it")
    args = parser.parse_args(argv)
    args.sample, args.out = args.sample.resolve(), args.out.resolve()

    # nominal header: no mismatch draws
    header = (args.sample / "header.spice").read_text()
    if "MC_MM_SWITCH=1" not in header:
        raise SystemExit(f"offset_sensitivity: {args.sample / 'header.spice'} has no mismatch switch")
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "header.spice").write_text(header.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))
    cells = (args.sample / "cells.spice").read_text()
    runs = sides(cells)
    print(f"offset_sensitivity: {len(runs)} runs and the nominal one", file=sys.stderr)

    def one(index):
        folder = args.out / f"run{index}"
        folder.mkdir(parents=True, exist_ok=True)
        names = set() if index < 0 else runs[index][1]
        (folder / "cells.spice").write_text(shifted(cells, names, args.scale))
        value = raw_offset(folder, args.out / "header.spice", folder / "cells.spice", args.vdd, args.vcm)
        label = "nominal" if index < 0 else f"{runs[index][0]}: {' '.join(sorted(names))}"
        print(f"offset_sensitivity: {label} flips at {value * 1e3:+.3f} mV", file=sys.stderr, flush=True)
        return value

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        values = list(pool.map(one, range(-1, len(runs))))
    nominal, shifts = values[0], values[1:]

    # variance at x of each group
    variance = {}
    for (group, _, weight), value in zip(runs, shifts):
        variance[group] = variance.get(group, 0.0) + weight * ((value - nominal) / args.scale) ** 2
    total = sum(variance.values())
    print(f"nominal_mv = {nominal * 1e3:.4f}")
    for group, value in variance.items():
        key = group.replace(" ", "_")
        print(f"sigma_mv.{key} = {math.sqrt(value) * 1e3:.4f}")
    for (group, names, _), value in zip(runs, shifts):
        print(f"shift_mv {group.replace(' ', '_')} {'+'.join(sorted(names))} {(value - nominal) / args.scale * 1e3:.4f}")
    print(f"sigma_mv.comparator = {math.sqrt(total) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
