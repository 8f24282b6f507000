# =============================================================================
# loopgain.py  Pump ratios, C1, R and the sampled loop gains
# =============================================================================

import sys

import numpy as np

from . import loop, spice
from .edges import MeasurementError
from .spice import parse

AC_HZ = 1e6
KICK_A = 50e-6


def gains(kvco, icp1, icp2, resistance, c1, frequency, reference):
    """Proportional kick a and integral gain b of L(z) = a/(z-1) + b z/(z-1)^2.

    A phase error of dt turns cp2 on for dt, so VBP moves by icp2 R and the
    fb edge by dt |kvco| icp2 R / f. cp1 leaves icp1 dt on C1, which moves the
    frequency for a whole reference period T = 1/fref.
    """
    if min(icp1, icp2, resistance, c1, frequency, reference) <= 0 or not np.isfinite(kvco) or kvco == 0:
        raise MeasurementError("a gain needs positive currents, R, C1 and frequencies and a finite oscillator gain")
    a = abs(kvco) * icp2 * resistance / frequency
    b = abs(kvco) * icp1 / (c1 * frequency * reference)
    return a, b


def effective_cb(b, x, divide, c1):
    """The buffer capacitance that gives b through b = x N CB / C1."""
    if x <= 0 or divide <= 0:
        raise MeasurementError("x and N must be positive")
    return b * c1 / (x * divide)


def gain_task(setting, point):
    parameters = {"band": point["band"], "vctrl": point["vctrl"], "vbp": point["vbp"], "ac_hz": AC_HZ}
    return spice.bench_task("loopgain", setting, parameters, setting.folder / "gain", "gain")


def main():
    try:
        setting = spice.Setting()
        oscillator = loop.Oscillator(setting)
        point = loop.operating_point(oscillator, setting.vdd)
        fit = loop.fitted_oscillator(oscillator, point["band"], point["vctrl"])
        kicked = oscillator.points([(point["band"], point["vctrl"], current) for current in (-KICK_A, KICK_A)])
        if None in kicked:
            raise MeasurementError("the oscillator stops under the test current into VBP")
        proportional = (kicked[1]["f"] - kicked[0]["f"]) / (2 * KICK_A)
        text = spice.run(*gain_task(setting, point))
        values = parse(text, ("icp1_up", "icp1_dn", "icp2_up", "icp2_dn", "c1", "r"))
        # ngspice gives a source's current flowing in at its positive node, so a
        # pump that sinks from its output draws a negative current there
        sunk = {name: -values[name] for name in ("icp1_up", "icp1_dn", "icp2_up", "icp2_dn")}
        for name in ("icp1_up", "icp2_up"):
            if sunk[name] <= 0:
                raise MeasurementError(f"{name} is {sunk[name]:.3g} A: UP must sink current from the output")
        for name in ("icp1_dn", "icp2_dn"):
            if sunk[name] >= 0:
                raise MeasurementError(f"{name} is {sunk[name]:.3g} A: DN must source current into the output")
        # ID is the oscillating ring's supply current shared by its four stages
        stage = point["id"]
        icp1 = (sunk["icp1_up"] - sunk["icp1_dn"]) / 2
        icp2 = (sunk["icp2_up"] - sunk["icp2_dn"]) / 2
        x, y = icp1 / stage, icp2 / stage
        a, b = gains(fit["kvco"], icp1, icp2, values["r"], values["c1"], point["f"], loop.F_REF)
        a_kick = abs(proportional) * icp2 / point["f"]
        cb = effective_cb(b, x, loop.N_DIVIDE, values["c1"])
    except MeasurementError as error:
        print(f"loopgain bench failed: {error}", file=sys.stderr)
        return 1
    print(f"band = {point['band']}")
    print(f"vctrl_v = {point['vctrl']:.4f}")
    print(f"id_ua = {stage * 1e6:.2f}")
    print(f"icp1_ua = {icp1 * 1e6:.3f}")
    print(f"icp2_ua = {icp2 * 1e6:.2f}")
    print(f"x = {x:.5f}")
    print(f"y = {y:.4f}")
    print(f"c1_pf = {values['c1'] * 1e12:.3f}")
    print(f"r_ohm = {values['r']:.1f}")
    print(f"kvco_mhz_per_v = {fit['kvco'] / 1e6:.1f}")
    print(f"a = {a:.4f}")
    print(f"a_vbp = {a_kick:.4f}")
    print(f"kvbp_mhz_per_ma = {proportional / 1e9:.2f}")
    print(f"a_from_y = {y / 2:.4f}")
    print(f"b = {b:.5f}")
    print(f"cb_pf = {cb * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
