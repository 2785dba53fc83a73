"""Tests of the flow script's report parsing, flow/run.py."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def test_corner_report_known_values():
    slow = flow.read_timing(case("flow_report_slow.log"))
    assert slow == {"setup": -2.417, "hold": 0.333, "event": 3.852, "clocked": 9.12, "slew": 4, "cap": 1}


def test_power_report_known_values():
    watts, core, cells, antennas = flow.read_power(case("flow_report_power.log"))
    assert watts == pytest.approx(1.250036e-3)
    assert core == pytest.approx(172115.1)
    assert cells == pytest.approx(79502)
    assert antennas == 3


def test_route_log_takes_the_last_count():
    assert flow.read_route(case("flow_route.log")) == 2


def test_drc_report_counts_items():
    assert flow.read_drc(case("flow_drc.lyrdb")) == 2


def test_netlist_clock_gates_are_counted():
    assert flow.read_cells(case("flow_netlist.v")) == 2


def test_netlist_with_a_latch_fails():
    with pytest.raises(flow.FlowError, match="latches"):
        flow.read_cells(case("flow_netlist_latch.v"))


def test_netlist_without_clock_gates_fails():
    text = case("flow_netlist.v").replace("sky130_fd_sc_hd__dlclkp_", "sky130_fd_sc_hd__buf_")
    with pytest.raises(flow.FlowError, match="clock gates"):
        flow.read_cells(text)


def corners(first, second):
    timing = {"slow": flow.read_timing(case("flow_report_slow.log")),
              "fast": flow.read_timing(case("flow_report_fast.log"))}
    return {first: timing[first], second: timing[second]}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_both_corners_in_either_order(order):
    power = flow.read_power(case("flow_report_power.log"))
    result = flow.figures(corners(*order), power, route=2, drc=4, gates=9)
    # setup is worst at slow, hold at fast
    assert result["setup_slack_ns"] == -2.417
    assert result["hold_slack_ns"] == -0.045
    assert result["setup_slack_fast_ns"] == 6.25
    assert result["hold_slack_slow_ns"] == 0.333
    assert result["event_delay_ns"] == 3.852
    assert result["clocked_enable_delay_ns"] == 9.12
    assert result["slew_violations"] == 4
    assert result["cap_violations"] == 2
    assert result["violations"] == 2 + 4 + 3
    assert result["area_um2"] == pytest.approx(172115.1)
    assert result["power_uw"] == pytest.approx(1250.036)
    assert result["current_ua"] == pytest.approx(1250.036 / 1.8)
    assert result["clock_gates"] == 9


def test_worst_follows_the_values_not_the_corner():
    slow = flow.read_timing(case("flow_report_fast.log"))
    fast = flow.read_timing(case("flow_report_slow.log"))
    result = flow.figures({"slow": slow, "fast": fast}, flow.read_power(case("flow_report_power.log")), 0, 0, 9)
    assert result["setup_slack_ns"] == -2.417
    assert result["setup_slack_fast_ns"] == -2.417
    assert result["hold_slack_ns"] == -0.045
    assert result["hold_slack_slow_ns"] == -0.045


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="setup slack"):
        flow.read_timing(case("flow_report_garbled.log"))


def test_missing_line_fails():
    text = case("flow_report_slow.log").replace("event path delay 3.852 ns\n", "")
    with pytest.raises(flow.FlowError, match="event path"):
        flow.read_timing(text)


def test_repeated_line_fails():
    text = case("flow_report_slow.log") + "worst slack min 0.400\n"
    with pytest.raises(flow.FlowError, match="hold slack"):
        flow.read_timing(text)


def test_power_parts_that_do_not_add_up_fail():
    with pytest.raises(flow.FlowError, match="add up"):
        flow.read_power(case("flow_report_power_unbalanced.log"))


def test_power_report_without_antenna_check_fails():
    text = case("flow_report_power.log").replace("[INFO ANT-0002] Found 3 net violations.\n", "")
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.read_power(text)


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.read_route(case("flow_route_cut.log"))


def test_cut_drc_report_fails():
    with pytest.raises(flow.FlowError, match="DRC report"):
        flow.read_drc(case("flow_drc_cut.lyrdb"))


def test_empty_reports_fail():
    for reader in (flow.read_timing, flow.read_power, flow.read_route, flow.read_drc, flow.read_cells):
        with pytest.raises(flow.FlowError):
            reader("")


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no file"):
        flow.read_file(tmp_path / "6_final.spef", "parasitics")


def test_failed_flow_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
    assert " = " not in capsys.readouterr().out
