# =============================================================================
# model.py  Sampled loop model of the self-biased PLL
# =============================================================================

import bisect
import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

F_REF_HZ            = 25e6
LOCK_WINDOW_S       = 0.25e-9
HOLD_SAMPLE_S       = 2e-9
BANDS               = 8
DIVIDE_RANGE        = (16, 28)
NOMINAL             = Path(__file__).resolve().parent.parent / "tests" / "cases" / "model_nominal.json"

# integration steps inside a reference period
QUIET_STEP_S        = 1e-9
KICK_STEP_S         = 25e-12
KICK_SETTLED_V      = 1e-5
CROSSING_ITERATIONS = 40


class ModelError(Exception):
    """Parameters, controls or an operating point that the model can't use."""


def check_band(band):
    if not isinstance(band, (int, np.integer)) or isinstance(band, bool) or not 0 <= band < BANDS:
        raise ModelError(f"band {band!r} is outside 0..{BANDS - 1}")


def check_divide(divide):
    low, high = DIVIDE_RANGE
    if not isinstance(divide, (int, np.integer)) or isinstance(divide, bool) or not low <= divide <= high:
        raise ModelError(f"divide ratio N = {divide!r} is outside {low}..{high}")


def finite(name, value, positive=False, zero=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} = {value!r} is not a finite number")
    if positive and (value < 0 or (value == 0 and not zero)):
        raise ModelError(f"{name} = {value!r} must be positive")
    return float(value)


# -----------------------------------------------------------------------------
# Parameters fitted at one corner
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class BandCurve:
    vctrl_v: tuple[float, ...]
    f_hz: tuple[float, ...]
    id_a: tuple[float, ...]
    r_ohm: tuple[float, ...]
    kvbp_hz_per_v: tuple[float, ...]  # negative where the kick works as intended
    leak_a: tuple[float, ...]         # into C1 with both pumps idle, positive raising VCTRL

    def __post_init__(self):
        columns = {item.name: getattr(self, item.name) for item in fields(self)}
        for name, column in columns.items():
            if not isinstance(column, (tuple, list)):
                raise ModelError(f"{name} must be a list of numbers, not {column!r}")
            object.__setattr__(self, name, tuple(float(finite(name, value)) for value in column))
        lengths = {len(column) for column in columns.values()}
        if len(lengths) != 1 or min(lengths) < 2:
            raise ModelError(f"a band curve needs equal columns of two or more points, not {sorted(lengths)}")
        if any(later <= earlier for earlier, later in zip(self.vctrl_v, self.vctrl_v[1:])):
            raise ModelError("the VCTRL grid of a band curve must rise")
        for name in ("f_hz", "id_a", "r_ohm"):
            if min(getattr(self, name)) <= 0:
                raise ModelError(f"{name} of a band curve must be positive")


@dataclass(frozen=True)
class Parameters:
    corner: str
    vdd_v: float
    bands: tuple[BandCurve, ...]
    x: float
    y: float
    c1_f: float
    tau_vbp_s: float
    pfd_reset_s: float
    divider_delay_s: float
    vctrl_preset_v: float
    f_ref_hz: float = F_REF_HZ
    source: str = ""

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelError(f"corner {self.corner!r} must be a name")
        if not isinstance(self.source, str):
            raise ModelError("source must be text")
        if len(self.bands) != BANDS or not all(isinstance(band, BandCurve) for band in self.bands):
            raise ModelError(f"parameters need {BANDS} band curves, band 0 first, not {len(self.bands)}")
        object.__setattr__(self, "bands", tuple(self.bands))
        for name in ("vdd_v", "x", "y", "c1_f", "f_ref_hz"):
            finite(name, getattr(self, name), positive=True, zero=False)
        for name in ("tau_vbp_s", "pfd_reset_s", "divider_delay_s"):
            finite(name, getattr(self, name), positive=True)
        finite("vctrl_preset_v", self.vctrl_preset_v, positive=True)

    def to_json(self) -> str:
        return json.dumps(asdict(self), indent=1)

    @classmethod
    def from_json(cls, text: str) -> "Parameters":
        try:
            data = json.loads(text)
        except (TypeError, ValueError) as error:
            raise ModelError(f"parameters are not JSON: {error}") from None
        if not isinstance(data, dict):
            raise ModelError("parameters must be a JSON object")
        names = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls) if item.name not in ("f_ref_hz", "source")}
        missing, unknown = required - data.keys(), data.keys() - names
        if missing or unknown:
            raise ModelError(f"parameters miss {sorted(missing)} or hold unknown {sorted(unknown)}")
        bands = data["bands"]
        if not isinstance(bands, list):
            raise ModelError("bands must be a list")
        curve_names = {item.name for item in fields(BandCurve)}
        for band in bands:
            if not isinstance(band, dict) or band.keys() != curve_names:
                raise ModelError(f"a band curve must hold exactly {sorted(curve_names)}")
        try:
            return cls(**dict(data, bands=tuple(BandCurve(**band) for band in bands)))
        except TypeError as error:
            raise ModelError(f"parameters are garbled: {error}") from None


