===============================================
d2s: edge asymmetry of the first converter
===============================================

1. Failure
==========

The first cut of d2s shifted the ring outputs down by a pair of nfet source
followers and turned them into one rail-to-rail signal with a complementary
self-biased amplifier (an n pair and a p pair sharing the inputs, with tails
biased from the amplifier's own reference side). The testbench ``duty`` gave the
following duties on the schematic at tt, with the ring stood in for by a
trapezoid from VCTRL (``vlow``) to vdd.

.. table:: Duty of the first cut at tt (hand run of the ``duty`` deck)

   ======  ============  ============
   vlow    400 MHz (%)   700 MHz (%)
   ======  ============  ============
   0.45 V  47.9          44.0
   1.05 V  44.7          41.1
   ======  ============  ============

2. Cause
========

The shifted signals sit between about 0.1 V and 0.85 V, well below the trip of
the complementary amplifier, so its p half did most of the work. Its output
rose 395 ps and fell 246 ps after the crossing of the shifted pair at 700 MHz,
and the duty at the amplifier's output was near 40% whatever the n to p ratio
(2/4 to 8/2 was tried). A second amplifier with swapped inputs, averaged with
the first through two inverters sharing one output, still gave 52% to 54%,
because the two edges it averaged lay 280 ps apart.

3. Fix
======

The amplifier was replaced by a pseudo-differential pair of n-heavy inverters
(18/3.6) whose trip lies near the shifted common mode, followed by a second pair
of inverters. Each pair is tied by a weak cross-coupled inverter pair, which
pulls the two sides to one crossing so that a trip offset moves the rising and
falling edges by equal and opposite amounts. The output inverter is driven from
one side and a dummy of the same size loads the other. With the nominal
devices the hand runs then gave 49.2% to 50.7% at tt, ss and ff for vlow from
0.45 V to 0.95 V at both frequencies.

The first sizes of the new converter (followers of W = 8, inverters of 6/1.2)
spread the duty by 0.70% rms over 20 mismatch samples at tt, mostly at 700 MHz.
Tripling the followers and the first inverter pair brought it to 0.35% rms,
for 0.7 mW more.
