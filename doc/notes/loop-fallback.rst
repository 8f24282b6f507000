=========================================
loop: two-run fallback at the fast corner
=========================================

1. Design
=========

The whole transistor loop takes over 30 CPU minutes a run, so the loop
bench takes the specification's two runs in its place at every corner. The
settling runs keep the pfd, lockdet, both pumps, lpf, biasgen and vbuf as
transistors and replace the ring, d2s, outbuf, divider and dutymon by one
quadrature oscillator at f/N (``oscillator_model``). Its frequency is a plane in VBN
and VBP through the lock point, fitted from four oscillator runs at the
corner (a test current of ±50 µA into VBP, and VCTRL ±20 mV), and falls to
zero once VBP passes the stop point that the bench measured. The ring's
small-signal load on VBN and VBP (ring_load deck) stays on those nodes.
Without VCO-rate edges the run takes steps of up to 0.1 ns. Ten reference
cycles on transistors alone then start inside the lock window (reference
0.2 ns late, and 0.2 ns early in a second run). Each fb period must hold
exactly N clock edges, and the late run's first correction must exceed the
early run's, so that a drift that both share cancels.

2. Failure met on the way
=========================

The first oscillator model held its state just past the fb edge during
reset, so fb was high while div_rst was high. The alignment run stops at
the first time after release at which fb is high, so it stopped at
release and found no rising edge. The model now holds its state at
0.6 rad with fb high only for the first 0.5 rad of a turn, so fb is low in
reset and the first edge comes 0.9 of a turn after release, which the
alignment run measures like any other.

3. Results at ff
================

The fallback was run once at ff (bench loop through signoff sim, ff,
schematic, on a machine loaded to 12 to 17 runnable processes on 8 cores).
The operating point was band 2 at VCTRL 0.7978 V, VBP 0.8070 V and
VBN 0.8421 V, and the stop point with VBN held was a VBP of 0.8563 V. The
plane fit gave +4099 MHz/V from VBN and +34 MHz/V from VBP alone, so at ff
VBP alone has almost no hold on the ring and the wrong sign. The results
are given in the following table, read from the runs' tables with the
bench's own functions after the bench stopped at the model fit.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run (loop, ff)
     - First errors (ns)
     - Lock cycle
     - Wall time
   * - settle_late
     - -3.162, +0.029, +0.015
     - 2
     - 374 s
   * - settle_early
     - +2.871, +2.776, +2.623
     - 32
     - 374 s
   * - check_late
     - -0.363, -0.470, -0.586, +0.694
     - 8
     - 1263 s
   * - check_early
     - +0.034, -0.038, -0.107, -0.177
     - none in 11 edges
     - 1263 s

The late settling run locks by the stall at the stop point, and the early
one settles slowly (lock at cycle 32, over the limit of 30) because the
proportional path does almost nothing. In the transistor check runs both
errors drift negative by 0.07 to 0.12 ns a cycle, and the late run moves
further from zero than the early one (-0.107 against -0.072 ns), so the
correction has the wrong sign, and a DN pulse of 0.59 ns then stalls the
ring and throws fb 0.69 ns late. Each fb period held 28 clock edges. The
model's fit refused band 2 at ff because its VBP gain is not negative, so
the bench printed no model error there.

The check runs take 21 minutes of wall time for 11 reference edges on
this loaded machine, and the settling runs 6 minutes, against 42 minutes
for a 40-cycle transistor run at tt.

4. Settling runs against the transistors at tt
==============================================

The fallback was also run at tt outside signoff (``python3 -m sbpll.loop
--fallback tt`` with signoff's tt header and cells, schematic), to compare
its settling runs with the whole transistor runs of the same corner and
operating point (band 4, VCTRL 0.7589 V). The plane fit gave +2345 MHz/V
from VBN and -972 MHz/V from VBP alone, and the ring's load was 987 fF on
VBN and 209 fF on VBP. The results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run (loop, tt)
     - Reference late
     - Reference early
   * - Transistors, lock cycle
     - 7
     - none (seven-cycle limit cycle)
   * - Settling runs, lock cycle
     - 2
     - 8
   * - Transistors, VBP peak
     - 0.9405 V
     - 0.9232 V
   * - Settling runs, VBP peak
     - 0.9247 V
     - 0.8838 V

The settling model locks the early sign where the transistors do not. Its
frequency stops only once VBP passes the stop point, while the real ring
slows and stalls over a range of VBP and VBN, so a short DN pulse that
throws the transistor loop 0.8 ns late barely moves the model. While the
loop relies on stalling the ring, the fallback's lock cycle is not a
stand-in for the transistors' and must not be read as one.

The fallback ran end to end at tt and exited cleanly. The check runs
started at -0.385 and +0.016 ns (the reference path delays the reference
by 0.185 ns against the placed 0.2 ns), held 28 clock edges in each fb
period, and moved by -0.001 and -0.057 ns in their first cycle, a
correction of the right sign. They
drew 13.69 and 13.71 mW over whole periods after lock, took 622 and 615
CPU seconds, and the settling runs 255 and 257. The model fitted at tt on
band 4 differed from the settling runs by 78.6% of the step (late) and
15.2% (early), because the settling runs remove the late step in one cycle
by stalling the oscillator.
