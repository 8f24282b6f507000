# =============================================================================
# loop.py  Closed-loop lock runs of the whole PLL
# =============================================================================

import argparse
import contextlib
import copy
import heapq
import itertools
import math
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import fit as block_fit
from . import model as loop_model
from . import modelbench, spice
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
COUNT_NS           = 80.0
MAX_STEP_NS        = 1e9 / F_TARGET / 50
TOLERANCE          = 0.002
VCTRL_LOW_V        = 0.45
VCTRL_HEADROOM_V   = 0.75
BRACKET_V          = 0.1
SECANT_STEPS       = 4
STOP_SPAN_V        = 0.5
STOP_RESOLUTION_V  = 0.005
INJECT_A           = 50e-6
# the transistor band's check chain and whole pair and a band's settling pair
JOBS               = 6
# decks kept going whatever the machine's load where SBPLL_SLOTS counts its cores (CI):
# the check chain, the whole pair and a band's runs. The loop benches start late in
# the sign-off run, and with one free deck their serial chains waited behind the deck
# benches queued after them
FREE_DECKS         = 3
JOBS_VARIABLE      = "SBPLL_LOOP_JOBS"
CHECK_STEP_NS      = 0.2
# the late and early check runs are read for their first correction alone, and the held
# run gives power and ripple over its last ten cycles
CHECK_CYCLES       = {"late": 3, "early": 3, "held": 11}
WHOLE_CYCLES       = 12
SETTLE_MAX_STEP_NS = 0.1
PRESET_TOLERANCE_V = 0.005
TABLE_ABOVE        = 6
TABLE_BELOW        = 3
VCTRL_STEPS_V      = (-0.05, -0.025, 0.025, 0.05)
FORCE_OHM          = 10
FREE_OHM           = 1e12
DRIFT_MAX_PS       = 10.0
DRIFT_PERIODS      = 2
TRIM_STEPS         = 3
CORRECTION_SHARE   = 0.5
BLOCKS = ("pfd", "lockdet", "cp1", "cp2", "lpf", "biasgen", "vbuf", "ring", "d2s", "outbuf", "divider", "dutymon")

# a step of +3 ns puts the reference 3 ns after the first fb edge
SIGNS = {"late": STEP_NS, "early": -STEP_NS}
# the held run starts on the fb edge and gives power and ripple in lock
CHECK_SIGNS = {"late": CHECK_STEP_NS, "early": -CHECK_STEP_NS, "held": 0.0}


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
    lines = [f".include {spice.ROOT / 'spice' / 'behavioural.spice'}"] if behavioural else []
    if "ring" in behavioural:
        if fit is None:
            raise MeasurementError("the behavioural ring needs a fit")
        parameters = dict(parameters, fit_f0=fit["f0"], fit_v0=fit["v0"], fit_kvco=fit["kvco"])
    return spice.setup_text(setting, parameters, lines, [options] if options else [])


# -----------------------------------------------------------------------------
# Simulation slots
# -----------------------------------------------------------------------------

def job_count(environment=None, variable=JOBS_VARIABLE, most=JOBS):
    """How many ngspice runs a bench may keep going at once, most unless lowered by variable."""
    environment = os.environ if environment is None else environment
    text = environment.get(variable, str(most))
    try:
        count = int(text)
    except ValueError:
        raise MeasurementError(f"{variable} = {text!r} is not a count") from None
    if not 1 <= count <= most:
        raise MeasurementError(f"{variable} = {count} is outside 1 to {most}")
    return count


class Slots:
    """At most count ngspice runs at once, over every thread of the bench.

    A waiting run of a lower rank starts first, so that the runs on which the most others
    wait take the cores ahead of those that can wait; runs of one rank start in turn.
    """

    def __init__(self, count=JOBS):
        self.limit(count)

    def limit(self, count):
        self.count = count
        self.free = count
        self.waiting = []
        self.tickets = itertools.count()
        self.condition = threading.Condition()

    @contextlib.contextmanager
    def seat(self, rank):
        with self.condition:
            ticket = (rank, next(self.tickets))
            heapq.heappush(self.waiting, ticket)
            self.condition.wait_for(lambda: self.free > 0 and self.waiting[0] == ticket)
            heapq.heappop(self.waiting)
            self.free -= 1
            self.condition.notify_all()
        try:
            yield
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()

    def one(self, task, rank):
        with self.seat(rank):
            return spice.finish(spice.start(*task))

    def run(self, tasks):
        """Results in the order of the tasks, at the calling thread's rank. Every run ends before
        the first failure is raised."""
        rank = current_rank()
        with ThreadPoolExecutor(max_workers=max(1, len(tasks))) as pool:
            futures = [pool.submit(self.one, task, rank) for task in tasks]
        return spice.gather([future.result for future in futures])


# ranks of the runs: the check chain is the longest serial chain of the transistor band, the
# whole pair the next, then the oscillator runs and settling pairs, and the model's fit last
RANK_CHECK, RANK_WHOLE, RANK_BAND, RANK_FIT = range(4)
_rank = threading.local()


def current_rank():
    return getattr(_rank, "value", RANK_BAND)


def ranked(rank, function, *arguments):
    """Call function with its runs at rank, in this thread (for a pool's worker)."""
    before = current_rank()
    _rank.value = rank
    try:
        return function(*arguments)
    finally:
        _rank.value = before


slots = Slots()


# -----------------------------------------------------------------------------
# Oscillator runs
# -----------------------------------------------------------------------------

