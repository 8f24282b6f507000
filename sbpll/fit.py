# =============================================================================
# fit.py  Block measurements at a corner into model parameters
# =============================================================================

import re
import statistics

import numpy as np

from . import kick, spice
from .edges import MeasurementError, read_table, rising_edges
from .model import BANDS, F_REF_HZ, BandCurve, ModelError, Parameters

# VCTRL grid and the VBP node
VCTRL_LOW        = 0.45
VCTRL_TOP_MARGIN = 0.75
POINTS           = 5
AC_LOW_HZ        = 1e6
AC_HZ            = 200e6
POLE_FLAT        = 0.01

# oscillator deck (ns, V)
MAX_STEP_PS      = 25
SETTLE_NS        = 2.5
STEP_UP_NS       = 7.0
STEP_DOWN_NS     = 11.9
RECOVER_NS       = 0.7
STOP_NS          = 16.8
VBP_STEP_V       = 0.02
MIN_CROSSINGS    = 2

# stop ramp (ns, V/ns). The kick bench's 40 ns run sees its four edges after
# 10 ns for certain down to STOP_HZ, so both benches read the same stop.
RAMP_START_NS    = 6.0
RAMP_V_PER_NS    = 0.008
RAMP_TOP_MARGIN  = 0.45
STOP_HZ          = kick.LEAST_EDGES / (kick.RUN_NS * 0.75 * 1e-9)

# edge timing decks
EDGE_PS          = 100
SOURCE_OHM       = 50
FB_AFTER_REF_NS  = 1.0
DIVIDER_HZ       = 700e6
DIVIDER_N        = 16

# decks run side by side, each band in its own folder
PARALLEL         = 4


def vctrl_grid(vdd, points=POINTS):
    return [VCTRL_LOW + (vdd - VCTRL_TOP_MARGIN - VCTRL_LOW) * k / (points - 1) for k in range(points)]


def band_bits(band):
    return [band >> bit & 1 for bit in range(3)]


def band_loop(body, bands, grid, vdd):
    """Control lines that run body at every band and VCTRL point, with {band} filled in and $k set."""
    step = (grid[-1] - grid[0]) / (len(grid) - 1)
    lines = []
    for band in bands:
        lines += [f"alter vband{bit} dc = {vdd if bit_set else 0}" for bit, bit_set in enumerate(band_bits(band))]
        lines += [f"foreach k {' '.join(str(index) for index in range(len(grid)))}",
                  f"  let vnow = {grid[0]:.6f} + $k * {step:.6f}",
                  "  alter vctl dc = $&vnow",
                  body.replace("{band}", str(band)),
                  "end"]
    return "\n".join(lines)


BAND_SOURCES = "\n".join(f"vband{bit} band{bit}_source 0 0\nrband{bit} band{bit}_source band{bit} 1k"
                         for bit in range(3))
BITS = "band0 band1 band2"


def band_code(band, vdd):
    """Band sources held at one band's code."""
    return "\n".join(f"vband{bit} band{bit}_source 0 {vdd if bit_set else 0}\nrband{bit} band{bit}_source band{bit} 1k"
                     for bit, bit_set in enumerate(band_bits(band)))


# -----------------------------------------------------------------------------
# Bias points, pump currents, R, the VBP pole and leakage
# -----------------------------------------------------------------------------

def pump_drivers(name, up, dn, vdd):
    """Kit inverter pairs that give one pump copy its UP and DN state."""
    lines = []
    for signal, level in (("up", up), ("dn", dn)):
        lines += [f"v{signal}_{name} {signal}_{name}_in 0 {vdd if level else 0}",
                  f"x{signal}b_{name} {signal}_{name}_in 0 0 vdd vdd {signal}b_{name} sky130_fd_sc_hd__inv_2",
                  f"x{signal}_{name} {signal}b_{name} 0 0 vdd vdd {signal}_{name} sky130_fd_sc_hd__inv_2"]
    return "\n".join(lines)


