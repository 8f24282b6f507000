=====================================================
ring and d2s: tuning points that do not count
=====================================================

1. Failure
==========

The tuning bench starts every point from its own operating point at rest,
kicks one ring output with 60 fC, and counts a point only where d2s toggles
from below 10% to above 90% of vdd once in every ring cycle. Its first runs
with that rule on the schematic (``signoff sim`` of the tuning bench at tt and
ss) found points at VCTRL = 0.450 V, the bottom of the sweep, that do not
count. They are listed in the following table.

.. table:: Dead points at VCTRL = 0.450 V, schematic, tuning bench

   ======  =====  ===========  ===============  ==============================
   Corner  Band   Ring (mW)    Ring frequency   d2s
   ======  =====  ===========  ===============  ==============================
   tt      4      13.38        none             no edges
   ss      4      14.71        1131 MHz         6 full edges in 14 cycles
   ss      5      16.10        runs             stuck at vdd
   ss      6      17.37        runs             stuck at vdd
   ss      7      18.48        runs             stuck at vdd
   ======  =====  ===========  ===============  ==============================

At tt in band 4 the differential output had decayed to under 1 nV peak to
peak by 4 ns, so the balanced point of the ring is stable there and the ring
does not oscillate at all. The other bands start at every point up to their
stop. At ss the ring runs in every band, but d2s stops following above about
1.1 GHz (band 3 at 1049 MHz still gives one full edge a cycle). Every band
still runs at the next point (0.570 V) and above, up to its stop, so the
sweep has no hole inside a band's range.

2. Effect
=========

Band 7's top at ss is read where d2s still toggles, at 0.570 V (1186 MHz),
which is above the 770 MHz that the range needs. The divider bench takes its
test frequency from the same rule. The bench prints the dead points as
dead_low_points, whose own row allows none.

3. Fix
======

The cause has not been looked into. The ring must start in every band at
0.45 V from rest, and d2s must follow band 7's top and band 0's bottom at
every corner. Both cells are being redesigned. A finer VCTRL grid near the
stop would place band 0's bottom at ff to better than 200 MHz.
