"""Tests of the detector spread summary, bench/thresholds.py."""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("thresholds", ROOT / "bench" / "thresholds.py")
thresholds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(thresholds)


def write_sample(folder, corner, sample, text):
    path = folder / "spec" / "threshold" / f"{corner}_sample_{sample}" / "post.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def test_statistics_of_known_values():
    # mean 25, sample sigma sqrt(((-15)^2 + 0 + 15^2) / 2) = 15, one value below 13 and one above 37
    mean, sigma, low, high, outside = thresholds.statistics([10.0, 25.0, 40.0])
    assert mean == pytest.approx(25.0)
    assert sigma == pytest.approx(15.0)
    assert (low, high, outside) == (10.0, 40.0, 2)


def test_statistics_order_does_not_matter():
    assert thresholds.statistics([38.0, 20.0]) == thresholds.statistics([20.0, 38.0])
    assert thresholds.statistics([20.0, 38.0])[2:] == (20.0, 38.0, 1)


def test_window_edges_count_as_inside():
    assert thresholds.statistics([13.0, 37.0])[4] == 0


def sample_text(uds, ovs, in_window):
    return f"uds_threshold_mv = {uds}\nuds_in_window = {in_window}\novs_threshold_mv = {ovs}\n"


def test_collect_reads_each_sample(tmp_path):
    write_sample(tmp_path, "tt", 1, sample_text(24.5, 26, 1))
    write_sample(tmp_path, "tt", 2, "note: something\n" + sample_text(27.5, 23, 0))
    trips, problems = thresholds.collect(tmp_path, "tt", 2)
    assert problems == []
    assert trips == {"UDS": [24.5, 27.5], "OVS": [26.0, 23.0], "uds_in_window": [1, 0]}


def test_a_missing_sample_is_a_problem(tmp_path):
    write_sample(tmp_path, "tt", 1, sample_text(24.5, 26, 1))
    trips, problems = thresholds.collect(tmp_path, "tt", 2)
    assert len(problems) == 1 and "no such file" in problems[0]
    assert trips["UDS"] == [24.5]


@pytest.mark.parametrize("text", [
    sample_text("2x4", 26, 1),
    "ovs_threshold_mv = 26\nuds_in_window = 1\n",
    sample_text("nan", 26, 0),
    "uds_threshold_mv = 25\novs_threshold_mv = 26\n",
    sample_text(25, 26, 2),
    sample_text(25, 26, 0.5),
])
def test_a_garbled_or_missing_figure_is_a_problem(tmp_path, text):
    write_sample(tmp_path, "tt", 1, text)
    trips, problems = thresholds.collect(tmp_path, "tt", 1)
    assert len(problems) == 1
    assert trips == {"UDS": [], "OVS": [], "uds_in_window": []}


def test_read_only_summary_fails_on_a_missing_corner(tmp_path, capsys):
    for corner in thresholds.CORNERS[:2]:
        write_sample(tmp_path / corner, corner, 1, sample_text(25, 25, 1))
    assert thresholds.main(["--out", str(tmp_path), "--samples", "1", "--read-only"]) == 1
    assert "| UDS | tt | 1 | 25.00 |" in capsys.readouterr().out


def test_read_only_summary_passes_when_every_sample_reads(tmp_path):
    for corner in thresholds.CORNERS:
        write_sample(tmp_path / corner, corner, 1, sample_text(25, 25, 1))
    assert thresholds.main(["--out", str(tmp_path), "--samples", "1", "--read-only"]) == 0


def test_summary_counts_the_bench_verdicts_apart_from_the_aim(tmp_path, capsys):
    # 12 mV is outside the aim of 13 to 37 mV yet in the bench's window; the third sample's waveform is out
    for corner in thresholds.CORNERS:
        for sample, (uds, in_window) in enumerate([(12, 1), (25, 1), (30, 0)], start=1):
            write_sample(tmp_path / corner, corner, sample, sample_text(uds, 25, in_window))
    assert thresholds.main(["--out", str(tmp_path), "--samples", "3", "--read-only"]) == 0
    out = capsys.readouterr().out
    assert "| UDS | ss_cold | 3 | 22.33 | 9.29 | 12.00 | 30.00 | 1 | 2 |" in out
    assert "| OVS | ss_cold | 3 | 25.00 | 0.00 | 25.00 | 25.00 | 0 | - |" in out
