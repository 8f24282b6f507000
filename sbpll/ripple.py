# =============================================================================
# ripple.py  Jitter of the locked loop under supply ripple
# =============================================================================

import sys

import numpy as np

from . import loop, spice
from .edges import MeasurementError, check_one_edge, phase_errors, read_columns, rising_edges

RIPPLE_V      = 0.05
RIPPLE_HZ     = 1e6
PAD_OHM       = 1.0
SETTLE_CYCLES = 5
LOCK_WINDOW_NS = 0.25
LOST_CYCLES   = 4
START_NS      = 0.3
TRIM_V        = 0.005
TRIM_MAX_V    = 0.02
CLOCK_EDGES   = 20
SOURCE_SHARE  = 0.02
QUIET_V       = 0.001
RUNS          = {"ripple": RIPPLE_V, "quiet": 0.0}
COLUMNS = {"ref": "v(xdut.ref_buf)", "fb": "v(fb)", "supply": "i(vsense)", "vctrl": "v(xdut.vctrl)",
           "vbp": "v(xdut.vbp)", "clk": "v(xdut.clk)", "clk_out": "v(clk_out)", "vdd": "v(vdd)",
           "source": "v(vdd_src)"}


# -----------------------------------------------------------------------------
# Time-interval error
# -----------------------------------------------------------------------------

def time_interval_error(edges, period):
    """Each edge against an ideal clock of the period, with the best-fit line removed (s).

    An interval a quarter period or more off the ideal is a missing or extra edge, which fails.
    """
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)):
        raise MeasurementError(f"the TIE needs three or more finite edges, not {edges.size}")
    if not period > 0:
        raise MeasurementError(f"the ideal period is {period}")
    intervals = np.diff(edges)
    wrong = np.nonzero(np.abs(intervals - period) >= period / 4)[0]
    if wrong.size:
        raise MeasurementError(f"the edge after {edges[wrong[0]] * 1e9:.4f} ns comes {intervals[wrong[0]] * 1e9:.4f} ns "
                               f"later, not one period of {period * 1e9:.4f} ns")
    count = np.arange(edges.size)
    error = edges - edges[0] - count * period
    slope, offset = np.polyfit(count, error, 1)
    return error - (offset + slope * count)


def peak_to_peak(values):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no values for a peak-to-peak")
    return float(np.max(values) - np.min(values))


def longest_outside(errors_ns, window_ns=LOCK_WINDOW_NS):
    """The longest run of consecutive phase errors outside the lock window."""
    errors_ns = np.asarray(errors_ns, float)
    if errors_ns.size == 0 or not np.all(np.isfinite(errors_ns)):
        raise MeasurementError("phase errors are missing or not numbers")
    longest = count = 0
    for outside in np.abs(errors_ns) > window_ns:
        count = count + 1 if outside else 0
        longest = max(longest, count)
    return longest


def end_frequency(time, clock, vdd, count=CLOCK_EDGES):
    """Mean frequency of the clock over its last count periods."""
    edges = rising_edges(time, clock, vdd / 2)
    if edges.size < count + 1:
        raise MeasurementError(f"the clock gave {edges.size} edges, fewer than {count + 1}")
    return count / (edges[-1] - edges[-count - 1])


def last_period(edges, stop, length):
    """The edges of the last whole window of the given length before stop."""
    edges = np.asarray(edges, float)
    return edges[(edges >= stop - length) & (edges < stop)]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def ripple_task(setting, point, name, first_reference_ns, stop_ns, ripple_v, drop_v, aligning):
    parameters = {"band": point["band"], "divide": loop.N_DIVIDE, "vctrl0": f"{point['vctrl']:.6f}",
                  "vbp0": f"{point['vbp']:.6f}", "vbn0": f"{point['vbn']:.6f}", "release": f"{loop.RELEASE_NS}n",
                  "tref": f"{first_reference_ns:.4f}n", "tstop": f"{stop_ns:.4f}n",
                  "tmax": f"{loop.MAX_STEP_NS:.4f}n", "aligning": int(aligning), "ripple": ripple_v,
                  "fripple": RIPPLE_HZ, "rpad": PAD_OHM, "vdrop": f"{drop_v:.6f}"}
    options = ".option method=trap itl1=500 klu\n.include core.spice"
    files = {"ripple_setup.spice": loop.setup_text(setting, (), parameters, None, options),
             "core.spice": loop.core_text(())}
    return spice.bench_deck("ripple"), setting.folder / name, "ripple", files


