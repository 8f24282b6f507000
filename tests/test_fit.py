# =============================================================================
# test_fit.py  Fit measurements and the model bench against known answers
# =============================================================================

import math
import sys
import types
from dataclasses import replace

import numpy as np
import pytest

from sbpll import fit, model, modelbench, spice
from sbpll.edges import MeasurementError, read_table
from sbpll.model import ModelError, Parameters

from test_model import ID, R, Y, synthetic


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


def test_window_reads_the_settled_gain_of_a_lagging_ring(tmp_path):
    """The held tail copy follows a VBP step with about 3 ns of lag; kvbp is the settled gain."""
    tau = 3e-9
    time = np.arange(0, fit.STOP_NS * 1e-9, 2e-12)
    up, down = fit.STEP_UP_NS * 1e-9, fit.STEP_DOWN_NS * 1e-9
    vbp = np.where(time < up, 0.95, np.where(time < down, 0.97, 0.93))
    # a quarter of the shift at once (the loads), the rest with the tails' lag
    settled = np.where(time < up, 500e6, np.where(time < down, 440e6, 560e6))
    before = np.where(time < down, 500e6, 440e6)
    since = np.where(time < up, np.inf, np.where(time < down, time - up, time - down))
    frequency = settled + (before - settled) * 0.75 * np.exp(-since / tau)
    phase = 2 * np.pi * np.cumsum(frequency) * 2e-12
    table = np.column_stack([time, 0.4 * np.sin(phase), vbp, np.full_like(time, 0.8), np.full_like(time, 4e-3)])
    np.savetxt(tmp_path / "lag.txt", table)
    point = fit.oscillator_point(tmp_path / "lag.txt")
    assert point["kvbp"] == pytest.approx(-120e6 / 0.04, rel=0.03)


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
# Bias and pole tables
# -----------------------------------------------------------------------------

HEADER = "band point vbn vbp leak up1 dn1 up2 dn2 zlow"


def bias_row(band, point, up1=-3e-6, dn1=3e-6, up2=-5.4e-4, dn2=5.2e-4):
    return f"{band} {point} 0.83 0.75 5e-10 {up1} {dn1} {up2} {dn2} 250.0"


def bias_table(tmp_path, *rows, header=HEADER):
    path = tmp_path / "bias.txt"
    path.write_text("\n".join((header,) + rows) + "\n")
    return path


def test_bias_rows_are_keyed_by_band_and_point(tmp_path):
    path = bias_table(tmp_path, *(bias_row(band, point) for band in (3, 5) for point in range(2)))
    rows = fit.parse_bias(path, [3, 5], [0.5, 0.9])
    assert set(rows) == {(3, 0), (3, 1), (5, 0), (5, 1)}
    assert rows[5, 1]["vbp"] == 0.75
    assert rows[3, 0]["leak"] == 5e-10
    assert rows[3, 1]["zlow"] == 250.0


def test_bias_rows_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasurementError, match="gave points"):
        fit.parse_bias(bias_table(tmp_path, bias_row(3, 0)), [3], [0.5, 0.9])
    with pytest.raises(MeasurementError, match="not numbers"):
        fit.parse_bias(bias_table(tmp_path, bias_row(3, 0).replace("0.75", "0.75V")), [3], [0.5])
    with pytest.raises(MeasurementError, match="holds"):
        fit.parse_bias(bias_table(tmp_path, bias_row(3, 0) + " 1"), [3], [0.5])
    with pytest.raises(MeasurementError, match="header"):
        fit.parse_bias(bias_table(tmp_path, bias_row(3, 0), header="band point"), [3], [0.5])
    with pytest.raises(MeasurementError, match="cannot read"):
        fit.parse_bias(tmp_path / "absent.txt", [3], [0.5])


def test_pump_currents_and_polarity(tmp_path):
    row = fit.parse_bias(bias_table(tmp_path, bias_row(0, 0)), [0], [0.5])[0, 0]
    icp1, icp2 = fit.pump_currents(row)
    assert icp1 == pytest.approx(3e-6)
    assert icp2 == pytest.approx(5.3e-4)
    swapped = fit.parse_bias(bias_table(tmp_path, bias_row(0, 0, up1=3e-6, dn1=-3e-6)), [0], [0.5])[0, 0]
    with pytest.raises(MeasurementError, match="cp1 has the wrong polarity"):
        fit.pump_currents(swapped)


