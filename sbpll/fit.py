# =============================================================================
# fit.py  Block measurements at a corner into model parameters
# =============================================================================

import re
import statistics

import numpy as np

from . import kick, spice
from .edges import MeasurementError, read_table, rising_edges
from .model import BANDS, F_REF_HZ, BandCurve, ModelError, Parameters

# VCTRL grid and the VBP node
VCTRL_LOW        = 0.45
VCTRL_TOP_MARGIN = 0.75
POINTS           = 5
AC_LOW_HZ        = 1e6
AC_HZ            = 200e6
POLE_FLAT        = 0.01

# oscillator deck (ns, V). The held tail copy follows a step on VBP with a few ns
# of lag (about 3 ns near the top of band 7's window at ff), so each window opens
# 8 ns after its step and reads the settled gain that a kick gives within a
# reference period (model kvbp settling note).
MAX_STEP_PS      = 25
SETTLE_NS        = 8.0
STEP_UP_NS       = 14.0
STEP_DOWN_NS     = 30.0
RECOVER_NS       = 8.0
STOP_NS          = 46.0
VBP_STEP_V       = 0.02
MIN_CROSSINGS    = 2

# stop ramp (ns, V/ns). The kick bench's 40 ns run sees its four edges after
# 10 ns for certain down to STOP_HZ, so both benches read the same stop. The
# ramp tops out 0.35 V below VDD: at ff, 1.71 V, 125 C the reworked ring stops
# at VBP 1.271 V, above the 1.26 V that a 0.45 V margin gave (crossings note).
RAMP_START_NS    = 6.0
RAMP_V_PER_NS    = 0.008
RAMP_TOP_MARGIN  = 0.35
STOP_HZ          = kick.LEAST_EDGES / (kick.RUN_NS * 0.75 * 1e-9)

# divider deck
DIVIDER_HZ       = 700e6
DIVIDER_N        = 16

# decks run side by side, each band in its own folder
PARALLEL         = 4


def vctrl_grid(vdd, points=POINTS):
    return [VCTRL_LOW + (vdd - VCTRL_TOP_MARGIN - VCTRL_LOW) * k / (points - 1) for k in range(points)]


def band_mask(bands):
    """The pole deck's set of bands, bit K for band K."""
    return sum(1 << band for band in bands)


# -----------------------------------------------------------------------------
# Bias points, pump currents, R, the VBP pole and leakage
# -----------------------------------------------------------------------------

def bias_task(setting, band, grid, folder):
    step = (grid[-1] - grid[0]) / (len(grid) - 1)
    parameters = {"band": band, "vc_first": f"{grid[0]:.6f}", "vc_step": f"{step:.6f}", "points": len(grid),
                  "ac_low": AC_LOW_HZ}
    return spice.bench_task("fit_bias", setting, parameters, folder, "bias")


def pole_task(setting, bands, vctrl, folder):
    parameters = {"vctrl": f"{vctrl:.5f}", "bands": band_mask(bands), "ac_low": AC_LOW_HZ, "ac_high": AC_HZ}
    return spice.bench_task("fit_pole", setting, parameters, folder, "pole")


BIAS_NAMES = ("vbn", "vbp", "leak", "up1", "dn1", "up2", "dn2", "zlow")


def read_rows(path, names, keys):
    """A table written by echo, one row of numbers for each key, under a header of names."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != list(names):
        raise MeasurementError(f"{path} does not start with the header {' '.join(names)}")
    rows = {}
    for words in lines[1:]:
        if len(words) != len(names):
            raise MeasurementError(f"{path}: row {' '.join(words)!r} holds {len(words)} values, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}: row {' '.join(words)!r} is not numbers") from None
        if not all(np.isfinite(values)):
            raise MeasurementError(f"{path}: row {' '.join(words)!r} holds a value that is not finite")
        key = tuple(int(value) for value in values[:keys])
        rows[key if keys > 1 else key[0]] = dict(zip(names[keys:], values[keys:]))
    return rows


def parse_bias(path, bands, grid):
    """Bias rows keyed by (band, point index)."""
    rows = read_rows(path, ("band", "point") + BIAS_NAMES, 2)
    expected = {(band, point) for band in bands for point in range(len(grid))}
    if set(rows) != expected:
        raise MeasurementError(f"the bias deck gave points {sorted(rows)}, not {sorted(expected)}")
    return rows


def parse_pole(path, bands):
    """Time constant of the VBP node in each band, from |Z| at AC_HZ against its low value."""
    rows = read_rows(path, ("band", "zlow", "zhigh"), 1)
    if set(rows) != set(bands):
        raise MeasurementError(f"the pole deck gave bands {sorted(rows)}, not {sorted(bands)}")
    poles = {}
    for band, row in rows.items():
        ratio = row["zlow"] / row["zhigh"]
        # a pole far above AC_HZ leaves |Z| flat within the solver's noise, which reads as no pole
        if ratio < 1 - POLE_FLAT:
            raise MeasurementError(f"VBP's impedance in band {band} rises with frequency "
                                   f"({row['zlow']:.4g} to {row['zhigh']:.4g} ohm)")
        poles[band] = float(np.sqrt(max(ratio, 1.0) ** 2 - 1) / (2 * np.pi * AC_HZ))
    return poles


def pump_currents(row):
    """Half the swing between UP and DN of each pump's output current, UP sinking."""
    # a held output's current reads positive flowing into the holding source, so a
    # pump that sinks from its output reads negative there
    for pump in ("1", "2"):
        if not row["up" + pump] < 0 < row["dn" + pump]:
            raise MeasurementError(f"cp{pump} has the wrong polarity: UP {row['up' + pump]:.3g} A, "
                                   f"DN {row['dn' + pump]:.3g} A")
    return (row["dn1"] - row["up1"]) / 2, (row["dn2"] - row["up2"]) / 2


