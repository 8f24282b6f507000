===================================================
dutymon: comparator headroom and systematic offset
===================================================

1. Failure
==========

In the first cut of dutymon the comparators had pfet mirror loads of 4/4 and
tails of 4/2. The testbench ``dutymon_offset`` gave trip points of 44.78% and
55.29% at tt on nominal devices, while the ladder taps sat at 44.95% and
54.91% of vdd.

2. Cause
========

The diode of the 4/4 load needed 1.38 V of source-gate voltage at 9 uA, which
left the mirror node at 0.42 V. The input pair ran in triode and the tail at
0.17 V, so the gain was low and each comparator tripped where its output
crossed the threshold of the following inverter rather than at balance. The
rest of the error came from the ladder's switches, whose unequal on resistance
pulled both taps down by up to 0.1% of vdd.

3. Fix
======

The loads were widened to 16/2 (mirror node near 0.75 V) and the tails and
bias diode made 8/1. The inverter after each comparator was made n-heavy (3/0.6)
so that it trips near the balanced level of the mirror output, and the ladder
switches were widened to 24 um (p) and 8 um (n). The nominal trips then read
44.96% to 45.01% and 54.98% to 55.02% at tt, ss and ff.
