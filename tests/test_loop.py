# =============================================================================
# test_loop.py  Loop bench pieces and the sampled gains
# =============================================================================

import math
import sys
import types

import numpy as np
import pytest

from sbpll import loop, loopgain, spice
from sbpll.edges import MeasurementError

PERIOD = 40e-9
RELEASE = 10e-9
VDD = 1.8


# -----------------------------------------------------------------------------
# Sampled gains
# -----------------------------------------------------------------------------


def signoff_files(tmp_path, vdd, corner):
    """A header, a netlist and the environment that signoff gives a bench."""
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_VDD": vdd, "SIGNOFF_CORNER": corner}
    return header, netlist, environment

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


def test_gain_deck_is_filled(setting, filled):
    point = {"band": 6, "vctrl": 0.7125, "vbp": 1.0375, "f": 560e6}
    values = filled(lambda: loopgain.gain_task(setting, point), "loopgain")
    assert values == {"band": "6", "vctrl": "0.7125", "vbp": "1.0375", "ac_hz": "1000000.0"}


def test_gain_deck_reads_both_pumps_both_ways_c1_and_r(stub_setting):
    # each stub pump sinks 10 uA with UP on and sources it with DN on, C1 is 20 pF and
    # VBP sees 8 kohm over 1 + band
    point = {"band": 6, "vctrl": 0.7125, "vbp": 1.0375}
    values = spice.parse(spice.run(*loopgain.gain_task(stub_setting, point)),
                         ("icp1_up", "icp1_dn", "icp2_up", "icp2_dn", "c1", "r"))
    assert values["icp1_up"] == pytest.approx(-10e-6) and values["icp2_up"] == pytest.approx(-10e-6)
    assert values["icp1_dn"] == pytest.approx(10e-6) and values["icp2_dn"] == pytest.approx(10e-6)
    assert values["c1"] == pytest.approx(20e-12, rel=1e-3)
    assert values["r"] == pytest.approx(8000 / 7, rel=1e-4)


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


# -----------------------------------------------------------------------------
# Operating-point search
# -----------------------------------------------------------------------------

def band_curve(band, vctrl):
    """A ring 15% faster a band, 3.5 /V of relative gain, stopped above 0.95 V."""
    if vctrl > 0.95:
        return None
    return {"f": 380e6 * 1.15 ** band * math.exp(-3.5 * (vctrl - 0.75)), "vctrl": vctrl}


class Counted:
    def __init__(self, band=None):
        self.band, self.calls = band, 0

    def bands(self, bands):
        self.calls += len(bands)
        return [band_curve(band, 0.75) for band in bands]

    def vctrl(self, vctrl):
        self.calls += 1
        return band_curve(self.band, vctrl)


class Curves:
    def point(self, band, vctrl):
        return band_curve(band, vctrl)


def test_band_nearest_the_target_on_a_log_scale():
    # band 4 runs at 665 MHz and band 5 at 764 MHz
    assert loop.choose_band(Counted().bands, 700e6)[0] == 4
    assert loop.choose_band(Counted().bands, 730e6)[0] == 5
    assert loop.choose_band(Counted().bands, 400e6)[0] == 0
    assert loop.choose_band(Counted().bands, 1.2e9)[0] == 7


def test_band_search_measures_few_bands():
    counted = Counted()
    loop.choose_band(counted.bands, 620e6)
    assert counted.calls == 2
    counted = Counted()
    loop.choose_band(counted.bands, 700e6)
    assert counted.calls == 4
    counted = Counted()
    loop.choose_band(counted.bands, 1.2e9)
    assert counted.calls == 5


def test_band_that_stops_counts_as_slow():
    def measure(bands):
        return [None if band < 4 else band_curve(band, 0.75) for band in bands]
    assert loop.choose_band(measure, 400e6)[0] == 4
    with pytest.raises(MeasurementError):
        loop.choose_band(lambda bands: [None] * len(bands), 700e6)


def test_band_order_that_falls_fails():
    def measure(bands):
        return [band_curve(7 - band, 0.75) for band in bands]
    with pytest.raises(MeasurementError):
        loop.choose_band(measure, 700e6)


def test_secant_reaches_the_target_in_few_steps():
    counted = Counted(4)
    start = band_curve(4, 0.75)
    fast, slow = loop.bracket(counted.vctrl, start, 700e6, 0.1, 0.45, 1.05)
    found = loop.secant_search(counted.vctrl, fast, slow, 700e6)
    assert found["f"] == pytest.approx(700e6, rel=0.002)
    assert found["vctrl"] == pytest.approx(0.75 - math.log(700 / 664.6) / 3.5, abs=2e-3)
    assert counted.calls <= 4


def test_secant_from_the_slow_side():
    counted = Counted(5)
    start = band_curve(5, 0.75)
    fast, slow = loop.bracket(counted.vctrl, start, 700e6, 0.1, 0.45, 1.05)
    assert fast["f"] > 700e6 > slow["f"]
    found = loop.secant_search(counted.vctrl, fast, slow, 700e6)
    assert found["vctrl"] > 0.75
    assert found["f"] == pytest.approx(700e6, rel=0.002)


def test_secant_bisects_towards_a_stopped_ring():
    counted = Counted(0)
    fast = band_curve(0, 0.7)
    found = loop.secant_search(counted.vctrl, fast, {"vctrl": 1.0, "f": None}, 370e6)
    assert found["f"] == pytest.approx(370e6, rel=0.002)


def test_secant_refuses_a_pair_that_does_not_bracket():
    counted = Counted(4)
    with pytest.raises(MeasurementError):
        loop.secant_search(counted.vctrl, band_curve(4, 0.6), band_curve(4, 0.7), 700e6)
    with pytest.raises(MeasurementError):
        loop.secant_search(counted.vctrl, band_curve(4, 0.8), band_curve(4, 0.7), 700e6)


def test_target_outside_the_range_fails():
    counted = Counted(0)
    with pytest.raises(MeasurementError):
        loop.bracket(counted.vctrl, band_curve(0, 0.75), 1.2e9, 0.1, 0.45, 1.05)


