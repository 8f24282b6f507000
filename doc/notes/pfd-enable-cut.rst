==========================================
pfd: enable cut in the output stage
==========================================

1. Failure
==========

With the reference stopped, the last DN pulse was 2.12 ns wide at ss
(pfd testbench through signoff at ss, schematic), over the 2 ns of the
holdover entry budget (sbpll architecture, Section 5). At tt it was
1.88 ns and at ff 1.40 ns.

2. Cause
========

Hold rises 1.87 ns after the fb edge at ss, and DN then had to wait for
the core's and2b, the phase detector's own enable gate, the reset of both
flip-flops and the output stages. In a scratch run of the stopped-reference
case at tt (schematic), DN fell 613 ps after hold. The hold threshold
cannot move earlier, because a locked DN pulse at ss is already 1.14 ns
wide.

3. Fix
======

The first stage of each output driver is now a nand2 of the flip-flop
output and en, built from transistors. While en is low it forces up and dn
low and upb and dnb high, two stages after the and2b. The stage output
still feeds both the pass-gate path and the inverter path, so the
complementary outputs keep their crossing (0.81 V and 0.96 V for the rise
and fall of up against upb at tt, 0.82 V and 0.96 V before, scratch runs,
schematic). en also still holds both flip-flops in reset.

The stage sizes are given in the following table.

==================  ========  ===============================================
Device              W (um)    Reason
==================  ========  ===============================================
pfet, q input       2         Same pull-up as the inverters that follow
pfet, en input      2         Sets the speed of the cut
nfet, q input       1.2       Keeps the load on the flip-flop output low
nfet, en input      3         Foot of the stack, brings the pull-down back
==================  ========  ===============================================

A first draft with 2 um for both stack devices cut DN as fast, but it
loaded the flip-flop output and the stage output enough to widen the reset
pulse from 456 ps to 489 ps at tt and from 643 ps to 681 ps at ss (pfd
testbench through signoff, schematic). With the sizes above, the scratch
run at tt gave 435 ps from hold to the fall of DN, and the reset pulse came
back within 2 ps of its old width at every corner.

4. Results
==========

The figures below are from the pfd testbench through signoff at each
corner (schematic), before and after the change.

============================  =======  =======  =======  =======  =======  =======
Figure                        tt       tt       ss       ss       ff       ff
                              before   after    before   after    before   after
============================  =======  =======  =======  =======  =======  =======
DN at holdover entry (ns)     1.884    1.698    2.117    1.850    1.402    1.264
hold after fb edge (ns)       1.707    1.707    1.871    1.871    1.278    1.278
reset delay, UP (ps)          456.2    456.8    642.6    643.9    338.5    338.9
reset delay, DN (ps)          471.5    472.3    662.6    664.0    352.2    352.6
static offset (ps)            63.7     60.0     77.6     78.1     39.1     35.0
cp1 gain (fC/ns)              5.92     6.07     5.98     6.02     8.71     8.56
dead zone (ps)                10       20       0        5        20       20
early edge (ps)               -225     -225     -275     -225     -175     -175
late edge (ps)                275      275      275      275      225      225
wrong flags                   0        0        0        0        0        0
UP or DN peak, en low (mV)    0.68     0.68     0.57     0.57     0.71     0.71
============================  =======  =======  =======  =======  =======  =======

The window edges are the midpoints of 50 ps steps and the dead zone is the
largest tested phase error whose charge departs by more than 30% from the
fitted slope, so a shift of one step in either is within the resolution of
the testbench.

5. Open
=======

UP and DN now rise and fall about 9 ps later after their clock edges at tt
(scratch run, schematic), because the nand2 loads the flip-flop output more
than the inverter did. The lock window moves inward by the same amount,
which took the early edge at ss across one 50 ps step.

The static offset at ss grew by 0.5 ps (77.6 ps to 78.1 ps), while it fell
at tt and ff. The skew of the stage across corners was not examined further.
