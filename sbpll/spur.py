# =============================================================================
# spur.py  Reference spur from pump charge and oscillator gain
# =============================================================================

import math
import sys

import numpy as np

from . import spice
from .edges import MeasurementError, read_columns
from .loop import INJECT_A, Oscillator, operating_point

F_REF_HZ     = 25e6
F_TARGET_HZ  = 700e6
PERIOD_NS    = 1e9 / F_REF_HZ
EDGE_NS      = 2.0
CYCLES       = 2
GAIN_STEP_V  = 0.02
GAIN_SPAN_V  = (0.005, 0.06)
BIAS_OHM     = 1e6
NARROWBAND   = 0.2
OFFSET_PS    = 60


# -----------------------------------------------------------------------------
# Narrowband FM
# -----------------------------------------------------------------------------

def pulse_fundamental(charge_c, width_s, f_ref_hz=F_REF_HZ):
    """Amplitude of the f_ref line of a pulse train, one pulse of charge_c and width_s a period."""
    for name, value in (("charge", charge_c), ("width", width_s), ("f_ref", f_ref_hz)):
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"the pulse's {name} is {value!r}, not a number")
    if width_s < 0 or f_ref_hz <= 0 or width_s >= 1 / f_ref_hz:
        raise MeasurementError(f"a pulse of {width_s:.3g} s does not fit a {1 / f_ref_hz:.3g} s period")
    return 2 * abs(charge_c) * f_ref_hz * abs(float(np.sinc(f_ref_hz * width_s)))


def spur_dbc(paths, f_ref_hz=F_REF_HZ):
    """Reference spur of narrowband FM from ripple on each control path.

    paths holds (gain_hz_per_v, ripple_a, impedance_ohm) for each path, with the ripple
    current's f_ref line and the node's impedance at f_ref. The paths' deviations are added
    in magnitude, which is the worst phase between them.

        V    = I1 |Z(f_ref)|
        df   = K V
        beta = sum(df) / f_ref
        spur = 20 log10(beta / 2)
    """
    if not paths:
        raise MeasurementError("no control path to add")
    deviation = 0.0
    for path in paths:
        if len(path) != 3 or any(value is None or not math.isfinite(value) for value in path):
            raise MeasurementError(f"path {path!r} needs a gain, a ripple current and an impedance")
        gain, ripple, impedance = path
        if ripple < 0 or impedance < 0:
            raise MeasurementError(f"path {path!r} has a negative ripple or impedance")
        deviation += abs(gain) * ripple * impedance
    if deviation <= 0:
        raise MeasurementError("the paths give no frequency deviation, so no spur can be worked out")
    beta = deviation / f_ref_hz
    return 20 * math.log10(beta / 2), beta


# -----------------------------------------------------------------------------
# Pump current at zero phase error
# -----------------------------------------------------------------------------

def charge_task(setting, band, vctrl, offset_ps, folder):
    parameters = {"band": band, "vc": f"{vctrl:.5f}", "rbias": f"{BIAS_OHM:.0f}", "tref": f"{EDGE_NS}n",
                  "tfb": f"{EDGE_NS + offset_ps * 1e-3:.4f}n", "period": f"{PERIOD_NS}n",
                  "tstop": f"{EDGE_NS + (CYCLES - 0.5) * PERIOD_NS + 2.0:.4f}n"}
    return spice.bench_task("spur_charge", setting, parameters, folder, "charge")


def pulse(time_s, current_a, start_s, stop_s):
    """Area and width of the current pulse over one period, about its idle current.

    The idle current is the median over the period. The width is that of a rectangle of the
    pulse's peak that holds the same absolute charge.
    """
    keep = (time_s >= start_s) & (time_s <= stop_s)
    if np.count_nonzero(keep) < 10:
        raise MeasurementError("the period holds fewer than 10 time points")
    time_s, current_a = time_s[keep], current_a[keep]
    idle = float(np.median(current_a))
    excess = current_a - idle
    peak = float(np.max(np.abs(excess)))
    if peak == 0:
        raise MeasurementError("the pump current has no pulse")
    charge = float(np.trapezoid(excess, time_s))
    width = float(np.trapezoid(np.abs(excess), time_s)) / peak
    phasor = np.trapezoid(current_a * np.exp(-2j * np.pi * F_REF_HZ * time_s), time_s)
    direct = float(2 * abs(phasor) / (stop_s - start_s))
    return {"charge_c": charge, "width_s": width, "idle_a": idle, "peak_a": peak, "direct_a": direct}


