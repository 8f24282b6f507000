# =============================================================================
# jitter.py  Integrated jitter estimate from the ISF and .noise
# =============================================================================

"""Integrated jitter of the locked PLL at 700 MHz, from 10 kHz to 12.5 MHz.

The figure is an estimate from simulated sensitivities and device noise, never a
simulated random jitter: ngspice's devices are silent in transient. The ring's
impulse sensitivity function comes from small charge kicks in a running ring, each
device's drain current noise from .noise at the bias points of one cycle, and the
two give the free-running phase noise (Hajimiri and Lee, A general theory of phase
noise in electrical oscillators). Bias and pump noise go through the measured
oscillator gains, and the loop model fitted at the same corner shapes every source.
"""

import argparse
import math
import re
import struct
import sys
from pathlib import Path

import numpy as np

from . import fit as block_fit
from . import loop
from . import model as loop_model
from . import spice
from .edges import MeasurementError, read_columns, rising_edges

# loop and band of integration
F_TARGET_HZ      = 700e6
DIVIDE           = 28
F_LOW_HZ         = 10e3
F_HIGH_HZ        = 12.5e6

# crystal reference, assumed flat at 25 MHz (not simulated)
REFERENCE_DBC_HZ = -150.0

# charge kicks
KICKS            = 24
SPACING_CYCLES   = 3
START_CYCLES     = 8
KICK_A           = 100e-6
KICK_EDGE_S      = 5e-12
KICK_FLAT_S      = 10e-12
KICK_CHARGE_C    = KICK_A * (KICK_FLAT_S + KICK_EDGE_S)
STEPS_PER_CYCLE  = 200
WINDOW_CYCLES    = 1.5
LINEAR_LIMITS    = (1.8, 2.2)
SETTLED_CYCLES   = 8
SETTLED_SPREAD   = 0.01
TIMING_MARGIN    = 1.05

# ngspice runs kept going at once, unless lowered
JOBS             = 3
JOBS_VARIABLE    = "SBPLL_JITTER_JOBS"

# bias points over a cycle, sensed through a resistor
PHASES           = 16
SENSE_OHM        = 1.0

# oscillator gains from test currents into the bias nodes, read once the held tail
# copy has followed each step (it lags VBP by a few ns)
GAIN_INJECT_A    = 20e-6
GAIN_WINDOW_NS   = 24.0
GAIN_SETTLE_NS   = 12.0

OUTBUF_LOAD_F    = 200e-15
DIVIDER_INPUT_F  = 10e-15

# first stage and tail bias of the ring, by their names in the decks
RING_NODES       = {"p": "o1p", "n": "o1n", "tail": "t1", "tail_bias": "vbnr"}
BASE_NODES       = {kind: RING_NODES[kind] for kind in ("p", "n", "tail")}

SOURCES          = ("ring", "pumps_bias", "pfd_divider", "d2s_outbuf", "reference")
PARTS            = ("pumps", "bias")


# -----------------------------------------------------------------------------
# Ring topology from the netlist
# -----------------------------------------------------------------------------

def subcircuit_lines(text, name):
    """Lines of one .subckt in a SPICE text, continuations joined, lower case."""
    joined = re.sub(r"\n\+", " ", text.lower())
    lines, inside = [], False
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            lines = [line]
            continue
        if inside:
            if words[0] == ".ends":
                return lines
            if not words[0].startswith("*"):
                lines.append(line)
    raise MeasurementError(f"the netlist holds no complete .subckt {name}")


def devices(lines):
    """Transistors of a subcircuit: name, drain, gate, source, bulk, kind and width (um, times m)."""
    found = []
    for line in lines[1:]:
        words = line.split()
        if words[0][0] not in "xm" or len(words) < 6:
            continue
        model = words[5]
        if "nfet" not in model and "pfet" not in model:
            continue
        width = re.search(r"\bw\s*=\s*'?([0-9.eE+-]+)", line)
        multiple = re.search(r"\bm\s*=\s*'?([0-9.eE+-]+)", line)
        found.append({"name": words[0], "d": words[1], "g": words[2], "s": words[3], "b": words[4],
                      "kind": "n" if "nfet" in model else "p",
                      "w": (float(width[1]) if width else 0.0) * (float(multiple[1]) if multiple else 1.0)})
    if not found:
        raise MeasurementError("the ring holds no transistors")
    return found


def tail_switches(transistors, bits, vdd, vss):
    """Gates of band fingers' tails: each switched node, the node it is switched from and its band bit.

    A finger's tail device takes its gate through an NMOS switch whose gate is a band
    port, and the gate is pulled to vss by a device on that bit's inverted line, so the
    finger carries current only while the bit is set. A node needs both to count as
    switched, which also tells the switched end of the switch from the end it follows.
    """
    inverted = {}
    for bit, port in enumerate(bits):
        pulls = {kind: {node for device in transistors if device["kind"] == kind and device["g"] == port
                        for node in (device["d"], device["s"]) if node not in (vdd, vss)
                        and {device["d"], device["s"]} == {node, vss if kind == "n" else vdd}}
                 for kind in "np"}
        for node in pulls["n"] & pulls["p"]:
            inverted[node] = bit
    switches = {}
    for device in transistors:
        if device["kind"] != "n" or device["g"] not in bits or vss in (device["d"], device["s"]):
            continue
        bit = bits.index(device["g"])
        for node, source in ((device["d"], device["s"]), (device["s"], device["d"])):
            pulled = any(other["kind"] == "n" and inverted.get(other["g"]) == bit
                         and {other["d"], other["s"]} == {node, vss} for other in transistors)
            if pulled:
                switches.setdefault(node, []).append((source, bit))
    return switches


