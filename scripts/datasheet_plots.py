"""Plots of the datasheet, from the run folders that signoff leaves.

usage: python3 scripts/datasheet_plots.py OUT --model RUN --offsets VALUES --comparator TABLE
RUN is a signoff output folder holding spec/model/typ_sample_1 (after `signoff
run`, or the --out of `signoff sim ... model`); VALUES is the spec/values.csv
of a run of the offset bench; TABLE is comparator_vs_input.txt of
`make comparator-table`. OUT receives the PNGs.
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from echelon import measure  # noqa: E402

SINE_CYCLES = 251
POINTS_PER_LSB = 16
MODEL_RUN = "typ_sample_1"
SIZE = (5.0, 2.8)
DPI = 80


def figure():
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def spectrum(run, out):
    codes, _, _ = measure.read_conversions(run / "spec" / "model" / MODEL_RUN / "sine.codes")
    frequency, level = measure.spectrum_dbfs(codes)
    fig, axis = figure()
    axis.plot(frequency * 500, level, linewidth=0.6)
    axis.set_xlabel("frequency (kHz) at 500 kS/s")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.set_title(f"model, typ, sample 1: SNDR {measure.sndr_db(codes, SINE_CYCLES):.1f} dB", fontsize=9)
    save(fig, out / "model_spectrum.png")


def linearity(run, out):
    codes, _, _ = measure.read_conversions(run / "spec" / "model" / MODEL_RUN / "ramp.codes")
    inl, dnl = measure.ramp_inl_dnl(codes, POINTS_PER_LSB)
    fig, axis = figure()
    axis.plot(np.arange(1, 1023), dnl, linewidth=0.5, label="DNL")
    axis.plot(np.arange(1, 1024), inl, linewidth=0.8, label="INL")
    axis.set_xlabel("code")
    axis.set_ylabel("LSB")
    axis.legend(fontsize=8)
    axis.set_title("model, typ, sample 1", fontsize=9)
    save(fig, out / "model_inl_dnl.png")


def offsets(values, out):
    with open(values) as handle:
        found = list(csv.DictReader(handle))
    fig, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.3, SIZE[1]), dpi=DPI)
    for axis, row, limit in ((axes[0], "offset_before_trim", 40), (axes[1], "offset_after_trim", 1)):
        for corner, marker in (("typ", "o"), ("slow_cold", "v"), ("fast_hot", "^")):
            values = [(int(item["where"].split()[-1]), float(item["value"])) for item in found
                      if item["row"] == row and item["where"].startswith(f"{corner} sample")]
            if not values:
                raise SystemExit(f"{values}: no {row} at {corner}")
            samples, figures = zip(*sorted(values))
            axis.plot(samples, figures, marker, label=corner, markersize=4)
        axis.axhline(limit, color="red", linewidth=0.8)
        if row == "offset_before_trim":
            axis.axhline(-limit, color="red", linewidth=0.8)
        axis.set_xlabel("mismatch sample")
        axis.set_ylabel("mV")
        axis.set_title(row.replace("_", " "), fontsize=9)
        axis.grid(True, alpha=0.3)
    axes[1].legend(fontsize=7)
    save(fig, out / "offset_samples.png")


def comparator(table, out):
    """Decision time and loop count against input, model and transistors, from a table of
    'input_mv model_ns model_loops transistor_ns transistor_loops' lines."""
    data = np.loadtxt(table, comments="#", ndmin=2)
    if data.shape[1] != 5:
        raise SystemExit(f"{table}: five columns expected")
    order = np.argsort(data[:, 0])
    data = data[order]
    fig, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.3, SIZE[1]), dpi=DPI)
    for axis, column, label in ((axes[0], 1, "decision time (ns)"), (axes[1], 2, "loops")):
        axis.plot(data[:, 0], data[:, column], "o-", markersize=3, label="model")
        axis.plot(data[:, 0], data[:, column + 2], "s--", markersize=3, label="transistors")
        axis.set_xscale("symlog", linthresh=0.1)
        axis.set_xlabel("input (mV)")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    save(fig, out / "comparator_vs_input.png")


def main():
    parser = argparse.ArgumentParser(description="plots of the datasheet")
    parser.add_argument("out", type=Path)
    parser.add_argument("--model", type=Path, required=True)
    parser.add_argument("--offsets", type=Path, required=True)
    parser.add_argument("--comparator", type=Path, required=True)
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    spectrum(arguments.model, arguments.out)
    linearity(arguments.model, arguments.out)
    offsets(arguments.offsets, arguments.out)
    comparator(arguments.comparator, arguments.out)


if __name__ == "__main__":
    main()
