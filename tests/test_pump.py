# =============================================================================
# test_pump.py  Pump and phase detector measurements
# =============================================================================

import re
from pathlib import Path

import pytest

from sbpll import pump

ROOT = Path(__file__).resolve().parent.parent

HEADER = " ".join(pump.COLUMNS)
PFD_HEADER = " ".join(pump.PFD_COLUMNS)


# -----------------------------------------------------------------------------
# Pump data
# -----------------------------------------------------------------------------

def pump_rows(vctrl, stage, cp1, cp2, idle2=0.0, cp1_dn=None, supply=1.8, scale=(1, 1, 1)):
    """four states of one bias point, ID = stage in every band, pump currents scaled per band"""
    cp1_dn = cp1 if cp1_dn is None else cp1_dn
    rows = []
    for state, sign in enumerate([0, -1, 1, 0]):
        current1 = sign * (cp1_dn if sign > 0 else cp1)
        current2 = sign * cp2
        values = [supply, vctrl, state, stage, stage, stage, vctrl, vctrl, vctrl,
                  current1 * scale[0], current1 * scale[1], current1 * scale[2],
                  idle2 + current2 * scale[0], idle2 + current2 * scale[1], idle2 + current2 * scale[2],
                  -1e-3, -2e-3]
        rows.append(" ".join(str(value) for value in values))
    return rows


def sweep(middle=None, ends=None):
    """three bias points over the usable range at 1.8 V"""
    middle = middle or pump_rows(0.75, 100e-6, 0.67e-6, 55e-6, idle2=2e-6)
    ends = ends or (pump_rows(0.45, 400e-6, 2.68e-6, 220e-6), pump_rows(1.05, 10e-6, 0.067e-6, 5.5e-6))
    return [HEADER] + ends[0] + middle + ends[1]


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_ratios_and_idle(tmp_path):
    figures = pump.evaluate(pump.read_points(write(tmp_path / "pump.dat", sweep())))
    assert figures["vctrl_mid_v"] == pytest.approx(0.75)
    assert figures["x"] == pytest.approx(0.0067)
    assert figures["y"] == pytest.approx(0.55)
    assert figures["x_band0_low"] == pytest.approx(0.0067)
    assert figures["idle_cp2_pct"] == pytest.approx(2e-6 / 55e-6 * 100)
    assert figures["power_band7_mw"] == pytest.approx(5.4)


def test_range_and_mismatch_either_order(tmp_path):
    low = pump_rows(0.45, 400e-6, 2.68e-6, 220e-6, cp1_dn=2.0e-6)
    high = pump_rows(1.05, 10e-6, 0.08e-6, 5.5e-6, cp1_dn=0.06e-6)
    for ends in ((low, high), (high, low)):
        figures = pump.evaluate(pump.read_points(write(tmp_path / "pump.dat", sweep(ends=ends))))
        assert figures["mismatch_cp1_pct"] == pytest.approx(0.68 / 2.34 * 100)
        assert figures["x_max"] == pytest.approx(0.007)
        assert figures["x_min"] == pytest.approx(0.00585)
        assert figures["x_band4_high"] == pytest.approx(0.007)


def test_worst_band_either_order(tmp_path):
    for scale, low, high in (((0.9, 1.0, 1.2), 0.9, 1.2), ((1.2, 1.0, 0.9), 0.9, 1.2)):
        middle = pump_rows(0.75, 100e-6, 0.32e-6, 56e-6, scale=scale)
        ends = (pump_rows(0.45, 400e-6, 1.28e-6, 224e-6), pump_rows(1.05, 10e-6, 0.032e-6, 5.6e-6))
        figures = pump.evaluate(pump.read_points(write(tmp_path / "pump.dat", sweep(middle, ends))))
        assert figures["x_min"] == pytest.approx(0.0032 * low)
        assert figures["x_max"] == pytest.approx(0.0032 * high)
        assert figures["y_min"] == pytest.approx(0.56 * low)
        assert figures["y_max"] == pytest.approx(0.56 * high)
        assert figures["x_band0"] == pytest.approx(0.0032 * scale[0])
        assert figures["y_band7"] == pytest.approx(0.56 * scale[2])