def ring_topology(text):
    """Stages, tails and bias nodes of the ring, found from its ports alone.

    The first stage's pair has its gates on outp and outn, each next stage's pair its
    gates on the last stage's outputs, until the pairs come back to outp and outn. A
    stage may split its pair over several tails. The base tail's device takes the tail
    bias directly, and each band finger's tail device takes it through a band switch.
    """
    lines = subcircuit_lines(text, "ring")
    ports = lines[0].split()[2:]
    if len(ports) != 9:
        raise MeasurementError(f"the ring has ports {ports}, not nine")
    vdd, vss, _, vbp, *bits, outp, outn = ports
    transistors = devices(lines)
    supplies = {vdd, vss}
    stages, inputs = [], (outp, outn)
    while True:
        pair = [device for device in transistors if device["kind"] == "n" and device["g"] in inputs
                and device["d"] not in supplies and device["s"] not in supplies]
        # an extracted netlist may name either end of a device its drain, so a tail is
        # an end that both halves of the pair share
        ends = {gate: {node for device in pair if device["g"] == gate for node in (device["d"], device["s"])}
                for gate in inputs}
        tails = sorted(ends[inputs[0]] & ends[inputs[1]])
        outputs = {gate: sorted(ends[gate] - set(tails)) for gate in inputs}
        if any(len(nodes) != 1 for nodes in outputs.values()) or not tails:
            raise MeasurementError(f"the stage driven by {inputs} has outputs {outputs} and tails {tails}")
        # p is the drain under the first input's gate, so the labels alternate along the ring
        stage = {"inputs": inputs, "p": outputs[inputs[0]][0], "n": outputs[inputs[1]][0], "tails": tails}
        stages.append(stage)
        if {stage["p"], stage["n"]} == {outp, outn}:
            break
        if len(stages) > 8:
            raise MeasurementError("the ring's stages do not close on outp and outn")
        inputs = (stage["p"], stage["n"])

    # tail devices and their gates
    switches = tail_switches(transistors, bits, vdd, vss)
    sinks = {}
    for stage in stages:
        for tail in stage["tails"]:
            sinks[tail] = [device for device in transistors
                           if device["kind"] == "n" and {device["d"], device["s"]} == {tail, vss}]
            if not sinks[tail]:
                raise MeasurementError(f"the tail {tail} has no device to vss")

    # tail bias from the first stage's unswitched tail devices
    gates = {}
    for tail in stages[0]["tails"]:
        for device in sinks[tail]:
            if device["g"] not in switches:
                gates[device["g"]] = gates.get(device["g"], 0.0) + device["w"]
    if not gates:
        raise MeasurementError(f"no tail of the first stage {stages[0]['tails']} takes an unswitched bias")
    # the mirror's diode-connected reference is the tail bias in every band, where one is found
    diodes = [node for node in gates if any(device["kind"] == "n" and device["g"] == node
                                            and {device["d"], device["s"]} == {node, vss} for device in transistors)]
    tail_bias = diodes[0] if diodes else max(gates, key=gates.get)

    # base tail and band fingers of each stage
    for stage in stages:
        base, fingers = [], []
        for tail in stage["tails"]:
            gated = {device["g"] for device in sinks[tail]}
            if tail_bias in gated:
                base.append(tail)
                continue
            found = [switch for gate in gated for switch in switches.get(gate, [])]
            if len(gated) != len({gate for gate in gated if gate in switches}) or \
                    any(source != tail_bias for source, _ in found):
                raise MeasurementError(f"the tail {tail} takes its bias from {sorted(gated)}, neither the tail "
                                       f"bias {tail_bias} nor a band switch from it")
            fingers.append({"node": tail, "bits": sorted({bit for _, bit in found})})
        if len(base) != 1:
            raise MeasurementError(f"the stage driven by {stage['inputs']} has base tails {base}, not one")
        stage["tail"], stage["fingers"] = base[0], fingers

    stage_nodes = {node for stage in stages for node in (stage["p"], stage["n"], *stage["tails"])}
    return {"ports": ports, "vdd": vdd, "vss": vss, "vbp": vbp, "stages": stages, "devices": transistors,
            "tail_bias": tail_bias, "stage_nodes": stage_nodes}


def sensed_nodes(topology, band):
    """The first stage's outputs and the tails that carry current in a band, by kind.

    A finger whose band bit is clear has its tail device's gate pulled to vss, so it
    carries no current. Its tail is left free, neither held, sensed nor kicked, and its
    pair devices' leakage noise is still read at the outputs.
    """
    first = topology["stages"][0]
    nodes = {"p": first["p"], "n": first["n"], "tail": first["tail"]}
    for finger in first["fingers"]:
        if any(band >> bit & 1 for bit in finger["bits"]):
            nodes[f"tail_{finger['node']}"] = finger["node"]
    return nodes


def tail_kinds(nodes):
    return [kind for kind in nodes if kind.startswith("tail")]


def kicked_kinds(nodes):
    """Node kinds that get kicks: the p output and every live tail.

    The n output's ISF is the p output's half a cycle on, by the ring's differential
    symmetry, so it is not kicked. Each live tail is kicked on its own, because the
    fingers' tails carry the same wiring whatever their width.
    """
    return ["p"] + tail_kinds(nodes)


def stage_devices(topology, nodes):
    """Devices of the first stage, each with the stage node where its noise is sensed."""
    sensed = list(nodes.values())
    chosen = []
    for device in topology["devices"]:
        touched = [node for node in sensed if node in (device["d"], device["s"])]
        if touched:
            chosen.append(dict(device, sensed=touched[0]))
    return chosen


def bias_devices(topology):
    """Ring devices with neither drain nor source on any stage node (bias mirror, band switches)."""
    return [device["name"] for device in topology["devices"]
            if device["d"] not in topology["stage_nodes"] and device["s"] not in topology["stage_nodes"]]


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def check_deck_nodes(topology):
    """The decks drive and probe the ring's first stage and tail bias by name, so the netlist must use those names."""
    found = dict(topology["stages"][0], tail_bias=topology["tail_bias"])
    wrong = [f"{kind} is {found[kind]}" for kind, node in RING_NODES.items() if found[kind] != node]
    if wrong:
        expected = ", ".join(f"{kind} {node}" for kind, node in RING_NODES.items())
        raise MeasurementError(f"the decks expect the ring's nodes {expected}, but {', '.join(wrong)}")


def task(setting, name, parameters, files=None):
    """A bench deck and its side files, its setup file among them, for Runs.run."""
    deck, _, _, setup = spice.bench_task(name, setting, parameters, None)
    return deck, dict(setup, **(files or {}))


def core_parameters(band, vctrl):
    return {"band": band, "vc": f"{vctrl:.6f}", "cload": OUTBUF_LOAD_F, "cdivider": DIVIDER_INPUT_F}


def ring_cycle(time, signal, settled=SETTLED_CYCLES):
    """Rising crossings of outp - outn and the period of the last settled cycles (s)."""
    rising = rising_edges(np.asarray(time, float), np.asarray(signal, float), 0.0)
    if rising.size < settled + 1:
        raise MeasurementError(f"the unkicked run holds {rising.size} rising crossings, fewer than {settled + 1}")
    last = np.diff(rising[-(settled + 1):])
    period = float(np.mean(last))
    if np.max(np.abs(last - period)) > SETTLED_SPREAD * period:
        raise MeasurementError("the unkicked ring's last cycles differ by more than "
                               f"{SETTLED_SPREAD:.0%} of its period, so it has not settled")
    return rising, period


