# =============================================================================
# test_dutymon.py  Trip points and trip curves of the duty monitor
# =============================================================================

import numpy as np
import pytest

from sbpll import dutymon
from sbpll.edges import MeasurementError

LOG = """trip_low_pct = 45.62
trip_low_pct = 45.10
trip_high_pct = 55.77
trip_high_pct = 55.24
"""


def clock(duties, period=2.5e-9, vdd=1.8, edge=50e-12, points=100):
    """A clock with one duty (%) for each cycle, linear edges, sampled evenly."""
    times, volts = [], []
    for index, duty in enumerate(duties):
        start = index * period
        fall = start + duty / 100 * period
        times += [start, start + edge, fall, fall + edge]
        volts += [0, vdd, vdd, 0]
    times.append(len(duties) * period)
    volts.append(0)
    grid = np.linspace(0, len(duties) * period, len(duties) * points + 1)
    return grid, np.interp(grid, times, volts)


# -----------------------------------------------------------------------------
# Printed trips
# -----------------------------------------------------------------------------

def test_read_trips_keeps_the_printed_order():
    trips = dutymon.read_trips(LOG)
    assert trips == {"low_up": 45.62, "low_down": 45.10, "high_up": 55.77, "high_down": 55.24}


def test_read_trips_swapped_lines():
    lines = LOG.splitlines()
    trips = dutymon.read_trips("\n".join([lines[1], lines[0], lines[3], lines[2]]))
    assert trips["low_up"] == 45.10 and trips["low_down"] == 45.62
    assert trips["high_up"] == 55.24 and trips["high_down"] == 55.77


@pytest.mark.parametrize("text", [
    "",
    "dutymon: a flag or a clk_out edge after it is missing\n",
    "\n".join(LOG.splitlines()[:3]),
    LOG.replace("45.10", "forty-five"),
    LOG.replace("45.10", "nan"),
    LOG + "trip_high_pct = 55.0\n",
])
def test_read_trips_fails_on_a_missing_or_garbled_log(text):
    with pytest.raises(MeasurementError):
        dutymon.read_trips(text)


def test_run_name():
    assert dutymon.run_name("build/x/tt_fclk_700000000.0") == ("tt", 700, 0)
    assert dutymon.run_name("build/x/ss_fclk_400000000.0_sample_3") == ("ss", 400, 3)
    assert dutymon.run_name("build/x/ff_sample_12_fclk_7e8") == ("ff", 700, 12)


@pytest.mark.parametrize("name", ["tt", "ss_sample_3", "tt_vdd=1.7", "tt_fclk_fast", "tt_fclk_700",
                                  "tt_sample_1_fclk_7e8_sample_2"])
def test_run_name_fails_without_a_corner_and_clock(name):
    with pytest.raises(MeasurementError):
        dutymon.run_name(f"build/x/{name}")


def test_spread_in_both_orders():
    low = {"low_up": 45.6, "low_down": 45.1, "high_up": 55.7, "high_down": 55.2}
    high = {"low_up": 45.9, "low_down": 44.4, "high_up": 56.2, "high_down": 54.9}
    for records in ([("tt", 400, 0, low, high), ("tt", 400, 1, high, low)],
                    [("tt", 400, 1, high, low), ("tt", 400, 0, low, high)]):
        assert dutymon.spread(records, "low") == (44.4, 45.9)
        assert dutymon.spread(records, "high") == (54.9, 56.2)
        assert dutymon.spread(records, "low", source=4) == (44.4, 45.9)
    with pytest.raises(MeasurementError):
        dutymon.spread([], "low")


def write_runs(folder, names, text=LOG):
    """Runs as signoff leaves them, each with the deck's log and a trace of the sweep."""
    columns, _ = sweep_trace(period=dutymon.TURN_S / (21 * 4))
    names_in_order = ["time", *dutymon.TRACE_COLUMNS]
    trace = "\n".join([" ".join(names_in_order)] + [" ".join(f"{value:.6e}" for value in row)
                                                    for row in zip(*(columns[name] for name in names_in_order))])
    for name in names:
        (folder / name).mkdir()
        (folder / name / "run.log").write_text(text)
        (folder / name / dutymon.TRACE).write_text(trace + "\n")


