=======================================================
ring: the VBP mirror doubled the supply step's effect
=======================================================

1. Failure
==========

The supply bench (``signoff sim signoff/sbpll.toml supply --corner tt``,
schematic) steps VDD by 50 mV with VCTRL held on C1. The frequency now
shifts by 2.73% at 563 MHz, against 1.23% for the first ring and the
project's row of 2%. The tails used to take VBN from the replica loop,
which corrected the tail current for the step. They now take vbnr from
an open mirror whose PFET sits at VSD = VDD - vbnr, so a step of VDD moves
the mirror current through the PFET's output conductance at L = 0.15 um.

2. Status
=========

Not fixed. A cascode on the mirror PFET, or a mirror PFET held at the
diode load's own VSD, are the candidates. The supply bench was run at tt
only.
