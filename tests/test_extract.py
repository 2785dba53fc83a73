import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import extract  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TRIPS = {"uds_threshold_mv": 17.754, "ovs_threshold_mv": 17.287}


def case_figures():
    figures = extract.read_figures([CASES / "extract_run.log"])
    return extract.pick(figures, extract.UNIT_FIGURES, "case"), extract.pick(figures, extract.TIMING_FIGURES, "case")


def case_curves():
    return extract.unit_curves(extract.read_table(CASES / "extract_unit.txt"), 0.04)


def parse(text):
    lines = text.splitlines()
    return lines[0], dict(line.split(" = ", 1) for line in lines[1:])


def test_table_columns_by_name():
    vout, unit, fine = case_curves()
    assert vout == pytest.approx([0.0, 0.01, 0.02, 0.03, 0.04])
    assert unit[1] == pytest.approx(0.74171546724)
    assert fine[3] == pytest.approx(0.090973926279)


def test_table_without_a_column_fails():
    with pytest.raises(extract.ExtractError, match="no column ifine"):
        extract.read_table(CASES / "extract_unit_no_column.txt")


def test_table_with_a_non_number_fails():
    with pytest.raises(extract.ExtractError, match="line 3"):
        extract.read_table(CASES / "extract_unit_garbled.txt")


def test_sweep_short_of_vin_fails():
    table = extract.read_table(CASES / "extract_unit.txt")
    with pytest.raises(extract.ExtractError, match="points"):
        extract.unit_curves(table, 0.05)


def test_figures_of_a_run_log():
    unit_figures, timing_figures = case_figures()
    assert unit_figures == {"unit_ma": 0.2596616, "fine_ma": 0.02989024, "driver_delay_ns": 0.120454}
    assert timing_figures["strobe_delay_ns"] == 1.16647
    assert timing_figures["tap6_mv"] == 66.9027
    assert "strobe_delay" not in timing_figures


def test_missing_figure_fails():
    figures = extract.read_figures([CASES / "extract_run_missing.log"])
    with pytest.raises(extract.ExtractError, match="no figure strobe_delay_ns"):
        extract.pick(figures, extract.TIMING_FIGURES, "case")


def test_failed_measure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("uds_delay_ns = failed\n")
    with pytest.raises(extract.ExtractError, match="not a finite number"):
        extract.pick(extract.read_figures([log]), ["uds_delay_ns"], "case")


def test_parameter_text():
    unit_figures, timing_figures = case_figures()
    header, values = parse(extract.params_text("tt", 1.62, TRIPS, unit_figures, timing_figures, case_curves()))
    assert header == extract.HEADER
    assert list(values) == [
        "corner", "vin", "uds_trip_mv", "uds_delay_ns", "uds_release_ns", "ovs_trip_mv", "ovs_delay_ns",
        "ovs_release_ns", "strobe_delay_ns", "ready_delay_ns", "clear_delay_ns", "tap_mv", "err_delay_ns",
        "driver_delay_ns", "unit_vout_v", "unit_ma", "fine_ma",
    ]
    assert values["corner"] == "tt" and values["vin"] == "1.62"
    assert values["uds_trip_mv"] == "17.75"
    assert values["strobe_delay_ns"] == "1.166"
    assert values["tap_mv"] == "30.95 36.95 42.94 48.93 54.92 60.91 66.90"
    assert values["unit_vout_v"] == "0.00 0.01 0.02 0.03 0.04"
    assert values["unit_ma"] == "0.74346 0.74172 0.73996 0.73821 0.00000"
    assert values["fine_ma"].split()[-1] == "0.00000"


def test_failed_pair_writes_no_file(tmp_path, monkeypatch, capsys):
    def fake(corner, vin):
        if corner == "ff_hot":
            raise extract.ExtractError("timing run failed")
        return "text\n"

    monkeypatch.setattr(extract, "PARAMS", tmp_path / "params")
    monkeypatch.setattr(extract, "extract", fake)
    assert extract.main(["--corner", "tt", "ff_hot", "--vin", "1.62"]) == 1
    assert not (tmp_path / "params").exists()
    assert "timing run failed" in capsys.readouterr().err


def test_pairs_are_written_by_name(tmp_path, monkeypatch):
    monkeypatch.setattr(extract, "PARAMS", tmp_path / "params")
    monkeypatch.setattr(extract, "ROOT", tmp_path)
    monkeypatch.setattr(extract, "extract", lambda corner, vin: f"{corner} {vin}\n")
    assert extract.main(["--corner", "ss_cold", "--vin", "1.62", "1.98"]) == 0
    written = sorted(path.name for path in (tmp_path / "params").iterdir())
    assert written == ["ss_cold_1v62.txt", "ss_cold_1v98.txt"]
    assert (tmp_path / "params" / "ss_cold_1v98.txt").read_text() == "ss_cold 1.98\n"


def test_unknown_corner_is_refused():
    with pytest.raises(SystemExit):
        extract.main(["--corner", "sf_cold"])


def test_numbers_drop_negative_zero():
    assert extract.numbers(np.array([-1e-12, 0.25]), 3) == "0.000 0.250"