def run_names(corners=dutymon.CORNERS, clocks=("7e8", "4e8"), samples=(0, 1, 2)):
    return [f"{corner}_fclk_{clock}" + (f"_sample_{sample}" if sample else "")
            for corner in corners for clock in clocks for sample in samples]


def test_collect_orders_clocks_corners_and_samples(tmp_path):
    write_runs(tmp_path, run_names(corners=("ff", "ss", "tt"), samples=(2, 0, 1)))
    records = dutymon.collect(tmp_path)
    assert [record[:3] for record in records] == [
        (corner, mhz, sample) for mhz in (400, 700) for corner in ("tt", "ss", "ff") for sample in (0, 1, 2)]
    assert 43 < records[0][4]["low_up"] < 46 and 54 < records[0][4]["high_up"] < 58
    text = dutymon.table(records, "a test")
    assert "45.62" in text and "55.24" in text and "45.10 to 45.62" in text and "55.24 to 55.77" in text
    assert "read from the trace" in text and text.count("     - tt") == 14 and text.count("   * - 700") == 21


@pytest.mark.parametrize("names", [
    [name for name in run_names() if name != "ff_fclk_4e8"],
    [name for name in run_names() if name != "tt_fclk_7e8_sample_2"],
    run_names(clocks=("7e8",)),
    run_names(clocks=("4e8", "5e8")),
    [],
])
def test_collect_fails_without_a_corner_clock_or_its_samples(tmp_path, names):
    write_runs(tmp_path, names)
    with pytest.raises(MeasurementError):
        dutymon.collect(tmp_path)


def test_collect_fails_on_a_run_without_trips(tmp_path):
    write_runs(tmp_path, run_names())
    (tmp_path / "ss_fclk_7e8_sample_1" / "run.log").write_text("dutymon: a flag or a clk_out edge after it is missing\n")
    with pytest.raises(MeasurementError):
        dutymon.collect(tmp_path)
    (tmp_path / "ss_fclk_7e8_sample_1" / "run.log").unlink()
    with pytest.raises(MeasurementError):
        dutymon.collect(tmp_path)


def test_collect_fails_on_a_run_without_its_trace(tmp_path):
    write_runs(tmp_path, run_names())
    (tmp_path / "ff_fclk_4e8_sample_2" / dutymon.TRACE).unlink()
    with pytest.raises(MeasurementError):
        dutymon.collect(tmp_path)


def test_main_fails_on_a_missing_folder(tmp_path):
    assert dutymon.main([str(tmp_path / "out.rst"), str(tmp_path / "none")]) == 1
    assert not (tmp_path / "out.rst").exists()


# -----------------------------------------------------------------------------
# Cycle duty and the trip curve
# -----------------------------------------------------------------------------

def test_cycle_duty_known_answer():
    time, volts = clock([45] * 5 + [55] * 5)
    middles, duty = dutymon.cycle_duty(time, volts, 0.9)
    assert duty.size == 9
    assert np.allclose(duty[:4], 45, atol=0.05)
    assert np.allclose(duty[5:], 55, atol=0.05)
    assert np.allclose(np.diff(middles), 2.5e-9, rtol=1e-3)


def test_cycle_duty_of_the_inverted_clock():
    time, volts = clock([45] * 6)
    _, duty = dutymon.cycle_duty(time, 1.8 - volts, 0.9)
    assert np.allclose(duty, 55, atol=0.05)


