import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tb" / "gotsag_ctrl_cases.sv", ROOT / "rtl" / "gotsag_ctrl.sv", ROOT / "rtl" / "gotsag_clock_gate.sv"]
CASES = ["oversized_dump", "step_in_window", "release_restore", "stale_ready"]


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


def test_oversized_dump(bench):
    assert case_line(bench, "oversized_dump") == "pass"


def test_step_in_window(bench):
    assert case_line(bench, "step_in_window") == "pass"


def test_release_restore(bench):
    assert case_line(bench, "release_restore") == "pass"


def test_stale_ready(bench):
    assert case_line(bench, "stale_ready") == "pass"


def test_summary_counts_every_case(bench):
    assert re.search(rf"^{len(CASES)} passed, 0 failed$", bench, re.MULTILINE), bench
