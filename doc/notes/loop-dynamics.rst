==================================================
loop dynamics: leakage into C1 holds ss off lock
==================================================

1. Failure
==========

The model bench at ss stopped on its relock scenario: at N = 16 lock never rose within
the controller's 64-cycle relock window, and the same run gave a cold start of 11.7 us
at N = 16 from the low side (``signoff sim signoff/sbpll.toml model --corner ss`` in the
last sign-off run, schematic, C1 of five units). At ff the peaking row read 2.38 dB. The
loop bench's settling run at ss with the reference 3 ns late (transistor fallback, not
rerun here) locked at cycle 31 against the limit of cycle 30, after an overshoot of
+0.43 ns at cycle 14 and a slow tail.

2. Cause
========

2.1 Leakage into C1
-------------------

The fit measures the current into VCTRL with both pumps idle at every band and grid
point. The model used the largest of them, 11.7 nA (band 0 at 0.45 V, ss), for every
band and point. It now uses each band's own value at each point, which runs from 11.7 nA
in band 0 down to 0.8 nA in band 7 at ss and stays under 0.5 nA at tt and ff. The leakage
comes from the band finger switches of biasgen and cp2, as the holdover leakage note
records, and is five times the loop plan's budget of 2 nA at 125 C.

In lock, cp1 must return the leaked charge every reference period, so the loop settles
with a static phase error of I_leak T_ref / (x ID). The figures at the search's lock
points at ss are given in the following table (model, fitted at ss, run
``model --corner ss``).

=====  ==  =======  =======  =======  ============
Band   N   VCTRL    Leakage  x ID     Static error
=====  ==  =======  =======  =======  ============
0      16  0.638 V  8.9 nA   1.52 uA  0.233 ns
1      22  0.568 V  6.9 nA   2.25 uA  0.122 ns
3      28  0.577 V  3.9 nA   3.04 uA  0.051 ns
=====  ==  =======  =======  =======  ============

At N = 16 the loop therefore settles 17 ps inside the 0.25 ns lock window. Its slow pole
(about b / a = 0.026 a cycle) makes the last part of the approach take far longer than
the controller allows.

2.2 Relock at N = 16, ss
------------------------

Over the 5 us holdover the same 8.9 nA droops VCTRL by 2.8 mV on C1 (16.0 pF at ss), and
the ring moves from 399.4 MHz to 396.9 MHz (0.63%). On realignment the first divider
edge lands 1.30 ns after the reference edge: 1.0 ns of divider delay and 0.3 ns from the
droop. The error then falls along the slow pole (1.30 ns, 1.00 ns after 5 cycles, 0.70
ns after 20, 0.39 ns after 60) toward the static 0.233 ns, so lock has not risen when
the 64-cycle relock timer starts a band search. The relock scenario now runs long enough
to see the loop lock after that search, which gives 11.4 us.

A larger C1 lowers the droop in proportion but leaves the static error as it is and
slows the slow pole, so it lengthens the relock. A longer relock timer would not help,
because the row asks for 2 us (50 cycles), which is within the 64 cycles already. With
the leakage at its 2 nA budget (every point scaled by 0.171) the same scenarios give a
relock of 0.84 us at N = 16 and a cold start of 8.21 us at N = 16 from the low side
(model scenarios on the ss fit, C1 of five units, outside the bench).

2.3 Settling tail
-----------------

