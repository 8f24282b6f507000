=====================================================
Bias noise: VBP's noise by device and the gain to VBP
=====================================================

1. Design
=========

The bias noise testbench holds VCTRL with its source and measures the noise
on VBP at 1 MHz from biasgen, vbuf and the idle pumps, with the extracted
ring as the load of VBN and VBP. It runs bands 0, 4 and 7 at VCTRL 0.45 V,
the middle of the window and VDD - 0.75 V, and vbp_1mhz_nv is the worst of
the nine points, computed as before.

At every point the bench also measures the gain from VBN to VBP at 1 MHz in
two ways. A test current into VBN gives the gain by every path. A test
current into vbuf's tail node, times the summed gm of vbuf's tail devices,
gives vbuf's own gain. At the worst point the .noise run is repeated with
each device's spectrum written out, and three more test currents give the
transimpedance to VBP from the replica tail's drain, from vbuf's tail node
and from VBP itself. A group's gain to VBP is its gm times that
transimpedance, and its noise referred to its own gate is its part of VBP's
noise divided by that gain. The test currents are open (0 A, no AC) in the
noise runs, and the deck before these additions (commit 4728d79) gave the
same nine densities at ss on the same netlists (67.0703 nV/rtHz at the
worst point).

The post-processing script prints the five largest devices and every group
with flicker and white apart, the gains and the window's table. It fails on
any data line it cannot read, on a device that lacks its total or its
flicker part, when the devices do not add up to the total within 2%, and
when the rerun of the worst point differs from the sweep by more than 0.5%.
Its figures are given in the following table.

==============================  ==============================================
Figure                          Meaning
==============================  ==============================================
worst_flicker_nv                flicker part of VBP's noise at the worst point
worst_white_nv                  white part of VBP's noise at the worst point
vbn_gain_min, vbn_gain_max      gain from VBN to VBP by every path, window
vbn_gain_worst                  the same at the worst point
vbuf_gain_min, vbuf_gain_max    vbuf's own gain from VBN to VBP, window
vbuf_gm_ratio_min, _max         vbuf's tail gm over its load gm, window
gain_replica_tail               gain from MTR's gate to VBP, worst point
gain_vbuf_tail                  gain from vbuf's tail gates to VBP
gain_vbuf_load                  gain from vbuf's load gates to VBP
gate_<group>_nv                 the group's noise referred to its gate
==============================  ==============================================

Devices are grouped by instance. biasgen's MRP, MTR, MLDR and MLCR form the
replica, and the rest of biasgen its amplifier and start-up. vbuf's devices
form its tail (MTB*), load (MLDB*, MLCB*), pair (MBP*) and switches (the
rest). cp1 and cp2 form the pumps.

2. Breakdown at ss
==================

Every figure in this section comes from the schematic biasgen, vbuf and
pumps with the extracted ring, at ss (1.71 V, 125 °C), before the change of
section 5 (commit 33ce91f).

2.1 Worst point
---------------

The worst point is band 0 at VCTRL 0.45 V, with 67.07 nV/rtHz (56.91 flicker,
35.50 white). The five largest devices and the groups are given in the
following table (nV/rtHz).

======================  =======  =======  =======
Device or group         Total    Flicker  White
======================  =======  =======  =======
biasgen MAM2            43.41    36.98    22.74
biasgen MAM1            43.25    36.85    22.64
biasgen MA1             15.36    11.89     9.73
biasgen MA2             15.28    11.82     9.68
biasgen MTR              9.04     8.52     3.03
amplifier               65.07    54.90    34.93
replica                 10.13     9.26     4.11
pumps                    8.95     8.43     3.00
vbuf tail                7.99     7.51     2.71
vbuf load                3.97     3.16     2.41
vbuf pair                1.18     0.93     0.73
======================  =======  =======  =======

2.2 Lock point
--------------

The lock point is band 7 at VCTRL 0.705 V, the point of the earlier
breakdown in the note "biasgen: replica amplifier over the VCTRL window"
(section 6). A scratch copy of the deck with its sweep cut to that point gave
53.00 nV/rtHz (43.47 flicker, 30.32 white), broken down in the following
table (nV/rtHz).

======================  =======  =======  =======
Device or group         Total    Flicker  White
======================  =======  =======  =======
biasgen MAM2            28.88    22.53    18.07
biasgen MAM1            28.85    22.51    18.05
biasgen MTR             21.93    20.88     6.69
biasgen MA1             12.08     9.33     7.67
biasgen MA2             12.05     9.31     7.66
amplifier               44.35    34.56    27.78
replica                 22.77    21.42     7.74
vbuf tail               12.81    12.20     3.90
pumps                   10.34     8.94     5.20
vbuf switches            6.33     0.00     6.33
vbuf load                3.55     2.74     2.26
======================  =======  =======  =======

