# =============================================================================
# test_tuning.py  Tuning-curve measurement of the oscillator core
# =============================================================================

import numpy as np
import pytest

from sbpll.tuning import (COLUMNS, TuningError, band_span, dead_low_points, figures, find_hole, frequency,
                          full_swing_rises, load_folder, main, overlap_pct, read_point)

VDD = 1.8


def waveform(freq_hz, stop=16e-9, step=10e-12, amplitude=0.8):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * freq_hz * time)


def converter(diff, low=0.0, high=VDD):
    """d2s output for a ring waveform: high while diff is positive, with 50 ps edges at 10 ps steps."""
    square = np.where(diff > 0, high, low)
    return np.convolve(square, np.ones(5) / 5, mode="same")


def write_point(folder, band, index, freq_hz, vctrl, vdd=VDD, ring_a=4e-3, clk_high=VDD):
    time, diff = waveform(freq_hz if freq_hz else 1e9)
    if not freq_hz:
        diff = np.full_like(time, 0.01)
    clk = converter(diff, high=clk_high)
    rows = np.column_stack([time, diff, np.full_like(time, vctrl), np.full_like(time, 0.8),
                            np.full_like(time, vctrl + 0.005), np.full_like(time, ring_a),
                            np.full_like(time, 1e-3), np.full_like(time, 0.9e-3), np.full_like(time, vdd), clk])
    path = folder / f"tune_b{band:03b}_p{index}.txt"
    lines = [" ".join(COLUMNS)] + [" ".join("%.7e" % value for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_bands(folder, curves):
    """curves: {band: [(vctrl, f_mhz or None), ...]}"""
    for band, points in curves.items():
        for index, (vctrl, f_mhz) in enumerate(points):
            write_point(folder, band, index, f_mhz * 1e6 if f_mhz else None, vctrl)


def linear_bands(shift=0.0):
    curves = {}
    for band in range(8):
        top = 900 + 60 * band + shift
        curves[band] = [(v, top - 1000 * (v - 0.45)) for v in (0.45, 0.65, 0.85, 1.05)]
    return curves


# -----------------------------------------------------------------------------
# One waveform
# -----------------------------------------------------------------------------

def test_frequency_of_a_known_sine():
    time, diff = waveform(523e6)
    assert frequency(time, diff, converter(diff), VDD) == pytest.approx(523e6, rel=2e-3)


def test_frequency_is_not_doubled_by_falling_crossings():
    time, diff = waveform(330e6)
    assert frequency(time, diff, converter(diff), VDD) == pytest.approx(330e6, rel=2e-3)


def test_a_ring_that_does_not_swing_gives_none():
    time, diff = waveform(600e6, amplitude=0.05)
    assert frequency(time, diff, converter(diff), VDD) is None


def test_a_run_shorter_than_the_settling_fails():
    time, diff = waveform(600e6, stop=3e-9)
    with pytest.raises(TuningError, match="settling"):
        frequency(time, diff, converter(diff), VDD)


# -----------------------------------------------------------------------------
# d2s toggling rail to rail
# -----------------------------------------------------------------------------

def test_full_swing_edges_of_a_known_clock():
    time, diff = waveform(500e6)
    # 16 ns at 500 MHz holds 8 rising edges, and the first, at 0 s, has no low level before it
    assert full_swing_rises(converter(diff), VDD) == 7


def test_a_clock_that_stops_short_of_the_high_rail_gives_none():
    time, diff = waveform(500e6)
    assert frequency(time, diff, converter(diff, high=0.85 * VDD), VDD) is None


def test_a_clock_that_stops_short_of_the_low_rail_gives_none():
    time, diff = waveform(500e6)
    assert frequency(time, diff, converter(diff, low=0.15 * VDD), VDD) is None


def test_a_clock_that_misses_every_other_cycle_gives_none():
    time, diff = waveform(500e6)
    halved = converter(np.sin(np.pi * 500e6 * time))
    assert frequency(time, diff, halved, VDD) is None


def test_a_clock_stuck_high_gives_none():
    time, diff = waveform(500e6)
    assert frequency(time, diff, np.full_like(time, VDD), VDD) is None


def test_a_missing_supply_fails():
    time, diff = waveform(500e6)
    with pytest.raises(TuningError, match="rail"):
        frequency(time, diff, converter(diff), 0.0)


# -----------------------------------------------------------------------------
# Bands
# -----------------------------------------------------------------------------

def test_overlap_of_two_known_bands_in_both_orders():
    low, high = (300.0, 700.0), (500.0, 1100.0)
    assert overlap_pct(low, high) == pytest.approx(50.0)
    assert overlap_pct(high, low) == pytest.approx(50.0)


def test_a_gap_between_bands_is_negative():
    assert overlap_pct((300.0, 500.0), (600.0, 900.0)) == pytest.approx(-50.0)


def test_band_span_skips_points_that_do_not_oscillate():
    points = [{"f_mhz": 800.0}, {"f_mhz": None}, {"f_mhz": 350.0}]
    assert band_span(points) == (350.0, 800.0)


def test_band_span_picks_the_ends_in_either_order():
    rising = [{"f_mhz": 350.0}, {"f_mhz": 500.0}, {"f_mhz": 800.0}]
    assert band_span(rising) == (350.0, 800.0)
    assert band_span(rising[::-1]) == (350.0, 800.0)


def test_a_band_that_never_oscillates_fails():
    with pytest.raises(TuningError, match="never oscillated"):
        band_span([{"f_mhz": None}, {"f_mhz": None}])


def test_figures_from_synthetic_tables(tmp_path):
    write_bands(tmp_path, linear_bands())
    values = dict(figures(load_folder(tmp_path)))
    assert values["f_low_mhz"] == pytest.approx(300.0, rel=3e-3)
    assert values["f_high_mhz"] == pytest.approx(1320.0, rel=3e-3)
    # adjacent spans are 600 MHz wide and 60 MHz apart
    assert values["overlap_pct"] == pytest.approx(90.0, abs=0.5)
    assert values["vctrl_700_v"] == pytest.approx(0.65 + (900 + 60 * values["band_700"] - 700 - 200) / 1000, abs=2e-3)
    assert values["kvco_700_mhz_per_v"] == pytest.approx(-1000.0, rel=1e-2)
    assert values["id_700_ua"] == pytest.approx(1000.0)


def test_least_overlap_is_found_whichever_pair_holds_it(tmp_path):
    curves = linear_bands()
    curves[5] = [(v, f + 400) for v, f in curves[5]]
    write_bands(tmp_path, curves)
    values = dict(figures(load_folder(tmp_path)))
    # band 5 moved up by 400 MHz: with band 4 it shares 140 of 600 MHz
    assert values["overlap_pct"] == pytest.approx(100.0 * 140 / 600, abs=0.5)


def test_least_overlap_is_found_at_either_end_of_the_range(tmp_path):
    # the same 140 MHz overlap, once between bands 1 and 2 and once between 5 and 6
    for moved in (2, 6):
        folder = tmp_path / f"moved{moved}"
        folder.mkdir()
        curves = linear_bands()
        for band in range(moved, 8):
            curves[band] = [(v, f + 400) for v, f in curves[band]]
        write_bands(folder, curves)
        values = dict(figures(load_folder(folder)))
        assert values["overlap_pct"] == pytest.approx(100.0 * 140 / 600, abs=0.5)


def test_lowest_and_highest_bands_set_the_range_in_either_vctrl_order(tmp_path):
    curves = linear_bands()
    curves = {band: points[::-1] for band, points in curves.items()}
    write_bands(tmp_path, curves)
    values = dict(figures(load_folder(tmp_path)))
    assert values["f_low_mhz"] == pytest.approx(300.0, rel=3e-3)
    assert values["f_high_mhz"] == pytest.approx(1320.0, rel=3e-3)


# -----------------------------------------------------------------------------
# Holes
# -----------------------------------------------------------------------------

def test_a_band_that_does_not_start_at_the_bottom_of_vctrl_is_counted_not_a_hole():
    points = [{"vctrl": 0.45, "f_mhz": None}, {"vctrl": 0.57, "f_mhz": None}, {"vctrl": 0.69, "f_mhz": 900.0},
              {"vctrl": 0.81, "f_mhz": 600.0}, {"vctrl": 0.93, "f_mhz": None}]
    assert find_hole(points) is None
    assert dead_low_points(points) == 2


def test_dead_low_points_are_summed_over_bands(tmp_path):
    curves = linear_bands()
    curves[4][0] = (curves[4][0][0], None)
    curves[7][0] = (curves[7][0][0], None)
    curves[7][1] = (curves[7][1][0], None)
    write_bands(tmp_path, curves)
    values = dict(figures(load_folder(tmp_path)))
    assert values["dead_low_points"] == 3
    # band 7's top is read where d2s still toggles, at 0.85 V
    assert values["f_high_mhz"] == pytest.approx(1320.0 - 400.0, rel=3e-3)


def test_find_hole_between_running_points():
    points = [{"vctrl": 0.45, "f_mhz": 900.0}, {"vctrl": 0.6, "f_mhz": None}, {"vctrl": 0.75, "f_mhz": 600.0}]
    assert find_hole(points) == 0.6


def test_a_stop_at_the_end_of_the_range_is_no_hole():
    points = [{"vctrl": 0.45, "f_mhz": 900.0}, {"vctrl": 0.6, "f_mhz": 700.0}, {"vctrl": 0.75, "f_mhz": None},
              {"vctrl": 0.9, "f_mhz": None}]
    assert find_hole(points) is None


def test_a_hole_in_a_band_fails(tmp_path, capsys):
    curves = linear_bands()
    curves[5][2] = (curves[5][2][0], None)
    write_bands(tmp_path, curves)
    assert main([str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert "f_low_mhz" not in output.out
    assert "band 5 has a hole at VCTRL 0.850" in output.err


def test_a_converter_that_does_not_toggle_inside_a_band_is_a_hole(tmp_path):
    write_bands(tmp_path, linear_bands())
    vctrl, f_mhz = linear_bands()[2][1]
    write_point(tmp_path, 2, 1, f_mhz * 1e6, vctrl, clk_high=0.8 * VDD)
    with pytest.raises(TuningError, match="band 2 has a hole at VCTRL 0.650"):
        figures(load_folder(tmp_path))


def test_a_dead_band_voids_every_figure(tmp_path, capsys):
    curves = linear_bands()
    curves[3] = [(v, None) for v, _ in curves[3]]
    write_bands(tmp_path, curves)
    assert main([str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert "f_low_mhz" not in output.out
    assert "never oscillated" in output.err


# -----------------------------------------------------------------------------
# Missing or garbled input
# -----------------------------------------------------------------------------

def test_an_empty_folder_fails(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    assert "no tuning tables" in capsys.readouterr().err


def test_a_missing_band_fails(tmp_path):
    curves = linear_bands()
    del curves[6]
    write_bands(tmp_path, curves)
    with pytest.raises(TuningError, match="band 6"):
        load_folder(tmp_path)


def test_a_garbled_table_fails(tmp_path):
    path = write_point(tmp_path, 0, 0, 500e6, 0.6)
    text = path.read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    path.write_text("\n".join(text))
    with pytest.raises(TuningError, match="not a number"):
        read_point(path)


def test_a_table_without_the_clock_column_fails(tmp_path):
    path = write_point(tmp_path, 0, 0, 500e6, 0.6)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    with pytest.raises(TuningError, match="columns"):
        read_point(path)


def test_a_table_with_wrong_columns_fails(tmp_path):
    path = write_point(tmp_path, 0, 0, 500e6, 0.6)
    path.write_text(path.read_text().replace("v(vbn)", "v(vbx)", 1))
    with pytest.raises(TuningError, match="columns"):
        read_point(path)


def test_an_empty_table_fails(tmp_path):
    path = tmp_path / "tune_b000_p0.txt"
    path.write_text("")
    with pytest.raises(TuningError, match="empty"):
        read_point(path)
