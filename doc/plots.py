#!/usr/bin/env python3
"""The datasheet's curves: the learned step and the 2 mA ripple at each corner from a sign-off run, and the
learning record of the loop model."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import records  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
STEP_WINDOW_NS = (1400.0, 1900.0)
RIPPLE_WINDOW_NS = (2000.0, 3000.0)


class PlotError(Exception):
    pass


def waves(path, names):
    try:
        return measure.read_waves(path, ["time"] + names)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def step_file(runs, corner):
    found = sorted((Path(runs) / "step").glob(f"{corner}_vdd_1.62*/step/step.txt"))
    if len(found) != 1:
        raise PlotError(f"{runs}: {len(found)} step runs at {corner}, VIN 1.62 V, not one")
    return found[0]


def ripple_file(runs, corner):
    found = sorted((Path(runs) / "ripple").glob(f"{corner}*/ripple.txt"))
    if len(found) != 1:
        raise PlotError(f"{runs}: {len(found)} ripple runs at {corner}, not one")
    return found[0]


def figure_rows(count, height):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt, *plt.subplots(count, 1, sharex=True, figsize=(7, height))


def plot_steps(runs, path):
    plt, figure, axes = figure_rows(2, 4.5)
    for corner in CORNERS:
        data = waves(step_file(runs, corner), ["vout", "iload"])
        time = 1e9 * data["time"]
        chosen = (time >= STEP_WINDOW_NS[0]) & (time <= STEP_WINDOW_NS[1])
        axes[0].plot(time[chosen], data["vout"][chosen], linewidth=0.8, label=corner)
        axes[1].plot(time[chosen], 1e3 * data["iload"][chosen], linewidth=0.8, label=corner)
    axes[0].axhline(1.40, color="grey", linewidth=0.5)
    axes[0].set_ylabel("VOUT (V)")
    axes[1].set_ylabel("load (mA)")
    axes[1].set_xlabel("time (ns)")
    axes[0].set_title("measured 0.5 to 3.5 mA step, VIN 1.62 V")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_ripple(runs, path):
    plt, figure, axes = figure_rows(1, 3.0)
    for corner in CORNERS:
        data = waves(ripple_file(runs, corner), ["vout"])
        time = 1e9 * data["time"]
        chosen = (time >= RIPPLE_WINDOW_NS[0]) & (time <= RIPPLE_WINDOW_NS[1])
        axes.plot(time[chosen], 1e3 * (data["vout"][chosen] - 1.40), linewidth=0.8, label=corner)
    axes.set_ylabel("VOUT - 1.40 V (mV)")
    axes.set_xlabel("time (ns)")
    axes.set_title("2 mA load, each corner at its own VIN")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def read_summary(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no record summary")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != records.SUMMARY_COLUMNS:
        raise PlotError(f"{path}: no summary header")
    try:
        return [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError:
        raise PlotError(f"{path}: a summary line holds something that is not a number") from None


def plot_records(folder, path):
    results = {}
    for corner in CORNERS:
        for vin in (1.62, 1.98):
            results[corner, vin] = read_summary(Path(folder) / f"{corner}_{f'{vin:.2f}'.replace('.', 'v')}" / "summary.txt")
    records.plot(results, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff" / "gotsag" / "spec"),
                        help="the spec folder of a whole sign-off run")
    parser.add_argument("--records", default=str(ROOT / "build" / "records"), help="the folder of make records")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        plot_steps(args.runs, out / "step_corners.png")
        plot_ripple(args.runs, out / "ripple_corners.png")
        plot_records(args.records, out / "learning_record.png")
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
