# =============================================================================
# ringosc.py  Tuning ends of the drawn ring
# =============================================================================

import sys
from pathlib import Path

from . import spice
from .edges import MeasurementError
from .tuning import TuningError, band_span, find_hole, read_point, summarize, VCTRL_TOP_MARGIN

BENCH_CELLS = ("biasgen", "vbuf", "d2s")
BANDS = {0: "000", 7: "111"}
POINTS = 6


def own_cells(root=spice.ROOT):
    """The schematic netlists of the bench's own biasgen, vbuf and d2s."""
    paths = [Path(root) / "build" / "netlist" / f"{cell}.spice" for cell in BENCH_CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} missing: run make netlists")
    return paths


def setup_text(setting, cells):
    lines = [f".include {setting.header}", f".include {setting.netlist}"]
    lines += [f".include {path}" for path in cells]
    lines.append(f".csparam vtop={setting.vdd - VCTRL_TOP_MARGIN:.4f}")
    return "\n".join(lines) + "\n"


def load(folder):
    """Summaries of every point of bands 0 and 7, sorted by VCTRL."""
    bands = {}
    for band, code in BANDS.items():
        points = [summarize(read_point(Path(folder) / f"ring_b{code}_p{index}.txt")) for index in range(POINTS)]
        bands[band] = sorted(points, key=lambda point: point["vctrl"])
    return bands


def figures(bands):
    for band, points in bands.items():
        hole = find_hole(points)
        if hole is not None:
            raise TuningError(f"band {band} has a hole at VCTRL {hole:.3f} V")
    low, _ = band_span(bands[0])
    _, high = band_span(bands[7])
    return [("f_high_mhz", high), ("f_low_mhz", low)]


def main():
    try:
        setting = spice.Setting()
        files = {"ringosc_setup.spice": setup_text(setting, own_cells())}
        spice.run(spice.bench_deck("ringosc"), setting.folder, "ringosc", files)
        bands = load(setting.folder)
        values = figures(bands)
    except (MeasurementError, TuningError) as error:
        print(f"ringosc: {error}", file=sys.stderr)
        return 1
    for band, points in bands.items():
        for point in points:
            shown = "none" if point["f_mhz"] is None else f"{point['f_mhz']:.1f}"
            print(f"# band {band} vctrl {point['vctrl']:.3f} V  f {shown} MHz  vbp {point['vbp']:.3f} V")
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