def test_band_point_brackets_from_the_preset_point():
    start = band_curve(3, 0.64)
    found = loop.band_point(Curves(), 3, start, VDD, 700e6)
    assert found["band"] == 3
    assert found["f"] == pytest.approx(700e6, rel=0.002)
    assert found["vctrl"] == pytest.approx(0.75 - math.log(700e6 / (380e6 * 1.15 ** 3)) / 3.5, abs=2e-3)


# -----------------------------------------------------------------------------
# Bands that the search keeps
# -----------------------------------------------------------------------------

def preset_points(frequencies):
    return [None if f is None else {"f": f, "vctrl": 0.64} for f in frequencies]


def test_counts_at_the_preset_are_edges_over_sixteen_cycles():
    # 700 MHz over N = 28 gives exactly one fb edge a reference cycle
    counts = loop.preset_counts(preset_points([350e6, 700e6, 1400e6] + [2000e6] * 5))
    assert counts[:3] == pytest.approx([8.0, 16.0, 32.0])
    assert loop.preset_counts(preset_points([700e6] * 8), divide=16)[0] == pytest.approx(28.0)


def test_counts_need_every_band_running():
    with pytest.raises(MeasurementError, match="band 2"):
        loop.preset_counts(preset_points([400e6, 500e6, None] + [900e6] * 5))
    with pytest.raises(MeasurementError):
        loop.preset_counts(preset_points([400e6] * 7))


def test_search_keeps_the_band_nearest_sixteen():
    # counts read off the model bench's fits at ss and tt with the tap at 5/14
    assert loop.searched_bands([8.97, 11.52, 13.87, 16.32, 18.46, 20.8, 22.94, 25.13]) == [3]
    assert loop.searched_bands([9.58, 12.34, 14.89, 17.59, 19.93, 22.64, 24.89, 27.37]) == [2, 3]
    assert loop.searched_bands([12.0, 15.44, 19.01, 22.36, 25.44, 28.9, 31.92, 34.99]) == [1]


def test_search_refuses_garbled_counts():
    with pytest.raises(MeasurementError):
        loop.searched_bands([9.0, float("nan"), 14.0, 16.0, 18.0, 20.0, 22.0, 24.0])
    with pytest.raises(MeasurementError):
        loop.searched_bands([9.0, 12.0, 14.0])


def test_tagged_lines_carry_the_band(capsys):
    with loop.tagged(3):
        print("lock_cycle = 27")
        print("# settling oscillator")
        print("check runs failed: no fb edge", file=sys.stderr)
        print("vbp_v = 0.7", end="")
    printed = capsys.readouterr()
    assert printed.out.splitlines() == ["band3_lock_cycle = 27", "# band 3: settling oscillator", "band3_vbp_v = 0.7"]
    assert printed.err.splitlines() == ["band 3: check runs failed: no fb edge"]


def test_worst_of_bands_in_either_order(capsys):
    first = {2: {"lock_cycle": (29, "29", "settle_late"), "kick_margin_v": (0.21, "0.2100", "settle_late")},
             3: {"lock_cycle": (26, "26", "settle_early"), "kick_margin_v": (0.16, "0.1600", "whole_late")}}
    second = {2: first[3], 3: first[2]}
    loop.worst_of_bands(first)
    assert capsys.readouterr().out.splitlines() == ["# lock_cycle from band 2, settle_late", "lock_cycle = 29",
                                                     "# kick_margin_v from band 3, whole_late", "kick_margin_v = 0.1600"]
    loop.worst_of_bands(second)
    assert capsys.readouterr().out.splitlines() == ["# lock_cycle from band 3, settle_late", "lock_cycle = 29",
                                                     "# kick_margin_v from band 2, whole_late", "kick_margin_v = 0.1600"]


def test_worst_of_bands_leaves_out_a_figure_that_a_band_lacks(capsys):
    loop.worst_of_bands({2: {"lock_cycle": (24, "24", "settle_late"), "power_mw": (13.4, "13.400", "check_held")},
                         3: {"lock_cycle": (26, "26", "settle_late")}})
    assert capsys.readouterr().out.splitlines() == ["# lock_cycle from band 3, settle_late", "lock_cycle = 26"]


def test_band_setting_moves_only_the_folder(tmp_path):
    header, netlist, environment = signoff_files(tmp_path, "1.71", "ss")
    setting = spice.Setting(environment)
    moved = loop.band_setting(setting, 5)
    assert moved.folder == tmp_path / "band5" and setting.folder == tmp_path
    assert (moved.corner, moved.vdd, moved.header) == ("ss", 1.71, header)


def test_stop_point_of_a_known_ring():
    calls = []

    def running(values):
        calls.append(len(values))
        return [value < 0.8216 for value in values]

    stop, found = loop.stop_point(running, 0.757, 1.257)
    assert found
    assert 0.8216 - 0.005 <= stop < 0.8216
    assert set(calls) == {2}


def test_ring_that_never_stops_is_reported_as_such():
    stop, found = loop.stop_point(lambda values: [True] * len(values), 0.757, 1.257)
    assert not found and stop == 1.257


def test_converter_toggles(tmp_path):
    time = np.linspace(0, 30e-9, 3001)
    table = tmp_path / "ring_stop.txt"
    running = VDD * (np.sin(2 * math.pi * 700e6 * time) > 0)
    np.savetxt(table, np.column_stack([time, running]), header="time v(clk)", comments=" ")
    assert loop.toggles(table, VDD)
    stopped = np.where(time < 12e-9, running, VDD)
    np.savetxt(table, np.column_stack([time, stopped]), header="time v(clk)", comments=" ")
    assert not loop.toggles(table, VDD)
    np.savetxt(table, np.column_stack([time, running]), header="time v(out)", comments=" ")
    with pytest.raises(MeasurementError):
        loop.toggles(table, VDD)


# -----------------------------------------------------------------------------
# Lock run analysis
# -----------------------------------------------------------------------------

def clock(time, edges, width=10e-9, rise=20e-12):
    volts = np.zeros_like(time)
    for edge in edges:
        ramp = np.clip((time - edge + rise / 2) / rise, 0, 1)
        volts = np.maximum(volts, VDD * ramp * (time < edge + width))
    return volts