def test_pole_of_a_known_time_constant(tmp_path):
    resistance, tau = 262.0, 160e-12
    high = resistance / abs(1 + 2j * math.pi * fit.AC_HZ * tau)
    path = tmp_path / "pole.txt"
    path.write_text(f"band zlow zhigh\n4 {resistance} {high}\n6 {resistance} {resistance / 2}\n")
    poles = fit.parse_pole(path, [4, 6])
    assert poles[4] == pytest.approx(tau, rel=1e-6)
    assert poles[6] == pytest.approx(math.sqrt(3) / (2 * math.pi * fit.AC_HZ), rel=1e-6)
    with pytest.raises(MeasurementError, match="gave bands"):
        fit.parse_pole(path, [4])
    path.write_text(f"band zlow zhigh\n4 {resistance} {resistance * 1.0002}\n")
    assert fit.parse_pole(path, [4]) == {4: 0.0}
    path.write_text(f"band zlow zhigh\n4 {resistance} {resistance * 1.1}\n")
    with pytest.raises(MeasurementError, match="rises"):
        fit.parse_pole(path, [4])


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
# Decks
# -----------------------------------------------------------------------------

GRID = fit.vctrl_grid(1.8)


def test_bias_deck_is_filled(setting, filled):
    values = filled(lambda: fit.bias_task(setting, 5, GRID, setting.folder), "fit_bias")
    assert values == {"band": "5", "vc_first": "0.450000", "vc_step": "0.150000", "points": "5",
                      "ac_low": "1000000.0"}


def test_pole_deck_is_filled_with_the_bands_as_a_mask(setting, filled):
    values = filled(lambda: fit.pole_task(setting, [1, 4, 7], 0.75, setting.folder), "fit_pole")
    assert values == {"vctrl": "0.75000", "bands": "146", "ac_low": "1000000.0", "ac_high": "200000000.0"}
    assert fit.band_mask(range(8)) == 255 and fit.band_mask([0]) == 1


def test_oscillator_deck_is_filled_with_each_points_bias(setting, filled):
    bias = {(2, index): {"vbn": 0.5 + 0.01 * index, "vbp": 1.0 + 0.02 * index} for index in range(len(GRID))}
    values = filled(lambda: fit.oscillator_task(setting, bias, 2, GRID, setting.folder), "fit_oscillator")
    assert values["band"] == "2"
    assert [values[f"vbn{index}"] for index in range(5)] == ["0.500000", "0.510000", "0.520000", "0.530000", "0.540000"]
    assert [values[f"vbp{index}"] for index in range(5)] == ["1.000000", "1.020000", "1.040000", "1.060000", "1.080000"]
    assert (values["step_up"], values["step_down"], values["tstop"]) == ("14.0n", "30.0n", "46.0n")


def test_oscillator_deck_takes_five_points_only(setting):
    grid = fit.vctrl_grid(1.8, points=4)
    bias = {(2, index): {"vbn": 0.5, "vbp": 1.0} for index in range(4)}
    with pytest.raises(MeasurementError, match="vbn4"):
        fit.oscillator_task(setting, bias, 2, grid, setting.folder)


def test_stop_deck_is_filled(setting, filled):
    values = filled(lambda: fit.stop_task(setting, 3, 0.55, 0.75, setting.folder), "fit_stop")
    # from 0.75 V to 1.45 V at 8 mV/ns after 6 ns, then 2 ns more
    assert values == {"band": "3", "vbn": "0.550000", "vbp_start": "0.750000", "ramp_start": "6.0n",
                      "ramp_end": "93.500n", "vbp_top": "1.450000", "tstep": "25p", "tstop": "95.500n"}


def test_edge_and_filter_decks_are_filled(setting, filled):
    assert filled(lambda: fit.pfd_task(setting, setting.folder), "fit_pfd") == {"vctrl": "0.75"}
    values = filled(lambda: fit.divider_task(setting, setting.folder), "fit_divider")
    assert float(values["period"]) == pytest.approx(1 / 700e6) and values["divide"] == "16"
    assert filled(lambda: fit.preset_task(setting, setting.folder), "fit_preset") == {}
    assert filled(lambda: fit.c1_task(setting, setting.folder), "fit_c1") == {"vctrl": "0.75", "ac_low": "1000000.0"}


