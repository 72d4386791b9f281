"""Model parameters from block runs, and figures of the model's records"""

import math
import re

import numpy as np

from mysplin import codes

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FINE_BITS = (4, 3, 2, 1, 0)


def read_figures(text, names):
    """Values printed as "name = value" by ngspice, for every one of names"""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"{match.group(1)} is not a number: {match.group(2)}") from None
            if not math.isfinite(value):
                raise ValueError(f"{match.group(1)} is {value}")
            found[match.group(1).lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no value printed for {', '.join(missing)}")
    return found


def read_sweep(path):
    """Scale and one vector of an ngspice wrdata file"""
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if rows and not _numbers(rows[0]):
        rows = rows[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two points")
    for row in rows:
        if len(row) != 2 or not _numbers(row):
            raise ValueError(f"{path}: unreadable point {' '.join(row)}")
    data = np.array(rows, dtype=float)
    return data[:, 0], data[:, 1]


def _numbers(row):
    try:
        return all(math.isfinite(float(item)) for item in row)
    except ValueError:
        return False


def fit_line(xs, ys):
    """Slope and intercept by least squares"""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    if len(xs) < 2 or len(xs) != len(ys) or np.ptp(xs) == 0:
        raise ValueError("a line needs two distinct points")
    slope, intercept = np.polyfit(xs, ys, 1)
    return float(slope), float(intercept)


def crossing(xs, ys):
    """The x at which y crosses zero, once, by linear interpolation"""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    signs = np.sign(ys)
    changes = np.flatnonzero(signs[:-1] * signs[1:] < 0)
    zeros = np.flatnonzero(signs == 0)
    if len(changes) + len(zeros) != 1:
        raise ValueError(f"{len(changes) + len(zeros)} zero crossings, expected one")
    if len(zeros):
        return float(xs[zeros[0]])
    index = changes[0]
    return float(xs[index] - ys[index] * (xs[index + 1] - xs[index]) / (ys[index + 1] - ys[index]))


def driver(xs, drive):
    """Driver gain and offset from VON - VOP against x"""
    gain, offset = fit_line(xs, drive)
    if not 0.8 < gain < 1.2:
        raise ValueError(f"driver gain {gain:.4f} is far from 1")
    return {"drv_gain": gain, "drv_offset": offset}


def thermometer(levels, vrefp, vrefn, vcm):
    """Gain about VCM and error at code 32 of one DAC, from its tops at codes 8, 32 and 56"""
    unit = (vrefp - vrefn) / 64
    gain = (levels[56] - levels[8]) / (48 * unit)
    if not 0.8 < gain < 1.2:
        raise ValueError(f"thermometer gain {gain:.4f} is far from 1")
    return gain, levels[32] - vcm


def buffer_offsets(levels, buses):
    """Bus minus DAC top at codes 8, 32 and 56, with the top levels"""
    return [(levels[code], buses[code] - levels[code]) for code in (8, 32, 56)]


def fine_shares(bit_steps, term_step, neg_step, bit_swing, term_swing, neg_swing):
    """Each unit's share of the top difference, from its step over the bottom's step

    The comparator's input pair couples the two tops, so a step on one array
    moves the other top too, and only the difference counts.
    """
    shares = {f"fine_share_{bit}": bit_steps[bit] / bit_swing for bit in FINE_BITS}
    shares["fine_share_term"] = term_step / term_swing
    shares["neg_share"] = neg_step / neg_swing
    total = sum(value for name, value in shares.items() if name.startswith("fine_share"))
    if not 0.4 < total <= 1.0:
        raise ValueError(f"fine shares add to {total:.4f}")
    for bit in FINE_BITS[1:]:
        ratio = shares[f"fine_share_{bit + 1}"] / shares[f"fine_share_{bit}"]
        if not 1.5 < ratio < 2.5:
            raise ValueError(f"bit {bit + 1} over bit {bit} is {ratio:.3f}")
    return shares


def comparator(sweeps, trim_far):
    """Offset at three common modes and trim step, from preamp output against input

    sweeps maps a name (cm_low, cm_mid, cm_high, trim_low, trim_high) to the
    input and preamp output of its sweep; trim_far is how far the far codes lie
    from code 32.
    """
    offsets = {name: crossing(*sweeps[name]) for name in ("cm_low", "cm_mid", "cm_high", "trim_low", "trim_high")}
    gain, _ = fit_line(*_near_zero(*sweeps["cm_mid"]))
    if gain == 0:
        raise ValueError("preamp has no gain")
    return {
        "cmp_offset_low": offsets["cm_low"],
        "cmp_offset_mid": offsets["cm_mid"],
        "cmp_offset_high": offsets["cm_high"],
        "cmp_trim_step": (offsets["trim_high"] - offsets["trim_low"]) / (2 * trim_far),
    }, abs(gain)


def _near_zero(xs, ys, points=3):
    """The points of a sweep closest to its zero crossing"""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    nearest = np.argsort(np.abs(ys))[:points]
    return xs[nearest], ys[nearest]


def write_parameters(path, parameters, header):
    with open(path, "w") as handle:
        handle.write(f"# {header}\n")
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9g}\n")


def ramp(start, stop, step):
    count = int(math.floor((stop - start) / step)) + 1
    return start + step * np.arange(count)


def sine(center, amplitude, count, cycles):
    if math.gcd(count, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples is not coherent")
    return center + amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count)


def transitions(breakpoints):
    """Ideal input x at which each code 1 to 127 starts"""
    edges = (0,) + codes.effective_map(breakpoints) + (64,)
    levels = []
    for code in range(1, 128):
        segment, fine = divmod(code, 32)
        low, high = codes.threshold(edges[segment]), codes.threshold(edges[segment + 1])
        levels.append(low + fine * (high - low) / 32)
    return np.array(levels)


def code_centre(code, breakpoints):
    """Middle of a code's input range, with the end codes taken one step wide"""
    edges = (0,) + codes.effective_map(breakpoints) + (64,)
    segment, fine = divmod(int(code), 32)
    low, high = codes.threshold(edges[segment]), codes.threshold(edges[segment + 1])
    return low + (fine + 0.5) * (high - low) / 32


def histogram(results, start, step, breakpoints):
    """DNL and INL in LSB of each code's own segment, from a ramp's codes

    The ramp starts at start and rises by step a conversion, so the number of
    conversions below code k places its transition in x. DNL covers codes 1 to
    126, INL the transitions of codes 1 to 127, against the transfer function.
    """
    results = np.asarray(results, dtype=int)
    if len(results) == 0:
        raise ValueError("no codes")
    if results.min() < 0 or results.max() > 127:
        raise ValueError("code out of range")
    hits = np.bincount(results, minlength=128)
    if hits[0] == 0 or hits[127] == 0:
        raise ValueError("the ramp does not cover both end codes")
    ideal = transitions(breakpoints)
    widths = np.diff(ideal)
    below = np.cumsum(hits)[:-1]
    measured = start + step * (below - 0.5)
    lsb = np.empty(127)
    lsb[:-1] = widths
    lsb[-1] = widths[-1]
    inl = (measured - ideal) / lsb
    dnl = hits[1:127] * step / widths - 1
    return dnl, inl, hits


def sndr_db(results, breakpoints, cycles):
    """SNDR of a coherent sine from its codes, each taken at the middle of its range"""
    values = np.array([code_centre(code, breakpoints) for code in results])
    count = len(values)
    if count < 64 or not 0 < cycles < count // 2:
        raise ValueError("record too short for its cycles")
    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if rest <= 0:
        return math.inf
    return float(10 * math.log10(signal / rest))


def read_codes(text):
    """Codes printed by the model bench, one "code N" line a conversion"""
    results = []
    for line in text.splitlines():
        if line.startswith("code "):
            fields = line.split()
            if len(fields) != 2 or not fields[1].isdigit():
                raise ValueError(f"unreadable code line: {line}")
            results.append(int(fields[1]))
    if not results:
        raise ValueError("no codes")
    return results


def pair_conversions(results, inputs, breakpoints, tolerance=1e-3):
    """Code of the conversion that sampled each input, from (x, map, code) of a transistor run"""
    found = []
    for x in inputs:
        matches = [code for sampled, used, code in results if abs(sampled - x) < tolerance and tuple(used) == tuple(breakpoints)]
        if not matches:
            raise ValueError(f"no conversion of x = {x * 1e3:+.1f} mV in map {'/'.join(map(str, breakpoints))}")
        found.append(matches[0])
    return found
