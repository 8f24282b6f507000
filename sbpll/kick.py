# =============================================================================
# kick.py  Kick margin of the proportional path
# =============================================================================

import sys

import numpy as np

from . import spice
from .edges import MeasurementError, read_table, rising_edges

BANDS = (0, 1, 4, 7)
LOW_TARGET = 400e6
HIGH_TARGET = 700e6
RESIDUAL = 0.09
RUN_NS = 40.0
STOP_RUN_NS = 120.0
LEAST_EDGES = 4
LOCK_STEPS = 5
LOCK_TOLERANCE = 0.005
STOP_SPAN_V = 0.5
STOP_STEPS = 5
SHARE_STEP_V = 0.02


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def clock_frequency(time, volts, threshold, settle):
    """Frequency of the clock from its rising edges after settle, or None where it has stopped toggling."""
    edges = rising_edges(time, volts, threshold)
    edges = edges[edges > settle]
    if edges.size < LEAST_EDGES:
        return None
    return (edges.size - 1) / (edges[-1] - edges[0])


def lowest_target(band, preset_frequencies):
    """The lowest target frequency that the search can hand to this band.

    The search keeps the band whose count at the preset is nearest the target, so a
    band serves down to the middle between its own preset frequency and the next
    band's below it, and band 0 serves down to the bottom of the range.
    """
    if band not in preset_frequencies:
        raise MeasurementError(f"no preset frequency for band {band}")
    if band == 0:
        return LOW_TARGET
    below = preset_frequencies.get(band - 1)
    if below is None:
        raise MeasurementError(f"no preset frequency for band {band - 1}")
    return max(LOW_TARGET, (below + preset_frequencies[band]) / 2)


def gain_per_volt(points):
    """Frequency change over VBP change between two (VBP, frequency) points."""
    if len(points) != 2:
        raise MeasurementError(f"a gain needs two points, not {len(points)}")
    (vbp_first, f_first), (vbp_second, f_second) = points
    values = (vbp_first, f_first, vbp_second, f_second)
    if any(value is None for value in values) or not np.all(np.isfinite(values)):
        raise MeasurementError(f"a gain point is missing or not finite: {points}")
    if abs(vbp_second - vbp_first) < 1e-6:
        raise MeasurementError(f"the two points sit at the same VBP {vbp_first:.4f} V")
    return (f_second - f_first) / (vbp_second - vbp_first)


def vbp_share(held, core):
    """r, the ring's gain from VBP alone over its gain when VCTRL moves the whole core.

    held holds (VBP, frequency) with VBN fixed, so only the loads and the tails
    that follow VBP move. core holds (VBP, frequency) as VCTRL moves biasgen and
    vbuf, and both gains are taken per volt of VBP.
    """
    core_gain = gain_per_volt(core)
    if core_gain == 0:
        raise MeasurementError("the frequency does not move with VCTRL")
    return gain_per_volt(held) / core_gain


def worst_margin(margins):
    """The smallest margin and its band."""
    if not margins:
        raise MeasurementError("no band gave a kick margin")
    band = min(margins, key=margins.get)
    return band, margins[band]


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def bias_task(setting, band, vctrl, down):
    """VCTRL held, biasgen and vbuf with both pumps, cp2's DN on or off, read at dc."""
    return spice.bench_task("kick_bias", setting, {"band": band, "vctrl": vctrl, "down": int(down)},
                            setting.folder / "bias", "bias")


def ring_task(setting, band, vbn, vbp, run_ns=RUN_NS):
    """The ring and d2s with VBN and VBP held by sources."""
    return spice.bench_task("kick_ring", setting, {"band": band, "vbn": vbn, "vbp": vbp, "tstop": f"{run_ns}n"},
                            setting.folder / "ring", "ring")


def parse_bias(text):
    values = spice.parse(text, ("v(vbn)", "v(vbp)"))
    return {"vbn": values["v(vbn)"], "vbp": values["v(vbp)"]}


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def bias(setting, band, vctrl, down=False):
    deck, folder, name, files = bias_task(setting, band, vctrl, down)
    return parse_bias(spice.run(deck, folder, name, files))


def ring_frequency(setting, band, vbn, vbp, run_ns=RUN_NS):
    deck, folder, name, files = ring_task(setting, band, vbn, vbp, run_ns)
    spice.run(deck, folder, name, files)
    data = read_table(folder / "ring.txt", 2)
    return clock_frequency(data[:, 0], data[:, 1], setting.vdd / 2, run_ns * 1e-9 / 4)


def preset_voltage(setting):
    """VCTRL with preset high and biasgen as its load, from the model fit's own deck."""
    # the fit takes its stop criterion from this bench, so it is imported here
    from . import fit
    return fit.preset_voltage(setting, lambda tasks: spice.run_many(tasks, 1))[0]


def frequency_at(setting, band, vctrl):
    point = bias(setting, band, vctrl)
    return ring_frequency(setting, band, point["vbn"], point["vbp"]), point