Against the shares of the budget in the plan (sbpll architecture, Section
3), the amplifier is 3.7 times its 12 nV/rtHz, the replica 2.3 times its 10,
vbuf 1.8 times its 8 and the pumps 1.7 times their 6. The replica's part is
MTR's flicker noise, which reaches VBP at the gain from VBN.

2.3 Slow-cold crossing
----------------------

The crossing slow_cold (ss, 1.71 V, -40 °C) was run once on commit
c09efa4 to check the breakdown there. It gave 180.23 nV/rtHz, worst in band
0 at VCTRL 0.96 V, mostly white (172.99). The largest devices are given in
the following table (nV/rtHz).

======================  =======  =======  =======
Device or group         Total    Flicker  White
======================  =======  =======  =======
biasgen MD              135.35    42.32   128.56
biasgen MO               59.77     6.05    59.46
vbuf MTB                 51.88    17.40    48.87
cp2 MTDB                 37.31    12.43    35.18
biasgen MN4              36.52     6.28    35.98
amplifier               164.12    44.65   157.93
======================  =======  =======  =======

At the top of the window there VBN moves only 0.14 to 0.21 V and VBP 0.47 to
0.52 V for each volt of VCTRL at 1 MHz, against about 0.6 and 1.0 elsewhere,
so the replica loop no longer holds VBN at that frequency and the
amplifier's output devices set the noise.

3. Gains to VBP
===============

The gains measured at the worst point of each corner and at the lock point
are given in the following table. Gate noise is in nV/rtHz at 1 MHz, and the
last two columns give the gain from VBN to VBP by every path and through
vbuf alone (commit 33ce91f, lock points from the scratch copy of section 2.2).

====================  ============  ============  ============  =====  =====
Point                 Replica tail  vbuf tail     vbuf load     VBN    vbuf
                      gain, gate    gain, gate    gain, gate    gain   gain
====================  ============  ============  ============  =====  =====
ss, band 0, 0.45 V    0.753, 12.00  0.427, 18.70  0.507, 7.84   0.737  0.427
tt, band 0, 0.45 V    1.377, 10.66  0.857, 16.60  0.610, 7.12   1.338  0.857
ff, band 0, 0.45 V    1.819, 9.52   1.159, 14.81  0.623, 7.46   1.752  1.159
ss, band 7, 0.705 V   1.855, 11.82  1.222, 10.49  0.733, 4.85   1.830  1.222
tt, band 7, 0.705 V   1.962, 11.22  1.290, 9.95   0.727, 4.38   1.927  1.290
====================  ============  ============  ============  =====  =====

The replica tail carries 10 to 12 nV/rtHz at its gate, and its gain to VBP
is 1.8 to 2.0 in the window's middle, as the review of the bias-noise plan
found (B-5). At the window's floor at ss its gain falls to 0.75, because
vbuf's tail runs there at a gm/ID of only 2.7 /V.

The gain from VBN to VBP over the window is given in the following tables,
with vbuf's own gain, VBN's and VBP's motion for each volt of VCTRL, vbuf's
tail gm over its load gm and the tail's gm/ID (/V).

.. table:: Gain from VBN to VBP at ss (1.71 V, 125 °C)

   ====  =====  =====  =====  =========  =========  ========  =====
   Band  VCTRL  VBN    vbuf   VBN/VCTRL  VBP/VCTRL  gm ratio  gm/ID
   ====  =====  =====  =====  =========  =========  ========  =====
   0     0.45   0.737  0.427  1.734      1.158      1.056      2.71
   0     0.705  1.840  1.214  0.648      1.011      1.683      6.61
   0     0.96   1.841  1.213  0.645      1.000      1.675     12.30
   4     0.45   0.663  0.434  1.734      1.031      1.086      2.73
   4     0.705  1.828  1.212  0.648      1.004      1.681      6.60
   4     0.96   1.830  1.209  0.645      0.996      1.669     12.30
   7     0.45   0.633  0.450  1.735      0.980      1.114      2.75
   7     0.705  1.830  1.222  0.648      1.005      1.690      6.61
   7     0.96   1.843  1.224  0.645      1.000      1.693     12.30
   ====  =====  =====  =====  =========  =========  ========  =====