def lock_table(errors_ns, extra_fb=(), missing_fb=(), first_reference=60e-9, current=None, vbp=None):
    references = first_reference + PERIOD * np.arange(len(errors_ns))
    feedbacks = [reference + error * 1e-9 for cycle, (reference, error) in enumerate(zip(references, errors_ns))
                 if cycle + 1 not in missing_fb]
    feedbacks = np.sort(np.concatenate([feedbacks, list(extra_fb)]))
    stop = references[-1] + PERIOD / 2
    breaks = np.concatenate([references, feedbacks])
    time = np.unique(np.concatenate([np.arange(0, stop, 0.5e-9), breaks - 10e-12, breaks + 10e-12, [stop]]))
    time = time[(time >= 0) & (time <= stop)]
    return {"time": time, "ref": clock(time, references, PERIOD / 2), "fb": clock(time, feedbacks),
            "supply": np.full_like(time, 10e-3) if current is None else current(time, references),
            "vctrl": np.full_like(time, 0.76), "vbp": np.full_like(time, 0.76) if vbp is None else vbp(time, references)}


def settling(first_ns, cycles=40):
    """A decaying phase error that enters the 0.25 ns window at cycle 12."""
    return [first_ns * 0.8 ** (cycle - 1) if cycle < 12 else 0.1 * math.copysign(1, first_ns) * 0.5 ** cycle
            for cycle in range(1, cycles + 1)]


def test_late_reference_gives_its_step_and_lock():
    errors = settling(-3.0)
    result = loop.analyse(lock_table(errors), VDD, 3.0, RELEASE)
    assert result["errors"] == pytest.approx(errors, abs=1e-3)
    assert result["lock_cycle"] == 12
    assert result["power"] == pytest.approx(18e-3, rel=1e-3)


def test_early_reference_gives_its_step_and_lock():
    errors = settling(3.0)
    result = loop.analyse(lock_table(errors), VDD, -3.0, RELEASE)
    assert result["errors"][0] == pytest.approx(3.0, abs=1e-3)
    assert result["lock_cycle"] == 12


def test_step_of_the_wrong_sign_fails():
    with pytest.raises(MeasurementError):
        loop.analyse(lock_table(settling(-3.0)), VDD, -3.0, RELEASE)
    with pytest.raises(MeasurementError):
        loop.analyse(lock_table(settling(3.0)), VDD, 3.0, RELEASE)


def test_wrong_alignment_edge_fails():
    # aligned one VCO period (1.43 ns at 700 MHz) off, and not aligned at all
    with pytest.raises(MeasurementError):
        loop.analyse(lock_table(settling(-1.57)), VDD, 3.0, RELEASE)
    with pytest.raises(MeasurementError):
        loop.analyse(lock_table([0.0] * 40), VDD, 3.0, RELEASE)


def test_period_with_two_fb_edges_fails():
    errors = settling(-3.0)
    extra = [60e-9 + 4 * PERIOD + 15e-9]
    with pytest.raises(MeasurementError, match="cycle 5 holds 2"):
        loop.analyse(lock_table(errors, extra_fb=extra), VDD, 3.0, RELEASE)


def test_period_with_no_fb_edge_fails():
    with pytest.raises(MeasurementError):
        loop.analyse(lock_table(settling(-3.0), missing_fb=(5,)), VDD, 3.0, RELEASE)


def test_fb_edge_before_the_first_period_fails():
    with pytest.raises(MeasurementError):
        loop.analyse(lock_table(settling(-3.0), extra_fb=[20e-9]), VDD, 3.0, RELEASE)


def test_wrong_count_of_reference_edges_fails():
    with pytest.raises(MeasurementError):
        loop.analyse(lock_table(settling(-3.0, 39)), VDD, 3.0, RELEASE)


def test_power_is_taken_over_whole_periods_after_lock():
    # 30 mA until the lock cycle's reference edge, 10 mA after it
    def current(time, references):
        return np.where(time < references[11], 30e-3, 10e-3)
    result = loop.analyse(lock_table(settling(-3.0), current=current), VDD, 3.0, RELEASE)
    assert result["power"] == pytest.approx(18e-3, rel=2e-3)


def test_unlocked_run_gives_no_power_lock_or_ripple():
    errors = [-3.0 + 0.05 * cycle for cycle in range(40)]
    result = loop.analyse(lock_table(errors), VDD, 3.0, RELEASE)
    assert result["lock_cycle"] is None
    assert result["power"] is None
    assert result["ripple"] is None


def test_lock_on_the_last_edge_gives_no_power():
    errors = [-3.0] * 39 + [0.0]
    result = loop.analyse(lock_table(errors), VDD, 3.0, RELEASE)
    assert result["lock_cycle"] == 40
    assert result["power"] is None


def test_ripple_covers_the_last_ten_cycles_only():
    # 100 mV before the window, 30 mV inside it
    def vbp(time, references):
        wave = np.full_like(time, 0.76)
        wave[(time > references[5]) & (time < references[5] + 1e-9)] += 0.1
        wave[(time > references[35]) & (time < references[35] + 1e-9)] += 0.03
        return wave
    result = loop.analyse(lock_table(settling(-3.0), vbp=vbp), VDD, 3.0, RELEASE)
    assert result["ripple"] == pytest.approx(0.03, abs=1e-6)
    assert result["vbp_peak"] == pytest.approx(0.86, abs=1e-6)


def test_later_cycle_of_both_signs():
    late, early = {"lock_cycle": 12}, {"lock_cycle": 20}
    assert loop.later_cycle({"late": late, "early": early}) == 20
    assert loop.later_cycle({"late": early, "early": late}) == 20
    assert loop.later_cycle({"late": late, "early": {"lock_cycle": None}}) is None
    assert loop.later_cycle({}) is None


def test_run_must_start_at_its_preset():
    columns = lock_table(settling(-3.0))
    loop.check_preset(columns, {"vctrl": 0.764, "vbp": 0.756}, "settle_align")
    with pytest.raises(MeasurementError, match="settle_align starts with VCTRL at 0.7600 V, not at its preset 0.7540 V"):
        loop.check_preset(columns, {"vctrl": 0.754, "vbp": 0.76}, "settle_align")
    with pytest.raises(MeasurementError, match="check_early starts with VBP"):
        loop.check_preset(columns, {"vctrl": 0.76, "vbp": 0.766}, "check_early")


