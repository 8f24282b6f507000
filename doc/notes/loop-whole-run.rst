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

The last whole run at tt is the sign-off run of .ci/run on a fresh clone of
commit ad91869 (bench loop, tt, schematic), when the bench still took the
whole run at tt. The operating point was band 7 at VCTRL 0.7535 V,
VBP 0.7593 V and VBN 0.8346 V (700.98 MHz), and the ring stopped at a VBP
of 1.1019 V with VBN held. The figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (loop, tt, schematic)
     - Reference late
     - Reference early
   * - First phase error
     - -3.185 ns
     - +2.701 ns
   * - Lock cycle
     - 22
     - 23
   * - Power after lock
     - 11.643 mW
     - 11.640 mW
   * - VBP peak
     - 0.884 V
     - 0.871 V
   * - VBP ripple, last 10 cycles
     - 45.4 mV
     - 50.4 mV
   * - CPU time
     - 2122 s
     - 2123 s

The kick margin was 0.218 V, and the model fitted at tt on band 7 differed
from the runs by 6.1% of the step (late) and 14.4% (early).

That run placed the reference's source edge the step from the first fb
edge, while the phase error is read behind the reference's kit buffer
(ref_buf), which adds 0.185 ns at tt. The step at the PFD was therefore
3.185 ns with the reference late and only 2.815 ns with it early. The bench
now places the source ahead by the measured delay, so a new whole run at tt
is needed before the early sign's lock cycle counts for a 3 ns step. It has
not been run yet.
