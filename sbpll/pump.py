# =============================================================================
# pump.py  Pump current ratios from the pump testbench
# =============================================================================

import os
import sys

BANDS = (0, 4, 7)
STATES = (0, 1, 2, 3)
COLUMNS = ["vdd", "vctrl", "state", "id0", "id4", "id7", "vbp0", "vbp4", "vbp7",
           "i1b0", "i1b4", "i1b7", "i2b0", "i2b4", "i2b7", "isup1", "isup2"]
VCTRL_LOW = 0.45
VCTRL_HEADROOM = 0.75
VCTRL_SLACK = 0.005


class PumpDataError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_points(path):
    """bias points in rising VCTRL, each a dict of its four pump states"""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise PumpDataError("no pump data: %s" % error)
    lines = [line.split() for line in lines if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise PumpDataError("%s: header is not %s" % (path, " ".join(COLUMNS)))

    points = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise PumpDataError("%s line %d: %d fields, expected %d" % (path, number, len(fields), len(COLUMNS)))
        try:
            values = {key: float(value) for key, value in zip(COLUMNS, fields)}
        except ValueError:
            raise PumpDataError("%s line %d: not a number" % (path, number))
        if any(value != value for value in values.values()):
            raise PumpDataError("%s line %d: not a number" % (path, number))
        state = int(values["state"])
        if state not in STATES or state != values["state"]:
            raise PumpDataError("%s line %d: unknown state %s" % (path, number, fields[2]))
        points.setdefault(round(values["vctrl"], 4), {})[state] = values

    if not points:
        raise PumpDataError("%s holds no bias points" % path)
    for key, states in points.items():
        if sorted(states) != list(STATES):
            raise PumpDataError("bias point %.3f V lacks states %s" % (key, sorted(set(STATES) - set(states))))
    return [points[key] for key in sorted(points)]


# -----------------------------------------------------------------------------
# Currents
# -----------------------------------------------------------------------------

def pump_currents(states, pump, band):
    """up and dn currents of one pump, each taken from its idle current"""
    column = "i%db%d" % (pump, band)
    idle = states[0][column]
    up = idle - states[1][column]
    down = states[2][column] - idle
    if up <= 0 or down <= 0:
        raise PumpDataError("cp%d band %d has the wrong polarity (up %.3g A, dn %.3g A)" % (pump, band, up, down))
    return up, down, idle


def mismatch_pct(up, down):
    return abs(up - down) / ((up + down) / 2) * 100


def ratio(states, pump, band):
    current = states[0]["id%d" % band]
    if current <= 0:
        raise PumpDataError("band %d draws no stage current at %.3f V" % (band, states[0]["vctrl"]))
    up, down, _ = pump_currents(states, pump, band)
    return (up + down) / 2 / current


def evaluate(points):
    supply = points[0][0]["vdd"]
    low, high = VCTRL_LOW, supply - VCTRL_HEADROOM
    usable = [states for states in points if low - VCTRL_SLACK <= states[0]["vctrl"] <= high + VCTRL_SLACK]
    if len(usable) < 3:
        raise PumpDataError("fewer than 3 bias points with VCTRL between %.2f and %.2f V" % (low, high))
    if usable[0][0]["vctrl"] > low + VCTRL_SLACK or usable[-1][0]["vctrl"] < high - VCTRL_SLACK:
        raise PumpDataError("bias points do not reach both ends of %.2f to %.2f V" % (low, high))
    middle = min(usable, key=lambda states: abs(states[0]["vctrl"] - (low + high) / 2))

    figures = {"vctrl_mid_v": middle[0]["vctrl"]}
    for band in BANDS:
        figures["id_band%d_ua" % band] = middle[0]["id%d" % band] * 1e6
        for pump, name in ((1, "x"), (2, "y")):
            figures["%s_band%d_low" % (name, band)] = ratio(usable[0], pump, band)
            figures["%s_band%d" % (name, band)] = ratio(middle, pump, band)
            figures["%s_band%d_high" % (name, band)] = ratio(usable[-1], pump, band)
        for pump in (1, 2):
            up, down, idle = pump_currents(middle, pump, band)
            figures["cp%d_up_band%d_ua" % (pump, band)] = up * 1e6
            figures["cp%d_dn_band%d_ua" % (pump, band)] = down * 1e6
    figures["x"] = figures["x_band4"]
    figures["y"] = figures["y_band4"]
    for name, pump in (("x", 1), ("y", 2)):
        values = [ratio(states, pump, band) for states in usable for band in BANDS]
        figures["%s_min" % name] = min(values)
        figures["%s_max" % name] = max(values)

    for pump in (1, 2):
        currents = [pump_currents(states, pump, band) for states in usable for band in BANDS]
        figures["mismatch_cp%d_pct" % pump] = max(mismatch_pct(up, down) for up, down, _ in currents)
        figures["idle_cp%d_pct" % pump] = max(abs(idle) / ((up + down) / 2) * 100 for up, down, idle in currents)
    figures["mismatch_pct"] = max(figures["mismatch_cp1_pct"], figures["mismatch_cp2_pct"])
    figures["power_band7_mw"] = -(middle[0]["isup1"] + middle[0]["isup2"]) * supply * 1e3
    return figures


# -----------------------------------------------------------------------------
# Phase detector and lock detector
# -----------------------------------------------------------------------------

PFD_COLUMNS = ["dt_ps", "charge_fc", "up_ns", "dn_ns", "early", "late", "hold", "cp2_fc", "vbp_mv"]
WINDOW_COLUMNS = ["dt_ps", "early", "late", "hold"]
OFFSET_COLUMNS = ["band", "vctrl", "dt_ps", "charge_fc", "cp2_fc", "vbp_mv"]
MAIN_BAND = 4
LOGIC_HIGH = 0.8
LINEAR_TOLERANCE = 0.3
SLOPE_ERRORS_PS = (50, 100)
WINDOW_CLEAR_PS = 150
WINDOW_SET_PS = 350


def read_table(path, columns):
    try:
        lines = [line.split() for line in open(path).read().split("\n") if line.strip()]
    except OSError as error:
        raise PumpDataError("no phase detector data: %s" % error)
    if not lines or lines[0] != columns:
        raise PumpDataError("%s: header is not %s" % (path, " ".join(columns)))
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise PumpDataError("%s line %d: %d fields, expected %d" % (path, number, len(fields), len(columns)))
        try:
            rows.append(dict(zip(columns, map(float, fields))))
        except ValueError:
            raise PumpDataError("%s line %d: not a number" % (path, number))
    return rows


def read_record(path, tag, count):
    try:
        fields = open(path).read().split()
    except OSError as error:
        raise PumpDataError("no %s record: %s" % (tag, error))
    if len(fields) != count + 1 or fields[0] != tag:
        raise PumpDataError("%s: expected '%s' and %d numbers" % (path, tag, count))
    try:
        return [float(field) for field in fields[1:]]
    except ValueError:
        raise PumpDataError("%s: not a number" % path)


def dead_zone(rows):
    """charge slope, and the largest tested phase error whose charge is wrong"""
    by_error = {row["dt_ps"]: row["charge_fc"] for row in rows}
    if 0 not in by_error:
        raise PumpDataError("no zero phase error run")
    zero = by_error[0]
    points = [(dt, by_error[dt] - zero) for dt in by_error
              if abs(dt) in SLOPE_ERRORS_PS]
    if len(points) < 2:
        raise PumpDataError("slope needs phase errors of %s ps" % (SLOPE_ERRORS_PS,))
    slope = sum(dt * charge for dt, charge in points) / sum(dt * dt for dt, _ in points)
    if slope >= 0:
        raise PumpDataError("net charge rises with a late fb (%.3g fC/ns), so the pump polarity is wrong" % (slope * 1e3))

    worst = 0.0
    for dt, charge in by_error.items():
        if dt == 0 or abs(dt) > max(SLOPE_ERRORS_PS):
            continue
        expected = slope * dt
        right_sign = charge - zero != 0 and (charge - zero) * dt < 0
        enough = abs(charge - zero) >= (1 - LINEAR_TOLERANCE) * abs(expected)
        if not (right_sign and enough):
            worst = max(worst, abs(dt))
    return slope, zero, worst


def cp2_slope(rows):
    """cp2 charge per ps of phase error, from the same errors as cp1's slope"""
    by_error = {row["dt_ps"]: row["cp2_fc"] for row in rows}
    zero = by_error[0]
    points = [(dt, by_error[dt] - zero) for dt in by_error if abs(dt) in SLOPE_ERRORS_PS]
    return sum(dt * charge for dt, charge in points) / sum(dt * dt for dt, _ in points)


# -----------------------------------------------------------------------------
# Static offset over VCTRL and bands
# -----------------------------------------------------------------------------

def offset_points(rows):
    """per band and VCTRL, the error where cp1's charge crosses zero, and cp2's charge at zero error and there"""
    runs = {}
    for row in rows:
        runs.setdefault((int(row["band"]), round(row["vctrl"], 3)), {})[row["dt_ps"]] = row
    if not runs:
        raise PumpDataError("no static offset points")
    points = []
    for (band, vctrl), by_error in sorted(runs.items()):
        if len(by_error) != 3 or 0 not in by_error or min(by_error) >= 0 or max(by_error) <= 0:
            raise PumpDataError("band %d at %.3f V needs runs at zero and at an early and a late fb" % (band, vctrl))
        early, zero, late = (by_error[dt] for dt in sorted(by_error))
        if not early["charge_fc"] > zero["charge_fc"] > late["charge_fc"]:
            raise PumpDataError("band %d at %.3f V: net charge does not fall with a late fb, so the pump polarity is wrong" % (band, vctrl))

        # the zero crossing lies between the zero run and one neighbour
        other = late if zero["charge_fc"] > 0 else early
        fraction = zero["charge_fc"] / (zero["charge_fc"] - other["charge_fc"])
        offset = fraction * other["dt_ps"]
        points.append({"band": band, "vctrl": vctrl, "offset_ps": offset,
                       "cp2_zero_fc": zero["cp2_fc"], "vbp_zero_mv": zero["vbp_mv"],
                       "cp2_lock_fc": zero["cp2_fc"] + fraction * (other["cp2_fc"] - zero["cp2_fc"])})
    return points


def largest(values):
    """the value of largest magnitude, sign kept"""
    return max(values, key=abs)


def wrong_flags(rows, stop):
    """flags set inside the clear band, clear beyond the set band, and any hold"""
    count = 0
    for row in rows:
        early, late, hold = (row[key] > LOGIC_HIGH for key in ("early", "late", "hold"))
        dt = row["dt_ps"]
        if abs(dt) <= WINDOW_CLEAR_PS:
            count += early + late
        elif dt <= -WINDOW_SET_PS:
            count += (not early) + late
        elif dt >= WINDOW_SET_PS:
            count += early + (not late)
        count += hold
    count += stop[2] > LOGIC_HIGH
    return count


def window_edge(rows, key, sign):
    """midpoint between the last clear and first set phase error on one side"""
    side = sorted((abs(row["dt_ps"]), row[key] > LOGIC_HIGH) for row in rows
                  if row["dt_ps"] * sign > 0 or row["dt_ps"] == 0)
    first = next((index for index, (_, high) in enumerate(side) if high), None)
    if first is None:
        raise PumpDataError("%s never set up to %g ps" % (key, side[-1][0] if side else 0))
    if first == 0:
        raise PumpDataError("%s set at the smallest phase error tested" % key)
    if any(not high for _, high in side[first:]):
        raise PumpDataError("%s clears again beyond %g ps" % (key, side[first][0]))
    return sign * (side[first - 1][0] + side[first][0]) / 2


def evaluate_pfd(rows, stop, enable, window=(), sweep=()):
    zero = [row for row in rows if row["dt_ps"] == 0]
    if not zero:
        raise PumpDataError("no zero phase error run")
    slope, offset, zone = dead_zone(rows)
    main_offset = offset / -slope
    slope2 = cp2_slope(rows)
    points = [{"band": MAIN_BAND, "vctrl": None, "offset_ps": main_offset, "cp2_zero_fc": zero[0]["cp2_fc"],
               "vbp_zero_mv": zero[0]["vbp_mv"],
               "cp2_lock_fc": zero[0]["cp2_fc"] + slope2 * main_offset}] + offset_points(sweep)
    if any(point["vbp_zero_mv"] < 0 for point in points):
        raise PumpDataError("VBP peak-to-peak below zero")
    flags = list(rows) + [dict(row) for row in window]
    figures = {
        "reset_delay_ps": zero[0]["up_ns"] * 1e3,
        "reset_delay_dn_ps": zero[0]["dn_ns"] * 1e3,
        "dead_zone_ps": zone,
        "cp1_gain_fc_per_ns": -slope * 1e3,
        "offset_charge_fc": offset,
        "static_offset_band4_ps": main_offset,
        "static_offset_ps": largest([point["offset_ps"] for point in points]),
        "cp2_charge_band4_fc": zero[0]["cp2_fc"],
        "cp2_charge_fc": largest([point["cp2_zero_fc"] for point in points]),
        "cp2_lock_charge_fc": largest([point["cp2_lock_fc"] for point in points]),
        "vbp_zero_pp_band4_mv": zero[0]["vbp_mv"],
        "vbp_zero_pp_mv": max(point["vbp_zero_mv"] for point in points),
        "enable_low_peak_v": max(enable),
        "lockdet_hold_ns": stop[0],
        "lockdet_holdover_dn_ns": stop[1],
        "lockdet_early_edge_ps": window_edge(flags, "early", -1),
        "lockdet_late_edge_ps": window_edge(flags, "late", 1),
        "lockdet_wrong_flags": wrong_flags(flags, stop),
    }
    for point in points[1:]:
        where = "band%d_%dmv" % (point["band"], round(point["vctrl"] * 1000))
        figures["static_offset_%s_ps" % where] = point["offset_ps"]
        figures["cp2_charge_%s_fc" % where] = point["cp2_zero_fc"]
        figures["vbp_zero_pp_%s_mv" % where] = point["vbp_zero_mv"]
    return figures


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if arguments == ["pfd"]:
            figures = evaluate_pfd(read_table(os.path.join(folder, "pfd.dat"), PFD_COLUMNS),
                                   read_record(os.path.join(folder, "pfdstop.dat"), "stop", 3),
                                   read_record(os.path.join(folder, "pfden.dat"), "enable", 2),
                                   read_table(os.path.join(folder, "pfdwin.dat"), WINDOW_COLUMNS),
                                   read_table(os.path.join(folder, "pfdoff.dat"), OFFSET_COLUMNS))
        elif not arguments:
            figures = evaluate(read_points(os.path.join(folder, "pump.dat")))
        else:
            raise PumpDataError("unknown mode %s" % " ".join(arguments))
    except PumpDataError as error:
        print("pump: %s" % error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
