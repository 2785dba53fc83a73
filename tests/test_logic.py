import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "tb" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

OK = (CASES / "logic_bench_ok.log").read_text()
NEVER_EXERCISED = ["window_capture", "code_clamp", "release_uds_held_ovs", "release_undo"]


def case(name, aims=()):
    return logic.Case(name, "empty", [(0.0, 0.5)], 1000.0, aims=aims)


def test_known_output_is_read():
    tallies, failures = logic.read_output(OK)
    assert set(tallies) == set(logic.CHECKS)
    assert tallies["idle_step"] == (43, 2)
    assert tallies["reward_neighbour_plan"] == (0, 3)
    assert tallies["capture_register"] == (8, 0)
    assert [name for name, _, _ in failures].count("idle_step") == 2
    assert failures[0][:2] == ("state0_end", 325.301)
    assert len(failures) == 9


def test_failures_count_unlisted_checks_unexercised_checks_and_missed_aims():
    results = {"teach": logic.read_output(OK)}
    count, lines = logic.judge(results, [case("teach", aims=("capture_register", "window_capture"))])
    # idle_step's two failures, the aim at window_capture, and four checks that nothing exercised
    assert count == 2 + 1 + len(NEVER_EXERCISED)
    assert "FAIL teach: never reached window_capture, which the case is aimed at" in lines
    assert all(f"FAIL {name}: no case exercised it" in lines for name in NEVER_EXERCISED)
    assert any(line.startswith("miss teach state0_end at 325.301 ns") for line in lines)
    assert any(line.startswith("FAIL teach idle_step at 705.301 ns") for line in lines)


def test_failures_add_up_over_cases():
    results = {"first": logic.read_output(OK), "second": logic.read_output(OK)}
    count, lines = logic.judge(results, [case("first", aims=("window_capture",)), case("second")])
    assert count == 2 * 2 + 1 + len(NEVER_EXERCISED)
    assert f"{'idle_step':24s} {86:8d} {4:8d}" in lines


def test_listed_misses_count_only_when_they_stop_failing():
    results = {"teach": logic.read_output(OK)}
    listed = {"idle_step": "reason", "capture_dump": "reason"}
    count, lines = logic.judge(results, [case("teach")], misses=listed)
    # the plan checks that fail are no longer listed (1 + 1 + 3 + 2), capture_dump passed while listed
    assert count == 7 + 1 + len(NEVER_EXERCISED)
    assert "FAIL capture_dump: listed as a miss but did not fail; take it off the list" in lines
    assert "  idle_step: reason" in lines


@pytest.mark.parametrize("name, text, message", [
    ("garbled", (CASES / "logic_bench_garbled.log").read_text(), "unreadable tally"),
    ("truncated", (CASES / "logic_bench_truncated.log").read_text(), "no 'end of checks' line"),
    ("missing", "", "no 'end of checks' line"),
    ("unknown_check", OK.replace("check absorbed passed", "check absorbing passed"), "unreadable tally"),
    ("twice", OK.replace("check absorbed passed 1 failed 0", "check absorbed passed 1 failed 0\n"
                                                             "check absorbed passed 1 failed 0"), "tallied twice"),
    ("lines_short", OK.replace("check idle_step passed 43 failed 2", "check idle_step passed 43 failed 3"),
     "3 failures but 2 failure lines"),
    ("no_tally", OK.replace("check handover passed 8 failed 0\n", ""), "no tally for handover"),
    ("simulator_error", OK.replace("end of checks", "%Error: plant.txt: a number is missing\nend of checks"),
     "simulator message"),
    ("after_end", OK + "check preload passed 1 failed 0\n", "after the end of checks"),
])
def test_unreadable_output_fails(name, text, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.read_output(text, name)


def test_missing_parameters_fail(tmp_path, capsys):
    assert logic.main(["--params", str(tmp_path / "none"), "--work", str(tmp_path / "work")]) == 1
    captured = capsys.readouterr()
    assert "failures =" not in captured.out
    assert "no such parameter file" in captured.err


def test_broken_build_fails(tmp_path, capsys, monkeypatch):
    if shutil.which("verilator") is None:
        pytest.fail("verilator not found")
    monkeypatch.setattr(logic, "SOURCES", [CASES / "logic_bench_broken.sv"])
    assert logic.main(["--work", str(tmp_path / "work")]) == 1
    captured = capsys.readouterr()
    assert "failures =" not in captured.out
    assert "Verilator build with the empty table failed" in captured.err
