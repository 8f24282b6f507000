=====================================================
model: the rows read every lock point of the fit grid
=====================================================

1. Failure
==========

The model bench took every band at every N whose band reaches N f_ref anywhere in the
fitted VCTRL grid (0.45 V to VDD - 0.75 V, up to 1.14 V at ff), and the bandwidth and
peaking rows read the worst of them. At ff the rows missed at band 7 at VCTRL of 0.88 V
to 1.13 V, far above the lock points the band search leaves. A point that the loop is
never left in can fail a row, and a point that it is left in can be missing from the
grid, so the rows did not follow the design.

2. Cause
========

The loop plan (Sections 3 to 5 of the loop plan note) bounds the usable VCTRL of each
band by the replica's floor (0.45 V) and by the ring's stop less the full cp2 kick and
0.1 V, so that the proportional path stays linear. The bench knew neither the stop nor
the kick.

3. Fix
======

The bench now measures the window of every band at its own corner and the rows read
only the lock points inside it.

* The stop is measured on the ring and d2s with VBP alone ramped up at 8 mV/ns from the
  grid's middle point, as the VBP at which d2s's clock falls below 133 MHz. The kick
  bench's 40 ns run sees its four edges after 10 ns for certain down to that frequency,
  so both benches read the same stop. At tt the ramp gives 0.976 V in band 0 and
  1.021 V in band 1 against the kick bench's 0.978 V and 1.026 V.
* The kick is y ID R at the lock point, from the fit's columns, as in the model's a.
* The window of a band runs from 0.45 V to the highest VCTRL at which VCTRL plus the
  kick stays 0.1 V below the band's stop.

The bench also computes the band search's choice at each N from the fitted curves, the
way the controller makes it: counts over 16 reference cycles at the preset VCTRL, read
as either integer next to the exact count, three binary steps from band 4 and the
neighbour comparison, with a tie keeping the lower band. A choice whose lock point is
outside its band's window, or out of the band's reach, fails the bench
(search_outside_window), and an N with no in-window lock point in any band is printed as
uncovered_n. Both have rows of the project's own. Every cold-start scenario records the
counts that the controller saw at the preset and the band it kept, and the bench fails
when that band is not among the choices it computes from the same counts
(search_mismatches). In the 18 cold starts of the second runs at tt, ss and ff the
controller's band was always among them, and where a count sits near an integer the
set holds both neighbours. In the ff cold start with the target 0.7 of the way from band
0's centre to band 1's, band 0 counts 14.11 and band 1 counts 16.88, and when they read
15 and 17 the tie keeps band 0 with a residual of -11.8% where band 1 would leave +5.5%. The worst bandwidth ratios and peaking
over the whole grid are still printed (grid_ref_over_bw_min, grid_ref_over_bw_max,
grid_peaking_db), and no row reads them.

4. Result
=========

The windowed bench (``signoff sim signoff/sbpll.toml model --corner X``, schematic, C1
of five units) gave the figures in the following table. The tt and ff columns come from
its first run. At ss that run stopped on the relock scenario before printing, so the ss
column comes from the second run, which changed only the model's leakage and the relock
scenario (see the loop dynamics note).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Stop, band 0 to band 7
     - 0.976 V to 1.172 V
     - 0.965 V to 1.137 V
     - 1.110 V to 1.281 V
   * - Window top, band 0 to band 7
     - 0.766 V to 0.991 V
     - 0.733 V to 0.953 V
     - 0.929 V to 1.122 V
   * - Points in the window, of the grid's
     - 101 of 101
     - 96 of 96
     - 94 of 99
   * - Search choices outside the window
     - 0
     - 0
     - 0
   * - fref / bandwidth, window (limits 12 to 30)
     - 13.6 to 19.2
     - 13.7 to 24.3
     - 16.9 to 39.6
   * - Peaking, window (limit 2 dB)
     - 1.80 dB
     - 1.67 dB
     - 2.38 dB
   * - fref / bandwidth and peaking, whole grid
     - 13.6 to 19.2, 1.80 dB
     - 13.7 to 24.3, 1.67 dB
     - 16.9 to 40.9, 2.38 dB

The measured stop puts the window's top well above the loop plan's estimates (0.75 V at
tt, 0.72 V at ff), which came from the first d2s that stopped near 0.90 V. With today's
d2s the ring runs down to about 133 MHz, so at ff band 7's window reaches 1.12 V. Both ff
misses lie inside it: the peaking of 2.38 dB at band 7, N = 28, VCTRL 0.879 V (a =
0.178, b = 0.0178) and fref/39.6 at band 7, N = 20, VCTRL 1.086 V (a = 0.122, b =
0.0032). Only the grid's fref/40.9 at N = 19, 1.130 V, falls outside. The search keeps
bands 0 and 1 at every N at ff, so these points are reached by the band register alone.