def lock_point(setting, band, target, start):
    """VCTRL at which the band runs at the target, by secant steps from the preset (slower at higher VCTRL)."""
    low, high = start, start + 0.1
    f_low, _ = frequency_at(setting, band, low)
    f_high, _ = frequency_at(setting, band, high)
    if f_low is None:
        raise MeasurementError(f"band {band} does not toggle d2s at the preset {low:.3f} V")
    for _ in range(LOCK_STEPS):
        if f_high is None:
            high = (low + high) / 2
            f_high, _ = frequency_at(setting, band, high)
            continue
        if abs(f_high / target - 1) < LOCK_TOLERANCE:
            return high
        if f_high == f_low:
            raise MeasurementError(f"band {band} does not tune between {low:.3f} V and {high:.3f} V")
        guess = high + (target - f_high) * (high - low) / (f_high - f_low)
        guess = min(max(guess, start - 0.3), setting.vdd - 0.5)
        low, f_low = high, f_high
        high = guess
        f_high, _ = frequency_at(setting, band, high)
    if f_high is not None and abs(f_high / target - 1) < 4 * LOCK_TOLERANCE:
        return high
    raise MeasurementError(f"band {band} did not reach {target / 1e6:.1f} MHz within {LOCK_STEPS} steps")


def share(setting, band, vctrl, held):
    """r at the lock point, from VCTRL moved by SHARE_STEP_V each way and VBP alone moved as far."""
    core = []
    for step in (-SHARE_STEP_V, SHARE_STEP_V):
        frequency, point = frequency_at(setting, band, vctrl + step)
        core.append((point["vbp"], frequency))
    span = abs(core[1][0] - core[0][0]) / 2
    moved = [(held["vbp"] + step, ring_frequency(setting, band, held["vbn"], held["vbp"] + step))
             for step in (-span, span)]
    return vbp_share(moved, core)


def stop_point(setting, band, vbn, vbp_kick):
    """The VBP at which d2s stops toggling, with VBN held, found upwards from the kicked VBP.

    The last toggling VBP is kept, so the stop reads low by at most the final step. Each run is
    three times the lock runs' length, because near its stop the ring slows below 120 MHz, which
    a 40 ns run counts as stopped while d2s still toggles rail to rail.
    """
    if ring_frequency(setting, band, vbn, vbp_kick, STOP_RUN_NS) is None:
        low, high = vbp_kick - STOP_SPAN_V, vbp_kick
        if ring_frequency(setting, band, vbn, low, STOP_RUN_NS) is None:
            raise MeasurementError(f"band {band} does not toggle d2s at VBP = {low:.3f} V")
    else:
        low, high = vbp_kick, vbp_kick + STOP_SPAN_V
        if ring_frequency(setting, band, vbn, high, STOP_RUN_NS) is not None:
            return high
    for _ in range(STOP_STEPS):
        middle = (low + high) / 2
        if ring_frequency(setting, band, vbn, middle, STOP_RUN_NS) is None:
            high = middle
        else:
            low = middle
    return low


def main():
    try:
        setting = spice.Setting()
        preset = preset_voltage(setting)
        needed = sorted({band for band in BANDS} | {band - 1 for band in BANDS if band > 0})
        preset_frequencies = {}
        for band in needed:
            frequency, _ = frequency_at(setting, band, preset)
            if frequency is None:
                raise MeasurementError(f"band {band} does not toggle d2s at the preset {preset:.3f} V")
            preset_frequencies[band] = frequency

        margins, shares, lines = {}, {}, []
        for band in BANDS:
            target = lowest_target(band, preset_frequencies)
            if target > HIGH_TARGET:
                lines.append(f"band {band} serves no target at this corner (lowest {target / 1e6:.1f} MHz)")
                continue
            vctrl = lock_point(setting, band, (1 - RESIDUAL) * target, preset)
            held = bias(setting, band, vctrl)
            kicked = bias(setting, band, vctrl, down=True)
            stop = stop_point(setting, band, held["vbn"], kicked["vbp"])
            margins[band] = stop - kicked["vbp"]
            shares[band] = share(setting, band, vctrl, held)
            lines += [f"kick_vctrl_band{band}_v = {vctrl:.4f}",
                      f"kick_band{band}_v = {kicked['vbp'] - held['vbp']:.4f}",
                      f"stop_vbp_band{band}_v = {stop:.4f}",
                      f"kick_margin_band{band}_v = {margins[band]:.4f}",
                      f"vbp_share_band{band} = {shares[band]:.3f}"]
        band, margin = worst_margin(margins)
    except MeasurementError as error:
        print(f"kick bench failed: {error}", file=sys.stderr)
        return 1
    print(f"preset_v = {preset:.4f}")
    for number, frequency in preset_frequencies.items():
        print(f"preset_band{number}_mhz = {frequency / 1e6:.1f}")
    print("\n".join(lines))
    print(f"worst_band = {band}")
    print(f"kick_margin_v = {margin:.4f}")
    print(f"vbp_share = {min(shares.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
