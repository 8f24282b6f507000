============================================
cp1: dump node away from VCTRL
============================================

1. Failure
==========

The dump node was held by a half-buffer replica at half a ring unit, with
its pair device at a quarter unit and 1.2 um loads. Its voltage departed
from VCTRL by the amounts in the following table (dump minus VCTRL with
both pumps idle, DC run by hand of cp1 beside biasgen, out held at VCTRL,
sign-off header, schematic).

=========  ==================  ==================
Corner     band 0              band 7
=========  ==================  ==================
tt         +44 to +68 mV       -10 to +50 mV
ss         +40 to +105 mV      -14 to +44 mV
ff         +33 to +54 mV       -15 to +52 mV
=========  ==================  ==================

Each switch node swings between dump and out, so it shares about 5 fF times
that difference with C1 on every pulse. At the top of the lock window cp1
carries about 1 uA, and 0.1 fC is then 100 ps of static offset.

2. Fix
======

The keeper is now a five-transistor amplifier in unity gain from VCTRL,
with a PMOS input pair (64/0.5 um) and a tail of two diode fingers, so it
can take twice the pump current. It only carries the difference of the up
and dn currents, and the whole current of one pump while the other is
steered to out. The replica's half-unit current (50 to 200 uA) is gone,
which took cp1 and cp2 in band 7 from 4.12 mW to 3.99 mW at tt (pump
testbench deck with the sign-off header, schematic).

The dump error from 0.45 V to 0.90 V is now 2.3 to -5.2 mV at ff, 3.1 to
-4.1 mV at tt and 4.2 to -3.3 mV at ss in band 0, and at most 6.5 mV in
band 7 (same DC runs). A first sizing with a 32/1 um pair and a one-finger
tail lost its tail headroom at ff and reached -12 mV (band 0) and -18 mV
(band 7) at 0.90 V. The pfd testbench through signoff at ff then gave a
static offset of -105 ps in band 0 at 0.89 V, and the resizing followed.

3. Results
==========

With the keeper, the cascoded mirrors of the note on cp1's mirror tracking
and the testbench's own reference buffer, the static offset is as given
in the following table (pfd testbench through signoff, schematic, in ps).
Before these changes it was 60 ps at tt, 78 ps at ss and 35 ps at ff in
band 4, and 120 ps at ss once x was halved.

==========================  ========  ========  ========
Point                       tt        ss        ff
==========================  ========  ========  ========
band 4, 0.75 V              5.3       25.6      5.1
band 0, 0.45 V              10.0      26.2      -1.1
band 0, middle of window    1.3       20.0      -7.1
band 0, top of window       -27.2     12.9      -74.1
band 7, 0.45 V              14.0      27.3      6.8
band 7, middle of window    14.9      26.0      9.3
band 7, top of window       7.2       28.0      -16.9
==========================  ========  ========  ========

The top of the window is VDD - 1.0 V (0.80 V, 0.71 V and 0.89 V). In
band 0 at the top of the window cp1 carries its smallest current, so a
given charge at zero phase error gives the largest offset there.

The keeper's tail and input pair were later enlarged to lower its offset at
the top of the lock window, as given in the note "cp1: static offset at the
top of the lock window".
