# =============================================================================
# test_loop.py  Loop bench pieces and the sampled gains
# =============================================================================

import pytest

from sbpll import loop, loopgain, spice
from sbpll.edges import MeasurementError


# -----------------------------------------------------------------------------
# Sampled gains
# -----------------------------------------------------------------------------

def test_gains_of_known_values():
    # 1 GHz/V, 7 uA, 770 uA, 250 ohm, 23 pF at 700 MHz from 25 MHz
    a, b = loopgain.gains(-1e9, 7e-6, 770e-6, 250, 23e-12, 700e6, 25e6)
    assert a == pytest.approx(0.275, rel=1e-3)
    assert b == pytest.approx(7e-6 * 1e9 / (23e-12 * 700e6 * 25e6), rel=1e-9)
    assert b == pytest.approx(0.01739, rel=1e-3)


def test_gains_do_not_swap_the_pumps():
    a, b = loopgain.gains(1e9, 770e-6, 7e-6, 250, 23e-12, 700e6, 25e6)
    assert a == pytest.approx(0.0025, rel=1e-3)
    assert b > 1


def test_gains_scale_with_c1():
    _, small = loopgain.gains(1e9, 7e-6, 770e-6, 250, 23e-12, 700e6, 25e6)
    _, large = loopgain.gains(1e9, 7e-6, 770e-6, 250, 46e-12, 700e6, 25e6)
    assert small == pytest.approx(2 * large)


def test_gains_refuse_missing_values():
    with pytest.raises(MeasurementError):
        loopgain.gains(1e9, 0, 770e-6, 250, 23e-12, 700e6, 25e6)
    with pytest.raises(MeasurementError):
        loopgain.gains(float("nan"), 7e-6, 770e-6, 250, 23e-12, 700e6, 25e6)


def test_effective_cb_inverts_the_plan_formula():
    # b = x N CB / C1 with x = 0.0067, N = 28, CB = 2 pF, C1 = 23 pF
    b = 0.0067 * 28 * 2e-12 / 23e-12
    assert loopgain.effective_cb(b, 0.0067, 28, 23e-12) == pytest.approx(2e-12)
    with pytest.raises(MeasurementError):
        loopgain.effective_cb(b, 0, 28, 23e-12)


def test_parse_takes_one_value_of_each_name():
    text = "Circuit\nid = 9.18e-04\nicp1_up = -6.09e-06\n"
    assert loopgain.parse(text, ("id", "icp1_up")) == {"id": 9.18e-4, "icp1_up": -6.09e-6}


def test_parse_fails_on_missing_twice_or_garbled():
    with pytest.raises(MeasurementError):
        loopgain.parse("id = 1\n", ("id", "r"))
    with pytest.raises(MeasurementError):
        loopgain.parse("r = 1\nr = 2\n", ("r",))
    with pytest.raises(MeasurementError):
        loopgain.parse("r = nan-ish\n", ("r",))


# -----------------------------------------------------------------------------
# Deck pieces
# -----------------------------------------------------------------------------

def test_core_swaps_exactly_the_named_blocks():
    text = loop.core_text(("ring", "divider"))
    assert "ring_model" in text and "divider_model" in text
    assert " pfd\n" in text and "pfd_model" not in text
    assert loop.core_text(()) == (spice.ROOT / "spice" / "sbpll_core.spice").read_text()


def test_core_refuses_an_unknown_block():
    with pytest.raises(MeasurementError):
        loop.core_text(("nokit",))


def test_band_sources_follow_the_code():
    text = loop.band_sources(6, 1.8)
    assert "vband0 band0 0 0" in text
    assert "vband1 band1 0 1.8" in text
    assert "vband2 band2 0 1.8" in text


def test_setting_needs_signoff_environment(tmp_path):
    with pytest.raises(MeasurementError):
        spice.Setting({})
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}
    with pytest.raises(MeasurementError):
        spice.Setting(environment)
    netlist.write_text("* cells\n")
    assert spice.Setting(environment).vdd == 1.8
    with pytest.raises(MeasurementError):
        spice.Setting(dict(environment, SIGNOFF_VDD="high"))


def test_failed_ngspice_run_gives_nothing(tmp_path):
    with pytest.raises(MeasurementError):
        spice.run("* broken\nx1 a b nokit_cell\n.tran 1n 10n\n.end\n", tmp_path, "broken")


def test_clean_ngspice_run_returns_its_log(tmp_path):
    text = spice.run("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.control\nrun\nprint v(b)\n.endc\n.end\n",
                     tmp_path, "clean")
    assert "v(b) = 5.0" in text