def bias_deck(setting, bands, grid):
    vdd = setting.vdd
    names = BIAS_NAMES[:-1]
    body = f"""  op
{chr(10).join(f'  let {name} = {vector}' for name, vector in zip(names, BIAS_VECTORS))}
{chr(10).join(f'  set {name} = "$&{name}"' for name in names)}
  ac lin 1 {AC_LOW_HZ} {AC_LOW_HZ}
  let zlow = abs(v(vbp))
  set zlow = "$&zlow"
  echo {{band}} $k {' '.join(f'${name}' for name in names)} $zlow >> bias.txt"""
    copies = []
    for pump, held in (("1", "vctrl"), ("2", "vbp")):
        for state, up, dn in (("up", 1, 0), ("dn", 0, 1)):
            name = f"{state}{pump}"
            copies += [pump_drivers(name, up, dn, vdd),
                       f"x{name} vdd 0 up_{name} upb_{name} dn_{name} dnb_{name} vbn vctrl_copy out_{name} {BITS} "
                       f"cp{pump}",
                       f"e{name} copy_{name} 0 {held} 0 1",
                       f"v{name} out_{name} copy_{name} 0"]
    return f"""* model fit: bias, pump currents, VBP resistance and leakage into C1
.include {setting.header}
.include {setting.netlist}
vdd vdd 0 {vdd}
vctl vctrl 0 {grid[0]}
{BAND_SOURCES}

* bias with idle pumps on VCTRL and VBP as in holdover. The ring's gates add no DC
* load on VBP and slow every operating point twofold, so the pole deck alone has them.
xbias vdd 0 vctrl vbn {BITS} biasgen
xbuf vdd 0 vctrl vbn vbp {BITS} vbuf
xlpf vdd 0 vctrl 0 lpf
{pump_drivers("hold", 0, 0, vdd)}
xcp1 vdd 0 up_hold upb_hold dn_hold dnb_hold vbn vctrl vctrl {BITS} cp1
xcp2 vdd 0 up_hold upb_hold dn_hold dnb_hold vbn vctrl vbp {BITS} cp2

* pump copies in each state, outputs held at a copy of VCTRL or VBP. Their own VCTRL
* pins see a copy too, so that their leakage stays out of the holdover figure.
ecopy vctrl_copy 0 vctrl 0 1
{chr(10).join(copies)}

* test current for the VBP resistance
itest 0 vbp dc 0 ac 1
.control
option numdgt=7
echo band point {' '.join(BIAS_NAMES)} > bias.txt
{band_loop(body, bands, grid, vdd)}
.endc
.end
"""


def pole_deck(setting, bands, vctrl):
    vdd = setting.vdd
    runs = []
    for band in bands:
        runs += [f"alter vband{bit} dc = {vdd if bit_set else 0}" for bit, bit_set in enumerate(band_bits(band))]
        runs += [f"ac lin 1 {AC_LOW_HZ} {AC_LOW_HZ}",
                 "let zlow = abs(v(vbp))",
                 'set zlow = "$&zlow"',
                 f"ac lin 1 {AC_HZ} {AC_HZ}",
                 "let zhigh = abs(v(vbp))",
                 'set zhigh = "$&zhigh"',
                 f"echo {band} $zlow $zhigh >> pole.txt"]
    return f"""* model fit: pole of the VBP node, loaded by the ring's gates
.include {setting.header}
.include {setting.netlist}
vdd vdd 0 {vdd}
vctl vctrl 0 {vctrl:.5f}
{BAND_SOURCES}
xbias vdd 0 vctrl vbn {BITS} biasgen
xbuf vdd 0 vctrl vbn vbp {BITS} vbuf
xring vdd 0 vbn vbp {BITS} outp outn ring
{pump_drivers("hold", 0, 0, vdd)}
xcp2 vdd 0 up_hold upb_hold dn_hold dnb_hold vbn vctrl vbp {BITS} cp2
itest 0 vbp dc 0 ac 1

* The ring at rest sits on its unstable balance point, where VBP's impedance shows the
* ring's gain. One stage is held at the ends of its swing to open the loop.
vholdp xring.o1p 0 {vdd}
vholdn xring.o1n 0 {vctrl:.5f}
.control
option numdgt=7
echo band zlow zhigh > pole.txt
{chr(10).join(runs)}
.endc
.end
"""


