# =============================================================================
# test_edges.py  Edge, phase error and lock measurements
# =============================================================================

import numpy as np
import pytest

from sbpll.edges import (MeasurementError, average_power, check_first_error, check_one_edge, edges_per_period,
                         lock_cycle, phase_errors, read_columns, read_table, rising_edges)


def square(period, delay, stop, step=1e-12, high=1.8):
    time = np.arange(0, stop, step)
    volts = np.where(((time - delay) % period) < period / 2, high, 0.0)
    volts[time < delay] = 0.0
    return time, volts


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def test_rising_edges_of_a_known_clock():
    time, volts = square(40e-9, 5e-9, 200e-9)
    edges = rising_edges(time, volts, 0.9)
    assert edges == pytest.approx([5e-9, 45e-9, 85e-9, 125e-9, 165e-9], abs=2e-12)


def test_falling_edges_are_not_taken():
    time, volts = square(40e-9, 5e-9, 100e-9)
    edges = rising_edges(time, 1.8 - volts, 0.9)
    assert edges[0] == pytest.approx(25e-9, abs=2e-12)


def test_edge_is_interpolated():
    edges = rising_edges([0, 1e-9], [0, 1.8], 0.45)
    assert edges == pytest.approx([0.25e-9])


def test_unequal_arrays_fail():
    with pytest.raises(MeasurementError):
        rising_edges([0, 1, 2], [0, 1], 0.5)


# -----------------------------------------------------------------------------
# Phase error
# -----------------------------------------------------------------------------

def test_phase_error_sign_is_fb_minus_ref():
    reference = np.array([10e-9, 50e-9, 90e-9])
    feedback = reference - 3e-9
    assert phase_errors(reference, feedback, 40e-9) == pytest.approx([-3e-9] * 3)
    assert phase_errors(feedback + 6e-9, feedback, 40e-9) == pytest.approx([-6e-9] * 3)
    assert phase_errors(reference, reference + 2e-9, 40e-9) == pytest.approx([2e-9] * 3)


def test_phase_error_picks_the_nearest_fb_edge():
    reference = np.array([40e-9, 80e-9])
    feedback = np.array([1e-9, 41e-9, 79e-9, 121e-9])
    assert phase_errors(reference, feedback, 40e-9) == pytest.approx([1e-9, -1e-9])


def test_slipped_cycle_fails():
    with pytest.raises(MeasurementError):
        phase_errors([40e-9, 80e-9], [40e-9], 40e-9)


def test_missing_edges_fail():
    with pytest.raises(MeasurementError):
        phase_errors([], [1e-9], 40e-9)
    with pytest.raises(MeasurementError):
        phase_errors([1e-9], [], 40e-9)


# -----------------------------------------------------------------------------
# Lock
# -----------------------------------------------------------------------------

def test_lock_cycle_is_first_cycle_that_stays_inside():
    errors = [-3.0, -1.2, 0.5, -0.2, 0.3, 0.1, -0.05, 0.02]
    assert lock_cycle(errors) == 6


def test_lock_cycle_counts_a_late_excursion():
    assert lock_cycle([-3.0, 0.1, 0.1, 0.4, 0.1, 0.0]) == 5
    assert lock_cycle([-3.0, 0.1, 0.4, 0.1, 0.1, 0.0]) == 4


def test_lock_cycle_sign_does_not_matter():
    assert lock_cycle([3.0, 0.26, 0.2]) == lock_cycle([-3.0, -0.26, -0.2]) == 3


def test_run_that_ends_outside_gives_no_lock():
    assert lock_cycle([0.1, 0.1, 0.3]) is None


def test_lock_from_the_start():
    assert lock_cycle([0.1, -0.2]) == 1


def test_lock_of_garbled_errors_fails():
    with pytest.raises(MeasurementError):
        lock_cycle([])
    with pytest.raises(MeasurementError):
        lock_cycle([0.1, float("nan")])


# -----------------------------------------------------------------------------
# Power and tables
# -----------------------------------------------------------------------------

def test_power_of_a_known_current():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, 1e-3, 3e-3)
    assert average_power(time, current, 1.8, 0.5e-6, 1e-6) == pytest.approx(5.4e-3, rel=1e-3)
    assert average_power(time, current, 1.8, 0, 0.5e-6) == pytest.approx(1.8e-3, rel=1e-2)