def test_preset_is_read_at_time_zero():
    columns = lock_table(settling(-3.0))
    columns["vctrl"] = np.where(columns["time"] > 0, 1.362, 0.76)
    loop.check_preset(columns, {"vctrl": 0.76, "vbp": 0.76}, "lock_late")
    columns["vctrl"] = np.full_like(columns["time"], 1.362)
    with pytest.raises(MeasurementError, match="lock_late starts with VCTRL at 1.3620 V"):
        loop.check_preset(columns, {"vctrl": 0.76, "vbp": 0.76}, "lock_late")
    shifted = dict(columns, time=columns["time"] + 1e-12)
    with pytest.raises(MeasurementError, match="no point at t = 0"):
        loop.check_preset(shifted, {"vctrl": 1.362, "vbp": 0.76}, "lock_late")


def test_every_lock_run_allows_the_operating_point_its_iterations(tmp_path):
    header, netlist, environment = signoff_files(tmp_path, "1.89", "ff")
    setting = spice.Setting(environment)
    point = {"band": 4, "vctrl": 0.791261, "vbp": 0.790923, "vbn": 0.850131}
    for behavioural, core in (((), None), ((), "* settling core\n"), (("pfd",), None)):
        _, _, _, files = loop.lock_task(setting, behavioural, point, None, "run", 60.0, 90.0, True, core)
        options = [line for line in files["lock_setup.spice"].splitlines() if line.startswith(".option")]
        assert len(options) == 1 and "itl1=500" in options[0].split()


def test_source_edge_leads_by_the_reference_delay():
    assert loop.source_edge(50.0, 3.0, 0.22) == pytest.approx(52.78)
    assert loop.source_edge(50.0, -3.0, 0.22) == pytest.approx(46.78)
    assert loop.source_edge(50.0, 0.2, 0.0) == pytest.approx(50.2)


def fake_delay_run(monkeypatch, tmp_path, log):
    started = {}

    def start(deck, folder, name, files):
        started.update(deck=deck, name=name, files=files)
        return None

    monkeypatch.setattr(loop.spice, "start", start)
    monkeypatch.setattr(loop.spice, "finish", lambda job: spice.Result(log, 4.0, 4.5))
    header, netlist, environment = signoff_files(tmp_path, "1.71", "ss")
    setting = spice.Setting(environment)
    return setting, started


def test_reference_delay_is_read_from_its_deck(monkeypatch, tmp_path):
    setting, started = fake_delay_run(monkeypatch, tmp_path, "buffered = 2.222e-09\nref_delay_ns = 2.2217e-01\n")
    assert loop.reference_delay(setting) == (pytest.approx(0.22217), 4.0)
    assert started["name"] == "ref_delay"
    assert ".param" not in started["files"]["ref_delay_setup.spice"]
    assert re_line("xpfd", started["deck"]).endswith(" pfd")
    loop.reference_delay(setting, ("pfd",))
    assert re_line("xpfd", started["deck"]).endswith(" pfd_model")


def re_line(start, text):
    return next(line.strip() for line in text.splitlines() if line.startswith(start))


@pytest.mark.parametrize("log", ["buffered = 2.2e-09\n", "ref_delay_ns = -2.0e-01\n", "ref_delay_ns = 2.2e+00\n",
                                 "ref_delay_ns = nan(ind)\n", "ref_delay_ns = 0.2\nref_delay_ns = 0.2\n"])
def test_reference_delay_missing_or_garbled_fails(monkeypatch, tmp_path, log):
    setting, _ = fake_delay_run(monkeypatch, tmp_path, log)
    with pytest.raises(MeasurementError):
        loop.reference_delay(setting)


def test_reference_delay_deck_matches_the_lock_bench():
    lock, delay = spice.bench_deck("lock"), spice.bench_deck("ref_delay")
    assert re_line("vref", lock) == re_line("vref", delay)
    assert re_line("rref", lock) == re_line("rref", delay)
    core = (spice.ROOT / "spice" / "sbpll_core.spice").read_text()
    assert re_line("cw_ref_buf", core).split()[-1] == re_line("cw_ref_buf", delay).split()[-1]
    assert re_line("xrefbuf", core).split()[-1] == re_line("xrefbuf", delay).split()[-1]


def run_result(cycle, power=None, ripple=None, peak=0.85):
    return {"lock_cycle": cycle, "power": power, "ripple": ripple, "vbp_peak": peak}


def test_largest_locked_figure_in_either_order():
    first = {"check_late": run_result(4, 11e-3), "check_early": run_result(1, 12e-3)}
    second = {"check_late": run_result(4, 12e-3), "check_early": run_result(1, 11e-3)}
    assert loop.largest_locked(first, "power") == ("check_early", 12e-3)
    assert loop.largest_locked(second, "power") == ("check_late", 12e-3)
    unlocked = {"check_late": run_result(None, 20e-3), "check_early": run_result(1, 11e-3)}
    assert loop.largest_locked(unlocked, "power") == ("check_early", 11e-3)
    assert loop.largest_locked({"check_late": run_result(None, 20e-3)}, "power") is None


def test_locked_figures_name_their_runs(capsys):
    settle = {"settle_late": run_result(31, peak=0.8533), "settle_early": run_result(23, peak=0.8238)}
    check = {"check_late": run_result(4, 10.98e-3), "check_early": run_result(None, 25e-3, 5e-3)}
    loop.locked_figures(settle, check, 1.0991)
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["# vbp_peak_v and kick_margin_v from settle_late", "vbp_peak_v = 0.8533",
                       "kick_margin_v = 0.2458", "# lock_cycle from settle_late and settle_early", "lock_cycle = 31",
                       "# power_mw from check_late, which locked", "power_mw = 10.980"]
    loop.locked_figures({"settle_late": settle["settle_late"]}, {}, 1.0991)
    assert "lock_cycle" not in capsys.readouterr().out


def test_fallback_is_the_default_and_takes_no_behavioural_block(monkeypatch, tmp_path, capsys):
    _, _, environment = signoff_files(tmp_path, "1.8", "tt")
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert loop.main(["--behavioural", "ring"]) == 1
    assert "--behavioural needs --whole" in capsys.readouterr().err


def test_both_signs_are_run():
    assert loop.SIGNS == {"late": 3.0, "early": -3.0}


