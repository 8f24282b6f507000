=====================================
loop: whole transistor run outside CI
=====================================

1. Design
=========

The whole transistor loop runs 40 reference cycles a step sign with every
analog block as transistors, from preset codes and voltages at N = 28 and
700 MHz. A run takes over 30 CPU minutes, against the 1800 s of the
loop_run_cpu row and the specification's 30 minutes a corner, so CI takes
the two-run fallback at every corner and the whole run is a make target
(``make loop-full CORNER=tt``, bench loop_full, which no row reads).
``make lock`` runs it at tt and redraws the lock plot. The last result of
each corner is kept below, failures too.

2. Last result at tt
====================

The last whole run at tt is ``make lock`` (bench loop_full, tt, extracted
ring and schematic of the rest, on commit a074bc1 with the ring's fingers
merged), with the source placed 0.185 ns ahead so that the step at the PFD
is exactly 3 ns. The operating point was band 7 at VCTRL 0.6612 V, VBP
0.6676 V and VBN 0.8907 V (700.25 MHz), and the ring stopped at a VBP of
1.075 V with VBN held. The figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (tt, extracted ring)
     - Reference late
     - Reference early
   * - Phase error, first and last of 40 cycles
     - -2.999 to 0.537 ns (extremes)
     - -0.609 to 2.845 ns (extremes)
   * - Lock cycle
     - 22
     - 22
   * - Power once locked
     - 16.64 mW
     - 16.63 mW
   * - VBP peak
     - 0.817 V
     - 0.798 V
   * - VBP ripple, last 10 cycles
     - 32.9 mV
     - 38.7 mV
   * - CPU time
     - 2386 s
     - 2378 s

The kick margin was 0.258 V, and the model fitted at tt on band 7 differed
from the runs by 8.3% of the step (late) and 10.7% (early). The whole run
locks at cycle 22, as the fallback's settling runs do at tt, and its VBP
ripple over the last 10 cycles, 33 to 39 mV, misses the 20 mV of the
vbp_ripple row by less than the fallback's ten-cycle check runs (94 to
104 mV), which start inside the lock window and are still correcting.
Each run took about 55 minutes of wall time on a machine loaded to 10 to 13
of its 8 cores. doc/img/lock_tt.png is plotted from this run.

3. Earlier result at tt on the schematic ring
=============================================

The last whole run at tt is ``make loop-full CORNER=tt`` (bench loop_full,
tt, schematic), with the source placed 0.185 ns ahead so that the step at
the PFD is exactly 3 ns. The operating point was band 7 at VCTRL 0.7535 V,
VBP 0.7593 V and VBN 0.8346 V (700.98 MHz), and the ring stopped at a VBP
of 1.1019 V with VBN held. The figures are given in the following table,
beside those of the sign-off run of .ci/run on a fresh clone of commit
ad91869 (bench loop, tt, schematic), which still placed the source the step
from the first fb edge, so that its step at the PFD was 3.185 ns late and
2.815 ns early.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (tt, schematic)
     - Run
     - Reference late
     - Reference early
   * - First phase error
     - loop_full
     - -3.000 ns
     - +2.852 ns
   * -
     - ad91869
     - -3.185 ns
     - +2.701 ns
   * - Lock cycle
     - loop_full
     - 22
     - 24
   * -
     - ad91869
     - 22
     - 23
   * - Power after lock
     - loop_full
     - 11.643 mW
     - 11.639 mW
   * -
     - ad91869
     - 11.643 mW
     - 11.640 mW
   * - VBP peak
     - loop_full
     - 0.884 V
     - 0.873 V
   * -
     - ad91869
     - 0.884 V
     - 0.871 V
   * - VBP ripple, last 10 cycles
     - loop_full
     - 44.9 mV
     - 47.9 mV
   * -
     - ad91869
     - 45.4 mV
     - 50.4 mV
   * - CPU time
     - loop_full
     - 2207 s
     - 2206 s
   * -
     - ad91869
     - 2122 s
     - 2123 s

In the loop_full run the kick margin was 0.218 V, and the model fitted at
tt on band 7 differed from the runs by 5.7% of the step (late) and 13.5%
(early). The whole run locks at cycle 24, as the fallback's settling runs
do at tt (loop-corners note), and misses the 20 mV of the vbp_ripple row
as the fallback's check runs do.
