==================================================
Loop plan: a linear proportional path in the core
==================================================

1. Cause of the low VBP gain
============================

The proportional kick of cp2 moves VBP alone, while the ring's frequency
follows VCTRL through both VBP and VBN. The share that VBP carries was
measured on the present cells in scratch decks of ring and d2s, with VBN
and VBP held by sources at the values that biasgen and vbuf give at the
operating point (schematic, tt, band 4, VCTRL = 0.76 V, steps of ±20 mV).
The results are given in the following table.

======================================  ===============
Quantity                                Value
======================================  ===============
Frequency at the operating point        713 MHz
Gain from VCTRL (VBN and VBP follow)    -2534 MHz/V
Gain from VBP with VBN held             -966 MHz/V
r (small signal)                        0.38
G = |Kv| / f                            3.55 /V
======================================  ===============

The large-signal behaviour is worse. With VBN held at 0.832 V and VBP
swept upwards from 0.79 V, the frequency falls only from 690 MHz to a
minimum of 682 MHz near 0.82 V and then rises to 1023 MHz at 1.03 V, while
the differential swing collapses from 1.91 V to 0.74 V. A kick of more than
about 0.06 V above the lock point therefore reverses the sign of the
proportional gain. A scratch ring without band switches and with an ideal
replica bias shows the same turn, 0.09 V above VCTRL = 0.76 V and 0.15 V
above 0.66 V, so the finger switches are not its cause.

A charge model of the stage explains the small r. With a fixed tail
current I the stage slews its load capacitance over a swing Vo = Vt + Vov
below VDD, so f is proportional to I / Vo, while the replica sets
I in proportion to Vov squared. VBP alone moves only Vo, which gives
r = Vov / (Vov + 2 Vt), about 0.3 at Vov = 0.5 V and Vt = 0.55 V. A load
whose delay follows VBP alone would need Vov well above Vt, which a 1.71 V
supply cannot give.

The candidate fixes were tried on the scratch ring at tt (band 4, VCTRL =
0.66 V and 0.76 V). None raised r, as the following table shows.

====================================  ===========  ===========  ====================
Change                                r at 0.66 V  r at 0.76 V  Turn above VCTRL
====================================  ===========  ===========  ====================
None (scratch ring)                   0.78         0.57         0.15 V, 0.09 V
Tail twice as wide                    0.71         0.57         0.15 V, 0.09 V
Pair at L = 0.3 um                    0.65         0.44         0.12 V, 0.06 V
Pair at W = 20 um, L = 0.15 um        0.51         0.35         0.09 V, 0.03 V
Loads at L = 0.3 um and 0.5 um        no oscillation at either point
====================================  ===========  ===========  ====================

Longer loads fail because the threshold of pfet_01v8 rises from 0.55 V at
L = 0.15 um to 0.91 V at L = 0.3 um, as the note on the ring's load length
records.

2. Fix: the ring's tails follow VBP
===================================

The ring's tail current is taken from VBP inside the ring. A PFET copy of
two load units (W = 9.6 um, L = 0.15 um, gate on VBP) feeds an NFET diode
copy of two tail units (W = 19.2 um, L = 0.5 um), whose gate (vbnr)
drives every tail and tail finger of the four stages. The ring's current
is then the replica's current at VBP, so a kick on VBP moves the ring
along its own tuning curve and r = 1 by construction. The ring's vbn port
stays so that no level above changes, and it is left unconnected inside
the ring.

The mirror was checked against the replica bias in the scratch ring (tt,
band 4, no switches). The two tuning curves agree within 3% from 0.50 V to
0.85 V (1514 against 1529 MHz at 0.50 V, 744 against 750 MHz at 0.80 V,
620 against 603 MHz at 0.85 V). In the present ring netlist with the
mirror added (scratch, tt, band 4), the frequency at 0.75 V is 736 MHz
against 739 MHz with the replica bias.