def test_preset_voltage_goes_through_the_benchs_own_runner(setting):
    seen = []

    def run(tasks):
        seen.extend(task[2] for task in tasks)
        return [types.SimpleNamespace(log="preset      0.7987\n", cpu_s=1.5)]

    assert fit.preset_voltage(setting, run) == (0.7987, 1.5)
    assert seen == ["preset"]
    with pytest.raises(MeasurementError, match="0 values of preset"):
        fit.preset_voltage(setting, lambda tasks: [types.SimpleNamespace(log="", cpu_s=0.0)])


def test_bias_deck_steps_vctrl_over_the_grid_in_its_band(stub_setting):
    # the stub's vbn follows VCTRL and VBP sees 8 kohm over 1 + band
    spice.run(*fit.bias_task(stub_setting, 5, GRID, stub_setting.folder))
    rows = fit.parse_bias(stub_setting.folder / "bias.txt", [5], GRID)
    assert [rows[5, index]["vbn"] for index in range(5)] == pytest.approx(GRID, abs=1e-6)
    assert all(rows[5, index]["zlow"] == pytest.approx(8000 / 6, rel=1e-4) for index in range(5))


def test_pole_deck_runs_the_masked_bands_only(stub_setting):
    spice.run(*fit.pole_task(stub_setting, [1, 4, 6], 0.75, stub_setting.folder))
    rows = fit.read_rows(stub_setting.folder / "pole.txt", ("band", "zlow", "zhigh"), 1)
    assert sorted(rows) == [1, 4, 6]
    for band, row in rows.items():
        assert row["zlow"] == pytest.approx(8000 / (1 + band), rel=1e-4)
        assert row["zhigh"] == pytest.approx(row["zlow"], rel=1e-4)


def test_oscillator_deck_holds_each_points_bias_and_steps_vbp(stub_setting):
    bias = {(3, index): {"vbn": 0.5 + 0.01 * index, "vbp": 1.0 + 0.02 * index} for index in range(len(GRID))}
    spice.run(*fit.oscillator_task(stub_setting, bias, 3, GRID, stub_setting.folder))
    for index in range(len(GRID)):
        data = read_table(stub_setting.folder / f"oscillator_b3_p{index}.txt", 5)
        time, vbp_ring, vbn = data[:, 0], data[:, 2], data[:, 3]
        assert time[-1] == pytest.approx(fit.STOP_NS * 1e-9)
        assert vbn == pytest.approx(0.5 + 0.01 * index)
        # VBP rises by the step between the step times and falls below its value after
        held = 1.0 + 0.02 * index
        for at_ns, expected in ((10, held), (20, held + fit.VBP_STEP_V), (40, held - fit.VBP_STEP_V)):
            assert np.interp(at_ns * 1e-9, time, vbp_ring) == pytest.approx(expected, abs=1e-6)


# -----------------------------------------------------------------------------
# Model bench
# -----------------------------------------------------------------------------

OPEN = {band: (0.0, 2.0) for band in range(model.BANDS)}


def test_sweep_picks_the_worst_band_in_either_order():
    # band 4 alone has twice the VBP gain, so its loop is the widest and the most damped
    base = synthetic()
    for band in (4, 3):
        bands = list(base.bands)
        bands[band] = replace(bands[band], kvbp_hz_per_v=tuple(2 * value for value in bands[band].kvbp_hz_per_v))
        worst = modelbench.sweep(Parameters(**{**base.__dict__, "bands": tuple(bands)}), OPEN)
        assert worst["window"]["ref_over_bw_min"]["band"] == band
        assert worst["window"]["ref_over_bw_max"]["band"] != band
        assert worst["window"]["peaking_db"]["band"] != band
        assert worst["window"]["ref_over_bw_min"]["ratio"] < worst["window"]["ref_over_bw_max"]["ratio"]


def test_sweep_keeps_unstable_points_apart():
    base = synthetic()
    bands = list(base.bands)
    bands[6] = replace(bands[6], kvbp_hz_per_v=(2e8,) * 5)
    worst = modelbench.sweep(Parameters(**{**base.__dict__, "bands": tuple(bands)}), OPEN)
    assert worst["unstable"] and {point["band"] for point in worst["unstable"]} == {6}
    assert all(worst["window"][name]["band"] != 6 for name in ("ref_over_bw_min", "ref_over_bw_max", "peaking_db"))


def test_sweep_lists_the_uncovered_divide_ratios():
    worst = modelbench.sweep(synthetic(), OPEN)
    # the lines span 322 to 1260 MHz over the grid, so every N is reached
    assert worst["uncovered"] == []
    narrow = synthetic()
    bands = tuple(replace(curve, f_hz=tuple(f + 400e6 for f in curve.f_hz)) for curve in narrow.bands)
    worst = modelbench.sweep(Parameters(**{**narrow.__dict__, "bands": bands}), OPEN)
    # 400 MHz higher, band 0 reaches down to 470 MHz only
    assert worst["uncovered"] == [16, 17, 18]


