# =============================================================================
# test_ripple.py  Time-interval error of the ripple bench
# =============================================================================

import math

import numpy as np
import pytest

from sbpll import ripple
from sbpll.edges import MeasurementError

PERIOD = 1 / 700e6
WINDOW = 1e-6


def modulated(amplitude, drift=0.0, offset=3e-9):
    """700 edges over 1 us, moved by a cosine of one whole period centred on the window."""
    count = np.arange(700)
    ideal = count * PERIOD
    return offset + ideal * (1 + drift) + amplitude * np.cos(2 * math.pi * (ideal - ideal[-1] / 2) / ideal[-1])


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_cosine_gives_twice_its_amplitude():
    tie = ripple.time_interval_error(modulated(5e-12), PERIOD)
    assert ripple.peak_to_peak(tie) == pytest.approx(10e-12, rel=0.01)


def test_tie_has_the_edges_sign():
    tie = ripple.time_interval_error(modulated(5e-12), PERIOD)
    assert tie[0] < 0 < tie[350]


def test_linear_drift_is_removed():
    tie = ripple.time_interval_error(modulated(0.0, drift=2e-4), PERIOD)
    assert ripple.peak_to_peak(tie) < 1e-18
    tie = ripple.time_interval_error(modulated(5e-12, drift=-2e-4), PERIOD)
    assert ripple.peak_to_peak(tie) == pytest.approx(10e-12, rel=0.01)


def test_peak_to_peak_in_either_order():
    assert ripple.peak_to_peak([-2.0, 3.0]) == ripple.peak_to_peak([3.0, -2.0]) == 5.0


def test_last_period_keeps_the_window_before_stop():
    edges = np.arange(0, 3e-6, PERIOD)
    kept = ripple.last_period(edges, 2.5e-6, WINDOW)
    assert kept[0] >= 1.5e-6 and kept[-1] < 2.5e-6
    assert 699 <= kept.size <= 701


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_missing_edge_fails():
    edges = np.delete(modulated(5e-12), 300)
    with pytest.raises(MeasurementError):
        ripple.time_interval_error(edges, PERIOD)


def test_extra_edge_fails():
    edges = modulated(5e-12)
    edges = np.insert(edges, 301, (edges[300] + edges[301]) / 2)
    with pytest.raises(MeasurementError):
        ripple.time_interval_error(edges, PERIOD)


def test_too_few_or_garbled_edges_fail():
    with pytest.raises(MeasurementError):
        ripple.time_interval_error([0.0, PERIOD], PERIOD)
    edges = modulated(5e-12)
    edges[10] = math.nan
    with pytest.raises(MeasurementError):
        ripple.time_interval_error(edges, PERIOD)
    with pytest.raises(MeasurementError):
        ripple.time_interval_error(modulated(5e-12), 0.0)
    with pytest.raises(MeasurementError):
        ripple.peak_to_peak([])
