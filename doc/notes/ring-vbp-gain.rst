=========================================================
ring: the proportional kick moved a third of the ring
=========================================================

1. Failure
==========

cp2's kick moves VBP alone, and in the first ring the tails took VBN from
biasgen, so a kick left the tail current where it was. In scratch decks of
ring and d2s with VBN and VBP held at the values of biasgen and vbuf (tt,
band 4, VCTRL = 0.76 V, schematic), the gain from VBP alone was -966 MHz/V
against -2534 MHz/V from VCTRL, a share r of 0.38. With VBN held at
0.832 V, the frequency fell from 690 MHz at VBP = 0.79 V to a minimum of
682 MHz near 0.82 V and then rose to 1023 MHz at 1.03 V, as the swing
collapsed from 1.91 V to 0.74 V. A kick of more than about 0.06 V above the
lock point therefore turned the proportional gain round. Wider tails, a
shorter or narrower pair and longer loads did not raise r (the loop plan
gives the figures).

2. Fix
======

The tails now take their gate from vbnr, made inside the ring by a PFET
copy of two load units on VBP that feeds an NFET diode of two tail units.
The ring's current then follows VBP as the replica sets it, and r is 1 by
construction. In the same scratch decks with the mirror, the frequency at
VCTRL = 0.75 V in band 4 was 736 MHz against 739 MHz with the replica
bias, and f(VBP) fell steadily to the point where d2s stopped toggling.