BIAS_VECTORS = ("v(vbn)", "v(vbp)", "i(vctl)", "i(vup1)", "i(vdn1)", "i(vup2)", "i(vdn2)")
BIAS_NAMES = ("vbn", "vbp", "leak", "up1", "dn1", "up2", "dn2", "zlow")


def read_rows(path, names, keys):
    """A table written by echo, one row of numbers for each key, under a header of names."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != list(names):
        raise MeasurementError(f"{path} does not start with the header {' '.join(names)}")
    rows = {}
    for words in lines[1:]:
        if len(words) != len(names):
            raise MeasurementError(f"{path}: row {' '.join(words)!r} holds {len(words)} values, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}: row {' '.join(words)!r} is not numbers") from None
        if not all(np.isfinite(values)):
            raise MeasurementError(f"{path}: row {' '.join(words)!r} holds a value that is not finite")
        key = tuple(int(value) for value in values[:keys])
        rows[key if keys > 1 else key[0]] = dict(zip(names[keys:], values[keys:]))
    return rows


def parse_bias(path, bands, grid):
    """Bias rows keyed by (band, point index)."""
    rows = read_rows(path, ("band", "point") + BIAS_NAMES, 2)
    expected = {(band, point) for band in bands for point in range(len(grid))}
    if set(rows) != expected:
        raise MeasurementError(f"the bias deck gave points {sorted(rows)}, not {sorted(expected)}")
    return rows


def parse_pole(path, bands):
    """Time constant of the VBP node in each band, from |Z| at AC_HZ against its low value."""
    rows = read_rows(path, ("band", "zlow", "zhigh"), 1)
    if set(rows) != set(bands):
        raise MeasurementError(f"the pole deck gave bands {sorted(rows)}, not {sorted(bands)}")
    poles = {}
    for band, row in rows.items():
        ratio = row["zlow"] / row["zhigh"]
        # a pole far above AC_HZ leaves |Z| flat within the solver's noise, which reads as no pole
        if ratio < 1 - POLE_FLAT:
            raise MeasurementError(f"VBP's impedance in band {band} rises with frequency "
                                   f"({row['zlow']:.4g} to {row['zhigh']:.4g} ohm)")
        poles[band] = float(np.sqrt(max(ratio, 1.0) ** 2 - 1) / (2 * np.pi * AC_HZ))
    return poles


def pump_currents(row):
    """Half the swing between UP and DN of each pump's output current, UP sinking."""
    # a held output's current reads positive flowing into the holding source, so a
    # pump that sinks from its output reads negative there
    for pump in ("1", "2"):
        if not row["up" + pump] < 0 < row["dn" + pump]:
            raise MeasurementError(f"cp{pump} has the wrong polarity: UP {row['up' + pump]:.3g} A, "
                                   f"DN {row['dn' + pump]:.3g} A")
    return (row["dn1"] - row["up1"]) / 2, (row["dn2"] - row["up2"]) / 2


# -----------------------------------------------------------------------------
# Oscillator at its DC bias, with a step on VBP alone
# -----------------------------------------------------------------------------

def oscillator_deck(setting, bias, bands, grid):
    vdd = setting.vdd
    runs = []
    for band in bands:
        runs += [f"alter vband{bit} dc = {vdd if bit_set else 0}" for bit, bit_set in enumerate(band_bits(band))]
        for index in range(len(grid)):
            row = bias[band, index]
            runs += [f"alter vbn dc = {row['vbn']:.6f}",
                     f"alter vbp dc = {row['vbp']:.6f}",
                     f"tran {MAX_STEP_PS}p {STOP_NS}n 0 {MAX_STEP_PS}p",
                     "let diff = v(outp) - v(outn)",
                     "let iring = i(vsring)",
                     f"wrdata oscillator_b{band}_p{index}.txt diff v(vbp_ring) v(vbn) iring"]
    step = VBP_STEP_V
    return f"""* model fit: oscillator at its DC bias, with a step on VBP alone
.include {setting.header}
.include {setting.netlist}
vdd vdd 0 {vdd}
vsring vdd vdd_ring 0
{BAND_SOURCES}

* VBN held, VBP stepped up and down around its DC value
vbn vbn 0 {grid[0]}
vbp vbp 0 {grid[0]}
vstep vbp_ring vbp pwl(0 0 {STEP_UP_NS}n 0 {STEP_UP_NS + 0.05}n {step} {STEP_DOWN_NS}n {step} {STEP_DOWN_NS + 0.05}n {-step})

* ring with its next stage, started by a 60 fC kick
xring vdd_ring 0 vbn vbp_ring {BITS} outp outn ring
xd2s vdd 0 outp outn clk d2s
cclk clk 0 10f
ikick 0 xring.o1p pulse(0 200u 0.1n 50p 50p 0.3n 1)
.option method=trap
.control
set wr_singlescale
option numdgt=7
{chr(10).join(runs)}
.endc
.end
"""


