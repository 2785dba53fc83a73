#!/usr/bin/env python3
"""Loop model runs: the controller's RTL with a real-number plant, at every corner and VIN end."""

import argparse
import hashlib
import math
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

VREF = 1.40
CLOCK_NS = 20.0
EDGE_NS = 1.0
STEP_NS = 0.02
CORNERS = ("tt", "ss_cold", "ff_hot")
VINS = (1.62, 1.98)
# the typical VIN, at which the specification holds its tt ripple, loop and learning rows
VIN_TYPICAL = 1.80

SOURCES = [ROOT / "model" / "gotsag_model.sv", ROOT / "model" / "gotsag_plant.sv",
           ROOT / "rtl" / "gotsag_ctrl.sv", ROOT / "rtl" / "gotsag_clock_gate.sv"]
VERILATOR_FLAGS = ["--binary", "--timing", "--x-initial-edge", "-Wno-ZERODLY", "--top-module", "gotsag_model"]
STATES = 8

# load sequences: (time in ns, load in mA) at the start of each 1 ns edge, the end and the sample interval
LOADS = {
    "step": {"end_ns": 1900.0, "sample_ns": 0.1,
             "load": [(0.0, 0.5), (500.0, 3.5), (900.0, 0.5), (1500.0, 3.5)]},
    "learn": {"end_ns": 3700.0, "sample_ns": 0.1,
              "load": [(0.0, 0.5)] + [(at + offset, level) for at in np.arange(500.0, 3700.0, 400.0)
                                       for offset, level in ((0.0, 3.5), (200.0, 0.5))]},
    "ripple": {"end_ns": 3000.0, "sample_ns": 0.1, "load": [(0.0, 2.0)]},
    "light": {"end_ns": 2000.0, "sample_ns": 0.1, "load": [(0.0, 0.5)]},
    "record": {"end_ns": None, "sample_ns": 0.5, "load": None},
}
SCENARIOS = tuple(LOADS)

# random record
RECORD_SEED = 20261
RECORD_EVENTS = 48
RECORD_START_NS = 600.0
RECORD_GAP_NS = (20.0, 2000.0)
RECORD_LEVEL_MA = (0.5, 3.5)
RECORD_LEAST_CHANGE_MA = 0.2
RECORD_TAIL_NS = 600.0
RECORD_WINDOW_NS = 300.0

FIGURES = {
    "step": ["droop_mv", "settle_ns", "vout_error_mv", "light_ripple_mv", "idle_events", "dump_dropouts", "dump_units"],
    "learn": ["droop_first_mv", "droop_eighth_mv", "droop_ratio", "table_updates", "release_overshoot_mv"],
    "ripple": ["ripple_mv", "cycle_lsb", "idle_events"],
    "light": ["ripple_mv", "idle_events"],
    "record": ["events", "trained_droop_mv", "error_300ns_mv", "unstrobed"],
}

# parameter file
SCALARS = ["uds_trip_mv", "uds_delay_ns", "uds_release_ns", "ovs_trip_mv", "ovs_delay_ns", "ovs_release_ns",
           "strobe_delay_ns", "ready_delay_ns", "clear_delay_ns", "err_delay_ns", "driver_delay_ns"]
LISTS = ["tap_mv", "unit_vout_v", "unit_ma", "fine_ma"]
REQUIRED = ["corner", "vin"] + SCALARS + LISTS
TAPS = 7
WAVE_COLUMNS = ["time", "vout", "iload", "uds", "ovs", "ndump", "ncoarse", "nfine", "written"]


class RunError(Exception):
    pass


def vin_tag(vin):
    return f"{vin:.2f}".replace(".", "v")


def params_path(directory, corner, vin):
    return Path(directory) / f"{corner}_{vin_tag(vin)}.txt"


