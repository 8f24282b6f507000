# =============================================================================
# test_kick.py  Kick margin measurements
# =============================================================================

import numpy as np
import pytest

from sbpll.edges import MeasurementError
from sbpll import kick
from sbpll.kick import clock_frequency, gain_per_volt, lowest_target, parse_bias, vbp_share, worst_margin


def square(period, stop, step=1e-12, high=1.8):
    time = np.arange(0, stop, step)
    volts = np.where((time % period) < period / 2, high, 0.0)
    return time, volts


# -----------------------------------------------------------------------------
# Clock frequency
# -----------------------------------------------------------------------------

def test_frequency_of_a_known_clock():
    time, volts = square(2e-9, 40e-9)
    assert clock_frequency(time, volts, 0.9, 10e-9) == pytest.approx(500e6, rel=1e-3)


def test_slower_clock_reads_slower():
    time, volts = square(4e-9, 40e-9)
    assert clock_frequency(time, volts, 0.9, 10e-9) == pytest.approx(250e6, rel=1e-3)


def test_stopped_clock_gives_none():
    time = np.linspace(0, 40e-9, 4001)
    assert clock_frequency(time, np.full(time.size, 1.8), 0.9, 10e-9) is None


def test_edges_before_settling_are_not_counted():
    time, volts = square(8e-9, 40e-9)
    volts[time > 20e-9] = 0.0
    assert clock_frequency(time, volts, 0.9, 4e-9) is None


def test_garbled_waveform_fails():
    with pytest.raises(MeasurementError):
        clock_frequency([0.0, 1e-9, 2e-9], [0.0, 1.8], 0.9, 0.0)


# -----------------------------------------------------------------------------
# Lowest target and worst band
# -----------------------------------------------------------------------------

def test_band_zero_serves_the_bottom_of_the_range():
    assert lowest_target(0, {0: 450e6}) == 400e6


def test_band_serves_down_to_the_middle_below_it():
    assert lowest_target(4, {3: 600e6, 4: 700e6}) == pytest.approx(650e6)


def test_lowest_target_never_falls_below_the_range():
    assert lowest_target(1, {0: 300e6, 1: 420e6}) == 400e6


def test_missing_neighbour_fails():
    with pytest.raises(MeasurementError):
        lowest_target(4, {4: 700e6})


def test_worst_margin_in_either_order():
    assert worst_margin({0: 0.20, 4: 0.05}) == (4, 0.05)
    assert worst_margin({4: 0.05, 0: 0.20}) == (4, 0.05)
    assert worst_margin({1: 0.12, 7: 0.30}) == (1, 0.12)


def test_no_margin_fails():
    with pytest.raises(MeasurementError):
        worst_margin({})


# -----------------------------------------------------------------------------
# Share of the gain that VBP carries
# -----------------------------------------------------------------------------

# VBP alone moves the ring by -1000 MHz/V, the whole core by -2000 MHz/V of VBP
HELD = [(0.70, 500e6), (0.74, 460e6)]
CORE = [(0.70, 520e6), (0.74, 440e6)]


def test_share_of_a_known_ring():
    assert gain_per_volt(HELD) == pytest.approx(-1e9)
    assert vbp_share(HELD, CORE) == pytest.approx(0.5)


def test_share_does_not_depend_on_the_order_of_the_points():
    assert vbp_share(HELD[::-1], CORE) == pytest.approx(0.5)
    assert vbp_share(HELD, CORE[::-1]) == pytest.approx(0.5)


def test_share_turns_negative_where_vbp_moves_the_ring_the_wrong_way():
    rising = [(0.70, 460e6), (0.74, 500e6)]
    assert vbp_share(rising, CORE) == pytest.approx(-0.5)


def test_share_is_one_where_the_tails_follow_exactly():
    assert vbp_share(CORE, CORE) == pytest.approx(1.0)


@pytest.mark.parametrize("held, core", [
    ([(0.70, None), (0.74, 460e6)], CORE),
    ([(0.70, 500e6), (0.74, float("nan"))], CORE),
    ([(0.72, 500e6), (0.72, 460e6)], CORE),
    ([(0.70, 500e6)], CORE),
    (HELD, [(0.70, 480e6), (0.74, 480e6)]),
])
def test_garbled_share_fails(held, core):
    with pytest.raises(MeasurementError):
        vbp_share(held, core)


# -----------------------------------------------------------------------------
# Bias deck output
# -----------------------------------------------------------------------------

def test_bias_values_are_read():
    assert parse_bias("v(vbn) = 8.41e-01\nv(vbp) = 6.02e-01\n") == {"vbn": 0.841, "vbp": 0.602}


def test_missing_bias_value_fails():
    with pytest.raises(MeasurementError):
        parse_bias("v(vbn) = 8.41e-01\n")


def test_garbled_bias_value_fails():
    with pytest.raises(MeasurementError):
        parse_bias("v(vbn) = 8.41e-01\nv(vbp) = nan?\n")


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def test_bias_deck_is_filled(setting, filled):
    values = filled(lambda: kick.bias_task(setting, 6, 0.7125, True), "kick_bias")
    assert values == {"band": "6", "vctrl": "0.7125", "down": "1"}
    assert filled(lambda: kick.bias_task(setting, 6, 0.7125, False), "kick_bias")["down"] == "0"


def test_ring_deck_is_filled(setting, filled):
    values = filled(lambda: kick.ring_task(setting, 3, 0.61, 1.02), "kick_ring")
    assert values == {"band": "3", "vbn": "0.61", "vbp": "1.02", "tstop": "40.0n"}


def test_stop_deck_runs_longer(setting, filled):
    values = filled(lambda: kick.ring_task(setting, 0, 0.82, 1.05, kick.STOP_RUN_NS), "kick_ring")
    assert values["tstop"] == "120.0n"


def test_stop_run_counts_a_ring_slowed_below_the_lock_runs_floor():
    time, volts = square(9e-9, kick.STOP_RUN_NS * 1e-9)
    settle = kick.STOP_RUN_NS * 1e-9 / 4
    assert clock_frequency(time, volts, 0.9, settle) == pytest.approx(1 / 9e-9, rel=1e-3)
    short = time < kick.RUN_NS * 1e-9
    assert clock_frequency(time[short], volts[short], 0.9, kick.RUN_NS * 1e-9 / 4) is None


def test_stop_search_runs_every_point_at_the_stop_length(monkeypatch):
    lengths = []

    def ring(setting, band, vbn, vbp, run_ns=kick.RUN_NS):
        lengths.append(run_ns)
        return 100e6 if vbp < 1.1 else None

    monkeypatch.setattr(kick, "ring_frequency", ring)
    stop = kick.stop_point(None, 0, 0.8, 0.95)
    assert 1.1 - 0.5 / 2 ** kick.STOP_STEPS <= stop < 1.1
    assert lengths and set(lengths) == {kick.STOP_RUN_NS}
