"""Tests of the flash trip point summary, bench/taps.py."""

import importlib.util
import math
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("taps", ROOT / "bench" / "taps.py")
taps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(taps)


def place(folder, sample, case, corner="ss_cold"):
    path = folder / "samples" / "spec" / "taps" / f"{corner}_sample_{sample}" / "run.log"
    path.parent.mkdir(parents=True)
    shutil.copy(CASES / case, path)
    return path


def place_nominal(folder, staircase="taps_sample_ok.log", ramp="taps_ramp_ok.log", corner="ss_cold"):
    for sub, bench, case in (("nominal", "taps", staircase), ("ramp", "taps_ramp", ramp)):
        path = folder / sub / "spec" / bench / corner / "run.log"
        path.parent.mkdir(parents=True)
        shutil.copy(CASES / case, path)


def read(case, figures=None):
    values, problem = taps.read_sample(CASES / case, figures)
    assert problem is None
    return values


def test_sample_reads_every_figure():
    values = read("taps_sample_ok.log")
    assert [values[f"trip{k}_idle_mv"] for k in range(7)] == [30.5, 36.5, 43.5, 49.5, 55.5, 61.5, 67.5]
    assert values["trip3_repeat_mv"] == 48.5
    assert values["tap3_mv"] == pytest.approx(48.9302)
    assert (values["kick_mv"], values["ready_max_ns"], values["bubbles"]) == (0.4, 0.45, 0)


def test_ramp_reads_every_figure():
    values = read("taps_ramp_ok.log", taps.RAMP)
    assert values["trip0_slow_mv"] == 31.2 and values["trip6_fast_mv"] == 66.3


def test_statistics_of_known_values():
    # mean 31, sample sigma sqrt((1 + 1) / 1)
    mean, sigma, low, high = taps.statistics([30.0, 32.0])
    assert mean == pytest.approx(31.0)
    assert sigma == pytest.approx(math.sqrt(2.0))
    assert (low, high) == (30.0, 32.0)


def test_statistics_order_does_not_matter():
    assert taps.statistics([43.0, 41.0]) == taps.statistics([41.0, 43.0])
    assert taps.statistics([43.0, 41.0])[2:] == (41.0, 43.0)


def test_known_samples_give_known_table(tmp_path):
    place(tmp_path, 1, "taps_sample_ok.log")
    place(tmp_path, 2, "taps_sample_ok_second.log")
    samples, problems = taps.collect(tmp_path / "samples", "ss_cold", 2)
    assert problems == []

    # idle trips 30.5 36.5 43.5 49.5 55.5 61.5 67.5 and 32.5 38.5 41.5 51.5 57.5 60.5 69.5
    assert taps.statistics([sample["trip2_idle_mv"] for sample in samples]) == pytest.approx(
        (42.5, math.sqrt(2.0), 41.5, 43.5))
    assert taps.statistics([sample["trip5_repeat_mv"] for sample in samples]) == pytest.approx(
        (60.5, math.sqrt(2.0), 59.5, 61.5))

    # widths 6 7 6 6 6 6 and 6 3 10 6 3 9
    states = taps.widths(samples)
    assert states == [[6, 6], [7, 3], [6, 10], [6, 6], [6, 3], [6, 9]]
    assert [taps.statistics(state)[2] for state in states] == [6, 3, 6, 6, 3, 6]

    text = taps.table(samples)
    assert "| 2 | 42.94 | after a long idle | 42.50 | 1.41 | 41.50 | 43.50 |" in text
    assert "| 5 | 60.91 | 20 ns after a strobe | 60.50 | 1.41 | 59.50 | 61.50 |" in text
    assert "| 3 | 5.99 | 8.00 | 6.00 |" in text


def test_history_is_the_largest_change_in_either_order():
    first, second = read("taps_sample_ok.log"), read("taps_sample_ok_second.log")
    # latch 3 moves 1 mV in the first sample, latch 5 in the second
    assert taps.history([first, second]) == [0, 0, 0, 1.0, 0, 1.0, 0]
    assert taps.history([second, first]) == taps.history([first, second])


def test_systematic_is_trip_minus_tap():
    rows = taps.systematic(read("taps_sample_ok.log"), read("taps_ramp_ok.log", taps.RAMP))
    assert rows[0] == pytest.approx([30.5 - 30.9558, 30.5 - 30.9558, 31.2 - 30.9558, 30.6 - 30.9558])
    assert rows[3][1] == pytest.approx(48.5 - 48.9302)
    assert "| 6 | +0.60 | +0.60 | +0.30 | -0.60 |" in taps.systematic_table(rows)


