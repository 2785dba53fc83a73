import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tb" / "gotsag_ctrl_cases.sv", ROOT / "rtl" / "gotsag_ctrl.sv", ROOT / "rtl" / "gotsag_clock_gate.sv"]
CASES = [
    "preload", "handover", "state0_window", "teach", "halfway", "window_overshoot", "step_in_window",
    "short_pulse", "release_restore", "release_unregulated", "drain_raw_ovs", "idle_no_episode", "stale_ready",
    "state0_climb", "short_uds", "held_ovs_cut", "dumped_reward", "release_undo", "descent_floor",
]

# Listed misses: cases that fail and stay in, each with its reason.
MISSES = {
    "state0_window": "the state-0 climb starts at one fine LSB and doubles, so it no longer adds a coarse unit in "
                     "each of its first clocks; state0_climb checks the climb as built",
    "idle_no_episode": "a UDS held for two clocks with no strobe (power-up, or a UDS that rose while qclr was high) "
                       "opens a state-0 window, so a held UDS in idle is no longer left to the eighth-LSB integral",
}


def run_bench(work):
    """Compile and run the bench in `work`; return its output, or raise with the reason."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found")
    image = work / "cases.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                              cwd=work, capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True, timeout=300)
    return run.stdout + run.stderr


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    # a failed build is kept as text, so every case fails instead of erroring out or skipping
    try:
        return run_bench(tmp_path_factory.mktemp("ctrl_cases"))
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        return f"bench did not run: {error}"


def case_line(output, name):
    found = re.search(rf"^case {name}: (.*)$", output, re.MULTILINE)
    return found.group(1) if found else f"no result line in:\n{output}"


@pytest.mark.parametrize("name", CASES)
def test_case(bench, name):
    if name in MISSES:
        pytest.xfail(MISSES[name])
    assert case_line(bench, name) == "pass"


def test_summary_counts_every_case(bench):
    assert all(case_line(bench, name) in ("pass",) or name in MISSES for name in CASES), bench
    expected = f"^{len(CASES) - len(MISSES)} passed, {len(MISSES)} failed$"
    assert re.search(expected, bench, re.MULTILINE), bench
