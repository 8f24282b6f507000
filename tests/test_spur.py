# =============================================================================
# test_spur.py  Narrowband FM spur and the pump pulse
# =============================================================================

import math

import numpy as np
import pytest

from sbpll import spur
from sbpll.edges import MeasurementError

PERIOD = 40e-9


# -----------------------------------------------------------------------------
# Pulse fundamental
# -----------------------------------------------------------------------------

def test_narrow_pulse_gives_twice_its_charge_rate():
    assert spur.pulse_fundamental(100e-15, 0.0) == pytest.approx(5e-6)
    assert spur.pulse_fundamental(-100e-15, 0.0) == pytest.approx(5e-6)


def test_wide_pulse_loses_its_sinc():
    assert spur.pulse_fundamental(100e-15, PERIOD / 2) == pytest.approx(5e-6 * 2 / math.pi)


@pytest.mark.parametrize("charge, width", [(None, 0.0), (float("nan"), 0.0), (1e-15, -1e-12), (1e-15, PERIOD)])
def test_pulse_garbled_fails(charge, width):
    with pytest.raises(MeasurementError):
        spur.pulse_fundamental(charge, width)


# -----------------------------------------------------------------------------
# Spur from the modulation index
# -----------------------------------------------------------------------------

def test_known_modulation_index():
    # 5 uA into 1 kohm is 5 mV, which at 100 MHz/V gives 0.5 MHz, so beta = 0.02
    dbc, beta = spur.spur_dbc([(100e6, 5e-6, 1000.0)])
    assert beta == pytest.approx(0.02)
    assert dbc == pytest.approx(-40.0, abs=0.01)


def test_paths_add_and_a_negative_gain_counts_by_its_size():
    dbc, beta = spur.spur_dbc([(100e6, 5e-6, 1000.0), (-50e6, 10e-6, 1000.0)])
    assert beta == pytest.approx(0.04)
    assert dbc == pytest.approx(-40.0 + 20 * math.log10(2), abs=0.01)


def test_one_path_alone_either_order():
    first = spur.spur_dbc([(100e6, 5e-6, 1000.0), (1e6, 1e-6, 10.0)])[0]
    second = spur.spur_dbc([(1e6, 1e-6, 10.0), (100e6, 5e-6, 1000.0)])[0]
    assert first == pytest.approx(second)


@pytest.mark.parametrize("paths", [
    [],
    [(100e6, None, 1000.0)],
    [(100e6, 5e-6)],
    [(float("nan"), 5e-6, 1000.0)],
    [(100e6, 0.0, 1000.0)],
    [(100e6, -5e-6, 1000.0)],
])
def test_missing_or_garbled_input_fails(paths):
    with pytest.raises(MeasurementError):
        spur.spur_dbc(paths)


# -----------------------------------------------------------------------------
# Pulse from a waveform
# -----------------------------------------------------------------------------

def test_pulse_area_and_width_of_a_rectangle():
    time = np.linspace(0, PERIOD, 40001)
    current = np.where((time >= 10e-9) & (time < 11e-9), 101e-6, 1e-6)
    found = spur.pulse(time, current, 0.0, PERIOD)
    assert found["charge_c"] == pytest.approx(100e-15, rel=1e-3)
    assert found["width_s"] == pytest.approx(1e-9, rel=1e-3)
    assert found["idle_a"] == pytest.approx(1e-6)
    assert found["direct_a"] == pytest.approx(spur.pulse_fundamental(100e-15, 1e-9), rel=1e-3)


def test_flat_current_has_no_pulse():
    time = np.linspace(0, PERIOD, 1001)
    with pytest.raises(MeasurementError):
        spur.pulse(time, np.full_like(time, 1e-6), 0.0, PERIOD)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError):
        spur.pump_pulses(tmp_path / "charge.txt")
