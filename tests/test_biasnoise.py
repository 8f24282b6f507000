# =============================================================================
# test_biasnoise.py  VBP noise breakdown and gains to VBP
# =============================================================================

import math
import re
import struct
from pathlib import Path

import pytest

from sbpll import biasnoise
from sbpll.edges import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

NFET = "msky130_fd_pr__nfet_01v8"
PFET = "msky130_fd_pr__pfet_01v8"

# device, total and flicker at 1 MHz (nV/rtHz)
DEVICES = [
    (f"m.xbias.xmam1.{NFET}", 30.0, 24.0),
    (f"m.xbias.xmtr.{NFET}", 20.0, 16.0),
    (f"m.xbias.xma1.{PFET}", 12.0, 0.0),
    (f"m.xbuf.xmtb.{NFET}", 8.0, 6.0),
    (f"m.xbuf.xmtb0.{NFET}", 0.0, 0.0),
    (f"m.xbuf.xmtb1.{NFET}", 0.0, 0.0),
    (f"m.xbuf.xmtb2.{NFET}", 0.0, 0.0),
    (f"m.xbuf.xmldb.{PFET}", 3.0, 0.0),
    (f"m.xbuf.xmlcb.{PFET}", 4.0, 0.0),
    (f"m.xcp2.xm1.{NFET}", 5.0, 3.0),
    (f"m.xring.xmt1.{NFET}", 1.0, 0.0),
    ("rbit0", 0.5, None),
] + [(f"m.xbuf.{name}.{PFET}", 0.0, 0.0) for name in ("xmldb0", "xmlcb0", "xmldb1", "xmlcb1", "xmldb2", "xmlcb2")]


def total_nv(devices=DEVICES):
    return math.sqrt(sum(whole ** 2 for _, whole, _ in devices))


def vectors(devices=DEVICES, total=None):
    """Two frequencies, the second with every density halved."""
    total = total_nv(devices) if total is None else total
    table = {"frequency": [1e6, 1e7], "onoise_spectrum": [total * 1e-9, total * 0.5e-9]}
    for name, whole, flicker in devices:
        table[f"onoise.{name}"] = [whole * 1e-9, whole * 0.5e-9]
        if flicker is not None:
            table[f"onoise.{name}.1overf"] = [flicker * 1e-9, flicker * 0.5e-9]
            table[f"onoise.{name}.id"] = [math.sqrt(whole ** 2 - flicker ** 2) * 1e-9] * 2
    return table


def data_lines(worst_density=None):
    density = total_nv() if worst_density is None else worst_density
    return ["* bias_noise points, worst point and gain probes",
            f"point 0 0.45 {density} 1.9 1.7 0.52 0.99 2e-3 5e-4 1.05e-3",
            "point 0 0.75 20.0 1.6 1.5 0.62 0.99 4e-4 5e-5 2.5e-4",
            "point 7 0.45 30.0 1.8 1.6 0.55 0.99 6e-3 1.5e-3 3.3e-3",
            f"worst 0 0.45 {density}",
            "probe replica_tail 5e-3 380",
            "probe vbuf_tail 2e-3 950",
            "probe vbuf_load 1.05e-3 950"]


def write_raw(path, table):
    names = list(table)
    rows = list(zip(*table.values()))
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = struct.pack(f"<{len(names) * len(rows)}d", *[value for row in rows for value in row])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def run_folder(tmp_path, lines=None, table=None):
    (tmp_path / biasnoise.DATA_FILE).write_text("\n".join(data_lines() if lines is None else lines) + "\n")
    write_raw(tmp_path / biasnoise.RAW_FILE, vectors() if table is None else table)
    return tmp_path


# -----------------------------------------------------------------------------
# Breakdown and gains
# -----------------------------------------------------------------------------

def test_breakdown_splits_flicker_and_white_largest_first():
    total, devices = biasnoise.spot_spectra(vectors())
    assert biasnoise.nv(total) == pytest.approx(total_nv())
    rows, groups = biasnoise.breakdown(devices)
    assert [row[0] for row in rows[:3]] == ["xbias.xmam1", "xbias.xmtr", "xbias.xma1"]
    assert rows[0][1:] == pytest.approx((30.0, 24.0, 18.0))
    assert rows[2][2] == pytest.approx(0.0)
    named = {row[0]: row for row in groups}
    assert named["amplifier"][1] == pytest.approx(math.hypot(30.0, 12.0))
    assert named["replica"][1] == pytest.approx(20.0)
    assert named["vbuf load"][1] == pytest.approx(5.0)
    assert named["band lines"][2] == pytest.approx(0.0)


