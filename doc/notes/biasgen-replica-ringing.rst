=====================================================
biasgen: the rebuilt replica loop rang without help
=====================================================

1. Failure
==========

The replica amplifier was rebuilt with its tail mirrored from VBN and an
output PFET that feeds a diode-connected quarter tail unit, which makes
VBN. In a scratch transient of biasgen and vbuf at VCTRL = 0.60 V in band
0 (schematic, 1 pF on VBN), VBN oscillated by 132 mV peak to peak at tt,
119 mV at ss and 139 mV at ff. The amplifier output and the VBN diode node
set two poles of similar frequency.

2. Fix
======

A MIM capacitor of 12 by 12 um (about 0.3 pF) from the amplifier output to
VDD makes that node the dominant pole. In the same transient at tt, VBN
then showed no ripple and settled to 10% of a 50 mV VCTRL step within
22 ns with 1 pF on VBN and within 10 ns with 0.3 pF. The start-up bench
repeats the check with the whole core at every corner.
