=======================================
loop: both step signs at typical
=======================================

1. Failure
==========

The loop bench now runs the 3 ns step with the reference late and, as a
separate run, with the reference early, both from the same alignment run
and preset point (band 4, VCTRL 0.7589 V, 700.7 MHz free-running). At tt
on transistors (bench loop, schematic) the late sign locks and the early
sign does not. The results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (loop, tt, schematic)
     - lock_late
     - lock_early
   * - First phase error
     - -3.185 ns
     - +2.573 ns
   * - Second phase error
     - +0.805 ns
     - +2.053 ns
   * - Lock cycle
     - 7
     - none in 40 cycles
   * - VBP peak after release
     - 0.9405 V
     - 0.9232 V
   * - VBP ripple, last 10 cycles
     - 100.7 mV
     - 281 mV (not locked)
   * - Power over whole periods after lock
     - 13.70 mW
     - none
   * - Wall time of the run, side by side
     - 2507 s
     - 2514 s

The ring's stop point that the bench measured at this corner and band,
with VBN held at its lock value of 0.8288 V, is a VBP of 0.8216 V. The
worse VBP peak is therefore 0.119 V above the stop point, against a
required margin of 0.1 V below it.

2. Cause
========

The late run locks by stalling the ring. DN raises VBP past the stop
point, the ring stops for most of the pulse, and the first cycle takes
the error from -3.19 ns to +0.80 ns. The early run falls by 0.3 to 0.5 ns
a cycle until the error turns negative. The DN pulse that follows again
stalls the ring and throws fb 0.8 to 0.9 ns late, so the run settles into
a limit cycle of seven reference cycles (errors +0.86, +0.51, +0.23,
+0.01, -0.17, -0.32, -0.45 ns, repeated) that lasts to the end. This is
the proportional kick of the design review's L-2 and P-1, not a fault of
the bench.

The reference source is placed the step away from the alignment run's fb
edge, and the reference reaches the PFD through 50 Ω and the core's kit
buffer 0.185 ns later, so the late run's first error is -3.185 ns and
the early run's would be 2.815 ns with the loop idle. It is 2.573 ns,
because UP is on from the reference edge until fb arrives and the kick
speeds the ring enough to pull fb in by 0.24 ns before the first
comparison. Any loop with a proportional path does this on the early sign
(a linear one with a = 0.25 pulls in about 0.5 ns), so the first-error check is exact only for the
late sign, where fb arrives first. The early sign is checked to lie
between zero and the step plus 0.3 ns. Both signs share one alignment
run, which the late sign's exact check covers. The reference path's delay
is not yet taken out of the placement, so every error that the PFD sees
starts 0.185 ns lower than placed at tt.

3. Fix
======

None in the bench. The kick margin, the early sign's lock and the ripple
wait for the redesigned ring, bias and pumps. The bench prints the stop
point, the VBP peak and the margin at every corner, with rows on the
margin (at least 0.1 V) and the ripple (at most 20 mV).
