# =============================================================================
# test_citime.py  Wall and job times of a sign-off run
# =============================================================================

import json
import os
import time

import pytest

from sbpll import citime

START = 1.7e9
BORN = {}
STAT_BIRTHS = citime.births


@pytest.fixture(autouse=True)
def creation_times(monkeypatch):
    """Creation times as the jobs below set them, since a test cannot set a file's own."""
    BORN.clear()
    monkeypatch.setattr(citime, "births", lambda paths: [BORN.get(str(path), 0.0) for path in paths])


def job(folder, path, start, seconds, queued=0):
    """A tool's log and its command file, as signoff leaves them, timed from START.

    The command file is written queued seconds before the tool starts.
    """
    log = folder / path
    log.parent.mkdir(parents=True, exist_ok=True)
    command = log.with_name(log.name + ".cmd")
    command.write_text("cd x && ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (START + start - queued, START + start - queued))
    os.utime(log, (START + start + seconds, START + start + seconds))
    BORN[str(log)] = START + start


def run_folder(folder, checks=None):
    checks = checks or {"spec": {"seconds": 4307.0}, "faults": {"seconds": 1167.5}}
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": checks}))
    job(folder, "spec/loop/tt/run.log", 0, 1500)
    job(folder, "spec/loop/ss/run.log", 10, 1700, queued=600)
    job(folder, "spec/dutymon_dc/tt_sample_1/run.log", 5, 4)
    job(folder, "faults/dutymon_taps_swapped/build.log", 0, 300)
    job(folder, "faults/dutymon_taps_swapped/run.log", 300, 90)
    job(folder, "faults/dutymon_taps_swapped/run/spec/dutymon_dc/ss/run.log", 310, 20)
    (folder / "faults/dutymon_taps_swapped/run/report.json").write_text("{}")
    return folder


# -----------------------------------------------------------------------------
# Job times
# -----------------------------------------------------------------------------

def test_job_times_by_bench_and_fault(tmp_path):
    jobs = citime.job_times(run_folder(tmp_path))
    assert jobs["spec/loop"] == (2, pytest.approx(3200), pytest.approx(1700))
    assert jobs["spec/dutymon_dc"] == (1, pytest.approx(4), pytest.approx(4))
    assert jobs["faults/dutymon_taps_swapped"] == (2, pytest.approx(320), pytest.approx(300))
    assert set(jobs) == {"spec/loop", "spec/dutymon_dc", "faults/dutymon_taps_swapped"}


def test_summary_lists_the_longest_job_first(tmp_path):
    text = citime.summary(run_folder(tmp_path), wall_s=5622)
    lines = text.splitlines()
    assert "verdict OPEN" in lines[0] and "5622 s" in lines[1]
    assert any("check faults" in line and "1168 s" in line for line in lines)
    jobs = [line.split()[0] for line in lines if line.strip().startswith(("spec/", "faults/"))]
    assert jobs == ["spec/loop", "faults/dutymon_taps_swapped", "spec/dutymon_dc"]
    assert "3524 s" in lines[-1] and "59 core-minutes" in lines[-1]


def test_job_times_without_creation_times_start_at_the_command(tmp_path):
    job(tmp_path, "spec/pfd/tt/run.log", 0, 250, queued=50)
    BORN.clear()
    assert citime.job_times(tmp_path)["spec/pfd"] == (1, pytest.approx(300), pytest.approx(300))


def test_births_of_real_files(tmp_path):
    (tmp_path / "a.log").write_text("")
    (born,) = STAT_BIRTHS([tmp_path / "a.log"])
    assert born == 0 or abs(born - time.time()) < 60
    assert STAT_BIRTHS([]) == []
    with pytest.raises(citime.TimeError):
        STAT_BIRTHS([tmp_path / "none.log"])


def test_job_times_fail_on_a_job_that_did_not_end(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "spec/loop/ss/run.log").unlink()
    with pytest.raises(citime.TimeError):
        citime.job_times(tmp_path)


def test_job_times_fail_on_a_log_older_than_its_command(tmp_path):
    run_folder(tmp_path)
    job(tmp_path, "spec/pfd/tt/run.log", 100, -5)
    with pytest.raises(citime.TimeError):
        citime.job_times(tmp_path)


def test_job_times_fail_without_logs(tmp_path):
    with pytest.raises(citime.TimeError):
        citime.job_times(tmp_path)
    with pytest.raises(citime.TimeError):
        citime.job_times(tmp_path / "none")


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("checks", [
    {},
    {"spec": {}},
    {"spec": {"seconds": "long"}},
    {"spec": {"seconds": -1}},
    {"spec": {"seconds": True}},
    {"spec": 12},
])
def test_check_seconds_fail_on_a_missing_or_garbled_field(tmp_path, checks):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": checks}))
    with pytest.raises(citime.TimeError):
        citime.check_seconds(tmp_path / "report.json")


def test_check_seconds_fail_on_a_missing_or_broken_report(tmp_path):
    with pytest.raises(citime.TimeError):
        citime.check_seconds(tmp_path / "report.json")
    (tmp_path / "report.json").write_text("{\"checks\": ")
    with pytest.raises(citime.TimeError):
        citime.check_seconds(tmp_path / "report.json")
    (tmp_path / "report.json").write_text("[]")
    with pytest.raises(citime.TimeError):
        citime.check_seconds(tmp_path / "report.json")


def test_main_prints_an_error_and_fails_without_a_report(tmp_path, capsys):
    job(tmp_path, "spec/loop/tt/run.log", 0, 10)
    assert citime.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "report.json" in captured.err
    run_folder(tmp_path)
    assert citime.main([str(tmp_path), "--wall", "100"]) == 0
    assert "spec/loop" in capsys.readouterr().out