def test_gains_refer_each_probe_to_its_gate():
    total, devices = biasnoise.spot_spectra(vectors())
    points, worst, probes = biasnoise.read_data_lines(data_lines())
    gains = biasnoise.probe_gains(probes, devices)
    assert gains["replica_tail"]["gain"] == pytest.approx(1.9)
    assert gains["replica_tail"]["gate_nv"] == pytest.approx(20.0 / 1.9)
    assert gains["vbuf_tail"]["on_vbp_nv"] == pytest.approx(8.0)
    assert gains["vbuf_load"]["gate_nv"] == pytest.approx(5.0 / 0.9975)


def test_main_prints_the_five_largest_and_the_figures(tmp_path, capsys):
    assert biasnoise.main([str(run_folder(tmp_path))]) == 0
    out = capsys.readouterr().out
    table = out.split("group")[0].splitlines()[2:]
    assert len(table) == biasnoise.LARGEST
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", out))
    assert float(figures["vbn_gain_max"]) == pytest.approx(1.9)
    assert float(figures["vbn_gain_min"]) == pytest.approx(1.6)
    assert float(figures["vbn_gain_worst"]) == pytest.approx(1.9)
    assert float(figures["vbuf_gain_min"]) == pytest.approx(1.5)
    assert float(figures["vbuf_gm_ratio_max"]) == pytest.approx(2e-3 / 1.05e-3, rel=1e-5)
    flicker = math.sqrt(sum((flicker or 0.0) ** 2 for _, _, flicker in DEVICES))
    assert float(figures["worst_flicker_nv"]) == pytest.approx(flicker, rel=1e-5)
    assert float(figures["gain_replica_tail"]) == pytest.approx(1.9)


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("line", ["point 0 0.45 20.0 1.9 1.7 0.52 0.99 2e-3 5e-4",
                                  "point 0 0.45 twenty 1.9 1.7 0.52 0.99 2e-3 5e-4 1e-3",
                                  "probe vbuf_pair 1e-3 900",
                                  "probe vbuf_tail 1e-3",
                                  "worst 0 0.45 20.0",
                                  "band 0 vctrl 0.45",
                                  "point 0 0.45 nan 1.9 1.7 0.52 0.99 2e-3 5e-4 1e-3"])
def test_a_line_that_cannot_be_read_fails(tmp_path, line):
    assert biasnoise.main([str(run_folder(tmp_path, data_lines() + [line]))]) == 1


def test_missing_probe_or_worst_point_fails(tmp_path):
    lines = data_lines()
    assert biasnoise.main([str(run_folder(tmp_path, [line for line in lines if "vbuf_load" not in line]))]) == 1
    assert biasnoise.main([str(run_folder(tmp_path, [line for line in lines if not line.startswith("worst")]))]) == 1
    assert biasnoise.main([str(run_folder(tmp_path, lines[:1]))]) == 1


def test_devices_that_do_not_add_to_the_total_fail(tmp_path):
    assert biasnoise.main([str(run_folder(tmp_path, table=vectors(total=total_nv() * 1.1)))]) == 1


def test_device_without_its_flicker_part_fails():
    table = vectors()
    del table[f"onoise.m.xbias.xmtr.{NFET}.1overf"]
    with pytest.raises(MeasurementError, match="flicker"):
        biasnoise.spot_spectra(table)


def test_rerun_that_differs_from_the_sweep_fails(tmp_path):
    assert biasnoise.main([str(run_folder(tmp_path, data_lines(worst_density=total_nv() * 1.02)))]) == 1


def test_missing_files_fail(tmp_path, capsys):
    assert biasnoise.main([str(tmp_path)]) == 1
    (tmp_path / biasnoise.DATA_FILE).write_text("\n".join(data_lines()) + "\n")
    assert biasnoise.main([str(tmp_path)]) == 1
    assert "biasnoise:" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Deck and script agree
# -----------------------------------------------------------------------------

def test_deck_sums_the_gm_of_the_devices_the_script_probes():
    deck = (ROOT / "benches" / "bias_noise.sp").read_text()
    for name, (instance, members) in biasnoise.PROBES.items():
        echo = re.search(rf'(?m)^echo "probe {name} \$&(\w+) ', deck)
        assert echo, name
        summed = re.search(rf"(?m)^let {echo.group(1)} = (.+)$", deck).group(1)
        found = re.findall(rf"@m\.{instance}\.(\w+)\.msky130_fd_pr__[np]fet_01v8\[gm\]", summed)
        assert sorted(found) == sorted(members)