def read_params(path, corner=None, vin=None):
    """Parameters of one corner and VIN end, checked; RunError says what is wrong."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if "=" not in text:
            raise RunError(f"{path}:{number}: expected 'name = value', got '{text}'")
        name, value = (part.strip() for part in text.split("=", 1))
        if name in values:
            raise RunError(f"{path}:{number}: {name} is given twice")
        if name == "corner":
            values[name] = value
            continue
        try:
            numbers = [float(word) for word in value.split()]
        except ValueError:
            raise RunError(f"{path}:{number}: {name} holds something that is not a number: '{value}'") from None
        if not numbers or not all(math.isfinite(x) for x in numbers):
            raise RunError(f"{path}:{number}: {name} holds no finite number")
        if name in LISTS:
            values[name] = numbers
        elif len(numbers) != 1:
            raise RunError(f"{path}:{number}: {name} takes one number, not {len(numbers)}")
        else:
            values[name] = numbers[0]

    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise RunError(f"{path}: missing {', '.join(missing)}")
    if len(values["tap_mv"]) != TAPS:
        raise RunError(f"{path}: tap_mv holds {len(values['tap_mv'])} taps, not {TAPS}")
    lengths = {name: len(values[name]) for name in ("unit_vout_v", "unit_ma", "fine_ma")}
    if len(set(lengths.values())) != 1:
        raise RunError(f"{path}: unequal list lengths ({', '.join(f'{k} {v}' for k, v in lengths.items())})")
    if lengths["unit_vout_v"] < 2 or np.any(np.diff(values["unit_vout_v"]) <= 0):
        raise RunError(f"{path}: unit_vout_v must rise, with two points or more")
    if any(values[name] < 0 for name in SCALARS if name.endswith("_ns")):
        raise RunError(f"{path}: a delay is negative")
    if corner is not None and values["corner"] != corner:
        raise RunError(f"{path}: corner is {values['corner']}, not {corner}")
    if vin is not None and abs(values["vin"] - vin) > 1e-6:
        raise RunError(f"{path}: vin is {values['vin']}, not {vin}")
    return values


def load_points(steps):
    """Piecewise-linear load profile in (ns, mA), from 0 mA, each change a 1 ns ramp."""
    points, level = [(0.0, 0.0)], 0.0
    for at, new in steps:
        points += [(at, level), (at + EDGE_NS, new)]
        level = new
    return points


def write_plant_file(path, params, load, step_ns=STEP_NS):
    lines = [f"{x:.9g}" for x in [step_ns, params["vin"]] + [params[name] for name in SCALARS]]
    lines.append(" ".join(f"{x:.9g}" for x in params["tap_mv"]))
    lines.append(str(len(params["unit_vout_v"])))
    lines += [f"{v:.9g} {i:.9g} {f:.9g}" for v, i, f in zip(params["unit_vout_v"], params["unit_ma"], params["fine_ma"])]
    lines.append(str(len(load)))
    lines += [f"{t:.9g} {i:.9g}" for t, i in load]
    Path(path).write_text("\n".join(lines) + "\n")


def record_steps(seed=RECORD_SEED, count=RECORD_EVENTS):
    """Load events at random times off the clock grid, with random levels up and down."""
    generator = np.random.default_rng(seed)
    steps, at, level = [(50.0, RECORD_LEVEL_MA[0])], RECORD_START_NS, RECORD_LEVEL_MA[0]
    low, high = np.log(RECORD_GAP_NS[0]), np.log(RECORD_GAP_NS[1])
    while len(steps) <= count:
        new = generator.uniform(*RECORD_LEVEL_MA)
        if abs(new - level) < RECORD_LEAST_CHANGE_MA:
            continue
        steps.append((round(float(at), 3), round(float(new), 3)))
        level = new
        at += float(np.exp(generator.uniform(low, high)))
    return steps


def scenario_load(scenario):
    if scenario == "record":
        steps = record_steps()
        return steps, steps[-1][0] + RECORD_TAIL_NS, LOADS["record"]["sample_ns"]
    entry = LOADS[scenario]
    return entry["load"], entry["end_ns"], entry["sample_ns"]


# build
def build(directory, preload=0, jobs=2):
    """Verilate the model once for each preload; the stamp holds a digest of the sources and flags."""
    directory = Path(directory)
    flags = VERILATOR_FLAGS + [f"-GPRELOAD=64'h{preload:016x}"]
    objects = directory / ("obj" if preload == 0 else f"obj_{preload:016x}")
    binary = objects / "Vgotsag_model"
    digest = hashlib.sha256(" ".join(flags).encode())
    for source in SOURCES:
        digest.update(source.read_bytes())
    stamp = objects / "stamp"
    if binary.is_file() and stamp.is_file() and stamp.read_text() == digest.hexdigest():
        return binary
    if shutil.which("verilator") is None:
        raise RunError("verilator not found")
    shutil.rmtree(objects, ignore_errors=True)
    objects.mkdir(parents=True)
    command = ["verilator", *flags, "-j", str(jobs), "-Mdir", str(objects), *map(str, SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    (objects / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not binary.is_file():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise RunError(f"Verilator build failed:\n{tail}")
    stamp.write_text(digest.hexdigest())
    return binary


# learned table
def read_table(path):
    """Entries and trained flags of the eight states from a run's table.txt."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["state", "entry", "trained"]:
        raise RunError(f"{path}: no table header")
    table = {}
    for words in lines[1:]:
        try:
            state, entry, trained = (int(word) for word in words)
        except ValueError:
            raise RunError(f"{path}: unreadable table line '{' '.join(words)}'") from None
        if len(words) != 3 or not 0 <= state < STATES or not 0 <= entry <= 255 or trained not in (0, 1):
            raise RunError(f"{path}: table line out of range '{' '.join(words)}'")
        table[state] = (entry, bool(trained))
    if sorted(table) != list(range(STATES)):
        raise RunError(f"{path}: the table does not hold states 0 to {STATES - 1} once each")
    return [table[state] for state in range(STATES)]


