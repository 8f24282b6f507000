# =============================================================================
# test_ringosc.py  Tuning ends of the drawn ring
# =============================================================================

import pytest

from sbpll.edges import MeasurementError
from sbpll.ringosc import figures, load, own_cells
from sbpll.tuning import TuningError
from test_tuning import write_point


def write_band(folder, band, frequencies):
    for index, freq in enumerate(frequencies):
        path = write_point(folder, band, index, freq, 0.45 + 0.1 * index)
        path.rename(folder / path.name.replace("tune_", "ring_"))


def test_ends_come_from_band_7_top_and_band_0_bottom(tmp_path):
    write_band(tmp_path, 0, [600e6, 550e6, 500e6, 450e6, 400e6, 350e6])
    write_band(tmp_path, 7, [1200e6, 1100e6, 1000e6, 900e6, 800e6, 700e6])
    values = dict(figures(load(tmp_path)))
    assert values["f_high_mhz"] == pytest.approx(1200, rel=0.01)
    assert values["f_low_mhz"] == pytest.approx(350, rel=0.01)


def test_a_stopped_top_point_is_no_hole_but_a_gap_is(tmp_path):
    write_band(tmp_path, 0, [600e6, 550e6, 500e6, 450e6, 400e6, None])
    write_band(tmp_path, 7, [1200e6, None, 1000e6, 900e6, 800e6, 700e6])
    with pytest.raises(TuningError, match="band 7 has a hole"):
        figures(load(tmp_path))


def test_a_missing_table_fails(tmp_path):
    write_band(tmp_path, 0, [600e6, 550e6, 500e6, 450e6, 400e6, 350e6])
    with pytest.raises(TuningError):
        load(tmp_path)


def test_missing_bench_cells_fail(tmp_path):
    with pytest.raises(MeasurementError, match="make netlists"):
        own_cells(tmp_path)
