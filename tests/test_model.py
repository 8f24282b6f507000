# =============================================================================
# test_model.py  Sampled loop model against known answers
# =============================================================================

import json
import math

import numpy as np
import pytest

from sbpll import model, modelbench
from sbpll.model import BandCurve, Controls, Loop, ModelError, Parameters

GRID = (0.5, 0.6, 0.7, 0.8, 0.9)
F_LOCK = 700e6
KVCTRL = -2.5e9
ID = 880e-6
R = 421.0
X, Y, C1 = 0.0032, 0.58, 22.8e-12
DELAY = 0.5e-9


def synthetic(kvbp=-8.14e8, tau=0.0, leakage=0.0, **changes):
    """Straight tuning lines through 700 MHz at 0.76 V in band 4, 10% apart per band."""
    bands = []
    for band in range(8):
        f0 = F_LOCK * (1 + 0.1 * (band - 4))
        bands.append(BandCurve(GRID, tuple(f0 + KVCTRL * (v - 0.76) for v in GRID), (ID,) * 5, (R,) * 5,
                               (kvbp,) * 5, (leakage,) * 5))
    values = dict(corner="tt", vdd_v=1.8, bands=tuple(bands), x=X, y=Y, c1_f=C1, tau_vbp_s=tau,
                  pfd_reset_s=0.3e-9, divider_delay_s=DELAY, vctrl_preset_v=0.7)
    values.update(changes)
    return Parameters(**values)


def running(band=4, divide=28, **changes):
    values = dict(band=band, divide=divide, pump_en=True, preset=False, div_rst=False, arm=False, clear=False)
    values.update(changes)
    return Controls(**values)


# -----------------------------------------------------------------------------
# Gains at the operating point
# -----------------------------------------------------------------------------

def test_gains_follow_their_formulas():
    a, b = model.loop_gains(synthetic(), 4, 28)
    assert a == pytest.approx(8.14e8 * Y * ID * R / F_LOCK, rel=1e-6)
    assert a == pytest.approx(0.2499, rel=1e-3)
    assert b == pytest.approx(2.5e9 * X * ID / (C1 * F_LOCK * 25e6), rel=1e-3)


def test_lock_point_of_each_band():
    parameters = synthetic()
    assert model.lock_point(parameters, 4, 28) == pytest.approx(0.76, abs=1e-6)
    # band 5 runs 70 MHz faster, so it reaches 700 MHz 28 mV higher
    assert model.lock_point(parameters, 5, 28) == pytest.approx(0.76 + 70e6 / 2.5e9, abs=1e-6)
    with pytest.raises(ModelError, match="does not reach"):
        model.lock_point(parameters, 7, 16)


def test_band_and_divide_outside_their_range_raise():
    parameters = synthetic()
    with pytest.raises(ModelError, match="band 8 is outside 0..7"):
        model.loop_gains(parameters, 8, 28)
    with pytest.raises(ModelError, match="N = 29 is outside 16..28"):
        model.closed_loop(parameters, 4, 29)
    with pytest.raises(ModelError, match="N = 15"):
        Loop(parameters, 4, 15)
    with pytest.raises(ModelError, match="band -1"):
        Loop(parameters, 4, 28).reference_cycle(running(band=-1))


# -----------------------------------------------------------------------------
# Stability and bandwidth of L(z)
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("tau2", [0.5, 2.0, 5.0])
def test_gardner_stability_limit(tau2):
    # Gardner, "Charge-pump phase-lock loops", Section V: wn^2 < 4 / (T (T + 2 tau2)).
    # With T = 1, b = wn^2 and a = wn^2 tau2.
    limit = 4 / (1 + 2 * tau2)
    for share, stable in ((0.98, True), (1.02, False)):
        b = share * limit
        radius = max(abs(model.closed_loop_poles(b * tau2, b)))
        assert (radius < 1) == stable