def test_power_with_no_window_or_no_current_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        average_power(time, np.ones(11), 1.8, 2e-6, 3e-6)
    with pytest.raises(MeasurementError):
        average_power(time, np.zeros(11), 1.8, 0, 1e-6)


def test_table_that_is_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt", 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1e-9 nan 2\n")
    with pytest.raises(MeasurementError):
        read_table(garbled, 3)
    short = tmp_path / "short.txt"
    short.write_text("0 1\n1e-9 2\n")
    with pytest.raises(MeasurementError):
        read_table(short, 3)
    good = tmp_path / "good.txt"
    good.write_text("0 1 2\n1e-9 2 3\n")
    assert read_table(good, 3).shape == (2, 3)


# -----------------------------------------------------------------------------
# Named columns
# -----------------------------------------------------------------------------

def test_columns_are_found_by_name_in_any_order(tmp_path):
    table = tmp_path / "lock.txt"
    table.write_text(" time v(fb) i(vsense) v(xdut.vbp)\n 0 0.1 1e-3 0.7\n 1e-9 1.7 2e-3 0.8\n")
    columns = read_columns(table, ("v(xdut.vbp)", "v(fb)"))
    assert columns["v(fb)"] == pytest.approx([0.1, 1.7])
    assert columns["v(xdut.vbp)"] == pytest.approx([0.7, 0.8])
    assert columns["time"] == pytest.approx([0, 1e-9])


def test_columns_missing_twice_or_garbled_fail(tmp_path):
    table = tmp_path / "lock.txt"
    table.write_text(" time v(fb) v(fb)\n 0 1 2\n 1e-9 1 2\n")
    with pytest.raises(MeasurementError):
        read_columns(table, ("v(fb)",))
    table.write_text(" time v(fb)\n 0 1\n 1e-9 1\n")
    with pytest.raises(MeasurementError):
        read_columns(table, ("v(ref)",))
    table.write_text(" 0 1\n 1e-9 1\n")
    with pytest.raises(MeasurementError):
        read_columns(table, ("v(fb)",))
    table.write_text(" time v(fb)\n 0 1\n 1e-9\n")
    with pytest.raises(MeasurementError):
        read_columns(table, ("v(fb)",))
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "absent.txt", ("v(fb)",))


# -----------------------------------------------------------------------------
# Checks of a lock run
# -----------------------------------------------------------------------------

def test_one_fb_edge_in_each_period():
    reference = 60e-9 + 40e-9 * np.arange(5)
    check_one_edge(reference, reference - 3e-9, 40e-9, 10e-9)
    check_one_edge(reference, reference + 19e-9, 40e-9, 10e-9)
    with pytest.raises(MeasurementError, match="cycle 3 holds 0"):
        check_one_edge(reference, np.delete(reference, 2), 40e-9, 10e-9)
    with pytest.raises(MeasurementError, match="cycle 2 holds 2"):
        check_one_edge(reference, np.sort(np.append(reference, 105e-9)), 40e-9, 10e-9)
    with pytest.raises(MeasurementError):
        check_one_edge(reference, np.append(reference, 300e-9), 40e-9, 10e-9)
    assert list(edges_per_period(reference, np.append(reference, 5e-9), 40e-9, 10e-9)) == [1] * 5


def test_first_error_must_be_the_step():
    check_first_error([-3.1, -1.0], 3.0)
    check_first_error([-2.75, -1.0], 3.0)
    for errors, step in (([-3.4], 3.0), ([-2.6], 3.0), ([3.0], 3.0), ([-1.57], 3.0), ([], 3.0), ([float("nan")], 3.0)):
        with pytest.raises(MeasurementError):
            check_first_error(errors, step)


def test_reference_on_the_fb_edge_gives_no_first_error():
    check_first_error([0.03, 0.02], 0.0)
    check_first_error([-0.049, 0.0], 0.0)
    for errors in ([0.06], [-0.2], [3.0], [float("nan")]):
        with pytest.raises(MeasurementError):
            check_first_error(errors, 0.0)


def test_early_reference_may_pull_fb_in_but_not_out():
    # UP is on from the reference edge until fb, so fb can only come earlier
    check_first_error([3.0, 1.0], -3.0)
    check_first_error([2.57, 2.05], -3.0)
    check_first_error([3.25, 2.0], -3.0)
    for errors in ([3.4], [0.0], [-0.1], [-3.0]):
        with pytest.raises(MeasurementError):
            check_first_error(errors, -3.0)
