# =============================================================================
# logic_cases.py  Controller cases closed around the loop model
# =============================================================================

import dataclasses
import json
import math
import os

import cocotb
from cocotb.triggers import Timer

from sbpll import ferr, model
from sbpll.logicbench import lock_time_s

PS = 1e-12
FB_PULSE_PS = 2000
READ_DELAY_PS = 1
GAP_S = 5e-6
COLD_LIMIT_S = 10e-6
RELOCK_LIMIT_S = 2e-6
TAIL_CYCLES = 64
NOISE_CYCLES = 10_000

# Register map
CTRL, DIV, BAND, STATUS, FERR, DUTY = range(6)
ENABLE, MANUAL, RESTART = 0x01, 0x02, 0x04
LOCKED_BIT, LOCK_LOST, REF_LOST, CAL_FAIL, REFUSED = 0x01, 0x02, 0x04, 0x08, 0x10

# Sequencer states as STATUS reads them
RESET, SEARCH, REALIGN, ACQUIRE, LOCKED, HOLD, RELOCK = range(7)
STATE_NAMES = ("reset", "search", "realign", "acquire", "locked", "hold", "relock")
SEARCH_CYCLES = 80
STALL_CLEAR_CYCLES = 4
BIAS_CYCLES = 8

# Fastest fb is band 7's top at ff (1342 MHz, bench ringosc) over the least ratio,
# and the slowest sits below band 0's bottom at ss (227 MHz, bench tuning) over 28.
FB_FASTEST_HZ = 1342e6 / 16
FB_SLOWEST_HZ = 7e6


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def architecture_parameters():
    """A stand-in for the fitted model, built from the architecture's tt figures.

    Used only when SBPLL_PARAMETERS=architecture, while no fitted parameters exist. Band
    centres step by 1.2 from 300 MHz, the relative gain from VCTRL is 2 /V, a is about
    0.25 and b about 0.015 at 700 MHz.
    """
    vctrl = (0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.0)
    bands = []
    for band in range(model.BANDS):
        centre = 300e6 * 1.2**band
        f = tuple(centre * (1 + 2.0 * (0.75 - v)) for v in vctrl)
        bands.append(model.BandCurve(vctrl_v=vctrl, f_hz=f, id_a=tuple(883e-6 * value / 700e6 for value in f),
                                     r_ohm=(421.0,) * len(vctrl), kvbp_hz_per_v=tuple(-1.16 * value for value in f),
                                     leak_a=(1e-9,) * len(vctrl)))
    return model.Parameters(corner="tt", vdd_v=1.8, bands=tuple(bands), x=0.0032, y=0.58, c1_f=22.8e-12,
                            tau_vbp_s=2e-9, pfd_reset_s=0.3e-9, divider_delay_s=0.3e-9,
                            vctrl_preset_v=0.75, source="architecture figures, not a fit")


def load_parameters():
    choice = os.environ.get("SBPLL_PARAMETERS", "")
    if choice == "architecture":
        return architecture_parameters()
    if choice:
        with open(choice) as file:
            return model.Parameters.from_json(file.read())
    return model.nominal()


def corner_parameters(corner):
    """The model bench's fit at a corner, committed beside the nominal fit."""
    with open(model.NOMINAL.parent / f"model_fit_{corner}.json") as file:
        return model.Parameters.from_json(file.read())


def centre(parameters, band):
    """Free-running frequency of a band at the preset VCTRL."""
    return model.curve(parameters, band).frequency(parameters.vctrl_preset_v)


def scaled(parameters, factor):
    """The same parameters with every band's frequency and VBP gain scaled."""
    bands = tuple(dataclasses.replace(band, f_hz=tuple(factor * f for f in band.f_hz),
                                      kvbp_hz_per_v=tuple(factor * k for k in band.kvbp_hz_per_v))
                  for band in parameters.bands)
    return dataclasses.replace(parameters, bands=bands)


def between_centres(parameters, divide, share):
    """Parameters scaled so that N f_ref lies at a share (in log frequency) between two band centres."""
    target = divide * parameters.f_ref_hz
    centres = [centre(parameters, band) for band in range(model.BANDS)]
    lower = max((band for band in range(model.BANDS - 1) if centres[band] <= target), default=0)
    place = math.exp((1 - share) * math.log(centres[lower]) + share * math.log(centres[lower + 1]))
    return scaled(parameters, target / place)


# -----------------------------------------------------------------------------
# Harness
# -----------------------------------------------------------------------------