# -----------------------------------------------------------------------------
# Oscillator at its DC bias, with a step on VBP alone
# -----------------------------------------------------------------------------

def oscillator_task(setting, bias, band, grid, folder):
    parameters = {"band": band}
    for index in range(len(grid)):
        parameters[f"vbn{index}"] = f"{bias[band, index]['vbn']:.6f}"
    for index in range(len(grid)):
        parameters[f"vbp{index}"] = f"{bias[band, index]['vbp']:.6f}"
    parameters.update(step_up=f"{STEP_UP_NS}n", step_down=f"{STEP_DOWN_NS}n", vbp_step=VBP_STEP_V,
                      tstep=f"{MAX_STEP_PS}p", tstop=f"{STOP_NS}n")
    return spice.bench_task("fit_oscillator", setting, parameters, folder, "oscillator")


def crossings(time, signal):
    """Zero crossings of the differential output, rising and falling, interpolated."""
    rising = rising_edges(time, signal, 0.0)
    falling = rising_edges(time, -signal, 0.0)
    return np.sort(np.concatenate([rising, falling]))


def window(data, start_ns, stop_ns):
    """Frequency, mean VBP and VBN, and stage current over whole half periods of one window."""
    time = data[:, 0]
    inside = (time >= start_ns * 1e-9) & (time <= stop_ns * 1e-9)
    edges = crossings(time[inside], data[inside, 1])
    if edges.size < MIN_CROSSINGS:
        return None
    span = (time >= edges[0]) & (time <= edges[-1])
    sampled = time[span][-1] - time[span][0]
    average = lambda column: float(np.trapezoid(data[span, column], time[span]) / sampled)
    return {"f": (edges.size - 1) / 2 / (edges[-1] - edges[0]), "vbp": average(2), "vbn": average(3),
            "id": average(4) / 4}


def oscillator_point(path):
    """f, VBP, VBN, ID and kvbp of one point, or None where the ring does not oscillate."""
    data = read_table(path, 5)
    if data[-1, 0] < STOP_NS * 1e-9 * 0.999:
        raise MeasurementError(f"{path} ends at {data[-1, 0] * 1e9:.2f} ns, before {STOP_NS} ns")
    still = window(data, SETTLE_NS, STEP_UP_NS)
    raised = window(data, STEP_UP_NS + RECOVER_NS, STEP_DOWN_NS)
    lowered = window(data, STEP_DOWN_NS + RECOVER_NS, STOP_NS)
    if None in (still, raised, lowered):
        return None
    if raised["vbp"] <= lowered["vbp"]:
        raise MeasurementError(f"{path}: the step did not raise VBP")
    kvbp = (raised["f"] - lowered["f"]) / (raised["vbp"] - lowered["vbp"])
    return dict(still, kvbp=kvbp)


# -----------------------------------------------------------------------------
# Stop point of the ring and d2s under a rising VBP
# -----------------------------------------------------------------------------

def stop_task(setting, band, vbn, start, folder):
    """The ring and d2s running while VBP alone ramps up from start."""
    top = setting.vdd - RAMP_TOP_MARGIN
    ramp_ns = (top - start) / RAMP_V_PER_NS
    parameters = {"band": band, "vbn": f"{vbn:.6f}", "vbp_start": f"{start:.6f}", "ramp_start": f"{RAMP_START_NS}n",
                  "ramp_end": f"{RAMP_START_NS + ramp_ns:.3f}n", "vbp_top": f"{top:.6f}", "tstep": f"{MAX_STEP_PS}p",
                  "tstop": f"{RAMP_START_NS + ramp_ns + 2:.3f}n"}
    return spice.bench_task("fit_stop", setting, parameters, folder, "stop")


