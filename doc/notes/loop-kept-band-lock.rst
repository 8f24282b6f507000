===================================================
loop: lock in the bands that the search keeps
===================================================

1. Failure
==========

At ss, N = 28, the controller's search keeps band 3 by the rule of the
datasheet's sequence section (counts of 13 or 14, 16 or 17 and 18 or 19 in
bands 2, 3 and 4 at the 5/14 tap). The whole sbpll_core on transistors
(extracted ring, schematics of the rest), started in band 3 at its lock
point, VCTRL 0.6238 V, held ±0.25 ns only from cycle 33 with fb 3 ns early
and from cycle 31 with fb 3 ns late, against the specification's cycle 30.
The loop bench passed because it took the band whose frequency at the middle
of the VCTRL window lies nearest 700 MHz (band 5 at about 0.75 V at tt),
which the search never keeps at N = 28.

2. Cause
========

The search keeps the band whose count at the preset lies nearest 16, so the
kept band's lock point lies near the preset. With the tap at 5/14 of VDD
that is 0.62 to 0.67 V, in the lower part of each band's window, where
cp2's kick is weakest against the integral path. A sampled type-II fit to
the whole runs gave a = 0.19 to 0.21 and b = 0.0125 to 0.014 at ss. The
response crosses zero by cycle 8 or 9, overshoots by 17 to 19% of the step
and then decays by only 4 to 8% a cycle.

cp2's kick on VBP is also smaller up than down (74 to 85 mV against 88 to
108 mV in the lock runs), because vbuf's diode loads compress the upward
step, and the two signs of the step settle differently.

3. Bench
========

The loop bench now reads the preset from lpf's own divider with biasgen's
load, counts each band at the preset as the controller does (16 f / (N
fref) over 80 ns oscillator runs), and works out every band that the search
can keep with the model bench's rule: the search's binary steps and its
last comparison, with each count read as either integer next to it. Each such band runs in its own folder from its
own lock point at 700 MHz, with the settling pair of both signs. The band
that runs slowest at the preset, which locks at the lowest VCTRL, where a
is least and the ring draws most, also runs the whole 12-cycle pair and the
check runs. lock_typical and lock_corners read the later lock cycle over
the bands; power, ripple and the agreements come from the band with the
transistor runs. A test checks that band's choice and the worst of the bands.

Before the circuit was changed, the same settling runs in bands forced in a
scratch copy of commit ef96ebd (5/14 tap, extracted ring, schematic of the
rest) gave the lock cycles in the following table (reference late, early).

=======  ===========================================================
Corner   Band: lock cycle late, early
=======  ===========================================================
ss       3: 32, 31    5: 28, 27    6: 25, 26    7: 25, 22
tt       2: 27, 30    5: 23, 24    6: 20, 24    7: 19, 22
ff       1: 28, 30    3: 28, 29    4: 29, 28    5: 26, 28
=======  ===========================================================

The lower the lock point in its band, the later the lock, and ss band 3
misses, as the whole runs did.

4. Attempts
===========

The model bench and a proxy of the sampled loop on the fits of each corner
showed that a cannot rise by much anywhere, because the bandwidth row's
fref/12 binds at the tops of the windows (fref/12.34 at ss). b cannot fall
(a larger C1), because the model's cold start at ss then reaches 9 to 11 us
at 0.85 of today's b and a lower b slows the tail, and it cannot rise (a
smaller C1), because the peaking at ss (2.20 dB, a listed miss) grows by
more than a tenth at 1.15 of today's b. The lever left was the preset tap,
which moves the kept band's lock point up its window, where a is larger.

1. Tap at 6/14 of VDD (scratch copy, this bench): the search keeps bands 4
   or 5 at tt and ss and 2 or 3 at ff. The lock cycles were 24 and 26 at
   tt, 30 and 29 in band 4 and 29 and 25 in band 5 at ss, and 28 to 29 at
   ff. ss band 4 reached cycle 30 with no margin.