def test_targets_take_the_worst_in_either_order():
    staircase, ramp = read("taps_sample_ok.log"), read("taps_ramp_late.log", taps.RAMP)
    first, second = read("taps_sample_ok.log"), read("taps_sample_ok_second.log")
    rows = taps.systematic(staircase, ramp)
    for samples in ([first, second], [second, first]):
        found = {text: (value, met) for text, value, _, met in taps.targets("ss_cold", samples, rows, staircase, ramp)}
        assert found["trip sigma over the samples (mV)"] == (pytest.approx(math.sqrt(2.0)), True)
        assert found["systematic trip minus tap, staircase and ramps (mV)"] == (pytest.approx(60.9131 - 58.6), False)
        assert found["kickback on a tap until ready (mV)"] == (0.6, True)
        assert found["ready after the strobe, slowest strobe (ns)"] == (0.52, True)


def test_ready_is_a_target_at_ss_cold_only():
    staircase, ramp = read("taps_sample_ok.log"), read("taps_ramp_ok.log", taps.RAMP)
    rows = taps.systematic(staircase, ramp)
    texts = [text for text, *_ in taps.targets("tt", [staircase], rows, staircase, ramp)]
    assert not any("slowest strobe" in text for text in texts)


def test_a_missing_file_is_a_problem(tmp_path):
    values, problem = taps.read_sample(tmp_path / "run.log")
    assert values is None and "no such file" in problem


def test_a_missing_figure_is_a_problem():
    values, problem = taps.read_sample(CASES / "taps_sample_missing.log")
    assert values is None and "trip3_idle_mv" in problem


def test_a_staircase_log_is_not_a_ramp_log():
    values, problem = taps.read_sample(CASES / "taps_sample_ok.log", taps.RAMP)
    assert values is None and "trip0_slow_mv" in problem


def test_a_garbled_number_is_a_problem():
    values, problem = taps.read_sample(CASES / "taps_sample_garbled.log")
    assert values is None and "5l.2556" in problem


def test_a_value_that_is_not_finite_is_a_problem(tmp_path):
    path = tmp_path / "run.log"
    path.write_text((CASES / "taps_sample_ok.log").read_text().replace("trip1_repeat_mv = 36.5", "trip1_repeat_mv = nan"))
    values, problem = taps.read_sample(path)
    assert values is None and "trip1_repeat_mv" in problem


def test_a_level_read_before_ready_is_a_problem(tmp_path):
    path = tmp_path / "run.log"
    path.write_text((CASES / "taps_sample_ok.log").read_text().replace("unready_levels = 0", "unready_levels = 1"))
    values, problem = taps.read_sample(path)
    assert values is None and "unready_levels" in problem


def test_read_only_summary_fails_on_a_bad_sample(tmp_path, capsys):
    place_nominal(tmp_path)
    place(tmp_path, 1, "taps_sample_ok.log")
    place(tmp_path, 2, "taps_sample_garbled.log")
    assert taps.main(["--out", str(tmp_path), "--samples", "2", "--read-only"]) == 1
    assert "| 0 | 30.96 | after a long idle | 30.50 | 0.00 | 30.50 | 30.50 |" in capsys.readouterr().out


def test_read_only_summary_fails_on_a_missing_sample(tmp_path):
    place_nominal(tmp_path)
    place(tmp_path, 1, "taps_sample_ok.log")
    assert taps.main(["--out", str(tmp_path), "--samples", "2", "--read-only"]) == 1


def test_read_only_summary_fails_without_the_ramp(tmp_path):
    place_nominal(tmp_path)
    (tmp_path / "ramp" / "spec" / "taps_ramp" / "ss_cold" / "run.log").unlink()
    place(tmp_path, 1, "taps_sample_ok.log")
    place(tmp_path, 2, "taps_sample_ok_second.log")
    assert taps.main(["--out", str(tmp_path), "--samples", "2", "--read-only"]) == 1


def test_read_only_summary_fails_on_a_missed_target(tmp_path, capsys):
    place_nominal(tmp_path, ramp="taps_ramp_late.log")
    place(tmp_path, 1, "taps_sample_ok.log")
    place(tmp_path, 2, "taps_sample_ok_second.log")
    assert taps.main(["--out", str(tmp_path), "--samples", "2", "--read-only"]) == 1
    assert "| 2.31 | 1 | missed |" in capsys.readouterr().out


def test_read_only_summary_passes_when_every_target_is_met(tmp_path, capsys):
    place_nominal(tmp_path)
    place(tmp_path, 1, "taps_sample_ok.log")
    place(tmp_path, 2, "taps_sample_ok_second.log")
    assert taps.main(["--out", str(tmp_path), "--samples", "2", "--read-only"]) == 0
    out = capsys.readouterr().out
    assert "2 over all samples" in out and "missed" not in out
