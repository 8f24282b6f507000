# =============================================================================
# edges.py  Edge times, phase error and lock of the loop
# =============================================================================

import math

import numpy as np

LOCK_WINDOW_NS = 0.25


class MeasurementError(Exception):
    """A waveform or table that gives no trustworthy figure."""


# -----------------------------------------------------------------------------
# Waveform tables
# -----------------------------------------------------------------------------

def read_table(path, columns):
    """Read an ngspice wrdata table (one time column, then one column a vector)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise MeasurementError(f"{path} holds {data.shape} values, not rows of {columns}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"the time column of {path} runs backwards")
    return data


def rising_edges(time, volts, threshold):
    """Times at which the waveform rises through the threshold, interpolated."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.size < 2:
        raise MeasurementError("time and voltage must be equal arrays of two or more points")
    below = volts[:-1] < threshold
    above = volts[1:] >= threshold
    index = np.nonzero(below & above)[0]
    share = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + share * (time[index + 1] - time[index])


# -----------------------------------------------------------------------------
# Phase error and lock
# -----------------------------------------------------------------------------

def phase_errors(reference_edges, feedback_edges, period):
    """The fb edge minus the ref edge, for each ref edge, taking the fb edge nearest to it.

    An fb edge more than half a reference period away means the loop has slipped a cycle,
    which is no phase error that can be measured, so it fails.
    """
    reference_edges = np.asarray(reference_edges, float)
    feedback_edges = np.asarray(feedback_edges, float)
    if reference_edges.size == 0:
        raise MeasurementError("no reference edge")
    if feedback_edges.size == 0:
        raise MeasurementError("no feedback edge")
    errors = []
    for edge in reference_edges:
        nearest = feedback_edges[np.argmin(np.abs(feedback_edges - edge))]
        if abs(nearest - edge) > period / 2:
            raise MeasurementError(f"no feedback edge within half a period of the reference edge at {edge * 1e9:.3f} ns")
        errors.append(nearest - edge)
    return np.array(errors)


def lock_cycle(errors_ns, window_ns=LOCK_WINDOW_NS):
    """The first reference cycle (counted from 1) from which every phase error stays in the window.

    None when the last error is outside the window, so the run ended unlocked.
    """
    errors_ns = np.asarray(errors_ns, float)
    if errors_ns.size == 0 or not np.all(np.isfinite(errors_ns)):
        raise MeasurementError("phase errors are missing or not numbers")
    outside = np.nonzero(np.abs(errors_ns) > window_ns)[0]
    if outside.size == 0:
        return 1
    if outside[-1] == errors_ns.size - 1:
        return None
    return int(outside[-1]) + 2


