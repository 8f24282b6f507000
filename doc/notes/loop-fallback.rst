=======================
loop: two-run fallback
=======================

1. Design
=========

A whole transistor lock run of 40 cycles takes about 2400 CPU seconds on the
extracted ring, over the 1800 s of the loop_run_cpu row, so the loop bench
takes the specification's two runs in its place at every corner. Three sets
of runs start from the operating point that the bench finds at the corner
(band, VCTRL, VBP and VBN at N = 28 and 700 MHz).

The settling runs keep the pfd, lockdet, both pumps, lpf, biasgen and vbuf as
transistors and replace the ring, d2s, outbuf, divider and dutymon by one
quadrature oscillator at f/N (``oscillator_model``). Its frequency is a table
in VBP plus a table in VBN, both measured at the corner on transistors:

* VBP table: oscillator runs of the ring, biasgen, vbuf and d2s at the lock
  point's VCTRL with VBP held through 10 ohm, at six equal steps from the lock
  point up to the ring's stop point and three steps below it. A run in which
  the ring no longer gives five edges in 15 ns ends the table.
* VBN table: free oscillator runs at VCTRL 25 and 50 mV either side of the
  lock point. Each row is what such a run adds to the VBP table at its own
  VBP, so the frequency is taken as the sum of a part in VBP and a part in
  VBN.

ngspice's ``pwl`` interpolates both tables and carries on along the end
segments. The frequency falls to zero within about 20 mV past the stop
point. The model's fb leaves through a matched line whose delay is the
converter's delay (ring crossing to clk, from the lock point's oscillator
run) plus the divider's delay (the model fit's divider deck), because a
change of frequency in that last interval cannot move the transistor
loop's fb edge. The ring's small-signal load on VBN and VBP stays on those
nodes.

The whole runs are the transistor loop of the first 12 cycles after the
3 ns step, both signs. These cycles hold the step's fast part and take
about 200 CPU seconds a run.

The check runs are the transistor loop from a settled preset, for 3
reference edges late and early and for 11 held. The bench first runs the loop with its pumps off and reads
fb's mean period over two periods after release. It moves VCTRL by secant
steps (at most three runs) until fb drifts by less than 10 ps a cycle
against the reference, and takes VBP and VBN at that VCTRL from the free
oscillator runs. From that preset, three runs place the reference at the
PFD 0.2 ns late, 0.2 ns early and on the fb edge. Each fb period must hold
exactly N clock edges. The late run must then move later in its first
cycle than the early run by at least half of what the model's a predicts
for their starting gap. A loop whose cp2 kick is lost corrects by cp1's b
alone, an order below a, and fails. The held run starts in lock and gives
the power and the VBP ripple over its last ten cycles. The late and early
runs are read for their first correction alone, so they stop after three
edges.

2. Figures and rows
===================

The figures that rows read, and the runs that give them, are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - Figure
     - Run
     - Row
   * - lock_cycle
     - settling runs, the later sign
     - lock_typical, lock_corners
   * - model_error_pct
     - model against the whole runs, 12 cycles, the worse sign
     - model_agreement (at most 20%)
   * - fallback_error_pct
     - settling runs against the whole runs, 12 cycles, the worse sign
     - fallback_agreement (at most 10%)
   * - check_drift_ps
     - pumps-off run at the check runs' preset
     - loop_check_drift (at most 10 ps)
   * - power_mw, vbp_ripple_mv
     - held check run, once locked
     - power, loop_power_budget, vbp_ripple
   * - vbp_peak_v, kick_margin_v
     - settling and whole runs, the highest VBP
     - loop_kick_margin
   * - cpu_max_s
     - longest single simulation of the bench
     - loop_run_cpu (at most 1800 s)

Both error figures are the largest difference of phase error at a
reference edge, as a share of the 3 ns step. The check runs' correction
(check_correction_ns against check_correction_min_ns) is judged by the
bench, which exits with a failure where it falls short.

3. Results
==========

The bench was run once at each corner through signoff (bench loop, commit
fa94203, extracted ring and schematic of the rest, ``signoff sim`` with the
default of four ngspice runs at once), one corner at a time on a machine
shared with other jobs (load average 3 to 6 on 8 cores). Every row that
reads the bench was met at every corner. The operating point and the
settling oscillator are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (loop, fa94203, extracted ring)
     - tt
     - ss
     - ff
   * - Band, VCTRL
     - 7, 0.6612 V
     - 7, 0.6050 V
     - 7, 0.7828 V
   * - VBP at the lock point, stop point
     - 0.6676, 1.0750 V
     - 0.6105, 1.0642 V
     - 0.7880, 1.1769 V
   * - VBP table, rows and top
     - 7, 0.8650 V
     - 8, 0.9051 V
     - 9, 1.1042 V
   * - Frequency at the table's top
     - 372.5 MHz
     - 298.6 MHz
     - 319.0 MHz
   * - Converter and divider delay
     - 0.253, 0.647 ns
     - 0.313, 1.005 ns
     - 0.201, 0.418 ns
   * - Check preset VCTRL, drift
     - 0.66139 V, -0.81 ps
     - 0.60592 V, -1.74 ps
     - 0.78275 V, -5.42 ps