The vbnr node carries the gates of every tail device, about 1.3 pF
(estimated), behind the diode's 1/gm of about 0.5 kohm at 0.25 mA
(estimated), a pole near 0.7 ns. A first-order lag keeps the area of the
kick, so the phase that a kick moves within one reference period is that
of a kick with no lag.

Biasgen, vbuf and both pumps keep VBN. The pump ratios x and y stay
defined against the replica's tail, which carries one stage current ID.

3. Stop point and band placement
================================

With the mirror the ring keeps oscillating well above the old stop, so the
stop point is set by d2s. It was found by holding VBP and counting d2s
transitions over the last 30 ns of a 60 ns run (scratch ring with the
mirror and d2s, band 0, schematic). The results are given in the following
table.

======  =========================  ==============================
Corner  Last VBP with d2s toggling  First VBP without (ring there)
======  =========================  ==============================
tt      0.93 V (230 MHz)           0.96 V (202 MHz, 1.13 V swing)
ss      1.10 V (5 toggles)         1.15 V
ff      0.90 V (454 MHz)           0.94 V (408 MHz, 1.09 V swing)
======  =========================  ==============================

At tt and ff the ring still runs with more than 1 V of differential swing
where d2s stops, so the top of the window would rise by about 0.15 V there
if d2s followed the ring. The stop is taken as 0.93 V at tt, 1.10 V at ss
and 0.90 V at ff until d2s changes.

The frequencies of the present band code (base 4 tail units, fingers of 1,
2 and 4) with the mirror are given in the following table (same scratch
decks, VBP from a source, schematic, measured).

======  =====  =========  =========  =========  =========  =========
Corner  Band   0.45 V     0.60 V     0.75 V     0.825 V    0.90 V
======  =====  =========  =========  =========  =========  =========
tt      0      892 MHz    685 MHz    463 MHz    357 MHz    262 MHz
tt      4      1367 MHz   1067 MHz   736 MHz    572 MHz    423 MHz
tt      7      1602 MHz   1264 MHz   883 MHz    690 MHz    513 MHz
ss      0      757 MHz    598 MHz    421 MHz    330 MHz
ss      4      1150 MHz   922 MHz    664 MHz    527 MHz    393 MHz
ss      7      1346 MHz   1089 MHz   795 MHz    635 MHz    477 MHz
ff      0      1153 MHz   908 MHz    656 MHz    548 MHz    455 MHz
ff      4      1767 MHz   1412 MHz   1034 MHz   866 MHz    729 MHz
ff      7      2042 MHz   1652 MHz   1229 MHz   1037 MHz   884 MHz
======  =====  =========  =========  =========  =========  =========

The ff points at 0.60 V, 0.825 V and 0.90 V are interpolated from runs
at 0.55, 0.65, 0.85 and 0.95 V.

With the kick of Section 4 the window's top (stop less k and 0.1 V) is
about 0.75 V at tt, 0.92 V at ss and 0.72 V at ff. In the present code,
400 MHz less 9% (364 MHz) needs band 0 at 0.82 V at tt and 0.96 V at ff,
above the top. The base of the ring and of vbuf is therefore lowered from
4 to 2 tail units, with fingers of 1, 2 and 4 units (2 to 9 units). The
frequency at a given VCTRL scales as u / (1 + u / 10.2) for u units, a
fit to the measured bands at tt, so band 0 becomes 0.58 times as fast and
band 7 0.90 times. The resulting estimates are given in the following
table.

======  ============================  ===========================  ==========
Corner  Band 0 at 364 MHz (VCTRL)     Band 7 at 0.45 V             Window top
======  ============================  ===========================  ==========
tt      0.64 V                        1450 MHz                     0.75 V
ss      0.57 V                        1215 MHz                     0.92 V
ff      0.77 V                        1840 MHz                     0.72 V
======  ============================  ===========================  ==========

At ff the 400 MHz case still misses the top by about 0.05 V with the
present d2s, and it is met if d2s toggles down to the ring's own limit.
Lowering the base further fails the span rule, because at ff the window
(0.45 V to 0.72 V) spans only 0.5 of a band's centre frequency, while the
step from 2 to 3 units is already 0.39 of it. This case stays open in the
plan and is listed with the checks.