def nominal() -> Parameters:
    """The tt fit committed with the model bench that generated it."""
    try:
        text = NOMINAL.read_text()
    except OSError as error:
        raise ModelError(f"no nominal parameters: {error}") from None
    return Parameters.from_json(text)


# -----------------------------------------------------------------------------
# Tuning curve of one band
# -----------------------------------------------------------------------------

class Curve:
    """f(VCTRL) as a monotone cubic through the measured points, linear beyond them."""

    def __init__(self, band: BandCurve):
        self.v = list(band.vctrl_v)
        self.f = list(band.f_hz)
        self.id = list(band.id_a)
        self.r = list(band.r_ohm)
        self.kvbp = list(band.kvbp_hz_per_v)
        self.leak = list(band.leak_a)
        self.slopes = self.hermite_slopes(self.v, self.f)

    @staticmethod
    def hermite_slopes(v, f):
        # Fritsch and Carlson, so the cubic never turns back between points
        secants = [(f[i + 1] - f[i]) / (v[i + 1] - v[i]) for i in range(len(v) - 1)]
        slopes = [secants[0]] + [0.0] * (len(v) - 2) + [secants[-1]]
        for i in range(1, len(v) - 1):
            left, right = secants[i - 1], secants[i]
            if left * right > 0:
                width_left, width_right = v[i] - v[i - 1], v[i + 1] - v[i]
                slopes[i] = 3 * (width_left + width_right) / ((2 * width_right + width_left) / left
                                                              + (width_right + 2 * width_left) / right)
        return slopes

    def segment(self, vctrl):
        return min(max(bisect.bisect_right(self.v, vctrl) - 1, 0), len(self.v) - 2)

    def frequency(self, vctrl):
        if vctrl <= self.v[0]:
            return self.f[0] + self.slopes[0] * (vctrl - self.v[0])
        if vctrl >= self.v[-1]:
            return self.f[-1] + self.slopes[-1] * (vctrl - self.v[-1])
        i = self.segment(vctrl)
        width = self.v[i + 1] - self.v[i]
        s = (vctrl - self.v[i]) / width
        return ((2 * s**3 - 3 * s**2 + 1) * self.f[i] + (s**3 - 2 * s**2 + s) * width * self.slopes[i]
                + (-2 * s**3 + 3 * s**2) * self.f[i + 1] + (s**3 - s**2) * width * self.slopes[i + 1])

    def gain(self, vctrl):
        """df/dVCTRL (Hz/V)."""
        if vctrl <= self.v[0]:
            return self.slopes[0]
        if vctrl >= self.v[-1]:
            return self.slopes[-1]
        i = self.segment(vctrl)
        width = self.v[i + 1] - self.v[i]
        s = (vctrl - self.v[i]) / width
        return ((6 * s**2 - 6 * s) * self.f[i] / width + (3 * s**2 - 4 * s + 1) * self.slopes[i]
                + (-6 * s**2 + 6 * s) * self.f[i + 1] / width + (3 * s**2 - 2 * s) * self.slopes[i + 1])

    def linear(self, column, vctrl):
        """A measured column between grid points, held at its end values beyond them."""
        if vctrl <= self.v[0]:
            return column[0]
        if vctrl >= self.v[-1]:
            return column[-1]
        i = self.segment(vctrl)
        s = (vctrl - self.v[i]) / (self.v[i + 1] - self.v[i])
        return column[i] + s * (column[i + 1] - column[i])

    def lock_point(self, target_hz):
        """VCTRL at which the band runs at the target, inside the measured grid."""
        low, high = self.v[0], self.v[-1]
        f_low, f_high = self.frequency(low), self.frequency(high)
        if not min(f_low, f_high) <= target_hz <= max(f_low, f_high):
            return None
        for _ in range(60):
            middle = (low + high) / 2
            if (self.frequency(middle) - target_hz) * (f_low - target_hz) > 0:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def curve(parameters, band):
    check_band(band)
    return Curve(parameters.bands[band])