def kicks_on_edges(rising, offset=0.0, kicks=KICKS, spacing=SPACING_CYCLES, start=START_CYCLES):
    """Kick centres at their phase of the unkicked ring's own cycles, and which are doubled.

    Each kick's slot names a cycle of the unkicked run, and the kick lands at its fraction
    of that cycle (plus offset, in cycles) between the cycle's two rising crossings. A
    doubled kick follows its single kick one spacing later at the same fraction, so the
    two are compared at matching phase.
    """
    repeated = {(2 * eighth + 1) * kicks // 8 for eighth in range(4)}
    times, doubled, slot = [], [], 0
    for index in range(kicks):
        for repeat in range(2 if index in repeated else 1):
            cycle = start + slot * spacing
            if cycle + 1 >= rising.size:
                raise MeasurementError(f"the unkicked run ends before cycle {cycle + 1}")
            fraction = index / kicks + offset
            times.append(rising[cycle] + fraction * (rising[cycle + 1] - rising[cycle]))
            doubled.append(repeat == 1)
            slot += 1
    return np.array(times), np.array(doubled)


def kick_pwl(times, amplitudes):
    if len(times) == 0:
        return "dc 0"
    points = ["0 0"]
    for time, amplitude in zip(times, amplitudes):
        start = time - KICK_FLAT_S / 2 - KICK_EDGE_S
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE_S:.6e} {amplitude:.4e}",
                   f"{start + KICK_EDGE_S + KICK_FLAT_S:.6e} {amplitude:.4e}",
                   f"{start + 2 * KICK_EDGE_S + KICK_FLAT_S:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def kick_sources(times, doubled, kicked, nodes=BASE_NODES):
    """The kick sources of jitter_isf.sp, with the kicked node kind (or none) at full charge."""
    amplitudes = np.where(doubled, 2 * KICK_A, KICK_A)
    lines = []
    for kind in kicked_kinds(nodes):
        scale = 1.0 if kind == kicked else 0.0
        lines.append(f"ikick_{kind} 0 xring.{nodes[kind]} {kick_pwl(times, [scale * a for a in amplitudes])}")
    return "\n".join(lines) + "\n"


def tail_probes(nodes):
    """The control line of jitter_isf.sp that names the live tails to write."""
    return f"set tails = ( {' '.join(f'v(xring.{nodes[kind]})' for kind in tail_kinds(nodes))} )\n"


def isf_task(setting, band, vctrl, f0, times, doubled, kicked, stop, nodes=BASE_NODES):
    """The running ring with kicks on one node kind (or none), identical breakpoints in every run."""
    step = 1 / f0 / STEPS_PER_CYCLE
    parameters = dict(core_parameters(band, vctrl), tstep=f"{step:.4e}", tstop=f"{stop:.6e}")
    return task(setting, "jitter_isf", parameters, {"jitter_kicks.spice": kick_sources(times, doubled, kicked, nodes),
                                                    "jitter_tails.spice": tail_probes(nodes)})


def timing_task(setting, band, vctrl, f_guess, nodes=BASE_NODES):
    """The unkicked ring without kick sources, long enough to place every kick on its cycles."""
    cycles = START_CYCLES + (KICKS + 5) * SPACING_CYCLES + 2
    stop = TIMING_MARGIN * cycles / f_guess
    return isf_task(setting, band, vctrl, f_guess, [], [], None, stop, nodes)


def gain_task(setting, band, vctrl, f0):
    """Test currents into VBP, then into the tail bias, each of both signs in turn."""
    parameters = dict(core_parameters(band, vctrl), window=f"{GAIN_WINDOW_NS}n", inject=GAIN_INJECT_A,
                      tstep=f"{1 / f0 / 50:.4e}")
    return task(setting, "jitter_gain", parameters)


def point_lists(points, nodes=BASE_NODES):
    """Control lists of the first stage's inputs, outputs and live tails at each bias point, for jitter_noise.sp.

    The values are quoted, because ngspice keeps an unquoted number in a list as a real
    and writes it back with six digits.
    """
    columns = {"in_p": "in_p", "in_n": "in_n", "hold_p": "p", "hold_n": "n"}
    columns.update({f"hold_{kind}": kind for kind in tail_kinds(nodes)})
    lines = [f"set phases = ( {' '.join(str(index) for index in range(len(points)))} )"]
    for name, key in columns.items():
        values = " ".join('"%.6f"' % point[key] for point in points)
        lines.append(f"set {name} = ( {values} )")
    return "\n".join(lines) + "\n"


def tail_holds(nodes, point=None):
    """Sources that hold each live tail through rsense, at a bias point or at zero to be altered."""
    lines = []
    for kind in tail_kinds(nodes):
        level = 0.0 if point is None else point[kind]
        lines.append(f"vhold_{kind} hold_{kind} 0 dc {level:.6f} ac 1")
        lines.append(f"rsense_{kind} hold_{kind} xring.{nodes[kind]} {{rsense}} noisy=0")
    return "\n".join(lines) + "\n"


def tail_noise_steps(nodes):
    """Control lines of jitter_noise.sp that hold and sense each live tail at the current bias point."""
    lines = []
    for kind in tail_kinds(nodes):
        lines += [f"alter vhold_{kind} dc = $hold_{kind}[1]",
                  f"noise v(xring.{nodes[kind]}) vhold_{kind} dec 4 1000 1e+08 1",
                  "setplot previous",
                  f"write noise_{{$phase}}_{kind}.raw",
                  f"shift hold_{kind}"]
    return "\n".join(lines) + "\n"


def noise_task(setting, band, vctrl, points, nodes=BASE_NODES):
    """The first stage held at each bias point of the cycle, its nodes sensed through rsense."""
    parameters = dict(core_parameters(band, vctrl), rsense=SENSE_OHM)
    return task(setting, "jitter_noise", parameters, {"jitter_points.spice": point_lists(points, nodes),
                                                      "jitter_holds.spice": tail_holds(nodes),
                                                      "jitter_tails.spice": tail_noise_steps(nodes)})


def bias_noise_task(setting, band, vctrl, points, nodes=BASE_NODES):
    """Noise on VBP and on the ring's tail bias, the stage held at its first point, idle pumps on."""
    first = points[0]
    parameters = dict(core_parameters(band, vctrl), rsense=SENSE_OHM, in_p=f"{first['in_p']:.6f}",
                      in_n=f"{first['in_n']:.6f}", hold_p=f"{first['p']:.6f}", hold_n=f"{first['n']:.6f}")
    return task(setting, "jitter_bias_noise", parameters, {"jitter_holds.spice": tail_holds(nodes, first)})


def pump_noise_task(setting, band, vctrl, vbp):
    """Both pumps with UP and DN on, as in the reset pulse at lock, outputs sensed through rsense."""
    parameters = {"band": band, "vc": f"{vctrl:.6f}", "vbp": f"{vbp:.6f}", "rsense": SENSE_OHM}
    return task(setting, "jitter_pump_noise", parameters)


def edge_noise_task(setting, threshold):
    return task(setting, "jitter_edge_noise", {"vin": f"{threshold:.6f}", "rsense": SENSE_OHM})


