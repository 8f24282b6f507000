# =============================================================================
# logicbench.py  Reset test and cocotb bench of the controller
# =============================================================================

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .model import LOCK_WINDOW_S

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sbpll_ctrl.sv"
LOGIC = ROOT / "tests" / "logic"
TOP = "sbpll_ctrl"
RESET_LINE = re.compile(r"^RESET_TEST checked=(\d+) unknown=(\d+)\s*$", re.M)
CASE_PREFIX = "case_"
SCENARIO_PREFIX = "scenario_"


class BenchError(Exception):
    """A logic run that gives no trustworthy figure."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"missing tool: {name}")
    return path


def work_folder(folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


# -----------------------------------------------------------------------------
# Lock time
# -----------------------------------------------------------------------------

def lock_time_s(edges, start_s):
    """Time from start_s to lock, or None when the run ends unlocked.

    edges holds (time_s, phase_error_s, lock) at each reference edge, in order. The loop is
    locked from the first edge after which the phase error stays within the window to the
    end, and from the edge at which lock rose for the last time, whichever is later.
    """
    times = [edge[0] for edge in edges]
    if any(not math.isfinite(time) for time in times) or any(b <= a for a, b in zip(times, times[1:])):
        raise BenchError("reference edge times are not finite and rising")
    edges = [edge for edge in edges if edge[0] >= start_s]
    if not edges:
        raise BenchError("no reference edge after the start")

    settled = None
    for time, error, _ in reversed(edges):
        if error is None or not math.isfinite(error) or abs(error) > LOCK_WINDOW_S:
            break
        settled = time
    risen = None
    for time, _, lock in reversed(edges):
        if not lock:
            break
        risen = time
    if settled is None or risen is None:
        return None
    return max(settled, risen) - start_s


def worst(times):
    """The longest of named lock times. A run that never locked has no figure, so it fails."""
    if not times:
        raise BenchError("no lock time to compare")
    unlocked = sorted(name for name, time in times.items() if time is None)
    if unlocked:
        raise BenchError(f"no lock in {', '.join(unlocked)}")
    return max(times.values())


# -----------------------------------------------------------------------------
# Reset test
# -----------------------------------------------------------------------------

def parse_reset(text):
    """Unknown outputs counted by the reset testbench's summary line."""
    found = RESET_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"the reset log holds {len(found)} summary lines, not one")
    checked, unknown = (int(value) for value in found[0])
    if checked == 0:
        raise BenchError("the reset test checked no output")
    listed = len(re.findall(r"^UNKNOWN ", text, re.M))
    if listed != unknown:
        raise BenchError(f"the reset log lists {listed} unknown samples but counts {unknown}")
    return unknown


def run_reset(folder=None):
    folder = work_folder(folder)
    image = folder / "reset_tb.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(RTL), str(LOGIC / "reset_tb.sv")],
                              capture_output=True, text=True, check=False)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    done = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, check=False,
                          cwd=folder, timeout=300)
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}; see {folder / 'reset.log'}")
    return parse_reset(done.stdout)


# -----------------------------------------------------------------------------
# cocotb bench
# -----------------------------------------------------------------------------

