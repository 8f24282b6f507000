==================================================
cp1: pump ratio falling with band and with current
==================================================

1. Failure
==========

With biasgen and vbuf biasing the pumps, x (cp1 current over the ring
stage current ID) fell from 0.0074 at VCTRL = 0.93 V to 0.0030 at 0.45 V in
band 4, and from 0.0071 in band 0 to 0.0045 in band 7 at 0.69 V (pump
testbench at tt, schematic). The reference device carries 0.13 ID, up to
480 uA at the low end of VCTRL, and its mirror diode (32/4 um) then needed
more than 1.1 V. Its drain fell below 0.65 V and the reference left
saturation, so it no longer scaled with the ring's tail.

2. Fix
======

The reference is now a half-buffer replica at 0.215 of a ring stage. Its
tail copy has the ring's band fingers and its pair device copy, with the
gate at VDD, holds the tail's drain near the replica's own. The mirror
diode was widened to 216/1 um (27 fingers) and the sink mirror to 108/1 um,
so the reference stays in saturation down to VCTRL = 0.45 V. The division
by 27 rather than 32 makes up for the reference running about 15% below
the replica's current density (pump testbench at tt, schematic).

After the change x stays within 2% between bands 0, 4 and 7 at every VCTRL
point, and within 5% of 0.0067 from 0.57 V to 1.05 V. At 0.45 V it rises to
0.0074 to 0.0076.
