# =============================================================================
# test_logicbench.py  Parsing and lock times of the logic benches
# =============================================================================

import pytest

from sbpll import logicbench
from sbpll.logicbench import BenchError

PERIOD = 40e-9


def edges(errors_ns, locks, start=0.0):
    return [(start + i * PERIOD, None if e is None else e * 1e-9, lock) for i, (e, lock) in enumerate(zip(errors_ns, locks))]


# -----------------------------------------------------------------------------
# Lock time
# -----------------------------------------------------------------------------

def test_lock_time_takes_the_later_of_settling_and_lock():
    # phase error settles at edge 3, lock rises at edge 6
    run = edges([3, 1.5, 0.6, 0.2, 0.1, -0.05, 0.02, 0.0, 0.01],
                [0, 0, 0, 0, 0, 0, 1, 1, 1])
    assert logicbench.lock_time_s(run, 0.0) == pytest.approx(6 * PERIOD)


def test_lock_time_when_lock_rises_before_the_error_settles():
    run = edges([3, 1.5, 0.6, 0.2, 0.4, 0.3, 0.24, 0.1, 0.0],
                [0, 1, 1, 1, 1, 1, 1, 1, 1])
    assert logicbench.lock_time_s(run, 0.0) == pytest.approx(6 * PERIOD)


def test_lock_time_counts_from_the_start_and_ignores_earlier_edges():
    run = edges([9, 9, 0.1, 0.1, 0.1, 0.1], [0, 0, 1, 1, 1, 1], start=1e-6)
    assert logicbench.lock_time_s(run, 1e-6 + PERIOD) == pytest.approx(PERIOD)
    assert logicbench.lock_time_s(run, 1e-6) == pytest.approx(2 * PERIOD)


def test_lock_time_uses_the_last_rise_of_lock():
    run = edges([0.1] * 8, [0, 1, 1, 0, 0, 1, 1, 1])
    assert logicbench.lock_time_s(run, 0.0) == pytest.approx(5 * PERIOD)


def test_lock_time_is_none_when_the_run_ends_unlocked():
    assert logicbench.lock_time_s(edges([0.1, 0.1, 0.3], [1, 1, 1]), 0.0) is None
    assert logicbench.lock_time_s(edges([0.1, 0.1, None], [1, 1, 1]), 0.0) is None
    assert logicbench.lock_time_s(edges([0.1, 0.1, 0.1], [1, 1, 0]), 0.0) is None
    assert logicbench.lock_time_s(edges([0.1, -0.26, 0.1], [1, 1, 1]), 0.0) == pytest.approx(2 * PERIOD)


def test_lock_time_refuses_garbled_edges():
    with pytest.raises(BenchError):
        logicbench.lock_time_s([], 0.0)
    with pytest.raises(BenchError):
        logicbench.lock_time_s(edges([0.1], [1]), 1.0)
    with pytest.raises(BenchError):
        logicbench.lock_time_s([(0.0, 0.0, True), (0.0, 0.0, True)], 0.0)
    with pytest.raises(BenchError):
        logicbench.lock_time_s([(0.0, 0.0, True), (float("nan"), 0.0, True)], 0.0)


def test_worst_picks_the_longest_in_either_order():
    assert logicbench.worst({"n16": 7.5, "n28": 6.1}) == 7.5
    assert logicbench.worst({"n16": 6.1, "n28": 7.5}) == 7.5


def test_worst_fails_on_an_unlocked_run_or_none():
    with pytest.raises(BenchError, match="n22"):
        logicbench.worst({"n16": 6.0, "n22": None})
    with pytest.raises(BenchError):
        logicbench.worst({})


# -----------------------------------------------------------------------------
# Reset log
# -----------------------------------------------------------------------------

def test_reset_log_known_counts():
    assert logicbench.parse_reset("RESET_TEST checked=402 unknown=0\n") == 0
    log = ("UNKNOWN in reset t=1000 band=xxx\nUNKNOWN after reset t=2000 band=xxx\n"
           "UNKNOWN after reset t=3000 band=xxx\nRESET_TEST checked=402 unknown=3\n")
    assert logicbench.parse_reset(log) == 3


@pytest.mark.parametrize("log", [
    "",
    "RESET_TEST checked=402\n",
    "RESET_TEST checked=402 unknown=zero\n",
    "RESET_TEST checked=0 unknown=0\n",
    "RESET_TEST checked=402 unknown=0\nRESET_TEST checked=402 unknown=0\n",
    "UNKNOWN after reset t=1\nRESET_TEST checked=402 unknown=0\n",
])
def test_reset_log_garbled_fails(log):
    with pytest.raises(BenchError):
        logicbench.parse_reset(log)


