import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import run  # noqa: E402
import step_model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
COMPOSE = CASES / "step_compose"


def composed(replace=()):
    netlist = COMPOSE / "netlist.spice"
    listed = step_model.listed_cells(netlist)
    return step_model.compose(COMPOSE / "deck.sp", "/kit/header.spice", netlist, listed, replace)


def test_listed_cells_read_in_either_case():
    assert step_model.listed_cells(COMPOSE / "netlist.spice") == {"listed_block", "other_block"}


def test_compose_takes_models_and_listed_cells_from_signoff():
    lines = composed().splitlines()
    assert lines[:3] == ["composed deck case", ".include /kit/header.spice", f".include {COMPOSE / 'netlist.spice'}"]
    text = "\n".join(lines)
    # the listed block comes once, from the netlist, never from its own file
    assert ".subckt listed_block" not in text
    assert ".include" not in "\n".join(lines[3:])
    # unlisted sub-cells are pasted in, nested includes too, in deck order
    assert text.index(".subckt case_core") < text.index(".subckt case_harness") < text.index("vsupply")
    assert f'simulation="{ROOT}/build/cosim/gotsag_cosim.so"' in text


def test_compose_replaces_one_line():
    text = composed([(step_model.TRIPS, ".param uds_trip=0.0261 ovs_trip=0.0247")])
    assert ".param uds_trip=0.0261 ovs_trip=0.0247" in text
    assert "uds_trip=25m" not in text


def test_compose_without_the_line_to_replace_fails():
    import re
    with pytest.raises(step_model.StepError, match="found 0"):
        composed([(re.compile(r"^\.param nothing.*$", re.MULTILINE), "")])


def test_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(step_model.StepError, match="SIGNOFF_DIR"):
        step_model.environment()


def test_figures_of_a_missing_table_fail(tmp_path):
    with pytest.raises(step_model.StepError, match="no such file"):
        step_model.figures_of("threshold", tmp_path, 1.62)


def test_learned_table_and_its_preload():
    table = run.read_table(CASES / "model_table_ok.txt")
    assert table[3] == (40, True) and table[2] == (0, False)
    # trained entries in their byte, state 0 in the lowest, an untrained entry as 0
    assert run.preload_of(table) == 0xFF5A0034_28000C00


def test_garbled_or_short_table_fails():
    with pytest.raises(run.RunError, match="unreadable"):
        run.read_table(CASES / "model_table_garbled.txt")
    with pytest.raises(run.RunError, match="once each"):
        run.read_table(CASES / "model_table_short.txt")
