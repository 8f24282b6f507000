# =============================================================================
# test_jitter.py  ISF, phase noise and jitter sums against known answers
# =============================================================================

import math
import re
import struct
import time
from types import SimpleNamespace

import numpy as np
import pytest

from sbpll import jitter, loop, spice
from sbpll import model as loop_model
from sbpll.edges import MeasurementError

F0 = 700e6
QMAX = 100e-15
CHARGE = 1e-15


# -----------------------------------------------------------------------------
# ISF of a sinusoid
# -----------------------------------------------------------------------------

def kicked_sine(times, doubled, isf, step=1e-12):
    """sin(2 pi f0 t + phi), phi jumping by isf(x) q / qmax at each kick of phase x."""
    time = np.arange(0, times[-1] + 4 / F0, step)
    phase = np.zeros_like(time)
    excess = 0.0
    for kick, twice in zip(times, doubled):
        x = (2 * np.pi * F0 * kick + excess) % (2 * np.pi)
        excess += isf(x) * CHARGE * (2 if twice else 1) / QMAX
        phase[time >= kick] = excess
    return time, np.sin(2 * np.pi * F0 * time), np.sin(2 * np.pi * F0 * time + phase)


def rising_of(frequency, cycles=100, phase=0.0):
    return (np.arange(cycles) + phase) / frequency


def sine_isf(isf):
    # off the zero crossings, where a sampled jump would cross zero twice
    times, doubled = jitter.kicks_on_edges(rising_of(F0), offset=0.013, kicks=24, spacing=3, start=2)
    time, reference, kicked = kicked_sine(times, doubled, isf)
    phases, sensitivity = jitter.isf_from_runs(time, reference, time, kicked, times, CHARGE, F0)
    return phases, sensitivity, doubled


def test_sine_isf_is_its_cosine():
    # V = sin(x) carries Gamma(x) = cos(x): a kick at the rising crossing advances it most
    phases, sensitivity, doubled = sine_isf(np.cos)
    phases, gamma = phases[~doubled], sensitivity[~doubled] * QMAX
    # each kick lands later in the cycle by 1/24, less what the earlier kicks advanced it
    assert phases == pytest.approx(2 * np.pi * (np.arange(24) / 24 + 0.013), abs=0.1)
    assert gamma == pytest.approx(np.cos(phases), abs=0.02)
    assert math.sqrt(np.mean(gamma ** 2)) == pytest.approx(1 / math.sqrt(2), rel=0.03)


def test_isf_sign_follows_the_advance():
    _, sensitivity, _ = sine_isf(lambda x: -np.cos(x))
    assert sensitivity[0] * QMAX == pytest.approx(-1.0, abs=0.02)


def test_doubled_kick_of_a_linear_node_gives_two():
    phases, sensitivity, doubled = sine_isf(np.cos)
    assert jitter.doubling_ratio(sensitivity, doubled) == pytest.approx(2.0, abs=0.03)


def test_doubling_ratio_weighs_each_pair_by_its_step():
    doubled = np.array([False, False, True, False, False, True, False, False])
    steps = np.array([0.3, 1.0, 2.0, 0.5, 0.01, 0.05, 0.2, 0.1])
    # the pair near a zero of the ISF reads 5 on its own but hardly moves the slope
    assert jitter.doubling_ratio(steps, doubled) == pytest.approx((2.0 + 0.0005) / (1.0 + 0.0001))
    with pytest.raises(MeasurementError):
        jitter.doubling_ratio(steps, np.zeros(8, bool))
    with pytest.raises(MeasurementError, match="follow"):
        jitter.doubling_ratio(steps, np.roll(doubled, -2))


# -----------------------------------------------------------------------------
# Kick timing from the unkicked run
# -----------------------------------------------------------------------------

def test_period_comes_from_the_last_settled_cycles():
    # the ring starts slow and settles at 704.9 MHz
    f_run = 704.9e6
    start = np.cumsum(np.linspace(1.1, 1.0, 10)) / f_run
    rising = np.concatenate([start, start[-1] + np.arange(1, 40) / f_run])
    time = np.arange(0, rising[-1] + 0.5 / f_run, 1e-12)
    signal = np.sin(2 * np.pi * np.interp(time, rising, np.arange(rising.size)))
    found, period = jitter.ring_cycle(time, signal)
    assert period == pytest.approx(1 / f_run, rel=1e-5)
    # the last crossing sits where the waveform stops, so it is not found
    assert found[-30:] == pytest.approx(rising[-31:-1], abs=0.05e-12)