def parse_results(xml_text, lines_text):
    """Pass or fail of each test from cocotb's JUnit file, with the figures the bench wrote.

    Returns {name: {"passed": bool, "figures": {...}, "detail": str}}.
    """
    try:
        tree = ElementTree.fromstring(xml_text)
    except ElementTree.ParseError as error:
        raise BenchError(f"cocotb's results file does not parse: {error}") from None
    results = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError("a test in cocotb's results file has no name")
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        results[name] = {"passed": not failed and not skipped, "figures": {},
                         "detail": "skipped" if skipped else ""}
    if not results:
        raise BenchError("cocotb's results file holds no test")

    recorded = set()
    for number, line in enumerate(lines_text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            name, passed = record["case"], record["passed"]
        except (ValueError, KeyError, TypeError):
            raise BenchError(f"line {number} of the case records does not parse: {line!r}") from None
        if name not in results:
            raise BenchError(f"case {name} wrote figures but is not in cocotb's results")
        if not isinstance(passed, bool):
            raise BenchError(f"case {name} has passed = {passed!r}")
        if name in recorded:
            raise BenchError(f"case {name} wrote two records")
        recorded.add(name)
        results[name]["figures"] = record.get("figures", {})
        results[name]["detail"] = record.get("detail", "")
        results[name]["passed"] = results[name]["passed"] and passed
    for name in results.keys() - recorded:
        results[name]["passed"] = False
        results[name]["detail"] = results[name]["detail"] or "no record written"
    return results


def run_cocotb(folder, prefix, parameters_path=None):
    """Build the controller in Icarus and run the cocotb tests whose names start with prefix."""
    tool("iverilog")
    tool("vvp")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None

    folder = work_folder(folder)
    records = folder / f"{prefix}records.jsonl"
    results_xml = folder / f"{prefix}results.xml"
    for path in (records, results_xml):
        path.unlink(missing_ok=True)
    environment = {"SBPLL_RECORDS": str(records)}
    if parameters_path == "architecture":
        environment["SBPLL_PARAMETERS"] = parameters_path
    elif parameters_path is not None:
        environment["SBPLL_PARAMETERS"] = str(Path(parameters_path).resolve())

    runner = get_runner("icarus")
    log = folder / f"{prefix}cocotb.log"
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=folder / "sim_build", timescale=("1ns", "1ps"),
                     always=True, log_file=folder / "build.log")
        # cocotb's runner hands the simulator this process's module path
        saved = list(sys.path)
        sys.path[:0] = [str(LOGIC), str(ROOT)]
        try:
            runner.test(test_module="logic_cases", hdl_toplevel=TOP, build_dir=folder / "sim_build",
                        test_dir=folder, results_xml=str(results_xml), test_filter=f"^logic_cases\\.{prefix}",
                        extra_env=environment, seed=1, log_file=log, timescale=("1ns", "1ps"))
        finally:
            sys.path[:] = saved
    except (OSError, subprocess.SubprocessError, SystemExit, RuntimeError) as error:
        raise BenchError(f"cocotb run failed: {error}; see {log}") from None
    if not results_xml.is_file():
        raise BenchError(f"cocotb wrote no results file; see {log}")
    results = parse_results(results_xml.read_text(), records.read_text() if records.is_file() else "")
    if not any(name.startswith(prefix) for name in results):
        raise BenchError(f"no test named {prefix}* ran; see {log}")
    return results


def run_scenarios(parameters_json_path, folder):
    """Cold start and relock of the controller around the model with the given parameters.

    Returns cold_lock_us (the worst of every N on the fitted curves, and of N = 16, 22 and
    28 with targets between band centres and residuals of both signs), relock_us (the worst of the relock runs) and searches
    (each cold start's counts at the preset and the band the controller kept).
    """
    if not Path(parameters_json_path).is_file():
        raise BenchError(f"no parameter file {parameters_json_path}")
    results = run_cocotb(folder, SCENARIO_PREFIX, parameters_json_path)
    return scenario_figures(results)


def scenario_figures(results):
    """The worst cold start and relock of finished scenarios.

    A scenario whose only miss is its time limit still gives its time, which the
    specification's rows judge. Any other miss leaves no trustworthy time, so it fails.
    """
    cold, relock, searches = {}, {}, {}
    for name, result in results.items():
        timed_out = result["detail"].startswith(("cold start took", "relock took"))
        if not result["passed"] and not timed_out:
            raise BenchError(f"scenario {name} failed: {result['detail']}")
        figures = result["figures"]
        if "cold_lock_us" in figures:
            cold[name] = figures["cold_lock_us"]
        if "relock_us" in figures:
            relock[name] = figures["relock_us"]
        if "preset_counts" in figures:
            if "search_band" not in figures:
                raise BenchError(f"scenario {name} gives the search's counts but not the band it kept")
            searches[name] = (figures["preset_counts"], figures["search_band"])
    return {"cold_lock_us": worst(cold), "relock_us": worst(relock), "searches": searches, "scenarios": results}


def nominal_parameters():
    """The model's nominal fit, read here first so that a missing fit stops the bench."""
    from . import model
    try:
        return model.nominal()
    except model.ModelError as error:
        raise BenchError(str(error)) from None


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sbpll.logicbench")
    parser.add_argument("bench", choices=("reset", "logic"))
    parser.add_argument("--folder", help="work folder (default: $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--parameters", help="model parameter file (default: the nominal fit)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench == "reset":
            print(f"unknown_outputs = {run_reset(arguments.folder)}")
            return 0
        if arguments.parameters is None:
            nominal_parameters()
        results = run_cocotb(arguments.folder, CASE_PREFIX, arguments.parameters)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    failures = [name for name, result in results.items() if not result["passed"]]
    for name, result in sorted(results.items()):
        figures = " ".join(f"{key}={value:.3g}" if isinstance(value, float) else f"{key}={value}"
                           for key, value in result["figures"].items())
        verdict = "pass" if result["passed"] else "FAIL"
        print(f"* {name[len(CASE_PREFIX):]}: {verdict} {figures} {result['detail']}".rstrip())
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