def lock_point(parameters, band, divide):
    """VCTRL at which the band reaches N f_ref, or ModelError if the band does not cover it."""
    check_divide(divide)
    target = divide * parameters.f_ref_hz
    vctrl = curve(parameters, band).lock_point(target)
    if vctrl is None:
        raise ModelError(f"band {band} does not reach {target / 1e6:.0f} MHz (N = {divide}) at {parameters.corner}")
    return vctrl


# -----------------------------------------------------------------------------
# Linear sampled loop
# -----------------------------------------------------------------------------

def loop_gains(parameters, band, divide, vctrl_v=None):
    """a and b of L(z) = a/(z-1) + b z/(z-1)^2 at the operating point.

    A phase error e turns cp2 on for e, which lifts VBP by y ID R for e and moves the fb
    edge by a e. cp1 leaves x ID e on C1, which moves the fb edge by b e every period.
    """
    check_band(band)
    check_divide(divide)
    if vctrl_v is None:
        vctrl_v = lock_point(parameters, band, divide)
    tuning = curve(parameters, band)
    f = divide * parameters.f_ref_hz
    stage = tuning.linear(tuning.id, vctrl_v)
    kvctrl = tuning.gain(vctrl_v)
    if kvctrl >= 0:
        raise ModelError(f"band {band} does not slow down as VCTRL rises at {vctrl_v:.3f} V")
    a = -tuning.linear(tuning.kvbp, vctrl_v) * parameters.y * stage * tuning.linear(tuning.r, vctrl_v) / f
    b = -kvctrl * parameters.x * stage / (parameters.c1_f * f * parameters.f_ref_hz)
    return a, b


def worst_leakage(parameters):
    """The leakage into C1 of largest size over every band and point, with its sign."""
    return max((value for band in parameters.bands for value in band.leak_a), key=abs)


def kick(parameters, band, vctrl_v):
    """VBP's step with cp2's full current into vbuf's 1/gm at the operating point (V)."""
    tuning = curve(parameters, band)
    return parameters.y * tuning.linear(tuning.id, vctrl_v) * tuning.linear(tuning.r, vctrl_v)


def vbp_pole(parameters):
    """The VBP pole mapped to one reference period."""
    if parameters.tau_vbp_s == 0:
        return 0.0
    return math.exp(-1 / (parameters.f_ref_hz * parameters.tau_vbp_s))


def open_loop(z, a, b, pole=0.0):
    """L(z) with the kick spread by the VBP pole p: a/(z-1) - a p/(z-p) + b z/(z-1)^2."""
    return a / (z - 1) - a * pole / (z - pole) + b * z / (z - 1) ** 2


def characteristic(a, b, pole=0.0):
    """(1 + L(z)) (z-1)^2 (z-p) as a cubic in z, highest power first."""
    # (z-1)^2 (z-p) + a (z-1)(z-p) - a p (z-1)^2 + b z (z-p)
    cubic = np.polymul([1, -2, 1], [1, -pole])
    cubic = np.polyadd(cubic, a * np.polymul([1, -1], [1, -pole]))
    cubic = np.polyadd(cubic, -a * pole * np.array([1, -2, 1]))
    return np.polyadd(cubic, b * np.array([1, -pole, 0]))


def closed_loop_poles(a, b, pole=0.0):
    if b == 0:
        # the pole at z = 1 cancels without the integral path
        return np.roots(np.polyadd(np.polymul([1, -1], [1, -pole]), [a * (1 - pole), 0]))
    return np.roots(characteristic(a, b, pole))


def linear_step(a, b, pole=0.0, step_s=3e-9, cycles=40):
    """Phase error at each reference edge after a phase step, in the linear loop L(z).

    The signs follow step_response, so step_s > 0 (fb early) starts at -step_s. The error
    is E(z) = -step z/(z-1) / (1 + L(z)) = -step z (z-1)(z-p) / D(z), with D the
    characteristic cubic, run as its difference equation.
    """
    for name, value in (("a", a), ("b", b), ("pole", pole), ("step_s", step_s)):
        finite(name, value)
    if not isinstance(cycles, int) or isinstance(cycles, bool) or cycles < 1:
        raise ModelError(f"a step response needs one cycle or more, not {cycles!r}")
    denominator = characteristic(a, b, pole)
    numerator = -step_s * np.array([1, -(1 + pole), pole])
    errors = []
    for k in range(cycles):
        drive = numerator[k] if k < numerator.size else 0.0
        feedback = sum(denominator[i] * errors[k - i] for i in range(1, 4) if k - i >= 0)
        errors.append(float((drive - feedback) / denominator[0]))
    return errors


