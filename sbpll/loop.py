# =============================================================================
# loop.py  Closed-loop lock run of the whole PLL
# =============================================================================

import argparse
import math
import re
import sys

import numpy as np

from . import spice
from .edges import MeasurementError, average_power, lock_cycle, phase_errors, read_table, rising_edges

F_REF = 25e6
N_DIVIDE = 28
F_TARGET = N_DIVIDE * F_REF
STEP_NS = 3.0
CYCLES = 40
BANDS = range(8)
SEARCH_STEPS = 12
RELEASE_NS = 30.0
MAX_STEP_NS = 1e9 / F_TARGET / 50
BLOCKS = ("pfd", "lockdet", "cp1", "cp2", "lpf", "biasgen", "vbuf", "ring", "d2s", "outbuf", "divider", "dutymon")


# -----------------------------------------------------------------------------
# Deck pieces
# -----------------------------------------------------------------------------

def core_text(behavioural):
    """The analog top, with the named blocks swapped for their behavioural models."""
    text = (spice.ROOT / "spice" / "sbpll_core.spice").read_text()
    for block in behavioural:
        if block not in BLOCKS:
            raise MeasurementError(f"no behavioural model of {block!r}; blocks are {', '.join(BLOCKS)}")
        text, count = re.subn(rf"(?m)^(x\w+\s.*\s){block}\s*$", rf"\g<1>{block}_model", text)
        if count != 1:
            raise MeasurementError(f"the core instantiates {block} {count} times, not once")
    return text


def includes(setting, behavioural):
    lines = [f".include {setting.header}", f".include {setting.netlist}"]
    if behavioural:
        lines.append(f".include {spice.ROOT / 'spice' / 'behavioural.spice'}")
    return "\n".join(lines)


def band_sources(band, vdd):
    return "\n".join(f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(3))


def model_parameters(behavioural, fit):
    """Parameters of the behavioural oscillator, fitted to the transistor tuning at this corner."""
    if "ring" not in behavioural:
        return ""
    return f".param fit_f0={fit['f0']} fit_v0={fit['v0']} fit_kvco={fit['kvco']}"


# -----------------------------------------------------------------------------
# Operating point from the tuning curve
# -----------------------------------------------------------------------------

def tuning_deck(setting, behavioural, band, vctrl, stop_ns, fit, inject=0.0):
    vdd = setting.vdd
    ring = "ring_model" if "ring" in behavioural else "ring"
    ring_params = " f0={fit_f0} v0={fit_v0} kvco={fit_kvco}" if "ring" in behavioural else ""
    return f"""* oscillator operating point
{includes(setting, behavioural)}
{model_parameters(behavioural, fit)}
vdd vdd 0 {vdd}
{band_sources(band, vdd)}
vctrl vctrl_source 0 {vctrl}
rctrl vctrl_source vctrl 1k
cctrl vctrl vdd 23p
x{'biasgen'} vdd 0 vctrl vbn band0 band1 band2 {'biasgen_model' if 'biasgen' in behavioural else 'biasgen'}
x{'vbuf'} vdd 0 vctrl vbn vbp band0 band1 band2 {'vbuf_model' if 'vbuf' in behavioural else 'vbuf'}
vring vdd vdd_ring 0
xring vdd_ring 0 vbn vbp band0 band1 band2 outp outn {ring}{ring_params}
xd2s vdd 0 outp outn clk {'d2s_model' if 'd2s' in behavioural else 'd2s'}
cload clk 0 20f

* idle pumps, whose leakage into VCTRL and VBP the locked loop carries too
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xcp1 vdd 0 up upb dn dnb vbn vctrl vctrl band0 band1 band2 {'cp1_model' if 'cp1' in behavioural else 'cp1'}
xcp2 vdd 0 up upb dn dnb vbn vctrl vbp band0 band1 band2 {'cp2_model' if 'cp2' in behavioural else 'cp2'}
iinject 0 vbp dc {inject}
.ic v(outp)={vdd} v(outn)={vctrl} v(vctrl)={vctrl}
.option method=trap
.tran 5p {stop_ns}n 0 {MAX_STEP_NS:.4f}n
.control
run
wrdata tuning.txt v(outp)-v(outn) v(vbp) v(vbn) i(vring)
.endc
.end
"""


