"""Datasheet plots from the results of a sign-off run"""

import csv
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")


def read_columns(path):
    """Columns of an ngspice wrdata file with vector names, by name"""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows, dtype=float)
    if data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(header)} names")
    return {name: data[:, index] for index, name in enumerate(header)}


def read_values(path, row):
    """Values of one row of signoff's values.csv, by corner"""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] != row:
                continue
            corner = record["where"].split()[0]
            values.setdefault(corner, []).append(float(record["value"]))
    if not values:
        raise ValueError(f"{path}: no values of {row}")
    return values


def loop_gain_plot(spec, out, plt):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for corner in CORNERS:
        columns = read_columns(spec / "ota_loop" / corner / "loop_gain.txt")
        magnitude.semilogx(columns["frequency"], 20 * np.log10(columns["mdiff"]), label=corner)
        phase.semilogx(columns["frequency"], columns["pdiff"], label=corner)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("Loop gain (dB)")
    magnitude.legend()
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    magnitude.set_title("Driver differential loop gain, extracted ota with its array load")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def offset_plot(spec, out, plt):
    raw = read_values(spec / "values.csv", "offset_untrimmed")
    trimmed = read_values(spec / "values.csv", "offset_trimmed")
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for index, corner in enumerate(CORNERS):
        axis.scatter(np.full(len(raw[corner]), index - 0.1), raw[corner], marker="o", s=14,
                     color="tab:red", label="before trim (code 32)" if index == 0 else None)
        axis.scatter(np.full(len(trimmed[corner]), index + 0.1), trimmed[corner], marker="s", s=14,
                     color="tab:blue", label="after trim" if index == 0 else None)
    axis.axhspan(-1.5, 1.5, color="tab:blue", alpha=0.1)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("Offset at x (mV)")
    axis.set_title("Converter offset, 20 mismatch samples a corner")
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m mysplin.plots RUN_FOLDER OUT_FOLDER")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spec, out = Path(argv[1]) / "spec", Path(argv[2])
    for name, plot in (("loop_gain", loop_gain_plot), ("offset", offset_plot)):
        print(f"plots: {name}", file=sys.stderr)
        plot(spec, out / f"{name}.png", plt)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"plots: {error}")
