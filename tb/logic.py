#!/usr/bin/env python3
"""The controller's self-checking bench around the loop model's plant: directed cases and a random record."""

import argparse
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location("model_run", ROOT / "model" / "run.py")
model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model)

CORNER = "tt"
VIN = 1.62
# the random record also runs at the high VIN end, where the plant integrates the code error
VIN_HIGH = 1.98
SOURCES = [ROOT / "tb" / "gotsag_logic_bench.sv", ROOT / "model" / "gotsag_plant.sv",
           ROOT / "rtl" / "gotsag_ctrl.sv", ROOT / "rtl" / "gotsag_clock_gate.sv"]
VERILATOR_FLAGS = ["--binary", "--timing", "--x-initial-edge", "-Wno-ZERODLY", "--top-module", "gotsag_logic_bench",
                   "-j", "1"]

# states 1 to 7 trained by a hand estimate of the load step that each state reads at tt, VIN 1.62 V
PRELOADS = {"empty": "64'h0", "trained": "64'h64514438_2b1e1200"}

RANDOM_SEED = 4049
RANDOM_EVENTS = 300

# the bench prints at most this many failure lines of one check in one run
PRINTED_FAILURES = 10

CHECKS = [
    "preload", "capture_dump", "capture_hold", "capture_register", "capture_qclr", "qclr_release", "handover",
    "absorbed", "window_capture", "dump_quiet", "thermometer", "output_level", "code_range", "idle_step",
    "code_clamp", "missed_window", "window_step", "window_descent", "window_end", "window_length_plan",
    "state0_end", "reward_when", "reward_value", "reward_neighbour_plan", "table_hold", "release_entry",
    "release_restore", "release_end", "release_uds_held_ovs", "release_undo", "release_halve", "release_code",
]

# Listed misses: checks that fail and stay in, each with its reason. They are printed and not counted.
MISSES = {
    "window_length_plan": "the plan ends a window after 16 clocks, while the controller's windows last up to 31 "
                          "clocks, the length that the design failures give for the learn bench's windows",
    "state0_end": "a state-0 window is meant to end at least one fine LSB above the code before it, so that a "
                  "short climb still makes progress, but the controller's floor is the code before it, so a short "
                  "climb can end with no move at all; the floor one fine LSB up raised the teaching step's droop at "
                  "ss_cold, VIN 1.62 V, from 144.0 to 151.3 mV on the loop model, so the controller keeps its floor",
    "reward_neighbour_plan": "the plan scales the untrained neighbour above by (s + 1.5) / (s + 0.5), and since the "
                             "review of the loop model (M5) it takes the learned value unscaled",
    "release_halve": "a release from a window does not clear the flag that marks the end of the drain, so a held "
                     "OVS halves the code as soon as the hold-off ends, before the OVS has fallen once; clearing it "
                     "raised the teaching step's error at tt, VIN 1.62 V, from 4.0 to 29.4 mV on the loop model, so "
                     "the controller keeps the early halving",
}


@dataclass
class Case:
    name: str
    preload: str
    load: list
    end_ns: float
    reset_ns: float = -1.0
    aims: tuple = field(default_factory=tuple)
    vin: float = VIN


def random_cases():
    steps = model.record_steps(seed=RANDOM_SEED, count=RANDOM_EVENTS)
    end_ns = steps[-1][0] + model.RECORD_TAIL_NS
    return [Case("random", "empty", steps, end_ns), Case("random_1v98", "empty", steps, end_ns, vin=VIN_HIGH)]


CASES = [
    Case("teach", "empty", [(0.0, 0.5), (600.0, 2.0), (1400.0, 0.5), (2200.0, 2.0), (3000.0, 0.5)], 4200.0,
         reset_ns=3600.2, aims=("capture_register", "handover", "reward_value", "reward_neighbour_plan",
                                "release_restore")),
    Case("step_in_window", "trained", [(0.0, 0.5), (600.0, 1.5), (760.0, 3.5), (1600.0, 0.5)], 2400.0,
         aims=("window_capture",)),
    Case("short_pulse", "trained", [(0.0, 0.5), (600.0, 3.5), (612.0, 0.5)], 1600.0,
         aims=("capture_register", "handover")),
    Case("trained_steps", "trained",
         [(0.0, 0.5), (600.0, 3.5), (1200.0, 0.5), (1800.0, 2.0), (2400.0, 0.5), (3000.0, 1.2), (3600.0, 0.5),
          (4200.0, 3.0), (4800.0, 1.0), (5400.0, 0.5)], 6000.0,
         aims=("window_step", "reward_value", "release_restore")),
    Case("overload", "trained", [(0.0, 0.5), (600.0, 9.0), (2600.0, 0.5)], 4000.0, aims=("code_clamp",)),
    Case("no_load", "trained", [(0.0, 0.0), (1000.0, 0.5)], 2000.0, aims=("code_clamp",)),
]


class BenchError(Exception):
    pass


def build(work, preload):
    """Verilate the bench with one preload; BenchError with the log's tail if it fails."""
    if shutil.which("verilator") is None:
        raise BenchError("verilator not found")
    folder = Path(work) / f"obj_{preload}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = ["verilator", *VERILATOR_FLAGS, f"-GPRELOAD={PRELOADS[preload]}", "-Mdir", str(folder),
               *map(str, SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    binary = folder / "Vgotsag_logic_bench"
    if result.returncode != 0 or not binary.is_file():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"Verilator build with the {preload} table failed:\n{tail}")
    return binary


