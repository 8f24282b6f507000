=====================================================
ring: band 4 does not start at the bottom of VCTRL
=====================================================

1. Failure
==========

The tuning bench now starts every point from its own operating point at rest,
kicks one ring output with 60 fC, and counts a point only where d2s toggles
from below 10% to above 90% of vdd. It also fails on a hole, a point that does
not oscillate below one that does. Its first run on the schematic at tt
(``signoff sim`` of the tuning bench) failed on band 4 at VCTRL = 0.450 V. The
points of band 4 are given in the following table.

.. table:: Band 4 at tt, schematic, tuning bench

   ==========  ==========  ===========
   VCTRL (V)   f (MHz)     Ring (mW)
   ==========  ==========  ===========
   0.450       none        13.38
   0.570       1105.6      13.54
   0.690       861.8       8.86
   0.810       585.6       4.95
   0.930       324.1       2.19
   ==========  ==========  ===========

At 0.450 V the differential output had decayed to under 1 nV peak to peak by
4 ns, so the balanced point of the ring is stable there and the ring does not
oscillate at all. Bands 0 to 3 and 5 to 7 start at every point up to their
stop. Without the hole rule band 4's top would read 1105.6 MHz (at 0.570 V),
below band 3's 1220.6 MHz, and every row of the bench would still pass.

2. Cause and fix
================

The cause has not been looked into. The ring is being redesigned, and the
redesign must start in every band at VCTRL = 0.45 V from rest. Until then the
tuning bench fails at tt, and its rows are judged on nothing.
