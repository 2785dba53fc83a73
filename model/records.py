#!/usr/bin/env python3
"""Learning records of the loop model: 500 load steps from an empty table at every corner and VIN end."""

import argparse
import math
import subprocess
import sys
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run  # noqa: E402

SEED = 20262
EVENTS = 500
BASE_MA = 0.5
LEVEL_MA = (1.0, 3.5)
HOLD_NS = (1400.0, 1600.0)
START_NS = 1000.0
SAMPLE_NS = 0.5
DROOP_NS = 300.0
FINAL_NS = 100.0
BAND_V = 0.025
SUMMARY_COLUMNS = ["event", "at_ns", "step_ma", "state", "dump_units", "droop_mv", "settle_ns"]


def training_steps(seed=SEED, events=EVENTS):
    """Steps up from the light load to a random level and back, each edge at a random phase of the clock."""
    generator = np.random.default_rng(seed)
    steps, at = [(50.0, BASE_MA)], START_NS
    for _ in range(events):
        steps.append((round(at + generator.uniform(0.0, run.CLOCK_NS), 3), round(float(generator.uniform(*LEVEL_MA)), 3)))
        at += float(generator.uniform(*HOLD_NS))
        steps.append((round(at + generator.uniform(0.0, run.CLOCK_NS), 3), BASE_MA))
        at += float(generator.uniform(*HOLD_NS))
    return steps


def event_figures(waves, strobes, steps):
    """Droop, settling, and the first strobe's state and dump for every step up."""
    time, vout = waves["time"] * 1e9, waves["vout"]
    rows = []
    for index in range(1, len(steps) - 1, 2):
        (at, level), (fall, _) = steps[index], steps[index + 1]
        before = (time >= at - run.CLOCK_NS) & (time < at)
        after = (time >= at) & (time < min(at + DROOP_NS, fall))
        final = (time >= fall - FINAL_NS) & (time < fall)
        if not (before.any() and after.any() and final.any()):
            raise run.RunError(f"the record's waves do not cover the step at {at} ns")
        droop = 1e3 * float(vout[before].mean() - vout[after].min())
        held = (time >= at) & (time < fall)
        outside = np.nonzero(np.abs(vout[held] - vout[final].mean()) > BAND_V)[0]
        if outside.size == 0:
            settle = 0.0
        elif time[held][outside[-1]] >= fall - FINAL_NS:
            settle = math.nan
        else:
            settle = float(time[held][outside[-1] + 1] - at)
        first = [strobe for strobe in strobes if at <= strobe[0] < at + DROOP_NS]
        state, dump = (first[0][1], first[0][3]) if first else (-1, 0)
        rows.append([len(rows) + 1, at, level - BASE_MA, state, dump, droop, settle])
    return rows


def ideal_entries(rows, unit_ma):
    """The median step, in fine LSBs of the unit current at VREF, of the steps first read as each state."""
    steps = defaultdict(list)
    for row in rows:
        if row[3] > 0:
            steps[row[3]].append(8.0 * row[2] / unit_ma)
    return {state: float(np.median(values)) for state, values in steps.items()}


def record(binary, params, corner, vin, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    steps = training_steps()
    run.write_plant_file(folder / "plant.txt", params, run.load_points(steps))
    end_ns = steps[-1][0] + HOLD_NS[0]
    done = subprocess.run([str(binary), f"+end_ns={end_ns:.3f}", f"+sample_ns={SAMPLE_NS}"], cwd=folder,
                          capture_output=True, text=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise run.RunError(f"the record at {corner}, VIN {vin:.2f} V exited with {done.returncode}")
    waves = run.measure.read_waves(folder / "wave.txt", ["time", "vout"])
    rows = event_figures(waves, run.read_events(folder / "events.txt"), steps)
    table = run.read_table(folder / "table.txt")
    with open(folder / "summary.txt", "w") as stream:
        stream.write(" ".join(SUMMARY_COLUMNS) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.6g}" for value in row) + "\n")
    unit_ma = float(np.interp(run.VREF, params["unit_vout_v"], params["unit_ma"]))
    return rows, table, ideal_entries(rows, unit_ma)


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(run.VINS), 1, sharex=True, figsize=(8, 5))
    for axis, vin in zip(axes, run.VINS):
        for corner in run.CORNERS:
            rows = results.get((corner, vin))
            if rows:
                droops = np.array([row[5] for row in rows])
                running = np.convolve(droops, np.ones(10) / 10, mode="valid")
                axis.plot(np.arange(10, len(droops) + 1), running, linewidth=0.8, label=corner)
        axis.axhline(150, color="grey", linewidth=0.5)
        axis.set_ylabel(f"droop (mV)\nVIN {vin:.2f} V")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    axes[0].set_title("loop model, learning record from an empty table (mean of 10 steps)")
    axes[-1].set_xlabel("step up")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(run.ROOT / "model" / "params"))
    parser.add_argument("--build", default=str(run.ROOT / "build" / "records"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--plot", help="PNG of the droop against the step number")
    args = parser.parse_args(argv)
    base = Path(args.build).resolve()
    pairs = [(corner, vin) for corner in run.CORNERS for vin in run.VINS]

    def attempt(pair):
        corner, vin = pair
        try:
            params = run.read_params(run.params_path(args.params, corner, vin), corner, vin)
            return pair, record(binary, params, corner, vin, base / f"{corner}_{run.vin_tag(vin)}"), None
        except (run.RunError, run.measure.MeasureError, OSError) as error:
            return pair, None, str(error)

    try:
        binary = run.build(base)
    except run.RunError as error:
        print(f"failed: build: {error}")
        return 1
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        outcomes = list(pool.map(attempt, pairs))

    failures, results = [], {}
    print("corner   vin   steps  droop_first50_mv  droop_last50_mv  settled_last50  table (fine LSBs, - untrained)  "
          "median step of each state")
    for (corner, vin), outcome, error in outcomes:
        if error:
            failures.append(f"{corner} {vin:.2f} V: {error}")
            continue
        rows, table, ideal = outcome
        results[corner, vin] = rows
        first = np.median([row[5] for row in rows[:50]])
        last = np.median([row[5] for row in rows[-50:]])
        settled = sum(math.isfinite(row[6]) for row in rows[-50:])
        learned = " ".join(f"{entry:3d}" if trained else "  -" for entry, trained in table[1:])
        medians = " ".join(f"{ideal[state]:3.0f}" if state in ideal else "  -" for state in range(1, run.STATES))
        print(f"{corner:7s} {vin:.2f} {len(rows):6d} {first:17.1f} {last:16.1f} {settled:12d}/50  {learned}  {medians}")
    if args.plot and results:
        plot(results, args.plot)
    for failure in failures:
        print(f"failed: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