2. Tap at 6/13 of VDD (the product): the search keeps bands 6 or 7 at tt
   and ss and 3 or 4 at ff. Every run of section 5 holds cycle 30.

The ff corner locks at cycle 28 to 29 in every band tried, with the tap at
5/14, 6/14 and 6/13, because C1 on MIM is at its low end there and the
upward kick is the weaker one. It holds the row by one or two cycles.

5. Result
=========

The bench's figures with the tap at 6/13 (bench loop at tt, ss and ff,
``signoff sim``, the work that became commit 28079f2, extracted ring,
schematic of the rest, every kept band with its full set of runs) are given
in the following table. The preset was 0.799, 0.767 and 0.831 V at tt, ss
and ff.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - tt band 6
     - tt band 7
     - ss band 6
     - ss band 7
   * - VCTRL at 700 MHz
     - 0.7812 V
     - 0.8014 V
     - 0.7576 V
     - 0.7826 V
   * - Lock cycle, settling runs, late and early
     - 22, 23
     - 21, 22
     - 27, 23
     - 24, 23
   * - a of the model at the lock point
     - 0.306
     - 0.321
     - 0.292
     - 0.305
   * - Power and VBP ripple, held check run
     - 11.23 mW, 19.55 mV
     - 10.79 mW, 19.15 mV
     - 10.69 mW, 20.49 mV
     - 10.25 mW, 22.52 mV
   * - Kick margin
     - 0.154 V
     - 0.140 V
     - 0.164 V
     - 0.178 V
   * - Model and settling runs against the whole runs
     - 13.5%, 5.8%
     - 14.4%, 6.4%
     - 12.0%, 3.0%
     - 12.5%, 3.5%

At ff the settling runs locked at cycles 28 and 29 in band 3 (VCTRL
0.7926 V) and 29 and 29 in band 4 (0.8472 V). That run passed the bench's
110 minutes on a machine loaded with the other corners before its whole and
check runs ended. The same runs gave the bench's CPU time as 9743 s at tt
and 8973 s at ss, twice the bench of one band.

The bench now runs the whole and check runs in one band a corner, and the
late and early check runs stop after three edges. Run so at ff (bench loop,
``signoff sim``, three decks at once, the work that became commit c5300d2),
it took 7686 CPU s and 3078 s of wall. Band 3 gave lock at cycles 28 and 29,
the model within 10.8% and the settling runs within 6.3% of the whole runs,
a check correction of 0.088 ns against at least 0.047, 12.07 mW and a VBP
ripple of 20.86 mV in the held run, over the project's 20 mV row, which
band 5 met at 15.78 mV at the old tap (sign-off run of .ci/run on 6b8b9bd).
Band 4 locked at cycles 29 and 29 with a kick margin of 0.139 V. The same
bench at tt took 5379 CPU s and 2173 s of wall, with the figures of band 6
and band 7 above. Both were measured while other simulations shared the
machine. On an otherwise idle machine the bench took 3779 CPU s and 1338 s
of wall at ff and 2547 CPU s and 875 s at tt (commit 23b982f), and 3506 CPU
s and 1043 s at ff once its whole pair and check chain started from the
lock point (commit 7e52c42), with the same figures (CI time note, section
3).

With the tap at 6/13 the model bench (schematic of the rest, extracted
ring, same work, ``signoff sim`` at tt, ss and ff) gave cold starts of 6.65, 8.21 and 7.25 us and relocks of
0.76, 0.84 and 0.72 us at tt, ss and ff, no lock point outside its window,
and bandwidth and peaking unchanged (fref/12.65, 12.34 and 14.10 at the
high end, 2.20 dB at ss). The kick bench gave margins of 0.188, 0.234 and
0.156 V, and biasgen_startup settled in 143.5, 269.5 and 79.2 ns, against
320 ns. d2s_range now reads VBN at lpf's own preset and halves its last
10 mV step four times, because ss band 0 stops within 2 mV of its 1.10 V
row (1.1017 V).