def pump_pulses(path):
    """cp1's and cp2's pulses over the last whole period, centred on its reference edge."""
    columns = read_columns(path, ("i(vh1)", "i(vh2)"))
    edge = (EDGE_NS + (CYCLES - 1) * PERIOD_NS) * 1e-9
    start, stop = edge - PERIOD_NS * 0.5e-9 + 1e-9, edge + PERIOD_NS * 0.5e-9 + 1e-9
    if columns["time"][-1] < stop - 1e-12:
        raise MeasurementError(f"{path} ends at {columns['time'][-1] * 1e9:.2f} ns, before its last period")
    return {name: pulse(columns["time"], columns[vector], start, stop)
            for name, vector in (("cp1", "i(vh1)"), ("cp2", "i(vh2)"))}


def lock_pulses(runs):
    """Pulses at the phase error where cp1 puts no net charge on C1, from a run at zero and one beside it.

    runs maps the fb offset in ps to pump_pulses(). The run beside zero lies on the side to
    which cp1's charge at zero points (fb later where cp1 adds charge). cp2's charge and
    width are interpolated linearly on cp1's charge. cp1 keeps its zero-error pulse, since
    in lock its net charge only balances C1's leakage.
    """
    if 0 not in runs or len(runs) != 2:
        raise MeasurementError(f"lock needs a run at zero and one beside it, not at {sorted(runs)} ps")
    zero = runs[0]
    side = max(runs, key=abs)
    other = runs[side]
    span = zero["cp1"]["charge_c"] - other["cp1"]["charge_c"]
    if span * side <= 0:
        raise MeasurementError("cp1's charge does not fall with a late fb, so no lock offset can be found")
    share = zero["cp1"]["charge_c"] / span
    if share < 0:
        raise MeasurementError(f"cp1's charge at zero points away from the run at {side} ps")
    cp2 = {key: zero["cp2"][key] + share * (other["cp2"][key] - zero["cp2"][key]) for key in ("charge_c", "width_s")}
    return {"offset_ps": share * side, "extrapolated": share > 1, "cp1": zero["cp1"], "cp2": cp2}


# -----------------------------------------------------------------------------
# Impedance of VCTRL and VBP at f_ref
# -----------------------------------------------------------------------------

def impedance_task(setting, band, vctrl, folder):
    parameters = {"band": band, "vc": f"{vctrl:.5f}", "rbias": f"{BIAS_OHM:.0f}", "fref": F_REF_HZ}
    return spice.bench_task("spur_impedance", setting, parameters, folder, "impedance")


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

class Recording(Oscillator):
    """Oscillator runs that keep every point, so the gain can be read from the search's own runs."""

    def __init__(self, setting):
        super().__init__(setting)
        self.found = []

    def points(self, requests):
        points = super().points(requests)
        for request, point in zip(requests, points):
            request = tuple(request) + (0.0,) * (3 - len(request))
            if point is not None and request[2] == 0:
                self.found.append((request[0], point))
        return points


def gains(oscillator, point):
    """Gain from VCTRL (VBP following through vbuf) and from VBP alone, at the lock point.

    The gain from VCTRL comes from the nearest point of the search in the same band that lies
    5 to 60 mV from the lock point, or from two more runs either side where there is none.
    """
    band, vctrl = point["band"], point["vctrl"]
    low_span, high_span = GAIN_SPAN_V
    near = [found for found_band, found in oscillator.found
            if found_band == band and low_span <= abs(found["vctrl"] - vctrl) <= high_span]
    if near:
        other = min(near, key=lambda found: abs(found["vctrl"] - vctrl))
        (injected,) = oscillator.points([(band, vctrl, INJECT_A)])
        pair = (point, other)
    else:
        low, high, injected = oscillator.points([(band, vctrl - GAIN_STEP_V), (band, vctrl + GAIN_STEP_V),
                                                 (band, vctrl, INJECT_A)])
        pair = (low, high)
    if None in pair or injected is None:
        raise MeasurementError("the ring stops beside its lock point")
    kvco = (pair[1]["f"] - pair[0]["f"]) / (pair[1]["vctrl"] - pair[0]["vctrl"])
    if injected["vbp"] == point["vbp"]:
        raise MeasurementError("the test current does not move VBP")
    kvbp = (injected["f"] - point["f"]) / (injected["vbp"] - point["vbp"])
    return kvco, kvbp


def spur_at(gain, impedance, pulses):
    """Spur from both pumps' pulses through their own node and gain."""
    ripple = {name: pulse_fundamental(pulses[name]["charge_c"], pulses[name]["width_s"]) for name in ("cp1", "cp2")}
    dbc, beta = spur_dbc([(gain["kvco"], ripple["cp1"], impedance["zvctrl"]),
                          (gain["kvbp"], ripple["cp2"], impedance["zvbp"])])
    return {"dbc": dbc, "beta": beta, "ripple": ripple}


