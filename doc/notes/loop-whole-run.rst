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

The bench now runs every band that the search can keep at N = 28 (bands 6
and 7 at tt with the preset tap at 6/13). It has not been run since that
change, so the run below, in band 5 with the tap at 5/14, is the last.

The last whole run at tt is ``make lock`` (bench loop_full, tt, extracted
reworked ring and schematic of the rest, on commit 556bd43), with the
source placed 0.185 ns ahead so that the step at the PFD is exactly 3 ns.
The operating point was band 5 at VCTRL 0.7522 V, VBP 0.7577 V and VBN
0.8344 V (701.23 MHz), and the ring stopped at a VBP of 1.014 V with VBN
held. The figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (tt, extracted reworked ring)
     - Reference late
     - Reference early
   * - Phase error, extremes over 40 cycles
     - -3.000 to 0.713 ns
     - -0.703 to 2.917 ns
   * - Lock cycle
     - 19
     - 24
   * - Power once locked
     - 11.68 mW
     - 11.68 mW
   * - VBP peak
     - 0.862 V
     - 0.849 V
   * - VBP ripple, last 10 cycles
     - 31.7 mV
     - 46.7 mV
   * - CPU time
     - 624 s
     - 645 s

The kick margin was 0.152 V, and the model fitted at tt differed from the
runs by 15.0% of the step (late) and 19.8% (early), against 8.3 and 10.7%
on the former ring. The merged fingers and the smaller ring cut each run
from about 2380 to about 640 CPU seconds. doc/img/lock_tt.png is plotted
from this run.

The former ring's last whole run at tt (``make lock`` on commit a074bc1,
band 7 at VCTRL 0.6612 V) locked at cycle 22 from both signs with 16.64 mW,
a VBP ripple of 32.9 and 38.7 mV over the last 10 cycles and 2386 and 2378
CPU seconds a run.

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