The step response of the cycle-by-cycle model at ss in band 6, N = 28 (the loop bench's
operating point) is given below for both values of C1 that were run (model on the ss
fit, each band's own leakage, reference 3 ns late).

=========  =====  ======  ======  ===========  ==========
C1         a      b       b/a^2   Overshoot    Lock cycle
=========  =====  ======  ======  ===========  ==========
5 units    0.233  0.0169  0.31    0.52 ns, 15  29
7 units    0.233  0.0121  0.22    0.41 ns, 17  31
=========  =====  ======  ======  ===========  ==========

A lower b / a^2 lowers the overshoot, but the tail then decays with a time constant of
about a / b cycles, which grows with C1, and the error re-enters the 0.25 ns window later.
At ff in band 4, N = 28, the lock cycle moves from 29 to 31 (reference late) and 32
(reference early) with seven units. A larger C1 does not shorten the lock.

2.4 Cold start at every N
-------------------------

The cold-start scenarios first placed each target between two band centres by scaling
the fitted curves, at N = 16, 22 and 28 only. They now also start at every N from 16 to
28 on the fitted curves as they are. The slowest of these are given in the following
table (model bench, five units, the last runs of Section 4).

======  ==  ====  ========  ========  ==========
Corner  N   Band  Residual  cal_fail  Cold start
======  ==  ====  ========  ========  ==========
tt      16  0     +19.9%    set       9.17 us
ss      19  0     -5.1%     clear     9.93 us
ss      20  0     -9.9%     clear     9.81 us
ff      16  0     +46.3%    set       9.13 us
ff      17  0     +37.7%    set       8.49 us
======  ==  ====  ========  ========  ==========

At tt and ff band 0 runs far above 400 MHz at the preset VCTRL (480 MHz and 585 MHz), so
the search sets cal_fail for N = 16 and the loop pulls the whole residual in by itself.
It still locks within the row, but every corner now has less than 1 us of margin.

3. Attempts
============

Each attempt was run with ``signoff sim signoff/sbpll.toml model --corner X`` at tt, ss
and ff on the schematic. The figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Attempt and corner
     - fref / BW least
     - fref / BW greatest
     - Peaking
     - Cold start
     - Relock
     - CPU
   * - 1 (windowed rows, five units, one leakage for all), tt
     - 13.6
     - 19.2
     - 1.80 dB
     - 7.21 us
     - 0.80 us
     - 423 s
   * - 1, ss
     - bench stopped on the relock scenario, no figure
     -
     -
     -
     -
     -
   * - 1, ff
     - 16.9
     - 39.6
     - 2.38 dB
     - 6.49 us
     - 0.72 us
     - 511 s
   * - 2 (each band's own leakage, relock timed through a search), tt
     - 13.6
     - 19.2
     - 1.80 dB
     - 7.21 us
     - 0.76 us
     - 404 s
   * - 2, ss
     - 13.7
     - 24.3
     - 1.67 dB
     - 9.97 us
     - 11.4 us
     - 366 s
   * - 2, ff
     - 16.9
     - 39.6
     - 2.38 dB
     - 6.49 us
     - 0.72 us
     - 493 s
   * - 3 (C1 of seven units, 20.2 pF), tt
     - 14.0
     - 20.3
     - 1.39 dB
     - 8.61 us
     - 0.76 us
     - 491 s
   * - 3, ss
     - 14.1
     - 25.8
     - 1.29 dB
     - 12.6 us
     - 13.5 us
     - 439 s
   * - 3, ff
     - 17.8
     - 41.6
     - 1.86 dB
     - 7.81 us
     - 0.72 us
     - 613 s

Attempts 1 and 2 change the bench and the model, not the circuit. In attempt 2 the ss
relock misses at N = 16 (11.4 us, after a search) and N = 22 (2.12 us), and N = 28
relocks in 1.12 us. In every run the search kept no band outside its window and every N
had an in-window band.

4. Fix
======

The bench at the final state (``signoff sim signoff/sbpll.toml model --corner X``,
schematic, C1 of five units, each band's own leakage, cold starts at every N) gave the
figures in the following table.

======  ===============  ==========  =======  ==========  =======  =======
Corner  fref / BW        Peaking     Cold     Relock      Search   CPU
======  ===============  ==========  =======  ==========  =======  =======
tt      13.6 to 19.2     1.80 dB     9.17 us  0.76 us     inside   572 s
ss      13.7 to 24.3     1.67 dB     9.97 us  11.4 us     inside   545 s
ff      16.9 to 39.6     2.38 dB     9.13 us  0.72 us     inside   711 s
======  ===============  ==========  =======  ==========  =======  =======

C1 stays at five units (14.4 pF). Seven units meet the peaking row at ff but break the
cold start at ss (12.6 us in attempt 3) and move the model's lock from a 3 ns step past
cycle 30 at ss and ff. Six units still peak by 2.09 dB at ff and take 11.3 us to cold
start at ss (model on the fits of attempts 1 and 2 with C1 scaled by 1.2, outside the
bench). The ff peaking therefore trades against the ss cold start through C1 alone, and
no value meets both.

The rows still missed are the following, each with its best figure.

* relock at ss, 11.4 us with five units. It needs the leakage into C1 within its 2 nA
  budget, in the finger switches of biasgen and cp2. C1 and the controller's timing do
  not reach it.
* peaking at ff, 2.38 dB with five units at band 7, N = 28, VCTRL 0.879 V (1.86 dB with
  seven units). It needs a higher a in band 7 at the top of the ff window, which comes
  from cp2 and the ring's VBP gain.
* bandwidth_low at ff, fref/39.6 with five units at band 7, N = 20, VCTRL 1.086 V, where
  a = 0.122. b is 0.003 there, so C1 hardly moves it. It needs the same higher a.

The cold start at ss (9.97 us) meets its row by 0.03 us. With every point's leakage
scaled to the 2 nA budget, the scenarios of the final state on the same ss fit give a
worst cold start of 9.81 us (N = 16 on the fitted curves, where the leakage had helped
to pull band 0 down) and a worst relock of 0.88 us (outside the bench).

5. Leakage and preset mended
============================

The leakage into C1 at ss came from cp2's finger switches, whose PFETs now have
L = 0.5 um (holdover leakage note). With that change and cp1's rebuilt reference, the
model bench at ss gave a relock of 0.84 us and a cold start of 10.37 us (``signoff sim
signoff/sbpll.toml loop model kick --corner tt,ss,ff``, schematic). The cold start now
missed by the preset alone. The 4/12 tap left band 0 at 451 MHz at ss, 480 MHz at tt and
585 MHz at ff, so N = 16 started 12.7%, 19.9% and 46% fast, and the slow pole of band 0
(b / a = 0.026 a cycle at ss) set the time.

The preset was swept in the controller's scenarios on the fits of that run (Icarus and
cocotb around the model, outside the bench). The worst cold starts are given in the
following table.

=========  ========  ========  ========
Tap        tt        ss        ff
=========  ========  ========  ========
4/12       9.45 us   10.37 us  9.45 us
0.35       8.97 us   9.49 us   9.17 us
5/14       8.61 us   9.09 us   9.09 us
0.375      7.89 us   9.65 us   8.85 us
5/12       7.93 us   9.09 us   7.41 us
=========  ========  ========  ========

The kick bench holds band 0 at 400 MHz less 9% whatever the preset, and only the
other bands' lowest lock points rise with it, so band 0's kick margin stays at 0.14 V
while band 1's falls by about the preset's rise. The tap was then set to 5/14 of VDD (14 units);
it is now 6/13, so that the kept bands lock higher in their windows (note on lock in the kept bands).
The model bench then gave the figures in the following table (``signoff sim
signoff/sbpll.toml model kick biasgen_startup d2s_range --corner tt,ss,ff``, schematic).

======  ===============  ==========  =======  ==========  ============
Corner  fref / BW        Peaking     Cold     Relock      Kick margin
======  ===============  ==========  =======  ==========  ============
tt      13.7 to 19.3     1.74 dB     8.73 us  0.76 us     0.14 V
ss      13.7 to 24.5     1.61 dB     9.21 us  0.84 us     0.14 V
ff      17.1 to 39.9     2.29 dB     9.09 us  0.72 us     0.20 V
======  ===============  ==========  =======  ==========  ============

At ff band 0 still runs at about 520 MHz at the preset, so a cold start at N = 16 to 18
sets cal_fail (residual 19 to 34%) although the loop locks. The peaking and the low
bandwidth at ff remain, as Section 4 gives.
