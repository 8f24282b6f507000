# =============================================================================
# flow.py  Stock OpenROAD flow of the controller and its timing
# =============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sbpll_ctrl.sdc"
FOLDER = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
THREADS = 2
DERATE = 0.05

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
AREA = re.compile(r"^Design area (\S+) um\^2 ", re.M)
CELLS = re.compile(r"^cells (\S+)\s*$", re.M)
SETUP_CHECK = re.compile(r"^check_setup begin\n(.*?)^check_setup end\s*$", re.M | re.S)

TIMING_TCL = """\
foreach liberty {{{liberty}}} {{ read_liberty $liberty }}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]

set_timing_derate -early -cell_delay {early}
set_timing_derate -early -net_delay  {early}
set_timing_derate -late  -cell_delay {late}
set_timing_derate -late  -net_delay  {late}

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_design_area

# Fill and tap cells are left out of the count
set cells 0
foreach instance [[ord::get_db_block] getInsts] {{
    if {{[[$instance getMaster] getType] eq "CORE"}} {{ incr cells }}
}}
puts "cells $cells"
"""


class FlowError(Exception):
    """A flow run or report that gives no trustworthy figure."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"missing tool: {name}")
    return path


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


# -----------------------------------------------------------------------------
# Report parsers
# -----------------------------------------------------------------------------

def route_violations(route_log, drc_report):
    """Routing DRC violations and antenna nets after the last detailed routing pass."""
    counts = VIOLATIONS.findall(route_log)
    if not counts:
        raise FlowError("the routing log gives no DRC violation count")
    antenna = ANTENNA_NETS.findall(route_log)
    if not antenna:
        raise FlowError("the routing log gives no antenna check")
    drc = int(counts[-1])

    # The router writes an empty report when it ends clean
    entries = len(DRC_ENTRY.findall(drc_report))
    if entries != drc:
        raise FlowError(f"the DRC report holds {entries} violations, the routing log {drc}")
    return drc, int(antenna[-1])


def layout_violations(database):
    """Markers in KLayout's report database of the final layout's DRC."""
    try:
        root = ElementTree.fromstring(database)
    except ElementTree.ParseError as error:
        raise FlowError(f"the layout DRC report cannot be read: {error}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError("the layout DRC report is not a KLayout report database")

    # A deck that stopped early lists no rule
    if not root.findall("categories/category"):
        raise FlowError("the layout DRC report lists no rule")
    return len(root.findall("items/item"))


def corner_timing(report):
    """Setup and hold slack, cell count and area from one corner's OpenSTA session."""
    setup_check = SETUP_CHECK.search(report)
    if setup_check is None:
        raise FlowError("the timing report has no check_setup section")
    if setup_check.group(1).strip():
        raise FlowError("check_setup is not clean: " + setup_check.group(1).strip().splitlines()[0])

    slacks = {}
    for kind, value in SLACK.findall(report):
        if kind in slacks:
            raise FlowError(f"the timing report gives two {kind} slacks")
        slacks[kind] = number(value, f"{kind} slack")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"the timing report gives no {kind} slack")

    area = AREA.findall(report)
    cells = CELLS.findall(report)
    if len(area) != 1 or len(cells) != 1:
        raise FlowError("the timing report gives no single design area and cell count")
    if not cells[0].isdigit():
        raise FlowError(f"cell count is not a count: {cells[0]!r}")
    return {"setup_ns": slacks["max"], "hold_ns": slacks["min"],
            "area_um2": number(area[0], "design area"), "cells": int(cells[0])}


def worst(timings):
    """Least setup and hold slack over the corners."""
    if set(timings) != set(CORNERS):
        raise FlowError(f"timing of corners {sorted(timings)}, not {list(CORNERS)}")
    return (min(timing["setup_ns"] for timing in timings.values()),
            min(timing["hold_ns"] for timing in timings.values()))


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def flow_command(folder, *targets):
    return ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={folder}", f"NUM_CORES={THREADS}", *targets]


def flow_environment():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    return dict(os.environ, TMPDIR="/tmp")


def flow_variables(folder, *names):
    result = subprocess.run(flow_command(folder, *(f"print-{name}" for name in names)) + ["-s"],
                            env=flow_environment(), capture_output=True, text=True, cwd=ROOT)
    values = dict(re.findall(r"^(\w+): (.*)$", result.stdout, re.M))
    if result.returncode != 0 or any(not values.get(name) for name in names):
        raise FlowError(f"the flow does not give {', '.join(names)}: {result.stderr.strip()}")
    return values


def run_flow(folder):
    tool("make")
    tool("openroad")
    environment = flow_environment()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    with open(folder / "flow.log", "w") as log:
        result = subprocess.run(flow_command(folder), env=environment, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    if result.returncode != 0:
        tail = read(folder / "flow.log").splitlines()[-15:]
        raise FlowError(f"the flow exited {result.returncode}:\n" + "\n".join(tail))

    with open(folder / "drc.log", "w") as log:
        result = subprocess.run(flow_command(folder, "drc"), env=environment, stdout=log, stderr=subprocess.STDOUT,
                                cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"the layout DRC exited {result.returncode}, see {folder / 'drc.log'}")


def time_corner(folder, corner, liberty, results):
    script = folder / f"timing_{corner}.tcl"
    script.write_text(TIMING_TCL.format(liberty=liberty, odb=results / "6_final.odb", sdc=SDC,
                                        spef=results / "6_final.spef", early=1 - DERATE, late=1 + DERATE))
    log = folder / f"timing_{corner}.log"
    with open(log, "w") as output:
        result = subprocess.run([tool("openroad"), "-no_init", "-exit", "-threads", str(THREADS), str(script)],
                                stdout=output, stderr=subprocess.STDOUT, cwd=ROOT)
    report = read(log)
    if result.returncode != 0 or re.search(r"^\[ERROR", report, re.M):
        raise FlowError(f"the timing session at {corner} failed, see {log}")
    return corner_timing(report)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sbpll.flow")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="work folder, emptied first (default: build/flow)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder.resolve()
    try:
        run_flow(folder)
        names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
        variables = flow_variables(folder, "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", *names)
        results, reports, logs = (Path(variables[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

        route_drc, antenna_nets = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
        layout_drc = layout_violations(read(reports / "6_drc.lyrdb"))
        timings = {corner: time_corner(folder, corner, variables[name], results) for corner, name in zip(CORNERS, names)}
        setup, hold = worst(timings)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {route_drc + antenna_nets + layout_drc}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner, timing in timings.items():
        print(f"setup_slack_{corner}_ns = {timing['setup_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing['hold_ns']:.4f}")
    print(f"route_drc = {route_drc}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"layout_drc = {layout_drc}")
    print(f"cells = {timings[CORNERS[0]]['cells']}")
    print(f"area_um2 = {timings[CORNERS[0]]['area_um2']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
