"""Datasheet plots from the results of a sign-off run"""

import csv
import sys
from pathlib import Path

import numpy as np

from mysplin import codes, model

CORNERS = ("tt", "ss_cold", "ff_hot")
LINEAR_MAP = (16, 32, 48)
PWL_MAP = (24, 32, 40)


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


def read_record(folder, name):
    """Inputs and model codes of one record of the model bench"""
    inputs = np.loadtxt(folder / f"{name}_inputs.txt", ndmin=1)
    results = model.read_codes((folder / f"{name}.log").read_text())
    if len(inputs) != len(results):
        raise ValueError(f"{folder / name}: {len(inputs)} inputs for {len(results)} codes")
    return inputs, np.array(results)


def transfer_plot(spec, out, plt):
    folder = spec / "model" / "tt"
    figure, (linear, pwl) = plt.subplots(1, 2, figsize=(8, 3.5))
    inputs, results = read_record(folder, "ramp")
    linear.plot(inputs, results, linewidth=0.8)
    linear.set_title("Linear map 16/32/48, model ramp")
    ideal = np.linspace(-0.85, 0.85, 3401)
    pwl.plot(ideal, [codes.expected_code(x, PWL_MAP) for x in ideal], color="grey", linewidth=0.8,
             label="transfer function")
    inputs, results = read_record(folder, "sine")
    pwl.plot(inputs, results, ".", markersize=2, label="model, sine in segment 1")
    pwl.set_title("Map 24/32/40")
    pwl.legend(loc="upper left", fontsize=8)
    for axis in (linear, pwl):
        axis.set_xlabel("x (V)")
        axis.set_ylabel("Code")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def linearity_plot(spec, out, plt):
    inputs, results = read_record(spec / "model" / "tt", "ramp")
    step = float(np.median(np.diff(inputs)))
    dnl, inl, _ = model.histogram(results, inputs[0], step, LINEAR_MAP)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    top.plot(range(1, 127), dnl, linewidth=0.8)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(range(1, 128), inl, linewidth=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("Code")
    top.set_title("Linear map, model at tt with parameters from its block runs")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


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
    plots = (("transfer", transfer_plot), ("linearity", linearity_plot), ("loop_gain", loop_gain_plot),
             ("offset", offset_plot))
    for name, plot in plots:
        print(f"plots: {name}", file=sys.stderr)
        plot(spec, out / f"{name}.png", plt)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"plots: {error}")
