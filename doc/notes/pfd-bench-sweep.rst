===============================================
pfd testbench: reference load and run length
===============================================

1. Reference load
=================

The three flip-flops that sample early, late and hold hung on the same
buffer as the phase detector's ref input, while fb drove only the phase
detector and the lock detector. ref therefore reached the phase detector
10.6 ps after fb for the same source edge (scratch run of the testbench
with the sign-off header, tt, schematic), and at zero phase error the dn
pulse was 15.3 ps longer than the up pulse (457.0 ps against 472.3 ps, pfd
testbench through signoff at tt, schematic). This is part of the testbench,
not of the design, and it entered the static offset directly. The sampling
flip-flops now hang on a buffer of their own. ref then arrives 3.6 ps ahead
of fb, because fb also drives the lock detector's hold delay, and the up
pulse is 7.8 ps longer than the dn pulse (468.0 ps against 460.2 ps, pfd
testbench through signoff at tt).

2. Run length
=============

With the static offset swept over VCTRL in bands 0 and 7 (twelve more
transient runs), the testbench no longer finished within signoff's 30
minutes at tt or ss. The charge sweep and the offset sweep now use a 10 ns
reference period with 20 ns runs, and cp2's idle current is taken over the
5 ns before the second edge. The window, stopped-reference and enable runs
keep the 40 ns period. The whole testbench then took about 16 minutes at
tt through signoff, on a machine with a load average near 11 on 8 cores.

3. Lost sweep points
====================

In the first version of the offset sweep the points ran at the deck's
VCTRL of 0.75 V instead of their own. The VCTRL values were vectors made by let in the plot of
the previous transient, so they were gone once the next transient made its
own plot, and alter received an empty value. The values are now made in
the constant plot and copied into a variable before each run, and each run
records the VCTRL it held.