def test_ring_that_has_not_settled_fails():
    rising = np.cumsum(np.linspace(1.3, 1.0, 12)) / F0
    time = np.arange(0, rising[-1], 1e-12)
    signal = np.sin(2 * np.pi * np.interp(time, rising, np.arange(rising.size)))
    with pytest.raises(MeasurementError, match="settled"):
        jitter.ring_cycle(time, signal)
    with pytest.raises(MeasurementError, match="fewer"):
        jitter.ring_cycle(time[:2000], signal[:2000])


def test_kicks_land_at_their_phase_of_the_running_ring():
    # planned at 699.3 MHz, the ring runs at 704.9 MHz from a crossing 0.37 ns in
    rising = rising_of(704.9e6, phase=0.26)
    times, doubled = jitter.kicks_on_edges(rising)
    period = 1 / 704.9e6
    cycles = (times - rising[0]) / period
    fractions = cycles % 1.0
    assert np.count_nonzero(doubled) == 4 and len(times) == 28
    assert fractions[~doubled] == pytest.approx(np.arange(24) / 24, abs=1e-9)
    # each doubled kick sits one spacing after its single kick, at the same phase
    pairs = np.nonzero(doubled)[0]
    assert fractions[pairs] == pytest.approx(fractions[pairs - 1], abs=1e-9)
    assert cycles[pairs] - cycles[pairs - 1] == pytest.approx(3.0)
    assert np.floor(cycles[0]) == jitter.START_CYCLES
    shifted, _ = jitter.kicks_on_edges(rising, offset=-0.03)
    assert shifted - times == pytest.approx(np.full(28, -0.03 * period))


def test_run_too_short_for_its_kicks_fails():
    with pytest.raises(MeasurementError, match="ends before"):
        jitter.kicks_on_edges(rising_of(F0, cycles=60))


def test_runs_that_drift_apart_fail():
    times, doubled = jitter.kicks_on_edges(rising_of(F0), kicks=24, spacing=3, start=2)
    time, reference, _ = kicked_sine(times, doubled, np.cos)
    slower = np.sin(2 * np.pi * F0 * 0.9 * time)
    with pytest.raises(MeasurementError):
        jitter.isf_from_runs(time, reference, time, slower, times, CHARGE, F0)


# -----------------------------------------------------------------------------
# Phase noise of a device through its ISF
# -----------------------------------------------------------------------------

def test_white_noise_through_a_flat_isf():
    # Gamma constant h per coulomb and white S_i: S_phi = h^2 S_i / (2 pi f)^2
    grid = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    freqs = np.array([1e4, 1e6])
    spectrum = jitter.ring_phase_noise(freqs, [np.full(16, 1e13)], [(np.full(16, 1e-23), np.zeros((16, 2)))])
    assert spectrum == pytest.approx(1e26 * 1e-23 / (2 * np.pi * freqs) ** 2, rel=1e-9)


def test_flicker_sees_only_the_mean_of_the_isf():
    # a sinusoidal ISF has no mean, so unmodulated flicker noise gives no phase noise
    grid = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    freqs = np.array([1e4, 1e6])
    flicker = np.full((64, 2), 1e-20)
    none = jitter.ring_phase_noise(freqs, [1e13 * np.cos(grid)], [(np.zeros(64), flicker)])
    offset = jitter.ring_phase_noise(freqs, [1e13 * (np.cos(grid) + 0.5)], [(np.zeros(64), flicker)])
    assert np.max(none) < 1e-12 * np.max(offset)
    assert offset == pytest.approx((0.5e13) ** 2 * 1e-20 / (2 * np.pi * freqs) ** 2, rel=1e-9)


def test_bias_noise_through_the_gain():
    freqs = np.array([1e5, 1e6])
    spectrum = jitter.bias_phase_noise(freqs, -2e9, np.array([1e-16, 1e-16]))
    assert spectrum == pytest.approx(4e18 * 1e-16 / freqs ** 2)


# -----------------------------------------------------------------------------
# Integrated jitter of known spectra
# -----------------------------------------------------------------------------

def test_flat_spectrum_integrates_by_hand():
    level = -120.0
    freqs = np.array([1e3, 1e8])
    phase_noise = np.full(2, 2 * 10 ** (level / 10))
    sigma = jitter.integrated_jitter(freqs, phase_noise, F0)
    by_hand = math.sqrt(2 * 10 ** (level / 10) * (jitter.F_HIGH_HZ - jitter.F_LOW_HZ)) / (2 * math.pi * F0)
    assert sigma == pytest.approx(by_hand, rel=1e-4)


def test_falling_spectrum_integrates_by_hand():
    # L = A / f^2 from 10 kHz to 12.5 MHz gives int L df = A (1/f1 - 1/f2)
    amplitude = 1e-3
    freqs = np.geomspace(1e3, 1e8, 6)
    sigma = jitter.integrated_jitter(freqs, 2 * amplitude / freqs ** 2, F0)
    by_hand = math.sqrt(2 * amplitude * (1 / jitter.F_LOW_HZ - 1 / jitter.F_HIGH_HZ)) / (2 * math.pi * F0)
    assert sigma == pytest.approx(by_hand, rel=1e-4)


