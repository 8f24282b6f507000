# =============================================================================
# test_divider.py  Divider command around the divider deck
# =============================================================================

import pytest

from sbpll.divider import divider_deck, figures, one_figure, report
from sbpll.edges import MeasurementError


class Corner:
    header = "/runs/tt/header.spice"
    netlist = "/runs/tt/cells.spice"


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


def test_one_figure_must_be_printed_exactly_once():
    assert one_figure(LOG, "band7_top_hz") == pytest.approx(1.56842e9)
    with pytest.raises(MeasurementError, match="0 times"):
        one_figure(LOG, "band6_top_hz")
    with pytest.raises(MeasurementError, match="2 times"):
        one_figure(LOG + "band7_top_hz = 1.6e9\n", "band7_top_hz")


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
# Deck
# -----------------------------------------------------------------------------

def test_deck_gets_the_corner_includes_and_band_7s_top():
    template = "* divider test\n.param ftest = {1.3*band7_top}\n.end\n"
    deck = divider_deck(Corner(), 1.56842e9, template).splitlines()
    assert deck[0] == "* divider test"
    assert deck[1:4] == [".include /runs/tt/header.spice", ".include /runs/tt/cells.spice",
                         ".param band7_top = 1.56842e+09"]


def test_a_deck_that_does_not_use_band_7s_top_fails():
    with pytest.raises(MeasurementError, match="exactly once"):
        divider_deck(Corner(), 1.5e9, "* divider test\n.param ftest = 2.1e9\n.end\n")


def test_a_dead_band_7_gives_no_test_frequency():
    with pytest.raises(MeasurementError, match="no test frequency"):
        divider_deck(Corner(), 0.0, "* divider test\n.param ftest = {1.3*band7_top}\n.end\n")


def test_the_project_deck_takes_band_7s_top():
    deck = divider_deck(Corner(), 1.5e9)
    assert ".param band7_top = 1.5e+09" in deck
