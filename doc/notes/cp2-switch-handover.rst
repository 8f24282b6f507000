==============================================
cp2: charge on VBP at zero phase error
==============================================

1. Failure
==========

In the first transistor loop VBP jumped by 50 to 60 mV each reference
cycle at zero phase error (sbpll design review, L-3). cp2 was driven
alone from kit inverters, with identical up and dn edges, in band 4 at
VCTRL = 0.75 V, biased by biasgen and vbuf (scratch testbench with the
sign-off header at tt, schematic). It put 6.6 fC on VBP each cycle with
equal pulses.

Each arm is a steering pair on a common tail node. The phase detector's
complementary outputs cross near mid supply, where both switches of a pair
are almost off, so each tail node falls towards ground at both edges of a
pulse. During those gaps out loses the dn arm's current, because the up
arm has not yet taken its place, and the tail nodes are recharged through
whichever switch turns on next. Dummy switches (half width, drain and source
on out or dump, gates on the complementary signal) raised the charge to
11.1 fC in the same testbench and were dropped.

2. Fix
======

Each of the four switch gates now has its own inverter, all alike, with a
strong pull-up (4 um) and a weak pull-down (0.42 um). Each pair then makes
before it breaks, its tail node stays up through the crossing, and the
share of the tail current that reaches out depends only on the difference
of the two gates. Since the arms see complementary differences, their
currents into out add to one tail current throughout the edge. The same
testbench gave 2.5 fC.

All tail and load widths of cp2 are now written as a ring width times the
parameter yr, so y is changed by one edit of yr at the top of the sheet.

3. Results
==========

The charge per cycle at zero phase error is given in the following table
(pfd testbench through signoff, schematic). Band 4 is at VCTRL = 0.75 V,
and bands 0 and 7 are swept from 0.45 V to VDD - 1.0 V.

==============================  ========  ========  ========
Point                           tt        ss        ff
==============================  ========  ========  ========
band 4                          0.34      -1.18     2.30
band 0, worst over VCTRL        0.73      -4.79     2.82
band 7, 0.45 V                  -31.8     -52.1     -14.9
band 7, middle of the window    -2.50     -18.1     0.66
band 7, top of the window       0.17      -3.27     2.06
==============================  ========  ========  ========

The figures are in fC. The window runs from 0.45 V to 0.80 V at tt, 0.71 V
at ss and 0.89 V at ff.

4. Open
=======

In band 7 at VCTRL = 0.45 V cp2's tails run out of headroom. VBP sits at
0.49 V at tt, the tail nodes at 0.17 to 0.18 V, and the tails are in the
triode region. The up and dn tails then carry 732 uA and 715 uA, dump sits
21 mV above out, and cp2 sends 112 uA of idle current into VBP (DC run by
hand, tt, schematic). Each pulse swaps the two tails between out and dump,
so their difference reaches VBP. With identical drive in that point the
charge is -29.9 fC at y = 0.56, -20.7 fC at y = 0.35 and -17.0 fC at
y = 0.25 (scratch testbench, tt). Wider switches made it worse (-75 fC at
16 um), because the tails then drew more current than the loads could
give. The cp2_charge row is missed there, and at ss also in the middle of
the window.