def test_rows_read_the_window_and_the_grid_is_printed_apart():
    # band 7 has the weakest VBP gain, so it is the grid's narrowest loop until the window drops it
    base = synthetic()
    bands = list(base.bands)
    bands[7] = replace(bands[7], kvbp_hz_per_v=tuple(value / 2 for value in bands[7].kvbp_hz_per_v))
    parameters = Parameters(**{**base.__dict__, "bands": tuple(bands)})
    shut = {**OPEN, 7: None}
    worst = modelbench.sweep(parameters, shut)
    assert worst["grid"]["ref_over_bw_max"]["band"] == 7
    assert worst["window"]["ref_over_bw_max"]["band"] != 7
    assert worst["window"]["ref_over_bw_max"]["ratio"] < worst["grid"]["ref_over_bw_max"]["ratio"]
    assert all(not point["in_window"] for point in worst["points"] if point["band"] == 7)


def test_window_top_is_the_stop_less_the_kick_and_margin():
    parameters = synthetic()
    kick = Y * ID * R
    assert model.kick(parameters, 4, 0.7) == pytest.approx(kick)
    assert modelbench.window_top(parameters, 4, 1.2) == pytest.approx(1.2 - kick - 0.1, abs=1e-6)
    assert modelbench.window_top(parameters, 4, 0.45 + kick + 0.09) is None
    windows = modelbench.windows(parameters, {band: 1.0 + 0.01 * band for band in range(8)})
    assert windows[0] == pytest.approx((0.45, 1.0 - kick - 0.1), abs=1e-6)
    assert windows[7][1] > windows[0][1]
    with pytest.raises(ModelError, match="no stop point"):
        modelbench.windows(parameters, {0: 1.0})


@pytest.mark.parametrize("counts, chosen", [
    # band 3 counts 14, band 4 counts 17: band 4 is nearer
    ((12, 13, 14, 14, 17, 18, 19, 20), {4}),
    # band 3 counts 15, band 4 counts 18: band 3 is nearer
    ((12, 13, 14, 15, 18, 19, 20, 21), {3}),
    # 15 against 17 is a tie, which keeps the lower band
    ((12, 13, 14, 15, 17, 18, 19, 20), {3}),
    # every band slow keeps band 7, every band fast keeps band 0
    ((1, 2, 3, 4, 5, 6, 7, 8), {7}),
    ((20, 21, 22, 23, 24, 25, 26, 27), {0}),
    # band 6 counts 15.5, read as 15 or 16: as 15 the search ends in band 6 and as 16 in
    # band 5 (14 or 15) against band 6, and band 7's 17 or 18 is never nearer
    ((8, 9, 10, 11, 12, 14.2, 15.5, 17.1), {5, 6}),
])
def test_search_choices_follow_the_controller(counts, chosen):
    assert modelbench.search_choices(counts) == chosen


def test_search_choices_refuse_garbled_counts():
    for counts in ((16,) * 7, (16,) * 7 + (math.nan,), (16,) * 7 + (-1,)):
        with pytest.raises(ModelError):
            modelbench.search_choices(counts)


def test_preset_counts_of_the_synthetic_bands():
    # band 4 runs 850 MHz at the 0.7 V preset, 16 * 850 / 700 edges at N = 28
    counts = modelbench.preset_counts(synthetic(), 28)
    assert counts[4] == pytest.approx(16 * 850 / 700)
    assert counts[0] < counts[7]


def test_search_outside_the_window_is_listed():
    parameters = synthetic()
    choice = min(modelbench.search_choices(modelbench.preset_counts(parameters, 28)))
    vctrl = model.lock_point(parameters, choice, 28)
    assert modelbench.search_outside(parameters, OPEN) == []
    below = {**OPEN, choice: (0.45, vctrl - 0.01)}
    outside = modelbench.search_outside(parameters, below)
    assert (choice, 28) in [(point["band"], point["divide"]) for point in outside]
    assert all(point["band"] == choice and point["vctrl"] > vctrl - 0.01 for point in outside)
    worst = modelbench.sweep(parameters, below)
    assert worst["outside"] == outside


# -----------------------------------------------------------------------------
# Stop point
# -----------------------------------------------------------------------------