def oscillator_task(setting, behavioural, fit, band, vctrl, inject, name, vbp=None, stop_ns=OSCILLATION_NS):
    """One oscillator run, with VBP held at vbp through FORCE_OHM where given."""
    forced = {"vforce": 0, "rforce": FREE_OHM} if vbp is None else {"vforce": f"{vbp:.6f}", "rforce": FORCE_OHM}
    parameters = {"band": band, "vc": f"{vctrl:.6f}", "inject": inject, **forced, "tstop": f"{stop_ns}n",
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
    """Oscillator runs at one corner, each in its own folder, with their CPU time.

    Threads may share one: each call takes its own run numbers. prefix keeps the folders of
    two oscillators in one band apart.
    """

    def __init__(self, setting, behavioural=(), fit=None, prefix=""):
        self.setting, self.behavioural, self.fit, self.prefix = setting, behavioural, fit, prefix
        self.runs = 0
        self.cpu_s = 0.0
        self.longest_s = 0.0
        self.numbers = itertools.count()
        self.lock = threading.Lock()

    def names(self, count):
        with self.lock:
            return [f"{self.prefix}run{next(self.numbers)}" for _ in range(count)]

    def run(self, tasks):
        results = slots.run(tasks)
        with self.lock:
            for result in results:
                self.cpu_s += result.cpu_s
                self.longest_s = max(self.longest_s, result.cpu_s)
                self.runs += 1

    def runs_at(self, requests, stop_ns=OSCILLATION_NS):
        """Each request is a band and a VCTRL, and may add a test current into VBP and a held VBP.

        Returns each run's point and its folder.
        """
        requests = [tuple(request) + (0.0, None)[len(request) - 2:] for request in requests]
        tasks = [oscillator_task(self.setting, self.behavioural, self.fit, band, vctrl, inject, name, vbp, stop_ns)
                 for name, (band, vctrl, inject, vbp) in zip(self.names(len(requests)), requests)]
        self.run(tasks)
        return [oscillator_point(task[1], request[1]) for task, request in zip(tasks, requests)], \
            [task[1] for task in tasks]

    def points(self, requests, stop_ns=OSCILLATION_NS):
        return self.runs_at(requests, stop_ns)[0]

    def point(self, band, vctrl, inject=0.0):
        return self.points([(band, vctrl, inject)])[0]

    def running(self, band, vbn, vbps):
        """Whether the converter still toggles with VBN held and VBP at each value."""
        tasks = []
        for name, vbp in zip(self.names(len(vbps)), vbps):
            parameters = {"band": band, "vbn": f"{vbn:.6f}", "vbp": f"{vbp:.6f}", "tstop": f"{OSCILLATION_NS}n",
                          "tmax": f"{MAX_STEP_NS:.4f}n"}
            files = {"ring_stop_setup.spice": setup_text(self.setting, self.behavioural, parameters, self.fit)}
            deck = swap_blocks(spice.bench_deck("ring_stop"), self.behavioural, once=False)
            tasks.append((deck, self.setting.folder / "ring_stop" / name, "ring_stop", files))
        self.run(tasks)
        return [toggles(task[1] / "ring_stop.txt", self.setting.vdd) for task in tasks]


def converter_delay(path):
    """Median delay from the ring's differential crossing to the converter's next rising edge (s).

    The converter may invert, so the crossing is taken in either direction.
    """
    columns = read_columns(path, ("v(outp)-v(outn)", "v(clk)"))
    time, differential, clock = columns["time"], columns["v(outp)-v(outn)"], columns["v(clk)"]
    settled = time > time[-1] / 2
    middle = (np.max(clock[settled]) + np.min(clock[settled])) / 2
    crossings = np.sort(np.concatenate([rising_edges(time, differential, 0.0), rising_edges(time, -differential, 0.0)]))
    edges = rising_edges(time, clock, middle)
    edges = edges[edges > time[-1] / 2]
    if crossings.size < 2 or edges.size < 3:
        raise MeasurementError(f"{path} holds {edges.size} converter edges and {crossings.size} ring crossings")
    before = np.searchsorted(crossings, edges) - 1
    if np.any(before < 0):
        raise MeasurementError(f"{path} has a converter edge before the ring's first crossing")
    return float(np.median(edges - crossings[before]))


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
    low, high = VCTRL_LOW_V, vdd - VCTRL_HEADROOM_V
    middle = (low + high) / 2
    band, start = choose_band(lambda bands: oscillator.points([(band, middle) for band in bands]), target)
    return band_point(oscillator, band, start, vdd, target)


def band_point(oscillator, band, start, vdd, target=F_TARGET):
    """The VCTRL at which one band gives the target, bracketed from a point measured in that band."""
    measure = lambda vctrl: oscillator.point(band, vctrl)
    fast, slow = bracket(measure, start, target, BRACKET_V, VCTRL_LOW_V, vdd - VCTRL_HEADROOM_V)
    return dict(secant_search(measure, fast, slow, target), band=band)


# -----------------------------------------------------------------------------
# Bands that the search keeps
# -----------------------------------------------------------------------------

def preset_voltage(setting):
    """VCTRL with preset high and biasgen as its load, from the model fit's own deck (V), and its CPU time."""
    return block_fit.preset_voltage(setting, slots.run)


def preset_counts(points, divide=N_DIVIDE):
    """Divider edges that each band gives over the search's count, from its frequency at the preset."""
    if len(points) != BANDS:
        raise MeasurementError(f"the search needs {BANDS} bands at the preset, not {len(points)}")
    stopped = [band for band, point in enumerate(points) if point is None]
    if stopped:
        raise MeasurementError(f"band {', '.join(map(str, stopped))} does not oscillate at the preset")
    return [modelbench.COUNT_CYCLES * point["f"] / (divide * F_REF) for point in points]


def searched_bands(counts):
    """Every band that the controller's search can keep from these counts, lowest first."""
    try:
        return sorted(modelbench.search_choices(counts))
    except loop_model.ModelError as error:
        raise MeasurementError(f"the search's bands can't be read: {error}") from None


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
              max_step_ns=MAX_STEP_NS, pumping=True):
    parameters = {"band": point["band"], "divide": N_DIVIDE, "vctrl0": f"{point['vctrl']:.6f}",
                  "vbp0": f"{point['vbp']:.6f}", "vbn0": f"{point['vbn']:.6f}", "release": f"{RELEASE_NS}n",
                  "tref": f"{first_reference_ns:.4f}n", "tstop": f"{stop_ns:.4f}n", "tmax": f"{max_step_ns:.4f}n",
                  "aligning": int(aligning), "pumping": int(pumping)}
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
    result = slots.run([(deck, setting.folder / "ref_delay", "ref_delay", files)])[0]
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
    result = slots.run([(spice.bench_deck("ring_load"), setting.folder / "ring_load", "ring_load", files)])[0]
    values = spice.parse(result.log, ("cvbn_f", "cvbp_f"))
    if not all(0 < value < 1e-10 for value in values.values()):
        raise MeasurementError(f"the ring's load on its bias nodes reads {values}")
    return values["cvbn_f"], values["cvbp_f"], result.cpu_s


def table_voltages(vbp, stop, above=TABLE_ABOVE, below=TABLE_BELOW):
    """VBP values at which the ring is run with VBP held, in equal steps from below the lock point up to the stop."""
    step = (stop - vbp) / above
    if not step > 0:
        raise MeasurementError(f"the stop point {stop:.4f} V does not lie above the lock point's VBP {vbp:.4f} V")
    return [vbp + index * step for index in range(-below, above + 1) if index != 0]


