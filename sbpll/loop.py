# =============================================================================
# loop.py  Closed-loop lock runs of the whole PLL
# =============================================================================

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import fit as block_fit
from . import model as loop_model
from . import spice
from .edges import (MeasurementError, check_first_error, check_one_edge, lock_cycle, locked_power, peak,
                    phase_errors, read_columns, rising_edges, ripple)

F_REF              = 25e6
N_DIVIDE           = 28
F_TARGET           = N_DIVIDE * F_REF
PERIOD_NS          = 1e9 / F_REF
STEP_NS            = 3.0
CYCLES             = 40
RIPPLE_CYCLES      = 10
BANDS              = 8
RELEASE_NS         = 10.0
OSCILLATION_NS     = 30.0
MAX_STEP_NS        = 1e9 / F_TARGET / 50
TOLERANCE          = 0.002
BRACKET_V          = 0.1
SECANT_STEPS       = 4
STOP_SPAN_V        = 0.5
STOP_RESOLUTION_V  = 0.005
PARALLEL           = 2
INJECT_A           = 50e-6
CHECK_STEP_NS      = 0.2
CHECK_CYCLES       = 11
SETTLE_MAX_STEP_NS = 0.1
PRESET_TOLERANCE_V = 0.005
BLOCKS = ("pfd", "lockdet", "cp1", "cp2", "lpf", "biasgen", "vbuf", "ring", "d2s", "outbuf", "divider", "dutymon")

# a step of +3 ns puts the reference 3 ns after the first fb edge
SIGNS = {"late": STEP_NS, "early": -STEP_NS}
CHECK_SIGNS = {"late": CHECK_STEP_NS, "early": -CHECK_STEP_NS}


# -----------------------------------------------------------------------------
# Deck set-up
# -----------------------------------------------------------------------------

def swap_blocks(text, behavioural, once=True):
    """The deck or analog top with the named blocks' instances swapped for their behavioural models."""
    for block in behavioural:
        if block not in BLOCKS:
            raise MeasurementError(f"no behavioural model of {block!r}; blocks are {', '.join(BLOCKS)}")
        text, count = re.subn(rf"(?m)^(x\w+\s.*\s){block}\s*$", rf"\g<1>{block}_model", text)
        if once and count != 1:
            raise MeasurementError(f"the core instantiates {block} {count} times, not once")
    if "ring" in behavioural:
        text = re.sub(r"(?m)\sring_model\s*$", " ring_model f0={fit_f0} v0={fit_v0} kvco={fit_kvco}", text)
    return text


def core_text(behavioural):
    return swap_blocks((spice.ROOT / "spice" / "sbpll_core.spice").read_text(), behavioural)


def setup_text(setting, behavioural, parameters, fit=None, options=""):
    """Models, cells and the deck's .param values, as the side file that each bench deck includes."""
    lines = [f".include {setting.header}", f".include {setting.netlist}"]
    if behavioural:
        lines.append(f".include {spice.ROOT / 'spice' / 'behavioural.spice'}")
    if "ring" in behavioural:
        if fit is None:
            raise MeasurementError("the behavioural ring needs a fit")
        parameters = dict(parameters, fit_f0=fit["f0"], fit_v0=fit["v0"], fit_kvco=fit["kvco"])
    if parameters:
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in parameters.items()))
    if options:
        lines.append(options)
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Oscillator runs
# -----------------------------------------------------------------------------

def oscillator_task(setting, behavioural, fit, band, vctrl, inject, name):
    parameters = {"band": band, "vc": f"{vctrl:.6f}", "inject": inject, "tstop": f"{OSCILLATION_NS}n",
                  "tmax": f"{MAX_STEP_NS:.4f}n"}
    deck = swap_blocks(spice.bench_deck("oscillator"), behavioural, once=False)
    files = {"oscillator_setup.spice": setup_text(setting, behavioural, parameters, fit)}
    return deck, setting.folder / "oscillator" / name, "oscillator", files


def oscillator_point(folder, vctrl):
    """Frequency, VBP, VBN and ID of one oscillator run, or None where the ring has stopped."""
    columns = read_columns(folder / "oscillator.txt", ("v(outp)-v(outn)", "v(vbp)", "v(vbn)", "i(vring)"))
    time = columns["time"]
    edges = rising_edges(time, columns["v(outp)-v(outn)"], 0.0)
    edges = edges[edges > time[-1] / 2]
    if edges.size < 5:
        return None
    settled = time > edges[0]
    return {"f": 1 / np.mean(np.diff(edges)), "vctrl": vctrl, "vbp": float(np.mean(columns["v(vbp)"][settled])),
            "vbn": float(np.mean(columns["v(vbn)"][settled])), "id": float(np.mean(columns["i(vring)"][settled])) / 4}


