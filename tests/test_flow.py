# =============================================================================
# test_flow.py  Report parsers of the controller's flow bench
# =============================================================================

from pathlib import Path

import pytest

from sbpll import flow
from sbpll.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# -----------------------------------------------------------------------------
# Routing violations
# -----------------------------------------------------------------------------

def test_clean_route_takes_the_last_pass():
    assert flow.route_violations(case("flow_route_clean.log"), "") == (0, 0)


def test_route_violations_count_drc_and_antenna_nets():
    # 3 DRC violations after the last pass, 2 antenna nets after the last repair
    violations = flow.route_violations(case("flow_route_dirty.log"), case("flow_route_dirty.rpt"))
    assert violations == (3, 2)


def test_route_log_without_a_count_fails():
    log = case("flow_route_clean.log").replace("Number of violations", "Number of vias")
    with pytest.raises(FlowError, match="DRC violation count"):
        flow.route_violations(log, "")


def test_route_log_without_an_antenna_check_fails():
    log = case("flow_route_clean.log").replace("ANT-0002", "ANT-9999")
    with pytest.raises(FlowError, match="antenna"):
        flow.route_violations(log, "")


def test_drc_report_that_disagrees_with_the_log_fails():
    with pytest.raises(FlowError, match="DRC report"):
        flow.route_violations(case("flow_route_clean.log"), case("flow_route_dirty.rpt"))


# -----------------------------------------------------------------------------
# Layout DRC
# -----------------------------------------------------------------------------

def test_clean_layout_has_no_marker():
    assert flow.layout_violations(case("flow_layout_clean.lyrdb")) == 0


def test_layout_markers_are_counted():
    assert flow.layout_violations(case("flow_layout_dirty.lyrdb")) == 2


@pytest.mark.parametrize("broken, message", [
    (lambda text: text[: len(text) // 2], "cannot be read"),
    (lambda text: text.replace("report-database", "drc-results"), "not a KLayout"),
    (lambda text: text.replace(" <items>\n </items>\n", ""), "not a KLayout"),
    (lambda text: text.replace("<category>", "<rule>").replace("</category>", "</rule>"), "no rule"),
])
def test_garbled_layout_report_fails(broken, message):
    with pytest.raises(FlowError, match=message):
        flow.layout_violations(broken(case("flow_layout_clean.lyrdb")))


# -----------------------------------------------------------------------------
# Corner timing
# -----------------------------------------------------------------------------

def test_corner_timing_reads_both_slacks():
    timing = flow.corner_timing(case("flow_timing_slow.txt"))
    assert timing == {"setup_ns": 8.8945, "hold_ns": 0.3428, "area_um2": 11709.0, "cells": 1040}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_picks_the_least_slack_of_each_kind(order):
    # setup is least at slow, hold at fast
    timings = {corner: flow.corner_timing(case(f"flow_timing_{corner}.txt")) for corner in order}
    assert flow.worst(timings) == (8.8945, 0.1090)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_follows_the_values_not_the_names(order):
    texts = {"slow": case("flow_timing_fast.txt"), "fast": case("flow_timing_slow.txt")}
    timings = {corner: flow.corner_timing(texts[corner]) for corner in order}
    assert flow.worst(timings) == (8.8945, 0.1090)


def test_negative_slack_is_kept():
    text = case("flow_timing_fast.txt").replace("worst slack min 0.1090", "worst slack min -0.0420")
    assert flow.corner_timing(text)["hold_ns"] == -0.042


def test_worst_needs_both_corners():
    with pytest.raises(FlowError, match="corners"):
        flow.worst({"slow": flow.corner_timing(case("flow_timing_slow.txt"))})


@pytest.mark.parametrize("broken, message", [
    (("worst slack min 0.3428\n", ""), "no min slack"),
    (("worst slack max 8.8945", "worst slack max INF"), "not finite"),
    (("worst slack max 8.8945", "worst slack max 8.89.45"), "not a number"),
    (("worst slack min 0.3428\n", "worst slack min 0.3428\nworst slack min 0.5\n"), "two min"),
    (("check_setup end\n", ""), "check_setup section"),
    (("check_setup end", "Warning: There are 4 unclocked register/latch pins.\ncheck_setup end"), "not clean"),
    (("cells 1040", "cells many"), "not a count"),
    (("Design area 11709 um^2 37% utilization.\n", ""), "area and cell count"),
])
def test_garbled_timing_report_fails(broken, message):
    text = case("flow_timing_slow.txt")
    assert broken[0] in text
    with pytest.raises(FlowError, match=message):
        flow.corner_timing(text.replace(*broken))


def test_empty_timing_report_fails():
    with pytest.raises(FlowError):
        flow.corner_timing("")


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def test_missing_report_file_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        flow.read(tmp_path / "5_2_route.log")


def test_bench_fails_without_the_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--folder", str(tmp_path / "flow")]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err
