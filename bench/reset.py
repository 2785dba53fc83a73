#!/usr/bin/env python3
"""Reset test of the controller in Icarus: unknown output bits after reset, with an empty and a trained preload."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["tb/gotsag_ctrl_reset.sv", "rtl/gotsag_ctrl.sv", "rtl/gotsag_clock_gate.sv"]
PRELOADS = ("empty", "trained")
RESULT = re.compile(r"reset (\w+): samples=(\d+) unknown=(\d+)")


class ResetError(Exception):
    pass


def read_result(text):
    """(samples a preload, unknown bits summed over both preloads) from the testbench's output."""
    found = {}
    lines = [line.strip() for line in text.split("\n")]
    for line in lines:
        if not line.startswith("reset ") or line == "reset test done":
            continue
        match = RESULT.fullmatch(line)
        if not match or match[1] not in PRELOADS:
            raise ResetError(f"unreadable result line: {line!r}")
        if match[1] in found:
            raise ResetError(f"two result lines for the {match[1]} preload")
        found[match[1]] = (int(match[2]), int(match[3]))
    if "reset test done" not in lines:
        raise ResetError("the testbench did not reach its end")
    missing = [name for name in PRELOADS if name not in found]
    if missing:
        raise ResetError(f"no result for the {', '.join(missing)} preload")
    samples = {found[name][0] for name in PRELOADS}
    if len(samples) != 1 or 0 in samples:
        raise ResetError(f"the preloads were checked at {sorted(samples)} samples")
    return samples.pop(), sum(found[name][1] for name in PRELOADS)


def run(root, work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError(f"{tool} is not installed")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *(str(root / name) for name in SOURCES)],
                              capture_output=True, text=True, timeout=300)
    (work / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise ResetError(f"iverilog failed, see {work / 'compile.log'}")
    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True, timeout=600)
    (work / "reset.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise ResetError(f"vvp exited with {simulated.returncode}, see {work / 'reset.log'}")
    return read_result(simulated.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=ROOT, help="project tree holding rtl/ and tb/")
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset"))
    args = parser.parse_args(argv)
    try:
        samples, unknown = run(args.root.resolve(), args.work.resolve())
    except (ResetError, subprocess.TimeoutExpired, OSError) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    print(f"samples_checked = {samples}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
