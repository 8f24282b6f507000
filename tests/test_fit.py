# =============================================================================
# test_fit.py  Fit measurements and the model bench against known answers
# =============================================================================

import json
import math
import sys
import types

import numpy as np
import pytest

from sbpll import fit, model, modelbench
from sbpll.edges import MeasurementError
from sbpll.model import ModelError, Parameters

from test_model import synthetic


# -----------------------------------------------------------------------------
# Oscillator windows
# -----------------------------------------------------------------------------

def oscillator_table(path, frequencies, vbps, current=1e-3, stop_ns=fit.STOP_NS):
    """A differential sine whose frequency and VBP change at the deck's step times."""
    time = np.arange(0, stop_ns * 1e-9, 2e-12)
    bounds = [0, fit.STEP_UP_NS * 1e-9, fit.STEP_DOWN_NS * 1e-9, np.inf]
    frequency = np.select([(time >= low) & (time < high) for low, high in zip(bounds, bounds[1:])], frequencies)
    vbp = np.select([(time >= low) & (time < high) for low, high in zip(bounds, bounds[1:])], vbps)
    phase = 2 * np.pi * np.cumsum(frequency) * 2e-12
    table = np.column_stack([time, 0.4 * np.sin(phase + 0.3), vbp, np.full_like(time, 0.8),
                             np.full_like(time, 4 * current)])
    np.savetxt(path, table)
    return path


def test_window_reads_frequency_and_current(tmp_path):
    path = oscillator_table(tmp_path / "point.txt", (700e6, 690e6, 710e6), (0.75, 0.77, 0.73))
    point = fit.oscillator_point(path)
    assert point["f"] == pytest.approx(700e6, rel=2e-3)
    assert point["id"] == pytest.approx(1e-3, rel=1e-6)
    assert point["vbp"] == pytest.approx(0.75)
    # 20 MHz less for 40 mV more
    assert point["kvbp"] == pytest.approx(-20e6 / 0.04, rel=0.05)


def test_kvbp_sign_follows_the_ring(tmp_path):
    path = oscillator_table(tmp_path / "point.txt", (700e6, 710e6, 690e6), (0.75, 0.77, 0.73))
    assert fit.oscillator_point(path)["kvbp"] == pytest.approx(20e6 / 0.04, rel=0.05)


def test_step_that_lowers_vbp_fails(tmp_path):
    path = oscillator_table(tmp_path / "point.txt", (700e6, 690e6, 710e6), (0.75, 0.73, 0.77))
    with pytest.raises(MeasurementError, match="did not raise VBP"):
        fit.oscillator_point(path)


def test_stopped_ring_gives_no_point(tmp_path):
    path = oscillator_table(tmp_path / "point.txt", (0.0, 0.0, 0.0), (0.75, 0.77, 0.73))
    assert fit.oscillator_point(path) is None