def sampled_response(a, b, pole=0.0, points=20000):
    """f_ref over the -3 dB bandwidth, and the peaking in dB, of L/(1+L) on the unit circle."""
    for name, value in (("a", a), ("b", b)):
        finite(name, value)
    radius = max(abs(closed_loop_poles(a, b, pole)))
    if radius >= 1:
        raise ModelError(f"the sampled loop with a = {a:.4g}, b = {b:.4g} is unstable (pole radius {radius:.4f})")
    share = np.geomspace(1e-5, 0.5, points)
    z = np.exp(2j * np.pi * share)
    gain = open_loop(z, a, b, pole)
    magnitude = np.abs(gain / (1 + gain))
    peaking = max(20 * math.log10(float(np.max(magnitude))), 0.0)
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0:
        # no -3 dB point up to f_ref / 2, so the ratio is at most 2
        return 2.0, peaking
    i = below[0]
    if i == 0:
        raise ModelError("the closed loop is below -3 dB at the lowest frequency evaluated")
    # interpolate the crossing in log frequency
    low, high = 20 * np.log10(magnitude[i - 1:i + 1])
    s = (-10 * math.log10(2) - low) / (high - low)
    bandwidth = math.exp(math.log(share[i - 1]) + s * (math.log(share[i]) - math.log(share[i - 1])))
    return 1 / bandwidth, peaking


def closed_loop(parameters, band, divide, vctrl_v=None):
    """(f_ref / closed-loop bandwidth, peaking in dB) at the operating point."""
    a, b = loop_gains(parameters, band, divide, vctrl_v)
    return sampled_response(a, b, vbp_pole(parameters))


# -----------------------------------------------------------------------------
# Cycle-by-cycle loop
# -----------------------------------------------------------------------------

@dataclass
class Controls:
    band: int
    divide: int
    pump_en: bool
    preset: bool
    div_rst: bool
    arm: bool
    clear: bool


@dataclass
class Cycle:
    fb_edges_s: list[float]
    phase_error_s: float | None
    early: bool
    late: bool
    hold: bool
    vctrl_v: float
    f_hz: float


@dataclass
class PumpState:
    up: bool = False
    dn: bool = False
    reset_until: float | None = None
    up_since: float | None = None
    dn_since: float | None = None

    @property
    def direction(self):
        """+1 while DN alone is on (raises VCTRL and VBP), -1 while UP alone is on."""
        return int(self.dn and not self.up) - int(self.up and not self.dn)


