# =============================================================================
# plots.py  Datasheet plots from bench run folders
# =============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .edges import LOCK_WINDOW_NS, MeasurementError  # noqa: E402
from .tuning import TuningError, load_folder  # noqa: E402


def lock_transient(folder, output, title):
    """VBP and the phase error at each reference edge of the lock runs, one a step sign in every band run."""
    from .loop import lock_columns

    bands = sorted(Path(folder).glob("band[0-7]"))
    if not bands:
        raise MeasurementError(f"{folder} holds no band's lock runs")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=100)
    for band in bands:
        for name, label in (("lock_late", "reference 3 ns late"), ("lock_early", "reference 3 ns early")):
            label = f"band {band.name[4:]}, {label}"
            waves = lock_columns(band / name)
            errors = np.loadtxt(band / name / "phase_error.txt", ndmin=2)
            if errors.shape[1] != 3 or errors.shape[0] == 0:
                raise MeasurementError(f"{band}/{name}/phase_error.txt holds no phase errors")
            top.plot(waves["time"] * 1e9, waves["vbp"], label=f"VBP, {label}", linewidth=0.5)
            bottom.plot(errors[:, 1], errors[:, 2], "o-", markersize=3, label=label)
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=7)
    top.set_title(title, fontsize=9)
    bottom.axhspan(-LOCK_WINDOW_NS, LOCK_WINDOW_NS, color="green", alpha=0.15, label="lock window")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("fb - ref (ns)")
    bottom.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": "written by sbpll.plots through make lock or make tuning"})
    plt.close(figure)


def tuning_curves(folders, output, title):
    """Frequency against VCTRL in every band, one panel a corner."""
    figure, axes = plt.subplots(1, len(folders), figsize=(3.2 * len(folders), 3.6), sharey=True, dpi=100)
    axes = np.atleast_1d(axes)
    for axis, (corner, folder) in zip(axes, folders):
        for band, points in sorted(load_folder(folder).items()):
            running = [point for point in points if point["f_mhz"] is not None]
            axis.plot([point["vctrl"] for point in running], [point["f_mhz"] for point in running],
                      "o-", markersize=2, linewidth=0.8, label=f"band {band}")
        axis.axhspan(400, 700, color="grey", alpha=0.15)
        axis.set_title(f"{corner}", fontsize=9)
        axis.set_xlabel("VCTRL (V)")
    axes[0].set_ylabel("frequency (MHz)")
    axes[-1].legend(fontsize=6, loc="upper right")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": "written by sbpll.plots through make lock or make tuning"})
    plt.close(figure)