def ripple_columns(folder):
    columns = read_columns(folder / "ripple.txt", tuple(COLUMNS.values()))
    return dict({"time": columns["time"]}, **{key: columns[name] for key, name in COLUMNS.items()})


def measure(columns, vdd, release_s, ripple_v, stop_s):
    """Lock, supply ripple and TIE of one run over its last whole ripple period.

    Fails unless every reference period holds one fb edge, every fb period of the window N
    clock edges, the first error starts in lock, and the error never leaves the lock window
    for as many consecutive cycles as make the controller drop lock.
    """
    time = columns["time"]
    window = 1 / RIPPLE_HZ
    period = 1 / loop.F_REF
    references = rising_edges(time, columns["ref"], vdd / 2)
    references = references[references > release_s]
    feedbacks = rising_edges(time, columns["fb"], vdd / 2)
    if references.size < SETTLE_CYCLES + round(window / period):
        raise MeasurementError(f"the run holds {references.size} reference edges, fewer than "
                               f"{SETTLE_CYCLES} to settle and a whole ripple period")
    if stop_s - window < references[SETTLE_CYCLES]:
        raise MeasurementError("the last ripple period begins before the start-up has settled")
    check_one_edge(references, feedbacks, period, release_s)
    errors = phase_errors(references, feedbacks, period) * 1e9
    if not abs(errors[0]) <= START_NS:
        raise MeasurementError(f"the first phase error is {errors[0]:.3f} ns, so the run did not start in lock")
    outside = longest_outside(errors)
    if outside >= LOST_CYCLES:
        raise MeasurementError(f"the phase error stays outside {LOCK_WINDOW_NS} ns for {outside} cycles, "
                               "so the controller would drop lock")
    worst = float(np.max(np.abs(errors[references >= stop_s - window])))

    outputs = rising_edges(time, columns["clk_out"], vdd / 2)
    loop.check_count(outputs, feedbacks[feedbacks >= stop_s - window], loop.N_DIVIDE)
    edges = last_period(outputs, stop_s, window)
    tie = time_interval_error(edges, 1 / loop.F_TARGET)

    start = stop_s - window
    settled = time >= start
    source = peak_to_peak(columns["source"][settled])
    if ripple_v > 0 and not abs(source - ripple_v) <= SOURCE_SHARE * ripple_v:
        raise MeasurementError(f"the source swings {source * 1e3:.2f} mV, not {ripple_v * 1e3:.0f} mV")
    if ripple_v == 0 and not source <= QUIET_V:
        raise MeasurementError(f"the quiet run's source swings {source * 1e3:.2f} mV")
    return {"errors": errors, "worst_ns": worst, "edges": edges.size, "tie": tie, "tie_pp": peak_to_peak(tie),
            "source_pp": source, "core_pp": peak_to_peak(columns["vdd"][settled]),
            "core_mean": mean_value(time, columns["vdd"], start, stop_s),
            "vctrl_pp": peak_to_peak(columns["vctrl"][settled])}


def shifted(point, volts):
    """The preset with VCTRL and VBP moved alike. VBN is left, since biasgen sets it within nanoseconds."""
    return dict(point, vctrl=point["vctrl"] + volts, vbp=point["vbp"] + volts)


