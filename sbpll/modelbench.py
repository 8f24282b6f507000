# =============================================================================
# modelbench.py  Model bench: fit at the corner, then the loop rows
# =============================================================================

import argparse
import dataclasses
import importlib
import math
import sys
from pathlib import Path

import numpy as np

from . import fit, model, spice
from .edges import MeasurementError, lock_cycle
from .model import DIVIDE_RANGE, ModelError, Parameters

PARAMETERS_FILE = "model_parameters.json"
SCENARIO_FIGURES = ("cold_lock_us", "relock_us")


# -----------------------------------------------------------------------------
# VCTRL window
# -----------------------------------------------------------------------------

# The proportional path stays linear while the lock point plus the full kick sits this
# far below the stop, and the replica bias holds VCTRL from the floor up.
KICK_MARGIN_V = 0.1
FLOOR_V       = fit.VCTRL_LOW


def window_top(parameters, band, stop_v):
    """The highest VCTRL whose lock point plus the full kick stays KICK_MARGIN_V below the stop.

    None when even the floor does not, so the band has no window.
    """
    def clear(vctrl):
        return vctrl + model.kick(parameters, band, vctrl) + KICK_MARGIN_V <= stop_v

    low, high = FLOOR_V, parameters.vdd_v
    if not clear(low):
        return None
    if clear(high):
        return high
    for _ in range(50):
        middle = (low + high) / 2
        if clear(middle):
            low = middle
        else:
            high = middle
    return low


def windows(parameters, stops):
    """(floor, top) of every band's window, or None for a band without one."""
    missing = [band for band in range(model.BANDS) if band not in stops]
    if missing:
        raise ModelError(f"no stop point for bands {missing}")
    tops = {band: window_top(parameters, band, stops[band]) for band in range(model.BANDS)}
    return {band: None if top is None else (FLOOR_V, top) for band, top in tops.items()}


def inside(window, vctrl):
    return window is not None and window[0] <= vctrl <= window[1]


# -----------------------------------------------------------------------------
# Band search, as the controller runs it
# -----------------------------------------------------------------------------

SEARCH_START  = 4
COUNT_CYCLES  = 16
TARGET_COUNT  = 16


def preset_counts(parameters, divide):
    """Divider edges that each band gives over the search's count at the preset VCTRL."""
    model.check_divide(divide)
    return [COUNT_CYCLES * model.curve(parameters, band).frequency(parameters.vctrl_preset_v)
            / (divide * parameters.f_ref_hz) for band in range(model.BANDS)]


def search_choices(counts):
    """Every band that the controller's search can keep, each count read as either integer next to it.

    Three binary steps from band 4 keep a bit while the count is below 16, and a fourth
    count of the neighbour decides which of the two bands around the target is nearer,
    the lower one on a tie.
    """
    if len(counts) != model.BANDS or not all(math.isfinite(count) and count >= 0 for count in counts):
        raise ModelError(f"the search needs {model.BANDS} finite counts, not {counts!r}")

    def readings(count):
        return {math.floor(count), math.ceil(count)}

    def distance(count):
        return abs(count - TARGET_COUNT)

    chosen = set()

    def step(number, band, result, low, high):
        for reading in readings(counts[band]):
            if number == 3:
                below = reading if band == result else low
                above = high if band == result else reading
                nearer_above = result != model.BANDS - 1 and distance(above) < distance(below)
                chosen.add(result + 1 if nearer_above else result)
                continue
            slow = reading < TARGET_COUNT
            trial = SEARCH_START >> number
            kept = band if slow else band & ~trial
            kept_low, kept_high = (reading, high) if slow else (low, reading)
            if number < 2:
                following = kept | trial >> 1
            else:
                following = band + 1 if slow and band != model.BANDS - 1 else kept
            step(number + 1, following, kept, kept_low, kept_high)

    step(0, SEARCH_START, 0, None, None)
    return chosen


# -----------------------------------------------------------------------------
# Closed loop over bands and divide ratios
# -----------------------------------------------------------------------------

def operating_points(parameters, bands_window):
    """Every band and N whose band reaches N f_ref in the fitted grid, with its gains and window."""
    points = []
    for band in range(model.BANDS):
        for divide in range(DIVIDE_RANGE[0], DIVIDE_RANGE[1] + 1):
            try:
                vctrl = model.lock_point(parameters, band, divide)
            except ModelError:
                continue
            a, b = model.loop_gains(parameters, band, divide, vctrl)
            points.append({"band": band, "divide": divide, "vctrl": vctrl, "a": a, "b": b,
                           "kick": model.kick(parameters, band, vctrl),
                           "in_window": inside(bands_window[band], vctrl)})
    return points


