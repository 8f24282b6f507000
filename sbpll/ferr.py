# =============================================================================
# ferr.py  Frequency monitor against the true frequency error
# =============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import spice
from .edges import MeasurementError, read_columns, rising_edges

F_REF_HZ      = 25e6
WINDOW_CYCLES = 1024
FERR_LOW      = -128
FERR_HIGH     = 127
SWEEP_FILE    = "ferr_sweep.json"
TABLE_FILE    = "ferr_table.txt"
SWEEP_PREFIX  = "sweep_ferr"
SWEEP_DIVIDES = (16, 28)

# transistor points: band 7 at N = 28, VCTRL held near 630, 700 and 770 MHz at tt
DIVIDE        = 28
BAND          = 7
VCTRL_POINTS  = (0.700, 0.660, 0.625)
RUN_CYCLES    = 4
SETTLE_NS     = 40.0
STEPS_A_CYCLE = 50
PARALLEL      = 2


# -----------------------------------------------------------------------------
# Count to FERR, as the controller does it
# -----------------------------------------------------------------------------

def ferr_from_count(count):
    """FERR for a count of divider edges over one 1024-cycle window."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise MeasurementError(f"an edge count must be a whole number of edges, not {count!r}")
    return int(min(max(count - WINDOW_CYCLES, FERR_LOW), FERR_HIGH))


def counts_for_error(error):
    """The two counts that a window can hold at a frequency error (a share, +0.05 for 5% fast)."""
    if not isinstance(error, (int, float)) or not math.isfinite(error) or error <= -1:
        raise MeasurementError(f"frequency error {error!r} is not a finite share above -1")
    edges = WINDOW_CYCLES * (1 + error)
    return math.floor(edges), math.ceil(edges)


def expected_ferr(error):
    """The FERR values a window can give at a frequency error, low first."""
    low, high = counts_for_error(error)
    return ferr_from_count(low), ferr_from_count(high)


def signed_byte(value):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 255:
        raise MeasurementError(f"register value {value!r} is not a byte")
    return value - 256 if value & 0x80 else value


# -----------------------------------------------------------------------------
# Sweep from the controller in Icarus
# -----------------------------------------------------------------------------

def sweep_errors():
    """-30% to +30% in 2.5% steps, with 0.5% steps from 10% to 15% of either sign."""
    coarse = {round(step * 0.025, 4) for step in range(-12, 13)}
    fine = {round(sign * (0.10 + step * 0.005), 4) for sign in (-1, 1) for step in range(11)}
    return sorted(coarse | fine)


def check_sweep(points):
    """Each point's FERR from the controller against the count the bench drove in its window.

    points are dicts with divide, error (from the model's oscillator), count (fb edges
    driven in the window) and ferr (read from the register). Returns the points with the
    FERR this module gives for the count and for the error added.
    """
    if not points:
        raise MeasurementError("the sweep holds no point")
    checked = []
    for point in points:
        try:
            divide, error, count, ferr = (point[key] for key in ("divide", "error", "count", "ferr"))
        except (KeyError, TypeError):
            raise MeasurementError(f"sweep point {point!r} lacks divide, error, count or ferr") from None
        from_count = ferr_from_count(count)
        low, high = expected_ferr(error)
        if abs(count - WINDOW_CYCLES * (1 + error)) > 1:
            raise MeasurementError(f"N = {divide} at {error:+.2%}: the bench drove {count} edges in the window")
        checked.append(dict(point, from_count=from_count, expected=(low, high), agrees=from_count == ferr))
    return checked


def run_sweep(folder):
    """FERR of the controller in Icarus over the sweep at N = 16 and 28, from the model's oscillator."""
    from .logicbench import BenchError, run_cocotb

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        results = run_cocotb(folder, SWEEP_PREFIX)
    except BenchError as error:
        raise MeasurementError(str(error)) from None
    points = []
    for name, result in sorted(results.items()):
        if not result["passed"]:
            raise MeasurementError(f"{name} failed: {result['detail']}")
        found = result["figures"].get("points")
        if not found:
            raise MeasurementError(f"{name} recorded no point")
        points += found
    divides = sorted({point.get("divide") for point in points})
    if divides != list(SWEEP_DIVIDES):
        raise MeasurementError(f"the sweep ran at N = {divides}, not at {list(SWEEP_DIVIDES)}")
    return check_sweep(points)


