# =============================================================================
# test_pump.py  Pump and phase detector measurements
# =============================================================================

import pytest

from sbpll import pump

HEADER = " ".join(pump.COLUMNS)
PFD_HEADER = " ".join(pump.PFD_COLUMNS)


# -----------------------------------------------------------------------------
# Pump data
# -----------------------------------------------------------------------------

def pump_rows(vctrl, stage, cp1, cp2, idle2=0.0, cp1_dn=None, supply=1.8):
    """four states of one bias point, ID = stage in every band"""
    cp1_dn = cp1 if cp1_dn is None else cp1_dn
    rows = []
    for state, sign in enumerate([0, -1, 1, 0]):
        current1 = sign * (cp1_dn if sign > 0 else cp1)
        current2 = idle2 + sign * cp2
        values = [supply, vctrl, state, stage, stage, stage, vctrl, vctrl, vctrl,
                  current1, current1, current1, current2, current2, current2, -1e-3, -2e-3]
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

def pfd_rows(slope_fc_per_ps=-2.8e-3, offset=0.3, dead=0, flags=None):
    flags = flags or {}
    lines = [PFD_HEADER]
    for dt in (0, 5, -5, 10, -10, 20, -20, 50, -50, 100, -100, 500, -500):
        charge = offset + (slope_fc_per_ps * dt if abs(dt) > dead else 0.0)
        early, late = flags.get(dt, (1.8 if dt <= -250 else 0.0, 1.8 if dt >= 250 else 0.0))
        lines.append("%d %g 0.46 0.46 %g %g 0.01" % (dt, charge, early, late))
    return lines


def test_pfd_known_answer(tmp_path):
    rows = pump.read_table(write(tmp_path / "pfd.dat", pfd_rows()), pump.PFD_COLUMNS)
    figures = pump.evaluate_pfd(rows, [1.9, 2.0, 0.0], [0.01, 0.02])
    assert figures["reset_delay_ps"] == pytest.approx(460)
    assert figures["dead_zone_ps"] == 0
    assert figures["cp1_gain_fc_per_ns"] == pytest.approx(2.8)
    assert figures["static_offset_ps"] == pytest.approx(0.3 / 2.8e-3)
    assert figures["lockdet_wrong_flags"] == 0
    assert figures["lockdet_hold_ns"] == pytest.approx(1.9)


def test_pfd_dead_zone_found(tmp_path):
    rows = pump.read_table(write(tmp_path / "pfd.dat", pfd_rows(dead=10)), pump.PFD_COLUMNS)
    assert pump.dead_zone(rows)[2] == 10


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
    figures = pump.evaluate_pfd(rows, [1.9, 2.0, 0.0], [0.01, 0.02], window)
    assert figures["lockdet_early_edge_ps"] == pytest.approx(-275)
    assert figures["lockdet_late_edge_ps"] == pytest.approx(175)
    assert figures["lockdet_wrong_flags"] == 0


def test_window_edges_either_side(tmp_path):
    rows = pump.read_table(write(tmp_path / "pfd.dat", pfd_rows()), pump.PFD_COLUMNS)
    window = pump.read_table(write(tmp_path / "pfdwin.dat", window_rows(-200, 300)), pump.WINDOW_COLUMNS)
    figures = pump.evaluate_pfd(rows, [1.9, 2.0, 0.0], [0.01, 0.02], window)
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