def test_swapped_polarity_fails(tmp_path):
    lines = sweep(middle=pump_rows(0.75, 100e-6, -0.67e-6, 55e-6))
    with pytest.raises(pump.PumpDataError, match="polarity"):
        pump.evaluate(pump.read_points(write(tmp_path / "pump.dat", lines)))


def test_short_range_fails(tmp_path):
    lines = [HEADER] + pump_rows(0.6, 1e-4, 1e-6, 5e-5) + pump_rows(0.75, 1e-4, 1e-6, 5e-5) + pump_rows(0.9, 1e-4, 1e-6, 5e-5)
    with pytest.raises(pump.PumpDataError, match="both ends"):
        pump.evaluate(pump.read_points(write(tmp_path / "pump.dat", lines)))


def test_missing_or_garbled_pump_data(tmp_path):
    with pytest.raises(pump.PumpDataError):
        pump.read_points(str(tmp_path / "absent.dat"))
    lines = sweep()
    with pytest.raises(pump.PumpDataError, match="lacks states"):
        pump.read_points(write(tmp_path / "pump.dat", lines[:-1]))
    with pytest.raises(pump.PumpDataError, match="not a number"):
        pump.read_points(write(tmp_path / "pump.dat", lines[:2] + [lines[2].replace("0.45", "nan?", 1)] + lines[3:]))
    with pytest.raises(pump.PumpDataError, match="header"):
        pump.read_points(write(tmp_path / "pump.dat", lines[1:]))


# -----------------------------------------------------------------------------
# Phase detector data
# -----------------------------------------------------------------------------

def pfd_rows(slope_fc_per_ps=-2.8e-3, offset=0.3, dead=0, flags=None, bump=1.0, cp2=(2.0, -0.5), vbp=30.0):
    """cp1 charge with a dead zone or a gain bump below 25 ps, cp2 charge as (at zero, per ps)"""
    flags = flags or {}
    lines = [PFD_HEADER]
    for dt in (0, 5, -5, 10, -10, 20, -20, 50, -50, 100, -100, 500, -500):
        gain = bump if abs(dt) < 25 else 1.0
        charge = offset + (slope_fc_per_ps * gain * dt if abs(dt) > dead else 0.0)
        early, late = flags.get(dt, (1.8 if dt <= -250 else 0.0, 1.8 if dt >= 250 else 0.0))
        lines.append("%d %g 0.46 0.46 %g %g 0.01 %g %g" % (dt, charge, early, late, cp2[0] + cp2[1] * dt,
                                                          vbp + abs(dt) * 0.1))
    return lines


def sweep_rows(points, errors=(-60, 0, 60), vbp=None):
    """runs at -60, 0 and +60 ps for each (band, vctrl, cp1 offset in ps, cp1 fC/ps, cp2 at zero, cp2 fC/ps),
    with VBP's peak-to-peak at zero error from vbp, one value per point"""
    lines = [" ".join(pump.OFFSET_COLUMNS)]
    for number, (band, vctrl, offset, slope, cp2, slope2) in enumerate(points):
        for dt in errors:
            ripple = (vbp[number] if vbp else 20.0) + abs(dt) * 0.5
            lines.append("%d %g %d %g %g %g" % (band, vctrl, dt, slope * (dt - offset), cp2 + slope2 * dt, ripple))
    return lines


SWEEP = [(0, 0.45, 20, -4e-3, 5.0, -0.9), (0, 0.84, 40, -0.5e-3, -3.0, -0.2),
         (7, 0.45, -10, -9e-3, 1.0, -2.0), (7, 0.84, -30, -1e-3, 2.0, -0.4)]