def test_cycle_duty_fails_on_a_stuck_clock():
    time, volts = clock([45] * 6)
    with pytest.raises(MeasurementError):
        dutymon.cycle_duty(time, np.full_like(volts, 1.8), 0.9)
    stuck = volts.copy()
    stuck[(time > 3 * 2.5e-9 + 0.2e-9) & (time < 4 * 2.5e-9 + 0.2e-9)] = 1.8
    with pytest.raises(MeasurementError):
        dutymon.cycle_duty(time, stuck, 0.9)


def sweep_trace(vdd=1.8, period=2.5e-9):
    """Duty up from 40% to 60% and back in steps of 1%, four cycles a step.

    The flags are ideal, with the low flag set below 45% going up and 43% going down,
    and the high flag above 55% going up and 57% going down.
    """
    steps = list(range(40, 61)) + list(range(60, 39, -1))
    duties = [duty for duty in steps for _ in range(4)]
    time, volts = clock(duties, period=period, vdd=vdd, points=200)
    cycle = np.minimum((time / period).astype(int), len(duties) - 1)
    applied = np.array(duties)[cycle]
    up = cycle < 21 * 4
    low = np.where(up, applied < 45, applied < 43)
    high = np.where(up, applied > 55, applied > 57)
    return {"time": time, "v(clk_out)": volts, "v(lo)": np.where(low, vdd, 0.0),
            "v(hi)": np.where(high, vdd, 0.0), "v(vdd)": np.full_like(time, vdd)}, 21 * 4 * period


def test_sweep_curve_splits_the_directions_and_follows_the_flags():
    columns, turn = sweep_trace()
    curve = dutymon.sweep_curve(columns, window=4, turn=turn)
    up, down = curve["up"], curve["down"]
    assert np.all(np.diff(up["duty"]) > 0) and np.all(np.diff(down["duty"]) < 0)
    assert np.allclose(up["duty"][:3], [40, 41, 42], atol=0.1)
    assert np.all(up["lo"][up["duty"] < 44.5] == 1) and np.all(up["lo"][up["duty"] > 45.5] == 0)
    assert np.all(down["hi"][down["duty"] > 57.5] == 1) and np.all(down["hi"][down["duty"] < 56.5] == 0)


def test_curve_trips_by_flag_and_direction():
    columns, turn = sweep_trace()
    trips = dutymon.curve_trips(dutymon.sweep_curve(columns, window=4, turn=turn))
    expected = {"low_up": 44.5, "low_down": 42.5, "high_up": 55.5, "high_down": 57.5}
    assert trips.keys() == expected.keys()
    for name, value in expected.items():
        assert trips[name] == pytest.approx(value, abs=0.1), name


def test_crossing_takes_the_first_or_last_edge():
    duty = np.array([40.0, 41.0, 42.0, 43.0, 44.0, 45.0])
    level = np.array([0.0, 1.0, 1.0, 0.0, 1.0, 0.0])
    assert dutymon.crossing(duty, level, rising=False, last=False) == pytest.approx(42.5)
    assert dutymon.crossing(duty, level, rising=False, last=True) == pytest.approx(44.5)
    assert dutymon.crossing(duty, level, rising=True, last=False) == pytest.approx(40.5)
    assert dutymon.crossing(duty, level, rising=True, last=True) == pytest.approx(43.5)
    with pytest.raises(MeasurementError):
        dutymon.crossing(duty, np.ones_like(duty), rising=True, last=False)


def test_sweep_curve_fails_without_both_directions_or_a_supply():
    columns, turn = sweep_trace()
    with pytest.raises(MeasurementError):
        dutymon.sweep_curve(columns, window=4, turn=1.0)
    columns["v(vdd)"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasurementError):
        dutymon.sweep_curve(columns, window=4, turn=turn)


def test_load_curve_fails_on_a_missing_or_garbled_trace(tmp_path):
    with pytest.raises(MeasurementError):
        dutymon.load_curve(tmp_path)
    (tmp_path / dutymon.TRACE).write_text("time v(clk_out) v(lo)\n0 0 0\n1e-9 1.8 0\n")
    with pytest.raises(MeasurementError):
        dutymon.load_curve(tmp_path)
