"""Offset figures of a long mismatch run"""

import math
import re
import sys
from pathlib import Path

SINGLE = ("raw_mv", "trimmed_mv", "trim_code", "trim_step_mv")
REPEATED = {"ends_mv": 2, "held_mv": 2}
LAST_CODE = 63
DRIVER = "driver and fine arrays"

_FIGURE = re.compile(r"^([a-z_]+)\s*=\s*(\S+)\s*$")


def parse_sample(text):
    """Figures that the offset bench printed for one sample"""
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line.strip())
        if not match or match.group(1) not in SINGLE + tuple(REPEATED):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"garbled figure: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"figure is not finite: {line.strip()!r}")
        figures.setdefault(match.group(1), []).append(value)
    for name in SINGLE:
        if len(figures.get(name, [])) != 1:
            raise ValueError(f"{name} printed {len(figures.get(name, []))} times, once expected")
        figures[name] = figures[name][0]
    for name, count in REPEATED.items():
        if len(figures.get(name, [])) != count:
            raise ValueError(f"{name} printed {len(figures.get(name, []))} times, {count} expected")
    return figures


def worst(values):
    """Value of largest magnitude, sign kept"""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def sigma(values):
    if len(values) < 2:
        raise ValueError("a sigma needs at least two values")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def outside(sample):
    """True when the best code sits at an end of the range and still leaves more than half a step"""
    at_end = sample["trim_code"] in (0, LAST_CODE)
    return at_end and abs(sample["trimmed_mv"]) > sample["trim_step_mv"] / 2


def summarize(samples):
    if not samples:
        raise ValueError("no samples")
    raw = [sample["raw_mv"] for sample in samples]
    return {
        "samples": len(samples),
        "raw_mean_mv": sum(raw) / len(raw),
        "raw_sigma_mv": sigma(raw),
        "outside_share": sum(outside(sample) for sample in samples) / len(samples),
        "trimmed_worst_mv": worst([sample["trimmed_mv"] for sample in samples]),
        "ends_worst_mv": worst([value for sample in samples for value in sample["ends_mv"]]),
        "held_worst_mv": worst([value for sample in samples for value in sample["held_mv"]]),
        "step_min_mv": min(sample["trim_step_mv"] for sample in samples),
        "step_max_mv": max(sample["trim_step_mv"] for sample in samples),
    }


def parse_sensitivity(text):
    """Sigma at x of each comparator contributor, from the sensitivity script"""
    groups = {}
    for line in text.splitlines():
        match = re.match(r"^sigma_mv\.(\w+)\s*=\s*(\S+)\s*$", line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"garbled contributor line: {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"contributor sigma out of range: {line.strip()!r}")
        groups[match.group(1).replace("_", " ")] = value
    if "comparator" not in groups or len(groups) < 2:
        raise ValueError("no contributor breakdown in the sensitivity output")
    return groups


def breakdown(groups, total_sigma):
    """Shares of the raw variance: each comparator contributor, then the rest of the path"""
    comparator = groups["comparator"]
    rows = [(name, value) for name, value in groups.items() if name != "comparator"]
    rest = total_sigma ** 2 - comparator ** 2
    rows.append((DRIVER, math.sqrt(max(rest, 0.0))))
    total = sum(value ** 2 for _, value in rows)
    if total <= 0:
        raise ValueError("the contributors add up to nothing")
    return sorted(((name, value, value ** 2 / total) for name, value in rows), key=lambda row: -row[2])


def report(summary, rows, expected):
    lines = [
        f"Samples finished: {summary['samples']} of {expected}",
        f"Raw offset at x, sigma: {summary['raw_sigma_mv']:.2f} mV (mean {summary['raw_mean_mv']:+.2f} mV)",
        f"Trim step at x: {summary['step_min_mv']:.3f} to {summary['step_max_mv']:.3f} mV",
        f"Samples outside the trim range: {summary['outside_share'] * 100:.1f} %",
        f"Worst trimmed residual at x: {summary['trimmed_worst_mv']:+.3f} mV",
        f"Worst residual at x = -0.7 V and +0.7 V: {summary['ends_worst_mv']:+.3f} mV",
        f"Worst residual held at 1.62 V and 1.98 V: {summary['held_worst_mv']:+.3f} mV",
        "",
        "| Contributor | Sigma at x (mV) | Share of variance |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {value:.2f} | {share * 100:.1f} % |" for name, value, share in rows]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m mysplin.offset_summary SAMPLE_FOLDER SENSITIVITY_FILE EXPECTED", file=sys.stderr)
        return 2
    folder, sensitivity, expected = Path(argv[1]), Path(argv[2]), int(argv[3])
    samples, failed = [], []
    logs = sorted(folder.glob("*_sample_*/command.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    for log in logs:
        try:
            samples.append(parse_sample(log.read_text()))
        except ValueError as error:
            failed.append(f"{log.parent.name}: {error}")
    print(f"offset_summary: {len(samples)} samples read, {len(failed)} without figures", file=sys.stderr)
    for line in failed:
        print(f"offset_summary: {line}", file=sys.stderr)
    try:
        summary = summarize(samples)
        rows = breakdown(parse_sensitivity(sensitivity.read_text()), summary["raw_sigma_mv"])
    except (OSError, ValueError) as error:
        print(f"offset_summary: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(summary, rows, expected))
    return 0 if len(samples) == expected else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