def evaluate(tmp_path, rows=None, sweep=None, window=(), vbp=None):
    rows = pump.read_table(write(tmp_path / "pfd.dat", rows or pfd_rows()), pump.PFD_COLUMNS)
    sweep = pump.read_table(write(tmp_path / "pfdoff.dat", sweep_rows(sweep or SWEEP, vbp=vbp)), pump.OFFSET_COLUMNS)
    return pump.evaluate_pfd(rows, [1.9, 2.0, 0.0], [0.01, 0.02], window, sweep)


def test_pfd_known_answer(tmp_path):
    figures = evaluate(tmp_path, rows=pfd_rows(offset=0.14))
    assert figures["reset_delay_ps"] == pytest.approx(460)
    assert figures["dead_zone_ps"] == 0
    assert figures["cp1_gain_fc_per_ns"] == pytest.approx(2.8)
    assert figures["static_offset_band4_ps"] == pytest.approx(50)
    assert figures["static_offset_ps"] == pytest.approx(50)
    assert figures["static_offset_band7_450mv_ps"] == pytest.approx(-10)
    assert figures["cp2_charge_band4_fc"] == pytest.approx(2.0)
    assert figures["cp2_charge_band0_450mv_fc"] == pytest.approx(5.0)
    assert figures["cp2_charge_fc"] == pytest.approx(5.0)
    assert figures["cp2_lock_charge_fc"] == pytest.approx(-23.0)
    assert figures["lockdet_wrong_flags"] == 0
    assert figures["lockdet_hold_ns"] == pytest.approx(1.9)
    assert figures["vbp_zero_pp_band4_mv"] == pytest.approx(30.0)
    assert figures["vbp_zero_pp_mv"] == pytest.approx(30.0)
    assert figures["vbp_zero_pp_band0_450mv_mv"] == pytest.approx(20.0)


def test_vbp_ripple_worst_either_order(tmp_path):
    for vbp in ((45.0, 12.0, 3.0, 8.0), (3.0, 8.0, 12.0, 45.0)):
        figures = evaluate(tmp_path, vbp=vbp)
        assert figures["vbp_zero_pp_mv"] == pytest.approx(45.0)
    figures = evaluate(tmp_path, rows=pfd_rows(vbp=60.0), vbp=(45.0, 12.0, 3.0, 8.0))
    assert figures["vbp_zero_pp_mv"] == pytest.approx(60.0)


def test_vbp_ripple_below_zero_fails(tmp_path):
    with pytest.raises(pump.PumpDataError):
        evaluate(tmp_path, rows=pfd_rows(vbp=-5.0))
    with pytest.raises(pump.PumpDataError):
        evaluate(tmp_path, vbp=(10.0, -40.0, 3.0, 8.0))


def test_static_offset_worst_either_order(tmp_path):
    worst_band0 = [(0, 0.45, -95, -4e-3, 0, 0), (7, 0.45, 60, -9e-3, 0, 0)]
    worst_band7 = [(0, 0.45, 60, -4e-3, 0, 0), (7, 0.45, -95, -9e-3, 0, 0)]
    for points in (worst_band0, worst_band7, worst_band0[::-1], worst_band7[::-1]):
        figures = evaluate(tmp_path, rows=pfd_rows(offset=0.14), sweep=points)
        assert figures["static_offset_ps"] == pytest.approx(-95)
    figures = evaluate(tmp_path, rows=pfd_rows(offset=-0.42), sweep=worst_band0)
    assert figures["static_offset_ps"] == pytest.approx(-150)


def test_cp2_charge_taken_at_zero_not_fitted(tmp_path):
    lines = sweep_rows([(7, 0.45, 10, -9e-3, 0.0, 0.0)])
    rows = pump.read_table(write(tmp_path / "pfdoff.dat", lines), pump.OFFSET_COLUMNS)
    for row in rows:
        row["cp2_fc"] = {-60: 25.0, 0: -3.0, 60: -85.0}[row["dt_ps"]]
    point = pump.offset_points(rows)[0]
    assert point["cp2_zero_fc"] == pytest.approx(-3.0)
    assert point["offset_ps"] == pytest.approx(10)
    assert point["cp2_lock_fc"] == pytest.approx(-3.0 - 82.0 / 6)