def test_reset_test_of_the_controller_finds_no_unknown(tmp_path):
    assert logicbench.run_reset(tmp_path) == 0


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="iverilog"):
        logicbench.run_reset(tmp_path)
    with pytest.raises(BenchError, match="iverilog"):
        logicbench.run_cocotb(tmp_path, logicbench.CASE_PREFIX)
    assert logicbench.main(["reset", "--folder", str(tmp_path)]) != 0


def test_scenarios_need_a_parameter_file(tmp_path):
    with pytest.raises(BenchError, match="no parameter file"):
        logicbench.run_scenarios(tmp_path / "absent.json", tmp_path)


# -----------------------------------------------------------------------------
# cocotb results
# -----------------------------------------------------------------------------

RESULTS = """<testsuites><testsuite name="all">
<testcase name="case_cold_start_n16" classname="logic_cases" />
<testcase name="case_ferr_plus_25pct" classname="logic_cases"><failure message="FERR reads 0" /></testcase>
<testcase name="case_relock_n22_window8" classname="logic_cases" />
</testsuite></testsuites>"""

RECORDS = """{"case": "case_cold_start_n16", "passed": true, "figures": {"cold_lock_us": 7.4}, "detail": ""}
{"case": "case_ferr_plus_25pct", "passed": false, "figures": {"ferr_25pct": 0}, "detail": "FERR reads 0"}
{"case": "case_relock_n22_window8", "passed": true, "figures": {"relock_us": 0.8}, "detail": ""}
"""


def test_results_known_answer():
    results = logicbench.parse_results(RESULTS, RECORDS)
    assert [name for name, result in results.items() if not result["passed"]] == ["case_ferr_plus_25pct"]
    assert results["case_cold_start_n16"]["figures"] == {"cold_lock_us": 7.4}
    assert results["case_ferr_plus_25pct"]["detail"] == "FERR reads 0"


def test_results_a_case_without_record_fails():
    lines = "\n".join(RECORDS.splitlines()[:2])
    results = logicbench.parse_results(RESULTS, lines)
    assert not results["case_relock_n22_window8"]["passed"]


def test_results_a_failing_record_fails_a_passing_test():
    lines = RECORDS.replace('"passed": true, "figures": {"cold', '"passed": false, "figures": {"cold')
    assert not logicbench.parse_results(RESULTS, lines)["case_cold_start_n16"]["passed"]


@pytest.mark.parametrize("xml, lines", [
    ("<testsuites><testsuite>", RECORDS),
    ("<testsuites></testsuites>", ""),
    (RESULTS, RECORDS + "{not json}\n"),
    (RESULTS, RECORDS + '{"case": "case_unknown", "passed": true}\n'),
    (RESULTS, RECORDS + RECORDS.splitlines()[0] + "\n"),
    (RESULTS, RECORDS.replace('"passed": true', '"passed": "yes"', 1)),
])
def test_results_garbled_fail(xml, lines):
    with pytest.raises(BenchError):
        logicbench.parse_results(xml, lines)


# -----------------------------------------------------------------------------
# Scenario figures for the model bench
# -----------------------------------------------------------------------------

def scenario(passed, detail, **figures):
    return {"passed": passed, "detail": detail, "figures": figures}


def test_scenario_over_its_time_still_gives_its_time():
    results = {"scenario_cold_a": scenario(True, "", cold_lock_us=6.5),
               "scenario_cold_b": scenario(False, "cold start took 11.73 us", cold_lock_us=11.73),
               "scenario_relock_a": scenario(False, "relock took 2.40 us", relock_us=2.4),
               "scenario_relock_b": scenario(True, "", relock_us=0.8)}
    figures = logicbench.scenario_figures(results)
    assert figures["cold_lock_us"] == pytest.approx(11.73)
    assert figures["relock_us"] == pytest.approx(2.4)


def test_scenario_with_another_miss_fails():
    results = {"scenario_relock_a": scenario(False, "the band changed during relock", relock_us=0.8)}
    with pytest.raises(logicbench.BenchError):
        logicbench.scenario_figures(results)


def test_cold_scenarios_give_the_search_they_saw():
    counts = [12, 13, 14, 14, 17, 18, 19, 20]
    results = {"scenario_cold_a": scenario(True, "", cold_lock_us=6.5, preset_counts=counts, search_band=4),
               "scenario_relock_a": scenario(True, "", relock_us=0.8)}
    assert logicbench.scenario_figures(results)["searches"] == {"scenario_cold_a": (counts, 4)}
    del results["scenario_cold_a"]["figures"]["search_band"]
    with pytest.raises(logicbench.BenchError, match="not the band"):
        logicbench.scenario_figures(results)
