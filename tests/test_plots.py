import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_summary_rows_in_column_order():
    rows = plots.read_summary(CASES / "record_summary_ok.txt")
    assert rows[0] == [1.0, 1003.5, 1.5, 4.0, 9.0, 120.5, 66.2]
    assert rows[1][5] == 98.0 and math.isnan(rows[1][6])


def test_garbled_or_missing_summary_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_summary(CASES / "record_summary_garbled.txt")
    with pytest.raises(plots.PlotError, match="no record summary"):
        plots.read_summary(tmp_path / "summary.txt")
    (tmp_path / "summary.txt").write_text("event droop\n1 2\n")
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_summary(tmp_path / "summary.txt")


def test_step_run_must_be_found_once(tmp_path):
    with pytest.raises(plots.PlotError, match="0 step runs"):
        plots.step_file(tmp_path, "tt")
    for name in ("tt_vdd_1.62", "tt_vdd_1.62_again"):
        (tmp_path / "step" / name / "step").mkdir(parents=True)
        (tmp_path / "step" / name / "step" / "step.txt").write_text("")
    with pytest.raises(plots.PlotError, match="2 step runs"):
        plots.step_file(tmp_path, "tt")