# -----------------------------------------------------------------------------
# Transistor divider and ring at a held VCTRL
# -----------------------------------------------------------------------------

def transistor_task(setting, vctrl, folder, divide=DIVIDE, band=BAND):
    stop_ns = SETTLE_NS + (RUN_CYCLES + 1) * 1e9 / F_REF_HZ
    step_ns = 1e9 / (DIVIDE * F_REF_HZ * 1.2) / STEPS_A_CYCLE
    parameters = {"band": band, "divide": divide, "vc": f"{vctrl:.4f}", "tstop": f"{stop_ns:.3f}n",
                  "tmax": f"{step_ns:.4f}n"}
    return spice.bench_task("ferr", setting, parameters, folder)


def transistor_point(path, vdd, divide=DIVIDE):
    """Ring and fb frequencies, and the fb edges in the counted window, of one run."""
    columns = read_columns(path, ("v(outp)-v(outn)", "v(fb)"))
    time = columns["time"]
    start = SETTLE_NS * 1e-9
    stop = start + RUN_CYCLES / F_REF_HZ
    fb = rising_edges(time, columns["v(fb)"], vdd / 2)
    ring = rising_edges(time, columns["v(outp)-v(outn)"], 0.0)
    fb = fb[(fb >= start) & (fb < stop)]
    ring = ring[(ring >= start) & (ring < stop)]
    if fb.size < 3 or ring.size < 3 * divide:
        raise MeasurementError(f"{path}: {fb.size} fb and {ring.size} ring edges in the window, too few")
    f_ring = (ring.size - 1) / (ring[-1] - ring[0])
    f_fb = (fb.size - 1) / (fb[-1] - fb[0])
    return {"f_ring_hz": f_ring, "f_fb_hz": f_fb, "fb_edges": int(fb.size), "cycles": RUN_CYCLES}


def transistor_figures(point, divide=DIVIDE):
    """True error from the ring, and the FERR that the controller's 1024-cycle count would give.

    The run holds only RUN_CYCLES reference cycles, so the count is scaled from the mean
    fb period over them. Either neighbour of the scaled count is a count a window can hold.
    """
    error = point["f_ring_hz"] / (divide * F_REF_HZ) - 1
    scaled = WINDOW_CYCLES * point["f_fb_hz"] / F_REF_HZ
    low, high = math.floor(scaled), math.ceil(scaled)
    return dict(point, error=error, scaled_count=scaled, ferr=(ferr_from_count(low), ferr_from_count(high)),
                divider_ratio=point["f_ring_hz"] / point["f_fb_hz"])


def run_transistor(setting, meanwhile=None):
    """The three held points, two ngspice runs at a time, with meanwhile() run beside the first two."""
    folder = setting.folder / "transistor"
    tasks = [transistor_task(setting, vctrl, folder / f"p{index}") for index, vctrl in enumerate(VCTRL_POINTS)]
    longest, other = 0.0, None
    for first in range(0, len(tasks), PARALLEL):
        jobs = [spice.start(*task) for task in tasks[first:first + PARALLEL]]
        try:
            if first == 0 and meanwhile is not None:
                other = meanwhile()
        finally:
            results = spice.finish_all(jobs)
        longest = max([longest] + [result.cpu_s for result in results])
    points = [dict(transistor_figures(transistor_point(task[1] / "ferr.txt", setting.vdd)), vctrl=vctrl)
              for task, vctrl in zip(tasks, VCTRL_POINTS)]
    return points, longest, other


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def table(sweep, transistor, corner, cells):
    lines = ["# FERR against the true frequency error, written by python3 -m sbpll.ferr through make ferr",
             "# model: controller in Icarus with the sampled model's oscillator (sbpll.ferr, cocotb sweep_ferr cases)",
             f"# extracted: {cells} at {corner}, VCTRL held, band {BAND}, N = {DIVIDE}, "
             f"{RUN_CYCLES} reference cycles scaled to 1024",
             f"{'source':<11}{'N':>4}{'error_pct':>11}{'count':>8}{'ferr':>7}{'from_count':>12}"]
    for point in sweep:
        lines.append(f"{'model':<11}{point['divide']:>4}{100 * point['error']:>11.3f}{point['count']:>8}"
                     f"{point['ferr']:>7}{point['from_count']:>12}")
    for point in transistor:
        low, high = point["ferr"]
        lines.append(f"{'extracted':<11}{DIVIDE:>4}{100 * point['error']:>11.3f}{point['scaled_count']:>8.1f}"
                     f"{'':>7}{f'{low}/{high}':>12}")
    return "\n".join(lines) + "\n"


