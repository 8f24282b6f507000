==================================================
vbuf: VBP drifted from VCTRL in the upper bands
==================================================

1. Failure
==========

Once biasgen's replica lost its band fingers, vbuf's fixed pair carried a
current density that grew with the band, so the tail's drain sat lower and
its current fell short of the replica's. The biasgen DC bench at tt
(schematic) gave a VBP error of 5.6 mV in band 0, 13.2 mV in band 4 and
30.4 mV in band 7, against 10 mV.

2. Fix
======

vbuf's pair now has fingers of its own, with their gates on the band bits,
so the pair keeps 10 um for each tail unit in every band as the replica
does. A finger's gate is at VDD when it is on, which is where the pair's
gate sits, so no switch device is needed.