def worst_of(points):
    return {"ref_over_bw_min": min(points, key=lambda point: point["ratio"]),
            "ref_over_bw_max": max(points, key=lambda point: point["ratio"]),
            "peaking_db": max(points, key=lambda point: point["peaking"])}


def search_outside(parameters, bands_window):
    """The search's choices whose lock point is out of the band's reach or outside its window."""
    outside = []
    for divide in range(DIVIDE_RANGE[0], DIVIDE_RANGE[1] + 1):
        for band in sorted(search_choices(preset_counts(parameters, divide))):
            try:
                vctrl = model.lock_point(parameters, band, divide)
            except ModelError:
                outside.append({"band": band, "divide": divide, "vctrl": None})
                continue
            if not inside(bands_window[band], vctrl):
                outside.append({"band": band, "divide": divide, "vctrl": vctrl})
    return outside


def sweep(parameters, bands_window):
    """Worst bandwidth ratios and peaking inside the window and over the whole grid.

    The rows read the window's points, which are every lock point the loop can be left in.
    The grid's worst are printed beside them and judged by nothing.
    """
    points = operating_points(parameters, bands_window)
    rows = [point for point in points if point["in_window"]]
    if not rows:
        raise ModelError(f"no band has a lock point inside its window for any N at {parameters.corner}")
    pole = model.vbp_pole(parameters)
    stable, unstable = [], []
    for point in points:
        try:
            point["ratio"], point["peaking"] = model.sampled_response(point["a"], point["b"], pole)
        except ModelError:
            unstable.append(point)
            continue
        stable.append(point)
    stable_rows = [point for point in stable if point["in_window"]]
    if not stable_rows:
        raise ModelError(f"the loop is unstable at every operating point in the window at {parameters.corner}")
    covered = {point["divide"] for point in rows}
    return {
        "window": worst_of(stable_rows),
        "grid": worst_of(stable),
        "points": points,
        "rows": rows,
        "unstable": [point for point in unstable if point["in_window"]],
        "unstable_grid": unstable,
        "uncovered": [divide for divide in range(DIVIDE_RANGE[0], DIVIDE_RANGE[1] + 1) if divide not in covered],
        "outside": search_outside(parameters, bands_window),
    }


# -----------------------------------------------------------------------------
# Gain box around each band's centre
# -----------------------------------------------------------------------------

# The search leaves the ring up to SEARCH_RESIDUAL below its target. Over that window a and
# b must stay inside a box of A_SIDE and B_SIDE around their values at its middle, and the
# loop must hold its rows at every corner of the box.
SEARCH_RESIDUAL = 0.09
WINDOW_POINTS   = 5
A_SIDE          = 0.10
B_SIDE          = 0.20
CENTRE_DIVIDE   = 28
STEP_S          = 3e-9
STEP_CYCLES     = 40


def search_window(parameters, band, divide, points=WINDOW_POINTS):
    """a and b at the lock points from N f_ref down to SEARCH_RESIDUAL below it, the target first.

    The search leaves the ring no slower than its band runs at the preset, which lies on the
    fitted curve, so the window stops where the curve ends. Returns (points, clipped).
    """
    if points < 3 or points % 2 == 0:
        raise ModelError(f"the window needs an odd number of points, three or more, not {points}")
    tuning = model.curve(parameters, band)
    target = divide * parameters.f_ref_hz
    slowest = min(tuning.frequency(tuning.v[0]), tuning.frequency(tuning.v[-1]))
    if tuning.lock_point(target) is None:
        raise ModelError(f"band {band} does not reach {target / 1e6:.1f} MHz (N = {divide})")
    lowest = max(target * (1 - SEARCH_RESIDUAL), slowest)
    window = []
    for index in range(points):
        vctrl = tuning.lock_point(target + (lowest - target) * index / (points - 1))
        a, b = model.loop_gains(parameters, band, divide, vctrl)
        window.append({"vctrl": vctrl, "a": a, "b": b})
    return window, lowest > target * (1 - SEARCH_RESIDUAL)