def trimmed(speeds, step_v, target, limit_v=TRIM_MAX_V):
    """The VCTRL shift that brings the clock to the target, by a line through two runs step_v apart."""
    slope = (speeds[1] - speeds[0]) / step_v
    if not abs(speeds[1] - speeds[0]) > 1e-4 * target:
        raise MeasurementError(f"the clock moves from {speeds[0] / 1e6:.3f} to {speeds[1] / 1e6:.3f} MHz "
                               f"for {step_v * 1e3:.0f} mV of VCTRL")
    shift = (target - speeds[0]) / slope
    if not abs(shift) <= limit_v:
        raise MeasurementError(f"the trim asks for {shift * 1e3:.1f} mV of VCTRL, more than {limit_v * 1e3:.0f} mV")
    return shift


def mean_value(time, values, start, stop):
    time, values = np.asarray(time, float), np.asarray(values, float)
    inside = (time >= start) & (time <= stop)
    if start >= stop or np.count_nonzero(inside) < 2:
        raise MeasurementError("the window holds fewer than two points")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    try:
        setting = spice.Setting()
        oscillator = loop.Oscillator(setting)
        point = loop.operating_point(oscillator, setting.vdd)
        delay, delay_cpu = loop.reference_delay(setting)

        # the pad's mean drop, from an alignment run on the corner's supply
        release_s = loop.RELEASE_NS * 1e-9
        stop = loop.RELEASE_NS + 2e9 * loop.N_DIVIDE / loop.F_TARGET
        parked = stop + 100
        drop_run = spice.finish(spice.start(*ripple_task(setting, point, "ripple_drop", parked, stop, 0.0, 0.0, True)))
        columns = ripple_columns(setting.folder / "ripple_drop")
        current = mean_value(columns["time"], columns["supply"], release_s, columns["time"][-1])
        if not 0 < current < 0.1:
            raise MeasurementError(f"the supply current after release reads {current} A")
        drop = current * PAD_OHM

        # VCTRL trimmed on the whole loop, which runs slower than the oscillator bench at the preset
        moved = shifted(point, TRIM_V)
        tasks = [ripple_task(setting, point, "ripple_preset", parked, stop, 0.0, drop, True),
                 ripple_task(setting, moved, "ripple_trim", parked, stop, 0.0, drop, True)]
        trim_runs = spice.finish_all([spice.start(*task) for task in tasks])
        speeds = []
        for task, start in zip(tasks, (point, moved)):
            columns = ripple_columns(task[1])
            loop.check_preset(columns, start, task[1].name)
            speeds.append(end_frequency(columns["time"], columns["clk_out"], setting.vdd))
        trim = trimmed(speeds, TRIM_V, loop.F_TARGET)
        locked = shifted(point, trim)

        # the alignment that both runs take their reference edge from
        alignment = spice.finish(spice.start(*ripple_task(setting, locked, "ripple_align", parked, stop, 0.0, drop,
                                                          True)))
        columns = ripple_columns(setting.folder / "ripple_align")
        loop.check_preset(columns, locked, "ripple_align")
        aligned = end_frequency(columns["time"], columns["clk_out"], setting.vdd)
        first_feedback = loop.first_feedback_edge(columns, setting.vdd, release_s) * 1e9

        first_reference = loop.source_edge(first_feedback, 0.0, delay)
        stop_ns = first_reference + SETTLE_CYCLES * loop.PERIOD_NS + 1e9 / RIPPLE_HZ + loop.PERIOD_NS / 8
        tasks = {name: ripple_task(setting, locked, f"ripple_{name}", first_reference, stop_ns, volts, drop, False)
                 for name, volts in RUNS.items()}
        results = dict(zip(tasks, spice.finish_all([spice.start(*task) for task in tasks.values()])))
    except MeasurementError as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        return 1

    print(f"# whole transistor loop in lock at {setting.corner}, N = {loop.N_DIVIDE}, "
          f"{spice.describe_cells(setting.netlist)}")
    print(f"band = {point['band']}")
    print(f"vctrl_v = {point['vctrl']:.4f}")
    print(f"f_free_mhz = {point['f'] / 1e6:.3f}")
    print(f"search_runs = {oscillator.runs}")
    print(f"cpu_search_s = {oscillator.cpu_s:.0f}")
    print(f"ref_delay_ns = {delay:.4f}")
    print(f"cpu_ref_delay_s = {delay_cpu:.0f}")
    print(f"current_align_ma = {current * 1e3:.3f}")
    print(f"vdrop_mv = {drop * 1e3:.2f}")
    print(f"cpu_drop_s = {drop_run.cpu_s:.0f}")
    print("# clk_out over the last 20 periods of the alignment runs, at the preset and 5 mV above it")
    print(f"f_preset_mhz = {speeds[0] / 1e6:.3f}")
    print(f"f_trim_mhz = {speeds[1] / 1e6:.3f}")
    print(f"vctrl_trim_mv = {trim * 1e3:.2f}")
    print(f"vctrl_locked_v = {locked['vctrl']:.4f}")
    print(f"f_aligned_mhz = {aligned / 1e6:.3f}")
    print(f"cpu_trim_s = {max(run.cpu_s for run in trim_runs):.0f}")
    print(f"cpu_align_s = {alignment.cpu_s:.0f}")
    print(f"# {RIPPLE_V * 1e3:.0f} mV peak-to-peak at {RIPPLE_HZ / 1e6:.0f} MHz behind {PAD_OHM:.1f} ohm of pad, "
          f"from the first reference edge at {first_reference:.3f} ns")
    print(f"# TIE of clk_out against an ideal {loop.F_TARGET / 1e6:.0f} MHz clock, best-fit line removed, "
          f"from {stop_ns - 1e9 / RIPPLE_HZ:.3f} to {stop_ns:.3f} ns, after {SETTLE_CYCLES} cycles to settle")

    measured, failed = {}, False
    for name, task in tasks.items():
        print(f"cpu_{name}_s = {results[name].cpu_s:.0f}")
        print(f"wall_{name}_s = {results[name].wall_s:.0f}")
        try:
            columns = ripple_columns(task[1])
            loop.check_preset(columns, point, f"ripple_{name}")
            measured[name] = measure(columns, setting.vdd, release_s, RUNS[name], stop_ns * 1e-9)
        except MeasurementError as error:
            print(f"ripple_{name} failed: {error}", file=sys.stderr)
            failed = True
            continue
        run = measured[name]
        np.savetxt(task[1] / "phase_error.txt", np.column_stack([np.arange(1, run["errors"].size + 1), run["errors"]]),
                   header="cycle phase_error_ns")
        np.savetxt(task[1] / "tie.txt", run["tie"] * 1e12, header="tie_ps")
        for error in run["errors"]:
            print(f"phase_error_{name}_ns = {error:.4f}")
        print(f"phase_error_max_{name}_ns = {run['worst_ns']:.4f}")
        print(f"edges_{name} = {run['edges']}")
        print(f"source_pp_{name}_mv = {run['source_pp'] * 1e3:.2f}")
        print(f"vdd_pp_{name}_mv = {run['core_pp'] * 1e3:.2f}")
        print(f"vctrl_pp_{name}_mv = {run['vctrl_pp'] * 1e3:.2f}")
        print(f"vdd_mean_{name}_v = {run['core_mean']:.4f}")
        print(f"tie_pp_{name}_ps = {run['tie_pp'] * 1e12:.2f}")
    longest = [drop_run.cpu_s, alignment.cpu_s] + [run.cpu_s for run in trim_runs] + [run.cpu_s for run in results.values()]
    print(f"cpu_max_s = {max(longest):.0f}")
    if failed:
        return 1
    print("# jitter_pp_ps from ripple_run, which held lock; quiet_pp_ps from the run without ripple")
    print(f"quiet_pp_ps = {measured['quiet']['tie_pp'] * 1e12:.2f}")
    print(f"jitter_pp_ps = {measured['ripple']['tie_pp'] * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
