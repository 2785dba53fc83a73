import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PARAMS = CASES / "model_params"
RUNNER = ROOT / "model" / "run.py"

spec = importlib.util.spec_from_file_location("model_run", RUNNER)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

CAP = 200e-12
LOAD_MA = 3.5
COARSE_ON = 8
FINE_ON = 4
# a fine finger at a fifth of a unit here, so a plant that took an eighth of the unit would show
FINE_SHARE = 0.2


def runner(*args):
    return subprocess.run([sys.executable, str(RUNNER), *map(str, args)], capture_output=True, text=True)


@pytest.fixture(scope="module")
def fixed_code(tmp_path_factory):
    """The plant alone with eight coarse units on and a fixed load: its trace and its parameters."""
    if shutil.which("verilator") is None:
        pytest.fail("verilator not found")
    work = tmp_path_factory.mktemp("plant_fixed")
    params = run.read_params(PARAMS / "tt_1v62.txt", "tt", 1.62)
    params["fine_ma"] = [FINE_SHARE * value for value in params["unit_ma"]]
    run.write_plant_file(work / "plant.txt", params, run.load_points([(0.5, LOAD_MA)]))
    sources = [CASES / "model_plant_fixed.sv", ROOT / "model" / "gotsag_plant.sv"]
    built = subprocess.run(["verilator", "--binary", "--timing", "-Wno-ZERODLY", "-j", "2", "--top-module",
                            "model_plant_fixed", "-Mdir", str(work / "obj"), *map(str, sources)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    simulated = subprocess.run([str(work / "obj" / "Vmodel_plant_fixed")], cwd=work, capture_output=True, text=True)
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    lines = [line.split() for line in (work / "trace.txt").read_text().splitlines()]
    trace = np.array([[float(word) for word in line[1:]] for line in lines if line[0] == "vout"])
    uds_rises = [float(line[1]) for line in lines if line[0] == "uds"]
    return trace, uds_rises, params


def test_slope_follows_the_current_balance(fixed_code):
    trace, _, params = fixed_code
    time, vout = trace[:, 0], trace[:, 1]
    unit = 1e-3 * np.interp(vout, params["unit_vout_v"], params["unit_ma"])
    fine = 1e-3 * np.interp(vout, params["unit_vout_v"], params["fine_ma"])
    array = COARSE_ON * unit + FINE_ON * fine
    expected = (array - 1e-3 * LOAD_MA) / CAP * 1e-9
    chosen = np.nonzero((time > 10.0) & (time < 50.0))[0]
    measured = (vout[chosen + 50] - vout[chosen - 50]) / (time[chosen + 50] - time[chosen - 50])
    assert np.all(np.abs(measured / expected[chosen] - 1) < 0.02), (measured.min(), measured.max())
    assert np.allclose(trace[chosen, 2], array[chosen], rtol=1e-6)


def test_uds_follows_its_trip_by_its_delay(fixed_code):
    trace, uds_rises, params = fixed_code
    time, vout = trace[:, 0], trace[:, 1]
    trip = run.VREF - 1e-3 * params["uds_trip_mv"]
    below = np.nonzero(vout < trip)[0][0]
    crossed = time[below - 1] + (vout[below - 1] - trip) / (vout[below - 1] - vout[below]) * (time[below] - time[below - 1])
    assert len(uds_rises) == 1
    assert abs(uds_rises[0] - crossed - params["uds_delay_ns"]) <= run.STEP_NS


def params_text(**changes):
    text = (PARAMS / "tt_1v62.txt").read_text()
    lines = []
    for line in text.splitlines():
        name = line.split("=", 1)[0].strip()
        if name in changes:
            if changes[name] is not None:
                lines.append(f"{name} = {changes[name]}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("case, changes, message", [
    ("not_a_number", {"uds_delay_ns": "0.9x"}, "not a number"),
    ("unequal_lists", {"unit_ma": "0.1 0.2 0.3"}, "unequal list lengths"),
    ("missing_name", {"strobe_delay_ns": None}, "missing strobe_delay_ns"),
    ("falling_vout", {"unit_vout_v": " ".join(["0.5", "0.4"] + ["1.0"] * 161)}, "must rise"),
])
def test_garbled_params_fail(tmp_path, case, changes, message):
    (tmp_path / "tt_1v62.txt").write_text(params_text(**changes))
    result = runner("--params", tmp_path, "--build", tmp_path / "build", "--corner", "tt", "--vin", "1.62",
                    "--scenario", "light")
    assert result.returncode != 0, case
    assert message in result.stdout, result.stdout


def test_missing_params_fail(tmp_path):
    result = runner("--params", tmp_path, "--build", tmp_path / "build", "--corner", "tt", "--vin", "1.62",
                    "--scenario", "light")
    assert result.returncode != 0
    assert "tt_1v62.txt: no such parameter file" in result.stdout


def test_light_run_prints_its_figures(tmp_path):
    result = runner("--params", PARAMS, "--build", tmp_path, "--corner", "tt", "--vin", "1.62", "--scenario", "light")
    assert result.returncode == 0, result.stdout + result.stderr
    header, row = result.stdout.splitlines()[:2]
    assert header.split() == ["corner", "vin", "light.ripple_mv", "light.idle_events"]
    assert row.split()[:2] == ["tt", "1.62"]
    assert all(np.isfinite(float(word)) for word in row.split()[2:])