def test_spectrum_short_of_the_band_fails():
    with pytest.raises(MeasurementError):
        jitter.integrated_jitter(np.array([1e5, 1e8]), np.array([1e-10, 1e-12]), F0)
    with pytest.raises(MeasurementError):
        jitter.integrated_jitter(np.array([1e3, 1e8]), np.array([1e-10, 0.0]), F0)


def test_loop_passes_the_ring_at_high_offsets_and_the_input_at_low():
    freqs = np.array([1e3, 12.4e6])
    shaping = jitter.loop_transfers(freqs, 0.27, 0.017, 0.0, 25e6)
    assert shaping["input"][0] == pytest.approx(1.0, abs=1e-3)
    assert shaping["ring"][0] < 1e-6
    assert shaping["ring"][1] > 0.5
    # the two pumps' paths add up to the whole loop
    whole = jitter.loop_transfers(freqs, 0.27, 0.017, 0.3, 25e6)
    assert whole["input"][0] == pytest.approx(whole["cp1"][0], rel=0.05)


def test_vbp_pole_of_a_fast_vbuf_leaves_the_shaping_alone():
    # vbuf's 381 ps against the 40 ns reference period maps to exp(-105), which
    # prints as 2.5e-46 and is no pole at all for the loop
    pole = loop_model.vbp_pole(SimpleNamespace(tau_vbp_s=381e-12, f_ref_hz=25e6))
    assert 1e-46 < pole < 1e-45
    freqs = np.geomspace(jitter.F_LOW_HZ, jitter.F_HIGH_HZ, 50)
    with_pole = jitter.loop_transfers(freqs, 0.2, 0.015, pole, 25e6)
    without = jitter.loop_transfers(freqs, 0.2, 0.015, 0.0, 25e6)
    for name in without:
        assert with_pole[name] == pytest.approx(without[name], rel=1e-12)
    # a 10 ns lag, the held tail copy's longest, moves the ring's shaped jitter by under 0.1%
    slow = jitter.loop_transfers(freqs, 0.2, 0.015, math.exp(-40e-9 / 10e-9), 25e6)
    assert jitter.integrated_jitter(freqs, slow["ring"], F0) == \
        pytest.approx(jitter.integrated_jitter(freqs, without["ring"], F0), rel=1e-3)