def parse_stop(path, vdd):
    """VBP at which d2s's clock falls below STOP_HZ.

    Each period between rising edges gives a frequency at the VBP of its middle, and the
    stop is interpolated between the last period above STOP_HZ and the first below.
    """
    data = read_table(path, 3)
    time, vbp = data[:, 0], data[:, 1]
    edges = rising_edges(time, data[:, 2], vdd / 2)
    edges = edges[edges > RAMP_START_NS * 1e-9 / 2]
    if edges.size < 3:
        raise MeasurementError(f"{path}: d2s gave {edges.size} edges, too few to start")
    frequency = 1 / np.diff(edges)
    middle = np.interp((edges[1:] + edges[:-1]) / 2, time, vbp)
    if frequency[0] < STOP_HZ:
        raise MeasurementError(f"{path}: d2s runs at {frequency[0] / 1e6:.0f} MHz at the ramp's start, "
                               f"below {STOP_HZ / 1e6:.0f} MHz")
    slow = np.nonzero(frequency < STOP_HZ)[0]
    if slow.size:
        below = slow[0]
    elif time[-1] - edges[-1] > 1 / STOP_HZ:
        # d2s stopped outright above STOP_HZ, so its last edge is taken as the stop
        return float(np.interp(edges[-1], time, vbp))
    else:
        raise MeasurementError(f"{path}: d2s still runs at {frequency[-1] / 1e6:.0f} MHz at the ramp's top")
    share = (frequency[below - 1] - STOP_HZ) / (frequency[below - 1] - frequency[below])
    return float(middle[below - 1] + share * (middle[below] - middle[below - 1]))


def stop_points(setting, bias, bands, grid):
    """The stop VBP of each band, each ramp started at the grid's middle point."""
    folder = setting.folder / "fit"
    middle = len(grid) // 2
    spice.run_many([stop_task(setting, band, bias[band, middle]["vbn"], grid[middle], folder / f"b{band}")
                    for band in bands], PARALLEL)
    return {band: parse_stop(folder / f"b{band}" / "stop.txt", setting.vdd) for band in bands}


# -----------------------------------------------------------------------------
# PFD reset delay and divider delay
# -----------------------------------------------------------------------------

def middle_vctrl(vdd):
    return (VCTRL_LOW + vdd - VCTRL_TOP_MARGIN) / 2


def pfd_task(setting, folder):
    return spice.bench_task("fit_pfd", setting, {"vctrl": middle_vctrl(setting.vdd)}, folder, "pfd")


def divider_task(setting, folder):
    return spice.bench_task("fit_divider", setting, {"period": 1 / DIVIDER_HZ, "divide": DIVIDER_N}, folder, "divider")


def falling_edges(time, volts, threshold):
    return rising_edges(time, -np.asarray(volts), -threshold)


def parse_pfd(path, vdd):
    """Delay from the later input edge to the end of UP."""
    data = read_table(path, 4)
    time = data[:, 0]
    fb = rising_edges(time, data[:, 1], vdd / 2)
    up_fall = falling_edges(time, data[:, 3], vdd / 2)
    if fb.size != 1 or up_fall.size != 1:
        raise MeasurementError(f"the PFD gave {up_fall.size} ends of UP for {fb.size} fb edges, not one each")
    reset = up_fall[0] - fb[0]
    if not 0 < reset < 2e-9:
        raise MeasurementError(f"PFD reset delay of {reset * 1e9:.3f} ns is out of reach")
    return float(reset)


def parse_divider(path, vdd):
    """First fb edge after the release, less N clock periods."""
    data = read_table(path, 4)
    time = data[:, 0]
    release = falling_edges(time, data[:, 1], vdd / 2)
    edges = rising_edges(time, data[:, 3], vdd / 2)
    if release.size != 1:
        raise MeasurementError(f"the divider's reset fell {release.size} times, not once")
    edges = edges[edges > release[0]]
    if edges.size == 0:
        raise MeasurementError("the divider gave no fb edge after its reset was released")
    delay = edges[0] - release[0] - DIVIDER_N / DIVIDER_HZ
    if not -1 / DIVIDER_HZ < delay < 3 / DIVIDER_HZ:
        raise MeasurementError(f"the first fb edge comes {delay * 1e9:.2f} ns off N clock periods, a miscount")
    return float(delay)


# -----------------------------------------------------------------------------
# Preset tap
# -----------------------------------------------------------------------------

def preset_task(setting, folder):
    return spice.bench_task("fit_preset", setting, {}, folder, "preset")


def preset_voltage(setting, run):
    """VCTRL with preset high and biasgen as its load (V), and the run's CPU time (s).

    run takes a list of tasks and gives their results, so that each bench keeps its own limit.
    """
    result = run([preset_task(setting, setting.folder / "preset")])[0]
    return parse_number(result.log, "preset"), result.cpu_s