def crossings(time, signal):
    """Zero crossings of the differential output, rising and falling, interpolated."""
    rising = rising_edges(time, signal, 0.0)
    falling = rising_edges(time, -signal, 0.0)
    return np.sort(np.concatenate([rising, falling]))


def window(data, start_ns, stop_ns):
    """Frequency, mean VBP and VBN, and stage current over whole half periods of one window."""
    time = data[:, 0]
    inside = (time >= start_ns * 1e-9) & (time <= stop_ns * 1e-9)
    edges = crossings(time[inside], data[inside, 1])
    if edges.size < MIN_CROSSINGS:
        return None
    span = (time >= edges[0]) & (time <= edges[-1])
    sampled = time[span][-1] - time[span][0]
    average = lambda column: float(np.trapezoid(data[span, column], time[span]) / sampled)
    return {"f": (edges.size - 1) / 2 / (edges[-1] - edges[0]), "vbp": average(2), "vbn": average(3),
            "id": average(4) / 4}


def oscillator_point(path):
    """f, VBP, VBN, ID and kvbp of one point, or None where the ring does not oscillate."""
    data = read_table(path, 5)
    if data[-1, 0] < STOP_NS * 1e-9 * 0.999:
        raise MeasurementError(f"{path} ends at {data[-1, 0] * 1e9:.2f} ns, before {STOP_NS} ns")
    still = window(data, SETTLE_NS, STEP_UP_NS)
    raised = window(data, STEP_UP_NS + RECOVER_NS, STEP_DOWN_NS)
    lowered = window(data, STEP_DOWN_NS + RECOVER_NS, STOP_NS)
    if None in (still, raised, lowered):
        return None
    if raised["vbp"] <= lowered["vbp"]:
        raise MeasurementError(f"{path}: the step did not raise VBP")
    kvbp = (raised["f"] - lowered["f"]) / (raised["vbp"] - lowered["vbp"])
    return dict(still, kvbp=kvbp)


# -----------------------------------------------------------------------------
# Stop point of the ring and d2s under a rising VBP
# -----------------------------------------------------------------------------

def stop_deck(setting, band, vbn, start):
    """The ring and d2s running while VBP alone ramps up from start."""
    vdd = setting.vdd
    top = vdd - RAMP_TOP_MARGIN
    ramp_ns = (top - start) / RAMP_V_PER_NS
    return f"""* model fit: VBP at which the ring and d2s stop, band {band}
.include {setting.header}
.include {setting.netlist}
vdd vdd 0 {vdd}
{band_code(band, vdd)}
vbn vbn 0 {vbn:.6f}
vbp vbp_source 0 pwl(0 {start:.6f} {RAMP_START_NS}n {start:.6f} {RAMP_START_NS + ramp_ns:.3f}n {top:.6f})
rbp vbp_source vbp 100
xring vdd 0 vbn vbp {BITS} outp outn ring
xd2s vdd 0 outp outn clk d2s
cclk clk 0 10f
ikick 0 xring.o1p pulse(0 200u 0.1n 50p 50p 0.3n 1)
.option method=trap
.control
set wr_singlescale
option numdgt=7
tran {MAX_STEP_PS}p {RAMP_START_NS + ramp_ns + 2:.3f}n 0 {MAX_STEP_PS}p
wrdata stop_b{band}.txt v(vbp_source) v(clk)
.endc
.end
"""


