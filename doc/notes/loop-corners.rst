=====================================
loop: two-run fallback at the corners
=====================================

1. Design
=========

The loop bench takes the specification's two runs at every corner: settling
runs from a 3 ns step of each sign with the fitted oscillator and divider,
then ten reference cycles on transistors alone started in lock with a
0.2 ns step. Every lock run must start at its preset VCTRL and VBP, within
5 mV at t = 0, or the bench fails naming the run. The reference's source
edge is placed ahead of the wanted edge by the delay of the reference path
(source, 50 ohm, kit buf_2 and wire load, loaded by the pfd and lockdet
inputs), which the ref_delay deck measures at the corner, so that ref_buf,
where the phase error is read, rises exactly the step from the first fb
edge. The bench prints that delay as ref_delay_ns.

2. Operating point that dropped its preset at ff
================================================

In the sign-off run of .ci/run on a fresh clone of commit ad91869 (bench
loop, ff, schematic) the settling alignment run's operating point failed to
converge. Dynamic and true gmin stepping failed, source stepping met a
singular matrix in the oscillator model, and ngspice's transient operating
point then solved the circuit without the .ic values. The run started with
VCTRL at 1.362 V and VBP at 1.040 V instead of 0.791 V, so the oscillator
model sat past its stop point, fb never rose, and the bench stopped with
"the divider gave no edge".

The first Newton solve runs out of its default 100 iterations there. With
``itl1=500`` on the lock deck's options the same deck converges in dynamic
gmin stepping and starts at VCTRL 0.7913 V and VBP 0.7909 V, and took
6.8 CPU s instead of 16.2 s (that deck rerun alone). Every lock run now
carries the option, and the preset check turns any such silent start into
a failure.

3. Reference placed at the source instead of the PFD at ss
==========================================================

The first reference edge was placed at the source, the step from the first
fb edge, while the phase error is read at ref_buf behind the kit buffer. In
the same sign-off run at ss every first error was offset by the path's
delay, so the check run with the reference 0.2 ns early started at
-0.023 ns and failed the early sign's first-error rule. The ref_delay deck
gives 0.222 ns at ss and 0.165 ns at ff. The first errors before and after
the source was moved ahead by that delay are given in the following table
(bench loop, ss, schematic).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run (loop, ss)
     - Step
     - Before
     - After
   * - settle_late
     - +3 ns
     - -3.223 ns
     - -3.001 ns
   * - settle_early
     - -3 ns
     - not printed
     - +2.600 ns
   * - check_late
     - +0.2 ns
     - -0.423 ns
     - -0.201 ns
   * - check_early
     - -0.2 ns
     - -0.023 ns (failed)
     - +0.200 ns

With the step at the PFD now exactly 3 ns, settle_late locks at cycle 30
instead of 31, and settle_early at cycle 24 instead of 23, because its step
at the PFD was only 2.78 ns before. The late sign still overshoots to
+0.41 ns at cycle 16 and decays slowly, so ss meets the 30-cycle limit with
no cycle to spare.

4. Whole transistor run over its CPU time at tt
===============================================

The whole transistor lock run at tt took 2123 CPU s a run in the same
sign-off run, over the 1800 s of the loop_run_cpu row and the
specification's 30 minutes a corner. The two-run fallback is now the bench's
default at every corner, and the whole run is ``make loop-full``, outside CI
(loop-whole-run note).

5. Results
==========

The figures of the bench at each corner after these fixes are given in the
following table (bench loop through signoff sim, schematic, one corner at a
time).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (loop, schematic)
     - ss
     - tt
     - ff
   * - Band, VCTRL at 700 MHz
     - 6, 0.7050 V
     - 7, 0.7535 V
     - 4, 0.7913 V
   * - Oscillator gain from VBP, VBN
     - -1619, -1.8 MHz/V
     - -2138, -0.6 MHz/V
     - -1748, -0.4 MHz/V
   * - Reference path delay
     - 0.222 ns
     - 0.185 ns
     - 0.165 ns
   * - Lock cycle, settle_late
     - 30
     - 20
     - 26
   * - Lock cycle, settle_early
     - 24
     - 24
     - 27
   * - lock_cycle
     - 30
     - 24
     - 27
   * - First errors, check_late
     - -0.201, -0.187 ns
     - -0.200, -0.203 ns
     - -0.200, -0.175 ns
   * - First errors, check_early
     - +0.200, +0.117 ns
     - +0.199, +0.081 ns
     - +0.202, +0.136 ns
   * - Lock cycle, check runs
     - 1, 1
     - 1, 1
     - 1, 1
   * - power_mw (check_early)
     - 11.000
     - 11.657
     - 11.652
   * - VBP peak (settle_late), stop
     - 0.8532, 1.0991 V
     - 0.8783, 1.1019 V
     - 0.9144, 1.1798 V
   * - kick_margin_v
     - 0.246
     - 0.224
     - 0.265
   * - vbp_ripple_mv (check_early)
     - 111.57
     - 122.79
     - 103.54
   * - model_error_pct (late, early)
     - 8.7 (8.7, 4.1)
     - 9.2 (9.2, 6.4)
     - 9.7 (9.7, 3.8)
   * - cpu_max_s (check run)
     - 425
     - 569
     - 819

Every row that reads the bench is met at the three corners except
vbp_ripple, which misses its 20 mV by five to six times. The ripple is read
from the transistor check runs, which hold lock from their first cycle, so
their ten cycles still correct errors of 0.04 to 0.2 ns. VBP is quiet to
within 1.2 mV from 5 to 35 ns after each reference edge, so the ripple is
the pumps' pulse at each edge. Averaged over one oscillator period, VBP
moves by 13.5 to 23.1 mV over the same window (both read from the six check
runs' tables after the bench). The check runs' first correction has the
right sign at every corner (late run minus early run, +0.10 ns at ss,
+0.12 ns at tt and +0.09 ns at ff), and each fb period held 28 clock edges.

At ss the lock cycle of 30 meets the limit with no cycle to spare. The
settling run with the reference late crosses zero at cycle 8, overshoots
to +0.41 ns at cycle 16 and enters the window only at cycle 30, so this
tail sets the corner's margin.