def oscillation(setting, behavioural, band, vctrl, fit, inject=0.0):
    """Frequency, VBP and VBN of the free-running oscillator at one band and VCTRL, with a test current into VBP."""
    stop_ns = 30.0
    folder = setting.folder / "tuning"
    spice.run(tuning_deck(setting, behavioural, band, vctrl, stop_ns, fit, inject), folder, "tuning")
    data = read_table(folder / "tuning.txt", 8)
    time = data[:, 0]
    edges = rising_edges(time, data[:, 1], 0.0)
    edges = edges[edges > stop_ns * 1e-9 / 2]
    if edges.size < 5:
        return None
    settled = time > edges[0]
    period = np.mean(np.diff(edges))
    return {"f": 1 / period, "vbp": float(np.mean(data[settled, 3])), "vbn": float(np.mean(data[settled, 5])),
            "id": float(np.mean(data[settled, 7])) / 4}


def operating_point(setting, behavioural, fit=None):
    """The band whose mid-range frequency is nearest the target, and the VCTRL that gives the target."""
    low, high = 0.45, setting.vdd - 0.75
    distance = {}
    for band in BANDS:
        middle = oscillation(setting, behavioural, band, (low + high) / 2, fit)
        if middle:
            distance[band] = abs(math.log(middle["f"] / F_TARGET))
    if not distance:
        raise MeasurementError(f"no band oscillates at VCTRL {(low + high) / 2:.3f} V")
    band = min(distance, key=distance.get)

    # bisection, faster ring at lower VCTRL, and a ring that stops counts as slow
    found = None
    for _ in range(SEARCH_STEPS):
        middle = (low + high) / 2
        point = oscillation(setting, behavioural, band, middle, fit)
        if point and point["f"] > F_TARGET:
            low = middle
        else:
            high = middle
        if point and (found is None or abs(point["f"] - F_TARGET) < abs(found["f"] - F_TARGET)):
            found = dict(point, band=band, vctrl=middle)
    if found is None or abs(found["f"] / F_TARGET - 1) > 0.002:
        raise MeasurementError(f"band {band} does not reach {F_TARGET / 1e6:.0f} MHz inside VCTRL 0.45 to {setting.vdd - 0.75:.2f} V")
    return found


def fitted_oscillator(setting, band, vctrl):
    """Slope of the transistor oscillator around the operating point, for the behavioural ring."""
    points = [oscillation(setting, (), band, vctrl + delta, None) for delta in (-0.02, 0.02)]
    if None in points:
        raise MeasurementError("the oscillator stops near its operating point")
    kvco = (points[1]["f"] - points[0]["f"]) / (points[1]["vbp"] - points[0]["vbp"])
    middle = (points[0]["vbp"] + points[1]["vbp"]) / 2
    return {"f0": (points[0]["f"] + points[1]["f"]) / 2, "v0": middle, "kvco": kvco}


# -----------------------------------------------------------------------------
# Lock run
# -----------------------------------------------------------------------------

def lock_deck(setting, behavioural, point, first_reference_ns, stop_ns, fit):
    """The whole loop from preset codes. KLU takes a fifth off a transistor run, but runs out of
    memory with the XSPICE models, so the behavioural decks keep the default solver."""
    vdd = setting.vdd
    core = core_text(behavioural)
    if "ring" in behavioural:
        core = core.replace("ring_model", "ring_model f0={fit_f0} v0={fit_v0} kvco={fit_kvco}")
    release = RELEASE_NS
    reference = (f"vref ref_source 0 pulse(0 {vdd} {first_reference_ns}n 100p 100p {0.5e9 / F_REF - 0.1}n {1e9 / F_REF}n)"
                 if first_reference_ns else "vref ref_source 0 0")
    divide = N_DIVIDE - 16
    return f"""* closed loop from preset codes
{includes(setting, behavioural)}
{model_parameters(behavioural, fit)}
{core}
vdd vdd_supply 0 {vdd}
vsense vdd_supply vdd 0
{band_sources(point['band'], vdd)}
{chr(10).join(f'vp{bit} p{bit} 0 {vdd if divide >> bit & 1 else 0}' for bit in range(4))}
{reference}
rref ref_source ref 50
vpump pump_en 0 pwl(0 0 {release}n 0 {release + 0.1}n {vdd})
vrst  div_rst 0 pwl(0 {vdd} {release}n {vdd} {release + 0.1}n 0)
vpreset preset 0 0
varm arm 0 0
vclear clear 0 pwl(0 {vdd} {release}n {vdd} {release + 0.1}n 0)
vduty duty_en 0 0
xdut vdd 0 ref clk_out fb band0 band1 band2 p0 p1 p2 p3 pump_en preset div_rst arm clear duty_en
+ duty_lo duty_hi early late hold sbpll_core
cclk_out clk_out 0 200f
.ic v(xdut.vctrl)={point['vctrl']} v(xdut.vbp)={point['vbp']} v(xdut.vbn)={point['vbn']}
+ v(xdut.outp)={vdd} v(xdut.outn)={point['vctrl']}
.option method=trap{'' if behavioural else ' klu'}
.save v(xdut.ref_buf) v(fb) i(vsense) v(xdut.vctrl) v(xdut.vbp)
.tran 5p {stop_ns}n 0 {MAX_STEP_NS:.4f}n
.control
run
wrdata lock.txt v(xdut.ref_buf) v(fb) i(vsense) v(xdut.vctrl) v(xdut.vbp)
.endc
.end
"""