.. table:: Gain from VBN to VBP at tt (1.8 V, 27 °C)

   ====  =====  =====  =====  =========  =========  ========  =====
   Band  VCTRL  VBN    vbuf   VBN/VCTRL  VBP/VCTRL  gm ratio  gm/ID
   ====  =====  =====  =====  =========  =========  ========  =====
   0     0.45   1.338  0.857  0.912      1.079      1.526      3.95
   0     0.75   1.944  1.288  0.611      1.009      1.793      8.51
   0     1.05   1.615  1.057  0.725      0.989      1.526     19.37
   4     0.45   1.267  0.849  0.913      1.016      1.538      3.96
   4     0.75   1.934  1.285  0.611      1.003      1.789      8.50
   4     1.05   1.606  1.053  0.726      0.988      1.519     19.36
   7     0.45   1.222  0.857  0.913      0.976      1.559      3.98
   7     0.75   1.939  1.296  0.611      1.005      1.801      8.51
   7     1.05   1.635  1.081  0.727      0.996      1.575     19.36
   ====  =====  =====  =====  =========  =========  ========  =====

At ff the gain by every path runs from 1.40 to 2.12 and vbuf's own from 0.91
to 1.42.

vbuf's own gain is about two thirds of the gain by every path. It is also
below vbuf's gm ratio, because VBP carries more conductance than vbuf's
loads (the load probe's gain of 0.73 at the ss lock point puts VBP's
conductance at 1.36 times the loads' gm). A scratch run at the ss lock
point without cp2 (a copy of commit 5a74b98) found both effects in the idle
cp2, whose tails sit on VBN and whose output is VBP. The figures are given
in the following table.

================================  ==========  ===========
Figure (ss, band 7, 0.705 V)      With cp2    Without cp2
================================  ==========  ===========
VBN gain, every path              1.830       1.550
vbuf's own gain                   1.222       1.573
vbuf load probe's gain            0.733       0.948
replica tail's gain               1.855       1.571
VBP noise (nV/rtHz)               52.72       45.73
================================  ==========  ===========

cp2 loads VBP with about 0.3 of the loads' gm and adds a path of about 0.6
from VBN, so it raises the gain of every VBN source by 18% at this point.
The gain of 1.9 that the review of the bias-noise plan gave to vbuf's tail
over its load is thus 1.2 through vbuf and 0.6 through cp2.

4. vbuf and the gain from VBN
=============================

4.1 What sets vbuf's gain
-------------------------

VBP equals VCTRL only while vbuf's tail and loads carry the replica's
current densities. The tails on VBN share one length and one gate voltage,
so vbuf's tail runs at the replica tail's overdrive, and vbuf's loads see
VDD - VCTRL at the replica loads' length, so they run at the replica loads'
overdrive. vbuf's tail gm over its load gm is then the replica's own ratio
at every point, and no sizing inside vbuf that keeps the densities changes
it. A change of density by a fraction d in vbuf's loads (or its tail) moves
the gain by about d/2 and VBP by about d/2 times the loads' overdrive, so
the gain can move only by about the error left under the VBP error row
divided by that overdrive.

4.2 Attempt 1: loads at less overdrive
--------------------------------------

vbuf's eight load devices were made 1.25 times wider in a scratch netlist
(same length), which runs them at less overdrive for the same current. The
biasgen DC and bias noise benches at ss gave the figures in the following
table.

==================================  ==========  ==========
Figure (ss)                         Before      Loads 1.25
==================================  ==========  ==========
vbp_err_mv (biasgen_dc)             4.19        65.28
replica_err_mv (biasgen_dc)         1.03        1.03
VBN gain, band 7, 0.705 V           1.830       1.669
vbuf gain, band 7, 0.705 V          1.222       1.115
VBP noise, band 7, 0.705 V          53.00       48.37
VBP/VCTRL, band 0, 0.45 V           1.158       1.270
vbp_1mhz_nv (band 0, 0.45 V)        67.07       72.72
==================================  ==========  ==========

A gain 9% lower cost 61 mV of VBP error, and VBP followed VCTRL with more
gain at the window's floor, so the worst point rose. The 5.8 mV left under the
10 mV row at ss allows under 1% of gain. The attempt was dropped.

4.3 Tails at more overdrive
---------------------------

vbuf's tail takes its overdrive from VBN, which every tail on VBN shares.
More overdrive therefore means every tail on VBN (the replica's, vbuf's,
cp1's, cp2's and d2s's) narrowed by one factor at the same length, which is
outside vbuf and was not simulated. By hand, it lowers the gain but not the
tails' flicker noise on VBP. At a fixed length and current a tail's flicker
drain-current noise goes as its gm squared over its gate area, which does
not depend on its width, and the transimpedance from the replica tail's
drain to VBP depends only on the ratio of the two tails' widths. Only the
white part would fall, and it is small (6.69 of MTR's 21.93 nV/rtHz and
3.90 of vbuf's tail's 12.81 at the ss lock point). The tails would also
lose headroom at the window's floor, where vbuf's tail already runs at a
gm/ID of 2.7 /V at ss.

5. Finger switches
==================

Each of vbuf's tail fingers takes VBN through a transmission gate. The
channel's thermal noise sits in series with the finger's gate and reaches
VBP like VBN's own noise, so with all three fingers on (band 7) the
switches gave 6.33 nV/rtHz at the ss lock point, all of it white. The six
switch devices (MTNN0 to MTNN2, MTPN0 to MTPN2) were widened from 1.68 um
to 6.72 um, which quarters their resistance and halves their noise. They
carry no DC current, so the VBP error does not change. The figures are
given in the following table.

==================================  ==========  ==========
Figure                              1.68 um     6.72 um
==================================  ==========  ==========
vbuf switches, ss, band 7, 0.705 V  6.33        3.12
VBP noise, ss, band 7, 0.705 V      53.00       52.72
vbuf switches, tt, band 7, 0.705 V  4.24        2.05
VBP noise, tt, band 7, 0.705 V      51.04       50.90
VBP noise, ss, band 4, 0.705 V      54.21       53.79
VBP noise, tt, band 4, 0.45 V       57.64       57.45
vbp_1mhz_nv, tt                     62.19       62.19
vbp_1mhz_nv, ss                     67.07       67.07
vbp_1mhz_nv, ff                     67.47       67.47
vbp_err_mv (biasgen_dc), ss         4.19        4.19
==================================  ==========  ==========

With the wider switches (commit 5a74b98) the biasgen DC and pump benches
met every row at tt, ss and ff, with the figures in the following table.

======  =======  =======  ==========  ===============  =============  =====
Corner  Replica  VBP      Saturation  x                y              Power
        error    error    margin                                      (mW)
        (mV)     (mV)     (V)
======  =======  =======  ==========  ===============  =============  =====
tt      1.05     4.31     0.162       0.00310-0.00335  0.337-0.363    2.24
ss      1.03     4.19     0.141       0.00308-0.00336  0.330-0.388    2.14
ff      1.25     4.12     0.191       0.00311-0.00337  0.345-0.360    2.81
======  =======  =======  ==========  ===============  =============  =====

The worst points are in band 0, where no finger is on, so the row's figure
does not move. The improvement is small today (at most 0.42 nV/rtHz on VBP
over the window) and grows in share as the amplifier's noise falls. The
wider switches add about 14 fF of junction capacitance to VBN (hand
estimate), which lowers VBN's pole slightly. That pole was not measured
here.

6. Runs
=======

The runs behind this note are given in the following table. Every run used
the schematic biasgen, vbuf and pumps and the extracted ring. Scratch runs
used copies of the project with one change each, named in the table.

========================================  ===========================  ==============
Benches and corners                       Netlists                     Sections
========================================  ===========================  ==============
bias_noise tt, ss, ff                     commit 33ce91f               2.1, 3, 5
bias_noise cut, ss and tt                 copy of 33ce91f              2.2, 3, 4.2, 5
biasgen_dc ss                             commit 33ce91f               4.2, 5
biasgen_dc ss, bias_noise ss              copy of 33ce91f, loads 1.25  4.2
bias_noise tt, ss, ff                     commit 5a74b98               5
biasgen_dc tt, ss, ff                     commit 5a74b98               5
pump tt, ss, ff                           commit 5a74b98               5
bias_noise cut, tt, ss, ff                copy of 5a74b98              5
bias_noise cut, without cp2, ss           copy of 5a74b98              3
bias_noise ss, deck of commit 4728d79     copy of 33ce91f              1
bias_noise slow_cold (crossing)           commit c09efa4               2.3
========================================  ===========================  ==============

The cut decks differ from the bench only in their sweep (band 7, VCTRL
0.705 V), and "loads 1.25" is the netlist of section 4.2. At ff the lock
point was run on commit 5a74b98 only, and gave 54.41 nV/rtHz.

Not run: the VBN pole and the replica loop's stability with the wider
switches, the kick, supply and model benches, jitter, loop and the full
sign-off.