class Loop:
    """The PLL advanced one reference period at a time.

    Times inside a period run from its reference edge. The controls of a period take
    effect just after its reference edge, so a PFD enabled on an edge does not see it.
    """

    def __init__(self, parameters: Parameters, band: int = 4, divide: int = 28,
                 vctrl_v: float | None = None, seed: int = 1, edge_noise_s: float = 0.0):
        check_band(band)
        check_divide(divide)
        self.parameters = parameters
        self.period = 1 / parameters.f_ref_hz
        self.curves = [Curve(curve) for curve in parameters.bands]
        self.band, self.divide = band, divide
        self.vctrl = parameters.vctrl_preset_v if vctrl_v is None else finite("vctrl_v", vctrl_v)
        self.kick = 0.0
        self.count = 0.0
        self.divider_held = False
        self.pending_fb = []
        self.pfd = PumpState()
        self.pump_en = self.preset = self.arm = self.clear = False
        self.hold = self.early = self.late = False
        self.time = 0.0
        self.samples = []
        self.random = np.random.default_rng(seed)
        self.edge_noise = finite("edge_noise_s", edge_noise_s, positive=True)

    # ---- operating point -------------------------------------------------

    @property
    def enabled(self):
        return self.pump_en and not self.hold

    def frequency(self, vctrl=None, kick=None):
        """Ring frequency with the kick on VBP, held at zero where the kick would take it below."""
        tuning = self.curves[self.band]
        vctrl = self.vctrl if vctrl is None else vctrl
        kick = self.kick if kick is None else kick
        return max(tuning.frequency(vctrl) + tuning.linear(tuning.kvbp, vctrl) * kick, 0.0)

    def currents(self):
        tuning = self.curves[self.band]
        stage = tuning.linear(tuning.id, self.vctrl)
        return self.parameters.x * stage, self.parameters.y * stage, tuning.linear(tuning.r, self.vctrl)

    # ---- integration -----------------------------------------------------

    def trajectory(self, duration):
        """VCTRL and the VBP kick after a given time with the present pump state."""
        p = self.parameters
        icp1, icp2, resistance = self.currents()
        direction = self.pfd.direction
        tuning = self.curves[self.band]
        if self.preset:
            vctrl = p.vctrl_preset_v
        else:
            leakage = tuning.linear(tuning.leak, self.vctrl)
            vctrl = self.vctrl + (direction * icp1 + leakage) * duration / p.c1_f
            vctrl = min(max(vctrl, 0.0), p.vdd_v)
        target = direction * icp2 * resistance
        if p.tau_vbp_s == 0:
            kick = target
        else:
            kick = target + (self.kick - target) * math.exp(-duration / p.tau_vbp_s)
        return vctrl, kick

    def phase_gain(self, duration):
        """VCO cycles over a step, by Simpson's rule on the instantaneous frequency."""
        if duration <= 0:
            return 0.0
        start = self.frequency()
        middle = self.frequency(*self.trajectory(duration / 2))
        end = self.frequency(*self.trajectory(duration))
        return duration / 6 * (start + 4 * middle + end)

    def step_length(self):
        active = self.pfd.direction != 0 or abs(self.kick) > KICK_SETTLED_V
        if active and self.parameters.tau_vbp_s > 0:
            return max(min(QUIET_STEP_S, self.parameters.tau_vbp_s / 4), KICK_STEP_S / 10)
        return KICK_STEP_S * 4 if active else QUIET_STEP_S

    def advance(self, stop):
        """Integrate up to stop, or to the divider's next count of N, whichever is first.

        Returns the time of that count, or None when stop was reached.
        """
        while self.time < stop:
            duration = min(self.step_length(), stop - self.time)
            gained = 0.0 if self.divider_held else self.phase_gain(duration)
            if self.count + gained >= self.divide:
                needed = self.divide - self.count
                low, high = 0.0, duration
                for _ in range(CROSSING_ITERATIONS):
                    middle = (low + high) / 2
                    if self.phase_gain(middle) < needed:
                        low = middle
                    else:
                        high = middle
                self.vctrl, self.kick = self.trajectory(high)
                self.time += high
                self.count = 0.0
                return self.time
            self.vctrl, self.kick = self.trajectory(duration)
            self.count += gained
            self.time += duration
        return None

    # ---- PFD and lock detector events ------------------------------------

    def reset_pfd(self):
        self.pfd = PumpState()

    def reference_edge(self, record):
        pfd = self.pfd
        self.samples.append((self.time + self.parameters.pfd_reset_s + LOCK_WINDOW_S, "late"))
        if not self.enabled or pfd.reset_until is not None or pfd.up:
            return
        pfd.up, pfd.up_since = True, self.time
        if pfd.dn:
            record["phase_error"] = pfd.dn_since - self.time
            pfd.reset_until = self.time + self.parameters.pfd_reset_s

    def feedback_edge(self, record):
        pfd = self.pfd
        record["fb"].append(self.time)
        self.samples.append((self.time + self.parameters.pfd_reset_s + LOCK_WINDOW_S, "early"))
        self.samples.append((self.time + HOLD_SAMPLE_S, "hold"))
        if not self.enabled or pfd.reset_until is not None or pfd.dn:
            return
        pfd.dn, pfd.dn_since = True, self.time
        if pfd.up:
            if pfd.up_since >= record["start"]:
                record["phase_error"] = self.time - pfd.up_since
            pfd.reset_until = self.time + self.parameters.pfd_reset_s

    def sample(self, kind):
        if kind == "late":
            self.late = self.pfd.up
        elif kind == "early":
            self.early = self.pfd.dn
        elif kind == "hold" and self.arm and not self.clear and self.pfd.dn and not self.pfd.up:
            # hold drops the PFD enable at once, which ends the DN pulse here
            self.hold = True
            self.reset_pfd()

    def apply(self, controls):
        check_band(controls.band)
        check_divide(controls.divide)
        self.band, self.divide = controls.band, controls.divide
        if controls.div_rst:
            self.count, self.divider_held = 0.0, True
        else:
            self.divider_held = False
        self.preset = bool(controls.preset)
        if self.preset:
            self.vctrl = self.parameters.vctrl_preset_v
        self.arm, self.clear, self.pump_en = bool(controls.arm), bool(controls.clear), bool(controls.pump_en)
        if self.clear:
            self.hold = False
        if not self.enabled:
            self.reset_pfd()

    # ---- one reference period --------------------------------------------

    def run_until(self, stop, record):
        """Integrate and handle the PFD and lock detector events up to stop."""
        while True:
            events = [time for time in self.pending_fb if time < stop]
            events += [time for time, _ in self.samples if time < stop]
            if self.pfd.reset_until is not None:
                events.append(self.pfd.reset_until)
            following = min(events + [stop])
            crossing = self.advance(max(following, self.time))
            if crossing is not None:
                noise = self.random.normal(0.0, self.edge_noise) if self.edge_noise else 0.0
                self.pending_fb.append(crossing + self.parameters.divider_delay_s + noise)
                self.pending_fb.sort()
                continue
            if self.pfd.reset_until is not None and self.pfd.reset_until <= self.time:
                self.reset_pfd()
            for time in [time for time in self.pending_fb if time <= self.time]:
                self.pending_fb.remove(time)
                self.feedback_edge(record)
            for due in sorted(item for item in self.samples if item[0] <= self.time):
                self.samples.remove(due)
                self.sample(due[1])
            if self.time >= stop:
                break

    def reference_cycle(self, controls: Controls, reference: bool = True) -> Cycle:
        """Advance one reference period (1/f_ref).

        reference=False: the reference edge is missing. With arm high, hold sets 2 ns after
        the next fb edge and drops the PFD enable at once, and VCTRL then droops by leakage.
        phase_error_s is the period's own comparison, or the whole period when its UP pulse
        is still open at the end, and None when the PFD compared nothing.
        """
        start = self.time
        stop = start + self.period
        record = {"start": start, "fb": [], "phase_error": None}
        if reference:
            self.reference_edge(record)
        self.apply(controls)

        self.run_until(stop, record)

        if record["phase_error"] is None and self.pfd.up and self.pfd.up_since == start:
            record["phase_error"] = self.period
        self.time = stop
        return Cycle(fb_edges_s=[time - start for time in record["fb"]], phase_error_s=record["phase_error"],
                     early=self.early, late=self.late, hold=self.hold, vctrl_v=self.vctrl, f_hz=self.frequency())


