# =============================================================================
# test_ferr.py  Count-to-FERR arithmetic and the monitor's sweep
# =============================================================================

import pytest

from sbpll import ferr, spice
from sbpll.edges import MeasurementError


# -----------------------------------------------------------------------------
# Count to FERR
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("count, value", [
    (1024, 0), (1025, 1), (1023, -1), (1075, 51), (972, -52),
    (1151, 127), (1152, 127), (1400, 127),
    (896, -128), (895, -128), (0, -128),
])
def test_count_to_ferr_known_answers(count, value):
    assert ferr.ferr_from_count(count) == value


def test_saturation_holds_at_both_ends():
    assert [ferr.ferr_from_count(count) for count in (1150, 1151, 1152)] == [126, 127, 127]
    assert [ferr.ferr_from_count(count) for count in (898, 897, 896, 895)] == [-126, -127, -128, -128]


@pytest.mark.parametrize("count", [-1, 1024.0, 1.5, None, True, "1024"])
def test_count_that_is_no_edge_count_fails(count):
    with pytest.raises(MeasurementError):
        ferr.ferr_from_count(count)


def test_counts_for_an_error():
    assert ferr.counts_for_error(0.05) == (1075, 1076)
    assert ferr.expected_ferr(0.05) == (51, 52)
    assert ferr.expected_ferr(-0.05) == (-52, -51)
    assert ferr.expected_ferr(0.0) == (0, 0)
    assert ferr.expected_ferr(0.30) == (127, 127)
    assert ferr.expected_ferr(-0.30) == (-128, -128)


@pytest.mark.parametrize("error", [-1.0, float("nan"), None, "5%"])
def test_error_that_is_no_share_fails(error):
    with pytest.raises(MeasurementError):
        ferr.counts_for_error(error)


def test_signed_byte():
    assert [ferr.signed_byte(value) for value in (0x00, 0x33, 0x7F, 0x80, 0xCD, 0xFF)] == [0, 51, 127, -128, -51, -1]
    with pytest.raises(MeasurementError):
        ferr.signed_byte(256)


def test_sweep_steps_finer_near_saturation():
    errors = ferr.sweep_errors()
    assert errors[0] == pytest.approx(-0.30) and errors[-1] == pytest.approx(0.30)
    assert all(b > a for a, b in zip(errors, errors[1:]))
    assert max(b - a for a, b in zip(errors, errors[1:])) == pytest.approx(0.025)
    near = [b - a for a, b in zip(errors, errors[1:]) if 0.10 <= abs(a) <= 0.15 and 0.10 <= abs(b) <= 0.15]
    assert near and max(near) == pytest.approx(0.005)


# -----------------------------------------------------------------------------
# Sweep points against the register
# -----------------------------------------------------------------------------

def point(error, count, value, divide=16):
    return {"divide": divide, "error": error, "count": count, "ferr": value}


def test_sweep_points_agree_or_not():
    checked = ferr.check_sweep([point(0.05, 1075, 51), point(0.20, 1229, 127), point(-0.05, 973, -50)])
    assert [entry["agrees"] for entry in checked] == [True, True, False]
    assert checked[2]["from_count"] == -51


@pytest.mark.parametrize("points", [
    [],
    [point(0.05, 1024, 0)],
    [{"divide": 16, "error": 0.05, "count": 1075}],
    [point(0.05, 1075.0, 51)],
])
def test_sweep_garbled_fails(points):
    with pytest.raises(MeasurementError):
        ferr.check_sweep(points)


# -----------------------------------------------------------------------------
# Transistor point and table
# -----------------------------------------------------------------------------

def test_transistor_figures_scale_the_count():
    run = {"f_ring_hz": 770e6, "f_fb_hz": 770e6 / 28, "fb_edges": 5, "cycles": 4}
    figures = ferr.transistor_figures(run)
    assert figures["error"] == pytest.approx(0.10)
    assert figures["scaled_count"] == pytest.approx(1126.4)
    assert figures["ferr"] == (102, 103)
    assert figures["divider_ratio"] == pytest.approx(28)


def test_table_reads_back(tmp_path):
    sweep = ferr.check_sweep([point(0.05, 1075, 51), point(-0.30, 717, -128, divide=28)])
    run = ferr.transistor_figures({"f_ring_hz": 630e6, "f_fb_hz": 630e6 / 28, "fb_edges": 4, "cycles": 4})
    path = tmp_path / "table.txt"
    path.write_text(ferr.table(sweep, [run], "tt", "the schematic"))
    model, extracted = ferr.read_table(path)
    assert model == [(16, 5.0, 51), (28, -30.0, -128)]
    assert extracted == [(28, pytest.approx(-10.0), -103, -102)]


def test_table_garbled_fails(tmp_path):
    path = tmp_path / "table.txt"
    with pytest.raises(MeasurementError):
        ferr.read_table(path)
    path.write_text("source N error_pct count ferr from_count\nmodel 16 5.0 1075 fifty 51\n")
    with pytest.raises(MeasurementError):
        ferr.read_table(path)
    path.write_text("source N error_pct count ferr from_count\n")
    with pytest.raises(MeasurementError):
        ferr.read_table(path)


def test_sweep_without_its_cases_fails(tmp_path, monkeypatch):
    from sbpll import logicbench

    def one_case(folder, prefix):
        points = [point(0.05, 1075, 51)]
        return {"sweep_ferr_n16": {"passed": True, "detail": "", "figures": {"points": points}}}

    monkeypatch.setattr(logicbench, "run_cocotb", one_case)
    with pytest.raises(MeasurementError, match="N = "):
        ferr.run_sweep(tmp_path)

    def failed(folder, prefix):
        return {"sweep_ferr_n16": {"passed": False, "detail": "the window did not end", "figures": {}}}

    monkeypatch.setattr(logicbench, "run_cocotb", failed)
    with pytest.raises(MeasurementError, match="did not end"):
        ferr.run_sweep(tmp_path)


def test_outside_signoff_or_without_icarus_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert ferr.main([]) == 1
    monkeypatch.setenv("PATH", str(tmp_path))
    assert ferr.main(["--model-only", "--folder", str(tmp_path)]) == 1


# -----------------------------------------------------------------------------
# Transistor deck
# -----------------------------------------------------------------------------

def test_transistor_deck_gets_every_parameter_and_fails_without_one(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    setting = spice.Setting({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                             "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"})
    deck, folder, name, files = ferr.transistor_task(setting, 0.66, tmp_path / "p1")
    assert deck.startswith("* ferr: ") and ".include ferr_setup.spice" in deck
    assert (folder, name, set(files)) == (tmp_path / "p1", "ferr", {"ferr_setup.spice"})
    lines = [line for line in files["ferr_setup.spice"].splitlines() if line.startswith(".param ")]
    assert len(lines) == 1
    parameters = dict(word.split("=", 1) for word in lines[0].split()[1:])
    assert set(parameters) == spice.deck_parameters(deck)
    # 40 ns to settle and five reference cycles, 50 steps a cycle of 840 MHz
    assert parameters == {"band": "7", "divide": "28", "vc": "0.6600", "tstop": "240.000n", "tmax": "0.0238n"}
    for missing in parameters:
        with pytest.raises(MeasurementError, match=missing):
            spice.bench_task("ferr", setting, {key: value for key, value in parameters.items() if key != missing},
                             folder)
    with pytest.raises(MeasurementError, match="inject"):
        spice.bench_task("ferr", setting, dict(parameters, inject=0), folder)