def vbp_table(point, held):
    """(VBP, f) rows of the ring at the lock point's VCTRL, rising in VBP.

    held are the runs with VBP held, None where the ring stopped. A stop above the lock
    point ends the table there, and one below it or too few rows either side fail.
    """
    rows = [(point["vbp"], point["f"])]
    for run in held:
        if run is None:
            continue
        rows.append((run["vbp"], run["f"]))
    rows.sort()
    values = np.array(rows, float)
    if not np.all(np.isfinite(values)) or np.any(values[:, 1] <= 0):
        raise MeasurementError("the oscillator table holds a missing or garbled frequency")
    if np.any(np.diff(values[:, 0]) < 1e-3):
        raise MeasurementError("two runs of the oscillator table sit within 1 mV of VBP")
    stopped = [index for index, run in enumerate(held) if run is None]
    if stopped and min(stopped) < len(held) - len(stopped):
        raise MeasurementError("the ring stops at a held VBP below one at which it runs")
    below = np.count_nonzero(values[:, 0] < point["vbp"])
    above = np.count_nonzero(values[:, 0] > point["vbp"])
    if below < 1 or above < 2:
        raise MeasurementError(f"the oscillator table holds {below} rows below the lock point and {above} above")
    return values


def vbn_table(point, moved, table):
    """(VBN, f change) rows: what the runs at other VCTRL add to the VBP table's frequency.

    moved are free runs at VCTRL either side of the lock point, where VBN and VBP both move.
    The frequency is taken as the VBP table plus a part in VBN alone, zero at the lock point.
    """
    if None in moved:
        raise MeasurementError("the oscillator stops near its operating point")
    rows = [(point["vbn"], 0.0)]
    for run in moved:
        rows.append((run["vbn"], run["f"] - float(np.interp(run["vbp"], table[:, 0], table[:, 1]))))
    rows.sort()
    values = np.array(rows, float)
    if not np.all(np.isfinite(values)) or np.any(np.diff(values[:, 0]) < 1e-4):
        raise MeasurementError("VCTRL does not move VBN between the oscillator runs")
    return values


def frequency(table, vbn_rows, vbn, vbp):
    """The settling oscillator's frequency, as ngspice's pwl gives it (straight on past either end)."""
    return extend(table, vbp) + extend(vbn_rows, vbn)


def extend(rows, value):
    """Linear interpolation in rows, carried on past either end along the end segment."""
    x, y = rows[:, 0], rows[:, 1]
    if value < x[0]:
        return float(y[0] + (y[1] - y[0]) / (x[1] - x[0]) * (value - x[0]))
    if value > x[-1]:
        return float(y[-1] + (y[-1] - y[-2]) / (x[-1] - x[-2]) * (value - x[-1]))
    return float(np.interp(value, x, y))


def pwl_text(node, rows, scale=1e-9):
    return f"pwl(v({node}), " + ", ".join(f"{x:.6f}, {y * scale:.6f}" for x, y in rows) + ")"


def settle_core_text(table, vbn_rows, stop, cvbn, cvbp, delay):
    """The analog top with the ring, converter, output path and divider replaced by the tabled oscillator."""
    text = (spice.ROOT / "spice" / "sbpll_core.spice").read_text()
    text, count = re.subn(r"(?m)^x\w+\s.*\sring\s*$",
                          f"xoscillator vdd vss vbn vbp div_rst fb ghz oscillator_model n={N_DIVIDE} "
                          f"vstop={stop:.6f} cvbn={cvbn:.6g} cvbp={cvbp:.6g} delay={delay:.6g}\n"
                          f"bghz ghz vss v={pwl_text('vbp', table)}\n+ +{pwl_text('vbn', vbn_rows)}", text)
    if count != 1:
        raise MeasurementError(f"the core instantiates ring {count} times, not once")
    for block in ("d2s", "outbuf", "divider", "dutymon"):
        text, count = re.subn(rf"(?m)^x\w+\s.*\s{block}\s*\n", "", text)
        if count != 1:
            raise MeasurementError(f"the core instantiates {block} {count} times, not once")
    bleed = "\n".join(f"rbleed_{net} {net} vss 1meg" for net in ("outp", "outn", "clk", "clk_out", "duty_lo", "duty_hi"))
    return text.replace(".ends sbpll_core", f"* nets left without a driver\n{bleed}\n.ends sbpll_core")


# -----------------------------------------------------------------------------
# Settled start of the check runs
# -----------------------------------------------------------------------------

def drift_task(setting, point, name):
    """The whole transistor loop from the preset with its pumps off, for DRIFT_PERIODS fb periods."""
    stop = RELEASE_NS + (DRIFT_PERIODS + 1.5) * PERIOD_NS
    return lock_task(setting, (), point, None, name, stop + 100, stop, False, pumping=False)


def drift(time, feedback, vdd, release_s, periods=DRIFT_PERIODS):
    """fb's mean period less the reference period over the first periods after release (ps a cycle)."""
    edges = rising_edges(time, feedback, vdd / 2)
    edges = edges[edges > release_s]
    if edges.size < periods + 1:
        raise MeasurementError(f"the free loop gave {edges.size} fb edges after release, not {periods + 1}")
    return float((edges[periods] - edges[0]) / periods - 1 / F_REF) * 1e12


def trim(measure, vctrl, slope, limit_ps=DRIFT_MAX_PS, steps=TRIM_STEPS):
    """VCTRL at which the free loop drifts by less than limit_ps a cycle, by secant steps.

    measure(vctrl) gives the drift (ps a cycle) and slope its first estimate of gain (ps
    a cycle per volt). Returns the VCTRL, its drift and every (VCTRL, drift) tried.
    """
    tried = []
    for _ in range(steps):
        value = measure(vctrl)
        if not math.isfinite(value):
            raise MeasurementError(f"the free loop's drift at VCTRL {vctrl:.4f} V reads {value}")
        tried.append((vctrl, value))
        if abs(value) < limit_ps:
            return vctrl, value, tried
        if len(tried) > 1 and tried[-1][1] != tried[-2][1]:
            slope = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
        if not slope > 0:
            raise MeasurementError(f"the free loop's drift does not rise with VCTRL (slope {slope:.4g} ps/V)")
        vctrl -= value / slope
    raise MeasurementError(f"the free loop still drifts by {tried[-1][1]:+.1f} ps a cycle at VCTRL "
                           f"{tried[-1][0]:.5f} V after {steps} runs")