def threshold_task(setting):
    return task(setting, "jitter_threshold", {"cload": OUTBUF_LOAD_F})


# -----------------------------------------------------------------------------
# Raw files and noise tables
# -----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ngspice raw file of real data, binary or ASCII, by name."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    names, count, points, flags = [], None, None, ""
    offset = 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise MeasurementError(f"{path} has no data section")
        line = data[offset:end].decode(errors="replace")
        offset = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags":
            flags = line.split(":", 1)[1].strip().lower()
        elif key == "no. variables":
            count = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            if count is None:
                raise MeasurementError(f"{path} lists variables before their count")
            for _ in range(count):
                end = data.find(b"\n", offset)
                words = data[offset:end].decode(errors="replace").split()
                offset = end + 1
                if len(words) < 2:
                    raise MeasurementError(f"{path} has a garbled variable line")
                names.append(words[1])
        elif key in ("binary", "values"):
            break
    if count is None or points is None or len(names) != count or "complex" in flags:
        raise MeasurementError(f"{path} is not a raw file of real vectors")
    if key == "binary":
        size = 8 * count * points
        if len(data) - offset < size:
            raise MeasurementError(f"{path} ends before its {points} points")
        values = np.array(struct.unpack(f"<{count * points}d", data[offset:offset + size]))
    else:
        words = data[offset:].decode(errors="replace").split()
        try:
            numbers = [float(word) for index, word in enumerate(words) if index % (count + 1) != 0]
        except ValueError:
            raise MeasurementError(f"{path} holds a value that is not a number") from None
        if len(numbers) != count * points:
            raise MeasurementError(f"{path} holds {len(numbers)} values, not {count * points}")
        values = np.array(numbers)
    table = values.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


COMPONENTS = {"id", "1overf", "rd", "rs", "rg", "igs", "igd", "igb", "rbpb", "rbpd", "rbps", "rbdb", "rbsb"}


def device_spectra(vectors, instance):
    """Total and flicker output noise (V^2/Hz) of each device under one instance, by device name."""
    spectra = {}
    prefix = f"onoise.m.{instance}."
    for name, values in vectors.items():
        if not name.startswith(prefix):
            continue
        parts = name[len(prefix):].split(".")
        component = parts[-1] if len(parts) > 1 and parts[-1] in COMPONENTS else ""
        device = parts[0]
        entry = spectra.setdefault(device, {"total": None, "flicker": None})
        if component == "":
            entry["total"] = values ** 2
        elif component == "1overf":
            entry["flicker"] = values ** 2
    for device, entry in spectra.items():
        if entry["total"] is None or entry["flicker"] is None:
            raise MeasurementError(f"the noise of {instance}.{device} lacks its total or flicker part")
    return spectra


def frequency(vectors, path=""):
    if "frequency" not in vectors:
        raise MeasurementError(f"{path} holds no frequency vector")
    return vectors["frequency"]


# -----------------------------------------------------------------------------
# ISF from charge kicks
# -----------------------------------------------------------------------------

def zero_crossings(time, signal):
    return block_fit.crossings(np.asarray(time, float), np.asarray(signal, float))


def settled_shifts(reference, kicked, times, period, window=WINDOW_CYCLES):
    """Edge shift of the kicked run (s) just before each kick and at the end of the run."""
    count = min(reference.size, kicked.size)
    if count < 4:
        raise MeasurementError("too few output crossings to compare the runs")
    if np.max(np.abs(kicked[:count] - reference[:count])) > period / 4:
        raise MeasurementError("the kicked run's crossings drift over a quarter period from the reference's")
    shift = kicked[:count] - reference[:count]
    ends = list(times) + [reference[count - 1] + period / 10]
    settled = []
    for end in ends:
        inside = (reference[:count] > end - window * period) & (reference[:count] < end - period / 10)
        if not np.any(inside):
            raise MeasurementError(f"no crossing in the window before {end * 1e9:.3f} ns")
        settled.append(float(np.mean(shift[inside])))
    return np.array(settled)


def kick_phases(rising, times, period):
    """Phase of each kick after the last rising crossing of outp - outn before it (rad)."""
    phases = []
    for time in times:
        before = rising[rising <= time]
        if before.size == 0:
            raise MeasurementError(f"no rising crossing before the kick at {time * 1e9:.3f} ns")
        phases.append(2 * np.pi * ((time - before[-1]) / period % 1.0))
    return np.array(phases)


def isf_from_runs(reference_time, reference_signal, kicked_time, kicked_signal, times, charge, f0):
    """Phase of each kick and the phase step per charge (rad/C), advance positive.

    times are the kick centres in order. The step of each kick is the change of the
    settled edge shift between it and the next kick (or the run's end).
    """
    period = 1 / f0
    reference = zero_crossings(reference_time, reference_signal)
    kicked = zero_crossings(kicked_time, kicked_signal)
    shifts = settled_shifts(reference, kicked, times, period)
    steps = -2 * np.pi * f0 * np.diff(shifts)
    # phases from the kicked run's own edges, since its earlier kicks have moved it
    rising = rising_edges(np.asarray(kicked_time, float), np.asarray(kicked_signal, float), 0.0)
    return kick_phases(rising, times, period), steps / charge


def isf_on_grid(phases, sensitivity, grid):
    """Sensitivity interpolated on a phase grid, periodic in 2 pi."""
    order = np.argsort(phases)
    x, y = np.asarray(phases)[order], np.asarray(sensitivity)[order]
    return np.interp(grid, np.concatenate([x - 2 * np.pi, x, x + 2 * np.pi]), np.concatenate([y, y, y]))


def node_capacitance(reference_time, reference_node, kicked_time, kicked_node, times, charge):
    """Capacitance of a kicked node from its voltage step right after each kick (median, F)."""
    steps = []
    for time in times:
        after = time + KICK_FLAT_S / 2 + KICK_EDGE_S
        step = np.interp(after, kicked_time, kicked_node) - np.interp(after, reference_time, reference_node)
        if step > 0:
            steps.append(charge / step)
    if len(steps) < len(times) // 2:
        raise MeasurementError("the kicks did not lift their node")
    return float(np.median(steps))


# -----------------------------------------------------------------------------
# Phase noise
# -----------------------------------------------------------------------------

def ring_phase_noise(freqs, sensitivities, currents):
    """Free-running S_phi (rad^2/Hz, one-sided) of cyclostationary sources through their ISF.

    sensitivities[k] is a device's ISF per charge (rad/C) on the phase grid, and
    currents[k] its (white, flicker) drain current noise (A^2/Hz) on the same grid,
    flicker with a column for each frequency. White noise goes through the rms of the
    product, flicker through its mean over the cycle.
    """
    omega = 2 * np.pi * np.asarray(freqs, float)
    total = np.zeros_like(omega)
    for sensitivity, (white, flicker) in zip(sensitivities, currents):
        sensitivity = np.asarray(sensitivity, float)
        white_part = float(np.mean(sensitivity ** 2 * np.asarray(white, float)))
        flicker_part = np.mean(sensitivity[:, None] * np.sqrt(np.asarray(flicker, float)), axis=0) ** 2
        total += (white_part + flicker_part) / omega ** 2
    return total