class CaseFailure(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


class Harness:
    """Drives the controller's inputs from the loop model one reference period at a time."""

    last = None

    def __init__(self, dut, parameters, edge_noise_s=0.0):
        self.dut = dut
        self.parameters = parameters
        self.period_ps = round(1 / parameters.f_ref_hz / PS)
        self.loop = model.Loop(parameters, edge_noise_s=edge_noise_s)
        self.now_ps = 0
        self.records = []
        self.bus = None
        self.rdata = 0
        self.direct_hz = None
        self.direct_phase = 0.0
        self.faults = []
        self.carried = []
        self.duty = (False, False)
        self.held_controls = None
        self.poll = None
        self.armed = None
        self.once = None
        self.write_index = None
        Harness.last = self

    # ---- one reference period --------------------------------------------

    def outputs(self):
        dut = self.dut
        return dict(band=int(dut.band.value), divide=16 + int(dut.div_p.value), pump_en=bool(dut.pump_en.value),
                    preset=bool(dut.preset.value), div_rst=bool(dut.div_rst.value), arm=bool(dut.arm.value),
                    clear=bool(dut.clear.value))

    async def cycle(self, reference=True):
        dut = self.dut
        if reference:
            dut.ref_clk.value = 1
        await Timer(READ_DELAY_PS, unit="ps")
        controls = self.outputs()
        self.rdata = int(dut.reg_rdata.value)
        state = int(dut.state.value)
        lock = bool(dut.lock.value)

        if self.direct_hz is None:
            result = self.loop.reference_cycle(self.held_controls or model.Controls(**controls), reference)
            edges, flags = result.fb_edges_s, (result.early, result.late, result.hold)
            error, hold, frequency = result.phase_error_s, result.hold, result.f_hz
        else:
            edges, flags, error, hold, frequency = self.direct_edges(), (False, False, False), None, False, None

        self.records.append(dict(time_s=self.now_ps * PS, reference=reference, phase_error_s=error, lock=lock,
                                 state=state, hold=hold, window=int(dut.window_timer.value), f_hz=frequency,
                                 ferr_timer=int(dut.ferr_timer.value), fb=len(edges), rdata=self.rdata,
                                 step=int(dut.step.value), timer=int(dut.timer.value), **controls))

        # A write armed for a state goes out in a period that starts in it, so the
        # next reference edge samples it while the sequencer is still there.
        if self.armed is not None and reference and self.armed[0] == state:
            _, addr, value = self.armed
            self.armed, self.once, self.write_index = None, (addr, value), len(self.records)
        if state == SEARCH and (controls["arm"] or controls["pump_en"] or not controls["preset"]):
            self.faults.append(f"search at {self.now_ps * PS * 1e6:.3f} us with arm, pump_en or preset wrong")

        events = self.carried
        self.carried = []
        rises = sorted(max(round(time / PS), 2 * READ_DELAY_PS) for time in edges)
        floor = max((time for time, kind, _ in events if kind == "fb"), default=0)
        for index, rise in enumerate(rises):
            rise = max(rise, floor + 1)
            following = rises[index + 1] if index + 1 < len(rises) else math.inf
            fall = min(rise + FB_PULSE_PS, following - 1)
            check(fall > rise, "two fb edges within a picosecond")
            events.append((rise, "fb", 1))
            if fall < self.period_ps:
                events.append((fall, "fb", 0))
            else:
                self.carried.append((max(fall - self.period_ps, 2 * READ_DELAY_PS), "fb", 0))
            floor = fall
        if reference:
            events.append((self.period_ps // 2, "ref", 0))
        events.append((3 * self.period_ps // 4, "flags", flags))
        events.sort(key=lambda event: event[0])

        elapsed = READ_DELAY_PS
        for time, kind, value in events:
            time = min(time, self.period_ps - 1)
            if time > elapsed:
                await Timer(time - elapsed, unit="ps")
                elapsed = time
            if kind == "fb":
                dut.fb_clk.value = value
            elif kind == "ref":
                dut.ref_clk.value = 0
            else:
                dut.early.value, dut.late.value, dut.hold.value = (int(flag) for flag in value)
                dut.duty_lo.value, dut.duty_hi.value = (int(flag) for flag in self.duty)
                self.drive_bus()
        await Timer(self.period_ps - elapsed, unit="ps")
        self.now_ps += self.period_ps
        return self.records[-1]

    def direct_edges(self):
        """fb edges of a clean clock at direct_hz, in place of the model."""
        period = 1 / self.parameters.f_ref_hz
        edges = []
        while self.direct_phase < period:
            edges.append(self.direct_phase)
            self.direct_phase += 1 / self.direct_hz
        self.direct_phase -= period
        return edges

    def drive_bus(self):
        dut = self.dut
        bus = self.bus or self.once or ((self.poll, None) if self.poll is not None else None)
        self.once = None
        addr, value = bus if bus else (0, None)
        dut.reg_addr.value = addr
        dut.reg_wdata.value = value or 0
        dut.reg_we.value = int(bus is not None and value is not None)
        dut.reg_re.value = int(bus is not None and value is None)

    # ---- sequences -------------------------------------------------------

    async def reset(self):
        dut = self.dut
        for name in ("ref_clk", "fb_clk", "early", "late", "hold", "duty_lo", "duty_hi", "reg_we", "reg_re",
                     "reg_addr", "reg_wdata"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 1
        await Timer(10, unit="ns")
        dut.rst_n.value = 0
        await Timer(100, unit="ns")
        dut.rst_n.value = 1
        await Timer(10, unit="ns")
        self.start_s = -10e-9
        self.now_ps = 0

        # The register port answers once the reset has passed its synchroniser
        await self.cycles(2)

    async def access(self, addr, value=None):
        self.bus = (addr, value)
        await self.cycle()
        self.bus = None
        await self.cycle()
        return self.rdata

    async def cycles(self, count, reference=True):
        for _ in range(count):
            await self.cycle(reference)

    async def until(self, predicate, limit):
        for _ in range(limit):
            if predicate(await self.cycle()):
                return True
        return False

    async def write_in(self, state, addr, value, limit):
        """Write a register while the sequencer is in state. Returns the index of the
        first record after the write, or None when the state never came."""
        self.armed, self.write_index = (state, addr, value), None
        for _ in range(limit):
            await self.cycle()
            if self.write_index is not None:
                await self.cycle()
                return self.write_index
        self.armed = None
        return None

    async def search_band(self, divide):
        """Reset, set the ratio in RESET and run the search alone. Returns the band it kept."""
        await self.reset()
        if divide != 28:
            await self.access(DIV, divide)
        check(await self.until(lambda record: record["state"] == REALIGN, 200), "the search never ended")
        return self.records[-1]["band"]

    async def status(self):
        return await self.access(STATUS)

    async def lock(self, start_s, limit_s, name):
        """Run until lock rises and then TAIL_CYCLES more, and give the lock time."""
        limit = round(2 * limit_s / PS / self.period_ps) + 100
        check(await self.until(lambda record: record["lock"], limit), f"{name}: lock never rose")
        await self.cycles(TAIL_CYCLES)
        edges = [(r["time_s"], r["phase_error_s"], r["lock"]) for r in self.records if r["reference"]]
        time = lock_time_s(edges, start_s)
        check(time is not None, f"{name}: lock or phase error did not hold to the end of the run")
        return time

    async def cold_start(self, divide):
        await self.reset()
        if divide != 28:
            await self.access(DIV, divide)
        return await self.lock(self.start_s, COLD_LIMIT_S, f"cold start at N = {divide}")

    async def gap(self, cycles):
        for _ in range(cycles):
            await self.cycle(reference=False)

    async def relock(self, name):
        # The run lasts long enough for a relock that falls back to a search to lock
        # again, so that its time is measured rather than lost.
        start = self.now_ps * PS
        return start, await self.lock(start, RELOCK_LIMIT_S + COLD_LIMIT_S, name)


# -----------------------------------------------------------------------------
# Case registration
# -----------------------------------------------------------------------------

def record(name, passed, figures, detail):
    with open(os.environ["SBPLL_RECORDS"], "a") as file:
        file.write(json.dumps({"case": name, "passed": passed, "figures": figures, "detail": detail}) + "\n")


def case(name, body, **arguments):
    """Register one cocotb test that runs body(harness, **arguments) and records its figures."""
    async def test(dut):
        Harness.last = None
        figures = {}
        try:
            harness = await body(dut, figures, **arguments)
            if harness is not None and harness.faults:
                raise CaseFailure(harness.faults[0])
        except Exception as error:
            record(name, False, figures, str(error).replace("\n", " "))
            if Harness.last is not None:
                with open(f"{os.environ['SBPLL_RECORDS']}.{name}.json", "w") as file:
                    json.dump(Harness.last.records, file)
            raise
        record(name, True, figures, "")

    test.__name__ = test.__qualname__ = name
    globals()[name] = cocotb.test(test)


def gap_cycles(harness):
    return round(GAP_S * harness.parameters.f_ref_hz)


# -----------------------------------------------------------------------------
# Cold start and relock
# -----------------------------------------------------------------------------

def first_search_cycles(records):
    """Length of the first run of SEARCH records."""
    states = [record["state"] for record in records]
    if SEARCH not in states:
        return 0
    start = states.index(SEARCH)
    end = next((index for index in range(start, len(states)) if states[index] != SEARCH), len(states))
    return end - start


async def cold(dut, figures, divide, parameters=None):
    harness = Harness(dut, parameters or load_parameters())
    time = await harness.cold_start(divide)
    realigned = [record for record in harness.records if record["state"] == REALIGN]
    release = realigned[-1]
    target = divide * harness.parameters.f_ref_hz
    figures["cold_lock_us"] = time * 1e6
    figures["band"] = harness.records[-1]["band"]
    figures["search_band"] = realigned[0]["band"]
    figures["residual_pct"] = 100 * (release["f_hz"] / target - 1)
    figures["search_cycles"] = first_search_cycles(harness.records)
    figures["cal_fail"] = int(bool(await harness.status() & CAL_FAIL))
    check(figures["search_cycles"] == SEARCH_CYCLES,
          f"the first search took {figures['search_cycles']} cycles with a live reference, not {SEARCH_CYCLES}")
    check(not figures["cal_fail"], "cal_fail is set after a cold start that locked")
    check(time <= COLD_LIMIT_S, f"cold start took {time * 1e6:.2f} us")
    return harness


async def relock(dut, figures, divide, point, parameters=None):
    harness = Harness(dut, parameters or load_parameters())
    await harness.cold_start(divide)
    band = harness.records[-1]["band"]
    check(await harness.until(lambda record: record["window"] == point, 32), "the count window never reached the point")
    first = len(harness.records)
    await harness.gap(gap_cycles(harness))
    check(any(record["hold"] for record in harness.records[first:]), "hold never set in the gap")
    _, time = await harness.relock(f"relock at N = {divide}")
    after = harness.records[first:]
    figures["relock_us"] = time * 1e6
    figures["window"] = point
    check(time <= RELOCK_LIMIT_S, f"relock took {time * 1e6:.2f} us")
    check(all(record["band"] == band for record in after), "the band changed during relock")
    check(all(record["state"] != SEARCH for record in after), "a band search ran during relock")
    return harness


async def cold_at_corner(dut, figures, divide, corner):
    return await cold(dut, figures, divide, corner_parameters(corner))


for divide in (16, 22, 28):
    case(f"case_cold_start_n{divide}", cold, divide=divide)
    for point in (0, 5, 10):
        case(f"case_relock_n{divide}_window{point}", relock, divide=divide, point=point)
for corner in ("tt", "ss", "ff"):
    for divide in (16, 22, 28):
        case(f"case_cold_start_n{divide}_{corner}_fit", cold_at_corner, divide=divide, corner=corner)


# -----------------------------------------------------------------------------
# Calibration out of reach
# -----------------------------------------------------------------------------

async def calibration_fails(dut, figures):
    nominal = load_parameters()
    top = max(max(band.f_hz) for band in nominal.bands)
    parameters = scaled(nominal, 0.6 * 28 * nominal.f_ref_hz / top)
    harness = Harness(dut, parameters)
    await harness.reset()
    check(await harness.until(lambda record: record["state"] == ACQUIRE, 200), "the search never ended")
    acquiring = await harness.status()
    figures["band"] = harness.records[-1]["band"]
    check(harness.records[-1]["band"] == 7, "the nearest band, 7, was not kept")
    check(harness.records[-1]["pump_en"] and not harness.records[-1]["preset"], "the loop does not try to lock")
    check(not acquiring & CAL_FAIL, "cal_fail is set before the acquisition has run out")
    check(await harness.until(lambda record: record["state"] == SEARCH, 300),
          "no new search after the 256-cycle acquisition")
    acquire_cycles = sum(record["state"] == ACQUIRE for record in harness.records)
    figures["acquire_cycles"] = acquire_cycles
    check(250 <= acquire_cycles <= 260, f"the acquisition lasted {acquire_cycles} cycles, not 256")
    searching = await harness.status()
    figures["status"] = searching
    check(searching & CAL_FAIL, "cal_fail is clear after the kept band failed to lock")
    check(searching >> 5 == SEARCH, f"STATUS reads state {searching >> 5} in the new search")
    check(await harness.until(lambda record: record["state"] == ACQUIRE, 200), "the second search never ended")
    check(await harness.status() & CAL_FAIL, "cal_fail fell while the loop still tries")
    return harness


case("case_calibration_out_of_reach", calibration_fails)


# -----------------------------------------------------------------------------
# Reference watchdog cases
# -----------------------------------------------------------------------------

async def search_fast_feedback(dut, figures):
    parameters = load_parameters()
    harness = Harness(dut, parameters)
    time = await harness.cold_start(16)
    search = [record for record in harness.records if record["state"] == SEARCH]
    figures["band4_fb_mhz"] = centre(parameters, 4) / 16 / 1e6
    figures["cold_lock_us"] = time * 1e6
    check(search and search[0]["band"] == 4, "the search did not start from band 4")
    check(not any(record["hold"] or record["state"] == HOLD for record in harness.records), "hold set in a search")
    return harness


async def fast_residual(dut, figures):
    nominal = load_parameters()
    divide = 22
    target = divide * nominal.f_ref_hz
    band = min(range(model.BANDS), key=lambda b: abs(math.log(centre(nominal, b) / target)))
    parameters = scaled(nominal, 1.06 * target / centre(nominal, band))
    harness = Harness(dut, parameters)
    await harness.reset()
    await harness.access(DIV, divide)
    await harness.access(BAND, band)
    await harness.access(CTRL, ENABLE | MANUAL)
    time = await harness.lock(harness.start_s, COLD_LIMIT_S, "lock from a +6% residual")
    figures["residual_pct"] = 6.0
    figures["lock_us"] = time * 1e6
    check(not any(record["hold"] or record["state"] == HOLD for record in harness.records), "hold set")
    return harness


async def locked_noise(dut, figures):
    harness = Harness(dut, load_parameters(), edge_noise_s=20e-12)
    await harness.cold_start(28)
    first = len(harness.records)
    await harness.cycles(NOISE_CYCLES)
    locked = harness.records[first:]
    figures["cycles"] = len(locked)
    figures["worst_error_ps"] = max(abs(r["phase_error_s"] or 0) for r in locked) / PS
    check(not any(record["hold"] for record in locked), "hold set in lock")
    check(all(record["lock"] and record["state"] == LOCKED for record in locked), "lock fell")
    return harness


async def dropout(dut, figures):
    harness = Harness(dut, load_parameters())
    await harness.cold_start(22)
    first = len(harness.records)
    await harness.gap(gap_cycles(harness))
    in_gap = harness.records[first:]
    check(any(record["hold"] for record in in_gap), "hold did not set when the reference stopped")
    check(not any(record["lock"] for record in in_gap[1:]), "lock stayed high without the reference")
    _, time = await harness.relock("relock after the dropout")
    status = await harness.access(STATUS)
    figures["relock_us"] = time * 1e6
    check(status & REF_LOST, "ref_lost is not set")
    return harness


case("case_search_n16_from_band4", search_fast_feedback)
case("case_fast_residual_6pct", fast_residual)
case("case_locked_edge_noise", locked_noise)
case("case_reference_dropout", dropout)


# -----------------------------------------------------------------------------
# arm sequences
# -----------------------------------------------------------------------------

def jump(harness, factor):
    """Move every band's frequency by factor at once, as a supply or temperature jump would."""
    parameters = scaled(harness.loop.parameters, factor)
    harness.loop.parameters = parameters
    harness.loop.curves = [model.Curve(curve) for curve in parameters.bands]


async def arm_after_loss(dut, figures):
    harness = Harness(dut, load_parameters())
    await harness.cold_start(22)
    first = len(harness.records)
    jump(harness, 0.87)
    check(await harness.until(lambda record: record["state"] == SEARCH, 64), "no search after loss of lock")
    time = await harness.lock(harness.records[first]["time_s"], COLD_LIMIT_S, "lock after the search")
    after = harness.records[first:]
    status = await harness.status()
    figures["lock_us"] = time * 1e6
    check(status & LOCK_LOST, "lock_lost is not set")
    check(not status & REF_LOST, "ref_lost is set although the reference never stopped")
    check(not any(record["hold"] for record in after), "hold set after the loss of lock")
    return harness


async def divide_in_lock(dut, figures):
    harness = Harness(dut, load_parameters())
    await harness.cold_start(22)
    first = len(harness.records)
    await harness.access(DIV, 24)
    check(harness.records[-1]["state"] == SEARCH, "a DIV write in lock did not restart the search")
    check(harness.records[-1]["divide"] == 24, "the divider does not run at the new ratio")
    time = await harness.lock(harness.records[first]["time_s"], COLD_LIMIT_S, "lock at the new ratio")
    status = await harness.status()
    figures["lock_us"] = time * 1e6
    check(not status & LOCK_LOST, "a DIV write set lock_lost, which belongs to a loss of lock")
    check(not status & CAL_FAIL, "cal_fail is set after the new ratio locked")
    check(status & LOCKED_BIT and status >> 5 == LOCKED, f"STATUS reads {status:#04x} after relock at N = 24")
    return harness


async def arm_repeated_holds(dut, figures):
    harness = Harness(dut, load_parameters())
    await harness.cold_start(22)
    band = harness.records[-1]["band"]
    first = len(harness.records)
    await harness.gap(gap_cycles(harness))
    await harness.cycles(12)
    await harness.gap(gap_cycles(harness))
    _, time = await harness.relock("relock after two holds")
    after = harness.records[first:]
    relocked = next(index for index, record in enumerate(after) if record["state"] == LOCKED)
    figures["relock_us"] = time * 1e6
    check(all(record["arm"] for record in after[:relocked + 1]), "arm fell between hold and relock")
    check(all(record["band"] == band and record["state"] != SEARCH for record in after), "a search ran")
    return harness


async def arm_relock_timer(dut, figures):
    harness = Harness(dut, load_parameters())
    await harness.cold_start(22)
    first = len(harness.records)
    for _ in range(8):
        await harness.gap(gap_cycles(harness))
        if await harness.until(lambda record: record["state"] == SEARCH, 12):
            break
    after = [record for record in harness.records[first:] if record["reference"]]
    hold = next((i for i, record in enumerate(after) if record["state"] == HOLD), None)
    search = next((i for i, record in enumerate(after) if record["state"] == SEARCH), None)
    check(hold is not None, "hold never entered")
    check(search is not None, "no search after repeated holds without relock")
    figures["cycles_to_search"] = search - hold
    check(62 <= search - hold <= 66, f"the search came {search - hold} cycles after the first hold, not 64")
    check(all(record["arm"] for record in after[:search - 1]), "arm fell before the relock timer ran out")
    check(not after[search]["arm"], "arm is high in the search")
    await harness.lock(harness.records[-1]["time_s"], COLD_LIMIT_S, "lock after the search")
    return harness


case("case_arm_loss_of_lock", arm_after_loss)
case("case_divide_write_in_lock", divide_in_lock)
case("case_arm_repeated_holds", arm_repeated_holds)
case("case_arm_relock_timer", arm_relock_timer)


# -----------------------------------------------------------------------------
# Search under a missing reference
# -----------------------------------------------------------------------------

# fb 10% below the reference counts 14 or 15 in every step, so every trial bit is
# kept. A gap of 145 cycles and its returning cycle carry about 131 fb edges,
# which wrap to 3 or 4: too few for the rate check, so only the stall flag sees
# them. A gap of 12 cycles holds fewer edges than the stall flag needs, so only
# the rate check sees it.
DIRECT_SHARE = 0.9
WRAP_GAP_CYCLES = 145
SHORT_GAP_CYCLES = 12
GAP_TIMER = 10


def in_step(step):
    return lambda record: record["state"] == SEARCH and record["step"] == step and record["timer"] == GAP_TIMER


async def search_dropout(dut, figures, divide, step):
    parameters = load_parameters()
    undisturbed = await Harness(dut, parameters).search_band(divide)
    harness = Harness(dut, parameters)
    await harness.reset()
    if divide != 28:
        await harness.access(DIV, divide)
    check(await harness.until(in_step(step), 200), f"the search never reached step {step}")
    await harness.gap(gap_cycles(harness))
    check(await harness.until(lambda record: record["state"] == REALIGN, 400), "the search never ended after the gap")
    kept = harness.records[-1]["band"]
    figures["undisturbed_band"] = undisturbed
    figures["kept_band"] = kept
    figures["search_cycles"] = sum(record["state"] == SEARCH and record["reference"] for record in harness.records)
    check(kept == undisturbed, f"the search kept band {kept} after the gap and band {undisturbed} without it")
    await harness.lock(harness.start_s, COLD_LIMIT_S + GAP_S, f"lock after a gap at step {step}")
    check(not await harness.status() & CAL_FAIL, "cal_fail is set after a cold start that locked")
    return harness


for divide in (16, 22, 28):
    for step in range(4):
        case(f"case_search_dropout_n{divide}_step{step}", search_dropout, divide=divide, step=step)


async def search_gap_direct(dut, figures, gap):
    parameters = load_parameters()
    reference = Harness(dut, parameters)
    reference.direct_hz = DIRECT_SHARE * parameters.f_ref_hz
    undisturbed = await reference.search_band(28)
    harness = Harness(dut, parameters)
    harness.direct_hz = DIRECT_SHARE * parameters.f_ref_hz
    await harness.reset()
    check(await harness.until(in_step(1), 200), "the search never reached step 1")
    await harness.gap(gap)
    check(await harness.until(lambda record: record["state"] == REALIGN, 400), "the search never ended after the gap")
    kept = harness.records[-1]["band"]
    figures["undisturbed_band"] = undisturbed
    figures["kept_band"] = kept
    check(undisturbed == 7, f"fb below the reference kept band {undisturbed}, not 7")
    check(kept == undisturbed, f"the search kept band {kept} after a {gap}-cycle gap and band {undisturbed} without it")
    return harness


case("case_search_gap_wraps_low", search_gap_direct, gap=WRAP_GAP_CYCLES)
case("case_search_gap_short", search_gap_direct, gap=SHORT_GAP_CYCLES)


async def search_live_reference(dut, figures, fb_hz):
    harness = Harness(dut, load_parameters())
    harness.direct_hz = fb_hz
    await harness.reset()
    check(await harness.until(lambda record: record["state"] == REALIGN, 200), "the search never ended")
    figures["fb_mhz"] = fb_hz / 1e6
    figures["search_cycles"] = first_search_cycles(harness.records)
    check(figures["search_cycles"] == SEARCH_CYCLES,
          f"the search took {figures['search_cycles']} cycles with a live reference, not {SEARCH_CYCLES}")
    return harness


case("case_search_live_fastest_fb", search_live_reference, fb_hz=FB_FASTEST_HZ)
case("case_search_live_slowest_fb", search_live_reference, fb_hz=FB_SLOWEST_HZ)


# -----------------------------------------------------------------------------
# Restarts
# -----------------------------------------------------------------------------

def search_after(records, index):
    """SEARCH records from index up to the first record in another state."""
    count = 0
    for record in records[index:]:
        if record["state"] != SEARCH:
            break
        count += 1
    return count


async def divide_during_search(dut, figures, step):
    parameters = load_parameters()
    undisturbed = await Harness(dut, parameters).search_band(16)
    harness = Harness(dut, parameters)
    await harness.reset()
    check(await harness.until(in_step(step), 200), f"the search never reached step {step}")
    write = len(harness.records) + 1
    await harness.access(DIV, 16)
    check(await harness.until(lambda record: record["state"] == REALIGN, 200), "the search never ended")
    kept = harness.records[-1]["band"]
    figures["search_cycles_after_write"] = search_after(harness.records, write)
    figures["kept_band"] = kept
    check(figures["search_cycles_after_write"] == SEARCH_CYCLES,
          f"the search ran {figures['search_cycles_after_write']} cycles after the DIV write, not a whole search")
    check(kept == undisturbed, f"the search kept band {kept} after the DIV write and band {undisturbed} at N = 16")
    await harness.lock(harness.start_s, COLD_LIMIT_S + 4e-6, "lock at N = 16")
    status = await harness.status()
    check(not status & CAL_FAIL, "cal_fail is set after the new ratio locked")
    check(status >> 5 == LOCKED, f"STATUS reads state {status >> 5} after lock")
    return harness


for step in range(4):
    case(f"case_divide_write_search_step{step}", divide_during_search, step=step)


async def reach(harness, state):
    """Start the sequence that passes through state. Returns how many cycles it may take to come."""
    if state in (RESET, SEARCH, REALIGN, ACQUIRE):
        await harness.reset()
        return 300
    await harness.cold_start(22)
    if state in (HOLD, RELOCK):
        await harness.gap(gap_cycles(harness))
    return 8


async def restart_in(dut, figures, state):
    parameters = load_parameters()
    undisturbed = Harness(dut, parameters)
    await undisturbed.reset()
    check(await undisturbed.until(lambda record: record["state"] == SEARCH, 40), "no search after reset")
    reset_cycles = sum(record["state"] == RESET for record in undisturbed.records)

    harness = Harness(dut, parameters)
    limit = await reach(harness, state)
    if state == SEARCH:
        check(await harness.until(in_step(2), 200), "the search never reached step 2")
        index = await harness.write_in(SEARCH, CTRL, ENABLE | RESTART, 1)
    else:
        index = await harness.write_in(state, CTRL, ENABLE | RESTART, limit)
    check(index is not None, f"the sequencer never entered {STATE_NAMES[state]}")
    written = harness.records[index - 1]["state"]
    check(written == state, f"the write landed in {STATE_NAMES[written]}, not {STATE_NAMES[state]}")

    if state == RESET:
        check(await harness.until(lambda record: record["state"] == SEARCH, 40), "no search after reset")
        figures["reset_cycles"] = sum(record["state"] == RESET for record in harness.records)
        check(figures["reset_cycles"] == reset_cycles,
              f"restart in RESET left {figures['reset_cycles']} cycles of bias settling, not {reset_cycles}")
    else:
        check(harness.records[index]["state"] == SEARCH,
              f"restart in {STATE_NAMES[state]} led to {STATE_NAMES[harness.records[index]['state']]}, not a search")
        status = await harness.status()
        check(status >> 5 == SEARCH, f"STATUS reads state {status >> 5} after the restart")
        check(not status & LOCK_LOST, "a restart set lock_lost, which belongs to a loss of lock")
    time = await harness.lock(harness.records[index]["time_s"], COLD_LIMIT_S, "lock after the restart")
    figures["lock_us"] = time * 1e6
    searching = [record for record in harness.records[index:] if record["state"] == SEARCH]
    check(not any(record["arm"] for record in searching), "arm is high in the search after the restart")
    # Just after a gap the fb domain still flags the stall until fb_clk runs again,
    # so the first step may restart once, which costs up to STALL_CLEAR_CYCLES.
    if state != RESET:
        figures["search_cycles"] = search_after(harness.records, index)
        longest = SEARCH_CYCLES + (STALL_CLEAR_CYCLES if state in (HOLD, RELOCK) else 0)
        check(SEARCH_CYCLES <= figures["search_cycles"] <= longest,
              f"the search after the restart took {figures['search_cycles']} cycles, not {SEARCH_CYCLES} to {longest}")
    check(not await harness.status() & CAL_FAIL, "cal_fail is set after the restart locked")
    return harness


for state in (RESET, SEARCH, REALIGN, ACQUIRE, LOCKED, HOLD, RELOCK):
    case(f"case_restart_in_{STATE_NAMES[state]}", restart_in, state=state)


# -----------------------------------------------------------------------------
# Sticky flags and STATUS
# -----------------------------------------------------------------------------

async def sticky_lock_lost(dut, figures):
    harness = Harness(dut, load_parameters())
    await harness.cold_start(22)
    check(not await harness.status() & LOCK_LOST, "lock_lost is set after a cold start")
    first = len(harness.records)
    jump(harness, 0.87)
    check(await harness.until(lambda record: record["state"] == SEARCH, 64), "no search after loss of lock")
    await harness.lock(harness.records[first]["time_s"], COLD_LIMIT_S, "lock after the loss")
    check(await harness.status() & LOCK_LOST, "lock_lost is not set after a loss of lock")
    await harness.access(STATUS, 0x00)
    check(await harness.status() & LOCK_LOST, "lock_lost cleared on a written zero")
    await harness.access(STATUS, LOCK_LOST)
    status = await harness.status()
    figures["status"] = status
    check(not status & LOCK_LOST, "lock_lost did not clear on a written one")
    check(status & LOCKED_BIT, "the lock bit fell on clearing lock_lost")
    return harness


async def sticky_ref_lost(dut, figures):
    harness = Harness(dut, load_parameters())
    await harness.cold_start(22)
    check(not await harness.status() & REF_LOST, "ref_lost is set after a cold start")
    await harness.gap(gap_cycles(harness))
    await harness.relock("relock after the gap")
    status = await harness.status()
    check(status & REF_LOST, "ref_lost is not set after a dropout")
    check(not status & LOCK_LOST, "a dropout set lock_lost")
    await harness.access(STATUS, LOCK_LOST)
    check(await harness.status() & REF_LOST, "ref_lost cleared on a one written to lock_lost")
    await harness.access(STATUS, REF_LOST)
    status = await harness.status()
    figures["status"] = status
    check(not status & REF_LOST, "ref_lost did not clear on a written one")
    return harness


case("case_sticky_lock_lost", sticky_lock_lost)
case("case_sticky_ref_lost", sticky_ref_lost)


def port_states(records):
    """STATUS as read over the port, beside the record of the cycle it describes.

    reg_rdata is registered on the edge that samples reg_re, so the value read in a
    period describes the state of the period before it.
    """
    pairs = []
    for before, after in zip(records, records[1:]):
        if after["reference"]:
            pairs.append((before, after["rdata"] >> 5, after["rdata"] & LOCKED_BIT))
    return pairs


def distinct(values):
    return [value for index, value in enumerate(values) if index == 0 or values[index - 1] != value]


async def status_over_port(dut, figures):
    harness = Harness(dut, load_parameters())
    harness.poll = STATUS
    await harness.cold_start(28)
    cold = port_states(harness.records)
    first = len(harness.records)
    await harness.gap(gap_cycles(harness))
    await harness.relock("relock with STATUS polled")
    relock = port_states(harness.records[first - 1:])
    sequence = distinct([state for _, state, _ in cold])
    figures["cold_states"] = "-".join(STATE_NAMES[state] for state in sequence)
    figures["relock_states"] = "-".join(STATE_NAMES[state] for state in distinct([state for _, state, _ in relock]))
    check(sequence == [RESET, SEARCH, REALIGN, ACQUIRE, LOCKED], f"STATUS read {figures['cold_states']} in a cold start")
    check(distinct([state for _, state, _ in relock]) == [LOCKED, HOLD, RELOCK, LOCKED],
          f"STATUS read {figures['relock_states']} through a dropout")
    pairs = cold + relock
    check(all(state == LOCKED for _, state, lock in pairs if lock), "STATUS.lock is set outside LOCKED")
    check(all(lock == int(record["lock"]) for record, _, lock in pairs if not record["hold"]),
          "STATUS.lock differs from the lock output")
    check(all(lock for _, _, lock in cold[-TAIL_CYCLES:]), "STATUS.lock is clear at the end of the cold start")
    return harness


case("case_status_over_port", status_over_port)


# -----------------------------------------------------------------------------
# Frequency error monitor and registers
# -----------------------------------------------------------------------------

def signed(value):
    return value - 256 if value & 0x80 else value


async def frequency_error(dut, figures, sign):
    harness = Harness(dut, load_parameters())
    await harness.reset()
    expected = {+1: ((0.05, 50, 53), (0.25, 127, 127)), -1: ((0.05, -53, -50), (0.25, -128, -128))}
    for share, low, high in expected[sign]:
        harness.direct_hz = harness.parameters.f_ref_hz * (1 + sign * share)
        await harness.cycles(2100)
        value = signed(await harness.access(FERR))
        figures[f"ferr_{round(share * 100)}pct"] = value
        check(low <= value <= high, f"FERR reads {value} at {sign * share:+.0%}, not {low} to {high}")
    return harness


case("case_ferr_plus_25pct", frequency_error, sign=+1)
case("case_ferr_minus_25pct", frequency_error, sign=-1)


async def ferr_sweep(dut, figures, divide):
    """FERR over the sweep's errors, with the model's oscillator set to each error in turn.

    The model runs with its pump off and VCTRL at the preset, whatever the sequencer
    asks, so that div_rst never stops the count. Each error starts on the first cycle of
    a window, which is two cycles before the edge that ends the window before it, because
    the edge counts reach the reference domain that late. The band curves are swapped in
    place, so the divider's phase runs on across the change. FERR is read on the bus after
    the window ends, while the next error runs.
    """
    nominal = load_parameters()
    harness = Harness(dut, nominal)
    band = 4
    last = ferr.WINDOW_CYCLES - 3

    def set_error(error):
        target = divide * nominal.f_ref_hz * (1 + error)
        parameters = scaled(nominal, target / centre(nominal, band))
        harness.loop.parameters = parameters
        harness.loop.curves = [model.Curve(curve) for curve in parameters.bands]

    errors = ferr.sweep_errors()
    await harness.reset()
    harness.held_controls = model.Controls(band=band, divide=divide, pump_en=False, preset=True, div_rst=False,
                                           arm=False, clear=False)
    set_error(errors[0])
    check(await harness.until(lambda record: record["ferr_timer"] == last, ferr.WINDOW_CYCLES + 8),
          "the FERR window never turned")
    points, pending = [], None
    for error in errors:
        set_error(error)
        first = len(harness.records)
        check(await harness.until(lambda record: record["ferr_timer"] == 0, 4), "the window did not end")
        if pending is not None:
            points.append(dict(pending, ferr=signed(await harness.access(FERR))))
        check(await harness.until(lambda record: record["ferr_timer"] == last, ferr.WINDOW_CYCLES),
              "the window did not reach its last cycle")
        window = harness.records[first:]
        check(len(window) == ferr.WINDOW_CYCLES, f"the window held {len(window)} cycles")
        pending = dict(divide=divide, error=window[-1]["f_hz"] / (divide * nominal.f_ref_hz) - 1,
                       count=sum(record["fb"] for record in window))
    check(await harness.until(lambda record: record["ferr_timer"] == 0, 4), "the last window did not end")
    points.append(dict(pending, ferr=signed(await harness.access(FERR))))
    figures["points"] = points
    return harness


for divide in ferr.SWEEP_DIVIDES:
    case(f"sweep_ferr_n{divide}", ferr_sweep, divide=divide)


async def register_writes(dut, figures):
    harness = Harness(dut, load_parameters())
    harness.direct_hz = harness.parameters.f_ref_hz
    await harness.reset()
    await harness.access(DIV, 20)
    check(await harness.access(DIV) == 20 and harness.records[-1]["divide"] == 20, "DIV = 20 was not taken")
    check(not await harness.access(STATUS) & REFUSED, "a good write was refused")
    for value in (15, 29, 0xFF):
        await harness.access(DIV, value)
        check(await harness.access(DIV) == 20, f"DIV = {value} was taken")
        check(await harness.access(STATUS) & REFUSED, f"DIV = {value} was not flagged")
        await harness.access(STATUS, REFUSED)
        check(not await harness.access(STATUS) & REFUSED, "the refused flag did not clear")
    await harness.access(BAND, 3)
    await harness.access(CTRL, ENABLE | MANUAL)
    await harness.cycles(4)
    check(await harness.access(BAND) == 3, "manual band 3 not in use")
    await harness.access(BAND, 8)
    await harness.cycles(4)
    check(await harness.access(BAND) == 3, "BAND = 8 changed the band in use")
    check(await harness.access(STATUS) & REFUSED, "BAND = 8 was not flagged")

    await harness.access(CTRL, 0)
    await harness.cycles(20)
    check(harness.records[-1]["state"] == RESET, "clearing enable did not stop the sequencer")
    await harness.access(CTRL, ENABLE)
    check(await harness.until(lambda record: record["state"] == SEARCH, 12), "no search after enable was set again")
    figures["checks"] = 11
    return harness


case("case_register_writes", register_writes)


async def duty_flags(dut, figures):
    harness = Harness(dut, load_parameters())
    harness.direct_hz = harness.parameters.f_ref_hz
    await harness.reset()
    check(await harness.access(DUTY) == 0, "DUTY is not clear after reset")
    harness.duty = (True, False)
    await harness.cycles(2)
    harness.duty = (False, False)
    await harness.cycles(4)
    check(await harness.access(DUTY) == 0b01, "a duty_lo pulse did not stick")
    harness.duty = (False, True)
    await harness.cycles(2)
    harness.duty = (False, False)
    await harness.cycles(4)
    check(await harness.access(DUTY) == 0b11, "a duty_hi pulse did not stick")
    await harness.access(DUTY, 0b01)
    check(await harness.access(DUTY) == 0b10, "writing one to duty_lo did not clear it alone")
    await harness.access(DUTY, 0b10)
    check(await harness.access(DUTY) == 0, "writing one to duty_hi did not clear it")
    await harness.access(CTRL, ENABLE | 0x08)
    check(bool(dut.duty_en.value), "CTRL.duty_en does not drive duty_en")
    figures["checks"] = 6
    return harness


case("case_duty_flags", duty_flags)


# -----------------------------------------------------------------------------
# Scenarios for the model bench
# -----------------------------------------------------------------------------

async def cold_with_counts(dut, figures, divide, share=None):
    """A cold start on the fitted curves, or with the target at a share between band centres.

    The counts that the search will see at the preset are recorded beside its figures.
    """
    parameters = load_parameters()
    if share is not None:
        parameters = between_centres(parameters, divide, share)
    target = divide * parameters.f_ref_hz
    figures["preset_counts"] = [16 * centre(parameters, band) / target for band in range(model.BANDS)]
    return await cold(dut, figures, divide, parameters)


for divide in range(16, 29):
    case(f"scenario_cold_n{divide}_fit", cold_with_counts, divide=divide)
for divide in (16, 22, 28):
    for share, sign in ((0.3, "low"), (0.7, "high")):
        case(f"scenario_cold_n{divide}_{sign}", cold_with_counts, divide=divide, share=share)
    case(f"scenario_relock_n{divide}", relock, divide=divide, point=8)
