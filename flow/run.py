#!/usr/bin/env python3
"""Stock OpenROAD flow of the controller on sky130_fd_sc_hd at 50 MHz, with its slack, violations, area and power."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "gotsag_ctrl"
PLATFORM = "sky130hd"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
    "power": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
VOLTS = 1.8
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def one_number(text, pattern, what):
    """The number that pattern's single group captures, on the one line that matches it."""
    found = re.findall(rf"(?m)^\s*{pattern}\s*$", text)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} matching lines, not one")
    return float(found[0])


def read_timing(text):
    """Worst setup and hold slack, the event path's delay and the electrical violations of one corner's report."""
    return {
        "setup": one_number(text, rf"worst slack max ({NUMBER})", "setup slack"),
        "hold": one_number(text, rf"worst slack min ({NUMBER})", "hold slack"),
        "event": one_number(text, rf"event path delay ({NUMBER}) ns", "event path delay"),
        "clocked": one_number(text, rf"clocked enable delay ({NUMBER}) ns", "clocked enable delay"),
        "slew": one_number(text, r"max slew violation count (\d+)", "slew violations"),
        "cap": one_number(text, r"max cap violation count (\d+)", "capacitance violations"),
    }


def read_power(text):
    """(total power in W, core area in um2, cell area in um2, antenna violations) of the power report."""
    total = re.findall(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$", text)
    if len(total) != 1:
        raise FlowError(f"power: {len(total)} total lines, not one")
    internal, switching, leakage, watts = map(float, total[0])
    if not math.isclose(internal + switching + leakage, watts, rel_tol=0.01, abs_tol=1e-12):
        raise FlowError(f"power: the parts {internal:g}, {switching:g} and {leakage:g} W do not add up to {watts:g} W")
    core = one_number(text, rf"core area ({NUMBER}) um2", "core area")
    cells = one_number(text, rf"Design area ({NUMBER}) um\^2 {NUMBER}% utilization\.", "cell area")
    antennas = one_number(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna check")
    return watts, core, cells, antennas


def read_route(text):
    """Violations left by the detailed router, from the last count in its log."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError("the detailed router did not complete")
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text)
    if not counts:
        raise FlowError("the detailed router's log has no violation count")
    return int(counts[-1])


def read_drc(text):
    """Markers in KLayout's DRC report database."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError("DRC report: not a KLayout report database with items")
    return len(items.findall("item"))


def read_cells(text):
    """Clock gates and latches in the routed netlist. Every gate must be the kit's, and no latch may be left."""
    gates = len(re.findall(r"(?m)^\s*sky130_fd_sc_hd__dlclkp_\d+\s", text))
    latches = len(re.findall(r"(?m)^\s*sky130_fd_sc_hd__dl[xr]\w*\s", text))
    if gates == 0 or latches:
        raise FlowError(f"the netlist has {gates} sky130_fd_sc_hd__dlclkp clock gates and {latches} latches")
    return gates


def worst_of(corners, name, pick=min):
    return pick(corners[corner][name] for corner in corners)


def figures(timing, power, route, drc, gates):
    """The printed figures, from the parsed reports of both corners and the power session."""
    watts, core, cells, antennas = power
    result = {
        "setup_slack_ns": worst_of(timing, "setup"),
        "hold_slack_ns": worst_of(timing, "hold"),
    }
    for corner in timing:
        result[f"setup_slack_{corner}_ns"] = timing[corner]["setup"]
        result[f"hold_slack_{corner}_ns"] = timing[corner]["hold"]
    result |= {
        "event_delay_ns": worst_of(timing, "event", max),
        "clocked_enable_delay_ns": worst_of(timing, "clocked", max),
        "route_violations": route,
        "drc_violations": drc,
        "antenna_violations": antennas,
        "violations": route + drc + antennas,
        "slew_violations": worst_of(timing, "slew", max),
        "cap_violations": worst_of(timing, "cap", max),
        "area_um2": core,
        "cell_area_um2": cells,
        "power_uw": watts * 1e6,
        "current_ua": watts * 1e6 / VOLTS,
        "clock_gates": gates,
    }
    return result


def read_file(path, what):
    if not path.is_file():
        raise FlowError(f"{what}: no file {path}")
    return path.read_text(errors="replace")


def run_logged(command, log, environment, what):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        raise FlowError(f"{what} exited with {done.returncode}, see {log}")


def run_flow(work, cores):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    work.mkdir(parents=True, exist_ok=True)
    for stale in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stale, ignore_errors=True)
    environment = dict(os.environ, NUM_CORES=str(cores))
    run_logged(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"GOTSAG_ROOT={ROOT}",
                f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"],
               work / "make.log", environment, "the flow")

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # The platform's KLayout deck asks for four threads. A copy in the run
    # folder asks for one.
    deck = read_file(flow_home / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc", "KLayout DRC deck")
    if len(re.findall(r"(?m)^threads\(\d+\)$", deck)) != 1:
        raise FlowError("the KLayout DRC deck does not set its threads on one line")
    (work / "drc.lydrc").write_text(re.sub(r"(?m)^threads\(\d+\)$", "threads(1)", deck))
    (work / "drc.lyrdb").unlink(missing_ok=True)
    run_logged(["klayout", "-b", "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={work / 'drc.lyrdb'}",
                "-r", str(work / "drc.lydrc")], work / "drc.log", environment, "KLayout DRC")
    texts = {}
    for corner, name in LIBERTY.items():
        session = dict(environment, REPORT_CORNER=corner, REPORT_LIBERTY=str(liberty / name),
                       REPORT_RESULTS=str(results), REPORT_SDC=str(FLOW / "gotsag_ctrl.sdc"))
        log = work / f"report_{corner}.log"
        run_logged(["openroad", "-no_init", "-exit", "-threads", str(cores), str(FLOW / "report.tcl")],
                   log, session, f"the {corner} report")
        texts[corner] = read_file(log, f"{corner} report")

    timing = {corner: read_timing(texts[corner]) for corner in ("slow", "fast")}
    power = read_power(texts["power"])
    route = read_route(read_file(logs / "5_2_route.log", "detailed route log"))
    drc = read_drc(read_file(work / "drc.lyrdb", "DRC report"))
    gates = read_cells(read_file(results / "6_final.v", "routed netlist"))
    return figures(timing, power, route, drc, gates)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    default = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    parser.add_argument("--work", type=Path, default=default, help="run folder, outside the sources")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        result = run_flow(args.work.resolve(), args.cores)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