class Oscillator:
    """Oscillator runs at one corner, two at a time, each in its own folder, with their CPU time."""

    def __init__(self, setting, behavioural=(), fit=None):
        self.setting, self.behavioural, self.fit = setting, behavioural, fit
        self.runs = 0
        self.cpu_s = 0.0
        self.longest_s = 0.0

    def run(self, tasks):
        for first in range(0, len(tasks), PARALLEL):
            jobs = [spice.start(*task) for task in tasks[first:first + PARALLEL]]
            for result in spice.finish_all(jobs):
                self.cpu_s += result.cpu_s
                self.longest_s = max(self.longest_s, result.cpu_s)
                self.runs += 1

    def points(self, requests):
        """Each request is a band and a VCTRL, and may add a test current into VBP."""
        requests = [tuple(request) + (0.0,) * (3 - len(request)) for request in requests]
        tasks = [oscillator_task(self.setting, self.behavioural, self.fit, band, vctrl, inject, f"run{self.runs + index}")
                 for index, (band, vctrl, inject) in enumerate(requests)]
        self.run(tasks)
        return [oscillator_point(task[1], request[1]) for task, request in zip(tasks, requests)]

    def point(self, band, vctrl, inject=0.0):
        return self.points([(band, vctrl, inject)])[0]

    def running(self, band, vbn, vbps):
        """Whether the converter still toggles with VBN held and VBP at each value."""
        tasks = []
        for index, vbp in enumerate(vbps):
            parameters = {"band": band, "vbn": f"{vbn:.6f}", "vbp": f"{vbp:.6f}", "tstop": f"{OSCILLATION_NS}n",
                          "tmax": f"{MAX_STEP_NS:.4f}n"}
            files = {"ring_stop_setup.spice": setup_text(self.setting, self.behavioural, parameters, self.fit)}
            deck = swap_blocks(spice.bench_deck("ring_stop"), self.behavioural, once=False)
            tasks.append((deck, self.setting.folder / "ring_stop" / f"run{self.runs + index}", "ring_stop", files))
        self.run(tasks)
        return [toggles(task[1] / "ring_stop.txt", self.setting.vdd) for task in tasks]


def toggles(path, vdd):
    """The converter toggles if its output rises through mid-supply twice in the last third of the run."""
    columns = read_columns(path, ("v(clk)",))
    time = columns["time"]
    edges = rising_edges(time, columns["v(clk)"], vdd / 2)
    return int(np.count_nonzero(edges > time[-1] * 2 / 3)) >= 2


# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------