def preload_of(table):
    """The RTL's PRELOAD word: trained entries in their byte, an untrained entry as 0."""
    word = 0
    for state, (entry, trained) in enumerate(table):
        if trained:
            word |= entry << (8 * state)
    return word


# figures
def read_events(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no event log")
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    return [(float(row[0]), int(row[1]), int(row[2]), int(row[3])) for row in rows]


def record_figures(waves, strobes, steps, trip_mv, end_ns):
    time, vout = waves["time"] * 1e9, waves["vout"]
    events = steps[1:]
    starts = [at for at, _ in events]
    stops = starts[1:] + [end_ns]
    levels = [steps[0][1]] + [level for _, level in events]
    trained_droops, errors, unstrobed = [], [], 0
    for index, (start, stop) in enumerate(zip(starts, stops)):
        rising = levels[index + 1] > levels[index]
        inside = (time >= start) & (time < stop)
        seen = [strobe for strobe in strobes if start <= strobe[0] < stop]
        if not seen and inside.any() and vout[inside].min() < VREF - 1e-3 * trip_mv:
            unstrobed += 1
        first = [strobe for strobe in seen if strobe[0] < start + RECORD_WINDOW_NS]
        if rising and first and first[0][1] > 0 and first[0][2]:
            before = (time >= start - CLOCK_NS) & (time <= start)
            after = (time >= start) & (time <= min(start + RECORD_WINDOW_NS, stop))
            trained_droops.append(float(vout[before].mean() - vout[after].min()))
        if stop - start >= RECORD_WINDOW_NS + CLOCK_NS:
            later = (time >= start + RECORD_WINDOW_NS) & (time <= start + RECORD_WINDOW_NS + CLOCK_NS)
            errors.append(float(np.abs(vout[later] - VREF).mean()))
    return {
        "events": len(events),
        "trained_droop_mv": 1e3 * max(trained_droops) if trained_droops else math.nan,
        "error_300ns_mv": 1e3 * max(errors) if errors else math.nan,
        "unstrobed": unstrobed,
    }


def figures_of(scenario, waves, strobes, steps, params, end_ns):
    vin = params["vin"]
    if scenario == "step":
        found = measure.step_figures(waves, vin)
    elif scenario == "learn":
        found = measure.learn_figures(waves, vin)
    elif scenario in ("ripple", "light"):
        found = measure.ripple_figures(waves, vin)
    else:
        found = record_figures(waves, strobes, steps, params["uds_trip_mv"], end_ns)
    return {name: found[name] for name in FIGURES[scenario]}


def plot(folder, waves, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = waves["time"] * 1e6
    rows = [("VOUT (V)", waves["vout"]), ("load (mA)", 1e3 * waves["iload"]), ("dump units", waves["ndump"]),
            ("coarse units", waves["ncoarse"]), ("fine units", waves["nfine"])]
    figure, axes = plt.subplots(len(rows), 1, sharex=True, figsize=(10, 9))
    for axis, (label, values) in zip(axes, rows):
        axis.plot(time, values, linewidth=0.7)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[0].axhline(VREF, color="grey", linewidth=0.5)
    axes[0].set_title(title)
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(folder / "waves.png", dpi=110)
    plt.close(figure)


def run_one(binary, params, corner, vin, scenario, folder, plots=False):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    steps, end_ns, sample_ns = scenario_load(scenario)
    write_plant_file(folder / "plant.txt", params, load_points(steps))
    result = subprocess.run([str(binary), f"+end_ns={end_ns:.6f}", f"+sample_ns={sample_ns:.6f}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-5:])
        raise RunError(f"simulation exited with {result.returncode}: {tail}")
    waves = measure.read_waves(folder / "wave.txt", WAVE_COLUMNS)
    strobes = read_events(folder / "events.txt")
    if plots:
        plot(folder, waves, f"{scenario}, {corner}, VIN {vin:.2f} V")
    return figures_of(scenario, waves, strobes, steps, params, end_ns)


def show(value):
    if isinstance(value, str):
        return value
    if isinstance(value, int) or (isinstance(value, float) and value.is_integer() and abs(value) < 1e6):
        return str(int(value))
    return "nan" if math.isnan(value) else f"{value:.4g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="corner (repeatable; default all)")
    parser.add_argument("--vin", action="append", type=float, choices=VINS + (VIN_TYPICAL,),
                        help="VIN (repeatable; default both ends)")
    parser.add_argument("--scenario", action="append", choices=SCENARIOS, help="scenario (repeatable; default all)")
    parser.add_argument("--params", default=str(ROOT / "model" / "params"), help="folder of CORNER_VIN.txt files")
    parser.add_argument("--build", default=str(ROOT / "build" / "model"), help="build and run folder")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--plots", action="store_true", help="write waves.png in each run folder")
    args = parser.parse_args(argv)
    corners, vins, scenarios = args.corner or list(CORNERS), args.vin or list(VINS), args.scenario or list(SCENARIOS)
    base = Path(args.build).resolve()

    failures, results, runs = [], {}, []
    for corner in corners:
        for vin in vins:
            try:
                params = read_params(params_path(args.params, corner, vin), corner, vin)
            except RunError as error:
                failures.append(f"{corner} {vin:.2f} V: {error}")
                for scenario in scenarios:
                    results[corner, vin, scenario] = "failed"
                continue
            runs += [(corner, vin, scenario, params) for scenario in scenarios]

    binary = None
    if runs:
        try:
            binary = build(base)
        except RunError as error:
            failures.append(f"build: {error}")
            for corner, vin, scenario, _ in runs:
                results[corner, vin, scenario] = "failed"
            runs = []

    def attempt(run):
        corner, vin, scenario, params = run
        folder = base / f"{corner}_{vin_tag(vin)}" / scenario
        try:
            return run, run_one(binary, params, corner, vin, scenario, folder, args.plots), None
        except Exception as error:  # every failed run becomes a line of the report, never a traceback
            return run, None, f"{corner} {vin:.2f} V {scenario}: {error}"

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for (corner, vin, scenario, _), figures, error in pool.map(attempt, runs):
            if error:
                failures.append(error)
                results[corner, vin, scenario] = "failed"
            else:
                results[corner, vin, scenario] = figures

    header = ["corner", "vin"] + [f"{scenario}.{name}" for scenario in scenarios for name in FIGURES[scenario]]
    table = [header]
    for corner in corners:
        for vin in vins:
            row = [corner, f"{vin:.2f}"]
            for scenario in scenarios:
                found = results[corner, vin, scenario]
                row += [show(found[name]) if isinstance(found, dict) else "failed" for name in FIGURES[scenario]]
            table.append(row)
    widths = [max(len(row[index]) for row in table) for index in range(len(header))]
    for row in table:
        print("  ".join(cell.rjust(width) for cell, width in zip(row, widths)))
    for failure in failures:
        print(f"failed: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
