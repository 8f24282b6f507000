# =============================================================================
# citime.py  Wall and job times of a sign-off run
# =============================================================================

import argparse
import json
import subprocess
import sys
from collections import defaultdict
from pathlib import Path


class TimeError(Exception):
    pass


# -----------------------------------------------------------------------------
# Checks from the report
# -----------------------------------------------------------------------------

def check_seconds(report_path):
    """Seconds that each check of the run took, from its report.json."""
    try:
        report = json.loads(Path(report_path).read_text())
    except OSError as error:
        raise TimeError(f"cannot read {report_path}: {error}") from None
    except ValueError as error:
        raise TimeError(f"{report_path} is not JSON: {error}") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not checks:
        raise TimeError(f"{report_path} holds no checks")
    seconds = {}
    for name, check in checks.items():
        value = check.get("seconds") if isinstance(check, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise TimeError(f"check {name} in {report_path} has no time in seconds")
        seconds[name] = float(value)
    return report.get("verdict", "no verdict"), seconds


# -----------------------------------------------------------------------------
# Jobs from the run folders
# -----------------------------------------------------------------------------

def births(paths):
    """Creation time of each file, 0 where the file system keeps none."""
    if not paths:
        return []
    done = subprocess.run(["stat", "--format=%.3W", "--", *map(str, paths)], capture_output=True, text=True)
    values = done.stdout.split()
    if done.returncode or len(values) != len(paths):
        raise TimeError(f"stat gave no creation time: {done.stderr.strip()}")
    return [float(value) for value in values]


def job_times(folder):
    """Job time of each bench or fault, from the tools' logs under the run's folder.

    signoff writes LOG.cmd, waits for a core, creates LOG as the tool starts and
    last writes it as the tool ends. Each job runs from LOG's creation, or from
    LOG.cmd where the file system keeps no creation time, to LOG's last write.
    A bench is keyed spec/NAME, a fault faults/NAME.
    Returns {key: (runs, seconds, longest run in seconds)}.

    A fault reruns its row through a nested signoff run, whose own jobs are
    counted, so the nested run's log (beside a folder with a report) is not.
    """
    folder = Path(folder)
    commands = sorted(folder.rglob("*.cmd")) if folder.is_dir() else []
    if not commands:
        raise TimeError(f"{folder} holds no tool logs")
    pairs = []
    for command in commands:
        log = command.with_suffix("")
        if not log.is_file():
            raise TimeError(f"{command} has no log beside it, so its job did not end")
        if not (log.parent / log.stem / "report.json").is_file():
            pairs.append((command, log))
    jobs = defaultdict(list)
    for (command, log), born in zip(pairs, births([log for _, log in pairs])):
        seconds = log.stat().st_mtime - (born or command.stat().st_mtime)
        if seconds < 0:
            raise TimeError(f"{log} was last written before its job started")
        parts = command.relative_to(folder).parts
        key = "/".join(parts[:2]) if len(parts) > 2 else parts[0]
        jobs[key].append(seconds)
    return {key: (len(times), sum(times), max(times)) for key, times in jobs.items()}


def summary(folder, wall_s=None):
    """Lines for CI's log: every check's time, and every bench's and fault's job time, longest first."""
    verdict, checks = check_seconds(Path(folder) / "report.json")
    jobs = job_times(folder)
    lines = [f"== {Path(folder).name}: verdict {verdict}"]
    if wall_s is not None:
        lines.append(f"   wall time              {wall_s:8.0f} s")
    for name, seconds in checks.items():
        lines.append(f"   check {name:<16} {seconds:8.0f} s")
    lines.append(f"   {'job':<24} {'runs':>4} {'job time':>10} {'longest':>9}")
    for key, (runs, seconds, longest) in sorted(jobs.items(), key=lambda item: -item[1][1]):
        lines.append(f"   {key:<24} {runs:4d} {seconds:8.0f} s {longest:7.0f} s")
    total = sum(seconds for _, seconds, _ in jobs.values())
    lines.append(f"   {'all jobs':<24} {sum(runs for runs, _, _ in jobs.values()):4d} {total:8.0f} s"
                 f"  ({total / 60:.0f} core-minutes)")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the wall, check and job times of a sign-off run")
    parser.add_argument("folder", help="the run's folder, build/signoff/NAME")
    parser.add_argument("--wall", type=float, help="wall time of the run in seconds")
    options = parser.parse_args(arguments)
    try:
        print(summary(options.folder, options.wall))
    except TimeError as error:
        print(f"citime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
