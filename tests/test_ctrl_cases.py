import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tb" / "gotsag_ctrl_cases.sv", ROOT / "rtl" / "gotsag_ctrl.sv", ROOT / "rtl" / "gotsag_clock_gate.sv"]
CASES = ["oversized_dump", "oversized_dump_state1", "step_in_window", "release_restore", "stale_ready"]

# Listed misses: cases that fail and stay in, each with its reason.
MISSES = {
    "oversized_dump": "state 0 (no flash tap crossed) no longer dumps or learns, so the 43 preloaded into "
                      "entry 0 never fires; the case's check that entry 0 falls no longer applies, and "
                      "oversized_dump_state1 runs the same sequence on a state that dumps",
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


@pytest.mark.xfail(reason=MISSES["oversized_dump"], strict=True)
def test_oversized_dump(bench):
    assert case_line(bench, "oversized_dump") == "pass"


def test_oversized_dump_state1(bench):
    assert case_line(bench, "oversized_dump_state1") == "pass"


def test_step_in_window(bench):
    assert case_line(bench, "step_in_window") == "pass"


def test_release_restore(bench):
    assert case_line(bench, "release_restore") == "pass"


def test_stale_ready(bench):
    assert case_line(bench, "stale_ready") == "pass"


def test_summary_counts_every_case(bench):
    assert all(case_line(bench, name) in ("pass",) or name in MISSES for name in CASES), bench
    expected = f"^{len(CASES) - len(MISSES)} passed, {len(MISSES)} failed$"
    assert re.search(expected, bench, re.MULTILINE), bench
