#!/usr/bin/env python3
"""Spread of the seven flash latch trip points and of the state widths between them, over mismatch samples."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from thresholds import read_figures  # noqa: E402

LATCHES = 7
SAMPLES = 20
CORNER = "ss_cold"
CHECKS = ["unready_levels", "uncleared_levels"]
FIGURES = [f"trip{k}_mv" for k in range(LATCHES)] + [f"tap{k}_mv" for k in range(LATCHES)] + CHECKS + ["bubbles"]


def read_sample(path):
    """Figures of one sample from the run.log that the taps bench leaves, or an error text."""
    values, problem = read_figures(path, FIGURES)
    if problem:
        return None, problem
    for name in CHECKS:
        if values[name] != 0:
            return None, f"{path}: {name} = {values[name]:g}, so the levels were not read after a fresh strobe"
    return values, None


def statistics(values):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) if count > 1 else 0.0
    return mean, sigma, min(values), max(values)


def widths(samples):
    """Per state 1..6, the distance from the trip point below it to the one above it, one value a sample."""
    return [[sample[f"trip{k}_mv"] - sample[f"trip{k - 1}_mv"] for sample in samples] for k in range(1, LATCHES)]


def collect(folder, corner, samples, bench="taps"):
    """Figures of every sample that reads, and the list of samples that could not be read."""
    runs = folder / "spec" / bench
    found = []
    problems = []
    for sample in range(1, samples + 1):
        values, problem = read_sample(runs / f"{corner}_sample_{sample}" / "run.log")
        if problem:
            problems.append(problem)
        else:
            found.append(values)
    return found, problems


def table(samples):
    lines = ["| Latch | Tap (mV) | Mean (mV) | Sigma (mV) | Min (mV) | Max (mV) |", "|---|---|---|---|---|---|"]
    for k in range(LATCHES):
        tap = statistics([sample[f"tap{k}_mv"] for sample in samples])[0]
        mean, sigma, low, high = statistics([sample[f"trip{k}_mv"] for sample in samples])
        lines.append(f"| {k} | {tap:.2f} | {mean:.2f} | {sigma:.2f} | {low:.2f} | {high:.2f} |")

    lines += ["", "| State | Tap spacing (mV) | Mean width (mV) | Min width (mV) |", "|---|---|---|---|"]
    spacing = [[sample[f"tap{k}_mv"] - sample[f"tap{k - 1}_mv"] for sample in samples] for k in range(1, LATCHES)]
    for state, (gaps, steps) in enumerate(zip(widths(samples), spacing), start=1):
        mean, _, low, _ = statistics(gaps)
        lines.append(f"| {state} | {statistics(steps)[0]:.2f} | {mean:.2f} | {low:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--out", help="folder for the signoff runs, build/taps/CORNER unless given")
    parser.add_argument("--config", default="signoff/gotsag.toml")
    parser.add_argument("--bench", default="taps", help="a bench that prints the same figures")
    parser.add_argument("--read-only", action="store_true", help="summarise runs already in --out without simulating")
    args = parser.parse_args(argv)
    folder = Path(args.out or f"build/taps/{args.corner}")

    failed = False
    if not args.read_only:
        command = ["signoff", "sim", args.config, args.bench, "--corner", args.corner,
                   "--samples", str(args.samples), "-j", "2", "--out", str(folder)]
        print(" ".join(command), flush=True)
        if subprocess.run(command).returncode != 0:
            print(f"error: signoff sim failed at {args.corner}", file=sys.stderr)
            failed = True

    samples, problems = collect(folder, args.corner, args.samples, args.bench)
    for problem in problems:
        print(f"error: {args.corner}: {problem}", file=sys.stderr)
    failed |= bool(problems)
    if not samples:
        print(f"error: {args.corner}: no sample could be read", file=sys.stderr)
        return 1

    print(f"\nTrip points below VREF at {args.corner}, {len(samples)} of {args.samples} samples\n")
    print(table(samples))
    bubbles = sum(sample["bubbles"] for sample in samples)
    print(f"\nLevels where a latch read low again after its trip point: {bubbles:g} over all samples.")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
