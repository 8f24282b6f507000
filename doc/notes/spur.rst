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
from VBP alone comes from one more run with 50 uA drawn into VBP.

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
  zero-error pulse in both figures. It gives 3% of the deviation at the
  lock offset at tt.
* The net charge of a cycle is taken as one pulse against a steady
  balance. A spike whose charge goes out and comes back within the pulse
  (cp2's spike at zero phase error, cp2 VBP note) has little net charge and
  so little line at f_ref, although it moves VBP by tens of millivolts.
* The ring rests on its balance point in the AC run, so VBP's load is that
  of the held ring, as in the model fit.

The Fourier line of the zero-error current, taken directly from the
waveform, gives -69.6 dBc at tt against -70.9 dBc from the pulse model,
so the pulse's shape changes the figure by less than 2 dB.

3. Results
==========

The figures are given in the following table (bench spur, ``signoff sim
signoff/sbpll.toml spur --corner CORNER``, extracted ring and the schematic
of the rest).

=================================  ===========
Figure                             tt
=================================  ===========
Band, VCTRL at 700 MHz             7, 0.661 V
Gain from VCTRL                    -1720 MHz/V
Gain from VBP alone                -1731 MHz/V
Impedance of VCTRL at 25 MHz       431 ohm
Impedance of VBP at 25 MHz         256 ohm
cp1 charge at zero error           0.048 fC
cp2 charge at zero error           0.562 fC
Lock offset                        10.4 ps
cp2 charge at the lock offset      -2.43 fC
Spur at zero error                 -70.9 dBc
Spur at the lock offset            -59.1 dBc
ref_dbc                            -59.1 dBc
CPU time                           331 s
=================================  ===========

cp2 sets the spur at every corner. At the lock offset the loop sits where
cp1's charge is zero, and there cp2's larger pulse (y/x near 180) leaves a
net charge that zero phase error does not show.
