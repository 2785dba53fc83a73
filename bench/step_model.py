#!/usr/bin/env python3
"""The load step on the transistors, and the same step on the loop model with parameters from block runs at the same corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402
import measure  # noqa: E402
import run  # noqa: E402

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
TRIPS = re.compile(r"^\s*\.param\s+uds_trip\s*=.*$", re.IGNORECASE | re.MULTILINE)


class StepError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise StepError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def subcircuit_text(path, listed):
    """A sub-cell file with its includes resolved, less the cells that the sign-off netlist already holds."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            included = (Path(path).parent / match[1]).resolve()
            if included.stem not in listed:
                lines.append(subcircuit_text(included, listed))
            continue
        lines.append(line)
    return "\n".join(lines)


def compose(deck, header, netlist, listed, replace=()):
    """A bench deck that takes its models and listed cells from signoff instead of its own includes."""
    deck = Path(deck)
    text = deck.read_text()
    for pattern, new in replace:
        text, count = pattern.subn(new, text)
        if count != 1:
            raise StepError(f"{deck}: expected one line to replace, found {count}")
    title, *body = text.splitlines()
    lines = [title, f".include {header}", f".include {netlist}"]
    for line in body:
        match = INCLUDE.match(line)
        if match:
            included = (deck.parent / match[1]).resolve()
            if included.stem not in listed:
                lines.append(subcircuit_text(included, listed))
            continue
        lines.append(line)
    return "\n".join(lines).replace("$ROOT", str(ROOT)) + "\n"


def listed_cells(netlist):
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE))


def simulate(folder, name, text):
    """One ngspice run in its own folder; its log, or StepError if it fails."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        tail = "\n".join(log.strip().splitlines()[-5:])
        raise StepError(f"{name} failed in {folder}:\n{tail}")
    return folder


def figures_of(bench, folder, vin):
    """What the bench's post measurement prints, from the table that its deck wrote."""
    names, compute = measure.BENCHES[bench]
    try:
        return compute(measure.read_waves(Path(folder) / f"{bench}.txt", names), vin)
    except measure.MeasureError as error:
        raise StepError(f"{bench}: {error}") from None


def block_parameters(folder, header, netlist, listed, corner, vin):
    """The loop model's parameters at this corner and VIN, from the threshold, unit and timing decks."""
    threshold = simulate(folder, "threshold", compose(ROOT / "bench" / "threshold.sp", header, netlist, listed))
    trips = extract.pick(figures_of("threshold", threshold, vin), extract.THRESHOLD_FIGURES, threshold)
    unit = simulate(folder, "unit", compose(ROOT / "bench" / "unit.sp", header, netlist, listed))
    unit_figures = extract.pick(extract.read_figures([unit / "run.log"]), extract.UNIT_FIGURES, unit)
    curves = extract.unit_curves(extract.read_table(unit / "unit.txt"), vin)
    levels = (f".param uds_trip={trips['uds_threshold_mv'] / 1e3:.6g} "
              f"ovs_trip={trips['ovs_threshold_mv'] / 1e3:.6g}")
    timing = simulate(folder, "timing", compose(ROOT / "bench" / "timing.sp", header, netlist, listed,
                                                 [(TRIPS, levels)]))
    timing_figures = extract.pick(extract.read_figures([timing / "run.log"]), extract.TIMING_FIGURES, timing)
    text = extract.params_text(corner, vin, trips, unit_figures, timing_figures, curves)
    path = Path(folder) / "params.txt"
    path.write_text(text)
    return run.read_params(path, corner, vin)


def model_step(folder, params, corner, vin):
    """The step bench's load sequence on the loop model, from an empty table as on the transistors."""
    try:
        binary = run.build(Path(folder) / "model", jobs=1)
        return run.run_one(binary, params, corner, vin, "step", Path(folder) / "model" / "step")
    except run.RunError as error:
        raise StepError(f"loop model: {error}") from None


def transistor_step(folder, header, netlist, listed, vin):
    step = simulate(folder, "step", compose(ROOT / "bench" / "step.sp", header, netlist, listed))
    return figures_of("step", step, vin)


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        corner, vin = env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        listed = listed_cells(netlist)
        params = block_parameters(folder, header, netlist, listed, corner, vin)
        model = model_step(folder, params, corner, vin)
        figures = transistor_step(folder, header, netlist, listed, vin)
    except (StepError, extract.ExtractError, run.RunError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model_droop_mv = {model['droop_mv']:.6g}")
    print(f"model_vout_error_mv = {model['vout_error_mv']:.6g}")
    print(f"model_error_mv = {abs(model['droop_mv'] - figures['droop_mv']):.6g}")
    if not all(math.isfinite(value) for value in (model["droop_mv"], figures["droop_mv"])):
        print("error: a droop is not a number", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
