===================================================
biasgen: replica amplifier over the VCTRL window
===================================================

1. Design
=========

biasgen sets VBN so that the half-buffer replica (MRP over MTR, loads MLDR
and MLCR) has its output a equal to VCTRL. The replica amplifier has two
tail-less stages and an output device.

The first stage is a pseudo-differential PMOS pair with sources at VDD.
MA1 takes VCTRL and MA2 takes a, both 2/0.15 um, so they conduct at the
0.75 V of VSG left at the window's top. MA2 feeds the diode MAM1 of an NMOS
mirror (20/1 um), and MA1 feeds the output side ao. The pair's current
follows the replica load's, because both see VDD - VCTRL.

The second stage is a second pseudo-differential pair, MN3 on am and MN4 on
ao (40/1 um), with a PMOS mirror MP3 and MP4 (40/1 um) and its output at
out2. MN3 and MN4 run at the mirror's current density, so the second stage
balances only when ao equals am, and the first stage then sees equal drain
voltages on both sides. This removes the systematic offset that a single
L = 0.15 um stage (gain near 7) left in the replica error.

The output device MO (12/0.15 um) drives the diode MD (4.8/0.5 um, an
eighth of the replica tail) that makes VBN. The Miller capacitor CC
(40 by 40 um MIM, about 3.2 pF) from out2 to ao sets the dominant pole.
The second stage carries twice the first stage's width, so the Miller
zero gm(MN4)/CC stays above the crossover. Because every current in the
loop scales with the replica current, the ratio of zero to crossover holds
over the window and the corners.

The sizes are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Device
     - Size (um)
     - Role
   * - MA1, MA2
     - 2/0.15
     - inputs on VCTRL and a, sources at VDD
   * - MAM1, MAM2
     - 20/1, 2 fingers
     - first stage mirror
   * - MN3, MN4
     - 40/1, 4 fingers
     - second stage pair, gates am and ao
   * - MP3, MP4
     - 40/1, 4 fingers
     - second stage mirror
   * - MO
     - 12/0.15, 2 fingers
     - output device, gate out2
   * - MD
     - 4.8/0.5
     - VBN diode
   * - CC
     - 40 by 40 MIM
     - Miller capacitor, out2 to ao

2. Operation over the window
============================

biasgen_dc sweeps VCTRL from 0.45 V to VDD - 0.75 V in 10 mV steps in
bands 0, 4 and 7, and prints the least VDS - VDSAT of MA1, MA2, MAM1, MAM2,
MN3, MN4, MP3, MP4 and MO at both ends of the window. The values are read
from the devices (``@m.xbias.xma1.msky130_fd_pr__pfet_01v8[vds]`` and
``[vdsat]``), saved again after each ``reset``. A device whose values cannot
be read prints an error and no margin figure, so the row fails.

The runs below are ``signoff sim`` on commit ef29356 (schematic biasgen
and vbuf, extracted ring).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Replica error (mV)
     - VBP error (mV)
     - Margin at 0.45 V (V)
     - Margin at the top (V)
     - Start-up on
   * - tt
     - 1.05
     - 7.26
     - 0.162
     - 0.491
     - 0
   * - ss
     - 1.03
     - 5.75
     - 0.141
     - 0.391
     - 0
   * - ff
     - 1.25
     - 7.94
     - 0.192
     - 0.494
     - 0
   * - slow_cold
     - 0.33
     - 7.62
     - 0.228
     - 0.487
     - 0
   * - fast_hot_low
     - 2.40
     - 5.61
     - 0.068
     - 0.196
     - 0
   * - ss_low_rc
     - 1.03
     - 5.75
     - 0.141
     - 0.391
     - 0
   * - ff_high_rc
     - 1.25
     - 7.94
     - 0.192
     - 0.494
     - 0

The least margin at 0.45 V belongs to MN3 at tt (its drain is the
diode node d3) and to MO at fast_hot_low, where VBN reaches 1.24 V. The
saturation row (at least 0.1 V) runs at tt, ss and ff. At fast_hot_low
the margin is 0.068 V at VCTRL 0.45 V, so MO leaves saturation there while
the replica error stays at 2.4 mV.

3. Stability
============

The loop was opened at MA2's gate (1 kH to a, 1 F injection) in scratch
decks of the same sizes (MN3 and MN4 drawn as one finger) with the
extracted ring. The figures are given
below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Corner, VCTRL
     - DC gain (dB)
     - Crossover
     - Phase margin
   * - tt, 0.6 V
     - 66.1
     - 46 MHz
     - 94 deg
   * - slow_cold, 0.6 V
     - 71.5
     - 31 MHz
     - 97 deg
   * - slow_cold, 0.9 V
     - 54.4
     - 0.66 MHz
     - 100 deg

A 20 mV step of VCTRL from 0.6 V settled the replica within 1 mV in 42 ns
at slow_cold in the same decks. A nulling resistor in series with CC was
tried first. It set the zero well at tt (93 deg), but a fixed resistor
does not follow 1/gm(MN4), which rises a thousandfold at slow_cold's
window top, and the loop oscillated at slow_cold.

4. Current and area
===================

At tt and VCTRL 0.63 V the scratch operating point gives about 80 uA in
each input, 160 uA in each second stage branch and 100 uA in MO, about
0.6 mA beside the replica's 0.85 mA. The currents follow the replica's,
so they are largest at VCTRL 0.45 V (about 1 mA at tt). CC takes about
1600 um2, and the transistors about 300 um2 of gate.

5. Earlier trials
=================

