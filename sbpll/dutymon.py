# =============================================================================
# dutymon.py  Trip points and trip curves of the duty monitor
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .edges import MeasurementError, read_columns, rising_edges

TRACE = "dutymon_trace.txt"
TRACE_COLUMNS = ("v(clk_out)", "v(lo)", "v(hi)", "v(vdd)")
CORNERS = ("tt", "ss", "ff")
FREQUENCIES_MHZ = (400, 700)
TRIPS = ("low_up", "low_down", "high_up", "high_down")
WINDOW_CYCLES = 16

# The deck's duty schedule holds its top from 7.1 to 7.4 us, so the sweep
# turns from up to down at the middle of that hold.
TURN_S = 7.25e-6

LIMITS = {"low": (44.0, 46.0), "high": (54.0, 56.0)}

# A cycle this far from the median period has lost or gained an edge.
PERIOD_TOLERANCE = 0.25


# -----------------------------------------------------------------------------
# Trip points printed by the deck
# -----------------------------------------------------------------------------

def read_trips(text):
    """The four trips of one run, in the deck's order: each flag up the sweep, then down."""
    found = {}
    for flag in ("low", "high"):
        name = f"trip_{flag}_pct"
        values = [line.split("=", 1)[1].strip() for line in text.splitlines() if line.strip().startswith(f"{name} =")]
        if len(values) != 2:
            raise MeasurementError(f"the run printed {len(values)} values of {name}, not two")
        try:
            found[f"{flag}_up"], found[f"{flag}_down"] = (float(value) for value in values)
        except ValueError:
            raise MeasurementError(f"{name} = {values} holds a value that is not a number") from None
    if not all(np.isfinite(list(found.values()))):
        raise MeasurementError(f"a trip is not a number: {found}")
    return found


def run_name(folder):
    """Corner, clock (MHz) and sample of a run folder that signoff names CORNER_fclk_HZ with _sample_N."""
    name = Path(folder).name
    match = re.fullmatch(r"([a-z]+)(?:_sample_(\d+))?_fclk_([0-9.e+]+)(?:_sample_(\d+))?", name)
    if not match or (match.group(2) and match.group(4)):
        raise MeasurementError(f"{folder} is not a run folder of one corner and clock frequency")
    try:
        hertz = float(match.group(3))
    except ValueError:
        raise MeasurementError(f"{folder} names a clock frequency that is not a number") from None
    if not 1e6 <= hertz <= 1e10:
        raise MeasurementError(f"{folder} names a clock of {hertz} Hz")
    sample = match.group(2) or match.group(4)
    return match.group(1), round(hertz / 1e6), int(sample) if sample else 0


def collect(folder, corners=CORNERS, frequencies=FREQUENCIES_MHZ):
    """Trips of every run under the bench's folder, by clock, corner and sample, nominal first.

    Each record is (corner, clock in MHz, sample, trips the deck printed, trips read from the trace).

    Every corner must have its nominal run and at least two samples at every clock.
    """
    records = []
    runs = sorted(path for path in Path(folder).iterdir() if path.is_dir()) if Path(folder).is_dir() else []
    for run in runs:
        corner, mhz, sample = run_name(run)
        try:
            text = (run / "run.log").read_text(errors="replace")
        except OSError as error:
            raise MeasurementError(f"cannot read the log of {run}: {error}") from None
        try:
            records.append((corner, mhz, sample, read_trips(text), curve_trips(load_curve(run))))
        except MeasurementError as error:
            raise MeasurementError(f"{run}: {error}") from None
    for mhz in frequencies:
        for corner in corners:
            samples = [record[2] for record in records if record[:2] == (corner, mhz)]
            if 0 not in samples or len(samples) < 3:
                raise MeasurementError(f"{folder} holds {len(samples)} runs at {corner} and {mhz} MHz, "
                                       f"not the nominal run and two samples")
    order = {corner: index for index, corner in enumerate(corners)}
    return sorted((record for record in records if record[0] in order and record[1] in frequencies),
                  key=lambda record: (record[1], order[record[0]], record[2]))


def spread(records, flag, source=3):
    """Lowest and highest trip of one flag over both directions and every run of the records.

    source picks the deck's trips (3) or those read from the trace (4).
    """
    values = [record[source][f"{flag}_{direction}"] for record in records for direction in ("up", "down")]
    if not values:
        raise MeasurementError(f"no trip of the {flag} flag")
    return min(values), max(values)


# -----------------------------------------------------------------------------
# Trip curve from the trace
# -----------------------------------------------------------------------------

def cycle_duty(time, clk, threshold):
    """Middle time and duty (%) of each whole cycle of the clock, rising edge to rising edge."""
    time, clk = np.asarray(time, float), np.asarray(clk, float)
    rises = rising_edges(time, clk, threshold)
    falls = rising_edges(time, -clk, -threshold)
    if rises.size < 2:
        raise MeasurementError(f"the clock rises {rises.size} times, too few for one cycle")
    periods = np.diff(rises)
    odd = np.abs(periods / np.median(periods) - 1) > PERIOD_TOLERANCE
    if odd.any():
        raise MeasurementError(f"{odd.sum()} clock cycles differ from the median period by more than "
                               f"{PERIOD_TOLERANCE:.0%}, first at {rises[np.argmax(odd)] * 1e9:.3f} ns")
    after = np.searchsorted(falls, rises[:-1])
    duty = 100 * (falls[after] - rises[:-1]) / periods
    return rises[:-1] + periods / 2, duty


