import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
RUNS = CASES / "crossings_runs"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "bench" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def summarise(capsys, *options):
    code = crossings.main(["--config", str(CASES / "crossings_config.toml"),
                           "--limits", str(CASES / "crossings_limits.toml"),
                           "--read-only", "--out", str(RUNS), *options])
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def table_row(text, corner):
    for line in text.splitlines():
        if line.startswith(f"| {corner} |"):
            return [part.strip() for part in line.strip("|").split("|")][1:]
    raise AssertionError(f"no row {corner}")


def run_folder(corner, bench):
    return RUNS / f"{corner}_{bench}" / "spec" / bench / corner


def test_figures_of_a_run():
    expected = crossings.deck_figures(CASES / "crossings_unit.sp")
    assert expected == ["unit_ma", "fine_ma", "unit_final", "driver_delay", "driver_delay_ns"]
    figures, problems = crossings.read_run(run_folder("ss_hot", "unit"), expected, post=False)
    assert problems == []
    assert figures == {"unit_ma": [0.2596616], "fine_ma": [0.02989024], "unit_final": [2.596616e-4],
                       "driver_delay": [1.204539e-10], "driver_delay_ns": [0.120454]}


def test_table_cells(capsys):
    code, out, err = summarise(capsys, "--only", "unit", "--corner", "ss_hot", "--corner", "ff_cold")
    assert "| Corner | unit_ma | fine_ma | unit_final | driver_delay_ns |" in out
    assert table_row(out, "ss_hot") == ["**0.2597 missed**", "0.02989", "0.0002597", "0.1205"]
    assert table_row(out, "ff_cold") == ["0.3125 met", "0.02989", "0.0002597", "0.0875"]
    assert "missed: unit.unit_ma at ss_hot: 0.2597" in out
    assert err == ""
    assert code == 1


def test_max_row():
    row = {"max": 15}
    assert crossings.judge(16.25, row) == "missed"
    assert crossings.judge(9.55, row) == "met"
    assert crossings.judge(15, row) == "met"
    assert crossings.judge(-1, row) == "missed"


def test_min_row():
    row = {"min": 0.3}
    assert crossings.judge(0.26, row) == "missed"
    assert crossings.judge(0.31, row) == "met"
    assert crossings.judge(0.3, row) == "met"


def test_max_row_at_the_runs(capsys):
    code, out, err = summarise(capsys, "--only", "startup", "--corner", "ss_hot", "--corner", "ff_cold")
    assert table_row(out, "ss_hot") == ["9.554 met", "29.28"]
    assert table_row(out, "ff_cold") == ["**16.25 missed**", "31.5"]
    assert "1 met, 1 missed, 0 errors" in out
    assert code == 1


def test_a_row_held_at_other_corners_is_not_judged():
    rows = crossings.limit_rows(crossings.load_config(CASES / "crossings_limits.toml"), "unit")
    assert not crossings.applies(rows["fine_ma"][0], "ss_hot")
    assert crossings.applies(rows["fine_ma"][0], "tt")
    assert crossings.applies(rows["unit_ma"][0], "ss_hot")


def test_clean_runs_pass(capsys):
    code, out, err = summarise(capsys, "--only", "startup", "--corner", "ss_hot")
    assert "1 met, 0 missed, 0 errors" in out
    assert err == ""
    assert code == 0


def test_missing_log_fails(capsys):
    code, out, err = summarise(capsys, "--only", "startup", "--corner", "tt_1v62_low")
    assert "post.log: no such file" in err
    assert table_row(out, "tt_1v62_low") == ["error"]
    assert code == 1


def test_missing_run_fails(capsys):
    code, out, err = summarise(capsys, "--only", "unit", "--corner", "tt_1v62_low")
    assert "run.log: no such file" in err
    assert code == 1


def test_missing_figure_fails(capsys):
    code, out, err = summarise(capsys, "--only", "startup", "--corner", "ss_hot", "--corner", "tt_1v98_low")
    assert "tt_1v98_low startup" in err and "no figure start_us" in err
    assert table_row(out, "tt_1v98_low") == ["missing", "30.1"]
    assert code == 1


def test_garbled_number_fails(capsys):
    code, out, err = summarise(capsys, "--only", "startup", "--corner", "tt_1v62_high")
    assert "start_us is not a finite number ('start_us = 9.5.3')" in err
    assert "0 met, 0 missed, 1 errors" in out
    assert code == 1


@pytest.mark.parametrize("line", ["start_us = nan", "start_us = inf", "start_us = failed",
                                  "start_us = 9.5 and more"])
def test_values_that_are_not_numbers(tmp_path, line):
    log = tmp_path / "post.log"
    log.write_text(f"{line}\n")
    figures, problems = crossings.read_figures([log])
    assert math.isnan(figures["start_us"][0])
    assert len(problems) == 1


def test_measure_lines_keep_their_first_number(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                   "driver_delay        =  1.204539e-10 targ=  1.460696e-09 trig=  1.340242e-09\n")
    figures, problems = crossings.read_figures([log])
    assert figures == {"driver_delay": [1.204539e-10]}
    assert problems == []


def test_unknown_bench_is_refused(capsys):
    code, out, err = summarise(capsys, "--only", "ripple")
    assert "ripple" in err
    assert code == 2


def test_signoff_runs_beside(capsys):
    code, out, err = summarise(capsys, "--only", "startup", "--only", "unit", "--corner", "ss_hot",
                               "--signoff", str(CASES / "crossings_signoff"))
    assert table_row(out, "tt (sign-off)") == ["7.211 met", "29.29"]
    assert "holds no run of unit at tt" in out
    assert err == ""


def test_a_figure_printed_at_one_corner_only_fails(tmp_path, capsys):
    for corner, text in (("ss_hot", "start_us = 9.5\nibias_ua = 29.3\n"), ("ff_cold", "start_us = 7.1\n")):
        folder = tmp_path / f"{corner}_startup" / "spec" / "startup" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("")
        (folder / "post.log").write_text(text)
    code = crossings.main(["--config", str(CASES / "crossings_config.toml"),
                           "--limits", str(CASES / "crossings_limits.toml"), "--read-only", "--out", str(tmp_path),
                           "--only", "startup", "--corner", "ss_hot", "--corner", "ff_cold"])
    printed = capsys.readouterr()
    assert "ff_cold startup: no figure ibias_ua" in printed.err
    assert table_row(printed.out, "ff_cold") == ["7.1 met", "missing"]
    assert code == 1
