# =============================================================================
# tuning.py  Tuning curves of the oscillator core
# =============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .edges import rising_edges

TARGET_MHZ = 700.0
VCTRL_LOW = 0.45
VCTRL_TOP_MARGIN = 0.75
SETTLE_S = 4e-9
MIN_SWING_V = 0.2
MIN_RISES = 3
RAIL_LOW = 0.1
RAIL_HIGH = 0.9
COLUMNS = ("time", "diff", "v(vctrl)", "v(vbn)", "v(vbp)", "iring", "ibias", "ibuf", "v(vdd)", "v(clk)")
FILE_NAME = re.compile(r"^tune_b([01]{3})_p(\d+)\.txt$")


class TuningError(Exception):
    """A table or waveform that gives no trustworthy figure."""


# -----------------------------------------------------------------------------
# One operating point
# -----------------------------------------------------------------------------

def read_point(path):
    """Read one wrdata table of the tuning deck into named columns."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TuningError(f"cannot read {path}: {error}") from None
    if not lines:
        raise TuningError(f"{path} is empty")
    names = tuple(lines[0].split())
    if names != COLUMNS:
        raise TuningError(f"{path} has columns {names}, expected {COLUMNS}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise TuningError(f"{path} holds a value that is not a number: {error}") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(COLUMNS):
        raise TuningError(f"{path} holds {data.shape} values, not rows of {len(COLUMNS)}")
    if not np.all(np.isfinite(data)):
        raise TuningError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise TuningError(f"{path} has a time column that does not rise")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def rising_crossings(time, signal):
    """Times at which signal rises through zero, by linear interpolation."""
    return rising_edges(time, signal, 0.0)


def full_swing_rises(clk, vdd):
    """Rising edges of clk that start below 10% of vdd and reach 90% of it."""
    low, high = RAIL_LOW * vdd, RAIL_HIGH * vdd
    count = 0
    armed = False
    for volts in clk:
        if volts <= low:
            armed = True
        elif volts >= high and armed:
            count += 1
            armed = False
    return count


def frequency(time, diff, clk, vdd, settle=SETTLE_S):
    """Oscillation frequency in Hz after settle, or None unless the ring swings and d2s toggles rail to rail.

    Every ring cycle but the first must show one full-swing edge of clk.
    """
    window = time >= settle
    if np.count_nonzero(window) < 10:
        raise TuningError(f"run ends at {time[-1]:.3g} s, before the {settle:.3g} s settling time")
    swing = np.ptp(diff[window])
    rises = rising_crossings(time[window], diff[window])
    if swing < MIN_SWING_V or len(rises) < MIN_RISES:
        return None
    if not vdd or vdd <= 0:
        raise TuningError(f"a supply of {vdd!r} V gives no rail for the clk check")
    if full_swing_rises(clk[window], vdd) < len(rises) - 1:
        return None
    return (len(rises) - 1) / (rises[-1] - rises[0])


def summarize(point, settle=SETTLE_S):
    """Frequency and mean bias of one run."""
    window = point["time"] >= settle
    mean = {name: float(np.mean(point[name][window])) for name in COLUMNS[2:]}
    hertz = frequency(point["time"], point["diff"], point["v(clk)"], mean["v(vdd)"], settle)
    return {
        "f_mhz": None if hertz is None else hertz / 1e6,
        "vctrl": mean["v(vctrl)"],
        "vbn": mean["v(vbn)"],
        "vbp": mean["v(vbp)"],
        "stage_ua": mean["iring"] / 4 * 1e6,
        "ring_mw": mean["iring"] * mean["v(vdd)"] * 1e3,
        "bias_mw": (mean["ibias"] + mean["ibuf"]) * mean["v(vdd)"] * 1e3,
        "vdd": mean["v(vdd)"],
    }


# -----------------------------------------------------------------------------
# Bands
# -----------------------------------------------------------------------------

def load_folder(folder):
    """All runs of a folder as {band: [point, ...]} sorted by vctrl."""
    bands = {}
    for path in sorted(Path(folder).glob("tune_b*_p*.txt")):
        match = FILE_NAME.match(path.name)
        if not match:
            raise TuningError(f"{path.name} is not a tuning table name")
        band = int(match.group(1), 2)
        bands.setdefault(band, []).append(summarize(read_point(path)))
    if not bands:
        raise TuningError(f"{folder} holds no tuning tables")
    missing = sorted(set(range(8)) - set(bands))
    if missing:
        raise TuningError(f"no tables for band {', '.join(map(str, missing))}")
    counts = {len(points) for points in bands.values()}
    if len(counts) != 1 or counts.pop() < 3:
        raise TuningError("bands hold unequal or too few vctrl points")
    for points in bands.values():
        points.sort(key=lambda point: point["vctrl"])
    return bands


def find_hole(points):
    """VCTRL of the first point, in rising VCTRL, that does not oscillate between two that do, or None."""
    running = [index for index, point in enumerate(points) if point["f_mhz"] is not None]
    if not running:
        return None
    for point in points[running[0]:running[-1]]:
        if point["f_mhz"] is None:
            return point["vctrl"]
    return None


def dead_low_points(points):
    """Points below a band's first oscillating one, at the fast end of the VCTRL sweep."""
    count = 0
    for point in points:
        if point["f_mhz"] is not None:
            break
        count += 1
    return count if count < len(points) else 0


