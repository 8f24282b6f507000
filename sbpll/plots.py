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

from .edges import LOCK_WINDOW_NS, MeasurementError, read_table  # noqa: E402


def lock_transient(folder, output, title):
    """VCTRL, VBP and the phase error at each reference edge of one lock run."""
    waves = read_table(Path(folder) / "lock" / "lock.txt", 10)
    errors = np.loadtxt(Path(folder) / "lock" / "phase_error.txt", ndmin=2)
    if errors.shape[1] != 3 or errors.shape[0] == 0:
        raise MeasurementError(f"{folder}/lock/phase_error.txt holds no phase errors")
    time_ns = waves[:, 0] * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=100)
    top.plot(time_ns, waves[:, 7], label="VCTRL", linewidth=0.8)
    top.plot(time_ns, waves[:, 9], label="VBP", linewidth=0.5, alpha=0.6)
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    top.set_title(title, fontsize=9)
    bottom.plot(errors[:, 1], errors[:, 2], "o-", markersize=3)
    bottom.axhspan(-LOCK_WINDOW_NS, LOCK_WINDOW_NS, color="green", alpha=0.15, label="lock window")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("fb - ref (ns)")
    bottom.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write a datasheet plot")
    parser.add_argument("kind", choices=["lock"])
    parser.add_argument("folder", help="run folder of the bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="")
    options = parser.parse_args(arguments)
    try:
        lock_transient(options.folder, options.output, options.title)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