def first_feedback_edge(setting, behavioural, point, fit):
    """Where the divider's first edge lands with the pumps off, so that ref can follow it by the step."""
    stop = RELEASE_NS + 1e9 * N_DIVIDE / F_TARGET + 15
    folder = setting.folder / "align"
    spice.run(lock_deck(setting, behavioural, point, None, stop, fit), folder, "lock")
    data = read_table(folder / "lock.txt", 10)
    edges = rising_edges(data[:, 0], data[:, 3], setting.vdd / 2)
    edges = edges[edges > RELEASE_NS * 1e-9]
    if edges.size == 0:
        raise MeasurementError("the divider gave no edge after its reset was released")
    return edges[0] * 1e9


def lock_run(setting, behavioural, point, fit):
    first_feedback = first_feedback_edge(setting, behavioural, point, fit)
    first_reference = first_feedback + STEP_NS
    stop = first_reference + CYCLES * 1e9 / F_REF - 5
    folder = setting.folder / "lock"
    spice.run(lock_deck(setting, behavioural, point, first_reference, stop, fit), folder, "lock")
    data = read_table(folder / "lock.txt", 10)
    time = data[:, 0]
    references = rising_edges(time, data[:, 1], setting.vdd / 2)
    feedbacks = rising_edges(time, data[:, 3], setting.vdd / 2)
    references = references[references > RELEASE_NS * 1e-9]
    if references.size != CYCLES:
        raise MeasurementError(f"the run holds {references.size} reference edges, not {CYCLES}")
    errors = phase_errors(references, feedbacks, 1 / F_REF) * 1e9
    power = average_power(time, data[:, 5], setting.vdd, references[-10], time[-1])
    np.savetxt(folder / "phase_error.txt", np.column_stack([np.arange(1, CYCLES + 1), references * 1e9, errors]),
               header="cycle reference_ns phase_error_ns")
    return errors, power, first_feedback


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Lock run of the whole loop from preset codes")
    parser.add_argument("--behavioural", default="", help="blocks swapped for their models, comma separated")
    parser.add_argument("--fit", default="", help="F0,V0,KVCO of the behavioural ring in place of a fit to the transistors")
    options = parser.parse_args(arguments)
    behavioural = tuple(block for block in options.behavioural.split(",") if block)
    try:
        setting = spice.Setting()
        fit = None
        if options.fit:
            fit = dict(zip(("f0", "v0", "kvco"), map(float, options.fit.split(","))))
        elif "ring" in behavioural:
            transistor = operating_point(setting, ())
            fit = fitted_oscillator(setting, transistor["band"], transistor["vctrl"])
        point = operating_point(setting, behavioural, fit)
        errors, power, first_feedback = lock_run(setting, behavioural, point, fit)
    except MeasurementError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    kind = "behavioural " + "+".join(behavioural) if behavioural else "transistors"
    print(f"# lock run at {setting.corner} on {kind}")
    print(f"band = {point['band']}")
    print(f"vctrl_v = {point['vctrl']:.4f}")
    print(f"vbp_v = {point['vbp']:.4f}")
    print(f"vbn_v = {point['vbn']:.4f}")
    print(f"f_free_mhz = {point['f'] / 1e6:.3f}")
    for error in errors:
        print(f"phase_error_ns = {error:.4f}")
    cycle = lock_cycle(errors)
    if cycle is None:
        print(f"no lock: the phase error ends at {errors[-1]:.3f} ns", file=sys.stderr)
    else:
        print(f"lock_cycle = {cycle}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