def lagging_gain_run(path, lag_s, kvbp=-2000e6, ktail=1000e6, step_v=0.01, f0=F0, dt=2e-12):
    """A gain run whose ring follows each bias step at once by a quarter and with a lag by the rest."""
    window = jitter.GAIN_WINDOW_NS * 1e-9
    time = np.arange(0, 5 * window, dt)
    index = np.minimum((time // window).astype(int), 4)
    vbp = 0.7 + np.choose(index, [0, step_v, -step_v, 0, 0])
    tail = 0.5 + np.choose(index, [0, 0, 0, step_v, -step_v])
    target = f0 + kvbp * (vbp - 0.7) + ktail * (tail - 0.5)
    # first-order lag of three quarters of each step, stepped exactly
    lagged = np.empty_like(target)
    lagged[0] = target[0]
    decay = math.exp(-dt / lag_s)
    for step in range(1, time.size):
        lagged[step] = target[step] + (lagged[step - 1] - target[step]) * decay
    frequency = 0.25 * target + 0.75 * lagged
    phase = 2 * np.pi * np.cumsum(frequency) * dt
    path.mkdir(parents=True)
    np.savetxt(path / "gain.txt", np.column_stack([time, 0.4 * np.sin(phase), vbp, tail]),
               header="time diff v(vbp) v(xring.vbnr)", comments="")
    return SimpleNamespace(folder=lambda name: path)


def test_gain_run_reads_the_settled_gains_of_a_lagging_ring(tmp_path):
    # the held tail copy follows a step of VBP with about 3 ns of lag
    runs = lagging_gain_run(tmp_path / "gain", 3e-9)
    kvbp, ktail = jitter.oscillator_gains(runs, {"tail_bias": "vbnr"})
    assert kvbp == pytest.approx(-2000e6, rel=0.02)
    assert ktail == pytest.approx(1000e6, rel=0.02)


def test_pump_noise_becomes_edge_time_by_its_charge():
    # white: charge variance S t_on / 2 a period, sampled at f_ref; flicker: (i t_on / I)^2
    white = jitter.pump_time_noise(np.array([1e-22]), np.zeros(1), 100e-6, 1e-9, 25e6)
    flicker = jitter.pump_time_noise(np.zeros(1), np.array([1e-20]), 100e-6, 1e-9, 25e6)
    assert white[0] == pytest.approx(1e-22 * 1e-9 / 25e6 / 1e-8)
    assert flicker[0] == pytest.approx(1e-20 * 1e-18 / 1e-8)


def test_edge_delay_reads_the_next_edge_of_either_sense():
    time = np.arange(0, 10e-9, 1e-12)
    source = np.sin(2 * np.pi * 500e6 * time)
    # the target is inverted and late by 200 ps, so each source rising edge meets a falling edge
    target = 0.9 * (1 - np.sin(2 * np.pi * 500e6 * (time - 200e-12)))
    assert jitter.edge_delay(time, source, target, 1.8, 0.0) == pytest.approx(200e-12, abs=2e-12)


def test_sampled_white_timing_noise_keeps_its_variance():
    sigma = 1e-12
    level = jitter.sampled_time_noise(sigma, 25e6)
    assert level * 12.5e6 == pytest.approx(sigma ** 2)


# -----------------------------------------------------------------------------
# Ring topology and inputs
# -----------------------------------------------------------------------------

RING = """.subckt ring vdd vss vbn vbp band0 band1 band2 outp outn
XA a outp t1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
XB b outn t1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
XT t1 bias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
XR bias bias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
XC outn a t2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
XD outp b t2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
XU t2 bias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4
+ nf=1
XL a vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
.ends
"""


def test_topology_walks_the_stages_from_the_ports():
    topology = jitter.ring_topology(RING)
    assert [stage["tail"] for stage in topology["stages"]] == ["t1", "t2"]
    assert topology["stages"][0]["p"] == "a" and topology["stages"][0]["n"] == "b"
    assert topology["tail_bias"] == "bias"
    nodes = jitter.sensed_nodes(topology, 7)
    assert nodes == {"p": "a", "n": "b", "tail": "t1"}
    assert {device["name"] for device in jitter.stage_devices(topology, nodes)} == {"xa", "xb", "xt", "xl"}
    assert jitter.bias_devices(topology) == ["xr"]


def test_topology_takes_either_end_of_a_device_as_its_drain():
    swapped = RING.replace("XB b outn t1 vss", "XB t1 outn b vss").replace("XR bias bias vss vss", "XR vss bias bias vss")
    topology = jitter.ring_topology(swapped)
    assert topology["stages"][0]["n"] == "b" and topology["stages"][0]["tail"] == "t1"
    assert topology["tail_bias"] == "bias"


def test_output_devices_are_those_on_the_last_port():
    cell = """.subckt outbuf vdd vss in out
XM1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XM2 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
XM3 vss mid out vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4
XM4 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4
.ends
"""
    assert jitter.output_devices(cell) == ["xm3", "xm4"]


def test_ring_that_does_not_close_fails():
    with pytest.raises(MeasurementError):
        jitter.ring_topology(RING.replace("XC outn a t2", "XC other a t2"))
    with pytest.raises(MeasurementError):
        jitter.ring_topology(RING.replace(".ends", ""))


def raw_file(path, names, rows, binary=True):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    if binary:
        body = struct.pack(f"<{len(names) * len(rows)}d", *[value for row in rows for value in row])
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
    else:
        lines = [f" {index}\t" + "\n\t".join(f"{value:.6e}" for value in row) for index, row in enumerate(rows)]
        path.write_text("\n".join(header) + "\nValues:\n" + "\n".join(lines) + "\n")
    return path


def test_raw_file_gives_each_device_its_parts(tmp_path):
    names = ["frequency", "onoise.m.xring.xa.msky130_fd_pr__nfet_01v8",
             "onoise.m.xring.xa.msky130_fd_pr__nfet_01v8.1overf", "onoise.m.xring.xa.msky130_fd_pr__nfet_01v8.id"]
    rows = [[1e3, 3e-9, 2e-9, 1e-9], [1e4, 2e-9, 1e-9, 1e-9]]
    for binary in (True, False):
        vectors = jitter.read_raw(raw_file(tmp_path / f"n{binary}.raw", names, rows, binary))
        spectra = jitter.device_spectra(vectors, "xring")
        assert spectra["xa"]["total"] == pytest.approx([9e-18, 4e-18])
        assert spectra["xa"]["flicker"] == pytest.approx([4e-18, 1e-18])


def test_missing_or_garbled_raw_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        jitter.read_raw(tmp_path / "absent.raw")
    empty = tmp_path / "empty.raw"
    empty.write_text("")
    with pytest.raises(MeasurementError):
        jitter.read_raw(empty)
    short = raw_file(tmp_path / "short.raw", ["frequency", "x"], [[1.0, 2.0], [3.0, 4.0]])
    short.write_bytes(short.read_bytes()[:-8])
    with pytest.raises(MeasurementError):
        jitter.read_raw(short)
    garbled = raw_file(tmp_path / "garbled.raw", ["frequency", "x"], [[1.0, 2.0]], binary=False)
    garbled.write_text(garbled.read_text().replace("2.000000e+00", "two"))
    with pytest.raises(MeasurementError):
        jitter.read_raw(garbled)


def test_device_without_its_flicker_part_fails():
    vectors = {"frequency": np.array([1.0]), "onoise.m.xring.xa.msky130_fd_pr__nfet_01v8": np.array([1e-9])}
    with pytest.raises(MeasurementError):
        jitter.device_spectra(vectors, "xring")


def test_phase_noise_table_round_trip_and_garbled(tmp_path):
    freqs = np.array([1e4, 1e5, 1e6])
    spectra = {"ring": np.array([2e-8, 2e-10, 2e-12]), "total": np.array([4e-8, 4e-10, 4e-12])}
    path = tmp_path / "phase_noise.txt"
    jitter.write_table(path, freqs, spectra)
    read_freqs, columns = jitter.read_table(path)
    assert read_freqs == pytest.approx(freqs)
    assert columns["ring"] == pytest.approx([-80.0, -100.0, -120.0], abs=1e-3)
    with pytest.raises(MeasurementError):
        jitter.read_table(tmp_path / "absent.txt")
    path.write_text(path.read_text().replace("-100.000", "nan"))
    with pytest.raises(MeasurementError):
        jitter.read_table(path)
    path.write_text("")
    with pytest.raises(MeasurementError):
        jitter.read_table(path)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

POINTS = [{"in_p": 1.16503, "in_n": 1.16503, "p": 1.664647, "n": 0.826569, "tail": 0.270006},
          {"in_p": 1.303269, "in_n": 0.929606, "p": 1.473429, "n": 1.025154, "tail": 0.248212}]

TASKS = {
    "jitter_isf": lambda setting: jitter.isf_task(setting, 7, 0.605, F0, *jitter.kicks_on_edges(rising_of(F0)), "p",
                                                  1.3e-7),
    "jitter_gain": lambda setting: jitter.gain_task(setting, 7, 0.605, F0),
    "jitter_noise": lambda setting: jitter.noise_task(setting, 7, 0.605, POINTS),
    "jitter_bias_noise": lambda setting: jitter.bias_noise_task(setting, 7, 0.605, POINTS),
    "jitter_pump_noise": lambda setting: jitter.pump_noise_task(setting, 7, 0.605, 0.812345),
    "jitter_edge_noise": lambda setting: jitter.edge_noise_task(setting, 0.8123456),
    "jitter_threshold": lambda setting: jitter.threshold_task(setting),
}


@pytest.mark.parametrize("bench", TASKS)
def test_deck_gets_every_parameter_and_fails_without_one(filled, setting, tmp_path, bench):
    def build():
        deck, files = TASKS[bench](setting)
        return deck, tmp_path, bench, files

    filled(build, bench)


def test_decks_carry_the_bias_point_and_steps(setting):
    _, files = jitter.bias_noise_task(setting, 7, 0.605, POINTS)
    assert "in_p=1.165030 in_n=1.165030 hold_p=1.664647 hold_n=0.826569\n" in files["jitter_bias_noise_setup.spice"]
    assert files["jitter_holds.spice"] == "vhold_tail hold_tail 0 dc 0.270006 ac 1\n" \
                                          "rsense_tail hold_tail xring.t1 {rsense} noisy=0\n"
    # 200 steps a cycle of 700 MHz
    times, doubled = jitter.kicks_on_edges(rising_of(F0))
    _, files = jitter.isf_task(setting, 7, 0.605, F0, times, doubled, None, 1.327976e-07)
    assert "tstep=7.1429e-12 tstop=1.327976e-07" in files["jitter_isf_setup.spice"]
    # the unkicked run holds no kick and spans every kick's cycle with room for a slower ring
    _, files = jitter.timing_task(setting, 7, 0.605, F0)
    assert files["jitter_kicks.spice"] == "ikick_p 0 xring.o1p dc 0\nikick_tail 0 xring.t1 dc 0\n"
    assert "tstop=1.455000e-07" in files["jitter_isf_setup.spice"]


def test_noise_points_keep_their_digits_in_order(setting):
    _, files = jitter.noise_task(setting, 7, 0.605, POINTS)
    lines = files["jitter_points.spice"].splitlines()
    assert lines[0] == "set phases = ( 0 1 )"
    # ngspice would write an unquoted number back with six digits
    assert lines[1] == 'set in_p = ( "1.165030" "1.303269" )'
    assert lines[3] == 'set hold_p = ( "1.664647" "1.473429" )'
    assert lines[5] == 'set hold_tail = ( "0.270006" "0.248212" )'


def test_only_the_kicked_node_gets_charge():
    times, doubled = jitter.kicks_on_edges(rising_of(F0))
    for kicked, charged in (("p", "ikick_p"), ("tail", "ikick_tail"), (None, None)):
        lines = jitter.kick_sources(times, doubled, kicked).splitlines()
        assert [line.split()[:3] for line in lines] == [["ikick_p", "0", "xring.o1p"],
                                                         ["ikick_tail", "0", "xring.t1"]]
        for line in lines:
            levels = {float(value) for value in re.findall(r"\S+ (\S+)", line.split("pwl(")[1].rstrip(")"))}
            if line.startswith(f"{charged} "):
                assert levels == {0.0, jitter.KICK_A, 2 * jitter.KICK_A}
            else:
                assert levels == {0.0}
    assert len(times) == 28 and np.count_nonzero(doubled) == 4


def test_ring_with_other_node_names_fails():
    topology = jitter.ring_topology(RING)
    with pytest.raises(MeasurementError, match="o1p"):
        jitter.check_deck_nodes(topology)
    renamed = RING.replace(" a ", " o1p ").replace(" b ", " o1n ").replace("bias", "vbnr")
    jitter.check_deck_nodes(jitter.ring_topology(renamed))


# -----------------------------------------------------------------------------
# Ring with band fingers on their own tails
# -----------------------------------------------------------------------------

# Each stage has a base pair on t<k> and fingers on t<k>_0 (bit 0) and t<k>_2
# (bit 2). A finger's tail device takes vbnr through a switch on its band bit and
# is pulled to vss from the bit's inverted line. The bit 2 finger is wider than
# the base, so the widest gate is not the tail bias.
FINGERED = """.subckt ring vdd vss vbn vbp band0 band1 band2 outp outn
XIP0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XIN0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XIP2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XIN2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XSN0 vbnr band0 vbn0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1
XSP0 vbnr bandb0 vbn0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XOF0 vbn0 bandb0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XSN2 vbn2 band2 vbnr vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1
XSP2 vbnr bandb2 vbn2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
XOF2 vss bandb2 vbn2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XRM vbnr ra vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
XRB vbnr vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XA o1p outp t1 vss sky130_fd_pr__nfet_01v8 L=0.3 W=9 nf=4
XA0 o1p outp t1_0 vss sky130_fd_pr__nfet_01v8 L=0.3 W=2.7 nf=1
XA2 o1p outp t1_2 vss sky130_fd_pr__nfet_01v8 L=0.3 W=10.8 nf=4
XB o1n outn t1 vss sky130_fd_pr__nfet_01v8 L=0.3 W=9 nf=4
XB0 o1n outn t1_0 vss sky130_fd_pr__nfet_01v8 L=0.3 W=2.7 nf=1
XB2 t1_2 outn o1n vss sky130_fd_pr__nfet_01v8 L=0.3 W=10.8 nf=4
XT1 t1 vbnr vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=4
XT10 t1_0 vbn0 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=7.2 nf=1
XT12 vss vbn2 t1_2 vss sky130_fd_pr__nfet_01v8 L=0.5 w=7.2 m=4
XL1 o1p vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2
XC outn o1p t2 vss sky130_fd_pr__nfet_01v8 L=0.3 W=9 nf=4
XC0 outn o1p t2_0 vss sky130_fd_pr__nfet_01v8 L=0.3 W=2.7 nf=1
XC2 outn o1p t2_2 vss sky130_fd_pr__nfet_01v8 L=0.3 W=10.8 nf=4
XD outp o1n t2 vss sky130_fd_pr__nfet_01v8 L=0.3 W=9 nf=4
XD0 outp o1n t2_0 vss sky130_fd_pr__nfet_01v8 L=0.3 W=2.7 nf=1
XD2 outp o1n t2_2 vss sky130_fd_pr__nfet_01v8 L=0.3 W=10.8 nf=4
XT2 t2 vbnr vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=4
XT20 t2_0 vbn0 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=7.2 nf=1
XT22 t2_2 vbn2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=28.8 nf=4
.ends
"""


def test_fingered_stage_has_a_base_tail_and_band_fingers():
    topology = jitter.ring_topology(FINGERED)
    assert topology["tail_bias"] == "vbnr"
    first, second = topology["stages"]
    assert (first["p"], first["n"], first["tail"]) == ("o1p", "o1n", "t1")
    assert first["fingers"] == [{"node": "t1_0", "bits": [0]}, {"node": "t1_2", "bits": [2]}]
    assert second["tail"] == "t2" and [finger["node"] for finger in second["fingers"]] == ["t2_0", "t2_2"]
    # an extracted device counts its width m times
    assert next(device for device in topology["devices"] if device["name"] == "xt12")["w"] == pytest.approx(28.8)
    jitter.check_deck_nodes(topology)


def test_only_fingers_of_set_bits_are_sensed():
    topology = jitter.ring_topology(FINGERED)
    assert jitter.sensed_nodes(topology, 0) == {"p": "o1p", "n": "o1n", "tail": "t1"}
    assert jitter.sensed_nodes(topology, 2) == {"p": "o1p", "n": "o1n", "tail": "t1"}
    assert jitter.sensed_nodes(topology, 5) == {"p": "o1p", "n": "o1n", "tail": "t1", "tail_t1_0": "t1_0",
                                                "tail_t1_2": "t1_2"}
    assert jitter.kicked_kinds(jitter.sensed_nodes(topology, 4)) == ["p", "tail", "tail_t1_2"]


def test_off_finger_keeps_its_pair_at_the_outputs_and_drops_its_tail():
    topology = jitter.ring_topology(FINGERED)
    chosen = {device["name"]: device["sensed"]
              for device in jitter.stage_devices(topology, jitter.sensed_nodes(topology, 4))}
    assert chosen == {"xa": "o1p", "xa0": "o1p", "xa2": "o1p", "xb": "o1n", "xb0": "o1n", "xb2": "o1n",
                      "xt1": "t1", "xt12": "t1_2", "xl1": "o1p"}
    # every finger's tail device is a stage device in any band, never a bias device
    assert sorted(jitter.bias_devices(topology)) == ["xin0", "xin2", "xip0", "xip2", "xof0", "xof2", "xrb", "xrm",
                                                     "xsn0", "xsn2", "xsp0", "xsp2"]


def test_fingered_ring_that_does_not_fit_fails():
    # a switch with nothing to pull its gate off leaves the finger's current unknown
    with pytest.raises(MeasurementError, match="t1_0 takes its bias"):
        jitter.ring_topology(FINGERED.replace("XOF0 vbn0 bandb0 vss", "XOF0 vbn0 bandb0 vdd"))
    # a finger on the tail bias itself makes a second base tail
    with pytest.raises(MeasurementError, match="base tails"):
        jitter.ring_topology(FINGERED.replace("XT10 t1_0 vbn0", "XT10 t1_0 vbnr"))
    with pytest.raises(MeasurementError, match="t2_2 has no device"):
        jitter.ring_topology(FINGERED.replace("XT22 t2_2 vbn2 vss", "XT22 t2_2 vbn2 other"))
    with pytest.raises(MeasurementError, match="unswitched"):
        jitter.ring_topology(FINGERED.replace("XT1 t1 vbnr", "XT1 t1 vbn0"))


def test_decks_hold_and_kick_every_live_tail():
    nodes = jitter.sensed_nodes(jitter.ring_topology(FINGERED), 5)
    times, doubled = jitter.kicks_on_edges(rising_of(F0))
    lines = jitter.kick_sources(times, doubled, "tail_t1_2", nodes).splitlines()
    assert [line.split()[:3] for line in lines] == [["ikick_p", "0", "xring.o1p"], ["ikick_tail", "0", "xring.t1"],
                                                     ["ikick_tail_t1_0", "0", "xring.t1_0"],
                                                     ["ikick_tail_t1_2", "0", "xring.t1_2"]]
    assert [("e-04" in line) for line in lines] == [False, False, False, True]
    assert jitter.tail_probes(nodes) == "set tails = ( v(xring.t1) v(xring.t1_0) v(xring.t1_2) )\n"
    points = [dict(point, tail_t1_0=0.31 + index, tail_t1_2=0.29 + index) for index, point in enumerate(POINTS)]
    lists = jitter.point_lists(points, nodes).splitlines()
    assert lists[5:] == ['set hold_tail = ( "0.270006" "0.248212" )', 'set hold_tail_t1_0 = ( "0.310000" "1.310000" )',
                         'set hold_tail_t1_2 = ( "0.290000" "1.290000" )']
    holds = jitter.tail_holds(nodes, points[1]).splitlines()
    assert holds[2:4] == ["vhold_tail_t1_0 hold_tail_t1_0 0 dc 1.310000 ac 1",
                         "rsense_tail_t1_0 hold_tail_t1_0 xring.t1_0 {rsense} noisy=0"]
    assert len(holds) == 6


def test_tail_steps_run_in_ngspice(tmp_path):
    # resistors stand in for the stage, so the generated lines run in well under a second
    nodes = {"p": "o1p", "n": "o1n", "tail": "t1", "tail_t1_2": "t1_2"}
    points = [dict(point, tail_t1_2=0.2 + index / 10) for index, point in enumerate(POINTS)]
    files = {"jitter_points.spice": jitter.point_lists(points, nodes), "jitter_holds.spice": jitter.tail_holds(nodes),
             "jitter_tails.spice": jitter.tail_noise_steps(nodes)}
    deck = """* tail steps
.param rsense=1
.subckt ring a
rt1 t1 a 1k
rt12 t1_2 a 2k
.ends
xring 0 ring
.include jitter_holds.spice
.control
set filetype=binary
.include jitter_points.spice
foreach phase $phases
  .include jitter_tails.spice
  op
  print v(xring.t1_2)
end
.endc
.end
"""
    log = spice.run(deck, tmp_path, "tails", files)
    held = [float(value) for value in re.findall(r"v\(xring.t1_2\) = (\S+)", log)]
    assert held == pytest.approx([0.2, 0.3], abs=1e-3)
    for phase in (0, 1):
        for kind in ("tail", "tail_t1_2"):
            vectors = jitter.read_raw(tmp_path / f"noise_{phase}_{kind}.raw")
            assert jitter.frequency(vectors)[0] == pytest.approx(1e3)


def test_every_noise_analysis_sees_the_tails_of_its_own_point(tmp_path):
    # Diodes from the tail to the outputs stand in for the pair, so an output's noise
    # follows the tail's hold. The tail is high at the first point and low at the
    # second, so an analysis that saw the point before would swap them.
    nodes = {"p": "o1p", "n": "o1n", "tail": "t1"}
    points = [dict(POINTS[0], p=0.0, n=0.0, tail=0.7), dict(POINTS[1], p=0.0, n=0.0, tail=0.0)]
    files = {"jitter_points.spice": jitter.point_lists(points, nodes), "jitter_holds.spice": jitter.tail_holds(nodes),
             "jitter_tails.spice": jitter.tail_noise_steps(nodes)}
    deck = spice.bench_deck("jitter_noise")
    circuit = """* outputs after tails
.param rsense=1
vin_p    outp     0         dc 0
vin_n    outn     0         dc 0
vhold_p  hold_p   0         dc 0 ac 1
rsense_p hold_p   xring.o1p {rsense} noisy=0
vhold_n  hold_n   0         dc 0 ac 1
rsense_n hold_n   xring.o1n {rsense} noisy=0
.include jitter_holds.spice
dp       xring.t1 xring.o1p stand
dn       xring.t1 xring.o1n stand
.model stand d is=1e-14
"""
    spice.run(circuit + deck[deck.index(".control"):], tmp_path, "order", files)
    for kind in ("p", "n"):
        first, second = (jitter.read_raw(tmp_path / f"noise_{phase}_{kind}.raw") for phase in (0, 1))
        spectrum = next(name for name in first if name.startswith("onoise"))
        assert first[spectrum][0] > 100 * second[spectrum][0]


# -----------------------------------------------------------------------------
# Runs and slots
# -----------------------------------------------------------------------------

def test_job_count_is_three_unless_lowered():
    assert jitter.job_count({}) == 3
    assert jitter.job_count({"SBPLL_JITTER_JOBS": "2"}) == 2
    for text in ("0", "4", "two", ""):
        with pytest.raises(MeasurementError):
            jitter.job_count({"SBPLL_JITTER_JOBS": text})


def test_runs_go_through_the_loop_benchs_slots(setting, monkeypatch):
    # the slots' own count is covered by the loop bench's tests
    class Recorder:
        count = 2

        def __init__(self):
            self.tasks = []

        def run(self, tasks):
            self.tasks.extend(tasks)
            return [SimpleNamespace(log=task[2], cpu_s=1.0) for task in tasks]

    recorder = Recorder()
    monkeypatch.setattr(loop, "slots", recorder)
    runs = jitter.Runs(setting)
    results = runs.run({f"deck{index}": ("", {}) for index in range(7)})
    assert [task[2] for task in recorder.tasks] == [f"deck{index}" for index in range(7)]
    assert [result.log for result in results.values()] == [f"deck{index}" for index in range(7)]
    assert runs.cpu_s == 7.0


def test_runs_past_the_first_wait_for_a_slot_file(setting, tmp_path, monkeypatch):
    # an empty slot folder leaves one run at a time, whatever the job count
    slots = tmp_path / "slots"
    slots.mkdir()
    monkeypatch.setenv("SBPLL_SLOTS", str(slots))
    monkeypatch.setattr(loop, "slots", loop.Slots(jitter.JOBS))
    decks = {f"deck{index}": (f"* deck {index}\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nshell sleep 0.5\n"
                              f"echo value = {index}\n.endc\n.end\n", {}) for index in range(3)}
    begin = time.monotonic()
    results = jitter.Runs(setting).run(decks)
    assert time.monotonic() - begin > 1.4
    assert [spice.parse(result.log, ["value"])["value"] for result in results.values()] == [0, 1, 2]