def test_setup_carries_the_parameters(tmp_path):
    header, netlist, environment = signoff_files(tmp_path, "1.8", "tt")
    setting = spice.Setting(environment)
    text = loop.setup_text(setting, (), {"band": 4, "vc": 0.75})
    assert f".include {header}" in text and f".include {netlist}" in text
    assert ".param band=4 vc=0.75" in text
    with pytest.raises(MeasurementError):
        loop.setup_text(setting, ("ring",), {"band": 4})


def test_bench_decks_read_their_setup():
    for name in ("lock", "oscillator", "ring_stop", "ring_load", "ref_delay"):
        text = spice.bench_deck(name)
        assert text.startswith(f"* {name}: ")
        assert f".include {name}_setup.spice" in text
    with pytest.raises(MeasurementError):
        spice.bench_deck("nokit")


# -----------------------------------------------------------------------------
# Two-run fallback
# -----------------------------------------------------------------------------

def test_check_runs_take_their_own_lengths(monkeypatch, tmp_path):
    # the late and early check runs stop after their first corrections, the held run after ten cycles in lock
    assert loop.CHECK_CYCLES == {"late": 3, "early": 3, "held": 11}
    assert set(loop.CHECK_CYCLES) == set(loop.CHECK_SIGNS)
    setting = types.SimpleNamespace(folder=tmp_path, vdd=VDD)
    stops, lengths = {}, {}

    def task(setting, behavioural, point, fit, name, first_reference_ns, stop_ns, aligning, core=None,
             max_step_ns=None):
        stops[name] = stop_ns - first_reference_ns
        return ("deck", tmp_path / name, "lock", {})

    def analyse(columns, vdd, step_ns, release_s, cycles):
        lengths[step_ns] = cycles
        return {"references": np.arange(cycles) * PERIOD, "errors": np.zeros(cycles)}

    monkeypatch.setattr(loop, "lock_task", task)
    monkeypatch.setattr(loop.slots, "run", lambda tasks: [None] * len(tasks))
    monkeypatch.setattr(loop, "lock_columns", lambda folder: folder.mkdir(exist_ok=True) or {})
    monkeypatch.setattr(loop, "check_preset", lambda columns, point, run: None)
    monkeypatch.setattr(loop, "first_feedback_edge", lambda columns, vdd, release_s: 50e-9)
    monkeypatch.setattr(loop, "analyse", analyse)
    _, _, runs, failures, _ = loop.paired_runs(setting, (), {}, None, "check_", loop.CHECK_SIGNS,
                                               loop.CHECK_CYCLES, 0.2)
    assert not failures and set(runs) == set(loop.CHECK_SIGNS)
    assert lengths == {0.2: 3, -0.2: 3, 0.0: 11}
    assert stops["check_late"] == pytest.approx(2.5 * loop.PERIOD_NS)
    assert stops["check_held"] == pytest.approx(10.5 * loop.PERIOD_NS)
    _, _, runs, _, _ = loop.paired_runs(setting, (), {}, None, "whole_", loop.SIGNS, loop.WHOLE_CYCLES, 0.2)
    assert lengths[3.0] == lengths[-3.0] == loop.WHOLE_CYCLES
    assert (tmp_path / "whole_late" / "phase_error.txt").read_text().count("\n") == loop.WHOLE_CYCLES + 1


def test_count_of_clock_edges_per_fb_period():
    clock = np.arange(0, 200e-9, 1 / 700e6) + 0.1e-9
    feedbacks = clock[::28][:5] + 0.3e-9
    loop.check_count(clock, feedbacks, 28)
    with pytest.raises(MeasurementError, match="holds 28 clock edges, not 27"):
        loop.check_count(clock, feedbacks, 27)
    with pytest.raises(MeasurementError):
        loop.check_count(np.delete(clock, 40), feedbacks, 28)
    with pytest.raises(MeasurementError):
        loop.check_count(clock, feedbacks[:1], 28)


def test_correction_of_a_working_loop_passes():
    # a = 0.25 over a 0.4 ns gap predicts 0.1 ns, and a shared drift of -8 ps cancels
    moved, least = loop.check_correction([-0.2, -0.158], [0.2, 0.142], 0.25)
    assert moved == pytest.approx(0.1)
    assert least == pytest.approx(0.05)


def test_check_moves_cancel_a_shared_drift():
    moved, gap = loop.check_moves([-0.2, -0.13], [0.2, 0.25])
    assert moved == pytest.approx(0.02) and gap == pytest.approx(0.4)
    swapped, _ = loop.check_moves([-0.2, -0.15], [0.2, 0.23])
    assert swapped == pytest.approx(0.02)


def test_correction_of_a_lost_kick_fails():
    # cp1 alone moves each run by b e, about 9 ps over the 0.4 ns gap
    with pytest.raises(MeasurementError, match="at least 0.0500 ns"):
        loop.check_correction([-0.2, -0.1955], [0.2, 0.1955], 0.25)
    with pytest.raises(MeasurementError, match="corrected by"):
        loop.check_correction([-0.2, -0.35], [0.2, 0.15], 0.25)
    # half the least correction is not enough, the least itself is
    with pytest.raises(MeasurementError):
        loop.check_correction([-0.2, -0.1875], [0.2, 0.1875], 0.25)
    loop.check_correction([-0.2, -0.175], [0.2, 0.175], 0.25)


def test_correction_needs_both_runs_either_side_of_zero_and_a_gain():
    for late, early in (([0.2, 0.1], [0.2, 0.1]), ([-0.2, -0.1], [-0.2, -0.3]), ([-0.2], [0.2, 0.1])):
        with pytest.raises(MeasurementError):
            loop.check_correction(late, early, 0.25)
    for a in (0.0, -0.25, float("nan")):
        with pytest.raises(MeasurementError, match="proportional gain"):
            loop.check_correction([-0.2, -0.1], [0.2, 0.1], a)


def ring_frequency(vbn, vbp):
    # 700 MHz at the lock point, +2.5 GHz/V from VBN, and a gain from VBP that falls off
    return 700e6 + 2.5e9 * (vbn - 0.83) - 1.8e9 * (vbp - 0.76) + 1.5e9 * (vbp - 0.76) ** 2


def ring_run(vbn, vbp, vctrl=0.76):
    return {"f": ring_frequency(vbn, vbp), "vbn": vbn, "vbp": vbp, "vctrl": vctrl}


