==================================================
duty: d2s tail current at the reworked ring's lock
==================================================

1. Failure
==========

With the reworked ring of the trial note, the duty bench read 46.39% at tt
and 46.28% at ff for mismatch sample 1 at 700 MHz, against the
specification's 47 to 53%. The product ring gave 48.9 to 52.5% over the
same 20 samples. The runs by variant in the trial note pointed at the
resized stage but at none of its parts.

2. Cause
========

The mismatch of d2s sets the spread, and the reworked ring's lock point
leaves d2s slower. Sample 1 of the duty bench at tt (extracted trial ring,
vbuf 1.2 times wider, commit 0b8f671) was run again with the mismatch
switched off inside one cell at a time. It is given in the following
table.

.. table:: Sample 1 at 700 MHz and tt, mismatch off in one cell

   ======================  ==========
   Mismatch off in         Duty
   ======================  ==========
   none                    46.35 %
   every cell              50.04 %
   d2s                     50.11 %
   ring                    46.20 %
   biasgen and vbuf        46.32 %
   outbuf                  46.35 %
   ======================  ==========

A device list or size that changes also changes the draw that each device
gets from a seed, and the kit's models are binned by size, so one sample
cannot compare two designs. The spread was therefore measured with a
scratch deck that holds the duty bench's circuit at one band and VCTRL near
700 MHz and reads the duty over four cycles, for seeds 1 to 60 (the scratch
script was not kept). Its figures at tt are given in the following table.

.. table:: Duty at 700 MHz and tt over seeds 1 to 60, scratch deck

   =============  ==============  ==================  ==========  ================
   Ring           Mismatch in     d2s tail            Std. dev.   Range
   =============  ==============  ==================  ==========  ================
   product        every cell      8/0.5 um            1.07 %      47.09 to 53.00 %
   product        d2s, outbuf     8/0.5 um            1.04 %      46.69 to 52.99 %
   trial          every cell      8/0.5 um            1.59 %      46.53 to 54.88 %
   trial          d2s, outbuf     8/0.5 um            1.60 %      46.03 to 55.06 %
   trial          d2s, outbuf     16/0.5 um           0.80 %      48.06 to 52.33 %
   trial          d2s, outbuf     24/0.5 um           0.60 %      48.53 to 51.21 %
   trial          d2s, outbuf     first stage x 2     1.01 %      47.70 to 52.99 %
   =============  ==============  ==================  ==========  ================

The runs with the wider tails ended after 45 and 29 seeds, and the run
with every first-stage device twice as wide after 44. The product ring
locks 700 MHz in band 7 at VCTRL 0.664 V, and the trial ring in band 5
near 0.745 V. VBN follows VCTRL, so d2s's tail carries less current at the
trial's lock point, its mirrored edges slow, and the same current
mismatch moves them further in time. A wider first stage with the same
current lowers the offset but not the slowing, which is why it helps less
than a wider tail alone.

3. Fix
======

d2s's tail is 16/0.5 um instead of 8/0.5 um, so the stage carries about
320 uA at tt. The spread at 700 MHz then falls from 1.60% to 0.80% with the
trial ring, below the product's 1.04%. The pair and the mirrors are
unchanged, so the loading on the ring's outputs is the same.

4. Start of band 4 at ff
========================

With the wider tail, the tuning bench found band 4 stopped at ff and VCTRL
0.45 V, where VBN is 1.044 V (sign-off run of the reworked ring on commit
959ba2c). The ring's kick decayed to a few microvolts within 12 ns, while
bands 3 and 5 started at the same point. Scratch runs of that one point
(tuning deck, 16 ns, extracted ring) are given in the following table.

.. table:: Band 4 at ff and VCTRL 0.45 V, ring output swing after 12 ns

   ==========================================================  ==============
   d2s tail and its gate                                       Swing
   ==========================================================  ==============
   8, 10 or 12 um on VBN                                       2.49 V
   14 or 16 um on VBN                                          none
   16 um on an ideal source at VBN's value                     2.50 V
   16 um behind an ideal 1 Mohm and 10 pF                      2.49 V
   16 um behind 9 kohm of poly and 0.2 pF (pole near 65 MHz)   none
   16 um behind 35 kohm of poly and 0.8 pF (pole near 5 MHz)   2.49 V
   ==========================================================  ==============

The tail's drain follows the ring's common mode, and through the tail's
gate capacitance it moves VBN, which feeds the ring's tails and vbuf. At
this point the wider tail moves VBN enough to hold the ring at rest. d2s's
tail gate is now taken from VBN through a 0.35/40 um poly resistor and a
20/20 um MIM capacitor, a pole near 5 MHz, above the loop's bandwidth and
far below the ring. The tail's DC current is unchanged.