def bias_phase_noise(freqs, gain_hz_per_v, voltage_noise):
    """S_phi of a bias voltage noise (V^2/Hz) through an oscillator gain (Hz/V)."""
    return gain_hz_per_v ** 2 * np.asarray(voltage_noise, float) / np.asarray(freqs, float) ** 2


def dbc(phase_noise):
    """L(f) in dBc/Hz of a one-sided S_phi."""
    return 10 * np.log10(np.asarray(phase_noise, float) / 2)


def integrated_jitter(freqs, phase_noise, f0, low=F_LOW_HZ, high=F_HIGH_HZ, points=2000):
    """rms jitter (s) of a one-sided S_phi (rad^2/Hz) between low and high.

    S_phi is interpolated on a log grid in log-log, so that 1/f^n spectra integrate
    exactly between its points. sigma = sqrt(2 int L df) / (2 pi f0), L = S_phi / 2.
    """
    freqs, phase_noise = np.asarray(freqs, float), np.asarray(phase_noise, float)
    if freqs.size < 2 or freqs.shape != phase_noise.shape or np.any(np.diff(freqs) <= 0):
        raise MeasurementError("a phase noise spectrum needs rising frequencies and one value each")
    if freqs[0] > low * 1.0001 or freqs[-1] < high * 0.9999:
        raise MeasurementError(f"the spectrum spans {freqs[0]:.3g} to {freqs[-1]:.3g} Hz, "
                               f"not {low:.3g} to {high:.3g} Hz")
    if np.any(phase_noise <= 0) or not np.all(np.isfinite(phase_noise)):
        raise MeasurementError("a phase noise spectrum must be positive and finite")
    grid = np.geomspace(low, high, points)
    level = np.exp(np.interp(np.log(grid), np.log(freqs), np.log(phase_noise)))
    variance = float(np.trapezoid(level, grid))
    return math.sqrt(variance) / (2 * math.pi * f0)


def loop_transfers(freqs, a, b, pole, f_ref):
    """|1/(1+L)|^2, |L/(1+L)|^2 and each pump path's |L_k/(1+L)|^2 on the unit circle."""
    z = np.exp(2j * np.pi * np.asarray(freqs, float) / f_ref)
    whole = loop_model.open_loop(z, a, b, pole)
    proportional = loop_model.open_loop(z, a, 0.0, pole)
    integral = loop_model.open_loop(z, 0.0, b, pole)
    return {"ring": np.abs(1 / (1 + whole)) ** 2, "input": np.abs(whole / (1 + whole)) ** 2,
            "cp1": np.abs(integral / (1 + whole)) ** 2, "cp2": np.abs(proportional / (1 + whole)) ** 2}


def pump_time_noise(white, flicker, current, on_time, f_ref):
    """One-sided edge-time noise (s^2/Hz) at the PFD of a pump's current noise while it is on.

    White noise leaves a charge of variance S t_on / 2 each reference period, sampled at
    f_ref. Flicker is slow against t_on, so the charge follows it as S t_on^2.
    """
    return (np.asarray(white, float) * on_time / f_ref + np.asarray(flicker, float) * on_time ** 2) / current ** 2


def sampled_time_noise(sigma, rate):
    """One-sided spectrum (s^2/Hz) of a white timing error of rms sigma sampled at rate."""
    return 2 * sigma ** 2 / rate


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def job_count(environment=None):
    """How many ngspice runs the bench may keep going at once, JOBS unless lowered."""
    return loop.job_count(environment, JOBS_VARIABLE, JOBS)


class Runs:
    """ngspice runs in the bench's folder, through the loop bench's slots, with their CPU time."""

    def __init__(self, setting):
        self.setting = setting
        self.cpu_s = 0.0
        self.longest_s = 0.0

    def run(self, decks):
        """Each deck is the text and side files of a task, run in a folder of its name."""
        tasks = [(text, self.folder(name), name, files) for name, (text, files) in decks.items()]
        results = dict(zip(decks, loop.slots.run(tasks)))
        for result in results.values():
            self.cpu_s += result.cpu_s
            self.longest_s = max(self.longest_s, result.cpu_s)
        return results

    def folder(self, name):
        return self.setting.folder / "jitter" / name


def waveform(folder, topology, nodes):
    names = ["diff", "v(outp)", "v(outn)"] + [f"v(xring.{node})" for node in nodes.values()] + \
            ["v(clk)", "v(clk_out)", "v(vbp)", f"v(xring.{topology['tail_bias']})"]
    columns = read_columns(folder / "isf.txt", names)
    return columns, names


def measure_isf(runs, setting, point, topology, nodes, offset=0.0):
    """ISF per charge of each node kind on the phase grid, the reference run's columns and f0.

    The unkicked ring runs first without kick sources, and its own crossings place the
    kicks. The reference run then carries the same kick sources at zero, so that it
    shares the kicked runs' breakpoints.
    """
    band, vctrl = point["band"], point["vctrl"]
    runs.run({"isf_timing": timing_task(setting, band, vctrl, point["f"], nodes)})
    timing, _ = waveform(runs.folder("isf_timing"), topology, nodes)
    rising, period = ring_cycle(timing["time"], timing["diff"])
    times, doubled = kicks_on_edges(rising, offset)
    stop = times[-1] + SPACING_CYCLES * period
    decks = {"isf_reference": isf_task(setting, band, vctrl, 1 / period, times, doubled, None, stop, nodes)}
    for kind in kicked_kinds(nodes):
        decks[f"isf_{kind}"] = isf_task(setting, band, vctrl, 1 / period, times, doubled, kind, stop, nodes)
    runs.run(decks)
    reference, names = waveform(runs.folder("isf_reference"), topology, nodes)
    time = reference["time"]
    _, reference_period = ring_cycle(time, reference["diff"])
    if abs(reference_period / period - 1) > 1e-3:
        raise MeasurementError(f"the reference run's period {reference_period * 1e12:.2f} ps differs from "
                               f"the unkicked run's {period * 1e12:.2f} ps")
    f0 = 1 / period
    grid = 2 * np.pi * np.arange(PHASES * 4) / (PHASES * 4)
    result = {"grid": grid, "f0": f0, "reference": reference, "names": names}
    for kind in kicked_kinds(nodes):
        kicked, _ = waveform(runs.folder(f"isf_{kind}"), topology, nodes)
        phases, sensitivity = isf_from_runs(time, reference["diff"], kicked["time"], kicked["diff"], times,
                                            KICK_CHARGE_C, f0)
        single = sensitivity[~doubled]
        check = doubling_ratio(sensitivity, doubled)
        node = f"v(xring.{nodes[kind]})"
        capacitance = node_capacitance(time, reference[node], kicked["time"], kicked[node], times[~doubled],
                                       KICK_CHARGE_C)
        swing = (np.max(reference[node][time > time[-1] / 2]) - np.min(reference[node][time > time[-1] / 2])) / 2
        result[kind] = {"phases": phases[~doubled], "sensitivity": single, "ratio": check,
                        "grid": isf_on_grid(phases[~doubled], single, grid), "qmax": capacitance * swing,
                        "capacitance": capacitance, "period": period, "planned_f": point["f"]}
    return result