def test_cp2_charge_worst_either_order(tmp_path):
    for points in ([(0, 0.45, 0, -4e-3, -12.0, 0), (7, 0.84, 0, -1e-3, 8.0, 0)],
                   [(0, 0.45, 0, -4e-3, 8.0, 0), (7, 0.84, 0, -1e-3, -12.0, 0)]):
        assert evaluate(tmp_path, sweep=points)["cp2_charge_fc"] == pytest.approx(-12.0)


def test_static_offset_sweep_garbled_fails(tmp_path):
    with pytest.raises(pump.PumpDataError, match="polarity"):
        evaluate(tmp_path, sweep=[(0, 0.45, 0, 4e-3, 0, 0)])
    lines = sweep_rows(SWEEP)
    sweep = pump.read_table(write(tmp_path / "pfdoff.dat", lines[:-1]), pump.OFFSET_COLUMNS)
    with pytest.raises(pump.PumpDataError, match="needs runs"):
        pump.offset_points(sweep)
    sweep = pump.read_table(write(tmp_path / "pfdoff.dat", sweep_rows(SWEEP, (-60, 30, 60))), pump.OFFSET_COLUMNS)
    with pytest.raises(pump.PumpDataError, match="needs runs"):
        pump.offset_points(sweep)
    with pytest.raises(pump.PumpDataError, match="no static offset"):
        pump.offset_points([])


def test_pfd_dead_zone_found(tmp_path):
    rows = pump.read_table(write(tmp_path / "pfd.dat", pfd_rows(dead=10)), pump.PFD_COLUMNS)
    assert pump.dead_zone(rows)[2] == 10


def test_pfd_gain_bump_is_not_dead(tmp_path):
    rows = pump.read_table(write(tmp_path / "pfd.dat", pfd_rows(bump=2.0)), pump.PFD_COLUMNS)
    assert pump.dead_zone(rows)[2] == 0
    rows = pump.read_table(write(tmp_path / "pfd.dat", pfd_rows(bump=0.5)), pump.PFD_COLUMNS)
    assert pump.dead_zone(rows)[2] == 20


def test_pfd_wrong_polarity_fails(tmp_path):
    rows = pump.read_table(write(tmp_path / "pfd.dat", pfd_rows(slope_fc_per_ps=2.8e-3)), pump.PFD_COLUMNS)
    with pytest.raises(pump.PumpDataError, match="polarity"):
        pump.dead_zone(rows)


def test_lockdet_swapped_flags_counted(tmp_path):
    swapped = {500: (1.8, 0.0), -500: (0.0, 1.8)}
    rows = pump.read_table(write(tmp_path / "pfd.dat", pfd_rows(flags=swapped)), pump.PFD_COLUMNS)
    assert pump.wrong_flags(rows, [1.9, 2.0, 0.0]) == 4
    assert pump.wrong_flags(rows[:1], [1.9, 2.0, 1.8]) == 1


def test_missing_or_garbled_pfd_data(tmp_path, monkeypatch):
    with pytest.raises(pump.PumpDataError):
        pump.read_table(str(tmp_path / "absent.dat"), pump.PFD_COLUMNS)
    lines = pfd_rows()
    lines[3] = "5 0.3 0.46"
    with pytest.raises(pump.PumpDataError, match="fields"):
        pump.read_table(write(tmp_path / "pfd.dat", lines), pump.PFD_COLUMNS)
    with pytest.raises(pump.PumpDataError):
        pump.read_record(write(tmp_path / "pfdstop.dat", ["stop 1.9"]), "stop", 3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "empty"))
    assert pump.main(["pfd"]) == 1


