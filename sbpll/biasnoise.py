# =============================================================================
# biasnoise.py  VBP noise by device and the gains to VBP
# =============================================================================

import math
import os
import sys
from pathlib import Path

from .edges import MeasurementError
from .jitter import COMPONENTS, read_raw

DATA_FILE        = "bias_noise.dat"
RAW_FILE         = "bias_noise_worst.raw"
SPOT_HZ          = 1e6
LARGEST          = 5
SUM_TOLERANCE    = 0.02
RERUN_TOLERANCE  = 0.005

# replica devices of biasgen, whose other devices form its amplifier and start-up
REPLICA          = ("xmrp", "xmtr", "xmldr", "xmlcr")

# probed devices of each gain, by instance
PROBES           = {
    "replica_tail": ("xbias", ("xmtr",)),
    "vbuf_tail":    ("xbuf", ("xmtb", "xmtb0", "xmtb1", "xmtb2")),
    "vbuf_load":    ("xbuf", ("xmldb", "xmlcb", "xmldb0", "xmlcb0", "xmldb1", "xmlcb1", "xmldb2", "xmlcb2")),
}

POINT_FIELDS     = ("band", "vctrl", "density_nv", "vbn_gain", "vbuf_gain", "vbn_follow", "vbp_follow", "gm_tail", "id_tail",
                    "gm_load")


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def numbers(fields, count, where):
    if len(fields) != count:
        raise MeasurementError(f"{where}: {len(fields)} fields, expected {count}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise MeasurementError(f"{where}: not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{where}: not a finite number")
    return values


def read_data(path):
    """Points of the sweep, the worst point and the probes, from the deck's data file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"no bias noise data: {error}") from None
    return read_data_lines(lines, path)


def read_data_lines(lines, path=DATA_FILE):
    points, worst, probes = [], None, {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        where = f"{path} line {number}"
        if not fields or fields[0].startswith("*"):
            continue
        tag = fields[0]
        if tag == "point":
            points.append(dict(zip(POINT_FIELDS, numbers(fields[1:], len(POINT_FIELDS), where))))
        elif tag == "worst":
            if worst is not None:
                raise MeasurementError(f"{where}: a second worst point")
            worst = dict(zip(("band", "vctrl", "density_nv"), numbers(fields[1:], 3, where)))
        elif tag == "probe":
            if len(fields) < 2 or fields[1] not in PROBES:
                raise MeasurementError(f"{where}: unknown probe")
            if fields[1] in probes:
                raise MeasurementError(f"{where}: probe {fields[1]} twice")
            probes[fields[1]] = dict(zip(("gm", "z_vbp"), numbers(fields[2:], 2, where)))
        else:
            raise MeasurementError(f"{where}: unknown line '{line.strip()}'")
    if not points:
        raise MeasurementError(f"{path} holds no bias points")
    if worst is None:
        raise MeasurementError(f"{path} holds no worst point")
    missing = sorted(set(PROBES) - set(probes))
    if missing:
        raise MeasurementError(f"{path} lacks the probes {', '.join(missing)}")
    return points, worst, probes


def device_label(name):
    """'m.xbias.xmtr.msky130_fd_pr__nfet_01v8' gives 'xbias.xmtr', a top-level 'rbit0' stays."""
    parts = name.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
        if len(parts) > 1:
            parts = parts[:-1]
    if not parts or not all(parts):
        raise MeasurementError(f"device name '{name}' cannot be read")
    return ".".join(parts)


def spot_spectra(vectors, spot=SPOT_HZ):
    """Total output noise and each device's total and flicker part (V^2/Hz) at the spot frequency."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise MeasurementError("the noise file holds no frequency or onoise_spectrum")
    freqs = vectors["frequency"]
    index = min(range(len(freqs)), key=lambda i: abs(freqs[i] - spot))
    if abs(freqs[index] - spot) > 0.01 * spot:
        raise MeasurementError(f"the noise file has no point at {spot:g} Hz")
    devices = {}
    for name, values in vectors.items():
        if not name.startswith("onoise."):
            continue
        parts = name[len("onoise."):].split(".")
        component = parts[-1] if len(parts) > 1 and parts[-1] in COMPONENTS else ""
        label = device_label(".".join(parts[:-1]) if component else ".".join(parts))
        entry = devices.setdefault(label, {"total": None, "flicker": None, "parts": 0})
        power = float(values[index]) ** 2
        if component == "":
            if entry["total"] is not None:
                raise MeasurementError(f"device {label} appears twice")
            entry["total"] = power
        else:
            entry["parts"] += 1
            if component == "1overf":
                entry["flicker"] = power
    if not devices:
        raise MeasurementError("the noise file holds no device spectra")
    for label, entry in devices.items():
        if entry["total"] is None:
            raise MeasurementError(f"device {label} lacks its total")
        if entry["flicker"] is None:
            if entry["parts"]:
                raise MeasurementError(f"device {label} lacks its flicker part")
            entry["flicker"] = 0.0
        if entry["flicker"] > entry["total"] * (1 + 1e-6):
            raise MeasurementError(f"device {label} has more flicker than total noise")
    total = float(vectors["onoise_spectrum"][index]) ** 2
    summed = sum(entry["total"] for entry in devices.values())
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise MeasurementError(f"devices add to {math.sqrt(summed) * 1e9:.3f} nV/rtHz, "
                               f"the total is {math.sqrt(total) * 1e9:.3f}")
    return total, {label: {"total": entry["total"], "flicker": entry["flicker"]} for label, entry in devices.items()}


# -----------------------------------------------------------------------------
# Breakdown
# -----------------------------------------------------------------------------

def group(label):
    parts = label.split(".")
    instance, device = parts[0], parts[1] if len(parts) > 1 else ""
    if instance == "xbias":
        return "replica" if device in REPLICA else "amplifier"
    if instance == "xbuf":
        if device.startswith("xmtb"):
            return "vbuf tail"
        if device.startswith(("xmldb", "xmlcb")):
            return "vbuf load"
        if device.startswith("xmbp"):
            return "vbuf pair"
        return "vbuf switches"
    if instance in ("xcp1", "xcp2"):
        return "pumps"
    if instance == "xring":
        return "ring"
    if instance.startswith(("xup", "xdn")):
        return "pump drivers"
    if instance.startswith("rbit"):
        return "band lines"
    return "other"


def nv(power):
    return math.sqrt(max(power, 0.0)) * 1e9


def breakdown(devices):
    """Devices and groups, largest first, each as (name, total, flicker, white) in nV/rtHz."""
    rows = [(label, nv(entry["total"]), nv(entry["flicker"]), nv(entry["total"] - entry["flicker"]))
            for label, entry in devices.items()]
    rows.sort(key=lambda row: -row[1])
    groups = {}
    for label, entry in devices.items():
        power = groups.setdefault(group(label), [0.0, 0.0])
        power[0] += entry["total"]
        power[1] += entry["flicker"]
    group_rows = [(name, nv(total), nv(flicker), nv(total - flicker)) for name, (total, flicker) in groups.items()]
    group_rows.sort(key=lambda row: -row[1])
    return rows, group_rows


def probe_gains(probes, devices):
    """Gain from each probed device group's gate to VBP, and its gate-referred noise (nV/rtHz)."""
    gains = {}
    for name, (instance, members) in PROBES.items():
        labels = [f"{instance}.{member}" for member in members]
        absent = [label for label in labels if label not in devices]
        if absent:
            raise MeasurementError(f"probe {name}: no spectrum for {', '.join(absent)}")
        gain = probes[name]["gm"] * probes[name]["z_vbp"]
        if gain <= 0:
            raise MeasurementError(f"probe {name}: gain {gain:g} is not positive")
        on_vbp = nv(sum(devices[label]["total"] for label in labels))
        gains[name] = {"gain": gain, "on_vbp_nv": on_vbp, "gate_nv": on_vbp / gain}
    return gains


def evaluate(points, worst, probes, total, devices):
    if abs(nv(total) - worst["density_nv"]) > RERUN_TOLERANCE * worst["density_nv"]:
        raise MeasurementError(f"the worst point's rerun gives {nv(total):.3f} nV/rtHz, "
                               f"the sweep {worst['density_nv']:.3f}")
    rows, group_rows = breakdown(devices)
    gains = probe_gains(probes, devices)
    worst_gain = [point["vbn_gain"] for point in points
                  if point["band"] == worst["band"] and abs(point["vctrl"] - worst["vctrl"]) < 1e-4]
    if len(worst_gain) != 1:
        raise MeasurementError("the worst point is not one of the sweep's points")
    figures = {
        "worst_flicker_nv": nv(sum(entry["flicker"] for entry in devices.values())),
        "worst_white_nv": nv(sum(entry["total"] - entry["flicker"] for entry in devices.values())),
        "vbn_gain_min": min(point["vbn_gain"] for point in points),
        "vbn_gain_max": max(point["vbn_gain"] for point in points),
        "vbn_gain_worst": worst_gain[0],
        "vbuf_gain_min": min(point["vbuf_gain"] for point in points),
        "vbuf_gain_max": max(point["vbuf_gain"] for point in points),
        "vbuf_gm_ratio_min": min(point["gm_tail"] / point["gm_load"] for point in points),
        "vbuf_gm_ratio_max": max(point["gm_tail"] / point["gm_load"] for point in points),
    }
    for name, entry in gains.items():
        figures[f"gain_{name}"] = entry["gain"]
        figures[f"gate_{name}_nv"] = entry["gate_nv"]
    return figures, rows, group_rows, gains


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(points, worst, total, figures, rows, group_rows, gains):
    lines = [f"VBP noise at 1 MHz, band {worst['band']:.0f}, VCTRL {worst['vctrl']:.4f} V: {nv(total):.2f} nV/rtHz"]
    lines.append(f"{'device':<28}{'total':>10}{'flicker':>10}{'white':>10}  nV/rtHz")
    lines += [f"{label:<28}{whole:>10.2f}{flicker:>10.2f}{white:>10.2f}" for label, whole, flicker, white in rows[:LARGEST]]
    lines.append(f"{'group':<28}{'total':>10}{'flicker':>10}{'white':>10}  nV/rtHz")
    lines += [f"{name:<28}{whole:>10.2f}{flicker:>10.2f}{white:>10.2f}" for name, whole, flicker, white in group_rows]
    lines.append(f"{'gain to VBP':<28}{'gain':>10}{'gate':>10}{'on VBP':>10}  nV/rtHz")
    lines += [f"{name:<28}{entry['gain']:>10.3f}{entry['gate_nv']:>10.2f}{entry['on_vbp_nv']:>10.2f}"
              for name, entry in gains.items()]
    lines.append(f"{'band':<6}{'VCTRL':>8}{'VBP noise':>11}{'VBN gain':>10}{'vbuf gain':>11}{'VBN/VCTRL':>11}{'VBP/VCTRL':>11}"
                 f"{'gm ratio':>10}{'tail gm/ID':>12}")
    lines += [f"{point['band']:<6.0f}{point['vctrl']:>8.4f}{point['density_nv']:>11.2f}{point['vbn_gain']:>10.3f}"
              f"{point['vbuf_gain']:>11.3f}{point['vbn_follow']:>11.3f}{point['vbp_follow']:>11.3f}"
              f"{point['gm_tail'] / point['gm_load']:>10.3f}{point['gm_tail'] / point['id_tail']:>12.2f}"
              for point in points]
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    return lines


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    try:
        points, worst, probes = read_data(folder / DATA_FILE)
        total, devices = spot_spectra(read_raw(folder / RAW_FILE))
        figures, rows, group_rows, gains = evaluate(points, worst, probes, total, devices)
    except MeasurementError as error:
        print(f"biasnoise: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(points, worst, total, figures, rows, group_rows, gains)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