def drift_slope(moved):
    """Drift's gain in VCTRL (ps a cycle per volt) from the free runs either side of the lock point."""
    low, high = min(moved, key=lambda run: run["vctrl"]), max(moved, key=lambda run: run["vctrl"])
    # a slower ring makes a longer fb period, so the drift rises as f falls
    return -N_DIVIDE * (1 / high["f"] - 1 / low["f"]) / (low["vctrl"] - high["vctrl"]) * 1e12


def moved_point(point, moved, vctrl):
    """The preset at another VCTRL, with VBP and VBN read off the free runs."""
    runs = sorted(moved + [point], key=lambda run: run["vctrl"])
    along = [run["vctrl"] for run in runs]
    return dict(point, vctrl=vctrl, vbp=float(np.interp(vctrl, along, [run["vbp"] for run in runs])),
                vbn=float(np.interp(vctrl, along, [run["vbn"] for run in runs])))


def settled_point(setting, point, moved):
    """The preset at which the free transistor loop drifts by less than DRIFT_MAX_PS a cycle."""
    release_s = RELEASE_NS * 1e-9
    results = []

    def measure(vctrl):
        trial = moved_point(point, moved, vctrl)
        task = drift_task(setting, trial, f"drift{len(results)}")
        results.append(slots.run([task])[0])
        columns = lock_columns(task[1])
        check_preset(columns, trial, task[1].name)
        return drift(columns["time"], columns["fb"], setting.vdd, release_s)

    vctrl, value, tried = trim(measure, point["vctrl"], drift_slope(moved))
    return moved_point(point, moved, vctrl), value, tried, results


def check_count(clock_edges, feedback_edges, divide):
    """Every fb period must hold exactly N rising edges of the oscillator's clock."""
    clock_edges, feedback_edges = np.asarray(clock_edges, float), np.asarray(feedback_edges, float)
    if feedback_edges.size < 2:
        raise MeasurementError("fewer than two fb edges to count between")
    for first, second in zip(feedback_edges[:-1], feedback_edges[1:]):
        count = np.count_nonzero((clock_edges >= first) & (clock_edges < second))
        if count != divide:
            raise MeasurementError(f"the fb period from {first * 1e9:.3f} ns holds {count} clock edges, not {divide}")


def check_moves(late_ns, early_ns):
    """How much later the late run moves in its first cycle than the early run, and their starting gap (ns).

    Both runs start from the same settled point, so a drift that both share cancels in the
    difference.
    """
    if len(late_ns) < 2 or len(early_ns) < 2:
        raise MeasurementError("fewer than two phase errors in a check run")
    if not late_ns[0] < 0 < early_ns[0]:
        raise MeasurementError(f"the check runs start at {late_ns[0]:.3f} and {early_ns[0]:.3f} ns, "
                               "not either side of zero")
    return (late_ns[1] - late_ns[0]) - (early_ns[1] - early_ns[0]), early_ns[0] - late_ns[0]


def check_correction(late_ns, early_ns, a, share=CORRECTION_SHARE):
    """The check runs' correction must be at least share a of their starting gap.

    A loop whose proportional path has lost its kick corrects by the integral path's b
    alone, an order below a. Returns the correction and its least value (ns).
    """
    moved, gap = check_moves(late_ns, early_ns)
    if not (math.isfinite(a) and a > 0):
        raise MeasurementError(f"the model's proportional gain a = {a} is no positive number")
    least = share * a * gap
    if not moved >= least:
        raise MeasurementError(f"the check runs corrected by {moved:+.4f} ns against at least {least:.4f} ns "
                               f"({share} of a = {a:.4f} times their gap)")
    return moved, least


def paired_runs(setting, behavioural, point, fit, prefix, signs, cycles, delay_ns, core=None,
                max_step_ns=MAX_STEP_NS, checked=False):
    """An alignment run, then one run a sign, side by side. Returns the runs, failures and their results.

    The source's edge is placed delay_ns ahead, so that ref_buf, where the error is read,
    lands exactly the step from the first fb edge. cycles is a count, or a count for each sign.
    """
    lengths = cycles if isinstance(cycles, dict) else {sign: cycles for sign in signs}
    release_s = RELEASE_NS * 1e-9
    stop = RELEASE_NS + 2e9 * N_DIVIDE / F_TARGET
    alignment = slots.run([lock_task(setting, behavioural, point, fit, f"{prefix}align", stop + 100, stop, True, core,
                                     max_step_ns)])[0]
    columns = lock_columns(setting.folder / f"{prefix}align")
    check_preset(columns, point, f"{prefix}align")
    first_feedback = first_feedback_edge(columns, setting.vdd, release_s) * 1e9
    folder = prefix or "lock_"

    tasks = {}
    for sign, step in signs.items():
        first_reference = source_edge(first_feedback, step, delay_ns)
        tasks[sign] = lock_task(setting, behavioural, point, fit, f"{folder}{sign}", first_reference,
                                first_reference + (lengths[sign] - 0.5) * PERIOD_NS, False, core, max_step_ns)
    # the longest run asks for its seat first, so that a short one waits where seats are few
    longest = sorted(tasks, key=lambda sign: -lengths[sign])
    results = dict(zip(longest, slots.run([tasks[sign] for sign in longest])))

    runs, failures = {}, {}
    for sign, task in tasks.items():
        try:
            columns = lock_columns(task[1])
            check_preset(columns, point, f"{folder}{sign}")
            runs[sign] = analyse(columns, setting.vdd, signs[sign], release_s, lengths[sign])
            if checked:
                feedbacks = rising_edges(columns["time"], columns["fb"], setting.vdd / 2)
                check_count(rising_edges(columns["time"], columns["clk"], setting.vdd / 2),
                            feedbacks[feedbacks > release_s], N_DIVIDE)
        except MeasurementError as error:
            failures[sign] = error
            runs.pop(sign, None)
            continue
        np.savetxt(task[1] / "phase_error.txt",
                   np.column_stack([np.arange(1, lengths[sign] + 1), runs[sign]["references"] * 1e9,
                                    runs[sign]["errors"]]),
                   header="cycle reference_ns phase_error_ns")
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


def fit_model(setting, bands):
    """The model fitted to the blocks at this corner, on the bands in use, and the CPU time of its runs."""
    cpu = []

    def run(tasks):
        results = slots.run(tasks)
        cpu.extend(result.cpu_s for result in results)
        return results

    try:
        return block_fit.measure(setting, bands=bands, run=run), sum(cpu)
    except loop_model.ModelError as error:
        raise MeasurementError(f"the model could not be fitted: {error}") from None


