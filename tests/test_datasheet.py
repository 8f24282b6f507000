# =============================================================================
# test_datasheet.py  Results tables from a sign-off run's values
# =============================================================================

from pathlib import Path

import pytest

from sbpll import datasheet
from sbpll.edges import MeasurementError

CASE = Path(__file__).parent / "cases" / "datasheet_values.csv"


def block(text, about):
    """The five cells after a row's description."""
    lines = text.splitlines()
    start = lines.index(f"   * - {about}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 6]]


def test_rows_come_from_the_configuration_and_its_locked_limits():
    names = [row["name"] for row in datasheet.load_rows()]
    assert "band_low" in names and "band7_top_slow" in names
    assert len(names) == len(set(names))


def test_samples_give_their_range_in_either_order():
    values = datasheet.load_values(CASE)
    assert datasheet.corner_figure(values["duty"]["tt"]) == "49.1 to 52.3"
    assert datasheet.corner_figure([52.3, 49.1, 50.5]) == "49.1 to 52.3"
    assert datasheet.corner_figure([49.1, 52.3]) == "49.1 to 52.3"
    assert datasheet.corner_figure([]) == ""


def test_table_places_each_corner_in_its_column():
    rows = [{"name": "band_low", "figure": "tuning.f_low_mhz", "max": 400, "unit": "MHz", "about": "Band 0 bottom"},
            {"name": "cold_start", "figure": "model.cold_start_us", "max": 10, "unit": "us", "about": "Cold start"}]
    text = datasheet.table(rows, datasheet.load_values(CASE), {"tuning": True}, "run X")
    assert datasheet.source("ripple", {"tuning": True}) == "no bench of that name"
    assert block(text, "Band 0 bottom") == ["at most 400 MHz", "290", "227.1", "245.3", "tuning (extracted ring, schematic)"]
    assert block(text, "Cold start") == ["at most 10 us", "7.65", "", "", "model (model)"]


def test_loop_rows_name_the_bands_that_the_search_keeps():
    rows = [{"name": "power", "figure": "loop.power_mw", "max": 28, "unit": "mW", "about": "Supply power"},
            {"name": "lock_typical", "figure": "loop.lock_cycle", "max": 30, "about": "Lock cycle"},
            {"name": "loop_run_cpu", "figure": "loop.cpu_max_s", "max": 1800, "unit": "s", "about": "Longest run"}]
    lines = datasheet.table(rows, {}, {}, "run X").splitlines()
    assert "   * - Supply power (band that the search can keep at N = 28 with the lowest VCTRL)" in lines
    assert "   * - Lock cycle (worst band that the search can keep at N = 28)" in lines
    assert "   * - Longest run" in lines


def test_limits_read_both_ways():
    assert datasheet.limit_text({"min": 47, "max": 53, "unit": "%"}) == "at least 47, at most 53 %"
    assert datasheet.limit_text({"min": 770, "unit": "MHz"}) == "at least 770 MHz"


def test_a_rows_conditions_follow_its_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "d2s_top_band0_typical,tt stop_band=0,1.03874,V,schematic\n"
                    "d2s_top_band0_slow,ss stop_band=0 stop_finest=0.000625,1.10169,V,schematic\n")
    values = datasheet.load_values(path)
    assert values["d2s_top_band0_typical"]["tt"] == [1.03874]
    assert values["d2s_top_band0_slow"]["ss"] == [1.10169]


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\nband_low,corner9,290,MHz,schematic\n",
    "row,where,value,unit,netlist\nband_low,tt stop_band,290,MHz,schematic\n",
    "row,where,value,unit,netlist\nband_low,tt,fast,MHz,schematic\n",
    "name,value\nband_low,290\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        datasheet.load_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.load_values(tmp_path / "none.csv")
    assert datasheet.main([str(tmp_path / "none.csv"), "run", str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()
