#!/usr/bin/env python3
"""Spread of the UDS and OVS trip points over 200 mismatch samples at tt, ss_cold and ff_hot."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
SAMPLES = 200
WINDOW_MV = (13.0, 37.0)
FIGURES = {"UDS": "uds_threshold_mv", "OVS": "ovs_threshold_mv"}
SHAPE = "uds_in_window"
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_figures(path, wanted):
    """The finite figures named in `wanted` from the 'name = number' lines of a run's log, or an error text."""
    if not path.is_file():
        return None, f"{path}: no such file"
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            return None, f"{path}: unreadable value in '{line.strip()}'"
    for name in wanted:
        value = values.get(name)
        if value is None or not math.isfinite(value):
            return None, f"{path}: no finite {name}"
    return values, None


def read_sample(path):
    """Trip points of one sample from the post.log that the threshold bench leaves, with the bench's verdict on the
    UDS waveform under SHAPE, or an error text."""
    values, problem = read_figures(path, list(FIGURES.values()) + [SHAPE])
    if problem:
        return None, problem
    if values[SHAPE] not in (0, 1):
        return None, f"{path}: {SHAPE} is {values[SHAPE]:g}, not 0 or 1"
    found = {name: values[figure] for name, figure in FIGURES.items()}
    found[SHAPE] = int(values[SHAPE])
    return found, None


def statistics(values):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) if count > 1 else 0.0
    outside = sum(1 for value in values if not WINDOW_MV[0] <= value <= WINDOW_MV[1])
    return mean, sigma, min(values), max(values), outside


def collect(folder, corner, samples):
    """Per-sample trip points of one corner and the bench's UDS verdicts, and the list of samples that could not be
    read."""
    runs = folder / "spec" / "threshold"
    trips = {name: [] for name in list(FIGURES) + [SHAPE]}
    problems = []
    for sample in range(1, samples + 1):
        found, problem = read_sample(runs / f"{corner}_sample_{sample}" / "post.log")
        if problem:
            problems.append(problem)
            continue
        for name in trips:
            trips[name].append(found[name])
    return trips, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/signoff/detector_thresholds", help="folder for the signoff runs")
    parser.add_argument("--config", default="signoff/gotsag.toml")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--read-only", action="store_true", help="summarise runs already in --out without simulating")
    args = parser.parse_args(argv)

    failed = False
    rows = []
    for corner in CORNERS:
        folder = Path(args.out) / corner
        if not args.read_only:
            command = ["signoff", "sim", args.config, "threshold", "--corner", corner,
                       "--samples", str(args.samples), "-j", "2", "--out", str(folder)]
            print(" ".join(command), flush=True)
            if subprocess.run(command).returncode != 0:
                print(f"error: signoff sim failed at {corner}", file=sys.stderr)
                failed = True
        trips, problems = collect(folder, corner, args.samples)
        for problem in problems:
            print(f"error: {corner}: {problem}", file=sys.stderr)
        failed |= bool(problems)
        for name in FIGURES:
            if trips[name]:
                shape = str(sum(trips[SHAPE])) if name == "UDS" else "-"
                rows.append((name, corner, len(trips[name])) + statistics(trips[name]) + (shape,))

    print(f"\n| Detector | Corner | Samples | Mean (mV) | Sigma (mV) | Min (mV) | Max (mV) | "
          f"Outside {WINDOW_MV[0]:g} to {WINDOW_MV[1]:g} mV | In window, bench |")
    print("|---|---|---|---|---|---|---|---|---|")
    for name, corner, count, mean, sigma, low, high, outside, shape in sorted(rows):
        print(f"| {name} | {corner} | {count} | {mean:.2f} | {sigma:.2f} | {low:.2f} | {high:.2f} | {outside} | {shape} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
