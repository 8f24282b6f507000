=====================================
Reference spur from the pump ripple
=====================================

1. Method
=========

The spur bench (``python3 -m sbpll.spur``, bench ``spur``) works out the
reference spur of the locked loop at 700 MHz, N = 28, from the charge that
the pumps put on the loop in every reference cycle and the oscillator's own
gain, all measured in the same command at the corner.

The oscillator runs of the loop bench (extracted ring, schematic biasgen,
vbuf, d2s and idle pumps) first find the band and the VCTRL that give
700 MHz. The gain from VCTRL is read from the nearest run of that search
5 to 60 mV from the lock point, with VBP following through vbuf. The gain
from VBP alone comes from one more run with 50 uA driven into VBP.

The pump currents come from a copy of the pfd bench's circuit (kit buffers
on ref and fb, pfd, lockdet, the enable gate, cp1 into C1 held at the lock
point through 1 Mohm, cp2 into vbuf's VBP) with a 40 ns reference. Each
pump's current is taken over the whole period around the second reference
edge. Its pulse is the current less its median, with the area Q and the
width w of a rectangle of the pulse's peak that holds the same absolute
charge. One run has ref and fb together. A second run puts fb 60 ps to the
side where cp1's charge at zero points, and the lock offset is the phase
error at which cp1's charge, interpolated between the two, is zero. cp2's
charge and width are interpolated to the same point. An AC run at 25 MHz
gives the impedance of VCTRL (C1 and the gates on it) and of VBP (vbuf's
1/gm, cp2 and the ring's gates, with one ring stage held as in the model
fit).

The spur follows from narrowband FM, with each pump's pulse train as a
line at f_ref of twice its charge rate:

.. code-block:: text

   I1   = 2 Q f_ref sinc(f_ref w)
   V    = I1 |Z(f_ref)|
   beta = (|K_VCTRL| V_VCTRL + |K_VBP| V_VBP) / f_ref
   spur = 20 log10(beta / 2)

The bench prints the spur with both pumps' charge at zero phase error and
with cp2's charge at the lock offset, and ref_dbc is the worse of the two.

2. Assumptions
==============

The estimate rests on the following assumptions.

* Each node is taken at its impedance at f_ref alone, so harmonics of the
  ripple are left out, and the loop's own response at f_ref is left out.
* The two paths add in magnitude, which is their worst phase.
* In lock cp1's net charge only balances C1's leakage, so cp1 keeps its
  zero-error pulse in both figures. It gives 3 to 4% of the deviation at
  the lock offset.
* The net charge of a cycle is taken as one pulse against a steady
  balance. A spike whose charge goes out and comes back within the pulse
  (the note "cp2: VBP disturbance at zero phase error") has little net charge and
  so little line at f_ref, although it moves VBP by tens of millivolts.
* The ring rests on its balance point in the AC run, so VBP's load is that
  of the held ring, as in the model fit.

The Fourier line of the zero-error current, taken directly from the
waveform (direct_zero_dbc), gives -69.6, -76.4 and -68.3 dBc at tt, ss
and ff against -70.9, -79.3 and -69.1 dBc from the pulse model, so the
pulse's shape moves the figure by up to 2.9 dB. No run sits exactly at the
lock offset, so the direct figure is not given there.

3. Results
==========

The figures are given in the following table (bench spur, ``signoff sim
signoff/sbpll.toml spur --corner CORNER`` on commit a6696f9, extracted ring
and the schematic of the rest).

=================================  ===========  ===========  ===========
Figure                             tt           ss           ff
=================================  ===========  ===========  ===========
Band, VCTRL at 700 MHz             7, 0.661 V   7, 0.605 V   7, 0.783 V
Gain from VCTRL                    -1720 MHz/V  -1271 MHz/V  -1642 MHz/V
Gain from VBP alone                -1731 MHz/V  -1294 MHz/V  -1648 MHz/V
Impedance of VCTRL at 25 MHz       431 ohm      386 ohm      485 ohm
Impedance of VBP at 25 MHz         256 ohm      283 ohm      254 ohm
cp1 charge at zero error           0.048 fC     0.107 fC     0.033 fC
cp2 charge at zero error           0.562 fC     0.154 fC     0.774 fC
Lock offset                        10.4 ps      21.7 ps      7.8 ps
cp2 charge at the lock offset      -2.43 fC     -5.12 fC     -1.58 fC
Spur at zero error                 -70.9 dBc    -79.3 dBc    -69.1 dBc
Spur at the lock offset            -59.1 dBc    -54.3 dBc    -63.3 dBc
ref_dbc                            -59.1 dBc    -54.3 dBc    -63.3 dBc
CPU time                           331 s        291 s        364 s
=================================  ===========  ===========  ===========

The worst corner is ss at -54.3 dBc, 19 dB inside the specification's
-35 dBc. cp2 sets the spur at every corner. At the lock offset the loop
sits where cp1's charge is zero, and there cp2's larger current (y/x near
180) leaves a net charge that zero phase error does not show, so the spur
at the lock offset is 6 to 25 dB above the one at zero error. A bench that
took the zero-error charge alone would have understated the spur by that
much.

Each corner took 8 to 9 oscillator runs and three short runs, the longest
53 CPU s, and about 8 minutes of wall time two runs at a time on a shared
machine. The bench was not run at the crossings of the corners.
