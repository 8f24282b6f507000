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