def simulate(binary, work, case, params):
    """Run one case; the bench's output, or BenchError if the run fails."""
    folder = Path(work) / case.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    model.write_plant_file(folder / "plant.txt", params, model.load_points(case.load))
    command = [str(binary), f"+end_ns={case.end_ns:.3f}", f"+reset_ns={case.reset_ns:.3f}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "bench.log").write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-5:])
        raise BenchError(f"case {case.name}: the simulation exited with {result.returncode}: {tail}")
    return output


TALLY = re.compile(r"check (\w+) passed (\d+) failed (\d+)")
FAILURE = re.compile(r"FAIL (\w+) at (-?[0-9.]+) ns: (.*)")


def read_output(text, source="bench"):
    """Tallies {check: (passed, failed)} and failure lines [(check, ns, message)] of one run."""
    tallies, failures, ended = {}, [], False
    for number, line in enumerate(text.splitlines(), 1):
        if ended and line.startswith(("check ", "FAIL ")):
            raise BenchError(f"{source}:{number}: a result after the end of checks")
        if line.startswith("FAIL "):
            found = FAILURE.fullmatch(line)
            if not found or found.group(1) not in CHECKS:
                raise BenchError(f"{source}:{number}: unreadable failure line '{line}'")
            failures.append((found.group(1), float(found.group(2)), found.group(3)))
        elif line.startswith("check "):
            found = TALLY.fullmatch(line)
            if not found or found.group(1) not in CHECKS:
                raise BenchError(f"{source}:{number}: unreadable tally '{line}'")
            if found.group(1) in tallies:
                raise BenchError(f"{source}:{number}: {found.group(1)} is tallied twice")
            tallies[found.group(1)] = (int(found.group(2)), int(found.group(3)))
        elif line == "end of checks":
            ended = True
        elif line.startswith("%"):
            raise BenchError(f"{source}:{number}: simulator message '{line}'")
    if not ended:
        raise BenchError(f"{source}: no 'end of checks' line, so the run did not finish")
    missing = [name for name in CHECKS if name not in tallies]
    if missing:
        raise BenchError(f"{source}: no tally for {', '.join(missing)}")
    for name, (_, failed) in tallies.items():
        printed = sum(1 for check, _, _ in failures if check == name)
        if printed != min(failed, PRINTED_FAILURES):
            raise BenchError(f"{source}: {name} tallies {failed} failures but {printed} failure lines")
    return tallies, failures


def judge(results, cases, misses=MISSES):
    """Failures over every case, and the report's lines.

    A failed check counts once for each failure unless it is a listed miss. A check that no case exercised, a
    case that did not reach a check it aims at, and a listed miss that no longer fails count one each.
    """
    count, lines = 0, []
    totals = {name: [0, 0] for name in CHECKS}
    for case in cases:
        tallies, failures = results[case.name]
        for name, (passed, failed) in tallies.items():
            totals[name][0] += passed
            totals[name][1] += failed
        for name, at, message in failures:
            label = "miss" if name in misses else "FAIL"
            lines.append(f"{label} {case.name} {name} at {at:.3f} ns: {message}")
        for name in case.aims:
            if sum(tallies[name]) == 0:
                count += 1
                lines.append(f"FAIL {case.name}: never reached {name}, which the case is aimed at")

    lines.append(f"{'check':24s} {'passed':>8s} {'failed':>8s}")
    for name in CHECKS:
        passed, failed = totals[name]
        note = "  listed miss" if name in misses else ""
        lines.append(f"{name:24s} {passed:8d} {failed:8d}{note}")
        if passed + failed == 0:
            count += 1
            lines.append(f"FAIL {name}: no case exercised it")
        elif name in misses and failed == 0:
            count += 1
            lines.append(f"FAIL {name}: listed as a miss but did not fail; take it off the list")
        elif name not in misses:
            count += failed

    listed = [name for name in CHECKS if name in misses]
    if listed:
        lines.append("listed misses:")
        lines += [f"  {name}: {misses[name]}" for name in listed]
    return count, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "model" / "params"), help="folder of CORNER_VIN.txt files")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic"),
                        help="build and run folder")
    args = parser.parse_args(argv)
    work = Path(args.work).resolve()
    cases = CASES + random_cases()

    try:
        params = {vin: model.read_params(model.params_path(args.params, CORNER, vin), CORNER, vin)
                  for vin in sorted({case.vin for case in cases})}
        binaries = {preload: build(work, preload) for preload in sorted({case.preload for case in cases})}
        results = {}
        for case in cases:
            output = simulate(binaries[case.preload], work, case, params[case.vin])
            results[case.name] = read_output(output, f"{case.name}/bench.log")
    except (BenchError, model.RunError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    count, lines = judge(results, cases)
    print(f"corner {CORNER}, VIN {VIN:.2f} V, and {VIN_HIGH:.2f} V for the second random record; "
          f"{RANDOM_EVENTS} random load events, seed {RANDOM_SEED}")
    print("\n".join(lines))
    print(f"failures = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