# -----------------------------------------------------------------------------
# Step response
# -----------------------------------------------------------------------------

def step_response(parameters, band, divide, vctrl_v=None, step_s=3e-9, cycles=40):
    """Phase error at each reference edge after a phase step, from the cycle-by-cycle loop.

    The loop starts at vctrl_v (the lock point of band and N when None) with the PFD
    enabled and idle. step_s > 0 puts the first reference edge step_s after the first fb
    edge (fb early, DN first), as the loop bench does.
    """
    check_band(band)
    check_divide(divide)
    finite("step_s", step_s)
    if abs(step_s) >= 1 / parameters.f_ref_hz / 2:
        raise ModelError(f"a step of {step_s * 1e9:.2f} ns is not below half a reference period")
    if vctrl_v is None:
        vctrl_v = lock_point(parameters, band, divide)
    loop = Loop(parameters, band, divide, vctrl_v)
    running = Controls(band=band, divide=divide, pump_en=True, preset=False, div_rst=False, arm=False, clear=False)

    # lead-in up to the first reference edge at 0, with the first fb edge at -step_s
    crossing = -step_s - parameters.divider_delay_s
    loop.time = min(crossing, 0.0) - 1e-9
    loop.apply(running)
    loop.count = divide - loop.frequency() * (crossing - loop.time)
    if not 0 <= loop.count < divide:
        raise ModelError(f"the ring at {loop.frequency() / 1e6:.1f} MHz can't place the first fb edge")
    loop.run_until(0.0, {"start": loop.time, "fb": [], "phase_error": None})
    loop.time = 0.0

    errors = []
    for _ in range(cycles):
        cycle = loop.reference_cycle(running)
        if cycle.phase_error_s is None:
            raise ModelError(f"the PFD compared no edges in cycle {len(errors) + 1} of the step response")
        errors.append(cycle.phase_error_s)
    return errors