def phase_noise(folder, output, title):
    """L(f) of each source at the output of the locked loop, and the free-running ring."""
    from .jitter import read_table

    freqs, columns = read_table(Path(folder) / "phase_noise.txt")
    labels = {"ring_free": "ring, free-running", "ring": "ring", "bias": "biasgen and vbuf on VBP", "pumps": "pumps",
              "pfd_divider": "PFD and divider", "d2s_outbuf": "d2s and outbuf", "reference": "reference (assumed)",
              "total": "total"}
    missing = set(labels) - set(columns)
    if missing:
        raise MeasurementError(f"{folder}/phase_noise.txt lacks {', '.join(sorted(missing))}")
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name, label in labels.items():
        style = {"ring_free": dict(linestyle="--", color="grey"), "total": dict(color="black", linewidth=1.6)}
        axis.semilogx(freqs, columns[name], label=label, **style.get(name, dict(linewidth=1.0)))
    axis.set_xlabel("offset from 700 MHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title(title.replace("\\n", "\n"), fontsize=8)
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": "written by sbpll.plots through make phase-noise"})
    plt.close(figure)


def frequency_monitor(folder, output, title):
    """FERR against the true frequency error, from the model sweep and the transistor points."""
    from .ferr import FERR_HIGH, FERR_LOW, TABLE_FILE, WINDOW_CYCLES, read_table

    model, extracted = read_table(Path(folder) / TABLE_FILE)
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    errors = np.linspace(-30, 30, 601)
    axis.plot(errors, np.clip(np.round(WINDOW_CYCLES * errors / 100), FERR_LOW, FERR_HIGH), color="grey",
              linewidth=0.8, label="count less 1024, saturated")
    for divide, marker, size in ((16, "o", 6), (28, "s", 3)):
        rows = [row for row in model if row[0] == divide]
        if rows:
            axis.plot([row[1] for row in rows], [row[2] for row in rows], marker, markersize=size, fillstyle="none",
                      label=f"controller in Icarus, model, N = {divide}")
    if extracted:
        axis.errorbar([row[1] for row in extracted], [(row[2] + row[3]) / 2 for row in extracted],
                      yerr=[(row[3] - row[2]) / 2 for row in extracted], fmt="x", color="red", markersize=6,
                      label="extracted ring and divider, N = 28")
    for level in (FERR_LOW, FERR_HIGH):
        axis.axhline(level, color="black", linestyle=":", linewidth=0.6)
    axis.set_xlabel("true frequency error (%)")
    axis.set_ylabel("FERR")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left")
    axis.set_title(title.replace("\\n", "\n"), fontsize=8)
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": "written by sbpll.plots through make ferr"})
    plt.close(figure)


def dutymon_trips(folder, output, title):
    """Both flags against the duty of clk_out over the sweep at each corner and clock, and every run's trips."""
    from .dutymon import CORNERS, FREQUENCIES_MHZ, LIMITS, collect, load_curve, run_name

    records = collect(folder)
    runs = [path for path in Path(folder).iterdir() if path.is_dir()]
    nominal = {run_name(path)[:2]: path for path in runs if run_name(path)[2] == 0}
    figure, axes = plt.subplots(len(FREQUENCIES_MHZ), 2, figsize=(7.2, 3.0 * len(FREQUENCIES_MHZ)), sharey=True,
                                dpi=100, squeeze=False)
    colours = dict(zip(CORNERS, ("black", "tab:blue", "tab:red")))
    for row, mhz in zip(axes, FREQUENCIES_MHZ):
        for axis, flag, name in ((row[0], "lo", "low"), (row[1], "hi", "high")):
            axis.axvspan(*LIMITS[name], color="grey", alpha=0.2, label="limits")
            for corner in CORNERS:
                curve = load_curve(nominal[(corner, mhz)])
                for direction, style in (("up", "-"), ("down", "--")):
                    axis.plot(curve[direction]["duty"], curve[direction][flag], style, color=colours[corner],
                              linewidth=0.9, label=f"{corner}, duty {direction}")
                trips = [record[3][f"{name}_{direction}"] for record in records if record[:2] == (corner, mhz)
                         for direction in ("up", "down")]
                axis.plot(trips, [0.5] * len(trips), "|", color=colours[corner], markersize=10)
            axis.set_xlim(LIMITS[name][0] - 1.5, LIMITS[name][1] + 1.5)
            axis.set_xlabel("duty of clk_out (%)")
            axis.set_title(f"duty_{flag}, {mhz} MHz", fontsize=9)
        row[0].set_ylabel("flag / VDD")
    axes[0][1].legend(fontsize=6, loc="center right")
    figure.suptitle(title.replace("\\n", "\n"), fontsize=8)
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": "written by sbpll.plots through make dutymon-trips"})
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write a datasheet plot")
    parser.add_argument("kind", choices=["lock", "tuning", "phase-noise", "ferr", "dutymon-trips"])
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("folders", nargs="+", help="run folder of the bench, as CORNER=FOLDER for tuning")
    parser.add_argument("--title", default="")
    options = parser.parse_args(arguments)
    try:
        if options.kind == "lock":
            lock_transient(options.folders[0], options.output, options.title)
        elif options.kind == "ferr":
            frequency_monitor(options.folders[0], options.output, options.title)
        elif options.kind == "phase-noise":
            phase_noise(options.folders[0], options.output, options.title)
        elif options.kind == "dutymon-trips":
            dutymon_trips(options.folders[0], options.output, options.title)
        else:
            tuning_curves([folder.split("=", 1) for folder in options.folders], options.output, options.title)
    except (MeasurementError, TuningError, OSError, ValueError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
