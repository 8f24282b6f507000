===================================================
core: the kick margin is missed with today's cp2
===================================================

1. Failure
==========

The kick bench (``signoff sim signoff/sbpll.toml kick --corner tt``,
schematic) holds each band at the lock point 9% below the lowest target
that the search can give it, turns cp2's DN on and then raises VBP alone
until d2s stops toggling. With the preset at 0.60 V, bands 4 to 7 serve no
target at or below 700 MHz at tt, and bands 0 and 1 gave the results in
the following table.

=====  ==============  ======  =========  ==========  ========
Band   Lowest target   VCTRL   Kick       Stop (VBP)  Margin
=====  ==============  ======  =========  ==========  ========
0      400.0 MHz       0.715   0.276 V    0.920 V     -0.063 V
1      525.4 MHz       0.680   0.293 V    0.927 V     -0.047 V
=====  ==============  ======  =========  ==========  ========

Two causes add up. cp2 still carries y = 0.58, sized for the first ring,
so its kick is 0.28 to 0.29 V where the loop plan asks for about 0.1 V.
And d2s stops toggling at VBP = 0.92 V, while the ring itself still runs
with more than 1 V of differential swing there.

2. Fix
======

Not fixed inside the core. The kick must fall from 0.276 V to about
0.096 V at band 0's point, so cp2's current there must fall to 0.35 of
today's. The tuning bench gives G of about 2.8 /V there (tt), so the
smaller kick still gives a = G k = 0.27, and it leaves a margin of 0.11 V
at tt with today's d2s. cp2's band fingers must also follow the ring's new
base of 2.5 units with fingers of 0.75, 1.5 and 3 units, or y changes from
band to band. The ff corner still needs d2s to toggle above VBP = 0.90 V,
as the loop plan's review found.