Before this change biasgen had a PMOS pair (8/0.5 um) on a PMOS tail
from VDD. biasgen_dc over 0.45 V to 0.95 V gave the figures below
(``signoff sim`` on commit 6a7337e).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Replica error (mV)
     - VBP error (mV)
   * - tt
     - 8.60
     - 5.41
   * - ss
     - 8.22
     - 7.12
   * - ff
     - 9.00
     - 8.99
   * - slow_cold
     - 228.9
     - 187.5

Two tail-less single-stage pairs were tried in scratch netlists at commit
29ed135 and missed (182 mV at tt, 22 to 69 mV with the start-up held off).
In this change a single stage with the second-stage structure replaced by
an L = 0.15 um PMOS copy of MA1 gave 8.5 mV at tt and 16.3 mV at ff, and a
self-cascoded pair gave 40 to 46 mV at tt.

6. Noise
========

A scratch .noise run of VBP at ss, VCTRL 0.61 V, band 7 (schematic biasgen
and vbuf, extracted ring, no pumps) gave 51.4 nV/rtHz at 1 MHz on the new
cell and 44.2 nV/rtHz on the earlier one, against the project's 20 nV/rtHz.
The inputs at L = 0.15 um have little gate area, and flicker noise of such
an input falls only with its width while its current grows with it at the
fixed VSG of VDD - VCTRL. Meeting the noise row needs the inputs moved
behind a matched level shift onto longer devices, or a larger current.
The jitter bench was not rerun.

The bias noise bench (VBP at 1 MHz with the idle pumps, bands 0, 4 and 7 at
VCTRL 0.45 V, the middle and VDD - 0.75 V) gave 65.4, 70.0 and 70.8 nV/rtHz
at tt, ss and ff on commit ef29356, each worst in band 0 at 0.45 V, and
58.5, 91.6 and 58.6 nV/rtHz on the earlier cell (commit ea68ffc). The old
cell's worst point at ss was the window's top, where its tail ran out of
headroom. A breakdown of the same .noise run at ss, band 7, VCTRL 0.705 V
(57.1 nV/rtHz) put 31.1 nV/rtHz on each of MAM1 and MAM2, 22.9 on the
replica tail MTR and 13.0 on each input, with vbuf's tails and cp2 below
9 each.

The mirror's noise reaches the input multiplied by the ratio of its gm to
the inputs', and the inputs run at the load's large overdrive, so a mirror
with less gm for its current was tried. Three sizings were run at ss in
scratch netlists of commit ef29356 (schematic biasgen, extracted ring) with
the bias noise and biasgen_dc benches. The results are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Sizing (ss, scratch)
     - VBP noise, worst (nV/rtHz)
     - Replica error (mV)
     - Least saturation margin (V)
   * - As built (mirror 20/1, second pair 40/1)
     - 70.0
     - 1.03
     - 0.141
   * - Mirror 8/4, second pair 16/4
     - 52.3
     - 40.6
     - -0.198
   * - Mirror 8/2, second pair 16/2
     - 55.5
     - 7.46
     - -0.058
   * - Inputs 4/0.15, mirror 16/2, second pair 32/2
     - 48.9
     - 19.2
     - -0.196

A mirror with more overdrive lifts am and ao, so the inputs leave
saturation at VCTRL 0.45 V, where they already run at 1.26 V of VSG. None
of the three brings VBP below 48 nV/rtHz, against 20. The row needs the
amplifier's noise taken off VBP by a different structure (inputs on longer
devices behind a matched level shift, or more gate area at a larger
current), so the noise rows stay on the pending list.

7. Tailed first stage, not yet in the product
=============================================

A first stage with a wide input pair on a PMOS tail was built on a separate
branch (h21-amp, cell of commit 68bbb32, record of commit 975a655) and judged
with ``signoff sim`` at tt, ss and ff (schematic biasgen and vbuf, extracted
ring). It was not merged, because its replica loop keeps only 32 to 33
degrees of phase margin at slow-cold, its tail leaves saturation at slow-cold's
window top by 3 mV, and the loop, kick, supply and jitter benches were not
run on it.

The cell has an 80/0.15 um input pair on a PMOS tail MT whose current is
1/32 of the replica's (MTS on VBN) plus a floor through a 2.3 kohm resistor
and an NMOS diode, with MT's gate filtered by 100 kohm and 0.8 pF. The
mirror is 12/2 um, the second stage 32/0.5 um over an 80/0.5 um PMOS mirror
whose gate is filtered, and CC is 6.3 pF. It took eleven steps, each with its
cause and fix in the branch's note. The figures of the last step are given in
the following table, beside the present cell's (4728d79).

.. table:: Tailed first stage against the present cell

   ===========================================  ==================  ==================
   Figure                                        Present cell        Tailed stage
   ===========================================  ==================  ==================
   VBP noise, worst of the window, tt/ss/ff     62.2, 67.1, 67.5    39.2, 40.9, 42.7
   VBP noise, band 7 at 0.705 V, ss             53.0                31.7
   Replica error, tt/ss/ff (mV)                  1.05, 1.03, 1.25    0.82, 0.69, 1.36
   Least saturation margin, tt/ss/ff (V)         0.162, 0.141, 0.191 0.313, 0.120, 0.418
   Start-up, VBN off its DC value tt/ss/ff (%)   --                  0.27, 0.27, 0.29
   Replica loop phase margin, tt 0.45/top        88, 83 deg          51, 50 deg
   Replica loop phase margin, slow-cold          94, 69 deg          33, 32 deg
   ===========================================  ==================  ==================

With the tailed stage the amplifier is near its share of the budget, and the
largest parts of VBP's noise at ss are then vbuf's tail (23.0 nV/rtHz), the
replica tail MTR (22.5) and cp2's tail (16.6), all on VBN (scratch noise run
of the branch's commit 47c173c, which has the final cell's DC state). The
bias noise breakdown note gives the gains of those tails to VBP.