def window_rows(early_edge, late_edge, hold=0.0):
    lines = [" ".join(pump.WINDOW_COLUMNS)]
    for dt in (150, -150, 200, -200, 250, -250, 300, -300, 350, -350):
        early = 1.8 if dt <= early_edge else 0.0
        late = 1.8 if dt >= late_edge else 0.0
        lines.append("%d %g %g %g" % (dt, early, late, hold))
    return lines


def test_window_edges_known_answer(tmp_path):
    rows = pump.read_table(write(tmp_path / "pfd.dat", pfd_rows()), pump.PFD_COLUMNS)
    window = pump.read_table(write(tmp_path / "pfdwin.dat", window_rows(-300, 200)), pump.WINDOW_COLUMNS)
    figures = evaluate(tmp_path, window=window)
    assert figures["lockdet_early_edge_ps"] == pytest.approx(-275)
    assert figures["lockdet_late_edge_ps"] == pytest.approx(175)
    assert figures["lockdet_wrong_flags"] == 0


def test_window_edges_either_side(tmp_path):
    rows = pump.read_table(write(tmp_path / "pfd.dat", pfd_rows()), pump.PFD_COLUMNS)
    window = pump.read_table(write(tmp_path / "pfdwin.dat", window_rows(-200, 300)), pump.WINDOW_COLUMNS)
    figures = evaluate(tmp_path, window=window)
    assert figures["lockdet_early_edge_ps"] == pytest.approx(-175)
    assert figures["lockdet_late_edge_ps"] == pytest.approx(275)


def test_window_flags_out_of_band_counted(tmp_path):
    rows = pump.read_table(write(tmp_path / "pfd.dat", pfd_rows()), pump.PFD_COLUMNS)
    inside = pump.read_table(write(tmp_path / "pfdwin.dat", window_rows(-150, 400)), pump.WINDOW_COLUMNS)
    assert pump.wrong_flags(rows + inside, [1.9, 2.0, 0.0]) == 2
    held = pump.read_table(write(tmp_path / "pfdwin.dat", window_rows(-300, 300, hold=1.8)), pump.WINDOW_COLUMNS)
    assert pump.wrong_flags(rows + held, [1.9, 2.0, 0.0]) == 10


def test_window_edge_garbled_fails(tmp_path):
    rows = pump.read_table(write(tmp_path / "pfd.dat", pfd_rows()), pump.PFD_COLUMNS)
    lines = window_rows(-300, 200)
    lines = [line.replace("300 0 1.8", "300 0 0") for line in lines]
    window = pump.read_table(write(tmp_path / "pfdwin.dat", lines), pump.WINDOW_COLUMNS)
    with pytest.raises(pump.PumpDataError, match="clears again"):
        pump.window_edge(rows + window, "late", 1)
    never = pump.read_table(write(tmp_path / "pfd.dat", pfd_rows(flags={500: (0.0, 0.0), -500: (0.0, 0.0)})), pump.PFD_COLUMNS)
    with pytest.raises(pump.PumpDataError, match="never set"):
        pump.window_edge(never, "early", -1)
    with pytest.raises(pump.PumpDataError, match="header"):
        pump.read_table(write(tmp_path / "pfdwin.dat", lines[1:]), pump.WINDOW_COLUMNS)


def schematic_widths(name):
    text = (ROOT / "xschem" / f"{name}.sch").read_text()
    return {found[0]: float(found[1]) for found in re.findall(r"name=(\w+) L=[\d.]+ W=([\d.]+)", text)}


def test_pump_deck_counts_vbuf_as_its_share_of_a_ring_stage():
    deck = (ROOT / "benches" / "pump.sp").read_text()
    copies = float(re.search(r"(?m)^\.csparam copies=([\d.]+)$", deck).group(1))
    ring, vbuf = schematic_widths("ring"), schematic_widths("vbuf")
    tails = [("MT1", "MTB"), ("MT10", "MTB0"), ("MT11", "MTB1"), ("MT12", "MTB2")]
    for stage, buffer in tails:
        assert 2 * vbuf[buffer] / ring[stage] == pytest.approx(copies)
