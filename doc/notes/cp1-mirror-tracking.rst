==============================================
cp1: up and dn currents drifting with VCTRL
==============================================

1. Failure
==========

The dn source passes one PMOS mirror and the up sink passes a PMOS mirror
and then an NMOS mirror. Each copy works at a drain voltage near VCTRL while
its diode works at its own gate voltage, so channel-length modulation moved
the two currents apart as VCTRL moved. The mismatch, (dn - up) over the
mean of bands 0, 4 and 7, is given in the following table (pump testbench
deck with the sign-off header, run by hand, schematic).

=========  ===============  ===============  ===============
VCTRL      tt               ss               ff
=========  ===============  ===============  ===============
0.45 V     +1.9 to +2.5%    +2.9 to +3.6%    +0.8 to +1.6%
VDD-0.75   -11.3 to -9.2%   -5.3 to -3.3%    -16.7 to -14.0%
=========  ===============  ===============  ===============

2. Fix
======

Every mirror is cascoded in the low-voltage form. The PMOS diode, the dn
source and the copy to the sink mirror share one cascode gate (vcp), and
the NMOS diode and the up sink share another (vcn). Each bias is a diode
at a third of a unit, fed by one unit of current from the other mirror, so
the mirror devices keep about one saturation voltage across them. The up
sink keeps its cascode in saturation down to VCTRL = 0.45 V because the
NMOS diode sits near 0.65 V and the bias puts the sink's drain near 80 mV.

After the change the mismatch is as follows (same deck and runs).

=========  ===============  ===============  ===============
VCTRL      tt               ss               ff
=========  ===============  ===============  ===============
0.45 V     +0.8%            +1.8 to +1.9%    -0.4 to 0.0%
VDD-1.0    -0.9 to -0.5%    +0.9 to +1.0%    -3.5 to -2.6%
VDD-0.75   -2.6 to -2.1%    +0.5 to +0.6%    -7.1 to -5.8%
=========  ===============  ===============  ===============

The VDD-1.0 line gives the testbench point nearest the top of the lock
window (0.81 V, 0.76 V and 0.86 V). Above it the mismatch still grows at
ff, to -7.1% at 1.14 V, and the cause was not examined. The pump testbench
through signoff gives the same largest mismatch over the whole range (2.6%
at tt, 1.9% at ss and 7.1% at ff).

3. Open
=======

x still rises to 0.0039 to 0.0042 at VCTRL = 0.45 V in band 7, over the
0.0037 of the pump_x_high row, as it did before the cascodes. The cause was
not examined.

The cause and its fix are given in the note "cp1: x rising at the bottom of
the VCTRL range".