def parse_stop(path, vdd):
    """VBP at which d2s's clock falls below STOP_HZ.

    Each period between rising edges gives a frequency at the VBP of its middle, and the
    stop is interpolated between the last period above STOP_HZ and the first below.
    """
    data = read_table(path, 3)
    time, vbp = data[:, 0], data[:, 1]
    edges = rising_edges(time, data[:, 2], vdd / 2)
    edges = edges[edges > RAMP_START_NS * 1e-9 / 2]
    if edges.size < 3:
        raise MeasurementError(f"{path}: d2s gave {edges.size} edges, too few to start")
    frequency = 1 / np.diff(edges)
    middle = np.interp((edges[1:] + edges[:-1]) / 2, time, vbp)
    if frequency[0] < STOP_HZ:
        raise MeasurementError(f"{path}: d2s runs at {frequency[0] / 1e6:.0f} MHz at the ramp's start, "
                               f"below {STOP_HZ / 1e6:.0f} MHz")
    slow = np.nonzero(frequency < STOP_HZ)[0]
    if slow.size:
        below = slow[0]
    elif time[-1] - edges[-1] > 1 / STOP_HZ:
        # d2s stopped outright above STOP_HZ, so its last edge is taken as the stop
        return float(np.interp(edges[-1], time, vbp))
    else:
        raise MeasurementError(f"{path}: d2s still runs at {frequency[-1] / 1e6:.0f} MHz at the ramp's top")
    share = (frequency[below - 1] - STOP_HZ) / (frequency[below - 1] - frequency[below])
    return float(middle[below - 1] + share * (middle[below] - middle[below - 1]))


def stop_points(setting, bias, bands, grid):
    """The stop VBP of each band, each ramp started at the grid's middle point."""
    folder = setting.folder / "fit"
    middle = len(grid) // 2
    spice.run_many([(stop_deck(setting, band, bias[band, middle]["vbn"], grid[middle]), folder, f"stop_b{band}")
                    for band in bands], PARALLEL)
    return {band: parse_stop(folder / f"stop_b{band}.txt", setting.vdd) for band in bands}


# -----------------------------------------------------------------------------
# PFD reset delay and divider delay
# -----------------------------------------------------------------------------

def pfd_deck(setting):
    vdd = setting.vdd
    ref_ns, fb_ns = 1.0, 1.0 + FB_AFTER_REF_NS
    return f"""* model fit: PFD reset delay
.include {setting.header}
.include {setting.netlist}
vdd vdd 0 {vdd}
vctl vctrl 0 {(VCTRL_LOW + vdd - VCTRL_TOP_MARGIN) / 2}
xbias vdd 0 vctrl vbn 0 0 {vdd} biasgen

* PFD with its pumps as load, ref then fb through 50 ohm
vref ref_source 0 pwl(0 0 {ref_ns}n 0 {ref_ns + EDGE_PS / 1000}n {vdd})
vfb fb_source 0 pwl(0 0 {fb_ns}n 0 {fb_ns + EDGE_PS / 1000}n {vdd})
rref ref_source ref {SOURCE_OHM}
rfb fb_source fb {SOURCE_OHM}
xpfd vdd 0 ref fb vdd up upb dn dnb pfd
xcp1 vdd 0 up upb dn dnb vbn vctrl vctrl 0 0 {vdd} cp1
xcp2 vdd 0 up upb dn dnb vbn vctrl vbp 0 0 {vdd} cp2
xbuf vdd 0 vctrl vbn vbp 0 0 {vdd} vbuf
.option method=trap
.tran 5p {fb_ns + 3}n 0 10p
.control
run
wrdata pfd.txt v(fb) v(up)
.endc
.end
"""


