#!/usr/bin/env python3
"""Flash latch trip points at one corner: the spread over mismatch samples after a long idle and 20 ns after a strobe,
and the systematic trip on the staircase and on slow and fast ramps, against the targets of the flash."""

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
CASES = {"idle": "after a long idle", "repeat": "20 ns after a strobe"}
RAMPS = {"slow": "2.5 mV/ns", "fast": "15 mV/ns"}
CHECKS = ["unready_levels", "uncleared_levels"]
TAPS = [f"tap{k}_mv" for k in range(LATCHES)]
STAIRCASE = TAPS + [f"trip{k}_{case}_mv" for case in CASES for k in range(LATCHES)]
STAIRCASE += CHECKS + ["bubbles", "kick_mv", "ready_max_ns"]
RAMP = TAPS + [f"trip{k}_{ramp}_mv" for ramp in RAMPS for k in range(LATCHES)] + CHECKS + ["bubbles", "ready_max_ns"]

SIGMA_MV = 2.0
SYSTEMATIC_MV = 1.0
KICK_MV = 1.0
READY_NS = 0.6
READY_CORNER = "ss_cold"


def read_sample(path, figures=None):
    """Figures of one run from the run.log that the taps or taps_ramp bench leaves, or an error text."""
    values, problem = read_figures(path, figures or STAIRCASE)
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


def widths(samples, case="idle"):
    """Per state 1..6, the distance from the trip point below it to the one above it, one value a sample."""
    return [[sample[f"trip{k}_{case}_mv"] - sample[f"trip{k - 1}_{case}_mv"] for sample in samples]
            for k in range(1, LATCHES)]


def history(samples):
    """Per latch, the largest trip change between the strobe after a long idle and the one 20 ns later."""
    return [max(abs(sample[f"trip{k}_idle_mv"] - sample[f"trip{k}_repeat_mv"]) for sample in samples)
            for k in range(LATCHES)]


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
    lines = ["| Latch | Tap (mV) | Strobe | Mean (mV) | Sigma (mV) | Min (mV) | Max (mV) |",
             "|---|---|---|---|---|---|---|"]
    for k in range(LATCHES):
        tap = statistics([sample[f"tap{k}_mv"] for sample in samples])[0]
        for case, words in CASES.items():
            mean, sigma, low, high = statistics([sample[f"trip{k}_{case}_mv"] for sample in samples])
            lines.append(f"| {k} | {tap:.2f} | {words} | {mean:.2f} | {sigma:.2f} | {low:.2f} | {high:.2f} |")

    lines += ["", "| State | Tap spacing (mV) | Mean width (mV) | Min width (mV) |", "|---|---|---|---|"]
    spacing = [[sample[f"tap{k}_mv"] - sample[f"tap{k - 1}_mv"] for sample in samples] for k in range(1, LATCHES)]
    for state, (gaps, steps) in enumerate(zip(widths(samples), spacing), start=1):
        mean, _, low, _ = statistics(gaps)
        lines.append(f"| {state} | {statistics(steps)[0]:.2f} | {mean:.2f} | {low:.2f} |")
    return "\n".join(lines)


def systematic(staircase, ramp):
    """Trip minus tap of the runs without mismatch, per latch: staircase after an idle and repeated, slow and fast ramp."""
    rows = []
    for k in range(LATCHES):
        tap = staircase[f"tap{k}_mv"]
        row = [staircase[f"trip{k}_{case}_mv"] - tap for case in CASES]
        row += [ramp[f"trip{k}_{name}_mv"] - ramp[f"tap{k}_mv"] for name in RAMPS]
        rows.append(row)
    return rows


def systematic_table(rows):
    lines = ["| Latch | Staircase, idle (mV) | Staircase, 20 ns (mV) | Ramp 2.5 mV/ns (mV) | Ramp 15 mV/ns (mV) |",
             "|---|---|---|---|---|"]
    for k, row in enumerate(rows):
        lines.append(f"| {k} | " + " | ".join(f"{value:+.2f}" for value in row) + " |")
    return "\n".join(lines)