def doubling_ratio(sensitivity, doubled):
    """Least-squares slope of the doubled kicks' steps against their single kicks' steps.

    Each doubled kick lands at its single kick's phase of the unkicked ring, so the two
    steps are compared directly, per unit of the single charge, and a linear node gives 2.
    The slope weighs each pair by its step, so a pair near a zero of the ISF counts little.
    """
    sensitivity, doubled = np.asarray(sensitivity, float), np.asarray(doubled, bool)
    pairs = np.nonzero(doubled)[0]
    if pairs.size == 0 or pairs.size == doubled.size or pairs[0] == 0 or np.any(doubled[pairs - 1]):
        raise MeasurementError("every doubled kick must follow a single kick")
    single, twice = sensitivity[pairs - 1], sensitivity[pairs]
    weight = float(np.sum(single ** 2))
    if weight == 0:
        raise MeasurementError("the single kicks moved nothing at the doubled kicks' phases")
    return float(np.sum(single * twice) / weight)


def bias_points(isf, nodes, phases=PHASES):
    """The first stage's inputs, outputs and live tails at evenly spaced phases of the last whole cycle."""
    reference = isf["reference"]
    time = reference["time"]
    rising = rising_edges(time, reference["diff"], 0.0)
    start, period = rising[-2], 1 / isf["f0"]
    column = {"in_p": "v(outp)", "in_n": "v(outn)"}
    column.update({kind: f"v(xring.{node})" for kind, node in nodes.items()})
    points = []
    for index in range(phases):
        moment = start + index * period / phases
        points.append({key: float(np.interp(moment, time, reference[name])) for key, name in column.items()})
    return points, 2 * np.pi * np.arange(phases) / phases


def oscillator_gains(runs, topology):
    """Gains (Hz/V) from VBP, with the ring's own mirror following, and from the tail bias alone."""
    columns = read_columns(runs.folder("gain") / "gain.txt",
                           ("diff", "v(vbp)", f"v(xring.{topology['tail_bias']})"))
    window = GAIN_WINDOW_NS * 1e-9
    values = []
    for index in range(5):
        inside = (columns["time"] > index * window + GAIN_SETTLE_NS * 1e-9) & (columns["time"] < (index + 1) * window)
        edges = rising_edges(columns["time"][inside], columns["diff"][inside], 0.0)
        if edges.size < 4:
            raise MeasurementError(f"the ring stops in window {index} of the gain run")
        values.append(((edges.size - 1) / (edges[-1] - edges[0]), float(np.mean(columns["v(vbp)"][inside])),
                       float(np.mean(columns[f"v(xring.{topology['tail_bias']})"][inside]))))
    (f_up, vbp_up, _), (f_down, vbp_down, _) = values[1], values[2]
    (f_tail_up, _, tail_up), (f_tail_down, _, tail_down) = values[3], values[4]
    if abs(vbp_up - vbp_down) < 1e-4 or abs(tail_up - tail_down) < 1e-4:
        raise MeasurementError("the test currents do not move the bias nodes")
    return (f_up - f_down) / (vbp_up - vbp_down), (f_tail_up - f_tail_down) / (tail_up - tail_down)


def device_currents(runs, topology, nodes, phases):
    """White and flicker drain current noise (A^2/Hz) of each first-stage device at each phase."""
    chosen = stage_devices(topology, nodes)
    kind_of = {node: kind for kind, node in nodes.items()}
    folder = runs.folder("noise")
    tables = {}
    freqs = None
    for index in range(phases):
        for kind in nodes:
            path = folder / f"noise_{index}_{kind}.raw"
            vectors = read_raw(path)
            tables[index, kind] = device_spectra(vectors, "xring")
            freqs = frequency(vectors, path)
    currents = {}
    for device in chosen:
        kind = kind_of[device["sensed"]]
        white, flicker = [], []
        for index in range(phases):
            entry = tables[index, kind].get(device["name"])
            if entry is None:
                raise MeasurementError(f"the noise run lists no {device['name']}")
            thermal = np.maximum(entry["total"] - entry["flicker"], 0.0) / SENSE_OHM ** 2
            white.append(float(np.median(thermal)))
            flicker.append(entry["flicker"] / SENSE_OHM ** 2)
        currents[device["name"]] = (np.array(white), np.array(flicker))
    return freqs, chosen, currents


def bias_voltage_noise(runs, topology):
    """Noise on VBP from every block outside the ring, and on the tail bias from the ring's own bias devices."""
    folder = runs.folder("bias_noise")
    vbp = read_raw(folder / "noise_vbp.raw")
    tail = read_raw(folder / "noise_tail_bias.raw")
    outside = np.zeros_like(frequency(vbp))
    for instance in ("xbias", "xbuf", "xcp1", "xcp2"):
        for entry in device_spectra(vbp, instance).values():
            outside += entry["total"]
    inside = np.zeros_like(frequency(tail))
    own = device_spectra(tail, "xring")
    for name in bias_devices(topology):
        if name in own:
            inside += own[name]["total"]
    return frequency(vbp), outside, inside


def output_devices(text, cell="outbuf"):
    """Devices of a cell with drain or source on its output port (the last port)."""
    lines = subcircuit_lines(text, cell)
    output = lines[0].split()[-1]
    return [device["name"] for device in devices(lines) if output in (device["d"], device["s"])]