def check_holes(bands):
    for band, points in sorted(bands.items()):
        hole = find_hole(points)
        if hole is not None:
            raise TuningError(f"band {band} has a hole at VCTRL {hole:.3f} V, where the ring does not start "
                              "or d2s does not toggle rail to rail")


def band_span(points):
    """Lowest and highest oscillating frequency of a band in MHz."""
    found = [point["f_mhz"] for point in points if point["f_mhz"] is not None]
    if not found:
        raise TuningError("a band in which the ring never oscillated")
    return min(found), max(found)


def overlap_pct(span_a, span_b):
    """Shared range of two bands as a share of the narrower span, negative for a gap."""
    shared = min(span_a[1], span_b[1]) - max(span_a[0], span_b[0])
    narrower = min(span_a[1] - span_a[0], span_b[1] - span_b[0])
    if narrower <= 0:
        raise TuningError("a band whose span is a single frequency")
    return 100.0 * shared / narrower


def at_frequency(points, target_mhz):
    """Bias of a band where it runs at target_mhz, by interpolation between neighbouring points."""
    running = [point for point in points if point["f_mhz"] is not None]
    for low, high in zip(running, running[1:]):
        f_low, f_high = low["f_mhz"], high["f_mhz"]
        if min(f_low, f_high) <= target_mhz <= max(f_low, f_high) and f_low != f_high:
            share = (target_mhz - f_low) / (f_high - f_low)
            result = {name: low[name] + share * (high[name] - low[name])
                      for name in ("vctrl", "vbn", "vbp", "stage_ua", "ring_mw", "bias_mw")}
            result["kvco_mhz_per_v"] = (f_high - f_low) / (high["vctrl"] - low["vctrl"])
            return result
    return None


def figures(bands, target_mhz=TARGET_MHZ):
    """Every printed figure of the tuning bench, as (name, value) pairs."""
    check_holes(bands)
    spans = {band: band_span(points) for band, points in sorted(bands.items())}
    result = [("f_low_mhz", spans[0][0]), ("f_high_mhz", spans[7][1]),
              ("overlap_pct", min(overlap_pct(spans[band], spans[band + 1]) for band in range(7)))]
    for band, (low, high) in spans.items():
        result += [(f"band{band}_bottom_mhz", low), (f"band{band}_top_mhz", high)]
    result.append(("dead_low_points", sum(dead_low_points(points) for points in bands.values())))

    # band that holds the target nearest the middle of its vctrl range
    vdd = bands[0][0]["vdd"]
    middle = (VCTRL_LOW + vdd - VCTRL_TOP_MARGIN) / 2
    best = None
    for band, points in sorted(bands.items()):
        found = at_frequency(points, target_mhz)
        if found and (best is None or abs(found["vctrl"] - middle) < abs(best[1]["vctrl"] - middle)):
            best = (band, found)
    if best is None:
        raise TuningError(f"no band reaches {target_mhz:g} MHz")
    band, found = best
    result += [("band_700", band), ("vctrl_700_v", found["vctrl"]), ("vbp_700_v", found["vbp"]),
               ("vbn_700_v", found["vbn"]), ("kvco_700_mhz_per_v", found["kvco_mhz_per_v"]),
               ("id_700_ua", found["stage_ua"]), ("ring_700_mw", found["ring_mw"]),
               ("bias_700_mw", found["bias_mw"])]
    return result


# -----------------------------------------------------------------------------
# Post script of benches/tuning.sp
# -----------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tuning: no folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        bands = load_folder(folder)
    except TuningError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    for band, points in sorted(bands.items()):
        for point in points:
            shown = "none" if point["f_mhz"] is None else f"{point['f_mhz']:.1f}"
            print(f"# band {band} vctrl {point['vctrl']:.3f} V  f {shown} MHz  vbn {point['vbn']:.3f} V  "
                  f"vbp {point['vbp']:.3f} V  ring {point['ring_mw']:.2f} mW")
    try:
        values = figures(bands)
    except TuningError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        if isinstance(value, float) and not math.isfinite(value):
            print(f"tuning: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
