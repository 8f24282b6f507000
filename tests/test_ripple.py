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


# -----------------------------------------------------------------------------
# Lock rule and trim
# -----------------------------------------------------------------------------

def test_longest_outside_counts_consecutive_cycles():
    errors = [0.0, 0.3, -0.3, 0.1, 0.3, 0.3, -0.4, 0.0]
    assert ripple.longest_outside(errors) == 3
    assert ripple.longest_outside(errors[::-1]) == 3
    assert ripple.longest_outside([0.1, -0.2]) == 0
    with pytest.raises(MeasurementError):
        ripple.longest_outside([])


def test_end_frequency_of_a_known_clock():
    time = np.linspace(0, 50e-9, 20001)
    clock = 0.9 + 0.9 * np.sin(2 * math.pi * 700e6 * time)
    assert ripple.end_frequency(time, clock, 1.8) == pytest.approx(700e6, rel=1e-4)
    with pytest.raises(MeasurementError):
        ripple.end_frequency(time[:2000], clock[:2000], 1.8)


def test_trim_moves_towards_the_target_for_either_gain_sign():
    assert ripple.trimmed([697e6, 707e6], 0.005, 700e6) == pytest.approx(0.0015)
    assert ripple.trimmed([697e6, 687e6], 0.005, 700e6) == pytest.approx(-0.0015)
    with pytest.raises(MeasurementError):
        ripple.trimmed([697e6, 697e6], 0.005, 700e6)
    with pytest.raises(MeasurementError):
        ripple.trimmed([600e6, 601e6], 0.005, 700e6)
