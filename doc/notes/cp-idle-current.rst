=====================================================
cp1: idle current of the symmetric-load pump into C1
=====================================================

1. Failure
==========

The first cp1 followed the symmetric-load pump of cp2. Its output load
sources the load current at VCTRL, and the dn tail sinks it whenever dn is
low, so the two cancel only as well as the load matches the tail. Any
difference flows into C1 for the whole reference period, and the loop must
cancel it with up pulses. A mismatch of 1% then gives a static phase error
of 1% of 40 ns, or 0.4 ns, which is outside the lock window of 0.25 ns.
For cp1 the load and the tail had to be scaled by 1/150 with long
channels, and the length-scaled sink and source of a first trial differed
by a factor of 2 to 6 over the usable VCTRL range (pump testbench, tt,
schematic), so the cancellation could not hold.

2. Fix
======

cp1 steers a PMOS source and an NMOS sink, each always flowing, between
out and a dump node. Idle, out carries no current (below 1e-6 of the pump
current in the pump testbench at tt, ss and ff, schematic). Both currents come
from one reference device with the ring's tail length and band fingers,
divided by two mirrors of 16 equal fingers at L = 4 um. The dump node is held
near VCTRL by a small half-buffer replica, so that the switch source nodes
move little between the two sides.

cp2 keeps the symmetric-load form, because its idle current only shifts
VBP by a fixed amount and is not integrated.