def model_responses(parameters, band, signs, cycles=CYCLES):
    """The fitted model's phase steps (ns) in one band, and its a there."""
    try:
        a, _ = loop_model.loop_gains(parameters, band, N_DIVIDE)
        return {sign: np.asarray(loop_model.step_response(parameters, band, N_DIVIDE, None, step * 1e-9, cycles)) * 1e9
                for sign, step in signs.items()}, a
    except loop_model.ModelError as error:
        raise MeasurementError(f"the model could not be run in band {band}: {error}") from None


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


def locked_figures(settling, locked_runs, stop, peaked=None):
    """The lock cycle, power, ripple and kick margin, each from the runs that the row assumes.

    settling holds the runs from the 3 ns step, peaked those whose VBP peak counts
    (settling where None) and locked_runs those that may give power and ripple once
    locked, all by run name. Returns each printed figure as (value, text, source).
    """
    figures = {}
    peaked = settling if peaked is None else peaked
    if peaked:
        name = max(peaked, key=lambda name: peaked[name]["vbp_peak"])
        peak_v = peaked[name]["vbp_peak"]
        figures["vbp_peak_v"] = (peak_v, f"{peak_v:.4f}", name)
        figures["kick_margin_v"] = (stop - peak_v, f"{stop - peak_v:.4f}", name)
        print(f"# vbp_peak_v and kick_margin_v from {name}")
        print(f"vbp_peak_v = {peak_v:.4f}")
        print(f"kick_margin_v = {stop - peak_v:.4f}")
    cycle = later_cycle(settling) if len(settling) == len(SIGNS) else None
    if cycle is not None:
        figures["lock_cycle"] = (cycle, f"{cycle}", " and ".join(settling))
        print(f"# lock_cycle from {' and '.join(settling)}")
        print(f"lock_cycle = {cycle}")
    for key, figure, digits in (("power", "power_mw", 3), ("ripple", "vbp_ripple_mv", 2)):
        found = largest_locked(locked_runs, key)
        if found:
            figures[figure] = (found[1] * 1e3, f"{found[1] * 1e3:.{digits}f}", f"{found[0]}, which locked")
            print(f"# {figure} from {found[0]}, which locked")
            print(f"{figure} = {found[1] * 1e3:.{digits}f}")
    return figures


def moved_runs(oscillator, point):
    """Free runs at VCTRL either side of the lock point and at the point itself, with their folders.

    The check runs' drift trim reads the ones either side, and the settling oscillator all.
    """
    points, folders = oscillator.runs_at([(point["band"], point["vctrl"] + step) for step in VCTRL_STEPS_V] +
                                         [(point["band"], point["vctrl"])])
    if points[-1] is None:
        raise MeasurementError("the oscillator stops at its operating point")
    return {"moved": points[:-1], "converter_s": converter_delay(folders[-1] / "oscillator.txt")}


def settle_oscillator(setting, oscillator, point, stop, divider, moving):
    """The settling oscillator's tables and the ring's load, from runs at this corner.

    divider is the divider's delay (s) and its CPU time, which every band shares, and moving
    what moved_runs gives.
    """
    band, vctrl = point["band"], point["vctrl"]
    voltages = table_voltages(point["vbp"], stop)
    with ThreadPoolExecutor(max_workers=1) as pool:
        loading = pool.submit(ranked, current_rank(), ring_load, setting, point)
        held = oscillator.points([(band, vctrl, 0.0, vbp) for vbp in voltages])
        cvbn, cvbp, load_cpu = loading.result()
    table = vbp_table(point, held)
    moved = moving["moved"]
    return {"table": table, "vbn": vbn_table(point, moved, table), "moved": moved, "cvbn": cvbn, "cvbp": cvbp,
            "load_cpu": load_cpu, "held": held, "converter_s": moving["converter_s"], "divider_s": divider[0],
            "divider_cpu": divider[1]}


def divider_delay(setting):
    """The divider's delay from its clock to fb at this corner, from the model fit's own deck (s)."""
    result = slots.run([block_fit.divider_task(setting, setting.folder / "divider")])[0]
    return block_fit.parse_divider(setting.folder / "divider" / "divider.txt", setting.vdd), result.cpu_s


def settle_core(oscillator_model, stop):
    """The analog top of the settling runs, with the oscillator's tables."""
    return settle_core_text(oscillator_model["table"], oscillator_model["vbn"], stop, oscillator_model["cvbn"],
                            oscillator_model["cvbp"], oscillator_model["converter_s"] + oscillator_model["divider_s"])


def checking(setting, point, moving, delay):
    """The drift trim and the check pairs from the settled loop, or the MeasurementError that
    stopped them, so that a check that can't start fails alone and the other pairs still print.

    moving is the future of the band's moved_runs.
    """
    try:
        settled, value, tried, results = settled_point(setting, point, moving.result()["moved"])
    except MeasurementError as error:
        return error
    return settled, value, tried, results, paired_runs(setting, (), settled, None, "check_", CHECK_SIGNS,
                                                       CHECK_CYCLES, delay, checked=True)


def print_search(preset, preset_cpu, counts, bands, divide=N_DIVIDE):
    print(f"# the search's counts over {modelbench.COUNT_CYCLES} reference cycles at the preset, N = {divide}")
    print(f"preset_vctrl_v = {preset:.4f}")
    print(f"cpu_preset_s = {preset_cpu:.0f}")
    for band, count in enumerate(counts):
        print(f"preset_count_b{band} = {count:.2f}")
    print(f"# the search can keep band {' or '.join(map(str, bands))}, and each is run")
    print(f"search_bands = {len(bands)}")


def print_point(point, search_runs, search_cpu, stop_runs, stop_cpu, stop, stopped):
    print(f"vctrl_v = {point['vctrl']:.4f}")
    print(f"vbp_v = {point['vbp']:.4f}")
    print(f"vbn_v = {point['vbn']:.4f}")
    print(f"f_free_mhz = {point['f'] / 1e6:.3f}")
    print(f"search_runs = {search_runs}")
    print(f"cpu_search_s = {search_cpu:.0f}")
    print(f"stop_runs = {stop_runs}")
    print(f"cpu_stop_s = {stop_cpu:.0f}")
    if stopped:
        print(f"vbp_stop_v = {stop:.4f}")
    else:
        print(f"# the ring still runs at VBP = {stop:.3f} V, so the stop point lies above it")
        print(f"vbp_stop_above_v = {stop:.4f}")


