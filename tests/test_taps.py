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
    path = folder / "spec" / "taps" / f"{corner}_sample_{sample}" / "run.log"
    path.parent.mkdir(parents=True)
    shutil.copy(CASES / case, path)
    return path


def test_sample_reads_every_figure():
    values, problem = taps.read_sample(CASES / "taps_sample_ok.log")
    assert problem is None
    assert [values[f"trip{k}_mv"] for k in range(7)] == [30, 36, 43, 49, 55, 61, 67]
    assert values["tap3_mv"] == pytest.approx(48.9302)
    assert values["bubbles"] == 0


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
    samples, problems = taps.collect(tmp_path, "ss_cold", 2)
    assert problems == []

    # trips 30 36 43 49 55 61 67 and 32 38 41 51 57 60 69
    assert taps.statistics([sample["trip2_mv"] for sample in samples]) == pytest.approx((42.0, math.sqrt(2.0), 41.0, 43.0))
    assert taps.statistics([sample["trip5_mv"] for sample in samples]) == pytest.approx((60.5, math.sqrt(0.5), 60.0, 61.0))

    # widths 6 7 6 6 6 6 and 6 3 10 6 3 9
    states = taps.widths(samples)
    assert states == [[6, 6], [7, 3], [6, 10], [6, 6], [6, 3], [6, 9]]
    means = [taps.statistics(state)[0] for state in states]
    lows = [taps.statistics(state)[2] for state in states]
    assert means == pytest.approx([6.0, 5.0, 8.0, 6.0, 4.5, 7.5])
    assert lows == [6, 3, 6, 6, 3, 6]

    text = taps.table(samples)
    assert "| 2 | 42.94 | 42.00 | 1.41 | 41.00 | 43.00 |" in text
    assert "| 3 | 5.99 | 8.00 | 6.00 |" in text


def test_a_missing_file_is_a_problem(tmp_path):
    values, problem = taps.read_sample(tmp_path / "run.log")
    assert values is None and "no such file" in problem


def test_a_missing_figure_is_a_problem():
    values, problem = taps.read_sample(CASES / "taps_sample_missing.log")
    assert values is None and "trip3_mv" in problem


def test_a_garbled_number_is_a_problem():
    values, problem = taps.read_sample(CASES / "taps_sample_garbled.log")
    assert values is None and "5l.2556" in problem


def test_a_value_that_is_not_finite_is_a_problem(tmp_path):
    path = tmp_path / "run.log"
    path.write_text((CASES / "taps_sample_ok.log").read_text().replace("trip1_mv = 36", "trip1_mv = nan"))
    values, problem = taps.read_sample(path)
    assert values is None and "trip1_mv" in problem


def test_a_level_read_before_ready_is_a_problem(tmp_path):
    path = tmp_path / "run.log"
    path.write_text((CASES / "taps_sample_ok.log").read_text().replace("unready_levels = 0", "unready_levels = 1"))
    values, problem = taps.read_sample(path)
    assert values is None and "unready_levels" in problem


def test_read_only_summary_fails_on_a_bad_sample(tmp_path, capsys):
    place(tmp_path, 1, "taps_sample_ok.log")
    place(tmp_path, 2, "taps_sample_garbled.log")
    assert taps.main(["--out", str(tmp_path), "--samples", "2", "--read-only"]) == 1
    assert "| 0 | 30.96 | 30.00 | 0.00 | 30.00 | 30.00 |" in capsys.readouterr().out


def test_read_only_summary_fails_on_a_missing_sample(tmp_path):
    place(tmp_path, 1, "taps_sample_ok.log")
    assert taps.main(["--out", str(tmp_path), "--samples", "2", "--read-only"]) == 1


def test_read_only_summary_passes_when_every_sample_reads(tmp_path, capsys):
    place(tmp_path, 1, "taps_sample_ok.log")
    place(tmp_path, 2, "taps_sample_ok_second.log")
    assert taps.main(["--out", str(tmp_path), "--samples", "2", "--read-only"]) == 0
    assert "2 over all samples" in capsys.readouterr().out