The step between adjacent band centres is largest at the bottom (2 to 3
units, 0.39 of the centre). Each band spans 0.8 of its centre over the
window at tt and 0.9 at ss, so the span rule holds there. At ff it holds
from band 1 up and misses at band 0 for the same reason as the margin.

The pumps must move their band fingers to the same base, so that x and y
stay the same in every band.

4. Kick and proportional gain
=============================

With r = 1 the proportional gain is a = G k, with k = y ID R. The first
loop measured k = 0.22 V at y = 0.58 and R = 421 ohm at tt (VCTRL =
0.76 V), so ID R = 0.38 V there. ID R grows with the load's overdrive and
G falls at low VCTRL, so G ID R runs from about 1.35 at 0.76 V to 1.05 at
0.60 V (tt, band 0 curve, estimated). The targets are given in the
following table.

==================  ===============  ==========================================
Quantity            Target           Basis
==================  ===============  ==========================================
y                   0.24             a of 0.25 to 0.32 from 0.60 V to 0.76 V
k                   0.09 to 0.12 V   y ID R over the same range
x                   0.0032           unchanged, gives b = 0.017 at N = 28
R                   421 ohm          vbuf's 1/gm at 0.76 V, tt
C1                  22.8 pF          unchanged
==================  ===============  ==========================================

b follows G, so the lowest a and the lowest b fall together at the bottom
of the window and at N = 16. That corner must be checked in the sampled
L(z) before y is fixed, because a must stay above 0.22 where b is near
0.01. The window tops of Section 3 assume k = 0.08 V at the top of the
window, where G is largest and ID R smallest.

The kick margin is stop - (VCTRL + k) at the lock point for the target
less 9%, and it must be at least 0.1 V at every corner and band.

5. VCTRL window, preset and search target
=========================================

The window runs from the replica bias's floor (the lowest VCTRL at which
the replica stays within 10 mV of VCTRL, aimed at 0.45 V) to the top of
Section 3. The preset VCTRL, which the search holds while it counts, sits
near the middle of the window at each corner, so that the lock point lies
at most half a band step from it. The preset tap moves from 5/12 to 4/12
of VDD (0.60 V at tt, 0.57 V at ss, 0.63 V at ff). At tt band 2 (4 units)
then holds 700 MHz near 0.59 V and band 0 holds 400 MHz near 0.60 V. The
search target stays a count of 16 over 16 reference cycles.

6. Replica bias
===============

VBN does not depend on the band, because the replica holds the current
density of one tail unit at VCTRL (first cut, tt at 0.75 V: 0.837 V in band
0, 0.838 V in bands 4 and 7). biasgen's replica therefore keeps a fixed 4
units and loses its band fingers (42 devices). vbuf keeps fingers that
follow the ring's base, so that R = 1/gm scales as 1/ID and k stays the
same in every band.

The first amplifier fails at both ends of the window. Its tail, gated by
VCTRL, starves at the top, and at the floor VBN must rise to 1.07 V at
0.45 V (tt), above the PMOS pair's common source. The amplifier is
rebuilt as follows.

* Its tail is mirrored from VBN, as the reference paper does.
* Its output drives the gate of a PFET whose drain current flows into a
  diode-connected tail unit, which makes VBN. VBN is then a diode voltage
  free of the amplifier's output range, and its low impedance suits the
  pump mirrors.
* Start-up is sensed from the replica's current. A small PFET copy of the
  replica's diode load pulls a sense node high against a weak long NFET
  once the replica conducts, which turns off a PFET that injects into VBN.
  Inside the window the replica carries at least 0.1 mA (estimated), far
  above the few microamperes of the pull-down, so the start-up stays off.

The replica's error is checked by a DC bench over the window at every
corner and band, with a row of at most 10 mV.

7. Power
========

