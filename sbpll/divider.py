# =============================================================================
# divider.py  Divider bench at 1.3 times band 7's top
# =============================================================================

import math
import re
import sys

from . import spice
from .edges import MeasurementError, read_table
from .tuning import VCTRL_LOW, VCTRL_TOP_MARGIN, TuningError, frequency

POINTS = 6
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
PASSED_ON = ("f_test_mhz", "f_low_mhz", "miscounts", "miscounts_low", "delay_ps", "power_uw", "duty_pct",
             "release_spread_periods")
REQUIRED = ("f_test_mhz", "miscounts", "miscounts_low")


# -----------------------------------------------------------------------------
# Band 7's top on the oscillator core
# -----------------------------------------------------------------------------

def band7_task(setting):
    step = (setting.vdd - VCTRL_TOP_MARGIN - VCTRL_LOW) / (POINTS - 1)
    return spice.bench_task("divider_band7", setting, {"vc_low": VCTRL_LOW, "vc_step": step, "points": POINTS},
                            setting.folder / "band7", "band7")


def band7_top(folder, vdd, points=None):
    """Highest frequency in Hz of the band 7 runs, counting only those in which d2s toggles rail to rail."""
    points = POINTS if points is None else points
    found = []
    for index in range(points):
        data = read_table(folder / f"band7_p{index}.txt", 3)
        hertz = frequency(data[:, 0], data[:, 1], data[:, 2], vdd)
        if hertz is not None:
            found.append(hertz)
    if not found:
        raise MeasurementError("band 7 does not oscillate at any VCTRL point")
    return max(found)


def figures(text):
    """Every 'name = number' line of an ngspice log, in order. A value that is no finite number fails."""
    found = []
    for name, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            continue
        if not math.isfinite(number):
            raise MeasurementError(f"{name} is {value}")
        found.append((name, number))
    return found


# -----------------------------------------------------------------------------
# Divider deck at the measured test frequency
# -----------------------------------------------------------------------------

def divider_task(setting, band7_top_hz):
    """The divider bench with band 7's top of this corner set."""
    if band7_top_hz <= 0 or not math.isfinite(band7_top_hz):
        raise MeasurementError(f"band 7's top of {band7_top_hz} Hz gives no test frequency")
    return spice.bench_task("divider", setting, {"band7_top": f"{band7_top_hz:.6g}"}, setting.folder / "divider")


def report(top_hz, printed):
    """Figure lines of the bench: band 7's top, the test frequency's ratio to it, and the deck's own figures."""
    kept = [(name, value) for name, value in printed if name in PASSED_ON]
    names = [name for name, _ in kept]
    for name in REQUIRED:
        if names.count(name) != 1:
            raise MeasurementError(f"the divider deck printed {name} {names.count(name)} times, not once")
    lines = [f"band7_top_mhz = {top_hz / 1e6:.2f}"]
    for name, value in kept:
        if name == "f_test_mhz":
            lines.append(f"f_test_ratio = {value * 1e6 / top_hz:.4f}")
        lines.append(f"{name} = {value:.6g}")
    return lines


def main(arguments=None):
    try:
        setting = spice.Setting()
        spice.run(*band7_task(setting))
        top = band7_top(setting.folder / "band7", setting.vdd)
        text = spice.run(*divider_task(setting, top))
        printed = figures(text)
    except (MeasurementError, TuningError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1

    print(f"# band 7's top over {POINTS} VCTRL points at {setting.corner}, on {spice.describe_cells(setting.netlist)}")
    try:
        lines = report(top, printed)
    except MeasurementError as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
