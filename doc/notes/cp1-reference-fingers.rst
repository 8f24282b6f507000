================================================
cp1: x rising at the bottom of the VCTRL range
================================================

1. Failure
==========

x rose towards the bottom of the usable VCTRL range, most in band 0. The
pump testbench through signoff (schematic) gave the following figures.

=========  ==============  ==============  ==============
Corner     x at 0.45 V     x, middle       x at VDD-0.75
=========  ==============  ==============  ==============
tt         0.0038          0.0034          0.0031
ss         0.0041          0.0034          0.0031
ff         0.0038          0.0035          0.0031
=========  ==============  ==============  ==============

The figures are for band 0. x_max missed the pump_x_high row at tt and ss.

The reference's tail copy was built of narrow fingers (1.29 um in the base,
0.77 um to 1.03 um in the band fingers), while vbuf's tail and the ring's
are built of 6 um and 7.2 um fingers. Tail copies were placed beside vbuf in
band 0 with their drains held at vbuf's tail node, so that only their
fingers differed (DC sweep of VCTRL run by hand with the sign-off header
and start-up options, schematic). Scaled to vbuf's width, a copy of two
1.29 um fingers carried 12% less current than vbuf at VCTRL = 0.45 V and
23% less at 1.10 V, where the tail's overdrive is smallest (tt). A single
6 um finger stayed within 0.1% of vbuf at tt, 0.8% at ss and 1.0% at ff,
and copies of 4 um fingers were 3% to 10% low.

2. Fix
======

The reference is now a quarter of a ring stage. Its tail is one 6 um finger
of the ring's base with band fingers of 1.8, 3.6 and 7.2 um. Its pair device
copy has band fingers like vbuf's, at twice vbuf's density, which holds its
tail's drain near vbuf's although the mirror diode keeps the copy's drain
above VCTRL at the bottom of the range. With the pair copy at vbuf's own
density, x still rose by 17% at ss in band 0 (DC run by hand without
signoff's start-up options).

Every mirror device is built from units of two 4 um fingers, so that each
copy has exactly its diode's fingers. The PMOS diode has 76 units, so that
x stays at its former middle. The dn source is
one unit, the copy into the NMOS mirror 8 units, and the keeper tail 2 units.
The NMOS diode has 8 units and the up sink one.

The cascode bias diode MBp was fed from the NMOS mirror. With the wider
diodes, signoff's op at ff and VCTRL = 1.14 V settled in a second state
with pr at 0 V, vcp at 1.33 V and no dn current, which halved x_min to
0.0016. MBp now takes its current from a 0.42/0.5 um device on vbn.

The attempts are listed in the following table (x over bands 0, 4 and 7 and
the usable VCTRL range, and the largest up-dn mismatch, pump testbench
deck run by hand, schematic). These runs lacked signoff's start-up options
(ngbehavior=hsa). Without them the models also gave a single-finger device
10% more current (PMOS) or 3% less (NMOS) than a finger of a wide device,
which the mismatch column shows. With the options set, as in every
sign-off run, single and multiple fingers of one width match exactly.

==================================================  ========  ==================  ==========
Attempt                                             Corner    x                   Mismatch
==================================================  ========  ==================  ==========
6 um tail finger, single-finger copies              tt        0.00307 to 0.00349  13.7%
units of two 2 um fingers                           tt        0.00317 to 0.00370  16.2%
units of two 4 um fingers                           tt        0.00314 to 0.00357  3.0%
units of two 4 um fingers                           ss        0.00316 to 0.00397  1.4%
pair copy at twice vbuf's density                   ss        0.00316 to 0.00339  1.4%
==================================================  ========  ==================  ==========

An NMOS of 2 um fingers at L = 1 um does not load in the models (negative
Dsub), so the NMOS units keep 4 um fingers.

3. Results
==========

The following table gives the pump rows before and after the change (pump
testbench through signoff, schematic).

==========================  ==============  ==============  ==============
Figure                      tt              ss              ff
==========================  ==============  ==============  ==============
x_min, before               0.00294         0.00297         0.00299
x_max, before               0.00376         0.00411         0.00378
x_min, after                0.00315         0.00309         0.00318
x_max, after                0.00337         0.00339         0.00338
x in band 4, middle, after  0.00326         0.00324         0.00329
cp1 mismatch, after         2.9%            1.6%            6.1%
power, before               1.97 mW         1.88 mW         2.50 mW
power, after                2.18 mW         2.08 mW         2.75 mW
==========================  ==============  ==============  ==============

The power rises because the reference now carries a quarter of ID rather
than a tenth.

The pfd testbench through signoff (schematic) gave a static offset of
-38 ps at tt, 21 ps at ss and -93 ps at ff after the change, each at its
worst point, and a cp2 charge of 2.0 fC, -9.1 fC and 2.5 fC.