The ring draws about 4.6 mA at 700 MHz at tt whatever the band, because
its current follows its capacitance, swing and frequency (band 0 at 0.60 V
and band 4 at 0.76 V, first cut). The first loop drew 13.7 mW at tt. The
mirror adds about 0.4 mW and cp2 at y = 0.24 saves about 1.5 mW, so the
estimate is 12.6 mW against the plan's 23 mW.

8. Changes after review
=======================

The plan was reviewed by working concrete cases at the worst corner. The
findings and what was done with each are given in the following table.
The changes replace the figures of the sections above where they differ.

.. list-table::
   :header-rows: 1
   :widths: 6 34 36 24

   * - Case
     - Failing case
     - Change
     - Covered by
   * - Q-1
     - At ff the kick margin falls below 0.1 V for N = 16, 17, 18, 24 and 25
       (worst 0.039 V at 400 MHz with k = 0.09 V), and band 0 cannot reach
       360 MHz inside the window.
     - Accepted. The stop at tt and ff is d2s's, not the ring's. d2s must
       toggle with VBP held up to 1.05 V at ff and 1.08 V at tt, which
       leaves a worst margin of 0.19 V at ff. d2s is outside the core, so
       this is a requirement on d2s, and the kick rows at ff stay unmet
       until it is made.
     - Kick bench at ff, bands 0, 1 and 7 at their lowest lock points less
       9%.
   * - Q-2
     - Band 0 spans 0.81 of twice the bottom step at tt, and band 1 meets
       the span rule at ff only by rounding.
     - Accepted. The base is 2.5 units with fingers of 0.75, 1.5 and 3
       units (2.5 to 7.75 units), which cuts the bottom step from 0.39 to
       0.23 of the centre. Band 7 is then 1.53 times the old band 0, 1160
       MHz at 0.45 V at ss (estimated).
     - Tuning bench at tt, ss and ff.
   * - Q-3
     - With the lower lock points b falls to about 0.005 at N = 16, and
       cold start takes 11 to 12.7 us.
     - Accepted. C1 is halved to 11.5 pF (four MIM units), which doubles b
       to about 0.010 at N = 16 and 0.020 at N = 28 (tt). x stays 0.0032.
     - Loopgain bench at the lowest and highest lock point of each corner.
   * - Q-4
     - y = 0.24 was sized from lock points of 0.60 to 0.76 V, but the
       lowest lock points are 0.505 V at tt and 0.475 V at ss, where a
       falls to 0.23 and 0.18.
     - Accepted. y is sized at the lowest lock point, about 0.30, which
       gives a of 0.23 to 0.34. The kick at the window top is then about
       0.11 V, which needs the higher stop of Q-1.
     - Loopgain bench at the lowest and highest lock point of each corner.
   * - Q-5
     - A PMOS pair at L = 0.5 um has its common source above the supply at
       VCTRL = 0.92 V at ss.
     - Checked by a DC sweep of the rebuilt replica bias (scratch, ss):
       the pair's tail leaves saturation above 0.85 V, but the replica
       error stays within 9 mV up to 1.0 V because the amplifier's gain is
       large. The ss window top is taken from the biasgen DC bench.
     - Biasgen DC bench at tt, ss and ff.
   * - Q-6
     - The mirror draws about 455 uA at 0.60 V (tt), twice the estimate.
     - Accepted. The power estimate is 13.0 mW at tt, still well inside
       the budget.
     - Power row of the loop run at tt.

9. Checks
=========

The fix is proven by the tuning, loopgain, supply and biasgen_startup
benches at tt, ss and ff, a kick bench and a biasgen DC bench at every
corner, and the whole transistor loop at tt with both step signs.

10. Results on the rebuilt cells
================================

The ring, biasgen, vbuf and lpf were rebuilt as in Sections 2 to 8. The
figures below come from ``signoff sim signoff/sbpll.toml BENCH --corner
X`` on the schematic with estimated wire loads. The tuning results are
given in the following table.