def print_oscillator(model, table_runs, table_cpu):
    print("# settling oscillator: f over VBP held at the lock point's VCTRL, and the part in VBN")
    print("# from free runs at other VCTRL, all on transistors at this corner")
    for vbp, f in model["table"]:
        print(f"# table vbp {vbp:.4f} V  f {f / 1e6:8.3f} MHz")
    for vbn, change in model["vbn"]:
        print(f"# table vbn {vbn:.4f} V  df {change / 1e6:+8.3f} MHz")
    print(f"oscillator_table_rows = {len(model['table'])}")
    print(f"oscillator_table_top_v = {model['table'][-1, 0]:.4f}")
    print(f"oscillator_table_stopped = {sum(run is None for run in model['held'])}")
    print(f"oscillator_runs = {table_runs}")
    print(f"cpu_oscillator_s = {table_cpu:.0f}")
    print("# delay from the ring's crossing to fb, converter and divider, kept in the settling oscillator")
    print(f"converter_delay_ns = {model['converter_s'] * 1e9:.4f}")
    print(f"ring_load_vbn_ff = {model['cvbn'] * 1e15:.1f}")
    print(f"ring_load_vbp_ff = {model['cvbp'] * 1e15:.1f}")
    print(f"cpu_load_s = {model['load_cpu']:.0f}")


def print_settled(settled, value, tried, results):
    print("# check runs' preset: whole transistor loop with its pumps off, drift of fb against the reference")
    for index, ((vctrl, drift_ps), result) in enumerate(zip(tried, results)):
        print(f"# drift run {index}: vctrl {vctrl:.5f} V, {drift_ps:+.2f} ps a cycle, {result.cpu_s:.0f} s CPU")
    print(f"check_vctrl_v = {settled['vctrl']:.5f}")
    print(f"check_drift_signed_ps = {value:+.2f}")
    print(f"check_drift_ps = {abs(value):.2f}")
    print(f"drift_runs = {len(results)}")
    print(f"cpu_drift_s = {sum(result.cpu_s for result in results):.0f}")


# -----------------------------------------------------------------------------
# One band
# -----------------------------------------------------------------------------

class Tagged:
    """A stream that puts the band into every line: band3_name for a figure, 'band 3:' ahead of the rest."""

    def __init__(self, stream, band):
        self.stream, self.band, self.partial = stream, band, ""

    def line(self, text):
        figure = re.match(r"(\w+) = ", text)
        if figure:
            return f"band{self.band}_{text}"
        if text.startswith("#"):
            return f"# band {self.band}:{text[1:]}"
        return f"band {self.band}: {text}" if text else text

    def write(self, text):
        *lines, self.partial = (self.partial + text).split("\n")
        for line in lines:
            self.stream.write(self.line(line) + "\n")
        return len(text)

    def flush(self):
        if self.partial:
            self.stream.write(self.line(self.partial))
            self.partial = ""
        self.stream.flush()


@contextlib.contextmanager
def tagged(band):
    """Everything printed inside, to stdout and stderr, carries the band."""
    out, err = Tagged(sys.stdout, band), Tagged(sys.stderr, band)
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        try:
            yield
        finally:
            out.flush()
            err.flush()


def band_setting(setting, band):
    """The corner's setting with a folder of the band's own, so that bands run side by side."""
    moved = copy.copy(setting)
    moved.folder = setting.folder / f"band{band}"
    return moved


def measure_band(setting, behavioural, fit, band, start, delay, divider, fallback_mode, transistor=True):
    """Every run of the bench in one band: its lock point, its stop and the lock runs.

    In the fallback, a band without transistor runs has its settling pair alone. The whole
    pair and the check chain need only the lock point and the free runs beside it, so they
    start as soon as those are known, beside the stop search and the oscillator's table.
    """
    if "ring" in behavioural and fit is None:
        transistor = band_point(Oscillator(setting), band, start, setting.vdd)
        fit = fitted_oscillator(Oscillator(setting), band, transistor["vctrl"])
    oscillator = Oscillator(setting, behavioural, fit)
    if behavioural:
        start = oscillator.point(band, start["vctrl"])
        if start is None:
            raise MeasurementError(f"the behavioural oscillator stops in band {band} at the preset")
    point = band_point(oscillator, band, start, setting.vdd)
    found = {"point": point, "oscillator": oscillator, "search": (oscillator.runs, oscillator.cpu_s)}

    def stopping():
        stop, stopped = stop_point(lambda values: oscillator.running(band, point["vbn"], values),
                                   point["vbp"], min(setting.vdd, point["vbp"] + STOP_SPAN_V))
        found.update(stop=stop, stopped=stopped, stop_runs=(oscillator.runs - found["search"][0],
                                                            oscillator.cpu_s - found["search"][1]))
        return stop

    if not fallback_mode:
        stopping()
        found["pairs"] = {"": (SIGNS, paired_runs(setting, behavioural, point, fit, "", SIGNS, CYCLES, delay))}
        return found
    found["transistor"] = transistor
    mover = Oscillator(setting, prefix="moved_")
    with ThreadPoolExecutor(max_workers=3) as pool:
        moving = pool.submit(ranked, RANK_CHECK if transistor else current_rank(), moved_runs, mover, point)
        if transistor:
            whole = pool.submit(ranked, RANK_WHOLE, paired_runs, setting, (), point, None, "whole_", SIGNS,
                                WHOLE_CYCLES, delay)
            check = pool.submit(ranked, RANK_CHECK, checking, setting, point, moving, delay)
        stop = stopping()
        before_runs, before_cpu = oscillator.runs, oscillator.cpu_s
        model = settle_oscillator(setting, oscillator, point, stop, divider, moving.result())
        found["model"] = model
        found["table"] = (oscillator.runs - before_runs + mover.runs, oscillator.cpu_s - before_cpu + mover.cpu_s)
        found["longest_s"] = mover.longest_s
        found["pairs"] = {"settle_": (SIGNS, paired_runs(setting, (), point, None, "settle_", SIGNS, CYCLES, delay,
                                                         settle_core(model, stop), SETTLE_MAX_STEP_NS))}
        if not transistor:
            return found
        found["pairs"]["whole_"] = (SIGNS, whole.result())
        checking_result = check.result()
    found["checking"] = checking_result
    if not isinstance(checking_result, MeasurementError):
        found["pairs"]["check_"] = (CHECK_SIGNS, checking_result[4])
    return found