def edge_jitter(runs, setting, isf):
    """Edge noise of the output buffer's last stage, from its drain current noise at threshold.

    The load C is charged by I = C SR through the edge, and the stage's current noise
    acts over the half swing it takes to reach mid-supply, dt = VDD / (2 SR). White noise
    leaves a charge of variance S dt / 2, so sigma^2 = S dt / (2 I^2). Flicker is slow
    against dt, so the edge moves by i dt / I, a spectrum of S dt^2 / I^2 (s^2/Hz). kappa^2
    = sigma^2 / delay scales the white part to the other edge paths by their delay
    (McNeill, Jitter in ring oscillators).
    """
    sweep = read_sweep(runs.folder("threshold") / "threshold.txt")
    crossing = rising_edges(sweep[:, 0], sweep[:, 1], setting.vdd / 2)
    if crossing.size != 1:
        raise MeasurementError(f"the output buffer crosses mid-supply {crossing.size} times, not once")
    runs.run({"edge": edge_noise_task(setting, float(crossing[0]))})
    path = runs.folder("edge") / "noise_outbuf.raw"
    vectors = read_raw(path)
    freqs = frequency(vectors, path)
    spectra = device_spectra(vectors, "xout")
    chosen = output_devices(setting.netlist.read_text())
    if not chosen or any(name not in spectra for name in chosen):
        raise MeasurementError(f"the output buffer's noise run lacks its output devices {chosen}")
    white = sum(np.maximum(spectra[name]["total"] - spectra[name]["flicker"], 0.0) for name in chosen)
    flicker = sum(spectra[name]["flicker"] for name in chosen)
    white_level = float(np.median(white)) / SENSE_OHM ** 2

    reference = isf["reference"]
    time = reference["time"]
    late = time > time[-1] / 2
    clk_out, clk = reference["v(clk_out)"][late], reference["v(clk)"][late]
    slopes = np.gradient(clk_out, time[late])
    middle = np.abs(clk_out - setting.vdd / 2) < setting.vdd * 0.1
    if not np.any(middle):
        raise MeasurementError("the output buffer does not toggle in the reference run")
    slope = float(np.median(np.abs(slopes[middle])))
    current = OUTBUF_LOAD_F * slope
    span = setting.vdd / (2 * slope)
    sigma = math.sqrt(white_level * span / 2) / current
    outbuf_delay = edge_delay(time[late], clk, clk_out, setting.vdd)
    d2s_delay = edge_delay(time[late], reference["diff"][late], clk, setting.vdd, 0.0)
    return {"sigma": sigma, "kappa2": sigma ** 2 / outbuf_delay, "outbuf_delay": outbuf_delay,
            "d2s_delay": d2s_delay, "freqs": freqs,
            "flicker_time": flicker / SENSE_OHM ** 2 * span ** 2 / current ** 2, "slope": slope}


def read_sweep(path):
    """A DC sweep written by wrdata with its header: the swept value, then one vector."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds {data.shape} values, not a sweep of one vector")
    return data


def edge_delay(time, source, target, vdd, threshold=None):
    """Median delay from each rising edge of source to the next edge of target, either sense."""
    level = vdd / 2 if threshold is None else threshold
    starts = rising_edges(time, source, level)
    ends = np.sort(np.concatenate([rising_edges(time, target, vdd / 2), rising_edges(time, -target, -vdd / 2)]))
    delays = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
    if not delays:
        raise MeasurementError("no edge follows its source edge")
    return float(np.median(delays))


def pump_noise(runs):
    """White and flicker output current noise (A^2/Hz) of each pump with UP and DN on."""
    spectra = {}
    for pump in ("cp1", "cp2"):
        path = runs.folder("pumps") / f"noise_{pump}.raw"
        vectors = read_raw(path)
        white = np.zeros_like(frequency(vectors, path))
        flicker = np.zeros_like(white)
        for instance in ("xcp1", "xcp2", "xbias", "xbuf"):
            for entry in device_spectra(vectors, instance).values():
                white += np.maximum(entry["total"] - entry["flicker"], 0.0)
                flicker += entry["flicker"]
        spectra[pump] = (frequency(vectors, path), white / SENSE_OHM ** 2, flicker / SENSE_OHM ** 2)
    return spectra


def on_grid(freqs, values, grid):
    return np.exp(np.interp(np.log(grid), np.log(freqs), np.log(np.maximum(values, 1e-300))))


def write_table(path, freqs, spectra):
    """L(f) of each source and the total, in dBc/Hz, one row a frequency."""
    names = list(spectra)
    with open(path, "w") as table:
        table.write("frequency_hz " + " ".join(names) + "\n")
        for index, value in enumerate(freqs):
            table.write(f"{value:.6e} " + " ".join(f"{dbc(spectra[name][index]):.3f}" for name in names) + "\n")


def read_table(path):
    """A table written by write_table, as frequencies and L(f) columns by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if len(lines) < 3 or not lines[0].startswith("frequency_hz "):
        raise MeasurementError(f"{path} is not a phase noise table")
    names = lines[0].split()[1:]
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path} holds a value that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) + 1 or not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path} has rows that do not match its header")
    return rows[:, 0], {name: rows[:, index + 1] for index, name in enumerate(names)}