def divider_deck(setting):
    vdd = setting.vdd
    period_ns = 1e9 / DIVIDER_HZ
    release_ns = 2.3 * period_ns
    divide = DIVIDER_N - 16
    return f"""* model fit: divider delay from the release of its reset
.include {setting.header}
.include {setting.netlist}
vdd vdd 0 {vdd}

* clock through kit inverters, reset released by a kit inverter
vclock clock_source 0 pulse(0 {vdd} 0 30p 30p {period_ns / 2 - 0.03}n {period_ns}n)
xc1 clock_source 0 0 vdd vdd clock_inv sky130_fd_sc_hd__inv_2
xc2 clock_inv 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
vrelease release 0 pwl(0 0 {release_ns}n 0 {release_ns + 0.05}n {vdd})
xrs release 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1
{chr(10).join(f'vp{bit} p{bit} 0 {vdd if divide >> bit & 1 else 0}' for bit in range(4))}
xdivider vdd 0 clk p0 p1 p2 p3 rst fb divider

* fb load: PFD and lock detector clock pins
xload1 fb 0 vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xload2 fb 0 vdd 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
cw_fb fb 0 10f
.option method=trap
.tran 10p {release_ns + (DIVIDER_N + 2) * period_ns}n 0 20p
.control
run
wrdata divider.txt v(rst) v(fb)
.endc
.end
"""


def falling_edges(time, volts, threshold):
    return rising_edges(time, -np.asarray(volts), -threshold)


def parse_pfd(path, vdd):
    """Delay from the later input edge to the end of UP."""
    data = read_table(path, 4)
    time = data[:, 0]
    fb = rising_edges(time, data[:, 1], vdd / 2)
    up_fall = falling_edges(time, data[:, 3], vdd / 2)
    if fb.size != 1 or up_fall.size != 1:
        raise MeasurementError(f"the PFD gave {up_fall.size} ends of UP for {fb.size} fb edges, not one each")
    reset = up_fall[0] - fb[0]
    if not 0 < reset < 2e-9:
        raise MeasurementError(f"PFD reset delay of {reset * 1e9:.3f} ns is out of reach")
    return float(reset)


def parse_divider(path, vdd):
    """First fb edge after the release, less N clock periods."""
    data = read_table(path, 4)
    time = data[:, 0]
    release = falling_edges(time, data[:, 1], vdd / 2)
    edges = rising_edges(time, data[:, 3], vdd / 2)
    if release.size != 1:
        raise MeasurementError(f"the divider's reset fell {release.size} times, not once")
    edges = edges[edges > release[0]]
    if edges.size == 0:
        raise MeasurementError("the divider gave no fb edge after its reset was released")
    delay = edges[0] - release[0] - DIVIDER_N / DIVIDER_HZ
    if not -1 / DIVIDER_HZ < delay < 3 / DIVIDER_HZ:
        raise MeasurementError(f"the first fb edge comes {delay * 1e9:.2f} ns off N clock periods, a miscount")
    return float(delay)


# -----------------------------------------------------------------------------
# Preset tap
# -----------------------------------------------------------------------------

def preset_deck(setting):
    vdd = setting.vdd
    return f"""* model fit: preset tap of the filter
.include {setting.header}
.include {setting.netlist}
vdd vdd 0 {vdd}
vpreset preset 0 {vdd}
xlpf vdd 0 vctrl preset lpf
xbias vdd 0 vctrl vbn 0 0 {vdd} biasgen
.control
op
let preset_v = v(vctrl)
echo "preset $&preset_v"
.endc
.end
"""