def parse_number(text, name):
    found = re.findall(rf"^{name}\s+(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasurementError(f"the deck printed {len(found)} values of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{name} = {found[0]!r} is not a number") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def measure(setting, bands=range(BANDS), with_stops=False, parallel=PARALLEL, run=None):
    """Parameters of the model from the cells at the setting's corner.

    Bands left out of bands are copied from the nearest measured band, so the result
    always holds eight curves. Only the measured ones may be used. with_stops adds the
    stop VBP of each measured band, as (parameters, {band: stop}). run, where given, takes
    a list of tasks and gives their results in place of parallel runs at a time, so that a
    bench keeps its own limit.
    """
    run = run or (lambda tasks: spice.run_many(tasks, parallel))
    bands = sorted(set(bands))
    if not bands or not set(bands) <= set(range(BANDS)):
        raise MeasurementError(f"bands {bands} must be a non-empty subset of 0..{BANDS - 1}")
    grid = vctrl_grid(setting.vdd)
    folder = setting.folder / "fit"

    run([bias_task(setting, band, grid, folder / f"b{band}") for band in bands] +
        [pole_task(setting, bands, grid[len(grid) // 2], folder)])
    bias = {}
    for band in bands:
        bias.update(parse_bias(folder / f"b{band}" / "bias.txt", [band], grid))
    poles = parse_pole(folder / "pole.txt", bands)

    results = run([oscillator_task(setting, bias, band, grid, folder / f"b{band}") for band in bands] +
                  [pfd_task(setting, folder), divider_task(setting, folder), preset_task(setting, folder),
                   c1_task(setting, folder)])
    reset = parse_pfd(folder / "pfd.txt", setting.vdd)
    delay = parse_divider(folder / "divider.txt", setting.vdd)
    preset = parse_number(results[-2].log, "preset")
    points = {(band, index): oscillator_point(folder / f"b{band}" / f"oscillator_b{band}_p{index}.txt")
              for band in bands for index in range(len(grid))}
    fixed = {"pfd_reset_s": reset, "divider_delay_s": delay, "vctrl_preset_v": preset,
             "c1_f": parse_number(results[-1].log, "c1")}
    source = f"fit.measure at {setting.corner}, bands {','.join(map(str, bands))}, on {spice.describe_cells(setting.netlist)}"
    parameters = combine(setting.corner, setting.vdd, grid, bias, points, poles, fixed, source)
    if not with_stops:
        return parameters
    return parameters, stop_points(setting, bias, bands, grid)


def combine(corner, vdd, grid, bias, points, poles, fixed, source):
    """Parameters from the measured points of every band.

    x and y are the mean over the oscillating points, the leakage is each band's own at
    each point, and tau_VBP is the median over the bands.
    """
    bands = sorted({band for band, _ in points})
    curves, ratios_x, ratios_y = {}, [], []
    for band in bands:
        columns = {name: [] for name in ("vctrl", "f", "id", "r", "kvbp", "leak")}
        for index, vctrl in enumerate(grid):
            point, row = points[band, index], bias[band, index]
            if point is None:
                continue
            icp1, icp2 = pump_currents(row)
            ratios_x.append(icp1 / point["id"])
            ratios_y.append(icp2 / point["id"])
            for name, value in (("vctrl", vctrl), ("f", point["f"]), ("id", point["id"]), ("r", row["zlow"]),
                                ("kvbp", point["kvbp"]), ("leak", row["leak"])):
                columns[name].append(value)
        if len(columns["vctrl"]) < 2:
            raise MeasurementError(f"band {band} oscillates at fewer than two VCTRL points")
        try:
            curves[band] = BandCurve(tuple(columns["vctrl"]), tuple(columns["f"]), tuple(columns["id"]),
                                     tuple(columns["r"]), tuple(columns["kvbp"]), tuple(columns["leak"]))
        except ModelError as error:
            raise MeasurementError(f"band {band}: {error}") from None

    filled = tuple(curves[min(bands, key=lambda measured: abs(measured - band))] for band in range(BANDS))
    try:
        return Parameters(corner=corner, vdd_v=vdd, bands=filled, x=statistics.fmean(ratios_x),
                          y=statistics.fmean(ratios_y), tau_vbp_s=statistics.median(poles.values()),
                          f_ref_hz=F_REF_HZ, source=source, **fixed)
    except ModelError as error:
        raise MeasurementError(f"the fit gives no usable parameters: {error}") from None


def c1_task(setting, folder):
    return spice.bench_task("fit_c1", setting, {"vctrl": middle_vctrl(setting.vdd), "ac_low": AC_LOW_HZ}, folder, "c1")