def report_band(setting, found, parameters, behavioural, fallback_mode, shared_cpu=0.0):
    """Print one band's runs and its comparison with the model. Returns its row figures and whether it failed.

    parameters is the model fitted at this corner, or the MeasurementError of its fit, and
    shared_cpu the longest of the runs that every band shares.
    """
    point, oscillator, stop = found["point"], found["oscillator"], found["stop"]
    print_point(point, *found["search"], *found["stop_runs"], stop, found["stopped"])
    figures = {"cpu_max_s": [shared_cpu, oscillator.longest_s, found.get("longest_s", 0.0)]}
    pairs = found["pairs"]
    transistor = found.get("transistor", True)
    if fallback_mode and transistor:
        print("# two-run fallback: settling runs with the oscillator and divider as tables measured at this corner,")
        print(f"# whole transistor runs of the first {WHOLE_CYCLES} cycles of each step, and check runs on")
        print("# transistors alone from the settled loop, late and early for their first correction and held")
        print("# for ten cycles in lock")
    elif fallback_mode:
        print("# settling runs alone, with the oscillator and divider as tables measured at this corner and band;")
        print("# the whole transistor and check runs are in the kept band with the lowest lock point")
    if fallback_mode:
        print_oscillator(found["model"], *found["table"])
    failed = False
    checking = found.get("checking")
    if fallback_mode and isinstance(checking, MeasurementError):
        print(f"check runs failed: {checking}", file=sys.stderr)
        failed = True
    elif fallback_mode and transistor:
        settled, drift_ps, tried, drift_results, _ = checking
        print_settled(settled, drift_ps, tried, drift_results)
        figures["check_drift_ps"] = (abs(drift_ps), f"{abs(drift_ps):.2f}", "the check runs' drift")
        figures["cpu_max_s"] += [result.cpu_s for result in drift_results]
    for prefix, (signs, (alignment, first_feedback, runs, failures, results)) in pairs.items():
        print(f"first_fb_{prefix}ns = {first_feedback:.3f}")
        report_pair(prefix, signs, alignment, runs, failures, results)
        figures["cpu_max_s"] += [alignment.cpu_s] + [result.cpu_s for result in results.values()]
        failed = failed or bool(failures)
    if "check_" in pairs and len(pairs["check_"][1][2]) == len(CHECK_SIGNS):
        check = pairs["check_"][1][2]
        try:
            moved, gap = check_moves(check["late"]["errors"], check["early"]["errors"])
        except MeasurementError as error:
            print(f"check runs failed: {error}", file=sys.stderr)
            failed = True
        else:
            print("# check runs: late run's first move less the early run's, and their starting gap")
            print(f"check_correction_ns = {moved:.4f}")
            print(f"check_gap_ns = {gap:.4f}")
    longest = max(figures["cpu_max_s"])
    figures["cpu_max_s"] = (longest, f"{longest:.0f}", "the band's longest run")
    print(f"cpu_max_s = {longest:.0f}")

    # the model last, so that the runs' own figures are printed even if its fit fails
    named = {prefix: {f"{prefix or 'lock_'}{sign}": run for sign, run in pair[1][2].items()}
             for prefix, pair in pairs.items()}
    compared = {}
    if not behavioural and (transistor or not fallback_mode):
        compared = pairs["whole_" if fallback_mode else ""][1][2]
    if len(compared) == len(SIGNS):
        cycles = WHOLE_CYCLES if fallback_mode else CYCLES
        try:
            if isinstance(parameters, MeasurementError):
                raise parameters
            predicted, a = model_responses(parameters, point["band"], SIGNS, cycles)
            shares = model_error({sign: run["errors"] for sign, run in compared.items()}, predicted)
        except MeasurementError as error:
            print(f"loop bench failed: {error}", file=sys.stderr)
            failed = True
        else:
            source = f"whole transistor runs' first {cycles} cycles" if fallback_mode else "lock runs"
            print(f"# model fitted at {setting.corner} on band {point['band']}, against the {source}")
            for sign in SIGNS:
                for error in predicted[sign]:
                    print(f"model_phase_error_{sign}_ns = {error:.4f}")
                print(f"model_error_{sign}_pct = {shares[sign]:.1f}")
            worst = max(shares.values())
            figures["model_error_pct"] = (worst, f"{worst:.1f}", f"the {source}")
            print(f"model_error_pct = {worst:.1f}")
            print(f"model_a = {a:.4f}")
            if fallback_mode:
                checked = judge_fallback(pairs, compared, a)
                if checked:
                    figures["fallback_error_pct"] = checked
                failed = failed or not checked
    elif fallback_mode and transistor:
        print("loop bench failed: no whole transistor run of both signs to compare with", file=sys.stderr)
        failed = True

    if not failed:
        if fallback_mode and not transistor:
            figures.update(locked_figures(named["settle_"], {}, stop))
        elif fallback_mode:
            held = {name: run for name, run in named.get("check_", {}).items() if name == "check_held"}
            figures.update(locked_figures(named["settle_"], held, stop, {**named["settle_"], **named["whole_"]}))
        else:
            figures.update(locked_figures(named[""], named[""], stop))
    return figures, failed


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

# how each row's figure is taken over the bands that the search can keep
WORST_OF_BANDS = {"lock_cycle": max, "power_mw": max, "vbp_ripple_mv": max, "vbp_peak_v": max, "kick_margin_v": min,
                  "fallback_error_pct": max, "check_drift_ps": max, "model_error_pct": max, "cpu_max_s": max}


# the figures that every band gives; the others come from the transistor runs' band alone
EVERY_BAND = ("lock_cycle", "vbp_peak_v", "kick_margin_v", "cpu_max_s")


def transistor_band(at_preset, bands):
    """The kept band that runs slowest at the preset, so that it locks at the lowest VCTRL,
    where a is least and the ring draws most."""
    return min(bands, key=lambda band: (at_preset[band]["f"], band))


