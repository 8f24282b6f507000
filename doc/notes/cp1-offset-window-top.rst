=================================================
cp1: static offset at the top of the lock window
=================================================

1. Failure
==========

The pfd testbench through signoff (schematic) gave a static offset of
-110 ps at ff in band 0 at VCTRL = 0.89 V, the top of the lock window. The
other points stayed between -46 ps and 46 ps. In band 0 at the top of the
window cp1 carries its smallest current (0.72 uA at ff), so a fixed charge
at zero phase error gives the largest offset there.

2. Cause
========

The charge at zero phase error was split by runs of that point alone (the
testbench's static offset runs at ff, band 0, 0.89 V, sign-off header and
start-up options, schematic, after the change of the note "cp1: x rising
at the bottom of the VCTRL range", which had taken the point to -93 ps and
-0.067 fC).

- Dump node. The keeper held dump 4.3 mV below VCTRL. Each switch node
  swings between dump and out, so it shares that difference with C1 on
  every pulse. With dump tied to a copy of VCTRL the charge fell to
  -0.041 fC and the offset to -58 ps, so the keeper accounted for about
  35 ps.
- Up and dn currents. dn was 3.0% to 3.7% below up between 0.87 V and
  0.93 V (DC run by hand of cp1 beside biasgen and vbuf), worth about
  -11 ps over the 345 ps that both pumps are on.
- Pulse widths. The phase detector's up pulse was 5 ps longer than its dn
  pulse at zero phase error (350 ps against 345 ps), worth -5 ps.
- The rest, about -40 ps, is charge from the switches themselves.

The keeper's offset follows the difference of its two input drains. The
VCTRL-side input drains into the mirror diode (0.61 V at ff and 0.90 V),
while the dump-side input drains into dump. The offset crosses zero near
VCTRL = 0.63 V and reaches -4.8 mV at 0.90 V and -8.3 mV at 0.99 V. The
keeper tail also runs short of headroom there.

3. Attempts
===========

The dump offset at 0.90 V in band 0 and at 0.45 V in band 7 is given in the
following table (DC runs by hand at ff and ss as above, in mV).

=====================================================  ===========  ============
Keeper                                                 ff, 0.90 V   ss, band 7,
                                                                    0.45 V
=====================================================  ===========  ============
tail 2 units, pair 64/0.5 um, mirror 4/4 um            -4.8         4.9
cascoded mirror (8/0.5 um cascodes on vcn)             -4.5
pair at L = 1 um (128/1 um)                            -4.3
pair at L = 2 um (128/2 um)                            -6.5
tail 4 units                                           -3.8
tail 4 units, pair 128/0.5 um                          -3.4
tail 8 units, pair 256/0.5 um                          -2.4         51
tail 8 units, pair 256/0.5 um, mirror 8/4 um           -3.0         9.2
tail 8 units, pair 256/0.5 um, mirror 16/4 um          -3.5         4.9
=====================================================  ===========  ============

With the tail at 8 units the mirror of 4/4 um left its triode edge at the
bottom of the range in band 7, where the tail carries the most current.
The 8/4 um mirror was taken. Its static offset at the failing point was
-81 ps in the same runs (-76 ps with the 4/4 um mirror).

Cascodes at L = 1 um in both of cp1's mirrors took the dn-up mismatch at
0.90 V from -3.4% to -2.4%, but x fell to 0.0026 in band 7 at 0.45 V,
below the pump_x_low row, and they were dropped.

4. Results
==========

The following table gives the figures with the 8-unit keeper (pfd and pump
testbenches through signoff, schematic).

==========================  ============  ============  ============
Figure                      tt            ss            ff
==========================  ============  ============  ============
static_offset               -33 ps        22 ps         -81 ps
cp2_charge                  2.0 fC        -9.1 fC       2.5 fC
x_min to x_max              0.00315 to    0.00309 to    0.00318 to
                            0.00337       0.00339       0.00338
pump power in band 7        2.24 mW       2.14 mW       2.81 mW
==========================  ============  ============  ============

Before the keeper change the static offset was -38 ps, 21 ps and -93 ps
and the pump power 2.18 mW, 2.08 mW and 2.75 mW. The static offset still
rests on about -40 ps of switch charge and -16 ps of current and pulse
width mismatch at ff, which were not mended.