LOCK = ring_run(0.83, 0.76)


def test_table_voltages_run_from_below_the_lock_point_to_the_stop():
    voltages = loop.table_voltages(0.76, 1.06, above=6, below=3)
    assert voltages == pytest.approx([0.61, 0.66, 0.71, 0.81, 0.86, 0.91, 0.96, 1.01, 1.06])
    with pytest.raises(MeasurementError):
        loop.table_voltages(0.76, 0.75)


def test_table_interpolates_the_held_runs():
    held = [ring_run(0.83, vbp) for vbp in (0.61, 0.66, 0.71, 0.81, 0.86, 0.91, 0.96)][::-1]
    table = loop.vbp_table(LOCK, held)
    assert table[:, 0] == pytest.approx([0.61, 0.66, 0.71, 0.76, 0.81, 0.86, 0.91, 0.96])
    # halfway between 0.86 and 0.91 V the straight line lies above the curve by 1.5 GHz/V^2 (25 mV)^2
    halfway = ring_frequency(0.83, 0.885) + 1.5e9 * 0.025 ** 2
    assert loop.extend(table, 0.885) == pytest.approx(halfway, rel=1e-9)
    # past the top the end segment carries on
    slope = (ring_frequency(0.83, 0.96) - ring_frequency(0.83, 0.91)) / 0.05
    assert loop.extend(table, 1.0) == pytest.approx(ring_frequency(0.83, 0.96) + 0.04 * slope, rel=1e-9)
    assert loop.extend(table, 0.76) == pytest.approx(700e6)


def test_table_ends_where_the_ring_stops():
    held = [ring_run(0.83, vbp) for vbp in (0.66, 0.71, 0.81, 0.86)] + [None, None]
    assert loop.vbp_table(LOCK, held)[-1, 0] == pytest.approx(0.86)
    with pytest.raises(MeasurementError, match="stops at a held VBP below"):
        loop.vbp_table(LOCK, [ring_run(0.83, 0.66), None, ring_run(0.83, 0.81), ring_run(0.83, 0.86)])


def test_table_refuses_too_few_or_garbled_rows():
    with pytest.raises(MeasurementError, match="rows below"):
        loop.vbp_table(LOCK, [ring_run(0.83, 0.81), ring_run(0.83, 0.86)])
    with pytest.raises(MeasurementError, match="rows below"):
        loop.vbp_table(LOCK, [ring_run(0.83, 0.71), ring_run(0.83, 0.81), None])
    garbled = dict(ring_run(0.83, 0.81), f=float("nan"))
    with pytest.raises(MeasurementError, match="garbled"):
        loop.vbp_table(LOCK, [ring_run(0.83, 0.71), garbled, ring_run(0.83, 0.86)])
    with pytest.raises(MeasurementError, match="within 1 mV"):
        loop.vbp_table(LOCK, [ring_run(0.83, 0.71), ring_run(0.83, 0.7605), ring_run(0.83, 0.86)])


def test_vbn_part_separates_the_two_dependences():
    table = loop.vbp_table(LOCK, [ring_run(0.83, vbp) for vbp in np.linspace(0.56, 0.96, 41) if abs(vbp - 0.76) > 1e-6])
    moved = [ring_run(0.83 + 0.4 * step, 0.76 + step, 0.76 + step) for step in (-0.05, -0.025, 0.025, 0.05)]
    rows = loop.vbn_table(LOCK, moved, table)
    assert rows[:, 0] == pytest.approx([0.81, 0.82, 0.83, 0.84, 0.85])
    assert rows[:, 1] == pytest.approx(2.5e9 * (rows[:, 0] - 0.83), abs=0.2e6)
    assert loop.frequency(table, rows, 0.845, 0.9) == pytest.approx(ring_frequency(0.845, 0.9), abs=0.5e6)
    with pytest.raises(MeasurementError):
        loop.vbn_table(LOCK, moved[:2] + [None], table)
    with pytest.raises(MeasurementError, match="does not move VBN"):
        loop.vbn_table(LOCK, [ring_run(0.83, 0.78, 0.78)], table)


def test_ngspice_pwl_matches_the_table(tmp_path):
    table = np.array([[0.66, 0.8e9], [0.76, 0.7e9], [0.86, 0.55e9]])
    deck = ("* pwl\nv1 a 0 0\nbghz y 0 v=" + loop.pwl_text("a", table) +
            "\n.control\nforeach x 0.6 0.71 0.8 0.9\nalter v1 dc=$x\nop\nprint v(y)\nend\n.endc\n.end\n")
    text = spice.run(deck, tmp_path, "pwl")
    values = [float(line.split("=")[1]) for line in text.splitlines() if line.strip().startswith("v(y) =")]
    expected = [loop.extend(table, x) * 1e-9 for x in (0.6, 0.71, 0.8, 0.9)]
    assert values == pytest.approx(expected, rel=1e-6)


def test_settling_core_holds_the_tables_in_place_of_the_oscillator_path():
    table = np.array([[0.66, 0.8e9], [0.76, 0.7e9], [0.86, 0.55e9]])
    rows = np.array([[0.82, -25e6], [0.83, 0.0], [0.84, 25e6]])
    text = loop.settle_core_text(table, rows, 1.0, 987e-15, 209e-15, 0.91e-9)
    assert text.count("oscillator_model") == 1
    assert "vstop=1.000000" in text and "n=28" in text and "cvbn=9.87e-13" in text and "delay=9.1e-10" in text
    assert "pwl(v(vbp), 0.660000, 0.800000, 0.760000, 0.700000, 0.860000, 0.550000)" in text
    assert "pwl(v(vbn), 0.820000, -0.025000, 0.830000, 0.000000, 0.840000, 0.025000)" in text
    for block in ("ring", "d2s", "outbuf", "divider", "dutymon"):
        assert not any(line.split()[-1] == block for line in text.splitlines() if line.startswith("x"))
    assert "rbleed_clk_out clk_out vss 1meg" in text
    assert " pfd\n" in text and " cp2\n" in text


