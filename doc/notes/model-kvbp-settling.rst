=====================================================
model: the fit read the ring's gain from VBP too early
=====================================================

1. Failure
==========

On the reworked ring the model bench put a at 0.030 in band 7 at N = 23 at
ff (VCTRL 0.964 V), so the loop peaked by 13.34 dB there, a moved by 21.1%
over the search's window, and 79 corners of the gain box stayed unlocked
after 40 cycles (sign-off run of the reworked ring on a016617). The fit gave
the ring's gain from VBP, kvbp, as -2330 MHz/V at VCTRL 0.623 V and -370 MHz/V
at 0.968 V in band 7 at ff, while the kick bench found r = 1.002 to 1.005.

2. Cause
========

The fit's oscillator deck stepped VBP by +20 mV at 7 ns and by -40 mV at
11.9 ns, and read each step over a 4.2 ns window that opened 0.7 ns after
it. The reworked ring's tails follow VBP through the held tail copy, whose
small amplifier lags a step by a few ns (about 3 ns near the top of band 7's
window at ff, with a tail that lasts about 10 ns), so the windows read the
loads' share of the step and only part of the tails'. The former ring's
tails took their gate from an open copy of the load, which follows at once,
so the short windows served it.

A scratch run of the fit deck at ff, band 7, on the reworked extracted ring
(folder /work/runs/kvbp, the fit's bias points), with the same steps 15 ns
apart, gave the following gains.

.. table:: kvbp in band 7 at ff from windows that open later after the step

   =================  ======================  ======================
   Window opens       VCTRL 0.800 V (MHz/V)   VCTRL 0.975 V (MHz/V)
   =================  ======================  ======================
   0.7 ns after        -2572                   -2451
   3 ns after          -2961                   -3088
   7 ns after          -3115                   -3439
   =================  ======================  ======================

A kick holds VBP up for the phase error and the ring's phase moves on while
the tails settle, all well inside the 40 ns reference period, so a is set by
the settled gain.

3. Fix
======

The deck now holds each level for 16 ns and reads each window from 8 ns
after its step (8 to 14 ns at the point, 22 to 30 ns raised, 38 to 46 ns
lowered). A unit test feeds the reader a ring that follows a step with a
3 ns lag and checks that it returns the settled gain within 3%. The deck
runs 46 ns a point instead of 16.8 ns, about 140 CPU s more at each corner.

4. What the settled gain showed
===============================

With the settled gain a no longer collapses near the tops of the windows; it
rises toward them, from about 0.15 to 0.21 at the replica floor (VCTRL
0.45 V) to 0.37 to 0.38 near the tops at tt and ss, and with vbuf at 0.66
of a stage from 0.15 to 0.22 to 0.31 to 0.35 at tt, ss and ff (sign-off run
of .ci/run on 4728d79). The model bench on the
reworked extracted ring and the schematic of the rest (``signoff sim
signoff/sbpll.toml model``, one corner a run) gave the figures in the first
column of the table below. bandwidth_high, a row met on the misread gain,
was then missed at tt and ss, in band 3 at N = 16 (VCTRL 0.824 V, a = 0.371)
at tt and in band 7 at N = 16 (VCTRL 0.907 V, a = 0.382) at ss.

vbuf was widened from 0.6 to 0.66 of a ring stage (tail, replica pair device
and diode loads, base and fingers alike), which lowers its 1/gm, and with it
the kick y ID R and a, by about 9% in every band. The second column comes
from the same bench on that vbuf. The pump bench's factor for vbuf's share
follows (1.32 for two copies), and at ff vbp_error is 4.12 mV, the pumps'
x 0.00311 to 0.00337, y 0.345 to 0.360 and 2.81 mW (pump and biasgen_dc
benches, one corner a run). The loop bench at ff gave lock at cycle 29 (28
before), model_agreement 10.9% (18.1% with the misread gain), 12.07 mW, a
kick margin of 0.163 V and VBP ripple of 16.8 mV.

.. table:: Model bench, settled gain from VBP (model on the extracted ring)

   =========================  ====================  ====================  ===========
   Row                        vbuf 0.6, tt/ss/ff    vbuf 0.66, tt/ss/ff   Limit
   =========================  ====================  ====================  ===========
   bandwidth_high (fref/)     11.64, 11.32, 13.05   12.65, 12.34, 14.10   >= 12
   bandwidth_low (fref/)      18.80, 24.23, 17.45   19.99, 25.45, 18.51   <= 30
   peaking (dB)               1.40, 1.99, 1.62      1.56, 2.20, 1.81      <= 2
   model_a_hold (%)           6.34, 7.21, 7.99      6.11, 7.18, 8.07      <= 10
   model_b_hold (%)           8.34, 10.61, 10.98    8.40, 10.42, 11.08    <= 20
   model_box_lock (cycles)    32, 38, 31            34, 40, 32            <= 25
   model_box_peaking (dB)     1.79, 2.27, 2.12      1.98, 2.50, 2.35      <= 1.6
   model_box_bandwidth_high   10.79, 10.54, 12.18   11.75, 11.49, 13.18   >= 14
   model_box_bandwidth_low    21.25, 26.50, 20.74   22.60, 27.95, 21.94   <= 25
   =========================  ====================  ====================  ===========

The peaking left at ss lies at the replica floor (band 1, N = 27, VCTRL
0.452 V, a = 0.15), where a is least. a spans about 2.5 to 1 over a band's
window, the same ratio as the project's bandwidth range from fref/12 to
fref/30, so a common trim of y or of vbuf only moves a miss from one end of
the windows to the other. Section 5 records the third attempt.

5. Attempts on peaking at ss
============================

1. vbuf 0.6 of a ring stage (vbuf stage share note), judged on the misread
   gain: 2.39 dB at ss.
2. The settled gain with vbuf 0.66 of a ring stage (section 4): 2.20 dB at
   ss, 1.56 dB at tt, 1.81 dB at ff.
3. C1 larger, which lowers b where a is least, judged in the model alone
   on the fits of section 4 with C1 scaled: 2.06, 1.93 and 1.82 dB at ss for
   C1 1.1, 1.2 and 1.3 times larger. It was not built, because the loop
   bench at ff with vbuf 0.66 (``signoff sim signoff/sbpll.toml loop --corner
   ff``, whole transistor runs on the extracted ring) already locks at cycle
   29 against 30, three cycles after the model's 26 at the same point, and
   1.25 times the C1 moves the model's lock there to cycle 28.

6. Left alone
=============

The jitter bench reads its gains from VBP 4 to 12 ns after each test
current's step, so it may read part of the same lag; the bias noise issue
carries the jitter estimate and was not changed here.