def read_table(path):
    """Model and extracted rows of a written table."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip() and line[0] != "#"]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != ["source", "N", "error_pct", "count", "ferr", "from_count"]:
        raise MeasurementError(f"{path} has no FERR table header")
    model, extracted = [], []
    try:
        for words in lines[1:]:
            if words[0] == "model" and len(words) == 6:
                model.append((int(words[1]), float(words[2]), int(words[4])))
            elif words[0] == "extracted" and len(words) == 5:
                low, high = (int(value) for value in words[4].split("/"))
                extracted.append((int(words[1]), float(words[2]), low, high))
            else:
                raise ValueError
    except ValueError:
        raise MeasurementError(f"{path}: row {' '.join(words)!r} does not parse") from None
    if not model:
        raise MeasurementError(f"{path} holds no model row")
    return model, extracted


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sbpll.ferr")
    parser.add_argument("--model-only", action="store_true", help="the Icarus sweep alone, without ngspice")
    parser.add_argument("--folder", help="work folder when run outside signoff")
    arguments = parser.parse_args(argv)
    try:
        if arguments.model_only:
            folder = Path(arguments.folder or "build/ferr")
            transistor, corner, cells = [], "none", "no transistor run"
            sweep = run_sweep(folder / "logic")
        else:
            setting = spice.Setting()
            folder = setting.folder
            transistor, longest, sweep = run_transistor(setting, lambda: run_sweep(folder / "logic"))
            corner, cells = setting.corner, spice.describe_cells(setting.netlist)
            print(f"longest_run_cpu_s = {longest:.1f}")
    except MeasurementError as error:
        print(f"ferr: {error}", file=sys.stderr)
        return 1

    (folder / SWEEP_FILE).write_text(json.dumps({"sweep": sweep, "transistor": transistor}, indent=1))
    (folder / TABLE_FILE).write_text(table(sweep, transistor, corner, cells))
    misses = [point for point in sweep if not point["agrees"]]
    for divide in sorted({point["divide"] for point in sweep}):
        rows = [point for point in sweep if point["divide"] == divide]
        top = min((point["error"] for point in rows if point["ferr"] == FERR_HIGH), default=None)
        bottom = max((point["error"] for point in rows if point["ferr"] == FERR_LOW), default=None)
        if top is None or bottom is None:
            print(f"ferr: N = {divide} never saturates in the sweep", file=sys.stderr)
            return 1
        print(f"saturates_high_n{divide}_pct = {100 * top:.2f}")
        print(f"saturates_low_n{divide}_pct = {100 * bottom:.2f}")
    for index, point in enumerate(transistor):
        low, high = point["ferr"]
        print(f"extracted_p{index}_error_pct = {100 * point['error']:.3f}")
        print(f"extracted_p{index}_ferr_low = {low}")
        print(f"extracted_p{index}_ferr_high = {high}")
        print(f"extracted_p{index}_divider_ratio = {point['divider_ratio']:.4f}")
    print(f"sweep_points = {len(sweep)}")
    print(f"sweep_disagreements = {len(misses)}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