def converter_table(path, delay, inverted=False):
    # a 700 MHz ring and a converter edge delay after each crossing of the chosen direction
    time = np.arange(0, 30e-9, 2e-12)
    differential = np.sin(2 * np.pi * 700e6 * time)
    crossings = np.arange(0, 30e-9, 1 / 700e6) + (0.5 / 700e6 if inverted else 0)
    converter = clock(time, crossings + delay, width=0.5 / 700e6, rise=30e-12)
    np.savetxt(path, np.column_stack([time, differential, converter]), header="time v(outp)-v(outn) v(clk)", comments="")


def test_converter_delay_of_a_known_edge(tmp_path):
    path = tmp_path / "oscillator.txt"
    converter_table(path, 0.25e-9)
    assert loop.converter_delay(path) == pytest.approx(0.25e-9, abs=3e-12)
    converter_table(path, 0.12e-9, inverted=True)
    assert loop.converter_delay(path) == pytest.approx(0.12e-9, abs=3e-12)


def test_converter_delay_needs_its_columns(tmp_path):
    path = tmp_path / "oscillator.txt"
    time = np.arange(0, 30e-9, 2e-12)
    np.savetxt(path, np.column_stack([time, np.sin(2e9 * time)]), header="time v(outp)-v(outn)", comments="")
    with pytest.raises(MeasurementError):
        loop.converter_delay(path)
    np.savetxt(path, np.column_stack([time, np.sin(2e9 * time), np.zeros_like(time)]),
               header="time v(outp)-v(outn) v(clk)", comments="")
    with pytest.raises(MeasurementError):
        loop.converter_delay(path)


# -----------------------------------------------------------------------------
# Settled start
# -----------------------------------------------------------------------------

def test_drift_of_a_known_fb():
    # fb every 40.006 ns, so 6 ps a cycle late
    feedbacks = RELEASE + 13e-9 + 40.006e-9 * np.arange(4)
    time = np.unique(np.concatenate([np.arange(0, 150e-9, 0.5e-9), feedbacks - 10e-12, feedbacks + 10e-12]))
    fb = clock(time, feedbacks)
    assert loop.drift(time, fb, VDD, RELEASE) == pytest.approx(6.0, abs=0.05)
    faster = RELEASE + 13e-9 + 39.991e-9 * np.arange(4)
    time = np.unique(np.concatenate([np.arange(0, 150e-9, 0.5e-9), faster - 10e-12, faster + 10e-12]))
    assert loop.drift(time, clock(time, faster), VDD, RELEASE) == pytest.approx(-9.0, abs=0.05)


def test_drift_needs_its_fb_edges():
    feedbacks = RELEASE + 13e-9 + 40e-9 * np.arange(2)
    time = np.unique(np.concatenate([np.arange(0, 150e-9, 0.5e-9), feedbacks - 10e-12, feedbacks + 10e-12]))
    with pytest.raises(MeasurementError, match="fb edges"):
        loop.drift(time, clock(time, feedbacks), VDD, RELEASE)


def test_trim_reaches_a_settled_loop():
    # 700 ps a cycle per volt, off by 60 ps a cycle, and a first slope estimate 30% low
    tried = []

    def measure(vctrl):
        tried.append(vctrl)
        return 60 + 700 * (vctrl - 0.76) + 200 * (vctrl - 0.76) ** 2

    vctrl, value, steps = loop.trim(measure, 0.76, 490)
    assert abs(value) < 10
    assert len(steps) == len(tried) <= 3
    root = 0.76 + (-700 + math.sqrt(700 ** 2 - 4 * 200 * 60)) / 400
    assert vctrl == pytest.approx(root, abs=10 / 690)


def test_trim_that_cannot_settle_fails():
    with pytest.raises(MeasurementError, match="still drifts"):
        loop.trim(lambda vctrl: 60.0 + 0 * vctrl + (vctrl > 0.7) * 1.0, 0.76, 700)
    with pytest.raises(MeasurementError, match="does not rise"):
        loop.trim(lambda vctrl: 60.0, 0.76, -700)
    with pytest.raises(MeasurementError, match="reads"):
        loop.trim(lambda vctrl: float("nan"), 0.76, 700)


def test_drift_slope_and_moved_preset():
    moved = [ring_run(0.83 + 0.4 * step, 0.76 + step, 0.76 + step) for step in (-0.025, 0.025)]
    slope = loop.drift_slope(moved)
    periods = [28 / run["f"] for run in moved]
    assert slope == pytest.approx((periods[1] - periods[0]) / 0.05 * 1e12)
    assert slope > 0
    point = dict(LOCK, band=4)
    shifted = loop.moved_point(point, moved, 0.7725)
    assert shifted["vctrl"] == 0.7725 and shifted["band"] == 4
    assert shifted["vbp"] == pytest.approx(0.7725) and shifted["vbn"] == pytest.approx(0.835)


# -----------------------------------------------------------------------------
# Simulation slots
# -----------------------------------------------------------------------------

def test_job_count_is_six_unless_lowered():
    assert loop.job_count({}) == 6
    assert loop.job_count({"SBPLL_LOOP_JOBS": "2"}) == 2
    for text in ("0", "7", "two", ""):
        with pytest.raises(MeasurementError):
            loop.job_count({"SBPLL_LOOP_JOBS": text})


def test_slots_hold_the_runs_to_their_count(monkeypatch):
    import threading
    import time
    lock, running, most = threading.Lock(), [0], [0]

    def start(deck, folder, name, files=None):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        return name

    def finish(job):
        time.sleep(0.02)
        with lock:
            running[0] -= 1
        if job == "bad":
            raise MeasurementError("bad run")
        return job

    monkeypatch.setattr(spice, "start", start)
    monkeypatch.setattr(spice, "finish", finish)
    slots = loop.Slots(2)
    assert slots.run([("", None, f"run{index}") for index in range(7)]) == [f"run{index}" for index in range(7)]
    assert most[0] == 2
    with pytest.raises(MeasurementError, match="bad run"):
        slots.run([("", None, "bad"), ("", None, "good")])
    assert running[0] == 0