def ramp_table(path, frequency_of, start=0.8, rate=0.008, stop_ns=80.0, vdd=1.8):
    """d2s's clock while VBP ramps from start, its frequency a function of VBP."""
    time = np.arange(0, stop_ns * 1e-9, 5e-12)
    vbp = np.where(time < fit.RAMP_START_NS * 1e-9, start, start + rate * (time * 1e9 - fit.RAMP_START_NS))
    frequency = np.array([frequency_of(value) for value in vbp])
    phase = np.cumsum(frequency) * 5e-12
    clock = np.where(np.mod(phase, 1.0) < 0.5, vdd, 0.0)
    np.savetxt(path, np.column_stack([time, vbp, clock]))
    return path


def test_stop_where_the_clock_falls_below_the_floor(tmp_path):
    # 300 MHz at 0.8 V, 1 GHz/V less, so 133.3 MHz at 0.967 V
    path = ramp_table(tmp_path / "stop.txt", lambda vbp: max(300e6 - 1e9 * (vbp - 0.8), 0.0))
    assert fit.STOP_HZ == pytest.approx(133.3e6, rel=1e-3)
    assert fit.parse_stop(path, 1.8) == pytest.approx(0.8 + (300e6 - fit.STOP_HZ) / 1e9, abs=0.01)


def test_stop_of_a_clock_that_quits_is_its_last_edge(tmp_path):
    path = ramp_table(tmp_path / "stop.txt", lambda vbp: 400e6 if vbp < 1.0 else 0.0)
    assert fit.parse_stop(path, 1.8) == pytest.approx(1.0, abs=0.02)


def test_stop_fails_when_the_ramp_misses_it(tmp_path):
    with pytest.raises(MeasurementError, match="at the ramp's top"):
        fit.parse_stop(ramp_table(tmp_path / "fast.txt", lambda vbp: 500e6), 1.8)
    with pytest.raises(MeasurementError, match="at the ramp's start"):
        fit.parse_stop(ramp_table(tmp_path / "slow.txt", lambda vbp: 100e6), 1.8)
    (tmp_path / "garbled.txt").write_text("0 0.8 0\n1e-9 0.8 x\n")
    with pytest.raises(MeasurementError):
        fit.parse_stop(tmp_path / "garbled.txt", 1.8)
    with pytest.raises(MeasurementError):
        fit.parse_stop(tmp_path / "absent.txt", 1.8)


