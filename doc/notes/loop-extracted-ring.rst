==============================================
Loop gains on the extracted ring
==============================================

1. What the drawn ring changed
==============================

The drawn ring carries 59 to 73 fF of wiring on each stage output, where
the schematic had an estimated 6 fF, so it runs at 0.77 to 0.79 of the
bare schematic (ringosc bench, ``signoff/ring.toml``, tt, ss and ff). Band
7's top falls from 1164 to 892 MHz at ss, and 700 MHz now lies in band 7
at VCTRL 0.66 V at tt and 0.61 V at ss, near the floor of the window. The
ring's gain from VCTRL is steepest there, so the integral gain b rises
while the proportional gain a, which follows the gain from VBP, does not.

The model bench on the extracted ring (sign-off run of commit 168b7b5,
``signoff run signoff/sbpll.toml``) gives the following figures, against
those of the schematic ring on commit 62ff36f.

.. table:: Model rows before and after the drawn ring

   ===========================  ==============  ==============  ==============
   Figure                       tt              ss              ff
   ===========================  ==============  ==============  ==============
   fref/BW, schematic           13.7 to 19.3    13.7 to 24.5    17.1 to 39.9
   fref/BW, extracted           13.6 to 18.2    14.8 to 23.2    16.1 to 43.7
   Peaking, schematic           1.74 dB         1.61 dB         2.29 dB
   Peaking, extracted           2.12 dB         2.30 dB         2.64 dB
   Cold start, extracted        7.65 us         7.45 us         7.01 us
   Relock, extracted            0.80 us         0.88 us         0.76 us
   ===========================  ==============  ==============  ==============

The worst peaking is at band 7, N = 28 at tt and ff (a = 0.249, b = 0.029
at tt) and at band 4, N = 28 near the floor at ss.

2. Attempts
===========

The loop has three levers without a change to the ring: y (cp2's yr), C1
and the VBP pole. Each was tried against the extracted ring.

1. yr from 0.35 to 0.37 and C1 from five to six MIM units (17.3 pF),
   simulated on commit 6d97ea5 of a side branch with ``signoff sim`` of
   the model and pump benches at tt, ss and ff. The peaking falls to
   1.76, 1.92 and 2.20 dB with fref/13.5 to fref/43.8 and cold starts of
   7.85 to 8.53 us, but y reaches 0.411 at ss over the pump bench's
   bands and VCTRL points, over the project's 0.40 row, and the pumps
   draw 2.93 mW at ff against 3 mW. The change was not kept.
2. C1 alone, on the model fitted at each corner by the run above. Six
   units leave 2.02 dB at ss. Seven units give 1.65, 1.80 and 2.08 dB,
   but the model's lock from a 3 ns step at N = 28 moves to cycle 30 at
   ss and 31 at ff, past the lock row.
3. The VBP pole, on the same fits. Halving or removing tau_VBP (384 ps at
   tt) changes no figure, because the pole is gone within a reference
   period.

The loop keeps yr = 0.35 and five C1 units, and the peaking row stays
pending.

3. The ring's wiring
====================

A side branch (h-layout2, commit 7843dfc) cut the stage outputs' load by a
fifth, to 48 fF (60 fF on stage 4), by covering only part of each device
strip with first metal, narrowing straps and tracks and spreading the output
columns. drc, lvs, pex and the ringosc rows pass there, and band 7's top at
ss rises only from 892 to 927 MHz, because the devices' own capacitance
dominates each node. The shortened strips add local-interconnect resistance
that the capacitance-only extraction does not see, so that gain is an upper
bound, and the branch was not merged. The speed that moves 700 MHz up in
band 7's window has to come from the ring's devices and bands, not from its
wiring.