def hold(window):
    """The window's middle point, and the largest share by which a and by which b leave its values."""
    if not window:
        raise ModelError("an empty window has no centre")
    centre = window[len(window) // 2]
    for name in ("a", "b"):
        if not math.isfinite(centre[name]) or centre[name] <= 0:
            raise ModelError(f"the centre's {name} = {centre[name]:.4g} has no box")
    a_hold = max(abs(point["a"] / centre["a"] - 1) for point in window)
    b_hold = max(abs(point["b"] / centre["b"] - 1) for point in window)
    return centre, a_hold, b_hold


def box_corners(a, b):
    """(a, b) at the four corners of the box around the centre values."""
    for name, value in (("a", a), ("b", b)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ModelError(f"the centre's {name} = {value!r} has no box")
    return [(a * (1 + a_side), b * (1 + b_side)) for a_side in (-A_SIDE, A_SIDE) for b_side in (-B_SIDE, B_SIDE)]


def latest(cycles):
    """The latest lock cycle, or None when any run ended unlocked."""
    cycles = list(cycles)
    if not cycles:
        raise ModelError("no lock cycle to compare")
    return None if None in cycles else max(cycles)


def box_lock(a, b, pole):
    """The later lock cycle of a STEP_S step of either sign in L(z), or None if one ends unlocked."""
    return latest(lock_cycle(np.asarray(model.linear_step(a, b, pole, sign * STEP_S, STEP_CYCLES)) * 1e9)
                  for sign in (1, -1))


def stepped_lock(parameters, band, divide, a, b):
    """The later lock cycle of the cycle-by-cycle loop at the lock point with its gains moved to (a, b).

    a follows y and b follows x, so both are scaled at the lock point of band and N.
    """
    vctrl = model.lock_point(parameters, band, divide)
    a_lock, b_lock = model.loop_gains(parameters, band, divide, vctrl)
    if a_lock <= 0 or b_lock <= 0:
        raise ModelError(f"band {band} at N = {divide} has a = {a_lock:.4g}, b = {b_lock:.4g}, which no scaling moves")
    moved = dataclasses.replace(parameters, y=parameters.y * a / a_lock, x=parameters.x * b / b_lock)
    return latest(lock_cycle(np.asarray(model.step_response(moved, band, divide, vctrl, sign * STEP_S,
                                                            STEP_CYCLES)) * 1e9)
                  for sign in (1, -1))


def gain_boxes(parameters, rows):
    """The window, hold and box corners of every row's band and N, and the rows that have no box."""
    pole = model.vbp_pole(parameters)
    boxes, missing = [], []
    for row in rows:
        point = {"band": row["band"], "divide": row["divide"], "vctrl": row["vctrl"]}
        try:
            window, clipped = search_window(parameters, row["band"], row["divide"])
            centre, a_hold, b_hold = hold(window)
            corners = []
            for a, b in box_corners(centre["a"], centre["b"]):
                ratio, peaking = model.sampled_response(a, b, pole)
                corners.append(dict(point, a=a, b=b, ratio=ratio, peaking=peaking, lock_cycle=box_lock(a, b, pole)))
        except ModelError as error:
            missing.append(dict(point, error=str(error)))
            continue
        boxes.append(dict(point, centre=centre, a_hold=a_hold, b_hold=b_hold, corners=corners, clipped=clipped))
    return boxes, missing


def box_figures(parameters, boxes, missing):
    """Figure lines of the gain box, and the reasons why a row reads none."""
    lines, problems = [], []
    corners = [corner for box in boxes for corner in box["corners"]]
    unlocked = [corner for corner in corners if corner["lock_cycle"] is None]
    for band in range(model.BANDS):
        own = [box for box in boxes if box["band"] == band]
        centre = next((box["centre"] for box in own if box["divide"] == CENTRE_DIVIDE), None)
        lines.append(f"a_centre_b{band} = {centre['a'] if centre else float('nan'):.4f}")
        lines.append(f"b_centre_b{band} = {centre['b'] if centre else float('nan'):.5f}")
        for name in ("a_hold", "b_hold"):
            value = 100 * max(box[name] for box in own) if own else float("nan")
            lines.append(f"{name}_b{band}_pct = {value:.2f}")
    lines.append(f"box_missing = {len(missing)}")
    lines.append(f"box_clipped = {sum(box['clipped'] for box in boxes)}")
    lines.append(f"box_unlocked = {len(unlocked)}")
    for point in missing:
        problems.append(f"no gain box at band {point['band']}, N = {point['divide']}: {point['error']}")
    for corner in unlocked:
        problems.append(f"a {STEP_S * 1e9:.0f} ns step ends unlocked after {STEP_CYCLES} cycles at the box corner "
                        f"{describe(corner)}")
    if missing or not boxes:
        return lines, problems + ["the box figures are not printed while a row has no box"]

    worst = worst_of(corners)
    for name in ("ref_over_bw_min", "ref_over_bw_max", "peaking_db"):
        lines.append(f"# box_{name} at {describe(worst[name])}")
    lines.append(f"box_ref_over_bw_min = {worst['ref_over_bw_min']['ratio']:.3f}")
    lines.append(f"box_ref_over_bw_max = {worst['ref_over_bw_max']['ratio']:.3f}")
    lines.append(f"box_peaking_db = {worst['peaking_db']['peaking']:.3f}")
    lines.append(f"a_hold_pct = {100 * max(box['a_hold'] for box in boxes):.2f}")
    lines.append(f"b_hold_pct = {100 * max(box['b_hold'] for box in boxes):.2f}")
    if unlocked:
        return lines, problems
    slowest = max(corners, key=lambda corner: corner["lock_cycle"])
    lines.append(f"# lock_cycle_latest at {describe(slowest)}, L(z), either sign")
    lines.append(f"lock_cycle_latest = {slowest['lock_cycle']}")

    # the cycle-by-cycle loop at the same corner, whose two signs differ
    try:
        stepped = stepped_lock(parameters, slowest["band"], slowest["divide"], slowest["a"], slowest["b"])
    except ModelError as error:
        problems.append(f"the cycle-by-cycle loop did not run at the latest corner: {error}")
        return lines, problems
    if stepped is None:
        problems.append("the cycle-by-cycle loop ends unlocked at the latest corner")
    else:
        lines.append(f"lock_cycle_latest_stepped = {stepped}")
    return lines, problems


def describe(point):
    vctrl = "out of reach" if point["vctrl"] is None else f"VCTRL {point['vctrl']:.3f} V"
    gains = f", a = {point['a']:.4f}, b = {point['b']:.5f}" if "a" in point else ""
    return f"band {point['band']}, N = {point['divide']}, {vctrl}{gains}"


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def scenarios(json_path, folder):
    """Cold start and relock from the controller's bench, once it is part of the project."""
    try:
        logicbench = importlib.import_module("sbpll.logicbench")
    except ModuleNotFoundError as error:
        if error.name != "sbpll.logicbench":
            raise
        print("model bench: sbpll.logicbench is not in the project yet, so cold_lock_us and relock_us "
              "are not printed", file=sys.stderr)
        return {}
    try:
        results = logicbench.run_scenarios(json_path, folder)
    except logicbench.BenchError as error:
        raise MeasurementError(f"the logic bench failed: {error}") from None
    missing = [name for name in SCENARIO_FIGURES + ("searches",) if name not in results]
    if missing:
        raise MeasurementError(f"the logic bench gave no {', '.join(missing)}")
    figures = {name: float(results[name]) for name in SCENARIO_FIGURES}
    figures["search_mismatches"] = float(len(search_mismatches(results["searches"])))
    return figures


def search_mismatches(searches):
    """Cold starts in which the controller kept a band that search_choices does not give."""
    if not searches:
        raise MeasurementError("the logic bench gave no search to compare")
    return sorted(name for name, (counts, band) in searches.items() if band not in search_choices(counts))


def run(setting):
    parameters, stops = fit.measure(setting, with_stops=True)
    json_path = setting.folder / PARAMETERS_FILE
    json_path.write_text(parameters.to_json())
    bands_window = windows(parameters, stops)
    worst = sweep(parameters, bands_window)
    boxes, missing = gain_boxes(parameters, worst["rows"])
    box_lines, box_problems = box_figures(parameters, boxes, missing)
    extra = scenarios(json_path, setting.folder)

    print(f"# model fitted at {setting.corner} on {spice.describe_cells(setting.netlist)}, {len(worst['points'])} operating points "
          f"in the grid, {len(worst['rows'])} in the window")
    print("# the rows read the window's points only: each band from the replica floor up to its stop "
          f"less the full kick and {KICK_MARGIN_V} V, which holds every point the loop can be left in")
    for name in ("ref_over_bw_min", "ref_over_bw_max", "peaking_db"):
        print(f"# {name} at {describe(worst['window'][name])}")
        print(f"# grid_{name} at {describe(worst['grid'][name])}")
    for band in range(model.BANDS):
        window = bands_window[band]
        print(f"stop_vbp_b{band}_v = {stops[band]:.4f}")
        print(f"window_top_b{band}_v = {window[1] if window else float('nan'):.4f}")
    print(f"ref_over_bw_min = {worst['window']['ref_over_bw_min']['ratio']:.3f}")
    print(f"ref_over_bw_max = {worst['window']['ref_over_bw_max']['ratio']:.3f}")
    print(f"peaking_db = {worst['window']['peaking_db']['peaking']:.3f}")
    print(f"grid_ref_over_bw_min = {worst['grid']['ref_over_bw_min']['ratio']:.3f}")
    print(f"grid_ref_over_bw_max = {worst['grid']['ref_over_bw_max']['ratio']:.3f}")
    print(f"grid_peaking_db = {worst['grid']['peaking_db']['peaking']:.3f}")
    print(f"uncovered_n = {len(worst['uncovered'])}")
    print(f"search_outside_window = {len(worst['outside'])}")
    rows = worst["rows"]
    print(f"a_min = {min(point['a'] for point in rows):.4f}")
    print(f"a_max = {max(point['a'] for point in rows):.4f}")
    print(f"b_min = {min(point['b'] for point in rows):.5f}")
    print(f"b_max = {max(point['b'] for point in rows):.5f}")
    print(f"x = {parameters.x:.5f}")
    print(f"y = {parameters.y:.4f}")
    print(f"c1_pf = {parameters.c1_f * 1e12:.3f}")
    print(f"tau_vbp_ps = {parameters.tau_vbp_s * 1e12:.1f}")
    print(f"leakage_na = {model.worst_leakage(parameters) * 1e9:.3f}")
    print(f"pfd_reset_ns = {parameters.pfd_reset_s * 1e9:.3f}")
    print(f"divider_delay_ns = {parameters.divider_delay_s * 1e9:.3f}")
    print(f"vctrl_preset_v = {parameters.vctrl_preset_v:.4f}")
    for name in SCENARIO_FIGURES:
        if name in extra:
            print(f"{name} = {extra[name]:.3f}")
    if "search_mismatches" in extra:
        print(f"search_mismatches = {extra['search_mismatches']:.0f}")
    print(f"unstable_points = {len(worst['unstable'])}")
    print(f"grid_unstable_points = {len(worst['unstable_grid'])}")
    print(f"# gain box: a ±{A_SIDE:.0%} and b ±{B_SIDE:.0%} around the middle of each row's window, "
          f"which runs {SEARCH_RESIDUAL:.0%} below the target, {len(boxes)} boxes")
    for line in box_lines:
        print(line)
    for problem in box_problems:
        print(f"model bench: {problem}", file=sys.stderr)
    print(f"cpu_s = {spice.cpu_seconds():.0f}")

    # the rows hold for the window only if the search never leaves the loop outside it,
    # and an unstable point has no bandwidth or peaking, so the rows must not pass on the rest
    failures = []
    if extra.get("search_mismatches"):
        failures.append(f"the controller kept a band that the bench's search does not give in "
                        f"{extra['search_mismatches']:.0f} cold starts, so the window check can't be trusted")
    for divide in worst["uncovered"]:
        print(f"model bench: no band has its lock point for N = {divide} inside its window", file=sys.stderr)
    for point in worst["outside"]:
        print(f"model bench: the search keeps {describe(point)}, outside the window", file=sys.stderr)
        failures.append(f"the search keeps band {point['band']} at N = {point['divide']} outside its window")
    for point in worst["unstable"]:
        print(f"model bench: unstable loop at {describe(point)}", file=sys.stderr)
    if worst["unstable"]:
        failures.append(f"the loop is unstable at {len(worst['unstable'])} of {len(worst['rows'])} operating "
                        f"points in the window, so the figures above hold for the stable ones only")
    if failures:
        raise ModelError("; ".join(failures))


def write_fit(source, target, corner=None):
    """Copy a fit from a model bench run into a parameter file of tests/cases, naming its generator.

    corner, when given, is the corner the fit must come from.
    """
    try:
        parameters = Parameters.from_json(Path(source).read_text())
    except OSError as error:
        raise ModelError(f"cannot read {source}: {error}") from None
    if corner is not None and parameters.corner != corner:
        raise ModelError(f"the fit must come from {corner}, not {parameters.corner}")
    option = "--nominal" if corner == "tt" else "--fit"
    data = Parameters(**{**parameters.__dict__, "source": (
        f"generated by python3 -m sbpll.modelbench {option} {PARAMETERS_FILE} from the model bench "
        f"(signoff sim signoff/sbpll.toml model --corner {parameters.corner}): {parameters.source}")})
    Path(target).write_text(data.to_json() + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fit the loop model at signoff's corner and print the model rows")
    parser.add_argument("--nominal", nargs=2, metavar=("FIT", "TARGET"),
                        help="write a tt fit of the bench into the nominal parameters file, and run nothing")
    parser.add_argument("--fit", nargs=2, metavar=("FIT", "TARGET"),
                        help="write a fit of the bench at any corner into a parameter file, and run nothing")
    options = parser.parse_args(arguments)
    try:
        if options.nominal:
            write_fit(*options.nominal, corner="tt")
            return 0
        if options.fit:
            write_fit(*options.fit)
            return 0
        run(spice.Setting())
    except (MeasurementError, ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