def run(setting):
    """Every simulation and the estimate; returns the figures to print and the spectra."""
    # The operating-point search, the fit and the bench's own decks share one count.
    # spice.start then holds every run past the first to a free slot of SBPLL_SLOTS.
    loop.slots.limit(job_count())
    runs = Runs(setting)
    topology = ring_topology(setting.netlist.read_text())
    check_deck_nodes(topology)

    # operating point as the loop bench finds it
    oscillator = loop.Oscillator(setting)
    point = loop.operating_point(oscillator, setting.vdd, F_TARGET_HZ)
    runs.cpu_s += oscillator.cpu_s
    runs.longest_s = max(runs.longest_s, oscillator.longest_s)

    # ISF, bias points, device and bias noise, gains
    nodes = sensed_nodes(topology, point["band"])
    kicked = kicked_kinds(nodes)
    isf = measure_isf(runs, setting, point, topology, nodes)
    f0 = isf["f0"]
    points, point_phases = bias_points(isf, nodes)
    runs.run({"noise": noise_task(setting, point["band"], point["vctrl"], points, nodes),
              "bias_noise": bias_noise_task(setting, point["band"], point["vctrl"], points, nodes),
              "gain": gain_task(setting, point["band"], point["vctrl"], f0)})
    freqs, chosen, currents = device_currents(runs, topology, nodes, PHASES)
    kvbp, ktail = oscillator_gains(runs, topology)
    bias_freqs, vbp_noise, tail_noise = bias_voltage_noise(runs, topology)

    # device ISF: drain node less source node, supplies and unkicked nodes still
    node_isf = {nodes[kind]: isf_on_grid(isf[kind]["phases"], isf[kind]["sensitivity"], point_phases)
                for kind in kicked}
    node_isf[nodes["n"]] = isf_on_grid(isf["p"]["phases"], isf["p"]["sensitivity"], point_phases + np.pi)
    zero = np.zeros(PHASES)
    sensitivities = [node_isf.get(device["d"], zero) - node_isf.get(device["s"], zero) for device in chosen]
    stages = len(topology["stages"])
    ring_free = stages * ring_phase_noise(freqs, sensitivities, [currents[device["name"]] for device in chosen])
    ring_bias = bias_phase_noise(bias_freqs, ktail, tail_noise)
    bias_free = bias_phase_noise(bias_freqs, kvbp, vbp_noise)

    # loop fitted at this corner on the band in use
    parameters = block_fit.measure(setting, bands=[point["band"]], parallel=loop.slots.count)
    a, b = loop_model.loop_gains(parameters, point["band"], DIVIDE)
    pole = loop_model.vbp_pole(parameters)
    tuning = loop_model.curve(parameters, point["band"])
    vctrl_lock = loop_model.lock_point(parameters, point["band"], DIVIDE)
    stage_current = tuning.linear(tuning.id, vctrl_lock)
    runs.run({"pumps": pump_noise_task(setting, point["band"], point["vctrl"], point["vbp"]),
              "threshold": threshold_task(setting)})
    pumps = pump_noise(runs)
    edges = edge_jitter(runs, setting, isf)
    kappa2 = edges["kappa2"]

    grid = np.geomspace(F_LOW_HZ, F_HIGH_HZ, 200)
    shaping = loop_transfers(grid, a, b, pole, parameters.f_ref_hz)
    f_ref = parameters.f_ref_hz
    output_rad = (2 * math.pi * f0) ** 2
    ring_free_grid = on_grid(freqs, ring_free, grid) + on_grid(bias_freqs, ring_bias, grid)
    spectra = {"ring_free": ring_free_grid}
    spectra["ring"] = ring_free_grid * shaping["ring"]

    pump_phase = np.zeros_like(grid)
    for pump, current in (("cp1", parameters.x * stage_current), ("cp2", parameters.y * stage_current)):
        pump_freqs, white, flicker = pumps[pump]
        time_noise = pump_time_noise(on_grid(pump_freqs, white, grid), on_grid(pump_freqs, flicker, grid),
                                     current, parameters.pfd_reset_s, f_ref)
        pump_phase += output_rad * time_noise * shaping[pump]
    spectra["pumps"] = pump_phase
    spectra["bias"] = on_grid(bias_freqs, bias_free, grid) * shaping["ring"]
    spectra["pumps_bias"] = spectra["pumps"] + spectra["bias"]

    path_delay = parameters.pfd_reset_s + parameters.divider_delay_s
    if path_delay <= 0:
        raise MeasurementError(f"the PFD and divider path delay reads {path_delay * 1e9:.3f} ns")
    sigma_pfd = math.sqrt(kappa2 * path_delay)
    spectra["pfd_divider"] = output_rad * sampled_time_noise(sigma_pfd, f_ref) * shaping["input"]
    sigma_out = math.sqrt(kappa2 * edges["d2s_delay"] + edges["sigma"] ** 2)
    spectra["d2s_outbuf"] = output_rad * (sampled_time_noise(sigma_out, f0)
                                          + on_grid(edges["freqs"], edges["flicker_time"], grid))
    reference_phase = 2 * 10 ** (REFERENCE_DBC_HZ / 10) * DIVIDE ** 2
    spectra["reference"] = reference_phase * shaping["input"]
    spectra["total"] = sum(spectra[name] for name in SOURCES)

    jitter = {name: integrated_jitter(grid, spectra[name], f0) for name in SOURCES + PARTS + ("total",)}
    at_1mhz = float(on_grid(freqs, ring_free, np.array([1e6]))[0] + on_grid(bias_freqs, ring_bias, np.array([1e6]))[0])
    figures = {
        "band": point["band"], "vctrl_v": point["vctrl"], "f0_mhz": f0 / 1e6,
        "stages": stages, "live_tails": len(tail_kinds(nodes)), "loop_a": a, "loop_b": b, "vbp_tau_ps": parameters.tau_vbp_s * 1e12,
        "kvbp_mhz_per_v": kvbp / 1e6, "ktail_mhz_per_v": ktail / 1e6,
        "outbuf_edge_fs": edges["sigma"] * 1e15, "kappa_fs_per_sqrt_ns": math.sqrt(kappa2 * 1e-9) * 1e15,
        "outbuf_delay_ps": edges["outbuf_delay"] * 1e12, "d2s_delay_ps": edges["d2s_delay"] * 1e12,
        "outbuf_slope_v_per_ns": edges["slope"] * 1e-9,
        "pfd_divider_delay_ps": path_delay * 1e12,
    }
    for kind in kicked:
        gamma = isf[kind]["sensitivity"] * isf[kind]["qmax"]
        figures[f"gamma_rms_{kind}"] = math.sqrt(float(np.mean(gamma ** 2)))
        figures[f"gamma_dc_{kind}"] = float(np.mean(gamma))
        figures[f"isf_doubling_ratio_{kind}"] = isf[kind]["ratio"]
        figures[f"node_c_{kind}_ff"] = isf[kind]["capacitance"] * 1e15
    figures["kick_planned_mhz"] = isf["p"]["planned_f"] / 1e6
    figures["ring_pn_1mhz_dbc"] = float(dbc(at_1mhz))
    figures["bias_pn_1mhz_dbc"] = float(dbc(on_grid(bias_freqs, bias_free, np.array([1e6]))[0]))
    figures["vbp_1mhz_nv"] = math.sqrt(float(on_grid(bias_freqs, vbp_noise, np.array([1e6]))[0])) * 1e9
    for name in SOURCES + PARTS:
        figures[f"{name}_ps"] = jitter[name] * 1e12
    figures["rms_ps"] = jitter["total"] * 1e12
    figures["cpu_longest_s"] = runs.longest_s
    figures["jobs"] = loop.slots.count
    return figures, grid, spectra, isf


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(arguments)
    try:
        setting = spice.Setting()
        before = spice.cpu_seconds()
        figures, grid, spectra, isf = run(setting)
        figures["cpu_s"] = spice.cpu_seconds() - before
        write_table(setting.folder / "phase_noise.txt", grid, spectra)
    except (MeasurementError, loop_model.ModelError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        return 1

    for kind in [name[len("isf_doubling_ratio_"):] for name in figures if name.startswith("isf_doubling_ratio_")]:
        ratio = figures[f"isf_doubling_ratio_{kind}"]
        if not LINEAR_LIMITS[0] <= ratio <= LINEAR_LIMITS[1]:
            print(f"jitter bench failed: a doubled kick on the {kind} node gives {ratio:.2f} times the single one",
                  file=sys.stderr)
            return 1
    print(f"# integrated jitter at {setting.corner}, {F_LOW_HZ / 1e3:.0f} kHz to {F_HIGH_HZ / 1e6:.1f} MHz, "
          f"N = {DIVIDE}: an estimate from simulated sensitivities (ISF) and device noise (.noise),")
    print("# never a simulated random jitter; ngspice's devices are silent in transient")
    print(f"# reference: assumed crystal at {REFERENCE_DBC_HZ:.0f} dBc/Hz flat at 25 MHz, not simulated")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
