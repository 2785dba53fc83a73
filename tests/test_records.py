import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import records  # noqa: E402
import run  # noqa: E402


def waves_with_droop(steps, droop_v, recover_ns):
    """VOUT at 1.40 V that falls by droop_v at each step up and is back within 10 mV recover_ns later."""
    time = np.arange(0.0, steps[-1][0] + 200.0, 0.5)
    vout = np.full_like(time, 1.40)
    for index in range(1, len(steps) - 1, 2):
        at = steps[index][0]
        after = (time >= at) & (time < at + recover_ns)
        vout[after] = 1.40 - droop_v * (1.0 - (time[after] - at) / recover_ns)
    return {"time": time * 1e-9, "vout": vout}


def steps_of(levels):
    steps, at = [(50.0, 0.5)], 1000.0
    for level in levels:
        steps += [(at, level), (at + 1500.0, 0.5)]
        at += 3000.0
    return steps


def test_droop_and_settling_of_a_known_record():
    steps = steps_of([2.0, 3.5])
    strobes = [(1002.0, 4, 1, 9), (4003.0, 7, 1, 14)]
    rows = records.event_figures(waves_with_droop(steps, 0.120, 80.0), strobes, steps)
    assert [row[0] for row in rows] == [1, 2]
    assert rows[0][2] == pytest.approx(1.5) and rows[1][2] == pytest.approx(3.0)
    assert rows[0][5] == pytest.approx(120.0, abs=0.5)
    # the band of 25 mV is left for good where the linear recovery comes within it
    assert rows[0][6] == pytest.approx(80.0 * (1 - 0.025 / 0.120), abs=1.0)
    assert (rows[0][3], rows[0][4]) == (4, 9) and (rows[1][3], rows[1][4]) == (7, 14)


def test_a_step_that_never_settles_has_no_settling_time():
    steps = steps_of([2.0])
    waves = waves_with_droop(steps, 0.120, 80.0)
    time = waves["time"] * 1e9
    waves["vout"][(time > 1600.0) & (time < 2420.0)] = 1.40 + 0.06 * np.sin(time[(time > 1600.0) & (time < 2420.0)])
    rows = records.event_figures(waves, [], steps)
    assert math.isnan(rows[0][6])
    assert rows[0][3] == -1


def test_record_shorter_than_its_steps_fails():
    steps = steps_of([2.0, 3.0])
    waves = waves_with_droop(steps_of([2.0]), 0.1, 50.0)
    with pytest.raises(run.RunError, match="do not cover"):
        records.event_figures(waves, [], steps)


def test_ideal_entries_are_medians_in_fine_lsbs():
    rows = [[1, 0, 1.0, 2, 0, 0, 0], [2, 0, 2.0, 2, 0, 0, 0], [3, 0, 4.0, 2, 0, 0, 0], [4, 0, 3.0, 6, 0, 0, 0],
            [5, 0, 0.6, 0, 0, 0, 0], [6, 0, 0.6, -1, 0, 0, 0]]
    ideal = records.ideal_entries(rows, 0.25)
    assert ideal == {2: pytest.approx(64.0), 6: pytest.approx(96.0)}


def test_training_steps_alternate_and_stay_in_range():
    steps = records.training_steps(events=40)
    assert len(steps) == 81
    ups = steps[1::2]
    downs = steps[2::2]
    assert all(records.LEVEL_MA[0] <= level <= records.LEVEL_MA[1] for _, level in ups)
    assert all(level == records.BASE_MA for _, level in downs)
    times = [at for at, _ in steps]
    gaps = np.diff(times[1:])
    assert gaps.min() >= records.HOLD_NS[0] - run.CLOCK_NS and gaps.max() <= records.HOLD_NS[1] + run.CLOCK_NS
    assert records.training_steps(events=40) == steps