def test_a_waiting_run_of_a_lower_rank_takes_the_next_seat(monkeypatch):
    import threading
    import time
    started, release = [], threading.Event()

    def start(deck, folder, name, files=None):
        started.append(name)
        return name

    def finish(job):
        if job == "first":
            release.wait(5)
        return job

    monkeypatch.setattr(spice, "start", start)
    monkeypatch.setattr(spice, "finish", finish)
    slots = loop.Slots(1)
    threads = [threading.Thread(target=loop.ranked, args=(loop.RANK_BAND, slots.run, [("", None, "first")]))]
    threads[0].start()
    while not started:
        time.sleep(0.001)
    for rank, name in ((loop.RANK_FIT, "fit"), (loop.RANK_BAND, "band"), (loop.RANK_CHECK, "check")):
        threads.append(threading.Thread(target=loop.ranked, args=(rank, slots.run, [("", None, name)])))
        threads[-1].start()
    while len(slots.waiting) < 3:
        time.sleep(0.001)
    release.set()
    for thread in threads:
        thread.join(5)
    assert started == ["first", "check", "band", "fit"]


# -----------------------------------------------------------------------------
# Model agreement
# -----------------------------------------------------------------------------

def test_model_error_is_the_largest_difference_over_the_step():
    transistor = {"late": [-3.0, -1.0, 0.0], "early": [3.0, 1.0, 0.0]}
    model = {"late": [-3.0, -1.3, 0.1], "early": [2.4, 1.0, 0.0]}
    shares = loop.model_error(transistor, model)
    assert shares["late"] == pytest.approx(10.0)
    assert shares["early"] == pytest.approx(20.0)
    swapped = loop.model_error({"late": transistor["early"], "early": transistor["late"]},
                               {"late": model["early"], "early": model["late"]})
    assert max(swapped.values()) == max(shares.values()) == pytest.approx(20.0)


def test_twelve_cycle_comparison_takes_the_worse_sign_in_either_order():
    whole = {"late": list(np.linspace(-3.0, 0.0, 12)), "early": list(np.linspace(3.0, 0.0, 12))}
    settle = {sign: errors + [0.0] * 28 for sign, errors in whole.items()}
    settle["late"][5] += 0.15
    settle["early"][2] -= 0.27
    trimmed = {sign: errors[:12] for sign, errors in settle.items()}
    expected = {sign: 100 * float(np.max(np.abs(np.array(trimmed[sign]) - whole[sign]))) / 3 for sign in whole}
    shares = loop.model_error(whole, trimmed)
    assert shares == pytest.approx(expected)
    assert max(shares.values()) == pytest.approx(expected["early"]) and expected["early"] > expected["late"]
    swapped = loop.model_error({"late": whole["early"], "early": whole["late"]},
                               {"late": trimmed["early"], "early": trimmed["late"]})
    assert max(swapped.values()) == pytest.approx(expected["early"])
    with pytest.raises(MeasurementError):
        loop.model_error(whole, settle)


def test_model_error_refuses_missing_or_garbled_responses():
    transistor = {"late": [-3.0, -1.0, 0.0]}
    for model in ({}, {"late": [-3.0, -1.0]}, {"late": [-3.0, float("nan"), 0.0]}):
        with pytest.raises(MeasurementError):
            loop.model_error(transistor, model)


def test_transistor_band_is_the_slowest_at_the_preset():
    at_preset = {6: {"f": 605e6}, 7: {"f": 662e6}, 3: {"f": 640e6}}
    assert loop.transistor_band(at_preset, [6, 7]) == 6
    assert loop.transistor_band(at_preset, [7, 3]) == 3
    assert loop.transistor_band({4: {"f": 6e8}, 5: {"f": 6e8}}, [5, 4]) == 4


def test_worst_of_bands_takes_transistor_figures_from_their_band(capsys):
    reports = {6: {"lock_cycle": (27, "27", "settle_late"), "power_mw": (10.69, "10.690", "check_held, which locked")},
               7: {"lock_cycle": (24, "24", "settle_late")}}
    loop.worst_of_bands(reports, {6})
    assert capsys.readouterr().out.splitlines() == ["# lock_cycle from band 6, settle_late", "lock_cycle = 27",
                                                     "# power_mw from band 6, check_held, which locked",
                                                     "power_mw = 10.690"]
    # a band that should give a figure for every band and does not leaves it out
    loop.worst_of_bands({6: reports[6], 7: {}}, {6})
    assert capsys.readouterr().out.splitlines() == ["# power_mw from band 6, check_held, which locked",
                                                     "power_mw = 10.690"]
    # the transistor band's own figure missing leaves it out too
    loop.worst_of_bands({6: {"lock_cycle": (27, "27", "settle_late")}, 7: reports[6]}, {6})
    assert capsys.readouterr().out.splitlines() == ["# lock_cycle from band 6, settle_late", "lock_cycle = 27"]


def test_report_band_of_settling_runs_alone(tmp_path, capsys):
    header, netlist, environment = signoff_files(tmp_path, "1.71", "ss")
    setting = spice.Setting(environment)
    errors = np.array([-3.0, -1.0, 0.4] + [0.1] * (loop.CYCLES - 3))
    runs = {sign: {"errors": errors if sign == "late" else -errors, "lock_cycle": 4, "vbp_peak": 0.88,
                   "power": None, "ripple": None} for sign in loop.SIGNS}
    results = {sign: spice.Result("", 200.0, 200.0) for sign in loop.SIGNS}
    model = {"table": np.array([[0.75, 6.9e8], [0.80, 6.4e8]]), "vbn": [(0.80, 1e6)], "held": [None, {}],
             "converter_s": 0.46e-9, "cvbn": 2.1e-15, "cvbp": 3.5e-13, "load_cpu": 3.0}
    oscillator = types.SimpleNamespace(longest_s=60.0)
    found = {"point": {"band": 7, "vctrl": 0.78, "vbp": 0.79, "vbn": 0.80, "f": 7.0e8}, "oscillator": oscillator,
             "stop": 1.06, "stopped": True, "search": (3, 62.0), "stop_runs": (10, 92.0), "model": model,
             "table": (14, 354.0), "transistor": False,
             "pairs": {"settle_": (loop.SIGNS, (spice.Result("", 9.0, 9.0), 47.9, runs, {}, results))}}
    figures, failed = loop.report_band(setting, found, MeasurementError("no fit"), (), True)
    printed = capsys.readouterr()
    assert not failed and printed.err == ""
    assert {name: figure[1] for name, figure in figures.items()} == {
        "cpu_max_s": "200", "vbp_peak_v": "0.8800", "kick_margin_v": "0.1800", "lock_cycle": "4"}
    assert "# settling runs alone" in printed.out