def test_scenarios_wait_for_the_logic_bench(monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(sys.modules, "sbpll.logicbench", None)
    monkeypatch.setattr(modelbench.importlib, "import_module", lambda name: (_ for _ in ()).throw(
        ModuleNotFoundError(name=name)))
    assert modelbench.scenarios(tmp_path / "p.json", tmp_path) == {}
    assert "not printed" in capsys.readouterr().err


SEARCHES = {"low": ((12, 13, 14, 14, 17, 18, 19, 20), 4), "high": ((12, 13, 14, 15, 18, 19, 20, 21), 3)}


def test_scenarios_need_both_figures(monkeypatch, tmp_path):
    bench = types.SimpleNamespace(BenchError=RuntimeError, run_scenarios=lambda path, folder: {
        "cold_lock_us": 7.1, "relock_us": 1.3, "searches": SEARCHES})
    monkeypatch.setattr(modelbench.importlib, "import_module", lambda name: bench)
    assert modelbench.scenarios(tmp_path / "p.json", tmp_path) == {"cold_lock_us": 7.1, "relock_us": 1.3,
                                                                   "search_mismatches": 0}
    bench.run_scenarios = lambda path, folder: {"cold_lock_us": 7.1, "searches": SEARCHES}
    with pytest.raises(MeasurementError, match="relock_us"):
        modelbench.scenarios(tmp_path / "p.json", tmp_path)


def test_search_mismatches_name_the_cold_starts_that_disagree():
    assert modelbench.search_mismatches(SEARCHES) == []
    swapped = {"low": (SEARCHES["low"][0], 3), "high": (SEARCHES["high"][0], 4)}
    assert modelbench.search_mismatches(swapped) == ["high", "low"]
    assert modelbench.search_mismatches({**SEARCHES, "low": (SEARCHES["low"][0], 3)}) == ["low"]
    with pytest.raises(MeasurementError):
        modelbench.search_mismatches({})


def test_nominal_is_written_from_a_tt_fit_only(tmp_path):
    source = tmp_path / "fit.json"
    source.write_text(synthetic(source="fit.measure at tt").to_json())
    target = tmp_path / "nominal.json"
    modelbench.write_fit(source, target, corner="tt")
    written = Parameters.from_json(target.read_text())
    assert "python3 -m sbpll.modelbench --nominal" in written.source
    assert written.bands == synthetic().bands
    source.write_text(synthetic(corner="ss").to_json())
    with pytest.raises(ModelError, match="tt"):
        modelbench.write_fit(source, target, corner="tt")
    source.write_text("{}")
    with pytest.raises(ModelError):
        modelbench.write_fit(source, target, corner="tt")
    with pytest.raises(ModelError):
        modelbench.write_fit(tmp_path / "absent.json", target, corner="tt")


def test_corner_fit_names_its_corner_and_generator(tmp_path):
    source = tmp_path / "fit.json"
    source.write_text(synthetic(corner="ss", source="fit.measure at ss").to_json())
    target = tmp_path / "model_fit_ss.json"
    assert modelbench.main(["--fit", str(source), str(target)]) == 0
    written = Parameters.from_json(target.read_text())
    assert written.corner == "ss"
    assert "--fit" in written.source and "--corner ss" in written.source
    assert modelbench.main(["--fit", str(tmp_path / "absent.json"), str(target)]) == 1


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main([]) == 1
    assert "model bench failed" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Combining the points
# -----------------------------------------------------------------------------

FIXED = {"pfd_reset_s": 0.9e-9, "divider_delay_s": 0.6e-9, "vctrl_preset_v": 0.73, "c1_f": 22.8e-12}


def measured(bands, leaks=None, stopped=()):
    grid = [0.5, 0.7, 0.9]
    bias, points = {}, {}
    for band in bands:
        for index, vctrl in enumerate(grid):
            leak = (leaks or {}).get((band, index), 1e-10)
            bias[band, index] = {"leak": leak, "up1": -3e-6, "dn1": 3e-6, "up2": -5e-4, "dn2": 5e-4,
                                 "zlow": 250.0 + band}
            points[band, index] = None if (band, index) in stopped else {
                "f": (1000e6 - 300e6 * index) * (1 + band / 10), "id": 1e-3, "kvbp": -1e9}
    return grid, bias, points


def test_combine_takes_mean_ratios_and_fills_bands_from_the_nearest():
    grid, bias, points = measured([2, 6], stopped={(6, 2)})
    parameters = fit.combine("tt", 1.8, grid, bias, points, {2: 1e-10, 6: 3e-10}, FIXED, "test")
    assert parameters.x == pytest.approx(0.003)
    assert parameters.y == pytest.approx(0.5)
    assert parameters.bands[0] == parameters.bands[2] == parameters.bands[4]
    assert parameters.bands[5] == parameters.bands[7] == parameters.bands[6]
    assert parameters.bands[6].vctrl_v == (0.5, 0.7)
    assert parameters.bands[2].r_ohm == (252.0, 252.0, 252.0)
    assert parameters.tau_vbp_s == pytest.approx(2e-10)
    assert parameters.c1_f == 22.8e-12


def test_combine_keeps_each_bands_leakage_at_each_point():
    leaks = {(3, 0): 8e-9, (3, 1): 2e-9, (5, 0): -1e-9}
    grid, bias, points = measured([3, 5], leaks, stopped={(5, 2)})
    parameters = fit.combine("ss", 1.71, grid, bias, points, {3: 1e-10, 5: 1e-10}, FIXED, "test")
    assert parameters.bands[3].leak_a == (8e-9, 2e-9, 1e-10)
    # a point where the ring stopped has no frequency, so its leakage is dropped with it
    assert parameters.bands[5].leak_a == (-1e-9, 1e-10)
    for order in ((3, 8e-9), (5, -9e-9)):
        worst = {**leaks, (order[0], 1): order[1]}
        grid, bias, points = measured([3, 5], worst)
        parameters = fit.combine("ss", 1.71, grid, bias, points, {3: 1e-10, 5: 1e-10}, FIXED, "test")
        assert model.worst_leakage(parameters) == max(worst.values(), key=abs)


def test_combine_refuses_a_band_that_barely_oscillates():
    grid, bias, points = measured([1], stopped={(1, 1), (1, 2)})
    with pytest.raises(MeasurementError, match="band 1"):
        fit.combine("tt", 1.8, grid, bias, points, {1: 1e-10}, FIXED, "test")