def test_first_order_loop_limit_by_hand():
    # b = 0 leaves e(k+1) = (1 - a) e(k), stable for 0 < a < 2 and dead-beat at a = 1
    assert max(abs(model.closed_loop_poles(1.0, 0.0))) == pytest.approx(0.0, abs=1e-7)
    assert max(abs(model.closed_loop_poles(1.9, 0.0))) == pytest.approx(0.9, abs=1e-6)
    assert max(abs(model.closed_loop_poles(2.1, 0.0))) == pytest.approx(1.1, abs=1e-6)
    with pytest.raises(ModelError, match="unstable"):
        model.sampled_response(2.1, 0.0)


def test_integral_only_loop_is_marginal_by_hand():
    # a = 0 gives z^2 + (b - 2) z + 1, both poles on the unit circle for 0 < b < 4
    assert max(abs(model.closed_loop_poles(0.0, 0.5))) == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(ModelError, match="unstable"):
        model.sampled_response(0.0, 0.5)


def continuous_response(zeta, wn):
    """Bandwidth and peaking of (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    omega = np.geomspace(wn / 100, wn * 100, 200001)
    s = 1j * omega
    magnitude = np.abs((2 * zeta * wn * s + wn**2) / (s**2 + 2 * zeta * wn * s + wn**2))
    bandwidth = omega[np.nonzero(magnitude < 1 / math.sqrt(2))[0][0]]
    return bandwidth, 20 * math.log10(np.max(magnitude))


@pytest.mark.parametrize("zeta", [0.7, 1.2])
def test_continuous_formulas_hold_for_a_slow_loop(zeta):
    # wn / wref = 0.0005: b = (wn T)^2, a = 2 zeta wn T
    wn_t = 2 * math.pi * 0.0005
    ratio, peaking = model.sampled_response(2 * zeta * wn_t, wn_t**2)
    bandwidth, continuous_peaking = continuous_response(zeta, wn_t)
    assert ratio == pytest.approx(2 * math.pi / bandwidth, rel=0.005)
    assert peaking == pytest.approx(continuous_peaking, abs=0.02)
    # closed-form -3 dB point of the same loop
    closed_form = math.sqrt(1 + 2 * zeta**2 + math.sqrt((1 + 2 * zeta**2) ** 2 + 1))
    assert ratio == pytest.approx(2 * math.pi / (closed_form * wn_t), rel=0.005)


def test_sampled_bandwidth_is_wider_than_continuous_at_fref_over_16():
    # the plan's point: at fref/16 the continuous formulas read about a quarter low
    a, b = 0.275, 0.016
    ratio, peaking = model.sampled_response(a, b)
    zeta = a / 2 / math.sqrt(b)
    wn_t = math.sqrt(b)
    continuous = 2 * math.pi / (wn_t * math.sqrt(1 + 2 * zeta**2 + math.sqrt((1 + 2 * zeta**2) ** 2 + 1)))
    assert ratio < continuous * 0.9
    assert 0 < peaking < 2


def test_vbp_pole_adds_peaking():
    fast = model.sampled_response(0.25, 0.017, 0.0)
    slow = model.sampled_response(0.25, 0.017, 0.3)
    assert slow[1] > fast[1]
    assert model.vbp_pole(synthetic(tau=0.0)) == 0.0
    assert model.vbp_pole(synthetic(tau=40e-9)) == pytest.approx(math.exp(-1), rel=1e-9)


# -----------------------------------------------------------------------------
# Step response of the cycle-by-cycle loop
# -----------------------------------------------------------------------------

def test_step_with_fb_early_follows_the_recursion_by_hand():
    parameters = synthetic()
    a, b = model.loop_gains(parameters, 4, 28)
    errors = model.step_response(parameters, 4, 28, None, 3e-9, cycles=6)
    # DN acts after the fb edge, so e(k+1) = e(k) - a e(k) - b (e(0) + ... + e(k))
    expected = [-3e-9]
    for _ in range(5):
        expected.append(expected[-1] * (1 - a) - b * sum(expected))
    assert errors[0] == pytest.approx(-3e-9, abs=1e-12)
    assert errors == pytest.approx(expected, abs=0.005 * 3e-9)
    assert errors[1] == pytest.approx(-2.197e-9, abs=0.01e-9)


def test_step_with_fb_late_shortens_its_own_pulse():
    parameters = synthetic()
    a, b = model.loop_gains(parameters, 4, 28)
    errors = model.step_response(parameters, 4, 28, None, -3e-9, cycles=3)
    # UP speeds the ring by a share a until the divider counts out, but not through its
    # fixed delay, and the pulse then runs on through that delay into the next count
    first = DELAY + (3e-9 - DELAY) / (1 + a)
    second = DELAY + (first * (1 - b) - DELAY * (1 + a)) / (1 + a)
    assert errors[0] == pytest.approx(first, abs=0.005 * 3e-9)
    assert errors[1] == pytest.approx(second, abs=0.005 * 3e-9)
    assert errors[0] == pytest.approx(2.5e-9, abs=0.02e-9)


def test_steps_of_both_signs_settle_from_opposite_sides():
    parameters = synthetic()
    early = model.step_response(parameters, 4, 28, None, 3e-9)
    late = model.step_response(parameters, 4, 28, None, -3e-9)
    assert len(early) == len(late) == 40
    assert early[0] < 0 < late[0]
    assert early[3] < 0 < late[3]
    assert abs(early[-1]) < 0.1e-9 and abs(late[-1]) < 0.1e-9


def test_kick_of_the_wrong_sign_makes_the_loop_unstable():
    parameters = synthetic(kvbp=2e8)
    a, _ = model.loop_gains(parameters, 4, 28)
    assert a < 0
    with pytest.raises(ModelError, match="unstable"):
        model.closed_loop(parameters, 4, 28)


def test_kick_that_stops_the_ring_is_not_linear():
    # a kick three times the ring's own frequency holds it for the whole pulse
    parameters = synthetic(kvbp=-8.14e8 * 12)
    errors = model.step_response(parameters, 4, 28, None, 3e-9, cycles=2)
    assert errors[1] > 0


# -----------------------------------------------------------------------------
# Linear step and the gain box
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("a, cycle", [(0.25, 10), (0.5, 5), (0.125, 20), (-0.25, None)])
def test_lock_cycle_of_a_proportional_loop_by_hand(a, cycle):
    # b = 0 leaves e(k) = -3 ns (1 - a)^k, inside 0.25 ns from cycle 1 + ln 12 / ln(1 / (1 - a))
    errors = model.linear_step(a, 0.0, 0.0, 3e-9, 40)
    assert errors[:3] == pytest.approx([-3e-9, -3e-9 * (1 - a), -3e-9 * (1 - a) ** 2], rel=1e-12)
    if cycle is not None:
        assert cycle == 1 + math.ceil(math.log(12) / math.log(1 / (1 - a)))
    assert modelbench.box_lock(a, 0.0, 0.0) == cycle


def test_linear_step_through_the_vbp_pole_by_hand():
    # b = 0 and p = 0.5 give E(z) = -s z (z - p) / (z^2 - 1.25 z + 0.5) at a = 0.5
    errors = model.linear_step(0.5, 0.0, 0.5, 1.0, 4)
    assert errors == pytest.approx([-1.0, -0.75, -0.4375, -0.171875], rel=1e-12)
    assert model.linear_step(0.5, 0.0, 0.5, -1.0, 4) == pytest.approx([1.0, 0.75, 0.4375, 0.171875], rel=1e-12)


def test_linear_step_matches_the_cycle_by_cycle_loop_with_fb_early():
    parameters = synthetic()
    a, b = model.loop_gains(parameters, 4, 28)
    stepped = model.step_response(parameters, 4, 28, None, 3e-9, cycles=12)
    assert model.linear_step(a, b, 0.0, 3e-9, 12) == pytest.approx(stepped, abs=0.005 * 3e-9)


@pytest.mark.parametrize("cycles", [0, 2.5, True])
def test_linear_step_needs_whole_cycles(cycles):
    with pytest.raises(ModelError, match="one cycle or more"):
        model.linear_step(0.25, 0.01, 0.0, 3e-9, cycles)


def test_stepped_lock_lies_between_the_two_signs_by_hand():
    # fb early contracts by 1 - a and locks at cycle 10 (a = 0.25, b near 0); fb late
    # contracts by no less than 1 / (1 + a) from 2.5 ns, which gives cycle 12 at the latest
    parameters = synthetic()
    assert 10 <= modelbench.stepped_lock(parameters, 4, 28, 0.25, 1e-7) <= 12
    assert 5 <= modelbench.stepped_lock(parameters, 4, 28, 0.5, 1e-7) <= 7


def test_window_runs_nine_percent_below_the_target():
    parameters = synthetic()
    window, clipped = modelbench.search_window(parameters, 4, 28)
    assert not clipped
    assert [point["vctrl"] for point in window] == pytest.approx([0.76 + 0.09 * F_LOCK * k / 4 / 2.5e9
                                                                  for k in range(5)], abs=1e-6)
    # straight lines and flat columns hold a and b exactly
    centre, a_hold, b_hold = modelbench.hold(window)
    assert centre["a"] == pytest.approx(model.loop_gains(parameters, 4, 28)[0], rel=1e-9)
    assert a_hold == pytest.approx(0.0, abs=1e-9) and b_hold == pytest.approx(0.0, abs=1e-9)


def test_window_stops_where_the_band_runs_out():
    # band 5 runs down to 420 MHz at 0.9 V, so N = 17 (425 MHz) keeps only 5 MHz below it
    window, clipped = modelbench.search_window(synthetic(), 5, 17)
    assert clipped
    assert [point["vctrl"] for point in window] == pytest.approx([0.9 - 5e6 / 2.5e9 * (1 - k / 4)
                                                                  for k in range(5)], abs=1e-6)
    with pytest.raises(ModelError, match="does not reach"):
        modelbench.search_window(synthetic(), 7, 16)
    with pytest.raises(ModelError, match="odd number"):
        modelbench.search_window(synthetic(), 4, 28, points=4)


@pytest.mark.parametrize("order", [1, -1])
def test_hold_takes_the_larger_side_in_either_order(order):
    window = [{"a": 0.25, "b": 0.016}, {"a": 0.27, "b": 0.014}, {"a": 0.30, "b": 0.0126}][::order]
    centre, a_hold, b_hold = modelbench.hold(window)
    assert centre == {"a": 0.27, "b": 0.014}
    assert a_hold == pytest.approx(0.03 / 0.27, rel=1e-12)
    assert b_hold == pytest.approx(0.002 / 0.014, rel=1e-12)


def test_latest_lock_in_either_order_and_unlocked():
    assert modelbench.latest([12, 20]) == modelbench.latest([20, 12]) == 20
    assert modelbench.latest([None, 3]) is None
    with pytest.raises(ModelError, match="no lock cycle"):
        modelbench.latest([])


def test_box_corners():
    corners = modelbench.box_corners(0.275, 0.014)
    assert np.array(corners) == pytest.approx(np.array([(0.2475, 0.0112), (0.2475, 0.0168), (0.3025, 0.0112),
                                                        (0.3025, 0.0168)]), rel=1e-12)


@pytest.mark.parametrize("a, b", [(float("nan"), 0.014), (0.275, 0.0), (-0.2, 0.014), ("0.275", 0.014),
                                  (0.275, None)])
def test_box_needs_positive_finite_centre(a, b):
    with pytest.raises(ModelError, match="has no box"):
        modelbench.box_corners(a, b)


def box_lines(parameters, rows):
    lines, problems = modelbench.box_figures(parameters, *modelbench.gain_boxes(parameters, rows))
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    return figures, problems


def test_box_figures_pick_the_worst_corner():
    parameters = synthetic()
    rows = [{"band": 4, "divide": divide, "vctrl": model.lock_point(parameters, 4, divide)} for divide in (24, 28)]
    figures, problems = box_lines(parameters, rows)
    assert problems == []
    a, b = model.loop_gains(parameters, 4, 28, 0.76 + 0.045 * F_LOCK / 2.5e9)
    assert float(figures["a_centre_b4"]) == pytest.approx(a, abs=1e-4)
    assert float(figures["b_centre_b4"]) == pytest.approx(b, abs=1e-5)
    assert figures["a_centre_b3"] == "nan"
    # the lowest a with the highest b peaks most
    assert float(figures["box_peaking_db"]) == pytest.approx(model.sampled_response(0.9 * a, 1.2 * b)[1], abs=1e-3)
    assert float(figures["a_hold_pct"]) == pytest.approx(0.0, abs=0.01)
    cycles = [modelbench.box_lock(a * (1 + da), b * (1 + db), 0.0) for da in (-0.1, 0.1) for db in (-0.2, 0.2)]
    assert int(figures["lock_cycle_latest"]) >= max(cycles)
    assert "lock_cycle_latest_stepped" in figures


def test_box_figures_are_withheld_while_a_row_has_no_box():
    parameters = synthetic()
    rows = [{"band": 4, "divide": 28, "vctrl": 0.76}, {"band": 7, "divide": 16, "vctrl": None}]
    figures, problems = box_lines(parameters, rows)
    assert figures["box_missing"] == "1"
    assert "box_peaking_db" not in figures and "lock_cycle_latest" not in figures
    assert any("band 7, N = 16" in problem for problem in problems)


# -----------------------------------------------------------------------------
# Controls, holdover and acquisition
# -----------------------------------------------------------------------------

def test_first_fb_edge_comes_n_cycles_after_divider_release():
    parameters = synthetic()
    loop = Loop(parameters, 4, 28, vctrl_v=0.76)
    loop.reference_cycle(running(pump_en=False, div_rst=True))
    cycle = loop.reference_cycle(running(pump_en=False, div_rst=False, divide=20))
    assert cycle.fb_edges_s == pytest.approx([20 / F_LOCK + DELAY], abs=1e-12)


def test_preset_forces_vctrl_and_pumps_move_it():
    parameters = synthetic()
    loop = Loop(parameters, 4, 28, vctrl_v=0.9)
    cycle = loop.reference_cycle(running(pump_en=False, preset=True))
    assert cycle.vctrl_v == pytest.approx(0.7)
    assert cycle.f_hz == pytest.approx(F_LOCK + KVCTRL * (0.7 - 0.76), rel=1e-6)


def test_holdover_entry_takes_two_ns_of_dn():
    parameters = synthetic(leakage=1e-9)
    errors = model.step_response(parameters, 4, 28, None, 0.0, cycles=1)
    assert abs(errors[0]) < 1e-12
    loop = Loop(parameters, 4, 28, vctrl_v=0.76)
    loop.count = 28 - F_LOCK * (20e-9 - DELAY)
    cycle = loop.reference_cycle(running(arm=True), reference=False)
    assert cycle.hold
    step = cycle.vctrl_v - 0.76
    # 2 ns of cp1's x ID, and one period of leakage
    assert step == pytest.approx((X * ID * 2e-9 + 1e-9 * 40e-9) / C1, rel=0.01)
    following = loop.reference_cycle(running(arm=True), reference=False)
    assert following.hold
    assert following.vctrl_v - cycle.vctrl_v == pytest.approx(1e-9 * 40e-9 / C1, rel=1e-6)
    cleared = loop.reference_cycle(running(arm=False, clear=True))
    assert not cleared.hold


def test_missing_reference_without_arm_keeps_dn_on():
    parameters = synthetic()
    loop = Loop(parameters, 4, 28, vctrl_v=0.76)
    loop.reference_cycle(running(), reference=False)
    cycle = loop.reference_cycle(running(), reference=False)
    assert not cycle.hold
    assert cycle.early
    assert cycle.vctrl_v > 0.76 + X * ID * 30e-9 / C1


def test_lock_flags_follow_the_phase_error():
    parameters = synthetic()
    for step, early, late in ((3e-9, True, False), (-3e-9, False, True), (0.1e-9, False, False)):
        loop = Loop(parameters, 4, 28, vctrl_v=0.76)
        loop.count = 28 - F_LOCK * (40e-9 - step - DELAY)
        loop.reference_cycle(running(pump_en=True), reference=False)
        cycle = loop.reference_cycle(running())
        assert (cycle.early, cycle.late) == (early, late)


def test_loop_acquires_a_ten_percent_frequency_error():
    parameters = synthetic()
    loop = Loop(parameters, 4, 28, vctrl_v=0.76 + 70e6 / 2.5e9)
    for _ in range(300):
        cycle = loop.reference_cycle(running())
    assert cycle.f_hz == pytest.approx(F_LOCK, rel=1e-3)
    assert abs(cycle.phase_error_s) < 0.25e-9


def test_edge_noise_is_seeded():
    parameters = synthetic()
    runs = []
    for seed in (1, 1, 2):
        loop = Loop(parameters, 4, 28, vctrl_v=0.76, seed=seed, edge_noise_s=20e-12)
        runs.append([loop.reference_cycle(running()).fb_edges_s for _ in range(5)])
    assert runs[0] == runs[1] != runs[2]


# -----------------------------------------------------------------------------
# Parameters files
# -----------------------------------------------------------------------------

def test_parameters_survive_json():
    parameters = synthetic(source="test")
    assert Parameters.from_json(parameters.to_json()) == parameters


@pytest.mark.parametrize("damage", ["missing", "garbled", "text", "seven_bands", "falling_grid", "unknown",
                                    "infinite_kvbp", "short_column"])
def test_damaged_parameters_fail(damage):
    data = json.loads(synthetic().to_json())
    if damage == "missing":
        del data["c1_f"]
    elif damage == "garbled":
        data["x"] = "high"
    elif damage == "seven_bands":
        data["bands"] = data["bands"][:7]
    elif damage == "falling_grid":
        data["bands"][3]["vctrl_v"] = list(reversed(data["bands"][3]["vctrl_v"]))
    elif damage == "unknown":
        data["gain"] = 1
    elif damage == "infinite_kvbp":
        data["bands"][0]["kvbp_hz_per_v"][2] = float("inf")
    elif damage == "short_column":
        data["bands"][5]["id_a"] = data["bands"][5]["id_a"][:4]
    text = "{not json" if damage == "text" else json.dumps(data)
    with pytest.raises(ModelError):
        Parameters.from_json(text)


def test_nominal_needs_its_file(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "NOMINAL", tmp_path / "absent.json")
    with pytest.raises(ModelError, match="no nominal"):
        model.nominal()
    (tmp_path / "absent.json").write_text(synthetic().to_json())
    assert model.nominal() == synthetic()


def test_committed_nominal_parameters_hold_a_lock_at_700_mhz():
    parameters = model.nominal()
    assert parameters.corner == "tt"
    assert "python3 -m sbpll.modelbench --nominal" in parameters.source
    reached = [band for band in range(8) if curve_reaches(parameters, band, 28)]
    assert reached
    a, b = model.loop_gains(parameters, reached[0], 28)
    assert 0 < a < 2 and 0 < b < 1


def curve_reaches(parameters, band, divide):
    try:
        model.lock_point(parameters, band, divide)
    except ModelError:
        return False
    return True