def choose_band(measure, target, bands=BANDS):
    """The band whose mid-range frequency is nearest the target on a log scale.

    Higher bands run faster. The walk starts from the middle pair and moves two bands
    at a time until the target lies between two adjacent bands. measure(bands) gives
    each band's point, or None where the ring stops, which counts as slow.
    """
    found = {}
    pair = [bands // 2 - 1, bands // 2]
    while pair:
        found.update(zip(pair, measure(pair)))
        running = [found[band]["f"] for band in sorted(found) if found[band]]
        if np.any(np.diff(running) <= 0):
            raise MeasurementError("the bands' frequencies do not rise with the band code")
        fast = [band for band, point in found.items() if point and point["f"] >= target]
        slow = [band for band, point in found.items() if not point or point["f"] < target]
        if fast and slow and min(fast) - max(slow) == 1:
            break
        if not fast:
            pair = [band for band in (max(found) + 1, max(found) + 2) if band < bands]
        else:
            pair = [band for band in (min(found) - 2, min(found) - 1) if band >= 0]
    distance = {band: abs(math.log(point["f"] / target)) for band, point in found.items() if point}
    if not distance:
        raise MeasurementError("no band oscillates at mid-range")
    band = min(distance, key=distance.get)
    return band, found[band]


def bracket(measure, start, target, step, low, high):
    """A pair of points either side of the target, the first faster, starting from a measured point."""
    upward = start["f"] > target
    point = start
    while True:
        vctrl = min(high, point["vctrl"] + step) if upward else max(low, point["vctrl"] - step)
        if vctrl == point["vctrl"]:
            raise MeasurementError(f"the target lies outside VCTRL {low:.2f} to {high:.2f} V")
        new = measure(vctrl)
        if new is None:
            new = {"vctrl": vctrl, "f": None}
        if upward and (new["f"] is None or new["f"] < target):
            return point, new
        if not upward and new["f"] is not None and new["f"] > target:
            return new, point
        point = new


def secant_search(measure, fast, slow, target, tolerance=TOLERANCE, steps=SECANT_STEPS):
    """VCTRL at which the ring runs at the target, by false position on ln f (Illinois).

    fast and slow bracket the target. A ring that stops counts as slow and is bisected towards.
    """
    if fast["f"] is None or fast["f"] <= target or (slow["f"] is not None and slow["f"] >= target):
        raise MeasurementError("the two points do not bracket the target")
    tried = [point for point in (fast, slow) if point["f"] is not None]
    best = min(tried, key=lambda point: abs(point["f"] / target - 1))
    weight_fast = weight_slow = 1.0
    kept = None
    for _ in range(steps):
        if abs(best["f"] / target - 1) <= tolerance:
            return best
        if slow["f"] is None:
            vctrl = (fast["vctrl"] + slow["vctrl"]) / 2
        else:
            g_fast = weight_fast * math.log(fast["f"] / target)
            g_slow = weight_slow * math.log(slow["f"] / target)
            vctrl = fast["vctrl"] + g_fast * (slow["vctrl"] - fast["vctrl"]) / (g_fast - g_slow)
        point = measure(vctrl) or {"vctrl": vctrl, "f": None}
        if point["f"] is not None and point["f"] > target:
            fast, weight_fast = point, 1.0
            weight_slow = weight_slow / 2 if kept == "slow" else 1.0
            kept = "slow"
        else:
            slow, weight_slow = point, 1.0
            weight_fast = weight_fast / 2 if kept == "fast" else 1.0
            kept = "fast"
        if point["f"] is not None and abs(point["f"] / target - 1) < abs(best["f"] / target - 1):
            best = point
    if abs(best["f"] / target - 1) <= tolerance:
        return best
    raise MeasurementError(f"the search ended {100 * (best['f'] / target - 1):+.2f}% off the target "
                           f"at VCTRL {best['vctrl']:.4f} V")


def stop_point(running, low, high, resolution=STOP_RESOLUTION_V):
    """The highest VBP at which the ring still runs, between low (runs) and high, two trials a round.

    running(values) tells for each VBP whether the converter toggles. Returns the value and
    whether a stop was found at all (False: the ring still runs at high).
    """
    at_high, at_middle = running([high, (low + high) / 2])
    if at_high:
        return high, False
    if at_middle:
        low = (low + high) / 2
    else:
        high = (low + high) / 2
    while high - low > resolution:
        first, second = low + (high - low) / 3, low + 2 * (high - low) / 3
        runs_first, runs_second = running([first, second])
        if runs_second:
            low = second
        elif runs_first:
            low, high = first, second
        else:
            high = first
    return low, True


def operating_point(oscillator, vdd, target=F_TARGET):
    """The band nearest the target at mid-range, and the VCTRL that gives the target."""
    low, high = 0.45, vdd - 0.75
    middle = (low + high) / 2
    band, start = choose_band(lambda bands: oscillator.points([(band, middle) for band in bands]), target)
    measure = lambda vctrl: oscillator.point(band, vctrl)
    fast, slow = bracket(measure, start, target, BRACKET_V, low, high)
    found = secant_search(measure, fast, slow, target)
    return dict(found, band=band)


def fitted_oscillator(oscillator, band, vctrl):
    """Slope of the transistor oscillator around the operating point, for the behavioural ring."""
    points = oscillator.points([(band, vctrl - 0.02), (band, vctrl + 0.02)])
    if None in points:
        raise MeasurementError("the oscillator stops near its operating point")
    kvco = (points[1]["f"] - points[0]["f"]) / (points[1]["vbp"] - points[0]["vbp"])
    middle = (points[0]["vbp"] + points[1]["vbp"]) / 2
    return {"f0": (points[0]["f"] + points[1]["f"]) / 2, "v0": middle, "kvco": kvco}


# -----------------------------------------------------------------------------
# Lock runs
# -----------------------------------------------------------------------------

def lock_task(setting, behavioural, point, fit, name, first_reference_ns, stop_ns, aligning, core=None,
              max_step_ns=MAX_STEP_NS):
    parameters = {"band": point["band"], "divide": N_DIVIDE, "vctrl0": f"{point['vctrl']:.6f}",
                  "vbp0": f"{point['vbp']:.6f}", "vbn0": f"{point['vbn']:.6f}", "release": f"{RELEASE_NS}n",
                  "tref": f"{first_reference_ns:.4f}n", "tstop": f"{stop_ns:.4f}n", "tmax": f"{max_step_ns:.4f}n",
                  "aligning": int(aligning)}
    # KLU takes a fifth off a transistor run but runs out of memory with the XSPICE models.
    # The settling deck's operating point at ff needs more than the default 100 iterations,
    # and where it fails ngspice drops the .ic values and starts from its own solution.
    options = ".option method=trap itl1=500" + ("" if behavioural else " klu")
    includes = [options, ".include core.spice"]
    if core is not None and not behavioural:
        includes.insert(0, f".include {spice.ROOT / 'spice' / 'behavioural.spice'}")
    files = {"lock_setup.spice": setup_text(setting, behavioural, parameters, fit, "\n".join(includes)),
             "core.spice": core_text(behavioural) if core is None else core}
    return spice.bench_deck("lock"), setting.folder / name, "lock", files


def lock_columns(folder):
    names = ("v(xdut.ref_buf)", "v(fb)", "i(vsense)", "v(xdut.vctrl)", "v(xdut.vbp)", "v(xdut.clk)")
    columns = read_columns(folder / "lock.txt", names)
    return {"time": columns["time"], "ref": columns[names[0]], "fb": columns[names[1]], "supply": columns[names[2]],
            "vctrl": columns[names[3]], "vbp": columns[names[4]], "clk": columns[names[5]]}


def check_preset(columns, point, run, tolerance=PRESET_TOLERANCE_V):
    """A lock run must start at its preset VCTRL and VBP.

    Where the operating point fails to converge, ngspice drops the .ic values and starts
    the run from its own solution, which can leave the oscillator stopped.
    """
    if columns["time"][0] != 0:
        raise MeasurementError(f"{run} has no point at t = 0 (first at {columns['time'][0] * 1e9:.3f} ns)")
    for name in ("vctrl", "vbp"):
        start = float(columns[name][0])
        if not abs(start - point[name]) <= tolerance:
            raise MeasurementError(f"{run} starts with {name.upper()} at {start:.4f} V, not at its preset "
                                   f"{point[name]:.4f} V")


def reference_delay(setting, behavioural=()):
    """Delay from the lock bench's reference source to ref_buf at this corner (ns) and its CPU time."""
    deck = swap_blocks(spice.bench_deck("ref_delay"), behavioural, once=False)
    files = {"ref_delay_setup.spice": setup_text(setting, behavioural, {})}
    result = spice.finish(spice.start(deck, setting.folder / "ref_delay", "ref_delay", files))
    delay = spice.parse(result.log, ("ref_delay_ns",))["ref_delay_ns"]
    if not 0 < delay < 2:
        raise MeasurementError(f"the reference path's delay reads {delay} ns")
    return delay, result.cpu_s


def source_edge(first_feedback_ns, step_ns, delay_ns):
    """Where the source's edge goes so that ref_buf rises step_ns after the first fb edge."""
    return first_feedback_ns + step_ns - delay_ns


def first_feedback_edge(columns, vdd, release_s):
    edges = rising_edges(columns["time"], columns["fb"], vdd / 2)
    edges = edges[edges > release_s]
    if edges.size == 0:
        raise MeasurementError("the divider gave no edge after its reset was released")
    return float(edges[0])


def analyse(columns, vdd, step_ns, release_s, cycles=None):
    """Phase errors and the figures of one lock run. Fails on a misaligned start or a slipped edge."""
    cycles = cycles or CYCLES
    time = columns["time"]
    references = rising_edges(time, columns["ref"], vdd / 2)
    references = references[references > release_s]
    if references.size != cycles:
        raise MeasurementError(f"the run holds {references.size} reference edges, not {cycles}")
    feedbacks = rising_edges(time, columns["fb"], vdd / 2)
    period = 1 / F_REF
    check_one_edge(references, feedbacks, period, release_s)
    errors = phase_errors(references, feedbacks, period) * 1e9
    check_first_error(errors, step_ns)
    cycle = lock_cycle(errors)
    result = {"references": references, "errors": errors, "lock_cycle": cycle,
              "vbp_peak": peak(time, columns["vbp"], release_s, time[-1]),
              "power": locked_power(time, columns["supply"], vdd, references, cycle), "ripple": None}
    if cycle is not None and cycle <= cycles - RIPPLE_CYCLES:
        result["ripple"] = ripple(time, columns["vbp"], references, RIPPLE_CYCLES)
    return result


def later_cycle(runs):
    """The later lock cycle of the signs, or None unless every sign locked."""
    cycles = [run["lock_cycle"] for run in runs.values()]
    return None if not cycles or None in cycles else max(cycles)


# -----------------------------------------------------------------------------
# Two-run fallback
# -----------------------------------------------------------------------------

def ring_load(setting, point):
    """Small-signal capacitance that the ring puts on VBN and VBP at the lock point."""
    parameters = {"band": point["band"], "vbn": f"{point['vbn']:.6f}", "vbp": f"{point['vbp']:.6f}"}
    files = {"ring_load_setup.spice": setup_text(setting, (), parameters)}
    result = spice.finish(spice.start(spice.bench_deck("ring_load"), setting.folder / "ring_load", "ring_load", files))
    values = spice.parse(result.log, ("cvbn_f", "cvbp_f"))
    if not all(0 < value < 1e-10 for value in values.values()):
        raise MeasurementError(f"the ring's load on its bias nodes reads {values}")
    return values["cvbn_f"], values["cvbp_f"], result.cpu_s


def oscillator_plane(point, kicked, moved):
    """f0 and the gains from VBN and VBP of a plane through the lock point.

    kicked: two runs with a test current into VBP, so VBP moves alone.
    moved: two runs at VCTRL either side, where VBN and VBP move together.
    """
    if None in kicked or None in moved:
        raise MeasurementError("the oscillator stops near its operating point")
    low, high = kicked
    if abs(high["vbp"] - low["vbp"]) < 1e-4:
        raise MeasurementError("the test current does not move VBP")
    kvbp = (high["f"] - low["f"]) / (high["vbp"] - low["vbp"])
    low, high = moved
    if abs(high["vbn"] - low["vbn"]) < 1e-4:
        raise MeasurementError("VCTRL does not move VBN")
    kvbn = (high["f"] - low["f"] - kvbp * (high["vbp"] - low["vbp"])) / (high["vbn"] - low["vbn"])
    return {"f0": point["f"], "vbn0": point["vbn"], "vbp0": point["vbp"], "kvbn": kvbn, "kvbp": kvbp}


def settle_core_text(model):
    """The analog top with the ring, converter, output path and divider replaced by the fitted oscillator model."""
    text = (spice.ROOT / "spice" / "sbpll_core.spice").read_text()
    values = " ".join(f"{name}={value:.6g}" for name, value in model.items())
    text, count = re.subn(r"(?m)^x\w+\s.*\sring\s*$",
                          f"xoscillator vdd vss vbn vbp div_rst fb oscillator_model n={N_DIVIDE} {values}", text)
    if count != 1:
        raise MeasurementError(f"the core instantiates ring {count} times, not once")
    for block in ("d2s", "outbuf", "divider", "dutymon"):
        text, count = re.subn(rf"(?m)^x\w+\s.*\s{block}\s*\n", "", text)
        if count != 1:
            raise MeasurementError(f"the core instantiates {block} {count} times, not once")
    bleed = "\n".join(f"rbleed_{net} {net} vss 1meg" for net in ("outp", "outn", "clk", "clk_out", "duty_lo", "duty_hi"))
    return text.replace(".ends sbpll_core", f"* nets left without a driver\n{bleed}\n.ends sbpll_core")


def check_count(clock_edges, feedback_edges, divide):
    """Every fb period must hold exactly N rising edges of the oscillator's clock."""
    clock_edges, feedback_edges = np.asarray(clock_edges, float), np.asarray(feedback_edges, float)
    if feedback_edges.size < 2:
        raise MeasurementError("fewer than two fb edges to count between")
    for first, second in zip(feedback_edges[:-1], feedback_edges[1:]):
        count = np.count_nonzero((clock_edges >= first) & (clock_edges < second))
        if count != divide:
            raise MeasurementError(f"the fb period from {first * 1e9:.3f} ns holds {count} clock edges, not {divide}")


def check_correction(late_ns, early_ns):
    """The first correction must oppose the error in both check runs.

    Both runs start from the same point, so any residual drift of the free-running loop
    moves their second error alike. Their difference removes it: the late run (fb early,
    DN first) must move later than the early run does.
    """
    if len(late_ns) < 2 or len(early_ns) < 2:
        raise MeasurementError("fewer than two phase errors in a check run")
    if not late_ns[0] < 0 < early_ns[0]:
        raise MeasurementError(f"the check runs start at {late_ns[0]:.3f} and {early_ns[0]:.3f} ns, "
                               "not either side of zero")
    late, early = late_ns[1] - late_ns[0], early_ns[1] - early_ns[0]
    if late <= early:
        raise MeasurementError(f"the late run moved by {late:+.3f} ns and the early run by {early:+.3f} ns, "
                               "a correction of the wrong sign")


def paired_runs(setting, behavioural, point, fit, prefix, signs, cycles, delay_ns, core=None,
                max_step_ns=MAX_STEP_NS, checked=False):
    """An alignment run, then one run a sign, side by side. Returns the runs, failures and their results.

    The source's edge is placed delay_ns ahead, so that ref_buf, where the error is read,
    lands exactly the step from the first fb edge.
    """
    release_s = RELEASE_NS * 1e-9
    stop = RELEASE_NS + 2e9 * N_DIVIDE / F_TARGET
    alignment = spice.finish(spice.start(*lock_task(setting, behavioural, point, fit, f"{prefix}align", stop + 100,
                                                    stop, True, core, max_step_ns)))
    columns = lock_columns(setting.folder / f"{prefix}align")
    check_preset(columns, point, f"{prefix}align")
    first_feedback = first_feedback_edge(columns, setting.vdd, release_s) * 1e9
    folder = prefix or "lock_"

    tasks = {}
    for sign, step in signs.items():
        first_reference = source_edge(first_feedback, step, delay_ns)
        tasks[sign] = lock_task(setting, behavioural, point, fit, f"{folder}{sign}", first_reference,
                                first_reference + (cycles - 0.5) * PERIOD_NS, False, core, max_step_ns)
    results = dict(zip(tasks, spice.finish_all([spice.start(*task) for task in tasks.values()])))

    runs, failures = {}, {}
    for sign, task in tasks.items():
        try:
            columns = lock_columns(task[1])
            check_preset(columns, point, f"{folder}{sign}")
            runs[sign] = analyse(columns, setting.vdd, signs[sign], release_s, cycles)
            if checked:
                feedbacks = rising_edges(columns["time"], columns["fb"], setting.vdd / 2)
                check_count(rising_edges(columns["time"], columns["clk"], setting.vdd / 2),
                            feedbacks[feedbacks > release_s], N_DIVIDE)
        except MeasurementError as error:
            failures[sign] = error
            runs.pop(sign, None)
            continue
        np.savetxt(task[1] / "phase_error.txt",
                   np.column_stack([np.arange(1, cycles + 1), runs[sign]["references"] * 1e9, runs[sign]["errors"]]),
                   header="cycle reference_ns phase_error_ns")
    if checked and not failures:
        try:
            check_correction(runs["late"]["errors"], runs["early"]["errors"])
        except MeasurementError as error:
            failures["late"] = failures["early"] = error
            runs.clear()
    return alignment, first_feedback, runs, failures, results


# -----------------------------------------------------------------------------
# Model agreement
# -----------------------------------------------------------------------------

def model_error(transistor_ns, model_ns, step_ns=STEP_NS):
    """Largest |model - transistor| phase error over the run as a share of the step (%), for each sign."""
    shares = {}
    for sign, errors in transistor_ns.items():
        errors = np.asarray(errors, float)
        predicted = np.asarray(model_ns.get(sign, ()), float)
        if predicted.shape != errors.shape or errors.size == 0 or not np.all(np.isfinite(predicted)):
            raise MeasurementError(f"the model gave {predicted.size} phase errors for {sign}, "
                                   f"against {errors.size} from the run")
        shares[sign] = 100 * float(np.max(np.abs(predicted - errors))) / step_ns
    return shares


def model_responses(setting, band, signs, cycles=CYCLES):
    """The model fitted to the blocks at this corner, on the band in use, and its phase steps (ns)."""
    try:
        parameters = block_fit.measure(setting, bands=[band])
        return parameters, {sign: np.asarray(loop_model.step_response(parameters, band, N_DIVIDE, None, step * 1e-9,
                                                                        cycles)) * 1e9
                            for sign, step in signs.items()}
    except loop_model.ModelError as error:
        raise MeasurementError(f"the model could not be fitted or run: {error}") from None


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def report_run(name, title, step, run, result, powered=True):
    print(f"# {title}: reference at the PFD {step:+.2f} ns from the first fb edge")
    for error in run["errors"]:
        print(f"phase_error_{name}_ns = {error:.4f}")
    if run["lock_cycle"] is None:
        print(f"{name}: no lock, the phase error ends at {run['errors'][-1]:.3f} ns", file=sys.stderr)
    else:
        print(f"lock_cycle_{name} = {run['lock_cycle']}")
    if powered and run["power"] is not None:
        print(f"power_{name}_mw = {run['power'] * 1e3:.3f}")
    print(f"vbp_peak_{name}_v = {run['vbp_peak']:.4f}")
    if run["ripple"] is not None:
        print(f"vbp_ripple_{name}_mv = {run['ripple'] * 1e3:.2f}")
    print(f"cpu_{name}_s = {result.cpu_s:.0f}")
    print(f"wall_{name}_s = {result.wall_s:.0f}")


def report_pair(prefix, signs, alignment, runs, failures, results):
    print(f"cpu_{prefix}align_s = {alignment.cpu_s:.0f}")
    for sign in signs:
        if sign in runs:
            # a settling run has no ring, converter or divider, so its supply power means nothing
            report_run(f"{prefix}{sign}", f"{prefix or 'lock_'}{sign}", signs[sign], runs[sign], results[sign],
                       prefix != "settle_")
    for sign, error in failures.items():
        print(f"{prefix or 'lock_'}{sign} failed: {error}", file=sys.stderr)
        print(f"cpu_{prefix}{sign}_s = {results[sign].cpu_s:.0f}")
        print(f"wall_{prefix}{sign}_s = {results[sign].wall_s:.0f}")


def largest_locked(runs, key):
    """The name and value of the largest figure among the runs that locked, or None."""
    found = {name: run[key] for name, run in runs.items() if run["lock_cycle"] is not None and run[key] is not None}
    if not found:
        return None
    name = max(found, key=found.get)
    return name, found[name]


def locked_figures(settling, locked_runs, stop):
    """The lock cycle, power, ripple and kick margin, each from the runs that the row assumes.

    settling holds the runs from the 3 ns step and locked_runs those that may give power
    and ripple once locked, both by run name.
    """
    if settling:
        name = max(settling, key=lambda name: settling[name]["vbp_peak"])
        print(f"# vbp_peak_v and kick_margin_v from {name}")
        print(f"vbp_peak_v = {settling[name]['vbp_peak']:.4f}")
        print(f"kick_margin_v = {stop - settling[name]['vbp_peak']:.4f}")
    cycle = later_cycle(settling) if len(settling) == len(SIGNS) else None
    if cycle is not None:
        print(f"# lock_cycle from {' and '.join(settling)}")
        print(f"lock_cycle = {cycle}")
    for key, figure, digits in (("power", "power_mw", 3), ("ripple", "vbp_ripple_mv", 2)):
        found = largest_locked(locked_runs, key)
        if found:
            print(f"# {figure} from {found[0]}, which locked")
            print(f"{figure} = {found[1] * 1e3:.{digits}f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Lock runs of the whole loop from preset codes")
    parser.add_argument("--behavioural", default="", help="blocks swapped for their models, comma separated")
    parser.add_argument("--fit", default="", help="F0,V0,KVCO of the behavioural ring in place of a fit to the transistors")
    parser.add_argument("--whole", action="store_true",
                        help="one 40-cycle run of the whole loop a sign in place of the two-run fallback")
    options = parser.parse_args(arguments)
    behavioural = tuple(block for block in options.behavioural.split(",") if block)
    try:
        setting = spice.Setting()
        fallback = not options.whole
        if fallback and behavioural:
            raise MeasurementError("the fallback fits its own oscillator model, so --behavioural needs --whole")
        fit = None
        if options.fit:
            fit = dict(zip(("f0", "v0", "kvco"), map(float, options.fit.split(","))))
        elif "ring" in behavioural:
            transistor = operating_point(Oscillator(setting), setting.vdd)
            fit = fitted_oscillator(Oscillator(setting), transistor["band"], transistor["vctrl"])
        oscillator = Oscillator(setting, behavioural, fit)
        point = operating_point(oscillator, setting.vdd)
        search_runs, search_cpu = oscillator.runs, oscillator.cpu_s
        stop, stopped = stop_point(lambda values: oscillator.running(point["band"], point["vbn"], values),
                                   point["vbp"], min(setting.vdd, point["vbp"] + STOP_SPAN_V))
        stop_runs, stop_cpu = oscillator.runs - search_runs, oscillator.cpu_s - search_cpu
        delay, delay_cpu = reference_delay(setting, behavioural)
        if fallback:
            kicked = oscillator.points([(point["band"], point["vctrl"], current) for current in (-INJECT_A, INJECT_A)])
            moved = oscillator.points([(point["band"], point["vctrl"] + delta) for delta in (-0.02, 0.02)])
            model = oscillator_plane(point, kicked, moved)
            cvbn, cvbp, load_cpu = ring_load(setting, point)
            model.update(vstop=stop, cvbn=cvbn, cvbp=cvbp)
            # the settling and check runs share nothing, so both pairs run at once
            with ThreadPoolExecutor(max_workers=2) as pool:
                settling = pool.submit(paired_runs, setting, (), point, None, "settle_", SIGNS, CYCLES, delay,
                                       settle_core_text(model), SETTLE_MAX_STEP_NS)
                checking = pool.submit(paired_runs, setting, (), point, None, "check_", CHECK_SIGNS, CHECK_CYCLES,
                                       delay, checked=True)
                settle, check = settling.result(), checking.result()
            pairs = {"settle_": (SIGNS, settle), "check_": (CHECK_SIGNS, check)}
        else:
            pairs = {"": (SIGNS, paired_runs(setting, behavioural, point, fit, "", SIGNS, CYCLES, delay))}
    except MeasurementError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    if fallback:
        print(f"# lock runs at {setting.corner}, two-run fallback, N = {N_DIVIDE}")
    else:
        kind = "behavioural " + "+".join(behavioural) if behavioural else "transistors"
        print(f"# lock runs at {setting.corner} on {kind}, N = {N_DIVIDE}")
    print(f"band = {point['band']}")
    print(f"vctrl_v = {point['vctrl']:.4f}")
    print(f"vbp_v = {point['vbp']:.4f}")
    print(f"vbn_v = {point['vbn']:.4f}")
    print(f"f_free_mhz = {point['f'] / 1e6:.3f}")
    print(f"search_runs = {search_runs}")
    print(f"cpu_search_s = {search_cpu:.0f}")
    print(f"stop_runs = {stop_runs}")
    print(f"cpu_stop_s = {stop_cpu:.0f}")
    print("# reference source to ref_buf, taken off the placed edge so that the step lands at the PFD")
    print(f"ref_delay_ns = {delay:.4f}")
    print(f"cpu_ref_delay_s = {delay_cpu:.0f}")
    if fallback:
        print("# two-run fallback: settling runs with the oscillator and divider as a model fitted at this corner,")
        print("# then ten reference cycles on transistors alone started inside the lock window")
        print(f"oscillator_f0_mhz = {model['f0'] / 1e6:.3f}")
        print(f"oscillator_kvbn_mhz_per_v = {model['kvbn'] / 1e6:.1f}")
        print(f"oscillator_kvbp_mhz_per_v = {model['kvbp'] / 1e6:.1f}")
        print(f"ring_load_vbn_ff = {cvbn * 1e15:.1f}")
        print(f"ring_load_vbp_ff = {cvbp * 1e15:.1f}")
        print(f"cpu_load_s = {load_cpu:.0f}")
    if stopped:
        print(f"vbp_stop_v = {stop:.4f}")
    else:
        print(f"# the ring still runs at VBP = {stop:.3f} V, so the stop point lies above it")
        print(f"vbp_stop_above_v = {stop:.4f}")
    longest = [oscillator.longest_s]
    failed = False
    for prefix, (signs, (alignment, first_feedback, runs, failures, results)) in pairs.items():
        print(f"first_fb_{prefix}ns = {first_feedback:.3f}")
        report_pair(prefix, signs, alignment, runs, failures, results)
        longest += [alignment.cpu_s] + [result.cpu_s for result in results.values()]
        failed = failed or bool(failures)

    named = {prefix: {f"{prefix or 'lock_'}{sign}": run for sign, run in pair[1][2].items()}
             for prefix, pair in pairs.items()}
    if not failed:
        if fallback:
            locked_figures(named["settle_"], named["check_"], stop)
        else:
            locked_figures(named[""], named[""], stop)
    print(f"cpu_max_s = {max(longest):.0f}")

    # the model last, so that the runs' own figures are printed even if its fit fails
    compared = pairs["settle_" if fallback else ""][1][2] if not behavioural else {}
    if len(compared) == len(SIGNS):
        try:
            before = spice.cpu_seconds()
            _, predicted = model_responses(setting, point["band"], SIGNS)
            model_cpu = spice.cpu_seconds() - before
            shares = model_error({sign: run["errors"] for sign, run in compared.items()}, predicted)
        except MeasurementError as error:
            print(f"loop bench failed: {error}", file=sys.stderr)
            return 1
        source = "settling runs" if fallback else "lock runs"
        print(f"# model fitted at {setting.corner} on band {point['band']}, against the {source}")
        for sign in SIGNS:
            for error in predicted[sign]:
                print(f"model_phase_error_{sign}_ns = {error:.4f}")
            print(f"model_error_{sign}_pct = {shares[sign]:.1f}")
        print(f"model_error_pct = {max(shares.values()):.1f}")
        print(f"cpu_model_s = {model_cpu:.0f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
