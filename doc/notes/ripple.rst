==============================================
ripple: jitter of the locked loop under ripple
==============================================

1. Design
=========

The ripple bench (``python3 -m sbpll.ripple``, bench ripple_run, ``make
ripple``) runs the whole
loop with every analog block as transistors and the extracted ring, at
N = 28 and 700 MHz, started in lock from preset codes and voltages as the
loop bench's check runs are. The specification gives 50 mV of supply ripple
at 1 MHz without saying how it is measured, so the bench takes 50 mV
peak-to-peak. The sine sits on the supply source behind 1 ohm, which stands
for the pad, the bond wire and the package. The specification gives no
value for it, so 1 ohm is the bench's own assumption. The sine starts at the
first reference edge, and a second run alike has no ripple, so the ripple's
share of the figure can be seen. Both runs go side by side. Each takes about
30 CPU minutes, so the bench runs outside CI and no row reads it, and the
stretch row ripple_jitter gets no figure from a sign-off run.

The figure ``jitter_pp_ps`` is the peak-to-peak time-interval error of
clk_out's rising edges against an ideal 700 MHz clock, with the best-fit
line removed, over the last whole microsecond of the run with ripple. Five
reference cycles come first, for the start-up to settle. A run counts only
while it holds lock: one fb edge in every reference period, 28 clock edges
in every fb period of the window, a first phase error within 0.3 ns, and
never 4 cycles running outside the ±0.25 ns lock window, the rule by which
the controller drops lock. Otherwise the bench fails and prints no figure.
The runs take steps of at most 28.6 ps (50 a clock period) with trap, as
the lock runs do, because 200 a period would not fit a whole ripple period
into the run's CPU time.

2. Failures met on the way
==========================

The first runs put the pad resistance between the source and the core with
the source at the corner's supply. The core then sat 7 mV low, while the
preset VCTRL, which is held against ground by the initial conditions, was
found on the full supply. C1 returns to vdd, so the ring saw VDD - VCTRL
7 mV low and ran 2.3% slow (683.7 MHz against 697.1 MHz over the last 20
clock periods of the alignment run). The bench now measures the supply
current in a first alignment run (7.14 mA at tt) and raises the source by
that current times the pad resistance, so that the core sits at the
corner's supply on average.

With the drop compensated, the whole loop still ran at 697.1 MHz at the
preset VCTRL, against 700.25 MHz in the oscillator bench that found it. The
phase error then grew by 0.18 ns a cycle from the start (a shortened trial
of the bench at tt, two reference cycles with the ripple's period cut to
one reference period). The whole loop takes 22 to 24 cycles to lock from a
3 ns step (loop whole-run note), and a run of 35 CPU minutes cannot hold
that many beside a whole ripple period. The bench now trims VCTRL on the whole loop: two alignment runs at
the preset and 5 mV above it give the clock's slope, and VCTRL and VBP move
together by the shift that brings clk_out to 700 MHz. At tt the slope was
-1.47 GHz/V and the trim -1.99 mV, and the alignment run at the trimmed
point ran at 700.09 MHz.

3. Results at tt
================

The bench was run once at tt (``signoff sim signoff/sbpll.toml ripple
--corner tt``, when the bench was still named ripple, the extracted ring and the schematic of the rest) on a
machine loaded to 6 to 14 runnable processes on 8 cores. The operating
point was band 7 at VCTRL 0.6612 V (700.25 MHz in the oscillator bench),
trimmed to 0.6592 V on the whole loop. The first reference edge came at
50.49 ns and the run stopped at 1255.49 ns, so the window ran from 255.49
to 1255.49 ns and held 700 clock edges. The results are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (ripple, tt, extracted ring)
     - Without ripple
     - With ripple
   * - Source, peak-to-peak in the window
     - 0.00 mV
     - 50.00 mV
   * - Core supply, peak-to-peak in the window
     - 4.43 mV
     - 54.72 mV
   * - Core supply, mean in the window
     - 1.7979 V
     - 1.7979 V
   * - VCTRL, peak-to-peak in the window
     - 4.40 mV
     - 54.71 mV
   * - Phase error at the PFD
     - -0.007 to +0.024 ns
     - -1.212 to +1.984 ns
   * - Cycles running outside ±0.25 ns
     - 0
     - 12
   * - TIE of clk_out, peak-to-peak
     - 13.92 ps
     - 3812 ps
   * - CPU time
     - 1798 s
     - 1790 s
   * - Wall time
     - 2025 s
     - 2005 s

The run without ripple held lock and printed its TIE of 13.92 ps, which
already exceeds the stretch row's 10 ps. Most of it is slow. Read from the
run's table after the bench stopped, the mean TIE of each fb period moves by
9.7 ps over the window, while the pattern that repeats every fb period is
1.7 ps peak-to-peak. The phase error at the PFD was still creeping from
-0.007 to +0.024 ns, and VCTRL from 0.6592 to 0.6576 V, so five cycles
did not quite settle the start-up, and the best-fit line removes only the
straight part of that creep.
With ripple, every reference period still held one fb edge and every fb
period 28 clock edges, but the phase error swung by 3.2 ns at the ripple's
rate and left the lock window for 12 cycles running, so the controller
would drop lock. The bench therefore failed and printed no
``jitter_pp_ps``. The 3812 ps in the table was read from the run's table
with the bench's own functions after it stopped, and is no figure of the
row. C1 returns to vdd, so VCTRL followed the supply (54.7 mV against
54.7 mV) and VDD - VCTRL held, yet the ring's speed moved with the supply.
The supply step row misses for the same cause, because the ring's VBP
mirror is open loop and its PFET's output conductance passes the supply
(ring mirror note).

The core supply's mean sat 2.1 mV below the corner's in both runs, because
the locked loop draws 9.2 mA against the 7.14 mA of the alignment run that
set the source's offset. The run without ripple stayed within 25 ps of
zero phase error, so the trim held well enough to start in lock.

Each run took under 30 CPU minutes, and the whole bench about 45 minutes
of wall time, of which the oscillator search took 197 CPU seconds and
each alignment run about 85.

4. Run on the reworked ring
===========================

``make ripple`` on commit 556bd43 (extracted reworked ring, tt) stopped in
its trim runs with "the clock gave 17 edges, fewer than 21". In the preset
run VBP rose from 0.758 V to 1.67 V within 20 ns while VBN fell from
0.834 V to 0.633 V, with VCTRL held at 0.752 V, so the ring stopped, and
the clock came back only near 69 ns. The whole-loop alignment run of
``make lock`` from the same preset, without the pad, held VBP at 0.758 V.
Scratch copies of the preset run, 30 ns each, are given in the following
table.

.. table:: Preset run at tt, VBP after 20 ns

   ==========================================  ==============================
   Supply                                      VBP after 20 ns
   ==========================================  ==============================
   1 ohm pad, source 2.3 mV high (the bench)   1.64 V
   1 ohm pad, source at 1.80 V                 1.64 V
   no pad, source 2.3 mV high                  0.60 V (0.27 V at 5 ns)
   no pad, source at 1.80 V                    0.758 V
   1 ohm pad, d2s's tail gate on VBN itself    1.64 V
   ==========================================  ==============================

The preset VCTRL, VBP and VBN were found on the corner's supply, and a few
millivolts between that supply and the run's own put the bias far from its
operating point at the start, from which biasgen, vbuf and the held tail
copy recover only over tens of nanoseconds. d2s's tail filter is not the
cause. The former ring ran the same bench to its end (section 3). The
bench was not repaired, so no ripple figure exists for the reworked ring.