def test_short_or_missing_or_garbled_table_fails(tmp_path):
    short = oscillator_table(tmp_path / "short.txt", (700e6,) * 3, (0.75, 0.77, 0.73), stop_ns=10)
    with pytest.raises(MeasurementError, match="before"):
        fit.oscillator_point(short)
    with pytest.raises(MeasurementError):
        fit.oscillator_point(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0.7 0.8 1e-3\n1e-12 nan-ish 0.7 0.8 1e-3\n")
    with pytest.raises(MeasurementError):
        fit.oscillator_point(garbled)


# -----------------------------------------------------------------------------
# Bias deck lines
# -----------------------------------------------------------------------------

def bias_line(band, point, up1=-3e-6, dn1=3e-6, up2=-5.4e-4, dn2=5.2e-4, zreal=250.0, zimag=-50.0):
    return f"bias {band} {point} 0.83 0.75 5e-10 {up1} {dn1} {up2} {dn2} {zreal} {zimag}"


def test_bias_lines_are_keyed_by_band_and_point():
    text = "\n".join(bias_line(band, point) for band in (3, 5) for point in range(2))
    rows = fit.parse_bias(text, [3, 5], [0.5, 0.9])
    assert set(rows) == {(3, 0), (3, 1), (5, 0), (5, 1)}
    assert rows[5, 1]["vbp"] == 0.75
    assert rows[3, 0]["leak"] == 5e-10


def test_bias_lines_missing_or_garbled_fail():
    with pytest.raises(MeasurementError, match="gave points"):
        fit.parse_bias(bias_line(3, 0), [3], [0.5, 0.9])
    with pytest.raises(MeasurementError, match="not numbers"):
        fit.parse_bias(bias_line(3, 0).replace("0.75", "0.75V"), [3], [0.5])
    with pytest.raises(MeasurementError, match="holds"):
        fit.parse_bias(bias_line(3, 0) + " 1", [3], [0.5])


def test_pump_currents_and_polarity():
    row = fit.parse_bias(bias_line(0, 0), [0], [0.5])[0, 0]
    icp1, icp2 = fit.pump_currents(row)
    assert icp1 == pytest.approx(3e-6)
    assert icp2 == pytest.approx(5.3e-4)
    swapped = fit.parse_bias(bias_line(0, 0, up1=3e-6, dn1=-3e-6), [0], [0.5])[0, 0]
    with pytest.raises(MeasurementError, match="cp1 has the wrong polarity"):
        fit.pump_currents(swapped)


def test_vbp_impedance_of_a_known_pole():
    resistance, tau = 262.0, 160e-12
    z = resistance / (1 + 2j * math.pi * fit.AC_HZ * tau)
    found = fit.vbp_impedance({"zreal": z.real, "zimag": z.imag})
    assert found == pytest.approx((resistance, tau), rel=1e-9)
    with pytest.raises(MeasurementError):
        fit.vbp_impedance({"zreal": z.real, "zimag": -z.imag})


# -----------------------------------------------------------------------------
# Edge timing
# -----------------------------------------------------------------------------

def edge(time, at, vdd, falling=False):
    level = np.clip((time - at) / 50e-12 + 0.5, 0, 1) * vdd
    return vdd - level if falling else level


def test_pfd_reset_delay_from_fb_to_the_end_of_up(tmp_path):
    time = np.arange(0, 5e-9, 5e-12)
    fb = edge(time, 2e-9, 1.8)
    up = edge(time, 1e-9, 1.8) - edge(time, 2.8e-9, 1.8)
    np.savetxt(tmp_path / "pfd.txt", np.column_stack([time, fb, time, up]))
    assert fit.parse_pfd(tmp_path / "pfd.txt", 1.8) == pytest.approx(0.8e-9, abs=1e-12)
    # UP that ends before fb is a swapped edge
    up = edge(time, 1e-9, 1.8) - edge(time, 1.5e-9, 1.8)
    np.savetxt(tmp_path / "pfd.txt", np.column_stack([time, fb, time, up]))
    with pytest.raises(MeasurementError):
        fit.parse_pfd(tmp_path / "pfd.txt", 1.8)


def test_divider_delay_after_n_periods(tmp_path):
    time = np.arange(0, 30e-9, 5e-12)
    release = 3e-9
    first = release + fit.DIVIDER_N / fit.DIVIDER_HZ + 0.6e-9
    rst = edge(time, release, 1.8, falling=True)
    fb = edge(time, first, 1.8) - edge(time, first + 0.7e-9, 1.8)
    np.savetxt(tmp_path / "divider.txt", np.column_stack([time, rst, time, fb]))
    assert fit.parse_divider(tmp_path / "divider.txt", 1.8) == pytest.approx(0.6e-9, abs=1e-12)
    # an edge one clock period early is a miscount
    fb = edge(time, first - 2 / fit.DIVIDER_HZ, 1.8)
    np.savetxt(tmp_path / "divider.txt", np.column_stack([time, rst, time, fb]))
    with pytest.raises(MeasurementError, match="miscount"):
        fit.parse_divider(tmp_path / "divider.txt", 1.8)


def test_printed_number_must_be_there_once():
    assert fit.parse_number("c1 2.28e-11\n", "c1") == 2.28e-11
    with pytest.raises(MeasurementError):
        fit.parse_number("c1 2.28e-11\nc1 2.3e-11\n", "c1")
    with pytest.raises(MeasurementError):
        fit.parse_number("c1 nan\n", "c1")


def test_grid_spans_the_usable_vctrl():
    assert fit.vctrl_grid(1.8) == pytest.approx([0.45, 0.6, 0.75, 0.9, 1.05])
    assert fit.vctrl_grid(1.71)[-1] == pytest.approx(0.96)


def test_measure_refuses_unknown_bands():
    with pytest.raises(MeasurementError):
        fit.measure(None, bands=[8])
    with pytest.raises(MeasurementError):
        fit.measure(None, bands=[])


# -----------------------------------------------------------------------------
# Model bench
# -----------------------------------------------------------------------------

def test_sweep_picks_the_worst_band_in_either_order():
    # band 4 alone has twice the VBP gain, so its loop is the widest and the most damped
    base = synthetic()
    strong = model.BandCurve(*[getattr(base.bands[4], name) for name in ("vctrl_v", "f_hz", "id_a", "r_ohm")],
                             tuple(2 * value for value in base.bands[4].kvbp_hz_per_v))
    for band in (4, 3):
        bands = list(base.bands)
        bands[band] = model.BandCurve(strong.vctrl_v, base.bands[band].f_hz, strong.id_a, strong.r_ohm,
                                      strong.kvbp_hz_per_v)
        worst = modelbench.sweep(Parameters(**{**base.__dict__, "bands": tuple(bands)}))
        assert worst["ref_over_bw_min"]["band"] == band
        assert worst["ref_over_bw_max"]["band"] != band
        assert worst["peaking_db"]["band"] != band
        assert worst["ref_over_bw_min"]["ratio"] < worst["ref_over_bw_max"]["ratio"]


def test_sweep_lists_the_uncovered_divide_ratios():
    worst = modelbench.sweep(synthetic())
    # the lines span 322 to 1260 MHz over the grid, so every N is reached
    assert worst["missing"] == []
    narrow = synthetic()
    bands = tuple(model.BandCurve(curve.vctrl_v, tuple(f + 400e6 for f in curve.f_hz), curve.id_a, curve.r_ohm,
                                  curve.kvbp_hz_per_v) for curve in narrow.bands)
    worst = modelbench.sweep(Parameters(**{**narrow.__dict__, "bands": bands}))
    # 400 MHz higher, band 0 reaches down to 470 MHz only
    assert worst["missing"] == [16, 17, 18]


def test_scenarios_wait_for_the_logic_bench(monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(sys.modules, "sbpll.logicbench", None)
    monkeypatch.setattr(modelbench.importlib, "import_module", lambda name: (_ for _ in ()).throw(
        ModuleNotFoundError(name=name)))
    assert modelbench.scenarios(tmp_path / "p.json", tmp_path) == {}
    assert "not printed" in capsys.readouterr().err


def test_scenarios_need_both_figures(monkeypatch, tmp_path):
    bench = types.SimpleNamespace(run_scenarios=lambda path, folder: {"cold_lock_us": 7.1, "relock_us": 1.3})
    monkeypatch.setattr(modelbench.importlib, "import_module", lambda name: bench)
    assert modelbench.scenarios(tmp_path / "p.json", tmp_path) == {"cold_lock_us": 7.1, "relock_us": 1.3}
    bench.run_scenarios = lambda path, folder: {"cold_lock_us": 7.1}
    with pytest.raises(MeasurementError, match="relock_us"):
        modelbench.scenarios(tmp_path / "p.json", tmp_path)


def test_nominal_is_written_from_a_tt_fit_only(tmp_path):
    source = tmp_path / "fit.json"
    source.write_text(synthetic(source="fit.measure at tt").to_json())
    target = tmp_path / "nominal.json"
    modelbench.write_nominal(source, target)
    written = Parameters.from_json(target.read_text())
    assert "python3 -m sbpll.modelbench --nominal" in written.source
    assert written.bands == synthetic().bands
    source.write_text(synthetic(corner="ss").to_json())
    with pytest.raises(ModelError, match="tt"):
        modelbench.write_nominal(source, target)
    source.write_text("{}")
    with pytest.raises(ModelError):
        modelbench.write_nominal(source, target)
    with pytest.raises(ModelError):
        modelbench.write_nominal(tmp_path / "absent.json", target)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main([]) == 1
    assert "model bench failed" in capsys.readouterr().err
