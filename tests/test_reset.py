"""Tests of the reset test's runner, bench/reset.py."""

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("reset", ROOT / "bench" / "reset.py")
reset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset)


def test_known_counts_are_summed():
    samples, unknown = reset.read_result((CASES / "reset_sim_ok.log").read_text())
    assert samples == 272
    assert unknown == 5


def test_garbled_count_fails():
    with pytest.raises(reset.ResetError, match="unreadable"):
        reset.read_result((CASES / "reset_sim_garbled.log").read_text())


def test_cut_output_fails():
    with pytest.raises(reset.ResetError):
        reset.read_result((CASES / "reset_sim_cut.log").read_text())


def test_missing_preload_fails():
    text = (CASES / "reset_sim_ok.log").read_text().replace("reset trained: samples=272 unknown=2\n", "")
    with pytest.raises(reset.ResetError, match="trained"):
        reset.read_result(text)


def test_unequal_samples_fail():
    text = (CASES / "reset_sim_ok.log").read_text().replace("trained: samples=272", "trained: samples=136")
    with pytest.raises(reset.ResetError, match="samples"):
        reset.read_result(text)


def test_empty_output_fails():
    with pytest.raises(reset.ResetError):
        reset.read_result("")


def test_missing_sources_fail(tmp_path, capsys):
    assert reset.main(["--root", str(tmp_path), "--work", str(tmp_path / "work")]) == 1
    assert "unknown_outputs" not in capsys.readouterr().out


def test_planted_reset_fault_is_counted(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, copy / folder)
    patch = ROOT / "tests" / "faults" / "ctrl_dump_reset_dropped.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    samples, unknown = reset.run(copy, tmp_path / "work")
    assert samples > 0
    assert unknown > 0