def sweep_curve(columns, window=WINDOW_CYCLES, turn=TURN_S):
    """Duty of clk_out over windows of cycles, with each flag's level as a share of vdd at the window's end.

    Returns one dict of arrays for each direction of the sweep.
    """
    threshold = float(np.median(columns["v(vdd)"])) / 2
    if not threshold > 0:
        raise MeasurementError("the trace's supply is not positive")
    middles, duty = cycle_duty(columns["time"], columns["v(clk_out)"], threshold)
    count = duty.size // window
    if count < 2:
        raise MeasurementError(f"{duty.size} cycles make fewer than two windows of {window}")
    duty = duty[:count * window].reshape(count, window).mean(axis=1)
    ends = middles[:count * window].reshape(count, window)[:, -1]
    curve = {"time": ends, "duty": duty}
    for flag in ("lo", "hi"):
        curve[flag] = np.interp(ends, columns["time"], columns[f"v({flag})"]) / (2 * threshold)
    up = ends < turn
    if not up.any() or up.all():
        raise MeasurementError("the trace does not hold both directions of the sweep")
    return {"up": {name: values[up] for name, values in curve.items()},
            "down": {name: values[~up] for name, values in curve.items()}}


def load_curve(folder):
    return sweep_curve(read_columns(Path(folder) / TRACE, TRACE_COLUMNS))


def crossing(duty, level, rising, last):
    """Duty at which a flag's level crosses half VDD in the given sense, interpolated between windows."""
    above = np.asarray(level) >= 0.5
    index = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising))[0]
    if not index.size:
        raise MeasurementError(f"the flag never {'rises' if rising else 'falls'} in this direction of the sweep")
    first = index[-1] if last else index[0]
    share = (0.5 - level[first]) / (level[first + 1] - level[first])
    return float(duty[first] + share * (duty[first + 1] - duty[first]))


def curve_trips(curve):
    """The four trips read from the windows of the trace, as the deck takes its flag edges.

    The flags settle once after the start, so the up sweep takes each flag's first
    edge and the down sweep its last.
    """
    up, down = curve["up"], curve["down"]
    return {"low_up": crossing(up["duty"], up["lo"], rising=False, last=False),
            "low_down": crossing(down["duty"], down["lo"], rising=True, last=True),
            "high_up": crossing(up["duty"], up["hi"], rising=True, last=False),
            "high_down": crossing(down["duty"], down["hi"], rising=False, last=True)}


# -----------------------------------------------------------------------------
# Generated table
# -----------------------------------------------------------------------------

def table(records, command):
    """reStructuredText of every run's trips, and the spread of each corner."""
    lines = [f".. Generated by {command}; do not edit.", ""]
    for source, words in ((3, "The trips printed by the deck, each over the four cycles after the flag's edge, are "
                              "given in the following table."),
                          (4, f"The trips read from the trace, where each flag crosses half VDD between windows of "
                              f"{WINDOW_CYCLES} cycles, are given in the following table.")):
        lines += [words, "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Clock (MHz)", "     - Corner", "     - Run", "     - Low, up (%)", "     - Low, down (%)",
                  "     - High, up (%)", "     - High, down (%)"]
        for record in records:
            corner, mhz, sample = record[:3]
            lines += [f"   * - {mhz}", f"     - {corner}", f"     - {'nominal' if sample == 0 else f'sample {sample}'}"]
            lines += [f"     - {record[source][name]:.2f}" for name in TRIPS]
        lines.append("")
    lines += ["The spread of each corner and clock over both directions and every run is given in the following "
              "table.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Clock (MHz)", "     - Corner", "     - Runs", "     - Low trip, deck (%)", "     - High trip, deck (%)",
              "     - Low trip, trace (%)", "     - High trip, trace (%)"]
    for corner, mhz in dict.fromkeys((record[0], record[1]) for record in records):
        runs = [record for record in records if record[:2] == (corner, mhz)]
        lines += [f"   * - {mhz}", f"     - {corner}", f"     - {len(runs)}"]
        for source in (3, 4):
            for flag in ("low", "high"):
                low, high = spread(runs, flag, source)
                lines.append(f"     - {low:.2f} to {high:.2f}")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the table of the duty monitor's trips")
    parser.add_argument("output", help="reStructuredText file to write")
    parser.add_argument("folder", help="run folder of the dutymon bench (spec/dutymon under signoff sim's --out)")
    parser.add_argument("--command", default="make dutymon-trips (sbpll.dutymon)")
    options = parser.parse_args(arguments)
    try:
        text = table(collect(options.folder), options.command)
    except (MeasurementError, OSError) as error:
        print(f"dutymon: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