def targets(corner, samples, rows, staircase, ramp):
    """Each target as (text, worst figure, limit, met)."""
    sigmas = [statistics([sample[f"trip{k}_{case}_mv"] for sample in samples])[1]
              for k in range(LATCHES) for case in CASES]
    offset = max(abs(value) for row in rows for value in row)
    kick = max([staircase["kick_mv"]] + [sample["kick_mv"] for sample in samples])
    found = [("trip sigma over the samples (mV)", max(sigmas), SIGMA_MV),
             ("systematic trip minus tap, staircase and ramps (mV)", offset, SYSTEMATIC_MV),
             ("kickback on a tap until ready (mV)", kick, KICK_MV)]
    if corner == READY_CORNER:
        ready = max([staircase["ready_max_ns"], ramp["ready_max_ns"]] + [sample["ready_max_ns"] for sample in samples])
        found.append(("ready after the strobe, slowest strobe (ns)", ready, READY_NS))
    return [(text, value, limit, value <= limit) for text, value, limit in found]


def simulate(config, bench, corner, folder, samples=0):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder)]
    if samples:
        command += ["--samples", str(samples), "-j", "2"]
    print(" ".join(command), flush=True)
    return subprocess.run(command).returncode == 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--out", help="folder for the signoff runs, build/taps/CORNER unless given")
    parser.add_argument("--config", default="bench/taps.toml")
    parser.add_argument("--read-only", action="store_true", help="summarise runs already in --out without simulating")
    args = parser.parse_args(argv)
    folder = Path(args.out or f"build/taps/{args.corner}")

    failed = False
    if not args.read_only:
        for bench, sub, count in (("taps", "nominal", 0), ("taps_ramp", "ramp", 0), ("taps", "samples", args.samples)):
            if not simulate(args.config, bench, args.corner, folder / sub, count):
                print(f"error: signoff sim {bench} failed at {args.corner}", file=sys.stderr)
                failed = True

    staircase, problem = read_sample(folder / "nominal" / "spec" / "taps" / args.corner / "run.log")
    ramp, ramp_problem = read_sample(folder / "ramp" / "spec" / "taps_ramp" / args.corner / "run.log", RAMP)
    samples, problems = collect(folder / "samples", args.corner, args.samples)
    problems += [text for text in (problem, ramp_problem) if text]
    for text in problems:
        print(f"error: {args.corner}: {text}", file=sys.stderr)
    failed |= bool(problems)
    if not samples or staircase is None or ramp is None:
        print(f"error: {args.corner}: the runs could not be read", file=sys.stderr)
        return 1

    print(f"\nTrip points below VREF at {args.corner}, {len(samples)} of {args.samples} samples\n")
    print(table(samples))
    drift = history(samples)
    print("\nLargest trip change between the two strobes over the samples (mV): "
          + " ".join(f"{value:.2f}" for value in drift))
    bubbles = sum(sample["bubbles"] for sample in samples)
    print(f"Levels where a latch read low again after its trip point: {bubbles:g} over all samples.")

    rows = systematic(staircase, ramp)
    print(f"\nTrip minus tap without mismatch at {args.corner}\n")
    print(systematic_table(rows))
    print(f"\nkickback {staircase['kick_mv']:.2f} mV, slowest ready {staircase['ready_max_ns']:.3f} ns (staircase), "
          f"{ramp['ready_max_ns']:.3f} ns (ramps), without mismatch")

    print(f"\n| Target at {args.corner} | Worst | Limit | |\n|---|---|---|---|")
    for text, value, limit, met in targets(args.corner, samples, rows, staircase, ramp):
        print(f"| {text} | {value:.2f} | {limit:g} | {'met' if met else 'missed'} |")
        failed |= not met
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