=======  ==========  ===========  ===========  ============  ===========  ==========
Corner   Band 0 top  Band 7 top   Least        700 MHz band  VCTRL there  Ring power
=======  ==========  ===========  ===========  ============  ===========  ==========
tt       622 MHz     1310 MHz     75.4%        7             0.755 V      6.65 mW
ss       545 MHz     1124 MHz     87.1%        6             0.704 V      6.28 mW
ff       770 MHz     1633 MHz     93.2%        4             0.795 V      6.12 mW
=======  ==========  ===========  ===========  ============  ===========  ==========

The tuning bench's operating point for 700 MHz takes the band nearest at
the middle of its own sweep, not at the preset, so its VCTRL sits higher
than the loop will hold it after a search from the 4/12 preset. Every
tuning row (band_low, band_high, band_overlap, band7_top_slow,
band0_bottom_fast) is met at tt, ss and ff.

The biasgen DC bench gave a worst replica error of 8.6 mV at tt, 8.2 mV at
ss and 9.0 mV at ff, and a worst VBP error of 5.4 mV, 7.1 mV and 9.0 mV,
from 0.45 V to 0.95 V in bands 0, 4 and 7. The start-up sense stayed off
over the whole window at every corner.

The start-up bench at tt settled VBN in 91 ns, ended 0.25% from the dc
value of the same bias at the preset (0.595 V) and counted 83 d2s edges in
its last 100 ns. At ss it settled in 101 ns, 0.25% from the dc value, with
76.5 edges, and at ff in 83 ns, 0.26% from it, with 101.5 edges.

The kick bench missed its row at tt (margin -0.063 V in band 0) and at ff
(-0.141 V in band 0, VCTRL 0.823 V, kick 0.215 V, stop 0.896 V), as the
note on the kick margin records, because cp2 still has the first ring's y
and d2s stops at VBP = 0.92 V (tt) and 0.90 V (ff). It was not run at ss.

The whole transistor loop (``signoff sim signoff/sbpll.toml loop --corner
tt``, N = 28, 700 MHz, band 6 at VCTRL = 0.742 V) was run with the
reference 3 ns late and, by a local edit of the step, 3 ns early. The
results are given in the following table. Both runs used today's cp1 and
cp2, whose band fingers still follow the old base, so neither shows the
planned a and b.

================  ==========================  ==========================
Quantity          Reference 3 ns late         Reference 3 ns early
================  ==========================  ==========================
Phase errors      -3.18, 1.23, 0.79, 0.51 ns  2.55, 1.67, 0.83, 0.31 ns
Lock cycle        6                           12
VBP peak          0.975 V                     0.937 V
Supply power      13.99 mW                    14.00 mW
CPU time          2467 s                      2473 s
================  ==========================  ==========================

In the late run the first DN pulse lifts VBP to 0.975 V, above the 0.92 V
at which d2s stops at tt, and the first cycle removes 4.4 ns of a 3.2 ns
error, so that cycle is not linear. From the second cycle on the error
falls by a factor of about 0.65 a cycle. In the early run the error
overshoots to -0.29 ns and returns slowly, and its first error is 2.55 ns
rather than the 3 ns step. Both lock runs took about 41 CPU minutes on a
loaded machine, over the 30 minutes a corner.

The loopgain bench at tt (band 6, VCTRL = 0.742 V, ID = 907 uA) gave
x = 0.00429, y = 0.776, C1 = 11.42 pF, R = 461 ohm, Kv = -2008 MHz/V,
a = 0.93 from Kv, a_vbp = 0.48 from a test current into VBP, b = 0.039 and
an effective CB of 3.7 pF. x and y read high because the pumps' fingers
still follow the old base. a_vbp is half of a although the ring follows
VBP alone, because in that run cp2's idle output also loads VBP, which the
1/gm measurement holds off with a source. a_vbp is the figure to size y
from. a = 0.27 needs cp2's current at 0.56 of today's at this point
(y near 0.44), and the kick margin then still needs d2s to toggle above
VBP = 0.92 V.
