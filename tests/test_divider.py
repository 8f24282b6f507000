# =============================================================================
# test_divider.py  Divider command around the divider deck
# =============================================================================

import numpy as np
import pytest

from sbpll.divider import band7_task, band7_top, divider_task, figures, report
from sbpll import spice
from sbpll.edges import MeasurementError, read_table

VDD = 1.8


LOG = """
ta                  =  2.607680e-09
tb                  =  7.707380e-09
band7_top_hz = 1.56842e+09
N 16 at test: first edge delay 1.2E-09 s, ok 1
f_test_mhz = 2038.95
f_low_mhz = 300
miscounts = 0
miscounts_low = 0
delay_ps = 1234.5
iavg                =  -4.1e-04 from=  1.0e-08 to=  5.0e-08
power_uw = 738.2
duty_pct = 50.4
release_spread_periods = 0.93
"""


# -----------------------------------------------------------------------------
# Printed figures
# -----------------------------------------------------------------------------

def test_figures_of_a_known_log():
    found = dict(figures(LOG))
    assert found["band7_top_hz"] == pytest.approx(1.56842e9)
    assert found["release_spread_periods"] == pytest.approx(0.93)
    assert "iavg" not in found


def test_a_value_that_is_not_finite_fails():
    with pytest.raises(MeasurementError, match="band7_top_hz"):
        figures("band7_top_hz = nan\n")


def test_report_gives_the_test_frequency_over_band_7s_top():
    lines = report(1.56842e9, figures(LOG))
    values = dict(line.split(" = ") for line in lines)
    assert float(values["band7_top_mhz"]) == pytest.approx(1568.42)
    # 2038.95 MHz over 1568.42 MHz; a factor of 1/1.3 or a swapped ratio would miss by far
    assert float(values["f_test_ratio"]) == pytest.approx(1.3, abs=1e-3)
    assert float(values["release_spread_periods"]) == pytest.approx(0.93)
    assert "ta" not in values and "band7_top_hz" not in values


def test_report_without_the_miscount_fails():
    with pytest.raises(MeasurementError, match="miscounts 0 times"):
        report(1.5e9, figures(LOG.replace("miscounts = 0\n", "")))


# -----------------------------------------------------------------------------
# Band 7's top
# -----------------------------------------------------------------------------

def write_run(folder, index, freq_hz, clk_high=VDD):
    time = np.arange(0, 12e-9, 10e-12)
    diff = 0.8 * np.sin(2 * np.pi * freq_hz * time) if freq_hz else np.full_like(time, 1e-9)
    clk = np.convolve(np.where(diff > 0, clk_high, 0.0), np.ones(5) / 5, mode="same")
    np.savetxt(folder / f"band7_p{index}.txt", np.column_stack([time, diff, clk]))


def test_band7_top_is_the_fastest_point_in_either_order(tmp_path):
    for name, speeds in (("falling", (1.6e9, 1.2e9, 0.8e9)), ("rising", (0.8e9, 1.2e9, 1.6e9))):
        folder = tmp_path / name
        folder.mkdir()
        for index, speed in enumerate(speeds):
            write_run(folder, index, speed)
        assert band7_top(folder, VDD, points=3) == pytest.approx(1.6e9, rel=3e-3)


def test_band7_top_skips_a_point_where_d2s_does_not_toggle(tmp_path):
    write_run(tmp_path, 0, 1.6e9, clk_high=0.8 * VDD)
    write_run(tmp_path, 1, 1.2e9)
    assert band7_top(tmp_path, VDD, points=2) == pytest.approx(1.2e9, rel=3e-3)


def test_a_band_7_that_never_runs_fails(tmp_path):
    write_run(tmp_path, 0, None)
    write_run(tmp_path, 1, None)
    with pytest.raises(MeasurementError, match="does not oscillate"):
        band7_top(tmp_path, VDD, points=2)


def test_a_missing_or_garbled_band_7_table_fails(tmp_path):
    write_run(tmp_path, 0, 1.6e9)
    with pytest.raises(MeasurementError):
        band7_top(tmp_path, VDD, points=2)
    (tmp_path / "band7_p1.txt").write_text("0 0.1 x\n1e-9 0.2 1.8\n")
    with pytest.raises(MeasurementError):
        band7_top(tmp_path, VDD, points=2)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def test_divider_deck_is_filled_with_band_7s_top(setting, filled):
    values = filled(lambda: divider_task(setting, 1.56842e9), "divider")
    assert values == {"band7_top": "1.56842e+09"}


def test_a_dead_band_7_gives_no_test_frequency(setting):
    for top in (0.0, -1e9, float("nan")):
        with pytest.raises(MeasurementError, match="no test frequency"):
            divider_task(setting, top)


def test_band_7_deck_is_filled(setting, filled):
    values = filled(lambda: band7_task(setting), "divider_band7")
    # six points from 0.45 V to 1.05 V at 1.8 V
    assert values["points"] == "6"
    assert float(values["vc_low"]) == pytest.approx(0.45)
    assert float(values["vc_step"]) == pytest.approx(0.12)


def test_band_7_deck_runs_each_vctrl_point(stub_setting):
    # the stub ring's differential output follows VCTRL
    spice.run(*band7_task(stub_setting))
    for index in range(6):
        data = read_table(stub_setting.folder / "band7" / f"band7_p{index}.txt", 3)
        assert data[-1, 1] == pytest.approx(0.45 + 0.12 * index, abs=1e-6)
    assert not (stub_setting.folder / "band7" / "band7_p6.txt").exists()
