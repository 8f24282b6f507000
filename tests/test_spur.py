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


# -----------------------------------------------------------------------------
# Lock offset
# -----------------------------------------------------------------------------

def run(cp1_fc, cp2_fc, width_ps=100.0):
    return {"cp1": {"charge_c": cp1_fc * 1e-15, "width_s": width_ps * 1e-12},
            "cp2": {"charge_c": cp2_fc * 1e-15, "width_s": width_ps * 1e-12}}


def test_lock_offset_on_the_late_side():
    locked = spur.lock_pulses({0: run(3.0, 1.0), 60: run(-3.0, -15.0, 200.0)})
    assert locked["offset_ps"] == pytest.approx(30.0)
    assert locked["cp2"]["charge_c"] == pytest.approx(-7e-15)
    assert locked["cp2"]["width_s"] == pytest.approx(150e-12)
    assert locked["cp1"]["charge_c"] == pytest.approx(3e-15)
    assert not locked["extrapolated"]


def test_lock_offset_on_the_early_side():
    locked = spur.lock_pulses({-60: run(1.0, 17.0), 0: run(-3.0, 1.0)})
    assert locked["offset_ps"] == pytest.approx(-45.0)
    assert locked["cp2"]["charge_c"] == pytest.approx(13e-15)


def test_lock_offset_beyond_the_run_is_marked():
    assert spur.lock_pulses({0: run(3.0, 1.0), 60: run(1.0, -15.0)})["extrapolated"]


@pytest.mark.parametrize("runs", [
    {0: run(3.0, 1.0)},
    {60: run(-3.0, 1.0), -60: run(3.0, 1.0)},
    {0: run(3.0, 1.0), 60: run(5.0, -15.0)},
    {0: run(-3.0, 1.0), 60: run(-5.0, -15.0)},
])
def test_lock_offset_garbled_fails(runs):
    with pytest.raises(MeasurementError):
        spur.lock_pulses(runs)


# -----------------------------------------------------------------------------
# Gains at the lock point
# -----------------------------------------------------------------------------

class Line:
    """An oscillator with f = 700 MHz - 2 GHz/V (VCTRL - 0.66 V), and VBP 10 mV higher under the test current."""

    def __init__(self, found):
        self.found = found
        self.requests = []

    def at(self, band, vctrl, inject=0.0):
        vbp = 0.9 + (0.01 if inject else 0.0)
        return {"vctrl": vctrl, "vbp": vbp, "f": 700e6 - 2e9 * (vctrl - 0.66) - (3e6 if inject else 0.0)}

    def points(self, requests):
        self.requests += requests
        return [self.at(*request) for request in requests]


def test_gains_from_a_search_point_beside_the_lock():
    oscillator = Line([(7, Line([]).at(7, 0.65)), (6, Line([]).at(6, 0.67)), (7, Line([]).at(7, 0.6601))])
    point = dict(Line([]).at(7, 0.66), band=7)
    kvco, kvbp = spur.gains(oscillator, point)
    assert kvco == pytest.approx(-2e9)
    assert kvbp == pytest.approx(-300e6)
    assert len(oscillator.requests) == 1


def test_gains_run_either_side_without_a_search_point():
    oscillator = Line([(7, Line([]).at(7, 0.75))])
    kvco, _ = spur.gains(oscillator, dict(Line([]).at(7, 0.66), band=7))
    assert kvco == pytest.approx(-2e9)
    assert len(oscillator.requests) == 3


def test_spur_from_both_pumps():
    # cp2's 100 fC gives 5 uA into 1 kohm, 5 mV, at 100 MHz/V beta = 0.02; cp1 adds a tenth of that
    pulses = {"cp1": {"charge_c": 10e-15, "width_s": 0.0}, "cp2": {"charge_c": -100e-15, "width_s": 0.0}}
    found = spur.spur_at({"kvco": 100e6, "kvbp": -100e6}, {"zvctrl": 1000.0, "zvbp": 1000.0}, pulses)
    assert found["beta"] == pytest.approx(0.022)
    assert found["dbc"] == pytest.approx(20 * math.log10(0.011))
    with pytest.raises(KeyError):
        spur.spur_at({"kvco": 100e6}, {"zvctrl": 1000.0, "zvbp": 1000.0}, pulses)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def setup_parameters(bench, files):
    """The .param values that a task's setup file gives its bench deck."""
    setup = files[f"{bench}_setup.spice"]
    lines = [line for line in setup.splitlines() if line.startswith(".param ")]
    assert len(lines) == 1
    return dict(word.split("=", 1) for word in lines[0].split()[1:])


@pytest.mark.parametrize("bench, task", [
    ("spur_charge", lambda setting, folder: spur.charge_task(setting, 5, 0.66122, 60, folder)),
    ("spur_impedance", lambda setting, folder: spur.impedance_task(setting, 5, 0.66122, folder)),
])
def test_deck_gets_every_parameter_and_fails_without_one(filled, setting, tmp_path, bench, task):
    values = filled(lambda: task(setting, tmp_path / "run"), bench)
    assert values["band"] == "5" and values["vc"] == "0.66122" and values["rbias"] == "1000000"
    _, folder, name, files = task(setting, tmp_path / "run")
    assert (folder, name, set(files)) == (tmp_path / "run", bench[5:], {f"{bench}_setup.spice"})


def test_charge_deck_places_fb_after_ref(setting, tmp_path):
    parameters = setup_parameters("spur_charge", spur.charge_task(setting, 0, 0.7, 60, tmp_path)[3])
    assert (parameters["tref"], parameters["tfb"], parameters["period"]) == ("2.0n", "2.0600n", "40.0n")
    assert parameters["tstop"] == "64.0000n"
    parameters = setup_parameters("spur_charge", spur.charge_task(setting, 0, 0.7, -60, tmp_path)[3])
    assert parameters["tfb"] == "1.9400n"


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert spur.main() == 1


def test_command_prints_the_worse_of_zero_error_and_lock(monkeypatch, capsys, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", header), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    pulses = {"cp1": {"charge_c": 1e-16, "width_s": 1e-10, "direct_a": 5e-9},
              "cp2": {"charge_c": 1e-15, "width_s": 1e-10, "direct_a": 5e-8}}
    gain, impedance = {"kvco": -1.7e9, "kvbp": -1.7e9}, {"zvctrl": 430.0, "zvbp": 256.0}
    locked = {"offset_ps": 10.0, "extrapolated": False, "cp1": pulses["cp1"],
              "cp2": {"charge_c": -4e-15, "width_s": 1.5e-10}}
    found = {"point": {"band": 7, "vctrl": 0.66, "f": 700e6}, "gain": gain, "impedance": impedance,
             "zero_pulses": pulses, "lock_pulses": locked, "zero": spur.spur_at(gain, impedance, pulses),
             "lock": spur.spur_at(gain, impedance, locked), "direct_dbc": -70.0, "cpu_s": 1.0, "longest_s": 1.0}
    monkeypatch.setattr(spur, "measure", lambda setting: found)
    assert spur.main() == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("ref_dbc = ")]
    assert len(lines) == 1
    assert float(lines[0].split("=")[1]) == pytest.approx(found["lock"]["dbc"], abs=0.01)
    assert found["lock"]["dbc"] > found["zero"]["dbc"]