def measure(setting):
    oscillator = Recording(setting)
    point = operating_point(oscillator, setting.vdd, F_TARGET_HZ)
    kvco, kvbp = gains(oscillator, point)
    gain = {"kvco": kvco, "kvbp": kvbp}
    band, vctrl = point["band"], point["vctrl"]
    folder = setting.folder / "spur"

    # the zero-error run tells on which side cp1's charge crosses zero
    first = [spice.start(*charge_task(setting, band, vctrl, 0, folder / "charge0")),
             spice.start(*impedance_task(setting, band, vctrl, folder / "impedance"))]
    results = spice.finish_all(first)
    runs = {0: pump_pulses(folder / "charge0" / "charge.txt")}
    impedance = spice.parse(results[1].log, ("zvctrl", "zvbp"))
    side = OFFSET_PS if runs[0]["cp1"]["charge_c"] > 0 else -OFFSET_PS
    results.append(spice.finish(spice.start(*charge_task(setting, band, vctrl, side, folder / f"charge{side}"))))
    runs[side] = pump_pulses(folder / f"charge{side}" / "charge.txt")

    zero = spur_at(gain, impedance, runs[0])
    locked = lock_pulses(runs)
    lock = spur_at(gain, impedance, locked)
    direct, _ = spur_dbc([(kvco, runs[0]["cp1"]["direct_a"], impedance["zvctrl"]),
                          (kvbp, runs[0]["cp2"]["direct_a"], impedance["zvbp"])])
    cpu = oscillator.cpu_s + sum(result.cpu_s for result in results)
    return {"point": point, "gain": gain, "zero_pulses": runs[0], "lock_pulses": locked, "impedance": impedance,
            "zero": zero, "lock": lock, "direct_dbc": direct, "cpu_s": cpu,
            "longest_s": max([oscillator.longest_s] + [result.cpu_s for result in results])}


def main():
    try:
        setting = spice.Setting()
        found = measure(setting)
    except MeasurementError as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    point, zero, lock = found["point"], found["zero_pulses"], found["lock_pulses"]
    print(f"* {setting.corner} on {spice.describe_cells(setting.netlist)}: band {point['band']}, "
          f"VCTRL {point['vctrl']:.4f} V, {point['f'] / 1e6:.1f} MHz")
    print("* I1 = 2 Q fref sinc(fref w), V = I1 |Z(fref)|, beta = sum(K V) / fref, spur = 20 log10(beta / 2)")
    if lock["extrapolated"]:
        print(f"* the lock offset lies beyond the {OFFSET_PS} ps run, so cp2's charge there is extrapolated")
    print(f"f_mhz = {point['f'] / 1e6:.3f}")
    print(f"kvco_mhz_per_v = {found['gain']['kvco'] / 1e6:.2f}")
    print(f"kvbp_mhz_per_v = {found['gain']['kvbp'] / 1e6:.2f}")
    print(f"z_vctrl_ohm = {found['impedance']['zvctrl']:.2f}")
    print(f"z_vbp_ohm = {found['impedance']['zvbp']:.2f}")
    for name in ("cp1", "cp2"):
        print(f"{name}_zero_charge_fc = {zero[name]['charge_c'] * 1e15:.3f}")
        print(f"{name}_zero_width_ps = {zero[name]['width_s'] * 1e12:.1f}")
        print(f"{name}_zero_direct_ua = {zero[name]['direct_a'] * 1e6:.4f}")
    print(f"lock_offset_ps = {lock['offset_ps']:.1f}")
    print(f"cp2_lock_charge_fc = {lock['cp2']['charge_c'] * 1e15:.3f}")
    print(f"cp2_lock_width_ps = {lock['cp2']['width_s'] * 1e12:.1f}")
    for name, result in (("zero", found["zero"]), ("lock", found["lock"])):
        print(f"{name}_cp1_ripple_ua = {result['ripple']['cp1'] * 1e6:.4f}")
        print(f"{name}_cp2_ripple_ua = {result['ripple']['cp2'] * 1e6:.4f}")
        print(f"{name}_beta = {result['beta']:.5f}")
        print(f"{name}_dbc = {result['dbc']:.2f}")
    worst = max(found["zero"], found["lock"], key=lambda result: result["dbc"])
    if worst["beta"] > NARROWBAND:
        print(f"* beta is above {NARROWBAND}, so narrowband FM understates the spur")
    print(f"direct_zero_dbc = {found['direct_dbc']:.2f}")
    print(f"cpu_s = {found['cpu_s']:.1f}")
    print(f"longest_run_cpu_s = {found['longest_s']:.1f}")
    print(f"ref_dbc = {worst['dbc']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