def average_power(time, current, volts, start, stop):
    """Mean supply power over a window, from the current that the supply delivers."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = (time >= start) & (time <= stop)
    if start >= stop or np.count_nonzero(inside) < 2:
        raise MeasurementError("the power window holds fewer than two points")
    charge = np.trapezoid(current[inside], time[inside])
    power = volts * charge / (time[inside][-1] - time[inside][0])
    if not math.isfinite(power) or power <= 0:
        raise MeasurementError(f"the supply delivered no power ({power} W)")
    return power


# -----------------------------------------------------------------------------
# Named columns
# -----------------------------------------------------------------------------

def read_columns(path, names):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        with open(path) as table:
            header = table.readline().split()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if not header or header[0] != "time":
        raise MeasurementError(f"{path} has no header line of vector names starting with time")
    columns = {}
    for name in names:
        found = [index for index, vector in enumerate(header) if vector == name]
        if len(found) != 1:
            raise MeasurementError(f"{path} holds {len(found)} columns named {name}, not one")
        columns[name] = found[0]
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path} holds {data.shape} values under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"the time column of {path} runs backwards")
    return {"time": data[:, 0], **{name: data[:, index] for name, index in columns.items()}}


# -----------------------------------------------------------------------------
# Checks of a lock run
# -----------------------------------------------------------------------------

def edges_per_period(reference_edges, feedback_edges, period, start):
    """Count of fb edges in the reference period centred on each ref edge.

    Every fb edge after start must fall in one of these periods, so an edge
    before the first or after the last one fails.
    """
    reference_edges = np.asarray(reference_edges, float)
    feedback_edges = np.asarray(feedback_edges, float)
    if reference_edges.size == 0:
        raise MeasurementError("no reference edge")
    feedback_edges = feedback_edges[feedback_edges > start]
    low, high = reference_edges - period / 2, reference_edges + period / 2
    outside = feedback_edges[(feedback_edges < low[0]) | (feedback_edges >= high[-1])]
    if outside.size:
        raise MeasurementError(f"an fb edge at {outside[0] * 1e9:.3f} ns lies outside every reference period")
    return np.array([np.count_nonzero((feedback_edges >= a) & (feedback_edges < b)) for a, b in zip(low, high)])


def check_one_edge(reference_edges, feedback_edges, period, start):
    counts = edges_per_period(reference_edges, feedback_edges, period, start)
    wrong = np.nonzero(counts != 1)[0]
    if wrong.size:
        cycle = int(wrong[0]) + 1
        raise MeasurementError(f"reference cycle {cycle} holds {counts[wrong[0]]} fb edges, not one")


def check_first_error(errors_ns, step_ns, tolerance_ns=0.3):
    """The first phase error must show the step: a reference step_ns late puts fb step_ns early.

    With the reference late, fb arrives first and nothing has acted on it, so the error must
    equal the step. With the reference early, UP is on until fb arrives and can only pull fb
    earlier, so the error must lie between zero and the step. Both signs share one alignment
    run, so the late sign's exact check covers the alignment edge of the early one too.
    A reference placed on the fb edge must give an error within a sixth of the tolerance of zero.
    """
    if len(errors_ns) == 0 or not math.isfinite(errors_ns[0]):
        raise MeasurementError("no first phase error")
    first = errors_ns[0]
    if step_ns > 0 and abs(first + step_ns) <= tolerance_ns:
        return
    if step_ns < 0 and 0 < first <= -step_ns + tolerance_ns:
        return
    if step_ns == 0 and abs(first) <= tolerance_ns / 6:
        return
    if step_ns == 0:
        expected = f"within {tolerance_ns / 6:.3f} ns of zero"
    elif step_ns > 0:
        expected = f"{-step_ns:.3f} ns within {tolerance_ns} ns"
    else:
        expected = f"between 0 and {-step_ns:.3f} ns"
    raise MeasurementError(f"the first phase error is {first:.3f} ns, not {expected}, so the run was not aligned")


# -----------------------------------------------------------------------------
# Figures of a locked run
# -----------------------------------------------------------------------------

def locked_power(time, current, volts, reference_edges, cycle):
    """Mean power over whole reference periods from the lock cycle's ref edge to the last ref edge.

    None when the run did not lock or locked on its last edge.
    """
    if cycle is None or cycle >= len(reference_edges):
        return None
    return average_power(time, current, volts, reference_edges[cycle - 1], reference_edges[-1])


def window_values(time, volts, start, stop):
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    inside = (time >= start) & (time <= stop)
    if start >= stop or np.count_nonzero(inside) < 2:
        raise MeasurementError("the window holds fewer than two points")
    return volts[inside]


def peak(time, volts, start, stop):
    return float(np.max(window_values(time, volts, start, stop)))


def ripple(time, volts, reference_edges, cycles=10):
    """Peak-to-peak over the last whole reference cycles."""
    if len(reference_edges) <= cycles:
        raise MeasurementError(f"fewer than {cycles + 1} reference edges for the ripple window")
    values = window_values(time, volts, reference_edges[-cycles - 1], reference_edges[-1])
    return float(np.max(values) - np.min(values))