The table stops short of the stop point because the ring runs below
300 to 370 MHz there, where a 30 ns run holds fewer than five edges in its
second half. The VBN table moves the frequency by at most 0.34 MHz at tt
over 60 mV of VBN, so at this operating point the ring's frequency follows
VBP almost alone. VBP peaked at 0.817 V at tt in the whole runs, inside the
table. The figures of the runs are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (loop, fa94203, extracted ring)
     - tt
     - ss
     - ff
   * - Lock cycle, settling runs (late, early)
     - 21, 22
     - 25, 27
     - 26, 24
   * - model_error_pct (late, early)
     - 8.3, 10.7
     - 6.2, 10.4
     - 2.9, 14.4
   * - fallback_error_pct (late, early)
     - 4.5, 3.6
     - 4.1, 2.9
     - 3.8, 4.7
   * - Model a
     - 0.2355
     - 0.2166
     - 0.1884
   * - Check correction (least)
     - 0.1062 ns (0.0468)
     - 0.0877 ns (0.0434)
     - 0.0973 ns (0.0378)
   * - Power, held check run
     - 16.633 mW
     - 16.095 mW
     - 15.701 mW
   * - VBP ripple, held check run
     - 18.73 mV
     - 17.57 mV
     - 16.08 mV
   * - VBP peak, kick margin
     - 0.8170, 0.2580 V
     - 0.7851, 0.2791 V
     - 0.9111, 0.2658 V

The model's 12-cycle errors at tt (8.3% and 10.7%) equal those of the last
40-cycle whole run at tt (loop-whole-run note), because the largest
difference falls within the first cycles. Without the delay of the
converter and divider in the settling oscillator, an earlier run of the
bench at tt (commit 9869669) read a fallback error of 10.1% on the early
sign, all of it on the first edge (2.542 ns against 2.845 ns on
transistors). The held check runs stayed within 0.031 ns of zero over their
11 edges. The late and early check runs read VBP ripples of 81 to 109 mV,
because their window holds the first correction, and no row reads them.
The held run's ripple (16 to 19 mV) is below the 33 to 39 mV that the last
ten cycles of the 40-cycle whole run read at tt, which still carry the
tail of the step. That difference was not studied further.

4. Lost proportional path
=========================

To show that the check catches a lost kick, a scratch copy of the project
had cp2's pump inputs tied idle in the analog top (up and dn low, upb and
dnb high), so cp2 still loads VBP but never kicks it. The loop bench was run
on that copy at tt twice, once with the code of commit 24db757 and once with
commit fa94203 (both extracted ring). The check runs' phase errors are given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Check run (loop, tt, cp2 idle)
     - First two errors
     - Correction
     - Verdict
   * - 24db757, late and early
     - -0.1999, -0.2093 and +0.1970, +0.1762 ns
     - +0.0114 ns, of the right sign
     - passed
   * - fa94203, late and early
     - -0.1999, -0.1931 and +0.1978, +0.1943 ns
     - +0.0104 ns against at least 0.0468 ns
     - failed

On 24db757 the check passed and the vbp_ripple row was met at 2.1 mV,
because VBP no longer moves. The broken loop showed only in the settling
runs, which did not lock, and in model_error_pct (104.5% against the
settling runs). On fa94203 the bench failed on the check's correction.
Its other figures show how close the settling runs track the transistors
here: fallback_error_pct read 2.3%, while the model, fitted from intact
blocks, differed by 57.6%. The correction of the intact loop at tt was
0.1062 ns. A second pair of runs with cp2's output switches moved onto its
dump node in the netlist gave the same picture (24db757: correction +0.0213
ns, check passed; dfd49a8: +0.0214 ns), but there the model fit stopped on
cp2's polarity before a could be read.

5. Run time
===========

The bench keeps at most four ngspice runs going at once (environment
variable SBPLL_LOOP_JOBS lowers it, 1 to 4), and the model fit runs alone
with the same count. The settling, whole and check runs of a corner are
started side by side. The CPU and wall times of the runs in Section 3 are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Time (loop, fa94203)
     - tt
     - ss
     - ff
   * - Whole run, 12 cycles (late, early)
     - 223, 243 s
     - 200, 192 s
     - 367, 355 s
   * - Check run (late, early, held)
     - 252, 224, 205 s
     - 192, 196, 187 s
     - 321, 343, 318 s
   * - Settling run (late, early)
     - 61, 63 s
     - 75, 71 s
     - 96, 88 s
   * - Drift runs
     - 2, 133 s
     - 2, 126 s
     - 1, 107 s
   * - Longest simulation (cpu_max_s)
     - 252 s
     - 200 s
     - 367 s
   * - CPU of the bench (cpu_total_s)
     - 1648 s
     - 1475 s
     - 2342 s
   * - Wall of the bench (wall_total_s)
     - 545 s
     - 497 s
     - 855 s

The bench's 110 minutes stay more than seven times its longest wall time.