def worst_of_bands(reports, transistor=None):
    """Each row's figure, the worst over the bands, printed only where every band that runs it gave it.

    transistor holds the bands with whole transistor and check runs (every band where None).
    """
    transistor = set(reports) if transistor is None else set(transistor)
    for name, pick in WORST_OF_BANDS.items():
        found = {band: figures[name] for band, figures in reports.items() if name in figures}
        expected = set(reports) if name in EVERY_BAND else transistor & set(reports)
        if not found or not expected or set(found) != expected:
            continue
        band = pick(found, key=lambda band: found[band][0])
        _, text, source = found[band]
        print(f"# {name} from band {band}, {source}")
        print(f"{name} = {text}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Lock runs of the whole loop from preset codes")
    parser.add_argument("--behavioural", default="", help="blocks swapped for their models, comma separated")
    parser.add_argument("--fit", default="", help="F0,V0,KVCO of the behavioural ring in place of a fit to the transistors")
    parser.add_argument("--whole", action="store_true",
                        help="one 40-cycle run of the whole loop a sign in place of the two-run fallback")
    options = parser.parse_args(arguments)
    behavioural = tuple(block for block in options.behavioural.split(",") if block)
    started = time.monotonic()
    cpu_before = spice.cpu_seconds()
    try:
        setting = spice.Setting()
        slots.limit(job_count())
        spice.keep_free(min(FREE_DECKS, slots.count))
        fallback_mode = not options.whole
        if fallback_mode and behavioural:
            raise MeasurementError("the fallback fits its own oscillator model, so --behavioural needs --whole")
        fit = None
        if options.fit:
            fit = dict(zip(("f0", "v0", "kvco"), map(float, options.fit.split(","))))

        # the bands come from the transistor ring whatever is behavioural, as the controller counts it
        with ThreadPoolExecutor(max_workers=3) as pool:
            presetting = pool.submit(preset_voltage, setting)
            delaying = pool.submit(reference_delay, setting, behavioural)
            dividing = pool.submit(divider_delay, setting) if fallback_mode else None
            preset, preset_cpu = presetting.result()
            delay, delay_cpu = delaying.result()
            divider = dividing.result() if dividing else None
        counter = Oscillator(setting)
        # band 0 runs near 250 MHz at the preset, too slow for the 30 ns runs of the search
        at_preset = counter.points([(band, preset) for band in range(BANDS)], COUNT_NS)
        counts = preset_counts(at_preset)
        bands = searched_bands(counts)
    except MeasurementError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    # every kept band in its own folder, side by side within the slots; in the fallback the whole
    # transistor and check runs take one band, and the others run their settling pairs. The
    # model's fit needs only the bands, so it runs beside them at the lowest rank.
    full = {transistor_band(at_preset, bands)} if fallback_mode else set(bands)
    measured = {}

    def fitting():
        try:
            return fit_model(setting, bands)
        except MeasurementError as error:
            return error, 0.0

    with ThreadPoolExecutor(max_workers=len(bands) + 1) as pool:
        fitted = pool.submit(ranked, RANK_FIT, fitting) if not behavioural else None
        futures = {band: pool.submit(measure_band, band_setting(setting, band), behavioural, fit, band,
                                     at_preset[band], delay, divider, fallback_mode, band in full)
                   for band in bands}
        for band, future in futures.items():
            try:
                measured[band] = future.result()
            except MeasurementError as error:
                measured[band] = error
        parameters, model_cpu = fitted.result() if fitted else (None, 0.0)
    if all(isinstance(found, MeasurementError) for found in measured.values()):
        parameters = None

    if fallback_mode:
        print(f"# lock runs at {setting.corner}, two-run fallback, N = {N_DIVIDE}, in every band the search can keep")
    else:
        kind = "behavioural " + "+".join(behavioural) if behavioural else "transistors"
        print(f"# lock runs at {setting.corner} on {kind}, N = {N_DIVIDE}, in every band the search can keep")
    print_search(preset, preset_cpu, counts, bands)
    if fallback_mode:
        print(f"# whole transistor and check runs in band {min(full)}, settling runs in every kept band")
        print(f"transistor_band = {min(full)}")
    print("# reference source to ref_buf, taken off the placed edge so that the step lands at the PFD")
    print(f"ref_delay_ns = {delay:.4f}")
    print(f"cpu_ref_delay_s = {delay_cpu:.0f}")
    if divider:
        print("# divider's delay from its clock to fb, kept in every band's settling oscillator")
        print(f"divider_delay_ns = {divider[0] * 1e9:.4f}")
        print(f"cpu_divider_s = {divider[1]:.0f}")
    if parameters is not None and not isinstance(parameters, MeasurementError):
        print(f"cpu_model_s = {model_cpu:.0f}")

    shared_cpu = max([counter.longest_s, preset_cpu, delay_cpu] + ([divider[1]] if divider else []))
    failed, reports = False, {}
    for band, found in measured.items():
        with tagged(band):
            if isinstance(found, MeasurementError):
                print(f"loop bench failed: {found}", file=sys.stderr)
                failed = True
                continue
            print(f"# lock point for N = {N_DIVIDE} and its runs")
            reports[band], band_failed = report_band(setting, found, parameters, behavioural, fallback_mode, shared_cpu)
            failed = failed or band_failed
    if not failed:
        worst_of_bands(reports, full)
    print(f"jobs = {slots.count}")
    print(f"cpu_total_s = {spice.cpu_seconds() - cpu_before:.0f}")
    print(f"wall_total_s = {time.monotonic() - started:.0f}")
    return 1 if failed else 0


def judge_fallback(pairs, compared, a):
    """The settling runs against the whole transistor runs, and the check runs' correction.

    Returns the settling runs' figure as (value, text, source), or None where a check failed.
    """
    settle = pairs["settle_"][1][2]
    check = pairs["check_"][1][2] if "check_" in pairs else {}
    figure = None
    if len(settle) == len(SIGNS):
        shares = model_error({sign: run["errors"] for sign, run in compared.items()},
                             {sign: run["errors"][:WHOLE_CYCLES] for sign, run in settle.items()})
        print(f"# settling runs against the whole transistor runs' first {WHOLE_CYCLES} cycles")
        for sign in SIGNS:
            print(f"fallback_error_{sign}_pct = {shares[sign]:.1f}")
        worst = max(shares.values())
        print(f"fallback_error_pct = {worst:.1f}")
        figure = (worst, f"{worst:.1f}", "the settling runs")
    if len(check) != len(CHECK_SIGNS):
        return None
    try:
        moved, least = check_correction(check["late"]["errors"], check["early"]["errors"], a)
    except MeasurementError as error:
        print(f"check runs failed: {error}", file=sys.stderr)
        return None
    print("# check runs: least correction, half of a times their gap")
    print(f"check_correction_min_ns = {least:.4f}")
    return figure


if __name__ == "__main__":
    sys.exit(main())