def parse_number(text, name):
    found = re.findall(rf"^{name}\s+(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasurementError(f"the deck printed {len(found)} values of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{name} = {found[0]!r} is not a number") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def measure(setting, bands=range(BANDS), with_stops=False, parallel=PARALLEL):
    """Parameters of the model from the cells at the setting's corner.

    Bands left out of bands are copied from the nearest measured band, so the result
    always holds eight curves. Only the measured ones may be used. with_stops adds the
    stop VBP of each measured band, as (parameters, {band: stop}).
    """
    bands = sorted(set(bands))
    if not bands or not set(bands) <= set(range(BANDS)):
        raise MeasurementError(f"bands {bands} must be a non-empty subset of 0..{BANDS - 1}")
    grid = vctrl_grid(setting.vdd)
    folder = setting.folder / "fit"

    spice.run_many([(bias_deck(setting, [band], grid), folder / f"b{band}", "bias") for band in bands] +
                   [(pole_deck(setting, bands, grid[len(grid) // 2]), folder, "pole")], parallel)
    bias = {}
    for band in bands:
        bias.update(parse_bias(folder / f"b{band}" / "bias.txt", [band], grid))
    poles = parse_pole(folder / "pole.txt", bands)

    results = spice.run_many([(oscillator_deck(setting, bias, [band], grid), folder / f"b{band}", "oscillator")
                              for band in bands] +
                             [(pfd_deck(setting), folder, "pfd"), (divider_deck(setting), folder, "divider"),
                              (preset_deck(setting), folder, "preset"), (c1_deck(setting), folder, "c1")], parallel)
    reset = parse_pfd(folder / "pfd.txt", setting.vdd)
    delay = parse_divider(folder / "divider.txt", setting.vdd)
    preset = parse_number(results[-2].log, "preset")
    points = {(band, index): oscillator_point(folder / f"b{band}" / f"oscillator_b{band}_p{index}.txt")
              for band in bands for index in range(len(grid))}
    fixed = {"pfd_reset_s": reset, "divider_delay_s": delay, "vctrl_preset_v": preset,
             "c1_f": parse_number(results[-1].log, "c1")}
    source = f"fit.measure at {setting.corner}, bands {','.join(map(str, bands))}, on {spice.describe_cells(setting.netlist)}"
    parameters = combine(setting.corner, setting.vdd, grid, bias, points, poles, fixed, source)
    if not with_stops:
        return parameters
    return parameters, stop_points(setting, bias, bands, grid)


def combine(corner, vdd, grid, bias, points, poles, fixed, source):
    """Parameters from the measured points of every band.

    x and y are the mean over the oscillating points, the leakage is each band's own at
    each point, and tau_VBP is the median over the bands.
    """
    bands = sorted({band for band, _ in points})
    curves, ratios_x, ratios_y = {}, [], []
    for band in bands:
        columns = {name: [] for name in ("vctrl", "f", "id", "r", "kvbp", "leak")}
        for index, vctrl in enumerate(grid):
            point, row = points[band, index], bias[band, index]
            if point is None:
                continue
            icp1, icp2 = pump_currents(row)
            ratios_x.append(icp1 / point["id"])
            ratios_y.append(icp2 / point["id"])
            for name, value in (("vctrl", vctrl), ("f", point["f"]), ("id", point["id"]), ("r", row["zlow"]),
                                ("kvbp", point["kvbp"]), ("leak", row["leak"])):
                columns[name].append(value)
        if len(columns["vctrl"]) < 2:
            raise MeasurementError(f"band {band} oscillates at fewer than two VCTRL points")
        try:
            curves[band] = BandCurve(tuple(columns["vctrl"]), tuple(columns["f"]), tuple(columns["id"]),
                                     tuple(columns["r"]), tuple(columns["kvbp"]), tuple(columns["leak"]))
        except ModelError as error:
            raise MeasurementError(f"band {band}: {error}") from None

    filled = tuple(curves[min(bands, key=lambda measured: abs(measured - band))] for band in range(BANDS))
    try:
        return Parameters(corner=corner, vdd_v=vdd, bands=filled, x=statistics.fmean(ratios_x),
                          y=statistics.fmean(ratios_y), tau_vbp_s=statistics.median(poles.values()),
                          f_ref_hz=F_REF_HZ, source=source, **fixed)
    except ModelError as error:
        raise MeasurementError(f"the fit gives no usable parameters: {error}") from None


def c1_deck(setting):
    return f"""* model fit: C1 from its admittance at 1 MHz
.include {setting.header}
.include {setting.netlist}
vdd vdd 0 {setting.vdd}
xlpf vdd 0 c1_node 0 lpf
vc1 c1_node 0 dc {(VCTRL_LOW + setting.vdd - VCTRL_TOP_MARGIN) / 2} ac 1
.control
ac lin 1 {AC_LOW_HZ} {AC_LOW_HZ}
let c1 = abs(imag(i(vc1))) / (2 * pi * {AC_LOW_HZ})
echo "c1 $&c1"
.endc
.end
"""
